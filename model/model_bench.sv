// Stimulus testbench of the modulator model

`timescale 1fs / 1fs

module model_bench;

  import model_parameters::*;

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
  string codes_path;
  string peaks_path;
  string counts_path;
  int clocks;
  int settle;
  int reset_clocks;
  int step_divisor;
  real amplitude_v;
  real cycles;
  real dc_v;
  real test_level_v;
  bit test_mode;
  int test_until;
  real overload_v;
  int overload_first;
  int overload_clocks;
  bit counts_done;
  real clock_hz;
  longint period_fs;
  longint high_fs;
  longint first_rise_fs;
  int codes_file;

  // Read the stimulus options
  initial begin
    if (!$value$plusargs("parameters=%s", parameters_path))
      $fatal(1, "model_bench: give the parameter file as +parameters=PATH");
    if (!$value$plusargs("codes=%s", codes_path)) $fatal(1, "model_bench: give +codes=PATH");
    if (!$value$plusargs("peaks=%s", peaks_path)) peaks_path = "";
    if (!$value$plusargs("clocks=%d", clocks)) clocks = 65536;
    if (!$value$plusargs("settle=%d", settle)) settle = 64;
    if (!$value$plusargs("reset_clocks=%d", reset_clocks)) reset_clocks = 4;
    if (!$value$plusargs("step_divisor=%d", step_divisor)) step_divisor = 64;
    if (!$value$plusargs("amplitude=%g", amplitude_v)) amplitude_v = 0.0;
    if (!$value$plusargs("cycles=%g", cycles)) cycles = 0.0;
    if (!$value$plusargs("dc=%g", dc_v)) dc_v = 0.0;
    test_mode = $value$plusargs("test_level=%g", test_level_v);
    if (test_mode && !$value$plusargs("counts=%s", counts_path)) $fatal(1, "model_bench: give +counts=PATH");
    if (!$value$plusargs("test_until=%d", test_until)) test_until = 0;
    if (!$value$plusargs("overload=%g", overload_v)) overload_v = 0.0;
    if (!$value$plusargs("overload_from=%d", overload_first)) overload_first = 0;
    if (!$value$plusargs("overload_clocks=%d", overload_clocks)) overload_clocks = 0;
    if (test_until < 0 || test_until > clocks || overload_first < 0 || overload_clocks < 0)
      $fatal(1, "model_bench: bad test-mode or overload clocks");
    if (test_until > 0 && test_mode) $fatal(1, "model_bench: give either +test_level or +test_until");
    if (clocks < 1 || settle < 0 || reset_clocks < 1) $fatal(1, "model_bench: bad record length");
    clock_hz = read_parameter(parameters_path, "clock_hz");
    period_fs = longint'(1.0e15 / clock_hz);
    high_fs = period_fs / 2;
    first_rise_fs = period_fs;
    if (test_mode) $display("model_bench: test mode at %g V, %0d clocks after %0d settling clocks",
                            test_level_v, clocks, settle);
    else $display("model_bench: %0d clocks after %0d settling clocks, amplitude %g V, %g cycles, dc %g V",
                  clocks, settle, amplitude_v, cycles, dc_v);
    if (test_until > 0) $display("model_bench: test mode until clock %0d of the record", test_until);
    if (overload_clocks > 0) $display("model_bench: %g V from clock %0d of the record for %0d clocks",
                                      overload_v, overload_first, overload_clocks);
  end

  // Run clk at clock_hz, rising at whole periods
  initial begin
    clk = 0;
    #1;
    #(first_rise_fs - 1);
    forever begin
      clk = 1;
      #(high_fs);
      clk = 0;
      #(period_fs - high_fs);
    end
  end

  // Give the tone as a line between its values at every 64th of a period
  function automatic real tone(input real position);
    longint segment;
    real share;
    real first_v;
    real next_v;
    segment = longint'($floor(position));
    share = position - real'(segment);
    first_v = amplitude_v * $sin(2.0 * 3.14159265358979323846 * cycles * segment / (64.0 * clocks));
    next_v = amplitude_v * $sin(2.0 * 3.14159265358979323846 * cycles * (segment + 1) / (64.0 * clocks));
    return dc_v + first_v + share * (next_v - first_v);
  endfunction

  // Tell whether a clock, counted from the first rise, lies in the overload
  // Clock k of the record is rise reset_clocks + settle + 1 + k, which is clock reset_clocks + settle + k from 0.
  function automatic bit overloaded(input longint clock);
    longint first;
    first = longint'(reset_clocks) + longint'(settle) + longint'(overload_first);
    return overload_clocks > 0 && clock >= first && clock < first + longint'(overload_clocks);
  endfunction

  // Drive the input at every instant of the model's grid
  // Each value is set 4 fs ahead of its instant, because the model's solver stages run 3 to 1 fs
  // ahead of it. Every step that divides period/64 then sees the same waveform.
  initial begin
    longint index;
    longint previous_fs;
    input_v = 0.0;
    test_v = 0.0;
    #1;
    test_v = test_mode ? test_level_v : 0.0;
    index = 0;
    previous_fs = 1;
    forever begin
      longint instant_fs;
      instant_fs = first_rise_fs + (period_fs * index) / longint'(step_divisor);
      #(instant_fs - 4 - previous_fs);
      previous_fs = instant_fs - 4;
      input_v = overloaded(index / longint'(step_divisor)) ? overload_v : tone(64.0 * index / step_divisor);
      index++;
    end
  end

  // Reset, settle and record one code a clock
  initial begin
    rst_n = 0;
    test_en = 0;
    #1;
    codes_file = $fopen(codes_path, "w");
    if (codes_file == 0) $fatal(1, "model_bench: cannot write %s", codes_path);
    repeat (reset_clocks) @(posedge clk);
    @(negedge clk) begin
      rst_n = 1;
      test_en = test_mode || test_until > 0;
    end
    repeat (settle + 1) @(posedge clk);
    for (int count = 1; count <= clocks; count++) begin
      @(posedge clk);
      if (upper && !lower) $fatal(1, "model_bench: upper without lower at clock %0d", count);
      $fwrite(codes_file, "%0d\n", upper ? 1 : (lower ? 0 : -1));
      if (test_until > 0 && count == test_until) #(high_fs / 2) test_en = 0;
      if (count % 8192 == 0 || count == clocks) $display("model_bench: clock %0d of %0d", count, clocks);
    end
    $fclose(codes_file);
    if (test_mode) wait (counts_done);
    if (peaks_path != "") begin
      int peaks_file;
      peaks_file = $fopen(peaks_path, "w");
      if (peaks_file == 0) $fatal(1, "model_bench: cannot write %s", peaks_path);
      $fwrite(peaks_file, "first_peak_v %.9g\nsecond_peak_v %.9g\n", dut.first_peak_v, dut.second_peak_v);
      $fclose(peaks_file);
    end
    $display("model_bench: done");
    $finish;
  end

  // Read the first pair of test-mode counts from tdo, on the falling edge while tvalid is high
  initial begin
    logic [17:0] shifted;
    int counts_file;
    counts_done = 0;
    #1;
    if (test_mode) begin
      wait (rst_n);
      for (int bit_index = 0; bit_index < 18; bit_index++) begin
        @(negedge clk);
        while (!tvalid) @(negedge clk);
        shifted = {shifted[16:0], tdo};
      end
      counts_file = $fopen(counts_path, "w");
      if (counts_file == 0) $fatal(1, "model_bench: cannot write %s", counts_path);
      $fwrite(counts_file, "%0d %0d\n", shifted[17:9], shifted[8:0]);
      $fclose(counts_file);
      $display("model_bench: test-mode counts %0d (upper) and %0d (lower)", shifted[17:9], shifted[8:0]);
      counts_done = 1;
    end
  end

endmodule
