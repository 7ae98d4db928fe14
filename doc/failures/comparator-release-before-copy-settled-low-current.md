# Comparator released before the DAC copy had settled, with low-current mirrors

What failed: with the common-mode sources in place, the input mirrors carry about 3.6 uA
a side instead of 16 uA. With the first stage released 10.9 ns after the clock edge and
mirrors of 12/1.5 um (four fingers), the decision bench at tt gave 5 wrong decisions at
0.2 uA beyond the offset; every wrong one came in a period where the DAC copy had moved.

Cause: at 3.6 uA the mirror node has a time constant near 2.7 ns, and the input
node (17 kOhm with about 90 fF) adds 1.5 ns. About 9 ns after the copy moved, some 8 %
of its 2.4 uA step was still missing from the first stage, which is more than 0.2 uA.

Fix: mirror devices of 8/1 um (two fingers), less than half the gate area, and sense
copies of 1/1 um for the common-mode loop, which by hand estimate brings the mirror node
near 1.3 ns; the release now comes about 12 ns after the edge. The same bench then gave
no wrong decisions at tt. The mirror ratio error now acts on 3.6 uA
instead of 16 uA, so the smaller area still gives a lower offset than before.
