CPU budget of the benches
=========================

Finding SR7 of the design review holds CI to 60 minutes on an 8-core machine, aiming at 240
core-minutes, with every run it starts finished, and finding FC1 sets the budget a clock: the
modulator within 70 timepoints a clock at tt and the whole circuit within 100 while converting.
The timepoints a clock are not met. This note gives what was measured and where the points go.

Every clocked deck prints ``timepoints_per_clock`` (accepted plus rejected, from ngspice's
``rusage``) and ``cpu_s_per_clock``; the whole-circuit decks print both for the start-up, the
calibration and the conversion. The figures are single-thread runs on the 8-core machine of this
workplace with other runs beside them, so they carry some spread. CPU a clock differs between
hosts by up to 2.5 times, so timepoints are the figure to compare.

Before and after
----------------

.. list-table::
   :header-rows: 1

   * - run
     - self-timed comparator (CI of ea311aa, by hand on 40d2171)
     - clock-edge comparator
   * - modulator at tt, ratio -0.25
     - 417 timepoints, 1.42 s a clock
     - 208 timepoints, 0.76 to 0.88 s a clock (scratch copy of the deck with a 5 ns step cap, cells
       of 65161db)
   * - whole circuit while calibrating, tt
     - 487 timepoints, 5.3 s a clock
     - 307 timepoints, 3.3 s a clock (``signoff sim benches/whole_circuit.toml calibration
       --corner tt --samples 0`` on a933e08's cells with the switch logic at 0.4 um)
   * - whole circuit while converting, tt
     - 489 timepoints, 5.6 s a clock
     - 311 timepoints, 3.3 s a clock (the same for the system deck, 400 clocks to the end)
   * - whole circuit, start-up with the clock stopped
     - 24 timepoints, 0.23 s a clock
     - 19.5 timepoints, 0.16 s a clock
   * - calibration deck at tt to its end
     - 634 s
     - about 370 s

Where the points go
-------------------

In the modulator with the clock-edge comparator, counted by position in the clock over 32
clocks at tt (accepted points only): about 60 in the first 2.5 ns after the rising edge, where the
slave latches, d and db, the switch's AOI gates, drivers and pairs and the first stage's reset
follow one another, about 60 around the falling edge, where the first stage regenerates and the
detectors and the RS latch follow, and the rest between the edges. The bench's pulse clock takes
about 27 points on each of its 1 ns ramps (doc/failures/comparator-timepoints.md). Each
transition costs about the same number of points whatever its speed, so only fewer transitions in
series lower the count.

A sine squared up by three bench inverters in place of the pulse source took more points, not
fewer (about 200 accepted a clock against 183, scratch runs at tt), and one of two runs stopped on
"timestep too small" at a clock edge, so the deck keeps the pulse. In the whole circuit a smooth
clock source lowered the level shifter's own points but stopped 6 of 9 runs
(doc/failures/whole-circuit-timepoints.md).

The whole circuit holds about 2.4 times the modulator's devices (front end, level shifter,
replica), which is why each timepoint costs about 11 ms against about 4 ms.

Step and tolerance
------------------

The modulator deck caps the step at 5 ns. Checked at tt, ratio -0.25, against a 2.5 ns cap (cells
of 65161db, scratch copies of the deck): density -0.24938 against -0.24935 (0.0025 %FS apart),
V1 rms 0.14216 against 0.14115 V (0.7 %), V2 rms 0.12198 against 0.12043 V (1.3 %), within the
0.05 %FS and 2 % that the accuracy check allows, at 208 against 215 timepoints a clock. The
whole-circuit decks cap it at 5 ns too. reltol 1e-3 stopped on "timestep too small" 34 ns into the
same run, so the decks keep reltol 1e-4.

CI
--

CI runs 19 modulator runs (both held ratios at three corners, four mismatch samples of each at tt
and the three unround ratios of density_spread), the decision bench at 3 corners with 8 seeds (each
run with two duties), 3 system runs of about 540 clocks, 27 calibration runs of about 110 clocks,
the short benches, the logic benches, the flow and the planted faults. .ci/run on a clean clone of
d066685 took 59.6 minutes on 8 cores and 446 core-minutes (user and system time from GNU time
around .ci/run), just within the 60 minutes and over the 240 core-minutes aimed at. Every
modulator run, every system run and every nominal calibration run finished. Four calibration
mismatch samples stopped (transient-nan in the open list), two of them in the search.

The comparator's fix for the modulator stop (54 fF on clk_b,
doc/failures/modulator-timestep-too-small.md) added about 4 % of timepoints, and the switch gates in one stage took about 4 % away
(doc/failures/comparator-timepoints.md). In that run the modulator took 222 to 228 timepoints and
0.71 to 0.80 s of CPU a clock, and the system deck 325 to 339 timepoints a clock while calibrating
and 332 to 346 while converting, at 3.5 to 3.8 s a clock. The whole circuit's count rose from about
315 to about 340 a clock. The same tree also changed the replica and the front end's start-up, and
we have not separated the shares. A host half as fast would take about 120 minutes, at CI's limit.

Differential detectors and the ramp grid
----------------------------------------

The comparator of a374f24 (differential detectors, low-threshold inverters, NAND latch, slaves
from transmission gates) passes each decision through one more inverter. Before CI, on its cells:
the modulator took 234.5 and 234.7 timepoints a clock at tt at +0.25 and -0.25 and 236.7 to 238.5
at the unround ratios, 0.71 to 0.84 s a clock (``signoff sim signoff/rontemp.toml modulator
--corner tt --samples 0``); the calibration deck at tt 348.5 timepoints a clock while calibrating
and 356.3 while converting, and the system deck 339.7 and 350.9, at 3.6 to 4.2 s a clock. The
start-up with the clock stopped rose from about 19 to 31 to 33 timepoints a clock, from the 2 ns
breakpoint grid over the supply ramp (about 2600 timepoints and 20 s of CPU a run).

.ci/run on a clean clone of a374f24 took 65.0 minutes on 8 cores and 480 core-minutes by GNU time
(28676 s user, 97 s system); for part of that time up to four scratch runs of our own ran beside
it, so the figure is high by an unknown share. Every system, calibration and decision run
finished; the modulator's nominal run at ff_hot, +0.25, stopped. The 60 minutes of SR7 are
missed, and a host half as fast would take about 130 minutes.
