import importlib.util
import json
import math

import pytest

from conftest import CASES, ROOT
from lna import MeasurementError, detector, tester

CASE = CASES / "guard_band"
CORNERS = ("tt", "ss_1v8")
FILES = ("ac.csv", "detector_nominal.csv", "detector_sampled.csv", "trim.toml")
K = detector.load_calibration()

spec = importlib.util.spec_from_file_location("guard_band", ROOT / "doc" / "guard_band.py")
guard_band = importlib.util.module_from_spec(spec)
spec.loader.exec_module(guard_band)


def paths(folder=CASE):
    return {"ac": folder / "ac.csv",
            "detector_nominal": folder / "detector_nominal.csv",
            "detector_sampled": folder / "detector_sampled.csv"}


def copy_case(tmp_path, edit=lambda name, text: text):
    for name in FILES:
        (tmp_path / name).write_text(edit(name, (CASE / name).read_text()))
    return tmp_path


def swap_corners(text):
    return (text.replace("ss_1v8", "@").replace("tt", "ss_1v8").replace("@", "tt"))


def run(folder=CASE):
    return guard_band.guard_band(paths(folder), CORNERS, 3, "revision test", K,
                                 trim_config=folder / "trim.toml")


def terms(entries):
    return {term["name"]: term["value_db"] for term in entries}


def write_trim(folder, text):
    (folder / "trim.toml").write_text(text)
    return folder


def with_row_max(limit):
    return lambda name, text: (text.replace("max = 0.4", f"max = {limit}")
                               if name == "trim.toml" else text)


def test_known_terms_and_limits():
    result, per_corner, _, _, _ = run()
    untrimmed = terms(result["untrimmed"]["terms"])
    trimmed = terms(result["terms"])
    # mean + 3 sigma of 0.5, 0.6, 0.7 at ss_1v8
    assert untrimmed["detector error"] == pytest.approx(0.9, abs=1e-9)
    # the row's max, not the 0.3 dB of the trimmed runs
    assert trimmed["trimmed detector error"] == 0.4
    # tt offsets 0.4, 0.5, 0.6 and drops 0.3, 0.5, 0.7, the same in both
    for found in (untrimmed, trimmed):
        assert found["offset to the band and mode minimum"] == pytest.approx(0.8, abs=1e-9)
        assert found["drop to the worst supply and temperature"] == pytest.approx(1.1, abs=1e-9)
    assert result["untrimmed"]["limit_db"] == pytest.approx(16.8, abs=1e-9)
    assert result["limit_db"] == pytest.approx(16.3, abs=1e-9)
    assert result["spec_gain_db"] == 14.0
    assert per_corner["ss_1v8"]["offset"] == pytest.approx(0.5, abs=1e-9)
    assert per_corner["ss_1v8"]["drop"] == pytest.approx(0.1, abs=1e-9)
    assert per_corner["tt"]["drop_point"] == (1.62, 85.0)
    assert "ss_1v8" in result["untrimmed"]["terms"][0]["about"]
    assert "tt" in result["terms"][1]["about"]


def test_trimmed_term_comes_from_the_row():
    result, per_corner, _, _, _ = run()
    assert result["detector_trim"] == {
        "config": "tests/cases/guard_band/trim.toml", "row": "detector_trim",
        "figure": "detector_trim.block_error_trimmed_db", "limit_db": 0.4,
        # mean + 3 sigma of 0.1, 0.15, 0.2 at ss_1v8, above -0.03 dB at tt
        "measured_db": pytest.approx(0.3, abs=1e-9), "measured_corner": "ss_1v8",
        "measured_as": "mean + 3 sigma over 3 samples"}
    assert per_corner["ss_1v8"]["trimmed"]["nominal"] == 0.12
    assert per_corner["tt"]["trimmed"]["bound"] is None
    assert "detector_trim" in result["terms"][0]["about"]


def test_trimmed_term_follows_a_changed_row(tmp_path):
    result, _, _, _, _ = run(copy_case(tmp_path, with_row_max(1)))
    assert result["terms"][0]["value_db"] == 1.0
    assert result["limit_db"] == pytest.approx(16.9, abs=1e-9)
    assert result["untrimmed"]["limit_db"] == pytest.approx(16.8, abs=1e-9)


