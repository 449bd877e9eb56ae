# puffer-quantizer

puffer-quantizer is a continuous-time second-order delta-sigma modulator for one
I/Q baseband channel of a narrowband receiver, in SKY130 with 1.8 V devices. It
converts a 500 kHz band at a 64 MHz clock (OSR 64) into a three-level code, with
full scale at 1 V differential peak. Two active-RC integrators form a cascade of
integrators with distributed feedback. The feedback DACs switch half a clock
after the quantizer decides, and a compensation DAC enters a passive res_high_po
summer at the quantizer input to cancel that excess loop delay, so no summing
amplifier is needed. A test mode opens the loop, routes the tester's DC level to
the quantizer and counts each comparator's ones over 256 clocks.

```
            R1                       R21                 Rx
  in ──────/\/\──┬──[OTA1]──x1──────/\/\──┬──[OTA2]──x2──/\/\──┬── q ──[mux]──┬─[SA upper]─[SR]─[cap]┐
                 │   C1                   │   C2               │     test ─┘   └─[SA lower]─[SR]─[cap]┤
          DAC1 ──┘                 DAC2 ──┘            DACC ──/\/\ Rc                                 │
            ▲                        ▲                  ▲   thresholds: ladder VREFP..VREFN          │
      [dac_rotate]                   │                  │                                           │
            └────────────────────────┴──────────────────┴──── captured, retimed on clkb ────────────┘
```

## Results

Both sign-off configurations end in `SIGNOFF PASS` in the CI run of
`make check` on a clean clone of commit 8736fcd: 26 of 26 rows and 3 of 3
planted faults in `signoff/puffer.toml`, 4 of 4 rows and the layout fault in
`signoff/qcore.toml`. `doc/datasheet.rst` holds every row with its figure at
each corner, its margin and its source, and the curves, area and power. The
main figures of that run (the CI run of efab0a0, with the same netlists, read
the same except the transistor runs, whose figures scatter between runs; its
transistor SNDR was 75.1 dB):

| Figure (bench) | Limit | tt | ss_cold | ff_hot | Source |
|---|---|---|---|---|---|
| SNDR at -3 dBFS, five mismatch samples, dB (model) | at least 62 | 73.9 to 74.8 | 68.7 to 72.3 | 72.5 to 73.2 | model |
| Model against transistors, % FS (agree) | at most 1 | 0.00 | 0.39 | 0.39 | model, extracted |
| Offset sigma upper, lower, mV (sa_offset) | at most 6 | 4.27, 3.83 | 4.06, 3.61 | 4.74, 4.37 | extracted |
| Decision delay at 5 mV, ns (sa_delay, signoff/qcore.toml) | at most 3 | 1.13 | 1.52 | 1.03 | extracted |
| OTA1 DC gain, dB (ota1_ac) | at least 50 | 60.6 | 61.3 | 55.5 | schematic |
| Integrator 1 phase margin, running or in reset, deg (int1_loop) | at least 55 | 80.1 | 86.3 | 70.0 | schematic |
| OTA common-mode error after a supply ramp, reset held or released, mV (startup) | at most 20 | 0.52 | 0.58 | 0.34 | schematic |
| Test-mode counts above and below (testmode) | 256 and 0 | 256, 0 | 256, 0 | 256, 0 | extracted |
| Power, mW (sine) | at most 5.5 | 2.28 | | | extracted |
| SNDR of a 2048-clock transistor record, dB (sine) | at least 62 | 80.3 | | | extracted |
| DC tracking error, % FS (track) | at most 1 | 0.00 | 0.39 | 0.00 | extracted |
| Logic bench failures, unknown outputs after reset | 0, 0 | 0, 0 | | | RTL |
| Setup and hold slack, 5% derate, ns; route violations (flow) | at least 0; 0 | 0.313, 0.109; 0 | | | routed |

