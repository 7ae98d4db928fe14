# Newton divergence stops the transient with a NaN

What failed: the modulator deck stops with "Timestep too small ... trouble with node vdd" every few
microseconds, at any reltol. In CI of 8660a68 (reltol 1e-4, Sparse 1.3) the tt run at +0.25
stopped at 4.83 us and the mismatch seed 3 run at +0.25 at 22.3 us. In CI of ea311aa (KLU, new
quad cell bias) the tt run at +0.25 ran to its end, and three of the eight mismatch runs stopped,
one of them at 22.96 us. At reltol 1e-3 the tt deck stops within 0.1 to 3 us.

## Cause

The stop is a NaN in the solution that starts as a Newton divergence inside one step.

- In the failing step the comparator's internal nodes go to tens of volts in the first iterations,
  then to thousands of volts. The kit's PSP model has no voltage limiting. Above roughly 1e4 to
  1e5 V it returns non-finite values: a DC sweep of one sg13_hv_pmos (or sg13_hv_nmos) with all
  four terminals on sources fails to solve at plus and minus 1e5 V, and passes at 1e4 V. With the
  impact-ionisation switch off (swimpact=0, in a scratch copy of the model card only) the same
  sweep solves up to 1e7 V, which is why that switch removed the stops in our earlier scratch runs.
  At 1e5 V the impact-ionisation current is about 1e7 A, it drives the model's internal bulk node
  to about -6e10 V, and the junction model returns NaN there.
- ngspice evaluates OSDI devices at the last Newton iterate and has no predictor for them, so
  after a failed step each retry at a smaller step starts from the diverged values. Once one
  value is NaN every retry is NaN, and the step shrinks to the minimum.
- The divergence begins where a high-gain stage is fed by a node that moves slowly compared with
  the step. On the smooth timer ramp the truncation control grows the step to 0.5 to 1 ns, and in
  the next step a chain of inverters or a regenerative loop passes mid-rail. Newton then
  linearises each stage with a gain near gm*dt/C, about 100 for a 2 fF node at 1 ns, and several
  such stages in series throw the nodes far outside the rails.

We located it with a scratch compile of the kit's PSP source (same OpenVAF, not used by the
project) that prints a device's terminal voltages when any exceeds 8 V. In every stop the first
devices out of range sat in the comparator, 10 to 19 ns after the rising clock edge: the
evaluation chain (eval_n, eval_a, eval_b, eval and the tail), the second stage and RS latch, the
done and reset logic, or the retiming flip-flop's master. One case: eval_n fell from 2.08 to
1.40 V in an accepted 1 ns step, and the next 1 ns step, in which eval_a, eval_b and eval switch,
diverged. Another: the second stage regenerated slowly (second_p falling at about 2 V/ns), the
step grew to 0.22 ns, and the next step, in which the RS latch, done, done_b and reset switch,
diverged.

## Runs

Stress runs of the tt modulator deck at reltol 1e-3 from an operating point, 3 us, eight runs
(four held ratios, each with the kit's compiled model and with a scratch recompile of the same
source, which only gives a second trajectory). Counts are runs that stopped.

| change (scratch copies only) | stops | timepoints a clock |
|---|---|---|
| none | 4 of 8 | 180 |
| trtol 1 instead of 7 | 1 of 16 | 370 |
| step cap 0.5 ns | 2 of 8 | 225 |
| itl4 2 or 100 (one run) | the same stop time | 180 |
| snap devices removed, 20 fF on the detector outputs | 7 of 8 | 180 |
| timer resistor halved (release about 6 ns) | 6 of 8 | 180 |
| snap gated by the timer (Schmitt stack) | 3 of 8, and one run found no operating point | 180 |
| trapezoidal integration instead of Gear | 7 of 8, within 1.4 us | 130 |

Earlier, at reltol 1e-4, the logic PMOS of the comparator and switch were lengthened from 0.4 to
0.8 um; the decision bench then finished 24 of 24 runs against 5 of 8 before, but the modulator
still stops.

## Fix

Not complete. A tighter truncation tolerance makes the stops rarer at about twice the points, so
it is not a fix within the simulation budget. Three reworks of the comparator were tried and
recorded, and none lowered the stops beyond the spread that a mere change of netlist order gives
(4 and 5 of 8 for the same circuit): the phase detectors (comparator-phase-detector-steps.md), the
second stage, RS latch, reset logic and flip-flop (comparator-regeneration-stops.md), and a
release and evaluation closer to the edge (comparator-early-release.md). They agree on where the
runs stop: the truncation control sees no curvature on an evenly moving node, so the step grows
to 0.5 to 1 ns, and the next stage then switches inside one step. Sharper crossings alone do not
help; the step has to be short before each crossing begins. The comparator has to start every self-timed
transition with an edge that the truncation control sees: a node that feeds a high-gain stage
must already move at several volts a nanosecond, or the stage's gain must stay bounded until it
does, and a regenerative loop must resolve quickly once started, with few high-gain stages after
it. The kit's model is not changed in the project.
