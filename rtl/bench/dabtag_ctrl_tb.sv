// Self-checking testbench of dabtag_ctrl around the timed array model

`timescale 1ns / 1ps

module dabtag_ctrl_tb #(
  parameter int ROWS = 16
);

  localparam real PERIOD = 10.0;
  localparam int  TEST_CYCLES = 37;

  localparam logic [1:0] OP_WRITE_ALL = 2'd0;
  localparam logic [1:0] OP_WRITE     = 2'd1;
  localparam logic [1:0] OP_SEARCH    = 2'd2;
  localparam logic [1:0] OP_TEST      = 2'd3;

  typedef struct packed {
    logic        se;
    logic        we;
    logic        test;
    logic [15:0] k;
    logic [15:0] d;
    logic [ROWS - 1:0] wsel;
  } controls_t;

  localparam int ROW_BITS = $clog2(ROWS);

  logic                clk = 1'b0;
  logic                rst_n;
  logic                req_valid;
  logic [1:0]          req_op;
  logic [ROW_BITS-1:0] req_row;
  logic [15:0]         req_data;
  logic [ROWS - 1:0]   speed;
  logic [ROWS - 1:0]   mn, mt;

  logic                se, we, test;
  logic [15:0]         k, d;
  logic [ROWS - 1:0]   wsel;
  logic [ROWS - 1:0]   match, speed_word, fail_word;
  logic                hit, match_valid, test_done, ready;

  logic [ROWS - 1:0]   shadow_match;
  logic                shadow_valid;

  int                  failures;
  int                  posedges;
  int                  negedges;
  int                  match_results;
  logic [15:0]         tags [ROWS];

  int                  expected_cycles [$];
  // Icarus takes no queue of structs, so the controls queue as plain vectors
  logic [$bits(controls_t) - 1:0] expected_controls [$];
  logic [ROWS - 1:0]   expected_matches [$];
  logic [ROWS - 1:0]   shadow_expected [$];
  bit                  shadow_window;
  int                  shadow_results;
  int                  shadow_wrong;

  logic [ROWS - 1:0]   other_mn, other_mt;
  logic                other_se, other_we, other_test, other_ready;
  logic [15:0]         other_k, other_d;
  logic [ROWS - 1:0]   other_wsel;
  bit                  other_differs;
  integer              other_seed;

  // clock, low (precharge) first
  always #(PERIOD / 2) clk = ~clk;

  dabtag_ctrl #(.ROWS(ROWS)) dut (
    .clk, .rst_n, .req_valid, .req_op, .req_row, .req_data, .speed, .mn, .mt,
    .se, .we, .test, .k, .d, .wsel,
    .match, .hit, .match_valid, .speed_word, .fail_word, .test_done, .ready
  );

  cam_array_model #(.ROWS(ROWS)) array (
    .clk, .se, .we, .test, .k, .d, .wsel, .mn, .mt
  );

  // The same controller on the inverted clock samples MN and MT at the rising
  // edge, before the strobes, and must read the previous search. Its macro
  // outputs drive nothing.
  dabtag_ctrl #(.ROWS(ROWS)) wrong_edge (
    .clk(~clk), .rst_n, .req_valid, .req_op, .req_row, .req_data, .speed, .mn, .mt,
    .se(), .we(), .test(), .k(), .d(), .wsel(),
    .match(shadow_match), .hit(), .match_valid(shadow_valid),
    .speed_word(), .fail_word(), .test_done(), .ready()
  );

  // The same controller fed the same requests but random MN and MT. Its
  // outputs toward the macro, and READY, must follow the DUT's at every
  // moment, because the trim benches make their stimulus in a first pass
  // with no array behind the controller.
  dabtag_ctrl #(.ROWS(ROWS)) other_readings (
    .clk, .rst_n, .req_valid, .req_op, .req_row, .req_data, .speed,
    .mn(other_mn), .mt(other_mt),
    .se(other_se), .we(other_we), .test(other_test), .k(other_k), .d(other_d),
    .wsel(other_wsel),
    .match(), .hit(), .match_valid(), .speed_word(), .fail_word(),
    .test_done(), .ready(other_ready)
  );

  // helpers

  task automatic check(input bit ok, input string what);
    if (!ok) begin
      failures++;
      $display("check failed at %0.1f ns: %s", $realtime, what);
    end
  endtask

  function automatic logic [ROWS - 1:0] true_match(input logic [15:0] key);
    for (int row = 0; row < ROWS; row++)
      true_match[row] = tags[row] == key;
  endfunction

  // MATCH that the controller must return, from what each amplifier of the
  // model reads and the fuses
  function automatic logic [ROWS - 1:0] read_match(input logic [15:0] key,
                                                   input logic [ROWS - 1:0] fuses);
    for (int row = 0; row < ROWS; row++)
      read_match[row] = fuses[row] ? array.late_reads_match(row, tags[row], key)
                                   : array.normal_reads_match(row, tags[row], key);
  endfunction

  function automatic controls_t idle_controls();
    return '0;
  endfunction

  // The faults below and their messages name rows of the 16-row macro. At 32 rows row r
  // moves to 2r + 1, so that the faults reach both halves of every row-wide word.
  function automatic int spot(input int row);
    return ROWS == 16 ? row : 2 * row + 1;
  endfunction

  function automatic logic [ROWS - 1:0] row_bit(input int row);
    return ROWS'(1) << spot(row);
  endfunction

  // Presents a request at the current falling edge and returns at the edge
  // that takes it, with the controls that the next evaluate phase must see.
  task automatic send(input logic [1:0] op, input logic [ROW_BITS-1:0] row,
                      input logic [15:0] data);
    controls_t launched;

    req_op    <= op;
    req_row   <= row;
    req_data  <= data;
    req_valid <= 1'b1;
    do @(negedge clk); while (!ready);
    req_valid <= 1'b0;

    launched = '0;
    if (op == OP_WRITE) begin
      launched.we   = 1'b1;
      launched.d    = data;
      launched.wsel = ROWS'(1) << row;
    end else if (op == OP_WRITE_ALL) begin
      launched.we   = 1'b1;
      launched.d    = data;
      launched.wsel = '1;
    end else if (op == OP_SEARCH) begin
      launched.se = 1'b1;
      launched.k  = data;
    end
    if (op != OP_TEST) begin
      expected_cycles.push_back(posedges + 1);
      expected_controls.push_back(launched);
    end
  endtask

  task automatic write_row(input logic [ROW_BITS-1:0] row, input logic [15:0] data);
    send(OP_WRITE, row, data);
    tags[row] = data;
  endtask

  task automatic search(input logic [15:0] key, input logic [ROWS - 1:0] expected);
    expected_matches.push_back(expected);
    if (shadow_window)
      shadow_expected.push_back(expected);
    send(OP_SEARCH, 0, key);
  endtask

  task automatic idle(input int cycles);
    repeat (cycles) @(negedge clk);
  endtask

  task automatic write_all();
    for (int row = 0; row < ROWS; row++)
      write_row(row, 16'h1111 * row ^ 16'h5a3c);
  endtask

  // Every stored tag, every tag with each bit inverted, and a few others,
  // under the present fuses. With repaired set every answer must be right,
  // otherwise some must be wrong, to show that the fault reaches use.
  task automatic search_all(input bit repaired, input string what);
    logic [15:0]       keys [$];
    logic [ROWS - 1:0] expected;
    int                wrong;

    for (int row = 0; row < ROWS; row++) begin
      keys.push_back(tags[row]);
      for (int column = 0; column < 16; column++)
        keys.push_back(tags[row] ^ (16'd1 << column));
    end
    keys.push_back(16'h0000);
    keys.push_back(16'hffff);
    keys.push_back(16'hbeef);

    wrong = 0;
    foreach (keys[index]) begin
      expected = read_match(keys[index], speed);
      if (expected !== true_match(keys[index]))
        wrong++;
      search(keys[index], expected);
    end
    if (repaired)
      check(wrong == 0, $sformatf("%s: %0d searches wrong with SPEED %h", what, wrong, speed));
    else
      check(wrong > 0, $sformatf("%s: no search wrong with SPEED %h", what, speed));
  endtask

  task automatic drain();
    idle(2);
    check(expected_matches.size() == 0,
          $sformatf("%0d searches gave no MATCH_VALID", expected_matches.size()));
    expected_matches.delete();
  endtask

  // Runs test mode with pattern P, checks each of its cycles, and returns
  // the number of falling edges from the one that takes the request to the
  // one that raises TEST_DONE. With queue set a search of ~P is presented
  // from the edge that takes the test and must be taken once, after it.
  task automatic run_test(input logic [15:0] pattern, input bit queue,
                          output int cycles);
    controls_t   step;
    logic [15:0] half;
    int          start;
    int          results;

    send(OP_TEST, 0, pattern);
    start   = negedges;
    results = match_results;

    for (int index = 0; index < TEST_CYCLES; index++) begin
      step      = '0;
      step.test = 1'b1;
      if (index < 19) begin
        half = pattern;
      end else begin
        half = ~pattern;
      end
      if (index == 0 || index == 19) begin
        step.we   = 1'b1;
        step.wsel = '1;
        step.d    = ~pattern;
      end else if (index == 1) begin
        step.we   = 1'b1;
        step.wsel = '1;
        step.d    = pattern;
      end else if (index == 18 || index == 36) begin
        step.se = 1'b1;
        step.k  = half;
      end else begin
        step.se = 1'b1;
        step.k  = half ^ (16'd1 << (index < 19 ? index - 2 : index - 20));
      end
      expected_cycles.push_back(posedges + 1 + index);
      expected_controls.push_back(step);
    end

    for (int row = 0; row < ROWS; row++)
      tags[row] = ~pattern;

    fork
      if (queue)
        search(~pattern, read_match(~pattern, speed));
      begin
        #0.1;
        while (!test_done && negedges - start <= TEST_CYCLES + 5) begin
          check(!ready, "READY high in test mode");
          @(negedge clk);
          #0.1;
        end
        check(test_done, "test mode does not end");
        cycles = negedges - start;
        check(ready, "not ready after test mode");
      end
    join

    // the queued search's result is sampled at the edge after it is taken
    idle(2);
    check(match_results - results == (queue ? 1 : 0),
          $sformatf("%0d MATCH_VALID around a test with %0d search queued",
                    match_results - results, queue));
  endtask

  // runs a test and checks both words
  task automatic expect_words(input logic [15:0] pattern, input logic [ROWS - 1:0] speed_wanted,
                              input logic [ROWS - 1:0] fail_wanted, input string what);
    int cycles;
    run_test(pattern, 1'b0, cycles);
    check(cycles == TEST_CYCLES, $sformatf("%s: test mode took %0d cycles", what, cycles));
    check(speed_word === speed_wanted,
          $sformatf("%s: SPEED_WORD %h, expected %h", what, speed_word, speed_wanted));
    check(fail_word === fail_wanted,
          $sformatf("%s: FAIL_WORD %h, expected %h", what, fail_word, fail_wanted));
  endtask

  // a fault that the test repairs: wrong in use without the fuses, right with them
  task automatic check_repair(input string what);
    write_all();
    speed = '0;
    search_all(1'b0, {what, ", not fused"});
    drain();
    speed = speed_word;
    search_all(1'b1, {what, ", fused"});
    drain();
    speed = '0;
  endtask

  // monitors

  always @(posedge clk) posedges++;
  always @(negedge clk) negedges++;

  // every evaluate phase sees the controls that were launched for it
  always @(posedge clk) begin
    controls_t seen, wanted;
    seen   = '{se, we, test, k, d, wsel};
    wanted = idle_controls();
    while (expected_cycles.size() != 0 && expected_cycles[0] < posedges) begin
      void'(expected_cycles.pop_front());
      void'(expected_controls.pop_front());
      check(0, "a launch was skipped");
    end
    if (expected_cycles.size() != 0 && expected_cycles[0] == posedges) begin
      void'(expected_cycles.pop_front());
      wanted = expected_controls.pop_front();
    end
    if (rst_n === 1'b1)
      check(seen === wanted,
            $sformatf("controls se %b we %b test %b k %h d %h wsel %h, expected se %b we %b test %b k %h d %h wsel %h",
                      seen.se, seen.we, seen.test, seen.k, seen.d, seen.wsel,
                      wanted.se, wanted.we, wanted.test, wanted.k, wanted.d, wanted.wsel));
  end

  // macro inputs, TEST included, move only while CLK is low
  always @(se, we, test, k, d, wsel)
    if (clk === 1'b1)
      check(0, "a macro input moved while CLK was high");

  always @(negedge clk) begin
    #0.1;
    if (match_valid) begin
      match_results++;
      if (expected_matches.size() == 0) begin
        check(0, "MATCH_VALID without a search");
      end else begin
        logic [ROWS - 1:0] wanted;
        wanted = expected_matches.pop_front();
        check(match === wanted, $sformatf("MATCH %h, expected %h", match, wanted));
        check(hit === |wanted, $sformatf("HIT %b with MATCH %h", hit, wanted));
      end
    end
  end

  always @(negedge clk) begin
    if (shadow_window && shadow_valid && shadow_expected.size() != 0) begin
      shadow_results++;
      if (shadow_match !== shadow_expected.pop_front())
        shadow_wrong++;
    end
  end

  // random MN and MT, ten times a cycle
  initial begin
    other_seed = 1;
    #0.25;
    forever begin
      other_mn = $random(other_seed);
      other_mt = $random(other_seed);
      #1.0;
    end
  end

  // compared between the changes, one check a cycle
  initial begin
    #0.75;
    forever begin
      if ({se, we, test, k, d, wsel, ready}
          !== {other_se, other_we, other_test, other_k, other_d, other_wsel, other_ready})
        other_differs = 1'b1;
      #1.0;
    end
  end

  always @(posedge clk) begin
    if (rst_n === 1'b1)
      check(!other_differs, "outputs toward the macro or READY depend on MN or MT");
    other_differs = 1'b0;
  end

  initial begin
    #(PERIOD * 20000);
    $display("testbench timed out");
    $fatal(1);
  end

  // sequence

  initial begin
    int cycles;

    failures       = 0;
    shadow_window  = 1'b0;
    shadow_results = 0;
    shadow_wrong   = 0;
    for (int row = 0; row < ROWS; row++)
      tags[row] = '0;

    // reset
    rst_n     = 1'b0;
    req_valid = 1'b0;
    req_op    = '0;
    req_row   = '0;
    req_data  = '0;
    speed     = '0;
    idle(3);
    // Icarus gets $isunknown wrong on a word this wide, hence the reduction
    check((^{se, we, test, k, d, wsel, match, hit, match_valid, speed_word,
             fail_word, test_done, ready}) !== 1'bx,
          "an output is unknown in reset");
    check({se, we, test, k, d, wsel, match, match_valid, speed_word, fail_word,
           test_done} == '0, "an output is not idle in reset");
    check(ready, "not ready in reset");
    rst_n <= 1'b1;
    idle(1);

    // mission writes and searches, with the rising-edge controller watched
    write_all();
    shadow_window = 1'b1;
    search_all(1'b1, "nominal array");
    drain();
    shadow_window = 1'b0;
    check(shadow_results > 0, "the rising-edge controller gave no result");
    check(shadow_wrong > 0, "sampling on the rising edge went unnoticed");

    // test mode, every row nominal, with a search queued behind it
    run_test(16'h5a3c, 1'b1, cycles);
    check(cycles == TEST_CYCLES, $sformatf("test mode took %0d cycles", cycles));
    check(speed_word == '0, $sformatf("nominal rows: SPEED_WORD %h", speed_word));
    check(fail_word == '0, $sformatf("nominal rows: FAIL_WORD %h", fail_word));
    for (int row = 0; row < ROWS; row++)
      check(array.tags[row] == ~16'h5a3c, $sformatf("row %0d holds %h after test mode", row, array.tags[row]));
    search(~16'h5a3c, '1);
    search(16'h5a3c, '0);
    drain();

    // a block write in use, as between the two patterns of the mismatch bench
    send(OP_WRITE_ALL, 4'd9, 16'h5a3c);
    for (int row = 0; row < ROWS; row++)
      tags[row] = 16'h5a3c;
    search(16'h5a3c, '1);
    search(~16'h5a3c, '0);
    drain();
    for (int row = 0; row < ROWS; row++)
      check(array.tags[row] == 16'h5a3c, $sformatf("row %0d holds %h after the block write", row, array.tags[row]));

    // a row slow in every cell and both stored values
    array.slow_one[spot(5)]  = '1;
    array.slow_zero[spot(5)] = '1;
    run_test(16'ha5c3, 1'b1, cycles);
    check(test_done, "no TEST_DONE");
    check(speed_word == row_bit(5), $sformatf("slow row 5: SPEED_WORD %h", speed_word));
    check(fail_word == '0, $sformatf("slow row 5: FAIL_WORD %h", fail_word));
    check_repair("slow row 5");
    array.clear_faults();

    // Single slow cells. Bit 4 of 5a3c is 1, so row 2's cell is seen only in
    // the first half, and bit 11 is 1, so row 7's cell holding 0 is seen only
    // in the complement half.
    array.slow_one[spot(2)]  = 16'h0010;
    array.slow_zero[spot(7)] = 16'h0800;
    expect_words(16'h5a3c, row_bit(2) | row_bit(7), '0, "slow cells in rows 2 and 7");
    check_repair("slow cells in rows 2 and 7");

    // the same cells are seen in the other halves with the complement pattern
    expect_words(16'ha5c3, row_bit(2) | row_bit(7), '0, "slow cells in rows 2 and 7, pattern a5c3");
    array.clear_faults();

    // dead stacks, row 11's seen in the first half and row 3's in the second
    array.dead_zero[spot(11)] = 16'h0040;
    array.dead_zero[spot(3)]  = 16'h0200;
    expect_words(16'h5a3c, '0, row_bit(3) | row_bit(11), "dead stacks in rows 3 and 11");
    array.clear_faults();

    // a row still too slow at the late strobe
    array.dead_one[spot(13)]  = '1;
    array.dead_zero[spot(13)] = '1;
    expect_words(16'h5a3c, '0, row_bit(13), "row 13 too slow at tL");
    array.clear_faults();

    // a row whose normal amplifier reads its own matching line as a miss
    array.misread_rows = row_bit(4);
    expect_words(16'h5a3c, row_bit(4), '0, "row 4 misreads its match");
    check_repair("row 4 misreads its match");
    array.clear_faults();

    // a late amplifier that reads every miss as a match disagrees with the
    // normal one in the single-bit searches, and the late strobe is wrong
    array.late_stuck_rows = row_bit(8);
    expect_words(16'h5a3c, row_bit(8), row_bit(8), "row 8 late amplifier stuck at match");
    array.clear_faults();

    // a cell that cannot be written to 1, holding 1 and then 0 before the test
    write_all();
    array.tags[spot(9)][3] = 1'b1;
    array.no_write_one[spot(9)] = 16'h0008;
    expect_words(16'h5a3c, '0, row_bit(9), "row 9 holding 1 cannot write 1");
    array.tags[spot(9)][3] = 1'b0;
    expect_words(16'ha5c3, '0, row_bit(9), "row 9 holding 0 cannot write 1");
    array.clear_faults();

    // a cell that cannot be written to 0, holding 0 and then 1 before the test
    array.tags[spot(12)][7] = 1'b0;
    array.no_write_zero[spot(12)] = 16'h0080;
    expect_words(16'h5a3c, '0, row_bit(12), "row 12 holding 0 cannot write 0");
    array.tags[spot(12)][7] = 1'b1;
    expect_words(16'ha5c3, '0, row_bit(12), "row 12 holding 1 cannot write 0");
    array.clear_faults();

    // A row that droops below VREF by the late strobe fails the matching
    // search alone. Its strobes disagree there, so it is flagged slow as well.
    array.leaky_rows = row_bit(14);
    expect_words(16'h5a3c, row_bit(14), row_bit(14), "leaky row 14");
    array.clear_faults();

    // a clean test clears both words
    expect_words(16'h0ff0, '0, '0, "after repair");
    idle(2);
    check(expected_cycles.size() == 0, "launches still expected at the end");

    // The 16-row figure keeps its name, which the locked limits read.
    if (ROWS == 16)
      $display("failures = %0d", failures);
    else
      $display("failures_rows%0d = %0d", ROWS, failures);
    $finish(0);
  end

endmodule
