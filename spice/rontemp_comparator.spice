.subckt rontemp_comparator vdd vss clk cp cn d db ib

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
* Held in reset while clk is high and released by its falling edge
XMreset first_p clk_i first_n vss sg13_hv_nmos w=1u l=0.45u  $ small for charge injection

* CLOCK BUFFERS
* The first buffer slews into 54 fF, so clk_b bends over about a nanosecond and
* the step control sees it. Unloaded, clk_b and clk_i both switched inside one
* step of 0.4 ns on the pin's ramp, and the Newton iterations of that step ran
* clk_i and the flip-flop's nodes to hundreds of volts.
XMclk1p clk_b clk vdd vdd sg13_hv_pmos w=1u l=0.4u  $ minimum, the only load on clk
XMclk1n clk_b clk vss vss sg13_hv_nmos w=0.5u l=0.45u
XCclk_b clk_b vss cap_cmim w=6u l=6u  $ 54 fF, slew of clk_b
XMclk2p clk_i clk_b vdd vdd sg13_hv_pmos w=2u l=0.4u  $ reset switch, detectors and flip-flops
XMclk2n clk_i clk_b vss vss sg13_hv_nmos w=1u l=0.45u

* AMPLITUDE DETECTORS
* The first stage rests near 1.2 V in reset, well above these inverters'
* threshold of about 0.85 V, so a detector only fires once its side of the first
* stage has fallen through its regeneration. The weak PMOS sets that threshold.
* Its source is clk_b, which is low while clk is high, so there is no crowbar
* current in reset and no stack node between two PMOS. Such a node floated
* whenever clk was high and ran to 13 to 17 V in the Newton iterations of each
* long step over the rising edge.
XMdet_pp det_p first_p clk_b vdd sg13_hv_pmos w=0.5u l=2u  $ weak, low threshold
XMdet_pn det_p first_p vss vss sg13_hv_nmos w=1u l=0.45u  $ strong against the weak PMOS
XMdet_pk det_p clk_i vss vss sg13_hv_nmos w=0.5u l=0.45u  $ holds the detector low in reset
XMdet_np det_n first_n clk_b vdd sg13_hv_pmos w=0.5u l=2u
XMdet_nn det_n first_n vss vss sg13_hv_nmos w=1u l=0.45u
XMdet_nk det_n clk_i vss vss sg13_hv_nmos w=0.5u l=0.45u

* RS LATCH
* NOR pair. det_p sets q (first_p fell, so cn sinks more), det_n clears it.
XMrs_qpa q_top det_n vdd vdd sg13_hv_pmos w=2u l=0.4u
XMrs_qpb q qb q_top vdd sg13_hv_pmos w=2u l=0.4u
XMrs_qna q det_n vss vss sg13_hv_nmos w=0.5u l=0.45u
XMrs_qnb q qb vss vss sg13_hv_nmos w=0.5u l=0.45u
XMrs_qbpa qb_top det_p vdd vdd sg13_hv_pmos w=2u l=0.4u
XMrs_qbpb qb q qb_top vdd sg13_hv_pmos w=2u l=0.4u
XMrs_qbna qb det_p vss vss sg13_hv_nmos w=0.5u l=0.45u
XMrs_qbnb qb q vss vss sg13_hv_nmos w=0.5u l=0.45u

* RETIMING
* The RS latch is the master of the retiming flip-flop: it follows the first
* stage while clk is low and holds while clk is high, when both detectors are
* held low. Two identical slave latches, open while clk is high, take q and qb
* on the rising edge, so d and db leave the clock through equal paths and loads.
* Each slave takes its master node through a clocked inverter, so the RS latch
* sees only gates. A transmission gate there met the slave's keeper while both
* were on and kicked q or qb by 0.6 V at every change of d, which stopped a
* mismatch run on "timestep too small".
* from q to d
XMret_ip ret_pi q vdd vdd sg13_hv_pmos w=1u l=0.4u  $ clocked inverter, q side
XMret_icp ret_s1 clk_b ret_pi vdd sg13_hv_pmos w=1u l=0.4u  $ on while clk is high
XMret_icn ret_s1 clk_i ret_ni vss sg13_hv_nmos w=0.5u l=0.45u
XMret_in ret_ni q vss vss sg13_hv_nmos w=0.5u l=0.45u
XMret_s1p ret_s2 ret_s1 vdd vdd sg13_hv_pmos w=1u l=0.4u
XMret_s1n ret_s2 ret_s1 vss vss sg13_hv_nmos w=0.5u l=0.45u
XMret_kp ret_pk ret_s2 vdd vdd sg13_hv_pmos w=0.5u l=0.4u  $ clocked keeper, weak
XMret_kcp ret_s1 clk_i ret_pk vdd sg13_hv_pmos w=0.5u l=0.4u  $ on while clk is low
XMret_kcn ret_s1 clk_b ret_nk vss sg13_hv_nmos w=0.5u l=0.45u
XMret_kn ret_nk ret_s2 vss vss sg13_hv_nmos w=0.5u l=0.45u
XMret_outp d ret_s1 vdd vdd sg13_hv_pmos w=4u l=0.4u  $ switch logic, down shifter and 200 um of wire
XMret_outn d ret_s1 vss vss sg13_hv_nmos w=2u l=0.45u
* from qb to db, the same
XMretb_ip retb_pi qb vdd vdd sg13_hv_pmos w=1u l=0.4u  $ clocked inverter, qb side
XMretb_icp retb_s1 clk_b retb_pi vdd sg13_hv_pmos w=1u l=0.4u  $ on while clk is high
XMretb_icn retb_s1 clk_i retb_ni vss sg13_hv_nmos w=0.5u l=0.45u
XMretb_in retb_ni qb vss vss sg13_hv_nmos w=0.5u l=0.45u
XMretb_s1p retb_s2 retb_s1 vdd vdd sg13_hv_pmos w=1u l=0.4u
XMretb_s1n retb_s2 retb_s1 vss vss sg13_hv_nmos w=0.5u l=0.45u
XMretb_kp retb_pk retb_s2 vdd vdd sg13_hv_pmos w=0.5u l=0.4u  $ clocked keeper, weak
XMretb_kcp retb_s1 clk_i retb_pk vdd sg13_hv_pmos w=0.5u l=0.4u  $ on while clk is low
XMretb_kcn retb_s1 clk_b retb_nk vss sg13_hv_nmos w=0.5u l=0.45u
XMretb_kn retb_nk retb_s2 vss vss sg13_hv_nmos w=0.5u l=0.45u
XMretb_outp db retb_s1 vdd vdd sg13_hv_pmos w=4u l=0.4u  $ switch logic, down shifter and 200 um of wire
XMretb_outn db retb_s1 vss vss sg13_hv_nmos w=2u l=0.45u

.ends rontemp_comparator
