rontemp decision: comparator and feedback switch, offset and decision time

.param period=62.5n duty=0.4
.csparam vhalf={vdd/2}
.param xs0=-2.4 xstep=0.6 stair_on=1 test_on=0 toff=0 tic=3
.param rep_on=1 rep_cm=11u rep_ref=5u
* clk_d rises at t0 + n*period; every stimulus steps 2 ns after such an edge,
* and ts is that time in clock 2, the first after the warm-up
.param t0=10n ts={t0+2*period+2n}

* SUPPLIES
* Each cell has its own vdd source so that its current can be printed.
Vdd vdd 0 {vdd}
Vdd_cmp vdd_cmp 0 {vdd}
Vdd_sw vdd_sw 0 {vdd}
Vdd_ls vdd_ls 0 {vdd}
Vdig vdd_dig 0 {vdd_dig}

* CLOCK AND CONTROLS
* The clock pin is driven at vdd_dig level with 1 ns edges behind 500 Ohm, and
* reaches the comparator through the level shifter's clock path. run comes out
* of its retiming flip-flop; every other control is held low.
* The clock starts high and falls at 2 ns, so the power-up below ends with the
* first stage in reset and both detectors held low.
Vclk clk_src clk_pre pulse(0 {vdd_dig} {t0} 1n 1n {duty*period-1n} {period})
Vclk_pre clk_pre 0 pwl(0 {vdd_dig} 2n {vdd_dig} 3n 0)
Rclk clk_src clk_d 500
Cclk_d clk_d 0 20f  $ pin to level shifter
Rrun_d vdd_dig run_d 10k
Rrst_int_d rst_int_d 0 10k
Rrep_rst_d rep_rst_d 0 10k
Rrep_int_d rep_int_d 0 10k
Rrep_conn_d rep_conn_d 0 10k
Rswap_d swap_d 0 10k
Rcal_en_d cal_en_d 0 10k
Rtrim0_d trim0_d 0 10k
Rtrim1_d trim1_d 0 10k
Rtrim2_d trim2_d 0 10k
Rtrim3_d trim3_d 0 10k
Rtrim4_d trim4_d 0 10k
Xls vdd_ls 0 vdd_dig clk_d rst_int_d run_d rep_rst_d rep_int_d rep_conn_d swap_d
+ cal_en_d trim0_d trim1_d trim2_d trim3_d trim4_d d
+ clk rst_int run rep_rst rep_int rep_conn swap cal_en trim0 trim1 trim2 trim3 trim4 bit_d
+ rontemp_levelshift
Cclk clk 0 20f  $ level shifter to comparator, about 200 um
Crun run 0 20f
Cbit_d bit_d 0 10f  $ logic input pin

* FRONT END STAND-IN
* PTAT bias currents of 5 uA from PMOS mirror outputs, like the front end's ib_cmp and ib_sw
Bptat ptat 0 i=5u*(temper+273.15)/300.15
XMptat ptat ptat vdd vdd sg13_hv_pmos w=4u l=4u
XMib_cmp ib_cmp ptat vdd vdd sg13_hv_pmos w=4u l=4u
XMib_sw ib_sw ptat vdd vdd sg13_hv_pmos w=4u l=4u
Cib_cmp ib_cmp 0 20f  $ bias lines across the macro
Cib_sw ib_sw 0 20f

* Reference sinks: NMOS mirror outputs of I_ref = 10 uA and 0.3 I_ref
Iref vdd ref 10u
XMref ref ref 0 0 sg13_hv_nmos w=4u l=4u
XMref_d1 iref_d1 ref 0 0 sg13_hv_nmos w=4u l=4u
XMref_d2 iref_d2 ref 0 0 sg13_hv_nmos w=4u l=4u
XMref_dc copy_sink ref 0 0 sg13_hv_nmos w=1.2u l=4u  $ 3 uA
Vcopy iref_dc copy_sink 0
Ciref_d1 iref_d1 0 20f  $ tails from the front end, about 200 um
Ciref_d2 iref_d2 0 20f
Ciref_dc iref_dc 0 20f

