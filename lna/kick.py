from pathlib import Path

import numpy as np

from lna import MeasurementError
from lna.raw import read_plot
from lna.transient import crossing, mean_over, timebase

MODES = ("dual", "a", "b", "c", "ac", "bc", "abc")

# 1 nH of package against 300 to 400 pF on the chip rings at 250 to 320 MHz, so
# each window holds at least one whole ring period, the late one four periods on
RING_PERIOD = 4e-9
FIRST = (0.0, 1.25 * RING_PERIOD)
LATE = (4 * RING_PERIOD, 5 * RING_PERIOD)
LEAD = 1e-9

KICK_MIN = 0.1e-3
# below this the first peak is solver noise and the ratio means nothing
MOVE_MIN = 10e-6


def peak(time, values, start, stop):
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    return float(np.max(np.abs(np.interp(points, time, values))))


def decay(time, out1, current, source="record"):
    """Peak deviation of out1 in the late window over that in the first."""
    current = np.abs(current)
    if current.max() < KICK_MIN:
        raise MeasurementError(f"{source}: kick current peaks at "
                               f"{current.max() * 1e3:.3g} mA, no kick")
    start = crossing(time, current, current.max() / 2)
    if start - LEAD < time[0] or start + LATE[1] > time[-1]:
        raise MeasurementError(
            f"{source}: record {time[0] * 1e9:.2f} to {time[-1] * 1e9:.2f} ns "
            f"does not reach from {LEAD * 1e9:.0f} ns before the kick at "
            f"{start * 1e9:.2f} ns to {LATE[1] * 1e9:.0f} ns after it")

    settled = mean_over(time, out1, start - LEAD, start)
    deviation = out1 - settled
    first = peak(time, deviation, start + FIRST[0], start + FIRST[1])
    late = peak(time, deviation, start + LATE[0], start + LATE[1])
    if first < MOVE_MIN:
        raise MeasurementError(f"{source}: out1 moves by {first * 1e6:.3g} uV "
                               "after the kick, too little to measure")
    return late / first


def figures(folder):
    folder = Path(folder)
    result = {}
    for mode in MODES:
        path = folder / f"kick_{mode}.raw"
        if not path.is_file():
            raise MeasurementError(f"{path.name} is missing from {folder}")
        plot = read_plot(path, "tran")
        ratio = decay(timebase(plot), plot.real("out1"), plot.real("kick"),
                      path.name)
        if ratio >= 1:
            raise MeasurementError(
                f"{path.name}: out1 has not settled after the kick, its late "
                f"peak deviation is {ratio:.3g} times the first")
        result[f"kick_decay_{mode}"] = ratio
    return {"kick_decay_max": max(result.values()), **result}
