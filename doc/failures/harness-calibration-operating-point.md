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
