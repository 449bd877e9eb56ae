"""Area estimate of puffer-quantizer"""

import argparse
import json
import os
import re
import sys

# Cells and how many of each the modulator holds
CELLS = {"ota": 2, "int_reset": 4, "ladder": 1, "test_mux": 1, "dac_switch": 12, "dac_rotate": 1,
         "dac_retime": 4}

# Allowances around each device, in um
GATE_ALLOWANCE = 0.5          # diffusion beside a gate
CAPACITOR_ALLOWANCE = 2.0     # MIM spacing
RESISTOR_SPACING = 1.5        # poly spacing beside a resistor
RESISTOR_ENDS = 2.0           # contacts at both ends

# Loop resistors and capacitors of the hand-written levels, and how many of each
LOOP_RESISTORS = {"int1_rin": 2, "int1_rdac": 4, "int2_rin": 2, "int2_rdac": 4, "sum_rx": 2, "sum_rc": 4}
LOOP_CAPACITORS = {"int1_cap": 2, "int2_cap": 2}
RETIME_CAPACITORS = (6, 4.5)  # MIM loads of the retiming clock's resolution stages, count and side

# Layout factors: drawn analog area over device area, and placement utilisation of the logic
ANALOG_FACTOR = 2.5
LOGIC_UTILISATION = 0.6
SEGMENTS = 4                  # each loop resistor is four segments


def value(line, key):
    match = re.search(r"\b" + key + r"=([0-9.eE+-]+)", line)
    return float(match.group(1)) if match else None


def device_area(text):
    """Area in um^2 of the transistors, MIM capacitors and poly resistors of a flat cell netlist."""
    total = 0.0
    for line in text.replace("\n+", " ").lower().splitlines():
        if not line.startswith("x"):
            continue
        width, length = value(line, "w"), value(line, "l")
        if width is None or length is None:
            continue
        count = (value(line, "mult") or 1) * (value(line, "m") or 1) * (value(line, "mf") or 1)
        if "fet" in line:
            total += width * (length + GATE_ALLOWANCE) * count
        elif "cap_mim" in line:
            total += (width + CAPACITOR_ALLOWANCE) * (length + CAPACITOR_ALLOWANCE) * count
        elif "res_" in line:
            total += (width + RESISTOR_SPACING) * (length + RESISTOR_ENDS) * count
    return total


def loop_area(values):
    """Area in um^2 of the integrators' and summer's resistors and capacitors."""
    total = 0.0
    for name, count in LOOP_RESISTORS.items():
        width, length = values[f"{name}_w"], values[f"{name}_l"]
        total += count * SEGMENTS * (width + RESISTOR_SPACING) * (length + RESISTOR_ENDS)
    for name, count in LOOP_CAPACITORS.items():
        total += count * (values[f"{name}_w"] + CAPACITOR_ALLOWANCE) * (values[f"{name}_l"] + CAPACITOR_ALLOWANCE)
    number, side = RETIME_CAPACITORS
    total += number * (side + CAPACITOR_ALLOWANCE) ** 2
    return total


def estimate(netlists, loop_values, qcore_um2, logic_cells_um2):
    """Rows of (part, device or cell area, estimated drawn area) in um^2."""
    rows = []
    for cell, count in CELLS.items():
        path = os.path.join(netlists, f"{cell}.spice")
        if not os.path.isfile(path):
            raise FileNotFoundError(f"no netlist {path}; run make netlists")
        with open(path) as handle:
            devices = count * device_area(handle.read())
        rows.append((f"{cell} x{count}", devices, devices * ANALOG_FACTOR))
    devices = loop_area(loop_values)
    rows.append(("loop resistors and capacitors", devices, devices * ANALOG_FACTOR))
    rows.append(("qcore, drawn", None, qcore_um2))
    rows.append(("test_ctrl, standard cells", logic_cells_um2, logic_cells_um2 / LOGIC_UTILISATION))
    return rows


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--netlists", default="build/xschem")
    parser.add_argument("--loop", default="build/loop/values.json")
    parser.add_argument("--qcore-um2", type=float, required=True, help="qcore's area from signoff/qcore.toml")
    parser.add_argument("--logic-um2", type=float, required=True, help="test_ctrl's cell area from the flow")
    arguments = parser.parse_args()
    if not os.path.isfile(arguments.loop):
        sys.exit(f"area_estimate: no {arguments.loop}; run make loop")
    with open(arguments.loop) as handle:
        loop_values = json.load(handle)
    rows = estimate(arguments.netlists, loop_values, arguments.qcore_um2, arguments.logic_um2)
    for part, devices, drawn in rows:
        shown = "" if devices is None else f"{devices:9.0f}"
        print(f"{part:32s} {shown:>9s} {drawn:9.0f}")
    print(f"{'total':32s} {'':9s} {sum(row[2] for row in rows):9.0f}")


if __name__ == "__main__":
    main()
