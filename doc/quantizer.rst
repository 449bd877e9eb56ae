Quantizer design notes
======================

Design
------

``qcore`` holds two StrongARM-type sense amplifiers, their SR latches, one
decision capture for each and the output flip-flops. The table gives each
stage of one comparator (device sizes W/L in um).

.. list-table::
   :header-rows: 1

   * - Stage
     - Devices
     - Why
   * - Input and threshold pairs
     - nfet_01v8 8/0.5 (two fingers), sources grounded
     - matching for the 6 mV offset limit
   * - Evaluation switches
     - nfet_01v8 4/0.15 on clk_sense
     - short first phase; a slower switch added 0.1 ns at ss, 1.62 V, 125 C
   * - Integrating capacitors
     - 4x4 um MIM (34 fF) on each latch node
     - offset; 3.5x3.5 um gave no gain in delay
   * - Latch
     - nfet_01v8 4/0.5, pfet_01v8_lvt 8/0.5 (drawn as four 2 um fingers)
     - strong inversion at the metastable point at every corner (23 uA at
       ss_cold against 0.17 uA with the standard PMOS)
   * - Precharge
     - pfet_01v8 1/0.15 on the latch nodes and the outputs
     -
   * - Buffers and drivers
     - inverters 1/2, then 2/4 (n/p width)
     - equal loads on both latch outputs; drivers for the SR latch
   * - SR latch
     - NAND pair; set side n 8, 8 and p 4, 6; reset side n 4, 4 and p 2, 4
     - set_b and reset_b never low together (sa_regeneration)
   * - Decision capture
     - static latch of nfet_01v8_lvt 2.52/0.15 and pfet_01v8_lvt 2.52/0.35,
       lvt transmission gates (1.26 and 1.68), open while clkc is high
     - regenerates, so a decision taken as it closes resolves to 0 or 1
   * - Capture outputs
     - inverters 1.26/2.52 for ``upper_captured`` and ``upper_captured_b``
     - the only source of every DAC drive, the rotation pair and the output
   * - Output flip-flop
     - static master-slave, minimum devices, on clkb
     - ``upper`` and ``lower`` for the test logic and the pins

``clk`` drives ``clk_n`` (2/4) and ``clk_sense`` (8/16), which clocks both
sense amplifiers. ``retime_clock`` (``spice/retime_clock.spice``, outside the
drawn core) makes ``clkc`` and ``clkc_n`` from clk, and ``clkb`` and
``clkb_n`` a chain D later. The chain repeats the longest drive path's gates
with their loads and adds six stages of the capture latch's inverter, each
loaded by a 4.5 um by 4.5 um MIM capacitor, so that D covers the capture's
resolution and that path at every corner.

The quantizer level (``spice/quantizer.spice``) cancels the kickback of both
sense amplifiers on the quantizer input. An inverter twice the minimum size
makes a falling copy of ``clk``, which drives one MOS capacitor (nfet_01v8,
5.5/0.15 um, gate on the input, source and drain on the inverter) on each of
qp and qn. Each evaluation lifts the common mode of qp and qn by about 40 mV
through the 9 kohm summer, while the bypassed threshold taps stay where they
are. The capacitors take the same charge back at the same edge, so both pairs
see the same common mode and the trip points sit at the ladder's thresholds.

``ladder`` is 24 units of res_high_po, 0.69 um by 3.13 um (about 2 kohm each).
thn is tap 11 and thp is tap 13, counted from vrefn, and each of them has a
1.3 pF MIM capacitor to vss. ``test_mux`` uses nfet_01v8_lvt (5/0.15 um) and
pfet_01v8_lvt (5/0.35 um) transmission gates with its own inverter for sel.

Design problems
---------------

