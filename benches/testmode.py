"""Test-mode bench"""

import os
import sys

sys.path.insert(0, os.getcwd())
from puffer import deck  # noqa: E402
from puffer.measure import power, testmode, trip, waveform  # noqa: E402

PERIOD = 15.625e-9
COARSE_CLOCKS = 60
COARSE_SPAN = 0.030           # first ramp, the nominal threshold +-30 mV
FINE_CLOCKS = 80
FINE_SPAN = 0.004             # second ramp, the first estimate +-4 mV
THRESHOLD = 1.0 / 12          # ladder taps 11 and 13 of 24 across 1 V
STEP = 0.002                  # distance of each test level from its trip point
PHASE_CLOCKS = 314            # one restart of test mode: a 309-clock frame, then 5 clocks to drop and raise test_en
RELEASE = 310.25              # test_en falls a clock after the frame, a quarter clock after an edge
FIRST = 8

SUPPLIES = """Vvdd vdd 0 {{vdd}}
Vvss vss 0 0
Vrefp vrefp_source 0 1.4
Rrefp vrefp_source vrefp 10
Crefp vrefp 0 100p
Vrefn vrefn_source 0 0.4
Rrefn vrefn_source vrefn 10
Crefn vrefn 0 100p
"""

RECORD = """.control
set num_threads=1
* Set the truncation tolerance to 14, twice ngspice's default. ngspice cuts it to 1
* whenever XSPICE instances are present (here the test logic), which doubles the time
* points. Runs at 7 and at 14 moved no figure by a tenth of its margin.
set xtrtol=14
set wr_singlescale
set wr_vecnames
save {saves}
tran {step} {finish}
linearize {saves}
wrdata {output} {saves}
.endc
.end
"""

HEADER = """* Test mode {title}
.include {header}
.include {netlist}
{modulator}

Xdut inp inn clk vcm vrefp vrefn ibias1 ibias2 test_en test_p test_n rst_n upper lower tdo tvalid
+ vdd vss modulator

* Supply, references and bias
""" + SUPPLIES + """Vcm vcm_source 0 0.9
Rcm vcm_source vcm 10
Ccm vcm 0 100p
Ibias1 vdd ibias1 20u
Rbias1 vdd ibias1 10meg
Ibias2 vdd ibias2 20u
Rbias2 vdd ibias2 10meg

* Modulator input parked at mid-rail
Rinp vcm inp 50
Rinn vcm inn 50

* Clock at 64 MHz and reset for four clocks
Vclk clk_source 0 PULSE(0 {{vdd}} 0 100p 100p {half} {period})
Rclk clk_source clk 50
Vrst rst_source 0 PWL(0 0 {reset} 0 {reset_end} {{vdd}})
Rrst rst_source rst_n 50

* Tester: test enable and the differential test level around 0.9 V
Vtest test_source 0 PWL({enable})
Rtest test_source test_en 50
Vtestp testp_source 0 PWL({positive})
Rtestp testp_source test_p 50
Vtestn testn_source 0 PWL({negative})
Rtestn testn_source test_n 50

* Loads of the output pins
Cupper upper 0 10f
Clower lower 0 10f
Ctdo tdo 0 10f
Ctvalid tvalid 0 10f

* Solve with KLU and skip the devices whose terminals did not move
.options klu bypass=1

""" + RECORD


def pwl(points):
    return " ".join(f"{time:.6e} {value:.6f}" for time, value in points)


def logic_pwl(points):
    """PWL text of a logic input, high at the supply of the corner."""
    return " ".join(f"{time:.6e} {'{vdd}' if value else 0}" for time, value in points)


def level_sources(points):
    """PWL points of both test pins for differential levels around 0.9 V."""
    positive = pwl([(time, 0.9 + level / 2) for time, level in points])
    negative = pwl([(time, 0.9 - level / 2) for time, level in points])
    return positive, negative


