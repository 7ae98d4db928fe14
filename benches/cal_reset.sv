// Reset test of the calibration logic: no output may be unknown once rst_n has been low.

`timescale 1ns / 1ps

module cal_reset;

  localparam real PERIOD = 62.5;
  localparam int  OUTPUTS = 14;
  localparam int  RUN_CLOCKS = 200;            // calibration and the start of conversion

  logic clk = 1'bx;
  logic rst_n = 1'bx;
  logic bit_in = 1'bx;

  logic [OUTPUTS-1:0] outputs;
  logic [OUTPUTS-1:0] unknown = '0;            // every output bit seen as X or Z
  logic               checking = 1'b0;
  int                 seed = 7;

  rontemp_cal dut (
    .clk      (clk),
    .rst_n    (rst_n),
    .bit_in   (bit_in),
    .rst_int  (outputs[13]),
    .run      (outputs[12]),
    .rep_rst  (outputs[11]),
    .rep_int  (outputs[10]),
    .rep_conn (outputs[9]),
    .swap     (outputs[8]),
    .cal_en   (outputs[7]),
    .trim     (outputs[6:2]),
    .cal_done (outputs[1]),
    .dout     (outputs[0])
  );

  // SAMPLE OUTPUTS
  always #0.5 begin
    if (checking)
      for (int index = 0; index < OUTPUTS; index++)
        if (outputs[index] !== 1'b0 && outputs[index] !== 1'b1) unknown[index] = 1'b1;
  end

  // STIMULUS
  initial begin
    // power-up: clock and data unknown, reset driven low
    #13.7 rst_n = 1'b0;
    #50;
    checking = 1'b1;
    #40;

    // clock starts while reset is held and the decision input is still unknown
    repeat (4) begin
      clk = 1'b1; #(PERIOD / 2);
      clk = 1'b0; #(PERIOD / 2);
    end

    // random decisions from here on, reset released between edges
    bit_in = $urandom(seed) & 1;
    #17.3 rst_n = 1'b1;
    repeat (RUN_CLOCKS) begin
      #(PERIOD / 2 - 17.3) clk = 1'b1;
      #(PERIOD / 2) clk = 1'b0;
      #17.3 bit_in = $urandom(seed) & 1;
    end

    if (!outputs[1]) $display("note: cal_done not reached in %0d clocks", RUN_CLOCKS);
    for (int index = 0; index < OUTPUTS; index++)
      if (unknown[index]) $display("unknown output bit %0d", index);
    $display("reset_unknowns = %0d", $countones(unknown));
    $display("reset test finished");
    $finish;
  end

endmodule
