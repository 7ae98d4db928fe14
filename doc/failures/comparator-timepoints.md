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
