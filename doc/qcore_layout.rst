Quantizer core layout
=====================

Floorplan
---------

``qcore`` is drawn by one Magic script, ``layout/qcore.tcl``. Every transistor
and MIM capacitor comes from the kit's own generators, each transistor in its
own guard ring with one gate contact on top. The two comparators are mirror
images about a vertical clock spine in the middle of the block. The lower
comparator is on the left and the upper one on the right.

The spine holds only the two inverters that make ``clk_n`` and ``clk_sense``
from ``clk``. The retiming clocks ``clkc``, ``clkc_n``, ``clkb`` and
``clkb_n`` are made outside the core by ``retime_clock`` (Quantizer design
notes, Design) and enter it as ports.

.. image:: qcore_layout.png
   :alt: Layout of qcore

The figure was drawn by ``scripts/layout_png.py`` from the redrawn core and
committed in 9f91d79. The labels added later in 7a70740 change no geometry.

From the bottom, the block has these rows, with a routing channel below and
above each of them:

.. list-table::
   :header-rows: 1

   * - Row
     - Spine
     - Each half, from the spine outward
   * - 1, NMOS
     - empty
     - first row of the input quad, with a dummy at each end
   * - 2, NMOS
     - empty
     - second row of the input quad, with a dummy at each end
   * - 3, NMOS
     - NMOS of the ``clk_n`` and ``clk_sense`` inverters
     - latch NMOS and evaluation switches, then the NMOS of the buffers,
       drivers, SR latch, capture latch, capture outputs and output
       flip-flop
   * - 4, PMOS
     - PMOS of the same inverters
     - precharge devices and latch PMOS, then the PMOS of the same logic
   * - capacitors
     - empty
     - the two 4 um by 4 um MIM capacitors of the comparator, on ``drain_p``
       and ``drain_n``
   * - top edge
     - bridge
     - four bridge tracks for ``clkc``, ``clkc_n``, ``clkb`` and ``clkb_n``,
       from the logic of one half to that of the other

Each input quad holds the signal pair and the threshold pair of one
comparator. Every device of these pairs (8/0.5 um in two fingers on the
schematic) is drawn as two 4/0.5 um halves, one in each quad row. The eight
halves form a two-row common centroid (A B C D over D C B A, where A and B are
the signal pair and C and D the threshold pair), so every pair shares one
centroid.

The core of each comparator (quad, switches, latch, precharge devices and
capacitors) is mirror-symmetric about its own axis, with the p side toward the
spine and the n side outward. Its logic is placed beside it, away from the
spine. Each held decision passes an lvt transmission gate into its capture
latch while ``clkc`` is high and is held when ``clkc`` falls. Two inverters
make ``captured`` and ``captured_b`` from it. The output flip-flop takes
``captured`` on the rising edge of ``clkb``, and its output inverter drives
``upper`` or ``lower``.

Drawn devices
-------------

