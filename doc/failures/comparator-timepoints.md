# Timepoints of the edge-clocked comparator in the modulator

What failed: the modulator must run within 70 timepoints a clock at tt. With the comparator and
switch of the self-timed scheme it took about 420, 361 of them in those two cells. With the
phases taken from the clock's two edges it takes 238 (accepted and rejected) a clock over the
run, still over the budget, and no run stopped.

## Runs

A scratch copy of the modulator deck with the cells of 5466688, four VCVCC_2 units and a 3 uA
iref_dc stand-in, its own pulse clock (1 ns edges behind 500 Ohm), reltol 1e-4, Gear, `tran 1n
4u` with the release at 1 us. Points a clock are counted from 1 to 4 us (48 clocks) in the
written time vector, which holds accepted points only; `rusage accept rejected` gives the totals
over the whole 4 us (64 clocks).

| corner, ratio | accepted and rejected a clock, whole run | accepted a clock after release | rising edge, -1 to +6 ns | falling edge, -1 to +6 ns | both 1 ns clock ramps | rest | density over clocks 8 to 47 |
|---|---|---|---|---|---|---|---|
| tt, +0.25 | 238 | 183 | 67 | 59 | 55 | 57 | +0.250 |
| tt, -0.25 | 238 | 183 | 67 | 59 | 55 | 57 | -0.250 |
| ss_cold, +0.25 | 245 | 185 | 70 | 59 | 53 | 56 | +0.250 |
| ss_cold, -0.25 | 244 | 184 | 70 | 59 | 53 | 56 | -0.250 |
| ff_hot, +0.25 | 239 | 180 | 65 | 55 | 55 | 60 | +0.250 |
| ff_hot, -0.25 | 239 | 181 | 65 | 55 | 55 | 60 | -0.250 |

The same tt run at +0.25 with `tran 1n 4u 0 5n` took 153 accepted points a clock after release
(65 at the rising edge, 56 at the falling edge, 32 in the rest).

## Cause

- The bench's pulse clock takes about 27 points on each of its 1 ns ramps (steps of 20 to 30 ps
  at reltol 1e-4), 55 a clock, and the step cap of `tran 1n` about 50 more between the edges.
- The comparator and switch add about 70 points a clock in the two edge windows: at the rising
  edge the slave latches, d, the AOI gates, drivers and switch pairs switch one after another
  from 1.0 to 1.6 ns after the clock's ramp; at the falling edge the first stage regenerates
  from 2.3 to about 5 ns and the detector, the RS latch and the switch of q follow.
- Each transition costs roughly the same number of points whatever its speed, since the step
  scales with its own time constant, so only fewer transitions in series lower the count.

## State

Not met. The cells alone are within about 70 a clock, the budget of the whole modulator, and a
clock source without breakpoints and a larger step cap are needed for the rest.

## Attempts after the clock-buffer fix

