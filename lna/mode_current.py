from pathlib import Path

from lna import MeasurementError
from lna.raw import read_plot
from lna.transient import mean_over, timebase

ENABLES = {"off": (False, False, False), "a": (True, False, False),
           "b": (False, True, False), "c": (False, False, True),
           "dual": (True, True, False), "ac": (True, False, True),
           "bc": (False, True, True), "abc": (True, True, True)}
# a mode pin counts as driven when it stays within 20% of its rail
RAIL_SHARE = 0.2


def check_pins(plot, mode, supply, start):
    time = plot.scale
    inside = time >= start
    for pin, high in zip(("en_a", "en_b", "en_c"), ENABLES[mode]):
        level = plot.real(pin)[inside]
        if high and level.min() < (1 - RAIL_SHARE) * supply:
            raise MeasurementError(f"{plot.source}: {pin} falls to {level.min():.3g} V, "
                                   f"mode {mode} needs it high")
        if not high and level.max() > RAIL_SHARE * supply:
            raise MeasurementError(f"{plot.source}: {pin} rises to {level.max():.3g} V, "
                                   f"mode {mode} needs it low")


def mode_figures(path, mode):
    plot = read_plot(path, "tran")
    time = timebase(plot)
    start, stop = (time[0] + time[-1]) / 2, time[-1]
    if stop <= start:
        raise MeasurementError(f"{plot.source}: the record has no length")
    supply = mean_over(time, plot.real("v_vdd"), start, stop)
    current = mean_over(time, plot.real("i_vdd"), start, stop)
    if supply <= 0:
        raise MeasurementError(f"{plot.source}: supply {supply:.4g} V")
    if current <= 0:
        raise MeasurementError(f"{plot.source}: supply current {current:.4g} A "
                               "is not positive into the circuit")
    check_pins(plot, mode, supply, start)
    return current


def figures(folder):
    folder = Path(folder)
    return {f"idd_{mode}_ma": mode_figures(folder / f"mode_{mode}.raw", mode) * 1e3
            for mode in ENABLES}

