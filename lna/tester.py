import argparse
import csv
import json
import math
import sys
from dataclasses import dataclass
from pathlib import Path

from lna import MeasurementError
from lna.detector import CALIBRATION, RESOLUTION, amplitude, load_calibration, \
    load_trim, step, trim_value, trimmed_k

SOURCE_OHMS = 50.0
TONE_DBM = -30.0
PIN_RANGE = (0.0, 1.8)
SPEC_GAIN_DB = 14.0
GUARD_BAND = Path(__file__).with_name("guard_band.json")

OUTPUTS = ("a", "b", "c")
PINS = ("en_a", "en_b", "en_c", "det_sel1", "det_sel0")
FIELDS = (*PINS, "tone_dbm", "tone_off_v", "tone_on_v")
# {det_sel1, det_sel0} -> followers that the code biases
SELECTION = {(0, 0): "a", (0, 1): "b", (1, 0): "c", (1, 1): ""}
# pin levels -> (outputs enabled, output whose code is read); each code is read once
# with only its own output enabled and once with the two others enabled, so that a code
# that biases a second follower shows a step where none may be
SETTINGS = {
    (1, 0, 0, 0, 0): ("a", "a"),
    (0, 1, 0, 0, 1): ("b", "b"),
    (0, 0, 1, 1, 0): ("c", "c"),
    (0, 1, 1, 0, 0): ("bc", "a"),
    (1, 0, 1, 0, 1): ("ac", "b"),
    (1, 1, 0, 1, 0): ("ab", "c"),
    (1, 1, 1, 1, 1): ("abc", ""),
}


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


def steps_of(selection):
    """Which settings show a step on a part whose codes bias these followers."""
    return tuple(any(output in enabled for output in selection[pins[len(OUTPUTS):]])
                 for pins, (enabled, _) in SETTINGS.items())


def crossed(first, second):
    swap = {first: second, second: first}
    return {code: "".join(swap.get(output, output) for output in outputs)
            for code, outputs in SELECTION.items()}


def stuck(name, value):
    bit = PINS.index(name) - len(OUTPUTS)
    return {code: SELECTION[code[:bit] + (value,) + code[bit + 1:]] for code in SELECTION}


# step patterns of the selection faults, each failing every output
SELECTION_FAULTS = {
    steps_of(crossed(first, second)): f"selection of out_{first} and out_{second} crossed"
    for first, second in (("a", "b"), ("b", "c"), ("a", "c"))}
SELECTION_FAULTS.update({
    steps_of(stuck(name, value)): f"{name} stuck at {value}"
    for name in ("det_sel0", "det_sel1") for value in (0, 1)})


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


def load_references(path=CALIBRATION):
    """Trim of the calibration with a tone-off reference for every output."""
    path = Path(path)
    slope, reference = load_trim(path)
    table = json.loads(path.read_text())["trim"]["reference_v"]
    for output in OUTPUTS:
        if output in reference:
            continue
        if output not in table:
            raise MeasurementError(f"detector calibration {path.name} has no tone-off "
                                   f"reference for out_{output}; make it with make calibration")
        try:
            reference[output] = trim_value(table[output], f"reference_v of out_{output}")
        except (ValueError, TypeError) as error:
            raise MeasurementError(f"detector calibration {path.name} has no usable "
                                   f"tone-off reference for out_{output} ({error})") from None
    return slope, reference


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
    """The seven settings of a record as {(outputs enabled, output read): Reading}."""
    k = load_calibration() if k is None else k
    trim = load_references() if trim is None else trim
    missing_references = [output for output in OUTPUTS if output not in trim[1]]
    if missing_references:
        raise MeasurementError(f"the trim has no tone-off reference for "
                               f"{', '.join('out_' + name for name in missing_references)}")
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
        setting = tuple(pin(row[name], f"{where} {name}") for name in PINS)
        if setting not in SETTINGS:
            raise MeasurementError(f"{where}: {', '.join(PINS)} = {setting} "
                                   "is not a setting of the procedure")
        if SETTINGS[setting] in result:
            raise MeasurementError(f"{where}: setting {setting} is read twice")
        tone_dbm = number(row["tone_dbm"], f"{where} tone_dbm")
        # the guard band holds only at the level of the detector row
        if abs(tone_dbm - TONE_DBM) > 1e-3:
            raise MeasurementError(f"{where}: tone of {tone_dbm} dBm, the "
                                   f"procedure reads at {TONE_DBM} dBm")

        # an output read while enabled takes the k of its own tone-off level
        enabled, output = SETTINGS[setting]
        try:
            constant = k
            if enabled == output:
                constant = trimmed_k(k, trim, output,
                                     level(row["tone_off_v"], "tone_off_v"))
            result[SETTINGS[setting]] = read(tone_dbm, row["tone_off_v"],
                                             row["tone_on_v"], constant)
        except MeasurementError as error:
            raise MeasurementError(f"{where}: {error}") from None

    absent = [setting for setting, key in SETTINGS.items() if key not in result]
    if absent:
        raise MeasurementError(f"record lacks the settings {absent} "
                               f"({', '.join(PINS)})")
    return result


def judge(rows, k=None, limit_db=None, trim=None):
    """Verdict of each output from the seven settings of one record."""
    k = load_calibration() if k is None else k
    limit_db = load_limit() if limit_db is None else limit_db
    table = readings(rows, k, trim)
    pattern = tuple(table[key].resolved for key in SETTINGS.values())
    unused = table[("abc", "")]

    verdicts = {}
    for output in OUTPUTS:
        enabled = table[(output, output)]
        disabled = next(reading for (on, selected), reading in table.items()
                        if selected == output and on != output)
        minimum = limit_step(enabled.k, limit_db=limit_db)
        if pattern in SELECTION_FAULTS:
            finding = SELECTION_FAULTS[pattern]
        elif unused.resolved:
            finding = "step at the unused code"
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
        # lines that begin with # carry the record's provenance
        reader = csv.DictReader(line for line in text.splitlines() if not line.startswith("#"))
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
    parser.add_argument("record", help="record of the seven settings (.csv or .json)")
    parser.add_argument("--guard-band", default=str(GUARD_BAND),
                        help="pass limit and its terms (default lna/guard_band.json)")
    parser.add_argument("--calibration", default=str(CALIBRATION),
                        help="detector k and its trim (default lna/calibration.json)")
    options = parser.parse_args(argv)
    try:
        k = load_calibration(options.calibration)
        trim = load_references(options.calibration)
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
