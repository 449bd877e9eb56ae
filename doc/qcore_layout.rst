Quantizer core layout
=====================

Floorplan
---------

``qcore`` is drawn by one Magic script, ``layout/qcore.tcl``. Every transistor
and MIM capacitor comes from the kit's own generators, each transistor in its
own guard ring with one gate contact on top. The two comparators are mirror
images about a vertical clock spine in the middle of the block. The lower
comparator is on the left and the upper one on the right.

.. image:: qcore_layout.png
   :alt: Layout of qcore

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
     - clock inverters (NMOS)
     - latch NMOS and evaluation switches, then buffers, drivers, SR latch and
       retiming flip-flop
   * - 4, PMOS
     - clock inverters (PMOS)
     - precharge devices and latch PMOS, then the PMOS of the same logic
   * - top
     - empty
     - the two 4 um by 4 um latch-node capacitors of each comparator

Each input quad holds the signal pair and the threshold pair of one
comparator, every device split into its two 4/0.5 um fingers. The eight
fingers form a two-row common centroid (A B C D over D C B A, where A and B
are the signal pair and C and D the threshold pair), so that every pair shares
one centroid.

The core of each comparator (quad, switches, latch, precharge devices and
capacitors) is mirror-symmetric about its own axis, p side toward the spine
and n side outward. Its logic sits beside it, away from the spine. The 4 um
switch and latch devices are drawn as two 2 um fingers, and the 4 um and 8 um
clock inverter devices as parallel 2 um devices, to keep rows 3 and 4 low.

Routing follows one scheme throughout. Source and drain stripes drop on
metal2 to the channel below their row, and gates rise on metal2 to the channel
above it. Tracks run on metal3, and a metal4 riser joins the tracks of a net
in different channels. Sources on a supply reach a metal1 rail along the
bottom of their row's guard rings. The ground rails meet a metal2 trunk on the
left and the supply rail one on the right. There is one ground (``vss``),
which also carries the capacitor bottom plates.

Symmetry of the decision nodes
------------------------------

The decision of this comparator is set by a charge balance on the latch and
drain nodes, so a fraction of a femtofarad that loads one side only moves the
trip point by several millivolts. The layout keeps these rules:

- The tracks of the core nets lie in a fixed order, with each p net beside its
  n twin and an empty track between groups.
- The shared clock ``clk_sense`` and the gate nets of the quads run over each
  core from end to end.
- The retiming clocks ``clk_retime`` and ``clkb`` never run over a core. Their
  pins in the logic are joined to the spine by a bridge track above the
  capacitor row.
