# Modulator deck stops with "timestep too small" at the comparator's timer events

What failed: the modulator deck at tt (`signoff sim signoff/rontemp.toml modulator --corner tt`,
ratio -0.25, `tran 1n 28.5u`, method=gear reltol=1e-4) stopped at 203.27 ns with "Timestep too
small ... trouble with node vdd". Copies of the same run stopped at 453.6 ns with the default
reltol and at 323.9 ns with the default reltol and a 5 ns step cap. The integrators are still in
reset at these times, so the loop plays no part.

## What we found

Every stop falls on one of the comparator's timer events: 7.5 to 12 ns after a rising edge (the
release detector ends the reset pulse) or 15 to 17.5 ns after it (the evaluation detector fires).
Each failed Newton solve cuts the step by eight, down to a floor near 1e-21 s. The stop time is
the same with `itl4=100` as with the default of 10 (203.27 ns in the modulator deck, 25.90 ns in
decision sample 2 below), so this is not a step that needs a few more iterations.

The node named in the message does not locate the fault. ngspice names the first node in its
own order that fails the convergence test:

| change to the modulator deck (default reltol unless noted) | node named |
|---|---|
| supply behind its 2 Ohm, as committed | vdd |
| supply ideal | clk, at 1.70 us |
| supply ideal, reltol=1e-4, ratio +0.25 | clk, at 1.70 us |
| supply ideal, reltol=1e-4, ratio -0.25 | none, ran the whole 28.5 us |
| each block on its own 2 Ohm from an ideal supply | rst_int |

Moving nodes forward in the order shows that the failing set reaches far from the event but
is not the whole circuit. With the comparator and switch instantiated ahead of everything else
in the small testbench below (supply ideal), ib_cmp and pbias converged and level_gate, the
cascode bias held by 0.5 pF, did not. In the modulator with each block on its own supply, clk
converged and rst_int, which drives only the integrators' reset switches, did not.

In a smaller testbench (the comparator and the feedback switch with the stand-ins of the
decision bench, the comparator's supply behind 2 Ohm, a slow sine as test current, default
reltol, 5 ns cap), the first evaluation already stops the run at 25.28 ns. With the timer-only
variant below and the supply ideal, the node named becomes run, and with the switch
instantiated first it becomes ib_sw, a quiet bias line. Supply resistances from 1 mOhm to
200 Ohm, KLU, trap, maxord=1, gmin=1e-9 and vntol=1e-3 all stop as well, at other times.

The stop time moves by hundreds of nanoseconds with any small change to the netlist, so a run
that gets through a few microseconds shows little. We therefore bisected in the small testbench,
where a stop comes within the first few clocks:

| variant (small testbench, 3 us) | result |
|---|---|
| comparator and switch as committed | stop at 25.28 ns |
| snap devices removed | stop at 25.15 ns |
| negative-kick clamp removed | stop at 26.04 ns |
| reset after the decision removed | stop at 275 ns |
| leak added on the second stage's tail | stop at 151 ns |
| switch without its dummies | stop at 25.43 ns |
| switch without its rail capacitors (10 us) | stop at 770 ns |
| switch without dummies, retiming flip-flop removed (outputs from the RS latch) | stop at 89 ns |
| switch without dummies, common-mode sources removed | stop at 1.21 us |
| switch without dummies, second regenerative stage removed | clean |
| timer and detectors only, outputs from the pulse and evaluation lines | stop at 275 ns |
| the same without the switch's dummies | clean |
| the same without the switch's rail capacitors | clean |
| the same without the switch | clean, 6 us |
| the same with the release detector removed | clean |

In the modulator deck itself, removing the clamp, the clocked start switch and its leak still
stopped at 195.08 ns with the default reltol and a 5 ns cap.

The decision bench shows the same stop without the modulator. With ideal supplies, reltol=1e-4
and a 2 ns cap, 3 of its 8 mismatch samples at tt (`signoff sim signoff/rontemp.toml decision
--corner tt`) stopped in one of their transients: sample 2 at 25.9 ns, sample 4 at 338 ns and
sample 5 at 88.4 ns, each about 16 ns after a rising edge and each naming clk.

The step on which the event lands matters more than the netlist:

| small testbench, default reltol, 3 us | result |
|---|---|
| 5 ns cap | stop at 25.28 ns |
| 1 ns cap | stop at 26.5 ns |
| 0.5 ns cap | clean, 227 timepoints a clock |
| 0.1 ns cap | clean, 674 timepoints a clock |
| reltol=1e-4, 5 ns cap | clean, 361 timepoints a clock |
| rshunt=1e9 or 1e12, 5 ns cap, 10 us | stop at 395 ns and 214 ns |

A 0.5 ns cap did not cure the modulator deck, which stopped at 2.52 us with the default reltol,
17.5 ns after a rising edge. In the decision bench a 0.5 ns cap instead of 2 ns let sample 2
through (offset -0.345 uA, 17.66 ns), but sample 4 still stopped once, at 526 ns. Since a
shunt on every node does not help, the fault is not a node without a DC path.

