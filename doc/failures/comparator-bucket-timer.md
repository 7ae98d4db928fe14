# Comparator timer built on a charge-sharing bucket

What failed: the first attempt at a rising-edge timer shared the timer node with an
empty capacitor (the bucket) through an NMOS switch on the clock, let rppd recharge
both towards vdd, and emptied the bucket through a PMOS while the clock was low. In the
decision bench at tt the operating point failed with NaN on every node ("Transient op
failed, timestep too small"), and once it ran the cell drew 34 to 42 uA against about
25 uA, with 5 wrong decisions.

Cause: the PMOS empties the bucket only to about one threshold, and the long rppd
carries some 0.1 fF of its own capacitance per kOhm, so the timer node fell only to
about 1.7 to 2.1 V. The detector then sat between the rails for the whole pulse and
conducted crowbar current, and a 470 kOhm timer did not recover within the period.
The bucket node also had no DC path but leakage, which made the operating point depend
on the order of the matrix; shortening a resistor or widening a switch moved it from
failing to converging.

Fix: the timer is now emptied by an NMOS stack driven by a capacitive kick from the
clock edge, so it starts from 0 V every period and every node has a DC path (the kick
node through rppd, the stack node through a 0.3/40 um leak). The detectors are weak
pairs with positive feedback, so the slow ramp costs little crowbar current.
