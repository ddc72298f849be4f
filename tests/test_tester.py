import json
import math
import re
import subprocess
import sys
import tomllib

import pytest

from conftest import CASES, ROOT
from lna import MeasurementError, detector, tester, tester_record

K = detector.load_calibration()
REST = 0.5243
# det_out with no follower biased, the hold node pulled to vss by its sink
LOW = 0.0
FULL = detector.step(0.085, K)
SLOPE = -4.0
# a trim whose reference is the tone-off level of the rows below, so k stays K
TRIM = (SLOPE, {"a": REST, "b": REST, "c": REST})

# setting keys of a record: (en_a, en_b, en_c, det_sel1, det_sel0)
A_ON, B_ON, C_ON = (1, 0, 0, 0, 0), (0, 1, 0, 0, 1), (0, 0, 1, 1, 0)
# each code read with its own output disabled and the two others enabled
A_OFF, B_OFF, C_OFF = (0, 1, 1, 0, 0), (1, 0, 1, 0, 1), (1, 1, 0, 1, 0)
UNUSED = (1, 1, 1, 1, 1)
SETTINGS = (A_ON, B_ON, C_ON, B_OFF, C_OFF, A_OFF, UNUSED)
HEALTHY = {(0, 0): "a", (0, 1): "b", (1, 0): "c", (1, 1): ""}


def row(setting, rise, rest=REST, tone_dbm=-30.0):
    values = dict(zip(tester.PINS, map(str, setting)))
    return {**values, "tone_dbm": str(tone_dbm), "tone_off_v": f"{rest:.4f}",
            "tone_on_v": f"{rest + rise:.4f}"}


def part(selection=HEALTHY, dead="", left_on=""):
    """Record of a part whose codes bias the followers of selection.

    dead outputs carry no tone, and left_on outputs keep theirs while
    disabled. Every live output gives the full step.
    """
    rows = []
    for setting in SETTINGS:
        enabled = {output for output, pin in zip("abc", setting) if pin}
        biased = selection[setting[3:]]
        live = [output for output in biased if output not in dead
                and (output in enabled or output in left_on)]
        rows.append(row(setting, FULL if live else 0.0, REST if biased else LOW))
    return rows


def findings(rows, k=K, trim=TRIM):
    return {output: verdict.finding
            for output, verdict in tester.judge(rows, k, trim=trim).items()}


def crossed(first, second):
    swap = {first: second, second: first}
    return {code: "".join(swap.get(name, name) for name in outputs)
            for code, outputs in HEALTHY.items()}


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
    rows = part()
    for entry in rows[:3]:
        entry["tone_on_v"] = f"{REST + rise:.9f}"
    return rows


def test_reading_either_side_of_the_limit():
    limit = tester.load_limit()
    output = 10 ** (limit / 20) * tester.source_amplitude(-30) / 2
    at_limit = detector.step(output, K)
    above = at_limit + detector.RESOLUTION + 0.01e-3
    below = at_limit + detector.RESOLUTION - 0.01e-3
    assert set(findings(at_step(above)).values()) == {"pass"}
    assert set(findings(at_step(below)).values()) == {"gain below limit"}
    assert tester.judge(at_step(below), K, limit - 0.1, TRIM)["c"].passed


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
    verdicts = tester.judge(part(), K, trim=TRIM)
    assert [verdict.finding for verdict in verdicts.values()] == ["pass"] * 3
    assert all(verdict.passed for verdict in verdicts.values())
    assert verdicts["c"].enabled.gain_db == pytest.approx(
        20 * math.log10(2 * 0.085 / 0.02), abs=0.02)
    assert not any(verdict.disabled.resolved for verdict in verdicts.values())


@pytest.mark.parametrize("low", ["a", "b", "c"])
def test_gain_limit_per_output(low):
    minimum = tester.limit_step(K)
    steps = {output: minimum + 1e-6 for output in "abc"}
    steps[low] = minimum - 1e-6
    rows = part()
    for entry, output in zip(rows, "abc"):
        entry["tone_on_v"] = f"{REST + steps[output]:.9f}"
    expected = {output: "pass" for output in "abc"} | {low: "gain below limit"}
    assert findings(rows) == expected


def stuck(name, value):
    bit = {"det_sel1": 0, "det_sel0": 1}[name]
    return {code: HEALTHY[code[:bit] + (value,) + code[bit + 1:]] for code in HEALTHY}


