# Whole circuit finds no operating point with the supplies up

What failed: the calibration deck was to start from an operating point with the supplies up and
rst_n low, and release rst_n after 8 clocks, so that the 12 us start-up (about 44 s of CPU at
tt) would drop out. At tt every method failed: direct Newton, dynamic and true gmin stepping,
source stepping and the transient fallback ("Transient op failed, timestep too small"), with
"The temperature limiting function received NaN" from the front end's npn13G2 on the first
iterations and every node voltage NaN at the end.

Attempts, each an operating point alone in a scratch copy of the deck at tt (cells of 5b64a26):

| attempt | result |
|---|---|
| the deck as planned | fails as above |
| `.options noopiter` (straight to gmin stepping) | fails |
| `.nodeset` of vdd and vdd_dig | fails |
| the comparator and switch of the two-edge timing in place of this branch's | fails |
| the logic's rst_int, rep_rst and cal_en ORed in the harness with a hold that is high at t = 0 (XSPICE d_or) | fails, singular at rep_int |
| control pins from DC sources (rst_int and cal_en high, the rest low), logic left unconnected | converges by dynamic gmin stepping; front end at 5.08 / 5.38 uA in R1 / R2, rst_int at vdd |
| the same without any XSPICE device | converges the same way |
| the same with cal_en low, as the logic holds it in reset | fails |
| the same as the converging case with a pulse clock source in place of the bridge | fails |

Cause: not found. The operating point converges only by dynamic gmin stepping and only in some
states of the controls. With cal_en low the replica's bias switches leave the front end's
replica outputs (ibq7 to ibq10, ib_rint) without a DC path, which is the state the logic holds
in reset. Small changes elsewhere, such as the clock source, also decide whether it converges.

Fix so far: none. The calibration deck starts from the supply ramp as the system deck does,
now at 40 % duty. A seed that depends on homotopy luck would also give a deck that converges
at one corner and not at another, so we did not commit the converging variant with static pins.

## Further attempts

One fault of the harness was found first: d_cosim drives every output low until its first
event, so at the operating point the macro saw rst_int, rep_rst and trim4 low, a state the
logic never gives in reset. Each attempt below was an operating point alone, in a scratch copy
of the calibration deck at tt with the front end of the start-up fix
(doc/failures/frontend-startup-on-ramp.md).

| attempt | result |
|---|---|
| rst_int, rep_rst and trim4 ORed with a hold that is high through the operating point (XSPICE d_or), `.option rshunt=1e12` | fails: "The temperature limiting function received NaN" on the first iteration, singular at xtop.xmod.xint1.bp0, then every homotopy and the transient fallback fail |
| the same with cal_en held high as well | fails the same way |
| the same hold, with `.nodeset` of 20 front end nodes (vgp, vgc, vnp, vnc, vcn, vq, a, b, c, x and the amplifier nodes) taken from the front end alone settled at tt | fails the same way, singular also at xtop.xls.swap_m |

The NaN comes on the first Newton iteration whatever the initial guess of the front end, and
the kit's rppd cells report "V(i1,c) voltage is greater than specified by vmax" on the same
iterations, so the iterates run away in the PSP devices of the rest of the circuit before any
homotopy starts. Three more attempts did not find an operating point, so the deck keeps the
supply ramp.

ngspice's transient operating point (`optran 1 0 0 10n 6u 1u`, supplies ramped over 1 us and held
to 6 us, with the same hold) gave a settled front end at tt (vgp 1.9208 V, all 9 runs of nominal
and samples 1 to 8 converged, calibration codes 15 and 12 as from the ramp), but at ss_cold 4 of
8 samples failed, two in the transient operating point itself and two at the first step after it.
It is not used, and the hold stays out of the harness.

## Later reading

The stops of the supply ramp were traced to latches that nothing drives resolving inside long
steps (doc/failures/dacswitch-ramp-divergence.md). At a DC operating point with rst_n low every
such latch (the level shifter's flip-flops with the clock stopped, the comparator's RS latch)
sits at its metastable point in Newton's first guess, where its part of the matrix is singular,
which fits the NaN on the first iteration. Node sets on every latch node were not tried. The deck
starts from supply ramps, vdd_dig before vdd, with the clock stopped high and a 2 ns breakpoint
grid over the ramp.
