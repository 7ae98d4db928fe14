# Modulator deck far above 70 timepoints a clock

What failed: the modulator deck needs about 435 timepoints a clock at tt (accepted and
rejected, reltol=1e-4, `tran 1n`), against the budget of 70. The committed deck stops too early
to count over many clocks (see the note on "timestep too small"), so we counted in copies with
1 GOhm from a few internal nodes to vss, which ran to 600 ns. The committed deck gave 317
accepted points in its one whole clock, the same as the copies.

## Where the points go

Accepted timepoints a clock, by time after the rising edge, in the same copies:

| window after the edge | accepted a clock | activity |
|---|---|---|
| 0 to 2.5 ns | 96 | clock edge, kick, timer emptied, reset pulse, flip-flop, switch and DAC |
| 2.5 to 12.5 ns | 36 | settling, timer ramp |
| 12.5 to 20 ns | 111 | release, first-stage split, evaluation, second stage, RS latch, reset |
| 20 to 30 ns | 10 | quiet |
| 30 to 33 ns | 26 | falling edge and the negative kick |
| 33 to 62.5 ns | 34 | quiet, mostly the 1 ns cap |

About 120 more a clock are rejected. The comparator and the switch alone, in a small testbench
with the decision bench's stand-ins, need 361 a clock at reltol=1e-4 with a 5 ns cap, so the
rest of the modulator adds about a fifth.

## Floor set by the bench clock

Separate decks, 96 clocks, 5 ns cap:

| deck | reltol | timepoints a clock |
|---|---|---|
| the bench's pulse source (1 ns edges) into a bare node | 1e-4 | 31 |
| the same behind 500 Ohm into 20 fF, as at the comparator's clk | 1e-4 | 63 |
| the same | 1e-3 | 43 |
| the same into 200 fF | 1e-4 | 84 |
| a 16 MHz sine behind 500 Ohm into two sg13_hv inverters | 1e-4 | 147 |

Each corner of the pulse source is a breakpoint, after which ngspice restarts the step at a few
picoseconds and grows it back to the cap. Four corners a clock behind the 500 Ohm therefore
take about 60 points at reltol=1e-4 before the circuit does anything. A sine into the same RC
takes 31, and each edge of a normally sized sg13_hv inverter costs about 30 more.

With the ideal supply, a 1.5 us copy of the modulator deck took 417 timepoints a clock at
reltol=1e-4 and 178 at the default reltol (both `tran 1n`). The two copies that ran the whole
28.5 us (ideal supply, ratio -0.25, reltol=1e-4, read by the project's modulator post) gave:

| figure | `tran 1n` | 5 ns cap |
|---|---|---|
| timepoints_per_clock | 404.8 | 377.7 |
| cpu_s_per_clock | 1.68 | 1.57 |
| density | -0.24875 | -0.24883 |
| v1_rms_v | 0.1585 | 0.1571 |
| v2_rms_v | 0.1543 | 0.1498 |

The 5 ns cap moves the density by 0.008 %FS and V1's rms by 0.9 %, but V2's rms by 2.9 %, so
the accuracy check (0.05 %FS and 2 %) does not support it, and it saves only 7 % of the points.

## State

Not met. At reltol=1e-4 the bench's clock source leaves under 10 of the 70 points a clock for
the circuit, and about 20 nodes of the comparator swing across the supply every clock. The deck
keeps `tran 1n 28.5u`. A looser cap or tolerance needs a run at half the step (or a tenth of the
tolerance) to compare against, and no copy of the deck with its 2 Ohm supply has run to the
end.
