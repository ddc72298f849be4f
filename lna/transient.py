from pathlib import Path

import numpy as np
from scipy.interpolate import CubicSpline

from lna import MeasurementError
from lna.raw import read_plot

POINTS_PER_NS = 25.6
SETTLE = 60e-9
FUNCTION_TONE = 700e6
FUNCTION_PERIOD = 10e-9
GLITCH = 2e-9
PINS = ("a", "b", "c")
# every output switched on and off once, c beside b on the shared second stage
SEQUENCE = ("dual", "a", "b", "bc", "c", "ac", "abc")
ACTIVE = {"dual": ("a", "b"), "a": ("a",), "b": ("b",), "c": ("c",), "ac": ("a", "c"),
          "bc": ("b", "c"), "abc": ("a", "b", "c"), "off": ()}
MODE_NAMES = {tuple(output in active for output in PINS): mode
              for mode, active in ACTIVE.items()}
# lowest reference current of a started lna_bias (18.6 ua at ss_cold); half of it means off
IREF_MIN = 18e-6


def timebase(plot):
    time = plot.scale
    if np.any(np.diff(time) < 0):
        raise MeasurementError(f"{plot.source}: time runs backwards")
    return time


def resample(time, values, start, stop, count):
    """Uniform samples over [start, stop), the end point left out."""
    if start < time[0] - 1e-15 or stop > time[-1] + 1e-15:
        raise MeasurementError(f"window {start:.4g} to {stop:.4g} s lies "
                               f"outside the record {time[0]:.4g} to "
                               f"{time[-1]:.4g} s")
    keep = np.concatenate((np.diff(time) > 0, [True]))
    grid = start + (stop - start) * np.arange(count) / count
    return CubicSpline(time[keep], values[keep])(grid)


def window_points(length):
    return max(64, int(np.ceil(length * 1e9 * POINTS_PER_NS)))


def amplitude_spectrum(samples):
    """One-sided amplitude spectrum of uniform samples over whole periods."""
    result = 2.0 * np.abs(np.fft.rfft(samples)) / len(samples)
    result[0] /= 2.0
    return result


def spectrum(time, values, start, stop):
    """One-sided amplitude spectrum of a whole-period window."""
    count = window_points(stop - start)
    return amplitude_spectrum(resample(time, values, start, stop, count)), 1.0 / (stop - start)


def tone(time, values, frequency, start, stop):
    """Complex amplitude at one frequency over a whole-period window."""
    count = window_points(stop - start)
    samples = resample(time, values, start, stop, count)
    grid = start + (stop - start) * np.arange(count) / count
    return 2.0 * np.mean(samples * np.exp(-2j * np.pi * frequency * grid))


def mean_over(time, values, start, stop):
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    samples = np.interp(points, time, values)
    return float(np.trapezoid(samples, points) / (stop - start))


def crossing(time, values, level):
    """First time at which values reach the level, interpolated."""
    index = np.nonzero(values >= level)[0]
    if index.size == 0:
        return None
    index = index[0]
    if index == 0:
        return float(time[0])
    fraction = (level - values[index - 1]) / (values[index] - values[index - 1])
    return float(time[index - 1] + fraction * (time[index] - time[index - 1]))


def supply_power(path):
    """Mean supply power and current over the second half of a record."""
    plot = read_plot(path, "tran")
    time = timebase(plot)
    start, stop = (time[0] + time[-1]) / 2, time[-1]
    power = mean_over(time, plot.real("v_vdd") * plot.real("i_vdd"), start, stop)
    current = mean_over(time, plot.real("i_vdd"), start, stop)
    if current <= 0:
        raise MeasurementError(f"{path.name}: supply current {current:.4g} A "
                               "is not positive into the circuit")
    return power, current


def power_figures(folder):
    power, current = supply_power(Path(folder) / "power.raw")
    return {"dual_mw": power * 1e3, "idd_ma": current * 1e3}


def power_c_figures(folder):
    """Power of the pairs with output c and of all three outputs."""
    result = {}
    for mode in ("ac", "bc", "abc"):
        power, current = supply_power(Path(folder) / f"power_{mode}.raw")
        result[f"{mode}_mw"] = power * 1e3
        result[f"idd_{mode}_ma"] = current * 1e3
    result["pair_max_mw"] = max(result["ac_mw"], result["bc_mw"])
    return {"pair_max_mw": result.pop("pair_max_mw"), **result}


