// Reset test of dabtag_ctrl: no output bit may be unknown once reset is asserted

`timescale 1ns / 1ps

module dabtag_ctrl_reset_tb #(
  parameter int ROWS = 16
);

  localparam real PERIOD = 10.0;
  localparam int  RESET_CYCLES = 4;
  localparam int  TEST_CYCLES = 37;
  localparam int  ROW_BITS = $clog2(ROWS);

  localparam logic [1:0] OP_WRITE_ALL = 2'd0;
  localparam logic [1:0] OP_WRITE     = 2'd1;
  localparam logic [1:0] OP_SEARCH    = 2'd2;
  localparam logic [1:0] OP_TEST      = 2'd3;

  logic                clk;
  logic                rst_n;
  logic                req_valid;
  logic [1:0]          req_op;
  logic [ROW_BITS-1:0] req_row;
  logic [15:0]         req_data;
  logic [ROWS - 1:0]   speed;
  logic [ROWS - 1:0]   mn, mt;
  logic [ROWS - 1:0]   array_mn, array_mt;
  bit                  unknown_inputs;

  logic                se, we, test;
  logic [15:0]         k, d;
  logic [ROWS - 1:0]   wsel;
  logic [ROWS - 1:0]   match, speed_word, fail_word;
  logic                hit, match_valid, test_done, ready;

  bit          checking;
  int          checks;
  int          unknown_outputs;
  int          match_results;
  bit          test_seen;

  dabtag_ctrl #(.ROWS(ROWS)) dut (
    .clk, .rst_n, .req_valid, .req_op, .req_row, .req_data, .speed, .mn, .mt,
    .se, .we, .test, .k, .d, .wsel,
    .match, .hit, .match_valid, .speed_word, .fail_word, .test_done, .ready
  );

  cam_array_model #(.ROWS(ROWS)) array (
    .clk, .se, .we, .test, .k, .d, .wsel, .mn(array_mn), .mt(array_mt)
  );

  // MN and MT stay unknown through reset whatever the model says
  assign mn = unknown_inputs ? 'x : array_mn;
  assign mt = unknown_inputs ? 'x : array_mt;

  // every output bit, counted one at a time below because Icarus gets
  // $isunknown wrong on a word this wide
  localparam int OUTPUT_BITS = 39 + 4 * ROWS;
  wire [OUTPUT_BITS - 1:0] outputs = {se, we, test, k, d, wsel, match, hit, match_valid,
                                      speed_word, fail_word, test_done, ready};

  function automatic int count_unknown();
    count_unknown = 0;
    for (int bit_index = 0; bit_index < OUTPUT_BITS; bit_index++)
      if (outputs[bit_index] !== 1'b0 && outputs[bit_index] !== 1'b1)
        count_unknown++;
  endfunction

  // one check 1 ns after every clock edge from the assertion of reset on
  always @(clk) begin
    if (checking) begin
      int unknown;
      #1.0;
      unknown = count_unknown();
      checks++;
      unknown_outputs += unknown;
      if (unknown != 0)
        $display("%0d unknown output bits at %0.1f ns, rst_n %b", unknown, $realtime, rst_n);
    end
  end

  always @(negedge clk) begin
    #0.1;
    if (match_valid === 1'b1)
      match_results++;
    if (test === 1'b1)
      test_seen = 1'b1;
  end

  task automatic send(input logic [1:0] op, input logic [ROW_BITS-1:0] row, input logic [15:0] data);
    req_op    <= op;
    req_row   <= row;
    req_data  <= data;
    req_valid <= 1'b1;
    do @(negedge clk); while (!ready);
    req_valid <= 1'b0;
  endtask

  initial begin
    #(PERIOD * 200);
    $fatal(1, "reset test timed out");
  end

  // Clocking through: at the release every input is idle and known, MN and MT
  // come from the array model, and the controller then writes each row, writes
  // all rows, searches, runs test mode with a search queued and searches again
  // with the new speed word fused. By then every register of the controller
  // has been loaded at least once after reset, including the test sequencer,
  // SPEED_WORD, FAIL_WORD and TEST_DONE.
  initial begin
    checking        = 1'b0;
    checks          = 0;
    unknown_outputs = 0;
    match_results   = 0;
    test_seen       = 1'b0;

    // power-up: the clock and every input unknown
    clk            = 1'bx;
    rst_n          = 1'bx;
    unknown_inputs = 1'b1;
    req_valid      = 1'bx;
    req_op         = 'x;
    req_row        = 'x;
    req_data       = 'x;
    speed          = 'x;
    #2.0;

    rst_n    = 1'b0;
    checking = 1'b1;
    #3.0;

    // clock starts inside reset, low (precharge) first, inputs still unknown
    clk = 1'b0;
    fork
      forever #(PERIOD / 2) clk = ~clk;
    join_none
    repeat (RESET_CYCLES) @(negedge clk);

    // idle inputs at this falling edge, release in the middle of the high phase
    unknown_inputs = 1'b0;
    req_valid      = 1'b0;
    req_op         = '0;
    req_row        = '0;
    req_data       = '0;
    speed          = '0;
    @(posedge clk);
    #(PERIOD / 4);
    rst_n = 1'b1;
    @(negedge clk);
    @(negedge clk);

    for (int row = 0; row < ROWS; row++)
      send(OP_WRITE, row, 16'h1111 * row ^ 16'h5a3c);
    send(OP_SEARCH, 0, 16'h1111 * 3 ^ 16'h5a3c);
    send(OP_WRITE_ALL, 0, 16'h0ff0);
    send(OP_SEARCH, 0, 16'h0ff0);

    send(OP_TEST, 0, 16'h5a3c);
    send(OP_SEARCH, 0, 16'ha5c3);
    repeat (3) @(negedge clk);

    speed = speed_word;
    send(OP_SEARCH, 0, 16'h5a3c);
    repeat (4) @(negedge clk);
    checking = 1'b0;
    #(PERIOD);

    // a clock-through that did not reach every register is a failed run
    if (!test_seen || test_done !== 1'b1)
      $fatal(1, "test mode did not run to TEST_DONE");
    if (match_results != 4)
      $fatal(1, "%0d MATCH_VALID pulses, expected 4", match_results);
    if (checks < 2 * (RESET_CYCLES + TEST_CYCLES + 25))
      $fatal(1, "only %0d checks", checks);

    // The 16-row figure keeps its name, which the locked limits read.
    $display("%0d checks of %0d output bits at %0d rows", checks, OUTPUT_BITS, ROWS);
    if (ROWS == 16)
      $display("unknown_outputs = %0d", unknown_outputs);
    else
      $display("unknown_outputs_rows%0d = %0d", ROWS, unknown_outputs);
    $finish(0);
  end

endmodule
