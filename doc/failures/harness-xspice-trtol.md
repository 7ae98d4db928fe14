# Whole-circuit runs at a seventh of the modulator's error tolerance

What failed: the whole-circuit decks needed about 785 accepted and 305 rejected timepoints a
clock while calibrating at tt, against about 317 in the modulator deck, and 120 timepoints a
clock through the quiet start-up (run `signoff sim benches/whole_circuit.toml calibration
--corner tt` with stops at the phase bounds, first cut of the harness and the level shifter).

Cause: ngspice lowers trtol from 7 to 1 as soon as a deck holds an XSPICE A device, and prints
"Reducing trtol to 1 for xspice 'A' devices" in the log. The d_cosim logic and its bridges made
the whole-circuit decks run with a truncation-error tolerance seven times tighter than the
modulator deck, whose figures the whole circuit is judged against. The `tran 1n` cap added a
floor of 12000 points to the 12 us start-up.

Fix: the system and calibration decks set `xtrtol=7` before the transient, which keeps trtol
at 7 with the A devices, and cap the step at 5 ns instead of 1 ns. With the new level shifter
and harness the same run took about 41 timepoints a clock through the start-up.
