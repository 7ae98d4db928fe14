rontemp decision: comparator and feedback switch, offset and decision time

* The clock is fed at vdd level with 1 ns edges behind 1 kOhm, which stands for the
* level shifter's clock output; the level shifter itself is not in this bench.

.param period=62.5n
.csparam vhalf={vdd/2}
.param xs0=-2.4 xstep=0.6 stair_on=1 test_on=0 run_level=1 toff=0 tic=2.4
.param rep_on=1 rep_cm=11u rep_ref=5u

* SUPPLIES
* Each cell has its own vdd source so that its current can be printed.
Vdd vdd 0 {vdd}
Vdd_cmp vdd_cmp 0 {vdd}
Vdd_sw vdd_sw 0 {vdd}

* CLOCK AND RUN
Vclk clk_src 0 pulse(0 {vdd} 10n 1n 1n {period/2-1n} {period})
Rclk clk_src clk 1k
Cclk clk 0 30f  $ level shifter to comparator, about 300 um
Vrun run_src 0 {run_level*vdd}
Rrun run_src run 1k
Crun run 0 20f

* FRONT END STAND-IN
* PTAT bias currents of 5 uA from PMOS mirror outputs, like the front end's ib_cmp and ib_sw
Bptat ptat 0 i=5u*(temper+273.15)/300.15
XMptat ptat ptat vdd vdd sg13_hv_pmos w=4u l=4u
XMib_cmp ib_cmp ptat vdd vdd sg13_hv_pmos w=4u l=4u
XMib_sw ib_sw ptat vdd vdd sg13_hv_pmos w=4u l=4u
Cib_cmp ib_cmp 0 20f  $ bias lines across the macro
Cib_sw ib_sw 0 20f

* Reference sinks: NMOS mirror outputs of I_ref = 10 uA and I_ref/4
Iref vdd ref 10u
XMref ref ref 0 0 sg13_hv_nmos w=4u l=4u
XMref_d1 iref_d1 ref 0 0 sg13_hv_nmos w=4u l=4u
XMref_d2 iref_d2 ref 0 0 sg13_hv_nmos w=4u l=4u
XMref_dc copy_sink ref 0 0 sg13_hv_nmos w=1u l=4u
Vcopy iref_dc copy_sink 0
Ciref_d1 iref_d1 0 20f  $ tails from the front end, about 200 um
Ciref_d2 iref_d2 0 20f
Ciref_dc iref_dc 0 20f

