"""Decision-path bench"""

import os
import sys

import numpy as np

sys.path.insert(0, os.getcwd())
from puffer import deck  # noqa: E402
from puffer.measure import decision, waveform  # noqa: E402
from puffer.measure.spectrum import MeasurementError  # noqa: E402

PERIOD = 15.625e-9
EDGE = 100e-12
STEP = 20e-12                 # held-edge step of the whole sweep, and of the short one near the balance
COARSE = 200e-12              # held-edge step of the short sweep away from the balance
NEAR_BALANCE = 40e-12         # half width of the short sweep's fine steps about the capture balance
BALANCE_LEAD = 0.21e-9        # held edge of the capture's balance before clkc falls, 0.19 to 0.25 ns
LATE = 1.0e-9                 # last held edge, after clkb
EARLY = 1.5e-9                # first held edge, before clkb
LEAD = 0.5e-9                 # first held edge before the capture closes, if that is earlier
MARGIN = 60e-12               # sweep start moved earlier, since decisions come up to 40 ps later than calibrated
PREPARE = 3.0e-9              # held edge of a clock that only sets up the next, before clkb
LEVEL = 0.25                  # differential test level of codes +1 and -1 at the core input
NEAR = 1e-12                  # cases either side of the balance
PRECISION = {True: 0.01e-12, False: 0.1e-12}   # bisection interval at the balance, whole and short
READ = 1e-9                   # element nodes and outputs read after clkb
WINDOW = 3e-9                 # master edges looked for before each clkb
HOLD_AFTER = 0.3e-9           # hold edges after a clock rise, as the test logic drives it
# Every step between the three codes once, each with the element pair low and high
CYCLE = (1, 0, 1, 0, 1, -1, 0, -1, 1, -1, 0, -1)
ELEMENTS = {name: [f"{name}{side}{index}" for side in "pn" for index in (1, 2)] for name in ("d1", "d2", "dc")}
MASTERS = ["xquant.xq.upper_master", "xquant.xq.lower_master", "xdac1.xretime_a.master",
           "xdac1.xretime_b.master", "xdac1.xrotate.master", "xdrive.xretime_upper.master",
           "xdrive.xretime_lower.master"]
HELD = ["upper_held", "lower_held"]
CAPTURED = ["upper_captured", "lower_captured"]
SAVES = (["clk", "clk_sense", "clkc", "clkb", "hold", "upper", "lower", "xdac1.xrotate.pair"] + HELD + CAPTURED
         + [node for nodes in ELEMENTS.values() for node in nodes] + MASTERS)

