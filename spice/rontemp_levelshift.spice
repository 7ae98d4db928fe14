.subckt rontemp_levelshift vdd vss vdd_dig clk_d rst_int_d run_d rep_rst_d rep_int_d rep_conn_d swap_d cal_en_d trim0_d trim1_d trim2_d trim3_d trim4_d bit
+ clk rst_int run rep_rst rep_int rep_conn swap cal_en trim0 trim1 trim2 trim3 trim4 bit_d

* CLOCK
* The input drives pull_a's gate and pull_b's source, so nothing conducts once
* the latch has flipped. Each latch node falls through its pull-down and rises
* through a strong pull-up that the shifted clock enables only for the edge
* that needs it, so neither edge waits for the weak hold devices, which only
* keep the state while the clock is stopped. clk_b and clk also clock the
* retiming flip-flops.
XMclkpull_a clk_la clk_d vss vss sg13_hv_nmos w=4u l=0.45u  $ wide, 1.08 V of gate drive at ss_cold
XMclkpull_b clk_lb vdd_dig clk_d vss sg13_hv_nmos w=4u l=0.45u  $ the input is its source, no inverter at vdd_dig
XMclkhold_a clk_la clk_lb vdd vdd sg13_hv_pmos w=0.5u l=3u  $ weak, so the pull-downs win
XMclkhold_b clk_lb clk_la vdd vdd sg13_hv_pmos w=0.5u l=3u  $ weak, so the pull-downs win
XMclkup_a clk_la clk_lb clk_ua vdd sg13_hv_pmos w=2u l=0.4u  $ raises clk_la on the falling edge
XMclkgate_a clk_ua clk_b vdd vdd sg13_hv_pmos w=2u l=0.4u  $ off while clk is low, so pull_a never fights it
XMclkup_b clk_lb clk_la clk_ub vdd sg13_hv_pmos w=2u l=0.4u  $ raises clk_lb on the rising edge
XMclkgate_b clk_ub clk vdd vdd sg13_hv_pmos w=2u l=0.4u  $ off while clk is high, so pull_b never fights it
XMclkoutp clk_up clk_la vdd vdd sg13_hv_pmos w=1u l=0.4u  $ minimum, drives one inverter
XMclkoutn clk_up clk_la vss vss sg13_hv_nmos w=0.5u l=0.45u  $ minimum
XMclkbufp clk_b clk_up vdd vdd sg13_hv_pmos w=1u l=0.4u  $ output stage and 12 gates of the flip-flops
XMclkbufn clk_b clk_up vss vss sg13_hv_nmos w=0.5u l=0.45u  $ as the PMOS
XMclkdrvp clk clk_b vdd vdd sg13_hv_pmos w=2u l=0.4u  $ comparator clock, its wire and 12 gates
XMclkdrvn clk clk_b vss vss sg13_hv_nmos w=1u l=0.45u  $ as the PMOS

* WINDOW CONTROLS
* Each control is shifted, delayed and retimed by a static master-slave
* flip-flop on the rising edge of clk, the edge that moves the feedback switch.
* The flip-flop must take the value the logic set on the previous edge, so the
* long inverter makes the data path slower than the clock path (hold margin).
* The keepers are not clocked: with static controls only the clock gates of
* the flip-flops move.
* rep_conn and swap are retimed as well. Shifted only, they would move one clock
* ahead of the retimed window, and the replica would leave the comparator
* before the compare clock whose decision the logic reads.

