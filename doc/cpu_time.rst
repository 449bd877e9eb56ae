CPU time
========

Every bench is a plain ngspice run on one thread, and the whole modulator
dominates. Its cost is the device evaluation of about 370 transistors (140 of
them in the extracted core) at each of about 60 time points a clock, with
about 5 Newton iterations at each.

Truncation tolerance under the test logic
-----------------------------------------

ngspice sets its truncation tolerance trtol to 1, against its default of 7,
whenever a circuit holds XSPICE instances. The modulator's test logic is an
Icarus co-simulation behind XSPICE bridges, so every modulator run took about
twice the time points that the default asks for. An inverter chain with one
digital instance that drives nothing showed it alone: 1004 time points with
the instance, 266 without it, and again 1004 without it at trtol=1 (scratch
decks, run without signoff's start-up file). The sine, track and testmode
decks first set ``xtrtol=7``, which restores the default, and now set
``xtrtol=14`` (next section). The testmode counting deck also skips devices
whose terminals did not move (``.options bypass=1``).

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
   * - ``xtrtol=7``, as delivered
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

With ``xtrtol=7`` a 105-clock sine record at tt still took 76 time points a
clock and 5.4 Newton iterations a point, 75% of its time in loading the
matrix (``rusage`` of a scratch copy of the run deck). Four copies side by
side compared options: ``xtrtol=14`` and ``reltol=2e-3`` each cut the time
points by 20% and the CPU time by 12 to 14%, while ``method=gear`` added 36%
to the points. Replacing the test logic by tied outputs, which the benches may
not do, saved only 4% of the points and 10% of the time, so the
co-simulation itself is not the cost.

``reltol`` also loosens the convergence test of every Newton iteration,
while ``xtrtol`` only scales the truncation error estimate, so the decks now
set ``xtrtol=14``. Two sets of runs checked it on the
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
   * - shared clock phases and dynamic masters, ``xtrtol=14``, qcore extracted (as delivered)
     - sine (``signoff sim signoff/puffer.toml sine --corner tt``, commit ed1811f), with no other run beside it
     - 2113
     - 1299
     - 0.61

An earlier estimate put the schematic of the shared retiming at about 0.92 s
a clock and blamed the drawn core for the rise to 1.61 s. Side by side, a
145-clock record took 231 s on the schematic core and 270 s on the extracted
core, so the drawn core adds about 17% and the rest came from the truncation
tolerance above.

The user time of the delivered sine run includes signoff's extraction of
qcore; ngspice itself ran for 1306 s of wall time at 99% of a core. It read
76.65 dB and 2.105 mW, equal to set B above to the last digit.

CI run
------

The CI run was ``bash .ci/run`` with CI=true and an empty HOME in a clean
clone of commit b2f91fa, with ``../shared`` beside it, on eight cores with
nothing else running. It passed (exit 0): SIGNOFF PASS for qcore and SIGNOFF
OPEN for puffer, 15 of 22 spec items met and every failure on the pending
list. It took 53 minutes 23 seconds of wall time and 217 CPU-minutes (12910 s
user and 118 s system, from ``/usr/bin/time -v``), against 78 minutes and 351
CPU-minutes for the CI run of e41cf22. signoff/qcore.toml took about 4
minutes. The puffer spec check took 2975 s, and its sine run started 7.7
minutes into it, after the offset samples, and ended last. The run of commit
1162bd2 before it failed on three offset samples at ss_cold
(doc/design_notes.rst) and took 58 minutes and 252 CPU-minutes, without
``bypass=1`` in the counting deck.

.. list-table:: Longest run of each bench in the CI run of b2f91fa
   :header-rows: 1

   * - Bench
     - Runs
     - Longest run, wall (min)
     - Its ``minutes``
     - In the CI run of e41cf22 (min)
   * - sine
     - 1 (tt)
     - 46
     - 90
     - 65
   * - testmode
     - 3
     - 25
     - 75
     - 40
   * - track
     - 3
     - 22
     - 45
     - 33
   * - sa_offset
     - 90 (30 samples at three corners)
     - 0.4
     - 30 (signoff's default)
     - 0.9
   * - sa_delay
     - 3, and 3 in signoff/qcore.toml
     - 1.9
     - 30
     - 1.9
   * - ota1_ac, int1_loop, int2_loop, startup
     - 3 each
     - under 0.1
     - 30
     - under 0.1

Each run is one thread, so its CPU time is close to its wall time. With
seven or eight runs side by side each runs slower than alone, and the sine
run read 1.29 CPU s a clock there. An offset sample took 20 s on average.

Bars
----

.. list-table::
   :header-rows: 1

   * - Bar
     - Goal
     - Reached
   * - CPU a modulator clock at tt, with no other run beside it
     - at most 0.8 s
     - 0.90 s (273-clock record, 245 s user), not met
   * - whole .ci/run on 8 cores, wall
     - within 35 minutes
     - 53 minutes (CI run of b2f91fa), not met
   * - whole .ci/run on 8 cores, CPU
     - within 150 CPU-minutes
     - 217 CPU-minutes (CI run of b2f91fa), not met
   * - sa_offset, CPU a sample
     - at most 15 s
     - about 20 s with seven runs beside it (CI run of b2f91fa), not met
   * - testmode, CPU a corner
     - at most 15 minutes
     - about 25 minutes with seven runs beside it (CI run of b2f91fa), not met
   * - every bench's longest run under half its ``minutes``
     -
     - met by testmode (25 of 75) and track (22 of 45), not by sine (46 of 90 minutes)

On a machine of two cores the 217 CPU-minutes would take about 110 minutes of
wall time, less if each run goes faster with fewer beside it, as the
273-clock record did alone (0.90 against 1.29 CPU s a clock). The next steps
for cost are fewer devices that switch every clock (smaller flip-flops in
the DAC retiming and dac_rotate) and a shorter counting frame in the
test-mode bench.
