rontemp loop stability

Vdd vdd 0 {vdd}

* TWO CIRCUITS
* The front-end loops and the CMFB loops share only the supply, and their joint operating point
* is not found at ss_cold although each half converges alone, so the deck holds them as two
* circuits: stab_half chooses one, and the control block runs the second after a reset.
.param stab_half=1
.if (stab_half == 1)

* FRONT END LOOPS
* Each loop is read by Blackman's formula at the amplifier output: the node impedance with the
* loop closed (Zc) and with the amplifier inputs held at AC ground by 1 F (Zk) give T = Zk/Zc - 1.
* The 1 F capacitors leave the operating point untouched.

* PTAT loop, amplifier output vgp, inputs fa and fb
Xptc vdd 0 ptc_ip ptc_ic ptc_d1 ptc_d2 ptc_dc ptc_ri ptc_rc
+ ptc_q0 ptc_q1 ptc_q2 ptc_q3 ptc_q4 ptc_q5 ptc_q6 ptc_q7 ptc_q8 ptc_q9 ptc_q10 ptc_q11 ptc_q12
+ ptc_int1 ptc_int2 ptc_rint ptc_cmp ptc_sw rontemp_frontend
Xptc_load vdd 0 ptc_ip ptc_ic ptc_d1 ptc_d2 ptc_dc ptc_ri ptc_rc
+ ptc_q0 ptc_q1 ptc_q2 ptc_q3 ptc_q4 ptc_q5 ptc_q6 ptc_q7 ptc_q8 ptc_q9 ptc_q10 ptc_q11 ptc_q12
+ ptc_int1 ptc_int2 ptc_rint ptc_cmp ptc_sw frontend_loads
Iptc 0 xptc.vgp dc 0 ac 1
Xptk vdd 0 ptk_ip ptk_ic ptk_d1 ptk_d2 ptk_dc ptk_ri ptk_rc
+ ptk_q0 ptk_q1 ptk_q2 ptk_q3 ptk_q4 ptk_q5 ptk_q6 ptk_q7 ptk_q8 ptk_q9 ptk_q10 ptk_q11 ptk_q12
+ ptk_int1 ptk_int2 ptk_rint ptk_cmp ptk_sw rontemp_frontend
Xptk_load vdd 0 ptk_ip ptk_ic ptk_d1 ptk_d2 ptk_dc ptk_ri ptk_rc
+ ptk_q0 ptk_q1 ptk_q2 ptk_q3 ptk_q4 ptk_q5 ptk_q6 ptk_q7 ptk_q8 ptk_q9 ptk_q10 ptk_q11 ptk_q12
+ ptk_int1 ptk_int2 ptk_rint ptk_cmp ptk_sw frontend_loads
Iptk 0 xptk.vgp dc 0 ac 1
Cptk_a xptk.fa 0 1
Cptk_b xptk.fb 0 1

