CPU time
========

Every bench is a plain ngspice run on one thread, and the whole modulator
dominates. Its cost is the device evaluation of about 560 transistors at each
of about 150 accepted time points a clock, with about five Newton iterations
at each.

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
   * - one flip-flop for each DAC drive (4), schematic
     - 273-clock record, beside the design above on a loaded machine
     - 273
     - 582 against 1076
     - about 0.92 (0.54 of 1.7)
   * - as delivered, qcore extracted
     - 273-clock record, with one other run on the eight cores
     - 273
     - 439
     - 1.61
   * - as delivered, qcore extracted
     - CI sine, with up to seven other runs beside it
     - 2113
     - 3863
     - 1.83

The goal was at most 0.8 CPU s a clock. The shared retiming of the DACs cut
the schematic's cost to about 0.92 s, and the drawn core, which the models
configuration now simulates, brought it back to 1.61 s. Its extraction adds
350 capacitors and 28 devices (dummies and split fingers) to the 112 of the
schematic, and the 273-clock run rejected 14154 of its 54556 time points. The
cost of the extracted core has not been cut yet. Its dummies, whose terminals
all sit at ground, are evaluated at every time point like any other device.

CI run
------

The CI run was ``bash .ci/run`` with CI=true and an empty HOME in a clean
clone of the commit that added the trip-point row to the pending list, with
``../shared`` beside it, on eight cores with nothing else running. It passed
(exit 0): SIGNOFF PASS for qcore and SIGNOFF OPEN for puffer, 15 of 22 spec
items met and every failure on the pending list. It took 78 minutes 22
seconds of wall time and 351 CPU-minutes (20923 s user and 141 s system, from
``/usr/bin/time -v``). signoff/qcore.toml took about 3 minutes, its DRC 10 s,
LVS 3 s, extraction 3 s, its delay row 92 s and its fault 85 s. The spec check
of signoff/puffer.toml took 4487 s of wall time, and the sine run at tt was
its last run by 25 minutes.

.. list-table:: Longest run of each bench in that CI run
   :header-rows: 1

   * - Bench
     - Runs
     - Longest run, wall (min)
     - Its ``minutes``
     - CPU of the longest run (min)
   * - sine
     - 1 (tt)
     - 64
     - 90
     - 64
   * - testmode
     - 3
     - 40
     - 75
     - 39
   * - track
     - 3
     - 33
     - 45
     - 33
   * - sa_offset
     - 90 (30 samples at three corners)
     - 1.0
     - 30 (signoff's default)
     - under 1
   * - sa_delay
     - 3, and 3 in signoff/qcore.toml
     - 1.9
     - 30
     - under 2
   * - ota1_ac, int1_loop, int2_loop, startup
     - 3 each
     - under 0.1
     - 30
     - under 0.1
   * - fault half_miller_capacitor (int1_loop)
     - 3
     - under 0.1
     - 30
     - under 0.1
   * - signoff/qcore.toml (drc, lvs, pex, sa_delay, fault long_latch_output)
     - one configuration
     - 3.2 in all
     - 30
     - about 6 in all

The wall times come from the time stamps of each run folder in
build/signoff/puffer/spec, and the CPU times from ``ps`` read every 15 s
during the run. A sa_offset sample on the extracted core took about 50 s of
wall time with eight runs side by side, and 38 CPU s a sample in an earlier
30-sample run at ff_hot, against the 15 CPU s goal. The test-mode trip search
on the quantizer level took about 30 s a corner. The counting run of the four
levels on the whole modulator (1328 clocks) is what costs.

Bars
----

.. list-table::
   :header-rows: 1

   * - Bar
     - Goal
     - Reached
   * - CPU a modulator clock at tt
     - at most 0.8 s
     - 1.61 s, not met
   * - whole .ci/run on 8 cores, wall
     - within 35 minutes
     - 78 minutes, not met
   * - whole .ci/run on 8 cores, CPU
     - within 150 CPU-minutes
     - 351 CPU-minutes, not met
   * - sa_offset, CPU a sample
     - at most 15 s
     - about 38 s on the extracted core, not met
   * - testmode, CPU a corner
     - at most 15 minutes
     - 39 minutes, not met
   * - every bench's longest run under half its ``minutes``
     -
     - not met: sine 64 of 90, testmode 40 of 75 and track 33 of 45 minutes

On a 2-core machine the same work would take about four times the wall time
of the 8-core run, which does not fit CI's two hours. The next steps for
cost are the extracted core (dummies left out of the extraction where the kit
allows, and fewer coupling capacitors on quiet nets) and a cheaper counting
run in the test-mode bench.
