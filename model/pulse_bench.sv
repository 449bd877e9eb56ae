// Forced-code testbench of the modulator model

`timescale 1fs / 1fs

// Forces the captured decision, code 0 but for +pattern from clock +start on, one character a
// clock ("+", "0" or "-"), and writes the quantizer input at every rise of clk. With +repeat
// the last code of the pattern stays.
module pulse_bench;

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
  string samples_path;
  string peaks_path;
  string pattern;
  bit repeat_last;
  int clocks;
  int start;
  real clock_hz;
  longint period_fs;
  int samples_file;

  initial begin
    if (!$value$plusargs("parameters=%s", parameters_path))
      $fatal(1, "pulse_bench: give the parameter file as +parameters=PATH");
    if (!$value$plusargs("samples=%s", samples_path)) $fatal(1, "pulse_bench: give +samples=PATH");
    if (!$value$plusargs("peaks=%s", peaks_path)) peaks_path = "";
    if (!$value$plusargs("pattern=%s", pattern)) pattern = "+";
    repeat_last = $test$plusargs("repeat");
    if (!$value$plusargs("clocks=%d", clocks)) clocks = 16;
    if (!$value$plusargs("start=%d", start)) start = 4;
    for (int index = 0; index < pattern.len(); index++) begin
      if (pattern[index] != "+" && pattern[index] != "0" && pattern[index] != "-")
        $fatal(1, "pulse_bench: pattern %s holds a character other than +, 0 and -", pattern);
    end
    clock_hz = read_parameter(parameters_path, "clock_hz");
    period_fs = longint'(1.0e15 / clock_hz);
  end

  // Run clk at clock_hz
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

  // Close the loop, then force each decision and record q at the rise that decides it
  initial begin
    rst_n = 0;
    test_en = 0;
    input_v = 0.0;
    test_v = 0.0;
    #1;
    samples_file = $fopen(samples_path, "w");
    if (samples_file == 0) $fatal(1, "pulse_bench: cannot write %s", samples_path);
    repeat (2) @(posedge clk);
    @(negedge clk) rst_n = 1;
    while (loop_open) @(posedge clk);
    for (int count = 0; count < clocks; count++) begin
      byte code;
      @(posedge clk);
      $fwrite(samples_file, "%.12e\n", dut.q_v);
      code = "0";
      if (count >= start && count - start < pattern.len()) code = pattern[count - start];
      else if (count >= start && repeat_last) code = pattern[pattern.len() - 1];
      force dut.upper_captured = code == "+";
      force dut.lower_captured = code != "-";
    end
    $fclose(samples_file);
    if (peaks_path != "") begin
      int peaks_file;
      peaks_file = $fopen(peaks_path, "w");
      if (peaks_file == 0) $fatal(1, "pulse_bench: cannot write %s", peaks_path);
      $fwrite(peaks_file, "first_peak_v %.9g\nsecond_peak_v %.9g\n", dut.first_peak_v, dut.second_peak_v);
      $fclose(peaks_file);
    end
    $display("pulse_bench: wrote %0d samples of pattern %s from clock %0d", clocks, pattern, start);
    $finish;
  end

endmodule
