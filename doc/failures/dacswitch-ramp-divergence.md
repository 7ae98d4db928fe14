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

Fix: the switch's logic and driver PMOS are back at 0.8 um, as before the clock-edge scheme. Both
gates of the DAC pairs are still the same AOI21, so the drive stays matched.
