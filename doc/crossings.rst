Blocks at the crossings
=======================

The locked corners pair slow devices with low supply, cold and worst-case passives, and fast
devices with high supply, heat and best-case passives. benches/crossings.toml runs each block's
shortest bench at the crossings of those ranges. It lies outside signoff/, so CI does not run it,
and ``make crossings`` runs it with two workers. It has its own corners and rows, and includes no
locked limits file. The figures below are from one such run, made before the replica bench took
its shunt (see below), unless a row says otherwise.

Corners
-------

Slow and cold at 3.0 V is the locked ss_cold corner and is not repeated. slow_hot and fast_cold
cross temperature, fast_hot_low crosses supply, and the last two cross the passives against the
transistors. The bipolars follow the transistors in those two.

.. list-table::
   :header-rows: 1

   * - corner
     - MOS
     - vdd
     - temp
     - rppd, cmim
     - npn13G2
     - vdd_dig
   * - fast_hot_low
     - ff
     - 3.0 V
     - 125 C
     - bcs
     - bcs
     - 1.08 V
   * - slow_hot
     - ss
     - 3.0 V
     - 125 C
     - wcs
     - wcs
     - 1.08 V
   * - fast_cold
     - ff
     - 3.6 V
     - -40 C
     - bcs
     - bcs
     - 1.32 V
   * - slow_cold_bcs
     - ss
     - 3.0 V
     - -40 C
     - bcs
     - wcs
     - 1.08 V
   * - fast_hot_wcs
     - ff
     - 3.6 V
     - 125 C
     - wcs
     - bcs
     - 1.32 V

The converter bench sweeps -40 to 125 C itself at every corner, so at slow_hot and fast_cold it
repeats ss_cold and ff_hot. The other benches run at the corner's own temperature.

Rows
----

The decision, stability and start-up rows carry the specification's bounds. The trim rows ask for
two spare codes at each end of the range. The replica row asks that the replica lead integrator 1
by half a trim step (0.55 % to 0.85 % over the corners) within the 0.6 % that the calibration
budget leaves for switching, settling and window timing. Drift of the unit gm is printed only.

Results
-------

.. list-table::
   :header-rows: 1

   * - figure
     - bound
     - fast_hot_low
     - slow_hot
     - fast_cold
     - slow_cold_bcs
     - fast_hot_wcs
   * - decision.decide_ns
     - at most 31
     - 17.2
     - 19.5
     - no operating point
     - 14.1
     - 22.7, run voided
   * - decision.offset_ua
     - reported
     - -0.015
     - -0.015
     - no operating point
     - -0.015
     - -0.015, run voided
   * - stability.min_pm_deg
     - at least 45
     - 58.6
     - 61.7
     - 59.6
     - 59.9
     - 62.1
   * - startup.startup_us
     - at most 10
     - 3.10
     - 3.83
     - 3.21
     - 3.88
     - 3.79
   * - startup.vce_max_v
     - at most 1.5
     - 0.61
     - 0.63
     - 0.82
     - 0.83
     - 0.62
   * - converter.code_needed_low
     - at least 2
     - 25.60
     - 2.07
     - 25.63
     - 22.47
     - 3.79
   * - converter.code_needed_high
     - at most 29
     - 27.08
     - 3.57
     - 27.11
     - 28.86
     - 5.57
   * - converter.gm_drift_pct
     - printed
     - 1.75
     - 2.70
     - 1.75
     - 7.96
     - 2.72
   * - replica.gain_ratio
     - 1.0 to 1.0145
     - 1.0116
     - 1.0128
     - no operating point (see below)
     - 1.0040
     - 1.0061

The run ended SIGNOFF FAIL. The stability, start-up and trim rows were met at every crossing. The
decision and replica rows were not measured everywhere:

- The decision bench found no operating point at fast_cold, and at fast_hot_wcs one of its
  transients stopped with "timestep too small" at node clk, which voids the run although it printed
  22.7 ns. Both are open against the comparator and its bench.
- The replica bench found no operating point at fast_cold. The bench now adds a 1 TOhm shunt to
  every node (failure note "Replica bench found no operating point at fast_cold"). Run alone at
  fast_cold after that change, it gave a gain ratio of 0.9981, which misses the row: the replica
  trailed integrator 1 by 0.2 % where it should lead by 0.68 %. Its common-mode reference was then
  lowered by about 20 mV (failure note "Replica gain falls behind integrator 1 when cold"), and the
  replica bench was run again at every corner and crossing (next section). The whole
  configuration has not been run again.
- The unit gm drifts 8.0 % over temperature at slow_cold_bcs, against 1.8 % to 2.7 % elsewhere
  (failure note "Unit gm drifts 8 % where ss devices meet bcs passives"). The trim covers it, but a
  gain calibrated at one end of the temperature range ends about 8 % off at the other.

Trim range
----------

