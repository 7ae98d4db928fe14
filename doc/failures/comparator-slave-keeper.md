# Retiming slave held mid-rail by its own keeper

What failed: in the first run of the edge-clocked comparator (decision deck at tt, no mismatch)
d and db sat at 0.85 V whenever clk was low, and the comparator drew about 650 uA then against
about 85 uA while clk was high.

Cause: each slave latch of the retiming flip-flop closed its keeper loop from s2, one inversion
of s1, back to s1. A loop with one inversion holds its node at the inverter's threshold, so the
output inverter and the switch logic behind it conducted crowbar current all through the low
phase.

Fix: a second keeper inverter (s2 to s3), so the loop closes through two inversions, as in the
master. Run: a scratch copy of the decision deck at tt, operating point and 600 ns of transient.
Later the masters were dropped altogether (the RS latch holds the decision while clk is high and
serves as the master), and the slaves kept the two-inversion keeper.