* CTAT loop, amplifier output vgc, inputs fa and fc
Xctc vdd 0 ctc_ip ctc_ic ctc_d1 ctc_d2 ctc_dc ctc_ri ctc_rc
+ ctc_q0 ctc_q1 ctc_q2 ctc_q3 ctc_q4 ctc_q5 ctc_q6 ctc_q7 ctc_q8 ctc_q9 ctc_q10 ctc_q11 ctc_q12
+ ctc_int1 ctc_int2 ctc_rint ctc_cmp ctc_sw rontemp_frontend
Xctc_load vdd 0 ctc_ip ctc_ic ctc_d1 ctc_d2 ctc_dc ctc_ri ctc_rc
+ ctc_q0 ctc_q1 ctc_q2 ctc_q3 ctc_q4 ctc_q5 ctc_q6 ctc_q7 ctc_q8 ctc_q9 ctc_q10 ctc_q11 ctc_q12
+ ctc_int1 ctc_int2 ctc_rint ctc_cmp ctc_sw frontend_loads
Ictc 0 xctc.vgc dc 0 ac 1
Xctk vdd 0 ctk_ip ctk_ic ctk_d1 ctk_d2 ctk_dc ctk_ri ctk_rc
+ ctk_q0 ctk_q1 ctk_q2 ctk_q3 ctk_q4 ctk_q5 ctk_q6 ctk_q7 ctk_q8 ctk_q9 ctk_q10 ctk_q11 ctk_q12
+ ctk_int1 ctk_int2 ctk_rint ctk_cmp ctk_sw rontemp_frontend
Xctk_load vdd 0 ctk_ip ctk_ic ctk_d1 ctk_d2 ctk_dc ctk_ri ctk_rc
+ ctk_q0 ctk_q1 ctk_q2 ctk_q3 ctk_q4 ctk_q5 ctk_q6 ctk_q7 ctk_q8 ctk_q9 ctk_q10 ctk_q11 ctk_q12
+ ctk_int1 ctk_int2 ctk_rint ctk_cmp ctk_sw frontend_loads
Ictk 0 xctk.vgc dc 0 ac 1
Ctk_a xctk.fa 0 1
Ctk_c xctk.fc 0 1

.else

* CMFB LOOPS
* Each loop is measured closed: a common-mode AC current goes into both nodes of an integrator and
* the loop gain follows from T = Z_node/Z_cl - 1, with Z_node = 1/(j*w*C) and C taken at 1 GHz where
* T is negligible. Trim code 0 (smallest C, highest crossover) is the worst case. The reset switches
* are closed to fix the differential operating point; they carry no common-mode current.
* Bias currents stand in for the front end at nominal (ib 5 uA, ibq 2.5 uA).
Vcmfb_on cmfb_on 0 {vdd}
Vcmfb_off cmfb_off 0 0

* integrator 1: front end and DAC sinks, VCVCC_a and VCVCC_p inputs
Icmfb_b1 vdd cmfb_ib1 5u
Icmfb_s1p cmfb_i1p 0 dc 10u ac 1
Icmfb_s1n cmfb_i1n 0 dc 10u ac 1
Xcmfb_int1 vdd 0 cmfb_i1p cmfb_i1n cmfb_on cmfb_off cmfb_off cmfb_off cmfb_off cmfb_off cmfb_ib1 rontemp_integrator
Icmfb_q0 vdd cmfb_q0 2.5u
Icmfb_q1 vdd cmfb_q1 2.5u
Icmfb_q2 vdd cmfb_q2 2.5u
Icmfb_q3 vdd cmfb_q3 2.5u
Icmfb_q4 vdd cmfb_q4 2.5u
Vcmfb_ld cmfb_ld 0 1.5
Xcmfb_a0 vdd 0 cmfb_i1p cmfb_i1n cmfb_ld cmfb_ld cmfb_q0 rontemp_vcvcc
Xcmfb_a1 vdd 0 cmfb_i1p cmfb_i1n cmfb_ld cmfb_ld cmfb_q1 rontemp_vcvcc
Xcmfb_a2 vdd 0 cmfb_i1p cmfb_i1n cmfb_ld cmfb_ld cmfb_q2 rontemp_vcvcc
Xcmfb_a3 vdd 0 cmfb_i1p cmfb_i1n cmfb_ld cmfb_ld cmfb_q3 rontemp_vcvcc
Xcmfb_p0 vdd 0 cmfb_i1p cmfb_i1n cmfb_ld cmfb_ld cmfb_q4 rontemp_vcvcc

