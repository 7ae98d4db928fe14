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

Fix, first attempt: the level shifter's latch nodes got gated strong pull-ups, so the falling
edge no longer waits for the hold devices (doc/failures/levelshift-falling-edge.md). The
shifter alone then takes 171 to 181 timepoints a clock instead of 192 to 206, and its duty
distortion fell from about 3 points to 0.4 to 0.5. In the whole circuit the saving is small.

- The calibration deck at tt on the decks and cells of 40d2171 (40 % duty, the comparator of
  9286fad), `signoff sim benches/whole_circuit.toml calibration --corner tt --samples 0`, ran to
  its end in 634 s of CPU: 24.2 timepoints and 0.23 s a clock through the start-up, 486.7
  (142.3 rejected) and 5.33 s a clock while calibrating, 489.3 (146.5 rejected) and 5.57 s a
  clock while converting. cal_cycles 64.6, search codes 15 and 12, trim 14, gain_error_pct
  1.33.
- Scratch copies of that deck at tt with the operating point found from static control pins
  (logic in reset, integrators and replica in reset, 40 clocks counted after 12) took 462.6
  timepoints a clock with the new shifter and 469.8 with the old one. Counted by position in
  the clock, the 5 ns after the falling edge held 68.1 accepted points against 70.9: the new
  shifter's edge is one burst, but the comparator evaluates over the same nanoseconds at 40 %
  duty and the pin's pulse corners restart the step there, so the count barely moves.
- The system deck at tt on the same commit (60 % duty), `signoff sim benches/whole_circuit.toml
  system --corner tt --samples 0`, stopped on the transient's NaN at 40.60 us ("timestep too
  small", xtop.xfe.xq9), 368 clocks into its 400-clock window, after 5290 s of CPU. It took
  24.2 timepoints a clock through the start-up, 488.9 while calibrating (5.78 s a clock) and
  488.6 while converting (12.5 s a clock, on a host shared with other runs). Read by the
  system post's functions over the 368 clocks that it converted, outside the bench: density
  -0.0272 against the front end's -0.0292 (0.20 %FS), 214.6 uA from vdd, cal_cycles 64.4,
  search codes 15 and 12, trim 14, decision margin 42.4 ns, duty 60.38 % at the comparator's
  clk for 60.00 % at the pin. None of these is a bench figure, since the window is short.

The points left in the harness's share are those of the pin's edges: every corner of the
pulse is a breakpoint after which the step restarts at a tenth of the last one. A smooth clock
with no breakpoints took the shifter alone down to 14 to 27 timepoints a clock, but stopped
with "timestep too small" at clk_pin in 6 of 9 runs, so it is not used. The comparator's own
edges, about 380 points a clock in the modulator alone, stay the main cost.