SWITCH_DECK = """* Mid-rail switch resistance
.include {header}
.include {netlist}

* Mux on the summer path, mux on the test path, reset switch closed
Xsummer vss ap an bp bn yp yn vdd vss test_mux
Xtest vdd ap2 an2 bp2 bn2 yp2 yn2 vdd vss test_mux
Xreset vdd ra rb rc vdd vss int_reset
Vvdd vdd 0 {{vdd}}
Vvss vss 0 0

* One millivolt across each closed switch at 0.9 V
Vap ap 0 0.901
Van an 0 0.901
Vbp bp 0 0.9
Vbn bn 0 0.9
Vyp yp 0 0.9
Vyn yn 0 0.9
Vap2 ap2 0 0.9
Van2 an2 0 0.9
Vbp2 bp2 0 0.901
Vbn2 bn2 0 0.901
Vyp2 yp2 0 0.9
Vyn2 yn2 0 0.9
Vra ra 0 0.901
Vrb rb 0 0.9
Vrc rc 0 0.9

.control
set num_threads=1
op
echo "mux_summer_p $&vyp#branch" > {output}
echo "mux_summer_n $&vyn#branch" >> {output}
echo "mux_test_p $&vyp2#branch" >> {output}
echo "mux_test_n $&vyn2#branch" >> {output}
echo "reset $&vrb#branch" >> {output}
.endc
.end
"""


QUANTIZER_DECK = """* Test-mode trip search {title}
.include {header}
.include {netlist}
{quantizer}
{clock}

Xquant x2p x2n cp1 cp2 cn1 cn2 test_p test_n test_sel clk clkc clkc_n clkb clkb_n vrefp vrefn
+ upper lower upper_held lower_held upper_captured upper_captured_b lower_captured lower_captured_b vdd vss quantizer
Xclock clk clkc clkc_n clkb clkb_n vdd vss retime_clock

* Supply and references
""" + SUPPLIES + """
* Second integrator held in reset at mid-rail, compensation elements at code 0 through their switches
Vx2 x2_source 0 0.9
Rx2p x2_source x2p 100
Rx2n x2_source x2n 100
Rcp1 vrefp cp1 300
Rcp2 vrefn cp2 300
Rcn1 vrefp cn1 300
Rcn2 vrefn cn2 300

* Clock at 64 MHz, test path selected
Vclk clk_source 0 PULSE(0 {{vdd}} 0 100p 100p {half} {period})
Rclk clk_source clk 50
Vsel sel_source 0 {{vdd}}
Rsel sel_source test_sel 50

* Tester: slow ramps of the differential test level around 0.9 V
Vtestp testp_source 0 PWL({positive})
Rtestp testp_source test_p 50
Vtestn testn_source 0 PWL({negative})
Rtestn testn_source test_n 50

* Loads of the retimed code (logic) and of the captured decisions (DAC and rotation inputs and their wire)
Cupper upper 0 30f
Clower lower 0 30f
Cupper_captured upper_captured 0 40f
Cupper_captured_b upper_captured_b 0 30f
Clower_captured lower_captured 0 30f
Clower_captured_b lower_captured_b 0 40f

""" + RECORD


def ramp_deck(environment, folder, name, centres, span, clocks):
    """Ramp the test level slowly across both trip points on the quantizer level."""
    first = 4 * PERIOD
    upper_stop = first + clocks * PERIOD
    lower_start = upper_stop + 4 * PERIOD
    lower_stop = lower_start + clocks * PERIOD
    finish = lower_stop + 2 * PERIOD
    upper, lower = centres
    points = [(0, upper - span), (first, upper - span), (upper_stop, upper + span),
              (upper_stop + PERIOD, lower - span), (lower_start, lower - span),
              (lower_stop, lower + span), (finish, lower + span)]
    positive, negative = level_sources(points)
    text = QUANTIZER_DECK.format(title=name, half=PERIOD / 2 - 100e-12, period=PERIOD,
                                 positive=positive, negative=negative, step=PERIOD / 16,
                                 finish=finish, saves="clk test_p test_n upper_held lower_held",
                                 output=os.path.join(folder, name + ".txt"), **environment)
    return text, ((first, upper_stop), (lower_start, lower_stop))


def trip_points(folder, name, windows):
    """Trip point of each comparator from its own ramp."""
    table = waveform.read_table(os.path.join(folder, name + ".txt"),
                                ["time", "clk", "test_p", "test_n", "upper_held", "lower_held"])
    level = table["test_p"] - table["test_n"]
    result = {}
    for comparator, (first, last) in zip(("upper", "lower"), windows):
        inside = (table["time"] >= first) & (table["time"] <= last + PERIOD)
        inputs, bits = trip.sample_decisions(table["time"][inside], table["clk"][inside],
                                             level[inside], table[comparator + "_held"][inside])
        result[comparator] = trip.trip_point(inputs, bits)
    return result


