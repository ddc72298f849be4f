import json

import numpy as np
import pytest
from scipy.special import i0

from conftest import CASES, printed_figures, run_post, write_raw
from lna import MeasurementError
from lna import detector

K = 1.35
SLOPE = -4.0
# tone-off levels of the runs that write_folder makes
OFF = {"a": 0.35, "b": 0.31}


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
    outputs = {name: 0.01 * selected for name in ("a", "b", "c")}
    outputs[output] = selected
    write_raw(path, {"time": time, "vs": source, "out_a": outputs["a"],
                     "out_b": outputs["b"], "out_c": outputs["c"],
                     "det_out": reading, "tone": tone})


def write_folder(folder, gain_a=18.0, gain_b=17.0, k_a=K, k_b=K):
    write_run(folder / "detector_a.raw", gain_a, k_a, output="a")
    write_run(folder / "detector_b.raw", gain_b, k_b, offset=0.31, output="b")
    return folder


def write_calibration(folder, k=K, slope=SLOPE, reference=OFF, block=None):
    path = folder / "calibration.json"
    trim = {"slope_per_v": slope, "reference_v": reference}
    if block is not None:
        trim["block"] = {"k": k, "reference_v": block}
    path.write_text(json.dumps({"k": k, "trim": trim}))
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
    levels = {point["output"]: point["off_level_v"] for point in record["points"]}
    assert levels == pytest.approx(OFF, abs=1e-12)


def test_calibration_centres_two_points(tmp_path):
    folder = write_folder(tmp_path, k_a=1.2, k_b=1.5)
    record = detector.calibrate(folder)
    assert record["k"] == pytest.approx(np.sqrt(1.2 * 1.5), rel=1e-6)
    result = detector.figures(folder, write_calibration(tmp_path, record["k"]))
    error_a = result["gain_pred_a_db"] - result["gain_true_a_db"]
    error_b = result["gain_pred_b_db"] - result["gain_true_b_db"]
    assert error_a == pytest.approx(-error_b, abs=1e-4)


@pytest.mark.parametrize("text", [None, "", "{}", '{"k": "x"}', '{"k": -1}',
                                  '{"k": NaN}'])
def test_bad_calibration_fails(tmp_path, text):
    path = tmp_path / "calibration.json"
    if text is not None:
        path.write_text(text)
    with pytest.raises(MeasurementError, match="calibration"):
        detector.figures(write_folder(tmp_path), path)


def trim_text(**change):
    trim = {"slope_per_v": SLOPE, "reference_v": dict(OFF)}
    trim.update(change)
    return json.dumps({"k": K, "trim": trim})


@pytest.mark.parametrize("text", [
    json.dumps({"k": K}),
    json.dumps({"k": K, "trim": "steep"}),
    json.dumps({"k": K, "trim": {"reference_v": OFF}}),
    trim_text(slope_per_v="-4"),
    trim_text(slope_per_v=True),
    trim_text(slope_per_v=None),
    trim_text(slope_per_v=float("nan")),
    trim_text(reference_v={"a": 0.35}),
    trim_text(reference_v={"a": 0.35, "b": float("inf")}),
    trim_text(reference_v=[0.35, 0.31]),
])
def test_bad_trim_fails(tmp_path, text):
    path = tmp_path / "calibration.json"
    path.write_text(text)
    assert detector.load_calibration(path) == K
    with pytest.raises(MeasurementError, match="trim"):
        detector.load_trim(path)
    with pytest.raises(MeasurementError, match="trim"):
        detector.figures(write_folder(tmp_path), path)


def test_trim_reads_back(tmp_path):
    path = write_calibration(tmp_path, reference={"a": 0.5, "b": 0.6})
    assert detector.load_trim(path) == (SLOPE, {"a": 0.5, "b": 0.6})


def test_trimmed_k_follows_the_law():
    trim = (SLOPE, {"a": 0.52, "b": 0.53})
    assert detector.trimmed_k(K, trim, "a", 0.52) == K
    assert detector.trimmed_k(K, trim, "b", 0.54) == pytest.approx(
        K * np.exp(SLOPE * 0.01), rel=1e-12)


def test_tone_off_level_of_each_run(tmp_path):
    folder = write_folder(tmp_path)
    for output, name in detector.RUNS.items():
        reading, _, _, off_level = detector.measure(folder / name, output)
        assert off_level == pytest.approx(OFF[output], abs=1e-12)
    result = detector.figures(folder, write_calibration(tmp_path))
    assert result["off_level_a_v"] == pytest.approx(0.35, abs=1e-12)
    assert result["off_level_b_v"] == pytest.approx(0.31, abs=1e-12)


