DAC switches and test logic
===========================

Design
------

The DACs take the held decisions of ``qcore`` (``upper_held``,
``lower_held``). These are valid from the decision until the next rising edge
of ``clk``, so they are stable around the rising edge of ``clkb``. Each DAC has
two unit elements per side, and there are four distinct element drives: the two
rotated drives of DAC1 (ea and eb) and the upper and lower drives that DAC2 and
the compensation DAC share. Each drive is gated with ``hold`` and retimed once,
by a ``dac_retime`` flip-flop on the rising edge of ``clkb``. The flip-flop
gives its drive in both polarities, and every element node has its own
``dac_switch``, which is one inverter driving the gates of a PMOS to VREFP and
an NMOS to VREFN. No code-dependent gate lies after the edge, and every
element node sees the same stages from ``clkb``: two clock inverters, a slave
latch, its output inverter, the switch driver and the switch.

.. list-table:: Element wiring in ``dac1`` and ``dac_fixed``
   :header-rows: 1

   * - Node
     - Drive (dac1)
     - Drive (dac_fixed)
     - Switch input, high for VREFP
     - Level in hold
   * - ep1
     - ea
     - upper
     - drive inverted
     - VREFP
   * - en1
     - ea
     - upper
     - drive
     - VREFN
   * - ep2
     - eb
     - lower
     - drive inverted
     - VREFN
   * - en2
     - eb
     - lower
     - drive
     - VREFP

While ``hold`` is high the gate ahead of each flip-flop forces the code-zero
state (ea and upper low, eb and lower high), so every element goes to its
level in the table from the next ``clkb`` edge, one element of each side at
VREFP and one at VREFN. The gates are a NOR with ``hold`` (``hold_nor``) or a
NAND with its complement (``hold_nand``), whichever gives the wanted polarity
without an extra inverter. A NAND output is retimed with the flip-flop outputs
swapped, because both polarities come out together.

``dac_retime`` has a static master latch and two equal dynamic slave latches,
one fed from each side of the master. Both slaves open on the same edge and
their inputs have settled half a clock earlier, so both polarities of a drive
change together. The slaves have no keeper because they hold for only half a
clock. ``ck_n`` and ``ck`` are made locally from ``clkb`` by two inverters.
The 10 um PMOS of the slave output inverter sets the rise of q against its
fall, and the driver in ``dac_switch`` (3.1 um NMOS, 8 um PMOS) sets the fall
of the switch gate against its rise. An element node rises through the PMOS
when the gate falls and falls through the NMOS when the gate rises. The PMOS
passes 1.4 V with a gate drive that VREFP sets, while the gate drive of the
NMOS at 0.4 V falls with the supply, so the NMOS is 12 um wide to keep the
fall with the rise at ss_cold. A transmission gate would add nothing here,
because the NMOS of a gate at 1.4 V and the PMOS of a gate at 0.4 V would see
only about 0.4 V of gate drive.

Each flip-flop output feeds one switch driver in DAC1 and two (one in each
DAC) for the shared drives, with 5 fF and 10 fF of estimated wire. The DAC1
nodes therefore switch about 20 ps before those of DAC2 and the compensation
DAC at every corner. That offset does not depend on the code.

``dac_rotate`` computes ``ea_b = not (upper or (lower and pair))`` and
``eb_b = not (upper or (lower and not pair))``. For a thermometer code this
gives ea from ``lower`` and eb from ``upper`` while ``pair`` is high, and the
other way round while it is low. Its pair flip-flop takes ``pair xor zero``
on the same ``clkb`` edge, where ``zero`` marks a code 0 that is being sent,
and is cleared while ``hold`` is high. The element pair thus alternates after
every code 0. The pair flip-flop has the same static master and one dynamic
slave, with ``clkb`` itself on the gates where ``dac_retime`` uses ``ck``.

