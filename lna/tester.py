import argparse
import csv
import json
import math
import sys
from dataclasses import dataclass
from pathlib import Path

from lna import MeasurementError
from lna.detector import CALIBRATION, RESOLUTION, amplitude, load_calibration, \
    load_trim, step, trimmed_k

SOURCE_OHMS = 50.0
TONE_DBM = -30.0
PIN_RANGE = (0.0, 1.8)
SPEC_GAIN_DB = 14.0
GUARD_BAND = Path(__file__).with_name("guard_band.json")

FIELDS = ("en_a", "en_b", "det_sel", "tone_dbm", "tone_off_v", "tone_on_v")
# (en_a, en_b, det_sel) -> (output read, whether that output is enabled)
SETTINGS = {
    (1, 0, 0): ("a", True),
    (0, 1, 1): ("b", True),
    (0, 1, 0): ("a", False),
    (1, 0, 1): ("b", False),
}
OUTPUTS = ("a", "b")


@dataclass(frozen=True)
class Reading:
    step_v: float
    amplitude_v: float
    gain_db: float
    resolved: bool
    off_v: float
    k: float


@dataclass(frozen=True)
class Verdict:
    output: str
    enabled: Reading
    disabled: Reading
    finding: str
    passed: bool
    minimum_v: float


def source_amplitude(tone_dbm):
    """EMF amplitude of a source of this available power behind 50 ohm."""
    return math.sqrt(8 * SOURCE_OHMS * 1e-3 * 10 ** (tone_dbm / 10))


def number(value, name):
    if isinstance(value, bool):
        raise MeasurementError(f"{name} is {value!r}, not a number")
    try:
        result = float(value)
    except (TypeError, ValueError):
        raise MeasurementError(f"{name} is {value!r}, not a number") from None
    if not math.isfinite(result):
        raise MeasurementError(f"{name} is {value!r}, not a number")
    return result


def level(value, name):
    result = number(value, name)
    if not PIN_RANGE[0] <= result <= PIN_RANGE[1]:
        raise MeasurementError(f"{name} = {result} V is outside the "
                               f"{PIN_RANGE[0]} to {PIN_RANGE[1]} V of det_out")
    return result


def read(tone_dbm, tone_off_v, tone_on_v, k=None):
    """Step, output amplitude and gain of one pair of voltmeter readings."""
    k = load_calibration() if k is None else k
    tone_dbm = number(tone_dbm, "tone_dbm")
    off = level(tone_off_v, "tone_off_v")
    on = level(tone_on_v, "tone_on_v")

    # readings come in whole digits, so half a digit of margin keeps float
    # noise out of both comparisons
    rise = on - off
    if rise < -1.5 * RESOLUTION:
        raise MeasurementError(f"tone on reads {-rise * 1e3:.4g} mV below tone off")
    resolved = rise > 1.5 * RESOLUTION

    # an unresolved step is taken as one digit, so its gain is an upper bound
    output = amplitude(max(rise, RESOLUTION), k)
    gain = 20 * math.log10(2 * output / source_amplitude(tone_dbm))
    return Reading(rise, output, gain, resolved, off, k)


