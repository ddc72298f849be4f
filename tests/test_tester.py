import json
import math
import re
import subprocess
import sys
import tomllib

import pytest

from conftest import CASES, ROOT
from lna import MeasurementError, detector, tester

K = detector.load_calibration()
REST = 0.5243
FULL = detector.step(0.085, K)
SLOPE = -4.0
# a trim whose reference is the tone-off level of the rows below, so k stays K
TRIM = (SLOPE, {"a": REST, "b": REST})

# setting keys of a record: (en_a, en_b, det_sel)
A_ON, B_OFF, B_ON, A_OFF = (1, 0, 0), (1, 0, 1), (0, 1, 1), (0, 1, 0)


def row(setting, rise, rest=REST, tone_dbm=-30.0):
    en_a, en_b, det_sel = setting
    return {"en_a": str(en_a), "en_b": str(en_b), "det_sel": str(det_sel),
            "tone_dbm": str(tone_dbm), "tone_off_v": f"{rest:.4f}",
            "tone_on_v": f"{rest + rise:.4f}"}


def record(steps):
    return [row(setting, rise) for setting, rise in steps.items()]


def healthy(a=FULL, b=FULL):
    return {A_ON: a, B_OFF: 0.0, B_ON: b, A_OFF: 0.0}


def findings(rows, k=K, trim=TRIM):
    return {output: verdict.finding
            for output, verdict in tester.judge(rows, k, trim=trim).items()}


def test_source_amplitude():
    assert tester.source_amplitude(-30) == pytest.approx(0.02, rel=1e-12)
    assert tester.source_amplitude(-24) / tester.source_amplitude(-30) == \
        pytest.approx(10 ** (6 / 20), rel=1e-12)


@pytest.mark.parametrize("gain", [10.0, 14.2, 18.62, 22.0])
@pytest.mark.parametrize("k", [K, 1.3])
def test_known_step_gives_gain_back(gain, k):
    output = 10 ** (gain / 20) * tester.source_amplitude(-30) / 2
    rise = detector.step(output, k)
    reading = tester.read(-30, 0.4, 0.4 + rise, k)
    assert reading.resolved
    assert reading.step_v == pytest.approx(rise, rel=1e-9)
    assert reading.amplitude_v == pytest.approx(output, rel=1e-6)
    assert reading.gain_db == pytest.approx(gain, abs=0.01)

    # the same step behind a 6 dB stronger source is 6 dB less gain
    louder = tester.read(-24, 0.4, 0.4 + rise, k)
    assert louder.gain_db == pytest.approx(gain - 6, abs=0.01)


def test_committed_calibration_is_the_default():
    assert tester.read(-30, 0.5, 0.52).gain_db == tester.read(-30, 0.5, 0.52, K).gain_db


def test_limits():
    limits = tomllib.loads((ROOT / "signoff" / "lna.limits.toml").read_text())
    gain_row = next(spec for spec in limits["spec"] if spec["name"] == "gain")
    assert tester.SPEC_GAIN_DB == gain_row["min"]
    table = json.loads(tester.GUARD_BAND.read_text())
    limit = tester.load_limit()
    assert limit == table["limit_db"]
    assert limit == pytest.approx(
        14.0 + sum(term["value_db"] for term in table["terms"]), abs=1e-9)
    assert limit > 14.2025

    minimum = tester.limit_step(K)
    floor = tester.read(-30, 0.5, 0.5 + minimum - detector.RESOLUTION, K)
    assert floor.gain_db == pytest.approx(limit, abs=1e-6)
    # one digit is about 0.03 dB at the limit
    assert limit + 0.01 < tester.read(-30, 0.5, 0.5 + minimum, K).gain_db < limit + 0.05


def at_step(rise):
    rows = [{**row(key, 0.0), "tone_on_v": f"{REST + rise:.9f}"} for key in (A_ON, B_ON)]
    return rows + [row(B_OFF, 0.0), row(A_OFF, 0.0)]


def test_reading_either_side_of_the_limit():
    limit = tester.load_limit()
    output = 10 ** (limit / 20) * tester.source_amplitude(-30) / 2
    at_limit = detector.step(output, K)
    above = at_limit + detector.RESOLUTION + 0.01e-3
    below = at_limit + detector.RESOLUTION - 0.01e-3
    assert set(findings(at_step(above)).values()) == {"pass"}
    assert set(findings(at_step(below)).values()) == {"gain below limit"}
    assert tester.judge(at_step(below), K, limit - 0.1, TRIM)["a"].passed


