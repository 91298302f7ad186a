// Bench host: replays a compiled bench program into dabtag_ctrl

`timescale 1ns / 1ps

module dabtag_host #(
  parameter int ROWS = 16
) (
  input  logic                      clk,
  input  logic                      ready,
  input  logic [ROWS - 1:0]         speed_word,
  output logic                      rst_n,
  output logic                      req_valid,
  output logic [1:0]                req_op,
  output logic [$clog2(ROWS) - 1:0] req_row,
  output logic [15:0]               req_data,
  output logic [ROWS - 1:0]         speed,
  output logic                      done
);

  // operation codes of benches/cosim/program.py
  localparam logic [3:0] CODE_END       = 4'd0;
  localparam logic [3:0] CODE_RESET     = 4'd1;
  localparam logic [3:0] CODE_WRITE     = 4'd2;
  localparam logic [3:0] CODE_SEARCH    = 4'd3;
  localparam logic [3:0] CODE_TEST      = 4'd4;
  localparam logic [3:0] CODE_FUSE      = 4'd5;
  localparam logic [3:0] CODE_FUSE_TEST = 4'd6;
  localparam logic [3:0] CODE_IDLE      = 4'd7;
  localparam logic [3:0] CODE_WRITE_ALL = 4'd8;

  localparam logic [1:0] OP_WRITE_ALL = 2'd0;
  localparam logic [1:0] OP_WRITE     = 2'd1;
  localparam logic [1:0] OP_SEARCH    = 2'd2;
  localparam logic [1:0] OP_TEST      = 2'd3;

  // program_word(index), compiled from the bench program
  `include `PROGRAM

  // Presents a request from the current falling edge and returns at the edge
  // that takes it. The next request may follow at that same edge.
  task automatic issue(input logic [1:0] op, input logic [$clog2(ROWS) - 1:0] row,
                       input logic [15:0] data);
    req_op    <= op;
    req_row   <= row;
    req_data  <= data;
    req_valid <= 1'b1;
    do @(negedge clk); while (!ready);
  endtask

  // Returns at the first falling edge after every earlier request has been
  // taken and sampled, so that SPEED changes under no pending result.
  task automatic settle();
    req_valid <= 1'b0;
    do @(negedge clk); while (!ready);
  endtask

  // a program word holds the code in bits 63:60, the row in 39:32 and the argument in 31:0
  initial begin
    logic [63:0] word;
    logic [3:0]  code;
    logic [31:0] argument;

    req_valid = 1'b0;
    req_op    = '0;
    req_row   = '0;
    req_data  = '0;
    speed     = '0;
    done      = 1'b0;

    // Assert reset only once every other process waits, so that the
    // controller sees the edge and its outputs are known from time 0.
    #0 rst_n = 1'b0;

    for (int index = 0; !done; index++) begin
      word     = program_word(index);
      code     = word[63:60];
      argument = word[31:0];

      case (code)
        CODE_END: begin
          settle();
          done <= 1'b1;
          @(negedge clk);
        end
        CODE_RESET: begin
          req_valid <= 1'b0;
          rst_n     <= 1'b0;
          repeat (argument) @(negedge clk);
          rst_n <= 1'b1;
        end
        CODE_WRITE:     issue(OP_WRITE, word[32 +: $clog2(ROWS)], argument[15:0]);
        CODE_WRITE_ALL: issue(OP_WRITE_ALL, '0, argument[15:0]);
        CODE_SEARCH: issue(OP_SEARCH, '0, argument[15:0]);
        CODE_TEST:   issue(OP_TEST, '0, argument[15:0]);
        CODE_FUSE: begin
          settle();
          speed <= argument[ROWS - 1:0];
        end
        CODE_FUSE_TEST: begin
          settle();
          speed <= speed_word;
        end
        CODE_IDLE: begin
          req_valid <= 1'b0;
          repeat (argument) @(negedge clk);
        end
        default: $fatal(1, "bench program word %0d has an unknown code", index);
      endcase
    end
  end

endmodule
