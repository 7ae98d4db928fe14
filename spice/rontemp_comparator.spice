.subckt rontemp_comparator vdd vss clk cp cn d db ib

* SWITCHING PMOS
* Logic PMOS are 0.8 um long, not the 0.4 um minimum. The slower edges made the transient's
* Newton divergence, which ends in "timestep too small", rarer in the decision bench.

* BIAS
XMbias0 ib ib vss vss sg13_hv_nmos w=4u l=4u  $ diode for 5 uA, long for mirror matching
XMbias1 pbias ib vss vss sg13_hv_nmos w=1u l=4u  $ 1.25 uA
XMbias2 pbias pbias vdd vdd sg13_hv_pmos w=1u l=4u
XMbias3 level_gate pbias vdd vdd sg13_hv_pmos w=1u l=4u  $ 1.25 uA into the level stack
XMlevel1 level_gate level_gate level_mid vss sg13_hv_nmos w=1.5u l=1u  $ density of the cascodes, so cp/cn sit near level_mid
XMlevel2 level_mid level_mid vss vss sg13_hv_nmos w=0.5u l=20u  $ long and narrow: about 1.6 V, as at 2.5 uA with half the length
XCbias level_gate vss cap_cmim w=18u l=18u  $ 0.5 pF against kickback

* COMMON-MODE SOURCES
* Long matched sources carry the known common mode of cp and cn, so the fast
* mirrors below see only a few uA and their ratio error stays small. A loop
* sets them from the mirrors' own current, because the replica adds about
* 13 uA a side while it is connected.
XMcm_p cp cm_gate vdd vdd sg13_hv_pmos w=8u l=4u  $ strong inversion and area: 0.3 % ratio error at 20 uA
XMcm_n cn cm_gate vdd vdd sg13_hv_pmos w=8u l=4u
XMcm_diode cm_gate cm_gate vdd vdd sg13_hv_pmos w=1u l=4u  $ one eighth of a source
XMcm_amp cm_gate cm_sense vss vss sg13_hv_nmos w=4u l=1u  $ four times the sense diode, loop gain about 8
XMcm_det cm_sense cm_sense vss vss sg13_hv_nmos w=1u l=1u  $ takes what the sense copies give beyond the reference
XMcm_ref cm_sense ib vss vss sg13_hv_nmos w=0.5u l=4u  $ 0.63 uA, so the mirrors settle near 3 to 5 uA a side
XMsense_p cm_sense top_p vdd vdd sg13_hv_pmos w=1u l=1u  $ eighth copies, small against the mirror nodes
XMsense_n cm_sense top_n vdd vdd sg13_hv_pmos w=1u l=1u

* INPUT STAGE
* Common-gate cascodes hold cp/cn and take what the common-mode sources leave;
* the mirrors copy it into the first latch, so the kickback stops at the mirrors.
XMcas_p top_p level_gate cp vss sg13_hv_nmos w=5u l=1u  $ same density as the level stack at 4 uA
XMcas_n top_n level_gate cn vss sg13_hv_nmos w=5u l=1u
XMin_p top_p top_p vdd vdd sg13_hv_pmos w=8u l=1u ng=2  $ area for matching against speed at 4 uA
XMin_n top_n top_n vdd vdd sg13_hv_pmos w=8u l=1u ng=2
XMcopy_p first_p top_p vdd vdd sg13_hv_pmos w=8u l=1u ng=2  $ full copy, same area as the diode
XMcopy_n first_n top_n vdd vdd sg13_hv_pmos w=8u l=1u ng=2

* FIRST REGENERATIVE STAGE
XMfirst_p first_p first_n vss vss sg13_hv_nmos w=1u l=4u  $ strong inversion and area, for offset
XMfirst_n first_n first_p vss vss sg13_hv_nmos w=1u l=4u
XMreset first_p reset first_n vss sg13_hv_nmos w=1u l=0.45u  $ small for charge injection

