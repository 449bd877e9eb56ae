Design review
=============

Before any circuit was designed, the plan was read against the requirements
with hand calculations and short behavioural runs of the loop. No circuit was
simulated in that round. A second reading of the plan added case 8. The table keeps each
failing case, its severity, the fix that the design carries and the test or run
that now covers it. A case that is still open stands on the pending list
(signoff/pending).

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 28 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The ideal direct path (K0 = 0.567) cancels only half a clock of delay.
       With the flip-flop and switch delay, the summer pole and the integrator
       lag, the first sample of the loop's pulse response is about 20% low,
       which costs several dB of SQNR at the RC extremes and raises the x2
       peak.
     - major
     - The loop design fits K2 and K0 to the discrete-time pulse response
       with the delays included and derives the summer ratio and s2 from
       them. With the DAC delay of the decision capture (1.80 ns at tt,
       decision-path bench on the extracted core) the fit gives K0 = 0.90
       and K2 = 1.47. Sine tones sit near
       150 kHz so that their harmonics fall in band.
     - tests/test_loop.py: pulse response within 1% for n = 1 to 8, the
       ideal K0 shown to miss, and behavioural runs at integrator gains 0.76
       and 1.32 with tones at 81 and 147 kHz over 65536 clocks; the model
       bench's sndr row at every corner and sample.
   * - 2
     - Switches that pass 0.9 V (test_mux, int_reset) made of standard
       devices are nearly off at ss_cold, so the quantizer input settles
       slowly and the reset leaves a residue.
     - major
     - Both use nfet_01v8_lvt and pfet_01v8_lvt, sized for at most
       10 kohm (mux) and 6 kohm (reset) at ss_cold.
     - The testmode bench prints both on-resistances at each corner; the
       model's quantizer-input step (quantizer_tau_s) at every corner, and
       ``make sine-corners`` at ss_cold.
   * - 3
     - A fixed DAC1 element pair for code 0 turns element mismatch into
       second harmonic (about -62 dBc for a 0.7 um element at 2.5 sigma).
     - major
     - dac_rotate alternates the element pair at each code-0 decision.
     - The sine bench prints hd2_dbc, and the model bench HD2 at five
       mismatch samples a corner.
   * - 4
     - The lower comparator marked code -1, so its count above its trip
       point read 0, the opposite of the test-mode rows.
     - minor
     - Both comparators output 1 when q lies above their threshold, a
       thermometer code.
     - testmode at both trip points (ones_above, ones_below);
       tests/test_testmode.py; logic_bench.
   * - 5
     - The kit lumps a poly resistor's capacitance into two halves, so a
       long element shows no line delay in simulation and loads the virtual
       ground.
     - minor
     - DAC2, compensation and summer elements are 0.35 um wide, and every
       loop resistor is four series segments.
     - The segments stand in the integrator and quantizer levels
       (build/loop/values.spice); the model's clkb-to-DAC-current run
       (dac_delay_s) at every corner.
   * - 6
     - A DAC1 switch in series with its 120 kohm element adds gain error,
       and the 256-clock mean already truncates by up to one count.
     - minor
     - The dac_switch on-resistance is held under 480 ohm at every corner.
     - track at every corner (dc_tracking); the model's DC run of each
       element with its switch at every corner and sample.
   * - 7
     - The CPU table left out the planted faults, the analog configuration
       of qcore and the length of a test-mode run.
     - minor
     - The CPU time of one modulator clock was measured and the table
       rebuilt (doc/cpu_time.rst).
     - The CI run's per-bench logs.
   * - 8
     - Sense-amplifier benches driven through 50 ohm hide the kickback of
       the real quantizer input node (about 9 kohm and 80 fF).
     - major
     - sa_offset and sa_delay drive qcore through the real summer and
       test_mux, with thresholds from the real ladder, at each corner.
     - sa_offset and sa_delay at every corner.

First modulator on transistors
------------------------------

