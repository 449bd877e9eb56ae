Integrator design notes
=======================

Both integrators use the same ``ota`` cell, a fully differential two-stage Miller amplifier with a low-threshold NMOS input pair, low-threshold PMOS loads and drivers, and resistive-sense common-mode feedback into the first-stage loads. Each integrator is the hand-written level in ``spice/integrator.spice``. Its convention is d(outp-outn)/dt = (inp-inn)/(Rin*C) + sum_k (epk-enk)/(Rdac*C).

Design
------

The 20 uA at ``ibias`` enters a diode of two 16/4 um units. Every NMOS current source in the cell (input tail, common-mode tail, PMOS bias leg and both output sinks) is a whole number of the same 16/4 um unit, so each current is a ratio of widths and does not move with corner. The output sinks carry 150 uA each at every corner.

Each first-stage load is split in two. A fixed part of 29 uA is mirrored from the PMOS bias leg, and a steered part of 20 uA is mirrored from the diode of the common-mode pair. The two sense resistors average the outputs onto ``cmsense``, the pair compares it with ``vcm``, and the steered loads close the loop through the first stage and the Miller capacitors. You must tie ``cmsense`` to ``cmgate`` outside the cell. The integrators do, and the loop benches open the common-mode loop between the two pins.

The fixed part is 2.875 units rather than three. The input tail runs 2% short of its ratio at its low drain voltage and the fixed part 2% long, and this choice leaves the steered share at half of the common-mode tail, where the pair is balanced. The output common mode then sits within 2.4 mV of ``vcm`` at every corner run.

The Miller capacitors (0.66 pF) and the 1.9 kohm nulling resistors set the differential loop. The steered loads and the common-mode diodes are 12/0.75 um, so that the ``cmfb`` node carries little gate capacitance and its pole stays above 100 MHz, well beyond the common-mode crossover.

.. list-table:: Ports of ``ota``
   :header-rows: 1

   * - Port
     - Direction
     - Use
   * - inp, inn
     - input
     - virtual grounds of the integrator
   * - outp, outn
     - output
     - integrator outputs, 0.9 V common mode
   * - vcm
     - input
     - common-mode reference, 0.9 V
   * - ibias
     - input
     - 20 uA bias current, sunk by the cell
   * - cmsense
     - output
     - averaged output common mode
   * - cmgate
     - input
     - gate of the common-mode sense device, tied to cmsense
   * - vdd, vss
     - supply
     - 1.62 to 1.98 V

.. list-table:: Device sizes
   :header-rows: 1

   * - Device
     - Type
     - W/L (um), fingers
     - Current
     - Reason
   * - Mbias
     - nfet_01v8
     - 32/4, 2
     - 20 uA
     - bias diode, L = 4 for output resistance at low drain voltage, shared by every NMOS mirror
   * - Mtail
     - nfet_01v8
     - 160/4, 10
     - 100 uA
     - input tail, high output resistance against the positive common-mode loop through the input pair
   * - Mcmtail
     - nfet_01v8
     - 64/4, 4
     - 40 uA
     - common-mode pair tail
   * - Msinkp, Msinkn
     - nfet_01v8
     - 240/4, 15
     - 150 uA
     - output sinks at the diode's length, gain and output pole at ff_hot
   * - Minp, Minn
     - nfet_01v8_lvt
     - 24/1.4, 4
     - 50 uA
     - 33.6 um2 for flicker noise, low threshold for headroom at 1.62 V
   * - Mpbiasn, Mpbias
     - nfet_01v8, pfet_01v8_lvt
     - 16/4, 1 and 12/1.5, 1
     - 10 uA
     - PMOS bias leg
   * - Mfixedn, Mfixedp
     - pfet_01v8_lvt
     - 34.5/1.5, 3
     - 29 uA
     - fixed load, sized to balance the common-mode pair
   * - Mloadn, Mloadp
     - pfet_01v8_lvt
     - 12/0.75, 2
     - 20 uA
     - steered load, short to keep the cmfb node pole high
   * - Mdrvp, Mdrvn
     - pfet_01v8_lvt
     - 90/0.75, 10
     - 150 uA
     - second-stage drivers, wide for gm
   * - Mcmsense, Mcmref
     - nfet_01v8_lvt
     - 8/0.5, 2
     - 20 uA
     - common-mode pair, weak inversion for gm
   * - Mcmdiode, Mrefdiode
     - pfet_01v8_lvt
     - 12/0.75, 2
     - 20 uA
     - pair loads, at the steered loads' size so the mirror is 1:1
   * - Rsensep, Rsensen
     - res_high_po
     - 0.35/300
     - none
     - 300 kohm, light load beside the next-stage resistor
   * - Csensep, Csensen
     - cap_mim_m3_1
     - 7/7
     - none
     - 0.1 pF, zero near 5 MHz for common-mode phase margin
   * - Rzp, Rzn
     - res_high_po
     - 0.69/3
     - none
     - 1.9 kohm at tt, Miller zero in the left half plane
   * - Ccp, Ccn
     - cap_mim_m3_1
     - 18/18
     - none
     - 0.66 pF Miller capacitors

