"""Test logic smoke run through d_cosim."""

import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "tests" / "cases" / "test_logic_smoke.sp"
COMPILED = ROOT / "build" / "cosim" / "test_ctrl.vvp"
FIGURE = re.compile(r"^(\w+)\s*=\s*([-+0-9.eE]+)\s*$")


def inline(text):
    """Inline project includes and resolve $ROOT, as the sign-off runner does."""
    lines = []
    for line in text.splitlines():
        match = re.match(r"\.include\s+(\S+)", line, re.IGNORECASE)
        if match:
            lines.append(inline((ROOT / match.group(1)).read_text()))
        else:
            # Reach the compiled logic through a link, because ngspice lowercases the netlist
            line = line.replace(f"$ROOT/build/cosim/{COMPILED.name}", COMPILED.name)
            lines.append(line.replace("$ROOT", str(ROOT)))
    return "\n".join(lines)


def figures(log):
    values = {}
    for line in log.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            values[match.group(1)] = float(match.group(2))
    return values


@pytest.fixture(scope="module")
def smoke(tmp_path_factory):
    if not COMPILED.exists():
        raise FileNotFoundError(f"{COMPILED} is missing; run make cosim")
    folder = tmp_path_factory.mktemp("test_logic")
    (folder / COMPILED.name).symlink_to(COMPILED)
    (folder / "run.sp").write_text(inline(DECK.read_text()) + "\n")
    print(f"running {DECK.name} in {folder}")
    run = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True,
                         text=True, timeout=300)
    if run.returncode != 0 or "rror" in run.stdout + run.stderr:
        raise RuntimeError(f"ngspice failed:\n{run.stdout[-2000:]}\n{run.stderr[-2000:]}")
    values = figures(run.stdout)
    print(f"read {len(values)} figures")
    return values


def test_reset_and_test_levels(smoke):
    assert smoke["loop_open_in_reset"] == 1
    assert smoke["test_sel_in_reset"] == 0
    assert smoke["loop_open_in_test"] == 1
    assert smoke["test_sel_in_test"] == 1


def test_loop_opens_in_reset_and_closes_on_a_clock_edge(smoke):
    # rst_n rises at 100 ns and 160 ns, and clk rises the third time after each at 140.6 ns and 203.1 ns
    assert smoke["loop_open_before_edge"] == 1
    assert smoke["loop_open_after_edge"] == 0
    assert smoke["loop_open_in_pulse"] == 1
    assert smoke["loop_open_after_pulse"] == 1
    assert smoke["loop_open_after_next_edge"] == 0


def test_counts_shift_out_upper_first(smoke):
    assert smoke["valid_clocks"] == pytest.approx(18, abs=0.05)
    assert smoke["count_upper"] == 256
    assert smoke["count_lower"] == 128


def test_figures_need_their_names():
    assert figures("count_upper = 256\nnoise\n") == {"count_upper": 256.0}
    assert "count_lower" not in figures("count_lower = \n")
