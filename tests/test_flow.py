"""Flow bench tests"""

import importlib.util
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "benches" / "flow.py"

specification = importlib.util.spec_from_file_location("flow_bench", SCRIPT)
flow = importlib.util.module_from_spec(specification)
specification.loader.exec_module(flow)


def case(name):
    return (CASES / name).read_text()


def test_slow_corner_known_answer():
    setup, hold = flow.read_slack(case("flow_timing_slow.log"), "slow")
    assert setup == pytest.approx(-0.651, abs=1e-9)
    assert hold == pytest.approx(0.820, abs=1e-9)


def test_fast_corner_known_answer():
    assert flow.read_slack(case("flow_timing_fast.log"), "fast") == pytest.approx((2.563, 0.195), abs=1e-9)


def test_worst_of_both_corners_from_the_cases():
    slacks = {"slow": flow.read_slack(case("flow_timing_slow.log"), "slow"),
              "fast": flow.read_slack(case("flow_timing_fast.log"), "fast")}
    assert flow.worst_slack(slacks) == pytest.approx((-0.651, 0.195), abs=1e-9)


def test_worst_slack_in_both_orders():
    assert flow.worst_slack({"slow": (1.0, 0.3), "fast": (2.0, 0.1)}) == (1.0, 0.1)
    assert flow.worst_slack({"slow": (2.0, 0.1), "fast": (1.0, 0.3)}) == (1.0, 0.1)
    assert flow.worst_slack({"fast": (1.0, 0.3), "slow": (2.0, 0.1)}) == (1.0, 0.1)


def test_worst_slack_needs_a_corner():
    with pytest.raises(flow.FlowError):
        flow.worst_slack({})


def test_log_of_the_other_corner_fails():
    with pytest.raises(flow.FlowError):
        flow.read_slack(case("flow_timing_fast.log"), "slow")


@pytest.mark.parametrize("old, new", [
    ("worst slack min 0.195\n", ""),
    ("worst slack max 2.563", "worst slack max INF"),
    ("worst slack max 2.563", "worst slack max 2.563 ns"),
    ("worst slack min 0.195", "worst slack min 0.195\nworst slack min 0.101"),
    ("corner fast\n", "corner fast\nWarning: There is 1 unconstrained endpoint.\n"),
    ("corner fast\n", "corner fast\n[ERROR STA-0164] spef: file not found\n"),
])
def test_missing_or_garbled_timing_fails(old, new):
    text = case("flow_timing_fast.log")
    assert old in text
    with pytest.raises(flow.FlowError):
        flow.read_slack(text.replace(old, new), "fast")


def test_route_violations_come_from_the_last_pass():
    assert flow.read_violations(case("flow_route.log")) == 3


def test_missing_or_garbled_route_count_fails():
    text = case("flow_route.log")
    with pytest.raises(flow.FlowError):
        flow.read_violations(text.replace("[INFO DRT-0199]", "[INFO DRT-0198]"))
    with pytest.raises(flow.FlowError):
        flow.read_violations(text.replace("Number of violations = 3.", "Number of violations = many.")
                             .replace("Number of violations = 37.", "").replace("Number of violations = 11.", ""))


def test_missing_report_fails(tmp_path):
    with pytest.raises(flow.FlowError):
        flow.read_text(tmp_path / "5_2_route.log")


def test_failed_flow_exits_with_its_reason(tmp_path):
    # An empty folder as FLOW_HOME has no Makefile, so make fails at once
    environment = dict(os.environ, FLOW_HOME=str(tmp_path / "empty"), PDK_ROOT=os.environ.get("PDK_ROOT", "/"))
    (tmp_path / "empty").mkdir()
    print("running benches/flow.py against an empty flow folder")
    run = subprocess.run([sys.executable, str(SCRIPT), "--out", str(tmp_path / "run")], cwd=ROOT, env=environment,
                         capture_output=True, text=True, timeout=120)
    assert run.returncode != 0
    assert "flow: make exited" in run.stderr
    assert " = " not in run.stdout


def test_missing_run_folder_exits_non_zero(tmp_path):
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    run = subprocess.run([sys.executable, str(SCRIPT)], cwd=ROOT, env=environment, capture_output=True, text=True,
                         timeout=60)
    assert run.returncode != 0
    assert "no run folder" in run.stderr
