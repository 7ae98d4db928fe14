rontemp replica gain against integrator 1 at one trim code

.param tclk=62.5n tstart=6u iunit=5u

Vdd vdd 0 {vdd}

* CONTROLS
* Both integrators are reset until tstart and then take a copy of I_ref/2 for two clocks, as the
* calibration does; 1 ns edges behind 1 kOhm.
Vrst rsts 0 pwl(0 {vdd} {tstart} {vdd} {tstart+1n} 0)
Rrst rsts rst 1k
Vint ints 0 pwl(0 0 {tstart} 0 {tstart+1n} {vdd} {tstart+2*tclk} {vdd} {tstart+2*tclk+1n} 0)
Rint ints win 1k
Rcal vdd cal_en 10k
Rconn vdd rep_conn 10k
Rswap swap 0 10k
Rlow low 0 10k
Rhigh vdd high 10k

* TRIM CODE 14
Rt4 trim4 0 10k
Rt3 vdd trim3 10k
Rt2 vdd trim2 10k
Rt1 vdd trim1 10k
Rt0 trim0 0 10k

* COMPARATOR INPUTS
* Held at the comparator's input level; the sources read the replica's currents
Vcp cp 0 1.7
Vcn cn 0 1.7

* FRONT END
* Bias currents, I_ref/2 copies and the units' bias law come from the front end itself
Xfe vdd 0 fe_ip fe_ic fe_d1 fe_d2 fe_dc iref_fe iw
+ qa0 qa1 qa2 qa3 qap fe_q5 fe_q6 ibq7 ibq8 ibq9 ibq10 fe_q11 fe_q12
+ ib_int1 fe_int2 ib_rint fe_cmp ib_sw rontemp_frontend
Xfe_load vdd 0 fe_ip fe_ic fe_d1 fe_d2 fe_dc nc_ri nc_rc
+ nc_q0 nc_q1 nc_q2 nc_q3 nc_q4 fe_q5 fe_q6 nc_q7 nc_q8 nc_q9 nc_q10 fe_q11 fe_q12
+ nc_int1 fe_int2 nc_rint fe_cmp nc_sw frontend_loads
.include benches/frontend_loads.spice

* REPLICA
* The I_ref/2 copy reaches the replica through about 250 um of wire, as in the macro. While the
* window is open its drain follows rn, so the wire's charge counts as integrated current.
Vri iref_fe iref_ri 0
cw_ri iref_ri 0 25f
* Its compare reference is not needed here; a bench sink of the same size stands in
Irc iref_rc 0 {iunit}
Rrc iref_rc 0 100meg
Xrep vdd 0 cp cn iref_ri iref_rc rst win rep_conn swap cal_en
+ trim0 trim1 trim2 trim3 trim4 ibq7 ibq8 ibq9 ibq10 ib_rint rontemp_replica

* INTEGRATOR 1 WITH ITS LOADS
* Front end sinks of 5 uA on each node with their drains, the idle feedback switch, VCVCC_a into
* held nodes and VCVCC_p. Integrator 1 in the loop has no switched copy whose drain follows its
* node, so the second I_ref/2 copy runs into a held node and a source of its current, gated by
* the window, integrates into i1n for two clocks.
Iip i1p 0 {iunit}
Rip i1p 0 100meg
Iic i1n 0 {iunit}
Ric i1n 0 100meg
Xint1 vdd 0 i1p i1n rst trim0 trim1 trim2 trim3 trim4 ib_int1 rontemp_integrator
Rd1 iref_d1 0 100meg
Rd2 iref_d2 0 100meg
Rdc iref_dc 0 100meg
Vi2 i2 0 1.5
Xdac vdd 0 high low low iref_d1 iref_d2 iref_dc i1p i1n i2 i2 cpx cpx ib_sw rontemp_dacswitch
Vcpx cpx 0 1.7
Vo o 0 1.5
Vop o op 0
Von o on 0
Xa0 vdd 0 i1p i1n op on qa0 rontemp_vcvcc
Xa1 vdd 0 i1p i1n op on qa1 rontemp_vcvcc
Xa2 vdd 0 i1p i1n op on qa2 rontemp_vcvcc
Xa3 vdd 0 i1p i1n op on qa3 rontemp_vcvcc
Xp0 vdd 0 i1p i1n o o qap rontemp_vcvcc
XSKP i1p 0 0 0 sg13_hv_nmos w=8u l=1u ng=2     ; front end sink drain
XSKN i1n 0 0 0 sg13_hv_nmos w=8u l=1u ng=2
cw_i1p i1p 0 15f
cw_i1n i1n 0 15f
XSW2 dump vdd iw 0 sg13_hv_nmos w=2u l=0.5u
Vdump dumpv 0 1.5
Vcur dumpv dump 0
Bwin i1n 0 i=i(vcur)*v(win)/{vdd}

* At ff and -40 C no operating point is found without a shunt, since several nodes (the off trim
* plates among them) are held by femtoamperes. 1 TOhm from every node draws at most 3.6 pA.
.option rshunt=1e12

.control
save i(vcur) i(vri) v(xrep.rp) v(xrep.rn) v(i1p) v(i1n) i(vcp) i(vcn) i(vop) i(von) v(xrep.dmp) v(xrep.iref_ri)
tran 0.1n 6.3u 0 0.2n
rusage trantime

* Both gains are the quad output change over the integration, against the I_ref/2 that was integrated
let t_reset = 6e-6 - 20e-9
let t_hold = 6e-6 + 125e-9 + 40e-9
meas tran rep_before find i(vcn) at=$&t_reset
meas tran rep_before_p find i(vcp) at=$&t_reset
meas tran rep_after find i(vcn) at=$&t_hold
meas tran rep_after_p find i(vcp) at=$&t_hold
meas tran int_before find i(von) at=$&t_reset
meas tran int_before_p find i(vop) at=$&t_reset
meas tran int_after find i(von) at=$&t_hold
meas tran int_after_p find i(vop) at=$&t_hold
meas tran dmp_open find v(xrep.dmp) at=$&t_reset
meas tran rn_open find v(xrep.rn) at=$&t_reset
meas tran iref_half find i(vcur) at=$&t_reset
meas tran iref_rep find i(vri) at=$&t_reset
meas tran rp_before find v(xrep.rp) at=$&t_reset
meas tran rn_before find v(xrep.rn) at=$&t_reset
meas tran rp_after find v(xrep.rp) at=$&t_hold
meas tran rn_after find v(xrep.rn) at=$&t_hold
meas tran i1p_before find v(i1p) at=$&t_reset
meas tran i1n_before find v(i1n) at=$&t_reset
meas tran i1p_after find v(i1p) at=$&t_hold
meas tran i1n_after find v(i1n) at=$&t_hold
let gain_replica = abs((rep_after - rep_after_p) - (rep_before - rep_before_p))/iref_half
let gain_int1 = abs((int_after - int_after_p) - (int_before - int_before_p))/iref_half
let gain_ratio = gain_replica/gain_int1
let dump_offset_mv = 1000*(dmp_open - rn_open)
echo "gain_replica = $&gain_replica"
echo "gain_int1 = $&gain_int1"
echo "gain_ratio = $&gain_ratio"
echo "dump_offset_mv = $&dump_offset_mv"
let copy_ratio = abs(iref_rep/iref_half)
let swing_ratio = ((rp_after - rn_after) - (rp_before - rn_before))/((i1p_after - i1n_after) - (i1p_before - i1n_before))
echo "copy_ratio = $&copy_ratio"
echo "swing_ratio = $&swing_ratio"
.endc
.end
