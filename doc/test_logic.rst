Test logic
==========

``test_ctrl`` (``rtl/test_ctrl.sv``) opens the loop, routes the tester's DC
level to the quantizer, counts each comparator's ones over 256 clocks and
shifts both counts out. In the modulator it runs in ngspice through d_cosim
(``spice/test_logic.spice``), and in the real-number model it is instantiated
as it is. You synthesise the same file through the OpenROAD flow.

Operation
---------

While ``test_en`` is high, each frame is 32 settling clocks, 256 counting
clocks and 18 shift clocks, and frames repeat. ``tdo`` and ``tvalid`` change on
the rising edge of ``clk``, so you should sample ``tdo`` on the falling edge.
The upper count comes first, each count most significant bit first. Dropping
``test_en`` inside a frame abandons it: nothing more is shifted, and the next
frame after ``test_en`` rises again starts with its 32 settling clocks.

``rst_n`` acts at once: ``loop_open`` rises, ``test_sel``, ``tvalid`` and the
counters clear. Its release passes a two-stage synchroniser, so the other
registers leave reset on the second rising edge of ``clk`` after ``rst_n``
rises, and the loop closes on the third. ``test_en`` passes a two-stage
synchroniser of its own, and ``loop_open`` and ``test_sel`` are both loaded
from its second stage on the same edge, so they never disagree. If you hold
``test_en`` high through a reset, the loop closes for two clocks after the
release before test mode opens it again.

.. list-table:: Ports of test_ctrl
   :header-rows: 1

   * - Port
     - Direction
     - Use
   * - clk
     - in
     - modulator clock, 64 MHz
   * - rst_n
     - in
     - asynchronous reset, active low, release synchronised
   * - test_en
     - in
     - test mode enable, synchronised
   * - upper, lower
     - in
     - retimed comparator outputs, which change after clk falls
   * - loop_open
     - out
     - holds every DAC at code 0 and closes the integrator resets
   * - test_sel
     - out
     - connects the test pins to the quantizer
   * - tdo
     - out
     - serial counts
   * - tvalid
     - out
     - high for the 18 shift clocks of a frame

Verification
------------

.. list-table:: Benches of the test logic
   :header-rows: 1

   * - Bench
     - What it does
     - Row
   * - ``benches/logic_bench.sv``
     - Runs the real-number model with the nominal parameters
       (``build/model/nominal.txt``) in Icarus and checks counts of 256 and 0
       at 2 mV either side of each trip point, a frame of counts between,
       tvalid high for exactly 18 clocks, the order of the bits, test_en
       dropped during settling, counting and shifting, rst_n during a shift,
       and leaving and entering test mode again. It prints the number of
       failed checks.
     - logic_bench
   * - ``benches/logic_reset.sv``
     - Starts Icarus with every input unknown, asserts rst_n while test_en,
       upper and lower stay unknown, and counts the outputs that are unknown
       at any clock edge from then on, through a whole frame, a second reset
       inside a count and normal operation.
     - logic_reset
   * - ``benches/flow.py``
     - Runs the stock OpenROAD flow on sky130hd (``flow/config.mk``,
       ``flow/test_ctrl.sdc``) and times the routed design at each Liberty
       corner in its own OpenROAD session (``flow/timing.tcl``) with a 5%
       derate either way.
     - flow_setup_slack, flow_hold_slack, flow_route_violations
   * - ``benches/testmode.py``
     - The whole modulator on transistors in test mode, with the logic through
       d_cosim, at 2 mV either side of each static trip point.
     - test_count_above, test_count_below

The flow repairs at the slow corner ``ss_n40C_1v60`` and the fast corner
``ff_n40C_1v95``. At 1.60 V the cells are slower cold than hot, and the fast
corner at -40 C gave the least hold slack. The setup margin of 0.4 ns covers
the derate, which the flow itself does not apply, and the hold margin is
0.15 ns. upper and lower are timed from the falling edge of clk, 1.0 to
3.0 ns after it, because the output flip-flops switch on clkb, which rises
1.1 to 2.0 ns after clk falls. rst_n and test_en carry a 3 ns maximum delay
into their synchronisers and no hold check. loop_open must settle by the
falling edge, because the DAC retiming flip-flops take it through the hold
gating on clkb.

``tests/faults/short_count_window.patch`` is the planted logic fault: a count
window of 255 clocks. In the CI run of 06eeb03 the logic bench reported 8
failed checks with it, and 0 without it.

Leaving test mode
-----------------

``make testmode-exit`` runs the whole modulator on transistors at tt through
40 clocks of test mode and 560 clocks after it at a DC input of 0.25 FS. On
06eeb03 (extracted core) the mean of the 256 codes from the fall of test_en
read 0.2461, within 1% of full scale at once, so its recovery figure is 0
clocks, the same as the model's at every corner (``doc/model.rst``).

