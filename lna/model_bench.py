import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from lna import MeasurementError
from lna import model_fit, twotone
from lna.raw import RawError, read_plot
from lna.transient import timebase

MODEL_SOURCE = Path("model/lna.va")
BLOCKS = ("front", "path", "detector")
REFERENCES = {"top": "transistor reference for the model",
              "top_twotone": "transistor two-tone reference for the model"}
FIGURES = "model_figures.txt"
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
    dual = read_plot(folder / "front_ac.raw", "ac")
    single = read_plot(folder / "front_single_ac.raw", "ac")
    single_b = read_plot(folder / "front_single_b_ac.raw", "ac")
    shared = read_plot(folder / "front_shared_ac.raw", "ac")
    path = read_plot(folder / "path_ac.raw", "ac")
    path_off = read_plot(folder / "path_off_ac.raw", "ac")
    frequency = single.scale.real
    for plot in (dual, single_b, shared, path, path_off):
        if plot.scale.size != frequency.size or np.any(plot.scale.real != frequency):
            raise MeasurementError(f"{plot.source}: other frequencies than {single.source}")

    # input match, then the gain ahead of out1 and behind it, output a alone
    rin, cin = model_fit.input_match(frequency, single["v(rf_in)"], single["i(vmeter)"])
    transfer = model_fit.input_transfer(frequency, rin, cin)
    gain = model_fit.fit_gain(frequency, single["v(out1)"], single["v(out_a)"], transfer)
    loading = model_fit.fit_dual(frequency, dual["v(out_a)"] / single["v(out_a)"])

    # path b behind the same front end, its second stage carrying the off follower
    # of c; path c is the same follower on the same node and takes b's values
    ahead = transfer * gain["gain1"] * model_fit.front_shape(
        frequency, gain["low_corner"], gain["low_q"], gain["pole1"])
    behind_b = model_fit.fit_behind(frequency, single_b["v(out_b)"], ahead)

    # b with c on as well: out1 moves as for any second follower, and the rest
    # is the shelf of the shared second stage
    second = model_fit.dual_shape(frequency, loading["depth_db"], loading["centre"],
                                  loading["q"])
    sharing = model_fit.fit_shared(frequency,
                                   shared["v(out_b)"] / single_b["v(out_b)"] / second)
    path_gain = path["v(out)"] / path["v(out1)"]
    at_1g = np.argmin(np.abs(frequency - 1e9))
    isolation_db = 20 * np.log10(abs(path_gain[at_1g]) / abs(path_off["v(out)"][at_1g]
                                                          / path_off["v(out1)"][at_1g]))

    # cubic of each path behind out1, from the amplifier with both outputs on
    straight = read_plot(folder / "front_tone.raw", "tran")
    inverted = read_plot(folder / "front_tone_inverted.raw", "tran")
    time, time_inverted = timebase(straight), timebase(inverted)
    tones = model_fit.TONES
    products = (*tones, 2 * tones[0] - tones[1], 2 * tones[1] - tones[0])

    def odd(node, frequencies):
        return model_fit.odd_tones(time, straight.real(node),
                                   np.interp(time, time_inverted, inverted.real(node)),
                                   frequencies)

    at_out1 = odd("v(out1)", tones)
    c3, phase = {}, {}
    for output in model_fit.OUTPUTS:
        c3[output], phase[output] = model_fit.compressive_cubic(
            at_out1, odd(f"v(out_{output})", products))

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
        "gain1": gain["gain1"], "fcorner": gain["low_corner"],
        "corner_q": gain["low_q"], "fp1": gain["pole1"],
        "dual_db": loading["depth_db"], "dual_f": loading["centre"],
        "dual_q": loading["q"],
        "c3_a": c3["a"], "c3_b": c3["b"], "c3_c": c3["b"],
        "gain_a": gain["gain2"], "gain_b": behind_b["gain"], "gain_c": behind_b["gain"],
        "fp2_a": gain["pole2"], "fp2_b": behind_b["pole"], "fp2_c": behind_b["pole"],
        "fz_a": gain["zero"], "fz_b": behind_b["zero"], "fz_c": behind_b["zero"],
        "shared_db": sharing["level_db"], "shared_fz": sharing["zero"],
        "shared_fp": sharing["pole"],
        "vout_a": operating_point(folder, "path_op.raw", "v(out)"),
        "vout_b": operating_point(folder, "path_op.raw", "v(out)"),
        "vout_c": operating_point(folder, "path_op.raw", "v(out)"),
        "vout_off": operating_point(folder, "path_off_op.raw", "v(out)"),
        "isolation_db": isolation_db,
        "det_k": detector["k"], "det_off": detector["off_level"],
        "det_tau": detector["tau"],
        "idd_core": idd_front - 2 * idd_follower,
        "idd_path": idd_follower, "idd_det": max(idd_detector, 0.0),
    }

    # residuals of the whole model against the block runs over the fitted band
    inside = (frequency >= model_fit.FIT_BAND[0]) & (frequency <= model_fit.FIT_BAND[1])

    def residual(mode, output, plot):
        model = model_fit.model_gain(parameters, frequency[inside], output, mode)
        return float(np.max(np.abs(20 * np.log10(np.abs(
            model / plot[f"v(out_{output})"][inside])))))

    notes = {"fit_residual_db": gain["residual_db"],
             "fit_band_residual_db": gain["band_residual_db"],
             "fit_out1_residual_db": gain["out1_residual_db"],
             "fit_dual_residual_db": residual("ab", "a", dual),
             "fit_b_residual_db": behind_b["residual_db"],
             "fit_b_band_residual_db": behind_b["band_residual_db"],
             "fit_shared_residual_db": residual("bc", "b", shared),
             "cubic_phase_deg": max(phase.values())}
    return parameters, notes