def test_former_limit_no_longer_passes():
    # a step that passed against 14.2025 dB plus one digit
    output = 10 ** (14.3 / 20) * tester.source_amplitude(-30) / 2
    rise = detector.step(output, K)
    assert rise > tester.limit_step(K, limit_db=14.2025)
    assert set(findings(at_step(rise)).values()) == {"gain below limit"}


def guard_band_text(**change):
    table = json.loads(tester.GUARD_BAND.read_text())
    table.update(change)
    return json.dumps(table)


@pytest.mark.parametrize("text, message", [
    (None, "missing"),
    ("{", "unreadable"),
    ('{"limit_db": 15}', "unreadable"),
    (guard_band_text(limit_db="high"), "not a number"),
    (guard_band_text(limit_db=float("nan")), "not a number"),
    (guard_band_text(terms=[{"name": "detector", "value_db": None}]), "not a number"),
    (guard_band_text(terms=[{"value_db": 0.5}]), "unreadable"),
    (guard_band_text(limit_db=15.0), "not 14.0 dB plus its terms"),
    (guard_band_text(spec_gain_db=12.0), "gain row"),
    (guard_band_text(terms=[], limit_db=14.0), "plus its terms"),
    (guard_band_text(terms=[{"name": "low", "value_db": -1.0}], limit_db=13.0), "below"),
])
def test_unreadable_guard_band_fails(tmp_path, text, message):
    path = tmp_path / "guard_band.json"
    if text is not None:
        path.write_text(text)
    with pytest.raises(MeasurementError, match=message):
        tester.load_limit(path)


def test_healthy_part_passes():
    verdicts = tester.judge(record(healthy()), K, trim=TRIM)
    assert [verdict.finding for verdict in verdicts.values()] == ["pass", "pass"]
    assert all(verdict.passed for verdict in verdicts.values())
    assert verdicts["a"].enabled.gain_db == pytest.approx(
        20 * math.log10(2 * 0.085 / 0.02), abs=0.02)


@pytest.mark.parametrize("low", ["a", "b"])
def test_gain_limit_per_output(low):
    minimum = tester.limit_step(K)
    steps = {"a": minimum + 1e-6, "b": minimum + 1e-6}
    steps[low] = minimum - 1e-6
    rows = [{**row(key, 0.0), "tone_on_v": f"{REST + steps[output]:.9f}"}
            for key, output in ((A_ON, "a"), (B_ON, "b"))]
    rows += [row(B_OFF, 0.0), row(A_OFF, 0.0)]
    result = findings(rows)
    high = "b" if low == "a" else "a"
    assert result == {low: "gain below limit", high: "pass"}


def test_crossed_selection():
    steps = {A_ON: 0.0, B_OFF: FULL, B_ON: 0.0, A_OFF: FULL}
    assert findings(record(steps)) == {"a": "crossed selection",
                                       "b": "crossed selection"}


@pytest.mark.parametrize("stuck", ["a", "b"])
def test_stuck_selection(stuck):
    steps = ({A_ON: FULL, B_OFF: FULL, B_ON: 0.0, A_OFF: 0.0} if stuck == "a"
             else {A_ON: 0.0, B_OFF: 0.0, B_ON: FULL, A_OFF: FULL})
    verdicts = tester.judge(record(steps), K, trim=TRIM)
    assert {verdict.finding for verdict in verdicts.values()} == \
        {f"selection stuck on out_{stuck}"}
    assert not any(verdict.passed for verdict in verdicts.values())


@pytest.mark.parametrize("dead", ["a", "b"])
def test_dead_output(dead):
    steps = healthy(**{dead: 0.0})
    live = "b" if dead == "a" else "a"
    assert findings(record(steps)) == {dead: "dead output", live: "pass"}


def test_output_left_on_while_disabled():
    steps = healthy()
    steps[B_OFF] = FULL
    assert findings(record(steps)) == {"a": "pass", "b": "step while disabled"}


def test_one_digit_is_no_step():
    steps = healthy()
    steps[B_OFF] = detector.RESOLUTION
    steps[A_OFF] = -detector.RESOLUTION
    assert findings(record(steps)) == {"a": "pass", "b": "pass"}
    steps[A_OFF] = 2 * detector.RESOLUTION
    assert findings(record(steps))["a"] == "step while disabled"


def garble(change):
    rows = record(healthy())
    change(rows)
    return rows


