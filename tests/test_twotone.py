import numpy as np
import pytest

from conftest import printed_figures, run_ngspice, run_post, write_raw
from lna import MeasurementError
from lna import twotone
from lna.raw import read_plot
from lna.transient import spectrum

# the bench step, each level with the tones inverted as in benches/twotone.sp
DECK = """two tones through known polynomials
.param level=1 sign=1
v1 vs mid dc 0 sin(0 {%(low)g*level*sign} 800meg)
v2 mid 0 dc 0 sin(0 {%(high)g*level*sign} 900meg)
ba out_a 0 v = %(out_a)s
bb out_b 0 v = %(out_b)s
.control
set num_threads=1
tran 5p %(stop)s %(start)s 5p
write twotone.raw v(vs) v(out_a) v(out_b)
alterparam sign=%(inverted)s
reset
tran 5p %(stop)s %(start)s 5p
write twotone_inverted.raw v(vs) v(out_a) v(out_b)
alterparam level=%(step)s
alterparam sign=1
reset
tran 5p %(stop)s %(start)s 5p
write twotone_low.raw v(vs) v(out_a) v(out_b)
alterparam sign=%(inverted)s
reset
tran 5p %(stop)s %(start)s 5p
write twotone_low_inverted.raw v(vs) v(out_a) v(out_b)
.endc
.end
"""

CUBIC_A = (5.0, -40.0)
CUBIC_B = (4.0, -100.0)
LOW = 10 ** (-10 / 20)
STRONG_FIFTH = -5000.0
WEAK_FIFTH = -1000.0


def polynomial(a1, a3, extra=""):
    return f"{a1}*v(vs) + {a3}*v(vs)*v(vs)*v(vs){extra}"


def fifth(a5):
    return f" + {a5}*v(vs)*v(vs)*v(vs)*v(vs)*v(vs)"


def simulate(folder, low=0.02, high=0.02, out_a=polynomial(*CUBIC_A),
             out_b=polynomial(*CUBIC_B), stop="45n", start="0", step=LOW, inverted=-1):
    folder.mkdir(exist_ok=True)
    run_ngspice(folder, DECK % {"low": low, "high": high, "out_a": out_a,
                                "out_b": out_b, "stop": stop, "start": start,
                                "step": step, "inverted": inverted})
    return folder


def dbm(amplitude):
    return 10 * np.log10(amplitude ** 2 / 400 / 1e-3)


def exact(a1, a3, low, high):
    """Intercept from the tone and IM3 amplitudes of a1 x + a3 x^3."""
    pin = (dbm(low) + dbm(high)) / 2
    estimates = []
    for first, second in ((low, high), (high, low)):
        fundamental = a1 * first + a3 * (0.75 * first ** 3 + 1.5 * first * second ** 2)
        im3 = 0.75 * a3 * first ** 2 * second
        estimates.append(pin + 10 * np.log10(abs(fundamental / im3)))
    return min(estimates)


def sampled(coefficients, low, high):
    """Intercept of a polynomial from one exactly sampled 10 ns period."""
    count = 4096
    time = np.arange(count) * 10e-9 / count
    tones = low * np.sin(2 * np.pi * 800e6 * time) + high * np.sin(2 * np.pi * 900e6 * time)
    output = sum(value * tones ** power for power, value in enumerate(coefficients, 1))
    amplitudes = 2 * np.abs(np.fft.rfft(output)) / count
    pin = (dbm(low) + dbm(high)) / 2
    return min(pin + 10 * np.log10(amplitudes[8] / amplitudes[7]),
               pin + 10 * np.log10(amplitudes[9] / amplitudes[10]))


def intercept(a1, a3):
    return 10 * np.log10(4 * a1 / (3 * abs(a3)) / 400 / 1e-3)


