"""Model agreement bench"""

import os
import sys

sys.path.insert(0, os.getcwd())
from puffer import deck  # noqa: E402
from puffer.measure import agreement, tracking  # noqa: E402
from puffer.measure.spectrum import MeasurementError  # noqa: E402
from puffer.model import blocks, parameters, run  # noqa: E402

NAMES = ("low", "zero", "high")


def transistor_means(folder, header, netlist, root):
    """Track the three DC levels on transistors with the modulator's own tracking deck."""
    text = "\n".join([f"* Model agreement, transistors", f".include {header}", f".include {netlist}",
                      deck.inline("benches/track.sp", root)])
    deck.link_cosim(folder, root)
    deck.run(text, "transistors", folder, "agree")
    figures = tracking.figures(folder)
    return [figures[f"mean_{name}"] for name in NAMES]


def model_means(path, folder):
    """Track the same levels on the model, each from reset, over the same clocks."""
    means = []
    for name, level in zip(NAMES, tracking.LEVELS):
        result = run.run(path, folder, clocks=tracking.SEGMENT_CLOCKS, dc=level, settle=tracking.FIRST_CLOCK,
                         seed=1, quiet=True)
        codes = result.codes[tracking.SETTLE_CLOCKS:tracking.SETTLE_CLOCKS + tracking.MEAN_CLOCKS]
        means.append(float(codes.mean()))
    return means


def main():
    folder = os.environ["SIGNOFF_DIR"]
    root = os.getcwd()
    corner = os.environ.get("SIGNOFF_CORNER", "unnamed corner")

    # Take the model's parameters from block runs at this corner
    print(f"agree: block runs at {corner}", flush=True)
    values = blocks.measure(folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                            float(os.environ["SIGNOFF_VDD"]))
    path = os.path.join(folder, "parameters.txt")
    parameters.write(path, values, title=f"model parameters from the block runs, corner {corner}")

    # Compare the mean outputs at -0.5, 0 and +0.5 of full scale
    model = model_means(path, folder)
    for name, mean in zip(NAMES, model):
        print(f"model_mean_{name} = {mean:.6f}")
    transistors = transistor_means(folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], root)
    for name, mean in zip(NAMES, transistors):
        print(f"transistor_mean_{name} = {mean:.6f}")
    print(f"mean_gap_pct = {agreement.mean_gap_pct(model, transistors):.4f}")


if __name__ == "__main__":
    try:
        main()
    except (MeasurementError, parameters.ParameterError, run.ModelError, deck.DeckError) as error:
        sys.exit(f"agree: {error}")
