Design notes
============

Each design failure met while building the blocks is kept here with its cause
and its fix. Figures name the run that made them.

Loop design
-----------

Plan figure of 74 dB at integrator gain 0.76 not reached
   Cause: with the compensation fitted at the typical delays, a -3 dBFS tone
   at 81 or 147 kHz gives 72 to 73 dB SQNR plus distortion at integrator gain
   0.76 with the slow-corner delays (behavioural loop, 65536 clocks,
   tests/test_loop.py). The ideal compensation gives about the same there, so
   the loss comes from the lower loop gain of the slow RC corner itself, not
   from the fit.
   Fix: none yet. The test asserts 70 dB, which leaves 8 dB to the
   specification's 62 dB before noise, and keeps the plan's 74 dB as a listed
   miss.

x2 peak at integrator gain 1.32
   Cause: at integrator gain 1.32 the loop is more aggressive and x2 peaks
   near 5 loop units, 0.48 V a side, above the plan's 0.37 V (behavioural
   loop, tests/test_loop.py).
   Fix: gain 1.32 belongs to the fast corner with its 1.98 V supply, where a
   side may swing 0.64 V and keep 0.35 V from either rail. The test holds
   each gain to the swing of its own corner and keeps the plan's 0.37 V at
   gain 1.32 as a listed miss.

Transistor sine under its aim at the RC extremes
   Cause: with the decision capture and the chain of 7a70740 the DAC delay
   was 1.62 ns at tt and 2.14 ns at ss_cold (decision-path bench, extracted
   core), and the loop was fitted at tt (K2 = 1.46, K0 = 0.89). The ss_cold
   record of ``make sine-corners`` on 7a70740 read 71.4 dB against the 72 dB
   aim, with no late or split decision. The behavioural loop at integrator gain 0.76 and
   2.14 ns reads 72.1 dB, so the record holds what the loop gives at the
   high-RC extreme, as in the note above. Scaling K2 by 0.96 to 1.04 and K0
   by 0.9 to 1.0 kept it at or under 72.1 dB and lowered the fast-RC side
   (scratch scan of the loop design).
   Fix: none. On c5cbbb8, with the loop fitted to 1.80 ns, the ss_cold
   record read 74.0 dB, and the crossed record at ss, 1.62 V, 125 C with
   low RC fell from 72.1 to 68.9 dB (HD3 -69.2 dBc). A higher nominal
   integrator gain would trade these two against each other. The crossed
   aim is on the pending list.

Modulator
---------

Code-dependent DAC edges
   Cause: the first whole-modulator sine record at tt read 57.6 dB SNDR with
   HD2 at -62 dBc, HD3 at -59 dBc and HD7 near -62 dBc (sine bench,
   schematic), and DC tracking at ss_cold missed by 0.17% of full scale
   (track bench). A short record that saved the element nodes showed the
   DAC1 elements crossing 0.9 V between 565 and 924 ps after clkb, depending
   on the code transition, because the rotation gates, an inverter and the
   switch polarity lay between the quantizer flip-flops and the switches. In
   an NRZ DAC a code-dependent edge is inter-symbol interference, and DAC1's
   enters the loop unshaped.
   Fix: every element is retimed by its own flip-flop on clkb, right at its
   switch, with its drive computed from the held decisions ahead of the edge.
   In the same kind of run every element node now crosses 0.9 V within 5 ps
   of one time at tt, 20 ps at ss_cold and 2 ps at ff_hot (doc/dacs.rst).
   The CI run then read 75.5 dB SNDR at tt with HD2 at -81 dBc and HD3 at
   -76 dBc (sine), and a tracking error of 0, 0 and 0.39% of full scale at
   tt, ss_cold and ff_hot (track), all on the schematic.

Modulator runs past the time limit
   Cause: the twelve element flip-flops add about 450 transistors that switch
   every clock, and the modulator's cost rose from about 0.65 to about 1.7
   CPU seconds a clock. The sine run then stopped at signoff's default limit
   of 30 minutes, and so did a testmode run.
   Fix: one ``dac_retime`` flip-flop for each of the four distinct element
   drives, fanned out to equal switch drivers, in place of twelve. The DACs
   went from about 610 to 198 transistors. Side by side on the same loaded
   machine a 273-clock record at tt took 582 s against 1076 s before (0.54),
   which makes about 0.92 CPU s a clock on a quiet machine against the
   0.8 s goal (scratch short-record runs, schematic, doc/dacs.rst). The
   test-mode trip search moved to the quantizer level and the offset ramps
   were shortened (doc/cpu_time.rst). The estimate of 0.92 s proved low. The
   rest of the cost came from the truncation tolerance that ngspice tightens
   under the test logic (the note after next).

