import argparse
import csv
import dataclasses
import math
import re
import statistics
import sys
import tomllib
from pathlib import Path

from lna import MeasurementError

CSV_HEADER = ["row", "where", "value", "unit", "netlist"]
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE_LINE = re.compile(
    r"\s*(?:(?:const|[a-z]+\d+)\.)?([A-Za-z_]\w*)\s*=\s*(\S*)(.*)")
LIMIT_COMMENT = re.compile(
    rf"\*\s*limit\s+(\w+)\s+(?:at least\s+({NUMBER})|at most\s+({NUMBER})"
    rf"|({NUMBER})\s+to\s+({NUMBER}))\s*$", re.I)
SUMMARY_LINE = re.compile(r"(\S+) (\S+)((?: [A-Za-z_]\w*=\S+)*)( mismatch)?: (.*)")
FAILED_RUNS = re.compile(r"(\d+) of (\d+) runs failed: ")
SAMPLE_WHERE = re.compile(r"(\S+)(?: \S+=\S+)* sample (\d+)")


@dataclasses.dataclass
class Limit:
    label: str
    figure: str
    min: float = None
    max: float = None
    unit: str = ""
    stretch: bool = False

    @property
    def bounded(self):
        return self.min is not None or self.max is not None

    @property
    def text(self):
        unit = f" {self.unit}" if self.unit else ""
        if self.min is not None and self.max is not None:
            return f"{self.min:g} to {self.max:g}{unit}"
        if self.min is not None:
            return f"at least {self.min:g}{unit}"
        if self.max is not None:
            return f"at most {self.max:g}{unit}"
        return "none stated"

    def margin(self, value):
        if math.isnan(value):
            return -math.inf
        sides = [value - self.min] if self.min is not None else []
        sides += [self.max - value] if self.max is not None else []
        return min(sides, default=0.0)

    def meets(self, value):
        return self.margin(value) >= 0


def load_config(path):
    """The [[spec]], [[bench]] and [[corner]] entries of a configuration and its
    includes."""
    try:
        table = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise MeasurementError(f"configuration {path}: {error}") from error
    merged = {"spec": [], "bench": [], "corner": []}
    includes = table.get("include", [])
    for name in [includes] if isinstance(includes, str) else includes:
        for key, entries in load_config(name).items():
            merged[key] += entries
    for key in merged:
        merged[key] += table.get(key, [])
    return merged


def row_limit(config, name):
    for row in config["spec"]:
        if row.get("name") == name:
            return Limit(name, row["figure"].rpartition(".")[2].lower(),
                         row.get("min"), row.get("max"), row.get("unit", ""),
                         row.get("stretch", False))
    raise MeasurementError(f"no [[spec]] row named {name}")


def bench_entry(config, name):
    for entry in config["bench"]:
        if entry.get("name") == name:
            return entry
    raise MeasurementError(f"no [[bench]] named {name}")


def deck_limits(path):
    """Limits stated in a deck by comment lines such as '* limit stage2_gain 1.5 to 2'."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise MeasurementError(f"deck {path}: {error}") from error
    limits = {}
    for line in lines:
        if re.match(r"\*\s*limit\b", line, re.I):
            match = LIMIT_COMMENT.match(line.strip())
            if not match:
                raise MeasurementError(
                    f"deck {path}: limit comment not understood: {line.strip()}")
            name, least, most, low, high = match.groups()
            low, high = (low, high) if low is not None else (least, most)
            limits[name.lower()] = Limit(name.lower(), name.lower(),
                                         None if low is None else float(low),
                                         None if high is None else float(high))
    return limits


def bench_limits(config, bench):
    """Columns of one bench: its rows' figures, or else every figure with the
    deck's own limits."""
    rows = [row_limit(config, row["name"]) for row in config["spec"]
            if row.get("figure", "").rpartition(".")[0] == bench]
    if rows:
        for limit in rows:
            limit.label = f"{limit.label}, stretch" if limit.stretch else limit.label
        return rows, False
    return list(deck_limits(bench_entry(config, bench)["deck"]).values()), True


