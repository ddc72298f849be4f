import json
import subprocess
import sys

import numpy as np
import pytest
from scipy.special import i0

from conftest import ROOT, printed_figures, run_post, write_raw
from lna import MeasurementError
from lna import detector

K = 1.35


def test_thermal_voltage():
    assert detector.VT == pytest.approx(25.865e-3, rel=1e-4)


@pytest.mark.parametrize("amplitude", [1e-4, 3e-3, 0.05, 0.3, 2.0, 40.0])
@pytest.mark.parametrize("k", [0.8, 1.35, 3.0])
def test_law_round_trip(amplitude, k):
    reading = detector.step(amplitude, k)
    assert detector.amplitude(reading, k) == pytest.approx(amplitude, rel=1e-9)
    assert detector.solve_k(reading, amplitude) == pytest.approx(k, rel=1e-9)


def test_law_against_plain_bessel():
    amplitude = 0.08
    expected = detector.VT * np.log(i0(amplitude / (K * detector.VT)))
    assert detector.step(amplitude, K) == pytest.approx(expected, rel=1e-12)


def test_negative_step_has_no_solution():
    with pytest.raises(MeasurementError):
        detector.amplitude(-1e-3, K)


def write_run(path, gain_db, k=K, offset=0.35, output="a", tone_at=40e-9, moves=1.0):
    time = np.arange(0, 90e-9, 2e-12)
    tone = np.clip((time - tone_at) / 100e-12 + 0.5, 0, 1)
    source = 0.02 * np.sin(2 * np.pi * 900e6 * time) * tone
    selected = 10 ** (gain_db / 20) * source / 2
    rise = moves * detector.step(10 ** (gain_db / 20) * 0.01, k)
    reading = offset + rise * (1 - np.exp(-np.clip(time - tone_at, 0, None) / 1.5e-9))
    reading = reading + 1e-3 * np.sin(2 * np.pi * 900e6 * time) * (time > tone_at)
    outputs = {"a": selected, "b": selected}
    outputs["b" if output == "a" else "a"] = 0.01 * selected
    write_raw(path, {"time": time, "vs": source, "out_a": outputs["a"],
                     "out_b": outputs["b"], "det_out": reading, "tone": tone})


def write_folder(folder, gain_a=18.0, gain_b=17.0, k_a=K, k_b=K):
    write_run(folder / "detector_a.raw", gain_a, k_a, output="a")
    write_run(folder / "detector_b.raw", gain_b, k_b, offset=0.31, output="b")
    return folder


def write_calibration(folder, k=K):
    path = folder / "calibration.json"
    path.write_text(json.dumps({"k": k}))
    return path


def test_prediction_matches_with_the_true_constant(tmp_path):
    result = detector.figures(write_folder(tmp_path), write_calibration(tmp_path))
    assert result["gain_true_a_db"] == pytest.approx(18.0, abs=1e-4)
    assert result["gain_true_b_db"] == pytest.approx(17.0, abs=1e-4)
    assert result["gain_error_db"] < 1e-3
    expected_step = detector.step(10 ** (18 / 20) * 0.01, K) * 1e3
    assert result["det_step_a_mv"] == pytest.approx(expected_step, rel=1e-5)


def test_wrong_constant_shows_as_error(tmp_path):
    result = detector.figures(write_folder(tmp_path), write_calibration(tmp_path, 1.2 * K))
    assert result["gain_pred_a_db"] > result["gain_true_a_db"]
    assert 0.5 < result["gain_error_db"] < 20 * np.log10(1.2) + 0.01


@pytest.mark.parametrize("worse", ["a", "b"])
def test_worst_file_either_order(tmp_path, worse):
    factors = {"a": K, "b": K}
    factors[worse] = 1.25 * K
    folder = write_folder(tmp_path, k_a=factors["a"], k_b=factors["b"])
    result = detector.figures(folder, write_calibration(tmp_path))
    errors = {name: abs(result[f"gain_pred_{name}_db"] - result[f"gain_true_{name}_db"])
              for name in ("a", "b")}
    assert result["gain_error_db"] == errors[worse]
    assert errors[worse] == pytest.approx(20 * np.log10(1.25), abs=0.02)


@pytest.mark.parametrize("high", ["a", "b"])
def test_signed_error_keeps_the_high_reading(tmp_path, high):
    # one output reads 1.94 dB low, the other 0.83 dB high
    factors = {"a": 1.25 * K, "b": 1.25 * K}
    factors[high] = K / 1.1
    folder = write_folder(tmp_path, k_a=factors["a"], k_b=factors["b"])
    result = detector.figures(folder, write_calibration(tmp_path))
    assert result["gain_error_high_db"] == pytest.approx(20 * np.log10(1.1), abs=0.02)
    assert result["gain_error_db"] == pytest.approx(20 * np.log10(1.25), abs=0.02)
    assert result["gain_error_high_db"] == pytest.approx(
        result[f"gain_pred_{high}_db"] - result[f"gain_true_{high}_db"], abs=1e-12)