Separate decks with a PMOS drain kicked 1.2 V above its well, an NMOS gate swept through
-0.9 V, a shorted dummy under a switching gate, a switch whose Vds crosses zero, the timer with
its two detectors, the second stage alone and a single device swept over plus and minus 200 V at
DC all ran without a stop or a non-finite current.

## Cause

Not found. What is known:

- The fault is a failed Newton solve at a timer event (the release or the evaluation), on a
  step that the truncation error allowed to grow to about 1 ns or more during the slow timer
  ramp. After the first failure no smaller step converges.
- It needs a regenerative stage or the switch in the same circuit as the timer detectors.
  The timer and detectors alone, or the cell without the second stage, ran clean.
- The kit's PSP 103 Verilog-A source has no `$limit`, so ngspice limits no junction or gate
  voltage of these devices between Newton iterations. ngspice's OSDI interface also evaluates
  every compiled device at the last Newton iterate, including the first iteration after a
  rejected step, where the built-in models start from a prediction made from the accepted
  points. A wild iterate on the first large step would then be the starting point of every
  retry, whatever the step. This is the likeliest mechanism, read from the simulator's source,
  but we have not shown it in a run.

## State

Not mended. The modulator deck still stops at tt with the committed cells, and the decision
bench loses 3 of 8 mismatch samples at tt. Single decision runs at tt, ss_cold and ff_hot
(`--samples 0`) passed.

# Mismatch sample 2 stops just after a rising edge

What failed: in CI of 8577c60 the modulator deck at tt, mismatch sample 2, ratio +0.25 stopped
on "timestep too small" at 5.13 us. The seven other sample runs finished.

## Reproduction

`signoff sim signoff/rontemp.toml modulator --corner tt --samples 2 --at ratio=0.25 -j 2` on
20d5030 (the cells of 8577c60) wrote the deck of sample 2. A scratch copy of it with `save all`,
cut at 5.3 us, stopped at 5.1253 us with "trouble with node vdd", 0.3 ns into the pin's
rising ramp at 5.125 us.

- After the ramp's breakpoint the run took steps of 0.1 and 0.2 ns, a tenth of the ramp and the
  largest that ngspice allows there, and the next step failed. At 0.3 ns clk was at 0.98 V and every other node was
  still at its old level.
