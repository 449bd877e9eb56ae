// Summer, test mux and quantizer input node

`timescale 1fs / 1fs

// The summer node of each side takes x2 through Rx and the compensation elements through Rc:
//   target = (x2 / Rx + i) / (1 / Rx + g)
// with the differential element current i into nodes held at the common mode and the
// conductance g of one side's elements. test_sel puts the test level in its place. The node,
// the mux and the sense-amplifier gates form one pole: tau dq/dt = target - q. The elements
// switch at switch_fraction of an interval, which splits it into an early and a late piece.
module quantizer_input (
    input  logic advance,
    input  logic ready,
    input  real  step_s,
    input  real  switch_fraction,
    input  real  summer_ohm,
    input  real  tau_s,
    input  real  second_v,
    input  real  second_midpoint_v,
    input  real  second_switch_v,
    input  real  second_early_midpoint_v,
    input  real  compensation_current_a,
    input  real  compensation_conductance_s,
    input  real  test_v,
    input  logic test_sel,
    output real  q_v
);

  localparam int Entries = 4;

  real start_second_v;
  real start_test_v;
  real start_current_a;
  real key_duration_s[Entries];
  real decay[Entries];
  real moment[Entries * 3];
  int entries;
  int next_entry;

  initial begin
    q_v = 0.0;
    start_second_v = 0.0;
    start_test_v = 0.0;
    start_current_a = 0.0;
    entries = 0;
    next_entry = 0;
  end

  initial begin
    wait (ready);
    if (!(summer_ohm > 0.0 && tau_s > 0.0))
      $fatal(1, "model: summer resistor %g ohm and quantizer time constant %g s must be positive",
             summer_ohm, tau_s);
  end

  // Weigh the polynomials 1, s and s^2 over a piece, taken as 0 to 1, by the pole's impulse response
  // The recurrence M(n) = 1 - n M(n-1) / x cancels for short pieces, so a series is used there.
  function automatic int weights(input real duration);
    real ratio;
    real term;
    real value[3];
    for (int entry = 0; entry < entries; entry++) begin
      if (key_duration_s[entry] == duration) return entry;
    end
    ratio = duration / tau_s;
    if (ratio < 1.0) begin
      for (int order = 0; order < 3; order++) begin
        real factorial;
        real denominator;
        factorial = (order == 2) ? 2.0 : 1.0;
        denominator = 1.0;
        for (int count = 2; count <= order + 1; count++) denominator *= count;
        term = 1.0 / denominator;
        value[order] = 0.0;
        for (int count = 0; count < 30; count++) begin
          value[order] += term;
          term = -term * ratio / (count + order + 2);
        end
        value[order] *= ratio * factorial;
      end
    end else begin
      value[0] = 1.0 - $exp(-ratio);
      value[1] = 1.0 - value[0] / ratio;
      value[2] = 1.0 - 2.0 * value[1] / ratio;
    end
    key_duration_s[next_entry] = duration;
    decay[next_entry] = $exp(-ratio);
    for (int order = 0; order < 3; order++) moment[next_entry * 3 + order] = value[order];
    weights = next_entry;
    next_entry = (next_entry + 1) % Entries;
    if (entries < Entries) entries++;
  endfunction

  // Step the pole over one piece with its target at start, middle and end
  function automatic void step(input real duration, input real start_v, input real middle_v, input real end_v);
    int entry;
    entry = weights(duration);
    q_v = decay[entry] * q_v + moment[entry * 3] * start_v +
          moment[entry * 3 + 1] * (-3.0 * start_v + 4.0 * middle_v - end_v) +
          moment[entry * 3 + 2] * (2.0 * start_v - 4.0 * middle_v + 2.0 * end_v);
  endfunction

  // Sum x2 and the compensation elements at the node
  function automatic real summed(input real second, input real current_a);
    return (second / summer_ohm + current_a) / (1.0 / summer_ohm + compensation_conductance_s);
  endfunction

  // Advance over the interval that ends at this instant
  always @(advance) if (ready) begin
    real switching_v;
    if (test_sel) begin
      switching_v = start_test_v + switch_fraction * (test_v - start_test_v);
      if (switch_fraction > 0.0) begin
        step(step_s * switch_fraction, start_test_v, (start_test_v + switching_v) / 2.0, switching_v);
        step(step_s * (1.0 - switch_fraction), switching_v, (switching_v + test_v) / 2.0, test_v);
      end else begin
        step(step_s, start_test_v, (start_test_v + test_v) / 2.0, test_v);
      end
    end else if (switch_fraction > 0.0) begin
      step(step_s * switch_fraction, summed(start_second_v, start_current_a),
           summed(second_early_midpoint_v, start_current_a), summed(second_switch_v, start_current_a));
      step(step_s * (1.0 - switch_fraction), summed(second_switch_v, compensation_current_a),
           summed(second_midpoint_v, compensation_current_a), summed(second_v, compensation_current_a));
    end else begin
      step(step_s, summed(start_second_v, compensation_current_a),
           summed(second_midpoint_v, compensation_current_a), summed(second_v, compensation_current_a));
    end
    start_second_v = second_v;
    start_test_v = test_v;
    start_current_a = compensation_current_a;
  end

endmodule
