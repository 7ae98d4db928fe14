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

Cause, further: the deck's DC state is ambiguous and its Newton iteration unbounded. With the
clock low at DC the first stage regenerates on the stimulus, which alterparam sets near the
offset, the slave latches and the control flip-flops' slaves hold only through their keepers,
and d feeds back into the stimulus. With the clock high the first stage is reset, but the RS
latch (both detectors held low) and the control flip-flops' masters are keeper-only bistables.
We ran one operating point a setting in scratch decks at ss_cold (seeds 1 and 4), clock high and
.nodeset on every such latch (q, qb, both slaves, the clock latch, each master): direct Newton,
dynamic and true gmin stepping and source stepping all failed on both seeds, every node NaN at
the end, and the transient fallback stopped with "timestep too small". The kit's MOS does no
voltage limiting, so the first iterates run away whatever the initial guess.

Fix: the deck no longer asks for a DC solution. After each reset it sets `optran 1 0 0 10n 3u
1u`: no direct iteration, no gmin or source stepping, and a power-up in which every source
ramps from zero over 1 us, 3 us in all, enough for the 0.5 pF and 1 pF bias capacitors. The
clock pin starts high and falls at 2 ns (a PWL source in series with the clock pulse), so the
power-up ends with the first stage in reset and the detectors low, and the first falling edge
and the rising edge at t0 clock the RS latch, the slaves and every control flip-flop into their
working state before the two warm-up clocks end. The latches power up in a state set by
mismatch: .ic and .nodeset do not reach this power-up (seed 4 gave q low with .ic setting q
high, and the same without either). The measured clocks, levels and figures are as before.

The deck now fails loudly. Before each tran it destroys the old plots, and a tran that leaves
no new plot is reported as a failed analysis. Every measure's vector is set to 1e30 (-1e30 for
the minima) before it runs and checked after, so a failed measure can't leave an old value. Any
such failure prints an echo line naming it and sets decide_ns = 999, setup_margin_ns = -999 and
offset_ua = 99.

Runs: scratch decks at ss_cold with the bench of this fix, seeds 4 and 7: all eight analyses
powered up ("Transient op finished successfully"), no wrong decision, decide_ns 7.50 and 7.38,
setup_margin_ns 17.21 and 17.30, offset_ua -0.225 and -0.285. Figures of the signoff runs over
the corners are below.

Signoff runs on the bench of 4918eca, `signoff sim signoff/rontemp.toml decision --corner C -j 2`
(8 samples each). In every run.log each of the eight analyses took its operating point from the
power-up ("Transient op finished successfully" eight times), with no gmin or source stepping,
no "timestep too small", no failed measure and no wrong decision.

| corner | decide_ns | setup_margin_ns | offset_ua | offset_codes |
|---|---|---|---|---|
| ss_cold | 7.12 to 7.52 | 17.16 to 17.54 | -0.705 to 0.525 | -10.07 to 7.50 |
| tt | 8.10 to 8.50 | 16.22 to 16.56 | -0.615 to 0.495 | -8.79 to 7.07 |
| ff_hot | 10.00 to 10.29 | 14.43 to 14.69 | -0.525 to 0.435 | -7.50 to 6.21 |

The path that reports a failed analysis or measure was not exercised on this bench: no run
failed. In a small scratch deck a failed `meas` left the value set before it, and `strcmp` of
$curplot with const told a plot left by tran from none.
