# Comparator released close to the clock edge

What failed: we moved the release of the first stage and the evaluation towards the rising
edge, expecting the self-timed transitions to fall on the short steps that follow the edge
so that the modulator would stop less often with "timestep too small". No variant that still
decided correctly could release earlier than about 10 ns after the edge, and none stopped less
often than the cell as it stands.

## Runs

Stress runs use the tt modulator deck at reltol 1e-3 for 3 us at ratios +0.25, -0.25, +0.1 and
-0.37, each with the kit's PSP compile and a second compile of the same source, so 8 runs a
variant. Points a clock are those of the runs that reached 3 us. Release and evaluation times
come from the decision bench's circuit at tt without mismatch, with the test current at 0.2 uA
on either side of zero and measured from the clock crossing half the supply.

| variant | release | evaluation | decisions | stops of 8 | points a clock |
|---|---|---|---|---|---|
| cell as it stands | 13.3 ns | 17.4 ns | right | 4 | 180 to 181 |
| timer rppd 100 um, release detector NMOS 0.3/2 um | 6.2 ns | 8.7 ns | wrong after the first copy move | 5 | 181 to 182 |
| timer rppd 200 um, faster input stage | 10.5 ns | 13.5 ns | right | 7 | 182 |
| timer rppd 190 um, evaluation detector NMOS 0.3/15 um, faster input stage | 10.4 ns | 14.3 ns | right | 4, and one run whose operating point failed | 183 to 184 |
| timer rppd 200 um, evaluation detector NMOS 0.3/24 um, faster input stage | 11.6 ns | 19.0 ns | right | 5 | 183 to 184 |

The faster input stage adds 2.5 uA to each common-gate cascode from a PMOS source on pbias
(2/4 um into top_p and top_n) and gives the mirrors the same gate area at half the length
(16/0.5 um, sense copies 2/0.5 um). The extra current is taken back from the common-mode
sources by their loop, so the supply does not change (34 to 36 uA with the replica connected
in every variant).

The decision bench at tt with its 8 mismatch samples passed with the 10.4 ns variant:
decide_ns 16.1 to 16.4 ns and no wrong decision. Its offset spread, -0.435 to +0.705 uA,
is wider than the -0.375 to +0.345 uA of the cell as it stands over all three corners. We
expect most of that from the extra sources, whose mismatch enters the input directly, but
did not separate it.
With no fewer stops and a wider offset, this variant was not taken.

Without the faster input stage, releases at 6.2, 7.2, 8.6, 9.5 and 10.5 ns all decided wrong
in the first period in which the DAC copy moved. The shorter mirrors alone were not enough
at 10.5 ns, nor 5 uA of extra cascode current alone at 6.2 ns. Both together passed at 10.5 ns
and failed at 9.5 ns. A common-mode reference of three times the current also passed at 10.5 ns, for
9 uA more supply.

## Cause

- The DAC copy current itself settles slowly. d moves about 2.3 ns after the clock edge. At
  the change-over the copy pair's tail (iref_dc) is kicked up by about 0.15 V and the old
  switch passes a 15 uA spike, and then the 2.5 uA tail current discharges the tail. The new
  side carries 1.9 of its 2.41 uA 2.7 ns after d moves, and 2.39 uA after 4.7 ns.
- The input stage adds the pole of cp and cn behind the cascodes and the pole of the mirror
  node, which we estimate at 1.5 to 2 ns each at the present currents. The difference of
  top_p and top_n, which ends near 3 mV for the 0.2 uA test current, keeps the wrong sign
  until about 12 ns after the edge with the input stage as it stands, and until about 10.3 ns
  with the faster one. A release 4 to 6 ns after the edge would need the copy current settled
  within about 2 ns of d.
- The simulator's step is at its 1 ns cap from about 5 ns after the edge wherever nothing
  switches, and falls to 90 to 350 ps across the release and the evaluation wherever they are
  placed. The stops moved with the phases. Times here are those of the stress deck, whose
  clock crosses half the supply about 0.6 ns after its edge, so evaluation comes about 0.6 ns
  later than in the table. With the cell as it stands the stops fell 16.7 to 17.4 ns after the
  edge, just before evaluation, and with the late evaluation 17.5 to 18.8 ns, again just
  before it, in the evaluation chain. With the 6.2 ns release they fell 10.1 to 10.9 ns after
  the edge, between evaluation and decision, and with the 10.4 and 10.5 ns releases 13.8 to
  16.8 ns, around evaluation and decision.
- In the periods in which the copy moved, the first stage had split about 20 mV at
  evaluation with 3 ns from release to evaluation, 35 mV with 3.9 ns and 90 mV in the cell as
  it stands (4.1 ns). The variant with 3 ns stopped most often. The one with 7.4 ns split
  about 440 mV and still stopped 5 times, in its evaluation chain, so a larger split alone
  does not cure the stops.

## State

The cell is unchanged. The earliest release is set by the copy pair of the feedback switch and
the current of the input stage. Fewer stops will need an evaluation chain and a decision path
(second stage, RS latch, done and reset logic) that stay well conditioned on the long steps,
rather than other phases.