No finger in rows 3 and 4 is wider than 2 um, which sets the height of those
rows. A wider device is folded where its length is 0.26 um or more, because
only there does the kit put every gate contact on top. A folded device has an
even number of fingers, its first net on both edges, and its gates joined on
metal1. A wide device of shorter length is drawn as parallel devices of
alternating orientation. The table gives the sizes of one comparator as they
are listed in ``layout/qcore.tcl`` (W/L in um, the schematic's total width).

.. list-table::
   :header-rows: 1

   * - Stage
     - Devices
     - Drawn as
   * - Input and threshold pairs
     - nfet_01v8 8/0.5
     - two 4 um halves, one in each quad row
   * - Evaluation switches
     - nfet_01v8 4/0.15
     - two parallel 2 um devices
   * - Latch NMOS
     - nfet_01v8 4/0.5
     - folded, two 2 um fingers
   * - Latch PMOS
     - pfet_01v8_lvt 8/0.5 (two fingers on the schematic)
     - folded, four 2 um fingers
   * - Precharge
     - pfet_01v8 1/0.15
     - one device each
   * - Buffers and drivers
     - inverters 1/2 and 2/4 (n/p width), L 0.15
     - one device, the 4 um PMOS as two parallel 2 um devices
   * - SR latch
     - set NAND n 8, 8 and p 4, 6, reset NAND n 4, 4 and p 2, 4, L 0.15
     - parallel 2 um devices
   * - Capture latch
     - transmission gates nfet_01v8_lvt 1.26/0.15 and pfet_01v8_lvt
       1.68/0.35, loop nfet_01v8_lvt 2.52/0.15 and pfet_01v8_lvt 2.52/0.35
     - the 2.52 um NMOS as two parallel 1.26 um devices, the 2.52 um PMOS
       folded into two fingers
   * - Capture outputs
     - inverters 1.26/2.52, L 0.15
     - the PMOS as two parallel 1.26 um devices
   * - Output flip-flop
     - static master-slave of 0.42 um devices (0.84 um inverter PMOS),
       output inverter 1/2
     - one device each
   * - Spine inverters (shared)
     - ``clk_n`` 2/4, ``clk_sense`` 8/16, L 0.15
     - parallel 2 um devices

The eight dummies of the quads have every terminal on ``vss``.

Ports and labels
----------------

.. list-table::
   :header-rows: 1

   * - Net
     - Use
     - Label
   * - ``clk``
     - sense clock
     - port, metal3 track
   * - ``qp``, ``qn``, ``thp``, ``thn``
     - input pair and threshold taps
     - port, metal3 track
   * - ``clkc``, ``clkc_n``, ``clkb``, ``clkb_n``
     - capture and output flip-flop clocks from ``retime_clock``
     - port, metal3 bridge track
   * - ``upper_held``, ``lower_held``
     - SR latch outputs
     - port, metal3 track
   * - ``upper_captured``, ``upper_captured_b``, ``lower_captured``,
       ``lower_captured_b``
     - capture outputs
     - port, metal3 track
   * - ``upper``, ``lower``
     - output flip-flop outputs
     - port, metal3 track
   * - ``vdd``, ``vss``
     - supply and ground
     - port, metal2 trunk on the right and on the left
   * - ``upper_set_b``, ``upper_reset_b``, ``lower_set_b``,
       ``lower_reset_b``
     - SR latch inputs, read by the regeneration bench
     - label only, metal3 track
   * - ``upper_master``, ``lower_master``
     - output flip-flop masters, read by the decision-path bench
     - label only, metal3 track

The SR latch inputs and the masters carry labels so that they keep their
names in the extraction, where the benches probe them.

Symmetry of the decision nodes
------------------------------

The decision of this comparator is set by a charge balance on the latch and
drain nodes, so a fraction of a femtofarad that loads one side only moves the
trip point by several millivolts. The layout keeps these rules:

- The script stops if any terminal in the core rows lacks its twin, p for n,
  at the mirrored position about the core's axis.
- The tracks of the core nets lie in a fixed order, with each p net beside
  its n twin and an empty track between groups. In the source and drain bands
  of rows 3 and 4, a p net and its n twin share one track cut at the axis, so
  those bands are exact mirror images.
- ``clk_sense`` and the gate nets of the quads run over each core from end to
  end. The latch outputs, which continue to their buffers beyond the core, run
  over the core from end to end as well, and both tracks of a pair take one
  span.
- The risers of the core nets sit at mirrored offsets from the axis (0.8 um
  for the input nodes, 1.4 um for the latch outputs and 2.6 um for the drain
  nodes), and both risers of a pair have the same reach.
- The retiming clocks switch while the comparators decide, so they never run
  beside the core nets. The pins of each clock in one half form a net of
  their own, whose metal4 riser climbs beyond the core to a bridge track along
  the top edge, above the capacitors. The bridge joins the two halves and
  carries the port label. The script stops if a pin of these clocks lies
  within the core region, which reaches to the buffers on the latch outputs.
- The widest core row is placed 4.7 um from the spine and 3 um from its logic,
  because Magic couples a riser to a parallel riser several microns away and
  the p side of the core is the one nearer the spine's clock risers.

Routing
-------

Routing follows one scheme throughout. Source and drain stripes drop on
metal2 to the channel below their row, and gates rise on metal2 to the channel
above it. Tracks run on metal3 at a 0.7 um pitch, and one metal4 riser a net
joins its tracks in different channels. The risers of the shared nets are
fixed near the centre (``clk``, ``clk_n`` and ``clk_sense`` within 0.7 um,
``qp``, ``qn``, ``thp`` and ``thn`` within 1.5 um). A logic net's riser is
placed as near the middle of its pins as the metal4 pitch allows, and its
tracks take the free track nearest their row, which keeps its stubs and
risers short.

Sources on a supply reach a metal1 rail along the bottom of their row's guard
rings. The ground rails meet a metal2 trunk on the left and the supply rail
one on the right. There is one ground (``vss``), and a metal3 strip joins the
capacitor bottom plates to its trunk. One N-well covers the whole PMOS row, to
leave no notches between rings of different height. A guard ring that is
overlapped by its right neighbour gets no contacts on its right side, to keep
the two contact columns apart.

Build and check
---------------

Run these commands from the project root:

.. list-table::
   :header-rows: 1

   * - Command
     - What it does
   * - ``make layout``
     - runs the script in Magic and writes ``build/layout/qcore.gds``, then
       extracts it into ``build/layout/qcore.spice`` (next section)
   * - ``signoff extract signoff/qcore.toml qcore``
     - runs the match and writes ``build/extracted/qcore.spice`` in seconds
   * - ``signoff run signoff/qcore.toml``
     - DRC, LVS and signoff's extraction, the delay and regeneration benches
       on the extracted core at four corners, their rows, and the planted
       fault
   * - ``$PYTHON_EXE scripts/layout_png.py``
     - draws ``doc/qcore_layout.png`` from the GDS

``make layout`` prints one line with the number of drawn devices, risers and
the block size. The script stops with an error before it writes the GDS if
the core is not its own mirror image, if a retiming clock reaches into a
core, if a core track overlaps its twin, if two risers are closer than the
metal4 pitch, or if a logic net finds no room for its riser. While you work
on the layout, ``signoff extract`` tells you in seconds whether it still
matches the schematic.

``signoff/qcore.toml`` runs at the three corners of its limits (tt,
ss_cold and ff_hot) and at ss_hot (ss, 1.62 V, 125 C, res and cap low). Its
delay bench, ``benches/qcore_sa_delay.sp``, includes the schematic netlists
of ``test_mux`` and ``ladder``, which have no layout, and then runs
``benches/sa_delay.sp`` unchanged. ``benches/qcore_sa_regeneration.sp`` does
the same for ``benches/sa_regeneration.sp``. The rows are:

.. list-table::
   :header-rows: 1

   * - Row
     - Figure
     - Limit
   * - ``decision_delay``
     - ``sa_delay.delay_ns``, decision delay at 5 mV overdrive
     - 3 ns at most
   * - ``sr_inputs_low_together``
     - runs with ``set_b`` and ``reset_b`` of one SR latch low together
     - 0
   * - ``undecided_runs``
     - runs with a comparator still undecided when ``clk`` fell
     - 0

``qcore`` also has its layout in ``signoff/puffer.toml``, so the benches
there that include the core simulate the project's own extraction of it.

Extraction for the long runs
----------------------------

Drawn, the core has far more transistors than its schematic. Each device of a
common-centroid pair is two halves, the eight dummies add nothing to the
circuit, and wide devices are drawn as folded fingers or parallel devices.
The modulator's runs pay for each of them at every time point, so
``signoff/puffer.toml`` simulates the project's own extraction, which ``make
layout`` writes in two steps:

.. list-table::
   :header-rows: 1

   * - Step
     - What it does
   * - ``layout/extract.tcl`` (Magic)
     - flattens the core, because extracted in its hierarchy a node shared
       with a subcell counted that cell's diffusion twice, and extracts it in
       the kit's default style, capacitance only with no threshold, into
       ``build/layout/qcore_magic.spice``
   * - ``python3 -m puffer.layout.netlist``
     - shares each node's junction area among its devices by width, drops
       the dummies, merges devices in parallel (the halves of each pair, the
       fingers of a folded device and the parallel devices) into one with the
       summed width and areas, and writes ``build/layout/qcore.spice`` in the
       schematic's port order

Magic warns once for each dummy, whose source and drain are one net. A merged
device gets ``nf`` equal to the number of parts it was merged from, which
follows the drawing (four for a latch PMOS, two for a quad device). The kit
scales a device's mismatch by its area (``l``, ``w`` and ``mult``, not
``nf``), so a merged device takes one draw scaled by its whole area, as on the
schematic.

