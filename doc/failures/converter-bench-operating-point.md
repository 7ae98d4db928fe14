# Converter bench lost its operating point at 0 C

- Failed: after integrator 1's loads were added to the converter bench, the run at tt stopped at 0 C
  with "Transient op failed, timestep too small" before the first AC analysis. The same deck cut
  down to 0 C alone failed the same way, so the colder points did not cause it.
- Cause: at every temperature Newton, gmin stepping and source stepping fail, and only the transient
  fallback finds the operating point. The integrator's differential mode is held by nothing but the
  bench resistor across its nodes (100 MOhm), which makes that point very stiff. We did not isolate
  the cause further.
- Fix: 10 MOhm across the nodes. The cut-down deck then converges at 0 C. At 1 MHz the resistor
  moves the capacitance read from the node by 5e-5 of its value.