* QUAD CELL STAND-INS
* Output devices of VCVCC_p (one unit) and VCVCC_2 (two units) on each comparator
* node, 2.75 uA each (half of a unit's two tails)
Iquad vdd quad 2.75u
XMquad quad quad 0 0 sg13_hv_nmos w=2u l=2u
XMquad_p1 cp quad quad_src 0 sg13_hv_nmos w=2u l=2u
XMquad_p2 cp quad quad_src 0 sg13_hv_nmos w=2u l=2u
XMquad_p3 cp quad quad_src 0 sg13_hv_nmos w=2u l=2u
XMquad_n1 cn quad quad_src 0 sg13_hv_nmos w=2u l=2u
XMquad_n2 cn quad quad_src 0 sg13_hv_nmos w=2u l=2u
XMquad_n3 cn quad quad_src 0 sg13_hv_nmos w=2u l=2u
Vquad quad_src 0 0
Ccp cp 0 50f  $ cp/cn collect three quad cells, the DAC copy and the replica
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

* TEST CURRENT
* Ideal sinks behind 10 MOhm, 3 uA each plus or minus half the differential x (uA),
* x = I_sink(cn) - I_sink(cp). During the staircases x also carries the opposite of
* the DAC copy, read from d, so that the offset is found with the copy in the inputs.
Vstair stair 0 pwl(
+ 0 0 180.5n 0 181.5n 1
+ 243.0n 1 244.0n 2 305.5n 2 306.5n 3
+ 368.0n 3 369.0n 4 430.5n 4 431.5n 5
+ 493.0n 5 494.0n 6 555.5n 6 556.5n 7
+ 618.0n 7 619.0n 8)
Vtest test 0 pwl(
+ 0 {toff+3.5} 180.5n {toff+3.5} 181.5n {toff+tic-0.2}
+ 243.0n {toff+tic-0.2} 244.0n {toff-tic+0.2} 305.5n {toff-tic+0.2} 306.5n {toff+tic-0.2}
+ 368.0n {toff+tic-0.2} 369.0n {toff-tic+0.2} 430.5n {toff-tic+0.2} 431.5n {toff+tic-0.2}
+ 493.0n {toff+tic-0.2} 494.0n {toff-tic+0.2})
Bx x 0 v={stair_on}*({xs0}+{xstep}*v(stair)+{tic}*(2*v(d)/{vdd}-1))+{test_on}*v(test)
Bsink_p cp stim i=3u-0.5u*v(x)
Bsink_n cn stim i=3u+0.5u*v(x)
Rsink_p cp stim 10meg
Rsink_n cn stim 10meg
Vstim stim 0 0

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

* BLOCKS
Xcmp vdd_cmp 0 clk cp cn d db ib_cmp rontemp_comparator
Xsw vdd_sw 0 d db run iref_d1 iref_d2 iref_dc i1p i1n i2p i2n cp cn ib_sw rontemp_dacswitch
Cd d 0 25f  $ comparator to switch, 200 um, and the down shifter's input
Cdb db 0 20f

.control
let period = 62.5e-9
let edge0 = 10.5e-9
let warm = 2
let vh = vhalf
set vh = "$&vh"

* OFFSET SEARCH
* Three staircases with run high, each finer over the step where the last one
* changed sign; the offset is the middle of the final step. The first uses the
* design value of the copy current, the others the one it measured. Results are
* kept in variables, since each tran starts a new plot. The search runs first with
* the replica's switches open, as while converting, where the supply current is
* also taken, and then with the replica connected, which gives offset_ua; the
* decision time is taken with the replica connected.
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
    let tstop = edge0 + (warm + $nlev - 1) * period + 56e-9
    tran 0.5n $&tstop 0 2n
    if $pass = 0
      let tfirst = edge0 + warm * period - 2e-9
      let tlast = edge0 + (warm + $nlev - 1) * period - 2e-9
      meas tran icopy avg i(vcopy) from=$&edge0 to=$&tstop
      meas tran icmp avg i(vdd_cmp) from=$&edge0 to=$&tstop
      meas tran isw avg i(vdd_sw) from=$&edge0 to=$&tstop
      meas tran iquad avg i(vquad) from=$&edge0 to=$&tstop
      meas tran istim avg i(vstim) from=$&edge0 to=$&tstop
      meas tran irep avg i(vrep) from=$&edge0 to=$&tstop
      meas tran cp_first find v(cp) at=$&tfirst
      meas tran cp_last find v(cp) at=$&tlast
      meas tran cn_first find v(cn) at=$&tfirst
      let copy_ua = icopy * 1e6
      let comparator_ua = (-icmp - iquad - istim - icopy - irep) * 1e6
      let dacswitch_ua = -isw * 1e6
      let rin_kohm = (cp_last - cp_first) / 2.4e-6 / 1e3
      if $rep = 0
        set copy_ua = "$&copy_ua"
        set comparator_ua = "$&comparator_ua"
        set dacswitch_ua = "$&dacswitch_ua"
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
      let tk = edge0 + (warm + k) * period + 55e-9
      let qk = 0
      meas tran qk find v(xcmp.q) at=$&tk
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
* The test current now holds its value across each edge and carries the opposite
* of the copy as the last decision left it. Three forced ones, then offset -0.2 and +0.2 uA in turn. A wrong
* decision is counted and gives decide_ns = 999.
alterparam stair_on = 0
alterparam test_on = 1
alterparam toff = $offset
reset
let tstop = edge0 + (warm + 6) * period + 56e-9
tran 0.5n $&tstop 0 2n
let worst_rise = 0
let worst_fall = 0
let wrong = 0
let k = 1
while k < 7
  let tk = edge0 + (warm + k) * period
  let odd = k - 2 * floor(k / 2)
  let tfrom = tk - 3e-9
  let te = 1
  meas tran te when v(clk)=$vh rise=1 td=$&tfrom
  let tend = tk + 55e-9
  let qend = 0
  meas tran qend find v(xcmp.q) at=$&tend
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
  if right = 1
    if odd = 1
      meas tran tq when v(xcmp.q)=$vh fall=1 td=$&te
    else
      meas tran tq when v(xcmp.q)=$vh rise=1 td=$&te
    end
  else
    let wrong = wrong + 1
  end
  let delay = tq - te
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
let tail_from = edge0 + (warm + 1) * period
meas tran tail_d1 min v(iref_d1) from=$&tail_from to=$&tstop
meas tran tail_d2 min v(iref_d2) from=$&tail_from to=$&tstop
meas tran tail_dc min v(iref_dc) from=$&tail_from to=$&tstop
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
end

let decide_ns = decide * 1e9
let rise_ns = worst_rise * 1e9
let fall_ns = worst_fall * 1e9
echo "offset_ua = $offset"
echo "offset_converting_ua = $offset_free"
echo "decide_ns = $&decide_ns"
echo "decide_q_rise_ns = $&rise_ns"
echo "decide_q_fall_ns = $&fall_ns"
echo "wrong_decisions = $&wrong"
echo "tail_min_v = $&tail_min"
echo "cp_level_v = $cp_v"
echo "cn_level_v = $cn_v"
echo "input_resistance_kohm = $rin_kohm"
echo "copy_current_ua = $copy_ua"
echo "comparator_supply_ua = $comparator_ua"
echo "comparator_supply_replica_ua = $comparator_rep_ua"
echo "dacswitch_supply_ua = $dacswitch_ua"
.endc
.end
