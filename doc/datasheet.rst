puffer-quantizer datasheet
==========================

puffer-quantizer is a continuous-time second-order delta-sigma modulator for
one I/Q baseband channel of a narrowband receiver, in SKY130 with 1.8 V
devices. It converts a 500 kHz band at a 64 MHz clock (OSR 64) into a
three-level thermometer code. Two active-RC integrators form a cascade of
integrators with distributed feedback, the NRZ resistor DACs switch half a
clock after the quantizer decides, and a compensation DAC at a passive
summer cancels that excess loop delay. Full scale is 1 V differential peak. A
test mode opens the loop, routes a DC level from the tester to the quantizer
and counts each comparator's ones over 256 clocks.

.. list-table:: Operating range
   :header-rows: 1

   * - Parameter
     - Value
   * - Clock
     - 64 MHz
   * - Signal band
     - 0 to 500 kHz (OSR 64)
   * - Full scale
     - 1 V differential peak, set by VREFP - VREFN = 1 V
   * - Supply
     - 1.62 to 1.98 V
   * - Temperature
     - -40 to 125 C
   * - Output
     - three-level thermometer code on upper and lower

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - inp, inn
     - in
     - differential input, common mode 0.9 V
   * - clk
     - in
     - 64 MHz clock; the quantizer decides on its rising edge
   * - vcm
     - in
     - common-mode reference, 0.9 V
   * - vrefp, vrefn
     - in
     - DAC and ladder references, 1.4 V and 0.4 V
   * - ibias1, ibias2
     - in
     - 20 uA bias currents into OTA1 and OTA2
   * - test_en
     - in
     - test mode enable, synchronised inside
   * - test_p, test_n
     - in
     - differential DC test level for the quantizer
   * - rst_n
     - in
     - reset, active low, release synchronised
   * - upper, lower
     - out
     - thermometer code: 11 is +1, 01 is 0, 00 is -1
   * - tdo, tvalid
     - out
     - serial test counts, upper count first, MSB first, 18 bits while tvalid
       is high
   * - vdd, vss
     - supply
     - 1.62 to 1.98 V

Modes
-----

.. list-table::
   :header-rows: 1

   * - Mode
     - Entered by
     - Behaviour
   * - Normal
     - rst_n high, test_en low
     - The loop runs, and upper and lower carry one code a clock.
   * - Reset
     - rst_n low
     - The loop opens at once: every DAC holds code 0, each integrating
       capacitor is shorted with its virtual ground tied to vcm, and the test
       logic clears. The loop closes on the third
       rising edge of clk after rst_n rises.
   * - Test
     - test_en high
     - After two clocks of synchronisation the loop opens as in reset and the
       quantizer takes test_p - test_n. Each frame is 32 settling clocks, 256
       counting clocks and 18 shift clocks on tdo, and frames repeat while
       test_en stays high. Dropping test_en abandons the frame.

Timing
------