@pytest.mark.parametrize("selection, finding", [
    (crossed("b", "c"), "selection of out_b and out_c crossed"),
    (crossed("a", "b"), "selection of out_a and out_b crossed"),
    (crossed("a", "c"), "selection of out_a and out_c crossed"),
    (stuck("det_sel0", 0), "det_sel0 stuck at 0"),
    (stuck("det_sel0", 1), "det_sel0 stuck at 1"),
    (stuck("det_sel1", 0), "det_sel1 stuck at 0"),
    (stuck("det_sel1", 1), "det_sel1 stuck at 1"),
])
def test_selection_fault(selection, finding):
    verdicts = tester.judge(part(selection), K, trim=TRIM)
    assert {verdict.finding for verdict in verdicts.values()} == {finding}
    assert not any(verdict.passed for verdict in verdicts.values())


def test_crossed_selection_of_b_and_c_reads_like_this():
    # out_b's code reads out_c and the other way round, so b and c show no
    # step when selected alone, and both codes show a step with the others enabled
    rows = {tuple(int(entry[name]) for name in tester.PINS): entry
            for entry in part(crossed("b", "c"))}
    rises = {setting: float(rows[setting]["tone_on_v"]) - float(rows[setting]["tone_off_v"])
             for setting in SETTINGS}
    assert [setting for setting, rise in rises.items() if rise > 0] == [A_ON, B_OFF, C_OFF]


@pytest.mark.parametrize("biased", ["b", "c", "bc", "ab", "abc"])
def test_step_at_the_unused_code(biased):
    # an OR in the decoder that biases followers at code 11
    selection = HEALTHY | {(1, 1): biased}
    assert set(findings(part(selection)).values()) == {"step at the unused code"}


def test_unused_code_reads_low_with_every_output_enabled():
    rows = part()
    assert rows[-1]["tone_off_v"] == rows[-1]["tone_on_v"] == f"{LOW:.4f}"
    assert set(findings(rows).values()) == {"pass"}


@pytest.mark.parametrize("dead", ["a", "b", "c"])
def test_dead_output(dead):
    expected = {output: "pass" for output in "abc"} | {dead: "dead output"}
    assert findings(part(dead=dead)) == expected


def test_two_dead_outputs_are_not_a_stuck_select_bit():
    # with each code read beside the two other outputs, det_sel0 stuck at 1
    # shows a step at out_a's code, which two dead outputs cannot give
    assert findings(part(dead="ac")) == {"a": "dead output", "b": "pass", "c": "dead output"}
    assert set(findings(part(stuck("det_sel0", 1))).values()) == {"det_sel0 stuck at 1"}


@pytest.mark.parametrize("code, extra", [((0, 0), "b"), ((0, 0), "c"), ((0, 1), "a"),
                                          ((0, 1), "c"), ((1, 0), "a"), ((1, 0), "b")])
def test_code_that_biases_two_followers_fails(code, extra):
    # a stuck-at-1 inside a decode gate: the code biases its own follower and one more
    selection = HEALTHY | {code: HEALTHY[code] + extra}
    result = findings(part(selection))
    assert result[HEALTHY[code]] == "step while disabled"
    assert result[extra] == "pass"


@pytest.mark.parametrize("left_on", ["a", "b", "c"])
def test_output_left_on_while_disabled(left_on):
    expected = {output: "pass" for output in "abc"} | {left_on: "step while disabled"}
    assert findings(part(left_on=left_on)) == expected


def test_step_only_while_disabled():
    # a reversed rotation of the codes reads every output only while disabled
    rotated = {(0, 0): "c", (0, 1): "a", (1, 0): "b", (1, 1): ""}
    assert set(findings(part(rotated)).values()) == {"step only while disabled"}


def test_every_selection_fault_is_told_apart():
    healthy = tester.steps_of(tester.SELECTION)
    assert healthy == (True,) * 3 + (False,) * 4
    patterns = list(tester.SELECTION_FAULTS)
    assert len(set(patterns)) == len(patterns) == 7
    assert healthy not in patterns

    # a dead output or one left on while disabled is no selection fault
    for output in "abc":
        for rows in (part(dead=output), part(left_on=output)):
            steps = tuple(float(entry["tone_on_v"]) > float(entry["tone_off_v"])
                          for entry in rows)
            assert steps not in tester.SELECTION_FAULTS


