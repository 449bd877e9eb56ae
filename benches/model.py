"""Model bench"""

import os
import sys
import time

LEVEL_V = 0.25                # DC input of the mode changes, a quarter of full scale
TEST_CLOCKS = 40              # clocks in test mode before it is left
OVERLOAD = (1.2, 100, 100)    # 1.2 of full scale from clock 100 of the record for 100 clocks
AFTER_CLOCKS = 600            # clocks recorded after each mode change

sys.path.insert(0, os.getcwd())
from puffer.measure import agreement, spectrum  # noqa: E402
from puffer.measure.spectrum import MeasurementError  # noqa: E402
from puffer.model import blocks, parameters, run  # noqa: E402


def main():
    folder = os.environ["SIGNOFF_DIR"]
    corner = os.environ.get("SIGNOFF_CORNER", "unnamed corner")
    seed = os.environ.get("SIGNOFF_SEED") or "none"
    started = time.process_time()

    # Take the parameters from block runs at this corner and sample
    print(f"model: block runs at {corner}, mismatch seed {seed}", flush=True)
    values = blocks.measure(folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                            float(os.environ["SIGNOFF_VDD"]), report=blocks.report_value)
    path = os.path.join(folder, "parameters.txt")
    parameters.write(path, values, title=f"model parameters from the block runs, corner {corner}, seed {seed}")
    print(f"model: wrote {path}", flush=True)

    # Run 65536 clocks at -3 dBFS with the noise estimate
    print(f"model: {run.CLOCKS} clocks at -3 dBFS, input noise "
          f"{values['input_noise_v_per_rthz']:.3g} V/rtHz (an estimate from .noise)", flush=True)
    result = run.run(path, folder, clocks=run.CLOCKS, amplitude=run.AMPLITUDE_V, cycles=run.TONE_BIN,
                     seed=int(seed) if seed.isdigit() else 1, quiet=True)
    print(f"model: the record took {result.cpu_seconds:.1f} CPU s", flush=True)
    print(f"first_peak_v = {result.first_peak_v:.5g}")
    print(f"second_peak_v = {result.second_peak_v:.5g}")
    print(f"sndr_db = {spectrum.sndr(result.codes, run.TONE_BIN, run.BAND_BINS):.3f}")
    print(f"hd2_dbc = {spectrum.harmonic_dbc(result.codes, run.TONE_BIN, 2):.2f}")
    print(f"hd3_dbc = {spectrum.harmonic_dbc(result.codes, run.TONE_BIN, 3):.2f}")

    # Leave test mode, and recover from an overload, each at a quarter of full scale
    # They run in a folder of their own, so that the record's codes stay in the run folder.
    modes = os.path.join(folder, "modes")
    os.makedirs(modes, exist_ok=True)
    exit_run = run.run(path, modes, clocks=TEST_CLOCKS + AFTER_CLOCKS, dc=LEVEL_V, test_until=TEST_CLOCKS,
                       quiet=True)
    print(f"test_exit_recovery_clocks = {agreement.recovery_clocks(exit_run.codes, TEST_CLOCKS, LEVEL_V)}")
    level, first, count = OVERLOAD
    overload_run = run.run(path, modes, clocks=first + count + AFTER_CLOCKS, dc=LEVEL_V, overload=OVERLOAD,
                           quiet=True)
    print(f"overload_peak_x1_v = {overload_run.first_peak_v:.4g}")
    print(f"overload_recovery_clocks = "
          f"{agreement.recovery_clocks(overload_run.codes, first + count, LEVEL_V)}")
    print(f"model: done in {time.process_time() - started:.1f} CPU s of Python", flush=True)


if __name__ == "__main__":
    try:
        main()
    except (MeasurementError, parameters.ParameterError, run.ModelError, KeyError) as error:
        sys.exit(f"model: {error}")