* QUAD CELL STAND-INS
* Output devices of VCVCC_p (one unit) and VCVCC_2 (four units) on each comparator
* node, 2.93 uA each (half of a unit's two tails of 1.1 x 2.66 uA)
Iquad vdd quad 2.93u
XMquad quad quad 0 0 sg13_hv_nmos w=2u l=2u
XMquad_p1 cp quad quad_src 0 sg13_hv_nmos w=2u l=2u
XMquad_p2 cp quad quad_src 0 sg13_hv_nmos w=2u l=2u
XMquad_p3 cp quad quad_src 0 sg13_hv_nmos w=2u l=2u
XMquad_p4 cp quad quad_src 0 sg13_hv_nmos w=2u l=2u
XMquad_p5 cp quad quad_src 0 sg13_hv_nmos w=2u l=2u
XMquad_n1 cn quad quad_src 0 sg13_hv_nmos w=2u l=2u
XMquad_n2 cn quad quad_src 0 sg13_hv_nmos w=2u l=2u
XMquad_n3 cn quad quad_src 0 sg13_hv_nmos w=2u l=2u
XMquad_n4 cn quad quad_src 0 sg13_hv_nmos w=2u l=2u
XMquad_n5 cn quad quad_src 0 sg13_hv_nmos w=2u l=2u
Vquad quad_src 0 0
Ccp cp 0 50f  $ cp/cn collect five quad cells, the DAC copy and the replica
Ccn cn 0 50f

* REPLICA STAND-IN
* While rep_conn is high the replica's four quad units sink about rep_cm a side, its
* output qn - qp is near I_ref/2 at the right code, and the I_ref/2 copy goes to cp.
* Each sink is a long NMOS behind a connection switch of the replica's size, so its
* own mismatch stays small against the comparator's; rep_on = 0 opens the switches.
Vrep_on rep_gate_src 0 {rep_on*vdd}
Rrep_on rep_gate_src rep_gate 1k
Irep_qp vdd rep_qp_bias {(rep_cm-rep_ref/2)/4}
Irep_qn vdd rep_qn_bias {(rep_cm+rep_ref/2)/4}
Irep_ref vdd rep_ref_bias {rep_ref}
XMrep_qp rep_qp_bias rep_qp_bias 0 0 sg13_hv_nmos w=2u l=8u
XMrep_qn rep_qn_bias rep_qn_bias 0 0 sg13_hv_nmos w=2u l=8u
XMrep_ref rep_ref_bias rep_ref_bias 0 0 sg13_hv_nmos w=2u l=8u
XMrep_qp1 rep_qp rep_qp_bias rep_src 0 sg13_hv_nmos w=2u l=8u
XMrep_qp2 rep_qp rep_qp_bias rep_src 0 sg13_hv_nmos w=2u l=8u
XMrep_qp3 rep_qp rep_qp_bias rep_src 0 sg13_hv_nmos w=2u l=8u
XMrep_qp4 rep_qp rep_qp_bias rep_src 0 sg13_hv_nmos w=2u l=8u
XMrep_qn1 rep_qn rep_qn_bias rep_src 0 sg13_hv_nmos w=2u l=8u
XMrep_qn2 rep_qn rep_qn_bias rep_src 0 sg13_hv_nmos w=2u l=8u
XMrep_qn3 rep_qn rep_qn_bias rep_src 0 sg13_hv_nmos w=2u l=8u
XMrep_qn4 rep_qn rep_qn_bias rep_src 0 sg13_hv_nmos w=2u l=8u
XMrep_r rep_r rep_ref_bias rep_src 0 sg13_hv_nmos w=2u l=8u
Vrep rep_src 0 0
XMrep_sqp cp rep_gate rep_qp 0 sg13_hv_nmos w=4u l=0.5u
XMrep_sqn cn rep_gate rep_qn 0 sg13_hv_nmos w=4u l=0.5u
XMrep_sr cp rep_gate rep_r 0 sg13_hv_nmos w=2u l=0.5u
Crep_qp rep_qp 0 30f  $ replica quad drains, wire and the swap switches
Crep_qn rep_qn 0 30f
Crep_cp cp 0 15f  $ the replica's open switches on each input
Crep_cn cn 0 15f

* INTEGRATOR STAND-INS
* PMOS sources of 5 uA (the mean DAC current) with 30 kOhm to 1.5 V and 3 pF per node
Ibint bint 0 5u
XMbint bint bint vdd vdd sg13_hv_pmos w=2u l=4u
XMint1p i1p bint vdd vdd sg13_hv_pmos w=2u l=4u
XMint1n i1n bint vdd vdd sg13_hv_pmos w=2u l=4u
XMint2p i2p bint vdd vdd sg13_hv_pmos w=2u l=4u
XMint2n i2n bint vdd vdd sg13_hv_pmos w=2u l=4u
Vcm cm 0 1.5
Rint1p i1p cm 30k
Rint1n i1n cm 30k
Rint2p i2p cm 30k
Rint2n i2n cm 30k
Cint1p i1p 0 3p
Cint1n i1n 0 3p
Cint2p i2p 0 3p
Cint2n i2n 0 3p

* TEST CURRENT
* Ideal sinks behind 10 MOhm, 3 uA each plus or minus half the differential x (uA),
* x = I_sink(cn) - I_sink(cp). During the staircases x also carries the opposite of
* the DAC copy, read from d, so that the offset is found with the copy in the inputs.
Vstair stair 0 pwl(
+ 0 0
+ {ts+1*period} 0 {ts+1*period+1n} 1
+ {ts+2*period} 1 {ts+2*period+1n} 2
+ {ts+3*period} 2 {ts+3*period+1n} 3
+ {ts+4*period} 3 {ts+4*period+1n} 4
+ {ts+5*period} 4 {ts+5*period+1n} 5
+ {ts+6*period} 5 {ts+6*period+1n} 6
+ {ts+7*period} 6 {ts+7*period+1n} 7
+ {ts+8*period} 7 {ts+8*period+1n} 8)
Vtest test 0 pwl(
+ 0 {toff+3.5}
+ {ts+period} {toff+3.5}
+ {ts+1*period+1n} {toff+tic-0.2}
+ {ts+2*period} {toff+tic-0.2}
+ {ts+2*period+1n} {toff-tic+0.2}
+ {ts+3*period} {toff-tic+0.2}
+ {ts+3*period+1n} {toff+tic-0.2}
+ {ts+4*period} {toff+tic-0.2}
+ {ts+4*period+1n} {toff-tic+0.2}
+ {ts+5*period} {toff-tic+0.2}
+ {ts+5*period+1n} {toff+tic-0.2}
+ {ts+6*period} {toff+tic-0.2}
+ {ts+6*period+1n} {toff-tic+0.2})
Bx x 0 v={stair_on}*({xs0}+{xstep}*v(stair)+{tic}*(2*v(d)/{vdd}-1))+{test_on}*v(test)
Bsink_p cp stim i=3u-0.5u*v(x)
Bsink_n cn stim i=3u+0.5u*v(x)
Rsink_p cp stim 10meg
Rsink_n cn stim 10meg
Vstim stim 0 0

* BLOCKS
Xcmp vdd_cmp 0 clk cp cn d db ib_cmp rontemp_comparator
Xsw vdd_sw 0 d db run iref_d1 iref_d2 iref_dc i1p i1n i2p i2n cp cn ib_sw rontemp_dacswitch
Cd d 0 25f  $ comparator to switch, 200 um, and the down shifter's input
Cdb db 0 20f

.control
let period = 62.5e-9
let t0 = 10e-9
let warm = 2
let vh = vhalf
set vh = "$&vh"

* OPERATING POINT
* Newton's DC iteration on this deck often runs to NaN (the kit's MOS has no
* voltage limiting), and gmin and source stepping fail with it. Every analysis therefore
* takes its operating point from a power-up: no DC iteration, supplies and
* sources ramped from zero over 1 us, 3 us in all, so the bias capacitors
* settle. The latches power up in a state set by mismatch and are clocked
* into their working state within the two warm-up clocks. optran is given
* again after each reset, which rebuilds the circuit. An analysis that fails
* leaves no new plot: it sets bad.
set bad = 0

