from pathlib import Path

import numpy as np
from scipy.constants import k as BOLTZMANN

from lna import MeasurementError
from lna.raw import read_plot
from lna.rf import band, interpolate_log

T0 = 290.0
RS = 50.0
SHARE_FREQUENCY = 0.7e9
SUM_TOLERANCE = 0.02
PARTS = {"thermal", "1overf", "flicker", "shot", "id", "rd", "rs", "rg",
         "rbps", "rbpd", "rbpb", "rbsb", "rbdb", "igs", "igd", "igb", "corl"}
SUMMARY = {"onoise_spectrum", "onoise_total"}


def noise_factor(inoise):
    return 1.0 + inoise ** 2 / (4.0 * BOLTZMANN * T0 * RS)


def is_part(name, present):
    for separator in ("_", "."):
        head, found, tail = name.rpartition(separator)
        if found and tail in PARTS and head in present:
            return True
    return False


def devices(plot):
    """Output noise of every device, totals only, keyed by device name."""
    # ngspice names a resistor onoise_r.x1.r0 with parts _thermal and _1overf,
    # but a BSIM4 device onoise.m.x1.m0 with parts .id, .1overf and so on
    vectors = [name for name in plot.names
               if name.startswith(("onoise_", "onoise.")) and name not in SUMMARY]
    present = set(vectors)
    totals = {name[len("onoise_"):]: plot.real(name) for name in vectors
              if not is_part(name, present)}
    if not totals:
        raise MeasurementError(f"{plot.source}: no device noise vectors "
                               "(run .noise with a summary point count)")
    return totals


def is_stage1_resistor(name):
    kind, _, path = name.partition(".")
    return kind == "r" and "xstage1." in path


def contributions(plot):
    frequency = plot.scale
    total = plot.real("onoise_spectrum") ** 2
    powers = {name: values ** 2 for name, values in devices(plot).items()}
    summed = sum(powers.values())
    error = np.max(np.abs(summed / total - 1.0))
    if not error <= SUM_TOLERANCE:
        raise MeasurementError(f"{plot.source}: device noise adds up to "
                               f"{1 + error:.3f} of onoise_spectrum squared")

    # found by kind, because extraction renames RF1 and its subcircuit
    resistors = [name for name in powers if is_stage1_resistor(name)]
    if not resistors or max(powers[name].max() for name in resistors) <= 0:
        raise MeasurementError(f"{plot.source}: the stage-1 resistors (RF1) make no noise")

    groups = {"stage1_resistors": 0.0, "stage1": 0.0, "stage2": 0.0, "other": 0.0}
    whole = interpolate_log(frequency, total, SHARE_FREQUENCY)[0]
    for name, power in powers.items():
        if is_stage1_resistor(name):
            group = "stage1_resistors"
        elif "xstage1" in name:
            group = "stage1"
        elif "xstage2" in name:
            group = "stage2"
        else:
            group = "other"
        groups[group] += interpolate_log(frequency, power, SHARE_FREQUENCY)[0] / whole
    return groups


def figures(folder, modes=("a", "b")):
    folder = Path(folder)
    result, shares = {}, []
    worst = []
    for mode in modes:
        plot = read_plot(folder / f"noise_{mode}.raw", "noise")
        nf = 10 * np.log10(noise_factor(plot.real("inoise_spectrum")))
        result[f"nf_{mode}_db"] = float(band(plot.scale, nf)[1].max())
        worst.append(result[f"nf_{mode}_db"])
        shares.append(contributions(plot))
    result = {"nf_max_db": max(worst), **result}
    for group in ("stage1_resistors", "stage1", "stage2", "other"):
        result[f"share_{group}"] = float(np.mean([share[group] for share in shares]))
    return result
