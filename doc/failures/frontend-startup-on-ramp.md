# Front end start-up held off on a supply ramp

What failed: on the calibration deck's 2 us supply ramp the start-up node s fell to -0.54 V at
0.4 us and stayed there until the ramp ended, so XMST never pulled vgp low and the core stayed
at zero current through the whole ramp. The front end only started at the ramp's last
breakpoint. Seen in scratch copies of the deck cut at 1.6 us (mismatch samples 1 and 4 at tt,
cells of 20d5030) and in the front end alone on the same ramp.

Cause: XMSU, the 0.5/400 um pull-up of s, has about 0.3 pF of gate area. Once vdd passes its
threshold the channel is inverted, and the part of its charge that the model gives to the drain
draws 0.38 uA out of s while vdd rises at 1.65 V/us. Its DC pull-up is 10 nA at that point, so
s goes down until XMSS's drain junction clamps it. On a slow ramp the same charge current is 50
times smaller and the start-up worked, which is why the startup bench never showed it.

Attempts, front end alone on the 2 us ramp at tt:

| change | s during the ramp | core starts at |
|---|---|---|
| none | -0.54 V from 0.4 us | 2.0 us, the end of the ramp |
| XMSU at 0.5/100 um | -0.45 V up to 1.1 us | 1.4 us, with 0.46 uA of static pull-up |
| 0.5 pF cmim from s to vdd (XCS) | follows vdd | 0.75 us |

Fix: XCS, 0.5 pF from s to vdd, lifts s with the supply by about 0.8 uA on a 2 us ramp and
outweighs XMSU's channel charge on any ramp, at no static current. XMSU keeps its 0.1 uA.

| corner | startup_us before (CI of 8577c60) | after |
|---|---|---|
| tt | 2.61 to 3.71 over the corners | 2.03 |
| ss_cold | | 2.54 |
| ff_hot | | 1.70 |

The figures after are from `signoff sim signoff/rontemp.toml startup --corner C`. The slow
100 us ramp now settles before the ramp ends at every corner (settle_slow 60 to 76 us).

## The start-up transient

With s lifted the start-up fires in the ramp, and XMST, then 1/1 um, pulled vgp down with tens
of microamperes. A mismatch sample at ss_cold stopped on "timestep too small" while the core
nodes moved at 27 mV/ns. XMST is now 0.5/8 um, about 2 uA, and the core comes up over a few
hundred nanoseconds. `signoff sim signoff/rontemp.toml startup --corner C` then gave startup_us
2.41 (tt), 2.89 (ss_cold) and 1.99 us (ff_hot).
