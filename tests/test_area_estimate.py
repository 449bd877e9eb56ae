"""Area estimate tests"""

import importlib.util
import os

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SPEC = importlib.util.spec_from_file_location("area_estimate", os.path.join(ROOT, "scripts", "area_estimate.py"))
area_estimate = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(area_estimate)

NETLIST = """.subckt cell a b vss
xm1 a b vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=4 nf=1 mult=2 m=1
xc1 a vss sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1 m=1
xr1 a b vss sky130_fd_pr__res_high_po_0p69 W=0.69 L=10 mult=1 m=1
.ends
"""


def test_device_area_known_answer():
    print("area: one transistor pair, one MIM and one resistor")
    expected = 2 * 4 * (0.5 + 0.5) + 12 * 12 + (0.69 + 1.5) * (10 + 2)
    assert area_estimate.device_area(NETLIST) == pytest.approx(expected)


def test_device_area_counts_multipliers():
    print("area: mult=2 doubles the transistor, m=3 triples the capacitor")
    text = NETLIST.replace("mult=2", "mult=1").replace("MF=1 m=1", "MF=1 m=3")
    expected = 4 * 1.0 + 3 * 144 + 2.19 * 12
    assert area_estimate.device_area(text) == pytest.approx(expected)


def test_missing_netlist_fails(tmp_path):
    print("area: a missing netlist must fail")
    with pytest.raises(FileNotFoundError):
        area_estimate.estimate(str(tmp_path), {}, 1.0, 1.0)