The trim must set 4*gm*T/C to 0.5 for every corner and temperature at which the chip may
calibrate. The converter bench reads the unit's gm and the capacitance of integrator 1's node with
its loads at codes 0, 31 and the typical code, and prints the code that meets the target. The
table gives the spread of gm*T/C at the typical code 14 against tt at 27 C and the codes needed,
from -40 to 125 C. The three locked corners come from ``signoff sim signoff/rontemp.toml
converter``, the crossings from the run above.

.. list-table::
   :header-rows: 1

   * - corner
     - gm_u at 27 C
     - gm_u drift
     - gm*T/C at code 14
     - codes needed
   * - tt
     - 6.18 uS
     - 1.9 %
     - -1.9 % to 0.0 %
     - 12.2 to 13.5
   * - ss_cold, slow_hot
     - 5.72 uS
     - 2.7 %
     - -16.3 % to -14.2 %
     - 2.1 to 3.6
   * - ff_hot, fast_cold
     - 6.74 uS
     - 1.8 %
     - +16.6 % to +18.7 %
     - 25.6 to 27.1
   * - fast_hot_low
     - 6.74 uS
     - 1.8 %
     - +16.6 % to +18.6 %
     - 25.6 to 27.1
   * - slow_cold_bcs
     - 6.55 uS
     - 8.0 %
     - +12.4 % to +21.1 %
     - 22.5 to 28.9
   * - fast_hot_wcs
     - 5.96 uS
     - 2.7 %
     - -13.8 % to -11.3 %
     - 3.8 to 5.6

The spread is -16.3 % to +21.1 %. The passives set most of it, since the front end's bias follows
1/R of rppd and the cmim corner moves C by 10 % in the same direction. The MOS corner moves gm*T/C
by only 2 % to 3 %. We set the array from it:

- fixed part 2.046 pF, bits 43.4 fF to 695 fF, 43.3 fF a code in effect at tt
- codes 2.07 to 28.86 needed, so two spare codes at each end
- a step of 1.40 % of the 3.09 pF that tt needs at 27 C, but 1.7 % of the C that ss_cold needs
  (failure note "Trim step above 1.4 % of C at the slow corners")
- typical code 14, the nearest to the 13.5 that tt needs at 27 C
- in the units of rontemp/trim.py (nominal 3.125 pF), FIXED = 0.8021 and STEP = 0.013854

Replica and converter figures
-----------------------------

The converter figures are ``signoff sim signoff/rontemp.toml converter`` runs at tt, ss_cold and
ff_hot with the array above. The replica figures are ``signoff sim`` runs of the replica bench
with the shunt and the lower common-mode reference, on signoff/rontemp.toml for the three corners
and on benches/crossings.toml for the crossings. They compare the replica's gain with integrator
1's at code 14 and I_ref/2. Copy ratio is the replica's I_ref/2 copy over integrator 1's, and
swing ratio is integrator 1's capacitance over the replica's as read from the two swings.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss_cold
     - ff_hot
   * - converter.gm_unit_us at 27 C
     - 6.18
     - 5.72
     - 6.74
   * - converter.gm_drift_pct, -40 to 125 C
     - 1.93
     - 2.70
     - 1.75
   * - converter.c_node_pf at code 14
     - 3.113
     - 3.367
     - 2.860
   * - converter.err_x1_pct (x = 1)
     - -0.62
     - -0.71
     - -0.57
   * - replica.gain_int1 at code 14
     - 0.993
     - 0.843
     - 1.124

.. list-table::
   :header-rows: 1

   * - corner
     - replica.gain_ratio
     - half a step of C
     - difference
     - replica.swing_ratio
     - dump_offset_mv
   * - tt
     - 1.0088
     - 0.70 %
     - +0.18 %
     - 1.0077
     - -13.6
   * - ss_cold
     - 1.0119
     - 0.71 %
     - +0.48 %
     - 1.0114
     - -24.0
   * - ff_hot
     - 1.0068
     - 0.68 %
     - 0.00 %
     - 1.0055
     - 0.0
   * - fast_hot_low
     - 1.0128
     - 0.68 %
     - +0.60 %
     - 1.0110
     - -12.3
   * - slow_hot
     - 1.0136
     - 0.71 %
     - +0.65 %
     - 1.0114
     - -26.0
   * - fast_cold
     - 1.0038
     - 0.68 %
     - -0.30 %
     - 1.0035
     - -19.0
   * - slow_cold_bcs
     - 1.0124
     - 0.69 %
     - +0.55 %
     - 1.0118
     - -26.6
   * - fast_hot_wcs
     - 1.0057
     - 0.70 %
     - -0.13 %
     - 1.0045
     - +1.2

Every run meets the replica row, and the copy ratio is within 0.05 % of 1 in all of them. The
difference from half a step stays within the 0.6 % of the calibration budget except at slow_hot
(+0.65 %). The four largest differences come with a dump node 12 mV to 27 mV below rn. A replica
capacitor about 5 fF larger would centre the differences on zero, but it has not been run.
