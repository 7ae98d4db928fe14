* Whole-circuit harness: pins, calibration logic by d_cosim, rontemp. The deck sets the
* supplies, the duty and the time of reset release.

.include spice/rontemp.spice

* KLU rather than Sparse 1.3: the start-up costs about 40% less, and Sparse stopped
* the deck on a NaN one clock after the clock started.
.options klu

.param tclk=62.5n
.csparam tclk={tclk}
.csparam trelease={trelease}

* CLOCK
* One digital clock steps the logic and drives the clk pin through a 500 Ohm
* driver with 1 ns edges. Its falling edges are at whole clocks and its rising
* edges duty*tclk before them. The clock runs from 4 clocks before the
* release, which load the retiming flip-flops with the logic's reset state:
* the front end's start-up does not use the clock, and clocking the idle
* modulator costs as much as a converting clock. Until then the clock is
* stopped high, so the comparator's first stage sits in reset through the
* supply ramp; stopped low, the released first stage split as slowly as the
* supplies and currents came up and drove the detectors, the latch and the
* flip-flops just as slowly (doc/failures/dacswitch-ramp-divergence.md). The
* pin driver sits in the vdd_dig domain, so its high level is vdd_dig.
aclock_osc 0 lclk_free clock_osc
.model clock_osc d_osc cntl_array=[0 1] freq_array=[{1/tclk} {1/tclk}] duty_cycle={duty} init_phase=0
+ rise_delay=1p fall_delay=1p
vclk_en clk_ens 0 pwl(0 0 {trelease-3.75*tclk} 0 {trelease-3.75*tclk+1n} {vdd_dig})
aclock_en [clk_ens] [lclk_en] bridge_in
aclock_gate [lclk_free ~lclk_en] lclk clock_gate
.model clock_gate d_or rise_delay=1p fall_delay=1p
aclock_pin [lclk] [clk_unit] bridge_unit
.model bridge_unit dac_bridge out_low=0 out_high=1 out_undef=0.5 t_rise=1n t_fall=1n
bclk clks 0 v=v(clk_unit)*v(vdd_dig)
rclk clks clk_pin 500

* RESET PIN
vrst rsts 0 pwl(0 0 {trelease} 0 {trelease+1n} {vdd_dig})
rrst rsts rst_pin 500

* CALIBRATION LOGIC
* The logic sits in the 1.2 V domain. Its outputs change 0.3 ns after the
* clock, the clock to output of its flip-flops, and each reaches the macro
* through about 2 kOhm of driver and wire with 1 ns edges.
alogic_in [rst_pin bit_d] [lrst lbit] bridge_in
* one threshold: an unknown band would give the logic two edges per crossing
.model bridge_in adc_bridge in_low={0.5*vdd_dig} in_high={0.5*vdd_dig} rise_delay=50p fall_delay=50p
alogic [lclk lrst lbit] [lrst_int lrun lrep_rst lrep_int lrep_conn lswap lcal_en
+ ltrim4 ltrim3 ltrim2 ltrim1 ltrim0 lcal_done ldout] logic
.model logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rontemp_cal.vvp"] delay=0.3n

* Only what the macro and the cal_done pin need is bridged. dout is the bit
* gated by cal_done; the benches read the bit at the comparator instead.
alogic_out [lrst_int lrun lrep_rst lrep_int lrep_conn lswap lcal_en
+ ltrim4 ltrim3 ltrim2 ltrim1 ltrim0 lcal_done]
+ [drst_int drun drep_rst drep_int drep_conn dswap dcal_en
+ dtrim4 dtrim3 dtrim2 dtrim1 dtrim0 cal_done] bridge_out
.model bridge_out dac_bridge out_low=0 out_high={vdd_dig} out_undef={vdd_dig/2} t_rise=1n t_fall=1n
rrst_int drst_int rst_int_d 2k
rrun drun run_d 2k
rrep_rst drep_rst rep_rst_d 2k
rrep_int drep_int rep_int_d 2k
rrep_conn drep_conn rep_conn_d 2k
rswap dswap swap_d 2k
rcal_en dcal_en cal_en_d 2k
rtrim4 dtrim4 trim4_d 2k
rtrim3 dtrim3 trim3_d 2k
rtrim2 dtrim2 trim2_d 2k
rtrim1 dtrim1 trim1_d 2k
rtrim0 dtrim0 trim0_d 2k
* cal_done pin into a pad-side load
ccal_done cal_done 0 100f

xtop vdd 0 vdd_dig clk_pin rst_int_d run_d rep_rst_d rep_int_d rep_conn_d swap_d
+ cal_en_d trim0_d trim1_d trim2_d trim3_d trim4_d bit_d rontemp