def test_limit_is_what_the_tester_accepts(tmp_path):
    result, _, _, _, _ = run()
    path = tmp_path / "guard_band.json"
    path.write_text(json.dumps(result))
    assert tester.load_limit(path) == pytest.approx(16.3, abs=1e-9)


def test_trimmed_bound_within_the_row_passes(tmp_path):
    result, _, _, _, _ = run(copy_case(tmp_path, with_row_max(0.31)))
    assert result["limit_db"] == pytest.approx(16.21, abs=1e-9)


def test_trimmed_bound_above_the_row_fails(tmp_path):
    folder = copy_case(tmp_path, with_row_max(0.29))
    with pytest.raises(MeasurementError, match=r"0\.3 dB at ss_1v8 \(mean \+ 3 sigma over "
                                               r"3 samples\) exceeds the 0\.29 dB of row "
                                               r"detector_trim"):
        run(folder)


def test_trimmed_error_without_samples_above_the_row_fails(tmp_path):
    folder = copy_case(tmp_path, lambda name, text: text.replace(
        "guard_detector_trimmed_nominal,tt,-0.03", "guard_detector_trimmed_nominal,tt,0.45"))
    with pytest.raises(MeasurementError, match="0.45 dB at tt .without mismatch. exceeds"):
        run(folder)


@pytest.mark.parametrize("config, message", [
    ("", "0 rows named detector_trim"),
    ('[[spec]]\nname = "detector_block"\nmax = 0.4\n', "0 rows named detector_trim"),
    ('[[spec]]\nname = "detector_trim"\nmax = 0.4\n' * 2, "2 rows named detector_trim"),
    ('[[spec]]\nname = "detector_trim"\nmin = 0\n', "max of row detector_trim is None"),
    ('[[spec]]\nname = "detector_trim"\nmax = 0\n', "not a positive number"),
    ('[[spec]]\nname = "detector_trim"\nmax = -0.4\n', "not a positive number"),
    ('[[spec]]\nname = "detector_trim"\nmax = "0.4"\n', "not a positive number"),
    ('[[spec]]\nname = "detector_trim"\nmax = true\n', "not a positive number"),
    ('[[spec]]\nname = "detector_trim"\nmax = nan\n', "not a positive number"),
    ('[[spec]]\nname = "detector_trim"\nmax = inf\n', "not a positive number"),
    ('[[spec]]\nname = "detector_trim"\nmax = 400\nunit = "mdB"\n', "not dB"),
    ('[spec]\nname = "detector_trim"\nmax = 0.4\n', "0 rows named detector_trim"),
    ('[[spec]\nname = "detector_trim"\n', "trimmed detector limit"),
])
def test_row_missing_or_unusable_fails(tmp_path, config, message):
    folder = write_trim(copy_case(tmp_path), config)
    with pytest.raises(MeasurementError, match=message):
        run(folder)


def test_missing_trim_configuration_fails(tmp_path):
    folder = copy_case(tmp_path)
    (folder / "trim.toml").unlink()
    with pytest.raises(MeasurementError, match="trim.toml"):
        run(folder)


def drop_lines(file, start):
    def edit(name, text):
        if name != file:
            return text
        return "".join(line for line in text.splitlines(keepends=True)
                       if not line.startswith(start))
    return edit


