"""Model parameter file"""

import math
import os

# Every parameter of the real-number model, in SI units, with what it stands for
NAMES = {
    "clock_hz": "modulator clock",
    "vrefp_v": "upper DAC reference",
    "vrefn_v": "lower DAC reference",
    "vcm_v": "common mode of the integrators",
    "int1_input_ohm": "first integrator input resistor, each side",
    "int1_cap_f": "first integrating capacitor, each side",
    "int2_input_ohm": "second integrator input resistor, each side",
    "int2_cap_f": "second integrating capacitor, each side",
    "int_reset_ohm": "integrator reset switch, closed, at mid-rail",
    "ota1_dc_gain": "first OTA differential DC gain with its loads (V/V)",
    "ota1_gbw_hz": "first OTA unity-gain frequency with its loads",
    "ota2_dc_gain": "second OTA differential DC gain with its loads (V/V)",
    "ota2_gbw_hz": "second OTA unity-gain frequency with its loads",
    "ota1_swing_v": "first OTA differential output at which it saturates, with its loads",
    "ota2_swing_v": "second OTA differential output at which it saturates, with its loads",
    "dac1_p1_high_ohm": "DAC1 element p1 with its switch, driven to VREFP",
    "dac1_p1_low_ohm": "DAC1 element p1 with its switch, driven to VREFN",
    "dac1_p2_high_ohm": "DAC1 element p2 with its switch, driven to VREFP",
    "dac1_p2_low_ohm": "DAC1 element p2 with its switch, driven to VREFN",
    "dac1_n1_high_ohm": "DAC1 element n1 with its switch, driven to VREFP",
    "dac1_n1_low_ohm": "DAC1 element n1 with its switch, driven to VREFN",
    "dac1_n2_high_ohm": "DAC1 element n2 with its switch, driven to VREFP",
    "dac1_n2_low_ohm": "DAC1 element n2 with its switch, driven to VREFN",
    "dac2_element_ohm": "DAC2 element with its switch",
    "summer_ohm": "summer resistor Rx from the second integrator, each side",
    "compensation_element_ohm": "compensation DAC element Rc with its switch",
    "quantizer_tau_s": "time constant of the quantizer input node",
    "dac_delay_s": "from the fall of clk (clkb rising) to half the DAC1 element current step",
    "decision_delay_s": "from the rise of clk to the held decision at 5 mV overdrive",
    "upper_trip_v": "upper comparator trip point, differential at the quantizer input",
    "lower_trip_v": "lower comparator trip point, differential at the quantizer input",
    "input_noise_v_per_rthz": "input-referred noise density of the first integrator in band, an estimate from .noise",
}


class ParameterError(ValueError):
    pass


def write(path, values, title="model parameters"):
    """Write one "name value" line for each parameter, in the order of NAMES."""
    missing = [name for name in NAMES if name not in values]
    unknown = [name for name in values if name not in NAMES]
    if missing or unknown:
        raise ParameterError(f"missing {missing}, unknown {unknown}")
    with open(path, "w") as handle:
        handle.write(f"# {title}\n")
        for name, about in NAMES.items():
            handle.write(f"{name} {values[name]:.9g}  # {about}\n")


def read(path):
    """Read a parameter file; every name must be there once, with a finite value."""
    if not os.path.isfile(path):
        raise ParameterError(f"no parameter file {path}")
    values = {}
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            text = line.split("#", 1)[0].strip()
            if not text:
                continue
            fields = text.split()
            if len(fields) != 2 or fields[0] not in NAMES or fields[0] in values:
                raise ParameterError(f"{path}:{number}: cannot read '{line.strip()}'")
            try:
                value = float(fields[1])
            except ValueError:
                raise ParameterError(f"{path}:{number}: '{fields[1]}' is not a number")
            if not math.isfinite(value):
                raise ParameterError(f"{path}:{number}: {fields[0]} is not finite")
            values[fields[0]] = value
    missing = [name for name in NAMES if name not in values]
    if missing:
        raise ParameterError(f"{path}: missing {missing}")
    return values