.. list-table:: Device counts
   :header-rows: 1

   * - Count
     - Value
     - Source
   * - Drawn devices
     - 191, dummies included
     - layout, ``make layout`` on 7a70740
   * - Extracted transistors
     - 211
     - extraction, ``make layout`` on 7a70740
   * - After merging
     - 124, and 519 other elements
     - extraction, ``make layout`` on 7a70740
   * - Schematic transistors
     - 124, and four MIM capacitors
     - schematic, ``xschem/qcore.sch`` at 7a70740

Magic extracts each finger of a folded device as a device of its own, so the
twelve folded devices (the latch NMOS, the latch PMOS and the two loop PMOS of
the capture latch in each comparator) add 20 to the 191 drawn. The 124 merged
transistors equal the schematic's count.

The planted fault ``tests/faults/long_latch_output.patch`` takes both latch
outputs of the upper comparator from their tracks above the PMOS row up
metal4 risers between the capacitors and the logic, then 800 um along the top
edge on 2.9 um wide metal1, one to each side. The strap is drawn to stay clean
in DRC and LVS, so only the ``decision_delay`` row can catch it, and
``signoff/qcore.toml`` requires that row to fail.

Results
-------

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Run
     - From
   * - Block size
     - 170.0 um by 52.8 um, 63 risers
     - ``make layout`` on 7a70740
     - layout
   * - Area, um² (``qcore.area_um2``)
     - 8968
     - ``signoff run signoff/qcore.toml --only drc,lvs`` on 7a70740
       (2026-12-21)
     - layout
   * - DRC
     - clean
     - same run
     - layout
   * - LVS
     - matched
     - same run
     - layout against the schematic
   * - Decision delay with the planted fault
     - 3.18 ns at ss_hot, and two of the four corners above 3 ns, so the
       fault was caught
     - ``signoff run signoff/qcore.toml --only faults`` on dfb39f7
       (2026-12-21)
     - extracted layout with the fault