def number(word):
    match = re.fullmatch(rf"({NUMBER})(,-?0\.0*e\+00)?", word)
    return float(match[1]) if match else math.nan


def printed_figures(folder, with_post):
    """{name: [values]} of the 'name = value' lines of one run, nan where a
    value is not a number."""
    figures = {}
    for log in ("run.log", "post.log") if with_post else ("run.log",):
        try:
            text = (folder / log).read_text()
        except OSError as error:
            raise MeasurementError(f"run {folder}: {error}") from error
        for match in filter(None, map(FIGURE_LINE.match, text.splitlines())):
            if match[3].strip() != "bytes.":
                figures.setdefault(match[1].lower(), []).append(number(match[2]))
    return figures


def check_values_csv(folder):
    """Rows of spec/values.csv, which signoff writes last, so a run that
    stopped early has none. A path to the file itself is read as it is."""
    path = Path(folder)
    if path.is_dir():
        path = path / "spec" / "values.csv"
    try:
        with open(path, newline="") as stream:
            lines = list(csv.reader(stream))
    except OSError as error:
        raise MeasurementError(f"{path}: {error}") from error
    if not lines or lines[0] != CSV_HEADER:
        raise MeasurementError(f"{path}: header is not {','.join(CSV_HEADER)}")
    rows = []
    for number_of_line, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(CSV_HEADER) or not re.fullmatch(NUMBER, fields[2]):
            raise MeasurementError(f"{path}, line {number_of_line}: "
                                   "not a row, place, number, unit and netlist")
        rows.append(dict(zip(CSV_HEADER, fields)) | {"value": float(fields[2]), "line": number_of_line})
    return rows


def summaries(folder):
    """{(bench, corner): text} of the lines that signoff sim printed into FOLDER.txt.

    The line of a mismatch run is keyed (bench, "corner mismatch").
    """
    path = Path(f"{folder}.txt")
    try:
        text = path.read_text()
    except OSError as error:
        raise MeasurementError(f"{path}: {error}") from error
    if "SIGNOFF ERROR" in text:
        raise MeasurementError(f"{path}: {text.strip().splitlines()[-1]}")
    found = {}
    for line in text.splitlines():
        match = SUMMARY_LINE.fullmatch(line)
        if match and match[1] != "row":
            found[(match[1], match[2] + (match[4] or ""))] = (match[5], match[3])
    return found


def run_void(summary):
    """Signoff's reason for voiding a run, or "" where it printed figures."""
    return "" if re.match(r"[A-Za-z_]\w*=", summary) else summary


def shown(value):
    return "none" if math.isnan(value) else f"{value:.4g}"


def crossing_tables(config, corners, runs):
    """Markdown of one table per bench over the corners, and the lists of
    misses and void runs."""
    known = {corner["name"]: corner for corner in config["corner"]}
    if unknown := [name for name in corners if name not in known]:
        raise MeasurementError(f"no [[corner]] named {', '.join(unknown)}")
    lines = ["| Crossing | Process | Supply (V) | Temperature (C) | Passives |",
             "|---|---|---|---|---|"]
    for name in corners:
        corner = known[name]
        passives = corner.get("res", "typical")
        if corner.get("res") != corner.get("cap"):
            passives = "mixed"
        lines.append(f"| {name} | {corner['process']} | {corner['vdd']:g} | "
                     f"{corner['temp']:g} | {passives} |")
    misses, voids = [], []
    for folder, benches in runs:
        check_values_csv(folder)
        printed = summaries(folder)
        for bench in benches:
            limits, every_figure = bench_limits(config, bench)
            with_post = "post" in bench_entry(config, bench)
            cells = {}
            for corner in corners:
                if (bench, corner) not in printed:
                    raise MeasurementError(f"{folder}.txt: no line for {bench} at {corner}")
                summary, settings = printed[(bench, corner)]
                if reason := run_void(summary):
                    voids.append(f"{bench} at {corner}: {reason}")
                    continue
                # a run with --at settings has them in its folder name
                place = Path(folder) / "spec" / bench / (
                    corner + settings.replace(" ", "_").replace("=", "_"))
                figures = printed_figures(place, with_post)
                missing = [limit.figure for limit in limits if limit.figure not in figures]
                if missing:
                    raise MeasurementError(
                        f"{bench} at {corner} printed no {', '.join(missing)}")
                cells[corner] = figures
            columns = list(limits)
            if every_figure:
                stated = {limit.figure for limit in limits}
                names = dict.fromkeys(name for figures in cells.values() for name in figures)
                columns += [Limit(name, name) for name in names if name not in stated]
            heads = [f"{limit.label} ({limit.text})" if limit.bounded else limit.label
                     for limit in columns]
            lines += ["", f"### {bench}", "", "| Crossing | " + " | ".join(heads) + " |",
                      "|---" * (len(columns) + 1) + "|"]
            for corner in corners:
                if corner not in cells:
                    lines.append(f"| {corner} |" + " void |" * len(columns))
                    continue
                words = []
                for limit in columns:
                    values = cells[corner].get(limit.figure, [math.nan])
                    if not limit.bounded:
                        words.append(shown(values[0]) if len(set(values)) == 1
                                     else f"{shown(min(values))} to {shown(max(values))}")
                        continue
                    worst = min(values, key=limit.margin)
                    words.append(f"{shown(worst)} {'pass' if limit.meets(worst) else 'miss'}")
                    if not limit.meets(worst):
                        misses.append(f"{corner}, {bench}, {limit.label}: "
                                      f"{shown(worst)} {limit.unit}".rstrip()
                                      + f" against {limit.text}")
                lines.append(f"| {corner} | " + " | ".join(words) + " |")
    return "\n".join(lines) + "\n", misses, voids