def segments(time, pins, glitch=GLITCH):
    """Constant mode intervals as (mode, start, stop), from the enable pins by output."""
    vdd = max(level.max() for level in pins.values())
    if vdd <= 0.5:
        raise MeasurementError(f"mode pins never rise (peak {vdd:.3g} V)")
    high = {output: pins[output] > vdd / 2 for output in PINS}
    moved = np.zeros(time.size - 1, dtype=bool)
    for output in PINS:
        moved |= np.diff(high[output]) != 0
    changes = np.nonzero(moved)[0]

    edges = []
    for index in changes:
        output = next(name for name in PINS if high[name][index] != high[name][index + 1])
        level = pins[output]
        fraction = (vdd / 2 - level[index]) / (level[index + 1] - level[index])
        edges.append(time[index] + fraction * (time[index + 1] - time[index]))
    bounds = [time[0], *edges, time[-1]]
    states = [tuple(bool(high[output][0]) for output in PINS)]
    states += [tuple(bool(high[output][index + 1]) for output in PINS) for index in changes]

    # two pins move at a mode change a to b, and the few picoseconds
    # between their crossings are a state of their own, so fold any state
    # shorter than the glitch time into the one that follows it
    result = []
    for number, state in enumerate(states):
        start, stop = bounds[number], bounds[number + 1]
        if stop - start < glitch and number + 1 < len(states):
            continue
        if result and result[-1][0] == MODE_NAMES[state]:
            result[-1] = (result[-1][0], result[-1][1], stop)
        else:
            result.append((MODE_NAMES[state], start, stop))
    return result


def function_figures(folder, settle=SETTLE):
    plot = read_plot(Path(folder) / "function.raw", "tran")
    time = timebase(plot)
    parts = segments(time, {output: plot.real(f"en_{output}") for output in PINS})
    sequence = tuple(mode for mode, _, _ in parts)
    if sequence != SEQUENCE:
        raise MeasurementError(f"function.raw: mode sequence {sequence}, "
                               f"expected {SEQUENCE}")

    source = plot.real("vs")
    outputs = {name: plot.real(f"out_{name}") for name in PINS}
    result, gains, gains_c, rejections = {}, [], [], []
    for number, (mode, start, stop) in enumerate(parts, 1):
        periods = int(np.floor((stop - start - settle) / FUNCTION_PERIOD + 1e-9))
        if periods < 1:
            raise MeasurementError(
                f"function.raw: segment {number} ({mode}) lasts "
                f"{(stop - start) * 1e9:.1f} ns, shorter than "
                f"{settle * 1e9:.0f} ns settling and one 10 ns window")
        begin = stop - periods * FUNCTION_PERIOD
        drive = abs(tone(time, source, FUNCTION_TONE, begin, stop))
        if drive <= 0:
            raise MeasurementError(f"function.raw: no tone in segment {number}")
        level = {name: 20 * np.log10(2 * abs(tone(time, values, FUNCTION_TONE,
                                                    begin, stop)) / drive)
                 for name, values in outputs.items()}
        for name in ACTIVE[mode]:
            result[f"seg{number}_{mode}_{name}_db"] = level[name]
            (gains_c if "c" in ACTIVE[mode] else gains).append(level[name])
        if len(ACTIVE[mode]) == 1:
            rejections += [level[mode] - level[off] for off in PINS if off != mode]
    # a switched follower moves its pin through the output coupling mim
    pins = np.concatenate(list(outputs.values()))
    return {"gain_min_db": min(gains), "gain_c_min_db": min(gains_c),
            "off_rejection_min_db": min(rejections),
            "pin_min_v": float(pins.min()), "pin_max_v": float(pins.max()), **result}


def bias_nodes(plot):
    plain = [name[2:-1] if name[:2] in ("v(", "i(") else name for name in plot.names]
    return sorted(name for name in plain
                  if name not in ("time", "vdd_pin", "iref"))


def startup_figures(folder, iref_min=IREF_MIN):
    folder = Path(folder)
    op = read_plot(folder / "startup_op.raw", "op")
    ramp = read_plot(folder / "startup.raw", "tran")
    iref = float(op.real("iref")[0])
    if iref < 0.5 * iref_min:
        raise MeasurementError(f"reference off in the operating point "
                               f"(iref {iref * 1e6:.3g} uA)")

    # ngspice writes the first node of an operating point as its scale, so the
    # operating point may hold one vector more than the transient
    nodes = bias_nodes(ramp)
    missing = [node for node in nodes if node not in bias_nodes(op)]
    if not nodes or missing:
        raise MeasurementError(f"bias nodes differ: operating point {bias_nodes(op)}, "
                               f"transient {nodes}")
    time = timebase(ramp)
    vdd = float(op.real("vdd_pin")[0])
    supply_up = crossing(time, ramp.real("vdd_pin"), 0.9 * vdd)
    if supply_up is None:
        raise MeasurementError("startup.raw: vdd_pin never reaches 90% of "
                               f"{vdd:.3g} V")
    if ramp.real("iref")[-1] < 0.5 * iref_min:
        raise MeasurementError("startup.raw: the reference has not started "
                               f"(iref {ramp.real('iref')[-1] * 1e6:.3g} uA "
                               "at the end)")

    tolerance = 0.01 * vdd
    settled = supply_up
    for node in nodes:
        error = np.abs(ramp.real(node) - op.real(node)[0])
        if error[-1] > tolerance:
            raise MeasurementError(
                f"startup.raw: {node} ends {error[-1] * 1e3:.1f} mV from its "
                "operating point")
        outside = np.nonzero(error > tolerance)[0]
        if outside.size == 0:
            continue
        last = outside[-1]
        fraction = (error[last] - tolerance) / (error[last] - error[last + 1])
        enters = time[last] + fraction * (time[last + 1] - time[last])
        settled = max(settled, enters)
    return {"settle_us": (settled - supply_up) * 1e6, "iref_ua": iref * 1e6}
