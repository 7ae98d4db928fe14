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
