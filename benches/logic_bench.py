"""Test logic bench around the modulator model"""

import argparse
import os
import re
import resource
import shutil
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BENCH = os.path.join("benches", "logic_bench.sv")
PARAMETERS = os.path.join("build", "model", "nominal.txt")
FAILURES = re.compile(r"^failures = (.*)$")
ERROR = re.compile(r"\b(error|fatal|warning)\b|assertion failed", re.IGNORECASE)


class LogicBenchError(RuntimeError):
    pass


def read_failures(text):
    """The failure count that the testbench printed last, from a log with no error in it."""
    errors = [line for line in text.splitlines() if ERROR.search(line)]
    if errors:
        raise LogicBenchError(f"the log holds an error: {errors[0].strip()}")
    values = [match.group(1) for match in map(FAILURES.match, text.splitlines()) if match]
    if len(values) != 1:
        raise LogicBenchError(f"the testbench printed {len(values)} failure counts, not 1")
    if not values[0].isdigit():
        raise LogicBenchError(f"cannot read the failure count '{values[0]}'")
    return int(values[0])


def model_sources(root=ROOT):
    """MODEL_SOURCES as the Makefile expands it, so that the model is compiled from one list."""
    if not shutil.which("make"):
        raise LogicBenchError("make is not on PATH")
    query = subprocess.run(["make", "-s", "--no-print-directory", "-C", root,
                            "--eval", "logic-bench-sources: ; @echo $(MODEL_SOURCES)", "logic-bench-sources"],
                           capture_output=True, text=True)
    names = query.stdout.split()
    if query.returncode != 0 or not names:
        raise LogicBenchError(f"cannot read MODEL_SOURCES from the Makefile:\n{query.stderr.strip()}")
    paths = [os.path.join(root, name) for name in names]
    missing = [path for path in paths if not os.path.isfile(path)]
    if missing:
        raise LogicBenchError(f"missing model sources: {' '.join(missing)}")
    return paths


def nominal_parameters(root=ROOT):
    """The nominal parameter file, made by its make target when it is missing."""
    path = os.path.join(root, PARAMETERS)
    if not os.path.isfile(path):
        print(f"logic_bench: no {PARAMETERS}, making it", flush=True)
        build = subprocess.run(["make", "-C", root, PARAMETERS], capture_output=True, text=True)
        if build.returncode != 0 or not os.path.isfile(path):
            raise LogicBenchError(f"make {PARAMETERS} failed; run make model:\n{build.stdout}{build.stderr}")
    return path


def run_logged(command, folder, log):
    """Run a tool in the run folder, echo its lines and keep them in a log."""
    lines = []
    with open(log, "w") as handle:
        process = subprocess.Popen(command, cwd=folder, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        for line in process.stdout:
            handle.write(line)
            lines.append(line)
            if not FAILURES.match(line):
                print(line.rstrip(), flush=True)
        process.wait()
    return process.returncode, "".join(lines)


def simulate(folder, parameters=None, root=ROOT):
    """Compile the testbench with the model and run it in folder, and return its failure count."""
    for tool in ("iverilog", "vvp"):
        if not shutil.which(tool):
            raise LogicBenchError(f"{tool} is not on PATH")
    bench = os.path.join(root, BENCH)
    if not os.path.isfile(bench):
        raise LogicBenchError(f"missing {bench}")
    sources = model_sources(root)
    parameters = os.path.abspath(parameters) if parameters else nominal_parameters(root)
    if not os.path.isfile(parameters):
        raise LogicBenchError(f"missing parameter file {parameters}")
    os.makedirs(folder, exist_ok=True)
    compiled = os.path.join(folder, "logic_bench.vvp")
    before = resource.getrusage(resource.RUSAGE_CHILDREN)

    # Compile the model and the testbench
    print(f"logic_bench: compiling {len(sources)} model sources with the testbench", flush=True)
    status, text = run_logged(["iverilog", "-g2012", "-s", "logic_bench", "-o", compiled] + sources + [bench],
                              folder, os.path.join(folder, "compile.log"))
    if status != 0:
        raise LogicBenchError(f"iverilog exited with {status}")

    # Run the testbench
    print(f"logic_bench: running in {folder} with {parameters}", flush=True)
    log = os.path.join(folder, "logic_bench.log")
    status, text = run_logged(["vvp", "-n", compiled, f"+parameters={parameters}"], folder, log)
    if status != 0:
        raise LogicBenchError(f"vvp exited with {status}, see {log}")
    failures = read_failures(text)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    seconds = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
    print(f"logic_bench: compiled and ran in {seconds:.1f} CPU seconds", flush=True)
    return failures


def main():
    parser = argparse.ArgumentParser(description="Run the self-checking testbench of the test logic around the model")
    parser.add_argument("--out", default=os.environ.get("SIGNOFF_DIR"), help="run folder (default $SIGNOFF_DIR)")
    parser.add_argument("--parameters", help=f"model parameter file (default {PARAMETERS}, made if missing)")
    arguments = parser.parse_args()
    if not arguments.out:
        raise LogicBenchError("no run folder: give --out or set SIGNOFF_DIR")
    failures = simulate(os.path.abspath(arguments.out), arguments.parameters)
    print(f"failures = {failures}")


if __name__ == "__main__":
    try:
        main()
    except LogicBenchError as error:
        sys.exit(f"logic_bench: {error}")
