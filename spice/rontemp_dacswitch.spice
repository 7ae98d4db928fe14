.subckt rontemp_dacswitch vdd vss d db run iref_d1 iref_d2 iref_dc i1p i1n i2p i2n cp cn ib

* BIAS
XMbias0 ib ib vss vss sg13_hv_nmos w=4u l=4u  $ diode for 5 uA
XMbias1 pbias ib vss vss sg13_hv_nmos w=2u l=4u  $ 2.5 uA
XMbias2 pbias pbias vdd vdd sg13_hv_pmos w=2u l=4u
XMbias3 rail_high pbias vdd vdd sg13_hv_pmos w=2u l=4u  $ 2.5 uA into the rail stack

* DRIVER RAILS
* rail_high sits one switch Vgs above rail_low, so the tails rest near rail_low
* and the off device sees no forward gate drive.
XMrail1 rail_high rail_high rail_low vss sg13_hv_nmos w=1u l=0.45u  $ switch density, 2.5 uA per um
XMrail2 rail_low rail_low vss vss sg13_hv_nmos w=1.5u l=4u  $ about 1.0 V at every corner
XCrail_high rail_high vss cap_cmim w=26u l=26u  $ 1 pF, gate charge of one edge moves it under 20 mV
XCrail_low rail_low vss cap_cmim w=26u l=26u

* LOGIC AND SWING-REDUCED GATES
* Each switch gate is one gate between the rails, driven by d and db at full
* swing, so a decision reaches the switch pairs through one stage. A PMOS at 0 V
* sees 1.85 V of drive from rail_high, and an NMOS at 3.3 V sees 2.3 V above
* rail_low. PMOS are 0.8 um long. At 0.4 um the whole circuit stopped on
* "timestep too small" during the supply ramp at ss_cold (failure note "Whole
* circuit stops in the supply ramp at ss_cold with 0.4 um switch logic").
* While run is low the DAC pairs hold the n side, so the reset integrators carry
* a constant current and the replica search sees a constant offset, which the
* swapped search cancels; a switching DAC would add a decision-dependent term.
* Both DAC gates are the same AOI21, out = not(a and b or c): gate_p takes db
* with c at run_b, gate_n takes d with c at vss, so while converting d and db see
* equal gates in equal states and gate_p and gate_n move with equal delays.
XMrunp run_b run vdd vdd sg13_hv_pmos w=1u l=0.8u  $ static, minimum
XMrunn run_b run vss vss sg13_hv_nmos w=0.5u l=0.45u
XMgp_pa gate_p_top db rail_high rail_high sg13_hv_pmos w=4u l=0.8u  $ two in series, twice a driver
XMgp_pb gate_p_top run rail_high rail_high sg13_hv_pmos w=4u l=0.8u
XMgp_pc gate_p run_b gate_p_top rail_high sg13_hv_pmos w=4u l=0.8u  $ on while converting
XMgp_na gate_p db gate_p_mid vss sg13_hv_nmos w=2u l=0.45u  $ two in series, twice a driver
XMgp_nb gate_p_mid run rail_low vss sg13_hv_nmos w=2u l=0.45u
XMgp_nc gate_p run_b rail_low vss sg13_hv_nmos w=1u l=0.45u  $ holds the p side off while run is low
XMgn_pa gate_n_top d rail_high rail_high sg13_hv_pmos w=4u l=0.8u
XMgn_pb gate_n_top run rail_high rail_high sg13_hv_pmos w=4u l=0.8u
XMgn_pc gate_n vss gate_n_top rail_high sg13_hv_pmos w=4u l=0.8u  $ always on, matches the p side
XMgn_na gate_n d gate_n_mid vss sg13_hv_nmos w=2u l=0.45u
XMgn_nb gate_n_mid run rail_low vss sg13_hv_nmos w=2u l=0.45u
XMgn_nc gate_n vss rail_low vss sg13_hv_nmos w=1u l=0.45u  $ always off, matches the p side
* copy gates, NOR of the opposite decision and run_b
XMgcp_pa gate_cp_top db rail_high rail_high sg13_hv_pmos w=4u l=0.8u  $ two in series, as the DAC gates
XMgcp_pb gate_cp run_b gate_cp_top rail_high sg13_hv_pmos w=4u l=0.8u
XMgcp_na gate_cp db rail_low vss sg13_hv_nmos w=1u l=0.45u  $ one driver
XMgcp_nb gate_cp run_b rail_low vss sg13_hv_nmos w=1u l=0.45u
XMgcn_pa gate_cn_top d rail_high rail_high sg13_hv_pmos w=4u l=0.8u
XMgcn_pb gate_cn run_b gate_cn_top rail_high sg13_hv_pmos w=4u l=0.8u
XMgcn_na gate_cn d rail_low vss sg13_hv_nmos w=1u l=0.45u
XMgcn_nb gate_cn run_b rail_low vss sg13_hv_nmos w=1u l=0.45u
* dump gate, on while run is low
XMgd_p gate_dump run rail_high rail_high sg13_hv_pmos w=2u l=0.8u  $ the inverter that drove it before
XMgd_n gate_dump run rail_low vss sg13_hv_nmos w=1u l=0.45u

* SWITCH PAIRS
XMdac1_p i1p gate_p iref_d1 vss sg13_hv_nmos w=4u l=0.45u  $ 10 uA, weak inversion, tail near 1.0 V
XMdac1_n i1n gate_n iref_d1 vss sg13_hv_nmos w=4u l=0.45u
XMdac2_p i2p gate_p iref_d2 vss sg13_hv_nmos w=4u l=0.45u
XMdac2_n i2n gate_n iref_d2 vss sg13_hv_nmos w=4u l=0.45u
XMcopy_p cp gate_cp iref_dc vss sg13_hv_nmos w=1.2u l=0.45u  $ 3 uA, same density
XMcopy_n cn gate_cn iref_dc vss sg13_hv_nmos w=1.2u l=0.45u
XMdump vdd gate_dump iref_dc vss sg13_hv_nmos w=1.2u l=0.45u

* DUMMIES
* Each output node carries a shorted device of the switch size driven by the
* opposite gate, which takes back the charge the switch edge couples in.
XMdummy1_p i1p gate_n i1p vss sg13_hv_nmos w=4u l=0.45u
XMdummy1_n i1n gate_p i1n vss sg13_hv_nmos w=4u l=0.45u
XMdummy2_p i2p gate_n i2p vss sg13_hv_nmos w=4u l=0.45u
XMdummy2_n i2n gate_p i2n vss sg13_hv_nmos w=4u l=0.45u
XMdummy_cp cp gate_cn cp vss sg13_hv_nmos w=1.2u l=0.45u
XMdummy_cn cn gate_cp cn vss sg13_hv_nmos w=1.2u l=0.45u

.ends rontemp_dacswitch