* RST_INT
XMrst_intpull_a rst_int_la rst_int_d vss vss sg13_hv_nmos w=4u l=0.45u  $ wide, 1.08 V of gate drive at ss_cold
XMrst_intpull_b rst_int_lb vdd_dig rst_int_d vss sg13_hv_nmos w=4u l=0.45u  $ the input is its source, no inverter at vdd_dig
XMrst_inthold_a rst_int_la rst_int_lb vdd vdd sg13_hv_pmos w=0.5u l=3u  $ weak, so the pull-downs win
XMrst_inthold_b rst_int_lb rst_int_la vdd vdd sg13_hv_pmos w=0.5u l=3u  $ weak, so the pull-downs win
XMrst_int_delayp rst_int_late_b rst_int_lb vdd vdd sg13_hv_pmos w=0.3u l=3u  $ long, for the hold margin
XMrst_int_delayn rst_int_late_b rst_int_lb vss vss sg13_hv_nmos w=0.3u l=3u  $ long, as the PMOS
XMrst_int_late_p rst_int_late rst_int_late_b vdd vdd sg13_hv_pmos w=1u l=0.4u  $ minimum, writes the master against its keeper
XMrst_int_late_n rst_int_late rst_int_late_b vss vss sg13_hv_nmos w=0.5u l=0.45u  $ minimum
XMrst_int_mpassn rst_int_late clk_b rst_int_m vss sg13_hv_nmos w=0.3u l=0.45u  $ open while clk is low, minimum clock load
XMrst_int_mpassp rst_int_late clk rst_int_m vdd sg13_hv_pmos w=0.3u l=0.4u  $ minimum clock load
XMrst_int_minvp rst_int_mb rst_int_m vdd vdd sg13_hv_pmos w=1u l=0.4u  $ minimum, writes the slave against its keeper
XMrst_int_minvn rst_int_mb rst_int_m vss vss sg13_hv_nmos w=0.5u l=0.45u  $ minimum
XMrst_int_mkeepp rst_int_m rst_int_mb vdd vdd sg13_hv_pmos w=0.3u l=2u  $ weak keeper, loses to the pass gate
XMrst_int_mkeepn rst_int_m rst_int_mb vss vss sg13_hv_nmos w=0.3u l=2u  $ weak keeper
XMrst_int_spassn rst_int_mb clk rst_int_s vss sg13_hv_nmos w=0.3u l=0.45u  $ open while clk is high, minimum clock load
XMrst_int_spassp rst_int_mb clk_b rst_int_s vdd sg13_hv_pmos w=0.3u l=0.4u  $ minimum clock load
XMrst_int_outp rst_int rst_int_s vdd vdd sg13_hv_pmos w=2u l=0.4u  $ drives the switch gates and the wire
XMrst_int_outn rst_int rst_int_s vss vss sg13_hv_nmos w=1u l=0.45u  $ as the PMOS
XMrst_int_skeepp rst_int_s rst_int vdd vdd sg13_hv_pmos w=0.3u l=2u  $ weak keeper, loses to the pass gate
XMrst_int_skeepn rst_int_s rst_int vss vss sg13_hv_nmos w=0.3u l=2u  $ weak keeper

* RUN
XMrunpull_a run_la run_d vss vss sg13_hv_nmos w=4u l=0.45u  $ wide, 1.08 V of gate drive at ss_cold
XMrunpull_b run_lb vdd_dig run_d vss sg13_hv_nmos w=4u l=0.45u  $ the input is its source, no inverter at vdd_dig
XMrunhold_a run_la run_lb vdd vdd sg13_hv_pmos w=0.5u l=3u  $ weak, so the pull-downs win
XMrunhold_b run_lb run_la vdd vdd sg13_hv_pmos w=0.5u l=3u  $ weak, so the pull-downs win
XMrun_delayp run_late_b run_lb vdd vdd sg13_hv_pmos w=0.3u l=3u  $ long, for the hold margin
XMrun_delayn run_late_b run_lb vss vss sg13_hv_nmos w=0.3u l=3u  $ long, as the PMOS
XMrun_late_p run_late run_late_b vdd vdd sg13_hv_pmos w=1u l=0.4u  $ minimum, writes the master against its keeper
XMrun_late_n run_late run_late_b vss vss sg13_hv_nmos w=0.5u l=0.45u  $ minimum
XMrun_mpassn run_late clk_b run_m vss sg13_hv_nmos w=0.3u l=0.45u  $ open while clk is low, minimum clock load
XMrun_mpassp run_late clk run_m vdd sg13_hv_pmos w=0.3u l=0.4u  $ minimum clock load
XMrun_minvp run_mb run_m vdd vdd sg13_hv_pmos w=1u l=0.4u  $ minimum, writes the slave against its keeper
XMrun_minvn run_mb run_m vss vss sg13_hv_nmos w=0.5u l=0.45u  $ minimum
XMrun_mkeepp run_m run_mb vdd vdd sg13_hv_pmos w=0.3u l=2u  $ weak keeper, loses to the pass gate
XMrun_mkeepn run_m run_mb vss vss sg13_hv_nmos w=0.3u l=2u  $ weak keeper
XMrun_spassn run_mb clk run_s vss sg13_hv_nmos w=0.3u l=0.45u  $ open while clk is high, minimum clock load
XMrun_spassp run_mb clk_b run_s vdd sg13_hv_pmos w=0.3u l=0.4u  $ minimum clock load
XMrun_outp run run_s vdd vdd sg13_hv_pmos w=2u l=0.4u  $ drives the switch gates and the wire
XMrun_outn run run_s vss vss sg13_hv_nmos w=1u l=0.45u  $ as the PMOS
XMrun_skeepp run_s run vdd vdd sg13_hv_pmos w=0.3u l=2u  $ weak keeper, loses to the pass gate
XMrun_skeepn run_s run vss vss sg13_hv_nmos w=0.3u l=2u  $ weak keeper