DAC1 edge spread at ss_cold after the shared retiming
   Cause: the rise of an element node against its fall moves by about 35 ps
   from tt to ss_cold, because the NMOS to VREFN loses gate drive with the
   supply while the PMOS to VREFP does not. In the short ss_cold record the
   DAC1 nodes spread by 24 ps and the others by 19 ps, against a 20 ps goal
   (14 ps at tt, 16 ps at ff_hot).
   Fix: not reached. Sizing centres the balance between the corners but
   cannot remove the drift. The tracking and sine figures at ss_cold carry
   whatever error this leaves.

Modulator clock cost held at twice its size by the test logic
   Cause: ngspice sets its truncation tolerance trtol to 1, against a
   default of 7, whenever the circuit holds XSPICE instances, and the test
   logic of the modulator is an Icarus co-simulation behind XSPICE bridges.
   A 41-clock record on the schematic core with the logic replaced by
   static sources took 3108 time points against 7879 with it. An inverter
   chain with one digital instance that drives nothing took 1004 time points
   against 266 without it, and exactly 1004 without it at trtol=1. Both were
   scratch decks run without signoff's start-up file. The option
   ``trtol=14`` had no effect on the modulator for the same reason.
   Fix: the sine, track and testmode decks restore the default with
   ``set xtrtol=7``, and the testmode counting deck skips devices whose
   terminals did not move. doc/cpu_time.rst gives the runs that compare the
   figures before and after.

Test logic silent in a clone whose path has capitals
   Cause: ngspice lowercases the netlist, the file name in d_cosim's
   sim_args too. The test-logic smoke test and the testmode bench wrote the
   absolute path of the compiled logic there, so in a clone under a
   temporary folder with capitals the co-simulation never started, tvalid
   never rose and the smoke test failed (CI run of 3953816).
   Fix: both reach the compiled logic through a lowercase link in their run
   folder, as signoff's own runs do.

Transmission gates as DAC switches
   Cause: at 1.4 V the NMOS of a transmission gate has about 0.4 V of gate
   drive, and at 0.4 V the PMOS has as little. The PMOS alone to VREFP read
   292 ohm against 293 ohm with the gate at tt.
   Fix: a PMOS to VREFP and a 12 um NMOS to VREFN on one driver. The DAC1
   switch reads at most 347 ohm (ss_cold), under the 480 ohm budget.

Shared flip-flop clock phases in the wrong order
   Cause: to drop the two local clock inverters of each DAC flip-flop, the
   first cut took ``clkb_n`` from a fourth stage of ``clock_inverter``, after
   ``clkb``. The slave NMOS then opened a stage before the slave PMOS, and the
   element nodes spread by 50 to 61 ps at ss_cold (short sine record of
   doc/dacs.rst, qcore extracted), the failure already listed there for
   ``clkb`` on the slave NMOS.
   Fix: ``clkb_n`` is the buffer's second stage, a stage before ``clkb``, as
   the local ``ck_n`` led ``ck`` before. The nodes then spread by 11 ps at
   ss_cold.

Truncation tolerance of 14 in the sine record
   Cause: with ``xtrtol=14`` every figure of the sine, track and testmode
   benches moved by less than a tenth of its margin at the locked corners
   (doc/cpu_time.rst), but the sine record at ss_cold, which only
   ``make sine-corners`` runs, read 69.4 dB against 73.2 dB with 7 (both on
   the extracted core, commit ed1811f).
   Fix: the sine deck keeps ``xtrtol=7``; track and testmode keep 14.

Former DAC flip-flops at ss_cold on the extracted core
   Cause: not isolated. The sine record at ss_cold of commit 23cb5f7 (each
   flip-flop with its own clock inverters and a static master) read 43.4 dB
   on the extracted core, with the same code histogram as a good record and
   an in-band floor about 14 dB higher. Before, that record had run only on
   the schematic of qcore, and CI runs the sine at tt alone, so nothing had
   shown it.
   Fix: the flip-flops with shared clock phases and dynamic masters read
   73.2 dB in the same record (doc/corners.rst). Keep ``make sine-corners``
   on the extracted core after any change to the quantizer or the DACs.