def sample_runs(config, folder, printed, limit, bench, corner, samples):
    """{sample: [values]} of one corner from the run logs, and the count of void runs.

    signoff leaves a row out of values.csv when any of its runs is void, so the
    samples of such a row are read from their own folders. signoff reports only
    how many runs of a corner were void, and that count must match the runs
    that printed no figure.
    """
    if (bench, f"{corner} mismatch") not in printed:
        raise MeasurementError(
            f"{folder}.txt: no line for {bench} at {corner} with mismatch")
    summary = printed[(bench, f"{corner} mismatch")][0]
    failed = FAILED_RUNS.match(summary)
    expected_void = int(failed[1]) if failed else 0
    if not failed and run_void(summary):
        raise MeasurementError(f"{folder}.txt: {bench} at {corner}: {summary}")
    places = {int(place.name.rpartition("_")[2]): place
              for place in (Path(folder) / "spec" / bench).glob(f"{corner}_sample_*")}
    if len(places) != samples:
        raise MeasurementError(
            f"{folder}: {len(places)} of {samples} sample runs of {bench} at {corner}")
    with_post = "post" in bench_entry(config, bench)
    found = {}
    for sample, place in places.items():
        values = [value for value in printed_figures(place, with_post).get(limit.figure, [])
                  if not math.isnan(value)]
        if values:
            found[sample] = values
    if samples - len(found) != expected_void:
        raise MeasurementError(
            f"{folder}: {samples - len(found)} runs of {bench} at {corner} printed "
            f"no {limit.figure}, and signoff counted {expected_void} void")
    return found, expected_void


