# Modulator density error rose with the repaired cells

What failed: in the CI run on a clean clone of 8660a68, the modulator's density error at the
held ratios was 0.19 to 0.455 %FS at tt, ss_cold and ff_hot, against 0.0075 to 0.1575 %FS on the
first cut, and mismatch seed 1 at tt gave 1.18 %FS at -0.25 and 1.04 %FS at +0.25, over the
1 %FS limit. The other finished seeds gave 0.17 to 0.55 %FS. In CI of ea311aa, with the quad
cells' new bias law and stiffer tails, the held ratios gave 0.22 to 0.42 %FS and seed 1 still gave
1.18 %FS at -0.25 (its run at +0.25 stopped on the transient's divergence).

Cause: not found. Between the two runs the converters became cross-coupled quad cells with a new
bias law, the trim moved to code 14 of a new table, the comparator took common-mode sources, an
RC timer and a later release, and its logic PMOS became 0.8 um long. Each of these can move the
loop's effective coefficients or the sampling instant. The printed rms swings of V1 and V2 at tt
(0.156 and 0.150 V) are close to the first cut's, so the loop is not near overload.

Fix: not made yet. The next runs are the modulator at tt with each change taken back in turn,
starting with the converters (their mismatch shows directly in the seed that fails), and the
density at unround ratios, which the held ratios' short limit cycles hide.
