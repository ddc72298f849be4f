import argparse
import json
import sys

from lna import MeasurementError
from lna.detector import CALIBRATION, calibrate


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m lna.calibrate",
        description="Solve the detector constant k from one typical run.")
    parser.add_argument("folder", help="run folder holding detector_a.raw "
                                       "and detector_b.raw")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--output", default=str(CALIBRATION))
    options = parser.parse_args(argv)
    try:
        record = calibrate(options.folder, options.corner)
    except (MeasurementError, OSError) as error:
        print(f"lna.calibrate: {error}", file=sys.stderr)
        return 1
    with open(options.output, "w") as handle:
        json.dump(record, handle, indent=2)
        handle.write("\n")
    print(f"k = {record['k']:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
