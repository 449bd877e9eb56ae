"""Reset bench tests"""

import importlib.util
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "logic_reset.py"
RTL = ROOT / "rtl" / "test_ctrl.sv"

specification = importlib.util.spec_from_file_location("logic_reset_bench", SCRIPT)
bench = importlib.util.module_from_spec(specification)
specification.loader.exec_module(bench)


def broken_copy(folder, old, new):
    """A copy of test_ctrl with one edit, which must change the source."""
    text = RTL.read_text()
    assert old in text
    path = folder / "test_ctrl.sv"
    path.write_text(text.replace(old, new, 1))
    return path


def test_real_logic_leaves_no_output_unknown(tmp_path):
    assert bench.simulate(str(RTL), str(tmp_path)) == 0


def test_tvalid_without_reset_is_caught(tmp_path):
    rtl = broken_copy(tmp_path, "      tvalid <= 1'b0;\n    end else if (!test_on) begin",
                      "    end else if (!test_on) begin")
    assert bench.simulate(str(rtl), str(tmp_path / "run")) >= 1


def test_synchroniser_without_reset_is_caught(tmp_path):
    rtl = broken_copy(tmp_path, "if (!reset_n) test_sync <= 2'b00;", "if (!reset_n) test_sync[1] <= 1'b0;")
    assert bench.simulate(str(rtl), str(tmp_path / "run")) >= 2


def test_logic_that_does_not_compile_fails(tmp_path):
    rtl = broken_copy(tmp_path, "endmodule", "endmodul")
    with pytest.raises(bench.ResetError):
        bench.simulate(str(rtl), str(tmp_path / "run"))


def test_missing_logic_fails(tmp_path):
    with pytest.raises(bench.ResetError):
        bench.simulate(str(tmp_path / "absent.sv"), str(tmp_path / "run"))


def test_count_is_read_once_after_a_shift():
    assert bench.read_count("valid clocks 18\nunknown_outputs = 2\n") == 2
    assert bench.read_count("valid clocks 18\nunknown_outputs = 0\n") == 0


@pytest.mark.parametrize("text", [
    "valid clocks 18\n",
    "valid clocks 18\nunknown_outputs = \n",
    "valid clocks 18\nunknown_outputs = -1\n",
    "valid clocks 18\nunknown_outputs = 0\nunknown_outputs = 0\n",
    "valid clocks 0\nunknown_outputs = 0\n",
    "unknown_outputs = 0\n",
])
def test_missing_or_garbled_count_fails(text):
    with pytest.raises(bench.ResetError):
        bench.read_count(text)


def test_script_exits_non_zero_on_missing_logic(tmp_path):
    print("running benches/logic_reset.py on a missing source")
    run = subprocess.run([sys.executable, str(SCRIPT), "--out", str(tmp_path), "--rtl", str(tmp_path / "absent.sv")],
                         cwd=ROOT, capture_output=True, text=True, timeout=120)
    assert run.returncode != 0
    assert "missing" in run.stderr
    assert "unknown_outputs" not in run.stdout
