"""Tests of the merged extraction of the quantizer core"""

import pytest

from puffer.layout import netlist

MAGIC = """* NGSPICE file created from qcore_flat.ext - technology: sky130A

.subckt qcore_flat vss vdd in out
X0 vss vss vss vss sky130_fd_pr__nfet_01v8 ad=1.16 pd=8.58 as=0 ps=0 w=4 l=0.5
X1 out in vss vss sky130_fd_pr__nfet_01v8 ad=0.9 pd=6 as=0.87 ps=6.87 w=2 l=0.5
X2 vss in out vss sky130_fd_pr__nfet_01v8 ad=0 pd=0 as=0 ps=0 w=1 l=0.5
X3 out in vdd vdd sky130_fd_pr__pfet_01v8 ad=0.3 pd=2.2
+ as=0.4 ps=2.4 w=1 l=0.15
X4 out vdd vss vss sky130_fd_pr__nfet_01v8 ad=0 pd=0 as=0 ps=0 w=1 l=1
C0 in out 0.5f
C1 out vss 1.2f
.ends
"""

SCHEMATIC = """** sch_path: qcore.sch
.subckt qcore in out vdd vss
XM1 out in vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=3 nf=2 ad='int((nf+1)/2) * W/nf * 0.29'
.ends
"""


def devices_by_name(devices):
    return {device["name"]: device for device in devices}


def test_dummy_is_dropped_and_halves_merge():
    print("merging two unequal halves with their drain and source swapped")
    _, _, transistors, _ = netlist.read_subcircuit(MAGIC)
    devices = devices_by_name(netlist.merge(transistors))
    assert "X0" not in devices
    assert set(devices) == {"X1", "X3", "X4"}
    assert float(devices["X1"]["parameters"]["w"]) == pytest.approx(3.0)
    assert devices["X1"]["parameters"]["nf"] == "2"
    assert float(devices["X3"]["parameters"]["w"]) == pytest.approx(1.0)


def test_other_gate_or_length_is_not_merged():
    print("keeping a device with another gate and length apart")
    _, _, transistors, _ = netlist.read_subcircuit(MAGIC)
    devices = devices_by_name(netlist.merge(transistors))
    assert devices["X4"]["nodes"][1] == "vdd"
    assert devices["X4"]["parameters"]["nf"] == "1"


def test_junction_area_is_shared_by_width():
    print("sharing the node areas that Magic lumps on one device")
    _, _, transistors, _ = netlist.read_subcircuit(MAGIC)
    devices = devices_by_name(netlist.distribute(transistors))
    # Node out: 0.9 + 0 + 0.3 + 0 um2 over widths 2, 1, 1 and 1
    assert float(devices["X1"]["parameters"]["ad"]) == pytest.approx(1.2 * 2 / 5)
    assert float(devices["X2"]["parameters"]["as"]) == pytest.approx(1.2 * 1 / 5)
    assert float(devices["X3"]["parameters"]["ad"]) == pytest.approx(1.2 * 1 / 5)
    # Node vdd has X3's source alone
    assert float(devices["X3"]["parameters"]["as"]) == pytest.approx(0.4)
    assert float(devices["X3"]["parameters"]["ps"]) == pytest.approx(2.4)


def test_sharing_does_not_depend_on_order():
    print("sharing the same areas with the devices in reverse order")
    _, _, transistors, _ = netlist.read_subcircuit(MAGIC)
    forward = devices_by_name(netlist.distribute(transistors))
    _, _, transistors, _ = netlist.read_subcircuit(MAGIC)
    backward = devices_by_name(netlist.distribute(list(reversed(transistors))))
    for name in forward:
        assert forward[name]["parameters"] == backward[name]["parameters"]


def test_merged_areas_add_up():
    print("adding the shared areas of the merged halves")
    _, _, transistors, _ = netlist.read_subcircuit(MAGIC)
    devices = devices_by_name(netlist.merge(netlist.distribute(transistors)))
    # Drain of X1 and source of X2 both sit on out: their shares add
    total = float(devices["X1"]["parameters"]["ad"])
    assert total == pytest.approx(1.2 * 2 / 5 + 1.2 * 1 / 5)


def test_written_netlist_takes_schematic_ports(tmp_path):
    print("writing the merged core in the schematic's port order")
    magic_path = tmp_path / "magic.spice"
    schematic_path = tmp_path / "schematic.spice"
    output_path = tmp_path / "qcore.spice"
    magic_path.write_text(MAGIC)
    schematic_path.write_text(SCHEMATIC)
    assert netlist.main([str(magic_path), str(schematic_path), str(output_path)]) == 0
    text = output_path.read_text()
    assert ".subckt qcore in out vdd vss\n" in text
    assert "C1 out vss 1.2f" in text
    assert text.count("sky130_fd_pr__") == 3


def test_ports_that_differ_fail(tmp_path):
    print("refusing a layout whose ports differ from the schematic's")
    magic_path = tmp_path / "magic.spice"
    schematic_path = tmp_path / "schematic.spice"
    magic_path.write_text(MAGIC.replace("vdd in out", "vdd in output"))
    schematic_path.write_text(SCHEMATIC)
    with pytest.raises(netlist.NetlistError):
        netlist.main([str(magic_path), str(schematic_path), str(tmp_path / "out.spice")])


def test_garbled_device_line_fails():
    print("refusing a device line with a parameter that has no value")
    with pytest.raises(netlist.NetlistError):
        netlist.read_subcircuit(MAGIC.replace("ad=0.9", "ad"))


def test_garbled_width_fails():
    print("refusing a width that is not a number")
    _, _, transistors, _ = netlist.read_subcircuit(MAGIC.replace("w=2 l=0.5", "w=2x l=0.5"))
    with pytest.raises(netlist.NetlistError):
        netlist.merge(netlist.distribute(transistors))


def test_missing_input_fails(tmp_path):
    print("failing on a missing extraction")
    with pytest.raises(FileNotFoundError):
        netlist.main([str(tmp_path / "none.spice"), str(tmp_path / "none.spice"), str(tmp_path / "out.spice")])