* OFFSET SEARCH
* Three staircases at 40 % duty (the shortest settling before the sample), each
* finer over the step where the last one changed sign; the offset is the middle
* of the final step. The first uses the design value of the copy current, the
* others the one it measured. Results are kept in variables, since each tran
* starts a new plot. The search runs first with the replica's switches open, as
* while converting, where the supply current is also taken, and then with the
* replica connected, which gives offset_ua. The level of clock warm + k is
* sampled on its falling edge, and q is read 5 ns after the next rising edge.
foreach rep 0 1
  alterparam rep_on = $rep
  set low = -3.0
  set step = 0.6
  set found = 1
  set pass = 0
  foreach nlev 9 6 5
    let first_level = $low + $step
    alterparam xs0 = $&first_level
    alterparam xstep = $step
    reset
    optran 1 0 0 10n 3u 1u
    destroy all
    let tstop = t0 + (warm + $nlev) * period + 6e-9
    tran 0.5n $&tstop 0 2n
    strcmp noplot $curplot const
    if $noplot = 0
      echo "analysis failed: offset search, rep_on $rep, $nlev levels"
      set bad = 1
    end
    if $pass = 0
      let tfrom = t0 + period
      let tfirst = t0 + warm * period
      let tlast = t0 + (warm + $nlev - 1) * period
      foreach m icopy icmp isw ils iquad istim irep cp_first cp_last cn_first
        let $m = 1e30
      end
      meas tran icopy avg i(vcopy) from=$&tfrom to=$&tstop
      meas tran icmp avg i(vdd_cmp) from=$&tfrom to=$&tstop
      meas tran isw avg i(vdd_sw) from=$&tfrom to=$&tstop
      meas tran ils avg i(vdd_ls) from=$&tfrom to=$&tstop
      meas tran iquad avg i(vquad) from=$&tfrom to=$&tstop
      meas tran istim avg i(vstim) from=$&tfrom to=$&tstop
      meas tran irep avg i(vrep) from=$&tfrom to=$&tstop
      meas tran cp_first find v(cp) at=$&tfirst
      meas tran cp_last find v(cp) at=$&tlast
      meas tran cn_first find v(cn) at=$&tfirst
      foreach m icopy icmp isw ils iquad istim irep cp_first cp_last cn_first
        if $m > 1e29
          echo "measure failed: $m, offset search, rep_on $rep"
          set bad = 1
        end
      end
      let copy_ua = icopy * 1e6
      let comparator_ua = (-icmp - iquad - istim - icopy - irep) * 1e6
      let dacswitch_ua = -isw * 1e6
      let levelshift_ua = -ils * 1e6
      let rin_kohm = (cp_last - cp_first) / ((($nlev - 1) * $step) * 0.5e-6) / 1e3
      if $rep = 0
        set copy_ua = "$&copy_ua"
        set comparator_ua = "$&comparator_ua"
        set dacswitch_ua = "$&dacswitch_ua"
        set levelshift_ua = "$&levelshift_ua"
        set rin_kohm = "$&rin_kohm"
        set cp_v = "$&cp_first"
        set cn_v = "$&cn_first"
      else
        set comparator_rep_ua = "$&comparator_ua"
      end
      alterparam tic = $copy_ua
    end
    let k = 0
    let hit = -1
    while k < $nlev
      let tk = t0 + (warm + k + 1) * period + 5e-9
      let qk = 1e30
      meas tran qk find v(xcmp.q) at=$&tk
      if qk > 1e29
        echo "measure failed: q at level $&k, offset search, rep_on $rep, $nlev levels"
        set bad = 1
        let qk = 0
      end
      if qk > $vh
        if hit < 0
          let hit = k
        end
      end
      let k = k + 1
    end
    if hit < 0
      if $pass = 0
        set found = 0
      end
      let hit = $nlev - 1
    end
    if hit = 0
      if $pass = 0
        set found = 0
      end
    end
    let newlow = $low + hit * $step
    if $pass = 0
      let newlow = newlow - 0.15
      set step = 0.15
    else
      if $pass = 1
        set step = 0.03
      end
    end
    set low = "$&newlow"
    let newpass = $pass + 1
    set pass = "$&newpass"
  end
  let offset = $low + $step / 2
  if $found = 0
    echo "offset search ran out of range"
    let offset = 99
  end
  if $rep = 0
    set offset_free = "$&offset"
  else
    set offset = "$&offset"
  end
