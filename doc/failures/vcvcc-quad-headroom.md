# Square-law quad cell has no headroom at 1.5 V

- Failed: a square-law cross-coupled quad is linear only while each device keeps its overdrive, so a
  0.6 V differential range needs a level shift of Vt + 0.6 V or more. With the sg13_hv_nmos threshold
  (about 0.6 V at Vsb = 0, 0.77 V at Vsb = 0.6 V) the shifted sources would sit below 0 V for an
  input of 1.2 V. Found by hand calculation from a DC sweep of the device.
- Cause: the input common mode (1.5 V, swinging to 1.2 V) is too low for the overdrive the range asks for.
- Fix: the unit is an NMOS pair degenerated with rppd (gm = 2/(R + 2/gm_dev) times the follower gain)
  on two tail sinks M5 and M6. The outputs together carry exactly the sum of the tails, which is the
  job of the common-mode correction. Linearity over +-0.6 V is 1.8% (chord, tt) and 2.8% (ss_cold).

## Later

- The headroom limit above holds for a quad whose devices take their source from a level-shifted
  copy of the other input. The cross-coupled quad of two source-coupled pairs with opposite
  imbalance (rontemp_vcvcc now) needs no shift: its tail nodes sit about 0.45 V above vss at a
  1.5 V input (0.43 to 0.54 V over the corners and crossings in the converter bench), and its chord
  error stays within 0.7 % at x = 1 and 3.9 % at x = 2 over the same runs, except 1.1 % at x = 1
  where ss devices meet bcs passives.
- The rppd-degenerated pair is gone, and gm now follows the bias law of the front end's quad
  outputs (see vcvcc-bias-law.md).
