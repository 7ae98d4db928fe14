Design review
=============

The plan was reviewed before any circuit existed, by reviewers who had no part in it and read only
the specification and the plan. They worked concrete cases by hand and with short runs of the plan's
own loop equations. A second reading of the plan and the specification added cases R2-1 to R2-3.
Nothing in either review was simulated on transistors; the column "covered by" says what now holds
each case and what is still to come.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - Quantisation noise of the a = 0.5 loop at OSR 80 is about 75 dB ideal and 69 to 71 dB when the
       comparator samples at mid-period, not 85 dB; with the thermal budget the dynamic range lands
       at 68.8 to 70.9 dB.
     - high
     - Comparator phases from the rising edge so that it samples near the start of the period; full
       scale defined by the model's 3 dB trend; I_ref to 15 uA if the model shows under 72 dB.
     - Model bench (dr_db) at every corner; not built yet, listed as pending.
   * - DR2
     - A linear 5-bit trim over 0.70 to 1.40 of C has steps of 2.3 to 3.2 %, and a truncating
       search leaves the code 1 to 1.5 steps off, 5.7 to 6.7 % against the 5 % limit.
     - high
     - Trim range -15 % to +17 % in steps of at most 1.4 %; replica capacitor half a step smaller so
       that each search rounds.
     - Calibration bench (gain_error_pct) at every corner and 8 seeds; logic bench cases whose
       ideal position is 9.4 and 9.6 codes, either side of the threshold between 9 and 10, where a
       truncating search gives 9 for both (logic.bench_failures).
   * - DR3
     - A full-size replica integrating I_ref was compared with the comparator's quarter-scale
       reference, so the search ran to the end of the range.
     - high
     - Replica of the size of VCVCC_a integrates I_ref/2 for two clocks and is compared with another
       I_ref/2 copy, at x = 1.
     - Calibration bench: the code is printed at each corner and must not sit at either end.
   * - DR4
     - rst_n released at the end of the supply ramp starts calibration while the front end is still
       settling; 90 % bias freezes a 5 % gain error into the trim.
     - high
     - rst_n is held until vdd has been above 3.0 V for the start-up time; the whole-circuit benches
       start from zero current on a supply ramp and release rst_n 10 us after it.
     - System and calibration benches at every corner; both are written, but in CI they are
       stopped at their time limits for now (doc/cpu_budget.rst).
   * - DR5
     - With five clocks a bit the retimed decision reached the logic after the next reset, so a newly
       switched trim segment carried old charge (about four steps of error).
     - high
     - Six clocks a bit; the decision is read at the end of the next bit's second reset clock, so
       the new code sits on the capacitors for a whole reset clock.
     - Calibration bench (cal_cycles, gain_error_pct); the logic bench fails any code that reaches
       the replica outside its reset, and the planted fault that shortens the reset to one clock
       is caught by it.
   * - DR6
     - The replica integrated for the width of a level-shifted pulse; 1.25 ns of rise/fall skew is
       1 % of gain at ss_cold.
     - medium
     - Every window edge is retimed by a vdd-domain flip-flop on the edge that moves the switch.
     - Calibration bench at ss_cold with vdd_dig at 1.08 V.
   * - DR7
     - Regeneration only while clk was low left 0.25 ns for set-up and non-overlap at 48 % duty.
     - medium
     - Phases from the rising edge, RS latch holding the decision, decide_ns at the latch under its
       real load, setup margin of the retiming flip-flop printed.
     - Decision bench at every corner and 8 seeds; system bench prints setup_margin_ns.
   * - DR8
     - At exactly plus and minus 1/4 the loop falls into a short limit cycle and the density is exact
       for any loop, so the model agreement row cannot see the dynamics.
     - medium
     - The agreement bench also compares the rms swings of V1 and V2 and one unround ratio.
     - Modulator and system benches print v1_rms_v and v2_rms_v; the agreement bench is pending.
   * - DR9
     - 30 minutes on 8 cores is 240 core-minutes, the whole 2-core limit, before faults and
       extraction.
     - medium
     - 170 core-minutes in all; the first modulator deck measures CPU seconds per clock and every
       bench is sized from it.
     - cpu_s_per_clock printed by the modulator, system and calibration benches; figures in
       doc/cpu_budget.rst. Not met yet: the whole circuit costs about 6 s of CPU and 490 timepoints a clock.
   * - R2-1
     - gm*T/C follows sqrt(I)/C: slow passives at 125 C give about -19 % and fast passives at -40 C
       about +25 %, outside the -15 % to +17 % trim; sign-off only runs slow-cold and fast-hot,
       where temperature offsets the passives. Widening 5 bits to cover it makes the step 2 %.
     - high
     - The quad cells take a PTAT term bent by two clipped differences of I_P and I_C, with tails
       wide enough to stay saturated, which keeps gm within 0.49 %, 0.46 % and 0.50 % over -40 to
       125 C at tt, ss_cold and ff_hot. The trim is set from the spread measured at the
       corners and the crossings (-16.3 % to +21.1 %), with two spare codes at each end.
     - Converter bench at the three corners; ``make crossings`` (doc/crossings.rst). The step is
       1.7 % of the capacitance that ss_cold needs, against 1.4 %, and is listed as pending.
   * - R2-2
     - With PTAT bias, gm moves about +6.5 % at -40 C and -7 % at 125 C. A code found at one
       temperature is used at the other, so the gain moves about 13 % after calibration while the
       bench measures it only where it calibrated.
     - high
     - Flat-gm bias as in R2-1. The converter bench prints the unit's gm drift over -40 to 125 C;
       with ss devices and bcs passives it was 8.0 %, from tails near triode, and is now 0.83 %.
     - Row gain_drift of the project's configuration (converter bench): the integrator gain error
       with the code stored at any temperature from -40 to 125 C, read at any other, at most 0.5 %
       (what the plan's calibration budget leaves of the 5 % limit). Met on the schematic: 0.38 %
       at tt, 0.41 % at ss_cold and 0.37 % at ff_hot; 0.94 % and 1.38 % at the slow_cold_bcs and
       fast_hot_wcs crossings.
   * - R2-3
     - The 1.5 V collector-emitter limit of the npn13G2 was printed by the startup bench but never
       judged.
     - medium
     - The startup bench prints no startup_us when any npn13G2 exceeds 1.5 V at any time in the run,
       so the start-up row fails.
     - Startup bench at every corner.

Review of the first cut
-----------------------

The first cut on transistors was reviewed as it landed (see the design review, section "Review of
the first cut"). Its findings and where each stands:

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - FC1
     - The whole circuit costs 18 to 21 s of CPU a clock, so no whole-circuit row was judged in CI.
     - high
     - Level shifter that retimes only the window bounds (170 transistors instead of 244), logic
       clocked from the digital clock that drives the pin, only the bridges the logic needs, trtol
       kept at 7 beside the XSPICE devices, KLU, merged trim capacitors. The cause of "timestep too
       small" is found: Newton diverges where a high-gain stage of the comparator is fed by a slow
       node inside a long step, the kit's PSP model returns a NaN above about 1e4 V, and ngspice
       retries from the diverged iterate (doc/failures/transient-newton-divergence.md). Logic PMOS
       are now 0.8 um long, which lowered how often it strikes but did not remove it.
     - Every clocked deck prints timepoints and CPU a clock. Not met: the modulator takes about 400
       timepoints a clock against 70, and the whole circuit about 490 against 100
       (doc/cpu_budget.rst); listed as pending.
   * - FC2
     - The converters were rppd-degenerated pairs, not the specification's quad cells.
     - high
     - Cross-coupled quad of two source-coupled pairs with opposite 9:1 imbalance on shared tails
       (M5, M6), which needs no level shift at the 1.5 V common mode; flat-gm bias law.
     - Converter bench (gm over -40 to 125 C) at tt, ss_cold and ff_hot in CI.
   * - FC3
     - The replica's sink dumped to vdd and its nodes lacked integrator 1's loads.
     - high
     - The sink dumps to a node held at the replica's common mode, the replica carries integrator
       1's loads, and its capacitor stays half a step smaller.
     - Replica bench (gain ratio against integrator 1 at one code) at the three corners in CI and
       at the crossings.
   * - FC4
     - The comparator offset could make both searches clip with the replica connected.
     - high
     - Long matched common-mode sources at cp and cn, so the fast mirrors carry a few uA; the
       decision bench carries the replica's load and current; the calibration bench prints both
       search codes.
     - decision.offset_ua at three corners and 8 seeds; calibration bench search_code_first and
       search_code_second (13 and 10 at tt, by hand with long limits).
   * - FC5
     - The trim range was short of the spread it must cover.
     - high
     - Fixed part 2.046 pF and 43.3 fF a code, typical code 14; codes 2.1 to 28.9 are needed over the
       corners and crossings, which leaves two spare codes at each end.
     - Converter bench prints the code needed over temperature at each corner; crossings run.
       The step rule of 1.4 % is missed at the slow corners (1.7 %) and listed as pending.
   * - FC6
     - The comparator's release was timed by a starved inverter.
     - medium
     - Release and evaluation from a passive rppd timer referenced to vdd, kicked on the rising
       edge.
     - decision.decide_ns at every corner and 8 seeds in CI; the decision bench at the crossings
       fails at fast_cold (no operating point) and fast_hot_wcs (NaN), listed as pending.
   * - FC7
     - Some measurement tests could not fail on the errors they guard.
     - medium
     - Expected values typed from hand calculations, the before-calibration gain labelled as an
       estimate, time-weighted rms swings, aperiodic patterns, a garbled record for every reader.
     - The pytest suite (make test).
   * - FC8
     - The supply budgets of the plan were exceeded and not accounted for.
     - medium
     - Each cell's current at tt measured and written beside its budget in the README.
     - The README's supply table. The comparator, the replica while calibrating and the level
       shifters are still over their budgets and listed as pending; supply_current is not measured
       in CI because the system run does not finish.

A review of the corners work added cases SR1 to SR7, after CI of ee3a6cd and a reference loop
simulated outside the project.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - SR1
     - The comparator's self-timed phase generator (an RC timer into slow detectors) made the
       modulator take about 420 timepoints a clock and diverge to "timestep too small"; three
       reworks inside the scheme did not help.
     - high
     - Phases from the clock's two edges: the first stage is held in reset while clk is high and
       released on the falling edge, differential detectors set an RS latch, which is the master of
       the retiming flip-flop, and two identical slaves give d and db on the rising edge. No timer
       or self-timed delay remains.
     - Timepoints and CPU a clock printed by the modulator, system and calibration decks; the
       transient stops are counted in CI. The budget of 70 timepoints a clock is not met and is
       listed as pending (doc/failures/comparator-timepoints.md).
   * - SR2
     - decide_ns was timed from the rising edge, so the new timing would hold the whole high phase
       in the figure, and no bench ran at 40 or 60 % duty or behind the level shifter.
     - high
     - decide_ns from the falling edge to the RS latch at 0.2 uA beyond the offset, stimulus just
       after the rising edge, clock through the level shifter at 40 and 60 % duty; the setup
       margin at 60 % duty is an own row.
     - decision.decide_ns and the own row setup_margin at every corner and 8 seeds; the system
       deck runs at 60 % duty and prints decision_margin_ns and setup_margin_ns, the calibration
       deck at 40 %.
   * - SR3
     - A second stage fired by the release edge would decide on its own offset.
     - high
     - No delay-fired stage: differential detectors, each a PMOS with its source on the other side
       of the first stage, fire only once the first stage has split by a threshold; a fall of
       both sides fires neither (doc/failures/comparator-both-low.md).
     - decision.offset_ua over 8 seeds at every corner with the replica's load.
   * - SR4
     - Weights set for one sampling instant lose up to 5.5 dB of SQNR over 40 to 60 % duty.
     - medium
     - VCVCC_2 of four units, VCVCC_p of one and a DAC copy of 0.3 I_ref, which weigh x1 at 0.25
       and d at 0.6 relative to x2; the model gives 73.3 to 74.3 dB at 0.5 I_ref over the duty
       range (doc/loop_weights.rst).
     - The weight study of the loop model (rontemp/loop_weights.py); model.dr_db is not built yet.
   * - SR5
     - The loop model sampled 13.3 ns after the rising edge and would have read a negative delay
       as a huge one.
     - medium
     - The model samples on the falling edge, decides DECIDE_NS later, moves the switch SWITCH_NS
       after the rising edge, stops on a negative delay, and takes the weights as parameters; the
       logic bench runs every case at 40 and 60 % duty.
     - logic.bench_failures, and a pytest test that checks the model's decisions against an
       independent solution of the loop equations.
   * - SR6
     - A comparator offset of 0.375 uA, about 5.4 trim codes, makes a search clip at the ends of
       the trim, and the mean then misses by 1.6 codes.
     - medium
     - Not made: three recorded attempts on the input stage left the offset at up to 1.3 uA with
       the replica's load (doc/failures/comparator-offset-edge-clocked.md). A correction set
       before the search is still to come.
     - decision.offset_codes printed beside offset_ua; the logic bench's cases at codes 2 and 29
       with plus and minus 0.4 uA (own row calibration_offset_clip, listed as pending).
   * - SR7
     - 13,400 clocks of transistor simulation at 100 timepoints a clock exceed 170 core-minutes,
       and CPU a clock differs by 2.5 times from host to host.
     - medium
     - CI must finish every run within 60 minutes on 8 cores, aiming at 240 core-minutes; the
       calibration deck was to start from an operating point with rst_n low.
     - The CI log's wall and CPU time (doc/cpu_budget.rst). The calibration deck's operating
       point with the supplies up is not found yet, so it starts from supply ramps, vdd_dig
       before vdd, with the clock stopped high and a 2 ns breakpoint grid over the ramp
       (doc/failures/harness-calibration-operating-point.md,
       doc/failures/dacswitch-ramp-divergence.md).