A new ``pair`` reaches the master of the DAC1 flip-flops through the pair
slave, its output inverter, the AOI gate and the hold gate, four stages after
``clkb``. That master closes when ``ck`` rises, two inverter delays after
``clkb``. That difference is the hold margin of the rotation path. Keep it
when the cells are drawn, and never buffer ``clkb`` into one flip-flop alone.

A decision that is still moving at the ``clkb`` edge could be taken
differently by the four flip-flops, so the held decisions must settle before
``clkb`` at every corner. The least setup seen is given in the results below.

.. list-table:: Ports of the DAC cells
   :header-rows: 1

   * - Cell
     - Port
     - Direction
     - Function
   * - ``dac_retime``
     - d
     - in
     - gated drive
   * - 
     - clkb
     - in
     - retiming clock, rising edge
   * - 
     - q, q_b
     - out
     - retimed drive and its complement, changing together
   * - ``dac_switch``
     - d
     - in
     - high connects ``out`` to VREFP, low to VREFN
   * - 
     - out
     - out
     - element node
   * - 
     - vrefp, vrefn
     - inout
     - references
   * - ``dac_rotate``
     - clkb, upper, lower, hold
     - in
     - clock, held decisions, hold
   * - 
     - ea_b, eb_b
     - out
     - rotated drives of DAC1, inverted
   * - ``dac1``
     - clkb, upper, lower, hold
     - in
     - clock, held decisions, hold
   * - 
     - ep1, ep2, en1, en2
     - out
     - element nodes
   * - ``dac_fixed_drive``
     - clkb, upper, lower, hold
     - in
     - clock, held decisions, hold
   * - 
     - qu, qu_b, ql, ql_b
     - out
     - retimed upper and lower drives, shared by DAC2 and the compensation DAC
   * - ``dac_fixed``
     - qu, qu_b, ql, ql_b
     - in
     - retimed drives from ``dac_fixed_drive``
   * - 
     - ep1, ep2, en1, en2
     - out
     - element nodes

Every cell also has ``vdd`` and ``vss``, and ``dac1`` and ``dac_fixed`` have
``vrefp`` and ``vrefn``. ``dac1`` keeps its ports. ``dac_fixed`` now takes
the retimed drives instead of ``clkb``, the decisions and ``hold``, and
``modulator`` places one ``dac_fixed_drive`` for both fixed DACs.

``clock_inverter`` makes ``clkb`` from ``clk`` with three tapered stages for
the five flip-flops and 30 fF of estimated wire.

Results
-------

The figures come from the whole modulator on transistors (schematic), with
the sine bench shortened to 16 settling and 256 recorded clocks and every
element node written by ``wrdata``. The delay runs from ``clkb`` crossing half
the supply to the element node crossing 0.9 V, over every code step in the
record. The spread is the largest difference for one node between any two of
its crossings, rising or falling. The setup is the least time from the last
crossing of ``upper_held`` or ``lower_held`` at half the supply to the next
``clkb`` edge. That deck and its scratch configuration are not part of the
project. In every run each DAC1 code 0 used the other element pair, the three
DACs showed the same code after every edge, and hold left ep1 and en2 at
VREFP and ep2 and en1 at VREFN.

.. list-table:: ``clkb`` to element node delay, short sine record (schematic)
   :header-rows: 1

   * - Corner
     - Delay (ps)
     - Largest spread on one node (ps)
     - Least setup of the held decisions (ns)
   * - tt
     - 264 to 299
     - 14
     - 6.46
   * - ss_cold
     - 389 to 438
     - 24 (DAC1), 19 (others)
     - 6.13, and one decision 0.45 ns late
   * - ff_hot
     - 200 to 233
     - 16
     - 6.59

