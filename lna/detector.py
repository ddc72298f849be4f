import json
import re
from pathlib import Path

import numpy as np
from scipy.constants import e as CHARGE, k as BOLTZMANN, zero_Celsius
from scipy.optimize import brentq
from scipy.special import i0e

from lna import MeasurementError
from lna.raw import read_plot
from lna.transient import crossing, mean_over, timebase, tone

TONE = 900e6
WINDOW = 20e-9
READING_TEMPERATURE = 27.0
VT = BOLTZMANN * (zero_Celsius + READING_TEMPERATURE) / CHARGE
CALIBRATION = Path(__file__).with_name("calibration.json")
RUNS = {"a": "detector_a.raw", "b": "detector_b.raw"}
# out_c is read against the k of out_a and out_b; only its tone-off reference for the
# per-part trim comes from its own typical run
RUNS_C = {"c": "detector_c.raw"}
BLOCK_LOG = "run.log"
BLOCK_LINE = re.compile(r"\s*(off_reading_[ab]_v|(?:step|amplitude)_[ab]_\d+mv)\s*=(.*)$")
TRIM_TAG = "80mv"
# the tester reads the step with a voltmeter of 0.1 mv resolution
RESOLUTION = 0.1e-3


def log_i0(x):
    return np.log(i0e(x)) + np.abs(x)


def i0_inverse_log(level):
    """The x >= 0 at which ln I0(x) equals the given level."""
    if not np.isfinite(level) or level < 0:
        raise MeasurementError(f"no detector law solution for ln I0 = {level}")
    if level == 0:
        return 0.0
    upper = level + 0.5 * np.log(2 * np.pi * (level + 1)) + 2.0
    return float(brentq(lambda x: log_i0(x) - level, 0.0, upper,
                        xtol=1e-14, rtol=1e-13))


def step(amplitude, k):
    return VT * log_i0(amplitude / (k * VT))


def amplitude(reading, k):
    return k * VT * i0_inverse_log(reading / VT)


def solve_k(reading, true_amplitude):
    return true_amplitude / (VT * i0_inverse_log(reading / VT))


def trimmed_k(k, trim, output, off_level):
    slope, reference = trim
    with np.errstate(over="ignore", under="ignore"):
        part = k * float(np.exp(slope * (off_level - reference[output])))
    if not np.isfinite(part) or part <= 0:
        raise MeasurementError(f"trimmed k of out_{output} is {part} at a tone-off "
                               f"level of {off_level} V")
    return part


def levels(plot):
    """det_out before the tone and at the end of a record, and the window of that end."""
    time = timebase(plot)
    gate = plot.real("tone")
    switched = gate > 0.5
    if not switched[-1] or switched[0]:
        raise MeasurementError(f"{plot.source}: the tone must start off and end on")
    if not switched[np.argmax(switched):].all():
        raise MeasurementError(f"{plot.source}: the tone switches off again")
    tone_on = crossing(time, gate, 0.5)
    if tone_on - WINDOW < time[0] or time[-1] - WINDOW < tone_on:
        raise MeasurementError(f"{plot.source}: needs 20 ns before the tone "
                               "and 20 ns of tone")

    detector = plot.real("det_out")
    start, stop = time[-1] - WINDOW, time[-1]
    off_level = mean_over(time, detector, tone_on - WINDOW, tone_on)
    on_level = mean_over(time, detector, start, stop)
    return off_level, on_level, (start, stop)


def amplitudes(plot, output, window):
    """900 MHz amplitude of the source and of one output over a window."""
    time = timebase(plot)
    source = abs(tone(time, plot.real("vs"), TONE, *window))
    output_amplitude = abs(tone(time, plot.real(f"out_{output}"), TONE, *window))
    if source <= 0 or output_amplitude <= 0:
        raise MeasurementError(f"{plot.source}: no 900 MHz tone")
    return source, output_amplitude


