# Whole circuit stops in the supply ramp at ss_cold with 0.4 um switch logic

What failed: with the feedback switch's AOI logic and drivers at 0.4 um PMOS length,
`signoff sim benches/whole_circuit.toml calibration --corner ss_cold --samples 0` stopped on
"timestep too small" at 1.18 us, in the supply ramp, with ngspice naming the front end's npn13G2
XQ9. Scratch copies of the deck run to 2.5 us split the cause: the comparator of the clock-edge
scheme with the earlier switch passed, the earlier comparator with the new switch stopped at
0.69 us, and the new switch with its PMOS at 0.8 um passed.

Cause: not traced to a node. The switch's gates cross their thresholds while vdd rises slowly
through the ramp, and the shorter PMOS make those crossings faster than a step of the ramp, which
is the kind of transition in a long step that the kit's PSP model cannot follow without voltage
limiting (doc/failures/transient-newton-divergence.md).

Fix, not enough: the switch's logic and driver PMOS are back at 0.8 um, as before the clock-edge
scheme, and both gates of the DAC pairs are still the same AOI21, so the drive stays matched.
With it the nominal ss_cold run reached its end (calibration deck, cal_cycles 64.6, search codes
5 and 2, gain_error_pct 3.78). In CI on a clean clone of 8577c60 the mismatch samples still
stopped in the ramp with the same message, at 0.61 to 0.85 us (tt samples 4 and 7, ss_cold
samples 2 and 4) and once at 15.2 us (ss_cold sample 8), so the stop depends on the draw and is
not cured. The next attempt is a supply ramp whose slope the step control follows through the
logic's thresholds, or a start-up of the switch's logic held in a known state by run while vdd
rises.
