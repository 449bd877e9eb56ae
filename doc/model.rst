Real-number model
=================

The real-number model in ``model/`` is the modulator written in SystemVerilog
in volts, amperes and seconds, one module a block. Every value it uses comes
from a parameter file, and the model bench writes that file from block
simulations at the corner and mismatch sample under test. You use the model
for records too long for the transistors: the 65536-clock SNDR at every corner,
the DC transfer and the mode changes. ``make model`` compiles it with Verilator
(and with Icarus, for the logic bench), and ``python3 -m puffer.model.run``
runs it.

Blocks
------

.. list-table:: Modules of the model
   :header-rows: 1

   * - Module
     - File
     - What it computes
   * - modulator_model
     - ``model/modulator_model.sv``
     - Reads the parameter file and wires the blocks and the test logic
       (``rtl/test_ctrl.sv``, as it is) as ``spice/modulator.spice`` does.
   * - timebase
     - ``model/timebase.sv``
     - A fixed grid of period/64 (``+step_divisor``), with each DAC switching
       instant placed exactly inside its step. It checks that clk runs at
       clock_hz.
   * - integrator
     - ``model/integrator.sv``
     - An active-RC integrator with a single-pole OTA,
       A(s) = A0 / (1 + s A0 / (2 pi GBW)), its input and DAC resistors and
       capacitor, solved exactly over each step by a matrix exponential. The
       reset switch closes across the capacitor while loop_open is high. Its
       clamp of the virtual ground to vcm carries common-mode current alone,
       so the model leaves it out. The output is held at the OTA's measured
       swing, while the virtual ground keeps its linear solution, so an
       overload is an approximation.
   * - dac1
     - ``model/dac1.sv``
     - Four elements, each with its own resistance to VREFP and to VREFN,
       rotated at every code-0 decision as ``dac_rotate`` does, switching a
       DAC delay after clk falls.
   * - dac_fixed
     - ``model/dac_fixed.sv``
     - DAC2 and the compensation DAC, a fixed pair each.
   * - quantizer_input
     - ``model/quantizer_input.sv``
     - The passive summer (Rx and two compensation elements a side) and the
       pole of summer, test_mux and sense-amplifier inputs; test_sel takes the
       test level in place of the summer.
   * - quantizer
     - ``model/quantizer.sv``
     - Both comparators at their trip points on the rise of clk, the held
       decisions after the decision delay, the capture and the output code on
       the fall of clk.
   * - input_noise
     - ``model/input_noise.sv``
     - The first integrator's input-referred noise density as a seeded
       Gaussian sequence, one sample every period/64. The density is an
       estimate from .noise, because ngspice has no periodic noise analysis.

Parameters
----------

``puffer/model/parameters.py`` lists every parameter. The block runs
(``puffer/model/blocks.py``, decks in ``benches/model/``) measure them at the
corner and sample of the run, each block loaded by its next stage and driven
through a real source impedance.

.. list-table:: Block runs
   :header-rows: 1

   * - Deck
     - Parameters
   * - ``network.sp``
     - input resistors and capacitors of both integrators, the closed reset
       switch, each DAC1 element with its switch to VREFP and to VREFN, DAC2
       and compensation elements, Rx
   * - ``ota.sp``
     - DC gain and 0 dB crossing of both OTAs with their loads (and each OTA's
       supply current, for the power by block)
   * - ``swing.sp``
     - differential output swing of both OTAs, driven to their rails both ways
   * - ``noise.sp``
     - the first integrator's input-referred noise density from .noise, the
       mean over 1 kHz to 500 kHz, with the DAC at code 0
   * - ``quantizer.sp``
     - both trip points by bisection at the quantizer input, the decision
       delay at 5 mV of overdrive and the time constant of the quantizer input
   * - ``dac_delay.sp``
     - the delay from the fall of clk to half of the DAC1 element current
       step, through the retiming clock, capture, rotation, retiming, drivers
       and switches

``build/model/nominal.txt`` holds the loop design's values with an ideal OTA
and no noise. The tests and the logic bench use it.

Benches
-------

