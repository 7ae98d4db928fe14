# Unit gm drifts 8 % where ss devices meet bcs passives

- Failed: the converter bench at the slow_cold_bcs crossing (ss devices at 3.0 V, rppd and cmim bcs,
  hbt wcs) gave gm_u from 6.34 uS at -40 C to 6.86 uS at 125 C, 8.0 % over the range, against 1.8 %
  to 2.7 % at the three corners and the other crossings. The run is the one recorded in "Blocks at
  the crossings".
- Cause: not found. The unit current follows the same law as elsewhere (2.71 uA to 3.73 uA, a ratio
  of 1.38), so it is the unit's gm against its current that changes. Its chord error at x = 3 also
  moves from +4.6 % to -6.7 % over temperature there, which points at the inversion level of the
  pairs setting the shape of the quad's transfer.
- Fix: none yet. The trim covers the crossing (codes 22.5 to 28.9 are needed), but a gain trimmed at
  one end of the range ends about 8 % off at the other, beyond the 5 % of the calibration row.

## Later

- Cause found: the tails M5 and M6 (2.2/8 um) sat near triode, and their output conductance added
  to gm by an amount that moves with process and temperature. Here the tail node is lowest (0.41 V)
  while the current is highest.
- Fix: 8.8/8 um tails and the bias law of "Converter gain bends over temperature". The same bench
  and crossing (`signoff sim benches/crossings.toml converter --corner slow_cold_bcs`) now gives
  gm_u from 6.43 uS to 6.48 uS, 0.83 % over the range, and gain_drift_pct of 0.94 %. Codes 23.5 to
  24.3 are needed.
