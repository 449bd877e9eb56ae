CPU time
========

Current figures
---------------

Every bench is a plain ngspice run on one thread, and the whole modulator
dominates. The table gives the cost of one run of each bench in the CI run of
06eeb03, as the wall time from its run folder's first to its last file, with
up to eight runs side by side on eight cores, so each figure is a little above
its CPU time. The qcore configuration runs at nice 10 beside it and yields its
processors, so its runs are given from separate runs.

.. list-table:: One run of each bench
   :header-rows: 1

   * - Bench
     - Runs in CI
     - Time a run (s)
     - Run
   * - sine, 2048 clocks
     - 1 (tt)
     - 1968
     - CI run of 06eeb03
   * - agree (block runs, then the tracking deck and the model)
     - 3
     - 709 on average, 788 the longest
     - CI run of 06eeb03
   * - testmode
     - 3
     - 734 on average, 816 the longest
     - CI run of 06eeb03
   * - track
     - 3
     - 607 on average, 693 the longest
     - CI run of 06eeb03
   * - decision_path (short)
     - 3
     - 613 on average, 736 the longest
     - CI run of 06eeb03
   * - reset_release
     - 3
     - 111 on average
     - CI run of 06eeb03
   * - model (block runs, 65536 clocks, mode changes)
     - 15, and 15 more for the ladder fault
     - 36 on average, 45 the longest
     - CI run of 06eeb03
   * - sa_offset
     - 90
     - 37 on average
     - CI run of 06eeb03
   * - sa_delay, signoff/puffer.toml
     - 3
     - 44
     - CI run of 06eeb03
   * - flow
     - 1
     - 149
     - CI run of 06eeb03
   * - logic_bench, logic_reset
     - 1 each, and one logic_bench for the count-window fault
     - 16 and under 1
     - CI run of 06eeb03
   * - sa_delay, signoff/qcore.toml
     - 4, and 4 more for the layout fault
     - 53 CPU s (tt and ss_cold, two side by side)
     - ``signoff sim signoff/qcore.toml sa_delay`` on the work tree of d439f42
   * - sa_regeneration, signoff/qcore.toml
     - 4
     - 228 CPU s (ss_cold)
     - ``signoff sim signoff/qcore.toml sa_regeneration`` on the work tree of d439f42

A whole ``.ci/run`` on a clean clone of 06eeb03 (HOME empty, CI=true, nothing
beside the clone) took 53 minutes 23 seconds of wall time and 267.0
CPU-minutes (15834 s user and 185 s system, from ``/usr/bin/time -v``) on 8
cores, with nothing else running. Both configurations ended in SIGNOFF PASS.
The sine run started 15 minutes in, after the model, agree and sa_offset
runs, whose rows come first in the specification (folder times of the run),
and ended 2 minutes before the whole run. On two
cores the 267 CPU-minutes would take well over two hours, past what CI has,
so both CPU bars stay on the pending list. The CI run of d152640, which
changed only documents and comments, took 57 minutes 35 seconds and 265.6
CPU-minutes (15746 s user and 192 s system) and ended in SIGNOFF PASS on both
configurations; its sine run started 14 minutes in and took 38 minutes.

The CI run of 3c73e57, the same design with only documents changed, took
34 minutes 33 seconds and 179.9 CPU-minutes (10650 s user and 143 s system)
and ended in SIGNOFF PASS on both configurations. Its sine run started 12
minutes in and took 1133 s of wall time, 0.54 s a modulator clock, against
1968 s in the run of 06eeb03. Nothing in the decks changed between them, so
the machine itself ran this one faster; the same project's whole run has
spread from 34.5 to 57.6 minutes on this machine.

The CI run of efab0a0, with the reset clamp in int_reset, the startup
bench's five cases and the loop benches' reset pass, took 39 minutes 16
seconds and 198.8 CPU-minutes (11769 s user and 159 s system, from
``/usr/bin/time -v``) on 8 cores and ended in SIGNOFF PASS on both
configurations. Its sine run started 11 minutes in and took 1408 s of wall
time, about 0.67 s a modulator clock with other runs beside it.

