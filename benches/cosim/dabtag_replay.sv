// Replay top: dabtag_ctrl and the bench host on an ideal clock, with MN and MT
// taken from a file of the levels that the transistors held at each falling
// edge. Without +samples it runs with MN and MT low and records the stimulus
// that the controller launches toward the macro.

`timescale 1ns / 1ps

module dabtag_replay #(
  parameter int ROWS = 16
);

  // the decks' clock: low first, rising at 10 ns, 100 MHz
  localparam real FIRST_RISE_NS = 10.0;
  localparam real PERIOD_NS     = 10.0;
  localparam int  MOST_EDGES    = 4096;

  logic                      clk = 1'b0;
  logic [ROWS - 1:0]         mn = '0;
  logic [ROWS - 1:0]         mt = '0;

  logic                      rst_n, req_valid, ready, done;
  logic [1:0]                req_op;
  logic [$clog2(ROWS) - 1:0] req_row;
  logic [15:0]               req_data;
  logic [ROWS - 1:0]         speed;
  logic                      se, we, test, match_valid, test_done;
  logic [15:0]               k, d;
  logic [ROWS - 1:0]         wsel, match, speed_word, fail_word;

  logic [2 * ROWS - 1:0]     samples [MOST_EDGES];
  int                        sample_count = 0;
  int                        edge_index = 0;
  int                        log_file;
  string                     samples_path, log_path;

  dabtag_host #(.ROWS(ROWS)) host (
    .clk, .ready, .speed_word, .rst_n, .req_valid, .req_op, .req_row,
    .req_data, .speed, .done
  );

  dabtag_ctrl #(.ROWS(ROWS)) ctrl (
    .clk, .rst_n, .req_valid, .req_op, .req_row, .req_data, .speed, .mn, .mt,
    .se, .we, .test, .k, .d, .wsel, .match, .hit(), .match_valid, .speed_word,
    .fail_word, .test_done, .ready
  );

  initial begin
    #(FIRST_RISE_NS);
    forever begin
      clk = 1'b1;
      #(PERIOD_NS / 2);
      clk = 1'b0;
      #(PERIOD_NS / 2);
    end
  end

  initial begin
    if (!$value$plusargs("log=%s", log_path)) $fatal(1, "replay: no +log=FILE");
    log_file = $fopen(log_path, "w");
    if (log_file == 0) $fatal(1, "replay: cannot write %s", log_path);
    if ($value$plusargs("samples=%s", samples_path)) begin
      // one line per falling edge: MN then MT, in hexadecimal
      int file, got;
      logic [ROWS - 1:0] mn_word, mt_word;
      file = $fopen(samples_path, "r");
      if (file == 0) $fatal(1, "replay: cannot read %s", samples_path);
      while (sample_count < MOST_EDGES) begin
        got = $fscanf(file, "%h %h\n", mn_word, mt_word);
        if (got != 2) break;
        samples[sample_count] = {mn_word, mt_word};
        sample_count++;
      end
      $fclose(file);
      if (sample_count == 0) $fatal(1, "replay: %s holds no sample", samples_path);
    end
  end

  // MN and MT of this cycle's evaluate phase, in place before the falling edge
  always @(posedge clk) begin
    if (sample_count > 0) begin
      if (edge_index >= sample_count)
        $fatal(1, "replay: the program runs past the %0d sampled edges", sample_count);
      {mn, mt} <= samples[edge_index];
    end
  end

  // what the controller launched and reported at this falling edge
  always @(negedge clk) begin
    #1;
    $fdisplay(log_file, "%0d %b %b %b %h %h %h %h %b %h %h %b %b",
              edge_index, se, we, test, k, d, wsel, match, match_valid,
              speed_word, fail_word, test_done, done);
    edge_index++;
    if (done) begin
      $fclose(log_file);
      $finish;
    end
    if (edge_index >= MOST_EDGES) $fatal(1, "replay: the program did not end");
  end

endmodule