def test_known_polynomial(tmp_path):
    result = twotone.figures(simulate(tmp_path))
    assert result["pin_dbm"] == pytest.approx(-30.0, abs=1e-4)
    assert result["pin_low_dbm"] == pytest.approx(-40.0, abs=1e-4)
    assert result["iip3_a_dbm"] == pytest.approx(exact(*CUBIC_A, 0.02, 0.02), abs=0.01)
    assert result["iip3_b_dbm"] == pytest.approx(exact(*CUBIC_B, 0.02, 0.02), abs=0.01)
    assert result["iip3_a_dbm"] == pytest.approx(intercept(*CUBIC_A), abs=0.1)
    assert result["iip3_b_dbm"] == pytest.approx(intercept(*CUBIC_B), abs=0.1)
    assert result["iip3_min_dbm"] == result["iip3_b_dbm"]


def test_known_polynomial_at_the_lower_level(tmp_path):
    result = twotone.figures(simulate(tmp_path))
    level = 0.02 * LOW
    assert result["iip3_a_low_dbm"] == pytest.approx(exact(*CUBIC_A, level, level), abs=0.05)
    assert result["iip3_b_low_dbm"] == pytest.approx(exact(*CUBIC_B, level, level), abs=0.05)
    shift = exact(*CUBIC_B, level, level) - exact(*CUBIC_B, 0.02, 0.02)
    assert shift == pytest.approx(0.09, abs=0.01)
    assert result["iip3_shift_max_db"] == pytest.approx(shift, abs=0.01)


def test_sampled_reference_matches_the_closed_form():
    assert sampled((5.0, 0.0, -40.0), 0.02, 0.018) == pytest.approx(
        exact(*CUBIC_A, 0.02, 0.018), abs=1e-6)


def test_worst_output_either_order(tmp_path):
    result = twotone.figures(simulate(tmp_path, out_a=polynomial(*CUBIC_B),
                                      out_b=polynomial(*CUBIC_A)))
    assert result["iip3_min_dbm"] == result["iip3_a_dbm"]
    assert result["iip3_min_dbm"] == pytest.approx(exact(*CUBIC_B, 0.02, 0.02), abs=0.01)


def test_unequal_tones_either_way(tmp_path):
    low, high = 0.02, 0.02 * 10 ** (-0.3 / 20)
    straight = twotone.figures(simulate(tmp_path / "straight", low, high))
    swapped = twotone.figures(simulate(tmp_path / "swapped", high, low))
    assert straight["iip3_a_dbm"] == pytest.approx(exact(*CUBIC_A, low, high), abs=0.01)
    for name in ("iip3_a_dbm", "iip3_b_dbm", "pin_dbm", "iip3_a_low_dbm"):
        assert swapped[name] == pytest.approx(straight[name], abs=1e-3)


def test_other_products_are_not_taken(tmp_path):
    spurs = (" + 3*v(vs)*v(vs) + 0.01*sin(2*pi*600e6*time)"
             " + 0.01*sin(2*pi*1100e6*time) + 0.01*sin(2*pi*1700e6*time)")
    result = twotone.figures(simulate(tmp_path, out_a=polynomial(*CUBIC_A, spurs)))
    assert result["iip3_a_dbm"] == pytest.approx(exact(*CUBIC_A, 0.02, 0.02), abs=0.01)


# window placement
def test_window_from_a_boundary_to_the_last_whole_period():
    assert twotone.window(np.array([0.0, 3.7e-9, 47.5e-9])) == pytest.approx(
        (0.0, 40e-9))
    assert twotone.window(np.array([19.9e-9, 20e-9, 50e-9])) == pytest.approx(
        (20e-9, 50e-9))


def test_window_after_a_late_first_point():
    start, stop = twotone.window(np.array([20.00014e-9, 30e-9, 50e-9]))
    assert (start, stop) == pytest.approx((30e-9, 50e-9))
    start, stop = twotone.window(np.array([29.99e-9, 40e-9, 59.9e-9]))
    assert (start, stop) == pytest.approx((30e-9, 50e-9))


