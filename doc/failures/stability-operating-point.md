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

Fix (001cb5b): the two halves share only the ideal supply, so benches/stability.sp now holds
them as two circuits in one deck. `.param stab_half=1` with `.if (stab_half == 1)` ... `.else`
... `.endif` chooses the front-end copies or the CMFB loops; the control block runs op and AC on
the front-end circuit, reads the PTAT and CTAT loops, keeps their smallest margin in a control
variable, then `alterparam stab_half=2` and `reset` load the CMFB circuit, which gets its own op
and AC. The formulas, the sweep and the printed names are unchanged, and min_pm_deg still
takes the smallest of all five margins. signoff passes `.if` through to run.sp untouched, and a
run keeps its seed across alterparam and reset. No cell changed, and no node set or option was
needed.

Runs, `signoff sim signoff/rontemp.toml stability --corner C` (tt and ff_hot with `-j 1 --out
/tmp/...`), each run.log read for the transient fallback and failed stepping:

| corner | deck | operating points | min_pm_deg | PTAT | CTAT | CMFB 1 | CMFB 2 | replica CMFB |
|---|---|---|---|---|---|---|---|---|
| ss_cold | 59211e6 (one circuit) | true gmin and source stepping fail, transient op singular at cmfb_i1p; we stopped it after 3.5 min | none | | | | | |
| ss_cold | 001cb5b (two circuits) | 4 of 4 by dynamic gmin stepping | 62.59 | 89.19 | 82.51 | 63.27 | 63.80 | 62.59 |
| tt | 59211e6 | 2 of 2 by dynamic gmin stepping | 60.851 | 89.07 | 81.65 | 61.205 | 61.45 | 60.851 |
| tt | 001cb5b | 4 of 4 by dynamic gmin stepping | 60.851 | 89.07 | 81.65 | 61.205 | 61.45 | 60.851 |
| ff_hot | 59211e6 | 2 of 2 by dynamic gmin stepping | 58.52 | 89.247 | 81.408 | 58.702 | 58.83 | 58.52 |
| ff_hot | 001cb5b | 4 of 4 by dynamic gmin stepping | 58.52 | 89.247 | 81.408 | 58.702 | 58.83 | 58.52 |

Margins in degrees. Every other printed figure (crossovers, loop gains, phases) is also the same
to the printed digits at tt and ff_hot. At ss_cold the crossovers are 203 kHz (PTAT), 1.21 MHz
(CTAT), 1.10, 1.16 and 1.04 MHz (CMFB 1, 2, replica). The front end's npn13G2 still reports the
NaN of the temperature limiting function once on the first iterations, and dynamic gmin stepping
then converges. The bench now takes 7 to 9 s at each corner.

The replica bench on 001cb5b (cells as at 59211e6), `signoff sim signoff/rontemp.toml replica
--corner C -j 1 --out /tmp/...`:

| corner | operating point | gain_ratio |
|---|---|---|
| tt | dynamic gmin stepping | 1.0086 |
| ss_cold | dynamic gmin stepping | 1.0122 |
| ff_hot | dynamic gmin stepping | 1.0068 |

The transient fallback seen at ss_cold on 9286fad did not come back, with no transient op,
failed stepping or singular matrix in any run.log, so the replica bench was left as it is. It
cannot be split the same way: the front end biases the replica and integrator 1 there.

## With the wide common-mode source resistors

The 2 um wide common-mode source resistors of doc/failures/modulator-density-error-rise.md
(XRPP and XRPN, w=2u l=348u, in the integrator and the replica) were taken back because the
stability bench lost its operating point at ss_cold. We ran the run.sp of the two-circuit deck
(001cb5b) with those resistors in a scratch copy of cells.spice, `ngspice -b run.sp` in the run
folder with signoff's .spiceinit: every operating point at every corner came by dynamic gmin
stepping, min_pm_deg 61.47 (tt), 63.22 (ss_cold), 59.08 (ff_hot); front-end margins as above.

The replica bench's run.sp at ss_cold with the same resistors found its operating point only by
the transient fallback (dynamic and true gmin and source stepping failed), gain_ratio 1.0122, so
that bench still holds the resistors back. Node sets on the front end of that bench (a, b, c,
fa, fb, fc, vgp, vgc, scratch op-only runs) did not give a robust fix: the exact ss_cold values
converged by gmin stepping at all three corners with the wide resistors, but the same values
rounded to 10 mV (0.79, 1.64, 1.68, 1.48 V) sent the present cells at ss_cold to the transient
fallback. So no node set is in the bench. The replica bench cannot be split like the stability
bench, since its front end biases the replica and integrator 1.
