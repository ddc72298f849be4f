import shutil

import numpy as np
import pytest
from scipy.optimize import brentq

from conftest import printed_figures, run_ngspice, run_post, write_raw
from lna import MeasurementError
from lna import kick, loop
from lna.raw import read_plot
from test_kick import write_modes

PROBE = """vprobe %(x)s %(y)s dc 0 ac %(v)s
iprobe 0 %(x)s dc 0 ac %(i)s
"""

# the inverting amplifier senses node y and drives node x through two
# poles, so the loop gain is its gain times the divider ro, rl
TWO_POLE = """e1 n1 0 y 0 -%(gain)s
r1 n1 n2 1k
c1 n2 0 %(c1)s
e2 n3 0 n2 0 1
ro n3 x 1k
cx x 0 %(cx)s
rl y 0 1k
"""

# a shunt-feedback stage with a Miller capacitance, so that the network at
# the break carries signal both ways
BILATERAL = """rf y in 1k
cin in 0 0.5p
cm in x 0.2p
e1 n1 0 in 0 -20
ro n1 x 500
cx x 0 1p
rl x 0 2k
"""

DECK = """loop gain probe, %(run)s run
%(probe)s%(circuit)s.control
set num_threads=1
ac dec 40 1e3 %(top)s
let vx = v(x)
let vy = v(y)
let ip = i(vprobe)
write %(name)s vx vy ip
.endc
.end
"""

C1 = 1 / (2 * np.pi * 1e3 * 1e6)
CX = 1 / (2 * np.pi * 500 * 1e8)


def simulate(folder, name, circuit, top="1e11", x="x", y="y"):
    folder.mkdir(exist_ok=True)
    for run, v, i in (("v", 1, 0), ("i", 0, 1)):
        probe = PROBE % {"x": x, "y": y, "v": v, "i": i}
        run_ngspice(folder, DECK % {"run": run, "probe": probe, "top": top,
                                    "circuit": circuit,
                                    "name": f"{name}_{run}.raw"})
    return folder


def two_pole(gain=100):
    return TWO_POLE % {"gain": gain, "c1": C1, "cx": CX}


def two_pole_gain(frequency, gain=100):
    s = 2j * np.pi * frequency
    return gain * 0.5 / ((1 + s * 1e3 * C1) * (1 + s * 500 * CX))


def bilateral_gain(frequency):
    """(Y12 - Y21) / (Y11 + Y22 + 2 Y21) of the network at the break."""
    s = 2j * np.pi * frequency

    def currents(vx, vy):
        node = (vy / 1e3 + s * 0.2e-12 * vx) / (1 / 1e3 + s * 0.5e-12 + s * 0.2e-12)
        i_x = ((vx + 20 * node) / 500 + s * 1e-12 * vx + vx / 2e3
               + s * 0.2e-12 * (vx - node))
        return i_x, (vy - node) / 1e3

    y11, y21 = currents(1, 0)
    y12, y22 = currents(0, 1)
    return (y12 - y21) / (y11 + y22 + 2 * y21)


def measured(folder, name):
    return loop.loop_gain(read_plot(folder / f"{name}_v.raw", "ac"),
                          read_plot(folder / f"{name}_i.raw", "ac"))


def assert_matches(frequency, gain, expected):
    for at in (1e4, 1e6, 3e7, 1e8, 1e9):
        index = np.argmin(abs(frequency - at))
        assert abs(gain[index]) == pytest.approx(abs(expected[index]), rel=0.01)
        assert np.degrees(np.angle(gain[index] / expected[index])) == pytest.approx(0, abs=1)


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    folder = tmp_path_factory.mktemp("loops")
    simulate(folder, "two_pole", two_pole())
    simulate(folder, "bilateral", BILATERAL)
    simulate(folder, "reversed", two_pole(), x="y", y="x")
    simulate(folder, "low", two_pole(gain=1.6))
    return folder


def test_two_pole_loop(runs):
    frequency, gain = measured(runs, "two_pole")
    expected = two_pole_gain(frequency)
    assert_matches(frequency, gain, expected)
    assert gain[0].real == pytest.approx(50, rel=1e-3)


def test_bilateral_loop(runs):
    frequency, gain = measured(runs, "bilateral")
    expected = bilateral_gain(frequency)
    assert_matches(frequency, gain, expected)
    assert gain[0].real > 0


def test_reversed_or_misread_probe_fails(runs):
    frequency, gain = measured(runs, "reversed")
    expected = two_pole_gain(frequency)
    assert abs(gain[0] - expected[0]) > 0.5 * abs(expected[0])

    voltage = read_plot(runs / "two_pole_v.raw", "ac")
    current = read_plot(runs / "two_pole_i.raw", "ac")
    misreads = [1 / (current["ip"] - voltage["vx"]) - 1,
                1 / (-current["ip"] - voltage["vy"]) - 1,
                1 / (current["ip"] + voltage["vy"]) - 1]
    for wrong in misreads:
        assert abs(wrong[0] - expected[0]) > 0.5 * abs(expected[0])


