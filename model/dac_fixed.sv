// DAC with a fixed element pair

`timescale 1fs / 1fs

// Serves DAC2 and the compensation DAC. The upper drive puts p1 at VREFN and n1 at VREFP, the
// lower drive (forced high in hold) puts p2 at VREFN and n2 at VREFP.
module dac_fixed (
    input  logic clk,
    input  logic ready,
    input  logic upper,
    input  logic lower,
    input  logic hold,
    input  logic switch_elements,
    input  real  vrefp_v,
    input  real  vrefn_v,
    input  real  element_ohm,
    output real  current_a,
    output real  conductance_s
);

  logic upper_drive;
  logic lower_drive;

  // Element nodes, high at VREFP
  logic p1_high;
  logic p2_high;
  logic n1_high;
  logic n2_high;

  // Sum the element currents, in which the common mode cancels
  function automatic void settle();
    current_a = ((p1_high ? vrefp_v : vrefn_v) + (p2_high ? vrefp_v : vrefn_v) -
                 (n1_high ? vrefp_v : vrefn_v) - (n2_high ? vrefp_v : vrefn_v)) / element_ohm;
    conductance_s = 2.0 / element_ohm;
  endfunction

  initial begin
    upper_drive = 0;
    lower_drive = 1;
    p1_high = 1;
    n1_high = 0;
    p2_high = 0;
    n2_high = 1;
    current_a = 0.0;
    conductance_s = 0.0;
    wait (ready);
    if (!(element_ohm > 0.0)) $fatal(1, "model: DAC element resistance %g must be positive", element_ohm);
    settle();
  end

  // Retime both drives on clkb, gated by hold
  always @(negedge clk) begin
    upper_drive <= upper && !hold;
    lower_drive <= lower || hold;
  end

  // Switch the elements a DAC delay after the fall of clk
  always @(switch_elements) if (ready) begin
    p1_high = !upper_drive;
    n1_high = upper_drive;
    p2_high = !lower_drive;
    n2_high = lower_drive;
    settle();
  end

endmodule
