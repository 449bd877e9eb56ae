Crossed corners and the extremes
================================

The locked corners (tt, ss_cold with high RC and ff_hot with low RC) move
process, supply, temperature and passives together. The runs here cross them,
so that the slowest switches meet the highest integrator gain and the skewed
processes move the sense-amplifier offsets. None of them gates CI. You start
them with two make targets, and their results are kept here, failures too.

Current figures
---------------

The first table holds the sine records of the present design, commit
c5cbbb8: the quantizer with the lvt latch and the decision capture, redrawn
and extracted, the retiming chain with six MIM-loaded resolution stages and
the loop fitted to a DAC delay of 1.80 ns. The next two tables hold the
records of commit 7a70740, whose chain had fourteen unloaded stages and whose
loop was fitted to 1.62 ns; the whole decision-path sweep has not been run
again on the present chain. Every figure is on the extracted core with the other
blocks as schematics. The sine records are noise-free, since ngspice's
devices are silent in transient, and a late decision is one that reached
its held output more than 4 ns after clk rose.

.. list-table:: Transistor sine records, 2048 clocks at -3 dBFS in bin 5 (``make sine-corners`` on commit c5cbbb8, qcore extracted, no device noise)
   :header-rows: 1

   * - Figure
     - ss_cold
     - ff_hot
     - ss_hot_lowrc (crossed)
   * - SNDR in 500 kHz, dB (aim at least 72)
     - 74.0
     - 76.0
     - 68.9, missed
   * - HD2, HD3, dBc
     - -79.7, -73.9
     - -84.0, -75.4
     - -76.8, -69.2
   * - Share of decisions later than 4 ns
     - 0
     - 0
     - 0
   * - Latest decision after clk, ns
     - 2.30
     - 1.48
     - 2.32
   * - Power, mW
     - 2.00
     - 2.70
     - 2.02
   * - x1 a side, V (least to greatest)
     - 0.66 to 1.14
     - 0.59 to 1.20
     - 0.53 to 1.25
   * - x2 a side, V (least to greatest)
     - 0.71 to 1.09
     - 0.62 to 1.17
     - 0.52 to 1.24

On the present design the ss_cold record meets the 72 dB aim and the
ss_hot_lowrc record misses it by 3.1 dB, through its third harmonic
(-69.2 dBc), while on 7a70740 the same two read 71.4 and 72.1 dB. The
loop's behavioural runs put ss_hot_lowrc, where the integrator gain is
1.32 and the switches slowest, as the weakest point (about 67 to 70 dB,
tests/test_loop.py), and one 2048-clock record scatters by about 2 dB from
run to run. The ss_hot_lowrc aim is on the pending list
(corners:sine_ss_hot_lowrc).

.. list-table:: Transistor sine records, 2048 clocks at -3 dBFS in bin 5 (``make sine-corners`` on commit 7a70740, qcore extracted, no device noise)
   :header-rows: 1

   * - Figure
     - ss_cold
     - ff_hot
     - ss_hot_lowrc (crossed)
   * - SNDR in 500 kHz, dB (aim at least 72)
     - 71.4, missed
     - 77.3
     - 72.1
   * - HD2, HD3, dBc
     - -79.3, -71.5
     - -83.1, -78.4
     - -81.1, -72.6
   * - Share of decisions later than 4 ns
     - 0
     - 0
     - 0
   * - Latest decision after clk, ns
     - 2.40
     - 1.36
     - 2.46
   * - Power, mW
     - 1.98
     - 2.71
     - 2.02
   * - x1 a side, V (least to greatest)
     - 0.66 to 1.15
     - 0.59 to 1.21
     - 0.56 to 1.26
   * - x2 a side, V (least to greatest)
     - 0.71 to 1.09
     - 0.61 to 1.18
     - 0.55 to 1.27

No decision in the three records came later than 2.5 ns, so none came near
the capture's close, which comes a gate after clk falls, about 8 ns after
clk rises. The ss_cold record misses the 72 dB aim by 0.6 dB, and not through a
split decision: the three DACs and the output agree in every clock of the
decision-path runs below. The loop's behavioural runs at integrator gain 0.76
and a DAC delay of 2.14 ns read 72.1 and 72.2 dB for the two test tones
(tests/test_loop.py), so the record sits at what the loop gives at the
high-RC extreme. Scaling the fitted K2 by 0.96 to 1.04 and K0 by 0.9 to 1.0
did not raise the behavioural ss_cold figure above 72.1 dB and lowered
ff_hot and ss_hot_lowrc (scratch scan of the loop design). Raising the
nominal integrator gain would help ss_cold and cost the fast-RC side, where
ss_hot_lowrc sat at 72.1 dB on that commit.

