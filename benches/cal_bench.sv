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
  parameter int    SEED        = 1,
  parameter real   DUTY        = 0.5,     // high time of clk over its period
  parameter real   DECIDE_NS   = 15.0     // comparator's design target at ss_cold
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
    .SEED        (SEED),
    .DECIDE_NS   (DECIDE_NS)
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

  string label;
  initial label = $sformatf("%s, %0d %% duty", NAME, int'(DUTY * 100.0));

  task automatic fail(input string message);
    failures++;
    $display("FAIL %s: %s", label, message);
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
    #((1.0 - DUTY) * PERIOD_NS - 20.0) rst_n = 1'b1;      // 20 ns before the edge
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
          rep_conn !== 1'b0 || swap !== 1'b0 || cal_en !== 1'b1 || run !== 1'b0 || rst_int !== 1'b1)
        fail("outputs not at their reset values while rst_n is low");
      repeat (2) @(posedge clk);
    end

    integrate_clocks = 0;
    release_and_wait(clocks);
    if (!cal_done) fail($sformatf("cal_done not reached in %0d clocks", clocks));
    else if (clocks > CAL_LIMIT) fail($sformatf("cal_done after %0d clocks, limit %0d", clocks, CAL_LIMIT));
    $display("%s: cal_done after %0d clocks, first search %0d, trim %0d, ideal %0d (position %.2f)", label,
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


// Every case on a clock of one duty.
module cal_set #(
  parameter real DUTY = 0.5
) (
  output int failures,
  output int clip_failures,
  output int finished
);

  localparam real PERIOD_NS = 62.5;
  localparam int  CASES = 9;
  localparam int  CLIP_CASES = 4;

  logic clk = 1'b0;
  always begin
    #((1.0 - DUTY) * PERIOD_NS) clk = 1'b1;
    #(DUTY * PERIOD_NS) clk = 1'b0;
  end

  int   case_failures [CASES + CLIP_CASES];
  logic case_finished [CASES + CLIP_CASES];

  // CASES
  // Positions are in main trim codes; a position 0.1 from a half code checks that each search
  // rounds through the replica's half-step smaller capacitor.
  cal_case #(.NAME("low end"),       .POSITION(2.0),  .EXPECT_CODE(2), .DUTY(DUTY))
    low_end (.clk(clk), .failures(case_failures[0]), .finished(case_finished[0]));
  cal_case #(.NAME("nominal"),       .POSITION(14.0), .EXPECT_CODE(14), .RATIO(0.25), .DUTY(DUTY))
    nominal (.clk(clk), .failures(case_failures[1]), .finished(case_finished[1]));
  cal_case #(.NAME("high end"),      .POSITION(27.0), .EXPECT_CODE(27), .RATIO(-0.25), .DUTY(DUTY))
    high_end (.clk(clk), .failures(case_failures[2]), .finished(case_finished[2]));
  cal_case #(.NAME("below half"),    .POSITION(9.4),  .EXPECT_CODE(9), .DUTY(DUTY))
    below_half (.clk(clk), .failures(case_failures[3]), .finished(case_finished[3]));
  cal_case #(.NAME("above half"),    .POSITION(9.6),  .EXPECT_CODE(10), .DUTY(DUTY))
    above_half (.clk(clk), .failures(case_failures[4]), .finished(case_finished[4]));
  cal_case #(.NAME("odd code"),      .POSITION(21.1), .EXPECT_CODE(21), .RATIO(0.1), .DUTY(DUTY))
    odd_code (.clk(clk), .failures(case_failures[5]), .finished(case_finished[5]));
  cal_case #(.NAME("offset high"),   .POSITION(17.3), .EXPECT_CODE(17), .TOLERANCE(1), .OFFSET(0.3e-6),
             .DUTY(DUTY))
    offset_high (.clk(clk), .failures(case_failures[6]), .finished(case_finished[6]));
  cal_case #(.NAME("offset low"),    .POSITION(6.7),  .EXPECT_CODE(7),  .TOLERANCE(1), .OFFSET(-0.3e-6),
             .DUTY(DUTY))
    offset_low (.clk(clk), .failures(case_failures[7]), .finished(case_finished[7]));
  cal_case #(.NAME("reset mid-search"), .POSITION(5.0), .EXPECT_CODE(5), .RESET_AT(40), .SEED(3),
             .DUTY(DUTY))
    reset_mid (.clk(clk), .failures(case_failures[8]), .finished(case_finished[8]));

  // OFFSET AT THE ENDS OF THE TRIM
  // With 0.4 uA of offset a search would need about five codes beyond the two spare ones, so
  // one search clips at 0 or 31. These are counted apart from the cases above.
  cal_case #(.NAME("clip low end, +0.4 uA"),  .POSITION(2.0),  .EXPECT_CODE(2),  .TOLERANCE(1),
             .OFFSET(0.4e-6),  .DUTY(DUTY), .SEED(5))
    clip_low_plus (.clk(clk), .failures(case_failures[9]), .finished(case_finished[9]));
  cal_case #(.NAME("clip low end, -0.4 uA"),  .POSITION(2.0),  .EXPECT_CODE(2),  .TOLERANCE(1),
             .OFFSET(-0.4e-6), .DUTY(DUTY), .SEED(6))
    clip_low_minus (.clk(clk), .failures(case_failures[10]), .finished(case_finished[10]));
  cal_case #(.NAME("clip high end, +0.4 uA"), .POSITION(29.0), .EXPECT_CODE(29), .TOLERANCE(1),
             .OFFSET(0.4e-6),  .DUTY(DUTY), .SEED(7))
    clip_high_plus (.clk(clk), .failures(case_failures[11]), .finished(case_finished[11]));
  cal_case #(.NAME("clip high end, -0.4 uA"), .POSITION(29.0), .EXPECT_CODE(29), .TOLERANCE(1),
             .OFFSET(-0.4e-6), .DUTY(DUTY), .SEED(8))
    clip_high_minus (.clk(clk), .failures(case_failures[12]), .finished(case_finished[12]));

  // RESULT
  // A case that never finishes counts as one failure.
  always @(posedge clk) begin
    int total, clipped, done;
    total = 0;
    clipped = 0;
    done = 0;
    for (int index = 0; index < CASES + CLIP_CASES; index++) begin
      done += case_finished[index];
      if (index < CASES) total += case_failures[index] + !case_finished[index];
      else clipped += case_failures[index] + !case_finished[index];
    end
    failures = total;
    clip_failures = clipped;
    finished = done;
  end

endmodule


module cal_bench;

  localparam real PERIOD_NS = 62.5;
  localparam int  CASES_A_SET = 13;

  int failures_40, clip_failures_40, finished_40;
  int failures_60, clip_failures_60, finished_60;

  cal_set #(.DUTY(0.4)) duty_40 (.failures(failures_40), .clip_failures(clip_failures_40), .finished(finished_40));
  cal_set #(.DUTY(0.6)) duty_60 (.failures(failures_60), .clip_failures(clip_failures_60), .finished(finished_60));

  initial begin
    repeat (2000) begin
      #(PERIOD_NS);
      if (finished_40 == CASES_A_SET && finished_60 == CASES_A_SET) break;
    end
    #(PERIOD_NS);
    if (finished_40 + finished_60 != 2 * CASES_A_SET)
      $display("FAIL %0d cases did not finish", 2 * CASES_A_SET - finished_40 - finished_60);
    $display("bench_failures = %0d", failures_40 + failures_60);
    $display("offset_clip_failures = %0d", clip_failures_40 + clip_failures_60);
    $display("logic bench finished");
    $finish;
  end

endmodule
