// Comparators, decision capture and output flip-flops

`timescale 1fs / 1fs

module quantizer (
    input  logic clk,
    input  logic ready,
    input  real  q_v,
    input  real  upper_trip_v,
    input  real  lower_trip_v,
    input  real  decision_delay_s,
    output logic upper_captured,
    output logic lower_captured,
    output logic upper,
    output logic lower
);

  logic upper_held;
  logic lower_held;
  longint delay_fs;

  // Start from code 0, as after a reset of the loop
  initial begin
    upper_held = 0;
    lower_held = 1;
    upper_captured = 0;
    lower_captured = 1;
    upper = 0;
    lower = 1;
  end

  initial begin
    wait (ready);
    if (!(upper_trip_v > lower_trip_v))
      $fatal(1, "model: upper trip point %g V must lie above the lower %g V", upper_trip_v, lower_trip_v);
    if (decision_delay_s < 0.0) $fatal(1, "model: decision delay %g s is negative", decision_delay_s);
    delay_fs = longint'(decision_delay_s * 1.0e15);
  end

  // Decide on the rise of clk; the SR latches hold the decision until the next one
  always @(posedge clk) begin
    if (ready) begin
      if (!(q_v == q_v)) $fatal(1, "model: the quantizer input is not a number at %0t", $time);
      upper_held <= #(delay_fs) q_v > upper_trip_v;
      lower_held <= #(delay_fs) q_v > lower_trip_v;
    end
  end

  // Capture the held decision while clk is high, so that a late decision is taken by every reader or by none
  always_latch begin
    if (clk) begin
      upper_captured = upper_held;
      lower_captured = lower_held;
    end
  end

  // Retime the output code on the fall of clk (clkb in the circuit)
  always @(negedge clk) begin
    upper <= upper_captured;
    lower <= lower_captured;
  end

endmodule