def load_limit(path=GUARD_BAND):
    """Pass limit on the gain, the specification's plus the guard band."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"guard band {path.name} is missing; make it with "
                               "python3 doc/guard_band.py")
    try:
        table = json.loads(path.read_text())
        spec = number(table["spec_gain_db"], "spec_gain_db")
        limit = number(table["limit_db"], "limit_db")
        terms = [number(term["value_db"], f"term {term['name']}")
                 for term in table["terms"]]
    except (ValueError, KeyError, TypeError) as error:
        raise MeasurementError(f"guard band {path.name} is unreadable ({error})") from None
    if spec != SPEC_GAIN_DB:
        raise MeasurementError(f"guard band {path.name} is built on {spec} dB, "
                               f"the gain row asks for {SPEC_GAIN_DB} dB")
    if not terms or abs(spec + sum(terms) - limit) > 1e-9:
        raise MeasurementError(f"guard band {path.name}: limit {limit} dB is not "
                               f"{spec} dB plus its terms")
    if limit < SPEC_GAIN_DB:
        raise MeasurementError(f"guard band {path.name}: limit {limit} dB lies below "
                               f"the gain row's {SPEC_GAIN_DB} dB")
    return limit


def limit_step(k=None, tone_dbm=TONE_DBM, limit_db=None):
    """Smallest step that passes: the step at the pass limit plus one digit."""
    k = load_calibration() if k is None else k
    limit_db = load_limit() if limit_db is None else limit_db
    output = 10 ** (limit_db / 20) * source_amplitude(tone_dbm) / 2
    return step(output, k) + RESOLUTION


def pin(value, name):
    if isinstance(value, str):
        value = value.strip()
    if value in (0, 1, "0", "1") and not isinstance(value, bool):
        return int(value)
    raise MeasurementError(f"{name} is {value!r}, not 0 or 1")


def readings(rows, k=None, trim=None):
    """The four settings of a record as {(output, enabled): Reading}."""
    k = load_calibration() if k is None else k
    trim = load_trim() if trim is None else trim
    result = {}
    for index, row in enumerate(rows, start=1):
        where = f"record row {index}"
        if not isinstance(row, dict):
            raise MeasurementError(f"{where} is not a set of fields")
        missing = [name for name in FIELDS if row.get(name) in (None, "")]
        extra = sorted(set(row) - set(FIELDS), key=str)
        if missing or extra:
            raise MeasurementError(f"{where}: missing {missing or 'nothing'}, "
                                   f"unknown {extra or 'nothing'}")
        setting = tuple(pin(row[name], f"{where} {name}")
                        for name in ("en_a", "en_b", "det_sel"))
        if setting not in SETTINGS:
            raise MeasurementError(f"{where}: en_a, en_b, det_sel = {setting} "
                                   "is not a setting of the procedure")
        if SETTINGS[setting] in result:
            raise MeasurementError(f"{where}: setting {setting} is read twice")
        tone_dbm = number(row["tone_dbm"], f"{where} tone_dbm")
        # the guard band holds only at the level of the detector row
        if abs(tone_dbm - TONE_DBM) > 1e-3:
            raise MeasurementError(f"{where}: tone of {tone_dbm} dBm, the "
                                   f"procedure reads at {TONE_DBM} dBm")
        # an enabled output is read with the k of its own tone-off level
        output, enabled = SETTINGS[setting]
        try:
            constant = k
            if enabled:
                constant = trimmed_k(k, trim, output,
                                     level(row["tone_off_v"], "tone_off_v"))
            result[SETTINGS[setting]] = read(tone_dbm, row["tone_off_v"],
                                             row["tone_on_v"], constant)
        except MeasurementError as error:
            raise MeasurementError(f"{where}: {error}") from None

    absent = [setting for setting, key in SETTINGS.items() if key not in result]
    if absent:
        raise MeasurementError(f"record lacks the settings {absent} "
                               "(en_a, en_b, det_sel)")
    return result


def judge(rows, k=None, limit_db=None, trim=None):
    """Verdict of each output from the four settings of one record."""
    k = load_calibration() if k is None else k
    limit_db = load_limit() if limit_db is None else limit_db
    table = readings(rows, k, trim)
    seen = {key: reading.resolved for key, reading in table.items()}
    pattern = tuple(seen[(output, enabled)]
                    for output in OUTPUTS for enabled in (True, False))

    # (a enabled, a disabled, b enabled, b disabled) -> finding of both outputs
    shared = {
        (False, True, False, True): "crossed selection",
        (True, False, False, True): "selection stuck on out_a",
        (False, True, True, False): "selection stuck on out_b",
    }
    verdicts = {}
    for output in OUTPUTS:
        enabled, disabled = table[(output, True)], table[(output, False)]
        minimum = limit_step(enabled.k, limit_db=limit_db)
        if pattern in shared:
            finding = shared[pattern]
        elif not enabled.resolved and not disabled.resolved:
            finding = "dead output"
        elif disabled.resolved:
            finding = ("step while disabled" if enabled.resolved
                       else "step only while disabled")
        elif enabled.step_v < minimum:
            finding = "gain below limit"
        else:
            finding = "pass"
        verdicts[output] = Verdict(output, enabled, disabled, finding,
                                   finding == "pass", minimum)
    return verdicts


def load_record(path):
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"record {path} is missing")
    text = path.read_text()
    if path.suffix == ".json":
        try:
            rows = json.loads(text)
        except ValueError as error:
            raise MeasurementError(f"record {path.name} is not JSON ({error})") from None
        if not isinstance(rows, list):
            raise MeasurementError(f"record {path.name} is not a list of settings")
        return rows
    if path.suffix == ".csv":
        reader = csv.DictReader(text.splitlines())
        if reader.fieldnames is None:
            raise MeasurementError(f"record {path.name} is empty")
        rows = list(reader)
        for index, row in enumerate(rows, start=1):
            if None in row:
                raise MeasurementError(f"record row {index} has more values "
                                       "than the header")
        return rows
    raise MeasurementError(f"record {path.name} is neither .csv nor .json")


def describe(verdict):
    enabled = verdict.enabled
    if verdict.finding in ("pass", "gain below limit"):
        detail = (f"gain {enabled.gain_db:.2f} dB from a {enabled.step_v * 1e3:.1f} mV "
                  f"step (at least {verdict.minimum_v * 1e3:.1f} mV)")
    else:
        detail = (f"step {enabled.step_v * 1e3:.1f} mV enabled, "
                  f"{verdict.disabled.step_v * 1e3:.1f} mV disabled")
    state = "pass" if verdict.passed else f"FAIL, {verdict.finding}"
    return (f"out_{verdict.output}: {state}, {detail}, k {enabled.k:.3f} "
            f"from a tone-off level of {enabled.off_v:.4f} V")


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m lna.tester",
        description="Judge the detector readings of one part.")
    parser.add_argument("record", help="record of the four settings (.csv or .json)")
    parser.add_argument("--guard-band", default=str(GUARD_BAND),
                        help="pass limit and its terms (default lna/guard_band.json)")
    parser.add_argument("--calibration", default=str(CALIBRATION),
                        help="detector k and its trim (default lna/calibration.json)")
    options = parser.parse_args(argv)
    try:
        k = load_calibration(options.calibration)
        trim = load_trim(options.calibration)
        limit = load_limit(options.guard_band)
        verdicts = judge(load_record(options.record), k, limit, trim)
    except (MeasurementError, OSError) as error:
        print(f"lna.tester: {error}", file=sys.stderr)
        return 2

    for verdict in verdicts.values():
        print(describe(verdict))
    passed = all(verdict.passed for verdict in verdicts.values())
    print("PASS" if passed else "FAIL")
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
