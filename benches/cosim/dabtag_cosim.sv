// d_cosim top: dabtag_ctrl driven by the bench host
//
// ivlng maps the ports to d_cosim connections in declaration order, inputs
// and outputs apart, and each vector with its most significant bit first
// (MN[15] is the second input connection, MN[0] the seventeenth). A port may
// hold at most 32 bits: a wider one stalls ngspice, so the inputs cannot be one
// vector of 33 bits. benches/cosim/ctrl_cosim.sp lists the connections at 16 rows.

`timescale 1ns / 1ps

module dabtag_cosim #(
  parameter int ROWS = 16
) (
  input  logic              CLK,
  input  logic [ROWS - 1:0] MN,
  input  logic [ROWS - 1:0] MT,
  output logic              SE,
  output logic              WE,
  output logic              TEST,
  output logic [15:0]       K,
  output logic [15:0]       D,
  output logic [ROWS - 1:0] WSEL,
  output logic [ROWS - 1:0] MATCH,
  output logic              MATCH_VALID,
  output logic [ROWS - 1:0] SPEED_WORD,
  output logic [ROWS - 1:0] FAIL_WORD,
  output logic              TEST_DONE,
  output logic              DONE
);

  logic                      rst_n;
  logic                      req_valid;
  logic [1:0]                req_op;
  logic [$clog2(ROWS) - 1:0] req_row;
  logic [15:0]               req_data;
  logic [ROWS - 1:0]         speed;
  logic                      ready;

  dabtag_host #(.ROWS(ROWS)) host (
    .clk(CLK), .ready, .speed_word(SPEED_WORD),
    .rst_n, .req_valid, .req_op, .req_row, .req_data, .speed, .done(DONE)
  );

  dabtag_ctrl #(.ROWS(ROWS)) ctrl (
    .clk(CLK), .rst_n, .req_valid, .req_op, .req_row, .req_data, .speed,
    .mn(MN), .mt(MT),
    .se(SE), .we(WE), .test(TEST), .k(K), .d(D), .wsel(WSEL),
    .match(MATCH), .hit(), .match_valid(MATCH_VALID),
    .speed_word(SPEED_WORD), .fail_word(FAIL_WORD), .test_done(TEST_DONE),
    .ready
  );

endmodule
