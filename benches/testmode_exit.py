"""Test-mode exit bench"""

import os
import sys

sys.path.insert(0, os.getcwd())
from puffer import deck  # noqa: E402
from puffer.measure import agreement, waveform  # noqa: E402

PERIOD = 15.625e-9
EDGE = 100e-12
LEVEL = 0.25                  # DC input in full scale
TEST_START = 8                # clock at which test_en rises
TEST_CLOCKS = 40              # clocks in test mode, integrators held in reset
AFTER_CLOCKS = 560            # clocks recorded after test_en falls, two 256-clock windows and more
SAMPLE_PHASE = 0.9

DECK = """* Test-mode exit
""" + deck.MODULATOR + """
* Input held at a DC level, test level at mid-rail
Vinp inp_source 0 {positive}
Rinp inp_source inp 50
Vinn inn_source 0 {negative}
Rinn inn_source inn 50
Rtestp vcm test_p 50
Rtestn vcm test_n 50

* Clock at 64 MHz, reset for four clocks, then test mode entered and left a quarter clock after an edge
Vclk clk_source 0 PULSE(0 {{vdd}} 0 {edge} {edge} {high} {period})
Rclk clk_source clk 50
Vrst rst_source 0 PWL(0 0 {reset} 0 {reset_end} {{vdd}})
Rrst rst_source rst_n 50
Vtest test_source 0 PWL(0 0 {enter} 0 {enter_end} {{vdd}} {leave} {{vdd}} {leave_end} 0)
Rtest test_source test_en 50

* Loads of the output pins
Cupper upper 0 10f
Clower lower 0 10f
Ctdo tdo 0 10f
Ctvalid tvalid 0 10f

* Solve with KLU
.options klu

.control
set num_threads=1
* Restore twice ngspice's default truncation tolerance, which XSPICE instances cut to 1
set xtrtol=14
set wr_singlescale
set wr_vecnames
save upper lower
tran {step} {finish}
linearize upper lower
wrdata {output} upper lower
.endc
.end
"""


def main():
    folder = os.environ["SIGNOFF_DIR"]
    supply = float(os.environ["SIGNOFF_VDD"])
    root = os.getcwd()
    deck.link_cosim(folder, root)
    leave = TEST_START + TEST_CLOCKS
    clocks = leave + AFTER_CLOCKS
    text = DECK.format(header=os.environ["SIGNOFF_HEADER"], netlist=os.environ["SIGNOFF_NETLIST"],
                       modulator=deck.inline("spice/modulator.spice", root),
                       positive=0.9 + LEVEL / 2, negative=0.9 - LEVEL / 2, edge=EDGE,
                       high=PERIOD / 2 - EDGE, period=PERIOD,
                       reset=4.25 * PERIOD, reset_end=4.25 * PERIOD + EDGE,
                       enter=(TEST_START + 0.25) * PERIOD, enter_end=(TEST_START + 0.25) * PERIOD + EDGE,
                       leave=(leave + 0.25) * PERIOD, leave_end=(leave + 0.25) * PERIOD + EDGE,
                       step=PERIOD / 8, finish=(clocks + 1) * PERIOD,
                       output=os.path.join(folder, "exit.txt"))
    try:
        deck.run(text, "exit", folder, "testmode_exit")
    except deck.DeckError as error:
        sys.exit(str(error))

    # Count the clocks from test_en's fall until the 256-clock mean stays within 1% of the input
    table = waveform.read_table(os.path.join(folder, "exit.txt"), ["time", "upper", "lower"])
    instants = waveform.clock_instants(PERIOD, TEST_START, clocks - TEST_START, SAMPLE_PHASE)
    codes = waveform.thermometer_codes(waveform.sample(table["time"], table["upper"], instants),
                                       waveform.sample(table["time"], table["lower"], instants), supply)
    print(f"testmode_exit: {clocks} clocks read, test_en fell at clock {leave}", flush=True)
    window = agreement.WINDOW_CLOCKS
    print(f"first_mean = {codes[TEST_CLOCKS:TEST_CLOCKS + window].mean():.5f}")
    print(f"last_mean = {codes[-window:].mean():.5f}")
    print(f"recovery_clocks = {agreement.recovery_clocks(codes, TEST_CLOCKS, LEVEL)}")


if __name__ == "__main__":
    main()
