import numpy as np
import pytest

from conftest import printed_figures, run_ngspice, run_post, write_raw
from lna import MeasurementError
from lna import twotone
from lna.raw import read_plot

DECK = """two tones through known polynomials
v1 vs mid dc 0 sin(0 %(low)g 800meg)
v2 mid 0 dc 0 sin(0 %(high)g 900meg)
ba out_a 0 v = %(out_a)s
bb out_b 0 v = %(out_b)s
.control
set num_threads=1
tran 2p %(stop)s 0 2p
write twotone.raw v(vs) v(out_a) v(out_b)
.endc
.end
"""

CUBIC_A = (5.0, -40.0)
CUBIC_B = (4.0, -100.0)


def polynomial(a1, a3, extra=""):
    return f"{a1}*v(vs) + {a3}*v(vs)*v(vs)*v(vs){extra}"


def simulate(folder, low=0.02, high=0.02, out_a=polynomial(*CUBIC_A),
             out_b=polynomial(*CUBIC_B), stop="45n"):
    folder.mkdir(exist_ok=True)
    run_ngspice(folder, DECK % {"low": low, "high": high, "out_a": out_a,
                                "out_b": out_b, "stop": stop})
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


def intercept(a1, a3):
    return 10 * np.log10(4 * a1 / (3 * abs(a3)) / 400 / 1e-3)


def test_known_polynomial(tmp_path):
    result = twotone.figures(simulate(tmp_path))
    assert result["pin_dbm"] == pytest.approx(-30.0, abs=1e-4)
    assert result["iip3_a_dbm"] == pytest.approx(exact(*CUBIC_A, 0.02, 0.02), abs=0.01)
    assert result["iip3_b_dbm"] == pytest.approx(exact(*CUBIC_B, 0.02, 0.02), abs=0.01)
    assert result["iip3_a_dbm"] == pytest.approx(intercept(*CUBIC_A), abs=0.1)
    assert result["iip3_b_dbm"] == pytest.approx(intercept(*CUBIC_B), abs=0.1)
    assert result["iip3_min_dbm"] == result["iip3_b_dbm"]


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
    for name in ("iip3_a_dbm", "iip3_b_dbm", "pin_dbm"):
        assert swapped[name] == pytest.approx(straight[name], abs=1e-3)


def test_other_products_are_not_taken(tmp_path):
    spurs = (" + 3*v(vs)*v(vs) + 0.01*sin(2*pi*600e6*time)"
             " + 0.01*sin(2*pi*1100e6*time) + 0.01*sin(2*pi*1700e6*time)")
    result = twotone.figures(simulate(tmp_path, out_a=polynomial(*CUBIC_A, spurs)))
    assert result["iip3_a_dbm"] == pytest.approx(exact(*CUBIC_A, 0.02, 0.02), abs=0.01)


def test_whole_periods_at_the_end(tmp_path):
    short = twotone.figures(simulate(tmp_path, stop="13.7n"))
    assert short["iip3_a_dbm"] == pytest.approx(exact(*CUBIC_A, 0.02, 0.02), abs=0.01)
    assert twotone.window(np.array([0.0, 3.7e-9, 47.5e-9])) == pytest.approx(
        (7.5e-9, 47.5e-9))


def test_record_shorter_than_a_period(tmp_path):
    with pytest.raises(MeasurementError, match="shorter"):
        twotone.figures(simulate(tmp_path, stop="9n"))


@pytest.mark.parametrize("low, high", [(0.02, 0.0), (0.02, 0.018)])
def test_source_tones_checked(tmp_path, low, high):
    with pytest.raises(MeasurementError, match="tones"):
        twotone.figures(simulate(tmp_path, low, high))


def test_silent_output_fails(tmp_path):
    folder = simulate(tmp_path)
    plot = read_plot(folder / "twotone.raw")
    write_raw(folder / "twotone.raw", {"time": plot.scale, "vs": plot["vs"],
                                       "out_a": 3 * plot["vs"],
                                       "out_b": 0 * plot["vs"]})
    assert np.isfinite(twotone.intercept(
        twotone.spectrum(plot.scale, 3 * plot["vs"], 5e-9, 45e-9)[0], 25e6, -30))
    with pytest.raises(MeasurementError):
        twotone.figures(folder)


def test_cli(tmp_path):
    folder = simulate(tmp_path)
    run = run_post("twotone", folder)
    assert run.returncode == 0, run.stderr
    figures = printed_figures(run.stdout)
    assert set(figures) == {"iip3_min_dbm", "iip3_a_dbm", "iip3_b_dbm", "pin_dbm"}
    blob = (folder / "twotone.raw").read_bytes()
    (folder / "twotone.raw").write_bytes(blob.replace(b"No. Points:", b"Points:"))
    run = run_post("twotone", folder)
    assert run.returncode != 0 and printed_figures(run.stdout) == {}