def test_record_cut_just_after_a_boundary(tmp_path):
    folder = simulate(tmp_path, stop="50n", start="19.9n")
    plot = read_plot(folder / "twotone.raw")
    assert 19.9e-9 <= plot.scale[0] < 20e-9
    assert twotone.window(plot.scale) == pytest.approx((20e-9, 50e-9))

    keep = plot.scale >= 20.00014e-9
    write_raw(folder / "twotone.raw", {"time": plot.scale[keep],
                                       "vs": plot["vs"][keep],
                                       "out_a": plot["out_a"][keep],
                                       "out_b": plot["out_b"][keep]})
    cut = read_plot(folder / "twotone.raw")
    assert twotone.window(cut.scale) == pytest.approx((30e-9, 50e-9))
    result = twotone.figures(folder)
    assert result["iip3_a_dbm"] == pytest.approx(exact(*CUBIC_A, 0.02, 0.02), abs=0.01)


def test_short_record_keeps_whole_periods(tmp_path):
    short = twotone.figures(simulate(tmp_path, stop="13.7n"))
    assert short["iip3_a_dbm"] == pytest.approx(exact(*CUBIC_A, 0.02, 0.02), abs=0.01)


def test_one_period_record_as_the_bench_writes(tmp_path):
    drift = " + 3*v(vs)*v(vs) + 0.05*exp(-time/68n) + 0.02*time/45n"
    folder = simulate(tmp_path, out_a=polynomial(*CUBIC_A, drift),
                      stop="60n", start="49.9n")
    plot = read_plot(folder / "twotone_low_inverted.raw")
    assert twotone.window(plot.scale) == pytest.approx((50e-9, 60e-9))
    result = twotone.figures(folder)
    assert result["iip3_a_dbm"] == pytest.approx(exact(*CUBIC_A, 0.02, 0.02), abs=0.01)
    assert result["iip3_b_dbm"] == pytest.approx(exact(*CUBIC_B, 0.02, 0.02), abs=0.01)
    assert result["iip3_a_low_dbm"] == pytest.approx(
        exact(*CUBIC_A, 0.02 * LOW, 0.02 * LOW), abs=0.05)


def test_record_shorter_than_a_period(tmp_path):
    with pytest.raises(MeasurementError, match="no whole 10 ns period"):
        twotone.figures(simulate(tmp_path, stop="9n"))
    with pytest.raises(MeasurementError, match="no whole 10 ns period"):
        twotone.window(np.array([0.5e-9, 10.4e-9]))


# cubic range
def test_fifth_order_term_fails(tmp_path):
    coefficients = (5.0, 0.0, -40.0, 0.0, STRONG_FIFTH)
    moved = sampled(coefficients, 0.02, 0.02) - sampled(coefficients[:3], 0.02, 0.02)
    assert moved < -0.3
    folder = simulate(tmp_path, out_a=polynomial(*CUBIC_A, fifth(STRONG_FIFTH)))
    with pytest.raises(MeasurementError, match="out_a moves by 0.7"):
        twotone.figures(folder)


def test_fifth_order_term_of_either_sign_fails(tmp_path):
    folder = simulate(tmp_path, out_b=polynomial(*CUBIC_A, fifth(-0.6 * STRONG_FIFTH)))
    with pytest.raises(MeasurementError, match="out_b moves by 0.5"):
        twotone.figures(folder)


@pytest.mark.parametrize("weak", ["a", "b"])
def test_weak_fifth_order_term_passes(tmp_path, weak):
    coefficients = (5.0, 0.0, -40.0, 0.0, WEAK_FIFTH)
    level = 0.02 * LOW
    shift = sampled(coefficients, level, level) - sampled(coefficients, 0.02, 0.02)
    assert 0.15 < shift < 0.3
    outputs = {"out_a": polynomial(*CUBIC_A), "out_b": polynomial(*CUBIC_A)}
    outputs[f"out_{weak}"] = polynomial(*CUBIC_A, fifth(WEAK_FIFTH))
    result = twotone.figures(simulate(tmp_path, **outputs))
    assert result["iip3_shift_max_db"] == pytest.approx(shift, abs=0.02)
    assert result[f"iip3_{weak}_dbm"] == pytest.approx(
        sampled(coefficients, 0.02, 0.02), abs=0.01)
    assert result[f"iip3_{weak}_low_dbm"] == pytest.approx(
        sampled(coefficients, level, level), abs=0.02)