def search(environment, folder):
    """Find both trip points with a coarse ramp and a fine ramp centred on its result."""
    centres = (THRESHOLD, -THRESHOLD)
    for name, span, clocks in (("coarse", COARSE_SPAN, COARSE_CLOCKS), ("fine", FINE_SPAN, FINE_CLOCKS)):
        text, windows = ramp_deck(environment, folder, name, centres, span, clocks)
        deck.run(text, name, folder, "testmode")
        trips = trip_points(folder, name, windows)
        centres = (trips["upper"], trips["lower"])
        print(f"testmode: {name} trip points {1e3 * trips['upper']:.3f} and {1e3 * trips['lower']:.3f} mV",
              flush=True)
    return trips


def count_deck(environment, folder, levels):
    """Restart test mode once for each level and read its counts."""
    points = []
    enable = [(0, 0)]
    phases = []
    for index, level in enumerate(levels):
        begin = (FIRST + index * PHASE_CLOCKS) * PERIOD
        points += [(begin, level), (begin + (PHASE_CLOCKS - 1) * PERIOD, level)]
        enable += [(begin + 0.25 * PERIOD, 0), (begin + 0.25 * PERIOD + 100e-12, 1),
                   (begin + RELEASE * PERIOD, 1),
                   (begin + RELEASE * PERIOD + 100e-12, 0)]
        phases.append((FIRST + index * PHASE_CLOCKS, FIRST + (index + 1) * PHASE_CLOCKS))
    finish = (FIRST + len(levels) * PHASE_CLOCKS) * PERIOD
    points = [(0, levels[0])] + points
    positive, negative = level_sources(points)
    return HEADER.format(title="counts", half=PERIOD / 2 - 100e-12, period=PERIOD,
                         reset=4.25 * PERIOD, reset_end=4.25 * PERIOD + 100e-12,
                         enable=logic_pwl(enable),
                         positive=positive, negative=negative, step=PERIOD / 8, finish=finish,
                         saves="tdo tvalid", output=os.path.join(folder, "counts.txt"),
                         **environment), phases


def read_frames(folder, supply, phases):
    table = waveform.read_table(os.path.join(folder, "counts.txt"), ["time", "tdo", "tvalid"])
    result = []
    for first, last in phases:
        instants = waveform.clock_instants(PERIOD, first, last - first, 0.5)
        valid = testmode.logic_levels(waveform.sample(table["time"], table["tvalid"], instants), supply)
        data = testmode.logic_levels(waveform.sample(table["time"], table["tdo"], instants), supply)
        frames = testmode.frames(valid, data)
        if not frames:
            raise testmode.MeasurementError(f"no frame between clocks {first} and {last}")
        result.append(frames[0])
    return result


def main():
    folder = os.environ["SIGNOFF_DIR"]
    supply = float(os.environ["SIGNOFF_VDD"])
    header = {"header": os.environ["SIGNOFF_HEADER"], "netlist": os.environ["SIGNOFF_NETLIST"]}
    deck.link_cosim(folder, os.getcwd())
    environment = dict(header, modulator=deck.inline("spice/modulator.spice", os.getcwd()))
    quantizer = dict(header, quantizer=deck.inline("spice/quantizer.spice", os.getcwd()),
                     clock=deck.inline("spice/retime_clock.spice", os.getcwd()))

    # Measure the mid-rail switches
    output = os.path.join(folder, "switches.txt")
    deck.run(SWITCH_DECK.format(header=environment["header"], netlist=environment["netlist"],
                                output=output), "switches", folder, "testmode")
    resistances = testmode.switch_resistances(power.read_currents(output), 1e-3)
    print(f"mux_ohm = {max(value for name, value in resistances.items() if name.startswith('mux')):.1f}")
    print(f"reset_ohm = {resistances['reset']:.1f}")

    # Find both static trip points on the quantizer level
    trips = search(quantizer, folder)
    for name, value in trips.items():
        print(f"trip_{name}_mv = {1e3 * value:.4f}")

    # Read the counts 2 mV either side of each
    keys = [("upper", "above"), ("upper", "below"), ("lower", "above"), ("lower", "below")]
    levels = [trips[name] + (STEP if side == "above" else -STEP) for name, side in keys]
    text, phases = count_deck(environment, folder, levels)
    deck.run(text, "counts", folder, "testmode")
    frames = dict(zip(keys, read_frames(folder, supply, phases)))
    for (name, side), (upper, lower) in frames.items():
        print(f"count_{name}_{side} = {upper if name == 'upper' else lower}")
    for name, value in testmode.count_figures(frames).items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except deck.DeckError as error:
        sys.exit(str(error))
