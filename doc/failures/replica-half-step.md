# Replica lost its half step to its own loads

- Failed: the replica bench at tt with code 16 gave a gain ratio of 0.9939 (replica over integrator
  1) and 0.9937 at ss_cold, where the replica's capacitor, half a step smaller, should give about
  1.007. The search would then land about one step high.
- Cause: the bench now also prints the ratio of the two I_ref/2 copies (1.0000) and of the two
  swings (0.9962 at code 14), so the difference is capacitance, not current. The replica nodes carry
  about 38 fF more than integrator 1's besides the half step: their own common-mode sinks, the load
  stand-ins and the window path. We did not split it further. Integrator 1 in the bench also lacked
  the front end sink drains that the replica's stand-ins copy, so two such drains were added there.
- Fix: the replica's fixed part is 38 fF below the half-step value (1.986 pF). The gain ratio at
  code 14 is now 1.0071 at tt, 1.0073 at ss_cold and 1.0058 at ff_hot, against half a step of 0.70
  %, 0.71 % and 0.68 % of C.
- Later: the lower common-mode reference of the note "Replica gain falls behind integrator 1 when
  cold" moved these to 1.0088 at tt, 1.0119 at ss_cold and 1.0068 at ff_hot.