* integrator 2: VCVCC_a outputs, DAC sinks, VCVCC_2 inputs
Icmfb_b2 vdd cmfb_ib2 5u
Icmfb_s2p cmfb_i2p 0 dc 5u ac 1
Icmfb_s2n cmfb_i2n 0 dc 5u ac 1
Xcmfb_int2 vdd 0 cmfb_i2p cmfb_i2n cmfb_on cmfb_off cmfb_off cmfb_off cmfb_off cmfb_off cmfb_ib2 rontemp_integrator
Icmfb_r0 vdd cmfb_r0 2.5u
Icmfb_r1 vdd cmfb_r1 2.5u
Icmfb_r2 vdd cmfb_r2 2.5u
Icmfb_r3 vdd cmfb_r3 2.5u
Icmfb_r5 vdd cmfb_r5 2.5u
Icmfb_r6 vdd cmfb_r6 2.5u
Icmfb_r7 vdd cmfb_r7 2.5u
Icmfb_r8 vdd cmfb_r8 2.5u
Xcmfb_b0 vdd 0 cmfb_ld cmfb_ld cmfb_i2p cmfb_i2n cmfb_r0 rontemp_vcvcc
Xcmfb_b1 vdd 0 cmfb_ld cmfb_ld cmfb_i2p cmfb_i2n cmfb_r1 rontemp_vcvcc
Xcmfb_b2 vdd 0 cmfb_ld cmfb_ld cmfb_i2p cmfb_i2n cmfb_r2 rontemp_vcvcc
Xcmfb_b3 vdd 0 cmfb_ld cmfb_ld cmfb_i2p cmfb_i2n cmfb_r3 rontemp_vcvcc
Xcmfb_c0 vdd 0 cmfb_i2p cmfb_i2n cmfb_ld cmfb_ld cmfb_r5 rontemp_vcvcc
Xcmfb_c1 vdd 0 cmfb_i2p cmfb_i2n cmfb_ld cmfb_ld cmfb_r6 rontemp_vcvcc
Xcmfb_c2 vdd 0 cmfb_i2p cmfb_i2n cmfb_ld cmfb_ld cmfb_r7 rontemp_vcvcc
Xcmfb_c3 vdd 0 cmfb_i2p cmfb_i2n cmfb_ld cmfb_ld cmfb_r8 rontemp_vcvcc

* replica integrator: its nodes are internal, so the current goes in through iref_ri while
* integrating; one node only, so half of it is common mode
Icmfb_br vdd cmfb_ibr 5u
Icmfb_k7 vdd cmfb_k7 2.5u
Icmfb_k8 vdd cmfb_k8 2.5u
Icmfb_k9 vdd cmfb_k9 2.5u
Icmfb_k10 vdd cmfb_k10 2.5u
Icmfb_ri cmfb_ri 0 dc 5u ac 1
Icmfb_rc cmfb_rc 0 5u
Xcmfb_rep vdd 0 cmfb_cp cmfb_cn cmfb_ri cmfb_rc cmfb_on cmfb_on cmfb_off cmfb_off cmfb_on
+ cmfb_off cmfb_off cmfb_off cmfb_off cmfb_off cmfb_k7 cmfb_k8 cmfb_k9 cmfb_k10 cmfb_ibr rontemp_replica
Rcmfb_cp vdd cmfb_cp 100k
Rcmfb_cn vdd cmfb_cn 100k
.endif

.include benches/frontend_loads.spice

.control
* FRONT-END CIRCUIT
op
ac dec 40 10 1g
let min_pm = 360

* Each loop below reads its return ratio, prints its margin and lowers min_pm
* PTAT LOOP
let t_loop = v(xptk.vgp) / v(xptc.vgp) - 1
let mag_loop = mag(t_loop)
let phase_loop = cph(t_loop) * 180 / pi
let ugf_ptat = -1
meas ac ugf_ptat when mag_loop=1 fall=1
let ph_ptat = 0
meas ac ph_ptat find phase_loop at=ugf_ptat
let pm = 180 + ph_ptat
if ugf_ptat < 0
  let pm = 0
  echo "pm_frontend_ptat_deg: no unity-gain crossing found"
