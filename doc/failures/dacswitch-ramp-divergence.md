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

## The ramp stops traced further

Scratch copies of the calibration deck cut at 1.6 to 3 us (`signoff sim` with `--samples 8`,
two corners, cells of 20d5030) reproduce the stops: samples 4 and 7 at tt stopped at 0.84 us,
and samples 2 and 4 at ss_cold. Runs with every node saved up to a stop show three separate
causes, all in the ramp with the clock stopped.

- The front end's start-up was held off until the ramp ended, so the core sat near zero current
  through the ramp, where the npn13G2 self-heating is least stable. This is mended
  (doc/failures/frontend-startup-on-ramp.md). With it, one run of eight stopped at each corner
  (sample 1 at tt at 1.35 us, sample 1 at ss_cold at 1.17 us).
- At tt sample 1 the comparator's first stage, released because the stopped clock is low,
  regenerates as slowly as vdd rises, and its detector output det_n moves at 0.017 V/ns into
  the RS latch, which flips inside a long step.
- At ss_cold sample 1 the level shifter's delay inverters (run_late_b, swap_late_b,
  rep_conn_late_b) and up-shift latches move at up to 0.033 V/ns into their next stages, and the
  replica's open bias lines ibq7 to ibq10 drift up with vdd.

Holding the stopped clock high instead, so that the first stage sits in reset through the ramp,
moved the tt stop to sample 6 at 0.50 us, so it was not kept. Every bistable of the macro
resolves somewhere on the ramp and the draw decides which one does so inside a long step. The
remedy that remains is a defined state for the level shifter and the comparator while the macro
is idle (for example the first stage held in reset and the shifter's latches cleared while
neither cal_en nor run is set), which changes the comparator's and the shifter's ports and is
not done yet.

## Attempts on the calibration deck's start

The calibration deck only needs the macro powered and in reset. Scratch copies of the deck cut
at 3 us, each at tt, ss_cold and ff_hot with the nominal run and mismatch samples 1 to 8 (27
runs), counted the runs that stopped on "timestep too small":

| start | cells | stops |
|---|---|---|
| 2 us ramp | start-up fix (XCS) | tt samples 4 and 7 before it; 1 at tt, 1 at ss_cold, none at ff_hot of the samples after it |
| supplies switched on in 125 ns | start-up fix | none of the 24 samples; the full deck then stopped at 65 ns in the nominal tt run |
| vdd_dig on in 125 ns, then vdd | start-up fix | 16 of 27, every ff_hot run |
| transient operating point (optran, 1 us ramp held to 6 us), supplies up, logic held in reset | start-up fix | none of 9 at tt, 4 of 8 samples at ss_cold |
| 2 us ramp | with the comparator's stack-node fix (doc/failures/modulator-timestep-too-small.md) | 3 of 27 |
| supplies switched on in 125 ns | the same | 2 of 27 |
| 2 us ramp | and the start-up device XMST weakened to about 2 uA | 1 of 27 (tt sample 5) |
| supplies switched on in 125 ns | the same | 1 of 27 (ss_cold sample 3) |

The ss_cold sample 2 stop of the stack-node fix's cells came in the start-up transient itself:
XMST, 1/1 um with s near vdd, pulled vgp down by tens of microamperes and the core nodes moved
at 27 mV/ns into the npn13G2 diodes. At 0.5/8 um it pulls about 2 uA and the core comes up over
a few hundred nanoseconds (frontend_startup 2.41, 2.89 and 1.99 us at tt, ss_cold and ff_hot).

No start tried removes every stop. Each change of a circuit redraws which bistable resolves
inside a long step on the ramp, so a start chosen for its count on one set of cells is luck. The
deck keeps the 2 us ramp of the system deck and the port rule. What would remove the cause is
a defined power-up state of the level shifter's latches and flip-flops and of the comparator's
first stage, so that no bistable has to choose while vdd creeps.

## Traced and mended

Every run below is a scratch copy of a whole-circuit deck cut after its supply ramp (4 to 5 us),
run by `signoff sim` over mismatch samples 1 to 8 at tt, ss_cold and ff_hot (24 runs a line,
fewer where noted), with every node written out so that the nodes moving fastest before a stop
could be read. The first line reproduces the stops of the CI of d066685 at the same times.

| deck's start | comparator | stops |
|---|---|---|
| 2 us joint ramp, clock stopped low (CI of d066685) | inverter detectors, NOR latch | tt 4 at 0.552 us, ss_cold 1 at 0.764 us, as in CI |
| the same | differential detectors, first cut | tt samples 1 and 2 of 3: the comparator's retiming slave, closed with the clock stopped low, resolved at 0.007 V/ns at vdd 0.89 V |
| the same, rshunt=1e11 | the same | none of 4 at tt; ss_cold 1 of 4 (another sample than without it) |
| the same, npn13G2 with selft=0 | the same | none of 2 at tt; ss_cold sample 2 at 1.18 us, the level shifter's masters written as vdd_dig crossed the NMOS threshold |
| vdd_dig first (1 us), then vdd over 2 us, clock stopped low | the same | none at tt and ss_cold, ff_hot sample 5 at 3.01 us |
| the same | as committed | tt 3 and 5, ss_cold 5, at vdd 0.93 to 1.18 V: the NAND latch, both inputs high, resolving |
| the same, step cap 0.25 ns | as committed | tt 3 passes; tt 5 stops at 2.95 us, where the released first stage split as slowly as its currents came up and drove the detector, the latch and the slave input just as slowly |
| vdd_dig first, clock stopped high at the logic's level (the pin high at t = 0) | as committed | 6 of 8 at ss_cold fail the transient operating point (a 1.08 V pin into an unpowered level shifter), 1 of 8 at tt |
| vdd_dig first, clock stopped high, the pin's high level following vdd_dig | as committed | ss_cold 2 at 1.83 us: a level shifter master, closed while the clock is high, resolving at vdd 1.25 V |
| the same, step cap 1 ns over the whole cut deck | as committed | none of 24 |
| as committed: calibration deck (vdd_dig first) and system deck (joint ramp), clock stopped high, 2 ns breakpoint grid while vdd rises from about 0.4 to 2.5 V | as committed | none of 24 for each deck |

What this shows: with no clock, every latch that no input drives (the flip-flops' keepers, the
comparator's RS latch) resolves as slowly as the supply rises, and the stop comes in a long step
while one of them passes its metastable point. We read this as the Newton matrix of that latch
going near singular when its gain exceeds C/h for a step of several nanoseconds, with the kit's
MOS model giving no voltage limiting to stop the iterates; steps below about 1 ns over the ramp
removed every stop. The clock stopped low also left the comparator's first stage released, so
it split as slowly as its bias came up and drove the whole decision chain slowly; stopped high,
the first stage sits in reset.

Fix: the harness stops the clock high until it starts 4 clocks before the release, its high level
following vdd_dig like a pin driver in that domain; both whole-circuit decks take a breakpoint
every 2 ns while vdd rises through about 0.4 to 2.5 V (each step starts at a tenth of the
spacing after a breakpoint, so no step there exceeds about 0.8 ns), at about 2600 extra
timepoints and 20 s of CPU a run; the calibration deck brings vdd_dig up before vdd, so that no
level shifter latch is written as vdd_dig crosses the NMOS threshold. The system deck keeps the
joint ramp. The operating point with rst_n low is still not found
(doc/failures/harness-calibration-operating-point.md).