In the same run, at ss, 1.62 V, 125 C (signoff/qcore.toml alone, extracted)
the decision delay reads 1.60 ns. The stretch row, 68 dB on the model, reads
68.7 dB at its worst sample (ss_cold, model) and is printed only. The transistor sine record holds no
device noise, because ngspice's devices are silent in transient, and its SNDR
scatters by a few dB between runs; the model carries the first integrator's
input noise as an estimate from .noise. "Extracted" means the drawn quantizer
core as Magic extracts it, with every other block a schematic with junction
areas and estimated wire loads. The crossed corners and the transistor sine at
both extremes stay outside CI and are kept in `doc/corners.rst`.

The spectrum of the tt sine record of the CI run of c5cbbb8, an earlier design
with the extracted core (`make sine` writes it again):

![Spectrum of the sine bench at tt](doc/spectrum.png)

Only `SIGNOFF PASS` from `signoff run` is signed off. Every row or item that
is not met stands in `signoff/pending` with its reason.

## Quick start

You need the machine image that carries ngspice 45 (with d_cosim and ivlng),
xschem, Icarus Verilog, Verilator, Yosys, OpenROAD with its flow scripts, Magic,
Netgen, KLayout, the SKY130 PDK under
`$PDK_ROOT` and `signoff`, the
project's sign-off tool, which judges every figure against the locked limits.
Run these two commands from the project root:

| Command | What it does |
|---|---|
| `make setup sine` | installs the Python and Debian packages, builds everything, runs the modulator on transistors at tt and writes `doc/spectrum.png` |
| `make check` | builds everything (the layout of qcore too), runs the Python tests, then `signoff run` whole on `signoff/qcore.toml` and `signoff/puffer.toml` side by side (the lines of the first carry a `qcore:` prefix) |

