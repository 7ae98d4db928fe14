rontemp unit converter: gm, gm*T/C and linear range over temperature

.param tclk=62.5n vcm=1.5 vout=1.5 delta=5m vx1=0.2 vx2=0.4 vx3=0.6 code=14

Vdd vdd 0 {vdd}

* FRONT END
* Units take their bias from the front end's own outputs, so the bias law is in the figures
Xfe vdd 0 fe_ip fe_ic fe_d1 fe_d2 fe_dc fe_ri fe_rc
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 fe_q9 fe_q10 fe_q11 fe_q12
+ fe_int1 fe_int2 fe_rint fe_cmp fe_sw rontemp_frontend
Xfe_load vdd 0 fe_ip fe_ic fe_d1 fe_d2 fe_dc fe_ri fe_rc
+ nc_q0 nc_q1 nc_q2 nc_q3 nc_q4 nc_q5 nc_q6 nc_q7 nc_q8 fe_q9 fe_q10 fe_q11 fe_q12
+ fe_int1 fe_int2 fe_rint fe_cmp nc_sw frontend_loads
.include benches/frontend_loads.spice

* INPUTS
* Each unit sits at its own differential input around the integrators' common mode
Vcm cm 0 {vcm}
Vp0 p0 cm 0
Vn0 n0 cm 0
Vp1 p1 cm {delta/2}
Vn1 n1 cm {-delta/2}
Vp2 p2 cm {-delta/2}
Vn2 n2 cm {delta/2}
Vp3 p3 cm {vx1/2}
Vn3 n3 cm {-vx1/2}
Vp4 p4 cm {-vx1/2}
Vn4 n4 cm {vx1/2}
Vp5 p5 cm {vx2/2}
Vn5 n5 cm {-vx2/2}
Vp6 p6 cm {-vx2/2}
Vn6 n6 cm {vx2/2}
Vp7 p7 cm {vx3/2}
Vn7 n7 cm {-vx3/2}
Vp8 p8 cm {-vx3/2}
Vn8 n8 cm {vx3/2}

* UNITS
* Outputs held at the integrators' common mode; the sources read the sunk currents
Vout out 0 {vout}
Vop0 out op0 0
Von0 out on0 0
Vop1 out op1 0
Von1 out on1 0
Vop2 out op2 0
Von2 out on2 0
Vop3 out op3 0
Von3 out on3 0
Vop4 out op4 0
Von4 out on4 0
Vop5 out op5 0
Von5 out on5 0
Vop6 out op6 0
Von6 out on6 0
Vop7 out op7 0
Von7 out on7 0
Vop8 out op8 0
Von8 out on8 0
Xu0 vdd 0 p0 n0 op0 on0 q0 rontemp_vcvcc
Xu1 vdd 0 p1 n1 op1 on1 q1 rontemp_vcvcc
Xu2 vdd 0 p2 n2 op2 on2 q2 rontemp_vcvcc
Xu3 vdd 0 p3 n3 op3 on3 q3 rontemp_vcvcc
Xu4 vdd 0 p4 n4 op4 on4 q4 rontemp_vcvcc
Xu5 vdd 0 p5 n5 op5 on5 q5 rontemp_vcvcc
Xu6 vdd 0 p6 n6 op6 on6 q6 rontemp_vcvcc
Xu7 vdd 0 p7 n7 op7 on7 q7 rontemp_vcvcc
Xu8 vdd 0 p8 n8 op8 on8 q8 rontemp_vcvcc

* INTEGRATOR 1 WITH ITS LOADS
* A differential AC current reads the capacitance of one node. The node carries VCVCC_a and VCVCC_p
* into held outputs, the idle feedback switch, the front end sink's drain and the wire, as in the
* modulator.
Vt4 t4 0 {vdd*floor(code/16)}
Vt3 t3 0 {vdd*(floor(code/8) - 2*floor(code/16))}
Vt2 t2 0 {vdd*(floor(code/4) - 2*floor(code/8))}
Vt1 t1 0 {vdd*(floor(code/2) - 2*floor(code/4))}
Vt0 t0 0 {vdd*(code - 2*floor(code/2))}
Rt4 t4 trim4 10k
Rt3 t3 trim3 10k
Rt2 t2 trim2 10k
Rt1 t1 trim1 10k
Rt0 t0 trim0 10k
Rrst rst 0 10k
Ibint vdd ib_int 5u
Rbint vdd ib_int 100meg
Isink_p ip 0 dc 10u ac 0.5
Isink_n in 0 dc 10u ac -0.5
Rdiff ip in 10meg
Xint vdd 0 ip in rst trim0 trim1 trim2 trim3 trim4 ib_int rontemp_integrator