* SECOND REGENERATIVE STAGE
* Small, since it fires only after the first stage has split; the pair has
* area enough that its offset stays well below that split
XMtail tail eval vss vss sg13_hv_nmos w=2u l=0.45u
XMpair_p drive_p first_p tail vss sg13_hv_nmos w=2u l=1u  $ 5 mV sigma
XMpair_n drive_n first_n tail vss sg13_hv_nmos w=2u l=1u
XMcross_p second_p second_n drive_p vss sg13_hv_nmos w=1u l=0.45u
XMcross_n second_n second_p drive_n vss sg13_hv_nmos w=1u l=0.45u
XMload_p second_p second_n vdd vdd sg13_hv_pmos w=1u l=0.8u
XMload_n second_n second_p vdd vdd sg13_hv_pmos w=1u l=0.8u
XMpre_p second_p eval vdd vdd sg13_hv_pmos w=1u l=0.8u
XMpre_n second_n eval vdd vdd sg13_hv_pmos w=1u l=0.8u
XMpre_dp drive_p eval vdd vdd sg13_hv_pmos w=0.5u l=0.8u
XMpre_dn drive_n eval vdd vdd sg13_hv_pmos w=0.5u l=0.8u

* RS LATCH
* Minimum-size NAND pair; a dummy inverter on qb matches the flip-flop on q
XMrs_qpa q second_n vdd vdd sg13_hv_pmos w=1u l=0.8u
XMrs_qpb q qb vdd vdd sg13_hv_pmos w=1u l=0.8u
XMrs_qna q second_n rs_q_mid vss sg13_hv_nmos w=1u l=0.45u
XMrs_qnb rs_q_mid qb vss vss sg13_hv_nmos w=1u l=0.45u
XMrs_qbpa qb second_p vdd vdd sg13_hv_pmos w=1u l=0.8u
XMrs_qbpb qb q vdd vdd sg13_hv_pmos w=1u l=0.8u
XMrs_qbna qb second_p rs_qb_mid vss sg13_hv_nmos w=1u l=0.45u
XMrs_qbnb rs_qb_mid q vss vss sg13_hv_nmos w=1u l=0.45u
XMqb_loadp qb_dummy qb vdd vdd sg13_hv_pmos w=1u l=0.8u
XMqb_loadn qb_dummy qb vss vss sg13_hv_nmos w=0.5u l=0.45u

* EDGE TIMER
* The clock edge couples a short kick into the start switch, which empties the
* timer; rppd then recharges it towards vdd, and two detectors with different
* thresholds end the reset pulse and start the evaluation. The falling edge
* only kicks the start gate negative, where the clamp holds it; no gate output
* moves.
XCkick clk kick cap_cmim w=3.6u l=3.6u  $ 19 fF against about 9 fF on the kick node, 1.7 V
XRkick kick vss vss rppd w=0.5u l=200u  $ 100 kOhm, the start switch conducts for about 1.5 ns
XMclamp vss vss kick vss sg13_hv_nmos w=0.5u l=0.45u  $ holds the negative kick near -1 V
XMstart timer clk start_mid vss sg13_hv_nmos w=2u l=0.45u  $ keeps the kicked switch off vdd on the falling edge
XMstart_kick start_mid kick vss vss sg13_hv_nmos w=2u l=0.45u  $ empties the timer in well under 1 ns
XMstart_leak start_mid vdd vss vss sg13_hv_nmos w=0.3u l=40u  $ under 0.3 uA; gives the stack node a DC level
XRtimer vdd timer vss rppd w=0.5u l=270u  $ 140 kOhm with its own capacitance, release about 12 ns after the edge
XCtimer timer vss cap_cmim w=2u l=2u  $ 6 fF
XMdetp pulse_early timer vdd vdd sg13_hv_pmos w=0.5u l=1u  $ weak pair: the timer ramps slowly through the threshold
XMdetn pulse_early timer vss vss sg13_hv_nmos w=0.3u l=4u
XMsnap pulse_early pulse_b vss vss sg13_hv_nmos w=0.3u l=3u  $ positive feedback sharpens the slow crossing
XMpulse1p pulse_b pulse_early vdd vdd sg13_hv_pmos w=0.6u l=0.8u  $ small, its input is still slow
XMpulse1n pulse_b pulse_early vss vss sg13_hv_nmos w=0.3u l=0.45u
XMpulse2p pulse pulse_b vdd vdd sg13_hv_pmos w=2u l=0.8u
XMpulse2n pulse pulse_b vss vss sg13_hv_nmos w=1u l=0.45u
XMevdetp eval_n timer vdd vdd sg13_hv_pmos w=0.5u l=1u  $ higher threshold, evaluation about 4 ns after the release
XMevdetn eval_n timer vss vss sg13_hv_nmos w=0.3u l=12u
XMevsnap eval_n eval_a vss vss sg13_hv_nmos w=0.3u l=3u
XMeval1p eval_a eval_n vdd vdd sg13_hv_pmos w=0.6u l=0.8u  $ small, its input is still slow
XMeval1n eval_a eval_n vss vss sg13_hv_nmos w=0.3u l=0.45u
XMeval2p eval_b eval_a vdd vdd sg13_hv_pmos w=1u l=0.8u
XMeval2n eval_b eval_a vss vss sg13_hv_nmos w=0.5u l=0.45u
XMeval3p eval eval_b vdd vdd sg13_hv_pmos w=2u l=0.8u  $ drives the tail and four precharge gates
XMeval3n eval eval_b vss vss sg13_hv_nmos w=1u l=0.45u

