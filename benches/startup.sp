rontemp front end start-up from zero current

* SUPPLY RAMPS
* One front end on a fast ramp and one on a slow ramp, each with its own loads
.param tfast=1u tslow=100u
Vfast vdd_fast 0 pwl 0 0 {tfast} {vdd}
Vslow vdd_slow 0 pwl 0 0 {tslow} {vdd}

Xfast vdd_fast 0 f_ip f_ic f_d1 f_d2 f_dc f_ri f_rc
+ f_q0 f_q1 f_q2 f_q3 f_q4 f_q5 f_q6 f_q7 f_q8 f_q9 f_q10 f_q11 f_q12
+ f_int1 f_int2 f_rint f_cmp f_sw rontemp_frontend
Xfast_load vdd_fast 0 f_ip f_ic f_d1 f_d2 f_dc f_ri f_rc
+ f_q0 f_q1 f_q2 f_q3 f_q4 f_q5 f_q6 f_q7 f_q8 f_q9 f_q10 f_q11 f_q12
+ f_int1 f_int2 f_rint f_cmp f_sw frontend_loads

Xslow vdd_slow 0 s_ip s_ic s_d1 s_d2 s_dc s_ri s_rc
+ s_q0 s_q1 s_q2 s_q3 s_q4 s_q5 s_q6 s_q7 s_q8 s_q9 s_q10 s_q11 s_q12
+ s_int1 s_int2 s_rint s_cmp s_sw rontemp_frontend
Xslow_load vdd_slow 0 s_ip s_ic s_d1 s_d2 s_dc s_ri s_rc
+ s_q0 s_q1 s_q2 s_q3 s_q4 s_q5 s_q6 s_q7 s_q8 s_q9 s_q10 s_q11 s_q12
+ s_int1 s_int2 s_rint s_cmp s_sw frontend_loads

.include benches/frontend_loads.spice

.control
* The resistor flows can only be kept by saving everything
save all
tran 10n 130u

* REFERENCE CURRENT, I_P + I_C
let iref_fast = n.xfast.xr1.nr1#flow(b_re1) + n.xfast.xr2.nr1#flow(b_re1)
let iref_slow = n.xslow.xr1.nr1#flow(b_re1) + n.xslow.xr2.nr1#flow(b_re1)
let final_fast = iref_fast[length(iref_fast) - 1]
let final_slow = iref_slow[length(iref_slow) - 1]
let final_fast_ua = final_fast * 1e6
echo "iref_fast_ua = $&final_fast_ua"
let final_slow_ua = final_slow * 1e6
echo "iref_slow_ua = $&final_slow_ua"

* LARGEST VCE
* Q1 has its collector on a, Q2 to Q9 on x; every emitter is on vss
let vce_max = vecmax(xfast.a)
let vce_max = max(vce_max, vecmax(xfast.x))
let vce_max = max(vce_max, vecmax(xslow.a))
let vce_max = max(vce_max, vecmax(xslow.x))
echo "vce_max_v = $&vce_max"

* SETTLING TO 1%
* A failed measure keeps the value it had, so both start below any real answer.
let err_fast = abs(iref_fast / final_fast - 1)
let err_slow = abs(iref_slow / final_slow - 1)
let settle_fast = -1
let settle_slow = -1
meas tran settle_fast when err_fast=0.01 cross=last
meas tran settle_slow when err_slow=0.01 cross=last
let ramp_fast = 1u
let ramp_slow = 100u
let startup = max(settle_fast - ramp_fast, settle_slow - ramp_slow)
let startup_us = max(startup, 0) * 1e6
let final_spread = abs(final_fast / final_slow - 1)

if vce_max > 1.5
  echo "no startup_us: an npn13G2 exceeded 1.5 V collector-emitter"
else
  if (final_fast < 5u) | (final_slow < 5u)
    echo "no startup_us: the reference current did not reach 5 uA"
  else
    if final_spread > 0.01
      echo "no startup_us: the two ramps ended at different currents"
    else
      if (settle_fast < 0) | (settle_slow < 0)
        echo "no startup_us: the settling measure failed"
      else
        echo "startup_us = $&startup_us"
      end
    end
  end
end
.endc
.end
