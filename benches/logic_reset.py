"""Test logic reset bench"""

import argparse
import os
import re
import shutil
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BENCH = os.path.join(ROOT, "benches", "logic_reset.sv")
RTL = os.path.join(ROOT, "rtl", "test_ctrl.sv")


class ResetError(RuntimeError):
    pass


def read_count(text):
    """The count of unknown outputs that the testbench printed, once it has shifted a count out."""
    shifted = re.findall(r"^valid clocks (\d+)\s*$", text, re.MULTILINE)
    if len(shifted) != 1 or int(shifted[0]) == 0:
        raise ResetError("the testbench never shifted a count out, so the test mode was not exercised")
    counts = re.findall(r"^unknown_outputs = (\d+)\s*$", text, re.MULTILINE)
    if len(counts) != 1:
        raise ResetError(f"the testbench printed {len(counts)} counts of unknown outputs, not 1")
    return int(counts[0])


def simulate(rtl, folder):
    """Compile and run the testbench around one copy of test_ctrl, and return the count."""
    for path in (BENCH, rtl):
        if not os.path.isfile(path):
            raise ResetError(f"missing {path}")
    for tool in ("iverilog", "vvp"):
        if not shutil.which(tool):
            raise ResetError(f"{tool} is not on PATH")
    os.makedirs(folder, exist_ok=True)
    compiled = os.path.join(folder, "logic_reset.vvp")
    log = os.path.join(folder, "logic_reset.log")

    # Compile the testbench
    print(f"logic_reset: compiling {os.path.relpath(rtl, ROOT)} with the testbench", flush=True)
    build = subprocess.run(["iverilog", "-g2012", "-s", "logic_reset", "-o", compiled, BENCH, rtl],
                           cwd=folder, capture_output=True, text=True)
    if build.returncode != 0:
        raise ResetError(f"iverilog failed:\n{build.stdout}{build.stderr}")

    # Run the simulation
    print(f"logic_reset: running in {folder}", flush=True)
    run = subprocess.run(["vvp", "-n", compiled], cwd=folder, capture_output=True, text=True)
    with open(log, "w") as handle:
        handle.write(run.stdout + run.stderr)
    if run.returncode != 0:
        raise ResetError(f"vvp exited with {run.returncode}, see {log}")
    for line in run.stdout.splitlines():
        if line.startswith("loop_open ") or line.startswith("valid clocks"):
            print(f"logic_reset: {line}", flush=True)
    return read_count(run.stdout)


def main():
    parser = argparse.ArgumentParser(description="Count the outputs of test_ctrl left unknown by reset")
    parser.add_argument("--out", default=os.environ.get("SIGNOFF_DIR"), help="run folder (default $SIGNOFF_DIR)")
    parser.add_argument("--rtl", default=RTL, help="test_ctrl source (default rtl/test_ctrl.sv)")
    arguments = parser.parse_args()
    if not arguments.out:
        raise ResetError("no run folder: give --out or set SIGNOFF_DIR")
    count = simulate(os.path.abspath(arguments.rtl), os.path.abspath(arguments.out))
    print(f"unknown_outputs = {count}")


if __name__ == "__main__":
    try:
        main()
    except ResetError as error:
        sys.exit(f"logic_reset: {error}")
