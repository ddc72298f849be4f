from pathlib import Path

import numpy as np

from lna import MeasurementError, kick
from lna.raw import read_plot


def loop_gain(voltage_run, current_run):
    """Loop gain by Tian's method for the probes vprobe x y and iprobe 0 x.

    Node x must be the side of the break that the loop drives and node y the
    side that senses it, because the result is not symmetric in x and y.
    With i_x = Y11 vx + Y12 vy and i_y = Y21 vx + Y22 vy flowing from the
    break into the circuit, T = (Y12 - Y21) / (Y11 + Y22 + 2 Y21), which in
    the two runs is 1 / (ip_i - vy_v) - 1.
    """
    frequency = voltage_run.scale
    if not np.array_equal(frequency, current_run.scale):
        raise MeasurementError(f"{voltage_run.source} and {current_run.source} "
                               "use different sweeps")
    return frequency, 1.0 / (current_run["ip"] - voltage_run["vy"]) - 1.0


def phase_margin(frequency, gain):
    magnitude = 20 * np.log10(np.abs(gain))
    phase = np.degrees(np.unwrap(np.angle(gain)))
    if magnitude[-1] >= 0:
        raise MeasurementError(f"loop gain is {magnitude[-1]:.1f} dB at the "
                               f"top of the sweep ({frequency[-1]:.3g} Hz)")
    if magnitude[0] >= 0 and gain[0].real < 0:
        raise MeasurementError("loop gain is above 1 and negative at the "
                               "bottom of the sweep (positive feedback)")
    down = np.nonzero((magnitude[:-1] >= 0) & (magnitude[1:] < 0))[0]
    if down.size == 0:
        return 180.0
    index = down[0]
    log_f = np.log(frequency[index:index + 2])
    at = np.interp(0.0, magnitude[index:index + 2][::-1], log_f[::-1])
    return float(180.0 + np.interp(at, log_f, phase[index:index + 2]))


def margin_figures(folder):
    folder = Path(folder)
    voltage = {path.name[:-len("_v.raw")] for path in folder.glob("*_v.raw")}
    current = {path.name[:-len("_i.raw")] for path in folder.glob("*_i.raw")}
    if voltage != current:
        unpaired = sorted(voltage ^ current)
        raise MeasurementError(f"loops without both runs: {', '.join(unpaired)}")
    if not voltage:
        raise MeasurementError(f"no loop runs (*_v.raw, *_i.raw) in {folder}")
    result = {}
    for name in sorted(voltage):
        frequency, gain = loop_gain(read_plot(folder / f"{name}_v.raw", "ac"),
                                    read_plot(folder / f"{name}_i.raw", "ac"))
        result[f"pm_{name}_deg"] = phase_margin(frequency, gain)
    return {"pm_min_deg": min(result.values()), **result}


def figures(folder):
    return {**margin_figures(folder), **kick.figures(folder)}