end

* DECISION TIME
* The test current steps 2 ns after each rising edge and carries the opposite
* of the copy as the last decision left it: three forced ones, then offset
* -0.2 and +0.2 uA in turn, at 40 % and at 60 % duty with the replica connected.
* decide_ns runs from clk falling through half supply at the comparator to q
* crossing half supply. The RS latch is the master of the retiming flip-flop,
* and its slaves open on the rising edge, so the flip-flop's setup time is taken
* as the delay from that crossing of q to qb crossing half supply too, when both
* slave inputs have settled; the clock buffers that open the slaves after clk
* crosses are not counted, which errs on the safe side. setup_margin_ns is the
* next rising crossing of clk less that qb crossing, the low phase less decision
* and setup, at 60 % duty. A wrong decision is counted and gives decide_ns = 999.
alterparam stair_on = 0
alterparam test_on = 1
alterparam toff = $offset
set worst_rise = 0
set worst_fall = 0
set worst_setup = 0
set margin = 1
set wrong = 0
foreach dutyval 0.4 0.6
  alterparam duty = $dutyval
  reset
  optran 1 0 0 10n 3u 1u
  destroy all
  let tstop = t0 + (warm + 7) * period + 6e-9
  tran 0.5n $&tstop 0 2n
  strcmp noplot $curplot const
  if $noplot = 0
    echo "analysis failed: decision at duty $dutyval"
    set bad = 1
  end
  let worst_rise = $worst_rise
  let worst_fall = $worst_fall
  let worst_setup = $worst_setup
  let margin = $margin
  let wrong = $wrong
  let k = 1
  while k < 7
    let tk = t0 + (warm + k) * period
    let odd = k - 2 * floor(k / 2)
    let tfrom = tk + 2e-9
    let te = 1e30
    meas tran te when v(clk)=$vh fall=1 td=$&tfrom
    let tnext = 1e30
    meas tran tnext when v(clk)=$vh rise=1 td=$&te
    let tend = tk + period + 5e-9
    let qend = 1e30
    meas tran qend find v(xcmp.q) at=$&tend
    foreach m te tnext qend
      if $m > 1e29
        echo "measure failed: $m, decision $&k at duty $dutyval"
        set bad = 1
      end
    end
    let right = 0
    if odd = 1
      if qend < $vh
        let right = 1
      end
    else
      if qend > $vh
        let right = 1
      end
    end
    let tq = te + 1
    let tqb = te + 1
    if right = 1
      let tq = 1e30
      let tqb = 1e30
      if odd = 1
        meas tran tq when v(xcmp.q)=$vh fall=1 td=$&te
        meas tran tqb when v(xcmp.qb)=$vh rise=1 td=$&te
      else
        meas tran tq when v(xcmp.q)=$vh rise=1 td=$&te
        meas tran tqb when v(xcmp.qb)=$vh fall=1 td=$&te
      end
      foreach m tq tqb
        if $m > 1e29
          echo "measure failed: $m, decision $&k at duty $dutyval"
          set bad = 1
          let $m = te + 1
        end
      end
    else
      let wrong = wrong + 1
    end
    let delay = tq - te
    let tmaster = tq
    if tqb > tmaster
      let tmaster = tqb
    end
    let setup = tmaster - tq
    if setup > worst_setup
      let worst_setup = setup
    end
    if $dutyval = 0.6
      let slack = tnext - tmaster
      if slack < margin
        let margin = slack
      end
    end
    if odd = 1
      if delay > worst_fall
        let worst_fall = delay
      end
    else
      if delay > worst_rise
        let worst_rise = delay
      end
    end
    let k = k + 1
  end
  set worst_rise = "$&worst_rise"
  set worst_fall = "$&worst_fall"
  set worst_setup = "$&worst_setup"
  set margin = "$&margin"
  set wrong = "$&wrong"