* REP_RST
XMrep_rstpull_a rep_rst_la rep_rst_d vss vss sg13_hv_nmos w=4u l=0.45u  $ wide, 1.08 V of gate drive at ss_cold
XMrep_rstpull_b rep_rst_lb vdd_dig rep_rst_d vss sg13_hv_nmos w=4u l=0.45u  $ the input is its source, no inverter at vdd_dig
XMrep_rsthold_a rep_rst_la rep_rst_lb vdd vdd sg13_hv_pmos w=0.5u l=3u  $ weak, so the pull-downs win
XMrep_rsthold_b rep_rst_lb rep_rst_la vdd vdd sg13_hv_pmos w=0.5u l=3u  $ weak, so the pull-downs win
XMrep_rst_delayp rep_rst_late_b rep_rst_lb vdd vdd sg13_hv_pmos w=0.3u l=3u  $ long, for the hold margin
XMrep_rst_delayn rep_rst_late_b rep_rst_lb vss vss sg13_hv_nmos w=0.3u l=3u  $ long, as the PMOS
XMrep_rst_late_p rep_rst_late rep_rst_late_b vdd vdd sg13_hv_pmos w=1u l=0.4u  $ minimum, writes the master against its keeper
XMrep_rst_late_n rep_rst_late rep_rst_late_b vss vss sg13_hv_nmos w=0.5u l=0.45u  $ minimum
XMrep_rst_mpassn rep_rst_late clk_b rep_rst_m vss sg13_hv_nmos w=0.3u l=0.45u  $ open while clk is low, minimum clock load
XMrep_rst_mpassp rep_rst_late clk rep_rst_m vdd sg13_hv_pmos w=0.3u l=0.4u  $ minimum clock load
XMrep_rst_minvp rep_rst_mb rep_rst_m vdd vdd sg13_hv_pmos w=1u l=0.4u  $ minimum, writes the slave against its keeper
XMrep_rst_minvn rep_rst_mb rep_rst_m vss vss sg13_hv_nmos w=0.5u l=0.45u  $ minimum
XMrep_rst_mkeepp rep_rst_m rep_rst_mb vdd vdd sg13_hv_pmos w=0.3u l=2u  $ weak keeper, loses to the pass gate
XMrep_rst_mkeepn rep_rst_m rep_rst_mb vss vss sg13_hv_nmos w=0.3u l=2u  $ weak keeper
XMrep_rst_spassn rep_rst_mb clk rep_rst_s vss sg13_hv_nmos w=0.3u l=0.45u  $ open while clk is high, minimum clock load
XMrep_rst_spassp rep_rst_mb clk_b rep_rst_s vdd sg13_hv_pmos w=0.3u l=0.4u  $ minimum clock load
XMrep_rst_outp rep_rst rep_rst_s vdd vdd sg13_hv_pmos w=2u l=0.4u  $ drives the switch gates and the wire
XMrep_rst_outn rep_rst rep_rst_s vss vss sg13_hv_nmos w=1u l=0.45u  $ as the PMOS
XMrep_rst_skeepp rep_rst_s rep_rst vdd vdd sg13_hv_pmos w=0.3u l=2u  $ weak keeper, loses to the pass gate
XMrep_rst_skeepn rep_rst_s rep_rst vss vss sg13_hv_nmos w=0.3u l=2u  $ weak keeper

