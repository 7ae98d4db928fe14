# Stability bench without an operating point at ss_cold

What failed: on the cells of 9286fad `signoff sim signoff/rontemp.toml stability --corner
ss_cold --samples 0` found its first operating point only by the transient fallback, after
direct Newton, dynamic and true gmin stepping and source stepping had failed, and the
operating point of the AC analysis then failed altogether ("Transient op failed, timestep too
small", singular at cmfb_i1p, the front-end copies at NaN), so the bench gave no phase margin
at ss_cold. tt and ff_hot converged by dynamic gmin stepping.

The other benches of this kind, the same command at each corner:

| bench | tt | ss_cold | ff_hot |
|---|---|---|---|
| stability | gmin stepping | no operating point (see above) | gmin stepping |
| converter | gmin stepping (32 points) | gmin stepping | gmin stepping |
| replica | gmin stepping | transient fallback, figures printed | gmin stepping |

Cause, as far as found: no node floats. Scratch copies of the ss_cold deck split in two
converge alone, each by dynamic gmin stepping: the four front-end copies with their loads (PTAT
and CTAT loops), and the three CMFB loops with their bench sources (integrator outputs at 1.637
V, replica rp at 1.638 V). Together they fail, also with `.options noopiter` and with `.options
gminsteps=100` (spice3 gmin stepping). The difficulty is the homotopy of the whole deck, with
the front end's npn13G2 returning NaN ("temperature limiting function") on the first iterations
from zero.

Fix: not made yet. The two halves need separate operating points, for example two circuits
run one after the other in the deck's control block, or node sets for the front-end copies.
The replica bench at ss_cold was not split.