end
let tail_from = t0 + (warm + 1) * period
foreach m tail_d1 tail_d2 tail_dc
  let $m = -1e30
end
meas tran tail_d1 min v(iref_d1) from=$&tail_from to=$&tstop
meas tran tail_d2 min v(iref_d2) from=$&tail_from to=$&tstop
meas tran tail_dc min v(iref_dc) from=$&tail_from to=$&tstop
foreach m tail_d1 tail_d2 tail_dc
  if $m < -1e29
    echo "measure failed: $m"
    set bad = 1
  end
end
let tail_min = tail_d1
if tail_d2 < tail_min
  let tail_min = tail_d2
end
if tail_dc < tail_min
  let tail_min = tail_dc
end

let decide = worst_rise
if worst_fall > decide
  let decide = worst_fall
end
if wrong > 0
  let decide = 999e-9
  let margin = -999e-9
end
* A failed analysis or measure leaves stale values: no figure may pass.
if $bad = 1
  echo "some analysis or measure failed: every figure set to fail"
  let decide = 999e-9
  let margin = -999e-9
  set offset = 99
  set offset_free = 99
end

let decide_ns = decide * 1e9
let rise_ns = worst_rise * 1e9
let fall_ns = worst_fall * 1e9
let setup_ns = worst_setup * 1e9
let margin_ns = margin * 1e9
let offset_codes = $offset / 0.07
echo "offset_ua = $offset"
echo "offset_codes = $&offset_codes"
echo "offset_converting_ua = $offset_free"
echo "decide_ns = $&decide_ns"
echo "decide_q_rise_ns = $&rise_ns"
echo "decide_q_fall_ns = $&fall_ns"
echo "setup_ns = $&setup_ns"
echo "setup_margin_ns = $&margin_ns"
echo "wrong_decisions = $&wrong"
echo "tail_min_v = $&tail_min"
echo "cp_level_v = $cp_v"
echo "cn_level_v = $cn_v"
echo "input_resistance_kohm = $rin_kohm"
echo "copy_current_ua = $copy_ua"
echo "comparator_supply_ua = $comparator_ua"
echo "comparator_supply_replica_ua = $comparator_rep_ua"
echo "dacswitch_supply_ua = $dacswitch_ua"
echo "levelshift_supply_ua = $levelshift_ua"
.endc
.end
