import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from lna import MeasurementError
from lna import model_fit
from lna.raw import RawError, read_plot
from lna.transient import timebase

MODEL_SOURCE = Path("model/lna.va")
BLOCKS = ("front", "path", "detector")
CARD_NAME = "lna_fitted"
TONE_ON = 50e-9
# ngspice reports most failures on stdout and still exits 0
FAILURE = re.compile(r"^\s*(error|fatal)\b|singular matrix|timestep too small|"
                     r"no such (file|vector)|could not find", re.IGNORECASE | re.MULTILINE)


class BenchError(RuntimeError):
    pass


def environment():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_TEMP")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"not run by signoff: {', '.join(missing)} unset")
    return {name: os.environ[name] for name in names}


def resolved_includes(path, root):
    """A netlist file with its relative .include lines made absolute."""
    lines = []
    for line in Path(path).read_text().splitlines():
        match = re.match(r"(\.include\s+)(\S+)\s*$", line, re.IGNORECASE)
        if match and not Path(match.group(2).strip('"')).is_absolute():
            line = f"{match.group(1)}{root / match.group(2).strip(chr(34))}"
        lines.append(line)
    return "\n".join(lines)


def write_deck(folder, name, title, parts):
    deck = folder / f"{name}.sp"
    deck.write_text("\n".join([title, *parts, ".end", ""]))
    return deck


def run(deck):
    log = deck.with_suffix(".log")
    with open(log, "w") as stream:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent,
                                stdout=stream, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    found = FAILURE.search(text)
    if result.returncode != 0 or found:
        reason = found.group(0).strip() if found else f"exit {result.returncode}"
        raise BenchError(f"{deck.name} failed ({reason}); see {log}")


def compile_model(folder, root):
    target = folder / "lna.osdi"
    result = subprocess.run(["openvaf", str(root / MODEL_SOURCE), "-o", str(target)],
                            cwd=folder, capture_output=True, text=True)
    if result.returncode != 0 or not target.is_file():
        raise BenchError(f"openvaf failed on {MODEL_SOURCE}:\n{result.stdout}{result.stderr}")
    return target


def operating_point(folder, name, vector):
    plot = read_plot(folder / name, "op")
    return float(plot.real(vector)[0])


def fit(folder, temperature):
    front = read_plot(folder / "front_single_ac.raw", "ac")
    front_dual = read_plot(folder / "front_ac.raw", "ac")
    path = read_plot(folder / "path_ac.raw", "ac")
    path_off = read_plot(folder / "path_off_ac.raw", "ac")
    frequency = front.scale.real
    for plot in (front_dual, path, path_off):
        if plot.scale.size != frequency.size or np.any(plot.scale.real != frequency):
            raise MeasurementError(f"{plot.source}: other frequencies than front_ac.raw")

    # input match and the transfer of each block, one output enabled
    rin, cin = model_fit.input_match(frequency, front["v(rf_in)"], front["i(vmeter)"])
    front_gain = front["v(out1)"] / front["v(rf_in)"]
    dual_gain = front_dual["v(out1)"] / front_dual["v(rf_in)"]
    path_gain = path["v(out)"] / path["v(out1)"]
    poles = model_fit.fit_poles(frequency, front_gain * path_gain)
    at_1g = np.argmin(np.abs(frequency - 1e9))
    isolation_db = 20 * np.log10(abs(path_gain[at_1g]) / abs(path_off["v(out)"][at_1g]
                                                          / path_off["v(out1)"][at_1g]))

    # cubic terms of both blocks, referred to rf_in
    def odd(name, nodes, frequencies):
        straight = read_plot(folder / f"{name}.raw", "tran")
        inverted = read_plot(folder / f"{name}_inverted.raw", "tran")
        time, time_inverted = timebase(straight), timebase(inverted)
        result = []
        for node in nodes:
            values = np.interp(time, time_inverted, inverted.real(node))
            result.append(model_fit.odd_tones(time, straight.real(node), values, frequencies))
        return result

    tones = model_fit.TONES
    products = (*tones, 2 * tones[0] - tones[1], 2 * tones[1] - tones[0])
    front_in, = odd("front_tone", ["v(rf_in)"], tones)
    front_out, = odd("front_tone", ["v(out1)"], products)
    path_in, = odd("path_tone", ["v(out1)"], tones)
    path_out, = odd("path_tone", ["v(out)"], products)
    c_front, skew_front = model_fit.cubic(front_in, front_out)
    c_path, skew_path = model_fit.cubic(path_in, path_out)
    middle = np.argmin(np.abs(frequency - model_fit.MID_BAND))
    c3 = model_fit.cascade_cubic(c_front, dual_gain[middle], c_path)
    dual_db = 20 * np.log10(abs(dual_gain[middle]) / abs(front_gain[middle]))

    # detector
    record = read_plot(folder / "detector_tone.raw", "tran")
    detector = model_fit.detector_constants(timebase(record), record.real("v(det_out)"),
                                            record.real("v(out_a)"), TONE_ON, temperature)

    # supply currents
    idd_front = operating_point(folder, "front_op.raw", "idd")
    idd_path = operating_point(folder, "path_op.raw", "idd")
    idd_path_off = operating_point(folder, "path_off_op.raw", "idd")
    idd_detector = (operating_point(folder, "detector_op.raw", "idd")
                    - operating_point(folder, "detector_idle_op.raw", "idd"))
    # the front block holds both paths, both on
    idd_follower = idd_path - idd_path_off

    parameters = {
        "rin": rin, "cin": cin,
        "gain_a": poles["gain"], "gain_b": poles["gain"],
        "flow_a": poles["low_corner"], "flow_b": poles["low_corner"],
        "fp1_a": poles["pole1"], "fp1_b": poles["pole1"],
        "fp2_a": poles["pole2"], "fp2_b": poles["pole2"],
        "fz_a": poles["zero"], "fz_b": poles["zero"],
        "c3_a": c3, "c3_b": c3,
        "vout_a": operating_point(folder, "path_op.raw", "v(out)"),
        "vout_b": operating_point(folder, "path_op.raw", "v(out)"),
        "vout_off": operating_point(folder, "path_off_op.raw", "v(out)"),
        "isolation_db": isolation_db, "dual_db": dual_db,
        "det_k": detector["k"], "det_off": detector["off_level"],
        "det_tau": detector["tau"],
        "idd_core": idd_front - 2 * idd_follower,
        "idd_path": idd_follower, "idd_det": max(idd_detector, 0.0),
    }
    # the input voltage per volt of source emf between the tones
    input_to_source = float(np.interp(np.mean(tones), frequency, np.abs(front["v(rf_in)"])))
    notes = {"input_to_source": input_to_source,
             "pole_fit_residual_db": poles["residual_db"],
             "cubic_skew_front": skew_front, "cubic_skew_path": skew_path,
             "cubic_front_per_v2": c_front, "cubic_path_per_v2": c_path}
    return parameters, notes


