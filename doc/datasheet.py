"""Write doc/datasheet.md from the template doc/datasheet.md.in and the figures of signoff runs.

Its inputs are made by these commands, from the repository root:

  bash .ci/run   (or signoff run signoff/lna.toml)
      the whole run, build/signoff/lna/spec/values.csv
  signoff sim signoff/lna.toml ac noise twotone power detector function stability startup \
      model logic flow detector_block detector_trim mode_current --corner tt --samples 0 \
      --out build/signoff/typical -j 2
      the runs at tt without mismatch, which the whole run lacks for the rows with samples
  python3 doc/plots/make_plots.py build/signoff/typical/spec/ac/tt
  python3 doc/plots/nf_plot.py build/signoff/typical/spec/noise/tt
  python3 doc/plots/detector_plot.py build/signoff/typical/spec/detector_block/tt/run.log \
      build/signoff/typical/spec/detector/tt
  lna/guard_band.json, doc/plots/model_linearity.png and doc/plots/layout_*.png
      come from their own scripts; the guard-band file names its own runs

and then:

  python3 doc/datasheet.py build/signoff/lna/spec/values.csv \
      --run "signoff run of bash .ci/run on revision abc1234" \
      --typical build/signoff/typical --typical-run "..." \
      --model-plot-run "..." --layout-plot-run "..."

A row of the configuration without a figure in the values makes the generator fail, unless
signoff/pending lists it as NAME:spec:ROW.
"""

import argparse
import fnmatch
import json
import math
import re
import shlex
import string
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from lna import MeasurementError
from lna import mode_current
from lna.sweep_table import check_values_csv

NETLISTS = {"schematic", "layout", "configured"}
TYPICAL = "tt"
# where a figure comes from, by bench; a deck bench simulates lna_top with the [[cell]] layouts
COMMAND_SOURCES = {
    "model": "model",
    "logic": "RTL",
    "flow": "routed",
    "detector_trim": "block",
    "detector_block": "block",
}
SOURCE_WORDS = {
    "extracted": "lna_top in ngspice, {cells} from their extracted layouts, lna_ctrl from its gate netlist "
                 "and every other cell from its schematic",
    "model": "the Verilog-A model (model/lna.va) against lna_top as transistors, {cells} from their extracted "
             "layouts, lna_ctrl from its gate netlist and every other cell from its schematic",
    "RTL": "lna_ctrl RTL and its Yosys gate netlist in Icarus",
    "routed": "lna_ctrl routed by the OpenROAD flow (flow/run_flow.sh)",
    "block": "lna_detector with lna_bias alone in ngspice, both from their schematics, as neither is drawn",
}
MODE_NAMES = {"off": "every output off", "a": "output A", "b": "output B", "c": "output C",
              "dual": "dual output A and B", "ac": "dual output A and C",
              "bc": "dual output B and C", "abc": "three outputs"}


class DatasheetError(Exception):
    pass


def load_config(path):
    path = Path(path)
    try:
        config = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise DatasheetError(f"{path}: {error}") from None
    merged = {"spec": [], "corner": [], "bench": [], "cell": []}
    included = config.get("include", [])
    for name in [included] if isinstance(included, str) else included:
        part = load_config(ROOT / name)
        for key in merged:
            merged[key] += part[key]
    for key in merged:
        merged[key] += config.get(key, [])
    merged["name"] = config.get("name", path.stem)
    return merged


