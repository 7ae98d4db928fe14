# Converter gain bends over temperature

- Failed: with each unit on 0.415 I_P + 0.095 I_C, the converter bench gave gain_drift_pct of
  1.92 % at tt, 2.58 % at ss_cold and 1.74 % at ff_hot, against 0.5 %. gm*T/C peaked near 27 C and
  fell about 2 % towards -40 C, and by 0.5 % (tt) to 1.3 % (ff_hot) towards 125 C.
- Cause: two effects. The tails M5 and M6 (2.2/8 um) sat at the edge of saturation with s1 near
  0.45 V, so their output conductance added to the cell's gm. That share grows with current and
  temperature and differs with process. A scratch sweep of one unit at fixed bias currents showed
  it: the bias that keeps gm flat at 125 C was 0.4 % below its 27 C share at ss and 2.2 % above at
  ff, which no single law can serve. With 8.8/8 um tails the law needed is the same at the three
  corners within 0.4 %, but it bends: about T^0.55 below 27 C and T^0.95 above. The best sum of
  I_P and I_C then leaves about 3 % of gm.
- First attempt: the unit bias became one PTAT term plus two clipped differences of I_P and I_C
  (below). Its small PMOS sources (0.9 um and 0.7 um wide on 0.5 um rppd) gave about 5 % more than
  their sizes promised, which moved both knees. The converter bench gave gain_drift_pct of 1.04 % at
  tt and 0.99 % at ss_cold.
- Fix: those two sources were resized from the measured ratio. The converter bench now gives
  gain_drift_pct of 0.38 % at tt, 0.41 % at ss_cold and 0.37 % at ff_hot, gm_drift_pct of 0.46 % to
  0.50 %, and codes needed from 3.4 (ss_cold) to 28.0 (ff_hot). The replica bench gives
  replica_gain_ratio of 1.0068 to 1.0122 and the startup bench 2.6 us to 3.7 us over the three
  corners. The modulator bench at tt and -0.25 (its front-end stand-in still feeds each unit
  2.5 uA) gives a density error of 0.365 %FS, V1 and V2 at 0.154 V and 0.145 V rms, and 417
  timepoints a clock.

## Bias law as built

The law is formed as a sink at the node vq of one degenerated PMOS diode, which every unit copies:

| term | current at 27 C (tt) | active |
|---|---|---|
| 0.473 I_P | 2.41 uA | always |
| 0.148 I_C - 0.116 I_P | 0.18 uA | below about 90 C |
| 0.105 I_P - 0.091 I_C | 0.02 uA | above about 15 C |
| unit bias | 2.66 uA | |

Each clipped term is an NMOS sink and a PMOS source on one node, joined to vq by an NMOS diode
that conducts only while the sink wins. The front end takes about 3.7 uA more from vdd at tt for
the law diode and the two sources.

## Open

- Where devices and passives sit at opposite corners the law misses. `signoff sim
  benches/crossings.toml converter --corner CORNER` gives gain_drift_pct of 0.94 % at
  slow_cold_bcs (gm drift 0.83 %, down from 8.0 %) and 1.38 % at fast_hot_wcs. At slow_hot,
  fast_cold and fast_hot_low it gives 0.35 % to 0.41 %. The bench sweeps temperature itself, so
  these crossings differ from the locked corners only in supply and passives. The needed law moves
  with the units' inversion level, which the passives set against the devices.
- The clipped terms are differences of mirrored currents. Their mismatch moves every unit's bias
  together and was not simulated.
- Headroom of the clipped terms is thin at 3.0 V. An operating point of the front end with its
  bench loads at ss, 3.0 V and wcs passives puts vq at 1.44 V to 1.62 V and h1, h2 near 0.7 V
  while their terms conduct. The cascode of the 0.105 I_P sink then has 52 mV across it at 125 C,
  so that sink runs without its cascode there.
