from pathlib import Path

import numpy as np

from lna import MeasurementError
from lna.raw import read_plot
from lna.transient import amplitude_spectrum, resample, timebase, window_points

TONES = (800e6, 900e6)
PERIOD = 10e-9
RS = 50.0
TONE_MATCH_DB = 0.5
TONE_CLEARANCE_DB = 20.0
OUTPUTS = ("a", "b")

# records at -45 dbm per tone and 10 db lower, each also with both tones inverted
RECORDS = {"": "twotone", "_low": "twotone_low"}
INVERTED = "_inverted"
INVERSION_TOLERANCE = 0.01
LEVEL_STEP_DB = 10.0
LEVEL_STEP_TOLERANCE_DB = 0.1
INTERCEPT_SHIFT_MAX_DB = 0.3


def dbm(emf):
    return 10 * np.log10(emf ** 2 / (8 * RS) / 1e-3)


def window(time):
    """Whole 10 ns periods from the first period boundary inside the record."""
    # the same 1 fs that resample() allows at the ends of a record
    slack = 1e-15
    start = np.ceil((time[0] - slack) / PERIOD) * PERIOD
    periods = int(np.floor((time[-1] - start + slack) / PERIOD))
    if periods < 1:
        raise MeasurementError(f"record from {time[0] * 1e9:.3f} to "
                               f"{time[-1] * 1e9:.3f} ns holds no whole 10 ns "
                               "period between period boundaries")
    return start, start + periods * PERIOD


def bins(resolution, frequencies):
    return [int(round(frequency / resolution)) for frequency in frequencies]


def source_power(amplitudes, resolution):
    low, high = bins(resolution, TONES)
    tones = amplitudes[[low, high]]
    others = np.delete(amplitudes, [0, low, high])
    if tones.min() <= 0 or tones.min() < 10 ** (TONE_CLEARANCE_DB / 20) * others.max():
        raise MeasurementError("source holds no clean tones at 800 and 900 MHz")
    levels = dbm(tones)
    if abs(levels[0] - levels[1]) > TONE_MATCH_DB:
        raise MeasurementError(f"tones differ by {abs(levels[0] - levels[1]):.2f} dB")
    return float(levels.mean())


def intercept(amplitudes, resolution, pin):
    """IIP3 in dBm from both IM3 products, the lower of the two."""
    im3_low, fund_low, fund_high, im3_high = bins(
        resolution, (2 * TONES[0] - TONES[1], TONES[0], TONES[1],
                     2 * TONES[1] - TONES[0]))
    level = 20 * np.log10(amplitudes)
    lower = pin + (level[fund_low] - level[im3_low]) / 2
    upper = pin + (level[fund_high] - level[im3_high]) / 2
    return float(min(lower, upper))


def odd_spectra(folder, name, outputs=OUTPUTS):
    """Spectra of the part of each node that is odd in the tones.

    The record with both tones inverted holds the even-order products and the
    slow settling of the bias networks with the same sign, so half the
    difference of the two records keeps only the tones and the odd-order
    products, IM3 among them.
    """
    plots = []
    for suffix in ("", INVERTED):
        path = Path(folder) / f"{name}{suffix}.raw"
        if not path.is_file():
            raise MeasurementError(f"{path.name} is missing from {path.parent}")
        plot = read_plot(path, "tran")
        plots.append((timebase(plot), plot))
    start, stop = window(plots[0][0])
    count = window_points(stop - start)
    spectra = {}
    for node in ("vs", *(f"out_{output}" for output in outputs)):
        straight, inverted = (resample(time, plot.real(node), start, stop, count)
                              for time, plot in plots)
        if node == "vs":
            even = np.max(np.abs(straight + inverted)) / 2
            if not even <= INVERSION_TOLERANCE * np.max(np.abs(straight)):
                raise MeasurementError(f"{name}{INVERTED}.raw does not hold the "
                                       f"tones of {name}.raw inverted")
        spectra[node] = amplitude_spectrum((straight - inverted) / 2)
    return spectra, 1.0 / (stop - start)


def record_figures(folder, name, outputs=OUTPUTS):
    """Tone level and the intercept of each output at one tone level."""
    spectra, resolution = odd_spectra(folder, name, outputs)
    pin = source_power(spectra["vs"], resolution)
    result = {}
    for output in outputs:
        with np.errstate(divide="ignore", invalid="ignore"):
            result[output] = intercept(spectra[f"out_{output}"], resolution, pin)
    if not all(np.isfinite(value) for value in result.values()):
        raise MeasurementError(f"{name}.raw: an output holds no tone "
                               "or no IM3 product")
    return pin, result


def figures(folder, outputs=OUTPUTS):
    pins, intercepts = {}, {}
    for suffix, name in RECORDS.items():
        pins[suffix], intercepts[suffix] = record_figures(folder, name, outputs)

    step = pins[""] - pins["_low"]
    if abs(step - LEVEL_STEP_DB) > LEVEL_STEP_TOLERANCE_DB:
        raise MeasurementError(f"tones at {pins['']:.2f} and "
                               f"{pins['_low']:.2f} dBm are not "
                               f"{LEVEL_STEP_DB:.0f} dB apart")

    shifts = {output: abs(intercepts[""][output] - intercepts["_low"][output])
              for output in outputs}
    worst = max(outputs, key=lambda output: shifts[output])
    if shifts[worst] > INTERCEPT_SHIFT_MAX_DB:
        levels = ", ".join(
            f"out_{output} {intercepts[''][output]:.2f} dBm at "
            f"{pins['']:.1f} dBm and {intercepts['_low'][output]:.2f} dBm at "
            f"{pins['_low']:.1f} dBm" for output in outputs)
        raise MeasurementError(
            f"intercept of out_{worst} moves by {shifts[worst]:.2f} dB over "
            f"{step:.1f} dB of tone level, more than "
            f"{INTERCEPT_SHIFT_MAX_DB} dB, so the tones are outside the cubic "
            f"range ({levels})")

    result = {"iip3_min_dbm": min(intercepts[""].values())}
    for suffix in RECORDS:
        for output in outputs:
            result[f"iip3_{output}{suffix}_dbm"] = intercepts[suffix][output]
    result["iip3_shift_max_db"] = shifts[worst]
    result["pin_dbm"] = pins[""]
    result["pin_low_dbm"] = pins["_low"]
    return result