.. list-table:: Whole decision-path sweep, 20 ps steps, bisected to 0.01 ps with cases 1 ps either side (``make decision-sweep`` on commit 7a70740, qcore extracted)
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - ss_hot_lowrc (crossed)
   * - Held-edge times swept
     - 141
     - 160
     - 132
     - 167
   * - D, clkc fall to clkb rise, ns
     - 1.22
     - 1.60
     - 1.05
     - 1.75
   * - Capture resolution at the balance, ns
     - 0.52
     - 0.99
     - 0.53
     - 1.05
   * - Balance cases bracketed (of 12)
     - 12
     - 11
     - 12
     - 12
   * - Setup slack, ns
     - 0.62
     - 0.48
     - 0.48
     - 0.84
   * - DAC delay, mean and spread over nodes and codes
     - 1.62 ns, 100 ps
     - 2.14 ns, 134 ps
     - 1.37 ns, 89 ps
     - 2.32 ns, 118 ps
   * - Split clocks, element nodes mid-swing
     - 0, 0
     - 0, 0
     - 0, 0
     - 0, 0

No case of the four sweeps split the codes or left an element node
mid-swing. A case is bracketed when its balance run 1 ps early is taken in its
own clock and 1 ps late a clock later. At ss_cold one of the twelve was not:
that step's balance moved by more than 1 ps between the bisection and the
balance run, so its centre case lay up to a picosecond from the balance. The
four runs took 11157 CPU s together, and the three sine records 6821 CPU s,
side by side with up to fourteen other runs.

What changed since the sections below: the split capture of case 17 of the
design review is mended by one capture of each decision, and the decision
delay at ss, 1.62 V, 125 C by the resized sense amplifier (doc/quantizer.rst
and doc/design_notes.rst). The sections below keep the earlier runs, each
naming its commit.

Crossed corners
---------------

``make crossed`` runs ``signoff run crossed/puffer_crossed.toml``, a
configuration of its own with the specification's limits at these corners:

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - Supply (V)
     - Temperature (C)
     - Resistors and capacitors
   * - ss_hot_lowrc
     - ss
     - 1.62
     - 125
     - low (highest integrator gain)
   * - ff_cold_highrc
     - ff
     - 1.98
     - -40
     - high (lowest integrator gain)
   * - ff_hot_lowvdd
     - ff
     - 1.62
     - 125
     - typical
   * - ss_cold_highvdd
     - ss
     - 1.98
     - -40
     - typical
   * - sf
     - sf
     - 1.8
     - 27
     - typical
   * - fs
     - fs
     - 1.8
     - 27
     - typical

Each block's shortest bench runs at all six. The offset rows run at sf and fs
with 30 mismatch samples. The whole modulator runs at ss_hot_lowrc: the track
bench, and a 1024-clock sine record at -3 dBFS in bin 5 (312 kHz, so its
harmonics fall out of band). The track bench also runs with DC levels of -0.75,
0 and +0.75 of full scale at ss_cold and ff_hot, beyond the -3 dBFS peak.

Every figure below comes from one run of ``signoff run
crossed/puffer_crossed.toml --out build/crossed -j 6`` at commit ed1811f (the
DAC flip-flops with shared clock phases, ``xtrtol=14`` in the modulator
decks), on the schematic: this configuration does not name the layout of
qcore. It ended in SIGNOFF PASS after 18 minutes of wall time and 3988 CPU
seconds, with the two runs of ``make sine-corners`` beside it. Nothing failed.
The run before it, on the schematic of an earlier snapshot of the design,
also passed; against it the delays and trip points moved by
at most 0.02 ns and 0.2 mV, the offsets at sf and fs by at most 0.05 mV (the
offset search changed), and the block rows not at all.

The loop and startup rows below were made again on commit 8c505a0, after
the clamp from each virtual ground to vcm was added to int_reset, by
``signoff sim crossed/puffer_crossed.toml`` with int1_loop, int2_loop and
startup at each crossing. Each loop row is the worse of the running and
reset margins, and the startup row is the worst of the bench's five cases.

