Crossed corners and the extremes
================================

The locked corners (tt, ss_cold with high RC and ff_hot with low RC) move
process, supply, temperature and passives together. The runs here cross them,
so that the slowest switches meet the highest integrator gain and the skewed
processes move the sense-amplifier offsets. None of them gates CI. You start
them with two make targets, and their results are kept here, failures too.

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

CROSSED_RESULTS

Transistor sine at ss_cold and ff_hot
-------------------------------------

``make sine-corners`` runs the sine bench (2048 clocks at -3 dBFS, bin 5,
156 kHz) at ss_cold and ff_hot. The transistor SNDR row is locked at tt alone,
so these records gate nothing. They hold no device noise, because ngspice's
devices are silent in transient.

SINE_RESULTS
