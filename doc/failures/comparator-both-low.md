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

State: not mended. The fix is a detector that fires only on a side that falls while the other
stays up, or an RS latch whose set wins over its reset, so that a near-zero input gives one clean
decision. The decision bench does not see it, since it drives 0.2 uA beyond the offset.