def measure(path, output):
    """Detector step, output amplitude, source amplitude and tone-off level."""
    plot = read_plot(path, "tran")
    off_level, on_level, window = levels(plot)
    source, output_amplitude = amplitudes(plot, output, window)
    return on_level - off_level, output_amplitude, source, off_level


def load_calibration(path=CALIBRATION):
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"detector calibration {path.name} is missing; "
                               "make it with python3 -m lna.calibrate RUN_FOLDER")
    try:
        k = float(json.loads(path.read_text())["k"])
    except (ValueError, KeyError, TypeError) as error:
        raise MeasurementError(f"detector calibration {path.name} is "
                               f"unreadable ({error})") from None
    if not np.isfinite(k) or k <= 0:
        raise MeasurementError(f"detector calibration k = {k} is not positive")
    return k


def trim_value(value, name):
    # float() would take true and "1.5" as well
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise TypeError(f"{name} is {value!r}, not a number")
    if not np.isfinite(value):
        raise ValueError(f"{name} is {value}")
    return float(value)


def reference_levels(table, name):
    """Tone-off reference of each output from table["reference_v"]."""
    return {output: trim_value(table["reference_v"][output], f"{name} of out_{output}")
            for output in RUNS}


def load_trim(path=CALIBRATION):
    """Slope of ln k over the tone-off level and the reference level of each output."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"detector calibration {path.name} is missing; "
                               "make it with python3 -m lna.calibrate RUN_FOLDER "
                               "--trim-runs FOLDER")
    try:
        trim = json.loads(path.read_text())["trim"]
        slope = trim_value(trim["slope_per_v"], "slope_per_v")
        reference = reference_levels(trim, "reference_v")
    except (ValueError, KeyError, TypeError) as error:
        raise MeasurementError(f"detector calibration {path.name} has no usable "
                               f"trim ({error})") from None
    return slope, reference


def predicted_figures(folder, runs, k, trim=None):
    """Gain against the gain that the reading predicts, trimmed too where trim is given."""
    result, errors = {}, {"": []}
    if trim is not None:
        errors["_trimmed"] = []
    for output, name in runs.items():
        reading, output_amplitude, source, off_level = measure(Path(folder) / name, output)
        true = 20 * np.log10(2 * output_amplitude / source)
        result[f"det_step_{output}_mv"] = reading * 1e3
        result[f"off_level_{output}_v"] = off_level
        result[f"gain_true_{output}_db"] = true

        constants = {"": k}
        if trim is not None:
            constants["_trimmed"] = trimmed_k(k, trim, output, off_level)
        for kind, constant in constants.items():
            # a step under the voltmeter's resolution, or of the wrong sign, is
            # read as the resolution, so a dead or unselected output predicts
            # far too low
            predicted = 20 * np.log10(
                2 * amplitude(max(reading, RESOLUTION), constant) / source)
            result[f"gain_pred{kind}_{output}_db"] = predicted
            errors[kind].append(predicted - true)

    # signed, positive where the reading promises more gain than the output has
    summary = {}
    for kind, values in errors.items():
        summary[f"gain_error{kind}_db"] = max(abs(value) for value in values)
        summary[f"gain_error{kind}_high_db"] = max(values)
    return {**summary, **result}


def figures(folder, calibration=CALIBRATION):
    return predicted_figures(folder, RUNS, load_calibration(calibration),
                             load_trim(calibration))


def figures_c(folder, calibration=CALIBRATION):
    return predicted_figures(folder, RUNS_C, load_calibration(calibration))


def read_block_log(path):
    """Tone-off reading and (step, amplitude) in V per tag of each output."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path} is missing")
    printed = {}
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        match = BLOCK_LINE.match(line)
        if not match:
            continue
        name, text = match.group(1), match.group(2).strip()
        try:
            value = float(text)
        except ValueError:
            raise MeasurementError(f"{path} line {number}: {name} is {text!r}, "
                                   "not a number") from None
        if not np.isfinite(value):
            raise MeasurementError(f"{path} line {number}: {name} is {value}")
        if printed.get(name, value) != value:
            raise MeasurementError(f"{path}: {name} is printed as both "
                                   f"{printed[name]} and {value}")
        printed[name] = value

    runs = {}
    for output in RUNS:
        off_name = f"off_reading_{output}_v"
        if off_name not in printed:
            raise MeasurementError(f"{path}: no {off_name}")
        tags = {name.rsplit("_", 1)[1] for name in printed
                if name.startswith((f"step_{output}_", f"amplitude_{output}_"))}
        tags = sorted(tags | {TRIM_TAG}, key=lambda tag: int(tag[:-2]))
        pairs = {}
        for tag in tags:
            names = (f"step_{output}_{tag}", f"amplitude_{output}_{tag}")
            missing = [name for name in names if name not in printed]
            if missing:
                raise MeasurementError(f"{path}: no {', '.join(missing)}")
            reading, true = (printed[name] * 1e-3 for name in names)
            if reading <= 0 or true <= 0:
                raise MeasurementError(f"{path}: out_{output} at {tag} gives a "
                                       f"step of {reading * 1e3:.4g} mV for "
                                       f"{true * 1e3:.4g} mV")
            pairs[tag] = reading, true
        runs[output] = {"off_level": printed[off_name], "tags": pairs}

    if runs["a"]["tags"].keys() != runs["b"]["tags"].keys():
        raise MeasurementError(f"{path}: out_a and out_b are read at different "
                               "amplitudes")
    return runs