def test_one_digit_is_no_step():
    rows = part()
    rows[3]["tone_on_v"] = f"{REST + detector.RESOLUTION:.4f}"
    rows[5]["tone_on_v"] = f"{REST - detector.RESOLUTION:.4f}"
    rows[6]["tone_on_v"] = f"{LOW + detector.RESOLUTION:.4f}"
    assert set(findings(rows).values()) == {"pass"}
    rows[5]["tone_on_v"] = f"{REST + 2 * detector.RESOLUTION:.4f}"
    assert findings(rows)["a"] == "step while disabled"
    rows[5]["tone_on_v"] = f"{REST:.4f}"
    rows[6]["tone_on_v"] = f"{LOW + 2 * detector.RESOLUTION:.4f}"
    assert set(findings(rows).values()) == {"step at the unused code"}


def garble(change):
    rows = part()
    change(rows)
    return rows


GARBLED = {
    "text": lambda rows: rows[0].update(tone_on_v="0.5x"),
    "not a number": lambda rows: rows[0].update(tone_on_v="nan"),
    "infinite": lambda rows: rows[1].update(tone_off_v="inf"),
    "tone-off text": lambda rows: rows[2].update(tone_off_v="0.52o"),
    "tone-off not a number": lambda rows: rows[2].update(tone_off_v="nan"),
    "tone-off far out": lambda rows: rows[0].update(tone_off_v="1e300"),
    "tone-off missing": lambda rows: rows[2].pop("tone_off_v"),
    "empty": lambda rows: rows[4].update(tone_off_v=""),
    "pin empty": lambda rows: rows[4].update(det_sel1=""),
    "falls with the tone": lambda rows: rows[0].update(
        tone_on_v=f"{REST - 2 * detector.RESOLUTION:.4f}"),
    "below the pin": lambda rows: rows[6].update(tone_off_v="-0.0100"),
    "above the pin": lambda rows: rows[2].update(tone_on_v="1.8100"),
    "missing field": lambda rows: rows[1].pop("tone_on_v"),
    "old field": lambda rows: rows[1].update(det_sel="0"),
    "unknown field": lambda rows: rows[1].update(gain="18"),
    "missing setting": lambda rows: rows.pop(),
    "missing unused code": lambda rows: rows.pop(6),
    "setting twice": lambda rows: rows.append(dict(rows[0])),
    "setting twice in place of another": lambda rows: rows.__setitem__(4, dict(rows[1])),
    "dual mode": lambda rows: rows[0].update(en_b="1"),
    "unused code with one output": lambda rows: rows[6].update(en_a="0"),
    "pin level": lambda rows: rows[0].update(det_sel0="2"),
    "pin as a word": lambda rows: rows[3].update(en_a="high"),
    "tone level": lambda rows: rows[2].update(tone_dbm="-20"),
    "not a row": lambda rows: rows.__setitem__(0, ["1", "0", "0"]),
}


@pytest.mark.parametrize("name", sorted(GARBLED))
def test_garbled_record_fails(name):
    with pytest.raises(MeasurementError):
        tester.judge(garble(GARBLED[name]), K, trim=TRIM)


@pytest.mark.parametrize("name, message", [
    ("missing setting", r"lacks the settings \[\(1, 1, 1, 1, 1\)\]"),
    ("setting twice", r"row 8: setting \(1, 0, 0, 0, 0\) is read twice"),
    ("text", r"row 1: tone_on_v is '0.5x', not a number"),
])
def test_garbled_record_names_its_fault(name, message):
    with pytest.raises(MeasurementError, match=message):
        tester.judge(garble(GARBLED[name]), K, trim=TRIM)


def test_trim_without_a_reference_of_c_fails():
    with pytest.raises(MeasurementError, match="no tone-off reference for out_c"):
        tester.judge(part(), K, trim=(SLOPE, {"a": REST, "b": REST}))


def write_calibration(folder, trim=None):
    """Calibration of the committed k and slope, with the trim's references."""
    committed = json.loads(detector.CALIBRATION.read_text())
    references = trim[1] if trim else typical_references()
    slope = trim[0] if trim else committed["trim"]["slope_per_v"]
    path = folder / "calibration.json"
    path.write_text(json.dumps({"k": committed["k"], "trim": {
        "slope_per_v": slope, "reference_v": references}}))
    return path