def row_limit(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    if "min" in row and "max" in row:
        text = f"{row['min']:g} to {row['max']:g}{unit}"
    elif "min" in row:
        text = f"at least {row['min']:g}{unit}"
    else:
        text = f"at most {row['max']:g}{unit}"
    return text + " (stretch)" * bool(row.get("stretch"))


def read_pending(path):
    entries = {}
    path = Path(path)
    if not path.exists():
        return entries
    for line in path.read_text().splitlines():
        if line.strip() and not line.lstrip().startswith("#"):
            key, _, reason = line.strip().partition(" ")
            entries[key] = reason.strip()
    return entries


def pending_reason(pending, config_name, row):
    for key, reason in pending.items():
        if fnmatch.fnmatchcase(f"{config_name}:spec:{row}", key):
            return reason
    return None


# a row with a statistic over its samples writes, e.g., "ff_cold temp=27 vdd=1.8, 3sigma of 32
# samples" on two lines, the bounds below and above the mean
STATISTIC = re.compile(r"(?P<where>.*), (?P<statistic>3sigma|sigma/mean|sigma|mean) of (?P<count>\d+) samples")


def parse_where(text, corners, source):
    """Corner, conditions and sample number of one where field.

    The statistic of a row over its samples is kept as the last condition.
    """
    statistic = STATISTIC.fullmatch(text)
    if statistic:
        text = statistic["where"]
    words = text.split(" ")
    if not words or words[0] not in corners:
        raise DatasheetError(f"{source}: unknown corner in '{text}'")
    corner, sample, conditions = words[0], None, []
    rest = words[1:]
    if len(rest) >= 2 and rest[-2] == "sample":
        if not rest[-1].isdigit():
            raise DatasheetError(f"{source}: unreadable sample in '{text}'")
        sample = int(rest[-1])
        rest = rest[:-2]
    for word in rest:
        if not re.fullmatch(r"[a-z_]\w*=\S+", word, re.I):
            raise DatasheetError(f"{source}: unreadable condition '{word}' in '{text}'")
        conditions.append(word)
    if statistic:
        conditions.append(f"{statistic['statistic']} of {statistic['count']} samples")
    return corner, tuple(conditions), sample


def read_values(paths, rows, corners):
    """Every figure of the runs, as row name -> list of (value, corner, conditions, sample)."""
    figures = {}
    for path in paths:
        try:
            entries = check_values_csv(Path(path))
        except MeasurementError as error:
            raise DatasheetError(str(error)) from None
        for entry in entries:
            source = f"{path}:{entry['line']}"
            name, unit = entry["row"], entry["unit"]
            if name not in rows:
                raise DatasheetError(f"{source}: row '{name}' is not in the configuration")
            if unit != rows[name].get("unit", ""):
                raise DatasheetError(f"{source}: unit '{unit}', the row's is '{rows[name].get('unit', '')}'")
            if entry["netlist"] not in NETLISTS:
                raise DatasheetError(f"{source}: netlist '{entry['netlist']}'")
            figures.setdefault(name, []).append((entry["value"], *parse_where(entry["where"], corners, source)))
    return figures


def worst(row, values):
    return min(values) if "min" in row else max(values)


def logged_figures(folder, bench, quantity):
    """The value that the typical run of a bench printed under one name, from the first log that holds it."""
    for log in ("post.log", "run.log", "command.log"):
        path = Path(folder) / "spec" / bench / TYPICAL / log
        if not path.exists():
            continue
        found = set()
        for line in path.read_text(errors="replace").splitlines():
            match = re.fullmatch(rf"\s*{re.escape(quantity)}\s*=\s*(\S+)\s*", line)
            if match:
                try:
                    value = float(match.group(1))
                except ValueError:
                    raise DatasheetError(f"{path}: {quantity} = {match.group(1)} is not a number") from None
                if not math.isfinite(value):
                    raise DatasheetError(f"{path}: {quantity} is not finite")
                found.add(value)
        if len(found) > 1:
            raise DatasheetError(f"{path}: {quantity} printed as {sorted(found)}")
        if found:
            return found.pop()
    return None


def plain_typical(row, figures):
    plain = [value for value, corner, _, sample in figures.get(row["name"], [])
             if corner == TYPICAL and sample is None]
    return worst(row, plain) if plain else None


def typical_value(row, figures, typical_figures, typical_folder):
    """The figure at tt without mismatch: the typical run first, then the run itself."""
    found = plain_typical(row, typical_figures)
    if found is None and "." in row.get("figure", ""):
        found = logged_figures(typical_folder, *row["figure"].split(".", 1))
    return plain_typical(row, figures) if found is None else found


def coverage(entries, corner_order):
    corners = sorted({corner for _, corner, _, _ in entries}, key=corner_order.index)
    samples = {}
    for _, corner, condition, sample in entries:
        if sample is not None:
            samples.setdefault((corner, condition), set()).add(sample)
    text = ", ".join(corners) if len(corners) < 3 else f"{len(corners)} corners"
    statistics = sorted({condition[-1] for _, _, condition, _ in entries
                         if condition and condition[-1].endswith(" samples")})
    if statistics:
        text += ", " + ", ".join(statistics)
        if any(word.startswith("3sigma") for word in statistics):
            text += " (min and max are mean - 3 sigma and mean + 3 sigma)"
    if samples:
        counts = sorted({len(found) for found in samples.values()})
        text += f", {'/'.join(map(str, counts))} samples" + " each" * (len(corners) > 1)
    return text


def escaped(text):
    return text.replace("|", "\\|")


def number(value):
    return f"{value:.4g}"


def row_source(row, benches):
    bench = row.get("figure", "").split(".", 1)[0]
    if bench not in benches:
        raise DatasheetError(f"row {row['name']}: bench '{bench}' is not in the configuration")
    if bench in COMMAND_SOURCES:
        return COMMAND_SOURCES[bench]
    if "deck" in benches[bench]:
        return "extracted"
    raise DatasheetError(f"row {row['name']}: no source is known for the command bench '{bench}'")


def characteristics(config, figures, typical_figures, typical_folder, pending):
    rows = config["spec"]
    corner_order = [corner["name"] for corner in config["corner"]]
    benches = {bench["name"]: bench for bench in config["bench"]}
    extracted = [cell["name"] for cell in config["cell"] if cell.get("layout")]
    lines = ["| Row | Parameter | Conditions | Min | Typ | Max | Limit | Source |",
             "|---|---|---|---|---|---|---|---|"]
    notes, sources = [], []
    for row in rows:
        name = row["name"]
        about = escaped(row.get("about", name))
        entries = figures.get(name, [])
        if not entries:
            reason = pending_reason(pending, config["name"], name)
            if reason is None:
                raise DatasheetError(f"row {name} has no figure in the values and is not pending")
            lines.append(f"| {name} | {about} | | pending | pending | pending | {row_limit(row)} | |")
            notes.append(f"Row {name} is pending: {reason.rstrip('.')}.")
            continue
        source = row_source(row, benches)
        if source not in sources:
            sources.append(source)
        values = [value for value, _, _, _ in entries]
        typical = typical_value(row, figures, typical_figures, typical_folder)
        if typical is None:
            typical_text = "no run"
            notes.append(f"Row {name} has no run at tt without mismatch.")
        else:
            typical_text = number(typical)
        lines.append(f"| {name} | {about} | {coverage(entries, corner_order)} | {number(min(values))} "
                     f"| {typical_text} | {number(max(values))} | {row_limit(row)} | {source} |")
    cells = " and ".join(extracted) if len(extracted) < 3 else ", ".join(extracted[:-1]) + f" and {extracted[-1]}"
    legend = [f"{source}: {SOURCE_WORDS[source].format(cells=cells)}" for source in sources]
    return "\n".join(lines) + "\n", legend, notes


def read_guard_band(path):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"guard band {path} is missing")
    try:
        data = json.loads(path.read_text())
        spec = float(data["spec_gain_db"])
        limit = float(data["limit_db"])
        terms = [(str(term["name"]), float(term["value_db"]), str(term["about"]), str(term["run"]))
                 for term in data["terms"]]
        untrimmed = float(data["untrimmed"]["limit_db"])
        shares = [(str(share["corner"]), int(share["samples"]), int(share["rejected"]),
                   int(share["rejected_untrimmed"]), str(share.get("reading", "")))
                  for share in data["reject_share"]]
        generated_by = str(data["generated_by"]).split(";")[0].strip()
    except (ValueError, KeyError, TypeError) as error:
        raise DatasheetError(f"guard band {path} is unreadable ({error!r})") from None
    numbers = [spec, limit, untrimmed, *(value for _, value, _, _ in terms)]
    if not all(map(math.isfinite, numbers)) or not terms:
        raise DatasheetError(f"guard band {path} holds no terms or a value that is not finite")
    if any(samples <= 0 or not (0 <= rejected <= samples and 0 <= before <= samples)
           for _, samples, rejected, before, _ in shares):
        raise DatasheetError(f"guard band {path}: a reject share has rejected outside 0 to samples")
    return {"spec": spec, "limit": limit, "untrimmed": untrimmed, "terms": terms, "shares": shares,
            "generated_by": generated_by}


