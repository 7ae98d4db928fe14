CPU budget of the benches
=========================

Finding DR9 of the design review holds the whole of CI to 170 core-minutes, so that a 2-core
machine stays within its 120-minute limit, and finding FC1 of the review of the first cut sets the
budget a clock: the modulator within 70 timepoints a clock at tt, the whole circuit within 100 a
clock while converting. Neither is met yet. This note gives what was measured, where the points go
and what changed.

Every clocked deck prints ``timepoints_per_clock`` (accepted plus rejected timepoints, from
ngspice's ``rusage``) and ``cpu_s_per_clock``. The whole-circuit decks print both for the start-up,
the calibration and the conversion separately. Figures below are single-thread runs on the
8-core machine of this workplace with other runs beside them, so they carry some spread.

Before and after
----------------

.. list-table::
   :header-rows: 1

   * - run
     - first cut
     - now
   * - modulator at tt, ``signoff sim signoff/rontemp.toml modulator --corner tt``
     - 317 accepted timepoints a clock, 1.70 s of CPU a clock
     - 417 timepoints a clock (accepted plus rejected), 1.67 s a clock (ratio -0.25; ratio +0.25
       stopped on the NaN at 4.83 us)
   * - whole circuit, start-up with the clock stopped
     - 125 s of CPU for 11 us (``tran 1n``)
     - 24.4 timepoints and 0.27 s a clock, 52 s in all (step cap 5 ns, KLU)
   * - whole circuit while calibrating
     - about 18 to 21 s of CPU a clock, about 1090 timepoints a clock
     - 486 timepoints and 5.8 s a clock
   * - whole circuit while converting
     - not measured
     - 491 timepoints and 6.2 s a clock
   * - calibration deck at tt to its end
     - 2748 s of CPU
     - 688 s of CPU

The whole-circuit figures are from ``signoff sim`` of benches/calibration.sp at tt with long time
limits (the configuration benches/whole_circuit.toml), with the cells of the level shifter and
harness as they now stand; the system deck stopped on the NaN 53 clocks after calibration, so its
400 converting clocks have not been run to the end.

What changed
------------

- The level shifter retimes only the window controls and shifts the rest without flip-flops: 170
  transistors instead of 244, and only its clock path moves while converting.
- The logic is clocked from the digital clock that also drives the clk pin, and only the signals
  that the logic and the macro need are bridged. dout is no longer bridged every clock.
- ngspice lowers trtol from 7 to 1 as soon as a deck holds an XSPICE device. The whole-circuit
  decks set ``xtrtol=7`` so that they keep the modulator deck's truncation-error tolerance
  (doc/failures/harness-xspice-trtol.md).
- The whole-circuit decks cap the step at 5 ns instead of 1 ns through the quiet start-up, and use
  KLU, which makes the start-up about 40 % cheaper.
- The trim capacitors are one cmim instance a bit instead of 190 unit instances, each of which had
  added a node behind 55 mOhm.
- The modulator deck uses KLU instead of Sparse 1.3. Over the first 2 us at tt and ss_cold (ratio
  -0.25, copies of the CI decks of 8660a68) the two solvers gave the same decisions and V1 and V2
  within 51 uV, with the same iterations and timepoints, but Sparse took 132.7 s at ss_cold against
  41.3 s with KLU, and 48.3 against 41.6 s at tt. ``signoff sim signoff/rontemp.toml modulator
  --corner ss_cold --samples 0`` then took 1.49 and 1.50 s of CPU a clock (420 and 425 timepoints a
  clock), against 4.57 to 4.80 s in CI with Sparse. The decision bench stays on Sparse: with KLU four
  of its eight ss_cold runs found no operating point.
- The stops with "timestep too small" are traced to a Newton divergence in the comparator's
  self-timed transitions, which the kit's PSP model turns into a NaN above about 1e4 V and which
  then stays in every retry (doc/failures/transient-newton-divergence.md). A tighter truncation
  tolerance (trtol 1) makes the stops rarer but doubles the points, so it is not used.

Where the points go
-------------------

In the modulator at tt, counted by position in the clock (doc/failures/modulator-timepoint-budget.md):
about 96 accepted timepoints in the first 2.5 ns after the rising edge, 111 around the
comparator's release and evaluation, 26 at the falling edge and about 80 elsewhere, with about 120
rejected. The bench's own clock, a pulse source behind 500 Ohm, takes about 60 a clock at
reltol=1e-4 before the circuit does anything, because every corner of the pulse restarts the step
at a few picoseconds.

The whole circuit adds about 70 accepted timepoints a clock to the modulator's, mostly at the
falling edge, where the level shifter's clock path is pulled up by a weak hold device
(doc/failures/whole-circuit-timepoints.md), and each timepoint costs about 40 % more.

Step and tolerance
------------------

A 5 ns step cap in the modulator deck was checked against ``tran 1n`` over a whole run at tt (ratio
-0.25, ideal supply): the density moved by 0.008 %FS and V1's rms by 0.9 %, but V2's rms by 2.9 %,
over the 2 % that the accuracy check allows, and it saved only 7 % of the points. The deck keeps
``tran 1n``. Runs at the default reltol stopped on the NaN within 2 us at tt (both held ratios,
``signoff sim`` with a copy of the configuration at reltol=1e-3), so the tolerance stays at 1e-4.

We also checked reltol=1e-3 with trtol=1 against the CI run at reltol=1e-4 (modulator at tt, ratio
-0.25, a scratch copy of the deck): the density error was 0.3725 against 0.375 %FS, V1's rms
0.1566 against 0.1565 V, V2's rms 0.1536 against 0.1496 V (2.6 %, over the 2 % allowed), with 367
against 417 timepoints and 1.29 against 1.67 s of CPU a clock. The same setting at ratio +0.25
stopped on the divergence at 3.0 us, and in 3 us stress runs it stopped about once in 50 us of
simulated time, where reltol=1e-4 stops about once in 190 us in CI. It is neither accurate
enough nor safer, so the decks keep reltol=1e-4.

CI
--

CI runs 14 modulator runs, 24 decision runs, 3 system runs, 27 calibration runs and the short
benches. The modulator runs alone come to about 200 core-minutes (12.5 minutes each at tt, about
30 at ss_cold), and the decision runs to about 60. The system and calibration runs are still
stopped at limits of 3 and 1 minutes in signoff/rontemp.toml, because a system run needs about
52 minutes of CPU at tt and about 2 hours at ss_cold, and neither kind runs long without meeting
the NaN. CI therefore stays above 170 core-minutes, and its whole-circuit rows stay open
(``cpu-budget`` and the whole-circuit rows in signoff/pending).

.ci/run on a clean clone of 8660a68 took 39.2 minutes on 8 cores and 303 CPU-minutes, above the
240 that DR9 allows at most. Its modulator runs took 409 to 425 timepoints a clock, 1.69 to 1.74 s
of CPU a clock at tt and ff_hot and 4.8 to 5.0 s at ss_cold.

On a clean clone of 4562add, .ci/run took 42.2 minutes, and both ss_cold modulator runs ran into
the bench's 40-minute limit without a figure. With all eight cores busy an ss_cold run needs
about 40 minutes of CPU, so the limit is now 60 minutes; the run is bounded by its 456 clocks, and
the limit only catches a hung run.

The flow bench runs once, not at each corner. ``make flow`` on one thread took 72 s of wall time
and 75 s of CPU for the whole flow, both timing sessions and the final routing check, which adds
little more than a minute to CI.
