import json
import subprocess
import sys

import numpy as np
import pytest

from conftest import ROOT
from lna import MeasurementError, calibrate, detector
from test_detector import OFF, K, write_folder, write_run

SLOPE = -3.7
INTERCEPT = np.log(1.6) + 3.7 * 0.53
CORNERS = ("ff_1v8_high_rc", "ss_cold")


def trim_run(folder, off_levels, tags=(80,)):
    """run.log of one detector_trim run, k exactly on the fitted line."""
    folder.mkdir(parents=True)
    lines = ["Doing analysis at TEMP = 27.000000 and TNOM = 27.000000"]
    for output, off_level in off_levels.items():
        k = np.exp(INTERCEPT + SLOPE * off_level)
        lines.append(f"off_reading_{output}_v = {off_level}")
        for tag in tags:
            true = 0.99e-3 * tag
            lines.append(f"step_{output}_{tag}mv = {detector.step(true, k) * 1e3}")
            lines.append(f"amplitude_{output}_{tag}mv = {true * 1e3}")
    (folder / "run.log").write_text("\n".join(lines + ["ngspice-45 done"]) + "\n")


def trim_bench(folder, corners=CORNERS, samples=range(1, 25)):
    """Bench folder of sampled runs, with a nominal run at each corner."""
    for index, corner in enumerate(corners):
        trim_run(folder / corner, {"a": 0.53, "b": 0.531})
        for sample in samples:
            level = 0.52 + 0.004 * index + 0.0013 * sample
            trim_run(folder / f"{corner}_sample_{sample}",
                     {"a": level, "b": level + 0.0007 * (sample % 3)})
    return folder


def test_fit_recovers_the_slope(tmp_path):
    bench = trim_bench(tmp_path / "detector_trim")
    # samples outside the fitted range are never read
    (bench / "ss_cold_sample_3" / "run.log").write_text("garbled\nstep_a_80mv = x\n")
    trim = calibrate.fit_trim(bench, (9, 24))
    assert trim["slope_per_v"] == pytest.approx(SLOPE, abs=1e-6)
    assert trim["fit_samples"] == "9 to 24"
    assert trim["fit_corners"] == list(CORNERS)
    assert trim["fit_points"] == 2 * 16 * 2
    assert trim["residual_rms_db"] < 1e-6


def test_residual_of_a_scattered_fit(tmp_path):
    bench = trim_bench(tmp_path / "detector_trim", corners=("tt",), samples=(1, 2))
    # k of sample 2, out_b, lies 1 % above the line through the other three
    log = bench / "tt_sample_2" / "run.log"
    lines = log.read_text().splitlines()
    off_level = float(lines[[line.split(" = ")[0] for line in lines].index(
        "off_reading_b_v")].split(" = ")[1])
    k = 1.01 * np.exp(INTERCEPT + SLOPE * off_level)
    lines = [f"step_b_80mv = {detector.step(0.0792, k) * 1e3}"
             if line.startswith("step_b_80mv") else line for line in lines]
    log.write_text("\n".join(lines) + "\n")
    trim = calibrate.fit_trim(bench, (1, 2))
    assert trim["fit_points"] == 4
    assert 0 < trim["residual_rms_db"] < 20 * np.log10(1.01)


@pytest.mark.parametrize("name", ["missing sample", "garbled log", "missing log",
                                  "corner without samples in range", "no samples",
                                  "no folder", "one level"])
def test_fit_fails(tmp_path, name):
    bench = tmp_path / "detector_trim"
    if name == "one level":
        for sample in range(9, 25):
            trim_run(bench / f"tt_sample_{sample}", {"a": 0.53, "b": 0.53})
    elif name != "no folder":
        trim_bench(bench)
    if name == "missing sample":
        for path in (bench / "ss_cold_sample_12").iterdir():
            path.unlink()
        (bench / "ss_cold_sample_12").rmdir()
    if name == "garbled log":
        log = bench / "ff_1v8_high_rc_sample_20" / "run.log"
        text = log.read_text().replace("off_reading_b_v = ", "off_reading_b_v = 0.5x")
        log.write_text(text)
    if name == "missing log":
        (bench / "ff_1v8_high_rc_sample_9" / "run.log").unlink()
    if name == "corner without samples in range":
        trim_bench(bench, corners=("tt",), samples=range(1, 9))
    if name == "no samples":
        for path in bench.glob("*_sample_*/run.log"):
            path.unlink()
        for path in bench.glob("*_sample_*"):
            path.rmdir()
    with pytest.raises(MeasurementError):
        calibrate.fit_trim(bench, (9, 24))


@pytest.mark.parametrize("text", ["9..24", "24-9", "", "nine-24"])
def test_bad_sample_range(text):
    with pytest.raises(MeasurementError, match="fit-samples"):
        calibrate.sample_range(text)


def test_sample_range():
    assert calibrate.sample_range("9-24") == (9, 24)


def typical_run(folder):
    folder.mkdir()
    return write_folder(folder)