def gain_db(plot, output):
    """Gain from the source emf at mid band."""
    frequency = plot.scale
    at = np.flatnonzero(np.isclose(frequency, model_fit.MID_BAND, rtol=1e-6))
    if at.size != 1:
        raise MeasurementError(f"{plot.source}: no point at "
                               f"{model_fit.MID_BAND / 1e9:g} GHz")
    return float(20 * np.log10(2 * abs(plot[f"v(out_{output})"][at[0]])))


def main():
    root = Path.cwd()
    env = environment()
    folder = Path(env["SIGNOFF_DIR"])
    temperature = float(env["SIGNOFF_TEMP"])
    header = f".include {env['SIGNOFF_HEADER']}"
    netlist = f".include {env['SIGNOFF_NETLIST']}"
    for stale in folder.glob("*.raw"):
        stale.unlink()

    # block runs and the transistor reference
    for block in BLOCKS:
        run(write_deck(folder, block, f"model fit block {block}",
                       [header, netlist, resolved_includes(root / f"benches/model/{block}.spice", root)]))
    run(write_deck(folder, "top", "transistor reference for the model",
                   [header, netlist, resolved_includes(root / "benches/lna_bench.spice", root),
                    resolved_includes(root / "benches/model/top.spice", root)]))

    # fit, then the model in the same surroundings
    parameters, notes = fit(folder, temperature)
    card = model_fit.model_card(CARD_NAME, parameters)
    (folder / f"{CARD_NAME}.model").write_text(card)
    osdi = compile_model(folder, root)
    run(write_deck(folder, "model", "fitted model in the testbench surroundings",
                   [header, ".control", f"pre_osdi {osdi}", ".endc", card,
                    resolved_includes(root / "benches/surroundings.spice", root),
                    resolved_includes(root / "benches/model/model_top.spice", root)]))

    figures = {}
    for output in ("a", "b"):
        transistor = gain_db(read_plot(folder / f"top_{output}.raw", "ac"), output)
        model = gain_db(read_plot(folder / f"model_{output}.raw", "ac"), output)
        figures[f"transistor_gain_{output}_db"] = transistor
        figures[f"model_gain_{output}_db"] = model
        figures[f"error_{output}_db"] = abs(model - transistor)
    figures["gain_error_db"] = max(figures["error_a_db"], figures["error_b_db"])
    figures["model_iip3_dbm"] = model_fit.intercept_dbm(parameters["c3_a"],
                                                        notes.pop("input_to_source"))
    figures["det_k"] = parameters["det_k"]
    figures["rin_ohm"] = parameters["rin"]
    figures["cin_ff"] = parameters["cin"] * 1e15
    figures["isolation_fit_db"] = parameters["isolation_db"]
    figures.update(notes)
    for name, value in figures.items():
        if not np.isfinite(value):
            raise MeasurementError(f"{name} is not finite")
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, MeasurementError, RawError, OSError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