Reset
-----

While ``rst`` is high (``loop_open`` from the test logic, from rst_n low until the loop closes and throughout test mode), each ``int_reset`` closes a low-threshold transmission gate across its integrating capacitor and a second one from the virtual ground to ``vcm``. The capacitor gate (3/0.15 and 6/0.35 um) joins the output to the opposite virtual ground, so the integrator is held at the OTA's offset. The clamp gate (48/0.15 and 96/0.35 um) is 16 times wider. It holds each virtual ground near ``vcm``, so the input pair takes its common mode from ``vcm`` and not from the outputs. Without it, the reset makes a second operating point with both outputs near vss, in which the input pair is off and the common-mode loop, which steers only the first-stage loads, cannot pull the outputs up.

The clamp carries common-mode current alone, because the OTA holds the two virtual grounds together, so the differential reset is the capacitor gate's. With ``vcm`` held stiff, the common-mode loop through the reset network has a return ratio of at most 0.31 (ss_cold) over the locked and crossed corners, so no common-mode loop in reset regenerates, and the loop benches measure the common-mode margin in reset as well as running (scratch runs of the int1_loop and int2_loop decks with the common-mode feedback held at DC).

Results
-------

Every figure in this section is from the schematic. The OTA1 rows were made by ``signoff sim signoff/puffer.toml ota1_ac --corner tt,ss_cold,ff_hot`` in the run folder ``wt_ota_runs/final1``. The loop and startup rows were made by ``signoff sim signoff/puffer.toml int1_loop``, ``int2_loop`` and ``startup`` at each corner on commit 8c505a0. Each loop bench runs every loop with the integrators running and again with them in reset, and its row takes the worse. The startup row is the worst of five cases, each read 4 us after its ramp or release: rst held high through a 1 us and a 100 us supply ramp, rst held while every reference, the input and both bias currents ramp with the supply over 100 us, rst released after the 1 us case, and rst low through a 1 us ramp. The aim column holds the design target of 20% margin on each limit, which every figure meets.