def test_trimmed_equals_untrimmed_at_the_reference(tmp_path):
    folder = write_folder(tmp_path, k_a=1.2 * K, k_b=K / 1.1)
    result = detector.figures(folder, write_calibration(tmp_path))
    for output in ("a", "b"):
        assert result[f"gain_pred_trimmed_{output}_db"] == pytest.approx(
            result[f"gain_pred_{output}_db"], abs=1e-9)
    assert result["gain_error_trimmed_db"] == pytest.approx(
        result["gain_error_db"], abs=1e-9)
    assert result["gain_error_trimmed_high_db"] == pytest.approx(
        result["gain_error_high_db"], abs=1e-9)


def test_trim_moves_the_prediction_by_the_law(tmp_path):
    # the reference of out_b lies 20 mv above its run, so its k drops
    folder = write_folder(tmp_path)
    reference = {"a": OFF["a"], "b": OFF["b"] + 0.02}
    result = detector.figures(folder, write_calibration(tmp_path, reference=reference))
    moved = 20 * SLOPE * -0.02 / np.log(10)
    assert result["gain_pred_trimmed_a_db"] == pytest.approx(
        result["gain_pred_a_db"], abs=1e-9)
    assert result["gain_pred_trimmed_b_db"] - result["gain_pred_b_db"] == \
        pytest.approx(moved, abs=1e-9)
    assert result["gain_error_trimmed_high_db"] == pytest.approx(
        result["gain_pred_trimmed_b_db"] - result["gain_true_b_db"], abs=1e-12)
    assert result["gain_error_trimmed_db"] == pytest.approx(abs(moved), abs=1e-3)


def test_trim_corrects_a_part_whose_k_follows_its_tone_off_level(tmp_path):
    # a part whose k sits on the law at its own tone-off level reads exactly
    reference = {"a": 0.33, "b": 0.30}
    parts = {output: K * np.exp(SLOPE * (OFF[output] - reference[output]))
             for output in OFF}
    folder = write_folder(tmp_path, k_a=parts["a"], k_b=parts["b"])
    result = detector.figures(folder, write_calibration(tmp_path, reference=reference))
    assert result["gain_error_db"] > 0.5
    assert result["gain_error_trimmed_db"] < 1e-3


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


def write_folder_c(folder, gain=16.5, k=K, moves=1.0):
    write_run(folder / "detector_c.raw", gain, k, offset=0.33, output="c", moves=moves)
    return folder


def test_out_c_on_the_calibration_of_a_and_b(tmp_path):
    result = detector.figures_c(write_folder_c(tmp_path), write_calibration(tmp_path))
    assert list(result) == ["gain_error_db", "gain_error_high_db", "det_step_c_mv",
                            "off_level_c_v", "gain_true_c_db", "gain_pred_c_db"]
    assert result["gain_true_c_db"] == pytest.approx(16.5, abs=1e-4)
    assert result["off_level_c_v"] == pytest.approx(0.33, abs=1e-12)
    assert result["gain_error_db"] < 1e-3
    expected_step = detector.step(10 ** (16.5 / 20) * 0.01, K) * 1e3
    assert result["det_step_c_mv"] == pytest.approx(expected_step, rel=1e-5)


def test_out_c_error_keeps_its_sign(tmp_path):
    folder = write_folder_c(tmp_path, k=1.25 * K)
    result = detector.figures_c(folder, write_calibration(tmp_path))
    assert result["gain_error_db"] == pytest.approx(20 * np.log10(1.25), abs=0.02)
    assert result["gain_error_high_db"] == pytest.approx(-result["gain_error_db"], abs=1e-12)


def test_out_c_needs_no_trim(tmp_path):
    # the calibration has neither a trim nor a reference for out_c
    path = tmp_path / "calibration.json"
    path.write_text(json.dumps({"k": K}))
    result = detector.figures_c(write_folder_c(tmp_path), path)
    assert result["gain_error_db"] < 1e-3
    with pytest.raises(MeasurementError, match="trim"):
        detector.figures(write_folder(tmp_path), path)


def test_out_c_that_does_not_move_predicts_far_too_low(tmp_path):
    folder = write_folder_c(tmp_path, moves=0.0)
    result = detector.figures_c(folder, write_calibration(tmp_path))
    assert result["gain_pred_c_db"] < result["gain_true_c_db"] - 10