* RESET AND EVALUATION
* The first stage is also held in reset from the decision to the end of the
* pulse, so its full swing and the kick on the mirrors have died out before it
* samples.
XMdonepa done second_p vdd vdd sg13_hv_pmos w=1u l=0.8u
XMdonepb done second_n vdd vdd sg13_hv_pmos w=1u l=0.8u
XMdonena done second_p done_mid vss sg13_hv_nmos w=1u l=0.45u
XMdonenb done_mid second_n vss vss sg13_hv_nmos w=1u l=0.45u
XMdonep done_b done vdd vdd sg13_hv_pmos w=1u l=0.8u
XMdonen done_b done vss vss sg13_hv_nmos w=0.5u l=0.45u
XMreset_npa reset pulse_b vdd vdd sg13_hv_pmos w=2u l=0.8u
XMreset_npb reset done_b vdd vdd sg13_hv_pmos w=2u l=0.8u
XMreset_nna reset pulse_b reset_n_mid vss sg13_hv_nmos w=1u l=0.45u
XMreset_nnb reset_n_mid done_b vss vss sg13_hv_nmos w=1u l=0.45u

* RETIMING FLIP-FLOP
* Static master-slave at minimum size, clocked by the pulse: it takes q at the
* rising edge, and the master reopens at the end of the pulse on the same q.
* The output inverters drive the switch logic, the down shifter and about
* 200 um of wire
XMrett1n q pulse_b ret_m1 vss sg13_hv_nmos w=0.3u l=0.45u
XMrett1p q pulse ret_m1 vdd sg13_hv_pmos w=0.3u l=0.8u
XMretm1p ret_m2 ret_m1 vdd vdd sg13_hv_pmos w=1u l=0.8u
XMretm1n ret_m2 ret_m1 vss vss sg13_hv_nmos w=0.5u l=0.45u
XMretm2p ret_m3 ret_m2 vdd vdd sg13_hv_pmos w=1u l=1u  $ weak keeper
XMretm2n ret_m3 ret_m2 vss vss sg13_hv_nmos w=0.5u l=1u
XMrett2n ret_m3 pulse ret_m1 vss sg13_hv_nmos w=0.3u l=0.45u
XMrett2p ret_m3 pulse_b ret_m1 vdd sg13_hv_pmos w=0.3u l=0.8u
XMrett3n ret_m2 pulse ret_s1 vss sg13_hv_nmos w=0.3u l=0.45u
XMrett3p ret_m2 pulse_b ret_s1 vdd sg13_hv_pmos w=0.3u l=0.8u
XMrets1p ret_s2 ret_s1 vdd vdd sg13_hv_pmos w=1u l=0.8u
XMrets1n ret_s2 ret_s1 vss vss sg13_hv_nmos w=0.5u l=0.45u
XMrets2p ret_s3 ret_s2 vdd vdd sg13_hv_pmos w=1u l=1u  $ weak keeper
XMrets2n ret_s3 ret_s2 vss vss sg13_hv_nmos w=0.5u l=1u
XMrett4n ret_s3 pulse_b ret_s1 vss sg13_hv_nmos w=0.3u l=0.45u
XMrett4p ret_s3 pulse ret_s1 vdd sg13_hv_pmos w=0.3u l=0.8u
XMreto1p d ret_s1 vdd vdd sg13_hv_pmos w=2u l=0.8u
XMreto1n d ret_s1 vss vss sg13_hv_nmos w=1u l=0.45u
XMreto2p db ret_s2 vdd vdd sg13_hv_pmos w=2u l=0.8u
XMreto2n db ret_s2 vss vss sg13_hv_nmos w=1u l=0.45u

.ends rontemp_comparator
