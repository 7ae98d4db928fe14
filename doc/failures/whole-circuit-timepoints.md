# Whole circuit at about 490 timepoints a clock against 100

What failed: the calibration deck at tt (`signoff sim` with long limits, KLU, step capped at
5 ns) printed these costs for its phases. The design review's finding FC1 allows 100
timepoints a clock while converting.

| phase | timepoints a clock | of which rejected | CPU a clock |
|---|---|---|---|
| start-up, clock stopped | 24.4 | 3.8 | 0.27 s |
| calibrating | 485.8 | 141.9 | 5.83 s |
| converting | 490.6 | 145.9 | 6.16 s |

Cause: most of it is the modulator's own. Three scratch runs at tt, none of them committed,
split the rest.
- The modulator deck alone (ratio +0.25, step capped at 5 ns, stopped at 3.45 us on the NaN that
  also stops the whole circuit) took 272 accepted and about 107 rejected timepoints a clock, at 3.5 s of
  CPU a clock.
- The whole circuit with its controls and clock from sources, no XSPICE device in the deck,
  took 343 accepted timepoints a clock while converting. The system deck with the logic in
  d_cosim took 344, so the logic, its clock and the bridges add nothing measurable while
  converting.
- The whole circuit adds its points at the clock edges. Counted by position in the clock,
  the modulator alone and the whole circuit take 104 and 128 accepted points in the first
  5 ns after the rising edge, 107 and 109 around the comparator's release and evaluation
  (12.5 to 20 ns), and 33 and 75 after the falling edge (30 to 37.5 ns).
- The level shifter alone, with static controls and 25 fF on clk, takes 144 accepted and 48
  rejected timepoints a clock. Its falling edge costs two bursts of points. When clk_d falls,
  clk_lb is pulled down at once, but clk_la is pulled up only by its 0.5/3 um hold PMOS and
  crosses mid-supply 2.2 ns later, and the three clock inverters switch after it. The rising
  edge is one burst, 0.7 ns from the pin to clk.

The larger devices of the whole circuit (front end, replica, level shifter) also raise the
cost of each timepoint from about 9 to 12.6 ms.

Fix: none yet. The level shifter's clock can be taken from the two latch nodes that are
pulled down (one on each edge) through a set-reset latch at vdd, so that neither edge waits
for a hold device; this would remove the second burst, some 40 of the 490 points. The
comparator's edges, about 380 points a clock in the modulator alone, stay the main cost.