def test_out_c_reads_its_own_run_and_output(tmp_path):
    folder = write_folder(tmp_path)
    with pytest.raises((MeasurementError, OSError)):
        detector.figures_c(folder, write_calibration(tmp_path))

    # a run with the tone on out_b gives out_c only a 40 dB weaker copy
    write_run(folder / "detector_c.raw", 16.5, output="b")
    result = detector.figures_c(folder, write_calibration(tmp_path))
    assert result["gain_true_c_db"] == pytest.approx(16.5 - 40, abs=1e-3)
    assert result["gain_error_db"] == pytest.approx(40, abs=1e-3)


def test_cli_fails_without_input(tmp_path):
    run = run_post("detector", tmp_path)
    assert run.returncode != 0 and printed_figures(run.stdout) == {}


TAGS = (40, 80, 120)
BLOCK_OFF = {"a": 0.5307, "b": 0.5322}


def block_lines(k=None, off=None, tags=TAGS):
    """Lines of a detector block run.log, the steps exactly on the law."""
    k = k or {"a": K, "b": K}
    off = off or BLOCK_OFF
    lines = ["Circuit: * run at tt, 1.8 v, 27 c",
             "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000",
             "No. of Data Rows : 1"]
    for output in ("a", "b"):
        lines.append(f"off_reading_{output}_v = {off[output]}")
        for tag in tags:
            true = 0.99e-3 * tag
            lines.append(f"amplitude_{output}_{tag}mv = {true * 1e3}")
            lines.append(f"step_{output}_{tag}mv = {detector.step(true, k[output]) * 1e3}")
        lines.append(f"law_{output}_80mv = 17.6522")
    return lines + ["checks_failed = 0", "ngspice-45 done"]


def write_log(folder, lines):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.log").write_text("\n".join(lines) + "\n")
    return folder


def block_calibration(folder, reference=BLOCK_OFF):
    # the amplifier's references lie apart from the block's, which the block figures must not use
    return write_calibration(folder, reference={"a": 0.1, "b": 0.2}, block=reference)


def test_block_figures_without_block_reference_fail(tmp_path):
    folder = write_log(tmp_path / "run", block_lines())
    with pytest.raises(MeasurementError):
        detector.block_figures(folder, write_calibration(tmp_path, reference=BLOCK_OFF))


def test_block_figures_on_the_law(tmp_path):
    folder = write_log(tmp_path / "run", block_lines())
    calibration = block_calibration(tmp_path)
    result = detector.block_figures(folder, calibration)
    assert list(result) == ["block_error_db", "block_error_high_db",
                            "block_error_trimmed_db", "block_error_trimmed_high_db",
                            "k_true_a", "k_true_b", "off_level_a_v", "off_level_b_v"]
    assert result["block_error_db"] < 1e-9
    assert result["block_error_trimmed_db"] < 1e-9
    assert result["k_true_a"] == pytest.approx(K, rel=1e-9)
    assert result["off_level_b_v"] == BLOCK_OFF["b"]


def test_block_error_over_every_tag(tmp_path):
    # k 10 % low reads every amplitude 10 % low, out_b carries the trim
    folder = write_log(tmp_path / "run", block_lines(k={"a": K, "b": K / 1.1}))
    reference = {"a": BLOCK_OFF["a"], "b": BLOCK_OFF["b"] - 0.01}
    result = detector.block_figures(folder, block_calibration(tmp_path, reference))
    assert result["block_error_db"] == pytest.approx(20 * np.log10(1.1), abs=1e-9)
    assert result["block_error_high_db"] == pytest.approx(20 * np.log10(1.1), abs=1e-9)
    trimmed = 20 * np.log10(1.1) + 20 * SLOPE * 0.01 / np.log(10)
    assert result["block_error_trimmed_high_db"] == pytest.approx(trimmed, abs=1e-9)
    assert result["block_error_trimmed_db"] == pytest.approx(abs(trimmed), abs=1e-9)
    assert result["k_true_b"] == pytest.approx(K / 1.1, rel=1e-9)


def test_block_error_takes_the_worst_tag(tmp_path):
    lines = block_lines()
    index = lines.index(next(line for line in lines if line.startswith("step_a_120mv")))
    true = 0.99e-3 * 120
    lines[index] = f"step_a_120mv = {detector.step(true, K * 1.05) * 1e3}"
    folder = write_log(tmp_path / "run", lines)
    result = detector.block_figures(folder, block_calibration(tmp_path))
    # the larger k reads out_a low at 120 mv, every other tag on the law
    assert result["block_error_db"] == pytest.approx(20 * np.log10(1.05), abs=1e-9)
    assert result["block_error_high_db"] == pytest.approx(0.0, abs=1e-9)
    assert result["k_true_a"] == pytest.approx(K, rel=1e-9)