=============================================  =========  =======  =======  =======  ========  ========
Figure                                         Bench      tt       ss_cold  ff_hot   Limit     Aim
=============================================  =========  =======  =======  =======  ========  ========
OTA1 DC gain (dB)                              ota1_ac    60.6     61.3     55.6     min 50    min 52
OTA1 GBW with its loads (MHz)                  ota1_ac    172      345      130      none      min 100
Integrator 1 phase margin, running (deg)       int1_loop  80.1     86.3     70.0     min 55    min 66
Integrator 1 phase margin, in reset (deg)      int1_loop  110.9    105.9    166.3    min 55    min 66
Integrator 1 CMFB phase margin, running (deg)  int1_loop  79.1     88.6     71.8     min 45    min 54
Integrator 1 CMFB phase margin, in reset (deg) int1_loop  85.6     83.4     93.6     min 45    min 54
Integrator 2 phase margin, running (deg)       int2_loop  85.7     97.0     76.3     min 45    min 54
Integrator 2 phase margin, in reset (deg)      int2_loop  110.4    99.9     165.6    min 45    min 54
Integrator 2 CMFB phase margin, running (deg)  int2_loop  79.1     88.6     71.9     min 45    min 54
Integrator 2 CMFB phase margin, in reset (deg) int2_loop  86.8     86.9     94.0     min 45    min 54
Output common-mode error (mV)                  startup    0.52     0.58     0.34     max 20    max 16
=============================================  =========  =======  =======  =======  ========  ========

The gbw_mhz figure is the unity-gain frequency of the loaded open-loop gain. At ss_cold it includes the lift from the left-half-plane zero of the nulling resistor, so it reads higher than gm1/Cc.

The unity crossing of the running differential loop gain, read by a scratch script from the loop-gain files of the ``wt_ota_runs/final1`` runs, before the clamp, is 126, 200 and 100 MHz for integrator 1 and 100, 141 and 79 MHz for integrator 2 at tt, ss_cold and ff_hot. It sets each integrator's lag, 1.6 ns at 100 MHz. Integrator 2 lags up to 2.0 ns at ff_hot, as it did before this resizing.

The startup bench also prints the idle supply current of each integrator (``ota1_supply_ua`` and ``ota2_supply_ua``). It is averaged from 4.5 to 5 us of the case with rst low, through a zero-volt source in each integrator's supply. The runs on commit 8c505a0 read the same figures to 0.1 uA. It covers the OTA and the leakage of the reset switch, and leaves out the 20 uA bias input. No row judges it.

========================  =====  =======  =======
Supply current (uA)       tt     ss_cold  ff_hot
========================  =====  =======  =======
ota1_supply_ua            451.8  450.1    453.3
ota2_supply_ua            451.7  450.0    453.3
========================  =====  =======  =======

This is 0.45 mA for each OTA against a budget of 0.60 mA for OTA1 and 0.50 mA for OTA2. The second stage takes 0.30 mA of it. The same bench on the previous sizes (run folder ``wt_ota_runs/old_supply``) gave 346.9, 326.2 and 366.4 uA. Each OTA therefore draws 105 uA more at tt, which adds about 0.38 mW to the 1.71 mW of the whole modulator, about 2.1 mW in all. This is an estimate. A sine run at tt to measure it (run folder ``wt_ota_runs/sine_s8``) was stopped at its 90 minute limit before it wrote a figure.

Crossed corners
---------------

The same four benches were run at six crossed corners. The OTA1 and supply rows come from a scratch configuration outside the project (a copy of signoff/puffer.toml and its limits with these corners added), run folder ``wt_ota_runs/crossed1``. The loop and startup rows were made by ``signoff sim crossed/puffer_crossed.toml int1_loop``, ``int2_loop`` and ``startup`` at each crossing on commit 8c505a0, and each loop row is the worse of the running and reset margins. These runs are not part of CI.