def test_missing_lower_record_fails(tmp_path):
    folder = simulate(tmp_path)
    (folder / "twotone_low.raw").unlink()
    with pytest.raises(MeasurementError, match="twotone_low.raw"):
        twotone.figures(folder)


def test_lower_record_at_the_wrong_level_fails(tmp_path):
    with pytest.raises(MeasurementError, match="not 10 dB apart"):
        twotone.figures(simulate(tmp_path, step=1.0))
    with pytest.raises(MeasurementError, match="not 10 dB apart"):
        twotone.figures(simulate(tmp_path, step=0.1))


@pytest.mark.parametrize("low, high", [(0.02, 0.0), (0.02, 0.018)])
def test_source_tones_checked(tmp_path, low, high):
    with pytest.raises(MeasurementError, match="tones"):
        twotone.figures(simulate(tmp_path, low, high))


def test_silent_output_fails(tmp_path):
    folder = simulate(tmp_path)
    for name in ("twotone.raw", "twotone_inverted.raw"):
        plot = read_plot(folder / name)
        write_raw(folder / name, {"time": plot.scale, "vs": plot["vs"],
                                  "out_a": 3 * plot["vs"], "out_b": 0 * plot["vs"]})
    assert np.isfinite(twotone.intercept(
        spectrum(plot.scale, 3 * plot["vs"], 5e-9, 45e-9)[0], 25e6, -30))
    with pytest.raises(MeasurementError):
        twotone.figures(folder)


# tones inverted
def test_even_order_products_and_settling_drop_out(tmp_path):
    # a square term and a slow drift, the same in both records, would leak
    # into the im3 bins of a window that is not their period
    drift = " + 3*v(vs)*v(vs) + 0.05*exp(-time/68n) + 0.02*time/45n"
    result = twotone.figures(simulate(tmp_path, out_a=polynomial(*CUBIC_A, drift)))
    assert result["iip3_a_dbm"] == pytest.approx(exact(*CUBIC_A, 0.02, 0.02), abs=0.01)
    assert result["iip3_a_low_dbm"] == pytest.approx(
        exact(*CUBIC_A, 0.02 * LOW, 0.02 * LOW), abs=0.05)


def test_missing_inverted_record_fails(tmp_path):
    folder = simulate(tmp_path)
    (folder / "twotone_low_inverted.raw").unlink()
    with pytest.raises(MeasurementError, match="twotone_low_inverted.raw"):
        twotone.figures(folder)


def test_record_not_inverted_fails(tmp_path):
    with pytest.raises(MeasurementError, match="inverted"):
        twotone.figures(simulate(tmp_path, inverted=1))


def test_cli(tmp_path):
    folder = simulate(tmp_path)
    run = run_post("twotone", folder)
    assert run.returncode == 0, run.stderr
    figures = printed_figures(run.stdout)
    assert set(figures) == {"iip3_min_dbm", "iip3_a_dbm", "iip3_b_dbm",
                            "iip3_a_low_dbm", "iip3_b_low_dbm",
                            "iip3_shift_max_db", "pin_dbm", "pin_low_dbm"}
    blob = (folder / "twotone_low.raw").read_bytes()
    (folder / "twotone_low.raw").write_bytes(blob.replace(b"No. Points:", b"Points:"))
    run = run_post("twotone", folder)
    assert run.returncode != 0 and printed_figures(run.stdout) == {}


def test_cli_fails_outside_the_cubic_range(tmp_path):
    folder = simulate(tmp_path, out_a=polynomial(*CUBIC_A, fifth(STRONG_FIFTH)))
    run = run_post("twotone", folder)
    assert run.returncode != 0 and printed_figures(run.stdout) == {}
    assert "cubic range" in run.stderr