Within each corner the DAC1 nodes switch about 20 ps before the others (at
tt 264 to 277 ps against 285 to 299 ps), as explained above. Every node
rises later than it falls at tt (10 to 14 ps) and ff_hot (12 to 16 ps) and
earlier at ss_cold (13 to 24 ps), so the DAC1 nodes miss the 20 ps goal at
ss_cold. In the tt run the ``clkb`` of the DACs led the ``clkb`` of ``qcore``
by 47 to 49 ps.

In the ss_cold record one ``lower_held`` decision came 8.4 ns after its
``clk`` edge, 0.45 ns after the ``clkb`` edge, where a decision normally
comes 1 to 2 ns after ``clk``. All four flip-flops took the previous level,
so the three DACs still agreed. The setup given for ss_cold leaves that
decision out.

An on-resistance deck drives one ``dac_retime`` and two ``dac_switch``
instances, each into a 120 kOhm DAC1 element to 0.9 V, and reads the drop
across each switch after four clocks. It gave 292 and 101 Ohm at tt, 347 and
127 Ohm at ss_cold and 246 and 110 Ohm at ff_hot (to VREFP and to VREFN). The
PMOS side is the same as with the transmission gates (293, 348 and 246 Ohm),
which shows that the NMOS of those gates added nothing at 1.4 V.

.. list-table:: CPU time of the 273-clock record at tt, run side by side
   :header-rows: 1

   * - Design
     - User time (s)
     - Time points
     - CPU s a clock
   * - one flip-flop for each element (12)
     - 1076
     - 34914
     - 3.94
   * - one flip-flop for each drive (4)
     - 582
     - 38657
     - 2.13

Both runs shared the machine with about ten other simulations, which more
than doubles the time of each (3.94 against 1.7 CPU s a clock for the same
design). The ratio, 0.54, applied to the 1.7 CPU s a clock measured before on
a quiet machine gives about 0.92 CPU s a clock, above the 0.8 CPU s goal. The cost
follows the transistor count times the time points. The DACs went from about
610 to 198 transistors, while the rest of the modulator keeps about 180, and
the record needs 11% more time points than before.

The track bench at ss_cold (``signoff sim signoff/puffer.toml track --corner
ss_cold``, schematic) met both rows with the new DACs: a tracking error of
0.39% of full scale (at most 1%) and 528 mV of headroom (at least 250 mV).

Problems met in the shared retiming
-----------------------------------

.. list-table::
   :header-rows: 1

   * - Failure
     - Cause
     - Fix
   * - With a 2/4 um slave output inverter and minimum master inverters, q_b
       fell 28 ps later than it rose at tt, and the nodes it drove had 30 ps
       of spread, while q was balanced.
     - Each slave shares its charge with the master node that feeds it as it
       opens. The heavy slave pulled ``master_b``, which sits inside the
       master loop, more than ``master_back``.
     - Master inverters of 1.26/3.78 um.
   * - With ``clkb`` itself on the slave NMOS and only ``ck_n`` made locally,
       the element nodes spread by 52 to 74 ps at ss_cold (5 ps at tt).
     - The slave PMOS opened an inverter delay after the NMOS, so q fell
       later than it rose, and the switch added its own fall delay at
       ss_cold.
     - ``ck`` from a second local inverter, so that the PMOS opens first, as
       in the old flip-flop. Then the flip-flop offsets part of the switch.
   * - With a 4.5 um switch NMOS the element nodes fell 37 ps later than they
       rose at ss_cold, against 0 at tt.
     - The NMOS passes 0.4 V with a gate drive that falls with the supply,
       while the PMOS sees VREFP at its source.
     - A 12 um NMOS. The spread then moves by about 30 ps between tt and
       ss_cold, and the q and driver sizes centre it.
   * - In the short ss_cold record the DAC1 nodes spread by 24 ps, against
       16 to 18 ps in the DAC-level deck.
     - The rise against the fall of a node moves by about 35 ps from tt to
       ss_cold, and the modulator adds a few ps to the DAC-level figure.
     - Open. Sizing only centres the balance between the corners.
   * - A DAC-level deck with a 10 ps transient step took 6 minutes for 32
       clocks.
     - ngspice limits its step to the given step when no maximum is given.
     - Block decks use a 1 ns step like the modulator (which uses period/8)
       and read crossings from the raw time points.