.. list-table:: Crossed corners
   :header-rows: 1

   * - Figure
     - ss, low RC, 125 C, 1.62 V
     - ff, high RC, -40 C, 1.98 V
     - ff, 125 C, 1.62 V
     - ss, -40 C, 1.98 V
     - sf, 27 C, 1.8 V
     - fs, 27 C, 1.8 V
   * - OTA1 DC gain (dB)
     - 58.6
     - 62.0
     - 55.8
     - 61.8
     - 60.7
     - 59.7
   * - OTA1 GBW with its loads (MHz)
     - 126
     - 355
     - 126
     - 266
     - 182
     - 161
   * - Integrator 1 phase margin (deg)
     - 71.1
     - 81.4
     - 76.5
     - 84.8
     - 83.6
     - 75.8
   * - Integrator 1 CMFB phase margin (deg)
     - 69.8
     - 86.9
     - 76.3
     - 83.7
     - 81.8
     - 75.0
   * - Integrator 2 phase margin (deg)
     - 77.4
     - 94.8
     - 81.8
     - 91.5
     - 88.7
     - 81.9
   * - Integrator 2 CMFB phase margin (deg)
     - 70.9
     - 86.5
     - 76.3
     - 83.8
     - 81.6
     - 75.4
   * - Output common-mode error (mV)
     - 0.35
     - 2.39
     - 1.45
     - 2.16
     - 1.22
     - 0.20
   * - ota1_supply_ua
     - 451.7
     - 451.4
     - 452.4
     - 451.1
     - 451.8
     - 451.7
   * - ota2_supply_ua
     - 451.7
     - 451.3
     - 452.4
     - 451.0
     - 451.7
     - 451.6

Every figure at the crossed corners meets its limit and the aim. RC is typical where the table names none.

Planted fault
-------------

The fault ``half_miller_capacitor`` draws both Miller capacitors at 12.6/12.6 um, half their area. Applied to a fresh clone and run with ``signoff sim ... int1_loop --corner tt,ss_cold,ff_hot`` (run folder ``wt_ota_runs/fault_final``), it gives an integrator 1 phase margin of 46.9, 52.9 and 39.9 degrees, so the int1_phase_margin row fails at all three corners.

Noise and what was not run
--------------------------

