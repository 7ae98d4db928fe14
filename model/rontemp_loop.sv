// Real-number model of the rontemp modulator loop and calibration replica, clocked at 16 MHz.

`timescale 1ns / 1ps

module rontemp_loop #(
  // clock and reference, from the plan's signal scaling
  parameter real PERIOD_NS    = 62.5,
  parameter real I_REF        = 10e-6,
  parameter real INPUT_RATIO  = 0.0,      // (I_P - I_C) / I_ref held by the front end

  // one converter unit, a quarter of the plan's gm_a of 25 uS
  parameter real GM_UNIT      = 6.25e-6,

  // integrator 1 with its loads at tt, from the integrator cell and the trim table
  parameter real C_FIXED      = 2.507e-12,
  parameter real C_STEP       = 43.3e-15,
  parameter real REPLICA_SHORT_STEPS = 0.5,   // replica capacitor below the main ones, replica cell

  // comparator offset (cp - cn), from the plan's timing the decision time after the edge, and
  // the release of the first stage at tt from the comparator's early-release note
  parameter real OFFSET       = 0.0,
  parameter real SAMPLE_NS    = 13.3,
  parameter real DECIDE_NS    = 25.0,
  parameter int  SEED         = 1
) (
  input  logic       clk,
  input  logic       rst_int,
  input  logic       run,
  input  logic       rep_rst,
  input  logic       rep_int,
  input  logic       rep_conn,
  input  logic       swap,
  input  logic       cal_en,
  input  logic [4:0] trim,
  output logic       bit_d
);

  localparam real T = PERIOD_NS * 1e-9;

  // CONVERTER UNITS
  // With 4*gm*T/C = 0.5 after trim these counts give a = 0.5 and the comparator scale s = 1/4.
  localparam real UNITS_A       = 4.0;        // VCVCC_a, V1 into integrator 2
  localparam real UNITS_P       = 1.0;        // VCVCC_p, V1 into the comparator
  localparam real UNITS_2       = 2.0;        // VCVCC_2, V2 into the comparator
  localparam real UNITS_REPLICA = 4.0;
  localparam real DAC_COPY      = 0.25;       // comparator's share of I_ref

  // LEVEL SHIFTERS
  // The window controls are retimed on the rising edge in the vdd domain, so the replica sees
  // them one clock after the logic set them. The trim and cal_en are shifted only.
  logic rst_int_v, run_v, rep_rst_v, rep_int_v, rep_conn_v, swap_v;
  logic rep_conn_before;                      // connected in the clock before, inputs precharged

  always_ff @(posedge clk) begin
    rst_int_v       <= rst_int;
    run_v           <= run;
    rep_rst_v       <= rep_rst;
    rep_int_v       <= rep_int;
    rep_conn_v      <= rep_conn;
    swap_v          <= swap;
    rep_conn_before <= rep_conn_v;
  end

  // CAPACITOR ARRAYS
  function automatic real capacitance(input logic [4:0] code, input real fixed);
    capacitance = fixed + C_STEP * code;
  endfunction

  real c_main, c_replica;
  always @* begin
    c_main    = capacitance(trim, C_FIXED);
    c_replica = capacitance(trim, C_FIXED - REPLICA_SHORT_STEPS * C_STEP);
  end

  // IDEAL CODE
  // The gain target 2*gm*T/C = 1 with the replica's four units, rounded to the nearest main code.
  function automatic real ideal_position();
    ideal_position = (2.0 * UNITS_REPLICA * GM_UNIT * T - C_FIXED) / C_STEP;
  endfunction

  function automatic int ideal_code();
    real position;
    position = ideal_position();
    if (position < 0.0) ideal_code = 0;
    else if (position > 31.0) ideal_code = 31;
    else ideal_code = int'(position);       // rounds to nearest
  endfunction

  // SEARCH CODES
  // The code each search must end at: the largest one at which the replica, integrating I_ref/2
  // for two clocks, still reads the gain as high. The offset adds in the first search and
  // subtracts in the second, where the comparator inputs are swapped.
  function automatic logic gain_high(input int code, input real offset_sign);
    real v_end;
    v_end = 0.5 * I_REF * 2.0 * T / capacitance(code[4:0], C_FIXED - REPLICA_SHORT_STEPS * C_STEP);
    gain_high = UNITS_REPLICA * GM_UNIT * v_end - 0.5 * I_REF + offset_sign * OFFSET > 0.0;
  endfunction

  function automatic int search_code(input real offset_sign);
    search_code = 0;
    for (int code = 1; code < 32; code++)
      if (gain_high(code, offset_sign)) search_code = code;
  endfunction

  // REPLICA INTEGRATOR
  // A trim segment switched off keeps its charge on its floating bottom plate and brings it
  // back when it is switched on again. Only the replica reset clears it, so a code that moves
  // after the reset has ended carries old charge into the integration.
  real v_replica = 0.0;
  real held [0:4];                            // charge of a switched-off segment, as a voltage
  logic [4:0] trim_before = 5'd0;

  always @(trim) begin
    real charge, total;
    charge = capacitance(trim_before, C_FIXED - REPLICA_SHORT_STEPS * C_STEP) * v_replica;
    total  = C_FIXED - REPLICA_SHORT_STEPS * C_STEP;
    for (int index = 0; index < 5; index++) begin
      if (trim[index]) begin
        total += C_STEP * (1 << index);
        if (!trim_before[index]) charge += C_STEP * (1 << index) * held[index];
      end else if (trim_before[index]) begin
        held[index] = v_replica;
      end
    end
    v_replica   = charge / total;
    trim_before = trim;
  end

  // MAIN INTEGRATORS
  real v1 = 0.0;
  real v2 = 0.0;
  real d  = 0.0;                              // feedback switch, +1 or -1 while running

  // CLOCK PERIOD
  // Each rising edge closes the period that ended, with the controls and switch position that
  // held through it, and then moves the switch to the flip-flop's decision.
  logic q = 1'b0;                             // RS latch

  always @(posedge clk) begin
    real i_input, v1_mean;
    i_input = INPUT_RATIO * I_REF;

    if (rst_int_v) begin
      v1 = 0.0;
      v2 = 0.0;
    end else begin
      // V1 ramps through the period, so integrator 2 takes its mean
      v1_mean = v1 + 0.5 * (i_input - d * I_REF) * T / c_main;
      v2 += (UNITS_A * GM_UNIT * v1_mean - d * I_REF) * T / c_main;
      v1 += (i_input - d * I_REF) * T / c_main;
    end

    if (rep_rst_v) begin
      v_replica = 0.0;
      for (int index = 0; index < 5; index++)
        if (trim[index]) held[index] = 0.0;
    end else if (rep_int_v) begin
      v_replica += 0.5 * I_REF * T / c_replica;
    end

    bit_d <= q;
    d = run ? (q ? 1.0 : -1.0) : 0.0;         // run is the value run_v takes at this edge
  end

  // COMPARATOR
  // It samples when its first stage is released, with the integrators ramped to that instant.
  // The replica term counts only after a clock of precharge; a comparison with no input decides
  // at random, so a decision read at the wrong clock is noise.
  real i_loop, i_replica, i_compare;
  int  seed = SEED;

  always @(posedge clk) begin
    real t_sample, v1_sample, v2_sample;
    logic decision;
    #(SAMPLE_NS);

    t_sample  = SAMPLE_NS * 1e-9;
    v1_sample = v1;
    v2_sample = v2;
    if (!rst_int_v) begin
      v1_sample += (INPUT_RATIO - d) * I_REF * t_sample / c_main;
      v2_sample += (UNITS_A * GM_UNIT * 0.5 * (v1 + v1_sample) - d * I_REF) * t_sample / c_main;
    end

    // s*(I2 + a*I1 - d), the predicted next state of integrator 2
    i_loop = UNITS_2 * GM_UNIT * v2_sample + UNITS_P * GM_UNIT * v1_sample - DAC_COPY * d * I_REF;
    i_replica = UNITS_REPLICA * GM_UNIT * v_replica - 0.5 * I_REF;
    if (swap_v) i_replica = -i_replica;

    i_compare = OFFSET;
    if (run_v) i_compare += i_loop;
    if (rep_conn_v && rep_conn_before) i_compare += i_replica;

    if (i_compare == 0.0 || (rep_conn_v && !rep_conn_before))
      decision = $urandom(seed) & 1;
    else
      decision = i_compare > 0.0;
    q <= #(DECIDE_NS - SAMPLE_NS) decision;
  end

endmodule