DAC1 takes a late decision that DAC2 and the output miss
   Cause: ``make sine-corners`` at commit 951e876, on the merged extraction
   of qcore, read 56.0 dB at ss_cold with HD2 and HD3 near -58 dBc. A copy of
   that record that saved the held decisions, clkb and the DAC nodes showed
   one clock, of 2041, where the DACs disagree: the lower held decision
   changed 0.49 ns before clkb, DAC2, the compensation DAC and the output
   code took the new level and DAC1 the old one. DAC1's drive passes the AOI
   gate of its rotation logic before its hold gate and flip-flop, one gate
   more than the drives of DAC2, so its capture point lies earlier, between
   0.49 and 0.73 ns before clkb at ss_cold (doc/corners.rst). The same record
   on signoff's extraction had no decision in that window and read 73.2 dB.
   The 43.4 dB of the former flip-flops above may have had the same cause;
   that was not checked.
   Fix: one capture of each decision. Each held decision feeds one static
   latch in qcore that closes when clkc falls, and its outputs are the only
   source of every drive, the rotation and the output flip-flops, which all
   take them on one clkb edge a delay D later (doc/quantizer.rst). The
   decision-path bench, which moves the held edge across the capture's close
   and onto its balance, found no clock in which the consumers differ at tt,
   ss_cold and ss, 1.62 V, 125 C (schematic of qcore). The sine record at
   ss_cold has not been run again, because the drawn core has not been
   redrawn for the capture yet.