def test_signed_error_of_a_low_reading_is_negative(tmp_path):
    folder = write_folder(tmp_path, k_a=1.25 * K, k_b=1.25 * K)
    result = detector.figures(folder, write_calibration(tmp_path))
    assert result["gain_error_high_db"] == pytest.approx(-20 * np.log10(1.25), abs=0.02)


@pytest.mark.parametrize("moves", [0.0, -0.02])
def test_reading_that_does_not_move_predicts_far_too_low(tmp_path, moves):
    folder = write_folder(tmp_path)
    write_run(folder / "detector_a.raw", 18.0, output="a", moves=moves)
    result = detector.figures(folder, write_calibration(tmp_path))
    assert np.isfinite(result["gain_error_db"])
    assert result["gain_pred_a_db"] < result["gain_true_a_db"] - 10
    assert result["gain_error_db"] > 10


def test_calibration_solves_k_exactly(tmp_path):
    record = detector.calibrate(write_folder(tmp_path))
    assert record["k"] == pytest.approx(K, rel=1e-6)
    assert record["corner"] == "tt"
    assert "generated" in record["note"]


def test_calibration_centres_two_points(tmp_path):
    folder = write_folder(tmp_path, k_a=1.2, k_b=1.5)
    record = detector.calibrate(folder)
    assert record["k"] == pytest.approx(np.sqrt(1.2 * 1.5), rel=1e-6)
    result = detector.figures(folder, write_calibration(tmp_path, record["k"]))
    error_a = result["gain_pred_a_db"] - result["gain_true_a_db"]
    error_b = result["gain_pred_b_db"] - result["gain_true_b_db"]
    assert error_a == pytest.approx(-error_b, abs=1e-4)


def test_calibrate_command(tmp_path):
    folder = write_folder(tmp_path)
    output = tmp_path / "made.json"
    run = subprocess.run([sys.executable, "-m", "lna.calibrate", str(folder),
                          "--output", str(output)], cwd=ROOT,
                         capture_output=True, text=True, timeout=60)
    assert run.returncode == 0, run.stderr
    record = json.loads(output.read_text())
    assert record["made_by"] == "python3 -m lna.calibrate"
    assert record["k"] == pytest.approx(K, rel=1e-6)
    assert detector.load_calibration(output) == record["k"]

    (folder / "detector_b.raw").unlink()
    run = subprocess.run([sys.executable, "-m", "lna.calibrate", str(folder),
                          "--output", str(tmp_path / "other.json")], cwd=ROOT,
                         capture_output=True, text=True, timeout=60)
    assert run.returncode != 0 and not (tmp_path / "other.json").exists()


@pytest.mark.parametrize("text", [None, "", "{}", '{"k": "x"}', '{"k": -1}',
                                  '{"k": NaN}'])
def test_bad_calibration_fails(tmp_path, text):
    path = tmp_path / "calibration.json"
    if text is not None:
        path.write_text(text)
    with pytest.raises(MeasurementError, match="calibration"):
        detector.figures(write_folder(tmp_path), path)


def test_tone_must_start_off_and_stay_on(tmp_path):
    folder = write_folder(tmp_path)
    write_run(folder / "detector_a.raw", 18.0, tone_at=75e-9)
    with pytest.raises(MeasurementError, match="20 ns of tone"):
        detector.figures(folder, write_calibration(tmp_path))
    write_run(folder / "detector_a.raw", 18.0, tone_at=-1e-9)
    with pytest.raises(MeasurementError, match="start off"):
        detector.figures(folder, write_calibration(tmp_path))


def test_tone_off_window_from_the_first_point(tmp_path):
    # the bench switches the tone on over 20 to 20.01 ns and reads from t = 0
    folder = write_folder(tmp_path)
    write_run(folder / "detector_a.raw", 18.0, tone_at=20.005e-9)
    result = detector.figures(folder, write_calibration(tmp_path))
    assert result["gain_true_a_db"] == pytest.approx(18.0, abs=1e-4)
    assert result["gain_error_db"] < 1e-3
    write_run(folder / "detector_a.raw", 18.0, tone_at=19.5e-9)
    with pytest.raises(MeasurementError, match="20 ns before the tone"):
        detector.figures(folder, write_calibration(tmp_path))


def test_cli_fails_without_input(tmp_path):
    run = run_post("detector", tmp_path)
    assert run.returncode != 0 and printed_figures(run.stdout) == {}
