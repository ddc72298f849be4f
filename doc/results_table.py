"""Markdown table of the worst figure of each row at each corner, from signoff's values.csv."""
import argparse
import csv
import sys
import tomllib
from collections import defaultdict
from pathlib import Path

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]


def limits(path):
    rows = {}
    for row in tomllib.loads(Path(path).read_text()).get("spec", []):
        bound = ("min", row["min"]) if "min" in row else ("max", row["max"])
        rows[row["name"]] = (bound, row.get("unit", ""), row.get("stretch", False))
    return rows


def table(values, bounds):
    worst = defaultdict(dict)
    counts = defaultdict(lambda: defaultdict(int))
    with open(values, newline="") as handle:
        for record in csv.DictReader(handle):
            if record["row"] not in bounds:
                raise ValueError(f"{values}: row {record['row']} has no limit")
            corner = record["where"].split(" ")[0]
            (kind, _), _, _ = bounds[record["row"]]
            value = float(record["value"])
            held = worst[record["row"]].get(corner)
            if held is None or (value < held if kind == "min" else value > held):
                worst[record["row"]][corner] = value
            counts[record["row"]][corner] += 1
    lines = ["| Row | Limit | " + " | ".join(CORNERS) + " |",
             "|---|---|" + "---|" * len(CORNERS)]
    for name, ((kind, bound), unit, stretch) in bounds.items():
        if name not in worst:
            continue
        text = f"{'at least' if kind == 'min' else 'at most'} {bound:g} {unit}".rstrip()
        if stretch:
            text += " (stretch)"
        cells = []
        for corner in CORNERS:
            value = worst[name].get(corner)
            cells.append("" if value is None else f"{value:.4g}")
        lines.append(f"| {name} | {text} | " + " | ".join(cells) + " |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("values", help="spec/values.csv of a signoff run")
    parser.add_argument("--limits", nargs="+", default=["signoff/lna.limits.toml", "signoff/lna.toml"])
    options = parser.parse_args(argv)
    bounds = {}
    for path in options.limits:
        bounds.update(limits(path))
    try:
        sys.stdout.write(table(options.values, bounds))
    except (OSError, ValueError, KeyError) as error:
        print(f"results_table: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