@pytest.mark.parametrize("edit, message", [
    (drop_lines("detector_sampled.csv", "guard_detector_trimmed,"),
     r"ss_1v8: trimmed error in samples \[\], untrimmed in \[1, 2, 3\]"),
    (drop_lines("detector_sampled.csv", "guard_detector_trimmed,ss_1v8 temp=27.0 sample 3"),
     "guard_detector_trimmed at ss_1v8: 2 samples, at least 3 needed"),
    (lambda name, text: text.replace("guard_detector_trimmed,ss_1v8 temp=27.0 sample 3",
                                     "guard_detector_trimmed,ss_1v8 temp=27.0 sample 4"),
     r"trimmed error in samples \[1, 2, 4\], untrimmed in \[1, 2, 3\]"),
    (drop_lines("detector_sampled.csv", "guard_detector_trimmed_nominal,"),
     "guard_detector_trimmed_nominal at ss_1v8: found in 0 runs"),
    (drop_lines("detector_nominal.csv", "guard_detector_trimmed_nominal,"),
     "guard_detector_trimmed_nominal at tt: found in 0 runs"),
    (drop_lines("detector_sampled.csv", "guard_predicted_trimmed_"),
     "untrimmed readings from the detector bench .* trimmed from the ac bench"),
    (drop_lines("detector_sampled.csv", "guard_predicted_trimmed_b"),
     "samples of the two figures differ"),
    (drop_lines("detector_sampled.csv", "guard_predicted_trimmed_a,ss_1v8 temp=27.0 sample 2"),
     "samples of the two figures differ"),
    (lambda name, text: text.replace("guard_detector_trimmed,ss_1v8 temp=27.0 sample 2,0.15,",
                                     "guard_detector_trimmed,ss_1v8 temp=27.0 sample 2,,"),
     "line"),
])
def test_missing_trimmed_figures_fail(tmp_path, edit, message):
    with pytest.raises(MeasurementError, match=message):
        run(copy_case(tmp_path, edit))


def test_reject_shares_before_and_after():
    result, _, shares, _, _ = run()
    found = {share["corner"]: share for share in result["reject_share"]}
    # tt reads 18.65 to 18.85 dB untrimmed and 0.08 dB less trimmed
    assert found["tt"] == {"corner": "tt", "samples": 3, "rejected": 0,
                           "rejected_untrimmed": 0, "rejected_before": 0,
                           "reading": found["tt"]["reading"]}
    assert "ac bench" in found["tt"]["reading"]
    lowest = {share["corner"]: share for share in shares}
    assert lowest["tt"]["lowest_untrimmed_db"] == pytest.approx(18.65, abs=1e-9)
    assert lowest["tt"]["lowest_db"] == pytest.approx(18.57, abs=1e-9)
    # ss_1v8 reads the lower output: 16.5, 16.6, 14.1 dB untrimmed against 14.2025 and
    # 16.8 dB, and 16.2, 16.6, 14.6 dB trimmed against 16.3 dB
    assert found["ss_1v8"]["samples"] == 3
    assert found["ss_1v8"]["rejected_before"] == 1
    assert found["ss_1v8"]["rejected_untrimmed"] == 3
    assert found["ss_1v8"]["rejected"] == 2
    assert "detector" in found["ss_1v8"]["reading"]
    assert lowest["ss_1v8"]["lowest_untrimmed_db"] == 14.1
    assert lowest["ss_1v8"]["lowest_db"] == 14.6


def test_limit_gain_is_one_digit_above_the_limit():
    reading = guard_band.limit_gain(16.0, K)
    assert 16.0 + 0.02 < reading < 16.0 + 0.1
    step = guard_band.passing_step(16.0, K)
    output = 10 ** (reading / 20) * 0.02 / 2
    assert detector.step(output, K) == pytest.approx(step, rel=1e-9)


def test_worst_corner_in_both_orders(tmp_path):
    swapped = copy_case(tmp_path, lambda name, text: swap_corners(text) if name == "ac.csv" else text)
    result, per_corner, _, _, _ = run(swapped)
    found = terms(result["terms"])
    assert found["offset to the band and mode minimum"] == pytest.approx(0.8, abs=1e-9)
    assert found["drop to the worst supply and temperature"] == pytest.approx(1.1, abs=1e-9)
    assert per_corner["ss_1v8"]["offset"] == pytest.approx(0.8, abs=1e-9)
    assert per_corner["tt"]["offset"] == pytest.approx(0.5, abs=1e-9)
    assert "ss_1v8" in result["terms"][1]["about"]