GARBLED = {
    "text": lambda rows: rows[0].update(tone_on_v="0.5x"),
    "not a number": lambda rows: rows[0].update(tone_on_v="nan"),
    "infinite": lambda rows: rows[1].update(tone_off_v="inf"),
    "tone-off text": lambda rows: rows[0].update(tone_off_v="0.52o"),
    "tone-off not a number": lambda rows: rows[2].update(tone_off_v="nan"),
    "tone-off far out": lambda rows: rows[0].update(tone_off_v="1e300"),
    "tone-off missing": lambda rows: rows[2].pop("tone_off_v"),
    "empty": lambda rows: rows[2].update(tone_off_v=""),
    "falls with the tone": lambda rows: rows[0].update(
        tone_on_v=f"{REST - 2 * detector.RESOLUTION:.4f}"),
    "below the pin": lambda rows: rows[3].update(tone_off_v="-0.0100"),
    "above the pin": lambda rows: rows[0].update(tone_on_v="1.8100"),
    "missing field": lambda rows: rows[1].pop("tone_on_v"),
    "unknown field": lambda rows: rows[1].update(gain="18"),
    "missing setting": lambda rows: rows.pop(),
    "setting twice": lambda rows: rows.append(dict(rows[0])),
    "dual mode": lambda rows: rows[0].update(en_b="1"),
    "pin level": lambda rows: rows[0].update(det_sel="2"),
    "tone level": lambda rows: rows[2].update(tone_dbm="-20"),
}


@pytest.mark.parametrize("name", sorted(GARBLED))
def test_garbled_record_fails(name):
    with pytest.raises(MeasurementError):
        tester.judge(garble(GARBLED[name]), K, trim=TRIM)


def test_csv_and_json_agree(tmp_path):
    rows = tester.load_record(CASES / "tester_tt.csv")
    path = tmp_path / "record.json"
    path.write_text(json.dumps(rows))
    assert tester.judge(tester.load_record(path), K, trim=TRIM) == \
        tester.judge(rows, K, trim=TRIM)


@pytest.mark.parametrize("name, text", [
    ("missing.csv", None),
    ("empty.csv", ""),
    ("long.csv", ",".join(tester.FIELDS) + "\n1,0,0,-30,0.5,0.52,7\n"),
    ("record.json", "{"),
    ("record.json", '{"en_a": 1}'),
    ("record.txt", "1,0,0,-30,0.5,0.52\n"),
])
def test_unreadable_record_fails(tmp_path, name, text):
    path = tmp_path / name
    if text is not None:
        path.write_text(text)
    with pytest.raises(MeasurementError):
        tester.judge(tester.load_record(path), K, trim=TRIM)


def test_typical_run_record():
    # tt at 27 c with the extracted core, where the bench's true gains are
    # 19.372 dB (out_a) and 19.372 dB (out_b)
    verdicts = tester.judge(tester.load_record(CASES / "tester_tt.csv"))
    assert verdicts["a"].enabled.gain_db == pytest.approx(19.372, abs=0.05)
    assert verdicts["b"].enabled.gain_db == pytest.approx(19.372, abs=0.05)
    assert all(verdict.passed for verdict in verdicts.values())


def run_tester(path, *extra):
    return subprocess.run([sys.executable, "-m", "lna.tester", str(path), *map(str, extra)],
                          cwd=ROOT, capture_output=True, text=True, timeout=60)


def test_command(tmp_path):
    run = run_tester(CASES / "tester_tt.csv")
    assert run.returncode == 0, run.stderr
    lines = run.stdout.splitlines()
    assert lines[0].startswith("out_a: pass") and lines[1].startswith("out_b: pass")
    assert lines[-1] == "PASS"

    rows = record({A_ON: 0.0, B_OFF: FULL, B_ON: 0.0, A_OFF: FULL})
    crossed = tmp_path / "crossed.json"
    crossed.write_text(json.dumps(rows))
    run = run_tester(crossed)
    assert run.returncode == 1
    assert "crossed selection" in run.stdout and run.stdout.splitlines()[-1] == "FAIL"

    rows[0]["tone_on_v"] = "1.9"
    crossed.write_text(json.dumps(rows))
    run = run_tester(crossed)
    assert run.returncode == 2 and run.stdout == ""
    assert "outside" in run.stderr