After the first modulator ran on transistors, its netlists, benches and
measurements and two whole CI runs were read again against the requirements.
These cases came from that reading. Each names the run that now covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 28 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 9
     - One modulator clock cost about 1.7 CPU s with twelve element
       flip-flops. CI took 59 minutes and 281 CPU-minutes on 8 cores, and a
       second machine stopped the track, testmode and sine runs at their
       limits.
     - major
     - One flip-flop for each distinct element drive (four), fanned out
       through equal drivers, then both clock phases shared from the clock
       buffer and dynamic masters (30 transistors fewer). ngspice's
       truncation tolerance restored under XSPICE, and set to 14 in the
       track and testmode decks after a comparison run. The test-mode trip
       search moved to the quantizer level, the offset search became a
       coarse and a fine ramp, and the test-mode frame was shortened. Both
       sign-off configurations run side by side. The modulator's runs
       simulate the project's extraction of qcore, with the halves of each
       pair merged and the dummies dropped: 0.745 CPU s a clock at tt. CI
       still takes 36.5 minutes and 150.4 CPU-minutes against the bars of 35
       and 150, which stay on the pending list.
     - doc/cpu_time.rst, from the CI log.
   * - 10
     - The trip points without mismatch sat 3 to 8 mV inside the 83.3 mV
       thresholds, and moved with corner.
     - minor
     - A run that bypassed qp and qn like the ladder taps isolated the
       cause (kickback on the soft summer node only). Kickback cancellation
       on qp and qn brings them within 1 mV at every corner on the
       schematic. The drawn core adds a shared offset of about 2.6 mV, and
       its upper trip point stays on the pending list.
     - sa_delay's trip figures at every corner.
   * - 11
     - Rows passed at ff_hot with little margin (offset sigma 5.06 mV,
       OTA1 gain 53.6 dB, CMFB phase margins 48.0 and 48.4 degrees).
     - major
     - The OTA was resized for 20% margin on every row (OTA1 gain 55.6 dB,
       CMFB phase margins 72.3 and 72.9 degrees at ff_hot). A larger
       sense-amplifier input pair raised the offset through its kickback and
       was not kept. The kickback cancellation lowered the offset sigma at
       ff_hot, but on the extracted core it stays above the 4.8 mV aim.
     - ota1_ac, int1_loop, int2_loop at every corner, sa_offset on the
       extracted core.
   * - 12
     - The OTA bias reference was L = 4 um while its sinks were L = 1 um.
     - minor
     - The bias is mirrored at equal length.
     - The startup bench prints each OTA's supply current at every corner.
   * - 13
     - No noise figure existed for OTA1's input pair. A .noise run of the
       first integrator gave 49, 45 and 55 uV rms in band (80.1, 81.0 and
       79.1 dB below the -3 dBFS tone at tt, ss_cold and ff_hot), an
       estimate, since ngspice has no periodic noise analysis.
     - checked, no fault
     - None.
     - The model's .noise block run at every corner and sample.
   * - 14
     - No run crossed the corners.
     - major
     - A configuration of crossed corners runs each block's shortest bench,
       and the whole modulator at the crossing with the slowest switches and
       the highest integrator gain.
     - ``make crossed`` and doc/corners.rst.
   * - 15
     - The test-mode trip search ramped only +-8 mV around 83.3 mV, so a
       trip point a little away from it was missed.
     - minor
     - A coarse ramp of +-30 mV finds each trip point, then a fine ramp of
       +-4 mV is centred on it.
     - testmode at every corner.
   * - 16
     - A held decision came 5.6 ns after clk in one record at ss_cold,
       against 1.68 ns at 5 mV of overdrive, with no run to explain it.
     - minor
     - sa_delay also steps to 0.5 and 0.05 mV of overdrive, and the sine
       bench counts the quantizer input near each threshold. A record that
       saved the sense-amplifier outputs showed the cause, an input that
       crosses the threshold during the evaluation, at about one clock in
       250 at ss_cold. The shared retiming makes every DAC and the output
       take the same code when the decision comes after clkb. One that
       came 0.49 ns before clkb at ss_cold split DAC1 from the others and
       cost the record 17 dB; case 18 covers it.
     - sa_delay at every corner, the sine records, doc/design_notes.rst.
   * - 17
     - Short scratch records put the in-band floor 11 to 14 dB above tt's
       on the slow-RC side, so the SNDR at ss_cold was at risk.
     - major
     - The transistor sine runs at ss_cold and ff_hot (``make
       sine-corners``). Its ss_cold record read 73.2 dB on signoff's
       extraction and 56.0 dB on the merged one, through the split decision
       of case 16, not the loop.
     - doc/corners.rst; the model bench's sndr row.