def analytic_margin(gain_of):
    crossing = brentq(lambda f: abs(gain_of(f)) - 1, 1e3, 1e11)
    phase = -np.degrees(np.arctan(crossing * 2 * np.pi * 1e3 * C1)
                        + np.arctan(crossing * 2 * np.pi * 500 * CX))
    return 180 + phase


def test_phase_margin(runs):
    frequency, gain = measured(runs, "two_pole")
    assert loop.phase_margin(frequency, gain) == pytest.approx(
        analytic_margin(two_pole_gain), abs=1)


def test_three_poles_past_180_degrees():
    frequency = np.logspace(3, 11, 801)
    s = 2j * np.pi * frequency
    gain = 1000 / ((1 + s / 2e4) * (1 + s / 2e6) * (1 + s / 2e6))
    crossing = brentq(lambda f: abs(1000 / ((1 + 2j * np.pi * f / 2e4)
                                            * (1 + 2j * np.pi * f / 2e6) ** 2)) - 1,
                      1e3, 1e11)
    phase = -np.degrees(np.arctan(2 * np.pi * crossing / 2e4)
                        + 2 * np.arctan(2 * np.pi * crossing / 2e6))
    margin = loop.phase_margin(frequency, gain)
    assert margin == pytest.approx(180 + phase, abs=0.5)
    assert margin < 0


def test_no_crossover_gives_180(runs):
    frequency, gain = measured(runs, "low")
    assert abs(gain).max() < 1
    assert loop.phase_margin(frequency, gain) == 180.0


def test_gain_above_one_at_the_top_fails(tmp_path):
    folder = simulate(tmp_path, "short", two_pole(), top="1e6")
    with pytest.raises(MeasurementError, match="top of the sweep"):
        loop.margin_figures(folder)


def test_positive_feedback_fails():
    frequency = np.logspace(3, 9, 61)
    gain = -10 / (1 + 1j * frequency / 1e6)
    with pytest.raises(MeasurementError, match="positive feedback"):
        loop.phase_margin(frequency, gain)


@pytest.mark.parametrize("names", [("rf1_dual_src", "rf2a_a_open"),
                                   ("rf2a_a_open", "rf1_dual_src")])
def test_worst_loop_either_name(runs, tmp_path, names):
    worse, better = names
    for run in ("v", "i"):
        shutil.copy(runs / f"two_pole_{run}.raw", tmp_path / f"{worse}_{run}.raw")
        shutil.copy(runs / f"low_{run}.raw", tmp_path / f"{better}_{run}.raw")
    result = loop.margin_figures(tmp_path)
    assert result[f"pm_{better}_deg"] == 180.0
    assert result["pm_min_deg"] == result[f"pm_{worse}_deg"]
    assert result["pm_min_deg"] == pytest.approx(analytic_margin(two_pole_gain), abs=1)


def test_unpaired_run_fails(runs, tmp_path):
    shutil.copy(runs / "two_pole_v.raw", tmp_path / "rf1_dual_src_v.raw")
    shutil.copy(runs / "two_pole_i.raw", tmp_path / "rf1_dual_src_i.raw")
    shutil.copy(runs / "low_v.raw", tmp_path / "rf2b_b_open_v.raw")
    with pytest.raises(MeasurementError, match="rf2b_b_open"):
        loop.margin_figures(tmp_path)


def test_empty_folder_fails(tmp_path):
    with pytest.raises(MeasurementError, match="no loop runs"):
        loop.margin_figures(tmp_path)


def test_different_sweeps_fail(runs, tmp_path):
    shutil.copy(runs / "two_pole_v.raw", tmp_path / "loop_v.raw")
    current = read_plot(runs / "two_pole_i.raw", "ac")
    write_raw(tmp_path / "loop_i.raw", {"frequency": current.scale * 1.01,
                                        "vx": current["vx"], "vy": current["vy"],
                                        "ip": current["ip"]},
              plotname="AC Analysis")
    with pytest.raises(MeasurementError, match="different sweeps"):
        loop.margin_figures(tmp_path)


def test_cli(runs, tmp_path):
    for run in ("v", "i"):
        shutil.copy(runs / f"two_pole_{run}.raw", tmp_path / f"rf1_dual_src_{run}.raw")
    write_modes(tmp_path, {"dual": 4e-9, "a": 8e-9, "b": 4e-9})
    run = run_post("stability", tmp_path)
    assert run.returncode == 0, run.stderr
    figures = printed_figures(run.stdout)
    assert set(figures) == {"pm_min_deg", "pm_rf1_dual_src_deg", "kick_decay_max",
                            *(f"kick_decay_{mode}" for mode in kick.MODES)}
    assert figures["kick_decay_max"] == pytest.approx(np.exp(-2), rel=2e-3)

    (tmp_path / "kick_b.raw").unlink()
    run = run_post("stability", tmp_path)
    assert run.returncode != 0 and printed_figures(run.stdout) == {}
    write_modes(tmp_path, {"dual": 4e-9})
    (tmp_path / "rf1_dual_src_i.raw").unlink()
    run = run_post("stability", tmp_path)
    assert run.returncode != 0 and printed_figures(run.stdout) == {}
