from pathlib import Path

import numpy as np
import skrf

from lna import MeasurementError
from lna.raw import read_plot

BAND = (0.4e9, 1.0e9)
Z0 = 50.0
OUTPUTS = ("a", "b", "c")
# the locked rows judge the modes of outputs a and b with c off; the modes
# with c are judged apart, by the project's rows of path c
MODES = {"dual": ("a", "b"), "a": ("a",), "b": ("b",)}
MODES_C = {"c": ("c",), "ac": ("a", "c"), "bc": ("b", "c"), "abc": ("a", "b", "c")}
# the tester reads each output alone at this tone
READING = 0.9e9


def interpolate_log(frequency, values, at):
    """Values at the given frequencies, linear in log frequency."""
    if np.any(np.diff(frequency) <= 0):
        raise MeasurementError("frequency sweep is not increasing")
    at = np.atleast_1d(at)
    if at.min() < frequency[0] or at.max() > frequency[-1]:
        raise MeasurementError(f"sweep {frequency[0]:.4g} to "
                               f"{frequency[-1]:.4g} Hz misses {at}")
    return np.interp(np.log(at), np.log(frequency), values)


def band(frequency, values, low=BAND[0], high=BAND[1]):
    """Sweep points inside the band plus interpolated values at its edges."""
    inside = (frequency > low) & (frequency < high)
    edges = interpolate_log(frequency, values, [low, high])
    points = np.concatenate(([low], frequency[inside], [high]))
    return points, np.concatenate(([edges[0]], values[inside], [edges[1]]))


def gain_db(plot, output):
    return skrf.mathFunctions.complex_2_db(2 * plot[f"out_{output}"])


def input_match(plot):
    frequency = skrf.Frequency.from_f(plot.scale, unit="Hz")
    return skrf.Network(frequency=frequency, s=2 * plot["rf_in"] - 1, z0=Z0)


def upper_corner(frequency, gain):
    """First -3 dB frequency above the in-band gain maximum."""
    points, values = band(frequency, gain)
    peak = int(np.argmax(values))
    reference, start = values[peak], points[peak]
    above = frequency > start
    curve_f = np.concatenate(([start], frequency[above]))
    curve_g = np.concatenate(([reference], gain[above]))
    below = np.nonzero(curve_g <= reference - 3.0)[0]
    if below.size == 0:
        raise MeasurementError("gain never falls 3 dB below its in-band "
                               f"maximum up to {frequency[-1] / 1e9:.3g} GHz")
    index = below[0]
    fraction = ((reference - 3.0 - curve_g[index - 1])
                / (curve_g[index] - curve_g[index - 1]))
    log_f = (np.log(curve_f[index - 1])
             + fraction * (np.log(curve_f[index]) - np.log(curve_f[index - 1])))
    return float(np.exp(log_f))


def at_frequency(frequency, values, at):
    return float(interpolate_log(frequency, values, at)[0])


def mode_figures(plots, modes):
    """Lowest gain, highest S11, lowest isolation and upper corners of some modes."""
    gains, matches, corners, isolation = {}, {}, {}, {}
    for mode, outputs in modes.items():
        plot = plots[mode]
        frequency = plot.scale
        for output in outputs:
            label = f"dual_{output}" if mode == "dual" else (
                mode if len(outputs) == 1 else f"{mode}_{output}")
            gain = gain_db(plot, output)
            gains[label] = band(frequency, gain)[1].min()
            corners[label] = upper_corner(frequency, gain) / 1e9
        s11 = input_match(plot).s_db[:, 0, 0]
        matches[mode] = band(frequency, s11)[1].max()

        # every off output below the weakest active one
        off = [output for output in OUTPUTS if output not in outputs]
        if off:
            active = np.min([gain_db(plot, output) for output in outputs], axis=0)
            ratio = active - np.max([gain_db(plot, output) for output in off], axis=0)
            isolation[mode] = at_frequency(frequency, ratio, 1.0e9)
    return gains, matches, corners, isolation


def figures(folder):
    folder = Path(folder)
    plots = {mode: read_plot(folder / f"ac_{mode}.raw", "ac")
             for mode in (*MODES, *MODES_C)}
    gains, matches, corners, isolation = mode_figures(plots, MODES)
    gains_c, matches_c, corners_c, isolation_c = mode_figures(plots, MODES_C)
    # the dual mode holds no off output of a or b
    isolation.pop("dual", None)

    readings = {output: at_frequency(plots[output].scale, gain_db(plots[output], output),
                                     READING)
                for output in OUTPUTS}

    dual = plots["dual"]
    stages = {"stage1_gain": ("out1", "rf_in"),
              "stage2a_gain": ("out2a", "out1"),
              "stage2b_gain": ("out2b", "out1"),
              "buffera_gain": ("out_a", "out2a"),
              "bufferb_gain": ("out_b", "out2b")}

    result = {"gain_min_db": min(gains.values()),
              "s11_max_db": max(matches.values()),
              "isolation_min_db": min(isolation.values()),
              "f3db_min_ghz": min(corners.values()),
              "gain_900_single_db": min(readings["a"], readings["b"]),
              "gain_c_min_db": min(gains_c.values()),
              "s11_c_max_db": max(matches_c.values()),
              "isolation_c_min_db": min(isolation_c.values()),
              "f3db_c_min_ghz": min(corners_c.values()),
              "gain_900_c_offset_db": readings["c"] - min(gains_c["c"], gains_c["ac_c"],
                                                          gains_c["bc_c"], gains_c["abc_c"])}
    result["gain_offset_db"] = result["gain_900_single_db"] - result["gain_min_db"]
    # the tester reads all three outputs, so its guard band takes every mode
    result["gain_900_all_db"] = min(readings.values())
    result["gain_all_min_db"] = min(result["gain_min_db"], result["gain_c_min_db"])
    for label, value in {**gains, **gains_c}.items():
        result[f"gain_{label}_db"] = value
    for mode, value in {**matches, **matches_c}.items():
        result[f"s11_{mode}_db"] = value
    for label, value in {**corners, **corners_c}.items():
        result[f"f3db_{label}_ghz"] = value
    for mode, value in {**isolation, **isolation_c}.items():
        result[f"isolation_{mode}_db"] = value
    for output, value in readings.items():
        result[f"gain_900_{output}_db"] = value
    for name, (top, bottom) in stages.items():
        ratio = np.abs(dual[top] / dual[bottom])
        result[name] = at_frequency(dual.scale, ratio, 0.7e9)
    return result
