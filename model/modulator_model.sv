// Real-number model of the modulator

`timescale 1fs / 1fs

module modulator_model (
    input  logic clk,
    input  logic rst_n,
    input  logic test_en,
    input  real  input_v,
    input  real  test_v,
    output logic upper,
    output logic lower,
    output logic loop_open,
    output logic test_sel,
    output logic tdo,
    output logic tvalid
);

  import model_parameters::*;

  string parameters_path;
  int seed;
  int step_divisor;
  logic ready;

  real clock_hz;
  real vrefp_v;
  real vrefn_v;
  real vcm_v;
  real int1_input_ohm;
  real int1_cap_f;
  real int2_input_ohm;
  real int2_cap_f;
  real int_reset_ohm;
  real ota1_dc_gain;
  real ota1_gbw_hz;
  real ota2_dc_gain;
  real ota2_gbw_hz;
  real ota1_swing_v;
  real ota2_swing_v;
  real dac1_p1_high_ohm;
  real dac1_p1_low_ohm;
  real dac1_p2_high_ohm;
  real dac1_p2_low_ohm;
  real dac1_n1_high_ohm;
  real dac1_n1_low_ohm;
  real dac1_n2_high_ohm;
  real dac1_n2_low_ohm;
  real dac2_element_ohm;
  real summer_ohm;
  real compensation_element_ohm;
  real quantizer_tau_s;
  real dac_delay_s;
  real decision_delay_s;
  real upper_trip_v;
  real lower_trip_v;
  real input_noise_v_per_rthz;

  // Read the parameter file and the run options at time 0
  initial begin
    ready = 0;
    if (!$value$plusargs("parameters=%s", parameters_path))
      $fatal(1, "model: give the parameter file as +parameters=PATH");
    if (!$value$plusargs("seed=%d", seed)) seed = 1;
    if (!$value$plusargs("step_divisor=%d", step_divisor)) step_divisor = 64;
    clock_hz = read_parameter(parameters_path, "clock_hz");
    vrefp_v = read_parameter(parameters_path, "vrefp_v");
    vrefn_v = read_parameter(parameters_path, "vrefn_v");
    vcm_v = read_parameter(parameters_path, "vcm_v");
    int1_input_ohm = read_parameter(parameters_path, "int1_input_ohm");
    int1_cap_f = read_parameter(parameters_path, "int1_cap_f");
    int2_input_ohm = read_parameter(parameters_path, "int2_input_ohm");
    int2_cap_f = read_parameter(parameters_path, "int2_cap_f");
    int_reset_ohm = read_parameter(parameters_path, "int_reset_ohm");
    ota1_dc_gain = read_parameter(parameters_path, "ota1_dc_gain");
    ota1_gbw_hz = read_parameter(parameters_path, "ota1_gbw_hz");
    ota2_dc_gain = read_parameter(parameters_path, "ota2_dc_gain");
    ota2_gbw_hz = read_parameter(parameters_path, "ota2_gbw_hz");
    ota1_swing_v = read_parameter(parameters_path, "ota1_swing_v");
    ota2_swing_v = read_parameter(parameters_path, "ota2_swing_v");
    dac1_p1_high_ohm = read_parameter(parameters_path, "dac1_p1_high_ohm");
    dac1_p1_low_ohm = read_parameter(parameters_path, "dac1_p1_low_ohm");
    dac1_p2_high_ohm = read_parameter(parameters_path, "dac1_p2_high_ohm");
    dac1_p2_low_ohm = read_parameter(parameters_path, "dac1_p2_low_ohm");
    dac1_n1_high_ohm = read_parameter(parameters_path, "dac1_n1_high_ohm");
    dac1_n1_low_ohm = read_parameter(parameters_path, "dac1_n1_low_ohm");
    dac1_n2_high_ohm = read_parameter(parameters_path, "dac1_n2_high_ohm");
    dac1_n2_low_ohm = read_parameter(parameters_path, "dac1_n2_low_ohm");
    dac2_element_ohm = read_parameter(parameters_path, "dac2_element_ohm");
    summer_ohm = read_parameter(parameters_path, "summer_ohm");
    compensation_element_ohm = read_parameter(parameters_path, "compensation_element_ohm");
    quantizer_tau_s = read_parameter(parameters_path, "quantizer_tau_s");
    dac_delay_s = read_parameter(parameters_path, "dac_delay_s");
    decision_delay_s = read_parameter(parameters_path, "decision_delay_s");
    upper_trip_v = read_parameter(parameters_path, "upper_trip_v");
    lower_trip_v = read_parameter(parameters_path, "lower_trip_v");
    input_noise_v_per_rthz = read_parameter(parameters_path, "input_noise_v_per_rthz");
    if (!(clock_hz > 0.0 && vrefp_v > vrefn_v))
      $fatal(1, "model: clock_hz %g must be positive and vrefp_v %g above vrefn_v %g", clock_hz, vrefp_v, vrefn_v);

    // Start the blocks one step later, after their strobes have settled from unknown
    #1 ready = 1;
  end

  // Solver instants
  logic advance_first;
  logic advance_second;
  logic advance_summer;
  logic switch_elements;
  logic grid;
  real switch_fraction;
  real step_s;

  timebase timing (
      .clk, .ready, .clock_hz, .dac_delay_s, .step_divisor,
      .advance_first, .advance_second, .advance_summer, .switch_elements, .grid,
      .switch_fraction, .step_s
  );

  // Loop filter
  real noise_v;
  real dac1_current_a;
  real dac1_conductance_s;
  real dac2_current_a;
  real dac2_conductance_s;
  real first_v;
  real first_midpoint_v;
  real first_switch_v;
  real first_early_midpoint_v;
  real first_peak_v;
  real second_v;
  real second_midpoint_v;
  real second_switch_v;
  real second_early_midpoint_v;
  real second_peak_v;

  input_noise noise (
      .grid, .ready, .density_v_per_rthz(input_noise_v_per_rthz), .step_s, .step_divisor, .seed,
      .noise_v
  );

  integrator #(.LINEAR_INPUT(1)) first (
      .advance(advance_first), .ready, .step_s, .switch_fraction,
      .input_ohm(int1_input_ohm), .cap_f(int1_cap_f), .reset_ohm(int_reset_ohm),
      .dc_gain(ota1_dc_gain), .gbw_hz(ota1_gbw_hz), .swing_v(ota1_swing_v),
      .input_v, .input_midpoint_v(0.0), .input_switch_v(0.0), .input_early_midpoint_v(0.0), .noise_v,
      .dac_current_a(dac1_current_a), .dac_conductance_s(dac1_conductance_s), .reset(loop_open),
      .output_v(first_v), .midpoint_v(first_midpoint_v), .switch_v(first_switch_v),
      .early_midpoint_v(first_early_midpoint_v), .peak_v(first_peak_v)
  );

  integrator second (
      .advance(advance_second), .ready, .step_s, .switch_fraction,
      .input_ohm(int2_input_ohm), .cap_f(int2_cap_f), .reset_ohm(int_reset_ohm),
      .dc_gain(ota2_dc_gain), .gbw_hz(ota2_gbw_hz), .swing_v(ota2_swing_v),
      .input_v(first_v), .input_midpoint_v(first_midpoint_v), .input_switch_v(first_switch_v),
      .input_early_midpoint_v(first_early_midpoint_v), .noise_v(0.0),
      .dac_current_a(dac2_current_a), .dac_conductance_s(dac2_conductance_s), .reset(loop_open),
      .output_v(second_v), .midpoint_v(second_midpoint_v), .switch_v(second_switch_v),
      .early_midpoint_v(second_early_midpoint_v), .peak_v(second_peak_v)
  );

  // Quantizer with the compensation DAC at its summer
  real compensation_current_a;
  real compensation_conductance_s;
  real q_v;
  logic upper_captured;
  logic lower_captured;

  quantizer_input summer (
      .advance(advance_summer), .ready, .step_s, .switch_fraction,
      .summer_ohm, .tau_s(quantizer_tau_s),
      .second_v, .second_midpoint_v, .second_switch_v, .second_early_midpoint_v,
      .compensation_current_a, .compensation_conductance_s,
      .test_v, .test_sel, .q_v
  );

  quantizer decide (
      .clk, .ready, .q_v, .upper_trip_v, .lower_trip_v, .decision_delay_s,
      .upper_captured, .lower_captured, .upper, .lower
  );

  // Feedback DACs from the captured decision
  logic pair;

  dac1 feedback1 (
      .clk, .ready, .upper(upper_captured), .lower(lower_captured), .hold(loop_open), .switch_elements,
      .vrefp_v, .vrefn_v, .common_mode_v(vcm_v),
      .p1_high_ohm(dac1_p1_high_ohm), .p1_low_ohm(dac1_p1_low_ohm),
      .p2_high_ohm(dac1_p2_high_ohm), .p2_low_ohm(dac1_p2_low_ohm),
      .n1_high_ohm(dac1_n1_high_ohm), .n1_low_ohm(dac1_n1_low_ohm),
      .n2_high_ohm(dac1_n2_high_ohm), .n2_low_ohm(dac1_n2_low_ohm),
      .current_a(dac1_current_a), .conductance_s(dac1_conductance_s), .pair
  );

  dac_fixed feedback2 (
      .clk, .ready, .upper(upper_captured), .lower(lower_captured), .hold(loop_open), .switch_elements,
      .vrefp_v, .vrefn_v, .element_ohm(dac2_element_ohm),
      .current_a(dac2_current_a), .conductance_s(dac2_conductance_s)
  );

  dac_fixed compensation (
      .clk, .ready, .upper(upper_captured), .lower(lower_captured), .hold(loop_open), .switch_elements,
      .vrefp_v, .vrefn_v, .element_ohm(compensation_element_ohm),
      .current_a(compensation_current_a), .conductance_s(compensation_conductance_s)
  );

  // Test logic, the project's own RTL
  test_ctrl control (
      .clk, .rst_n, .test_en, .upper, .lower, .loop_open, .test_sel, .tdo, .tvalid
  );

endmodule