A scratch ``.noise`` deck of the first integrator (OTA1, input resistors, DAC1 parked through 300 ohm, integrating capacitors, the second integrator's input resistors as load) gave an input-referred 49.8, 45.3 and 55.8 uV rms from 1 kHz to 500 kHz at tt, ss_cold and ff_hot. The same deck on the previous sizes gave 49.2, 44.6 and 55.3 uV rms, so the shorter steered loads add about 1%. The deck is not a bench of the project.

The capacitor gate of int_reset measures 758 ohm at tt, 3.62 kohm at ss_cold and 410 ohm at ff_hot with both terminals at 0.9 V (a scratch run on the previous OTA, not a bench of the project).

Not yet run: the output swing at 1.62 V, any mismatch run, and the GBW of OTA2 with its own load (int2_loop covers its stability).

Design failures and fixes
-------------------------

Standard-threshold PMOS at ss_cold
   With pfet_01v8 loads and drivers the driver needed 1.31 V of source-gate voltage at ss_cold, which left the first-stage outputs at 0.31 V. The input pair fell into triode and the gain was 37.7 dB. All PMOS devices were changed to pfet_01v8_lvt, which raised the first-stage output to 0.79 V and the gain to 58.5 dB.

Gain short of 60 dB at tt
   With short, narrow LVT loads (4/1 um fingers) the loads sat close to triode at ff_hot and the gain was 57.1 dB at tt and 45.4 dB at ff_hot. Wider and longer loads (12/1.5 um fingers), a longer driver (0.75 um) and 200 kohm sense resistors gave 62.2, 62.5 and 58.4 dB.

Open-loop testbench held at a rail
   The first ota1_ac testbench closed its DC loop through inductors from the outputs to the inputs. At ss_cold and ff_hot the operating point settled with the outputs and inputs near 0 V, because that loop also feeds the output common mode to the input pair. The inputs now take their common mode from vcm through a 10 kohm and 1 Mohm divider, and the differential DC loop is kept.

Common-mode loop cannot be opened from a deck
   A test voltage at the vcm pin gave a common-mode margin of 9.7 degrees, which was wrong. The pair's common-mode rejection is poor at its low tail voltage, so the pin is no series break in the loop. The sense divider output and the common-mode pair gate are now two pins of the cell (cmsense and cmgate). The integrator ties them, and the loop benches open the loop between them by Tian's method.

Low common-mode phase margin
   The first true measurement gave 5.3 degrees at tt. Three causes were found. The input tail (L = 1) had low output resistance, so a positive common-mode loop through the integrating capacitors and the input pair was strong. The common-mode loads put about 1.2 pF on the diode node. The loop crossed near 50 MHz. The NMOS mirror unit was made 16/4 um. The first-stage load was split into a fixed part (30 uA) and a part steered by the common-mode loop (20 uA). The Miller capacitor was raised to 0.66 pF with a 2.4 kohm nulling resistor, and the sense bypass to 0.1 pF. The margins were then 48.0 to 68.7 degrees.

Common-mode offset from the split load
   With a 40 uA fixed share the output common mode sat 32 mV low at tt, because the tail current is 7% short of its mirror ratio at its low drain voltage. The steered share was raised to 20 uA and the common-mode pair to 20 uA a side. The error at 5 us after the supply ramp was then 5 to 7 mV.

Differential margin after the larger sinks
   The 144/2 um output sinks cut the first integrator's margin to 48.7 degrees at ff_hot. The sinks went back to 72/1 um, and with the larger Miller capacitor the margin was 72.1 degrees.

Sink current set by the short-channel threshold
   The 72/1 um sinks were mirrored from the 16/4 um diode, so their current followed the threshold and output conductance of the short device. At the operating point it was 104 uA at tt, 95 uA at ss_cold and 113 uA at ff_hot, against the 180 uA that the ratio of W/L suggests. The sinks are now 15 units of 16/4 um and carry 152 uA at every corner. The OTA supply current from the startup bench moved from 326 to 366 uA over the three corners before the change and moves from 450 to 453 uA now.

Common-mode margin of 48 degrees at ff_hot
   The steered loads and the common-mode diode (24/1.5 um each) put about 0.5 pF on the cmfb node, which made a pole near 36 MHz against a common-mode crossover near 26 MHz. The three devices were made 12/0.75 um, at the same W/L. The common-mode margin rose from 48.6 to 72.5 degrees at ff_hot.

Gain at ff_hot after the shorter steered loads
   The shorter loads have half the output resistance, and the gain fell to 52.0 dB at ff_hot. The sinks were raised from 100 to 150 uA. The larger driver current raises gm2 and the driver's source-gate voltage, which pulls the first-stage outputs down and keeps the fixed loads out of triode at ff_hot. The gain rose to 55.8 dB. Before that, a narrower, longer driver (60/1 um) was tried with 100 uA sinks and the long steered loads. It gave 58.6 dB at ff_hot but cut the integrator 1 margin to 55.0 degrees and the common-mode margin to 42.6 degrees, because gm2 fell, so it was not kept.

Integrator 1 margin at ss_cold after the larger second stage
   With 150 uA sinks the margin at ss_cold fell from 73 to 59 degrees. The 2.4 kohm nulling resistor (high at ss_cold) and the larger gm2 put the left-half-plane zero low, the loop gain stayed flat from 100 to 200 MHz, and the crossover moved near 300 MHz, beyond the pole of the nulling resistor with the driver gate. A 1.5 kohm resistor gave 85.5 degrees at ss_cold but 64.0 at ff_hot. The 1.9 kohm resistor gives 85.2 and 70.3 degrees.

Common-mode error after the larger second stage
   With 150 uA sinks the output common mode sat 9 to 10.6 mV low. The steered loads had to supply 18.3 uA while the common-mode pair carried 19.6 uA a side, because the tail is 2% short and the fixed load 2% long. The fixed load was cut from 36 to 34.5 um, which brought the error to 0.3 to 0.6 mV at the three corners.

Common-mode error read as a unit error
   When the largest error over the corners run is under 0.63 mV, signoff takes it for a figure printed in the wrong unit against the 20 mV limit, and reports the startup row as not measured. The startup bench entry in signoff/puffer.toml needs ``as_printed = ["cm_error_mv"]`` for the row to be judged.