Decision capture and the slow corners
-------------------------------------

After the core was drawn and the modulator ran on its extraction, the
quantizer, its retiming and the CI benches were read again against the
specification's whole range (cases 18 to 21). The plan of the fix was then
read before it was built (cases 22 to 28). Each case names the run that now
covers it; the figures are in doc/quantizer.rst, doc/dacs.rst and
doc/corners.rst.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 28 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 18
     - Four storage elements read the held decisions at four capture points
       (qcore's output flip-flops, the DAC2 and compensation drives, DAC1's
       drives, the rotation pair). A held edge between them splits the code:
       at ss_cold one clock of the sine record had DAC1 take the old level
       and the others the new one (56.0 dB against 73.2 dB).
     - blocker
     - One regenerating capture latch for each held decision in qcore,
       closed when clkc falls. Its outputs are the only source of every DAC
       drive, the rotation pair and the output flip-flops, which all take
       them on one clkb edge a chain D later (``retime_clock``). The loop's
       K2 and K0 are fitted to the longer DAC delay.
     - decision_path at tt, ss_cold and ff_hot in CI (rows
       decision_split_clocks, decision_midswing_nodes,
       decision_setup_slack); ``make decision-sweep`` at those and at
       ss_hot_lowrc; the sine records of ``make sine-corners``.
   * - 19
     - The decision delay is slowest at ss, 1.62 V, 125 C, inside the range
       and at no locked corner: 3.24 ns on the extracted core against 3 ns.
     - major
     - Corner ss_hot in signoff/qcore.toml; sense amplifier resized (case
       20) and the core redrawn.
     - decision_delay of signoff/qcore.toml at four corners, extracted.
   * - 20
     - The latch regenerates in weak inversion at ss_cold (0.17 uA in one
       latch inverter at its metastable point), and sa_delay's 0.5 and
       0.05 mV steps did not carry the overdrive they named.
     - major
     - Latch PMOS pfet_01v8_lvt, wider SR latch and drivers; sa_delay keeps
       the 5 mV steps and a new bench, sa_regeneration, bisects onto each
       comparator's metastable point.
     - sa_regeneration at four corners, extracted (rows
       sr_inputs_low_together and undecided_runs); sa_offset at three
       corners.
   * - 21
     - rst_n opened the loop asynchronously, so a release near the DAC
       capture could free some drives a clock before others.
     - minor
     - loop_open is set at once when rst_n falls and cleared by a flip-flop
       on a rising edge of clk.
     - reset_release at tt, ss_cold and ff_hot (row reset_split_clocks);
       tests/test_test_logic.py; logic_reset and logic_bench. The release
       of rst_n is now synchronised (case 29).
   * - 22
     - In the first plan D was shorter than the longest drive path (held
       decision to DAC1's master 1.19 ns at ss_cold).
     - blocker
     - The chain that makes clkb repeats that path's gates with their loads,
       so that it follows the path over process, supply and temperature,
       and adds a resolution allowance of the capture latch's own inverters.
     - decision_setup_slack at three corners.
   * - 23
     - A capture latch of standard devices regenerates with a time constant
       of about 1.5 ns at ss_cold.
     - major
     - Capture latch of nfet_01v8_lvt and pfet_01v8_lvt.
     - decision_path's balance cases at ss_cold.
   * - 24
     - The whole 20 ps sweep costs about 2500 CPU s a corner, too much for
       CI and for a fault that reruns it.
     - blocker
     - CI sweeps in 200 ps steps with 20 ps steps within 40 ps of the
       capture's balance and bisects to 0.1 ps; ``make decision-sweep`` runs
       the whole 20 ps sweep, bisecting to 0.01 ps with cases 1 ps either
       side.
     - doc/cpu_time.rst; doc/corners.rst.
   * - 25
     - A 20 ps grid never lands on the capture's aperture, so it cannot
       show a metastable capture.
     - major
     - The bench bisects each code step onto the capture latch's balance
       and runs every case there.
     - decision_path (balance cases).
   * - 26
     - A decision that comes after the capture closes is dropped, not taken
       a clock later.
     - minor
     - Accepted: every consumer keeps the older level, so the loop sees a
       larger quantization error, which it shapes.
     - late_decision_share and latest_decision_ns of the sine records.
   * - 27
     - The reset release was tested before clkb only.
     - minor
     - reset_release also releases rst_n just before, at and after a
       rising edge of clk.
     - reset_release.
   * - 28
     - The bisection of the regeneration run would have tripled sa_delay's
       cost in both configurations.
     - minor
     - sa_regeneration is a bench of its own in signoff/qcore.toml only.
     - doc/cpu_time.rst.
   * - 29
     - The release of rst_n reached every register of the test logic
       directly, so a release inside a register's recovery window could
       leave loop_open a clock late or metastable half a clock before clkb
       samples it (found while the test logic went through the flow).
     - major
     - A two-stage reset synchroniser: rst_n still clears at once, and its
       release reaches the other registers two clock edges later. loop_open
       and test_sel are both loaded from the second stage of the test_en
       synchroniser, so they never disagree.
     - logic_reset and logic_bench; flow (recovery and removal checks);
       reset_release on transistors.
   * - 30
     - The quantizer input node holds about 180 fF a side, not the 80 fF of
       the plan, so its time constant is 1.6 ns at tt and 2.2 ns at ss_cold
       against the loop design's 0.7 ns and the plan's 1 ns bound (model
       block run).
     - minor
     - The integrator loop benches load the summer with the measured 180 fF.
       The loop is not refitted: the transistor sine record at tt reads
       75.7 dB with it, and the model takes the measured time constant at
       every corner and sample.
     - int1_loop and int2_loop; the model row at every corner.
   * - 31
     - The loop design's DAC delay of 1.80 ns is the element node's, while
       the element current lags it by another 0.3 ns of resistor line delay
       (2.11 ns at tt, model block run).
     - minor
     - Not refitted, for the same reason as case 30; the model takes the
       measured current delay.
     - The model row at every corner.
   * - 32
     - With test_en held high through a reset, the loop closes for two
       clocks after the release before test mode opens it again.
     - minor
     - Accepted: the integrators are reset again at once, and 32 settling
       clocks come before any count.
     - logic_bench (re-entry and reset inside a frame).
   * - 33
     - The loop design treats each OTA as a lag alone and leaves out the
       gain that an active-RC integrator loses with a finite-bandwidth OTA,
       about 4% for the first integrator and 8% for the second near
       100 MHz; with a 99.5 MHz OTA the model's pulse response reads 10 to
       12% below the behavioural one.
     - minor
     - Not refitted: the model takes each OTA's measured gain and
       bandwidth at every corner and sample, and reads 68.4 dB at its worst
       sample against 62.
     - The model bench's sndr row.
   * - 34
     - With rst high through a supply ramp, both OTAs settle with their
       outputs near vss.
     - major
     - In reset, int_reset also ties each virtual ground to vcm.
     - The startup row, and int1_loop and int2_loop in reset.
