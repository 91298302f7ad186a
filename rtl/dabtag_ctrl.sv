// DABTAG controller: mission writes and searches, and the production test that
// finds slow rows. Every register changes on the falling edge of CLK, where we
// sample MN and MT of the evaluate phase that just ended and launch the next
// operation, so the macro inputs hold through the next precharge and evaluate
// phases. The rising edge is never used, since MN and MT settle only at the
// strobes, 0.7 to 2.7 ns after it. Test mode block-writes ~P and P, searches P
// with each bit inverted and P itself, repeats this with ~P, and flags in
// SPEED_WORD the rows whose two strobes disagree in any of these searches and
// in FAIL_WORD the rows whose late strobe is wrong. ROWS sets the width of
// every row-wide port and word, 16 for the macro and 32 for the bank.

`timescale 1ns / 1ps

module dabtag_ctrl #(
  parameter int ROWS = 16
) (
  input  logic                      clk,
  input  logic                      rst_n,

  input  logic                      req_valid,
  input  logic [1:0]                req_op,
  input  logic [$clog2(ROWS) - 1:0] req_row,
  input  logic [15:0]               req_data,
  input  logic [ROWS - 1:0]         speed,

  input  logic [ROWS - 1:0]         mn,
  input  logic [ROWS - 1:0]         mt,

  output logic                      se,
  output logic                      we,
  output logic                      test,
  output logic [15:0]               k,
  output logic [15:0]               d,
  output logic [ROWS - 1:0]         wsel,

  output logic [ROWS - 1:0]         match,
  output logic                      hit,
  output logic                      match_valid,
  output logic [ROWS - 1:0]         speed_word,
  output logic [ROWS - 1:0]         fail_word,
  output logic                      test_done,
  output logic                      ready
);

  // row count
  if (ROWS != 16 && ROWS != 32) begin : unsupported_rows
    $error("dabtag_ctrl: ROWS must be 16 or 32");
  end

  localparam logic [1:0] OP_WRITE_ALL = 2'd0;
  localparam logic [1:0] OP_WRITE     = 2'd1;
  localparam logic [1:0] OP_SEARCH    = 2'd2;
  localparam logic [1:0] OP_TEST      = 2'd3;

  // Test sequence: step 0 writes ~P, step 1 writes P, steps 2..17 search P with
  // bit (step - 2) inverted, step 18 searches P. The complement half needs no
  // second write of P, since the rows already hold it: step 19 writes ~P,
  // steps 20..35 search ~P with bit (step - 20) inverted, step 36 searches ~P.
  localparam logic [5:0] TEST_STEPS = 6'd37;
  localparam logic [5:0] HALF       = 6'd19;

  // what the evaluate phase that ends at the next falling edge is doing
  typedef enum logic [1:0] {
    RESULT_NONE,
    RESULT_MISSION,
    RESULT_SINGLE_BIT,
    RESULT_FULL_MATCH
  } result_t;

  logic        testing;
  logic [5:0]  step;
  logic [15:0] pattern;
  result_t     pending;

  logic [5:0]  half_step;
  logic [15:0] half_pattern;
  logic        launch_se, launch_we, launch_test;
  logic [15:0] launch_k, launch_d;
  logic [ROWS - 1:0] launch_wsel;
  result_t     launch_result;

  assign ready = !testing;
  assign hit   = |match;

  // operation for the coming cycle
  always_comb begin
    launch_se     = 1'b0;
    launch_we     = 1'b0;
    launch_test   = 1'b0;
    launch_k      = '0;
    launch_d      = '0;
    launch_wsel   = '0;
    launch_result = RESULT_NONE;
    half_step     = '0;
    half_pattern  = '0;

    if (testing && step < TEST_STEPS) begin
      launch_test  = 1'b1;
      half_step    = (step < HALF) ? step : step - HALF + 6'd1;
      half_pattern = (step < HALF) ? pattern : ~pattern;

      if (half_step == 6'd0 || half_step == 6'd1) begin
        // block writes of the complement, then of the half pattern
        launch_we   = 1'b1;
        launch_wsel = '1;
        launch_d    = (half_step == 6'd0) ? ~half_pattern : half_pattern;
      end else begin
        launch_se = 1'b1;
        if (half_step == 6'd18) begin
          launch_k      = half_pattern;
          launch_result = RESULT_FULL_MATCH;
        end else begin
          launch_k      = half_pattern ^ (16'd1 << (half_step - 6'd2));
          launch_result = RESULT_SINGLE_BIT;
        end
      end
    end else if (!testing && req_valid) begin
      case (req_op)
        OP_WRITE_ALL: begin
          // one data word into every row at once, as the block writes of test mode
          launch_we   = 1'b1;
          launch_wsel = '1;
          launch_d    = req_data;
        end
        OP_WRITE: begin
          launch_we   = 1'b1;
          launch_wsel = ROWS'(1) << req_row;
          launch_d    = req_data;
        end
        OP_SEARCH: begin
          launch_se     = 1'b1;
          launch_k      = req_data;
          launch_result = RESULT_MISSION;
        end
        OP_TEST: begin
          // step 0 of the test, launched as the request is taken
          launch_test = 1'b1;
          launch_we   = 1'b1;
          launch_wsel = '1;
          launch_d    = ~req_data;
        end
      endcase
    end
  end

  // launch
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      se      <= 1'b0;
      we      <= 1'b0;
      test    <= 1'b0;
      k       <= '0;
      d       <= '0;
      wsel    <= '0;
      pending <= RESULT_NONE;
    end else begin
      se      <= launch_se;
      we      <= launch_we;
      test    <= launch_test;
      k       <= launch_k;
      d       <= launch_d;
      wsel    <= launch_wsel;
      pending <= launch_result;
    end
  end

  // test sequencer
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      testing   <= 1'b0;
      step      <= '0;
      pattern   <= '0;
      test_done <= 1'b0;
    end else if (testing) begin
      // the last step's result is sampled at the edge after its launch
      if (step == TEST_STEPS) begin
        testing   <= 1'b0;
        test_done <= 1'b1;
      end else begin
        step <= step + 6'd1;
      end
    end else if (req_valid && req_op == OP_TEST) begin
      testing   <= 1'b1;
      step      <= 6'd1;
      pattern   <= req_data;
      test_done <= 1'b0;
    end
  end

  // sample MN and MT of the evaluate phase that just ended
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      match       <= '0;
      match_valid <= 1'b0;
      speed_word  <= '0;
      fail_word   <= '0;
    end else begin
      match_valid <= 1'b0;

      case (pending)
        RESULT_MISSION: begin
          match       <= (mt & speed) | (mn & ~speed);
          match_valid <= 1'b1;
        end
        RESULT_SINGLE_BIT: begin
          speed_word <= speed_word | (mn ^ mt);
          fail_word  <= fail_word | mt;
        end
        RESULT_FULL_MATCH: begin
          // a row whose normal amplifier misreads its own pattern is moved
          // to the late strobe too
          speed_word <= speed_word | (mn ^ mt);
          fail_word  <= fail_word | ~mt;
        end
        default: ;
      endcase

      // a new test starts from clean words
      if (!testing && req_valid && req_op == OP_TEST) begin
        speed_word <= '0;
        fail_word  <= '0;
      end
    end
  end

endmodule
