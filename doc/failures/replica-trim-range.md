# Trim range does not reach the ss_cold and ff_hot gains

- Failed: the replica comparison after the reset and integrate sequence changes sign at code 14 at tt,
  but stays negative at code 0 at ss_cold (-0.03 uA) and positive at code 31 at ff_hot (+0.01 uA).
  The search would end at the range limits with no spare codes.
- Cause: gm follows 1/R of rppd and the corners pair res_wcs with cap_wcs (and bcs with bcs), so
  gm*T/C moves by about -17% and +18%. The trim covers -15.8% to +16.7% of nominal C.
- Fix: none in these cells yet. A range of about -20% to +21% is needed; with five bits that breaks
  the 1.4% step at the small end, so the choice (a sixth bit, or a gm that depends less on R) is open.

## Later

- With the quad cells gm follows the front end's bias, which still scales with 1/R of rppd, and the
  cmim corner moves C by 10 % in the same direction. The converter bench now reads C on integrator
  1's node with its loads and prints the code at which 4*gm*T/C reaches 0.5 at every temperature
  from -40 to 125 C. On the old array (2.074 pF fixed, 43.5 fF a code in effect) it gave codes 1.4
  to 3.0 at ss_cold and 25.1 to 26.6 at ff_hot, and up to 28.1 at the crossing of ss devices with
  bcs passives. The search would clip at ss_cold below 14 C.
- Fix: the fixed part is now 2.046 pF and the bits 43.4 fF to 695 fF (43.3 fF a code in effect, 1.40
  % of the 3.09 pF that tt needs at 27 C). The converter bench then needs codes 2.07 to 3.57 at
  ss_cold, 12.2 to 13.5 at tt and 25.6 to 27.1 at ff_hot (the crossings are in "Blocks at the
  crossings"). The typical code is 14.
- The step is 1.40 % of C at tt but 1.7 % of the C that ss_cold needs (failure note "Trim step above
  1.4 % of C at the slow corners").