The CI run of 8736fcd (the same netlists, later documents), run as CI runs
it (``../shared`` copied beside a clean clone, HOME empty, CI=true), took 39
minutes 2 seconds and 200.7 CPU-minutes (11888 s user and 154 s system, from
``/usr/bin/time -v``) on 8 cores and ended in SIGNOFF PASS on both
configurations, the lock check passing. Its sine run started 12 minutes in
and took 1395 s of wall time. A sample of the ngspice process's own CPU time
every 10 s read 1354 s four seconds before the run ended, so one modulator
clock cost about 0.64 CPU s (2113 clocks) with other runs beside it.

One modulator clock cost about 0.93 s in the CI run of 06eeb03: the sine run
spanned 1968 s of wall time for its 2113 clocks (64 settling, 2048 recorded
and one more) with up to seven other runs beside it, and about 1.08 s in that
of d152640 (about 2280 s). Both are wall time of a single-threaded run beside
others, so they bound its CPU time from above; the present design was not
timed alone.

What changed since the CI run of c5cbbb8 (45.2 minutes, 250.0 CPU-minutes):
the model (15 runs and 15 more for its fault), the agree bench (three
transistor runs of the tracking deck, as long as the track bench's), the
logic bench, the reset test and the flow were added, about 60 CPU-minutes.
To pay for part of that, sa_delay and sa_regeneration search their trip
points in one transient (section below), which saved about 10 CPU-minutes. The
first CI run with the model, on f6eef08, took 47.9 minutes and 251.4
CPU-minutes and failed (its one-clock trip searches, doc/design_notes.rst);
its sa_offset then ran the one-clock search at about 12 CPU s a sample.

History
-------

Every bench is a plain ngspice run on one thread, and the whole modulator
dominates. Its cost is the device evaluation of about 370 transistors (140 of
them in the extracted core) at each of about 76 time points a clock in the
sine deck and about 61 in the track and testmode decks, with about 5 Newton
iterations at each (105-clock records of the modulator at tt).

Trip searches in one transient
------------------------------

sa_delay and sa_regeneration found each trip point by eleven halvings, each
a transient of its own with ``alterparam`` and ``reset``, 22 runs that took
most of sa_delay's time. Both now run one transient that stops at every
clock's fall (``stop when time``, then ``resume``), reads the held decision
and moves a search source in series with the step source. With one clock a
step, sa_delay at tt read the same trip points and delay in 36 CPU s against
102 s, and sa_regeneration 226 against 267 s. That version read the lower
trip point at ss_cold 2.9 mV low, because half a clock leaves about 3% of each
step on the core input there, and sa_regeneration failed (CI run of f6eef08,
doc/design_notes.rst). Each step now takes two clocks: sa_delay then took
53 CPU s a run at tt and ss_cold (two side by side) and read 83.001 and
-81.619 mV at tt and 82.511 and -82.055 mV at ss_cold, against 83.00 and
-81.62, and 82.60 and -82.06 mV before.

sa_offset tried the same search and went back to its ramps, whose evenly
spaced inputs its estimator needs (doc/design_notes.rst). With one clock a
step it took 11.0 CPU s a sample at tt against 24.9 s.

Truncation tolerance under the test logic
-----------------------------------------

ngspice sets its truncation tolerance trtol to 1, against its default of 7,
whenever a circuit holds XSPICE instances. The modulator's test logic is an
Icarus co-simulation behind XSPICE bridges, so every modulator run took about
twice the time points that the default asks for. An inverter chain with one
digital instance that drives nothing showed it alone: 1004 time points with
the instance, 266 without it, and again 1004 without it at trtol=1 (scratch
decks, run without signoff's start-up file). The sine, track and testmode
decks first set ``xtrtol=7``, which restores the default. The track and
testmode decks now set ``xtrtol=14``, and the sine deck keeps 7 (next
section). The testmode counting deck also skips devices whose terminals did
not move (``.options bypass=1``).

.. list-table:: 273-clock sine record at tt, qcore extracted, three runs side by side with up to two others
   :header-rows: 1

   * - Options
     - Time points (rejected)
     - Newton iterations
     - CPU (s)
     - CPU a clock (s)
   * - as before (trtol 1 under XSPICE)
     - 54556 (14154)
     - 207381
     - 706
     - 2.59
   * - ``xtrtol=7``, kept for the sine
     - 24040 (3888)
     - 108149
     - 337
     - 1.23
   * - ``xtrtol=7`` and ``bypass=1``, not kept for sine and track
     - 24213 (3942)
     - 109042
     - 267
     - 0.98

A change of accuracy is kept only where a run shows each figure moving by
less than a tenth of its margin. Two comparison runs repeated the sine, track
and testmode benches of the CI run of e41cf22 (``signoff sim
signoff/puffer.toml sine track testmode``, extracted core, seven runs side by
side). The first set ``xtrtol=7`` alone, the second added ``bypass=1`` to
every modulator deck.

.. list-table:: Figures before and after, qcore extracted
   :header-rows: 1

   * - Figure
     - Tenth of its margin
     - CI run of e41cf22
     - ``xtrtol=7``
     - ``xtrtol=7``, ``bypass=1``
   * - SNDR at tt, dB
     - 1.38
     - 75.77
     - 75.21
     - 77.20
   * - Power at tt, mW
     - 0.34
     - 2.111
     - 2.112
     - 2.113
   * - DC tracking error tt, ss_cold, ff_hot, % FS
     - 0.10, 0.06, 0.10
     - 0, 0.39, 0
     - 0, 0, 0
     - 0.39, 0, 0
   * - Integrator headroom tt, ss_cold, ff_hot, mV
     - 46, 27, 42
     - 708.0, 524.1, 665.8
     - 708.3, 523.1, 667.6
     - 704.2, 523.0, 671.8
   * - Test-mode counts above and below, every corner
     - none (must not move)
     - 256, 0
     - 256, 0
     - 256, 0

The HD2 and HD3 of the sine record, which carry no limit, read -83.8 and
-76.2 dBc before, -80.0 and -76.7 dBc with ``xtrtol=7``, and -80.7 and
-79.5 dBc with both options.

With both options the SNDR moved by 1.43 dB, more than a tenth of its
margin, so ``bypass=1`` stays out of the sine and track decks. It stays in
the testmode counting deck, whose counts did not move. With ``xtrtol=7``
alone every figure moved by less than a tenth of its margin except the DC
tracking error at ss_cold, which fell by one code, from 0.39 to 0% FS. Its
resolution is one code of a 256-clock mean, 0.39% FS, six times a tenth of
its margin, so it cannot show a smaller move. The second comparison moved it
by one code at tt the other way. This is the one figure for which the
tenth-of-margin showing is not made, and the option is kept in the track
deck all the same, because it halves the three track runs, which took 99 of
the 351 CPU-minutes of the CI run of e41cf22. A repeat at ff_hot with both
options and the Sparse solver in place of KLU read the same error and 0.3 mV
less headroom.

Truncation tolerance of 14
--------------------------

With ``xtrtol=7``, short sine records at tt of the former flip-flops (commit
23cb5f7) took 74 to 76 time points a clock and about 5.4 Newton iterations a
point, and spent 75% of their time loading the matrix (``rusage`` of scratch
copies of the run deck, 105 and 165 clocks). Four copies of the 105-clock
record side by side compared options: ``xtrtol=14`` and ``reltol=2e-3`` each cut the time
points by 20% and the CPU time by 12 to 14%, while ``method=gear`` added 36%
to the points. Replacing the test logic by tied outputs, which the benches may
not do, saved 4% of the points and 10% of the time side by side (14% of the
points in a 165-clock pair run one after the other), so the co-simulation
itself is not the main cost.

``reltol`` also loosens the convergence test of every Newton iteration,
while ``xtrtol`` only scales the truncation error estimate, so ``xtrtol=14``
was tried. Two sets of runs checked it on the
present design: ``signoff sim signoff/puffer.toml sine track testmode`` as
committed with ``xtrtol=7`` (set A), and the same benches from copies of the
decks with ``xtrtol=14`` (set B, a scratch configuration). Both sets ran at
once, fourteen runs on eight cores, qcore extracted.

.. list-table:: Figures with xtrtol 7 and 14, present design, qcore extracted
   :header-rows: 1

   * - Figure
     - Tenth of its margin
     - Set A, ``xtrtol=7``
     - Set B, ``xtrtol=14``
   * - SNDR at tt, dB
     - 1.54
     - 77.37
     - 76.65
   * - Power at tt, mW
     - 0.34
     - 2.105
     - 2.105
   * - DC tracking error tt, ss_cold, ff_hot, % FS
     - 0.10, 0.06, 0.10
     - 0, 0.39, 0
     - 0, 0.39, 0
   * - Integrator headroom tt, ss_cold, ff_hot, mV
     - 46, 27, 43
     - 707.1, 524.0, 676.6
     - 682.2, 523.3, 678.1
   * - Test-mode counts above and below, every corner
     - none (must not move)
     - 256, 0
     - 256, 0

Every figure moved by less than a tenth of its margin; the largest move was
the headroom at tt, 25 mV against 46 mV. The tracking error did not move at
any corner. HD2 and HD3, which carry no limit, read -78.9 and -82.2 dBc in
set A and -78.5 and -79.2 dBc in set B. The trip points of the test-mode
search decks, which hold no XSPICE instance, came out equal to the last
digit. Set A took 7686 s of user time and its sine run 43.7 minutes of wall
time; set B took 6252 s and 34.9 minutes, 19% and 20% less.

The sine record at ss_cold, which no CI row reads but doc/corners.rst keeps,
did not hold. ``make sine-corners`` with ``xtrtol=14`` (commit ed1811f) read
69.41 dB with HD2 at -71.5 dBc at ss_cold, and the same run from a copy of
the deck with ``xtrtol=7`` (scratch configuration, commit ed1811f) read
73.21 dB with HD2 at -76.2 dBc: 3.8 dB, more than a tenth of the 11.2 dB
margin. A third record at ss_cold with ``xtrtol=14`` on the schematic of
qcore read 73.12 dB. So the sine deck keeps ``xtrtol=7``, while the track and
testmode decks, whose figures held at all three corners in the sets above,
keep ``xtrtol=14``.

The same two sets also show the DAC flip-flops with shared clock phases
(doc/dacs.rst) on the modulator at every corner: against the CI run of
b2f91fa (former flip-flops, ``xtrtol=7``) set A reads SNDR 77.4 against
75.2 dB, 2.105 against 2.11 mW, headroom 707, 524 and 677 against 708, 523
and 668 mV, and the tracking error at ss_cold one code higher, 0.39% FS as
in the CI run of e41cf22.

Offset trip search
------------------

sa_offset now finds both trip points on coarse ramps of 12 clocks (4 mV steps
of x2), then reads them from fine ramps of 16 clocks (0.5 mV steps) centred
half a coarse step below the first input that tripped, 72 clocks in all
against 166 for the former 80-clock ramps with their 0.6 mV steps. Thirty
samples at each corner (``signoff sim signoff/puffer.toml sa_offset``,
extracted core) read upper and lower sigma of 4.70 and 4.80 mV at tt, 4.44
and 4.60 mV at ss_cold and 5.45 and 5.44 mV at ff_hot, against 4.71 and 4.74,
4.41 and 4.69, and 5.44 and 5.37 mV in the CI run of e41cf22. The lower
sigma at ff_hot moved by 0.07 mV, a little more than a tenth of its margin
(0.063 mV). The search changes no simulator option, and its fine step at the
quantizer, 0.44 mV, is finer than the former 0.52 mV. In ten samples
at tt an earlier version of the search (its jumps in the quarter clock after
an edge) moved single samples by 0.25 mV rms against the former ramps, about
the step of either search. The largest move, 0.64 mV, came from a decision of
the former bench read during the jump between its ramps
(doc/design_notes.rst). In the CI run of b2f91fa a sample took 20 s of wall
time on average with seven others beside it, against 49 s in the CI run of
e41cf22.

Merged extraction of the core
-----------------------------

Drawn, qcore holds 136 transistors against 104 on its schematic: each device
of a common-centroid pair is two halves, and eight dummies have every
terminal on ``vss``. ``make layout`` now writes the project's own extraction,
flattened, with the dummies dropped and the halves merged
(doc/qcore_layout.rst), and ``signoff/puffer.toml`` simulates it. It is not
a simulator option: it holds the same devices, wiring and 444.8 fF of
capacitance as signoff's extraction in fewer instances.

.. list-table:: The same runs on signoff's extraction and on the merged one, tt
   :header-rows: 1

   * - Run
     - signoff's extraction
     - merged extraction
   * - 257-clock sine record, two runs side by side and nothing else, CPU (s)
     - 194.6 (0.757 a clock)
     - 168.0 (0.654 a clock)
   * - sa_delay, trip points upper and lower (mV)
     - 86.31, -81.09
     - 86.32, -81.09
   * - sa_delay, decision delay at 5 mV (ns)
     - 1.877
     - 1.878

The short records ran from a copy of the sine deck with a 192-clock record
(scratch configurations, commit 5824e22 and its merged extraction) and read
the same supply current to 0.03%. The merged netlist cut their CPU time by
14%.

The whole sine run alone on the merged extraction (``signoff sim
signoff/puffer.toml sine --corner tt``, the netlist of commit 951e876) took
1575 s of user time, 0.745 s a clock, and read 74.91 dB, HD2 -79.9 dBc, HD3
-76.4 dBc and 2.105 mW. The CI run of 951e876 read 75.03 dB, -80.9 and
-76.0 dBc and 2.105 mW from the same deck and netlist. Against set A above
(signoff's extraction, 77.37 dB, -78.9 and -82.2 dBc) the SNDR fell by
2.3 to 2.5 dB and HD3 rose by about 6 dB, more than a tenth of the SNDR's
15.4 dB margin. The merged netlist changes no simulator option. Node by
node it holds the same junction areas and wiring as signoff's extraction; it
differs in how a node's area is split among its devices (by width here, by
each device's own diffusion there), in one device of two fingers where
signoff's has two of one, and in one mismatch draw a pair where signoff's has
two. This record has moved by similar amounts under small changes before:
75.21 and 77.20 dB in the first comparison above, and 75.77 dB in the CI run
of e41cf22. Every other figure of the CI run of 951e876 moved by less than a
tenth of its margin against the CI run of 29c58ef, except the tracking error
at ff_hot and the offsets, whose mismatch draws changed with the number of
devices:

.. list-table:: CI runs of 29c58ef (signoff's extraction) and 951e876 (merged extraction)
   :header-rows: 1

   * - Figure
     - 29c58ef
     - 951e876
   * - SNDR at tt, dB
     - 77.37
     - 75.03
   * - Power at tt, mW
     - 2.105
     - 2.105
   * - DC tracking error tt, ss_cold, ff_hot, % FS
     - 0, 0.39, 0
     - 0, 0.39, 0.39
   * - Integrator headroom tt, ss_cold, ff_hot, mV
     - 682, 523, 678
     - 717, 523, 678
   * - Offset sigma upper, tt, ss_cold, ff_hot, mV (30 samples)
     - 4.70, 4.44, 5.45
     - 5.04, 4.95, 5.46
   * - Offset sigma lower, tt, ss_cold, ff_hot, mV (30 samples)
     - 4.80, 4.60, 5.44
     - 4.74, 4.38, 5.34
   * - Decision delay tt, ss_cold, ff_hot, ns
     - 1.88, 2.84, 1.50
     - 1.88, 2.84, 1.50
   * - Trip points at tt, mV
     - 86.31, -81.09
     - 86.32, -81.09
   * - Test-mode counts above and below, every corner
     - 256, 0
     - 256, 0

The tracking error at ff_hot moved by one code of the 256-clock mean, its
resolution, and the headroom at tt by 35 mV against a tenth of its margin of
47 mV.

The sine record is not repeatable to the last decibel. The CI run of
ea0ae61, which changed only documents and the pending list, read 73.75 dB
and 2.105 mW from the same deck and netlist, against 75.03 and 74.91 dB in
the two runs above, and 2.105 mW. Every other figure of that run equals the
CI run of 951e876 to the fourth digit or better (the offsets at ss_cold moved
by less than 0.1 uV). So the SNDR of one transistor record scatters by
about 2.1 dB between runs from the same sources (73.75 to 75.83 dB in
three CI runs and one run alone), and part of the move against
set A is that scatter. The netlists of those runs were not byte for byte
equal: Magic writes the capacitors of the extracted core in another order in
each extraction (the GDS differs only in its date), which changes the order
of the matrix entries. Whether that order is what moves the record was not
checked.

Modulator clock
---------------

.. list-table:: CPU time of one modulator clock at tt
   :header-rows: 1

   * - Design
     - Run
     - Clocks
     - CPU (s)
     - CPU a clock (s)
   * - first modulator, schematic
     - sine
     - 2113
     - 1290
     - 0.61
   * - one flip-flop for each DAC element (12), schematic
     - sine, quiet machine
     - 2113
     - about 3600
     - 1.7
   * - one flip-flop for each DAC drive (4), qcore extracted
     - 273-clock record, three runs side by side
     - 273
     - 706
     - 2.59
   * - four flip-flops with their own clock inverters, ``xtrtol=7``, qcore extracted
     - 273-clock record, with no other run beside it
     - 273
     - 245
     - 0.90
   * - the same
     - CI sine of b2f91fa, with up to seven other runs beside it
     - 2113
     - 2735
     - 1.29
   * - shared clock phases and dynamic masters, ``xtrtol=14`` (not kept for the sine), qcore extracted
     - sine (``signoff sim signoff/puffer.toml sine --corner tt``, commit ed1811f), with no other run beside it
     - 2113
     - 1299
     - 0.61
   * - shared clock phases and dynamic masters, ``xtrtol=7``, qcore extracted (as delivered)
     - CI sine of 29c58ef, with up to seven other runs beside it for 20 of its 36 minutes
     - 2113
     - about 2135 (wall)
     - 1.01
   * - the same
     - sine (``signoff sim signoff/puffer.toml sine --corner tt``, commit 29c58ef), with no other run beside it
     - 2113
     - 2059
     - 0.97
   * - the same, on the merged extraction of qcore (as delivered)
     - sine (``signoff sim signoff/puffer.toml sine --corner tt``, netlist of commit 951e876), with no other run beside it
     - 2113
     - 1575
     - 0.745
   * - the same
     - CI sine of 951e876, with up to seven other runs beside it for 17 of its 33 minutes
     - 2113
     - about 1950 (wall)
     - 0.92

An earlier estimate put the schematic of the shared retiming at about 0.92 s
a clock and blamed the drawn core for the rise to 1.61 s. Side by side, a
145-clock record took 231 s on the schematic core and 270 s on the extracted
core, so the drawn core adds about 17% and the rest came from the truncation
tolerance above.

The user time of each sine run includes signoff's extraction of qcore. The
run with ``xtrtol=14`` read 76.65 dB and 2.105 mW, equal to set B above to the
last digit, and the delivered run 77.37 dB and 2.105 mW, equal to set A and to
the CI run. The two runs alone were taken 2.5 hours apart and differ by a
factor of 1.58, while sets A and B, side by side on the same machine, differ
by 1.25. Single runs on this machine have also varied by up to 40% for the
same work at other times, so a figure of one run alone is good to about a
quarter. By the ratio of sets A and B the delivered sine would take about
0.77 CPU s a clock on the machine state of the first run alone; as measured,
it took 0.97.

CI run
------

The CI run was ``bash .ci/run`` with CI=true and an empty HOME in a clean
clone of commit 951e876, with ``../shared`` beside it, on eight cores and
with nothing else running. It passed (exit 0): SIGNOFF PASS for qcore and
SIGNOFF OPEN for puffer, 15 of 22 spec items met and every failure on the
pending list. It took 36 minutes 30 seconds of wall time and 150.4
CPU-minutes (8927 s user and 95 s system, from ``/usr/bin/time -v``),
against 41 minutes 33 seconds and 162 CPU-minutes for the CI run of 29c58ef
on signoff's extraction. signoff/qcore.toml ran beside signoff/puffer.toml
at a lower scheduling priority (``nice -n 10``) and passed after about 14
minutes, its runs taking the cores that the modulator's left idle. The
puffer spec check took 2159 s. The offset samples ran from 0.5 to 3.9 minutes
after .ci/run started, at 17.3 s of wall time a sample on average against
27.5 s before, so the sine run started at minute 3.9 against 5.8. It took
32.5 minutes, the last 16 of them alone, and every other run had ended by
minute 21.

A second CI run, of commit ea0ae61 1 hour 44 minutes later, took 26 minutes 36
seconds of wall time and 109.3 CPU-minutes (6492 s user and 67 s system),
with the same design and the same figures except the sine record's SNDR
(above); that commit changed only documents and the pending list. Its sine
run started 2.6 minutes in and took 23.9 minutes, its testmode runs 9.5 to
10.5 minutes and its track runs 8.5 to 9.7 minutes. The machine ran the same
work in 27% less CPU time than an hour before, which is the spread that the
bars below must be read with.

A third CI run, of commit a5335cf (the netlist reader tidied with an
unchanged output, and documents), passed the same way: qcore SIGNOFF PASS,
puffer SIGNOFF OPEN with 15 of 22 items met and every failure on the pending
list. It took 27 minutes 22 seconds of wall time and 131.1 CPU-minutes
(7783 s user and 80 s system). Its sine run started 3.6 minutes in and took
23.7 minutes; a sample of the ngspice process every 10 s read 1406 CPU s
ten seconds or less before it ended, about 0.67 CPU s a clock with up to
seven runs beside it for part of the record. It read 75.83 dB and 2.104 mW.
Its testmode runs took 12.0 to 12.4 minutes and its track runs 10.3 to 11.2.

.. list-table:: Longest run of each bench in the CI run of 951e876
   :header-rows: 1

   * - Bench
     - Runs
     - Longest run, wall (min)
     - Its ``minutes``
     - In the CI run of 29c58ef (min)
   * - sine
     - 1 (tt)
     - 32.5
     - 90
     - 35.6
   * - testmode
     - 3
     - 14.6
     - 75
     - 14.9
   * - track
     - 3
     - 13.4
     - 45
     - 13.6
   * - sa_offset
     - 90 (30 samples at three corners)
     - 0.4 (17.3 s on average)
     - 30 (signoff's default)
     - 0.8 (27.5 s on average)
   * - sa_delay
     - 3, and 3 in signoff/qcore.toml
     - 1.4
     - 30
     - 1.8
   * - ota1_ac, int1_loop, int2_loop, startup
     - 3 each
     - under 0.1 (startup 0.11 at ss_cold with its five cases, on commit
       8c505a0)
     - 30
     - under 0.1

Each run is one thread, so its CPU time is close to its wall time.

Bars
----

.. list-table::
   :header-rows: 1

   * - Bar
     - Goal
     - Reached
   * - CPU a modulator clock at tt, with no other run beside it
     - at most 0.8 s
     - 0.745 s for the delivered sine on the merged extraction (``xtrtol=7``,
       netlist of commit 951e876), met; 0.97 s on signoff's extraction;
       about 0.67 s in the CI run of a5335cf, with other runs beside it
   * - whole .ci/run on 8 cores, wall
     - within 35 minutes
     - 36.5 minutes (CI run of 951e876), not met; 26.6 minutes in the CI
       run of ea0ae61, the same design 1 hour 44 minutes later, and 27.4
       minutes in the CI run of a5335cf
   * - whole .ci/run on 8 cores, CPU
     - within 150 CPU-minutes
     - 150.4 CPU-minutes (CI run of 951e876), not met by 0.4; 109.3 in the
       CI run of ea0ae61 and 131.1 in the CI run of a5335cf
   * - sa_offset, CPU a sample
     - at most 15 s
     - 14.8 s alone on signoff's extraction (four samples at tt one after
       another, ``signoff sim signoff/puffer.toml sa_offset --corner tt
       --samples 4 -j 1``, 59 s of ngspice time, 64 s of user time with the
       extraction), met alone; 11.8 CPU s a sample on the merged extraction
       with eight runs side by side (90 samples in 1059 s of user time,
       ``signoff sim signoff/puffer.toml sa_offset -j 8``); 17.3 s of wall
       time in the CI run of 951e876 beside up to fifteen runs
   * - testmode, CPU a corner
     - at most 15 minutes
     - 14.3 to 14.6 minutes with up to seven runs beside it (CI run of 951e876), met
   * - every bench's longest run under half its ``minutes``
     -
     - met: sine 32.5 of 90, testmode 14.6 of 75, track 13.4 of 45 minutes

The sine run sets the wall time: it starts after the offset samples and the
short benches, and other runs beside it slow it by about a quarter, 32.5
minutes in CI against 26.2 alone. On a machine of two cores the 150
CPU-minutes would take about 75 minutes of wall time. Since one of two CI
runs of the same design missed the wall and CPU bars, they stay on the
pending list with the figures of all three runs. Four attempts are recorded
above: the four shared flip-flops, the truncation tolerance (7 for the sine,
14 for track and testmode, 14 refused for the sine), the cheaper searches of
sa_offset and testmode, and the merged extraction. Further cost would come
from fewer time points in the sine record, whose truncation tolerance could
not be raised.
