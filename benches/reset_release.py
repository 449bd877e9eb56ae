"""Reset-release bench"""

import os
import sys

import numpy as np

sys.path.insert(0, os.getcwd())
from puffer import deck  # noqa: E402
from puffer.measure import decision, waveform  # noqa: E402
from puffer.measure.spectrum import MeasurementError  # noqa: E402

PERIOD = 15.625e-9
EDGE = 100e-12
RESET_CLOCKS = 4              # rst_n low before each release
WATCH = 8                     # clocks compared after each release
SPACING = 14                  # clocks from one release to the next
LEVEL = 0.5                   # differential input, so that the codes leave 0 soon after each release
ELEMENTS = {name: [f"xdut.{name}{side}{index}" for side in "pn" for index in (1, 2)] for name in ("d1", "d2", "dc")}
SAVES = ["clk", "xdut.clkb", "upper", "lower"] + [node for nodes in ELEMENTS.values() for node in nodes]

DECK = """* Reset release {title}
""" + deck.MODULATOR + """
* Input held at a DC level, test mode off
Vinp inp_source 0 {positive}
Rinp inp_source inp 50
Vinn inn_source 0 {negative}
Rinn inn_source inn 50
Vtest test_source 0 0
Rtest test_source test_en 50
Rtestp vcm test_p 50
Rtestn vcm test_n 50

* Clock at 64 MHz, and reset released at the instants under test
Vclk clk_source 0 PULSE(0 {{vdd}} 0 {edge} {edge} {high} {period})
Rclk clk_source clk 50
Vrst rst_source 0 PWL({reset})
Rrst rst_source rst_n 50

* Loads of the output pins
Cupper upper 0 10f
Clower lower 0 10f
Ctdo tdo 0 10f
Ctvalid tvalid 0 10f

* Solve with KLU
.options klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save {saves}
tran {step} {finish}
wrdata {output} {saves}
.endc
.end
"""


def run(parts, folder, name, reset, clocks):
    finish = clocks * PERIOD
    text = DECK.format(title=name, edge=EDGE, high=PERIOD / 2 - EDGE, period=PERIOD,
                       positive=0.9 + LEVEL / 2, negative=0.9 - LEVEL / 2, reset=reset,
                       saves=" ".join(SAVES), step=PERIOD / 8, finish=finish,
                       output=os.path.join(folder, name + ".txt"), **parts)
    deck.run(text, name, folder, "reset_release")
    return waveform.read_table(os.path.join(folder, name + ".txt"), ["time"] + SAVES)


def reset_pwl(releases):
    """rst_n low from the start and for RESET_CLOCKS before each later release, high after each."""
    points = [(0, "0")]
    for number, release in enumerate(releases):
        if number:
            fall = release - RESET_CLOCKS * PERIOD
            points += [(fall - EDGE / 2, "{vdd}"), (fall + EDGE / 2, "0")]
        points += [(release - EDGE / 2, "0"), (release + EDGE / 2, "{vdd}")]
    return " ".join(f"{time:.12e} {value}" for time, value in points)


def main():
    folder = os.environ["SIGNOFF_DIR"]
    supply = float(os.environ["SIGNOFF_VDD"])
    root = os.getcwd()
    deck.link_cosim(folder, root)
    parts = {"header": os.environ["SIGNOFF_HEADER"], "netlist": os.environ["SIGNOFF_NETLIST"],
             "modulator": deck.inline("spice/modulator.spice", root)}

    # Time clkb against the clock with the loop held open
    table = run(parts, folder, "clock", reset_pwl([]), 4)
    rises = decision.crossings(table["time"], table["xdut.clkb"], supply / 2, 1)
    if rises.size < 2:
        raise MeasurementError("clkb did not toggle")
    clkb = float(np.median(rises - np.floor(rises / PERIOD) * PERIOD))
    print(f"clk_to_clkb_ns = {1e9 * clkb:.4f}")

    # Release rst_n before clkb, and before, at and after a clock rise
    first = RESET_CLOCKS + 2
    names = ["before_clkb", "before_clk", "at_clk", "after_clk"]
    shifts = [clkb - 0.3e-9, -0.3e-9, 0.0, 0.3e-9]
    releases = [(first + index * SPACING) * PERIOD + shift for index, shift in enumerate(shifts)]
    table = run(parts, folder, "release", reset_pwl(releases), first + len(shifts) * SPACING)

    time = table["time"]
    edges = decision.crossings(time, table["xdut.clkb"], supply / 2, 1)
    total = 0
    for name, release in zip(names, releases):
        after = edges[edges > release][:WATCH]
        if after.size < WATCH:
            raise MeasurementError(f"fewer than {WATCH} clkb edges after the release {name}")
        instants = after + 1e-9
        columns = []
        for nodes in ELEMENTS.values():
            levels = [waveform.sample(time, table[node], instants) for node in nodes]
            columns.append(decision.element_codes(*levels, 0.4, 1.4))
        columns.append(decision.output_codes(waveform.sample(time, table["upper"], instants),
                                             waveform.sample(time, table["lower"], instants), supply))
        codes = np.column_stack(columns)
        split = decision.split_clocks(codes)
        moved = int(np.count_nonzero(codes[:, -1] != 0))
        print(f"split_{name} = {split}")
        print(f"nonzero_codes_{name} = {moved}")
        total += split
    print(f"reset_split_clocks = {total}")


if __name__ == "__main__":
    try:
        main()
    except deck.DeckError as error:
        sys.exit(str(error))
