# rontemp

rontemp is a self-calibrating temperature sensor for a microcontroller on IHP SG13G2. An npn13G2
delta-Vbe front end makes a PTAT current I_P and a CTAT current I_C. A second-order
continuous-time switched-current sigma-delta modulator at 16 MHz takes I_P - I_C as its input and
I_P + I_C as its reference, so the bitstream density

    d = (I_P - I_C) / (I_P + I_C)

is a ratio of two currents of the same front end. The comparator sees the predicted next state of
the second integrator, I2 + a*I1 - d with a = 0.5, which removes the clock of loop delay that the
retiming flip-flop adds (Luh, Choma and Draper, "A Continuous-Time Switched-Current Sigma-Delta
Modulator with Reduced Loop Delay", sections 3 and 4). At start-up a SystemVerilog state machine
trims the integrator capacitors against a replica quad cell, using the modulator's own comparator.

The analog domain runs from 3.0 to 3.6 V on sg13_hv devices, from -40 to 125 C; the logic and the
pins run from the 1.2 V core supply.

```
              vdd 3.0..3.6 V                                          vdd_dig 1.2 V
   +-------------------------------------------------------------+   +----------------+
   | front end       I_P - I_C   +-------+  V1  +-------+  V2     |   | rontemp_cal    |
   | npn13G2 1:8  ------------->| int 1 |----->| int 2 |----+    |   | (SystemVerilog)|
   | R1, R2 rppd                 +-------+  a   +-------+    |    |   |                |
   | start-up        I_ref  DAC1 ^   |  VCVCC_a    ^ DAC2    |    |   | SAR trim search|
   |                             |   | VCVCC_p     |   VCVCC_2    |   |                |
   |                             |   +-----> comparator <----+    |   |                |
   |             0.3 I_ref --->|  DAC copy ->  sums I2+a*I1-d   |   |                |
   |                             +--- switch <- d (retimed) ------+-->| bit      dout  |
   | replica quad cell + integrator (calibration only) -> comparator  |  trim[4:0]     |
   | level shifters and vdd-domain retiming  <---------------------------- controls   |
   +-------------------------------------------------------------+   +----------------+
```

## Results

Each figure names the run that made it. Every circuit figure comes from the schematic (no cell is
drawn yet, and the model serves only the logic bench and the weight study so far). "CI" below is
.ci/run on a clean clone of a374f24, whose cells and benches are those of this tree: 65.0 minutes
on 8 cores and 480 core-minutes, 19 of 25 rows met; it ended SIGNOFF FAIL because the modulator's
nominal run at ff_hot, +0.25, stopped on "timestep too small", which now stands in signoff/pending.
"CI of d066685" marks rows of cells that a374f24 did not change, as printed by that earlier run.
What is not met or not measured stands in signoff/pending with its reason.

| row (specification) | limit | figure | source | run |
|---|---|---|---|---|
| density error at +0.25 / -0.25 | at most 1 %FS | 0.095 / 0.0475 (tt, `signoff sim signoff/rontemp.toml modulator --corner tt --samples 0` on a374f24's cells); ff_hot +0.25 stopped in CI | schematic | CI, and the run named |
| density error, 4 mismatch seeds at tt | at most 1 %FS | all 8 runs finished and met it in CI (figures in its report) | schematic | CI |
| density error at -0.1937, 0.0619 and 0.1843, tt (own row) | at most 1 %FS | 0.04, 0.0425, 0.0775 %FS | schematic | the tt run named above |
| rms swing of V1 / V2 at -0.25, tt | (printed) | 0.146 / 0.131 V | schematic | the tt run named above |
| whole circuit, conversion after calibration | at most 1 %FS | 0.0021 (tt), 0.0876 (ss_cold), 0.0436 (ff_hot) %FS over 400 clocks | schematic and logic | CI |
| supply current while converting, tt | at most 320 uA | 204.0 uA | schematic and logic | CI |
| calibration cycles from reset release | at most 80 | 64.6 at each corner | schematic and logic | CI |
| integrator gain error after calibration, 8 seeds at each corner | within 5 % | 1.55 (tt), 0.42 (ss_cold), 1.91 (ff_hot) % without mismatch; 0.18 to 6.94 % over all 24 seeds, every run finished (6.94 % at ff_hot seed 7, its first search clipped at code 31) | schematic and logic | CI |
| retiming flip-flop's setup margin at 60 % duty, whole circuit (own figure) | (printed) | 11.96 (tt), 9.43 (ss_cold), 10.61 (ff_hot) ns | schematic and logic | CI |
| decision time from the falling edge at 0.2 uA beyond offset, replica's load, 40 and 60 % duty, 8 seeds at each corner | at most 31 ns | 7.45 to 11.77 ns, all 24 runs finished | schematic | CI |
| setup margin at 60 % duty, decision bench, 8 seeds at each corner (own row) | at least 0 | met at every corner and seed in CI; 15.41 to 16.04 ns over the 8 tt seeds (`signoff sim signoff/rontemp.toml decision --corner tt --samples 8` on a374f24's cells) | schematic | CI, and the run named |
| comparator offset with the replica's load, 8 seeds at each corner | (reported) | -0.705 to +0.525 uA, -10.1 to +7.5 trim codes | schematic | CI |
| smallest phase margin (front end and common-mode loops) | at least 45 deg | 57.2 to 60.3 deg over the three corners | schematic | CI of d066685 |
| front end start-up | at most 10 us | 1.99 to 2.89 us over the three corners | schematic | CI of d066685 |
| largest npn13G2 collector-emitter voltage, tt | 1.5 V | 0.73 V | schematic | CI of d066685 |
| unit gm drift over -40 to 125 C (own row, printed) | | 0.46 to 0.50 % over the three corners | schematic | CI of d066685 |
| integrator gain error over -40 to 125 C with the code stored at another temperature (own row) | at most 0.5 % | 0.364 to 0.413 % over the three corners | schematic | CI of d066685 |
| trim codes needed over -40 to 125 C (own rows) | 2 to 29 | 3.43 to 27.96 over the three corners | schematic | CI of d066685 |
| replica gain over integrator 1's at one code (own row) | 1.0 to 1.0145 | 1.0065 to 1.0115 over the three corners | schematic | CI of d066685 |
| calibration logic bench around the loop model, 40 and 60 % duty | 0 failures | 0 | model and logic | CI of d066685 |
| calibration logic bench, codes 2 and 29 with 0.4 uA of offset (own row) | 0 failures | 8 | model and logic | CI of d066685 |
| outputs of the calibration logic unknown after reset | 0 | 0 of 14 | logic | CI of d066685 |
| worst setup / hold slack of the calibration logic, routed, slow and fast corners with a 5 % derate | at least 0 | 5.857 / 0.257 ns | logic | CI of d066685 |
| routing violations of the calibration logic | 0 | 0 | logic | CI of d066685 |

## Reading the temperature

The front end's own ratio d = (I_P - I_C)/(I_P + I_C) runs from -0.209 at -40 C through -0.029
at 27 C to +0.207 at 125 C (tt process, from an operating-point sweep of the front end with its
bench loads, made on the first cut). The host reads the density as a temperature with a fixed
curvature term:

    T = A*X + B + c2*(X - X0)^2,    X = (1 + d)/2 = I_P/I_ref

X is the share of ones in the bitstream. A and B are solved for each part from its two readings at
the trim points, 25 and 85 C. c2 and X0 are constants of the design, the same for every part and
used unchanged at every corner:

| constant | value | from |
|---|---|---|
| c2 | 414 C | the parabola through the three points of the tt sweep above |
| X0 | 0.4855 | X at 27 C in the same sweep |

Another X0 only moves A and B and leaves the reading unchanged. A straight line in X through the
two trim points is not enough to meet the specification's 2 C from -40 to 125 C. X bows with
temperature, as the three points show, and by the same parabola such a line reads about 6 C low at
-40 C. No bench of the project reads the density as a temperature yet, so the error that remains
with the curvature term is not measured, and the row stands in signoff/pending.

## Calibration logic and loop model

model/rontemp_loop.sv is a real-number model clocked at 16 MHz. It holds the level shifters'
one-clock retiming of the window controls, the replica integrator on the main trim array less half
a step, the replica's four converter units compared with I_ref/2, the comparator with its offset,
its sample on the falling edge of clk and its decision DECIDE_NS later, the retiming flip-flop, the
feedback switch moving SWITCH_NS after the rising edge, and the main loop (both integrators on the
trimmed capacitor, solved exactly between events, and the prediction sum with the weights of the
cells as built, four VCVCC_2 units, one VCVCC_p unit and a DAC copy of 0.3 I_ref). A trim
segment that is switched off keeps its charge and brings it back when it is switched on, so a code
that moves after the replica reset gives a wrong comparison. A comparison with no settled input
decides at random from a fixed seed. The parameters are the plan's nominal values and the tt values
of the integrator and replica cells. The front end, noise, compression and the corners' parameters
are not in it yet.

The logic holds cal_en high from reset, so the replica's bias and common-mode loop have settled
before the first trial. The second search swaps which I_ref/2 copy the replica integrates and
which one the comparator sees, and the replica's integrating node with it, so the ratio of the
two copies and the replica's quad-cell offset cancel in the mean of the two codes together with
the comparator's offset (doc/failures/calibration-gain-mismatch.md).

The logic bench (benches/cal_bench.sv) runs rontemp_cal around the model in these cases, each at
40 % and 60 % clock duty:

| case | position of 2*gm*T/C = 1 (main codes) | offset | code expected |
|---|---|---|---|
| low end, nominal, high end | 2.0, 14.0, 27.0 | 0 | 2, 14, 27 |
| either side of a rounding threshold | 9.4 and 9.6 | 0 | 9 and 10 (a truncating search gives 9 for both) |
| odd code | 21.1 | 0 | 21 |
| offset | 17.3 and 6.7 | +0.3 and -0.3 uA | 17 and 7, within one code |
| reset in the middle of the second search | 5.0 | 0 | 5 |
| offset at the ends of the trim (own row calibration_offset_clip) | 2 and 29 | +0.4 and -0.4 uA | 2 and 29, within one code |

In every case the bench checks that cal_done comes within 80 clocks of the release of rst_n, that
the first search ends at the model's code and the trim is the mean of both searches, that every new
code reaches the replica in a clock in which its reset is asserted, that the replica integrates for
two clocks a trial, and that after cal_done the controls stay in conversion and the density of dout
is within 0.02 of the input ratio over 400 clocks. The reset test (benches/cal_reset.sv) holds rst_n
low with the clock and the decision unknown, releases it between edges, and feeds random decisions
from a fixed seed for 200 clocks while it looks for X or Z on all 14 output bits.

## Supply current by cell

The plan gives each cell a budget. The figures below are the current each cell takes at tt while
converting, from one run of the whole circuit with an ammeter in each cell's supply feed and the
controls held by sources (a scratch copy of the system deck, not kept in the repository), averaged
over 24 converting clocks from 8.88 to 10.38 us; that run then stopped on the Newton divergence described in
doc/failures/transient-newton-divergence.md. Currents that one cell delivers as bias to another are
counted where they are drawn from vdd. The quad cells' bias law changed after that run. The front
end and integrator rows add its change as found from operating points of the front end with its
bench loads at tt and 27 C (the law takes 3.7 uA more and each unit's bias rises from 2.62 uA to
2.66 uA), so they are estimates. The comparator and switch rows come from the decision bench of the
clock-edge comparator, and the integrator row does not yet hold the two VCVCC_2 units added for
the comparator's weights (about 12 uA more); the measured total is the system deck's.

| cell | budget (plan) | from vdd at tt | note |
|---|---|---|---|
| front end | 30 uA | 34.9 uA of its own, 38.9 uA more delivered as bias | 16 % over, 3.7 uA of it for the quad cells' bias law (doc/failures/vcvcc-gain-curvature.md) |
| both integrators with their seven converters | 80 uA | 60.5 uA from vdd plus 10.2 uA of front-end bias into the integrators and 18.6 uA into the converters, 89 uA in all | 12 % over; the converters' bias law (doc/failures/vcvcc-gain-curvature.md) sets it |
| comparator | 25 uA | 19.0 to 20.7 uA of its own over the 8 tt seeds of the decision bench on a374f24's cells, replica open | met |
| feedback switch | 15 uA | 5.2 uA plus 5 uA of bias (decision bench at tt) | met |
| replica | 20 uA, off while converting | 0.1 uA while converting; about 65 uA while calibrating | over while calibrating (its quad cell and integrator run at full bias) |
| level shifters | 5 uA | 6.2 uA | 24 % over, switching current of the clock path |
| total | 155 uA planned, 320 uA limit | 204.0 uA (system deck at tt, CI of a374f24; the rows above are from earlier runs) | within the limit |

## Set-up

The project needs these tools on the PATH: ngspice 45 (with d_cosim and Icarus support), Icarus
Verilog 13, Python 3.11 with numpy, scipy and pytest, GNU make, OpenROAD with Yosys and KLayout,
and `signoff`, the sign-off command of this workplace. The IHP SG13G2 kit must be at
`$PDK_ROOT/ihp-sg13g2`, and the OpenROAD flow scripts at `$FLOW_HOME`.

Run the whole circuit at typical; it prints its density, the front end's own ratio and the supply
current among its figures. It needs about 30 minutes of CPU and runs with the long time limits of
benches/whole_circuit.toml:

    make typical

Pass the tests:

    make test

Run the calibration logic through the kit's stock OpenROAD flow, with its work folders in
build/flow. It prints the worst slack over the slow and fast corners, the routing violations and
its own run time, and the flow bench of the sign-off runs the same target:

    make flow

Run the reset test and the self-checking bench of the calibration logic, which print
reset_unknowns and bench_failures:

    make logic

## Sign-off

`signoff run signoff/rontemp.toml` runs every bench at the three corners and the mismatch samples
and holds each figure to the specification. Only `SIGNOFF PASS`, its last line, is signed off. Until
then, signoff/pending lists every figure not met yet and every part of the specification not built
yet, with the reason. CI (`.ci/run`) builds the logic, passes the tests, runs `signoff run` on each
configuration in signoff/ and prints signoff/pending.

## Layout of the repository

| folder | contents |
|---|---|
| spice/ | one subcircuit a leaf block; rontemp_modulator.spice and rontemp.spice wire them |
| rtl/ | calibration logic and its vector wrapper for d_cosim |
| flow/ | configuration, constraints and Tcl of the OpenROAD flow for the calibration logic |
| model/ | real-number SystemVerilog model of the loop and the calibration replica |
| benches/ | ngspice decks of the benches, the whole-circuit harness, and the Icarus benches of the logic |
| rontemp/ | measurement code run after the decks (density, ratio, gain, timing) |
| tests/ | pytest tests of the measurement code; planted faults in tests/faults |
| signoff/ | sign-off configuration, locked limits and the pending list |
| doc/ | design review, failure notes, CPU budget |
