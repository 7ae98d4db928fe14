// Start-up calibration of the integrator capacitor trim against the replica quad cell.

`timescale 1ns / 1ps

module rontemp_cal (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       bit_in,     // retimed comparator decision
  output logic       rst_int,    // main integrators held in reset
  output logic       run,        // conversion running, comparator DAC copy on
  output logic       rep_rst,
  output logic       rep_int,
  output logic       rep_conn,
  output logic       swap,
  output logic       cal_en,
  output logic [4:0] trim,
  output logic       cal_done,
  output logic       dout
);

  // Each trial has six phases: reset, reset, integrate, integrate, precharge,
  // compare. The window controls are retimed by one clock in the vdd domain and
  // the decision returns through the comparator's flip-flop, so a trial's
  // decision is read at the end of the next trial's second reset phase. The new
  // code then reaches the capacitors while that trial's reset is still on.
  localparam logic [2:0] READ_PHASE = 3'd1;
  localparam logic [2:0] LAST_PHASE = 3'd5;
  localparam logic [2:0] MSB        = 3'd4;
  localparam logic [4:0] MID_CODE   = 5'b10000;

  logic [1:0] rst_sync;
  logic       rst_n_int;

  // SEQUENCE STATE
  logic       running, running_next;
  logic       search, search_next;        // second search, comparator inputs swapped
  logic       readback, readback_next;    // last slot, only reads the final decision
  logic [2:0] bit_index, bit_index_next;
  logic [2:0] phase, phase_next;
  logic       done_next;

  logic       tried;                      // a decision is on its way back
  logic [2:0] tried_bit;
  logic       tried_swapped;

  logic [4:0] code;
  logic [4:0] code_first;
  logic [4:0] resolved;
  logic [4:0] code_mean;
  logic       read_now;

  // RESET SYNCHRONISER
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) rst_sync <= 2'b00;
    else        rst_sync <= {rst_sync[0], 1'b1};
  end

  assign rst_n_int = rst_sync[1];

  // NEXT STATE
  always_comb begin
    running_next   = running;
    search_next    = search;
    readback_next  = readback;
    bit_index_next = bit_index;
    phase_next     = phase;
    done_next      = cal_done;
    if (!running && !cal_done) begin
      running_next   = 1'b1;
      search_next    = 1'b0;
      readback_next  = 1'b0;
      bit_index_next = MSB;
      phase_next     = 3'd0;
    end else if (running) begin
      if (readback && phase == READ_PHASE) begin
        running_next = 1'b0;
        done_next    = 1'b1;
      end else if (phase == LAST_PHASE) begin
        phase_next = 3'd0;
        if (bit_index != 3'd0) begin
          bit_index_next = bit_index - 3'd1;
        end else if (!search) begin
          search_next    = 1'b1;
          bit_index_next = MSB;
        end else begin
          readback_next = 1'b1;
        end
      end else begin
        phase_next = phase + 3'd1;
      end
    end
  end

  // DECISION OF THE PREVIOUS TRIAL
  // bit_in high means the replica current is above I_ref/2, so the gain is
  // high and the capacitor must grow; the swapped search sees it inverted.
  always_comb begin
    resolved = code;
    if (!(bit_in ^ tried_swapped)) resolved[tried_bit] = 1'b0;
  end

  assign code_mean = 5'(({1'b0, code_first} + {1'b0, resolved} + 6'd1) >> 1);
  assign read_now = running && tried && phase == READ_PHASE;

  always_ff @(posedge clk or negedge rst_n_int) begin
    if (!rst_n_int) begin
      running       <= 1'b0;
      search        <= 1'b0;
      readback      <= 1'b0;
      bit_index     <= MSB;
      phase         <= 3'd0;
      cal_done      <= 1'b0;
      tried         <= 1'b0;
      tried_bit     <= 3'd0;
      tried_swapped <= 1'b0;
      code          <= MID_CODE;
      code_first    <= 5'd0;
    end else begin
      running   <= running_next;
      search    <= search_next;
      readback  <= readback_next;
      bit_index <= bit_index_next;
      phase     <= phase_next;
      cal_done  <= done_next;

      if (running && phase == LAST_PHASE) begin
        tried         <= 1'b1;
        tried_bit     <= bit_index;
        tried_swapped <= search;
      end

      // the trim is the rounded mean of the two searches
      if (read_now) begin
        if (readback) begin
          code <= code_mean;
        end else if (search && !tried_swapped) begin
          code_first <= resolved;
          code       <= MID_CODE;
        end else begin
          code            <= resolved;
          code[bit_index] <= 1'b1;
        end
      end
    end
  end

  assign trim = code;

  // CONTROLS
  // Registered from the next state, so each is clean for whole clocks.
  // cal_en is high in reset so that the replica's bias, dump node and I_ref/2 copies have
  // settled before the first trial; it took about eight clocks after release.
  always_ff @(posedge clk or negedge rst_n_int) begin
    if (!rst_n_int) begin
      rst_int  <= 1'b1;
      run      <= 1'b0;
      rep_rst  <= 1'b1;
      rep_int  <= 1'b0;
      rep_conn <= 1'b0;
      swap     <= 1'b0;
      cal_en   <= 1'b1;
      dout     <= 1'b0;
    end else begin
      rst_int  <= !done_next;
      run      <= done_next;
      cal_en   <= !done_next;
      rep_rst  <= !running_next || readback_next || phase_next < 3'd2;
      rep_int  <= running_next && !readback_next && (phase_next == 3'd2 || phase_next == 3'd3);
      rep_conn <= running_next && !readback_next && phase_next >= 3'd4;
      swap     <= running_next && !readback_next && search_next;
      dout     <= cal_done && bit_in;
    end
  end

endmodule
