// Timed behavioural model of the tag array (ROWS x 16), with stack, amplifier and write faults

`timescale 1ns / 1ps

module cam_array_model #(
  parameter int  ROWS          = 16,
  parameter real TEST_STROBE   = 0.8,
  parameter real NORMAL_STROBE = 0.9,
  parameter real LATE_STROBE   = 1.5,
  parameter real WRITE_DONE    = 0.6
) (
  input  logic              clk,
  input  logic              se,
  input  logic              we,
  input  logic              test,
  input  logic [15:0]       k,
  input  logic [15:0]       d,
  input  logic [ROWS - 1:0] wsel,
  output logic [ROWS - 1:0] mn,
  output logic [ROWS - 1:0] mt
);

  // contents and faults, also set by the testbench through hierarchical names
  logic [15:0]       tags [ROWS];
  logic [15:0]       slow_one [ROWS];
  logic [15:0]       slow_zero [ROWS];
  logic [15:0]       dead_one [ROWS];
  logic [15:0]       dead_zero [ROWS];
  logic [ROWS - 1:0] leaky_rows;
  logic [ROWS - 1:0] misread_rows;
  logic [ROWS - 1:0] late_stuck_rows;
  logic [15:0]       no_write_one [ROWS];
  logic [15:0]       no_write_zero [ROWS];

  logic [ROWS - 1:0] early, late;
  logic [15:0]       keep [ROWS];
  logic [15:0]       written [ROWS];

  task automatic clear_faults();
    leaky_rows      = '0;
    misread_rows    = '0;
    late_stuck_rows = '0;
    for (int row = 0; row < ROWS; row++) begin
      slow_one[row]      = '0;
      slow_zero[row]     = '0;
      dead_one[row]      = '0;
      dead_zero[row]     = '0;
      no_write_one[row]  = '0;
      no_write_zero[row] = '0;
    end
  endtask

  // Faults of the pull-down stacks, by row, bit and stored value: the stack
  // of a cell holding 1 conducts when its key bit is 0, and the other stack
  // when the key bit is 1. A slow stack brings ML below the trip point after
  // tT and tN but before tL. A dead stack misses tL too, whether it is open
  // or only too slow. Several differing bits take the fastest of their stacks,
  // so a row reads a miss when any differing bit has a stack that is in time.
  function automatic logic [15:0] pulling(input logic [15:0] stored, input logic [15:0] key,
                                          input logic [15:0] skip_one,
                                          input logic [15:0] skip_zero);
    return stored & ~key & ~skip_one | ~stored & key & ~skip_zero;
  endfunction

  // A misread row's normal amplifier reads its own matching line as a miss at
  // either strobe. A leaky row has drooped below VREF by the late strobe. A
  // late-stuck row's late amplifier reads every line as a match.
  function automatic logic normal_reads_match(input int row, input logic [15:0] stored,
                                              input logic [15:0] key);
    if (stored == key)
      return !misread_rows[row];
    return pulling(stored, key, slow_one[row] | dead_one[row],
                     slow_zero[row] | dead_zero[row]) == '0;
  endfunction

  function automatic logic late_reads_match(input int row, input logic [15:0] stored,
                                            input logic [15:0] key);
    if (late_stuck_rows[row])
      return 1'b1;
    if (stored == key)
      return !leaky_rows[row];
    return pulling(stored, key, dead_one[row], dead_zero[row]) == '0;
  endfunction

  initial begin
    clear_faults();
    for (int row = 0; row < ROWS; row++)
      tags[row] = '0;
    mn = 'x;
    mt = 'x;
  end

  // Without SE the match lines stay precharged, so both strobes read "match"
  // in write and idle cycles.
  always @(posedge clk) begin
    for (int row = 0; row < ROWS; row++) begin
      early[row] = !se || normal_reads_match(row, tags[row], k);
      late[row]  = !se || late_reads_match(row, tags[row], k);
    end
    mn <= #(test ? TEST_STROBE : NORMAL_STROBE) early;
    mt <= #(LATE_STROBE) late;
  end

  // A faulty cell keeps its value when written in its failing direction.
  always @(posedge clk) begin
    if (we) begin
      for (int row = 0; row < ROWS; row++) begin
        if (wsel[row]) begin
          keep[row]    = d & no_write_one[row] | ~d & no_write_zero[row];
          written[row] = d & ~keep[row] | tags[row] & keep[row];
          tags[row]   <= #(WRITE_DONE) written[row];
        end
      end
    end
  end

endmodule