def load_block(path=CALIBRATION):
    """k and tone-off levels of the block bench's own typical run.

    The block bench has neither the supply package nor the decoder of lna_top, so
    its tone-off level sits apart from the amplifier's and it keeps references of its own.
    """
    path = Path(path)
    try:
        block = json.loads(path.read_text())["trim"]["block"]
        k = trim_value(block["k"], "block k")
        reference = reference_levels(block, "block reference_v")
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise MeasurementError(f"detector calibration {path.name} has no usable "
                               f"block reference ({error})") from None
    if k <= 0:
        raise MeasurementError(f"detector calibration {path.name}: block k = {k}")
    return k, reference


def block_figures(folder, calibration=CALIBRATION):
    slope, _ = load_trim(calibration)
    k, reference = load_block(calibration)
    trim = (slope, reference)
    runs = read_block_log(Path(folder) / BLOCK_LOG)
    result, errors = {}, {"": [], "_trimmed": []}
    for output, run in runs.items():
        constants = {"": k, "_trimmed": trimmed_k(k, trim, output, run["off_level"])}
        for reading, true in run["tags"].values():
            for kind, constant in constants.items():
                errors[kind].append(20 * np.log10(amplitude(reading, constant) / true))
        result[f"k_true_{output}"] = solve_k(*run["tags"][TRIM_TAG])
    for output, run in runs.items():
        result[f"off_level_{output}_v"] = run["off_level"]

    summary = {}
    for kind, values in errors.items():
        summary[f"block_error{kind}_db"] = max(abs(value) for value in values)
        summary[f"block_error{kind}_high_db"] = max(values)
    return {**summary, **result}


def calibrate(folder, corner="tt"):
    """Typical k and the tone-off level of each output from one run."""
    points = []
    for output, name in RUNS.items():
        reading, output_amplitude, _, off_level = measure(Path(folder) / name, output)
        points.append({"run": name, "output": output, "step_v": reading,
                       "amplitude_v": output_amplitude,
                       "off_level_v": off_level,
                       "k": solve_k(reading, output_amplitude)})
    # equal dB errors of opposite sign at the two points, hence the
    # geometric mean
    k = float(np.exp(np.mean([np.log(point["k"]) for point in points])))
    return {"corner": corner,
            "law": "step = vt ln I0(A / (k vt))",
            "reading_temperature_c": READING_TEMPERATURE,
            "k": k,
            "points": points}