def run_calibrate(*arguments):
    return subprocess.run([sys.executable, "-m", "lna.calibrate", *map(str, arguments)],
                          cwd=ROOT, capture_output=True, text=True, timeout=60)


def test_calibrate_command(tmp_path):
    typical = typical_run(tmp_path / "typical")
    bench = trim_bench(tmp_path / "detector_trim")
    output = tmp_path / "made.json"
    run = run_calibrate(typical, "--trim-runs", bench, "--fit-samples", "9-24",
                        "--block-typical", bench / "ss_cold", "--output", output)
    assert run.returncode == 0, run.stderr
    record = json.loads(output.read_text())
    assert record["made_by"] == "python3 -m lna.calibrate"
    assert "generated" in record["note"]
    assert record["k"] == pytest.approx(K, rel=1e-6)
    assert detector.load_calibration(output) == record["k"]

    trim = record["trim"]
    assert list(trim) == ["slope_per_v", "reference_v", "fit_samples", "fit_corners",
                          "fit_points", "residual_rms_db", "law", "block"]
    assert trim["block"]["reference_v"] == pytest.approx({"a": 0.53, "b": 0.531}, abs=1e-12)
    block_k = np.exp(INTERCEPT + SLOPE * np.array([0.53, 0.531]))
    assert trim["block"]["k"] == pytest.approx(np.sqrt(block_k.prod()), rel=1e-6)
    assert detector.load_block(output)[1] == trim["block"]["reference_v"]
    assert trim["reference_v"] == pytest.approx(OFF, abs=1e-12)
    assert trim["law"] == "k_part = k exp(slope_per_v (tone_off_v - reference_v))"
    slope, reference = detector.load_trim(output)
    assert slope == pytest.approx(SLOPE, abs=1e-6)
    assert reference == trim["reference_v"]


def test_out_c_stays_out_of_the_calibration(tmp_path):
    # k and the trim references come from out_a and out_b alone
    typical = typical_run(tmp_path / "typical")
    write_run(typical / "detector_c.raw", 16.5, k=1.3 * K, offset=0.4, output="c")
    bench = trim_bench(tmp_path / "detector_trim")
    record = calibrate.calibration(typical, bench, (9, 24), bench / "ss_cold")
    assert record["k"] == pytest.approx(K, rel=1e-6)
    assert [point["output"] for point in record["points"]] == ["a", "b"]
    assert record["trim"]["reference_v"] == pytest.approx(OFF, abs=1e-12)


@pytest.mark.parametrize("case", ["no trim runs", "no block run", "missing typical run",
                                  "missing sample", "bad range"])
def test_calibrate_command_fails(tmp_path, case):
    typical = typical_run(tmp_path / "typical")
    bench = trim_bench(tmp_path / "detector_trim", samples=range(9, 25))
    arguments = [typical, "--trim-runs", bench, "--block-typical", bench / "ss_cold"]
    if case == "no trim runs":
        arguments = [typical, "--block-typical", bench / "ss_cold"]
    if case == "no block run":
        arguments = [typical, "--trim-runs", bench]
    if case == "missing typical run":
        (typical / "detector_b.raw").unlink()
    if case == "missing sample":
        arguments += ["--fit-samples", "9-25"]
    if case == "bad range":
        arguments += ["--fit-samples", "all"]
    output = tmp_path / "made.json"
    run = run_calibrate(*arguments, "--output", output)
    assert run.returncode != 0 and not output.exists()
    assert run.stderr.startswith("lna.calibrate: ")


def test_out_c_gives_only_its_tone_off_reference(tmp_path):
    typical = typical_run(tmp_path / "typical")
    folder_c = tmp_path / "typical_c"
    folder_c.mkdir()
    write_run(folder_c / "detector_c.raw", 16.5, k=1.3 * K, offset=0.4, output="c")
    bench = trim_bench(tmp_path / "detector_trim")
    record = calibrate.calibration(typical, bench, (9, 24), bench / "ss_cold",
                                   typical_c=folder_c)
    assert record["k"] == pytest.approx(K, rel=1e-6)
    assert [point["output"] for point in record["points"]] == ["a", "b"]
    references = record["trim"]["reference_v"]
    assert set(references) == {"a", "b", "c"}
    assert references["c"] == pytest.approx(detector.measure(folder_c / "detector_c.raw", "c")[3],
                                            abs=1e-12)
    assert {output: references[output] for output in ("a", "b")} == pytest.approx(OFF, abs=1e-12)


def test_missing_run_of_out_c_fails(tmp_path):
    typical = typical_run(tmp_path / "typical")
    bench = trim_bench(tmp_path / "detector_trim")
    run = run_calibrate(typical, "--trim-runs", bench, "--block-typical", bench / "ss_cold",
                        "--detector-c", tmp_path / "nowhere", "--output", tmp_path / "made.json")
    assert run.returncode == 1 and "detector_c.raw" in run.stderr
    assert not (tmp_path / "made.json").exists()