def sample_table(config, rows, corners, samples, folder):
    """Markdown of worst, median and best of each row and corner over its
    samples, and the lists of misses and void runs."""
    values = {}
    for entry in check_values_csv(folder):
        if entry["row"] not in rows:
            continue
        match = SAMPLE_WHERE.fullmatch(entry["where"])
        if not match:
            raise MeasurementError(
                f"{folder}: row {entry['row']} at '{entry['where']}' is no sample")
        by_sample = values.setdefault((entry["row"], match[1]), {})
        by_sample.setdefault(int(match[2]), []).append(entry["value"])
    printed = summaries(folder)
    lines = ["| Row | Figure | Corner | Limit | Worst | Median | Best | Mean | Sigma "
             "| 3 sigma bound | Samples | Missed | Void |", "|---" * 13 + "|"]
    misses, voids = [], []
    for row in rows:
        limit = row_limit(config, row)
        bench = next(entry["figure"].rpartition(".")[0] for entry in config["spec"]
                     if entry["name"] == row)
        in_csv = any(key[0] == row for key in values)
        for corner in corners:
            void = 0
            if in_csv:
                found = values.get((row, corner), {})
                if len(found) != samples:
                    raise MeasurementError(f"{folder}: row {row} has {len(found)} of "
                                           f"{samples} samples at {corner}")
            else:
                found, void = sample_runs(config, folder, printed, limit, bench, corner,
                                          samples)
                if void:
                    numbers = ", ".join(str(sample) for sample in range(1, samples + 1)
                                        if sample not in found)
                    voids.append(f"{bench} at {corner}: {void} of {samples} runs (samples "
                                 f"{numbers}), for example "
                                 + FAILED_RUNS.sub("", printed[(bench, f"{corner} mismatch")][0]))
            worst_each = {sample: min(numbers, key=limit.margin)
                          for sample, numbers in found.items()}
            ranked = sorted(worst_each.values(), key=limit.margin)
            missed = [sample for sample in sorted(worst_each)
                      if not limit.meets(worst_each[sample])]
            misses += [f"{row} at {corner}, sample {sample}: "
                       f"{shown(worst_each[sample])} {limit.unit}".rstrip()
                       + f" against {limit.text}" for sample in missed]
            figures = ["none"] * 6
            if ranked:
                figures[:3] = [shown(value) for value in
                               (ranked[0], statistics.median(ranked), ranked[-1])]
                figures[3] = shown(statistics.mean(ranked))
            if len(ranked) > 1:
                figures[4:] = [shown(value) for value in spread(ranked, limit)]
            lines.append(f"| {row} | {limit.figure} | {corner} | {limit.text} | "
                         + " | ".join(figures) + f" | {len(ranked)} | {len(missed)} | {void} |")
    return "\n".join(lines) + "\n", misses, voids


def spread(values, limit):
    """Sample standard deviation and the side of mean -/+ 3 sigma nearer the limit."""
    mean, sigma = statistics.mean(values), statistics.stdev(values)
    return sigma, min(mean - 3 * sigma, mean + 3 * sigma, key=limit.margin)


def listed(title, items, empty):
    body = "\n".join(f"- {item}" for item in items) if items else empty
    return f"\n{title}\n\n{body}\n"


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m lna.sweep_table",
        description="Gather signoff sim runs into markdown tables. The lines that "
                    "signoff sim printed for the run folder FOLDER are read from FOLDER.txt.")
    parser.add_argument("--config", required=True, help="signoff configuration of the runs")
    parser.add_argument("--corners", required=True,
                        help="corner names, with commas between them")
    commands = parser.add_subparsers(dest="command", required=True)
    crossings = commands.add_parser("crossings", help="one table per bench, a line per corner")
    crossings.add_argument("--run", nargs=2, action="append", required=True,
                           metavar=("FOLDER", "BENCHES"),
                           help="a signoff sim --out folder and its benches, with commas "
                                "between them")
    sweep = commands.add_parser("samples",
                                help="worst, median and best of rows over mismatch samples")
    sweep.add_argument("--rows", required=True, help="row names, with commas between them")
    sweep.add_argument("--samples", type=int, required=True)
    sweep.add_argument("folder")
    options = parser.parse_args(argv)
    corners = options.corners.split(",")

    try:
        config = load_config(options.config)
        if options.command == "crossings":
            runs = [(folder, benches.split(",")) for folder, benches in options.run]
            text, misses, voids = crossing_tables(config, corners, runs)
            text += listed("Misses:", misses, "No figure missed its limit.")
            if voids:
                text += listed("Void runs:", voids, "")
        else:
            text, misses, voids = sample_table(config, options.rows.split(","), corners,
                                               options.samples, options.folder)
            text += listed("Samples that missed:", misses, "No sample missed its limit.")
            if voids:
                text += listed("Void runs:", voids, "")
    except (MeasurementError, KeyError, TypeError) as error:
        print(f"lna.sweep_table: {error}", file=sys.stderr)
        return 1
    print(text, end="")
    return 1 if voids else 0


if __name__ == "__main__":
    sys.exit(main())
