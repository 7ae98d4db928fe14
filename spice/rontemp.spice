* rontemp: front end, level shifters and modulator; the calibration logic sits outside in vdd_dig

.include spice/rontemp_modulator.spice

.subckt rontemp vdd vss vdd_dig clk_d rst_int_d run_d rep_rst_d rep_int_d rep_conn_d swap_d
+ cal_en_d trim0_d trim1_d trim2_d trim3_d trim4_d bit_d

* FRONT END
* I_P sinks from the n node and I_C from the p node of integrator 1
xfe vdd vss i1n i1p iref_d1 iref_d2 iref_dc iref_ri iref_rc
+ ibq0 ibq1 ibq2 ibq3 ibq4 ibq5 ibq6 ibq7 ibq8 ibq9 ibq10 ibq11 ibq12
+ ib_int1 ib_int2 ib_rint ib_cmp ib_sw rontemp_frontend

* LEVEL SHIFTERS AND RETIMING
xls vdd vss vdd_dig clk_d rst_int_d run_d rep_rst_d rep_int_d rep_conn_d swap_d
+ cal_en_d trim0_d trim1_d trim2_d trim3_d trim4_d d
+ clk rst_int run rep_rst rep_int rep_conn swap cal_en trim0 trim1 trim2 trim3 trim4 bit_d
+ rontemp_levelshift

* MODULATOR
xmod vdd vss clk rst_int run trim0 trim1 trim2 trim3 trim4
+ i1p i1n iref_d1 iref_d2 iref_dc ibq0 ibq1 ibq2 ibq3 ibq4 ibq5 ibq6 ibq11 ibq12
+ ib_int1 ib_int2 ib_cmp ib_sw cp cn d db rontemp_modulator

* REPLICA
* Shares the comparator with the loop while calibrating, off afterwards
xrep vdd vss cp cn iref_ri iref_rc rep_rst rep_int rep_conn swap cal_en
+ trim0 trim1 trim2 trim3 trim4 ibq7 ibq8 ibq9 ibq10 ib_rint rontemp_replica

* WIRE LOADS
* reference copies from the front end to the switch and the replica: about 250 um each
cw_d1 iref_d1 vss 25f
cw_d2 iref_d2 vss 25f
cw_dc iref_dc vss 25f
cw_ri iref_ri vss 25f
cw_rc iref_rc vss 25f
* clock from the shifter to comparator and retiming: about 200 um
cw_clk clk vss 20f
* comparator inputs out to the replica: about 100 um
cw_cp cp vss 10f
cw_cn cn vss 10f
.ends rontemp