Problems met in the element retiming
------------------------------------

.. list-table::
   :header-rows: 1

   * - Failure
     - Cause
     - Fix
   * - With a 4 um PMOS in the last driver stage, every element node fell 15
       to 19 ps later than it rose (tt, rising at 320 to 324 ps, falling at
       339 to 340 ps).
     - The rising gate edge that turns on the NMOS was slower than the
       falling edge that turns on the PMOS.
     - The driver PMOS was widened to 6.5 um, which leaves 1 to 5 ps at tt.
   * - The DAC-level deck stopped with "Timestep too small" at 23.4375 ns.
     - The same ngspice failure as in the delay deck, here with a 5 ps step.
     - A 10 ps step ran, but took 9 minutes for 48 clocks. The deck now uses
       a 100 ps step with a 25 ps maximum step, which still stops at
       492.1875 ns at ss_cold and ff_hot.
   * - With a 100 ps step and no maximum step, crossings of one node in one
       direction scattered by up to 25 ps at ss_cold.
     - Linear interpolation between widely spaced time points.
     - Limit the step to 25 ps in block decks. The modulator deck resolves
       its edges by itself (within 1 ps for one node and direction).


Test logic
----------

``rtl/test_ctrl.sv`` holds ``test_ctrl`` and a wrapper ``test_ctrl_cosim``
with one input vector (clk, rst_n, test_en, upper, lower, most significant
first) and one output vector (loop_open, test_sel, tdo, tvalid). ``make
cosim`` compiles the wrapper as the only top module.

Each record is 32 settling clocks, 256 counting clocks and 18 shift clocks,
and the records repeat while ``test_en`` stays high. ``tdo`` and ``tvalid``
change on the rising edge of ``clk``, so you should sample ``tdo`` on the
falling edge. The first bit is the most significant bit of the upper count.

``spice/test_logic.spice`` senses its inputs at half the supply and drives its
outputs with 100 ps edges. The model names the compiled file as
``$ROOT/build/cosim/test_ctrl.vvp``. The sign-off runner copies that file into
the run folder and rewrites the path, so decks work from any run folder. Plain
ngspice does not expand ``$ROOT`` (it reads ``$root/...`` and fails), so
``tests/test_test_logic.py`` inlines the includes and substitutes the project
root before it runs ``tests/cases/test_logic_smoke.sp``.

Problems met before the retiming
--------------------------------

.. list-table::
   :header-rows: 1

   * - Failure
     - Cause
     - Fix
   * - ngspice stopped with "Timestep too small" on ``vss#branch`` at a source
       edge (23.3875 ns, 39.2125 ns).
     - Seen only with a transient step of 5 ps and an edge at an odd multiple
       of 2.5 ps. The same decks ran with steps of 1, 2, 2.5, 3, 7 and 10 ps.
     - The delay deck uses a 10 ps step. Half-period clock edges fall on such
       times, so any deck can meet this.
   * - ``let flag = a > b`` in ``.control`` set the flag to ``a`` and wrote a
       file named ``b``.
     - ``>`` is taken as output redirection.
     - Use ``gt``.
   * - A d_cosim path given relative to the project root was not found.
     - Decks run in their own folder, and plain ngspice does not expand
       environment variables.
     - Write ``$ROOT/build/cosim/test_ctrl.vvp``. The sign-off runner
       resolves it, and the pytest substitutes it.
   * - The first ``dac1`` cut took 355 ps at tt and 560 ps at ss_cold.
     - Five gate stages, with a weak two-stack NOR driving the switch inputs.
     - The NAND in ``dac_switch`` drives the switch gates directly, and the
       rotation gates were widened (336 ps and 521 ps).