def guard_band_tables(guard):
    terms = ["| Term | Value | Meaning | Run |", "|---|---|---|---|"]
    terms += [f"| {escaped(name)} | {value:.4g} dB | {escaped(about)} | {escaped(run)} |"
              for name, value, about, run in guard["terms"]]
    if not guard["shares"]:
        return "\n".join(terms) + "\n", "The guard-band file gives no reject share.\n"
    shares = ["| Corner | Samples | Rejected | Share | Rejected without the trim | Reading |",
              "|---|---|---|---|---|---|"]
    shares += [f"| {corner} | {samples} | {rejected} | {100 * rejected / samples:.3g}% | {before} | {escaped(reading)} |"
               for corner, samples, rejected, before, reading in guard["shares"]]
    return "\n".join(terms) + "\n", "\n".join(shares) + "\n"


def mode_current_table(folder):
    try:
        currents = mode_current.figures(folder)
    except (MeasurementError, OSError) as error:
        raise DatasheetError(f"mode current run {folder}: {error}") from None
    lines = ["| Mode | Supply current |", "|---|---|"]
    lines += [f"| {MODE_NAMES[mode]} | {currents[f'idd_{mode}_ma']:.3g} mA |" for mode in mode_current.ENABLES]
    return "\n".join(lines) + "\n", currents


