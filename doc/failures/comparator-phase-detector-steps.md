# Reworked phase detectors did not stop the comparator's "timestep too small"

What failed: we reworked the comparator's edge timer detectors (the release chain pulse_early,
pulse_b, pulse and the evaluation chain eval_n, eval_a, eval_b, eval) so that the transient would
no longer diverge at the self-timed edges. Every variant kept the single rppd timer from the
rising edge, except where noted. None of them cured the stops, and the one with the fewest stops
lost a decision bench seed. The cell is left as it was.

We judged each variant with a stress copy of the tt modulator deck (reltol=1e-3, 3 us, ratios
0.25, -0.25, 0.1 and -0.37, each with the kit's compiled PSP model and with a second compile of
the same source). The previous cell stops in 4 of these 8 runs, at about 180 timepoints a
clock. The first row of the table shows how far the count moves when nothing but the netlist
order changes, so a difference of one or two stops says little.

| variant | stops of 8 | timepoints a clock | stops, ns after the edge |
|---|---|---|---|
| previous cell with its two eval_n detector lines swapped, the same circuit in another matrix order | 5 | 179 to 212 | 16.6 to 19.6 |
| snaps in series with a timer-gated NMOS (1/0.45 um each) in both detectors, evaluation chain cut to the detector and one inverter | 3, and 3 operating points failed | 168 to 186 | 16.9 to 17.6 |
| evaluation chain cut to the detector and one 1.2/0.6 um inverter, weak snap from eval | 6 | 165 to 214 | 16.4 to 18.6 |
| timer-gated snaps (1/0.45 um) in both detectors, chains as before, eval_n NMOS 0.3/10 um | 2 | 181 to 188 | 16.6 and 19.3 |
| Schmitt-type detectors (feedback NMOS from the output onto the stack node), pulse_b inverter doubled | 4, and 2 operating points failed | 187 to 199 | 15.2 to 17.7 |
| timer-gated snaps with detectors of four times the current (2/1 um PMOS) | 6 | 177 to 232 | 13.7 to 18.9 |
| evaluation from a second rppd timer (0.5/300 um from pulse_b, 4x4 um cmim, cleared by pulse) with a mid-rail detector | 7 | 197 to 204 | 12.0 to 20.0 |
| timer-gated snaps and a 0.3/0.8 um PMOS from eval_n pulling the timer up | 7 | 183 to 203 | 16.9 to 19.5 |

The variant with two stops passed six of the eight seeds of the decision bench at tt (`signoff
sim signoff/rontemp.toml decision --corner tt`), deciding in 18.8 to 19.0 ns. Seed 6 stopped
16.2 ns after an edge during its offset search, which then ran out of range. Seed 7 stopped twice
(16.4 and 10.9 ns after an edge) and gave no value. The previous cell passes all eight seeds, so
we did not keep the variant.

## What we found

We re-ran single stopping cases with the comparator's nodes saved and read the last accepted
points before the stop.

- The evaluation stops the most runs. On the slow timer ramp the step grows to 0.6 to 0.75 ns,
  eval_n falls at about 0.6 V/ns, and the next step has to carry eval_a, eval_b, eval, the tail
  and the second stage through mid-rail together. It fails.
- The release fails the same way. pulse_early fell from 2.83 to 1.05 V over three steps of 1.0,
  0.53 and 0.45 ns, and the step in which pulse_b and reset switch failed.
- When the first stage has split by only about 0.4 V, the second stage falls at about 1.5 V/ns.
  The step grows to 0.2 to 0.4 ns, and the step in which the RS latch, done and reset switch
  fails. We saw this with two different phase generators, and most variants have stops 18 to
  20 ns after the edge, so it is not a detector problem.
- A sharper trip does not help if it begins inside a long step. With the Schmitt-type detector
  eval_n fell from 3.0 to 0.3 V in 1.75 ns in a testbench of the cell alone (4.2 ns before). In
  the stopping run its fall began inside a 0.75 ns step, and that step failed.
- Fewer inverters after the slow detector made things worse. With one inverter, eval rose at
  2.5 V/ns instead of 10 V/ns and became the slow input of the second stage.
- Two variants with extra positive-feedback nodes (timer-gated snaps with the shortened
  evaluation chain, and the Schmitt stack) lost the operating point in 3 and 2 runs. gmin and
  source stepping both failed and every node was NaN.
- Faster detector outputs did not help either. With the second timer eval_n crossed mid-rail
  at 3 V/ns instead of 0.8 V/ns, but the step on the second timer's ramp was still 0.73 ns
  when the crossing began, and that step failed.

## Cause

We read the saved points this way. Each of these stages is driven by a node that moves at an
even rate, such as the timer or a detector output that is limited by its own slew. Such a node
has no curvature for the truncation check to see, so the step grows to between 0.5 and 1 ns.
The next stage then switches within a single step. A faster or sharper edge does not help
unless the step has already shrunk before the edge begins.

## State

Not mended. The cell is unchanged, and the stops remain at the release, at the evaluation and in
the second stage. The next attempt must make the step shrink before each of these crossings.
Making the crossings sharper is not enough.