* The load units' gate capacitance barely depends on their bias, so bench copies of the 27 C
* unit current stand in for the front end's outputs, which all serve the measured units.
Ila0 vdd la0 2.5u
Ila1 vdd la1 2.5u
Ila2 vdd la2 2.5u
Ila3 vdd la3 2.5u
Ilp0 vdd lp0 2.5u
Xa0 vdd 0 ip in oa oa la0 rontemp_vcvcc
Xa1 vdd 0 ip in oa oa la1 rontemp_vcvcc
Xa2 vdd 0 ip in oa oa la2 rontemp_vcvcc
Xa3 vdd 0 ip in oa oa la3 rontemp_vcvcc
Xp0 vdd 0 ip in oa oa lp0 rontemp_vcvcc
Voa oa 0 1.5
Rhigh vdd high 10k
Rlow low 0 10k
Rd1 iref_d1 0 100meg
Rd2 iref_d2 0 100meg
Rdc iref_dc 0 100meg
Vi2 i2 0 1.5
Vcpx cpx 0 1.7
Xdac vdd 0 high low low iref_d1 iref_d2 iref_dc ip in i2 i2 cpx cpx fe_sw rontemp_dacswitch
XSKP ip 0 0 0 sg13_hv_nmos w=8u l=1u ng=2     ; front end sink drain
XSKN in 0 0 0 sg13_hv_nmos w=8u l=1u ng=2
cw_ip ip 0 15f
cw_in in 0 15f

.control
let tclk = 62.5e-9
let delta = 5e-3
let vx1 = 0.2
let vx2 = 0.4
let vx3 = 0.6
let gain_target = 0.5
let gm_low = 1e9
let gm_27 = 0
let k_27 = 0
let icm_27 = 0
let c_27 = 0
let c0_27 = 0
let step_27 = 0
let gm_high = 0
let k_low = 10
let k_high = 0
let code_low = 100
let code_high = -100
let err_x1_worst = 0
let err_x2_worst = 0
let err_x3_worst = 0
let tail_low = 10
let k_cold = 0
let k_hot = 0

* OPERATING POINT AND THREE TRIM CODES AT EACH TEMPERATURE
echo "temp_c gm_us k_unit code_needed err_x1_pct err_x2_pct err_x3_pct icm_ua tail_v c_node_pf c_code0_pf step_ff"
foreach tc -40 -15 0 27 50 75 100 125
  option temp = $tc
  set bit0 = "$&@vt0[dc]"
  set bit1 = "$&@vt1[dc]"
  set bit2 = "$&@vt2[dc]"
  set bit3 = "$&@vt3[dc]"
  set bit4 = "$&@vt4[dc]"
  set supply = "$&@vdd[dc]"

  ac lin 1 1meg 1meg
  let c_node = 1/(2*pi*1e6*mag(v(ip) - v(in)))
  set c_value = "$&c_node"
  alter vt0 dc = 0
  alter vt1 dc = 0
  alter vt2 dc = 0
  alter vt3 dc = 0
  alter vt4 dc = 0
  ac lin 1 1meg 1meg
  let c_node = 1/(2*pi*1e6*mag(v(ip) - v(in)))
  set c0_value = "$&c_node"
  alter vt0 dc = $supply
  alter vt1 dc = $supply
  alter vt2 dc = $supply
  alter vt3 dc = $supply
  alter vt4 dc = $supply
  ac lin 1 1meg 1meg
  let c_node = 1/(2*pi*1e6*mag(v(ip) - v(in)))
  set c31_value = "$&c_node"
  alter vt0 dc = $bit0
  alter vt1 dc = $bit1
  alter vt2 dc = $bit2
  alter vt3 dc = $bit3
  alter vt4 dc = $bit4

  op
  let gm = (i(von1) - i(vop1) - i(von2) + i(vop2))/(2*const.delta)
  let err_x1 = 100*((i(von3) - i(vop3) - i(von4) + i(vop4))/(2*const.vx1)/gm - 1)
  let err_x2 = 100*((i(von5) - i(vop5) - i(von6) + i(vop6))/(2*const.vx2)/gm - 1)
  let err_x3 = 100*((i(von7) - i(vop7) - i(von8) + i(vop8))/(2*const.vx3)/gm - 1)
  let icm_ua = 0.5e6*(i(von0) + i(vop0))
  let gm_us = gm*1e6
  let tail = v(xu0.s1)

