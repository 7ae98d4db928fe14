# Replica gain falls behind integrator 1 when cold

- Failed: the replica bench at fast_cold gave a gain ratio of 0.9981 at code 14, where the replica
  should lead integrator 1 by half a step (0.68 %). The search would land about 0.9 % of gain off.
  The other corners and crossings are within 0.6 % of half a step ("Blocks at the crossings").
- Cause: not settled. The swing ratio (1.0045) puts 0.2 % of it in capacitance and the rest in the
  replica units' gm, which is 0.64 % below integrator 1's there. The replica's common mode sits 13
  mV to 24 mV above integrator 1's in every run but slow_hot (1 mV below), and the units' gm deficit
  grows when cold (0.13 % at tt, 0.47 % at ss_cold, 0.89 % at slow_cold_bcs, none above 0.05 % when
  hot). The extra swing of the replica also follows the offset of the dump node, which is 14 mV to
  30 mV below rn except at the two hot corners at 3.6 V.
- Fix: the replica's common-mode reference resistor is 7 um shorter (210 um), about 20 mV lower.
  The replica's common mode is then within 4 mV of integrator 1's except hot at 3.0 V (11 mV and
  24 mV below at fast_hot_low and slow_hot), and the units' gm deficit at fast_cold is
  gone (gain ratio 1.0038, swing ratio 1.0035). The gain ratio now differs from half a step by
  -0.30 % to +0.65 % over the corners and crossings (tables in "Blocks at the crossings"). The
  largest, +0.65 % at slow_hot, is just over the 0.6 % of the budget and follows the dump node's
  offset, which is still open.