`make check` is what CI runs (`.ci/run`), after which it prints `signoff/pending`.
On eight cores the whole of `.ci/run` took 39.0 minutes and 200.7 CPU-minutes
in the CI run of 8736fcd (`doc/cpu_time.rst`); on two cores expect well over
two hours, which is more than CI may take (pending list).
The last line of each `signoff run` is its verdict (for qcore, its last line
with the prefix). Only `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that failed is on the pending list.

Four longer runs stay outside CI. Their results, failures too, are kept in
`doc/corners.rst`.

| Command | What it does |
|---|---|
| `make sine-corners` | runs the transistor sine at ss_cold and ff_hot, and the crossed configuration's sine at ss_hot_lowrc, each printing its share of late decisions beside SNDR |
| `make decision-sweep` | runs the decision-path bench's whole 20 ps sweep, bisected to 0.01 ps, at tt, ss_cold, ff_hot and ss_hot_lowrc |
| `make crossed` | runs `signoff run crossed/puffer_crossed.toml`: each block's shortest bench at six crossed corners, offsets at sf and fs, and the whole modulator at the crossing with the slowest switches and the highest integrator gain |
| `make testmode-exit` | runs the whole modulator on transistors at tt through 40 clocks of test mode and 560 clocks after it, at a DC input of 0.25 FS, and prints the clocks until its 256-clock mean is back within 1% of full scale |

## Ports

| Port | Direction | Description |
|---|---|---|
| inp, inn | in | differential input, common mode 0.9 V, full scale 1 V differential peak |
| clk | in | 64 MHz clock; the quantizer decides on its rising edge |
| vcm | in | common-mode reference, 0.9 V |
| vrefp, vrefn | in | DAC and ladder references, 1.4 V and 0.4 V |
| ibias1, ibias2 | in | 20 uA bias currents into OTA1 and OTA2 |
| test_en | in | test mode enable, synchronised inside |
| test_p, test_n | in | differential DC test level for the quantizer |
| rst_n | in | reset, active low; holds the integrators in reset, opens the loop at once and clears the test logic; its release is synchronised, and the loop closes on the third rising edge of clk after release |
| upper, lower | out | thermometer code: 11 is +1, 01 is 0, 00 is -1 |
| tdo, tvalid | out | serial test counts, upper count first, MSB first, 18 bits while tvalid is high |
| vdd, vss | supply | 1.62 to 1.98 V |

## Design

The loop is designed in Python (`puffer/loop`). A second-order NTF with zeros at
DC and an out-of-band gain of 2 is mapped to CIFB with unit c's
(a1c1 = 0.5359, a2 = 1.2679). DAC2 (K2) and the direct path at the quantizer
(K0) are fitted to the discrete-time pulse response with the DAC delay, the
integrator lag and the summer pole included. At the DAC delay of 1.80 ns that
the decision-path bench measured at tt on the extracted core (CI run of
c5cbbb8), the loop design (`make loop`, behavioural) gives K2 = 1.47 and
K0 = 0.90 in place of the ideal 1.27 and 0.567. x1 is scaled by 0.38 V and x2 by
0.196 V of differential swing per loop unit, so that the ladder taps 11 and 13 of
24 are the quantizer thresholds. `make loop` writes the component values to
`build/loop/values.spice`, which every hand-written level includes, so a changed
loop reaches the netlists through `make`.

| Block | Source | Role |
|---|---|---|
| ota | `xschem/ota.sch` | two-stage Miller OTA, NMOS input, resistive-sense CMFB; its sense output and common-mode gate are ports (cmsense, cmgate) so that the loop benches can open the common-mode loop |
| int_reset | `xschem/int_reset.sch` | low-threshold transmission gates across an integrating capacitor and from its virtual ground to vcm, so the integrator in reset has one operating point |
| qcore | `xschem/qcore.sch`, `layout/qcore.tcl`, `layout/extract.tcl` | sense clock buffers, two StrongARM sense amplifiers, NAND SR latches (held decisions, upper_held and lower_held), one capture latch for each held decision (upper_captured, lower_captured and their complements, the only source of the DACs and the output), output flip-flops on clkb (upper, lower); drawn and extracted in Magic |
| ladder | `xschem/ladder.sch` | 24 res_high_po units between the references, bypassed taps |
| test_mux | `xschem/test_mux.sch` | low-threshold transmission gates, summer or test pins to qcore |
| dac_retime | `xschem/dac_retime.sch` | retimes one element drive on clkb and gives it in both polarities; four serve the three DACs |
| dac_switch | `xschem/dac_switch.sch` | one driver and a PMOS to VREFP and an NMOS to VREFN on one DAC element node |
| dac_rotate | `xschem/dac_rotate.sch` | alternates DAC1's element pair at each code-0 decision |
| integrators | `spice/integrator.spice` | OTA, segmented input and DAC resistors, MIM capacitors, reset |
| DACs | `spice/dacs.spice` | hold gating, the four retiming flip-flops and the switch sides of DAC1, DAC2 and the compensation DAC |
| retiming clock | `spice/retime_clock.spice` | clkc and clkc_n for the decision capture, and clkb and clkb_n, a delay D later, for every flip-flop |
| quantizer | `spice/quantizer.spice` | summer, test_mux, ladder, qcore, and the kickback cancellation on the quantizer input |
| test logic | `rtl/test_ctrl.sv`, `spice/test_logic.spice`, `flow/` | SystemVerilog test controller, run in ngspice through d_cosim (Icarus), and its OpenROAD flow on sky130hd |
| real-number model | `model/`, `puffer/model/`, `benches/model/` | SystemVerilog model of the modulator, compiled by Verilator, with the block simulations that give it its parameters |
| modulator | `spice/modulator.spice` | the IP |

`doc/datasheet.rst` is the datasheet: ports, modes, timing, every figure
with its limit, source and run, the curves, area and power.
`doc/design_review.rst` holds the review of the plan with the run that covers
each case, `doc/design_notes.rst` each design failure with its cause and fix,
`doc/corners.rst` the crossed corners and the transistor sine at both
extremes, and `doc/cpu_time.rst` the measured CPU time of the benches. The
block notes are `doc/integrators.rst`, `doc/quantizer.rst`, `doc/dacs.rst`,
`doc/qcore_layout.rst`, `doc/model.rst` and `doc/test_logic.rst`.

## Packages

Python 3 with numpy, scipy, matplotlib and pytest (`requirements.txt`), and make
and git from Debian, all installed by `scripts/setup.sh`. The machine image
provides Verilator (the model), Yosys, OpenROAD and the OpenROAD flow scripts
under `$FLOW_HOME` (the test logic's flow), which `scripts/setup.sh` checks.