The fix of the stop in the mismatch run (failure note "Modulator deck stops with 'timestep too
small' at the comparator's timer events", section "Mismatch sample 2 stops just after a rising
edge") made the clock buffer slew into 54 fF and took the slaves through clocked inverters. With
those cells (851d896) the modulator deck takes 232.7 timepoints a clock at tt, ratio -0.25
(`signoff sim signoff/rontemp.toml modulator --corner tt --samples 4 --at ratio=-0.25 -j 1`, the
nominal run). Accepted points a clock by time after the rising edge, from the run's written
time vector (clocks after 2 us):

| window after the rising edge | accepted a clock |
|---|---|
| 0 to 1 ns (the pin's ramp) | 9.3 |
| 1 to 2 ns (clock buffers, slaves, d, switch gates and pairs) | 47.7 |
| 2 to 4 ns | 19.2 |
| 4 to 31.25 ns | 11.7 |
| 31.25 to 32.25 ns (falling ramp) | 14.2 |
| 32.25 to 40 ns (release, regeneration, detectors, RS latch) | 52.0 |
| 40 to 62.5 ns | 17.9 |
| all | 172.1 |

We measured each attempt in a scratch copy of that nominal deck with only the cells changed, at
tt, ratio -0.25, read by the project's modulator post.

| attempt | timepoints_per_clock | cpu_s_per_clock | density | v1_rms_v | v2_rms_v | kept |
|---|---|---|---|---|---|---|
| reference, cells of 851d896 (signoff run above) | 232.7 | 0.777 | -0.2493 | 0.1448 | 0.1256 | |
| 1. switch gates in one stage (d4bd1b1) | 222.9 | 0.679 | -0.2495 | 0.1464 | 0.1302 | yes |
| 2. d from the slave's loop node, attempt 1's switch (cells of d4bd1b1 changed in a scratch copy) | 222.9 | 0.715 | -0.2495 | 0.1440 | 0.1264 | no |
| 3. 27 fF on clk_b in place of 54 fF, with attempt 1's switch (scratch copy) | 215.1 | 0.699 | -0.2495 | 0.1455 | 0.1253 | no, not verified |

1. The switch drove each pair through a full-swing AOI21 or NAND and then an inverter between
   the rails. Attempt 1 puts the AOI21 (and a NOR for the copy pair) between the rails, driven by
   d and db, so the decision reaches the pairs through one gate. The DAC gates stay the same
   AOI21 on both sides. It saved 6.5 accepted points a clock, 1.9 in the rising window and 4.1
   from 2 to 4 ns, and 10 points a clock with the rejected ones. The density moved by 0.0002
   (0.02 %FS), V1's rms by 1.1 % and V2's by 3.6 %, since the switch now acts about one gate
   delay earlier. With d4bd1b1 `signoff sim signoff/rontemp.toml decision --corner tt -j 1` met
   its rows over 8 samples (decide_ns 8.57 to 9.01, setup_margin_ns 15.70 to 16.11, no wrong
   decision). Kept. The decision bench at ss_cold and ff_hot and the modulator's mismatch samples
   have not been run with this switch.
2. Each slave drove d through an output inverter beside the inverter of its keeper loop. Attempt
   2 drops the keeper's inverter and closes the loop through d, so the output inverter is the
   loop's second inversion. The count did not move (101626 against 101622 points in the whole
   run), since the two inverters switched in parallel, not in series. Not kept.
3. The 54 fF on clk_b that mends the stop also adds a slow ramp into clk_i's inverter. Attempt 3
   halves it to 27 fF. It saved 7.8 points a clock against attempt 1 (5.5 accepted, 4.8 of them
   from 2 to 4 ns), and the density moved by 0.0025 %FS. The scratch PSP model that prints
   iterates beyond 8 V (the failure note on the stops, section "Which nodes diverge") found
   none in 10 us of the nominal deck at +0.25. Not kept, since one run does not show that the smaller load keeps the
   clock buffers out of one long step at every draw and corner. It is the next candidate, with the
   mismatch samples and corners of the stop's fix as its check.

## State after the attempts

Not met. The modulator takes 222.9 timepoints a clock at tt, ratio -0.25, with d4bd1b1 (scratch
copy of the nominal deck), against the budget of 70. The bench's pulse clock and the comparator's
regeneration after the falling edge (52 accepted points a clock from 1 to 8.75 ns after it) are
now the largest shares.

## With the differential detectors

The comparator of a374f24 (differential detectors, low-threshold inverters, NAND latch, slaves
from transmission gates) takes 234.5 and 234.7 timepoints a clock at tt at +0.25 and -0.25 and
236.7 to 238.5 at the three unround ratios (`signoff sim signoff/rontemp.toml modulator --corner
tt --samples 0`, before CI), about 5 % more than the cell it replaces: each decision passes one
more inverter. Attempt 3 repeated on this cell (27 fF on clk_b, scratch copy of the cells) gave
226.9 at -0.25 with the density 0.0075 %FS from the committed cell's; not kept for the reason
above.