* Code at which 4*gm*T/C reaches the target, on a straight line through codes 0 and 31
  let k_unit = 4*gm*const.tclk/$c_value
  let c_step = ($c31_value - $c0_value)/31
  let code_needed = (4*gm*const.tclk/const.gain_target - $c0_value)/c_step
  let c_pf = $c_value*1e12
  let c0_pf = $c0_value*1e12
  let step_ff = c_step*1e15
  echo "$tc $&gm_us $&k_unit $&code_needed $&err_x1 $&err_x2 $&err_x3 $&icm_ua $&tail $&c_pf $&c0_pf $&step_ff"
  let const.gm_low = min(const.gm_low, gm_us)
  let const.gm_high = max(const.gm_high, gm_us)
  let const.k_low = min(const.k_low, k_unit)
  let const.k_high = max(const.k_high, k_unit)
  let const.code_low = min(const.code_low, code_needed)
  let const.code_high = max(const.code_high, code_needed)
  let const.tail_low = min(const.tail_low, tail)
  if abs(err_x1) > abs(const.err_x1_worst)
    let const.err_x1_worst = err_x1
  end
  if abs(err_x2) > abs(const.err_x2_worst)
    let const.err_x2_worst = err_x2
  end
  if abs(err_x3) > abs(const.err_x3_worst)
    let const.err_x3_worst = err_x3
  end
  if $tc = -40.0
    let const.k_cold = k_unit
  end
  if $tc = 125.0
    let const.k_hot = k_unit
  end
  if $tc = 27.0
    let const.gm_27 = gm_us
    let const.k_27 = k_unit
    let const.icm_27 = icm_ua
    let const.c_27 = c_pf
    let const.c0_27 = c0_pf
    let const.step_27 = step_ff
  end
  setplot const
  destroy all
end

* FIGURES
setplot const
let gm_drift_pct = 100*(gm_high - gm_low)/gm_27
let step_pct_code0 = 100*step_27/(1000*c0_27)

* Gain error with the code stored at one temperature, read at another
* Calibration may run anywhere in the range, so the row takes the worst pair; the pair of
* extremes is printed beside it.
let gain_drift_pct = 100*(k_high/k_low - 1)
let drift_up = 100*abs(k_hot/k_cold - 1)
let drift_down = 100*abs(k_cold/k_hot - 1)
let gain_drift_extremes_pct = max(drift_up, drift_down)
echo "gm_unit_us = $&gm_27"
echo "gm_unit_low_us = $&gm_low"
echo "gm_unit_high_us = $&gm_high"
echo "gm_drift_pct = $&gm_drift_pct"
echo "gain_a_27 = $&k_27"
echo "gain_a_low = $&k_low"
echo "gain_a_high = $&k_high"
echo "gain_drift_pct = $&gain_drift_pct"
echo "gain_drift_extremes_pct = $&gain_drift_extremes_pct"
echo "code_needed_low = $&code_low"
echo "code_needed_high = $&code_high"
echo "c_node_pf = $&c_27"
echo "c_code0_pf = $&c0_27"
echo "c_step_ff = $&step_27"
echo "step_pct_code0 = $&step_pct_code0"
echo "err_x1_pct = $&err_x1_worst"
echo "err_x2_pct = $&err_x2_worst"
echo "err_x3_pct = $&err_x3_worst"
echo "icm_unit_ua = $&icm_27"
echo "tail_low_v = $&tail_low"
.endc
.end