end
let t0 = mag_loop[0]
echo "loop_gain_frontend_ptat = $&t0"
echo "pm_frontend_ptat_deg = $&pm"
let min_pm = min(min_pm, pm)

* CTAT LOOP
let t_loop = v(xctk.vgc) / v(xctc.vgc) - 1
let mag_loop = mag(t_loop)
let phase_loop = cph(t_loop) * 180 / pi
let ugf_ctat = -1
meas ac ugf_ctat when mag_loop=1 fall=1
let ph_ctat = 0
meas ac ph_ctat find phase_loop at=ugf_ctat
let pm = 180 + ph_ctat
if ugf_ctat < 0
  let pm = 0
  echo "pm_frontend_ctat_deg: no unity-gain crossing found"
end
let t0 = mag_loop[0]
echo "loop_gain_frontend_ctat = $&t0"
echo "pm_frontend_ctat_deg = $&pm"
let min_pm = min(min_pm, pm)
set min_pm_frontend = "$&min_pm"

* CMFB CIRCUIT
alterparam stab_half=2
reset
op
ac dec 40 10 1g
let min_pm = $min_pm_frontend

let cmfb_w = 2*pi*frequency
let cmfb_last = length(cmfb_w) - 1
let cmfb_z1 = -(v(cmfb_i1p) + v(cmfb_i1n))/2
let cmfb_z2 = -(v(cmfb_i2p) + v(cmfb_i2n))/2
let cmfb_zr = -(v(xcmfb_rep.rp) + v(xcmfb_rep.rn))
let cmfb_c1 = 1/(cmfb_w[cmfb_last]*mag(cmfb_z1[cmfb_last]))
let cmfb_c2 = 1/(cmfb_w[cmfb_last]*mag(cmfb_z2[cmfb_last]))
let cmfb_cr = 1/(cmfb_w[cmfb_last]*mag(cmfb_zr[cmfb_last]))
let cmfb_t1db = db(1/(j(cmfb_w)*cmfb_c1*cmfb_z1) - 1)
let cmfb_t1ph = 180/pi*cph(1/(j(cmfb_w)*cmfb_c1*cmfb_z1) - 1)
let cmfb_t2db = db(1/(j(cmfb_w)*cmfb_c2*cmfb_z2) - 1)
let cmfb_t2ph = 180/pi*cph(1/(j(cmfb_w)*cmfb_c2*cmfb_z2) - 1)
let cmfb_trdb = db(1/(j(cmfb_w)*cmfb_cr*cmfb_zr) - 1)
let cmfb_trph = 180/pi*cph(1/(j(cmfb_w)*cmfb_cr*cmfb_zr) - 1)
meas ac cmfb_ph1 find cmfb_t1ph when cmfb_t1db=0 fall=1
meas ac cmfb_ph2 find cmfb_t2ph when cmfb_t2db=0 fall=1
meas ac cmfb_phr find cmfb_trph when cmfb_trdb=0 fall=1
meas ac fc_cmfb1_hz when cmfb_t1db=0 fall=1
meas ac fc_cmfb2_hz when cmfb_t2db=0 fall=1
meas ac fc_cmfb_rep_hz when cmfb_trdb=0 fall=1
let pm_cmfb1_deg = 180 + cmfb_ph1
let pm_cmfb2_deg = 180 + cmfb_ph2
let pm_cmfb_rep_deg = 180 + cmfb_phr
echo "pm_cmfb1_deg = $&pm_cmfb1_deg"
echo "pm_cmfb2_deg = $&pm_cmfb2_deg"
echo "pm_cmfb_rep_deg = $&pm_cmfb_rep_deg"
let min_pm = min(min_pm, pm_cmfb1_deg)
let min_pm = min(min_pm, pm_cmfb2_deg)
let min_pm = min(min_pm, pm_cmfb_rep_deg)

* SMALLEST MARGIN
echo "min_pm_deg = $&min_pm"
.endc
.end
