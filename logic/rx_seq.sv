// Receive sequencer that times the wake-up, the baseband settle and the loopback keys.
`timescale 1ns / 1ps

module rx_seq (
  input  logic clk,
  input  logic rst_n,
  input  logic enable,
  input  logic test_mode,
  output logic pd,
  output logic bb_rst,
  output logic key_i,
  output logic key_q,
  output logic ready
);

  localparam logic [5:0] ResetCycles = 6'd24;      // 1.5 us at 16 MHz
  localparam logic [5:0] SettleCycles = 6'd40;     // ready 16 cycles after bb_rst
  localparam logic [5:0] FirstPathCycles = 6'd56;  // Q through the settle and 16 cycles past ready
  localparam logic [5:0] PathCycles = 6'd16;       // two key periods on each path

  // SYNCHRONISERS
  logic [1:0] enable_sync;
  logic [1:0] test_sync;
  logic       test_last;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      enable_sync <= '0;
      test_sync <= '0;
      test_last <= 1'b0;
    end else begin
      enable_sync <= {enable_sync[0], enable};
      test_sync <= {test_sync[0], test_mode};
      test_last <= test_sync[1];
    end
  end

  logic enabled;
  logic testing;
  logic start;

  assign enabled = enable_sync[1];
  assign testing = test_sync[1];

  // Both edges of test_mode rerun the settle, since the keyed injection steps the output.
  assign start = enabled && (pd || testing != test_last);

  // SETTLE SEQUENCE
  logic [5:0] count;  // cycles since the settle started

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      pd <= 1'b1;
      bb_rst <= 1'b1;
      ready <= 1'b0;
      count <= '0;
    end else if (!enabled) begin
      pd <= 1'b1;
      bb_rst <= 1'b1;
      ready <= 1'b0;
      count <= '0;
    end else if (start) begin
      pd <= 1'b0;
      bb_rst <= 1'b1;
      ready <= 1'b0;
      count <= 6'd1;
    end else begin
      if (count != SettleCycles) count <= count + 6'd1;
      if (count == ResetCycles) bb_rst <= 1'b0;
      if (count == SettleCycles) ready <= 1'b1;
    end
  end

  // INJECTION KEYS
  logic [1:0] key_count;   // wraps every 4 cycles, so key runs at 2 MHz
  logic [5:0] path_count;  // cycles left on the present path after this one
  logic       key;
  logic       path_i;
  logic       key_next;
  logic       path_i_next;

  // key_i and key_q are loaded from the next key and path to keep both outputs on flops.
  assign key_next = key_count == 2'd3 ? ~key : key;
  assign path_i_next = path_count == '0 ? ~path_i : path_i;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      key <= 1'b0;
      path_i <= 1'b0;
      key_i <= 1'b0;
      key_q <= 1'b0;
      key_count <= '0;
      path_count <= '0;
    end else if (!enabled || !testing) begin
      key <= 1'b0;
      path_i <= 1'b0;
      key_i <= 1'b0;
      key_q <= 1'b0;
      key_count <= '0;
      path_count <= '0;
    end else if (start) begin
      key <= 1'b1;
      path_i <= 1'b0;
      key_i <= 1'b0;
      key_q <= 1'b1;
      key_count <= '0;
      path_count <= FirstPathCycles - 6'd1;
    end else begin
      key_count <= key_count + 2'd1;
      path_count <= path_count == '0 ? PathCycles - 6'd1 : path_count - 6'd1;
      key <= key_next;
      path_i <= path_i_next;
      key_i <= key_next && path_i_next;
      key_q <= key_next && !path_i_next;
    end
  end

endmodule
