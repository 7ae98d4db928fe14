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

* LOGIC
* Logic and driver PMOS are 0.8 um long. At 0.4 um the whole circuit stopped on "timestep
* too small" during the supply ramp at ss_cold (doc/failures/dacswitch-ramp-divergence.md).
* While run is low the DAC pairs hold the n side, so the reset integrators carry
* a constant current and the replica search sees a constant offset, which the
* swapped search cancels; a switching DAC would add a decision-dependent term.
* Both DAC gates are the same AOI21, out = not(a and b or c), with c at vss on
* the p side and run_b on the n side, so while converting d and db see equal
* gates in equal states and gate_p and gate_n move with equal delays.
XMdac_ppa dac_p_top d vdd vdd sg13_hv_pmos w=1u l=0.8u
XMdac_ppb dac_p_top run vdd vdd sg13_hv_pmos w=1u l=0.8u
XMdac_ppc dac_p_b vss dac_p_top vdd sg13_hv_pmos w=1u l=0.8u  $ always on, matches the n side
XMdac_pna dac_p_b d dac_p_mid vss sg13_hv_nmos w=1u l=0.45u
XMdac_pnb dac_p_mid run vss vss sg13_hv_nmos w=1u l=0.45u
XMdac_pnc dac_p_b vss vss vss sg13_hv_nmos w=0.5u l=0.45u  $ always off, matches the n side
XMdac_npa dac_n_top db vdd vdd sg13_hv_pmos w=1u l=0.8u
XMdac_npb dac_n_top run vdd vdd sg13_hv_pmos w=1u l=0.8u
XMdac_npc dac_n_b run_b dac_n_top vdd sg13_hv_pmos w=1u l=0.8u
XMdac_nna dac_n_b db dac_n_mid vss sg13_hv_nmos w=1u l=0.45u
XMdac_nnb dac_n_mid run vss vss sg13_hv_nmos w=1u l=0.45u
XMdac_nnc dac_n_b run_b vss vss sg13_hv_nmos w=0.5u l=0.45u  $ holds the n side on while run is low
XMcopy_ppa copy_p_b d vdd vdd sg13_hv_pmos w=1u l=0.8u
XMcopy_ppb copy_p_b run vdd vdd sg13_hv_pmos w=1u l=0.8u
XMcopy_pna copy_p_b d copy_p_mid vss sg13_hv_nmos w=1u l=0.45u
XMcopy_pnb copy_p_mid run vss vss sg13_hv_nmos w=1u l=0.45u
XMcopy_npa copy_n_b db vdd vdd sg13_hv_pmos w=1u l=0.8u
XMcopy_npb copy_n_b run vdd vdd sg13_hv_pmos w=1u l=0.8u
XMcopy_nna copy_n_b db copy_n_mid vss sg13_hv_nmos w=1u l=0.45u
XMcopy_nnb copy_n_mid run vss vss sg13_hv_nmos w=1u l=0.45u
XMrunp run_b run vdd vdd sg13_hv_pmos w=1u l=0.8u
XMrunn run_b run vss vss sg13_hv_nmos w=0.5u l=0.45u
XMdumpp dump_b run_b vdd vdd sg13_hv_pmos w=1u l=0.8u
XMdumpn dump_b run_b vss vss sg13_hv_nmos w=0.5u l=0.45u

* SWING-REDUCED DRIVERS
* Inverters between the rails; 2/1 um drive two switches and two dummies each
XMdrv_pp gate_p dac_p_b rail_high rail_high sg13_hv_pmos w=2u l=0.8u
XMdrv_pn gate_p dac_p_b rail_low vss sg13_hv_nmos w=1u l=0.45u
XMdrv_np gate_n dac_n_b rail_high rail_high sg13_hv_pmos w=2u l=0.8u
XMdrv_nn gate_n dac_n_b rail_low vss sg13_hv_nmos w=1u l=0.45u
XMdrv_cpp gate_cp copy_p_b rail_high rail_high sg13_hv_pmos w=2u l=0.8u
XMdrv_cpn gate_cp copy_p_b rail_low vss sg13_hv_nmos w=1u l=0.45u
XMdrv_cnp gate_cn copy_n_b rail_high rail_high sg13_hv_pmos w=2u l=0.8u
XMdrv_cnn gate_cn copy_n_b rail_low vss sg13_hv_nmos w=1u l=0.45u
XMdrv_dumpp gate_dump dump_b rail_high rail_high sg13_hv_pmos w=2u l=0.8u
XMdrv_dumpn gate_dump dump_b rail_low vss sg13_hv_nmos w=1u l=0.45u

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
