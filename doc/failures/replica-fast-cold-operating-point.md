# Replica bench found no operating point at fast_cold

- Failed: in the crossings run the replica bench at fast_cold (ff, 3.6 V, -40 C) stopped with
  "Transient op failed, timestep too small" after gmin and source stepping had failed, so it gave no
  figures.
- Cause: the same deck with the replica taken out converged, and with a 1 GOhm shunt on every node
  it converged at once by gmin stepping, so the replica holds nodes that are defined only by
  femtoampere currents at -40 C (the off trim plates among them). Moving the sources of the switch
  stand-ins from their shared node to vss did not help.
- Fix: the replica bench sets rshunt to 1 TOhm, which draws at most 3.6 pA from a node. The bench
  then converges at fast_cold, and tt gives the same gain ratio as before (1.0071).