def typical_references():
    """The tone-off level of each output's enabled setting in the typical record."""
    rows = tester.load_record(CASES / "tester_tt.csv")
    enabled = {A_ON: "a", B_ON: "b", C_ON: "c"}
    return {enabled[key]: float(entry["tone_off_v"]) for entry in rows
            if (key := tuple(int(entry[name]) for name in tester.PINS)) in enabled}


def test_csv_and_json_agree(tmp_path):
    rows = tester.load_record(CASES / "tester_tt.csv")
    path = tmp_path / "record.json"
    path.write_text(json.dumps(rows))
    assert tester.judge(tester.load_record(path), K, trim=TRIM) == \
        tester.judge(rows, K, trim=TRIM)


@pytest.mark.parametrize("name, text", [
    ("missing.csv", None),
    ("empty.csv", ""),
    ("long.csv", ",".join(tester.FIELDS) + "\n1,0,0,0,0,-30,0.5,0.52,7\n"),
    ("old.csv", "en_a,en_b,det_sel,tone_dbm,tone_off_v,tone_on_v\n1,0,0,-30,0.5,0.52\n"),
    ("record.json", "{"),
    ("record.json", '{"en_a": 1}'),
    ("record.txt", "1,0,0,0,0,-30,0.5,0.52\n"),
])
def test_unreadable_record_fails(tmp_path, name, text):
    path = tmp_path / name
    if text is not None:
        path.write_text(text)
    with pytest.raises(MeasurementError):
        tester.judge(tester.load_record(path), K, trim=TRIM)


# the true gains that the tester_record bench wrote into the record
TYPICAL_GAINS = tester_record.true_gains(CASES / "tester_tt.csv")


def test_typical_run_record(tmp_path):
    # tt at 27 c with the extracted core, from make tester-record
    rows = tester.load_record(CASES / "tester_tt.csv")
    trim = tester.load_references(write_calibration(tmp_path))
    verdicts = tester.judge(rows, K, trim=trim)
    for output, gain in TYPICAL_GAINS.items():
        assert verdicts[output].enabled.gain_db == pytest.approx(gain, abs=0.05)
        assert verdicts[output].enabled.k == pytest.approx(K, rel=1e-12)
    assert all(verdict.passed for verdict in verdicts.values())
    unused = next(entry for entry in rows if entry["det_sel1"] == entry["det_sel0"] == "1")
    assert float(unused["tone_off_v"]) < min(trim[1].values()) / 2


DOCUMENT = ROOT / "doc" / "tester.md"


def document_block(after):
    """The lines of the first fenced block of doc/tester.md that follows the text after."""
    text = DOCUMENT.read_text()
    opening = text.index("```\n", text.index(after)) + len("```\n")
    return text[opening:text.index("```", opening)].splitlines()


def test_document_prints_the_committed_record():
    committed = [line for line in (CASES / "tester_tt.csv").read_text().splitlines()
                 if not line.startswith("#")]
    assert document_block("The record of that run, tests/cases/tester_tt.csv") == committed


def run_tester(path, *extra):
    return subprocess.run([sys.executable, "-m", "lna.tester", str(path), *map(str, extra)],
                          cwd=ROOT, capture_output=True, text=True, timeout=60)


def test_command(tmp_path):
    calibration = write_calibration(tmp_path)
    run = run_tester(CASES / "tester_tt.csv", "--calibration", calibration)
    assert run.returncode == 0, run.stderr
    lines = run.stdout.splitlines()
    assert [line[:11] for line in lines[:3]] == ["out_a: pass", "out_b: pass", "out_c: pass"]
    assert lines[-1] == "PASS"
    assert lines == document_block("For the typical record")

    rows = part(crossed("b", "c"))
    crossed_path = tmp_path / "crossed.json"
    crossed_path.write_text(json.dumps(rows))
    run = run_tester(crossed_path, "--calibration", calibration)
    assert run.returncode == 1
    assert "selection of out_b and out_c crossed" in run.stdout
    assert run.stdout.splitlines()[-1] == "FAIL"

    rows[0]["tone_on_v"] = "1.9"
    crossed_path.write_text(json.dumps(rows))
    run = run_tester(crossed_path, "--calibration", calibration)
    assert run.returncode == 2 and run.stdout == ""
    assert "outside" in run.stderr


