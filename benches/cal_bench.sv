// Self-checking testbench of the calibration logic around the real-number loop model.

`timescale 1ns / 1ps

module cal_case #(
  parameter string NAME        = "",
  parameter real   POSITION    = 14.0,    // main code at which 2*gm*T/C = 1
  parameter int    EXPECT_CODE = 14,
  parameter int    TOLERANCE   = 0,       // codes, for the mean of two searches with an offset
  parameter real   OFFSET      = 0.0,
  parameter real   RATIO       = 0.0,
  parameter int    RESET_AT    = 0,       // clock after release of a second reset pulse, 0 for none
  parameter int    SEED        = 1
) (
  input  logic clk,
  output int   failures,
  output logic finished
);

  localparam real PERIOD_NS  = 62.5;
  localparam real C_FIXED    = 2.507e-12;
  localparam real C_STEP     = 43.3e-15;
  localparam real GM_UNIT    = (C_FIXED + C_STEP * POSITION) / (8.0 * PERIOD_NS * 1e-9);
  localparam int  CAL_LIMIT  = 80;         // clocks from reset release, the specification's limit
  localparam int  SETTLE     = 20;
  localparam int  WINDOW     = 400;
  localparam logic [4:0] MID_CODE = 5'd16;

  logic       rst_n = 1'b0;
  logic       bit_d;
  logic       rst_int, run, rep_rst, rep_int, rep_conn, swap, cal_en, cal_done, dout;
  logic [4:0] trim;

  rontemp_cal dut (
    .clk      (clk),
    .rst_n    (rst_n),
    .bit_in   (bit_d),
    .rst_int  (rst_int),
    .run      (run),
    .rep_rst  (rep_rst),
    .rep_int  (rep_int),
    .rep_conn (rep_conn),
    .swap     (swap),
    .cal_en   (cal_en),
    .trim     (trim),
    .cal_done (cal_done),
    .dout     (dout)
  );

  rontemp_loop #(
    .GM_UNIT     (GM_UNIT),
    .C_FIXED     (C_FIXED),
    .C_STEP      (C_STEP),
    .OFFSET      (OFFSET),
    .INPUT_RATIO (RATIO),
    .SEED        (SEED)
  ) loop (
    .clk      (clk),
    .rst_int  (rst_int),
    .run      (run),
    .rep_rst  (rep_rst),
    .rep_int  (rep_int),
    .rep_conn (rep_conn),
    .swap     (swap),
    .cal_en   (cal_en),
    .trim     (trim),
    .bit_d    (bit_d)
  );

  task automatic fail(input string message);
    failures++;
    $display("FAIL %s: %s", NAME, message);
  endtask

  // CODE UPDATE AGAINST REPLICA RESET
  // A new code must reach the capacitors in a clock in which the replica is held in reset,
  // so that the reset clears the charge of every newly switched segment.
  logic [4:0] trim_before;
  logic       done_before;
  int         integrate_clocks = 0;

  always @(posedge clk) begin
    #1;
    if (cal_en && trim !== trim_before && !loop.rep_rst_v)
      fail($sformatf("trim moved from %0d to %0d outside the replica reset", trim_before, trim));
    if (cal_done && done_before && trim !== trim_before)
      fail("trim moved after cal_done");
    if (loop.rep_int_v) integrate_clocks++;
    if (loop.rep_int_v && (loop.rep_rst_v || loop.rep_conn_v))
      fail("replica integrates while in reset or connected");
    trim_before = trim;
    done_before = cal_done;
  end

  // SEQUENCE
  task automatic release_and_wait(output int clocks);
    @(negedge clk);
    #(PERIOD_NS / 2 - 20.0) rst_n = 1'b1;      // 20 ns before the edge
    clocks = 0;
    while (!cal_done && clocks < 2 * CAL_LIMIT) begin
      @(posedge clk);
      clocks++;
      #1;
    end
  endtask

  initial begin
    int clocks;
    int first, second;
    int ones;
    real density;
    failures = 0;
    finished = 1'b0;

    if (EXPECT_CODE != loop.ideal_code())
      fail($sformatf("case table expects %0d, model's ideal code is %0d", EXPECT_CODE, loop.ideal_code()));

    repeat (3) @(posedge clk);

    // reset in the middle of a search
    if (RESET_AT > 0) begin
      @(negedge clk);
      rst_n = 1'b1;
      repeat (RESET_AT) @(posedge clk);
      #7 rst_n = 1'b0;
      #5;
      if (cal_done !== 1'b0 || trim !== MID_CODE || rep_rst !== 1'b1 || rep_int !== 1'b0 ||
          rep_conn !== 1'b0 || swap !== 1'b0 || cal_en !== 1'b0 || run !== 1'b0 || rst_int !== 1'b1)
        fail("outputs not at their reset values while rst_n is low");
      repeat (2) @(posedge clk);
    end

    integrate_clocks = 0;
    release_and_wait(clocks);
    if (!cal_done) fail($sformatf("cal_done not reached in %0d clocks", clocks));
    else if (clocks > CAL_LIMIT) fail($sformatf("cal_done after %0d clocks, limit %0d", clocks, CAL_LIMIT));
    $display("%s: cal_done after %0d clocks, first search %0d, trim %0d, ideal %0d (position %.2f)", NAME,
             clocks, dut.code_first, trim, loop.ideal_code(), loop.ideal_position());

    first  = loop.search_code(1.0);
    second = loop.search_code(-1.0);
    if (dut.code_first !== first[4:0])
      fail($sformatf("first search ended at %0d, model gives %0d", dut.code_first, first));
    if (trim !== 5'((first + second) / 2) && trim !== 5'((first + second + 1) / 2))
      fail($sformatf("trim %0d is not the mean of %0d and %0d", trim, first, second));
    if (trim > EXPECT_CODE + TOLERANCE || trim + TOLERANCE < EXPECT_CODE)
      fail($sformatf("trim %0d, expected %0d within %0d", trim, EXPECT_CODE, TOLERANCE));
    if (integrate_clocks != 20)
      fail($sformatf("replica integrated for %0d clocks in two searches, 20 expected", integrate_clocks));

    // conversion
    repeat (SETTLE) @(posedge clk);
    ones = 0;
    repeat (WINDOW) begin
      @(posedge clk);
      #1;
      ones += dout;
      if (run !== 1'b1 || rst_int !== 1'b0 || cal_en !== 1'b0 || rep_int !== 1'b0 || rep_conn !== 1'b0 ||
          swap !== 1'b0)
        fail("controls not in conversion after cal_done");
    end
    density = 2.0 * ones / WINDOW - 1.0;
    if (density > RATIO + 0.02 || density < RATIO - 0.02)
      fail($sformatf("dout density %.4f, input ratio %.4f", density, RATIO));

    finished = 1'b1;
  end

endmodule


module cal_bench;

  localparam real PERIOD_NS = 62.5;
  localparam int  CASES = 9;

  logic clk = 1'b0;
  always #(PERIOD_NS / 2) clk = !clk;

  int   failures [CASES];
  logic finished [CASES];

  // CASES
  // Positions are in main trim codes; a position 0.1 from a half code checks that each search
  // rounds through the replica's half-step smaller capacitor.
  cal_case #(.NAME("low end"),       .POSITION(2.0),  .EXPECT_CODE(2))
    low_end (.clk(clk), .failures(failures[0]), .finished(finished[0]));
  cal_case #(.NAME("nominal"),       .POSITION(14.0), .EXPECT_CODE(14), .RATIO(0.25))
    nominal (.clk(clk), .failures(failures[1]), .finished(finished[1]));
  cal_case #(.NAME("high end"),      .POSITION(27.0), .EXPECT_CODE(27), .RATIO(-0.25))
    high_end (.clk(clk), .failures(failures[2]), .finished(finished[2]));
  cal_case #(.NAME("below half"),    .POSITION(9.4),  .EXPECT_CODE(9))
    below_half (.clk(clk), .failures(failures[3]), .finished(finished[3]));
  cal_case #(.NAME("above half"),    .POSITION(9.6),  .EXPECT_CODE(10))
    above_half (.clk(clk), .failures(failures[4]), .finished(finished[4]));
  cal_case #(.NAME("odd code"),      .POSITION(21.1), .EXPECT_CODE(21), .RATIO(0.1))
    odd_code (.clk(clk), .failures(failures[5]), .finished(finished[5]));
  cal_case #(.NAME("offset high"),   .POSITION(17.3), .EXPECT_CODE(17), .TOLERANCE(1), .OFFSET(0.3e-6))
    offset_high (.clk(clk), .failures(failures[6]), .finished(finished[6]));
  cal_case #(.NAME("offset low"),    .POSITION(6.7),  .EXPECT_CODE(7),  .TOLERANCE(1), .OFFSET(-0.3e-6))
    offset_low (.clk(clk), .failures(failures[7]), .finished(finished[7]));
  cal_case #(.NAME("reset mid-search"), .POSITION(5.0), .EXPECT_CODE(5), .RESET_AT(40), .SEED(3))
    reset_mid (.clk(clk), .failures(failures[8]), .finished(finished[8]));

  // RESULT
  initial begin
    int total;
    int done;
    done = 0;
    repeat (2000) begin
      @(posedge clk);
      done = 0;
      foreach (finished[index]) done += finished[index];
      if (done == CASES) break;
    end
    total = 0;
    foreach (failures[index]) total += failures[index];
    total += CASES - done;
    if (done != CASES) $display("FAIL %0d cases did not finish", CASES - done);
    $display("bench_failures = %0d", total);
    $display("logic bench finished");
    $finish;
  end

endmodule
