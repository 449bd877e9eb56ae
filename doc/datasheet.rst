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
     - The loop opens at once: every DAC holds code 0, the integrators are
       shorted, and the test logic clears. The loop closes on the third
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
     - at most 3 ns (DECISION_DELAY)
   * - Capture and retiming of the decision (clkb)
     - 1.1 to 2.0 ns after clk falls, at ff_hot and ss_cold (retiming clock
       D, decision-path bench)
   * - DAC1 element current at half its step
     - DAC_DELAY after clk falls
   * - upper, lower change
     - after clkb rises; sample them on the rising edge of clk
   * - tdo, tvalid change
     - rising edge of clk; sample tdo on the falling edge
   * - Reset release
     - the loop closes on the third rising edge of clk after rst_n rises

Performance
-----------

RESULTS

Curves
------

CURVES

Area
----

AREA

Power
-----

POWER
