// Test logic bench around the modulator model

`timescale 1fs / 1fs

module logic_bench;

  import model_parameters::*;

  localparam int SettleClocks = 32;
  localparam int CountClocks = 256;
  localparam int FrameBits = 18;
  localparam int FrameClocks = SettleClocks + CountClocks + FrameBits;

  // test_en passes two synchroniser stages and a register before the outputs follow it, and a
  // release of rst_n may pass two more stages of its own
  localparam int SyncClocks = 3;
  localparam int ReleaseClocks = SyncClocks + 2;

  localparam int WaitClocks = 2 * FrameClocks;
  localparam int LimitClocks = 10000;
  localparam int ShownMisses = 3;
  localparam real MarginV = 2.0e-3;
  localparam real ClearV = 20.0e-3;
  localparam longint NanosecondFs = 1000000;

  logic clk;
  logic rst_n;
  logic test_en;
  real input_v;
  real test_v;
  logic upper;
  logic lower;
  logic loop_open;
  logic test_sel;
  logic tdo;
  logic tvalid;

  modulator_model dut (.*);

  string parameters_path;
  real clock_hz;
  real upper_trip_v;
  real lower_trip_v;
  longint period_fs;
  longint quarter_fs;
  int failures = 0;

  // Edge counts at the last changes of the inputs
  int edges = 0;
  int enable_edge = 0;
  int release_edge = 0;
  int entry_edge = 0;
  int drop_edge = -FrameClocks;

  // Tester state
  bit checking = 0;
  int bits = 0;
  int start_edge = 0;
  logic [FrameBits-1:0] shifted;
  int frames = 0;
  int frame_bits = 0;
  int frame_lead = 0;
  logic [FrameBits-1:0] frame_word;
  int unknown_clocks = 0;
  int mode_clocks = 0;
  int length_misses = 0;
  int early_frames = 0;

  // Read the clock and the trip points from the model's own parameter file
  initial begin
    if (!$value$plusargs("parameters=%s", parameters_path))
      $fatal(1, "logic_bench: give the parameter file as +parameters=PATH");
    clock_hz = read_parameter(parameters_path, "clock_hz");
    upper_trip_v = read_parameter(parameters_path, "upper_trip_v");
    lower_trip_v = read_parameter(parameters_path, "lower_trip_v");
    period_fs = longint'(1.0e15 / clock_hz);
    quarter_fs = period_fs / 4;
    $display("logic_bench: clock %0d fs, trip points %.2f mV and %.2f mV", period_fs,
             upper_trip_v * 1.0e3, lower_trip_v * 1.0e3);
  end

  // Run clk with its first rise one period in, after the model has read its parameters
  initial begin
    clk = 0;
    #1;
    #(period_fs - 1);
    forever begin
      clk = 1;
      #(period_fs / 2);
      clk = 0;
      #(period_fs - period_fs / 2);
    end
  end

  always @(posedge clk) edges++;

  // Stop a bench that hangs
  initial begin
    #1;
    #(LimitClocks * period_fs);
    $fatal(1, "logic_bench: still running after %0d clocks", LimitClocks);
  end

  // Sample the outputs on the fall of clk, half a clock after they change, as the tester does
  always @(negedge clk) if (checking) begin
    if ($isunknown(tdo) || $isunknown(tvalid)) begin
      unknown_clocks++;
      if (unknown_clocks <= ShownMisses)
        $display("logic_bench: miss at clock %0d, tdo %b and tvalid %b", edges, tdo, tvalid);
    end

    // Compare the mode outputs with rst_n and test_en once they have had time to follow
    if (rst_n !== 1'b1) begin
      if (loop_open !== 1'b1 || tvalid !== 1'b0) begin
        mode_clocks++;
        if (mode_clocks <= ShownMisses)
          $display("logic_bench: miss at clock %0d in reset, loop_open %b and tvalid %b", edges, loop_open, tvalid);
      end
    end else if (edges - enable_edge >= SyncClocks && edges - release_edge >= ReleaseClocks) begin
      if (loop_open !== test_en || test_sel !== test_en || (!test_en && tvalid !== 1'b0)) begin
        mode_clocks++;
        if (mode_clocks <= ShownMisses)
          $display("logic_bench: miss at clock %0d with test_en %b, loop_open %b, test_sel %b and tvalid %b",
                   edges, test_en, loop_open, test_sel, tvalid);
      end
    end

    // Shift the frame in, most significant bit first
    if (tvalid === 1'b1) begin
      if (bits == 0) begin
        start_edge = edges;
        if (edges - entry_edge < SettleClocks + CountClocks) begin
          early_frames++;
          $display("logic_bench: miss at clock %0d, a frame starts %0d clocks after test mode was entered",
                   edges, edges - entry_edge);
        end
      end
      shifted = {shifted[FrameBits-2:0], tdo};
      bits++;
    end else if (bits > 0) begin

      // Drop a frame that test_en or rst_n cut, and hand on every other
      if (drop_edge >= start_edge - SyncClocks) begin
        $display("logic_bench: frame cut after %0d bits, as intended", bits);
      end else begin
        frame_bits = bits;
        frame_word = shifted;
        frame_lead = start_edge - entry_edge;
        frames++;
        if (bits != FrameBits) begin
          length_misses++;
          $display("logic_bench: miss at clock %0d, tvalid was high for %0d clocks", edges, bits);
        end
      end
      bits = 0;
    end
  end

  // Print one check and count it when it fails
  task automatic report(input string name, input bit passed, input string detail);
    $display("logic_bench: check %s: %s (%s)", name, passed ? "pass" : "FAIL", detail);
    if (!passed) failures++;
  endtask

  task automatic summarize(input string name, input int misses, input string what);
    $display("logic_bench: check %s: %s (%0d %s)", name, misses == 0 ? "pass" : "FAIL", misses, what);
    failures += misses;
  endtask

  // Move to a quarter clock after the next rise of clk, away from every edge
  task automatic next_quarter(input int count = 1);
    repeat (count) @(posedge clk);
    #(quarter_fs);
  endtask

  task automatic drive_enable(input logic value);
    test_en = value;
    enable_edge = edges;
    if (value) entry_edge = edges;
    else drop_edge = edges;
  endtask

  task automatic drive_reset(input logic value);
    rst_n = value;
    release_edge = edges;
    if (value) entry_edge = edges;
    else drop_edge = edges;
  endtask

  function automatic int ones(input real level_v, input real trip_v);
    return level_v > trip_v ? CountClocks : 0;
  endfunction

  function automatic string outputs();
    return $sformatf("loop_open %b, test_sel %b, tvalid %b", loop_open, test_sel, tvalid);
  endfunction

  // Check the mode outputs a few clocks after a change of test_en or rst_n
  task automatic check_mode(input string name, input logic expected, input int clocks = SyncClocks);
    next_quarter(clocks);
    report(name, loop_open === expected && test_sel === expected && tvalid === 1'b0, outputs());
  endtask

  // Check at once, before the next edge of clk, that rst_n forced the outputs
  task automatic assert_reset(input string name);
    drive_reset(1'b0);
    #(NanosecondFs);
    report(name, loop_open === 1'b1 && tvalid === 1'b0, outputs());
  endtask

  // Wait for the next whole frame and decode it
  task automatic await_frame(input string name, input int expected_upper, input int expected_lower);
    int seen;
    int waited;
    int read_upper;
    int read_lower;
    seen = frames;
    waited = 0;
    while (frames == seen && waited < WaitClocks) begin
      @(posedge clk);
      waited++;
    end
    if (frames == seen) begin
      report(name, 0, $sformatf("no frame within %0d clocks", WaitClocks));
    end else begin
      read_upper = frame_word[FrameBits-1:FrameBits/2];
      read_lower = frame_word[FrameBits/2-1:0];
      report(name, frame_bits == FrameBits && !$isunknown(frame_word) &&
             read_upper == expected_upper && read_lower == expected_lower,
             $sformatf("read upper %0d and lower %0d over %0d clocks, %0d clocks after entry, expected %0d and %0d over %0d",
                       read_upper, read_lower, frame_bits, frame_lead, expected_upper, expected_lower, FrameBits));
    end
  endtask

  task automatic await_level(input string name, input real level_v);
    await_frame(name, ones(level_v, upper_trip_v), ones(level_v, lower_trip_v));
  endtask

  // Wait until a frame has shifted some bits out
  task automatic await_bits(input string name, input int count);
    int waited;
    waited = 0;
    while (bits < count && waited < WaitClocks) begin
      @(posedge clk);
      waited++;
    end
    if (bits < count) report(name, 0, $sformatf("no frame within %0d clocks", WaitClocks));
  endtask

  initial begin
    real above_upper;
    real below_upper;
    real above_lower;
    real below_lower;

    rst_n = 1'b1;
    test_en = 1'b0;
    input_v = 0.0;
    test_v = 0.0;
    #1;
    above_upper = upper_trip_v + MarginV;
    below_upper = upper_trip_v - MarginV;
    above_lower = lower_trip_v + MarginV;
    below_lower = lower_trip_v - MarginV;

    // Reset at power-up, ahead of the first clock
    #(period_fs / 8);
    checking = 1;
    assert_reset("reset at power-up drives tvalid low and loop_open high at once");
    next_quarter(4);
    drive_reset(1'b1);
    check_mode("normal operation closes the loop after reset", 1'b0, ReleaseClocks);

    // Reset in normal operation
    next_quarter(8);
    assert_reset("reset in normal operation opens the loop at once");
    next_quarter(3);
    drive_reset(1'b1);
    check_mode("the loop closes again after release", 1'b0, ReleaseClocks);

    // Enter test mode and read a frame at each side of each trip point
    next_quarter(8);
    test_v = above_upper;
    next_quarter();
    drive_enable(1'b1);
    check_mode("test mode raises loop_open and test_sel", 1'b1);
    await_level("2 mV above the upper trip point", above_upper);
    #(quarter_fs);
    test_v = below_upper;
    await_level("2 mV below the upper trip point", below_upper);
    #(quarter_fs);
    test_v = above_lower;
    await_level("2 mV above the lower trip point", above_lower);
    #(quarter_fs);
    test_v = below_lower;
    await_level("2 mV below the lower trip point", below_lower);

    // Hold the level above the upper trip point for 173 decisions and below the lower one for 38
    // The pattern lies at least 9 clocks inside the 256 counted decisions that follow the 32
    // settling clocks, so the counts 173 and 218 hold exactly and set bits that 0 and 256 leave clear.
    #(quarter_fs);
    test_v = 0.0;
    next_quarter(39);
    test_v = upper_trip_v + ClearV;
    next_quarter(173);
    test_v = 0.0;
    next_quarter(17);
    test_v = lower_trip_v - ClearV;
    next_quarter(38);
    test_v = 0.0;
    await_frame("counts of 173 and 218 from a timed level", 173, 218);

    // Drop test_en while settling
    next_quarter(9);
    drive_enable(1'b0);
    check_mode("test_en dropped while settling leaves test mode", 1'b0);
    test_v = above_upper;
    next_quarter(3);
    drive_enable(1'b1);
    await_level("first frame after a drop while settling", above_upper);

    // Drop test_en while counting, and change the level so that a count carried over would show
    next_quarter(150);
    drive_enable(1'b0);
    check_mode("test_en dropped while counting leaves test mode", 1'b0);
    test_v = above_lower;
    next_quarter(3);
    drive_enable(1'b1);
    await_level("first frame after a drop while counting", above_lower);

    // Drop test_en while shifting
    await_bits("a frame to drop test_en in", 6);
    next_quarter();
    drive_enable(1'b0);
    check_mode("test_en dropped while shifting leaves test mode", 1'b0);
    test_v = below_lower;
    next_quarter(3);
    drive_enable(1'b1);
    await_level("first frame after a drop while shifting", below_lower);

    // Assert rst_n while shifting, with test_en held high
    await_bits("a frame to reset in", 9);
    next_quarter();
    assert_reset("reset while shifting drives tvalid low and loop_open high at once");
    test_v = below_upper;
    next_quarter(4);
    drive_reset(1'b1);
    await_level("first frame after a reset while shifting", below_upper);

    // Leave test mode, run the loop, then enter again
    #(quarter_fs);
    drive_enable(1'b0);
    check_mode("leaving test mode releases loop_open", 1'b0);
    next_quarter(40);
    test_v = above_upper;
    drive_enable(1'b1);
    check_mode("test mode raises loop_open and test_sel again", 1'b1);
    await_level("first frame after re-entry", above_upper);
    #(quarter_fs);
    drive_enable(1'b0);
    check_mode("leaving test mode again releases loop_open", 1'b0);
    next_quarter(8);

    // Report the checks made on every clock, one failure a miss
    summarize("no unknown tdo or tvalid while sampled", unknown_clocks, "clocks with an unknown");
    summarize("mode outputs follow rst_n and test_en", mode_clocks, "clocks out of step");
    summarize("tvalid high for 18 clocks in every whole frame", length_misses,
              $sformatf("frames of another length among %0d", frames));
    summarize("no frame shifted out before a whole count", early_frames, "frames started early");
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
