// One-vector wrapper of rx_seq for the d_cosim code model in the testbenches.
`timescale 1ns / 1ps

module rx_seq_cosim (
  input  wire [3:0] inputs,   // clk, rst_n, enable, test_mode
  output wire [4:0] outputs   // pd_n, bb_rst_n, key_i, key_q, ready
);

  wire pd;
  wire bb_rst;

  // d_cosim maps the first node of each bracket to the most significant bit.
  rx_seq sequencer (
    .clk       (inputs[3]),
    .rst_n     (inputs[2]),
    .enable    (inputs[1]),
    .test_mode (inputs[0]),
    .pd        (pd),
    .bb_rst    (bb_rst),
    .key_i     (outputs[2]),
    .key_q     (outputs[1]),
    .ready     (outputs[0])
  );

  // d_cosim holds every output at 0 until the first clock edge applies the reset.
  // pd and bb_rst leave inverted, so that those zeros already read as the reset state.
  assign outputs[4] = ~pd;
  assign outputs[3] = ~bb_rst;

endmodule