.. list-table::
   :header-rows: 1

   * - Problem
     - Cause
     - Fix
     - Result
   * - With a clocked tail, the upper comparator never fired, even at
       +174 mV against its 83 mV threshold (tt).
     - During reset the tail floats up to about 0.46 V. At the clock edge it
       falls to ground, and the gate-source capacitance of the input devices
       pulls the soft q nodes (about 9 kohm) down by 110 to 160 mV. The
       threshold taps are bypassed, so they stay where they are. The signal
       pair then has much less overdrive than the threshold pair, so its gain
       is lower.
     - The input sources are grounded and a clocked switch is placed in each
       drain. The input drains discharge to ground during reset, so there is
       no tail step and no static current.
     - Trip point 99 mV (tt).
   * - Hysteresis of more than 9 mV. A comparator that had just decided 1 kept
       deciding 1 at 90 mV with an 83 mV threshold.
     - The sense-amplifier outputs drove the NAND latch directly. The Miller
       load on each output depended on the state stored in the latch.
     - Two inverters are placed on each output, so both outputs see the same
       load whatever the latch holds.
     - Trip point 84.5 mV (tt).
   * - pfet_01v8_lvt at L = 0.15 um gave "could not find a valid modelname".
     - The kit has no pfet_01v8_lvt bin below L = 0.35 um.
     - L = 0.35 um in test_mux.
     -
   * - Offset sigma missed, at 8.7 mV (upper) and 8.0 mV (lower) over 8 samples
       at tt. The first sizing, with 2/0.15 um switches and a 2/0.3 um latch,
       left 21 of 30 trip points outside the ramp of ±22 mV at the qcore input.
     - When the switch closes, charge sharing between the precharged latch
       node and the discharged input drain turns the latch NMOS on at once.
       The gate offset of a switch then reached the input with a gain of 1.3,
       and that of a latch NMOS with 1.8. The input pair's gain was 0.95.
       These gains were found by placing 10 mV in series with one gate.
     - A 20 fF MIM capacitor on each latch node slows the first discharge, so
       the input pairs act for longer before the latch turns on. The gains
       fell to 0.26 (switch) and 0.64 (latch NMOS).
     - Sigma 4.80 mV (upper) and 3.73 mV (lower) over 30 samples at tt, and
       4.45 mV and 3.36 mV at ss_cold.
   * - With the 20 fF capacitors, 15 of 30 runs at ff_hot stopped with a trip
       point in the gap between the two ramps.
     - The measurement interpolated the input at the clock edge between a point
       before the edge and a point 1 ns after it, which already holds that
       decision's kickback. The sampled input then jumped by about 2 mV where
       the decision changed.
     - The input is now taken at the last point before the edge.
     - Read again from the same runs, the sigma at ff_hot is 6.01 mV (upper)
       and 4.67 mV (lower), so the upper row is missed. The tt and ss_cold
       figures above moved by less than 0.05 mV.
   * - Upper offset sigma at ff_hot just above 6 mV.
     - Not analysed at ff_hot.
     - The latch-node capacitors are enlarged from 20 fF to 34 fF, which
       lowers the latch and switch share further.
     - See the results table.
   * - Larger switches and latch devices were tried first instead of the
       capacitor.
     - Switches of 8/0.5 um with a 4/1 um latch NMOS, and switches of 4/1 um.
     - Not used.
     - Decision delay 2.0 ns and 2.3 ns at tt, against a 1.5 ns budget.
   * - ngspice stopped with "timestep too small" at a falling clock edge.
     - The maximum step was 5 ps.
     - sa_delay uses a 50 ps step and sa_offset a step of 1/16 of a clock.
     -
   * - Nominal trip points 3 to 8 mV inside the thresholds (76.3 mV at tt,
       74.8 and -75.6 mV at ss_cold, 79.5 mV at ff_hot, sa_delay).
     - A trip search on the quantizer level with 1.3 pF from qp and from qn
       to ground, as on the ladder taps, read 83.35 mV at tt against 76.31 mV
       without them (scratch copies of sa_delay's search). The evaluation
       kick lifts the common mode of the soft summer node only, so the
       signal pair has more gain than the threshold pair.
     - First attempt: the threshold pair driven through a replica of the
       summer's source resistance and mux. The trip points came to 83.4 mV
       at tt and 81.6 and -85.0 mV at ss_cold, but the offset sigma at ff_hot
       rose to 5.89 mV (upper) and 6.65 mV (lower) over 30 samples. The
       mismatch of the replica's resistors and switches turns the 40 mV kick
       into offset.
     - Rejected.
   * - Offset with the replica and wider (1.41 um) summer and replica
       resistors.
     - Second attempt, to cut that mismatch.
     - 6.66 mV (upper) and 9.55 mV (lower) at ff_hot over 12 samples.
     - Rejected. Why the wider resistors did worse was not analysed.
   * - Offset margin with a larger input pair (12/0.5 um) and latch
       (6/0.5 um), tried for the 20% margin at ff_hot.
     - A larger input pair adds gate charge and so kickback.
     - 5.98 mV (upper) at tt over 12 samples without the replica, 7.5 mV
       with it.
     - Rejected. The devices stay at 8/0.5 and 4/0.5 um.
   * - Trip points with kickback cancellation on qp and qn (third attempt).
     - A minimum inverter and 6 um capacitors gave 81.4 mV at tt and
       80.5 mV at ss_cold. 8 um with the same inverter gave 80.9 mV at
       ss_cold, so a slow edge limits the cancellation.
     - The inverter is twice the minimum and the capacitors are 5.5 um.
     - 83.39 mV at tt, 83.48 and -84.14 mV at ss_cold, 83.21 mV at ff_hot
       (sa_delay, schematic).

Results
-------

The offset is the trip point minus its ideal threshold, referred to the
differential input of qcore. The ideal threshold is the +(thp-thn) of the
ladder in the same run for upper, and -(thp-thn) for lower. Sigma is over 30
mismatch samples. The delay runs from clk (50%) to the last crossing of the
held decision (50%) at 5 mV beyond the measured trip point, the worst of
both comparators and both signs. sa_regeneration bisects onto each
comparator's metastable point after a decision of 1 and of 0, times the
decision at 1 mV, 10 uV and 1 uV on either side of it, and fits the
regeneration time constant to their slope. Every figure below is on the
extracted core and comes from the CI run of ``make check`` on 06eeb03:
sa_offset from signoff/puffer.toml (merged extraction), the rest from
signoff/qcore.toml (signoff's extraction), which alone has ss_hot (ss, 1.62 V,
125 C, res and cap low). signoff/puffer.toml's sa_delay read within 0.02 ns
of these delays at its three corners.

.. list-table::
   :header-rows: 1

   * - Figure
     - Bench
     - tt
     - ss_cold
     - ff_hot
     - ss_hot
   * - Offset sigma, upper and lower (mV)
     - sa_offset
     - 4.27, 3.83
     - 4.06, 3.61
     - 4.74, 4.37
     - not run
   * - Decision delay at 5 mV (ns)
     - sa_delay
     - 1.13
     - 1.52
     - 1.03
     - 1.60
   * - Nominal trip points (mV)
     - sa_delay
     - 83.00, -81.62
     - 82.51, -82.05
     - 83.41, -81.51
     - 85.00, -80.33
   * - Decision time at 1 mV, 10 uV and 1 uV (ns)
     - sa_regeneration
     - 1.15, 1.64, 1.89
     - 1.55, 2.26, 2.62
     - 1.08, 1.56, 1.80
     - 1.64, 2.37, 2.73
   * - Regeneration time constant (ns)
     - sa_regeneration
     - 0.106
     - 0.156
     - 0.104
     - 0.157
   * - Runs with both SR latch inputs low, runs undecided at clk fall
     - sa_regeneration
     - 0, 0
     - 0, 0
     - 0, 0
     - 0, 0
   * - test_mux on-resistance at 0.9 V (kohm)
     - testmode
     - 0.55
     - 4.48
     - 0.33
     - not run

The decision times are the latest of both comparators, both sides and both
previous decisions, which lie within 10 ps of each other at each corner. A
decision 1 uV from the metastable point takes 2.73 ns at ss_hot, so even
that decision is held long before the capture closes, about 8 ns after clk
rises. The schematic of the former sense amplifier read 1.25, 1.68 and
1.01 ns at 5 mV, and its extraction 1.88, 2.84 and 1.50 ns at tt, ss_cold
and ff_hot and 3.24 ns at ss_hot (doc/design_notes.rst).

The benches load ``upper`` and ``lower`` with 30 fF and the captured
decisions as the DACs do (40, 30, 30 and 40 fF), and leave the held decisions
to the capture latches inside qcore, as in the modulator. sa_offset first ramps x2 by +-24 mV around each threshold over 12
clocks, which covers more than four sigma of offset, and finds the first clock
that trips each comparator. It then ramps x2 by +-4 mV over 16 clocks around
half a coarse step below that input, in steps of 0.5 mV, and reads the trip
points from this fine ramp. Each jump between ramps waits until the decision
of the last edge is held. The test-mode bench finds
each trip point through the test pins with a coarse ramp of +-30 mV on the
quantizer level, then a fine ramp of +-4 mV centred on it, and reads the
counts on the whole modulator.

Open points
-----------

- The lower trip point at ss_hot sits 3.0 mV inside its threshold, past the
  2 mV aim (pending list, quantizer_trip_points). The other trip points of
  the redrawn core lie within 1.8 mV.
- The supply current of qcore has not been measured on its own.
