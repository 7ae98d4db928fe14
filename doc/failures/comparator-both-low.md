# RS latch with q and qb both low

What failed: `signoff sim benches/whole_circuit.toml calibration --corner tt --samples 8` on the
merged cells of 1f96f72 read mismatch sample 6 as "trial 5 shows code 15 on the trim pins, the
search expects 13". In its record the comparator's d rose at 13.778 us, 28 ns into a low phase
of clk, while the RS latch held q and qb both at 0 V. The calibration search of tt sample 1 showed
the same state on the cells before the merge (doc/failures/calibration-gain-mismatch.md).

Cause: a calibration search ends with the comparator's input near zero. The first stage is
released from about 1.2 V on both sides, and with a small input both sides fall together below
the detectors' threshold of about 0.85 V before regeneration parts them. Both detectors fire,
the NOR latch takes its forbidden state, and the retiming slave, which holds while clk is low,
is disturbed when q and qb both move.

State before the fix: the fix was a detector that fires only on a side that falls while the other
stays up, or an RS latch whose set wins over its reset. The decision bench does not see it, since
it drives 0.2 uA beyond the offset.

## Traced in the search stops

A scratch copy of the calibration deck cut 40 clocks after the release, with the comparator's
nodes written out, reproduced the stops of the CI of d066685 at the same times: tt sample 3 at
12.658 us and ss_cold sample 2 at 13.018 us. In both, the first stage rested near 0.7 V in reset
(1.14 V in the clocks before), both detectors fired at the release, q and qb fell together, and the
run stopped a few nanoseconds later while the first stage came back up and both detectors, still
high, followed it through their gain. A second copy that also wrote cp, cn, the mirror nodes and
the common-mode loop showed why the first stage sank: when rep_conn falls at the end of a trial,
the replica's 13 uA a side leaves cp and cn, the common-mode sources are left with nothing to
feed, cp and cn rise to 2.9 V, the mirrors carry nothing, and the loop's gate node takes about
50 ns to come back. The clocks concerned are after the decision that the logic reads.

## Fix, and two steps on the way

Each change was run in a scratch copy of the tree: the cut calibration deck above and
`signoff sim signoff/rontemp.toml decision --corner tt --samples 8` (or 4).

| step | change | result |
|---|---|---|
| 1 | detectors made differential: each PMOS takes its source and body from the other side of the first stage, its gate from its own side | the cut calibration deck ran tt sample 3 past its stop; decision sample 3 at tt stopped 53 ns into its first analysis |
| 2 | as 1, with the bodies at vdd | decision tt samples 1 to 4 finished (decide_ns 10.2 to 10.7 ns); the full calibration deck stopped 88 clocks after the release at tt and 96 at ff_hot, without mismatch |
| 3 | as 2, with the retiming slaves built from inverters and transmission gates instead of clocked inverters | decision tt sample 1 stopped at 0.42 us |

A scratch build of the kit's PSP source that prints every Newton iterate beyond 8 V (outside the
project, run on the stopped decision sample of step 3) showed where the iterates ran away: the RS
latch's NOR gates and the slave's input inverter, at 13.8 ns after the falling edge, the
moment the latch flips. With the body at vdd the detector's PMOS had a threshold near 1 V at its
source's 1.2 V, so the detector only rose as fast as the high side's copy current lifted that
side, and the NOR latch, whose threshold sat above that level, flipped on a slow edge.

The cell now has (rontemp_comparator, "DIFFERENTIAL DETECTORS"): the detector PMOS with source
and body on the other side (each in its own n-well), so it fills from that side's charge within
a fraction of a nanosecond; a low-threshold inverter after each detector (weak 0.3/3 um PMOS),
whose output falls within that rise and gives full swing; and a NAND RS latch with active-low
inputs. The retiming slaves keep the inverter and two transmission gates of step 3, which leave
no node between two series devices.
