"""Logic bench tests"""

import importlib.util
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "logic_bench.py"

specification = importlib.util.spec_from_file_location("logic_bench_script", SCRIPT)
bench = importlib.util.module_from_spec(specification)
specification.loader.exec_module(bench)

PASSED = "logic_bench: check 2 mV above the upper trip point: pass (read upper 256 and lower 256 over 18 clocks)\n"
MISSED = "logic_bench: check 2 mV above the upper trip point: FAIL (read upper 255 and lower 255 over 18 clocks)\n"


def test_failure_count_is_read():
    assert bench.read_failures(PASSED + "failures = 0\n") == 0
    assert bench.read_failures(MISSED * 3 + "failures = 3\n") == 3


@pytest.mark.parametrize("text", [
    PASSED,
    PASSED + "failures = \n",
    PASSED + "failures = x\n",
    PASSED + "failures = -1\n",
    PASSED + "failures = 0\nfailures = 0\n",
])
def test_missing_or_garbled_count_fails(text):
    with pytest.raises(bench.LogicBenchError):
        bench.read_failures(text)


@pytest.mark.parametrize("line", [
    "FATAL: model/parameters.sv:78: model: cannot open parameter file nominal.txt\n",
    "ERROR: benches/logic_bench.sv:200: assertion failed\n",
    "WARNING: model/timebase.sv:90: stray edge\n",
])
def test_error_in_log_fails(line):
    with pytest.raises(bench.LogicBenchError):
        bench.read_failures(PASSED + line + "failures = 0\n")


def test_model_sources_come_from_the_makefile():
    sources = [Path(path).relative_to(ROOT).as_posix() for path in bench.model_sources()]
    assert sources[0] == "model/parameters.sv"
    assert "model/modulator_model.sv" in sources
    assert sources[-1] == "rtl/test_ctrl.sv"


@pytest.mark.parametrize("makefile", [
    "all:\n\ttrue\n",
    "MODEL_SOURCES = model/absent.sv\n",
])
def test_missing_model_sources_fail(tmp_path, makefile):
    (tmp_path / "Makefile").write_text(makefile)
    with pytest.raises(bench.LogicBenchError):
        bench.model_sources(str(tmp_path))


def test_script_exits_non_zero_on_missing_parameters(tmp_path):
    print("running benches/logic_bench.py with a missing parameter file")
    run = subprocess.run([sys.executable, str(SCRIPT), "--out", str(tmp_path / "run"),
                          "--parameters", str(tmp_path / "absent.txt")],
                         cwd=ROOT, capture_output=True, text=True)
    assert run.returncode != 0
    assert "missing parameter file" in run.stderr
    assert "failures =" not in run.stdout


def test_real_logic_passes(tmp_path):
    print("running the logic bench on rtl/test_ctrl.sv and the nominal model, about 30 CPU seconds")
    assert bench.simulate(str(tmp_path)) == 0
