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
     - 416 and 417 timepoints a clock (accepted plus rejected), 1.41 and 1.42 s a clock (CI of
       ea311aa, ratios +0.25 and -0.25)
   * - modulator at ss_cold
     - not measured
     - 424 and 425 timepoints, 1.46 and 1.47 s a clock (CI of ea311aa; 4.57 to 4.80 s with Sparse)
   * - whole circuit, start-up with the clock stopped
     - 125 s of CPU for 11 us (``tran 1n``)
     - 24 timepoints and 0.17 s a clock, 32 s in all (step cap 5 ns, KLU)
   * - whole circuit while calibrating
     - about 18 to 21 s of CPU a clock, about 1090 timepoints a clock
     - 489 timepoints and 3.8 s a clock
   * - whole circuit while converting
     - not measured
     - 505 timepoints and 3.5 s a clock
   * - calibration deck at tt to its end
     - 2748 s of CPU
     - 431.5 s of CPU

The whole-circuit figures are from a copy of the CI calibration deck of 386bf58 at tt, run to its
end by hand on a machine shared with two other runs (the earlier figures, from
benches/whole_circuit.toml on a busier machine, were 5.8 and 6.2 s a clock). The system deck has
not run its 400 converting clocks to the end.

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

CI runs 14 modulator runs, 24 decision runs, 3 system runs, 27 calibration runs, the short
benches, the logic benches and the flow. .ci/run on a clean clone of ea311aa took 27.9 minutes on
8 cores and 211.7 core-minutes (user and system time of the whole run, from GNU time around
.ci/run): under the 240 that DR9 allows at most, above its 170. Clean clones of f6da70d and
75001f7, with the same cells, took 214.5 and 240.5 core-minutes; in the latter the modulator runs
took 1.51 to 1.82 s of CPU a clock, so the spread between runs on this machine is about 15 %. The modulator runs took 1.40 to
1.47 s of CPU a clock at every corner, about 11 minutes each; the decision runs took about 32
core-minutes. The system and calibration runs are still stopped at limits of 3 and 1 minutes,
which spends about 30 core-minutes on runs that give no figure. Run to their ends they would need
about 28 minutes of CPU for each system run and 7 for each of the 27 calibration runs, about 280
core-minutes more, so their rows stay open (``cpu-budget`` and the whole-circuit rows in
signoff/pending).

Earlier, on Sparse 1.3, .ci/run on a clean clone of 8660a68 took 39.2 minutes and 303
core-minutes, with 4.8 to 5.0 s of CPU a clock for the ss_cold modulator runs.

The flow bench runs once, not at each corner. ``make flow`` on one thread took 72 s of wall time
and 75 s of CPU for the whole flow, both timing sessions and the final routing check, which adds
little more than a minute to CI.