* REP_INT
XMrep_intpull_a rep_int_la rep_int_d vss vss sg13_hv_nmos w=4u l=0.45u  $ wide, 1.08 V of gate drive at ss_cold
XMrep_intpull_b rep_int_lb vdd_dig rep_int_d vss sg13_hv_nmos w=4u l=0.45u  $ the input is its source, no inverter at vdd_dig
XMrep_inthold_a rep_int_la rep_int_lb vdd vdd sg13_hv_pmos w=0.5u l=3u  $ weak, so the pull-downs win
XMrep_inthold_b rep_int_lb rep_int_la vdd vdd sg13_hv_pmos w=0.5u l=3u  $ weak, so the pull-downs win
XMrep_int_delayp rep_int_late_b rep_int_lb vdd vdd sg13_hv_pmos w=0.3u l=3u  $ long, for the hold margin
XMrep_int_delayn rep_int_late_b rep_int_lb vss vss sg13_hv_nmos w=0.3u l=3u  $ long, as the PMOS
XMrep_int_late_p rep_int_late rep_int_late_b vdd vdd sg13_hv_pmos w=1u l=0.4u  $ minimum, writes the master against its keeper
XMrep_int_late_n rep_int_late rep_int_late_b vss vss sg13_hv_nmos w=0.5u l=0.45u  $ minimum
XMrep_int_mpassn rep_int_late clk_b rep_int_m vss sg13_hv_nmos w=0.3u l=0.45u  $ open while clk is low, minimum clock load
XMrep_int_mpassp rep_int_late clk rep_int_m vdd sg13_hv_pmos w=0.3u l=0.4u  $ minimum clock load
XMrep_int_minvp rep_int_mb rep_int_m vdd vdd sg13_hv_pmos w=1u l=0.4u  $ minimum, writes the slave against its keeper
XMrep_int_minvn rep_int_mb rep_int_m vss vss sg13_hv_nmos w=0.5u l=0.45u  $ minimum
XMrep_int_mkeepp rep_int_m rep_int_mb vdd vdd sg13_hv_pmos w=0.3u l=2u  $ weak keeper, loses to the pass gate
XMrep_int_mkeepn rep_int_m rep_int_mb vss vss sg13_hv_nmos w=0.3u l=2u  $ weak keeper
XMrep_int_spassn rep_int_mb clk rep_int_s vss sg13_hv_nmos w=0.3u l=0.45u  $ open while clk is high, minimum clock load
XMrep_int_spassp rep_int_mb clk_b rep_int_s vdd sg13_hv_pmos w=0.3u l=0.4u  $ minimum clock load
XMrep_int_outp rep_int rep_int_s vdd vdd sg13_hv_pmos w=2u l=0.4u  $ drives the switch gates and the wire
XMrep_int_outn rep_int rep_int_s vss vss sg13_hv_nmos w=1u l=0.45u  $ as the PMOS
XMrep_int_skeepp rep_int_s rep_int vdd vdd sg13_hv_pmos w=0.3u l=2u  $ weak keeper, loses to the pass gate
XMrep_int_skeepn rep_int_s rep_int vss vss sg13_hv_nmos w=0.3u l=2u  $ weak keeper

