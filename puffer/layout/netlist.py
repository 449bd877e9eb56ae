"""Extracted netlist of the quantizer core

Reads Magic's flat extraction, shares each node's junction area among its
devices, drops dummies whose terminals are all one net, merges the halves of
each common-centroid pair into one device, and writes the subcircuit with the
schematic's port order. A merged device gets the summed width and areas and
one finger for each part merged, so that its mismatch is one draw scaled by
its whole area, as on the schematic.

    python3 -m puffer.layout.netlist MAGIC_NETLIST SCHEMATIC_NETLIST OUTPUT
"""

import re
import sys
from collections import OrderedDict

SUMMED = ("w", "ad", "as", "pd", "ps")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


class NetlistError(Exception):
    """A netlist line that this reader does not understand"""


def join_lines(text):
    """Join continuation lines and drop comments and blank lines."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError("continuation with no line before it")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def number(text):
    """Read a SPICE number with an optional scale letter."""
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)([fpnum]?)", text.lower())
    if not match:
        raise NetlistError(f"not a number: {text}")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def head_of(lines):
    """Return the name and ports of the one subcircuit among joined lines."""
    heads = [line for line in lines if line.lower().startswith(".subckt")]
    if len(heads) != 1:
        raise NetlistError(f"expected one subcircuit, found {len(heads)}")
    head = heads[0].split()
    return head[1], [port for port in head[2:] if "=" not in port]


def read_ports(text):
    """Return the name and ports of the one subcircuit, reading its head line only."""
    return head_of(join_lines(text))


def read_subcircuit(text):
    """Return the name, ports, transistors and other lines of the one subcircuit."""
    lines = join_lines(text)
    name, ports = head_of(lines)
    transistors, others = [], []
    inside = False
    for line in lines:
        lower = line.lower()
        if lower.startswith(".subckt"):
            inside = True
        elif lower.startswith(".ends"):
            inside = False
        elif inside and lower.startswith("x") and len(line.split()) > 5 and "fet" in line.split()[5]:
            fields = line.split()
            if len(fields) < 7:
                raise NetlistError(f"short device line: {line}")
            parameters = OrderedDict()
            for item in fields[6:]:
                key, _, value = item.partition("=")
                if not value:
                    raise NetlistError(f"parameter without a value: {item}")
                parameters[key.lower()] = value
            if "w" not in parameters or "l" not in parameters:
                raise NetlistError(f"device without w or l: {line}")
            transistors.append({"name": fields[0], "nodes": fields[1:5],
                                "model": fields[5], "parameters": parameters})
        elif inside:
            others.append(line)
    return name, ports, transistors, others


def distribute(transistors):
    """Share each node's junction area and perimeter among its devices by width.

    Magic writes the whole diffusion of a node on the first device that it
    meets there and zero on the others; a merged pair would then carry its
    node's diffusion on one side only.
    """
    totals = {}
    widths = {}
    for device in transistors:
        drain, _, source, _ = device["nodes"]
        width = number(device["parameters"]["w"])
        for node, side in ((drain, "d"), (source, "s")):
            area = number(device["parameters"].get(f"a{side}", "0"))
            perimeter = number(device["parameters"].get(f"p{side}", "0"))
            total = totals.setdefault(node, [0.0, 0.0])
            total[0] += area
            total[1] += perimeter
            widths[node] = widths.get(node, 0.0) + width
    for device in transistors:
        drain, _, source, _ = device["nodes"]
        width = number(device["parameters"]["w"])
        for node, side in ((drain, "d"), (source, "s")):
            share = width / widths[node]
            device["parameters"][f"a{side}"] = f"{totals[node][0] * share:.6g}"
            device["parameters"][f"p{side}"] = f"{totals[node][1] * share:.6g}"
    return transistors


def oriented(device, first):
    """Return a device's parameters with drain and source on the nodes of first."""
    parameters = dict(device["parameters"])
    if device["nodes"][0] != first["nodes"][0]:
        for drain_key, source_key in (("ad", "as"), ("pd", "ps")):
            parameters[drain_key], parameters[source_key] = (
                parameters.get(source_key, "0"), parameters.get(drain_key, "0"))
    return parameters


def merge(transistors):
    """Drop shorted dummies and merge parallel devices; return the devices kept."""
    groups = OrderedDict()
    for device in transistors:
        drain, gate, source, bulk = device["nodes"]
        if len({drain, gate, source, bulk}) == 1:
            continue
        key = (device["model"], gate, bulk, frozenset((drain, source)),
               number(device["parameters"]["l"]))
        groups.setdefault(key, []).append(device)
    kept = []
    for devices in groups.values():
        first = devices[0]
        parameters = OrderedDict(first["parameters"])
        for key in SUMMED:
            if key in parameters:
                total = sum(number(oriented(device, first)[key]) for device in devices)
                parameters[key] = f"{total:.6g}"
        parameters["nf"] = str(len(devices))
        kept.append({"name": first["name"], "nodes": first["nodes"],
                     "model": first["model"], "parameters": parameters})
    return kept


def write(name, ports, devices, others, source):
    """Return the text of the merged subcircuit."""
    lines = [f"* {name}, extracted by Magic, halves merged ({source})",
             f".subckt {name} {' '.join(ports)}"]
    for device in devices:
        settings = " ".join(f"{key}={value}" for key, value in device["parameters"].items())
        lines.append(f"{device['name']} {' '.join(device['nodes'])} {device['model']} {settings}")
    lines.extend(others)
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"


def main(arguments):
    if len(arguments) != 3:
        print(__doc__.strip().splitlines()[-1].strip(), file=sys.stderr)
        return 2
    magic_path, schematic_path, output_path = arguments
    with open(magic_path) as handle:
        _, magic_ports, transistors, others = read_subcircuit(handle.read())
    with open(schematic_path) as handle:
        name, ports = read_ports(handle.read())

    # Check that both netlists have the same ports
    if sorted(magic_ports) != sorted(ports):
        raise NetlistError(f"ports differ: layout {magic_ports}, schematic {ports}")

    # Share the junctions before the dummies go, so that no live device takes a dummy's share
    devices = merge(distribute(transistors))
    # Write the devices in the schematic's port order
    with open(output_path, "w") as handle:
        handle.write(write(name, ports, devices, others, magic_path))
    print(f"{name}: {len(transistors)} extracted devices, {len(devices)} after merging, "
          f"{len(others)} other elements, written to {output_path}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