At dfb39f7 ``layout/qcore.tcl`` lacked only the two master labels of 7a70740,
which change no geometry.

The decision delay, trip points, offset sigma and wiring capacitance of the
clean redrawn core are not among these runs and are not given here. The
figures of the former drawing no longer apply.

Changes from the former drawing
-------------------------------

The former drawing (6285 um² by ``qcore.area_um2`` in the CI run of ``make
check`` on 951e876) had the inverters of four clocks in its spine (``clk_n``,
``clk_sense``, and ``clk_retime`` and ``clkb`` for the retiming flip-flops,
which took the held decision directly). Commit 98d0925 redrew the core for
the resized sense amplifiers (latch PMOS pfet_01v8_lvt 8/0.5 um in place of
pfet_01v8 4/0.5 um, evaluation switches 4/0.15 um in place of 4/0.5 um, and
buffers, drivers and SR latch of 1 to 8 um in place of 0.42 to 1 um) and for
the decision capture. The retiming clocks became ports
on a bridge that now runs above the capacitors instead of below them. A second
layout of the former core, with the drain tracks either side of the latch
outputs, was not kept (Design notes, Trip points of the drawn core).

Open points
-----------

- The clean extracted core's decision delay at the four corners of
  ``signoff/qcore.toml`` and its trip points and offset sigma in
  ``signoff/puffer.toml`` are still to be recorded here from a full
  ``signoff run`` of both configurations.
- The wiring capacitance of the redrawn core's latch outputs and logic nets
  has not been measured.