def gain_db(plot, output, frequency):
    """Gain from the source emf at one frequency."""
    at = np.flatnonzero(np.isclose(plot.scale.real, frequency, rtol=1e-6))
    if at.size != 1:
        raise MeasurementError(f"{plot.source}: no point at {frequency / 1e9:g} GHz")
    return float(20 * np.log10(2 * abs(plot[f"v(out_{output})"][at[0]])))


def band_errors(folder):
    """Model against transistors at the band edges and mid band, every mode.

    Returns the single-output gains and errors at mid band of each output and
    the worst error over the band points, modes and outputs, with where it is.
    """
    mid, errors = {}, {}
    for mode in model_fit.MODES:
        transistor = read_plot(folder / f"top_{mode}.raw", "ac")
        model = read_plot(folder / f"model_{mode}.raw", "ac")
        for output in mode:
            for frequency in model_fit.BAND_POINTS:
                gains = (gain_db(transistor, output, frequency), gain_db(model, output, frequency))
                error = abs(gains[1] - gains[0])
                if mode == output and frequency == model_fit.MID_BAND:
                    mid[output] = (*gains, error)
                errors[f"mode {mode} out_{output} {frequency / 1e9:g} GHz"] = error
    return mid, model_fit.worst(errors)


def intercept_errors(folder):
    """IIP3 of model and transistors in dual mode, each output, and the worst difference."""
    transistor_pin, transistor = twotone.record_figures(folder, "top_twotone")
    model_pin, model = twotone.record_figures(folder, "model_twotone")
    if abs(transistor_pin - model_pin) > 0.01:
        raise MeasurementError(f"tones of {transistor_pin:.3f} and {model_pin:.3f} dBm "
                               "in the transistor and model runs")
    error, _ = model_fit.worst({output: abs(model[output] - transistor[output])
                                for output in model_fit.OUTPUTS})
    return transistor, model, error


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
    for name, title in REFERENCES.items():
        run(write_deck(folder, name, title,
                       [header, netlist, resolved_includes(root / "benches/lna_bench.spice", root),
                        resolved_includes(root / f"benches/model/{name}.spice", root)]))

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
    mid, (band_error, band_where) = band_errors(folder)
    for output, (transistor, model, error) in mid.items():
        figures[f"transistor_gain_{output}_db"] = transistor
        figures[f"model_gain_{output}_db"] = model
        figures[f"error_{output}_db"] = error
    figures["gain_error_db"], _ = model_fit.worst(
        {output: mid[output][2] for output in model_fit.OUTPUTS})
    figures["gain_error_c_db"] = mid["c"][2]
    figures["band_error_db"] = band_error
    transistor_iip3, model_iip3, iip3_error = intercept_errors(folder)
    for output in model_fit.OUTPUTS:
        figures[f"transistor_iip3_{output}_dbm"] = transistor_iip3[output]
        figures[f"model_iip3_{output}_dbm"] = model_iip3[output]
    figures["iip3_error_db"] = iip3_error
    figures["model_iip3_formula_dbm"] = min(
        model_fit.model_intercept_dbm(parameters, np.mean(model_fit.TONES), output)
        for output in model_fit.OUTPUTS)
    figures["det_k"] = parameters["det_k"]
    figures["rin_ohm"] = parameters["rin"]
    figures["cin_ff"] = parameters["cin"] * 1e15
    figures["isolation_fit_db"] = parameters["isolation_db"]
    figures.update(notes)
    for name, value in figures.items():
        if not np.isfinite(value):
            raise MeasurementError(f"{name} is not finite")
    lines = [f"{name} = {value:.6g}" for name, value in figures.items()]
    (folder / FIGURES).write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    print(f"worst band error at {band_where}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, MeasurementError, RawError, OSError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
