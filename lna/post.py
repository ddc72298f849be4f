import argparse
import functools
import math
import os
import sys

from lna import MeasurementError, detector, loop, mode_current, noise, rf, transient, twotone

BENCHES = {
    "ac": rf.figures,
    "noise": noise.figures,
    "noise_c": functools.partial(noise.figures, modes=("c",)),
    "twotone": twotone.figures,
    "twotone_bc": functools.partial(twotone.figures, outputs=("b", "c")),
    "twotone_ac": functools.partial(twotone.figures, outputs=("a", "c")),
    "power": transient.power_figures,
    "power_c": transient.power_c_figures,
    "function": transient.function_figures,
    "detector": detector.figures,
    "detector_c": detector.figures_c,
    "detector_block": detector.block_figures,
    "detector_trim": detector.block_figures,
    "stability": loop.figures,
    "startup": transient.startup_figures,
    "mode_current": mode_current.figures,
}


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m lna.post",
        description="Print the figures of one bench run as name = value.")
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--dir", help="run folder (default: $SIGNOFF_DIR)")
    options = parser.parse_args(argv)
    folder = options.dir or os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("lna.post: no run folder (set SIGNOFF_DIR or pass --dir)",
              file=sys.stderr)
        return 2

    try:
        figures = BENCHES[options.bench](folder)
        for name, value in figures.items():
            if not math.isfinite(value):
                raise MeasurementError(f"figure {name} is {value}")
    except (MeasurementError, OSError) as error:
        print(f"lna.post {options.bench}: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {float(value):.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
