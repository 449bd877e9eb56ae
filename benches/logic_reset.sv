// Test logic reset testbench

`timescale 1ns / 1ps

module logic_reset;

  localparam real Period = 15.625;
  localparam int ResetClocks = 8;
  localparam int TestClocks = 330;
  localparam int NormalClocks = 40;
  localparam int UnknownClocks = 2;
  localparam int Outputs = 4;

  logic clk = 1'b0;
  logic rst_n = 1'bx;
  logic test_en = 1'bx;
  logic upper = 1'bx;
  logic lower = 1'bx;
  logic loop_open;
  logic test_sel;
  logic tdo;
  logic tvalid;

  logic checking = 1'b0;
  logic [Outputs-1:0] unknown = '0;
  logic [15:0] pattern = 16'hace1;
  int code_clocks = 0;
  int valid_clocks = 0;

  test_ctrl dut (
      .clk(clk),
      .rst_n(rst_n),
      .test_en(test_en),
      .upper(upper),
      .lower(lower),
      .loop_open(loop_open),
      .test_sel(test_sel),
      .tdo(tdo),
      .tvalid(tvalid)
  );

  always #(Period / 2) clk = ~clk;

  // Give the code the timing of the quantizer's flip-flops on clkb
  // upper and lower stay unknown while rst_n is low and for a few clocks after its release,
  // as the quantizer's output flip-flops can, and then follow a fixed pseudo-random sequence.
  always @(negedge clk) begin
    #2;
    if (rst_n !== 1'b1) code_clocks = 0;
    else code_clocks = code_clocks + 1;
    if (code_clocks <= UnknownClocks) begin
      upper = 1'bx;
      lower = 1'bx;
    end else begin
      pattern = {pattern[14:0], pattern[15] ^ pattern[13] ^ pattern[12] ^ pattern[10]};
      upper = pattern[0];
      lower = pattern[0] | pattern[1];
    end
  end

  // Check every output at each clock edge
  always @(clk) begin
    if (checking) begin
      if ($isunknown(loop_open)) unknown[0] = 1'b1;
      if ($isunknown(test_sel)) unknown[1] = 1'b1;
      if ($isunknown(tdo)) unknown[2] = 1'b1;
      if ($isunknown(tvalid)) unknown[3] = 1'b1;
    end
  end

  // Count the clocks of shifted counts
  always @(posedge clk) if (tvalid === 1'b1) valid_clocks = valid_clocks + 1;

  // Assert rst_n with test_en unknown, release it in the given mode and run
  task automatic reset_then_run(input logic mode, input int clocks);
    #3.1 rst_n = 1'b0;
    checking = 1'b1;
    test_en = 1'bx;
    repeat (ResetClocks) @(posedge clk);
    #5.3 test_en = mode;
    #1.7 rst_n = 1'b1;
    repeat (clocks) @(posedge clk);
  endtask

  initial begin
    // Power up with every input unknown
    repeat (3) @(posedge clk);

    // Reset, then a whole test-mode cycle
    reset_then_run(1'b1, TestClocks);

    // Reset in the middle of a count, then normal operation
    repeat (120) @(posedge clk);
    reset_then_run(1'b0, NormalClocks);

    $display("valid clocks %0d", valid_clocks);
    $display("loop_open %0s, test_sel %0s, tdo %0s, tvalid %0s",
             unknown[0] ? "unknown" : "known", unknown[1] ? "unknown" : "known",
             unknown[2] ? "unknown" : "known", unknown[3] ? "unknown" : "known");
    $display("unknown_outputs = %0d", $countones(unknown));
    $finish;
  end

endmodule