DECK = """* Decision path {title}
.include {header}
.include {netlist}
{quantizer}
{clock}
{dacs}

* Quantizer, its sense amplifiers on clk_sense
Xquant x2p x2n dcp1 dcp2 dcn1 dcn2 testp testn test_sel clk_sense clkc clkc_n clkb clkb_n vrefp vrefn
+ upper lower upper_held lower_held upper_captured upper_captured_b lower_captured lower_captured_b vdd vss quantizer

* Retiming clock on clk
Xclock clk clkc clkc_n clkb clkb_n vdd vss retime_clock

* Three DACs, the compensation DAC into the quantizer's summer
Xdac1 clkb clkb_n upper_captured upper_captured_b lower_captured lower_captured_b hold d1p1 d1p2 d1n1 d1n2
+ vrefp vrefn vdd vss dac1
Xdrive clkb clkb_n upper_captured lower_captured_b hold upper_q upper_q_b lower_q lower_q_b vdd vss dac_fixed_drive
Xdac2 upper_q upper_q_b lower_q lower_q_b d2p1 d2p2 d2n1 d2n2 vrefp vrefn vdd vss dac_fixed
Xdacc upper_q upper_q_b lower_q lower_q_b dcp1 dcp2 dcn1 dcn2 vrefp vrefn vdd vss dac_fixed
cwire_upper_q upper_q vss 10f
cwire_upper_q_b upper_q_b vss 10f
cwire_lower_q lower_q vss 10f
cwire_lower_q_b lower_q_b vss 10f

* Element resistors of both integrators into their virtual grounds at mid-rail
{elements}
* Loads of the retimed code: the test logic and the pins
Cupper upper 0 30f
Clower lower 0 30f

* Supply and references
Vvdd vdd 0 {{vdd}}
Vvss vss 0 0
Vrefp vrefp_source 0 1.4
Rrefp vrefp_source vrefp 10
Crefp vrefp 0 1n
Vrefn vrefn_source 0 0.4
Rrefn vrefn_source vrefn 10
Crefn vrefn 0 1n
Vcm vcm_source 0 0.9
Rcm vcm_source vground 10
Ccm vground 0 1n

* Second integrator at mid-rail through its output resistance, test path selected
Vx2 x2_source 0 0.9
Rx2p x2_source x2p 100
Rx2n x2_source x2n 100
Vsel sel_source 0 {{vdd}}
Rsel sel_source test_sel 50

* Test level, one code a clock, changed while the sense amplifiers reset
Vtestp testp_source 0 PWL({positive})
Rtestp testp_source testp 50
Vtestn testn_source 0 PWL({negative})
Rtestn testn_source testn 50

* Two clocks. In the modulator one clk drives both; here the sense amplifiers take their own, so
* that each decision reaches upper_held or lower_held at a chosen time against clkb.
Vclk clk_source 0 PULSE(0 {{vdd}} 0 {edge} {edge} {high} {period})
Rclk clk_source clk 50
Vsense sense_source 0 PWL({sense})
Rsense sense_source clk_sense 50

* Hold low, raised for one clock only to clear the element pair
Vhold hold_source 0 PWL({hold})
Rhold hold_source hold 50

* Solve with KLU and skip the devices whose terminals did not move
* A truncation tolerance of 3 holds clkb to within a picosecond from clock to clock, where the
* default of 7 moved it by up to 15 ps.
.options klu bypass=1 trtol=3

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


def pwl(points):
    return " ".join(f"{time:.12e} {value}" for time, value in points)


def logic_pwl(edges, first):
    """PWL of a logic source from its edge times, high at the supply of the corner."""
    points = [(0, "{vdd}" if first else 0)]
    level = first
    for time in edges:
        points += [(time, "{vdd}" if level else 0), (time + EDGE, 0 if level else "{vdd}")]
        level = not level
    return pwl(points)


def element_loads():
    lines = []
    for name, kind in (("d1", "int1"), ("d2", "int2")):
        for node in ELEMENTS[name]:
            lines.append(f"x{node} {node} vground vss loop_resistor w={{{kind}_rdac_w}} l={{{kind}_rdac_l}}")
    return "\n".join(lines)


class Bench:
    def __init__(self):
        self.folder = os.environ["SIGNOFF_DIR"]
        self.supply = float(os.environ["SIGNOFF_VDD"])
        root = os.getcwd()
        self.parts = {"header": os.environ["SIGNOFF_HEADER"], "netlist": os.environ["SIGNOFF_NETLIST"],
                      "quantizer": deck.inline("spice/quantizer.spice", root),
                      "clock": deck.inline("spice/retime_clock.spice", root),
                      "dacs": deck.inline("spice/dacs.spice", root), "elements": element_loads()}
        self.timing = None

    def run(self, name, clocks):
        """Simulate a list of clocks, each a (code, held-edge time against clkb, hold) triple."""
        delays = self.timing["decision"]
        typical = float(np.mean(list(delays.values())))
        sense, hold = [], []
        positive = [(0, f"{0.9 + LEVEL * clocks[0][0] / 2:.4f}")]
        negative = [(0, f"{0.9 - LEVEL * clocks[0][0] / 2:.4f}")]
        previous = clocks[0][0]
        for index, (code, offset, held) in enumerate(clocks):
            rise = index * PERIOD + self.timing["clkb"] + offset - delays.get((previous, code), typical)
            sense += [rise, rise + PERIOD / 2 - EDGE]
            if index and code != previous:
                change = rise - PERIOD / 2
                for points, sign in ((positive, 1), (negative, -1)):
                    points += [(change, f"{0.9 + sign * LEVEL * previous / 2:.4f}"),
                               (change + EDGE, f"{0.9 + sign * LEVEL * code / 2:.4f}")]
            if held:
                hold += [index * PERIOD + HOLD_AFTER, (index + 1) * PERIOD + HOLD_AFTER]
            previous = code
        if np.any(np.diff(sense) <= EDGE):
            raise MeasurementError(f"{name}: the sense clock's edges overlap")
        finish = (len(clocks) + 1) * PERIOD
        text = DECK.format(title=name, edge=EDGE, high=PERIOD / 2 - EDGE, period=PERIOD,
                           sense=logic_pwl(sense, False), positive=pwl(positive), negative=pwl(negative),
                           hold=logic_pwl(hold, False), saves=" ".join(SAVES), step=PERIOD / 8,
                           finish=finish, output=os.path.join(self.folder, name + ".txt"), **self.parts)
        deck.run(text, name, self.folder, "decision_path")
        return Record(waveform.read_table(os.path.join(self.folder, name + ".txt"), ["time"] + SAVES),
                      self.supply, clocks)


class Record:
    """One transient: its clocks and what each consumer took in them."""

    def __init__(self, table, supply, clocks):
        self.table = table
        self.supply = supply
        self.clocks = clocks
        time = table["time"]
        half = supply / 2
        self.clkb = decision.crossings(time, table["clkb"], half, 1)
        self.clkc = decision.crossings(time, table["clkc"], half, -1)
        self.clk_fall = decision.crossings(time, table["clk"], half, -1)
        if len(self.clkb) < len(clocks):
            raise MeasurementError(f"{len(self.clkb)} clkb edges for {len(clocks)} clocks")
        self.clkb = self.clkb[:len(clocks)]

    def codes(self):
        """Codes of DAC1, DAC2, the compensation DAC and the output, read after each clkb."""
        instants = self.clkb + READ
        time = self.table["time"]
        columns = []
        for name in ("d1", "d2", "dc"):
            nodes = [waveform.sample(time, self.table[node], instants) for node in ELEMENTS[name]]
            columns.append(decision.element_codes(nodes[0], nodes[1], nodes[2], nodes[3], 0.4, 1.4))
        upper = waveform.sample(time, self.table["upper"], instants)
        lower = waveform.sample(time, self.table["lower"], instants)
        columns.append(decision.output_codes(upper, lower, self.supply))
        return np.column_stack(columns)

    def element_levels(self, keep):
        instants = self.clkb[keep] + READ
        return np.concatenate([waveform.sample(self.table["time"], self.table[node], instants)
                               for nodes in ELEMENTS.values() for node in nodes])

    def held_offsets(self, indices):
        """Held edges of the given clocks against their own clkb."""
        result = []
        for name in HELD:
            edges = decision.crossings(self.table["time"], self.table[name], self.supply / 2)
            for index in indices:
                near = edges[(edges > self.clkb[index] - PERIOD / 2) & (edges <= self.clkb[index] + PERIOD / 2)]
                result += list(near - self.clkb[index])
        if not result:
            raise MeasurementError("no held edge in the clocks swept")
        return np.array(result)

    def resolution(self, indices):
        """Latest captured edge after the capture closed, over the given clocks."""
        latest = []
        for name in CAPTURED:
            edges = decision.crossings(self.table["time"], self.table[name], self.supply / 2)
            for index in indices:
                close = self.clkc[index]
                near = edges[(edges > close) & (edges < close + PERIOD / 2)]
                if near.size:
                    latest.append(near[-1] - close)
        if not latest:
            raise MeasurementError("no captured edge after the capture closed")
        return max(latest)

    def captured(self):
        """The captured decisions read just before each next clock opens the capture."""
        instants = (np.arange(len(self.clocks)) + 1) * PERIOD - 0.2e-9
        return {name: waveform.sample(self.table["time"], self.table[name], instants) > self.supply / 2
                for name in CAPTURED}

    def element_edges(self, names=None):
        """Mid-swing crossings of the element nodes after the first clock fall."""
        names = names or [node for nodes in ELEMENTS.values() for node in nodes]
        edges = np.concatenate([decision.crossings(self.table["time"], self.table[node], 0.9) for node in names])
        return edges[edges > self.clk_fall[0]]

    def slack(self):
        values = [decision.settle_slack(self.table["time"], self.table[node], self.clkb[1:-1], self.supply, WINDOW)
                  for node in MASTERS]
        values = [value for value in values if value is not None]
        if not values:
            raise MeasurementError("no master node moved")
        return min(values)


def bits(code):
    return {"upper_captured": code == 1, "lower_captured": code >= 0}


def decisive(step, held_times):
    """The comparator whose held edge comes last in a step."""
    names = [name for name in CAPTURED if bits(step[0])[name] != bits(step[1])[name]]
    return max(names, key=lambda name: held_times.get((step, name), 0))


def calibrate(bench):
    """Time each decision from its sense clock edge, and clkb from clk, all well before the capture closes."""
    early = {(a, b): 2e-9 for a in (-1, 0, 1) for b in (-1, 0, 1)}
    bench.timing = {"clkb": PERIOD / 2 + 1e-9, "decision": early}
    clocks = [(CYCLE[-1], -PREPARE, True)] + [(code, -PREPARE, False) for code in CYCLE * 2]
    record = bench.run("calibrate", clocks)
    time = record.table["time"]
    sense = decision.crossings(time, record.table["clk_sense"], record.supply / 2, 1)
    delays, held_times = {}, {}
    for index in range(13, len(clocks)):
        step = (clocks[index - 1][0], clocks[index][0])
        for name, captured in zip(HELD, CAPTURED):
            edges = decision.crossings(time, record.table[name], record.supply / 2)
            edges = edges[(edges > sense[index]) & (edges < sense[index] + PERIOD / 2)]
            if bits(step[0])[captured] != bits(step[1])[captured]:
                if edges.size != 1:
                    raise MeasurementError(f"calibration: {edges.size} edges of {name} in clock {index}")
                held_times[(step, captured)] = edges[0] - sense[index]
                delays[step] = max(delays.get(step, 0), edges[0] - sense[index])
    rises = record.clkb - np.arange(len(clocks)) * PERIOD
    bench.timing = {"clkb": float(np.median(rises)), "decision": delays, "held": held_times,
                    "capture": float(np.median(record.clkb - record.clkc[:len(record.clkb)]))}


def offsets(bench, whole):
    """Held-edge times against clkb, from well before the capture closes to after clkb.

    The whole sweep steps by STEP throughout. The short one steps by COARSE and adds STEP near the
    capture's balance, because away from it every consumer reads a captured level that no longer
    moves. A balance inside the fine steps leaves the bisection a 20 ps bracket, not 200 ps.
    """
    first = -max(EARLY, bench.timing["capture"] + LEAD) - MARGIN
    count = int(np.floor((LATE + STEP - first) / STEP + 1e-6)) + 1
    grid = first + np.arange(count) * STEP
    if whole:
        return grid
    balance = -bench.timing["capture"] - BALANCE_LEAD
    coarse = first + np.arange(int(np.floor((LATE - first) / COARSE + 1e-6)) + 2) * COARSE
    fine = grid[np.abs(grid - balance) <= NEAR_BALANCE + 1e-15]
    return np.unique(np.concatenate([coarse, fine]))


def sweep(bench, whole):
    """Every step and element pair at each held-edge time of the sweep."""
    clocks = [(CYCLE[-1], -PREPARE, True)]
    for offset in offsets(bench, whole):
        clocks += [(code, offset, False) for code in CYCLE]
    clocks += [(CYCLE[-1], -PREPARE, False)]
    return bench.run("sweep", clocks)


def brackets(record, bench):
    """For each step, the latest offset taken in its own clock and the earliest taken a clock late."""
    captured = record.captured()
    result = {}
    for index in range(1, len(record.clocks) - 1):
        step = (record.clocks[index - 1][0], record.clocks[index][0])
        offset = record.clocks[index][1]
        name = decisive(step, bench.timing["held"])
        on_time = captured[name][index] == bits(step[1])[name]
        early, late = result.get(step, (-np.inf, np.inf))
        if on_time:
            early = max(early, offset)
        else:
            late = min(late, offset)
        result[step] = (early, late)
    for step, (early, late) in result.items():
        if not np.isfinite(early) or not np.isfinite(late) or late <= early:
            raise MeasurementError(f"no capture balance found for step {step}")
    return result


def preparation(old, pair):
    """Two codes after a hold clock that leave old captured and the element pair at pair.

    The pair toggles on every code 0 taken outside hold, so the first code sets its parity.
    """
    if old != 0:
        return [0 if pair else old, old]
    return [1 if pair else 0, old]


def case_clocks(step, pair, offset):
    """A hold clock, two codes that set up the step and the pair, then the step itself."""
    codes = preparation(step[0], pair)
    return [(step[0], -PREPARE, True)] + [(code, -PREPARE, False) for code in codes] + [(step[1], offset, False)]


def bisect(bench, bounds, precision):
    """Narrow each step's bracket onto the capture latch's balance, each step set up as in the balance run."""
    steps = sorted(bounds)
    iteration = 0
    while max(late - early for early, late in bounds.values()) > precision:
        clocks = []
        for step in steps:
            early, late = bounds[step]
            clocks += case_clocks(step, False, (early + late) / 2)
        clocks.append((steps[-1][1], -PREPARE, False))
        record = bench.run(f"bisect{iteration}", clocks)
        captured = record.captured()
        for number, step in enumerate(steps):
            index = 4 * number + 3
            name = decisive(step, bench.timing["held"])
            early, late = bounds[step]
            middle = (early + late) / 2
            if captured[name][index] == bits(step[1])[name]:
                bounds[step] = (middle, late)
            else:
                bounds[step] = (early, middle)
        iteration += 1
    return {step: (early + late) / 2 for step, (early, late) in bounds.items()}


def balance(bench, centres, whole):
    """The twelve cases at each step's balance, and in the whole run a picosecond either side too."""
    clocks, cases = [], []
    shifts = (-NEAR, 0.0, NEAR) if whole else (0.0,)
    for step, centre in sorted(centres.items()):
        for pair in (False, True):
            for shift in shifts:
                clocks += case_clocks(step, pair, centre + shift)
                cases.append((step, pair, shift, len(clocks) - 1))
    clocks.append((clocks[-1][0], -PREPARE, False))
    return bench.run("balance", clocks), cases