The model bench (``benches/model.py``) runs the block decks, writes
``parameters.txt`` into its run folder and prints each parameter, then runs
65536 clocks at -3 dBFS (a tone at bin 157, about 153 kHz) and prints
``sndr_db``, ``hd2_dbc`` and ``hd3_dbc`` from a coherent Hann FFT
(``puffer/measure/spectrum.py``) over the 512 bins of the band. It then leaves
test mode after 40 clocks and holds 1.2 of full scale for 100 clocks, each at
a DC input of 0.25 of full scale, and prints the clocks until the mean of the
next 256 codes stays within 1% of full scale of the input
(``test_exit_recovery_clocks``, ``overload_recovery_clocks``). The
specification's sndr row runs it on five mismatch samples at each corner.

The agree bench (``benches/agree.py``) runs the block decks without mismatch,
then the modulator's tracking deck on transistors and the model, each at -0.5,
0 and +0.5 of full scale, and prints the worst gap of the 256-clock means in %
of full scale (``mean_gap_pct``). It shares no result with the track bench.

Results
-------

The parameters below are those of the agree bench, without mismatch, and the
figures those of the model bench's five mismatch samples, all from the CI run
of 06eeb03 (block runs on the extracted quantizer core and the other blocks'
schematics).

.. list-table:: Parameters without mismatch (agree bench, CI run of 06eeb03)
   :header-rows: 1

   * - Parameter
     - tt
     - ss_cold
     - ff_hot
   * - int1_input_ohm, int1_cap_f
     - 60.0 kohm, 1.279 pF
     - 65.4 kohm, 1.437 pF
     - 55.1 kohm, 1.130 pF
   * - ota1_dc_gain, ota1_gbw_hz
     - 1083, 172 MHz
     - 1176, 340 MHz
     - 609, 130 MHz
   * - ota1_swing_v (differential)
     - 1.77 V
     - 1.42 V
     - 1.94 V
   * - DAC1 element to VREFP, to VREFN
     - 120.29, 120.10 kohm
     - 131.02, 130.80 kohm
     - 110.52, 110.38 kohm
   * - quantizer_tau_s
     - 1.61 ns
     - 2.20 ns
     - 1.46 ns
   * - dac_delay_s
     - 2.11 ns
     - 3.00 ns
     - 1.63 ns
   * - decision_delay_s
     - 1.13 ns
     - 1.50 ns
     - 1.03 ns
   * - upper_trip_v, lower_trip_v
     - 82.96, -81.57 mV
     - 82.63, -82.08 mV
     - 83.49, -81.50 mV
   * - input_noise_v_per_rthz (estimate from .noise)
     - 70.1 nV/rtHz
     - 63.7 nV/rtHz
     - 78.7 nV/rtHz

.. list-table:: Model figures, five mismatch samples a corner (model bench, CI run of 06eeb03)
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - SNDR at -3 dBFS (dB)
     - 74.3 to 75.9
     - 68.4 to 71.8
     - 72.6 to 73.8
   * - HD2, HD3 at the first sample (dBc)
     - -95.4, -79.8
     - -88.6, -69.4
     - -99.1, -77.8
   * - Clocks to settle after test mode, after 100 clocks at 1.2 FS (first sample)
     - 0, 17
     - 0, 16
     - 0, 15
   * - Mean-output gap to the transistors (agree, % FS)
     - 0.39
     - 0.39
     - 0.39

The gap is one code of the 256-clock mean, the transistors' tracking error
itself; the model's means sit on the input levels. ss_cold reads the lowest
SNDR, through HD3, where the slower integrators and the 3.0 ns DAC delay
leave the loop furthest from the delays that the compensation was fitted to
(doc/design_review.rst, cases 30 and 31). One run of the model bench took
36 s on average in that CI run, 6 to 8 CPU s of it the 65536-clock record.

Tests
-----

``tests/test_model.py`` checks the sampled pulse and step responses at the
quantizer input against the loop design's continuous-time loop (within
0.1% of the peak), the closed loop against the behavioural loop, that
halving the step moves SNDR by less than 0.2 dB with the noise on, the
rotation against a fixed pair with one element 3% long, the test-mode counts
at 2 mV either side of each trip point, the overload and test-mode exit, and
that a missing or garbled parameter stops the model. ``tests/test_model_blocks.py``
checks every figure that the block runs compute from their records.
