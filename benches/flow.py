"""Test logic flow bench"""

import argparse
import math
import os
import re
import shutil
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CONFIG = os.path.join(ROOT, "flow", "config.mk")
SDC = os.path.join(ROOT, "flow", "test_ctrl.sdc")
TIMING = os.path.join(ROOT, "flow", "timing.tcl")
CORNERS = ("slow", "fast")
FLOW_FOLDERS = ("logs", "objects", "reports", "results")
NUMBER = r"(-?\d+(?:\.\d+)?)"


class FlowError(RuntimeError):
    pass


def read_slack(text, corner):
    """Setup and hold slack in ns from one corner's timing log of flow/timing.tcl."""
    if f"corner {corner}" not in text.splitlines():
        raise FlowError(f"the timing log is not that of the {corner} corner")
    for line in text.splitlines():
        if line.startswith("[ERROR") or line.startswith("Error") or line.startswith("Warning: There"):
            raise FlowError(f"{corner} timing: {line.strip()}")
    slack = {}
    for check in ("max", "min"):
        lines = [line for line in text.splitlines() if line.startswith(f"worst slack {check}")]
        if len(lines) != 1:
            raise FlowError(f"{corner} timing has {len(lines)} lines of worst {check} slack, not 1")
        match = re.fullmatch(rf"worst slack {check} {NUMBER}", lines[0].strip())
        if not match:
            raise FlowError(f"{corner} timing: cannot read '{lines[0].strip()}'")
        slack[check] = float(match.group(1))
    return slack["max"], slack["min"]


def worst_slack(slacks):
    """Least setup and least hold slack over the corners, from {corner: (setup, hold)}."""
    if not slacks:
        raise FlowError("no corner was timed")
    setup = min(value[0] for value in slacks.values())
    hold = min(value[1] for value in slacks.values())
    if not (math.isfinite(setup) and math.isfinite(hold)):
        raise FlowError("a slack is not finite")
    return setup, hold


def read_violations(text):
    """Violations left by the last pass of the detailed router, from its log."""
    counts = re.findall(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.\s*$", text, re.MULTILINE)
    if not counts:
        raise FlowError("the detailed route log holds no count of violations")
    return int(counts[-1])


def run(command, log, environment=None, cwd=None, stages=False):
    """Run a command into a log, showing the flow's stages as they start."""
    with open(log, "w") as handle:
        process = subprocess.Popen(command, cwd=cwd, env=environment, stdout=subprocess.PIPE,
                                   stderr=subprocess.STDOUT, text=True)
        for line in process.stdout:
            handle.write(line)
            if stages and line.startswith("Running "):
                print(f"flow: {line.strip()}", flush=True)
        process.wait()
    if process.returncode != 0:
        raise FlowError(f"{command[0]} exited with {process.returncode}, see {log}")


def read_text(path):
    if not os.path.isfile(path):
        raise FlowError(f"missing {path}")
    with open(path) as handle:
        return handle.read()


def main():
    parser = argparse.ArgumentParser(description="Run test_ctrl through the OpenROAD flow and read its figures")
    parser.add_argument("--out", default=os.environ.get("SIGNOFF_DIR"), help="run folder (default $SIGNOFF_DIR)")
    arguments = parser.parse_args()
    if not arguments.out:
        raise FlowError("no run folder: give --out or set SIGNOFF_DIR")
    for name in ("FLOW_HOME", "PDK_ROOT"):
        if not os.environ.get(name):
            raise FlowError(f"{name} is not set")
    for tool in ("make", "openroad", "yosys"):
        if not shutil.which(tool):
            raise FlowError(f"{tool} is not on PATH")
    folder = os.path.abspath(arguments.out)
    os.makedirs(folder, exist_ok=True)

    # Start from an empty work area
    for name in FLOW_FOLDERS:
        if os.path.exists(os.path.join(folder, name)):
            print(f"flow: clearing {name} of an earlier run in {folder}", flush=True)
            shutil.rmtree(os.path.join(folder, name))

    # Run the stock flow with every output in the run folder
    # make is started in the run folder, because the final stage writes a scratch file into its working directory.
    makefile = os.path.join(os.environ["FLOW_HOME"], "Makefile")
    make = ["make", "-f", makefile, f"FLOW_HOME={os.environ['FLOW_HOME']}", f"DESIGN_CONFIG={CONFIG}",
            f"WORK_HOME={folder}"]
    # The flow's image writer opens a Qt runtime folder, which is kept in the run folder too.
    runtime = os.path.join(folder, "runtime")
    os.makedirs(runtime, mode=0o700, exist_ok=True)
    print(f"flow: running the flow in {folder}", flush=True)
    run(make + ["finish"], os.path.join(folder, "flow.log"), dict(os.environ, XDG_RUNTIME_DIR=runtime),
        cwd=folder, stages=True)

    # Ask the flow where it put its results
    query = subprocess.run(make + ["-s", "print-RESULTS_DIR", "print-LOG_DIR"]
                           + [f"print-{corner.upper()}_LIB_FILES" for corner in CORNERS],
                           cwd=folder, capture_output=True, text=True)
    if query.returncode != 0:
        raise FlowError(f"make could not print the flow's folders: {query.stderr.strip()}")
    places = dict(re.findall(r"^(\w+): (\S+)\s*$", query.stdout, re.MULTILINE))
    for name in ("RESULTS_DIR", "LOG_DIR"):
        if name not in places:
            raise FlowError(f"make printed no {name}")

    # Time the final database one corner at a time
    slacks = {}
    for corner in CORNERS:
        library = places.get(f"{corner.upper()}_LIB_FILES")
        if not library or not os.path.isfile(library):
            raise FlowError(f"no Liberty file for the {corner} corner")
        environment = dict(os.environ, LIBERTY=library, RESULTS=places["RESULTS_DIR"], SDC=SDC, CORNER=corner)
        log = os.path.join(folder, f"timing_{corner}.log")
        print(f"flow: timing 6_final.odb at the {corner} corner ({os.path.basename(library)})", flush=True)
        run(["openroad", "-no_init", "-exit", "-threads", "1", TIMING], log, environment, cwd=folder)
        slacks[corner] = read_slack(read_text(log), corner)
        print(f"flow: {corner} setup slack {slacks[corner][0]:.3f} ns, hold slack {slacks[corner][1]:.3f} ns",
              flush=True)

    setup, hold = worst_slack(slacks)
    violations = read_violations(read_text(os.path.join(places["LOG_DIR"], "5_2_route.log")))
    print(f"setup_slack_ns = {setup:.3f}")
    print(f"hold_slack_ns = {hold:.3f}")
    print(f"route_violations = {violations}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        sys.exit(f"flow: {error}")