def test_trim_bench_prints_only_80mv(tmp_path):
    folder = write_log(tmp_path / "run", block_lines(tags=(80,)))
    result = detector.block_figures(folder, block_calibration(tmp_path))
    assert result["block_error_db"] < 1e-9
    assert result["k_true_b"] == pytest.approx(K, rel=1e-9)


def test_committed_block_run(tmp_path):
    # detector_block at tt, as printed by ngspice with its chatter
    folder = CASES / "trim" / "detector_block_tt"
    calibration = write_calibration(tmp_path, k=1.669036,
                                    reference={"a": 0.527, "b": 0.5286},
                                    block={"a": 0.527, "b": 0.5286})
    result = detector.block_figures(folder, calibration)
    assert result["k_true_a"] == pytest.approx(
        detector.solve_k(17.6522e-3, 79.4024e-3), rel=1e-12)
    assert result["off_level_a_v"] == result["off_level_b_v"] == 0.53074
    printed = {40: (4.8671, 39.701), 80: (17.6522, 79.4024), 120: (36.3444, 119.105)}
    errors = [20 * np.log10(detector.amplitude(reading * 1e-3, 1.669036) / (true * 1e-3))
              for reading, true in printed.values()]
    assert result["block_error_db"] == pytest.approx(max(map(abs, errors)), abs=1e-12)
    assert result["block_error_high_db"] == pytest.approx(max(errors), abs=1e-12)


def same_text(lines, start, new):
    return [new if line.startswith(start) else line for line in lines]


BROKEN_LOGS = {
    "no off reading": lambda lines: [line for line in lines
                                     if not line.startswith("off_reading_b_v")],
    "no 80mv step": lambda lines: [line for line in lines
                                   if not line.startswith("step_a_80mv")],
    "no 80mv amplitude": lambda lines: [line for line in lines
                                        if not line.startswith("amplitude_b_80mv")],
    "half a 40mv pair": lambda lines: [line for line in lines
                                       if not line.startswith("amplitude_a_40mv")],
    "tags differ": lambda lines: [line for line in lines
                                  if not line.startswith(("step_b_120mv",
                                                          "amplitude_b_120mv"))],
    "printed twice": lambda lines: lines + ["off_reading_a_v = 0.5401"],
    "text": lambda lines: same_text(lines, "step_b_80mv", "step_b_80mv = 17.6x"),
    "empty": lambda lines: same_text(lines, "amplitude_a_80mv", "amplitude_a_80mv = "),
    "not a number": lambda lines: same_text(lines, "off_reading_a_v",
                                            "off_reading_a_v = nan"),
    "no step": lambda lines: same_text(lines, "step_a_40mv", "step_a_40mv = 0"),
    "falling step": lambda lines: same_text(lines, "step_b_80mv", "step_b_80mv = -1.2"),
    "empty log": lambda lines: [],
}


@pytest.mark.parametrize("name", sorted(BROKEN_LOGS))
def test_broken_block_log_fails(tmp_path, name):
    folder = write_log(tmp_path / "run", BROKEN_LOGS[name](block_lines()))
    with pytest.raises(MeasurementError):
        detector.block_figures(folder, block_calibration(tmp_path))


def test_same_value_printed_twice_is_read(tmp_path):
    lines = block_lines()
    folder = write_log(tmp_path / "run", lines + [line for line in lines
                                                  if line.startswith("step_a_80mv")])
    result = detector.block_figures(folder, block_calibration(tmp_path))
    assert result["block_error_db"] < 1e-9


def test_block_log_is_required(tmp_path):
    with pytest.raises(MeasurementError, match="missing"):
        detector.block_figures(tmp_path, block_calibration(tmp_path))


@pytest.mark.parametrize("bench", ["detector_block", "detector_trim"])
def test_block_benches_are_posted(tmp_path, bench):
    run = run_post(bench, write_log(tmp_path, []))
    assert run.returncode == 1 and printed_figures(run.stdout) == {}
    assert "invalid choice" not in run.stderr


def test_trimmed_k_out_of_reach_fails():
    with pytest.raises(MeasurementError, match="trimmed k"):
        detector.trimmed_k(K, (1e4, {"a": 0.5, "b": 0.5}), "a", 0.6)
    with pytest.raises(MeasurementError, match="trimmed k"):
        detector.trimmed_k(K, (1e4, {"a": 0.5, "b": 0.5}), "b", 0.4)