def bracketed(record, cases, bench):
    """Cases taken in their own clock a picosecond early and a clock late a picosecond late."""
    captured = record.captured()
    result = {}
    for step, pair, shift, index in cases:
        name = decisive(step, bench.timing["held"])
        on_time = captured[name][index] == bits(step[1])[name]
        if shift < 0:
            result[(step, pair)] = on_time
        elif shift > 0:
            result[(step, pair)] = result.get((step, pair), False) and not on_time
    return sum(result.values())


def judged(record):
    """Clocks other than the hold clocks, whose DAC codes are forced."""
    return np.array([not held for _, _, held in record.clocks])


def main():
    whole = "--whole" in sys.argv[1:]
    bench = Bench()
    calibrate(bench)
    print(f"capture_to_clkb_ns = {1e9 * bench.timing['capture']:.4f}")

    # Sweep the held edge across the capture close
    record = sweep(bench, whole)
    keep = judged(record)
    swept = range(1, len(record.clocks) - 1)
    held = record.held_offsets(swept)
    pairs = waveform.sample(record.table["time"], record.table["xdac1.xrotate.pair"], record.clkb - 0.5e-9)
    cases = {((record.clocks[index - 1][0], record.clocks[index][0]), pairs[index] > record.supply / 2)
             for index in swept if record.clocks[index - 1][0] != record.clocks[index][0]}
    edges = record.element_edges()
    mean, spread = decision.dac_delay(record.clk_fall, edges, PERIOD)
    node_spread = max(decision.dac_delay(record.clk_fall, record.element_edges([node]), PERIOD)[1]
                      for nodes in ELEMENTS.values() for node in nodes)
    sweep_split = decision.split_clocks(record.codes()[keep])
    sweep_midswing = decision.midswing_count(record.element_levels(keep), 0.4, 1.4)
    slack = record.slack()

    # Bisect onto each step's capture balance and run the cases there
    centres = bisect(bench, brackets(record, bench), PRECISION[whole])
    near, cases_near = balance(bench, centres, whole)
    keep = judged(near)
    balance_split = decision.split_clocks(near.codes()[keep])
    balance_midswing = decision.midswing_count(near.element_levels(keep), 0.4, 1.4)
    resolution = near.resolution([index for _, _, _, index in cases_near])

    print(f"cases_swept = {len(cases)}")
    print(f"held_edge_times = {len(offsets(bench, whole))}")
    print(f"first_held_edge_ns = {1e9 * held.min():.4f}")
    print(f"last_held_edge_ns = {1e9 * held.max():.4f}")
    print(f"balance_earliest_ns = {1e9 * min(centres.values()):.4f}")
    print(f"balance_latest_ns = {1e9 * max(centres.values()):.4f}")
    if whole:
        print(f"balance_cases_bracketed = {bracketed(near, cases_near, bench)}")
    print(f"balance_resolution_ns = {1e9 * resolution:.4f}")
    print(f"setup_slack_ns = {1e9 * slack:.4f}")
    print(f"dac_delay_ns = {1e9 * mean:.4f}")
    print(f"dac_delay_spread_ps = {1e12 * spread:.2f}")
    print(f"dac_node_spread_ps = {1e12 * node_spread:.2f}")
    print(f"split_clocks = {sweep_split + balance_split}")
    print(f"midswing_nodes = {sweep_midswing + balance_midswing}")


if __name__ == "__main__":
    try:
        main()
    except deck.DeckError as error:
        sys.exit(str(error))
