DAC switches and test logic
===========================

Design
------

The DACs take the captured decisions of ``qcore`` (``upper_captured``,
``lower_captured`` and their complements), which the decision capture holds
from the falling edge of ``clk`` until the next rising edge. Each DAC has
two unit elements per side, and there are four distinct element drives: the two
rotated drives of DAC1 (ea and eb) and the upper and lower drives that DAC2 and
the compensation DAC share. Each drive is computed with ``hold`` in one gate
and retimed once, by a ``dac_retime`` flip-flop on the rising edge of
``clkb``. The flip-flop
gives its drive in both polarities, and every element node has its own
``dac_switch``, which is one inverter driving the gates of a PMOS to VREFP and
an NMOS to VREFN. No code-dependent gate lies after the edge, and every
element node sees the same stages from ``clkb``: a slave latch, its output
inverter, the switch driver and the switch.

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
VREFP and one at VREFN. The fixed drives pass a NAND with the complement of
``hold`` (``hold_nand``), upper from ``upper_captured`` and lower from
``lower_captured_b``, and the DAC1 drives an AOI gate in ``dac_rotate``. Where
a gate gives the inverted drive, the flip-flop outputs are swapped, because
both polarities come out together.

``dac_retime`` has a dynamic master latch and two equal dynamic slave latches,
one fed from each side of the master. Both slaves open on the same edge and
their inputs have settled half a clock earlier, so both polarities of a drive
change together. No latch has a keeper, because each holds for only half a
clock of the running 64 MHz clock; the modulator is not meant to work with
its clock stopped. The two clock phases come from ``retime_clock``, once
for all seven flip-flops (the four ``dac_retime``, the pair flip-flop and the
two output flip-flops of ``qcore``), and ``clkb_n`` leads ``clkb`` by one
stage. The slave PMOS therefore opens
before the slave NMOS, which keeps q rising with its fall (see the problems
below). A true single-phase flip-flop would need no clock
phases at all, but it gives one polarity from one latch chain, so each drive
would need two chains to change both polarities together; the flip-flop here
takes 14 transistors, against 20 with its own clock inverters and a static
master.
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

``dac_rotate`` makes both DAC1 drives with ``hold`` in one AOI gate each,
``ea_b = not ((upper and hold_b) or (lower and pair_h))`` and
``eb = not ((lower_b and hold_b) or (upper_b and pair_h))``, where
``pair_h`` is ``pair`` cleared in hold. For a thermometer code this gives ea
from ``lower`` and eb from ``upper`` while ``pair`` is high, and the other
way round while it is low. Its pair flip-flop takes ``pair xor zero`` on the
same ``clkb`` edge, where ``zero`` marks a code 0 that is being sent, and is
cleared while ``hold`` is high. ``zero`` and its complement each come from
one gate on both polarities of the capture, and they steer a transmission-gate
mux between ``pair_h`` and ``pair_bh`` (the complement cleared in hold). The
element pair thus alternates after every code 0. The pair flip-flop has the
same dynamic master and one dynamic slave on the same two phases.

A new ``pair`` reaches the master of the DAC1 flip-flops through the pair
slave, its output inverter, the NOR that clears it in hold and the AOI gate,
and its own master through the slave, the inverter, the NOR and the mux. The
pair slave starts to pass it when ``clkb_n`` falls, and the masters close
fully when ``clkb`` rises one stage later, so the hold margin of the rotation
path is the delay of those gates less one clock stage. Keep it when the
cells are drawn: take both phases from ``retime_clock`` for every
flip-flop, and never buffer them into one flip-flop alone.

A decision that is still moving when a master closes could be taken
differently by the flip-flops. The decision capture in ``qcore`` holds every
decision still from the falling edge of ``clkc``, a delay D before ``clkb``
rises, so that no consumer can see it change. doc/quantizer.rst describes the
capture and ``retime_clock``.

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
     - clkb, clkb_n
     - in
     - retiming clock phases from ``retime_clock``, rising edge of clkb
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
     - clkb, clkb_n, upper, upper_b, lower, lower_b, hold
     - in
     - clock phases, captured decisions in both polarities, hold
   * - 
     - ea_b, eb
     - out
     - rotated drives of DAC1 with hold, ea inverted
   * - ``dac1``
     - clkb, clkb_n, upper, upper_b, lower, lower_b, hold
     - in
     - clock phases, captured decisions in both polarities, hold
   * - 
     - ep1, ep2, en1, en2
     - out
     - element nodes
   * - ``dac_fixed_drive``
     - clkb, clkb_n, upper, lower_b, hold
     - in
     - clock phases, captured decisions, hold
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
``vrefp`` and ``vrefn``. ``dac_fixed`` takes the retimed drives, and
``modulator`` places one ``dac_fixed_drive`` for both fixed DACs.

``retime_clock`` drives 27 um of flip-flop gates and 30 fF of estimated wire
on ``clkb_n``, and 15 um of gates and 40 fF on ``clkb``. The master input
gates of ``dac_retime`` are twice the minimum (0.84 um NMOS, 1.68 um PMOS),
so that a drive that changes late settles the heavy master node before
``clkb``.