Retiming clock that moved with the code
   Cause: the first cut of ``retime_clock`` started its chain at clkc, which
   also drives the four capture gates. Their gate charge depends on the
   captured level, so clkc fell 11.5 ps later for each captured 1, and clkb
   followed: 772.7, 787.3 and 801.0 ps after clk fell for codes -1, 0 and +1
   at tt (scratch copy of the bench's calibration deck with a 20 ps step).
   That is a code-dependent DAC edge.
   Fix: the first stage drives only the clkc stage and the chain, clkc_n comes
   straight from clk, and the chain begins with a replica of the clkc stage
   whose capture gates are held at fixed levels. clkb then moved by less
   than 2 ps from clock to clock.

clkb scattered by ngspice's step control
   Cause: at ngspice's default truncation tolerance of 7, clkb scattered over
   13 ps from clock to clock in one deck and came 17 ps later than with a
   tolerance of 1 or a 20 ps step (scratch copies of the calibration deck,
   tt). The spread of the DAC delay read 74 and 84 ps at tt and ss_cold.
   Fix: the decision-path decks set trtol=3, within 3 ps of the run at 1 with
   175 time points a clock against 263. The spread then read 55 and 58 ps.

Decision capture resolving after the masters closed
   Cause: the capture is met at its balance (the held edge bisected to
   0.01 ps), where it resolves slowly, and a dynamic master of dac_retime
   that is still moving when clkb rises keeps a middle level. With a first
   latch of 0.84 um lvt nfets, 2x output buffers, minimum master input gates
   and D of 0.58 ns at tt, one case 0.5 ps from the balance left DAC1's master
   at 0.82 V, and element node d1p2 was still at 0.85 V 1 ns after clkb. With
   D of 0.91 and 0.95 ns at ss_cold and ss, 1.62 V, 125 C, the capture resolved
   611 and 674 ps after clkc fell in one balance case each, and DAC2 and the
   compensation DAC took the other level than DAC1 and the output
   (development runs of the bench with a 200 ps sweep step).
   Fix: latch nfets of 2.52 um beside 2.52/0.35 um pfets, which cut the time
   constant at ss_cold from about 80 ps to about 55 ps in a scratch latch,
   3x output buffers, 2.1/4.2 um AOI gates, master input gates of twice the
   minimum, and four stages of the latch's inverter in the chain as a
   resolution allowance. D is now 0.77, 1.03 and 1.10 ns at tt, ss_cold and
   ss, 1.62 V, 125 C, and no case of the bench splits.

Capture resolving slower on the extracted core
   Cause: qcore's output flip-flops were not labelled in the drawn core, so
   the decision-path bench stopped at its first run on the extraction ("no
   such vector xquant.xq.upper_master"). The CI run of dfb39f7 ended in
   SIGNOFF FAIL on its spec check, which this explains; only the end of that
   log was read.
   With the masters labelled, the bench read 3 split clocks at tt with D of
   0.75 ns (``signoff sim signoff/puffer.toml decision_path``, extracted
   core). Every split was a balance case: the capture, bisected to 0.1 ps of
   its balance, resolved 0.53 ns after clkc fell, against about 0.4 ns on
   the schematic, because the drawn wires load its nodes, and the masters of
   the DAC flip-flops then changed within 130 ps of clkb. With ten stages in
   the chain's resolution allowance (D of 1.03 ns at tt and 1.38 ns at
   ss_cold) tt read 0 and ss_cold 2, where the capture resolved 1.01 ns
   after clkc fell. Each halving of the balance interval added about 70 ps
   at tt and 150 ps at ss_cold.
   With fourteen stages (D of 1.22, 1.60 and 1.05 ns) the CI run of ca7dbe2
   still read one split clock at ss_cold: the capture resolved 1.10 ns after
   clkc fell, and qcore's output flip-flop, whose master moved 0.28 ns before
   clkb, kept the old code while the DACs took the new one.
   Fix: the master nets carry labels in layout/qcore.tcl, and the resolution
   allowance is six stages of the capture latch's inverter, each loaded by a
   4.5 um by 4.5 um MIM capacitor, in place of four unloaded ones. D is 1.40,
   2.04 and 1.09 ns at tt, ss_cold and ff_hot; the MIM loads follow the
   capacitor corner, so they add most at ss_cold, where the capture is
   slowest. Twenty unloaded stages gave 1.50, 1.95 and 1.30 ns and were not
   kept, since they need 68 more transistors; the simulation cost was about
   the same with either.

Integrators
-----------

The block notes in doc/integrators.rst give each attempt with its figure. In
short:

Standard PMOS at ss_cold
   Cause: pfet_01v8 loads and drivers needed 1.31 V of source-gate voltage at
   ss_cold, which pushed the input pair into triode (37.7 dB).
   Fix: every PMOS of the OTA is pfet_01v8_lvt.

Gain short of 60 dB at tt
   Cause: short, narrow loads sat near triode (57.1 dB at tt, 45.4 dB at
   ff_hot).
   Fix: wider and longer loads, a longer driver and 200 kohm sense resistors.

Common-mode loop could not be opened at a port
   Cause: a test source at vcm read a false 9.7 degrees, because the
   common-mode pair rejects its own common mode poorly.
   Fix: the sense divider output and the common-mode gate are two ports of the
   OTA (cmsense, cmgate), tied in the integrator and opened there by the loop
   benches.

Low common-mode phase margin
   Cause: 5.3 degrees at first, from a low-resistance tail, a heavy diode node
   and a crossing near 50 MHz.
   Fix: a longer mirror, a split first-stage load, a 0.66 pF Miller capacitor
   with a 2.4 kohm nulling resistor and a 0.1 pF sense bypass (48 to 69
   degrees).

Sink current set by the short-channel threshold
   Cause: the 72/1 um output sinks were mirrored from a 16/4 um diode, so
   their current followed the short device's threshold and output
   conductance: 104, 95 and 113 uA at tt, ss_cold and ff_hot against 180 uA
   from the W/L ratio.
   Fix: every NMOS source of the OTA is a whole number of the same 16/4 um
   unit. The sinks carry 150 uA and each OTA draws 450 to 453 uA at every
   corner and crossing (startup bench, schematic).

Common-mode phase margin of 48 degrees at ff_hot
   Cause: the steered loads and the common-mode diode put about 0.5 pF on
   the cmfb node, a pole near 36 MHz against a crossover near 26 MHz.
   Fix: those devices at 12/0.75 um, the same W/L. The margins are now 72.3
   and 72.9 degrees at ff_hot (int1_loop, int2_loop, schematic).

OTA1 gain at ff_hot after the shorter loads
   Cause: the shorter steered loads halved their output resistance, and the
   gain fell to 52.0 dB at ff_hot.
   Fix: 150 uA sinks raise the driver's gm and source-gate voltage, which
   keeps the fixed loads out of triode. 55.6 dB at ff_hot (ota1_ac,
   schematic). A 1.9 kohm nulling resistor keeps integrator 1 at 85.2
   degrees at ss_cold and 70.3 at ff_hot.

Start-up error read as a missing unit
   Cause: with the balanced loads the common-mode error after start-up fell
   to 0.34 to 0.55 mV, and signoff takes a figure under 0.63 mV against a
   20 mV limit for one printed without its unit prefix.
   Fix: the startup bench lists cm_error_mv in as_printed.

Outputs at vss with the integrators in reset
   Cause: in reset, int_reset joined each OTA output to the opposite virtual
   ground, so the input pair took its common mode from the outputs. With rst
   high through the supply ramp, as loop_open is while rst_n is low, both
   OTAs settled with their outputs near vss. The input pair was off, the
   fixed loads held the first stage at VDD, the drivers were off and the
   sinks held the outputs low. The common-mode loop steers only the
   first-stage loads, so it could not leave that state. The startup bench,
   which had held rst low, read 887.7, 890.7 and 882.5 mV at tt, ss_cold and
   ff_hot once it held rst high (schematic), and the same state at ss_hot_lowrc
   and ff_cold_highrc.
   Fix: int_reset also ties the virtual ground to vcm while rst is high.
   A clamp of the capacitor switch's size (3/0.15 and 6/0.35 um) still left
   ss_cold 342 mV off 4 us after a 1 us ramp. At 12/0.15 um every ramp
   started, but the common-mode loop through the reset network kept a return
   ratio of 1.15 at ss_cold (scratch run with vcm held stiff), so the
   common-mode margin in reset was not defined. Clamping the outputs as well
   cut that ratio but took the differential loop gain in reset below one at
   tt. The clamp is now 48/0.15 and 96/0.35 um alone. The ratio is at most
   0.31 over the locked and crossed corners, the startup bench reads at most
   0.58 mV at the locked corners and 2.4 mV at the crossings, and both loop
   benches also measure every margin with the integrators in reset.

Quantizer
---------

The block notes in doc/quantizer.rst give each attempt with its figure. In
short:

Comparator that never fired
   Cause: a clocked tail floated up during reset, and its step at the clock
   edge pulled the 9 kohm quantizer input down by 110 to 160 mV.
   Fix: grounded sources with a clocked switch in each drain.

Hysteresis above 9 mV
   Cause: the sense-amplifier outputs saw a load that depended on the state of
   the SR latch.
   Fix: two inverters on each output.

Offset sigma of 8 to 9 mV
   Cause: the switches and the latch devices reached the input with gains of
   1.3 and 1.8.
   Fix: a 34 fF MIM capacitor on each latch node slows the first discharge
   (3.0 to 5.1 mV over 30 samples).

Trip points taken after the kickback
   Cause: the trip search read the input after the clock edge, where the
   decision's kickback already moved it.
   Fix: the input is read at the last point before the edge.

Systematic trip points inside the thresholds
   Cause: each evaluation kicks the common mode of qp and qn up by about
   40 mV through the 9 kohm summer, while the threshold taps are bypassed.
   The signal pair then has more gain than the threshold pair. A trip search
   with both q nodes bypassed like the taps read 83.35 mV against 76.31 mV
   at tt (scratch copies of sa_delay's search, schematic).
   Fix: three attempts, kept in doc/quantizer.rst. A replica of the summer's
   source network on the threshold side fixed the trip points but raised the
   offset sigma at ff_hot to 5.89 and 6.65 mV, and wider replica resistors
   did worse. Kickback cancellation through two 5.5/0.15 um MOS capacitors
   driven by a falling copy of clk brings the trip points to 83.39 mV at tt,
   83.48 and -84.14 mV at ss_cold and 83.21 mV at ff_hot (sa_delay,
   schematic), and lowers the offset sigma at ff_hot to 4.61 and 3.69 mV
   (sa_offset, 30 samples, schematic).

Trip points of the drawn core
   Cause: on the extracted core, with the kickback cancellation, the trip
   points read 86.31 and -81.09 mV at tt, 85.63 and -81.75 mV at ss_cold and
   87.00 and -81.42 mV at ff_hot (sa_delay). Both comparators trip about
   2.6 mV high, an offset that they share. In a second layout the latch
   outputs of each comparator sat nearer one drain track than the other, and
   0.16 fF more coupling on out_n than on out_p accounted for most of it.
   Fix: a second layout placed the drain tracks either side of the latch
   outputs and trimmed one output track by 3 um. Its trip points read 84.73
   and -82.66 mV at tt, 85.09 and -82.67 mV at ss_cold and 83.71 and
   -83.84 mV at ff_hot, but its offset sigma at ff_hot read 4.75 mV (upper)
   and 6.60 mV (lower) over 30 samples, past the 6 mV limit, so it was not
   kept. The first layout stays, at 5.44 and 5.37 mV there (sa_offset,
   extracted). The upper trip point of the drawn core stays on the pending
   list.

Extraction that counted a diffusion twice
   Cause: the project's own extraction of qcore for the modulator's runs
   (``layout/extract.tcl``), first made in Magic's cell hierarchy, read the
   upper trip point at 92.49 mV against 86.31 mV on signoff's extraction
   (``signoff sim signoff/puffer.toml sa_delay --corner tt``), with the lower
   one unchanged. Magic writes a node's whole junction area on one of its
   devices, and on the n-side integrating node of the upper comparator it
   counted the switch's diffusion twice, once in the switch's own cell and
   once in the parent: 6.96 um² against 5.80 um² on the p-side twin. Sharing
   each node's area among its devices by width still read 90.32 mV. A first
   try that turned off every extraction step but capacitance and coupling
   read about 159 times the capacitance.
   Fix: ``layout/extract.tcl`` flattens the core before it extracts, in the
   kit's default extraction style, which gives the same 444.8 fF of wiring
   as signoff's extraction, and ``puffer.layout.netlist`` shares each node's
   junction area among its devices by width. The same bench then read 86.32
   and -81.09 mV and 1.878 ns, against 86.31 and -81.09 mV and 1.877 ns on
   signoff's extraction. A unit test also caught the merge adding the drain
   area of one half to the source area of the other where the halves are
   drawn with drain and source swapped; the merge now orients each half to
   the first.

Larger input pair raised the offset
   Cause: a 12/0.5 um input pair with a 6/0.5 um latch, meant to gain 20%
   margin at ff_hot, read 5.98 mV at tt over 12 samples against 4.22 mV
   before. The larger gates add kickback, and the mismatch of the source
   network turns it into offset.
   Fix: the pair stays at 8/0.5 um. The margin comes from the kickback
   cancellation instead.

Trip point moved by an input read during the jump between ramps
   Cause: the former sa_offset ramp jumped from the upper to the lower
   threshold over one whole clock, ending at an edge. The input is read up
   to 1 ns before each edge, where it was still falling fast, so one decision
   of the lower comparator (sample 2 at tt) was placed 3 mV above its trip
   point. The share-of-zeros estimate then read -3.98 mV instead of about
   -4.24 mV.
   Fix: every jump between ramps now runs from half a clock to five eighths
   of a clock after an edge, once that edge's decision is held, and the fine
   ramps that give the figure lie within 4 mV of the trip point. A first
   version that jumped in the quarter clock after an edge failed three
   samples at ss_cold in the CI run of 1162bd2: the slow comparator still saw
   the falling input and decided 0 at the top of the fine ramp.

Late decisions at ss_cold
   Cause: a held decision in a 256-clock record at ss_cold came about
   5.6 ns after clk, and one in a 273-clock record 8.4 ns after it, past
   clkb. sa_delay now also steps to 0.5 and 0.05 mV of overdrive from as far
   below, and reads 1.68, 2.42 and 2.85 ns at 5, 0.5 and 0.05 mV at ss_cold
   on the schematic and 2.84, 4.83 and 5.86 ns on the extracted core (CI
   run), a regeneration time constant of about 0.18 ns (schematic) and
   0.45 ns (extracted) between the two small steps. The ss_cold sine record
   of ``make sine-corners`` counts 0.0078 decisions a mV near a threshold
   (threshold_density_per_mv). A static input must then lie within about
   1.3 uV of a threshold for an extracted decision to reach 7.5 ns (clkb less
   its setup), about once in 50,000 clocks (2e-5), and far less often on the
   schematic. That does not explain one late decision in 250 clocks. A
   273-clock sine record at ss_cold of the present design, which saved the
   quantizer input and both sense-amplifier outputs (scratch deck, schematic),
   showed the cause. Of its 504 decisions one took 8.04 ns and two took
   about 4 ns, each with the input 1.7 to 2.6 mV from its threshold 0.2 ns
   before the edge. The loop filter keeps the quantizer input moving, so an
   input that crosses the threshold during the evaluation leaves a net
   overdrive near zero. By that record the chance of a decision after clkb
   less its setup is about one in 250 clocks at ss_cold. The median
   decision took 0.68 ns.
   Fix: the four shared retiming flip-flops and the output flip-flops of
   qcore all take the older held level in such a clock, so the three DACs
   and the output code agree. The late decision then acts as a larger
   quantization error, which the loop shapes like any other. This holds for
   a decision that comes after every capture point; one that comes between
   them splits the DACs (DAC1 takes a late decision that DAC2 and the output
   miss, above). The sine bench
   prints how many decisions a clock fall within 0.5 mV of a threshold
   (threshold_density_per_mv), so that the rate can be followed at each
   corner.

Decision delay past 3 ns at ss, 1.62 V, 125 C
   Cause: on the extracted core sa_delay read 3.24 ns at that point (res and
   cap low) and 3.20 ns with them high, against 3 ns, while the locked
   corners passed. One latch inverter (nfet_01v8 and pfet_01v8, 4/0.5 um)
   at its metastable point drew 0.17 uA at ss_cold, 7.0 uA at the slow-hot
   point and 7.6 uA at tt (DC runs of one inverter with its input tied to
   its output), so the latch regenerated in weak inversion at ss_cold. The
   slow edge was the falling one (rise 2.19, fall 3.24 ns), and the cause
   of that is the next note.
   Fix: latch PMOS pfet_01v8_lvt 8/0.5 um, evaluation
   switches 4/0.15 um, clock drivers 2/4 and 8/16 um, and a wider SR latch
   (next note). The inverter at its metastable point now draws 95.9, 23.2,
   185.5 and 61.4 uA at tt, ss_cold, ff_hot and the slow-hot point. The
   redrawn core reads 1.16, 1.55, 1.06 and 1.63 ns (sa_delay in
   signoff/qcore.toml, extracted). These trials were not kept: lvt latch
   NMOS (offset sigma 5.37 mV at ff_hot against 4.65), a latch PMOS of
   L = 0.35 um (about three times the offset gain), skewed buffers
   (0.32 ns slower), 3.5 um integrating capacitors (no gain), slower
   switches (1.98 and 1.85 ns) and the former clock drivers (0.12 ns
   slower), each judged first by sa_delay at the slow-hot point on the
   schematic.

Both SR latch inputs low together
   Cause: the sense amplifier's outputs dip in common mode as it
   regenerates, so set_b and reset_b could both fall for a moment, the
   held decision glitched, and the falling delay was set by the glitch's
   recovery. In a bisection onto the metastable point of the former core
   both were low together in about 106 of 116 runs, and at ss_cold a band
   of inputs about the trip point never decided before the clock fell.
   Fix: the stronger latch of the note above, 2/4 um drivers and a wider
   SR latch (set NAND n 8 and 8, p 4 and 6 um; reset NAND n 4 and 4, p 2
   and 4 um). sa_delay times each step to the last crossing of the held
   decision. sa_regeneration, which bisects onto each comparator's
   metastable point, counts runs with both inputs low and runs left
   undecided at clk fall; both read 0 at the four corners of
   signoff/qcore.toml.

Capture latch of standard devices
   Cause: the first plan of the decision capture used standard devices.
   Their time constant at the metastable point was about 1.5 ns at ss_cold,
   longer than any D the loop could carry.
   Fix: every device in the capture's loop is lvt (nfet_01v8_lvt 2.52/0.15,
   pfet_01v8_lvt 2.52/0.35 um).

Layout fault no longer caught
   Cause: with the faster latch, the planted fault's 150 um strap on a
   latch output moved the decision delay too little to fail the row.
   Fix: the strap is 800 um long. It reads 3.18 ns at ss, 1.62 V, 125 C
   with two of four corners above 3 ns (``signoff run signoff/qcore.toml
   --only faults`` on dfb39f7, and again in the CI run of c5cbbb8).

Trip search of one clock a step biased at ss_cold
   Cause: the trip searches of sa_offset, sa_delay and sa_regeneration were
   made one transient, one clock a bisection step, with the input set at
   each clock's fall. Half a clock is about 3.5 time constants of the
   quantizer input at ss_cold, so about 3% of each step was still on the
   core input at the next edge, and the jump from the upper search to the
   lower one carried the lower trip point to -84.93 mV in place of
   -82.06 mV. sa_regeneration then failed 8 of its checks (CI run of
   f6eef08, ss_cold).
   Fix: each step takes two clocks and reads the decision of the second,
   so the input settles for a clock and a half. sa_delay then reads 82.511
   and -82.055 mV at ss_cold and sa_regeneration 82.603 and -82.046 mV
   with no failure (``signoff sim signoff/qcore.toml`` on the work tree of
   d439f42).

Successive approximation in the offset bench
   Cause: sa_offset's trip estimator takes the share of zeros among the
   decisions sorted by the core input before each edge, and refuses a
   change of decision between two inputs more than ten times the median
   spacing apart. A bisection puts its last inputs within about 0.05 mV of
   the trip point, where a decision depends on the one before it, so a
   zero above a one left the change in a gap to the next input above.
   12 of 90 samples failed so in the CI run of f6eef08, and 2 of 30 at
   ss_cold with two clocks a step (``signoff sim signoff/puffer.toml
   sa_offset --corner ss_cold`` on the work tree of 25e07f5).
   Fix: sa_offset keeps its coarse and fine ramps, whose evenly spaced
   inputs the estimator was written for.

Test logic
----------

Reset released straight into every register
   Cause: rst_n cleared and released all 52 registers of test_ctrl
   directly. A release inside a register's recovery window could leave
   loop_open a clock late or metastable half a clock before clkb samples
   it, and loop_open and test_sel were loaded by two registers from the
   first synchroniser stage, so they could disagree for a clock (seen
   while the logic went through the OpenROAD flow).
   Fix: a two-stage reset synchroniser, whose release reaches the other
   registers two edges later, and one register stage after the test_en
   synchroniser for both loop_open and test_sel. The loop now closes on the
   third rising edge of clk after rst_n rises. At tt the transistor test
   mode read 256 and 0 and reset_release 0 split clocks with it
   (``signoff sim signoff/puffer.toml reset_release testmode --corner tt``
   on the work tree of 04f779f).

Real-number model
-----------------

Decision-delay step short of its overdrive at ss_cold
   Cause: the model's block run stepped straight from 5 mV below the upper
   trip point to 5 mV below the lower one. With the quantizer input's 2.2 ns
   time constant at ss_cold, the 166 mV jump left about 1 mV of residue at
   the next edge, and one mismatch sample read -3.99 mV of overdrive, which
   the bench refuses (``signoff sim signoff/puffer.toml model`` on the work
   tree of 04f779f, ss_cold sample 5).
   Fix: one more edge, well inside the lower trip point, takes the long jump.
   The five ss_cold samples then read 1.43 to 1.52 ns and SNDR 68.4 to
   71.8 dB.

A DAC1 element 3% long moves no figure of the model's loop
   Cause: dac_rotate alternates DAC1's element pair at every code-0
   decision, so the error of one long element is shaped out of band. In the
   model at tt, one element 3% long read SNDR 74.7 dB and HD2 -94.9 dBc
   against 73.7 dB and -91.4 dBc without it; with a fixed pair it read
   51.5 dB and HD2 -51.5 dBc (scratch runs of the model with the block
   parameters of tt, 65536 clocks).
   Fix: the planted fault that must move a model figure is a different
   slip, the ladder's threshold taps one unit outward, which reads about
   59 dB at tt. The block runs' trip search spans twice the nominal trip
   point so that such a ladder is measured, not refused.

Open-loop step clipped by the OTA swing
   Cause: once the integrator outputs were held at the OTAs' measured
   swing, the model's open-loop step response, which grows without bound,
   no longer matched the loop design's.
   Fix: the test of the pulse and step responses lifts the swing to 1 kV;
   a test of its own holds a 1.2 FS overload at the swing.
