# Calibrated gain misses the target at tt sample 1

What failed: in CI of 8577c60 the calibration bench gave gain_error_pct 8.01 at tt sample 1, with
search codes 15 and 5, against the 5 % of the row gain_after_calibration. Without mismatch tt gave
codes 15 and 12 and 3.03 %.

## Measurements

We reran the bench's deck of tt and tt sample 1 (`signoff sim benches/whole_circuit.toml
calibration --corner tt --samples 2 -j 2 --out ...`, deck and cells of 20d5030) by hand in a scratch
folder, with zero-volt sources added at the replica's quad outputs, at its two I_ref/2 inputs and at
the comparator's inputs. Voltage sources draw no mismatch, so the samples stay the same circuits,
and both runs gave the CI codes and figures again. From each trial we read, just before the
comparator's deciding edge, the replica's own signal (quad output minus reference, positive for
gain too high), the rest of the current difference at the comparator (the other quad cells and the
DAC copy, with the main integrators held in reset) and the decision. The code at which integrator 1
would reach the target follows from the measured gain and the trim table.

| figure | tt | tt sample 1 |
|---|---|---|
| search codes, trim | 15, 12, 14 | 15, 5, 10 |
| gain_error_pct | 3.03 | 8.01 |
| integrator 1 reaches the target at code | 16.18 | 15.44 |
| replica's own signal crosses zero at code (first, second search) | 14.59, 14.44 | 11.71, 11.73 |
| current difference from the other cells at the comparator | +0.15 uA | +0.17 uA |
| comparator threshold | -0.045 to +0.038 uA | -0.38 to -0.29 uA |
| copy integrated over copy compared | 0.992 | 0.986 |
| quad cell output offset of the replica | 0.000 uA | -0.029 uA |
| first trial: replica swing, integrated copy | 0.070 V, 2.3 uA | 0.060 V, 2.1 uA |

The replica should cross zero half a step above integrator 1's code. The 5.4 codes between the trim
of sample 1 and its target split as follows.

| part | codes | gain |
|---|---|---|
| first trial taken before the replica had settled, first search held at 15 instead of 18 | 2.0 | 2.9 % |
| replica against integrator 1 without mismatch (crossing at 14.5 where 16.7 was due) | 2.2 | 3.1 % |
| replica against integrator 1 from mismatch | 2.0 | 2.9 % |
| searches and rounding of the mean | -0.8 | -1.1 % |

The comparator's own offset of about -0.33 uA, 4.5 codes, was the same in both searches and
cancelled in their mean, as designed.

## Cause

- cal_en went high only two clocks after reset release, so in the first trial the integrated copy
  carried about 2 uA instead of 5.2 uA and the replica read the gain as low. The most significant
  bit of the first search was therefore always cleared, and the search could not end above 15. We
  did not separate how much of the delay is the dump node, which comes up on 0.31 uA, and how much
  the copy's own recovery after it had no path while cal_en was low.
- The swapped search reversed the comparator's inputs only. The ratio of the two I_ref/2 copies and
  the offset of the replica's quad cell kept their sign in both searches and did not cancel.
- Without mismatch, the gain that the calibration bench reads from the converting loop is 3.7 %
  above the one the replica bench reads for integrator 1 at code 14 (0.5151 against 0.4967), while
  the replica matches the replica bench's integrator 1 within 0.9 %.

## Attempts

Each attempt was run on the bench's deck of tt sample 1 with the probes, and the kept ones again
through `signoff sim benches/whole_circuit.toml calibration`. Device changes of the replica were
appended at the end of its netlist, so that the front end, the modulator and every earlier device
of the replica keep their mismatch draws and sample 1 stays comparable.

| attempt | change | tt sample 1 | tt |
|---|---|---|---|
| 1 (206be0e) | cal_en high while reset is held, so the replica is biased and settled before the first trial | codes 18 and 5, trim 12, 4.92 % | not run alone |
| 2 (b7e7120) | as 1, and the second search swaps the roles of the two copies and integrates into rp, with the quad outputs on fixed sides and the reference on cn | codes 18 and 8, trim 13, 3.67 % | codes 16 and 12, trim 14, 3.02 % |
| 3 (1867b5a) | as 2 with the copies crossed by four switches at the replica's inputs in place of new dump gates, the replica bench's integrator 1 fed without a switched copy, the copy's wire added to the bench, and the fixed capacitor 1.936 pF | no figure, see below | see the table of checks |

With attempt 1 the first trial reads a swing of 0.204 V and a copy of 5.16 uA, as later trials do.
With attempt 2 the replica's crossing moved from 11.46 to 15.22 between the searches in sample 1
and their mean from 11.6 to 13.3, so the copy ratio and the quad cell's offset and curvature now
cancel. The comparator threshold stayed near -0.3 uA in both searches.

Attempt 2 over the eight samples at tt (`signoff sim benches/whole_circuit.toml calibration
--corner tt --samples 8 -j 2`, b7e7120) gave 3.67, 3.61, 2.83, 2.03, 0.52, 5.16, 0.25 and 1.64 %
for samples 1 to 8 (codes 18/8, 15/21, 10/7, 25/21, 15/18, 6/4, 27/20 and 0/12), cal_cycles 64.6,
one sample over 5 %. Every sample read the gain high, which is the 2.2 codes without mismatch.
The same tree's replica bench found no operating point at ss_cold (dynamic and true gmin stepping,
source stepping and the transient fallback failed), while the tree of 20d5030 with the same bench
converged; the new NOR3 gates leave series nodes between off devices. Attempt 3 replaces them by
the crossing switches and converges at ss_cold.

Attempt 1 on the tree of attempt 2 stopped the whole circuit at ss_cold in the supply ramp
("timestep too small" at 1.18 us in a front end bipolar); the same deck with the logic of
20d5030 passed the ramp, and attempt 1 on the tree of attempt 3 passed it too. While the clock has not
started, the level shifter's retimed window controls come up high, so with cal_en high the
replica sits in the ramp with its window open and connected. The ramp stays fragile.

## Bench against loop

The replica bench compared the replica with an integrator 1 that integrated a switched copy,
whose drain and wire follow i1n, while the converting loop's integrator 1 has no such load, and
the bench's replica lacked the 25 fF wire of its copy. Fed by a source gated by the window, the
bench's integrator 1 reads 0.16 % higher (gain_int1 0.9950 against 0.9934 at tt), and with the
wire the replica reads 0.7 % lower. The probes of the whole circuit show the same: the copy being
integrated gives 5.205 uA to the replica node while the copy being compared gives 5.248 uA. The
fixed capacitor was lowered to restore the half step.

A run of the replica bench with a one-clock window (x = 0.5) gave gain_int1 0.5004, 0.75 % above
half the two-clock figure, so the quad cell compresses by about 0.8 % at x = 1. That leaves about
2.7 % between the gain the calibration bench fits in the loop (0.5151 at code 14 at tt) and the
replica bench's integrator 1 that we could not place. It needs the post's fit and the loop's
integrator 1 to be compared on one run.

## Checks

Attempt 3 (1867b5a) through the calibration bench. The corners ran as `signoff sim
benches/whole_circuit.toml calibration --corner ss_cold --samples 0` and the same at ff_hot. The
tt runs are the bench's deck of tt sample 1 with the seed set to each sample and the probes in
place, read by the bench's post, because the hour did not allow the signoff command to run them
all two at a time; the probes of attempt 2 reproduced the signoff figures of tt and sample 1.

| run | codes, trim | gain_error_pct | before (CI of 8577c60) |
|---|---|---|---|
| ss_cold | 6 and 3, trim 5 | 2.20 | 3.78 |
| ff_hot | 31 and 25, trim 28 | 1.03 | 1.03 |
| tt | 17 and 12, trim 15 | 1.66 | 3.03 |
| tt sample 1 | no figure, see below | | 8.01 |
| tt sample 2 | 16 and 21, trim 19 | 2.32 | |
| tt sample 3 | 10 and 8, trim 9 | 2.85 | |
| tt sample 4 | 25 and 21, trim 23 | 2.04 | |
| tt sample 5 | 15 and 19, trim 17 | 0.53 | |
| tt sample 6 | 7 and 5, trim 6 | 3.49 | |
| tt sample 7 | 27 and 21, trim 24 | 0.26 | |
| tt sample 8 | 0 and 12, trim 6 | 1.66 | |

cal_cycles was 64.6 in every run. The replica bench (`signoff sim signoff/rontemp.toml replica
--corner C --samples 0`) gives replica_gain_ratio 1.00828 at tt, 1.01151 at ss_cold and 1.00653
at ff_hot. The logic bench, the reset test and the pytest suite pass; the logic bench's
offset_clip_failures stay at 8, as before.

In tt sample 1 the bench stopped with "trial 3 shows code 28 on the trim pins, the search expects
20". The comparator decided trial 2 correctly (q low, 0.64 uA below its threshold), but after the
next falling edge both q and qb of its RS latch stayed low for about 20 ns, and d rose 13 ns before
the rising edge at which the logic reads, while clk was low. The logic took that later decision.
The tree of attempt 2 shows the same q and qb in that clock, but there d held until the edge.
The retiming slave thus changes while it should hold, which is a matter for the comparator.

## State

- The first search is no longer held below 16, and the copy ratio, the quad cell's offset and the
  comparator's offset cancel between the searches. tt without mismatch went from 3.03 % to 1.66 %
  and ss_cold from 3.78 % to 2.20 %.
- About 1.6 codes (2.2 %) between the gain the calibration bench fits in the loop and the
  replica's reading remain at tt without mismatch, and every sample still errs on the high side.
  This is the largest part left, and its cause is open (section "Bench against loop").
- At ff_hot without mismatch the first search ends at 31 and in tt sample 8 at 0, so the spare codes there do not cover
  the offset (SR6); the comparator offset with the integrators held in reset includes about
  +0.15 uA at tt from the other quad cells, which the DAC held on its n side leaves on V1 and V2.