def test_command_without_guard_band(tmp_path):
    run = run_tester(CASES / "tester_tt.csv", "--guard-band", tmp_path / "none.json",
                     "--calibration", write_calibration(tmp_path))
    assert run.returncode == 2 and run.stdout == ""
    assert "guard band none.json is missing" in run.stderr


def write_calibration(folder, trim=(SLOPE, {"a": 0.5167, "b": 0.5172})):
    path = folder / "calibration.json"
    table = {"k": K}
    if trim is not None:
        table["trim"] = {"slope_per_v": trim[0], "reference_v": trim[1]}
    path.write_text(json.dumps(table))
    return path


def shifted(a=0.0, b=0.0, rise=FULL):
    """A healthy record whose enabled tone-off levels lie off the reference."""
    rows = [row(B_OFF, 0.0), row(A_OFF, 0.0)]
    for setting, shift in ((A_ON, a), (B_ON, b)):
        rows.append({**row(setting, 0.0), "tone_off_v": f"{REST + shift:.4f}",
                     "tone_on_v": f"{REST + shift + rise:.4f}"})
    return rows


@pytest.mark.parametrize("shift", [-0.012, 0.0065])
def test_tone_off_level_moves_the_gain_by_the_law(shift):
    at_reference = tester.judge(shifted(), K, trim=TRIM)
    moved = tester.judge(shifted(b=shift), K, trim=TRIM)
    off = float(f"{REST + shift:.4f}")
    law_db = 20 * SLOPE * (off - REST) / math.log(10)

    assert moved["b"].enabled.off_v == off
    assert moved["b"].enabled.k == pytest.approx(K * math.exp(SLOPE * (off - REST)),
                                                 rel=1e-12)
    assert moved["b"].enabled.gain_db - at_reference["b"].enabled.gain_db == \
        pytest.approx(law_db, abs=1e-9)
    assert moved["a"] == at_reference["a"]
    assert moved["b"].minimum_v == tester.limit_step(moved["b"].enabled.k)


def test_disabled_settings_keep_the_typical_k():
    verdicts = tester.judge(shifted(a=0.01, b=-0.01), K, trim=TRIM)
    assert verdicts["a"].disabled.k == verdicts["b"].disabled.k == K
    assert verdicts["a"].enabled.k != K and verdicts["b"].enabled.k != K


def test_tone_off_level_decides_a_marginal_part():
    # k falls by 4 % on a part whose tone-off level is 10 mv above the
    # reference, so a step that just passes a typical part fails it
    rise = tester.limit_step(K) + 0.05e-3
    assert rise < tester.limit_step(detector.trimmed_k(K, TRIM, "a", REST + 0.01))

    def rows(shift):
        result = at_step(0.0)
        for entry in result[:2]:
            entry["tone_off_v"] = f"{REST + shift:.4f}"
            entry["tone_on_v"] = f"{REST + shift + rise:.9f}"
        return result

    assert set(findings(rows(0.0)).values()) == {"pass"}
    assert set(findings(rows(0.01)).values()) == {"gain below limit"}


@pytest.mark.parametrize("text, message", [
    (None, "missing"),
    (json.dumps({"k": K}), "trim"),
    (json.dumps({"k": K, "trim": {"slope_per_v": SLOPE, "reference_v": {"a": 0.5}}}),
     "trim"),
])
def test_command_without_trim(tmp_path, text, message):
    path = tmp_path / "calibration.json"
    if text is not None:
        path.write_text(text)
    run = run_tester(CASES / "tester_tt.csv", "--calibration", path)
    assert run.returncode == 2 and run.stdout == ""
    assert message in run.stderr


def test_command_prints_the_corrected_k(tmp_path):
    run = run_tester(CASES / "tester_tt.csv", "--calibration", write_calibration(tmp_path))
    assert run.returncode == 0, run.stderr
    lines = run.stdout.splitlines()
    assert re.fullmatch(r"out_a: pass, gain \S+ dB from a 29\.0 mV step \(at least \S+ mV\), "
                        rf"k {K:.3f} from a tone-off level of 0\.5167 V", lines[0])
    assert lines[1].endswith(f"k {K:.3f} from a tone-off level of 0.5172 V")

    trimmed = write_calibration(tmp_path, (SLOPE, {"a": 0.5067, "b": 0.5172}))
    run = run_tester(CASES / "tester_tt.csv", "--calibration", trimmed)
    expected = K * math.exp(SLOPE * (0.5167 - 0.5067))
    assert run.stdout.splitlines()[0].endswith(
        f"k {expected:.3f} from a tone-off level of 0.5167 V")
