// Loop model converting a sine for the comparator weight study, printing its bitstream.

`timescale 1ns / 1ps

module loop_sine #(
  parameter real DUTY        = 0.5,       // high time of clk over its period
  parameter real SWITCH_NS   = 1.5,
  parameter real DECIDE_NS   = 10.0,
  parameter real UNITS_2     = 4.0,
  parameter real UNITS_P     = 1.0,
  parameter real DAC_COPY    = 0.3,
  parameter real RATIO       = 0.0,
  parameter real AMPLITUDE   = 0.5,       // in I_ref
  parameter real SINE_HZ     = 20263.671875,
  parameter int  SETTLE      = 256,       // clocks dropped after the integrators' reset
  parameter int  CLOCKS      = 65536,
  parameter int  LINE        = 64         // bits a printed line
);

  localparam real PERIOD_NS = 62.5;
  localparam real C_FIXED   = 2.507e-12;
  localparam real C_STEP    = 43.3e-15;
  localparam logic [4:0] CODE = 5'd16;
  localparam real GM_UNIT   = (C_FIXED + C_STEP * CODE) / (8.0 * PERIOD_NS * 1e-9);  // 4*gm*T/C = 0.5

  logic clk = 1'b0;
  logic rst_int = 1'b1;
  logic run = 1'b0;
  logic bit_d;

  always begin
    #((1.0 - DUTY) * PERIOD_NS) clk = 1'b1;
    #(DUTY * PERIOD_NS) clk = 1'b0;
  end

  rontemp_loop #(
    .PERIOD_NS      (PERIOD_NS),
    .INPUT_RATIO    (RATIO),
    .SINE_AMPLITUDE (AMPLITUDE),
    .SINE_HZ        (SINE_HZ),
    .GM_UNIT        (GM_UNIT),
    .UNITS_2        (UNITS_2),
    .UNITS_P        (UNITS_P),
    .DAC_COPY       (DAC_COPY),
    .C_FIXED        (C_FIXED),
    .C_STEP         (C_STEP),
    .SWITCH_NS      (SWITCH_NS),
    .DECIDE_NS      (DECIDE_NS)
  ) loop (
    .clk      (clk),
    .rst_int  (rst_int),
    .run      (run),
    .rep_rst  (1'b1),
    .rep_int  (1'b0),
    .rep_conn (1'b0),
    .swap     (1'b0),
    .cal_en   (1'b0),
    .trim     (CODE),
    .bit_d    (bit_d)
  );

  // BITSTREAM
  // bit_d is read just after each rising edge, once the flip-flop has taken the latch.
  initial begin
    repeat (4) @(posedge clk);
    #1 rst_int = 1'b0;
    run = 1'b1;
    repeat (SETTLE) @(posedge clk);

    $display("bitstream %0d", CLOCKS);
    for (int count = 1; count <= CLOCKS; count++) begin
      @(posedge clk);
      #1;
      $write("%0d", bit_d);
      if (count % LINE == 0) $write("\n");
    end
    if (CLOCKS % LINE != 0) $write("\n");
    $display("bitstream end");
    $finish;
  end

endmodule
