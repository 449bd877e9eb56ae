// Active-RC integrator

`timescale 1fs / 1fs

// Differential state: the virtual ground vd = vgp - vgn and the output vo = outp - outn.
// Each capacitor runs from one virtual ground to the opposite output, so with the reset
// conductance s and the total conductance g at each virtual ground:
//   C d(vd + vo)/dt = i - g vd - s (vd + vo)
//   dvo/dt = 2 pi GBW vd - (2 pi GBW / A0) vo
// where i is the differential current of the input and DAC resistors into virtual grounds held
// at the common mode. The DAC elements switch at switch_fraction of an interval, which splits
// it into an early and a late piece; the input arrives as values at the start, middle and end
// of each piece, and the output leaves the same way.
module integrator #(
    parameter bit LINEAR_INPUT = 0
) (
    input  logic advance,
    input  logic ready,
    input  real  step_s,
    input  real  switch_fraction,
    input  real  input_ohm,
    input  real  cap_f,
    input  real  reset_ohm,
    input  real  dc_gain,
    input  real  gbw_hz,
    input  real  swing_v,
    input  real  input_v,
    input  real  input_midpoint_v,
    input  real  input_switch_v,
    input  real  input_early_midpoint_v,
    input  real  noise_v,
    input  real  dac_current_a,
    input  real  dac_conductance_s,
    input  logic reset,
    output real  output_v,
    output real  midpoint_v,
    output real  switch_v,
    output real  early_midpoint_v,
    output real  peak_v
);

  localparam int Size = 5;
  localparam int Entries = 16;

  real virtual_ground_v;
  real start_input_v;
  real start_current_a;
  real start_conductance_s;
  real unity_rad_s;
  real pole_rad_s;

  // State rows at the middle and the end of each piece length, conductance and reset state met
  real key_duration_s[Entries];
  real key_conductance_s[Entries];
  bit key_reset[Entries];
  real end_row[Entries * 2 * Size];
  real middle_row[Entries * 2 * Size];
  int entries;
  int next_entry;

  // Work matrices of the exponential, row-major
  real matrix[Size * Size];
  real power[Size * Size];
  real total[Size * Size];
  real product[Size * Size];

  initial begin
    output_v = 0.0;
    midpoint_v = 0.0;
    switch_v = 0.0;
    early_midpoint_v = 0.0;
    peak_v = 0.0;
    virtual_ground_v = 0.0;
    start_input_v = 0.0;
    start_current_a = 0.0;
    start_conductance_s = 0.0;
    entries = 0;
    next_entry = 0;
  end

  initial begin
    wait (ready);
    if (!(input_ohm > 0.0 && cap_f > 0.0 && reset_ohm > 0.0 && dc_gain > 1.0 && gbw_hz > 0.0 && swing_v > 0.0))
      $fatal(1, "model: integrator values must be positive (R %g, C %g, reset %g, A0 %g, GBW %g, swing %g)",
             input_ohm, cap_f, reset_ohm, dc_gain, gbw_hz, swing_v);
    unity_rad_s = 2.0 * 3.14159265358979323846 * gbw_hz;
    pole_rad_s = unity_rad_s / dc_gain;
  end

  // Multiply two work matrices into product
  function automatic void multiply(input bit left_is_total, input bit right_is_total);
    for (int row = 0; row < Size; row++) begin
      for (int column = 0; column < Size; column++) begin
        real sum;
        sum = 0.0;
        for (int inner = 0; inner < Size; inner++) begin
          sum += (left_is_total ? total[row * Size + inner] : power[row * Size + inner]) *
                 (right_is_total ? total[inner * Size + column] : matrix[inner * Size + column]);
        end
        product[row * Size + column] = sum;
      end
    end
  endfunction

  // Exponential of matrix into total, by scaling, Taylor series and squaring
  function automatic void exponential();
    real norm;
    int squarings;
    norm = 0.0;
    for (int row = 0; row < Size; row++) begin
      real sum;
      sum = 0.0;
      for (int column = 0; column < Size; column++) sum += (matrix[row * Size + column] < 0.0) ?
          -matrix[row * Size + column] : matrix[row * Size + column];
      if (sum > norm) norm = sum;
    end
    squarings = 0;
    while (norm > 0.25) begin
      norm /= 2.0;
      squarings++;
    end
    for (int index = 0; index < Size * Size; index++) begin
      matrix[index] = matrix[index] / (2.0 ** squarings);
      power[index] = (index % (Size + 1) == 0) ? 1.0 : 0.0;
      total[index] = power[index];
    end
    for (int order = 1; order <= 16; order++) begin
      multiply(0, 0);
      for (int index = 0; index < Size * Size; index++) begin
        power[index] = product[index] / order;
        total[index] += power[index];
      end
    end
    repeat (squarings) begin
      multiply(1, 1);
      for (int index = 0; index < Size * Size; index++) total[index] = product[index];
    end
  endfunction

  // Discretise one piece: states vd and vo, then the input current and its first two
  // derivatives over the piece, which is taken as 0 to 1
  function automatic int coefficients(input real duration, input real conductance, input bit closed);
    real reset_conductance;
    int base;
    for (int entry = 0; entry < entries; entry++) begin
      if (key_duration_s[entry] == duration && key_conductance_s[entry] == conductance &&
          key_reset[entry] == closed)
        return entry;
    end
    reset_conductance = closed ? 1.0 / reset_ohm : 0.0;

    // Build half the piece, so that one exponential gives the middle and its square the end
    for (int index = 0; index < Size * Size; index++) matrix[index] = 0.0;
    matrix[0] = -((conductance + reset_conductance) / cap_f + unity_rad_s) * duration / 2.0;
    matrix[1] = (pole_rad_s - reset_conductance / cap_f) * duration / 2.0;
    matrix[2] = duration / cap_f / 2.0;
    matrix[Size] = unity_rad_s * duration / 2.0;
    matrix[Size + 1] = -pole_rad_s * duration / 2.0;
    matrix[2 * Size + 3] = 0.5;
    matrix[3 * Size + 4] = 0.5;
    exponential();

    // Keep both state rows
    base = next_entry * 2 * Size;
    for (int index = 0; index < 2 * Size; index++) middle_row[base + index] = total[index];
    multiply(1, 1);
    for (int index = 0; index < 2 * Size; index++) end_row[base + index] = product[index];
    key_duration_s[next_entry] = duration;
    key_conductance_s[next_entry] = conductance;
    key_reset[next_entry] = closed;
    coefficients = next_entry;
    next_entry = (next_entry + 1) % Entries;
    if (entries < Entries) entries++;
  endfunction

  // Limit a differential output to the OTA's swing
  function automatic real clip(input real level_v);
    if (level_v > swing_v) return swing_v;
    if (level_v < -swing_v) return -swing_v;
    return level_v;
  endfunction

  // Step the states over one piece with its input voltage at start, middle and end, and return
  // the output at its middle
  function automatic real step(input real duration, input real current_a, input real conductance_s,
                               input real start_v, input real middle_v, input real end_v);
    real state[Size];
    real piece_middle_v;
    int base;

    // Fit the input current as a quadratic over the piece
    state[0] = virtual_ground_v;
    state[1] = output_v;
    state[2] = start_v / input_ohm + current_a;
    state[3] = (-3.0 * start_v + 4.0 * middle_v - end_v) / input_ohm;
    state[4] = 4.0 * (start_v - 2.0 * middle_v + end_v) / input_ohm;

    base = coefficients(duration, 1.0 / input_ohm + conductance_s, reset) * 2 * Size;
    piece_middle_v = 0.0;
    output_v = 0.0;
    virtual_ground_v = 0.0;
    for (int index = 0; index < Size; index++) begin
      virtual_ground_v += end_row[base + index] * state[index];
      output_v += end_row[base + Size + index] * state[index];
      piece_middle_v += middle_row[base + Size + index] * state[index];
    end

    // Hold the output at the OTA's swing
    // The virtual ground keeps the linear solution, so an overload is only approximated.
    output_v = clip(output_v);
    return clip(piece_middle_v);
  endfunction

  // Advance over the interval that ends at this instant
  always @(advance) if (ready) begin
    real start_v;
    real end_v;
    real switching_v;
    real late_middle_v;

    // Take the input as a line over the interval when it arrives only at its end
    start_v = start_input_v + noise_v;
    end_v = input_v + noise_v;
    switching_v = LINEAR_INPUT ? start_v + switch_fraction * (end_v - start_v) : input_switch_v + noise_v;
    if (switch_fraction > 0.0) begin
      early_midpoint_v = step(step_s * switch_fraction, start_current_a, start_conductance_s, start_v,
          LINEAR_INPUT ? (start_v + switching_v) / 2.0 : input_early_midpoint_v + noise_v, switching_v);
      switch_v = output_v;
      late_middle_v = step(step_s * (1.0 - switch_fraction), dac_current_a, dac_conductance_s, switching_v,
          LINEAR_INPUT ? (switching_v + end_v) / 2.0 : input_midpoint_v + noise_v, end_v);
    end else begin
      late_middle_v = step(step_s, dac_current_a, dac_conductance_s, start_v,
          LINEAR_INPUT ? (start_v + end_v) / 2.0 : input_midpoint_v + noise_v, end_v);
    end
    midpoint_v = late_middle_v;
    start_input_v = input_v;
    start_current_a = dac_current_a;
    start_conductance_s = dac_conductance_s;

    // Track the peak while the loop runs, at the switching point too, where the slope turns
    if (!reset) begin
      if (output_v > peak_v) peak_v = output_v;
      if (-output_v > peak_v) peak_v = -output_v;
      if (midpoint_v > peak_v) peak_v = midpoint_v;
      if (-midpoint_v > peak_v) peak_v = -midpoint_v;
      if (switch_fraction > 0.0 && switch_v > peak_v) peak_v = switch_v;
      if (switch_fraction > 0.0 && -switch_v > peak_v) peak_v = -switch_v;
    end
  end

endmodule
