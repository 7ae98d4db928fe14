# Reworking the comparator after the evaluation edge did not lower the stops

What failed: we reworked the part of the comparator that acts after the evaluation edge (second
regenerative stage, RS latch, reset logic and retiming flip-flop) to remove the modulator's
"timestep too small". No variant stopped less often than the committed cell. The test was the tt
modulator deck at reltol 1e-3 for 3 us at four held ratios (+0.25, -0.25, +0.1, -0.37), each run
once with the kit's compiled PSP model and once with a second compile of the same PSP source,
which only gives a second trajectory. Eight runs a variant, two at a time.

| variant | change against the committed cell | stops of 8 | points a clock |
|---|---|---|---|
| committed cell | none | 4 | 183 |
| A | tail 4/0.45, pair 4/0.6, cross 2/0.45, precharge 0.5 um; reset as one NAND3 of pulse_b, second_p, second_n; sense-amplifier flip-flop on q/qb with a shared tail and a NAND latch | 7 | 181 |
| B | committed second stage; RS latch without stacks (direct pull-up from second_n or second_p, pull-down from an inverted copy, weak keepers); decision reset by two extra switches gated by those copies, pulse reset switch on pulse; sense-amplifier flip-flop with one clocked stack a side and a latch without stacks | 5 | 183 |
| F | pair 4/0.6, cross 2/0.45; RS latch and decision switches as in B; pulse reset through an inverter on pulse_b; clocked-inverter master-slave flip-flop | 7, and one operating point that failed | 185 |
| G | F with the committed second stage | 4, and one operating point that failed | 178 |
| H1 | committed cell with 19 fF of cmim on the tail node | 6 | 188 |
| J | committed cell with the four precharge PMOS at 0.3/0.8 um | 7 | 183 |

The points a clock are means over the runs that passed 0.5 us. We also ran the decision bench on G
(`signoff sim signoff/rontemp.toml decision --corner tt -j 2`). Seven seeds decided both signs
with decide_ns from 18.5 to 18.8 ns and offsets from -0.375 to +0.285 uA. In the eighth seed
one transient failed its operating point, so the bench gave no value, and G fails it.

## Where the runs stop

Every stop falls 16.3 to 17.4 ns after a rising edge, except three stops of variant B at 12.0 ns.
Dumps of the comparator nodes up to the stop, in copies of five stopped runs, all show the same
thing. The failing step starts after a long accepted step on a slow detector node, and the stage
after that node switches in the next step, while the second stage is still idle:

| run | last accepted step | next step |
|---|---|---|
| committed cell, +0.25, kit model, stop at 704.9 ns | eval_n 2.03 to 1.41 V in 816 ps, then two shorter steps | eval_a through mid-rail |
| committed cell, +0.1, second compile, stop at 1016.7 ns | eval_n 2.02 to 1.42 V in 789 ps | eval_a, eval_b, eval |
| B, -0.37, kit model, stop at 1137.0 ns | pulse_early 2.95 to 2.24 V in 1 ns | pulse_b, pulse |
| B, +0.25, instrumented compile, stop at 1142.0 ns | eval_n 1.94 to 1.32 V in 841 ps | eval_a, eval_b, eval |
| F, -0.37, kit model, stop at 79.0 ns | eval_n 2.09 to 1.51 V in 755 ps | eval_a, eval_b, eval |

So the divergence starts in the timer's detector chains. The devices after the evaluation edge
diverge with them in that same step, but they are not where it begins. Whatever we change after
the edge only moves the trajectory, and so which clock first lands a detector crossing on a long
step. A stop near 641.7 ns, while the integrators are still in reset, comes back in the committed
cell and in A, B, H1 and J. With eight runs, four or seven stops is within the spread.

## What the variants showed

- A stronger second stage makes things worse (A and F, 7 of 8). In A, second_p passes mid-rail
  at about 6 V/ns instead of 3 V/ns (accurate run at reltol 1e-4), but the second stage still
  fires inside the long step in which eval rises, and its extra gain only adds to that step.
- A heavier or lighter load on the timer outputs moves the stops. Variant B took about 2.8 um2
  of gate off pulse_b and put about 1.4 um2 more on pulse, and it brought the three stops at the
  end of the pulse. Variant J took about 1.4 um2 off eval and stopped 7 times.
- Runs with an instrumented compile of the PSP source, which logs every device evaluation above
  8 V, count about five such excursions a clock that later converge, in the committed cell and
  in B and G. Most of them involve the second stage's pair and tail at the evaluation edge and
  the RS latch and reset logic just after it. A capacitor on the tail node (H1) cut them from 5.5
  to 4.0 a clock in the -0.37 run, 6 fF more on each of the four NAND stack nodes gave 4.6, and
  the stops of H1 still did not fall.
- F and G, whose RS latch and flip-flop are held by weak keepers or clocked inverters, each
  failed the modulator's operating point in one run of eight (F at -0.25 and G at +0.25, both
  with the second compile), and G lost one transient of the decision bench in the same way.
  Neither B, which has the same RS latch, nor the committed cell failed it in their stress runs.
  The failure of G at +0.25 reproduces. Operating points of that run with only part of G (its
  RS latch alone, its flip-flop alone, the latch with the reset, the latch with the flip-flop)
  all converged.

## State

The comparator is unchanged. The stops have to be removed in the detector chains first. Once
their crossings come on a short step, the part after the evaluation edge should be measured
again. G (no stack in the RS latch or reset, a clocked-inverter flip-flop) is the candidate
once its operating point is made robust.
