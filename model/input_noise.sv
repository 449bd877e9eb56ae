// Input-referred noise of the first integrator

`timescale 1fs / 1fs

// The density is an estimate from .noise. A new Gaussian sample is drawn every noise step,
// period/64 or the solver step if that does not divide it, so that one seed gives the same
// noise at every step that does.
module input_noise (
    input  logic grid,
    input  logic ready,
    input  real  density_v_per_rthz,
    input  real  step_s,
    input  int   step_divisor,
    input  int   seed,
    output real  noise_v
);

  localparam int NoiseDivisor = 64;

  bit [63:0] generator;
  int steps_per_sample;
  int steps;
  real sigma_v;

  // Draw a uniform number in (0, 1] from a SplitMix64 sequence
  function automatic real uniform();
    bit [63:0] mixed;
    generator = generator + 64'h9E3779B97F4A7C15;
    mixed = generator;
    mixed = (mixed ^ (mixed >> 30)) * 64'hBF58476D1CE4E5B9;
    mixed = (mixed ^ (mixed >> 27)) * 64'h94D049BB133111EB;
    mixed = mixed ^ (mixed >> 31);
    return (real'(mixed >> 11) + 1.0) / 9007199254740992.0;
  endfunction

  // Draw a standard normal number (Box-Muller)
  function automatic real normal();
    real radius;
    real angle;
    radius = $sqrt(-2.0 * $ln(uniform()));
    angle = 2.0 * 3.14159265358979323846 * uniform();
    return radius * $cos(angle);
  endfunction

  initial begin
    noise_v = 0.0;
    steps = 0;
    wait (ready);
    generator = 64'(seed);
    if (density_v_per_rthz < 0.0) $fatal(1, "model: input noise density %g is negative", density_v_per_rthz);
    steps_per_sample = (step_divisor % NoiseDivisor == 0) ? step_divisor / NoiseDivisor : 1;
  end

  // Hold each sample over its noise step, with the variance of white noise over that bandwidth
  always @(grid) if (ready) begin
    steps = (steps + 1) % steps_per_sample;
    if (steps == 0) begin
      sigma_v = density_v_per_rthz * $sqrt(1.0 / (2.0 * step_s * steps_per_sample));
      noise_v = sigma_v * normal();
    end
  end

endmodule
