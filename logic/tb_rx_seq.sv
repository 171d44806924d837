// Self-checking testbench of rx_seq against a cycle model of the receive sequence.
`timescale 1ns / 1ps

module tb_rx_seq;

  localparam real HalfPeriod = 31.25;  // 16 MHz
  localparam int SyncCycles = 3;       // input edge to output: two synchroniser flops and the output flop
  localparam int ResetCycles = 24;
  localparam int ReadyCycles = 16;
  localparam int KeyHalfCycles = 4;    // 2 MHz
  localparam int FirstPathCycles = 56; // Q path from every settle start
  localparam int PathCycles = 16;      // two key periods on each path
  localparam int SettleSamples = FirstPathCycles + PathCycles;
  localparam int WaitLimit = 8;
  localparam int RandomCycles = 20000;
  localparam int SteadyCycles = 40000;
  localparam int MinimumPathChanges = 300;
  localparam int Seed = 1867;
  localparam int Shown = 10;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic enable = 1'b0;
  logic test_mode = 1'b0;
  logic pd;
  logic bb_rst;
  logic key_i;
  logic key_q;
  logic ready;

  rx_seq dut (.*);

  always #(HalfPeriod) clk = ~clk;

  // REFERENCE MODEL
  function automatic bit on_path_i(input int age);
    return age >= FirstPathCycles && ((age - FirstPathCycles) / PathCycles) % 2 == 0;
  endfunction

  function automatic logic keyed_path(input logic keyed, input int age, input bit path_i);
    return keyed && age >= 0 && (age / KeyHalfCycles) % 2 == 0 && on_path_i(age) == path_i;
  endfunction

  // age is the number of cycles since the last settle started, and -1 while powered down.
  logic [1:0] model_enable_pipe;
  logic [1:0] model_test_pipe;
  logic       model_test_seen;
  logic       model_keyed;
  int         age;

  // Coverage of the random phase
  bit random_phase = 1'b0;
  int resets = 0;
  int resets_settling = 0;
  int resets_ready = 0;
  int rises_ready = 0;
  int falls_ready = 0;
  int changes_to_i = 0;
  int changes_to_q = 0;

  always @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      if (random_phase && age >= 0) begin
        if (age < ResetCycles + ReadyCycles) resets_settling++;
        else resets_ready++;
      end
      model_enable_pipe = '0;
      model_test_pipe = '0;
      model_test_seen = 1'b0;
      model_keyed = 1'b0;
      age = -1;
    end else begin
      if (!model_enable_pipe[1]) begin
        age = -1;
      end else if (age < 0) begin
        age = 0;
      end else if (model_test_pipe[1] != model_test_seen) begin
        if (random_phase && age >= ResetCycles + ReadyCycles) begin
          if (model_test_pipe[1]) rises_ready++;
          else falls_ready++;
        end
        age = 0;
      end else begin
        age = age + 1;
      end
      model_keyed = model_enable_pipe[1] && model_test_pipe[1];
      if (random_phase && model_keyed && age > 0 && on_path_i(age) != on_path_i(age - 1)) begin
        if (on_path_i(age)) changes_to_i++;
        else changes_to_q++;
      end
      model_test_seen = model_test_pipe[1];
      model_enable_pipe = {model_enable_pipe[0], enable};
      model_test_pipe = {model_test_pipe[0], test_mode};
    end
  end

  logic model_pd;
  logic model_bb_rst;
  logic model_key_i;
  logic model_key_q;
  logic model_ready;

  assign model_pd = age < 0;
  assign model_bb_rst = age < ResetCycles;
  assign model_ready = age >= ResetCycles + ReadyCycles;
  assign model_key_i = keyed_path(model_keyed, age, 1'b1);
  assign model_key_q = keyed_path(model_keyed, age, 1'b0);

  // COMPARISON
  int failures = 0;
  int cycle = 0;

  task automatic fail(input string message);
    failures++;
    if (failures <= Shown) $display("cycle %0d: %s", cycle, message);
  endtask

  task automatic compare(input string name, input logic actual, input logic expected);
    if (actual !== expected) fail($sformatf("%s is %b, model %b", name, actual, expected));
  endtask

  always @(negedge clk) begin
    cycle++;
    compare("pd", pd, model_pd);
    compare("bb_rst", bb_rst, model_bb_rst);
    compare("key_i", key_i, model_key_i);
    compare("key_q", key_q, model_key_q);
    compare("ready", ready, model_ready);
  end

  // DIRECT MEASUREMENTS
  // Each is called in the time step of the input change, and reads the outputs at falling clock edges.
  task automatic expect_settle(input string name, input bit keyed);
    int delay;
    int reset_length;
    int ready_delay;
    int wrong_key_i;
    int wrong_key_q;
    bit keyed_q_at_ready;
    bit keyed_i_after_q;

    delay = 0;
    do begin
      @(negedge clk);
      delay++;
    end while (!(pd === 1'b0 && bb_rst === 1'b1 && ready === 1'b0) && delay < WaitLimit);
    if (delay != SyncCycles) fail($sformatf("%s: settle started after %0d cycles, expected %0d", name, delay,
                                            SyncCycles));

    reset_length = -1;
    ready_delay = -1;
    wrong_key_i = 0;
    wrong_key_q = 0;
    keyed_q_at_ready = 1'b0;
    keyed_i_after_q = 1'b0;
    for (int sample = 0; sample < SettleSamples; sample++) begin
      if (sample > 0) @(negedge clk);
      if (bb_rst !== 1'b1 && reset_length < 0) reset_length = sample;
      if (ready === 1'b1 && ready_delay < 0) begin
        ready_delay = sample - reset_length;
        keyed_q_at_ready = key_q === 1'b1 && key_i === 1'b0;
      end
      if (sample == FirstPathCycles) keyed_i_after_q = key_i === 1'b1 && key_q === 1'b0;
      if (key_i !== keyed_path(keyed, sample, 1'b1)) wrong_key_i++;
      if (key_q !== keyed_path(keyed, sample, 1'b0)) wrong_key_q++;
    end
    if (reset_length != ResetCycles) fail($sformatf("%s: bb_rst high for %0d cycles, expected %0d", name,
                                                    reset_length, ResetCycles));
    if (ready_delay != ReadyCycles) fail($sformatf("%s: ready %0d cycles after bb_rst, expected %0d", name,
                                                   ready_delay, ReadyCycles));
    if (wrong_key_i > 0) fail($sformatf("%s: key_i wrong in %0d of %0d cycles", name, wrong_key_i,
                                        SettleSamples));
    if (wrong_key_q > 0) fail($sformatf("%s: key_q wrong in %0d of %0d cycles", name, wrong_key_q,
                                        SettleSamples));

    // Path at the two edges a tester waits for
    if (keyed && !keyed_q_at_ready) fail($sformatf("%s: key_q not keyed on the first cycle of ready", name));
    if (keyed && !keyed_i_after_q) fail($sformatf("%s: key_i not keyed on cycle %0d", name, FirstPathCycles));
  endtask

  task automatic expect_power_down(input string name);
    int delay;

    delay = 0;
    do begin
      @(negedge clk);
      delay++;
    end while (!(pd === 1'b1 && bb_rst === 1'b1 && key_i === 1'b0 && key_q === 1'b0 && ready === 1'b0) &&
               delay < WaitLimit);
    if (delay != SyncCycles) fail($sformatf("%s: reset state after %0d cycles, expected %0d", name, delay,
                                            SyncCycles));
  endtask

  task automatic toggle_test_mode_when_ready(input string name);
    if (ready !== 1'b1) fail($sformatf("%s: ready is %b before the test_mode edge", name, ready));
    test_mode = ~test_mode;
    expect_settle(name, test_mode);
  endtask

  task automatic cycles(input int count);
    repeat (count) @(negedge clk);
  endtask

  // RANDOM ACTIVITY
  int seed = Seed;

  function automatic int below(input int limit);
    return $unsigned($random(seed)) % limit;
  endfunction

  // Spacings are mean cycles between toggles or resets
  task automatic random_activity(input int length, input int enable_spacing, input int test_spacing,
                                 input int reset_spacing);
    int hold;

    random_phase = 1'b1;
    hold = 0;
    for (int count = 0; count < length; count++) begin
      @(negedge clk);
      if (hold > 0) begin
        hold--;
        if (hold == 0) rst_n = 1'b1;
      end
      if (below(enable_spacing) == 0) enable = ~enable;
      if (below(test_spacing) == 0) test_mode = ~test_mode;

      // Reset asserted 1 to 61 ns after the falling edge, so never on a rising edge, for one to four cycles
      if (hold == 0 && below(reset_spacing) == 0) begin
        hold = 1 + below(4);
        resets++;
        #(1 + below(61));
        rst_n = 1'b0;
      end
    end
    if (hold > 0) rst_n = 1'b1;
    random_phase = 1'b0;
  endtask

  // SEQUENCE
  int drop_points[11] = '{0, 1, 5, 23, 24, 25, 30, 39, 40, 41, 60};  // cycles after the settle start

  initial begin
    cycles(4);
    rst_n = 1'b1;
    cycles(6);

    // Wake-up, reset length and ready
    enable = 1'b1;
    expect_settle("wake-up", 1'b0);
    cycles(10);

    // Every test_mode edge with ready high, at two phases of the key
    toggle_test_mode_when_ready("test_mode rise");
    cycles(60);
    toggle_test_mode_when_ready("test_mode fall");
    cycles(13);
    toggle_test_mode_when_ready("second test_mode rise");
    cycles(7);
    toggle_test_mode_when_ready("second test_mode fall");

    // test_mode edges inside the settle, and a one-cycle pulse
    test_mode = 1'b1;
    cycles(10);
    test_mode = 1'b0;
    cycles(30);
    test_mode = 1'b1;
    cycles(50);
    test_mode = 1'b0;
    cycles(1);
    test_mode = 1'b1;
    cycles(60);

    // Enable dropped mid-sequence, in both modes
    enable = 1'b0;
    expect_power_down("enable dropped with key running");
    cycles(5);
    for (int mode = 0; mode < 2; mode++) begin
      test_mode = mode[0];
      foreach (drop_points[index]) begin
        enable = 1'b1;
        cycles(SyncCycles + drop_points[index]);
        enable = 1'b0;
        expect_power_down($sformatf("enable dropped %0d cycles into the settle", drop_points[index]));
        cycles(5);
      end
    end

    // Wake-up in test mode, and both inputs changed together
    enable = 1'b1;
    expect_settle("wake-up in test mode", 1'b1);
    enable = 1'b0;
    test_mode = 1'b0;
    expect_power_down("enable and test_mode dropped together");
    cycles(5);
    enable = 1'b1;
    test_mode = 1'b1;
    expect_settle("enable and test_mode raised together", 1'b1);
    cycles(10);
    enable = 1'b0;
    test_mode = 1'b0;
    cycles(10);

    // Random inputs and resets, then long stretches in test mode
    random_activity(RandomCycles, 60, 40, 150);
    enable = 1'b1;
    random_activity(SteadyCycles, 5000, 300, 3000);
    cycles(SettleSamples);
    if (resets_settling == 0 || resets_ready == 0 || rises_ready == 0 || falls_ready == 0)
      fail("the random phase missed a reset or a test_mode edge in some state");
    if (changes_to_i < MinimumPathChanges || changes_to_q < MinimumPathChanges)
      fail($sformatf("the random phase changed the key path %0d times to I and %0d to Q, expected %0d or more",
                     changes_to_i, changes_to_q, MinimumPathChanges));
    $display("random phase: %0d resets (%0d settling, %0d ready)", resets, resets_settling, resets_ready);
    $display("random phase: test_mode edges with ready high, %0d rising and %0d falling", rises_ready, falls_ready);
    $display("random phase: key path changes, %0d to I and %0d back to Q", changes_to_i, changes_to_q);

    $display("failures = %0d", failures);
    $finish;
  end

endmodule