@pytest.mark.parametrize("swap", [False, True])
def test_worst_detector_corner_in_both_orders(swap):
    sampled = guard_band.read_values(CASE / "detector_both.csv")
    if swap:
        sampled = {(row, swap_corners(where), at, sample): value
                   for (row, where, at, sample), value in sampled.items()}
    figures, worst = guard_band.detector_term({}, sampled, CORNERS, 3)
    assert worst == ("tt" if swap else "ss_1v8")
    assert figures[worst]["bound"] == pytest.approx(0.9, abs=1e-9)
    other = "ss_1v8" if swap else "tt"
    assert figures[other]["bound"] == pytest.approx(0.6, abs=1e-9)


def test_detector_samples_must_sit_where_the_error_is_largest(tmp_path):
    folder = copy_case(tmp_path, lambda name, text: text.replace(
        "guard_detector_nominal,tt,0.05", "guard_detector_nominal,tt,0.65"))
    with pytest.raises(MeasurementError, match="needs samples"):
        run(folder)


def test_signed_error_is_kept():
    # a detector that reads low everywhere gives a negative term, not its magnitude
    sampled = {("guard_detector", corner, (1.8, 27.0), sample): -0.4 - 0.1 * sample
               for corner in CORNERS for sample in (1, 2, 3)}
    sampled |= {("guard_detector_nominal", corner, (1.8, 27.0), None): -0.5
                for corner in CORNERS}
    figures, worst = guard_band.detector_term({}, sampled, CORNERS, 3)
    assert figures[worst]["bound"] == pytest.approx(-0.6 + 0.3, abs=1e-9)


@pytest.mark.parametrize("edit, message", [
    (lambda name, text: text.replace("ss_1v8", "ff_1v8") if name == "ac.csv" else text,
     "lacks the corners ss_1v8"),
    (lambda name, text: text.replace("gain,tt temp=85.0 vdd=1.62 sample 2,17.7,dB,layout\n", "")
     if name == "ac.csv" else text, "samples"),
    (lambda name, text: text.replace("guard_reading,tt temp=27.0 vdd=1.8 sample 3,18.8,dB,layout\n", "")
     if name == "ac.csv" else text, "samples of the two figures differ"),
    (lambda name, text: text.replace("18.7,dB", "18.7x,dB") if name == "ac.csv" else text,
     "line"),
    (lambda name, text: text.replace("0.6,dB,layout", "0.6,dB") if name == "detector_sampled.csv"
     else text, "line"),
    (lambda name, text: text.replace("ss_1v8 temp=27.0 sample 2", "ss_1v8 at 27 C sample 2")
     if name == "detector_sampled.csv" else text, "not understood"),
    (lambda name, text: text.replace("guard_detector_nominal,ss_1v8,0.6,dB,layout\n", "")
     if name == "detector_sampled.csv" else text, "found in 0 runs"),
    (lambda name, text: text.splitlines()[0] + "\n" if name == "detector_nominal.csv" else text,
     "no figures"),
    (lambda name, text: text.replace("row,where", "row,place") if name == "ac.csv" else text,
     "header"),
])
def test_missing_or_garbled_input_fails(tmp_path, edit, message):
    folder = copy_case(tmp_path, edit)
    with pytest.raises(MeasurementError, match=message):
        run(folder)


def test_too_few_samples_fail():
    with pytest.raises(MeasurementError, match="at least 16"):
        guard_band.guard_band(paths(), CORNERS, 16, "revision test", K,
                              trim_config=CASE / "trim.toml")


def test_missing_run_fails(tmp_path):
    folder = copy_case(tmp_path)
    (folder / "detector_sampled.csv").unlink()
    with pytest.raises(MeasurementError, match="detector_sampled.csv"):
        run(folder)


def command(tmp_path, folder=CASE, document_text=None):
    document = tmp_path / "tester.md"
    document.write_text(document_text or (CASE / "tester.md").read_text())
    output = tmp_path / "guard_band.json"
    argv = [f"--ac={folder / 'ac.csv'}",
            f"--detector-nominal={folder / 'detector_nominal.csv'}",
            f"--detector-sampled={folder / 'detector_sampled.csv'}",
            f"--trim-config={folder / 'trim.toml'}",
            "--corners=tt,ss_1v8", "--min-samples=3", "--revision=revision test",
            f"--json={output}", f"--document={document}"]
    return guard_band.main(argv), output, document


