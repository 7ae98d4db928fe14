# Level shifter draws more than 5 uA

What failed: the first cut drew 15 to 22 uA from vdd at 16 MHz (ss_cold to ff_hot), against
a budget of about 5 uA.

Cause: the current is switching current, not static current. The shifted clock toggles the
clock buffers, the comparator clock line (about 40 fF) and 28 transmission gates of the
seven retiming flip-flops at 3.0 to 3.6 V; each flip-flop first had its own clock inverters.

First fix: one clock pair served all seven flip-flops, transmission gates were 0.3 um and the
clock buffers were made smaller. The shifter then drew 10 to 14 uA (ss_cold to ff_hot, with
the comparator clock load and one trim toggle).

Second fix: the shifter was rebuilt with six retiming flip-flops whose keepers are not
clocked, so each flip-flop loads the clock with two pass gates of 0.3 um, and the comparator's
clock driver also clocks the flip-flops. cal_en and the trim are shifted only. With static
controls, as while converting, and 25 fF on clk for the comparator and its wire, a bench of
the shifter alone gave these currents from vdd.

| corner | vdd | vdd_dig | current |
|---|---|---|---|
| tt | 3.3 V | 1.2 V | 5.2 uA |
| ss_cold | 3.0 V | 1.08 V | 4.4 uA |
| ff_hot | 3.6 V | 1.32 V | 6.3 uA |

About 1.4 uA of it at ff_hot is the clock load outside the shifter. The ff_hot figure is still
above 5 uA; the shifters' latch nodes, with their 3 um hold devices and 4 um pull-downs, are
the next place to look.

In the whole circuit at tt, converting with static controls (a scratch run with an ammeter in
each cell's supply), the shifter drew 6.2 uA from vdd and 0.1 uA from vdd_dig, against 5.2 uA
in the bench above.