* REP_CONN
XMrep_connpull_a rep_conn_la rep_conn_d vss vss sg13_hv_nmos w=4u l=0.45u  $ wide, 1.08 V of gate drive at ss_cold
XMrep_connpull_b rep_conn_lb vdd_dig rep_conn_d vss sg13_hv_nmos w=4u l=0.45u  $ the input is its source, no inverter at vdd_dig
XMrep_connhold_a rep_conn_la rep_conn_lb vdd vdd sg13_hv_pmos w=0.5u l=3u  $ weak, so the pull-downs win
XMrep_connhold_b rep_conn_lb rep_conn_la vdd vdd sg13_hv_pmos w=0.5u l=3u  $ weak, so the pull-downs win
XMrep_conn_delayp rep_conn_late_b rep_conn_lb vdd vdd sg13_hv_pmos w=0.3u l=3u  $ long, for the hold margin
XMrep_conn_delayn rep_conn_late_b rep_conn_lb vss vss sg13_hv_nmos w=0.3u l=3u  $ long, as the PMOS
XMrep_conn_late_p rep_conn_late rep_conn_late_b vdd vdd sg13_hv_pmos w=1u l=0.4u  $ minimum, writes the master against its keeper
XMrep_conn_late_n rep_conn_late rep_conn_late_b vss vss sg13_hv_nmos w=0.5u l=0.45u  $ minimum
XMrep_conn_mpassn rep_conn_late clk_b rep_conn_m vss sg13_hv_nmos w=0.3u l=0.45u  $ open while clk is low, minimum clock load
XMrep_conn_mpassp rep_conn_late clk rep_conn_m vdd sg13_hv_pmos w=0.3u l=0.4u  $ minimum clock load
XMrep_conn_minvp rep_conn_mb rep_conn_m vdd vdd sg13_hv_pmos w=1u l=0.4u  $ minimum, writes the slave against its keeper
XMrep_conn_minvn rep_conn_mb rep_conn_m vss vss sg13_hv_nmos w=0.5u l=0.45u  $ minimum
XMrep_conn_mkeepp rep_conn_m rep_conn_mb vdd vdd sg13_hv_pmos w=0.3u l=2u  $ weak keeper, loses to the pass gate
XMrep_conn_mkeepn rep_conn_m rep_conn_mb vss vss sg13_hv_nmos w=0.3u l=2u  $ weak keeper
XMrep_conn_spassn rep_conn_mb clk rep_conn_s vss sg13_hv_nmos w=0.3u l=0.45u  $ open while clk is high, minimum clock load
XMrep_conn_spassp rep_conn_mb clk_b rep_conn_s vdd sg13_hv_pmos w=0.3u l=0.4u  $ minimum clock load
XMrep_conn_outp rep_conn rep_conn_s vdd vdd sg13_hv_pmos w=2u l=0.4u  $ drives the switch gates and the wire
XMrep_conn_outn rep_conn rep_conn_s vss vss sg13_hv_nmos w=1u l=0.45u  $ as the PMOS
XMrep_conn_skeepp rep_conn_s rep_conn vdd vdd sg13_hv_pmos w=0.3u l=2u  $ weak keeper, loses to the pass gate
XMrep_conn_skeepn rep_conn_s rep_conn vss vss sg13_hv_nmos w=0.3u l=2u  $ weak keeper