Results
-------

The decision-path bench (``benches/decision_path.py``) drives the quantizer,
``retime_clock`` and the three DACs, each element into its resistor, with the
sense amplifiers on a clock of their own, so that each held edge arrives at
a chosen time against clkb. In CI it sweeps every code step with the element
pair low and high in 200 ps steps from before the capture closes to 1 ns
after clkb, and in 20 ps steps within 40 ps of where the capture balances
(0.21 ns before it closes), so that the bisection starts from a 20 ps
bracket. It then bisects
each step onto the capture's balance to 0.1 ps and runs every case there. It
reads the codes of the three DACs' element nodes and of the output 1 ns after
each clkb. D runs from clkc falling to clkb rising, the DAC delay from clk
falling to an element node crossing 0.9 V, and the setup slack is the least
time from the last move of a flip-flop master to clkb. The table gives the
decision-path runs of the CI run of ``make check`` on c5cbbb8 (qcore
extracted, the other cells schematic).

.. list-table:: Decision path, qcore extracted
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - D, clkc fall to clkb rise (ns)
     - 1.40
     - 2.04
     - 1.09
   * - DAC delay, mean (ns)
     - 1.80
     - 2.59
     - 1.41
   * - DAC delay spread over nodes and codes (ps)
     - 99
     - 121
     - 91
   * - Capture resolution at the balance, after clkc falls (ns)
     - 0.60
     - 1.14
     - 0.31
   * - Setup slack (ns)
     - 0.80
     - 0.90
     - 0.51
   * - Split clocks, element nodes mid-swing
     - 0, 0
     - 0, 0
     - 0, 0

The whole 20 ps sweep, bisected to 0.01 ps with cases 1 ps either side of
each balance, is ``make decision-sweep``; doc/corners.rst holds its runs.

The figures below were measured on the drive logic before the
decision capture, with the hold gates after the rotation and the former
``clock_inverter``. They come from the whole modulator on transistors (qcore
extracted, the other cells schematic), with a copy of the sine deck shortened to 16
settling and 256 recorded clocks that writes ``clkb``, the held decisions and
every element node at every time point. It ran through ``signoff sim`` with a
scratch configuration at tt, ss_cold and ff_hot, beside the same record of the
former flip-flops (local clock inverters in each flip-flop and static
masters, commit 23cb5f7). The delay runs from ``clkb`` crossing half the
supply to the element node crossing 0.9 V, over every code step in the
record. The spread is the largest difference for one node between any two of
its crossings, rising or falling. The setup is the least time from the last
crossing of ``upper_held`` or ``lower_held`` at half the supply to the next
``clkb`` edge. That deck, its configuration and the script that read the
crossings are not part of the project. In every run each DAC1 code 0 used the
other element pair from the code 0 before, the three DACs showed the same
code after every edge, and hold left ep1 and en2 at VREFP and ep2 and en1 at
VREFN.

.. list-table:: ``clkb`` to element node delay, short sine record (qcore extracted, the rest schematic)
   :header-rows: 1

   * - Corner
     - Delay (ps)
     - Largest spread on one node (ps)
     - Least setup of the held decisions (ns)
     - Former flip-flops: delay, spread (ps)
   * - tt
     - 177 to 222
     - 20
     - 5.09
     - 269 to 304, 20
   * - ss_cold
     - 275 to 320
     - 11
     - 1.77
     - 403 to 435, 23
   * - ff_hot
     - 134 to 173
     - 21
     - 6.35
     - 204 to 241, 22

The element nodes switch about 90 ps sooner after ``clkb`` than before, by
the clock stage that each flip-flop no longer has. At ss_cold the edges of
each node now lie within 11 ps of each other, inside the 20 ps goal (the
former flip-flops gave 23 ps there). At tt and ff_hot every node rises 14 to
19 ps later than it falls, as before. Within each corner the DAC1 nodes
switch about 20 ps before the others, as explained above; over all twelve
element nodes the edges span 45, 45 and 39 ps at tt, ss_cold and ff_hot. The
least setup moves from record to record with the slowest decision in it; the
former flip-flops read 4.83, 2.56 and 6.25 ns in their records.

The three runs took 702 s of user time against 783 s for the former
flip-flops, side by side on the same machine, 10% less. The modulator lost 30
transistors: six in each ``dac_retime`` (the two local clock inverters and
the master's feedback gate) and six in ``dac_rotate`` (its clock inverter,
the master's feedback inverter and its feedback gate).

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
   * - With the clock phases shared by all five flip-flops, ``clkb_n`` first
       came from a fourth stage after ``clkb``. The element nodes then spread
       by 50 to 61 ps at ss_cold (11 to 20 ps at tt).
     - The slave NMOS, on ``clkb``, opened a stage before the slave PMOS, the
       failure met before with ``clkb`` on the slave NMOS.
     - ``clkb_n`` from the second stage, a stage before ``clkb``: 11 ps at
       ss_cold.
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
The release of ``rst_n`` is synchronised, and the loop closes on the third
rising edge of ``clk`` after it. ``doc/test_logic.rst`` describes the logic,
its benches and its flow.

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
