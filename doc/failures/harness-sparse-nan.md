# Whole circuit stops on a NaN every few tens of clocks

What failed: at tt the system deck (step capped at 5 ns, xtrtol=7) stopped at 11.824 us, one
clock after the clock was gated on and before reset release, with "Timestep too small;
timestep = 6.25e-21: trouble with xtop.xfe.xq9" and "The temperature limiting function
received NaN". Capped at 2 ns it stopped the same way at 11.860 us. With KLU as the solver the
system deck ran through start-up and the whole calibration and stopped at 19.360 us, 53
clocks after cal_done, and the calibration deck ran to its end (18.7 us). Scratch decks that
split the supply per cell stopped the same way during the supply ramp (0.66, 0.82 and 1.73 us)
and after the clock started (6.115, 10.392 and 14.735 us), with Sparse and with KLU. The
modulator deck alone at +0.25 with its step capped at 5 ns stopped at 3.453 us, naming node
vdd. Three decks rerun unchanged stopped again at the same
time to six digits.

Cause: not found. The stops have these points in common.
- The npn13G2 named by ngspice is only the first device that ngspice checks once the solution
  holds a NaN. The front end was still at every stop (x at 0.653 V, the thermal nodes at
  5 mK). With the front end's self-heating off (selft=0) a run stopped in the same way, naming
  another npn13G2 and without the temperature message, and the modulator deck, which has no
  npn13G2, stops as well.
- Every stop with the clock running fell while the comparator regenerated. Five fell 16.2 to
  16.7 ns after a rising clock edge, at the start of evaluation, where the evaluation detector
  snaps through (eval_n fell at 0.9 V/ns at the modulator's stop). Two fell while the
  comparator resolved a decision slowly with both integrators in reset and its inputs nearly
  equal, 43 and 24 ns after the edge.
- With the detector's snap device (XMevsnap) removed in a scratch copy of the comparator, the
  modulator deck ran past its stop, but the system deck still stopped at 16.055 us, in the
  first clock after cal_done, during such a slow decision.
- The modulator deck with the unchanged comparator ran its 456 clocks with trtol at 1
  instead of 7 (759 timepoints and 3.2 s of CPU a clock), and stopped at 23.891 us with
  gmin at 1e-10 instead of 1e-12.
- No node was outside the rails at the last accepted point by more than the comparator's
  clamped kick node (-1.3 V).

Fix so far: the system and calibration decks set `.options klu`, which ran further than Sparse
1.3 here and makes the start-up about 40% cheaper, but does not remove the failure. The
comparator's regeneration is the next place to look.
