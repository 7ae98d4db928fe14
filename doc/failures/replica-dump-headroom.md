# Replica dump follower took the bias switch out of its range

- Failed: the first dump node used XFB as a diode in the path of ib_rint, so that the follower XFD
  carried the dumped I_ref/2 at the same Vgs. The replica bench at tt gave the replica's common
  mode at 1.379 V against 1.510 V for integrator 1, and a gain ratio of 1.04 at code 16.
- Cause: XFB lifted ib_rint's switch XSWB to 2.34 V, so its 3.3 V gate no longer passed the
  bias. The bench source drove ib_rint to 7.35 V and lost about 0.85 uA, and the lower reference
  left the replica's quad units at a lower input level, where their gm is 1.5 % higher.
- Fix: XFB runs on its own 0.31 uA at a sixteenth of XFD's width, and ib_rint goes straight to ibr
  again. The replica now sits at 1.518 V, dmp 12 mV below rn, and the gain ratio is 0.993.
