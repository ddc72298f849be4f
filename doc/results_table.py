"""Markdown table of the worst figure of each row at each corner, from signoff's values.csv."""
import argparse
import csv
import sys
import tomllib
from collections import defaultdict
from pathlib import Path

# the locked corners, then the project's crossings at the tester's 1.8 V and 27 C
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot", "ff_1v8_high_rc", "ss_1v8_low_rc"]


def limits(path):
    rows = {}
    for row in tomllib.loads(Path(path).read_text()).get("spec", []):
        bound = ("min", row["min"]) if "min" in row else ("max", row["max"])
        rows[row["name"]] = (bound, row.get("unit", ""), row.get("stretch", False))
    return rows


def worst_figures(values, bounds):
    worst = defaultdict(dict)
    with open(values, newline="") as handle:
        for record in csv.DictReader(handle):
            if record["row"] not in bounds:
                raise ValueError(f"{values}: row {record['row']} has no limit")
            corner = record["where"].split(" ")[0]
            if corner not in CORNERS:
                raise ValueError(f"{values}: corner {corner} of row {record['row']} has no column")
            (kind, _), _, _ = bounds[record["row"]]
            value = float(record["value"])
            held = worst[record["row"]].get(corner)
            if held is None or (value < held if kind == "min" else value > held):
                worst[record["row"]][corner] = value
    return worst


def table(values, bounds, extracted=None):
    runs = [worst_figures(values, bounds)]
    heads = list(CORNERS)
    if extracted is not None:
        runs.append(worst_figures(extracted, bounds))
        heads = [f"{corner} {run}" for corner in CORNERS for run in ("schematic", "extracted")]
    lines = ["| Row | Limit | " + " | ".join(heads) + " |",
             "|---|---|" + "---|" * len(heads)]
    for name, ((kind, bound), unit, stretch) in bounds.items():
        if not any(name in run for run in runs):
            continue
        text = f"{'at least' if kind == 'min' else 'at most'} {bound:g} {unit}".rstrip()
        if stretch:
            text += " (stretch)"
        cells = []
        for corner in CORNERS:
            for run in runs:
                value = run.get(name, {}).get(corner)
                cells.append("" if value is None else f"{value:.4g}")
        lines.append(f"| {name} | {text} | " + " | ".join(cells) + " |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("values", help="spec/values.csv of a signoff run")
    parser.add_argument("--extracted", help="values.csv of a run on the extracted cells, shown beside the first")
    parser.add_argument("--limits", nargs="+", default=["signoff/lna.limits.toml", "signoff/lna.toml"])
    options = parser.parse_args(argv)
    bounds = {}
    for path in options.limits:
        bounds.update(limits(path))
    try:
        sys.stdout.write(table(options.values, bounds, options.extracted))
    except (OSError, ValueError, KeyError) as error:
        print(f"results_table: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
