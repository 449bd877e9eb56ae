// First DAC with element rotation

`timescale 1fs / 1fs

// Elements p1 and p2 feed the positive virtual ground and n1 and n2 the negative one. Drive a
// puts p1 at VREFN and n1 at VREFP when high, drive b does the same for p2 and n2, and hold
// leaves a low and b high. For code 0 the pair that takes VREFP alternates after every code 0.
module dac1 (
    input  logic clk,
    input  logic ready,
    input  logic upper,
    input  logic lower,
    input  logic hold,
    input  logic switch_elements,
    input  real  vrefp_v,
    input  real  vrefn_v,
    input  real  common_mode_v,
    input  real  p1_high_ohm,
    input  real  p1_low_ohm,
    input  real  p2_high_ohm,
    input  real  p2_low_ohm,
    input  real  n1_high_ohm,
    input  real  n1_low_ohm,
    input  real  n2_high_ohm,
    input  real  n2_low_ohm,
    output real  current_a,
    output real  conductance_s,
    output logic pair
);

  logic drive_a;
  logic drive_b;
  bit rotate;

  // Element nodes, high at VREFP
  logic p1_high;
  logic p2_high;
  logic n1_high;
  logic n2_high;

  // Sum the element currents into virtual grounds at the common mode
  function automatic void settle();
    real p1_ohm;
    real p2_ohm;
    real n1_ohm;
    real n2_ohm;
    p1_ohm = p1_high ? p1_high_ohm : p1_low_ohm;
    p2_ohm = p2_high ? p2_high_ohm : p2_low_ohm;
    n1_ohm = n1_high ? n1_high_ohm : n1_low_ohm;
    n2_ohm = n2_high ? n2_high_ohm : n2_low_ohm;
    current_a = ((p1_high ? vrefp_v : vrefn_v) - common_mode_v) / p1_ohm +
                ((p2_high ? vrefp_v : vrefn_v) - common_mode_v) / p2_ohm -
                ((n1_high ? vrefp_v : vrefn_v) - common_mode_v) / n1_ohm -
                ((n2_high ? vrefp_v : vrefn_v) - common_mode_v) / n2_ohm;
    conductance_s = (1.0 / p1_ohm + 1.0 / p2_ohm + 1.0 / n1_ohm + 1.0 / n2_ohm) / 2.0;
  endfunction

  initial begin
    drive_a = 0;
    drive_b = 1;
    pair = 0;
    p1_high = 1;
    n1_high = 0;
    p2_high = 0;
    n2_high = 1;
    current_a = 0.0;
    conductance_s = 0.0;
    // Keep the pair for comparison runs (+fixed_pair), as a DAC without dac_rotate would
    rotate = !$test$plusargs("fixed_pair");
    wait (ready);
    if (!(p1_high_ohm > 0.0 && p1_low_ohm > 0.0 && p2_high_ohm > 0.0 && p2_low_ohm > 0.0 &&
          n1_high_ohm > 0.0 && n1_low_ohm > 0.0 && n2_high_ohm > 0.0 && n2_low_ohm > 0.0))
      $fatal(1, "model: every DAC1 element resistance must be positive");
    settle();
  end

  // Retime both drives and the pair on clkb, from the captured code, the pair and hold
  always @(negedge clk) begin
    drive_a <= !hold && (upper || (lower && pair));
    drive_b <= !((!hold && !lower) || (!hold && !upper && pair));
    pair <= !hold && (pair ^ (rotate && lower && !upper));
  end

  // Switch the elements a DAC delay after the fall of clk
  always @(switch_elements) if (ready) begin
    p1_high = !drive_a;
    n1_high = drive_a;
    p2_high = !drive_b;
    n2_high = drive_b;
    settle();
  end

endmodule