- In that clock d had to change (qb at 3.3 V, the slave's s1 at 0 V).
- In the twelve clocks before, the first step after the edge was 0.003 to 0.1 ns. The one other
  clock with steps of 0.1 and 0.2 ns had no change of d and got through after one rejected step.

The failed step spans the whole rising edge: clk_b, clk_i, the slave latches, d, the switch's AOI
gates and drivers, and the first stage's reset all switch between 0.5 and 1.5 ns after the
edge.

## Which nodes diverge

We compiled the kit's PSP 103 source with OpenVAF into a scratch model that prints a device's
terminal voltages when any of them exceeds 8 V (used in /tmp only, never by the project). It
gives another trajectory than the kit's binary, but it shows every Newton iteration that leaves
the rails, whether or not the step is then saved by a smaller one. Runs of the modulator deck at
tt, ratio +0.25, with this model:

| cells | deck | steps with an iterate beyond 8 V | largest iterate |
|---|---|---|---|
| 20d5030 | sample 2, first 10.9 us | 146 (40 at rising edges, 106 at falling edges) | 2.1 kV |
| 1cbc825 (first attempt below) | nominal, first 13.3 us | 26 | 2.3 kV |
| 1cbc825 with the detectors fed from clk_b | nominal, 10 us | 8 | 246 V |
| 851d896 (the fix) | nominal, 10 us | 0 | below 8 V |

- Every such step is the one that ends 0.7 ns after a clock edge, the step over the clock
  buffers.
- With the cells of 20d5030 each of them began with det_p_top or det_n_top at 13 to 17 V. These
  are the stack nodes between the detectors' clock PMOS and their weak PMOS, which float while
  clk is high.
- The large ones went on into the retiming slaves (s1 and s2 of one slave swinging between -157
  and +547 V in successive iterations), the RS latch, which the slave's transmission gate ties
  to its loop, and the switch's AOI gates.
- With the detectors' stack node gone, the first node out of range was clk_i, at 13.4 V in the
  first iteration, with clk_b at -0.6 V. Both clock buffers switch inside the same 0.4 ns step
  on the pin's linear ramp, which has no curvature for the step control to see.

## Attempts

1. 1cbc825: each slave takes its master node through a clocked inverter with a clocked keeper,
   in place of the transmission gate. In a small testbench (comparator and switch, d changing
   every clock) this cut the kick of the slave onto q and qb at the rising edge from 0.64 to
   0.035 V. It did not cure the stop. The nominal run
   (`signoff sim signoff/rontemp.toml modulator --corner tt --samples 4 --at ratio=0.25 -j 2`)
   stopped at 16.5003 us, again 0.3 ns after a rising edge, after steps of 0.1 and 0.2 ns, in a
   clock where d changed.
2. 851d896: the detectors' weak PMOS take their source from clk_b, which is low while clk is
   high, so no stack node is left and there is still no crowbar current in reset. The first
   clock buffer drives 54 fF (cap_cmim, 6 x 6 um), so clk_b falls and rises over about a
   nanosecond, and the step control follows its bend before clk_i switches.

## Fix and figures

The fix is 851d896 on top of 1cbc825. The slaves keep their clocked inverters, since they take
the RS latch out of the slave's loop. The figures below are with the cells of 851d896.

| run (cells of 851d896, `signoff sim signoff/rontemp.toml ...`) | corner, sample, ratio | density_error_pct | timepoints_per_clock |
|---|---|---|---|
| `modulator --corner tt --samples 4 --at ratio=0.25 -j 2` | tt, nominal, +0.25 | 0.065 | 233.3 |
| the same | tt, samples 1 to 4, +0.25 | 0.7975, 0.7275, 0.1725, 0.5225 | 233.4 to 236.7 |
| `modulator --corner tt --samples 4 --at ratio=-0.25 -j 1` | tt, nominal, -0.25 | 0.07 | 232.7 |
| the same | tt, samples 1 to 4, -0.25 | 0.935, 0.5925, 0.305, 0.3925 | 233.9 to 236.9 |
| `modulator --corner ss_cold,ff_hot --samples 0 -j 1` | ss_cold, nominal, +0.25 / -0.25 | 0.065 / 0.065 | 241.1 / 239.1 |
| the same | ff_hot, nominal, +0.25 / -0.25 | 0.0775 / 0.0825 | 230.9 / 231.0 |

Every run reached its end. Sample 2 at +0.25, the run that stopped in CI, gave 0.7275 %FS. The
mismatch draws follow the order of the devices in the netlist, so with the new devices the
samples are not the same draws as in CI.

| run (cells of 851d896) | decide_ns | setup_margin_ns | wrong decisions |
|---|---|---|---|
| `signoff sim signoff/rontemp.toml decision --corner tt -j 1`, 8 samples | 8.62 to 9.10 | 15.66 to 16.05 | 0 |
| `signoff sim signoff/rontemp.toml decision --corner ss_cold -j 1`, 8 samples | 7.59 to 8.19 | 16.50 to 17.00 | 0 |

The load on clk_b adds its slew to the clock path. decide_ns is timed from clk at the
comparator's pin, so it includes that delay, and stays far within its 31 ns.

In CI of 8577c60 the nominal runs gave 0.065 / 0.0675 (tt), 0.0675 / 0.07 (ss_cold) and 0.0775 /
0.0875 %FS (ff_hot), and the modulator took 218 to 230 timepoints a clock. With the fix it takes
231 to 241, about 4 % more, for the bend of clk_b.

## State

Mended for the runs above: all 14 modulator runs and all 16 decision runs with the cells of
851d896 reached their end. That is no proof that no draw or corner stops, since a stop needs a
long step over an edge in a clock where d changes. The scratch model shows no iterate beyond
8 V in 10 us of the nominal deck, against 8 to 146 steps with such iterates in the variants
before, so the margin is much larger than before. The whole-circuit decks (calibration and
system) have not been run with these cells, and the ramp divergence in the supply ramp
(failure note "Whole circuit stops in the supply ramp at ss_cold with 0.4 um switch logic") is
a separate fault.

## The nominal run at ff_hot, +0.25, with the differential detectors

In the CI of a374f24 the modulator deck at ff_hot, ratio +0.25, without mismatch, stopped at
16.6039 us with "timestep too small ... trouble with node vdd", 10.3 ns after a falling edge. A
copy of the run folder rerun by hand stopped at the same time. A copy run with the scratch PSP
build that prints iterates beyond 8 V did not stop (that build's numerics differ slightly), but
it printed iterates of 8 to 10 V, each recovered by a cut step, at 8 to 10 ns after falling
edges in the RS latch, the slaves' input inverters and their transmission gates: the moment the
first stage's split runs through the detector, the inverter and the latch within one step.
The same copy with the step capped at 2.5 ns instead of 5 ns ran past the stop to 16.8 us with
3 % more timepoints. In a CI run of 2797d51's cells with the deck at 2.5 ns (stopped by hand after
the modulator runs, to make room for the run of record) the nominal run at ff_hot, -0.25, stopped
instead, at 10.9182 us. So the smaller cap moves the stop and does not remove it; the deck keeps
5 ns, and density_error stands in the open list for the ff_hot run that stops. What remains is
the cause itself: a split of the first stage that grows from nearly nothing inside a long step and
runs through the detector, the inverter and the latch at once. The next attempt is a first stage
whose release is followed closely by the step control (for example a capacitance that sets its
regeneration time, or a breakpoint grid over the decision window of each clock), checked at
ff_hot over both ratios and the mismatch samples.
