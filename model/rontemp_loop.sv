// Real-number model of the rontemp modulator loop and calibration replica.

`timescale 1ns / 1ps

module rontemp_loop #(
  // clock and reference, from the plan's signal scaling
  parameter real PERIOD_NS      = 62.5,     // for the ideal code only; the loop runs on clk
  parameter real I_REF          = 10e-6,
  parameter real INPUT_RATIO    = 0.0,      // (I_P - I_C) / I_ref held by the front end
  parameter real SINE_AMPLITUDE = 0.0,      // sine added to the input, in I_ref
  parameter real SINE_HZ        = 0.0,

  // one converter unit, a quarter of the plan's gm_a of 25 uS
  parameter real GM_UNIT        = 6.25e-6,

  // converter units and the comparator's share of I_ref, as built
  parameter real UNITS_A        = 4.0,      // VCVCC_a, V1 into integrator 2
  parameter real UNITS_P        = 1.0,      // VCVCC_p, V1 into the comparator
  parameter real UNITS_2        = 4.0,      // VCVCC_2, V2 into the comparator
  parameter real UNITS_REPLICA  = 4.0,
  parameter real DAC_COPY       = 0.3,

  // integrator 1 with its loads at tt, from the integrator cell and the trim table
  parameter real C_FIXED        = 2.507e-12,
  parameter real C_STEP         = 43.3e-15,
  parameter real REPLICA_SHORT_STEPS = 0.5, // replica capacitor below the main ones, replica cell

  // comparator offset (cp - cn), feedback switch delay after the rising edge, and the
  // decision delay after the falling edge that releases the first stage
  parameter real OFFSET         = 0.0,
  parameter real SWITCH_NS      = 1.5,
  parameter real DECIDE_NS      = 10.0,
  parameter int  SEED           = 1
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

  localparam real T  = PERIOD_NS * 1e-9;
  localparam real PI = 3.14159265358979323846;

  // With 4*gm*T/C = 0.5 after trim, UNITS_A gives a = 0.5 and the comparator weighs x2, x1 and
  // d as 1, UNITS_P/UNITS_2 and 8*DAC_COPY/UNITS_2 (1, 0.25 and 0.6 as built).

  // TIMING LIMITS
  // The sample must follow the switch and the decision must land before the next rising edge.
  // Both delays are added to an edge, never subtracted, so neither can turn negative.
  initial begin
    if (SWITCH_NS < 0.0 || DECIDE_NS <= 0.0)
      $fatal(1, "rontemp_loop: SWITCH_NS %.3f must be at least 0 and DECIDE_NS %.3f above 0",
             SWITCH_NS, DECIDE_NS);
  end

  // LEVEL SHIFTERS AND RETIMING FLIP-FLOP
  // The window controls are retimed on the rising edge in the vdd domain, so the replica sees
  // them one clock after the logic set them. The trim and cal_en are shifted only.
  logic rst_int_v, run_v, rep_rst_v, rep_int_v, rep_conn_v, swap_v;
  logic rep_conn_before;                      // connected in the clock before, inputs precharged
  logic q = 1'b0;                             // RS latch

  always_ff @(posedge clk) begin
    rst_int_v       <= rst_int;
    run_v           <= run;
    rep_rst_v       <= rep_rst;
    rep_int_v       <= rep_int;
    rep_conn_v      <= rep_conn;
    swap_v          <= swap;
    rep_conn_before <= rep_conn_v;
    bit_d           <= q;
  end

  // CAPACITOR ARRAYS
  function automatic real capacitance(input logic [4:0] code, input real fixed);
    capacitance = fixed + C_STEP * code;
  endfunction

  function automatic real c_main();
    c_main = capacitance(trim, C_FIXED);
  endfunction

  function automatic real c_replica();
    c_replica = capacitance(trim, C_FIXED - REPLICA_SHORT_STEPS * C_STEP);
  endfunction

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
  // subtracts in the second, where the replica integrates into its other node and compares
  // against the other I_ref/2 copy on the other comparator input. The model has one copy and
  // no quad cell offset, so only the comparator offset changes sign here.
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

  // INPUT
  // Charge of the input over [start, stop] and its time integral from start, exact for the sine.
  function automatic real input_charge(input real start, input real stop);
    real omega;
    input_charge = INPUT_RATIO * I_REF * (stop - start);
    if (SINE_AMPLITUDE != 0.0) begin
      omega = 2.0 * PI * SINE_HZ;
      input_charge += SINE_AMPLITUDE * I_REF * ($cos(omega * start) - $cos(omega * stop)) / omega;
    end
  endfunction

  function automatic real input_charge_integral(input real start, input real stop);
    real omega, span;
    span = stop - start;
    input_charge_integral = 0.5 * INPUT_RATIO * I_REF * span * span;
    if (SINE_AMPLITUDE != 0.0) begin
      omega = 2.0 * PI * SINE_HZ;
      input_charge_integral += SINE_AMPLITUDE * I_REF *
        (span * $cos(omega * start) / omega - ($sin(omega * stop) - $sin(omega * start)) / (omega * omega));
    end
  endfunction

  // STATE
  real v1 = 0.0;
  real v2 = 0.0;
  real v_replica = 0.0;
  real d  = 0.0;                              // feedback switch, +1 or -1 while running
  real held [0:4] = '{0.0, 0.0, 0.0, 0.0, 0.0};  // charge of a switched-off segment, as a voltage
  logic [4:0] trim_before = 5'd0;

  // controls as the switches see them, from the retimed ones at each switch instant
  logic main_reset = 1'b1;
  logic replica_reset = 1'b1;
  logic replica_integrating = 1'b0;
  real  t_last = 0.0;                         // s, states are exact up to here

  // INTEGRATORS
  // Between two events the switch and the controls stand still, so
  //   C*dv1/dt = i_in - d*I_ref
  //   C*dv2/dt = UNITS_A*gm*v1 - d*I_ref
  // are integrated in closed form over the span since the last event, the sine included.
  task automatic advance();
    real now, span, charge, charge_integral;
    now  = $realtime * 1e-9;
    span = now - t_last;
    if (span > 0.0) begin
      if (main_reset) begin
        v1 = 0.0;
        v2 = 0.0;
      end else begin
        charge          = input_charge(t_last, now) - d * I_REF * span;
        charge_integral = input_charge_integral(t_last, now) - 0.5 * d * I_REF * span * span;
        v2 += (UNITS_A * GM_UNIT * (v1 * span + charge_integral / c_main()) - d * I_REF * span) / c_main();
        v1 += charge / c_main();
      end

      if (replica_reset) v_replica = 0.0;
      else if (replica_integrating) v_replica += 0.5 * I_REF * span / c_replica();
      t_last = now;
    end
  endtask

  task automatic clear_replica();
    v_replica = 0.0;
    for (int index = 0; index < 5; index++)
      if (trim[index]) held[index] = 0.0;
  endtask

  // REPLICA TRIM
  // A trim segment switched off keeps its charge on its floating bottom plate and brings it
  // back when it is switched on again. Only the replica reset clears it, so a code that moves
  // after the reset has ended carries old charge into the integration.
  always @(trim) begin
    real charge, total;
    advance();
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
    if (replica_reset) clear_replica();
  end

  // FEEDBACK SWITCH
  // The switch and the retimed controls move SWITCH_NS after the rising edge. d follows the
  // flip-flop only while running, since run also turns the comparator's DAC copy on.
  realtime switched_at = 0.0;
  realtime rose_at = 0.0;

  always @(posedge clk) begin
    rose_at = $realtime;
    #(SWITCH_NS);
    advance();
    main_reset          = rst_int_v;
    replica_reset       = rep_rst_v;
    replica_integrating = rep_int_v;
    d = run_v ? (bit_d ? 1.0 : -1.0) : 0.0;
    if (replica_reset) clear_replica();
    switched_at = $realtime;
  end

  // COMPARATOR
  // The falling edge releases the first stage, which samples s*(I2 + a*I1 - d); the RS latch
  // holds the decision DECIDE_NS later. The replica term counts only after a clock of
  // precharge, and a comparison with no input decides at random, so a decision read at the
  // wrong clock is noise.
  real i_loop, i_replica, i_compare;
  int  seed = SEED;
  realtime decided_at = -1.0;

  always @(negedge clk) begin
    logic decision;
    if (switched_at < rose_at)
      $error("rontemp_loop: sample at %.3f ns before the switch moved (SWITCH_NS %.3f)", $realtime, SWITCH_NS);
    advance();

    i_loop    = UNITS_2 * GM_UNIT * v2 + UNITS_P * GM_UNIT * v1 - DAC_COPY * d * I_REF;
    i_replica = UNITS_REPLICA * GM_UNIT * v_replica - 0.5 * I_REF;
    if (swap_v) i_replica = -i_replica;   // second search, replica output reversed

    i_compare = OFFSET;
    if (run_v) i_compare += i_loop;
    if (rep_conn_v && rep_conn_before) i_compare += i_replica;

    if (i_compare == 0.0 || (rep_conn_v && !rep_conn_before))
      decision = $urandom(seed) & 1;
    else
      decision = i_compare > 0.0;
    q <= #(DECIDE_NS) decision;
    decided_at = $realtime + DECIDE_NS;
  end

  // The flip-flop takes the latch on the rising edge; a decision still under way is a setup miss.
  always @(posedge clk) begin
    if (decided_at >= $realtime)
      $error("rontemp_loop: decision due at %.3f ns, after the rising edge at %.3f ns (DECIDE_NS %.3f)",
             decided_at, $realtime, DECIDE_NS);
  end

endmodule