.. list-table:: Blocks at the crossed corners (schematic)
   :header-rows: 1

   * - Figure (bench), limit
     - ss_hot_lowrc
     - ff_cold_highrc
     - ff_hot_lowvdd
     - ss_cold_highvdd
     - sf
     - fs
   * - OTA1 DC gain, dB (ota1_ac), at least 50
     - 58.6
     - 62.0
     - 55.8
     - 61.8
     - 60.7
     - 59.7
   * - Integrator 1 phase margin, deg (int1_loop), at least 55
     - 71.1
     - 81.4
     - 76.5
     - 84.8
     - 83.6
     - 75.8
   * - Integrator 1 CMFB phase margin, deg (int1_loop), at least 45
     - 69.8
     - 86.9
     - 76.3
     - 83.7
     - 81.8
     - 75.0
   * - Integrator 2 phase margin, deg (int2_loop), at least 45
     - 77.4
     - 94.8
     - 81.8
     - 91.5
     - 88.7
     - 81.9
   * - Integrator 2 CMFB phase margin, deg (int2_loop), at least 45
     - 70.9
     - 86.5
     - 76.3
     - 83.8
     - 81.6
     - 75.4
   * - Common-mode error after start-up, mV (startup), at most 20
     - 0.35
     - 2.39
     - 1.45
     - 2.16
     - 1.22
     - 0.20
   * - Decision delay at 5 mV, ns (sa_delay), at most 3
     - 2.04
     - 0.90
     - 1.61
     - 1.14
     - 1.13
     - 1.33
   * - Nominal trip points, mV (sa_delay)
     - 84.7, -84.7
     - 83.7, -83.7
     - 84.9, -84.9
     - 83.4, -83.4
     - 83.5, -83.5
     - 83.2, -83.2
   * - Offset sigma upper, lower, mV (sa_offset, 30 samples), at most 6
     - not run
     - not run
     - not run
     - not run
     - 4.53, 3.60
     - 3.89, 3.23

The startup bench also printed each OTA's supply current, 451 to 452 uA at
every crossing.

.. list-table:: Whole modulator at the crossings (schematic)
   :header-rows: 1

   * - Figure (bench), limit
     - ss_hot_lowrc
     - ss_cold
     - ff_hot
   * - DC tracking error at +-0.5 FS, % FS (track), at most 1
     - 0.39
     - 
     - 
   * - Least integrator headroom at +-0.5 FS, mV (track), at least 250
     - 440
     - 
     - 
   * - DC tracking error at +-0.75 FS, % FS (track_wide), at most 1
     - 
     - 0
     - 0.39
   * - Least integrator headroom at +-0.75 FS, mV (track_wide), at least 250
     - 
     - 452
     - 586
   * - SNDR of a 1024-clock record at -3 dBFS, dB (sine_short), at least 62
     - 80.5
     - 
     - 

The 1024-clock record at ss_hot_lowrc read HD2 at -66.7 dBc and HD3 at
-56.6 dBc, both out of band at 625 and 937 kHz, and 1.84 mW (83.7 dB, -67.3
and -54.8 dBc and 1.85 mW in the run before). Its SNDR counts eight bins of
band, so it is a coarse figure beside the 2048-clock records; x1 and x2 stayed
between 0.59 and 1.21 V a side.
An error of 0.39% of full scale is one count in 256, the truncation of the
256-clock mean.

Transistor sine at ss_cold and ff_hot
-------------------------------------

``make sine-corners`` runs the sine bench (2048 clocks at -3 dBFS, bin 5,
156 kHz) at ss_cold and ff_hot. The transistor SNDR row is locked at tt alone,
so these records gate nothing. They hold no device noise, because ngspice's
devices are silent in transient.

The figures below are on the extracted core, from three runs at commit
ed1811f (the DAC flip-flops with shared clock phases). The tt record is the
sine run of set A in doc/cpu_time.rst, with ``xtrtol=7`` as the sine deck now
has it. The ss_cold record ran from a copy of the sine deck with
``xtrtol=7``, equal to the delivered deck, through a scratch configuration.
The ff_hot record is the ``make sine-corners`` run of that commit
(``signoff sim signoff/puffer.toml sine --corner ss_cold,ff_hot --out
build/sine_corners -j 2``, with the crossed run beside it), whose deck still
set ``xtrtol=14``; it was not repeated with 7.