* SWAP
XMswappull_a swap_la swap_d vss vss sg13_hv_nmos w=4u l=0.45u  $ wide, 1.08 V of gate drive at ss_cold
XMswappull_b swap_lb vdd_dig swap_d vss sg13_hv_nmos w=4u l=0.45u  $ the input is its source, no inverter at vdd_dig
XMswaphold_a swap_la swap_lb vdd vdd sg13_hv_pmos w=0.5u l=3u  $ weak, so the pull-downs win
XMswaphold_b swap_lb swap_la vdd vdd sg13_hv_pmos w=0.5u l=3u  $ weak, so the pull-downs win
XMswap_delayp swap_late_b swap_lb vdd vdd sg13_hv_pmos w=0.3u l=3u  $ long, for the hold margin
XMswap_delayn swap_late_b swap_lb vss vss sg13_hv_nmos w=0.3u l=3u  $ long, as the PMOS
XMswap_late_p swap_late swap_late_b vdd vdd sg13_hv_pmos w=1u l=0.4u  $ minimum, writes the master against its keeper
XMswap_late_n swap_late swap_late_b vss vss sg13_hv_nmos w=0.5u l=0.45u  $ minimum
XMswap_mpassn swap_late clk_b swap_m vss sg13_hv_nmos w=0.3u l=0.45u  $ open while clk is low, minimum clock load
XMswap_mpassp swap_late clk swap_m vdd sg13_hv_pmos w=0.3u l=0.4u  $ minimum clock load
XMswap_minvp swap_mb swap_m vdd vdd sg13_hv_pmos w=1u l=0.4u  $ minimum, writes the slave against its keeper
XMswap_minvn swap_mb swap_m vss vss sg13_hv_nmos w=0.5u l=0.45u  $ minimum
XMswap_mkeepp swap_m swap_mb vdd vdd sg13_hv_pmos w=0.3u l=2u  $ weak keeper, loses to the pass gate
XMswap_mkeepn swap_m swap_mb vss vss sg13_hv_nmos w=0.3u l=2u  $ weak keeper
XMswap_spassn swap_mb clk swap_s vss sg13_hv_nmos w=0.3u l=0.45u  $ open while clk is high, minimum clock load
XMswap_spassp swap_mb clk_b swap_s vdd sg13_hv_pmos w=0.3u l=0.4u  $ minimum clock load
XMswap_outp swap swap_s vdd vdd sg13_hv_pmos w=2u l=0.4u  $ drives the switch gates and the wire
XMswap_outn swap swap_s vss vss sg13_hv_nmos w=1u l=0.45u  $ as the PMOS
XMswap_skeepp swap_s swap vdd vdd sg13_hv_pmos w=0.3u l=2u  $ weak keeper, loses to the pass gate
XMswap_skeepn swap_s swap vss vss sg13_hv_nmos w=0.3u l=2u  $ weak keeper