def row_figures(config, name, figures, typical_figures, typical_folder):
    row = next((row for row in config["spec"] if row["name"] == name), None)
    if row is None or not figures.get(name):
        raise DatasheetError(f"the application notes need row {name}, which has no figure")
    values = [value for value, _, _, _ in figures[name]]
    typical = typical_value(row, figures, typical_figures, typical_folder)
    if typical is None:
        raise DatasheetError(f"the application notes need row {name} at tt without mismatch, which has no run")
    return {"typ": number(typical), "min": number(min(values)),
            "max": number(max(values)), "limit": row_limit(row)}


def corners_table(config):
    lines = ["| Corner | Process | vdd | Temperature | Resistors and capacitors |", "|---|---|---|---|---|"]
    for corner in config["corner"]:
        passives = corner.get("res", "typical") if corner.get("res") == corner.get("cap") else \
            f"res {corner.get('res', 'typical')}, cap {corner.get('cap', 'typical')}"
        lines.append(f"| {corner['name']} | {corner['process']} | {corner['vdd']:g} V | {corner['temp']:g} C "
                     f"| {passives} |")
    return "\n".join(lines) + "\n"


def need_file(path):
    if not (ROOT / path).is_file():
        raise DatasheetError(f"{path} is missing; make it first (see --help)")
    return path


