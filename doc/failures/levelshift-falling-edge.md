# Level shifter clock slow on the falling edge

What failed: the shifted clock fell about 1.9 ns later than it rose, because clk_la was pulled
up only by its 0.5/3 um hold PMOS once clk_lb had fallen, and the three clock inverters then
switched on that slow ramp. The duty at the comparator was 3.0 to 3.2 points above the pin's, so
the comparator sampled about 2 ns late, and the slow ramp cost a second burst of timepoints
each clock (doc/failures/whole-circuit-timepoints.md).

Fix: each latch node gets a strong pull-up (2/0.4 um) in series with a gate device that the
shifted clock turns off before the node's own pull-down acts. clk_la's pull-up is gated by
clk_b, which is high through the low phase, and clk_lb's by clk, which is high through the high
phase, so neither pull-down ever fights a strong device and the weak holds only keep the state
while the clock is stopped. The falling edge now waits for one pull-up more than the rising
edge, about 0.25 ns.

Runs: a scratch bench of the shifter alone, not committed, with a pulse of 1 ns edges behind
500 Ohm on clk_d, 25 fF on clk, static controls, 40 clocks counted after 5, reltol=1e-4, step
capped at 5 ns, on the cells of 9286fad (before) and of this change (after). Duty is taken at
half of vdd_dig on the pin and at half of vdd on clk; the distortion is the duty at clk less
the pin's, in points of the clock period.

| corner | pin duty | delay rise / fall, before | distortion, before | delay rise / fall, after | distortion, after |
|---|---|---|---|---|---|
| tt | 50 % | 0.78 / 2.67 ns | +3.02 | 0.92 / 1.16 ns | +0.38 (40 and 60 %) |
| ss_cold | 60 % | 0.97 / 2.93 ns | +3.14 | 1.16 / 1.46 ns | +0.49 (40 %), +0.48 (60 %) |
| ff_hot | 60 % | 0.68 / 2.70 ns | +3.24 | 0.82 / 1.04 ns | +0.36 (40 and 60 %) |

| corner | timepoints a clock, before | after (40 / 60 %) | vdd current, before | after |
|---|---|---|---|---|
| tt | 201 (50 %) | 176 / 181 | 5.27 uA | 5.53 uA |
| ss_cold | 192 (60 %) | 180 / 180 | 4.47 uA | 4.88 uA |
| ff_hot | 206 (60 %) | 171 / 176 | 6.40 uA | 6.32 uA |

Most of the remaining points in this bench are the pulse source's: every corner of a pulse is a
breakpoint, after which the step restarts small. A smooth clock (a tanh of a cosine behind the
same 500 Ohm, no breakpoints) brought the shifter to 14 to 27 timepoints a clock at tt, but 6 of
the 9 runs with it stopped with "timestep too small" at clk_pin, a long step landing in the
edge, with breakpoints 1 and 2.5 ns ahead of each edge as well, so the benches keep real pulse
edges. The supply current is still above the 5 uA budget at tt and ff_hot; it is the switching
current of the clock line and the twelve pass gates of the retiming flip-flops.
