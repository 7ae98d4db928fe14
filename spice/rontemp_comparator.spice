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

* DIFFERENTIAL DETECTORS
* A detector fires only on the side that has fallen while the other stays up:
* its PMOS takes its source and body from the other side of the first stage
* and its gate from its own side, so it conducts only when the two sides are
* more than a threshold apart, and a fall of both sides fires neither. When the
* mirrors' current falls, as when the replica's share of the common mode
* leaves cp and cn, the first stage rests near 0.7 V in reset; inverter
* detectors with a threshold of 0.85 V then both fired at the release, the RS
* latch took q = qb = 0, and the detectors followed the first stage's slow
* common-mode recovery through their gain, which stopped calibration runs on
* "timestep too small". The firing detector fills from the high side's charge
* within a fraction of a nanosecond, up to the level of that side. Each PMOS
* sits in its own n-well: with the body at vdd its threshold rose by the body
* effect, the detector then rose only as fast as the high side's copy current
* lifted it, and that slow edge into the latch stopped a decision bench run.
XMdet_pp det_p first_p first_n first_n sg13_hv_pmos w=1u l=0.4u  $ minimum length, no body effect
XMdet_pn det_p first_p vss vss sg13_hv_nmos w=0.5u l=0.45u  $ clears the detector when its side is high
XMdet_pk det_p clk_i vss vss sg13_hv_nmos w=1u l=0.45u  $ clears it in reset, before the reset lowers the well
XMdet_np det_n first_n first_p first_p sg13_hv_pmos w=1u l=0.4u
XMdet_nn det_n first_n vss vss sg13_hv_nmos w=0.5u l=0.45u
XMdet_nk det_n clk_i vss vss sg13_hv_nmos w=1u l=0.45u

* LOW-THRESHOLD INVERTERS
* A detector rises only to the high side's level, near 1.2 V at the release, so
* each drives an inverter whose weak PMOS sets its threshold near 0.7 V; the
* inverter's output falls within the detector's fast rise and gives the latch
* a full swing. The weak PMOS draws a few uA only while its detector is high.
XMset_p set_b det_p vdd vdd sg13_hv_pmos w=0.3u l=3u  $ weak, low threshold, little crowbar current
XMset_n set_b det_p vss vss sg13_hv_nmos w=1u l=0.45u
XMrst_p rst_b det_n vdd vdd sg13_hv_pmos w=0.3u l=3u
XMrst_n rst_b det_n vss vss sg13_hv_nmos w=1u l=0.45u

* RS LATCH
* NAND pair with active-low inputs. det_p sets q (first_p fell, so cn sinks
* more), det_n clears it; in reset both inputs are high and the latch holds.
XMrs_qpa q set_b vdd vdd sg13_hv_pmos w=1u l=0.4u
XMrs_qpb q qb vdd vdd sg13_hv_pmos w=1u l=0.4u
XMrs_qna q set_b q_mid vss sg13_hv_nmos w=1u l=0.45u
XMrs_qnb q_mid qb vss vss sg13_hv_nmos w=1u l=0.45u
XMrs_qbpa qb rst_b vdd vdd sg13_hv_pmos w=1u l=0.4u
XMrs_qbpb qb q vdd vdd sg13_hv_pmos w=1u l=0.4u
XMrs_qbna qb rst_b qb_mid vss sg13_hv_nmos w=1u l=0.45u
XMrs_qbnb qb_mid q vss vss sg13_hv_nmos w=1u l=0.45u

* RETIMING
* The RS latch is the master of the retiming flip-flop: it follows the first
* stage while clk is low and holds while clk is high, when both detectors are
* held low. Two identical slave latches, open while clk is high, take q and qb
* on the rising edge, so d and db leave the clock through equal paths and loads.
* Each slave takes its master node through an inverter, so the RS latch sees
* only gates, and then a transmission gate that is on while clk is high. Its
* keeper is a second transmission gate, on while clk is low, from an inverter
* of d, so the two never fight and every node is driven by an inverter through
* at most one gate. Clocked inverters here left a node between two series
* devices that floated whenever both were off; at the supply ramp and at the
* decision bench's power-up such nodes were found above vdd, and the Newton
* iterations of a long step could run them away.
* from q to d
XMret_ap ret_a q vdd vdd sg13_hv_pmos w=1u l=0.4u  $ minimum, isolates q from the gate's charge
XMret_an ret_a q vss vss sg13_hv_nmos w=0.5u l=0.45u
XMret_tn ret_a clk_i ret_s vss sg13_hv_nmos w=0.5u l=0.45u  $ input gate, on while clk is high
XMret_tp ret_a clk_b ret_s vdd sg13_hv_pmos w=1u l=0.4u
XMret_outp d ret_s vdd vdd sg13_hv_pmos w=4u l=0.4u  $ switch logic, down shifter and 200 um of wire
XMret_outn d ret_s vss vss sg13_hv_nmos w=2u l=0.45u
XMret_kp ret_k d vdd vdd sg13_hv_pmos w=0.5u l=0.4u  $ keeper inverter, small load on d
XMret_kn ret_k d vss vss sg13_hv_nmos w=0.5u l=0.45u
XMret_kgn ret_k clk_b ret_s vss sg13_hv_nmos w=0.5u l=0.45u  $ keeper gate, on while clk is low
XMret_kgp ret_k clk_i ret_s vdd sg13_hv_pmos w=0.5u l=0.4u
* from qb to db, the same
XMretb_ap retb_a qb vdd vdd sg13_hv_pmos w=1u l=0.4u  $ minimum, isolates qb from the gate's charge
XMretb_an retb_a qb vss vss sg13_hv_nmos w=0.5u l=0.45u
XMretb_tn retb_a clk_i retb_s vss sg13_hv_nmos w=0.5u l=0.45u  $ input gate, on while clk is high
XMretb_tp retb_a clk_b retb_s vdd sg13_hv_pmos w=1u l=0.4u
XMretb_outp db retb_s vdd vdd sg13_hv_pmos w=4u l=0.4u  $ switch logic, down shifter and 200 um of wire
XMretb_outn db retb_s vss vss sg13_hv_nmos w=2u l=0.45u
XMretb_kp retb_k db vdd vdd sg13_hv_pmos w=0.5u l=0.4u  $ keeper inverter, small load on db
XMretb_kn retb_k db vss vss sg13_hv_nmos w=0.5u l=0.45u
XMretb_kgn retb_k clk_b retb_s vss sg13_hv_nmos w=0.5u l=0.45u  $ keeper gate, on while clk is low
XMretb_kgp retb_k clk_i retb_s vdd sg13_hv_pmos w=0.5u l=0.4u

.ends rontemp_comparator