- The core sits 4.7 um from the spine and 3 um from its logic, because Magic
  couples a riser to a parallel riser several microns away.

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
     - DRC (KLayout and Magic's full rules), LVS, extraction, the decision
       delay row on the extracted core at every corner, and the planted fault
   * - ``$PYTHON_EXE scripts/layout_png.py``
     - draws ``doc/qcore_layout.png`` from the GDS

While you work on the layout, ``signoff extract`` tells you in seconds whether
it still matches the schematic. The delay bench of ``signoff/qcore.toml`` is
``benches/qcore_sa_delay.sp``.
It includes the schematic netlists of ``test_mux`` and
``ladder``, which have no layout yet, and then runs ``benches/sa_delay.sp``
unchanged. ``qcore``
also has its layout in ``signoff/puffer.toml``, so the offset, delay and
modulator benches there simulate the extracted core.

Extraction for the long runs
----------------------------

Drawn, the core has 136 transistors against the schematic's 104: each device
of a common-centroid pair is two halves, and eight dummies have every
terminal on ``vss``. The modulator's runs pay for each of them at every time
point, so ``signoff/puffer.toml`` simulates the project's own extraction,
which ``make layout`` writes in two steps:

.. list-table::
   :header-rows: 1

   * - Step
     - What it does
   * - ``layout/extract.tcl`` (Magic)
     - flattens the core and extracts it in the kit's default style,
       capacitance only with no threshold, into
       ``build/layout/qcore_magic.spice``
   * - ``python3 -m puffer.layout.netlist``
     - shares each node's junction area among its devices by width, drops
       the dummies, merges the halves of each pair into one device with the
       summed width and areas and a finger a half, and writes
       ``build/layout/qcore.spice`` in the schematic's port order

A merged device takes one mismatch draw scaled by its whole area, as on the
schematic; its two halves took two draws, which average to the same sigma.
signoff matches this netlist with the schematic and compares its capacitance
with its own extraction of the layout (``extracted`` in
``signoff/puffer.toml``). ``signoff/qcore.toml`` signs off the layout on
signoff's own extraction. Both hold 444.8 fF of wiring, and on the delay bench
at tt they agree within 0.02 mV and 1 ps (doc/design_notes.rst).

The planted fault ``tests/faults/long_latch_output.patch`` runs both latch
outputs of the upper comparator 150 um along the top edge on 2.9 um wide
metal1. It passes DRC and LVS and must fail the decision delay row.

Results
-------

Every figure below comes from the extracted layout, capacitance only, in the
CI run of ``make check`` on a clean clone of commit 951e876 (``signoff run``
on both configurations), unless the row says otherwise. signoff/qcore.toml
simulates signoff's extraction and signoff/puffer.toml the merged one; the
delays of both agree within 5 ps. The quantizer level around
the core carries the kickback cancellation.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - DRC (KLayout and Magic)
     - clean
     -
     -
   * - LVS
     - matched
     -
     -
   * - Area, um² (``qcore.area_um2``)
     - 6285
     -
     -
   * - Decision delay at 5 mV, ns (limit 3, both configurations)
     - 1.88
     - 2.84
     - 1.50
   * - Decision delay at 5 mV on the schematic, ns
     - 1.25
     - 1.68
     - 1.01
   * - Trip points upper and lower, mV
     - 86.32, -81.09
     - 85.65, -81.73
     - 86.99, -81.43
   * - Offset sigma upper and lower, mV (limit 6, 30 samples)
     - 5.04, 4.74
     - 4.95, 4.38
     - 5.46, 5.34
   * - Decision delay with the planted fault, ns
     - 2.15
     - 3.17 (upper, rising)
     - 1.86

The schematic row comes from ``signoff sim signoff/puffer.toml sa_delay`` on
the schematic of qcore with the same quantizer level. With the planted fault
the upper comparator takes 3.17 ns at ss_cold, over the limit. In the CI run
a small-overdrive step there also found no decision within the run, which
ended 6 ns after the clock edge. Each run of the bench now ends just before
the clock falls, 7.7 ns after the edge, and ``signoff run signoff/qcore.toml
--only spec,faults`` then caught the fault by its 3.17 ns at ss_cold, with
the clean figures unchanged. The extracted delay is slower than the
schematic's at every corner. At ss_cold the latch outputs carry about 16 fF
of wire each, and the minimum-size buffers, drivers and SR latch each drive 6
to 9 fF of wire, where the schematic had none.

Problems met
------------

.. list-table::
   :header-rows: 1

   * - Problem
     - Cause
     - Fix
   * - 91 licon spacing errors where guard rings overlap.
     - Both rings of a shared side carried their own contact column.
     - A ring gets right-side contacts only where no neighbour overlaps it.
   * - N-well spacing errors between PMOS rings of different height.
     - The wells left notches narrower than 1.27 um.
     - One well covers the whole PMOS row.
   * - The trip points moved by -41 mV (upper) and -62 mV (lower), and the
       delay bench found no trip point.
     - The p and n nets of each comparator were routed differently. The drain
       nodes differed by 4.8 fF.
     - Each core is drawn mirror-symmetric about its own axis.
   * - Trip points still moved by up to 26 mV.
     - The retiming clocks crossed the cores, and one track of a pair sat
       nearer to them than the other.
     - The retiming clocks reach the logic over a bridge above the
       capacitors, and ``clk_sense`` spans each core end to end.
   * - Decision delay 3.47 ns at ss_cold.
     - With the logic between spine and core, ``clk_sense`` carried 83 fF of
       wire.
     - The core is placed next to the spine and the logic outside it.
   * - A lower drain node coupled 0.7 fF to ``clkb``, its n twin 0.08 fF,
       though both cross the same tracks.
     - Magic couples parallel risers over several microns, and the p side was
       nearer to the spine's clock risers.
     - The spine risers are grouped within 1.4 um of the centre and the core
       is 4.7 um from the spine.
   * - Decision delay 3.00 ns at ss_cold, just over the limit.
     - Logic nets took the track farthest from their row, so their risers ran
       the full height of each channel. Rows 3 and 4 were 5.4 um high for the
       4 um devices.
     - Logic tracks take the track nearest their row, and the 4 um devices
       are folded, which gives 2.91 ns.
   * - A palindromic track order (p and n exchanged end to end) moved the trip
       points by -14 mV.
     - Stubs reach a one-sided channel from one row, so mirrored tracks had
       stubs of different length.
     - Pairs of p and n tracks side by side, which gives trip points within
       4 mV of the schematic's.
   * - The PMOS rings sat 0.025 um off the rail.
     - A PMOS ring is 1.48 um taller than its diffusion and an NMOS ring
       1.43 um, and the script used 1.43 um for both.
     - The ring height and gate contact gap depend on the device type.
   * - The generator alternates the gate contacts of a two-finger device at
       L = 0.15 um between top and bottom.
     - Below a minimum length it cannot fit a contact on every finger.
     - Only the L = 0.5 um devices are folded. The clock inverters use
       parallel devices instead.
   * - Both comparators tripped about 2.6 mV high on the extracted core
       with the kickback cancellation of the quantizer level (86.31 and
       -81.09 mV at tt).
     - A second layout found 0.16 fF more coupling from ``out_n`` than from
       ``out_p`` to its own drain node, because the drain tracks sat on one
       side of the latch outputs.
     - Drain tracks either side of the outputs and a 3 um trim of one lower
       output brought the trip points within 1.8 mV of 83.3 mV, but that
       layout read a lower offset sigma of 6.60 mV at ff_hot over 30 samples.
       It was not kept (doc/design_notes.rst).

Open points
-----------

- With the kickback cancellation of the quantizer level the extracted core
  reads a decision delay of 1.88, 2.84 and 1.50 ns and trip points of 86.31
  and -81.09, 85.63 and -81.75, and 87.00 and -81.42 mV at tt, ss_cold and
  ff_hot, and an offset sigma of 5.44 mV (upper) and 5.37 mV (lower) at
  ff_hot over 30 samples (``signoff sim signoff/puffer.toml sa_delay`` and
  ``sa_offset``, extracted). The CI run gives the figures at every corner.
- The margin of the decision delay at ss_cold is 0.16 ns. Most of the extra
  delay is wire on the latch outputs and on the minimum-size logic, which the
  row-and-channel scheme routes through two channels and both rows. Every
  logic net climbs two channels on its own metal4 riser, and neighbouring
  risers couple about 1.8 fF. Routing the logic within its rows is the next
  step toward the 20% margin (2.4 ns).
