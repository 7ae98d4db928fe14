rontemp whole from a supply ramp: start-up, calibration by the logic, 400 clocks of conversion

* The shortest low phase, the flip-flop's setup at its worst
.param duty=0.6

* rst_n is held until vdd has been up for the start-up time
.param tramp=2u tstartup=10u
.param trelease={tramp+tstartup}

* SUPPLIES
* Ramps from zero, behind the package and supply-line resistance.
vsup vsup 0 pwl(0 0 {tramp} {vdd})
rsup vsup vdd 2
vsupd vsupd 0 pwl(0 0 {tramp} {vdd_dig})
rsupd vsupd vdd_dig 2

* TIMEPOINT GRID
* While vdd rises from about 0.4 to 2.5 V, where the latches that no input
* drives (flip-flops with the clock stopped, the comparator's RS latch) resolve,
* the corners of a pulse train that drives only its own resistor are
* breakpoints every 2 ns, and after each the step starts at a tenth of that, so
* no step there exceeds about 0.8 ns. Such a latch resolves as slowly as the
* supply rises; in a step of 5 ns its Newton matrix goes near singular (its gain
* exceeds C/h), the kit's MOS model has no voltage limiting, and the run stopped
* on "timestep too small" (doc/failures/dacswitch-ramp-divergence.md).
.param tgrid_on={0.12*tramp} tgrid_off={0.75*tramp}
vgrid grid 0 pulse(0 1 {tgrid_on} 2n 2n 2n 8n {ceil((tgrid_off-tgrid_on)/8e-9)})
rgrid grid 0 1meg

.include benches/rontemp_harness.spice

.control
* Keep the analog truncation-error tolerance of the modulator deck: with A
* devices in the deck ngspice would otherwise lower trtol from 7 to 1.
set xtrtol=7
set wr_singlescale
set wr_vecnames
save v(clk_pin) v(rst_pin) v(cal_done) v(xtop.clk) v(xtop.d) v(xtop.xmod.xcmp.q) v(xtop.xmod.xcmp.qb)
+ v(trim4_d) v(trim3_d) v(trim2_d) v(trim1_d) v(trim0_d) v(vdd) v(vdd_dig) i(vsup)
+ v(xtop.i1p) v(xtop.i1n) v(xtop.xmod.i2p) v(xtop.xmod.i2n)
+ @n.xtop.xfe.xr1.nr1[ibody] @n.xtop.xfe.xr2.nr1[ibody]
* trelease + 66 calibration clocks + 24 settling clocks + 400 converting clocks
* The step is capped at 5 ns rather than the 1 ns output step (1 ns over the
* supply ramp, from the grid above): the rest of the start-up is
* quiet, and every clock edge is a breakpoint of the sources.
* CPU and timepoints are read at the ends of the start-up, of the calibration
* and of the settling after it.
let t_release = trelease
let t_calibrated = trelease + 64 * tclk
let t_converting = trelease + 72 * tclk
stop when time = $&t_release
stop when time = $&t_calibrated
stop when time = $&t_converting
tran 1n 43.0u 0 5n
echo "phase_mark release $&t_release"
rusage accept rejected trantime
resume
echo "phase_mark calibrated $&t_calibrated"
rusage accept rejected trantime
resume
echo "phase_mark converting $&t_converting"
rusage accept rejected trantime
resume
echo "phase_mark end 43.0e-6"
rusage accept rejected trantime

let clkpin = v(clk_pin)
let rstpin = v(rst_pin)
let caldone = v(cal_done)
let clk = v(xtop.clk)
let d = v(xtop.d)
let q = v(xtop.xmod.xcmp.q)
let qb = v(xtop.xmod.xcmp.qb)
* The RS latch is the master of the retiming flip-flop, so its outputs are the slaves' inputs
let master = v(xtop.xmod.xcmp.q)
let masterb = v(xtop.xmod.xcmp.qb)
let trim4 = v(trim4_d)
let trim3 = v(trim3_d)
let trim2 = v(trim2_d)
let trim1 = v(trim1_d)
let trim0 = v(trim0_d)
let supply = v(vdd)
let supplydig = v(vdd_dig)
let isupply = -i(vsup)
let ir1 = @n.xtop.xfe.xr1.nr1[ibody]
let ir2 = @n.xtop.xfe.xr2.nr1[ibody]
let v1 = v(xtop.i1p) - v(xtop.i1n)
let v2 = v(xtop.xmod.i2p) - v(xtop.xmod.i2n)
wrdata system.txt clkpin rstpin caldone clk d q qb trim4 trim3 trim2 trim1 trim0
+ supply supplydig isupply ir1 ir2 v1 v2 master masterb
.endc
.end