.. list-table::
   :header-rows: 1

   * - Event
     - Time
   * - Quantizer decision
     - rising edge of clk
   * - Decision delay at 5 mV overdrive
     - 1.13 ns at tt, 1.60 ns at ss, 1.62 V, 125 C (limit 3 ns; sa_delay in
       signoff/qcore.toml, CI run of 06eeb03, extracted)
   * - Capture and retiming of the decision (clkb)
     - 1.1 to 2.0 ns after clk falls, at ff_hot and ss_cold (retiming clock
       D, decision-path bench, CI run of c5cbbb8, extracted)
   * - DAC1 element current at half its step
     - 2.11 ns after clk falls at tt, 1.63 ns at ff_hot, 3.00 ns at ss_cold (the
       model's block runs in the agree bench, CI run of 06eeb03, extracted core)
   * - upper, lower change
     - after clkb rises; sample them on the rising edge of clk
   * - tdo, tvalid change
     - rising edge of clk; sample tdo on the falling edge
   * - Reset release
     - the loop closes on the third rising edge of clk after rst_n rises

Performance
-----------

Every figure below comes from one whole ``.ci/run`` on a clean clone of
commit 8736fcd (``signoff run`` on ``signoff/puffer.toml`` and
``signoff/qcore.toml``), which ended in SIGNOFF PASS on both. The CI run of
efab0a0, with the same netlists, also passed on both and read the same model
and block figures; its transistor runs scattered (sine 75.1 dB and 2.29 mW,
agreement and tracking 0.39% FS at tt, headroom 617 mV at ff_hot). Each row holds at
every corner it names: tt is typical at 1.8 V and 27 C, ss_cold slow at
1.62 V and -40 C with high RC, ff_hot fast at 1.98 V and 125 C with low RC.
The margin is the distance of the worst figure from its limit. "Extracted"
means the modulator or block with the drawn quantizer core as extracted and
every other block as a schematic with junction areas and estimated wire
loads. The model rows run the real-number model (``doc/model.rst``) with
parameters that the same run took from block simulations at that corner and
sample; its input noise is an estimate from .noise. The sign-off tool's own
table calls the extracted rows "met on the schematic" (pending list,
extracted_core_label).

.. list-table:: Every row, CI run of 8736fcd
   :header-rows: 1
   :widths: 34 10 10 10 10 8 18

   * - Row
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - Margin
     - Source
   * - SNDR at -3 dBFS in 500 kHz, five mismatch samples a corner, dB (sndr)
     - at least 62
     - 73.9 to 74.8
     - 68.7 to 72.3
     - 72.5 to 73.2
     - 6.7
     - model, block runs on the extracted core
   * - SNDR stretch, dB (sndr_stretch, printed, gates nothing)
     - at least 68
     - 73.9 to 74.8
     - 68.7 to 72.3
     - 72.5 to 73.2
     - 0.7
     - model, block runs on the extracted core
   * - Model against transistors, mean output at -0.5, 0, +0.5 FS, % FS (model_agreement)
     - at most 1
     - 0.00
     - 0.39
     - 0.39
     - 0.61
     - model and extracted core
   * - Upper sense-amplifier offset sigma, 30 samples, mV (offset_sigma_upper)
     - at most 6
     - 4.27
     - 4.06
     - 4.74
     - 1.26
     - extracted
   * - Lower sense-amplifier offset sigma, 30 samples, mV (offset_sigma_lower)
     - at most 6
     - 3.83
     - 3.61
     - 4.37
     - 1.63
     - extracted
   * - Decision delay at 5 mV overdrive, ns (decision_delay, signoff/qcore.toml; ss_hot 1.60)
     - at most 3
     - 1.13
     - 1.52
     - 1.03
     - 1.40
     - extracted
   * - First OTA DC gain with its loads, dB (ota1_gain)
     - at least 50
     - 60.6
     - 61.3
     - 55.5
     - 5.5
     - schematic
   * - First integrator phase margin, running or in reset, deg (int1_phase_margin)
     - at least 55
     - 80.1
     - 86.3
     - 70.0
     - 15.0
     - schematic
   * - First integrator CMFB phase margin, running or in reset, deg (int1_cmfb_phase_margin)
     - at least 45
     - 79.1
     - 83.4
     - 71.8
     - 26.8
     - schematic
   * - Second integrator phase margin, running or in reset, deg (int2_phase_margin)
     - at least 45
     - 85.7
     - 97.0
     - 76.3
     - 31.3
     - schematic
   * - Second integrator CMFB phase margin, running or in reset, deg (int2_cmfb_phase_margin)
     - at least 45
     - 79.1
     - 86.9
     - 71.9
     - 26.9
     - schematic
   * - OTA output common-mode error after a supply ramp, reset held or released, mV (startup)
     - at most 20
     - 0.52
     - 0.58
     - 0.34
     - 19.4
     - schematic
   * - Test-mode count 2 mV above each trip point (test_count_above)
     - at least 256
     - 256
     - 256
     - 256
     - 0
     - extracted, logic through d_cosim
   * - Test-mode count 2 mV below each trip point (test_count_below)
     - at most 0
     - 0
     - 0
     - 0
     - 0
     - extracted, logic through d_cosim
   * - Power at 1.8 V, 27 C, mW (power)
     - at most 5.5
     - 2.28
     -
     -
     - 3.22
     - extracted
   * - SNDR of a 2048-clock transistor record, no device noise, dB (transistor_sndr)
     - at least 62
     - 80.3
     -
     -
     - 18.3
     - extracted
   * - DC tracking error at -0.5, 0, +0.5 FS, % FS (dc_tracking)
     - at most 1
     - 0.00
     - 0.39
     - 0.00
     - 0.61
     - extracted
   * - Integrator headroom to a rail while tracking, mV (integrator_headroom)
     - at least 250
     - 688
     - 541
     - 661
     - 291
     - extracted
   * - Failed checks of the logic bench (logic_bench)
     - at most 0
     - 0
     -
     -
     - 0
     - RTL and model
   * - Outputs unknown after reset (logic_reset)
     - at most 0
     - 0
     -
     -
     - 0
     - RTL, Icarus
   * - Worst setup slack, slow and fast Liberty, 5% derate, ns (flow_setup_slack)
     - at least 0
     - 0.313
     -
     -
     - 0.313
     - routed, sky130hd
   * - Worst hold slack, slow and fast Liberty, 5% derate, ns (flow_hold_slack)
     - at least 0
     - 0.109
     -
     -
     - 0.109
     - routed, sky130hd
   * - Violations after detailed routing (flow_route_violations)
     - at most 0
     - 0
     -
     -
     - 0
     - routed, sky130hd
   * - Clocks whose DAC and output codes differ (decision_split_clocks, project row)
     - at most 0
     - 0
     - 0
     - 0
     - 0
     - extracted
   * - Element nodes mid-swing 1 ns after clkb (decision_midswing_nodes, project row)
     - at most 0
     - 0
     - 0
     - 0
     - 0
     - extracted
   * - Setup slack of the capture flip-flop masters, ns (decision_setup_slack, project row)
     - at least 0
     - 0.80
     - 0.90
     - 0.51
     - 0.51
     - extracted
   * - Clocks whose codes differ after an rst_n release (reset_split_clocks, project row)
     - at most 0
     - 0
     - 0
     - 0
     - 0
     - extracted
   * - Regeneration runs with both SR latch inputs low (sr_inputs_low_together, signoff/qcore.toml, also 0 at ss_hot)
     - at most 0
     - 0
     - 0
     - 0
     - 0
     - extracted
   * - Regeneration runs undecided at clk fall (undecided_runs, signoff/qcore.toml, also 0 at ss_hot)
     - at most 0
     - 0
     - 0
     - 0
     - 0
     - extracted

The transistor sine record at tt (extracted) read HD2 at -86.9 dBc and HD3 at
-80.4 dBc. Its SNDR scatters by a few dB between runs from the same sources
(75.1 dB in the CI run of efab0a0, and 79.9 and 74.4 dB in the CI runs of
06eeb03 and d152640, before the reset clamp), and it
holds no device noise, because ngspice's devices are silent in transient. The
model at the first sample of each corner read HD2 at -94.7, -90.5 and -98.4
dBc and HD3 at -84.1, -70.3 and -77.0 dBc (tt, ss_cold, ff_hot). The trip points of the extracted core read 83.00 and
-81.62 mV at tt, 82.51 and -82.05 mV at ss_cold, 83.41 and -81.51 mV at
ff_hot and 85.00 and -80.33 mV at ss_hot against the ladder's 83.3 mV
(sa_delay, signoff/qcore.toml). The lower one at ss_hot, 3.0 mV inside, is on
the pending list.

.. list-table:: Mode changes, model, first mismatch sample of each corner (CI run of 8736fcd)
   :header-rows: 1

   * - Event
     - tt
     - ss_cold
     - ff_hot
   * - Clocks after test_en falls until the 256-clock mean stays within 1% FS of a 0.25 FS input
     - 0
     - 0
     - 0
   * - Clocks after 100 clocks at 1.2 FS until the same holds
     - 17
     - 17
     - 15
   * - Peak of the first integrator in that overload, V differential (the OTA swing)
     - 1.77
     - 1.43
     - 1.94

The same test-mode exit on transistors (``make testmode-exit`` on 06eeb03, before the reset clamp, tt,
extracted core) read 0 clocks too: the first 256 codes after test_en fell
averaged 0.2461 against the 0.25 FS input (the loop closes three clocks
after test_en falls), and the last 256 codes averaged 0.2500. No
transistor run of the overload was made.

Curves
------

Each plot is made by ``scripts/datasheet_plots.py`` from the run folders of
the CI run of 06eeb03, before the reset clamp (``python3 scripts/datasheet_plots.py
build/ci_run_06eeb03/spec``, with that run's folders linked there), and
``scripts/layout_png.py`` draws the core.

.. figure:: model_spectra.png

   Output spectrum at -3 dBFS: the model at the first mismatch sample of each
   corner (65536 clocks) beside the transistor record at tt (2048 clocks,
   extracted core).

.. figure:: dc_transfer.png

   DC transfer of the model at tt with the agree bench's parameters, 512
   clocks a level. One code in 512 clocks moves the mean by 0.2% FS. At
   +-1 FS the mean code is exactly +-1, so the plot cannot show where the
   integrators begin to saturate.

.. figure:: offset_histogram.png

   Sense-amplifier offsets of the 30 fixed-seed mismatch samples at each
   corner, extracted core (sa_offset).

.. figure:: input_noise.png

   Input-referred noise density of the first integrator, an estimate from
   .noise (the model's block runs, schematic). Its band mean is 70.0, 63.6 and
   78.6 nV/rtHz at tt, ss_cold and ff_hot, about 49 uV rms in 500 kHz at tt.

.. figure:: qcore_layout.png

   The drawn quantizer core, 170.0 by 52.8 um.

Area
----

The quantizer core is the one drawn block: 170.0 by 52.8 um, 8968 um²
(``signoff run signoff/qcore.toml``, CI run of 06eeb03). The area of the
whole IP is an estimate by ``scripts/area_estimate.py``: the device area of
every other block from its netlist (each gate with 0.5 um of diffusion, each
MIM with 2 um of spacing, each poly resistor with 1.5 um of spacing and its
contacts), times 2.5 for routing and guard rings, qcore as drawn, and the
test logic's 3306 um² of standard cells from the flow at 60% utilisation.
Nothing but qcore is drawn, so treat the total as a planning figure.

.. list-table:: Area estimate (``python3 scripts/area_estimate.py --qcore-um2 8968 --logic-um2 3306``)
   :header-rows: 1

   * - Part
     - Device or cell area (um²)
     - Estimated drawn area (um²)
   * - ota, two
     - 12079
     - 30197
   * - loop resistors and capacitors (input, DAC, summer, integrating and retiming capacitors)
     - 7800
     - 19499
   * - ladder
     - 1728
     - 4319
   * - dac_switch (12), dac_retime (4), dac_rotate, test_mux, int_reset (4)
     - 1027
     - 2566
   * - qcore, drawn
     -
     - 8968
   * - test_ctrl, sky130_fd_sc_hd cells
     - 3306
     - 5510
   * - total
     -
     - about 71000 (0.07 mm²)

Power
-----

Power is counted at VDD for every current that the IP draws, references and
bias included. The total comes from the transistor sine record at tt, the
OTAs' currents from their operating point in the model's block run at tt
(agree bench), both in the CI run of 06eeb03, and the rest by difference.
The reset clamp draws no current while the loop runs, and the CI run of
8736fcd read 2.28 mW for the row.

.. list-table:: Power at tt, 1.8 V, 27 C
   :header-rows: 1

   * - Block
     - Current (mA)
     - Power (mW)
   * - OTA1 with its CMFB
     - 0.452
     - 0.81
   * - OTA2 with its CMFB
     - 0.452
     - 0.81
   * - qcore, DAC drivers and switches, retiming clock and test logic (the rest of VDD)
     - 0.223
     - 0.40
   * - bias inputs ibias1 and ibias2
     - 0.040
     - 0.07
   * - references vrefp, vrefn and vcm
     - 0.101
     - 0.18
   * - total (row power)
     - 1.268
     - 2.28

Planted faults
--------------

Each fault is a patch under ``tests/faults/`` that the sign-off applies to a
copy of the project; each must turn a passing row into a failing one.

.. list-table:: Planted faults, CI run of 8736fcd
   :header-rows: 1

   * - Fault
     - Slip
     - Caught by
   * - half_miller_capacitor
     - OTA Miller capacitors at half size
     - int1_phase_margin, 39.92 deg at ff_hot against 55
   * - outer_ladder_taps
     - the ladder's threshold taps one unit outward (taps 10 and 14)
     - sndr on the model, 54.0 dB at worst (ss_cold sample 5), 10 of 15 runs under 62 dB
   * - long_latch_output
     - an 800 um strap on a latch output of the drawn core
     - decision_delay in signoff/qcore.toml, 3.21 ns at ss_hot and 3.07 ns at ss_cold
   * - short_count_window
     - test_ctrl counts 255 clocks in place of 256
     - logic_bench, 8 failed checks

