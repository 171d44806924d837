// Reset testbench of rx_seq that counts unknown outputs from power-up on.
`timescale 1ns / 1ps

module tb_rx_seq_reset;

  localparam real HalfPeriod = 31.25;  // 16 MHz
  localparam int StoppedCycles = 6;    // reset with two of the clocks not yet running
  localparam int UnknownCycles = 6;    // reset with every clock running and the inputs unknown
  localparam int KnownCycles = 4;      // reset with known inputs
  localparam int RunCycles = 230;
  localparam int Instances = 3;

  // CLOCKS
  // The clock that runs from time 0 paces every step. The others start later, stopped low or unknown.
  logic clk = 1'b0;
  logic started = 1'b0;
  logic clk_low;
  logic clk_unknown;

  always #(HalfPeriod) clk = ~clk;

  assign clk_low = started ? clk : 1'b0;
  assign clk_unknown = started ? clk : 1'bx;

  // DESIGNS
  // rst_n is set low by a statement rather than a declaration, because only then does it make
  // the edge at time 0 that the asynchronous reset needs before any clock edge.
  logic rst_n;
  logic enable;
  logic test_mode;
  logic [Instances-1:0] pd;
  logic [Instances-1:0] bb_rst;
  logic [Instances-1:0] key_i;
  logic [Instances-1:0] key_q;
  logic [Instances-1:0] ready;

  initial rst_n = 1'b0;

  rx_seq running (.clk(clk), .rst_n, .enable, .test_mode, .pd(pd[0]), .bb_rst(bb_rst[0]),
                  .key_i(key_i[0]), .key_q(key_q[0]), .ready(ready[0]));
  rx_seq stopped (.clk(clk_low), .rst_n, .enable, .test_mode, .pd(pd[1]), .bb_rst(bb_rst[1]),
                  .key_i(key_i[1]), .key_q(key_q[1]), .ready(ready[1]));
  rx_seq unknown (.clk(clk_unknown), .rst_n, .enable, .test_mode, .pd(pd[2]), .bb_rst(bb_rst[2]),
                  .key_i(key_i[2]), .key_q(key_q[2]), .ready(ready[2]));

  // SAMPLING
  int samples = 0;
  int reset_unknowns = 0;
  int shown = 0;

  // Icarus 13 finds an unknown in any concatenation of bits selected by a variable index,
  // so the outputs are copied to one vector first.
  task automatic sample();
    logic [4:0] outputs;

    for (int index = 0; index < Instances; index++) begin
      samples++;
      outputs = {pd[index], bb_rst[index], key_i[index], key_q[index], ready[index]};
      if ($isunknown(outputs)) begin
        reset_unknowns++;
        if (shown < 10) begin
          shown++;
          $display("%0.2f ns, instance %0d: pd %b, bb_rst %b, key_i %b, key_q %b, ready %b", $realtime, index,
                   pd[index], bb_rst[index], key_i[index], key_q[index], ready[index]);
        end
      end
    end
  endtask

  task automatic cycles(input int count);
    repeat (count) begin
      @(negedge clk);
      sample();
    end
  endtask

  // SEQUENCE
  initial begin
    #1;
    sample();

    cycles(StoppedCycles);
    started = 1'b1;
    cycles(UnknownCycles);
    enable = 1'b0;
    test_mode = 1'b0;
    cycles(KnownCycles);
    rst_n = 1'b1;

    // Wake-up, both test_mode edges, enable dropped and raised in test mode
    cycles(5);
    enable = 1'b1;
    cycles(50);
    test_mode = 1'b1;
    cycles(80);
    test_mode = 1'b0;
    cycles(50);
    test_mode = 1'b1;
    cycles(10);
    enable = 1'b0;
    cycles(10);
    enable = 1'b1;
    cycles(RunCycles - 205);

    if (samples != Instances * (1 + StoppedCycles + UnknownCycles + KnownCycles + RunCycles))
      $fatal(1, "took %0d samples", samples);
    $display("reset_unknowns = %0d", reset_unknowns);
    $finish;
  end

endmodule
