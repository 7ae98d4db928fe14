# PTAT bias made the quad cell's gm rise with temperature

- Failed: with the unit bias an I_P/2 copy, the converter bench at tt gave gm_u from 5.64 uS at
  -40 C to 6.43 uS at 125 C, 13 % over the range.
- Cause: the unit runs in moderate inversion, where gm grows about as I^0.62 and falls with
  mobility. Sweeps with a fixed bias at tt showed that flat gm needs a current 0.88 times its 27 C
  value at -40 C and 1.26 times at 125 C, which rises more slowly than PTAT rather than near T^1.5.
- Fix: each unit takes 0.415 I_P + 0.095 I_C from the front end, 2.5 uA at 27 C rising by about
  0.22 %/K. gm_u now moves 1.9 % over -40 to 125 C at tt, 2.7 % at ss_cold and 1.8 % at ff_hot.

## Later

- This law left gm*T/C bent by about 2 % over the range, and the tails' output conductance made the
  hot end differ with process. Both were fixed as described in "Converter gain bends over
  temperature".