.. list-table:: Transistor sine records (qcore extracted, no device noise)
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot (``xtrtol=14``)
   * - SNDR in 500 kHz, dB
     - 77.4
     - 73.2
     - 75.6
   * - HD2, dBc
     - -78.9
     - -76.2
     - -78.6
   * - HD3, dBc
     - -82.2
     - -74.7
     - -77.5
   * - Power, mW
     - 2.11
     - 1.86
     - 2.43
   * - x1 a side, V (least to greatest)
     - 0.64 to 1.16
     - 0.66 to 1.13
     - 0.61 to 1.21
   * - x2 a side, V (least to greatest)
     - 0.70 to 1.10
     - 0.73 to 1.08
     - 0.65 to 1.18

All three read above the 72 dB below which the loop would be refitted over
the RC range, ss_cold by 1.2 dB.

Merged extraction
~~~~~~~~~~~~~~~~~

Since commit 951e876 the modulator's runs simulate the project's extraction
of qcore, with the halves of each pair merged (doc/qcore_layout.rst). ``make
sine-corners`` at that commit (``signoff sim signoff/puffer.toml sine
--corner ss_cold,ff_hot --out build/sine_corners``, both runs side by side,
``xtrtol=7`` at both corners) read:

.. list-table:: Transistor sine records on the merged extraction (no device noise)
   :header-rows: 1

   * - Figure
     - tt (CI run of 951e876)
     - ss_cold
     - ff_hot
   * - SNDR in 500 kHz, dB
     - 75.0
     - 56.0
     - 75.2
   * - HD2, dBc
     - -80.9
     - -58.8
     - -84.9
   * - HD3, dBc
     - -76.0
     - -58.5
     - -75.5
   * - Power, mW
     - 2.10
     - 1.86
     - 2.42
   * - x1 a side, V (least to greatest)
     - 0.64 to 1.15
     - 0.66 to 1.14
     - 0.60 to 1.20
   * - x2 a side, V (least to greatest)
     - 0.70 to 1.10
     - 0.73 to 1.08
     - 0.64 to 1.16

The ss_cold record fails the 72 dB aim, and not through the loop. Three
records at ss_cold saved the held decisions, clkb, the DAC1 element nodes and
the DAC2 drives (a copy of the sine deck with more vectors written, scratch
configurations): on the merged extraction it read 55.99 dB, on signoff's
extraction 73.21 dB (equal to the record of ed1811f above), and on signoff's
extraction with only the halves merged 69.26 dB. In each, every clock's
DAC1 elements and DAC2 drives agree with the output code but one: at clock
390 of the merged record the lower comparator's held decision changed 0.49 ns
before clkb, and DAC2, the compensation DAC and the output took the new level
while DAC1 took the old one. DAC1's drive passes an AOI gate of the rotation
logic before its hold gate and flip-flop, so it needs its data earlier than
the others. That clock of DAC1 error enters the loop unshaped, like an
impulse at the input, and it is the only difference found between the
failing record and the others; that it alone costs the 17 dB is an estimate,
not a run. The other two records had no held change between 0.73
ns before clkb and clkb, so DAC1's capture point lies between 0.49 and 0.73
ns before clkb at ss_cold. The loop and the integrators are not the cause,
and the error is in the design, not in the extraction: a record on either
netlist can take a decision in that window. It stays on the pending list
until the drives capture the held decisions at one point. The power column is at each corner's own
supply (1.62 V at ss_cold, 1.98 V at ff_hot), and the power row is locked at
tt alone.

Three other ss_cold records of the same day are kept here because they
changed what the decks do:

.. list-table:: Other sine records at ss_cold
   :header-rows: 1

   * - Design, deck
     - qcore
     - SNDR (dB)
     - HD2, HD3 (dBc)
   * - shared clock phases, ``xtrtol=14`` (``make sine-corners`` at ed1811f)
     - extracted
     - 69.4
     - -71.5, -73.5
   * - shared clock phases, ``xtrtol=14`` (scratch configuration without the layout)
     - schematic
     - 73.1
     - -73.3, -75.4
   * - former flip-flops (commit 23cb5f7), ``xtrtol=7``
     - extracted
     - 43.4
     - -46.1, -45.7

The first row made the sine deck go back to ``xtrtol=7`` (doc/cpu_time.rst).
The last row is the design as it stood before this change: its record at
ss_cold had only been run on the schematic of qcore (73.7 dB, before the
decks set ``xtrtol``). On the extracted core, a Hann FFT of its codes
(scratch script) puts the largest in-band bins beside the tone about 14 dB
above those of the present flip-flops, while the code histogram is the same
(471, 1108 and 469 clocks at -1, 0 and +1, against 470, 1108 and 470). Its
cause was not isolated; the present flip-flops do not show it.

