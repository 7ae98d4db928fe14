rontemp modulator at a held input ratio, front end replaced by bench sources

.include spice/rontemp_modulator.spice

* KLU rather than Sparse 1.3: the same solution at about 15 % less CPU at tt and a
* third of the CPU at ss_cold, where Sparse's solve is slow
.options klu

.param tclk=62.5n trelease=1u nclk=440
.param iunit=5u

* SUPPLY
* Up from the start: the stand-in sinks below are ideal, and on a supply ramp
* they pull the unpowered nodes below ground.
vsup vsup 0 {vdd}
rsup vsup vdd 2

* CLOCK, 50% DUTY, 1 NS EDGES BEHIND THE DRIVER
vclk clks 0 pulse(0 {vdd} 0 1n 1n {tclk/2-1n} {tclk})
rclk clks clk 500

* CONTROLS: CONVERTING, TRIM AT THE TYPICAL CODE 14 (01110)
vrst rsts 0 pwl(0 {vdd} {trelease} {vdd} {trelease+1n} 0)
rrst rsts rst_int 1k
rrun vdd run 10k
rtrim4 trim4 0 10k
rtrim3 vdd trim3 10k
rtrim2 vdd trim2 10k
rtrim1 vdd trim1 10k
rtrim0 trim0 0 10k

* FRONT END STAND-IN
* Cascoded mirror outputs: the current, 100 MOhm and the drain capacitance.
iip i1n 0 {iunit*(1+ratio)}
rip i1n 0 100meg
iic i1p 0 {iunit*(1-ratio)}
ric i1p 0 100meg
id1 iref_d1 0 {2*iunit}
rd1 iref_d1 0 100meg
cd1 iref_d1 0 20f
id2 iref_d2 0 {2*iunit}
rd2 iref_d2 0 100meg
cd2 iref_d2 0 20f
idc iref_dc 0 {0.6*iunit}
rdc iref_dc 0 100meg
cdc iref_dc 0 20f
ibq0 vdd ibq0 {iunit/2}
ibq1 vdd ibq1 {iunit/2}
ibq2 vdd ibq2 {iunit/2}
ibq3 vdd ibq3 {iunit/2}
ibq4 vdd ibq4 {iunit/2}
ibq5 vdd ibq5 {iunit/2}
ibq6 vdd ibq6 {iunit/2}
ibq7 vdd ibq7 {iunit/2}
ibq8 vdd ibq8 {iunit/2}
ibint1 vdd ib_int1 {iunit}
ibint2 vdd ib_int2 {iunit}
ibcmp vdd ib_cmp {iunit}
ibsw vdd ib_sw {iunit}

* held ratio as a node, so that the measurement reads it with the waveforms
vratio ratio 0 {ratio}

* REPLICA, OFF WHILE CONVERTING
* Its open switches and the wire to it: about 15 fF on each comparator input
crep_cp cp 0 15f
crep_cn cn 0 15f

xm vdd 0 clk rst_int run trim0 trim1 trim2 trim3 trim4
+ i1p i1n iref_d1 iref_d2 iref_dc ibq0 ibq1 ibq2 ibq3 ibq4 ibq5 ibq6 ibq7 ibq8
+ ib_int1 ib_int2 ib_cmp ib_sw cp cn d db rontemp_modulator

.control
set wr_singlescale
set wr_vecnames
save v(clk) v(d) v(ratio) v(i1p) v(i1n) v(xm.i2p) v(xm.i2n) v(vdd)
* trelease + nclk*tclk
* The step is capped at 5 ns: against a 2.5 ns cap at tt the density moved by 0.0025 %FS and
* the rms swings of V1 and V2 by 0.7 and 1.3 % (doc/cpu_budget.rst). Neither cap keeps every run
* at ff_hot from "timestep too small" (doc/failures/modulator-timestep-too-small.md).
tran 1n 28.5u 0 5n
rusage trantime tranpoints
let v1 = v(i1p) - v(i1n)
let v2 = v(xm.i2p) - v(xm.i2n)
let clk = v(clk)
let d = v(d)
let ratio = v(ratio)
let supply = v(vdd)
wrdata modulator.txt clk d ratio v1 v2 supply
.endc
.end