def build(options):
    config = load_config(options.config)
    rows = {row["name"]: row for row in config["spec"]}
    corners = [corner["name"] for corner in config["corner"]]
    figures = read_values(options.values, rows, corners)
    typical_folder = Path(options.typical)
    values = typical_folder / "spec" / "values.csv"
    if not values.is_file():
        raise DatasheetError(f"typical run {typical_folder} has no spec/values.csv")
    typical_figures = read_values([values], rows, corners)
    pending = read_pending(options.pending)

    table, legend, notes = characteristics(config, figures, typical_figures, typical_folder, pending)
    guard = read_guard_band(options.guard_band)
    terms, shares = guard_band_tables(guard)
    mode_folder = Path(options.mode_current or typical_folder / "spec" / "mode_current" / TYPICAL)
    currents_table, currents = mode_current_table(mode_folder)
    power_current = logged_figures(typical_folder, "power", "idd_ma")
    if power_current is None:
        raise DatasheetError("the typical run holds no power.idd_ma to compare with the mode currents")
    startup = row_figures(config, "startup", figures, typical_figures, typical_folder)
    kick = row_figures(config, "supply_kick", figures, typical_figures, typical_folder)

    for plot in ("doc/plots/ac_tt.png", "doc/plots/nf_tt.png", "doc/plots/detector_transfer.png"):
        need_file(plot)
    if options.model_plot_run:
        need_file("doc/plots/model_linearity.png")
        model_plot = ("![P1dB and IIP3 of the model over frequency](plots/model_linearity.png)\n\n"
                      f"The plot is drawn from the model ({options.model_plot_run}).")
    else:
        model_plot = ("P1dB and IIP3 over frequency from the model are not given in this edition, "
                      "because no run of the model's linearity was named when it was generated.")
    if options.layout_plot_run:
        drawn = [cell["name"] for cell in config["cell"] if cell.get("layout")]
        for cell in drawn:
            need_file(f"doc/plots/layout_{cell}.png")
        layout_plots = "\n".join(f"![{cell}](plots/layout_{cell}.png)" for cell in drawn)
        layout_plots += f"\n\nThe pictures are drawn from the built GDS by doc/layout_png.py ({options.layout_plot_run})."
    else:
        layout_plots = "Pictures of the drawn cells are not given in this edition."

    typical_run = options.typical_run or options.run
    command = "python3 doc/datasheet.py " + shlex.join(options.argv)
    fields = {
        "generated": f"<!-- Generated by doc/datasheet.py from doc/datasheet.md.in; do not edit. -->\n"
                     f"<!-- Command: {command} -->",
        "run": options.run,
        "typical_run": typical_run,
        "corners": corners_table(config),
        "characteristics": table,
        "sources": "\n".join(f"- {line}" for line in legend),
        "notes": " ".join(notes) if notes else "Every row has a figure in the run.",
        "mode_currents": currents_table,
        "mode_current_run": options.mode_current_run or typical_run,
        "idd_off": f"{currents['idd_off_ma']:.3g}",
        "idd_dual": f"{currents['idd_dual_ma']:.3g}",
        "idd_power": f"{power_current:.3g}",
        "startup_typ": startup["typ"], "startup_max": startup["max"], "startup_limit": startup["limit"],
        "kick_typ": kick["typ"], "kick_max": kick["max"], "kick_limit": kick["limit"],
        "guard_spec": f"{guard['spec']:g}", "guard_limit": f"{guard['limit']:.4g}",
        "guard_untrimmed": f"{guard['untrimmed']:.4g}",
        "guard_terms": terms, "guard_shares": shares,
        "guard_generated_by": guard["generated_by"],
        "guard_file": Path(options.guard_band).as_posix(),
        "model_plot": model_plot,
        "layout_plots": layout_plots,
    }
    try:
        return string.Template(Path(options.template).read_text()).substitute(fields)
    except (KeyError, ValueError) as error:
        raise DatasheetError(f"template {options.template}: {error!r}") from None


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    parser = argparse.ArgumentParser(prog="python3 doc/datasheet.py", description=__doc__,
                                     formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("values", nargs="+", help="spec/values.csv of the run (several files are one run)")
    parser.add_argument("--run", required=True, help="label of that run, for example "
                        "'signoff run of bash .ci/run on revision abc1234'")
    parser.add_argument("--typical", required=True, help="folder of signoff sim ... --corner tt --samples 0 --out DIR")
    parser.add_argument("--typical-run", help="label of the typical run (default: --run)")
    parser.add_argument("--mode-current", help="mode_current run folder (default: TYPICAL/spec/mode_current/tt)")
    parser.add_argument("--mode-current-run", help="label of the mode_current run (default: --typical-run)")
    parser.add_argument("--guard-band", default="lna/guard_band.json")
    parser.add_argument("--model-plot-run", help="label of the run behind doc/plots/model_linearity.png")
    parser.add_argument("--layout-plot-run", help="label of the run behind doc/plots/layout_*.png")
    parser.add_argument("--config", default="signoff/lna.toml")
    parser.add_argument("--pending", default="signoff/pending")
    parser.add_argument("--template", default="doc/datasheet.md.in")
    parser.add_argument("-o", "--output", default="doc/datasheet.md")
    options = parser.parse_args(argv)
    options.argv = argv
    try:
        text = build(options)
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    Path(options.output).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