def test_command_writes_json_and_table(tmp_path, capsys):
    status, output, document = command(tmp_path)
    assert status == 0
    result = json.loads(output.read_text())
    assert list(result)[0] == "generated_by"
    assert "doc/guard_band.py" in result["generated_by"]
    assert math.isclose(result["limit_db"], 16.3, abs_tol=1e-9)
    assert math.isclose(result["untrimmed"]["limit_db"], 16.8, abs_tol=1e-9)
    assert {"spec_gain_db", "limit_db", "step_rule", "terms", "detector_trim", "untrimmed",
            "reject_share"} <= set(result)
    assert tester.load_limit(output) == pytest.approx(16.3, abs=1e-9)
    text = document.read_text()
    assert "old table" not in text
    assert text.startswith("# Tester\n\nText ahead of the table.\n\n<!-- begin")
    assert text.endswith("-->\n\nText after the table.\n")
    assert "| pass limit | 16.8000 |" in text
    assert "| pass limit | 16.3000 |" in text
    assert "| trimmed detector error | 0.4000 |" in text
    assert "| ss_1v8 | 0.900 (nominal 0.600) | 0.300 (nominal 0.120) |" in text
    assert "| Rejected at 14.2025 dB | Rejected at 16.80 dB, untrimmed " \
           "| Rejected at 16.30 dB, trimmed |" in text
    assert "| ss_1v8 | 3 | detector bench | 14.10 | 14.60 | 1 | 3 | 2 |" in text


def test_command_fails_without_markers(tmp_path, capsys):
    status, output, document = command(tmp_path, document_text="# Tester\n")
    assert status == 1
    assert not output.exists()
    assert document.read_text() == "# Tester\n"
    assert "markers" in capsys.readouterr().err


def test_command_fails_without_the_trim_row(tmp_path, capsys):
    folder = tmp_path / "case"
    folder.mkdir()
    write_trim(copy_case(folder), 'kind = "analog"\n')
    status, output, document = command(tmp_path, folder)
    assert status == 1
    assert not output.exists()
    assert "old table" in document.read_text()
    assert "0 rows named detector_trim" in capsys.readouterr().err


def test_command_fails_on_garbled_input(tmp_path, capsys):
    folder = tmp_path / "case"
    folder.mkdir()
    copy_case(folder, lambda name, text: text + "garbled\n" if name == "ac.csv" else text)
    status, output, _ = command(tmp_path, folder)
    assert status == 1
    assert not output.exists()
    assert "line" in capsys.readouterr().err


@pytest.mark.parametrize("error, passes", [(0.2, True), (0.4, False)])
def test_second_largest_error_needs_samples(error, passes):
    sampled = guard_band.read_values(CASE / "detector_both.csv")
    nominal = {("guard_detector_nominal", "ff_1v8", (1.8, 27.0), None): error}
    corners = (*CORNERS, "ff_1v8")
    if passes:
        _, worst = guard_band.detector_term(nominal, sampled, corners, 3)
        assert worst == "ss_1v8"
    else:
        with pytest.raises(MeasurementError, match="ff_1v8.*among the two largest"):
            guard_band.detector_term(nominal, sampled, corners, 3)


def lower_output_c(name, text):
    """Every gain_c value 0.2 dB below the gain row of the same run."""
    if name != "ac.csv":
        return text
    lines = [line for line in text.splitlines() if not line.startswith("gain_c,")]
    lowered = []
    for line in lines:
        if line.startswith("gain,"):
            fields = line.split(",")
            fields[0], fields[2] = "gain_c", f"{float(fields[2]) - 0.2:.4g}"
            lowered.append(",".join(fields))
    return "\n".join(lines + lowered) + "\n"


def test_modes_with_output_c_set_the_band_minimum(tmp_path):
    result, per_corner, _, _, _ = run(copy_case(tmp_path, lower_output_c))
    found = terms(result["terms"])
    assert found["offset to the band and mode minimum"] == pytest.approx(1.0, abs=1e-9)
    assert found["drop to the worst supply and temperature"] == pytest.approx(1.1, abs=1e-9)
    assert per_corner["ss_1v8"]["offset"] == pytest.approx(0.7, abs=1e-9)
