from pathlib import Path

import numpy as np

from lna import MeasurementError
from lna.raw import read_plot
from lna.transient import spectrum, timebase

TONES = (800e6, 900e6)
PERIOD = 10e-9
RS = 50.0
TONE_MATCH_DB = 0.5
TONE_CLEARANCE_DB = 20.0


def dbm(emf):
    return 10 * np.log10(emf ** 2 / (8 * RS) / 1e-3)


def window(time):
    periods = int(np.floor((time[-1] - time[0]) / PERIOD + 1e-9))
    if periods < 1:
        raise MeasurementError(f"record of {(time[-1] - time[0]) * 1e9:.2f} ns "
                               "is shorter than one 10 ns period")
    return time[-1] - periods * PERIOD, time[-1]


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


def figures(folder):
    plot = read_plot(Path(folder) / "twotone.raw", "tran")
    time = timebase(plot)
    start, stop = window(time)
    source, resolution = spectrum(time, plot.real("vs"), start, stop)
    pin = source_power(source, resolution)
    result = {}
    for output in ("a", "b"):
        amplitudes, _ = spectrum(time, plot.real(f"out_{output}"), start, stop)
        with np.errstate(divide="ignore", invalid="ignore"):
            result[f"iip3_{output}_dbm"] = intercept(amplitudes, resolution, pin)
    if not all(np.isfinite(value) for value in result.values()):
        raise MeasurementError("an output holds no tone or no IM3 product")
    return {"iip3_min_dbm": min(result.values()), **result, "pin_dbm": pin}