* STATIC CONTROLS
* Shifted only. The trim moves while the replica is in reset, and cal_en only
* at the ends of the calibration.
XMcal_enpull_a cal_en_la cal_en_d vss vss sg13_hv_nmos w=4u l=0.45u  $ wide, 1.08 V of gate drive at ss_cold
XMcal_enpull_b cal_en_lb vdd_dig cal_en_d vss sg13_hv_nmos w=4u l=0.45u  $ the input is its source, no inverter at vdd_dig
XMcal_enhold_a cal_en_la cal_en_lb vdd vdd sg13_hv_pmos w=0.5u l=3u  $ weak, so the pull-downs win
XMcal_enhold_b cal_en_lb cal_en_la vdd vdd sg13_hv_pmos w=0.5u l=3u  $ weak, so the pull-downs win
XMcal_enoutp cal_en cal_en_la vdd vdd sg13_hv_pmos w=2u l=0.4u  $ trim switches of three capacitor arrays
XMcal_enoutn cal_en cal_en_la vss vss sg13_hv_nmos w=1u l=0.45u  $ as the PMOS
XMtrim0pull_a trim0_la trim0_d vss vss sg13_hv_nmos w=4u l=0.45u  $ wide, 1.08 V of gate drive at ss_cold
XMtrim0pull_b trim0_lb vdd_dig trim0_d vss sg13_hv_nmos w=4u l=0.45u  $ the input is its source, no inverter at vdd_dig
XMtrim0hold_a trim0_la trim0_lb vdd vdd sg13_hv_pmos w=0.5u l=3u  $ weak, so the pull-downs win
XMtrim0hold_b trim0_lb trim0_la vdd vdd sg13_hv_pmos w=0.5u l=3u  $ weak, so the pull-downs win
XMtrim0outp trim0 trim0_la vdd vdd sg13_hv_pmos w=2u l=0.4u  $ trim switches of three capacitor arrays
XMtrim0outn trim0 trim0_la vss vss sg13_hv_nmos w=1u l=0.45u  $ as the PMOS
XMtrim1pull_a trim1_la trim1_d vss vss sg13_hv_nmos w=4u l=0.45u  $ wide, 1.08 V of gate drive at ss_cold
XMtrim1pull_b trim1_lb vdd_dig trim1_d vss sg13_hv_nmos w=4u l=0.45u  $ the input is its source, no inverter at vdd_dig
XMtrim1hold_a trim1_la trim1_lb vdd vdd sg13_hv_pmos w=0.5u l=3u  $ weak, so the pull-downs win
XMtrim1hold_b trim1_lb trim1_la vdd vdd sg13_hv_pmos w=0.5u l=3u  $ weak, so the pull-downs win
XMtrim1outp trim1 trim1_la vdd vdd sg13_hv_pmos w=2u l=0.4u  $ trim switches of three capacitor arrays
XMtrim1outn trim1 trim1_la vss vss sg13_hv_nmos w=1u l=0.45u  $ as the PMOS
XMtrim2pull_a trim2_la trim2_d vss vss sg13_hv_nmos w=4u l=0.45u  $ wide, 1.08 V of gate drive at ss_cold
XMtrim2pull_b trim2_lb vdd_dig trim2_d vss sg13_hv_nmos w=4u l=0.45u  $ the input is its source, no inverter at vdd_dig
XMtrim2hold_a trim2_la trim2_lb vdd vdd sg13_hv_pmos w=0.5u l=3u  $ weak, so the pull-downs win
XMtrim2hold_b trim2_lb trim2_la vdd vdd sg13_hv_pmos w=0.5u l=3u  $ weak, so the pull-downs win
XMtrim2outp trim2 trim2_la vdd vdd sg13_hv_pmos w=2u l=0.4u  $ trim switches of three capacitor arrays
XMtrim2outn trim2 trim2_la vss vss sg13_hv_nmos w=1u l=0.45u  $ as the PMOS
XMtrim3pull_a trim3_la trim3_d vss vss sg13_hv_nmos w=4u l=0.45u  $ wide, 1.08 V of gate drive at ss_cold
XMtrim3pull_b trim3_lb vdd_dig trim3_d vss sg13_hv_nmos w=4u l=0.45u  $ the input is its source, no inverter at vdd_dig
XMtrim3hold_a trim3_la trim3_lb vdd vdd sg13_hv_pmos w=0.5u l=3u  $ weak, so the pull-downs win
XMtrim3hold_b trim3_lb trim3_la vdd vdd sg13_hv_pmos w=0.5u l=3u  $ weak, so the pull-downs win
XMtrim3outp trim3 trim3_la vdd vdd sg13_hv_pmos w=2u l=0.4u  $ trim switches of three capacitor arrays
XMtrim3outn trim3 trim3_la vss vss sg13_hv_nmos w=1u l=0.45u  $ as the PMOS
XMtrim4pull_a trim4_la trim4_d vss vss sg13_hv_nmos w=4u l=0.45u  $ wide, 1.08 V of gate drive at ss_cold
XMtrim4pull_b trim4_lb vdd_dig trim4_d vss sg13_hv_nmos w=4u l=0.45u  $ the input is its source, no inverter at vdd_dig
XMtrim4hold_a trim4_la trim4_lb vdd vdd sg13_hv_pmos w=0.5u l=3u  $ weak, so the pull-downs win
XMtrim4hold_b trim4_lb trim4_la vdd vdd sg13_hv_pmos w=0.5u l=3u  $ weak, so the pull-downs win
XMtrim4outp trim4 trim4_la vdd vdd sg13_hv_pmos w=2u l=0.4u  $ trim switches of three capacitor arrays
XMtrim4outn trim4 trim4_la vss vss sg13_hv_nmos w=1u l=0.45u  $ as the PMOS

* BITSTREAM DOWN SHIFTER
* Inverters on vdd_dig; the hv gate of the first one takes the vdd-level bit
XMbit1p bit_b bit vdd_dig vdd_dig sg13_hv_pmos w=1u l=0.4u  $ minimum
XMbit1n bit_b bit vss vss sg13_hv_nmos w=0.5u l=0.45u  $ minimum
XMbit2p bit_d bit_b vdd_dig vdd_dig sg13_hv_pmos w=2u l=0.4u  $ pin load of the logic
XMbit2n bit_d bit_b vss vss sg13_hv_nmos w=1u l=0.45u  $ as the PMOS

.ends rontemp_levelshift
