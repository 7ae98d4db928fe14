# Decision bench loses its operating point at ss_cold with mismatch

What failed: with the edge-clocked comparator of 5466688, `signoff sim signoff/rontemp.toml
decision --corner ss_cold -j 1` gave decide_ns = 999 on samples 4 to 7 (12 or 6 decisions
counted wrong) and an offset search out of range on samples 4, 6, 7 and 8. Samples 1 to 3 and 8
decided right in 7.35 to 9.73 ns. At tt without mismatch and on all eight ff_hot samples every
analysis found its operating point.

Cause: not the comparator's decisions. In those samples some of the eight analyses of the deck
found no operating point: dynamic gmin, true gmin and source stepping failed, ngspice's
transient fallback stopped with "Timestep too small; initial timepoint: trouble with node
clk_d", and the measures of that analysis kept old values. Sample 4 failed three of its
analyses, samples 2, 3, 5, 6, 7 and 8 used the transient fallback in some. The operating point
of sample 4 at the deck's first parameters converges by dynamic gmin stepping when run alone, so
the failure depends on the stimulus levels that alterparam sets. Starting the clock high, which
holds the first stage in reset at the operating point, made it worse: all three stepping methods
failed and only the transient fallback finished.

Fix: not found yet. The deck still reports such a run as wrong decisions rather than as a
failed analysis.