def test_command_without_guard_band(tmp_path):
    run = run_tester(CASES / "tester_tt.csv", "--guard-band", tmp_path / "none.json",
                     "--calibration", write_calibration(tmp_path))
    assert run.returncode == 2 and run.stdout == ""
    assert "guard band none.json is missing" in run.stderr


def shifted(a=0.0, b=0.0, c=0.0, rise=FULL):
    """A healthy record whose enabled tone-off levels lie off the reference."""
    rows = part()
    for entry, shift in zip(rows, (a, b, c)):
        entry["tone_off_v"] = f"{REST + shift:.4f}"
        entry["tone_on_v"] = f"{REST + shift + rise:.4f}"
    return rows


@pytest.mark.parametrize("output", ["b", "c"])
@pytest.mark.parametrize("shift", [-0.012, 0.0065])
def test_tone_off_level_moves_the_gain_by_the_law(shift, output):
    at_reference = tester.judge(shifted(), K, trim=TRIM)
    moved = tester.judge(shifted(**{output: shift}), K, trim=TRIM)
    off = float(f"{REST + shift:.4f}")
    law_db = 20 * SLOPE * (off - REST) / math.log(10)

    assert moved[output].enabled.off_v == off
    assert moved[output].enabled.k == pytest.approx(K * math.exp(SLOPE * (off - REST)),
                                                    rel=1e-12)
    assert moved[output].enabled.gain_db - at_reference[output].enabled.gain_db == \
        pytest.approx(law_db, abs=1e-9)
    assert moved["a"] == at_reference["a"]
    assert moved[output].minimum_v == tester.limit_step(moved[output].enabled.k)


def test_disabled_settings_keep_the_typical_k():
    verdicts = tester.judge(shifted(a=0.01, b=-0.01, c=0.005), K, trim=TRIM)
    assert all(verdict.disabled.k == K for verdict in verdicts.values())
    assert all(verdict.enabled.k != K for verdict in verdicts.values())


def test_tone_off_level_decides_a_marginal_part():
    # k falls by 4 % on a part whose tone-off level is 10 mv above the
    # reference, so a step that just passes a typical part fails it
    rise = tester.limit_step(K) + 0.05e-3
    assert rise < tester.limit_step(detector.trimmed_k(K, TRIM, "c", REST + 0.01))

    def rows(shift):
        result = part()
        for entry in result[:3]:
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
    (json.dumps({"k": K, "trim": {"slope_per_v": SLOPE,
                                  "reference_v": {"a": 0.5, "b": 0.5}}}),
     "no tone-off reference for out_c"),
    (json.dumps({"k": K, "trim": {"slope_per_v": SLOPE,
                                  "reference_v": {"a": 0.5, "b": 0.5, "c": "0.5"}}}),
     "no usable tone-off reference for out_c"),
])
def test_command_without_trim(tmp_path, text, message):
    path = tmp_path / "calibration.json"
    if text is not None:
        path.write_text(text)
    run = run_tester(CASES / "tester_tt.csv", "--calibration", path)
    assert run.returncode == 2 and run.stdout == ""
    assert message in run.stderr


def test_command_prints_the_corrected_k(tmp_path):
    references = typical_references()
    run = run_tester(CASES / "tester_tt.csv", "--calibration", write_calibration(tmp_path))
    assert run.returncode == 0, run.stderr
    lines = run.stdout.splitlines()
    assert re.fullmatch(r"out_a: pass, gain \S+ dB from a \S+ mV step \(at least \S+ mV\), "
                        rf"k {K:.3f} from a tone-off level of {references['a']:.4f} V",
                        lines[0])
    assert lines[2].endswith(f"k {K:.3f} from a tone-off level of {references['c']:.4f} V")

    slope = json.loads(detector.CALIBRATION.read_text())["trim"]["slope_per_v"]
    lowered = references | {"c": references["c"] - 0.01}
    run = run_tester(CASES / "tester_tt.csv", "--calibration",
                     write_calibration(tmp_path, (slope, lowered)))
    expected = K * math.exp(slope * 0.01)
    assert run.stdout.splitlines()[2].endswith(
        f"k {expected:.3f} from a tone-off level of {references['c']:.4f} V")
