import numpy as np
import pytest

from conftest import printed_figures, run_post, write_raw
from lna import MeasurementError
from lna import transient

TONE = 700e6
SEGMENT = 100e-9


def test_power_over_the_last_half(tmp_path):
    time = np.sort(np.concatenate((np.linspace(0, 100e-9, 301),
                                   np.random.default_rng(1).uniform(0, 100e-9, 200))))
    current = np.where(time < 50e-9, 20e-3, 10e-3)
    voltage = 1.8 + 0.01 * np.sin(2 * np.pi * time / 10e-9)
    write_raw(tmp_path / "power.raw", {"time": time, "v_vdd": voltage,
                                       "i_vdd": current})
    result = transient.power_figures(tmp_path)
    assert result["dual_mw"] == pytest.approx(18.0, rel=1e-3)
    assert result["idd_ma"] == pytest.approx(10.0, rel=1e-9)


def test_power_sign_is_checked(tmp_path):
    time = np.linspace(0, 1e-6, 11)
    write_raw(tmp_path / "power.raw", {"time": time, "v_vdd": np.full(11, 1.8),
                                       "i_vdd": np.full(11, -5e-3)})
    with pytest.raises(MeasurementError, match="not positive"):
        transient.power_figures(tmp_path)


def pin(time, edges, start_high):
    """Mode pin with 100 ps edges at the given times."""
    level = np.full(time.shape, 1.8 if start_high else 0.0)
    high = start_high
    for edge in edges:
        ramp = np.clip((time - edge) / 100e-12 + 0.5, 0, 1)
        level = level + (ramp * -1.8 if high else ramp * 1.8)
        high = not high
    return level


def write_function(folder, levels, order=transient.SEQUENCE, segment=SEGMENT, skew=10e-12):
    """Each segment holds its output levels in dB of 2 v(out) / vs; a missing level is off."""
    count = len(order)
    time = np.arange(0, count * segment + 1e-15, 5e-12)
    source = 0.02 * np.sin(2 * np.pi * TONE * time)
    pins = {}
    for name in transient.PINS:
        states = [name in transient.ACTIVE[mode] for mode in order]
        edges = [number * segment + (skew if name == "b" else 0) for number in range(1, count)
                 if states[number] != states[number - 1]]
        pins[name] = pin(time, edges, states[0])
    outputs = {name: np.zeros_like(time) for name in transient.PINS}
    for number, level in enumerate(levels):
        inside = (time >= number * segment) & (time < (number + 1) * segment)
        since = time[inside] - number * segment
        # the first 55 ns carry a large disturbance that must be settled out
        disturbance = 0.3 * np.where(since < 55e-9, 1.0, 0.0) * np.cos(2 * np.pi * TONE * since)
        for name in transient.PINS:
            gain = 10 ** (level.get(name, -40.0) / 20)
            outputs[name][inside] = gain * source[inside] / 2 + disturbance
    outputs["a"][-1] = outputs["a"][-2]
    write_raw(folder / "function.raw",
              {"time": time, "vs": source,
               **{f"out_{name}": values for name, values in outputs.items()},
               **{f"en_{name}": values for name, values in pins.items()}})
    return folder


LEVELS = [{"a": 18.0, "b": 17.0}, {"a": 18.5, "b": -25.0},
          {"a": -22.0, "b": 16.5}, {"b": 17.4, "c": 17.3},
          {"c": 17.9}, {"a": 17.2, "c": 18.1}, {"a": 17.0, "b": 16.8, "c": 16.7}]


def test_function_segments(tmp_path):
    result = transient.function_figures(write_function(tmp_path, LEVELS))
    expected = {"seg1_dual_a_db": 18.0, "seg1_dual_b_db": 17.0, "seg2_a_a_db": 18.5,
                "seg3_b_b_db": 16.5, "seg4_bc_b_db": 17.4, "seg4_bc_c_db": 17.3,
                "seg5_c_c_db": 17.9, "seg6_ac_a_db": 17.2, "seg6_ac_c_db": 18.1,
                "seg7_abc_a_db": 17.0, "seg7_abc_b_db": 16.8, "seg7_abc_c_db": 16.7}
    assert set(result) == set(expected) | {"gain_min_db", "gain_c_min_db",
                                           "off_rejection_min_db", "pin_min_v", "pin_max_v"}
    assert result["pin_max_v"] > 0.3 and result["pin_min_v"] < -0.3
    for name, value in expected.items():
        assert result[name] == pytest.approx(value, abs=1e-3)
    assert result["gain_min_db"] == pytest.approx(16.5, abs=1e-3)
    assert result["gain_c_min_db"] == pytest.approx(16.7, abs=1e-3)
    assert result["off_rejection_min_db"] == pytest.approx(38.5, abs=1e-3)


@pytest.mark.parametrize("segment", range(3))
def test_worst_gain_in_any_segment(tmp_path, segment):
    levels = [dict(level) for level in LEVELS]
    output = {0: "b", 1: "a", 2: "b"}[segment]
    levels[segment][output] = 14.2
    result = transient.function_figures(write_function(tmp_path, levels))
    assert result["gain_min_db"] == pytest.approx(14.2, abs=1e-3)
    assert result["gain_c_min_db"] == pytest.approx(16.7, abs=1e-3)


@pytest.mark.parametrize("segment", range(3, 7))
def test_modes_with_c_have_their_own_minimum(tmp_path, segment):
    levels = [dict(level) for level in LEVELS]
    levels[segment][sorted(levels[segment])[0]] = 13.9
    result = transient.function_figures(write_function(tmp_path, levels))
    assert result["gain_c_min_db"] == pytest.approx(13.9, abs=1e-3)
    assert result["gain_min_db"] == pytest.approx(16.5, abs=1e-3)


@pytest.mark.parametrize("segment, off", [(1, "b"), (1, "c"), (2, "a"), (2, "c"),
                                          (4, "a"), (4, "b")])
def test_worst_rejection_any_single_mode(tmp_path, segment, off):
    levels = [dict(level) for level in LEVELS]
    levels[segment][off] = -5.0
    result = transient.function_figures(write_function(tmp_path, levels))
    active = next(value for name, value in levels[segment].items() if value > 0)
    assert result["off_rejection_min_db"] == pytest.approx(active + 5.0, abs=1e-3)


def test_swapped_mode_order_fails(tmp_path):
    order = ("dual", "b", "a", "bc", "c", "ac", "abc")
    folder = write_function(tmp_path, LEVELS, order=order)
    with pytest.raises(MeasurementError, match="sequence"):
        transient.function_figures(folder)


def test_short_segment_fails(tmp_path):
    folder = write_function(tmp_path, LEVELS, segment=65e-9)
    with pytest.raises(MeasurementError, match="shorter"):
        transient.function_figures(folder)


def test_pin_skew_is_not_a_mode(tmp_path):
    folder = write_function(tmp_path, LEVELS, skew=300e-12)
    assert transient.function_figures(folder)["gain_min_db"] == pytest.approx(16.5, abs=1e-3)
    time = np.arange(0, 400e-9, 5e-12)
    parts = transient.segments(time, {"a": pin(time, [200e-9, 300e-9], True),
                                      "b": pin(time, [100e-9, 200.3e-9], True),
                                      "c": pin(time, [], False)})
    assert [mode for mode, _, _ in parts] == ["dual", "a", "b", "dual"]
    assert parts[2][1] == pytest.approx(200.3e-9, abs=1e-12)


def write_startup(folder, nodes, op=None, iref_end=300e-6):
    """Supply ramp from 0.1 to 1.1 us, so it passes 90% at 1.0 us."""
    time = np.arange(0, 6e-6 + 1e-12, 1e-9)
    supply = np.clip((time - 0.1e-6) / 1e-6, 0, 1) * 1.8
    reference = np.clip(time / 1e-6, 0, 1) * iref_end
    values = {"vdd_pin": [1.8], "iref": [300e-6], "v(vbp)": [1.1], "v(vbn)": [0.6]}
    values.update(op or {})
    write_raw(folder / "startup_op.raw", values, plotname="Operating Point")
    write_raw(folder / "startup.raw", {"time": time, "vdd_pin": supply,
                                       "iref": reference,
                                       **{name: shape(time) for name, shape in nodes.items()}})
    return folder


def entering(final, at):
    """A node that rises linearly and enters the 1% band exactly at the given time."""
    tolerance = 0.018
    return lambda time: np.where(time < at + 0.5e-6,
                                 final - tolerance * (at + 0.5e-6 - time) / 0.5e-6,
                                 final)


def test_startup_settling(tmp_path):
    folder = write_startup(tmp_path, {"v(vbp)": entering(1.1, 2e-6),
                                      "v(vbn)": entering(0.6, 3e-6)})
    result = transient.startup_figures(folder)
    assert result["settle_us"] == pytest.approx(2.0, abs=1e-6)
    assert result["iref_ua"] == pytest.approx(300.0)


@pytest.mark.parametrize("slow", ["v(vbp)", "v(vbn)"])
def test_slowest_node_either_order(tmp_path, slow):
    finals = {"v(vbp)": 1.1, "v(vbn)": 0.6}
    nodes = {name: entering(final, 3.5e-6 if name == slow else 1.5e-6)
             for name, final in finals.items()}
    assert transient.startup_figures(write_startup(tmp_path, nodes))["settle_us"] == \
        pytest.approx(2.5, abs=1e-6)


def test_dead_bias_node_fails(tmp_path):
    folder = write_startup(tmp_path, {"v(vbp)": entering(1.1, 2e-6),
                                      "v(vbn)": lambda time: np.zeros_like(time)})
    with pytest.raises(MeasurementError, match="vbn ends"):
        transient.startup_figures(folder)


def test_reference_off_in_operating_point(tmp_path):
    folder = write_startup(tmp_path, {"v(vbp)": entering(1.1, 2e-6),
                                      "v(vbn)": entering(0.6, 3e-6)},
                           op={"iref": [1e-9]})
    with pytest.raises(MeasurementError, match="reference off"):
        transient.startup_figures(folder)


def test_reference_not_started(tmp_path):
    folder = write_startup(tmp_path, {"v(vbp)": entering(1.1, 2e-6),
                                      "v(vbn)": entering(0.6, 3e-6)}, iref_end=1e-6)
    with pytest.raises(MeasurementError, match="not started"):
        transient.startup_figures(folder)


def test_bias_node_lists_must_agree(tmp_path):
    folder = write_startup(tmp_path, {"v(vbp)": entering(1.1, 2e-6),
                                      "v(vbn)": entering(0.6, 3e-6),
                                      "v(out1)": entering(0.8, 3e-6)})
    with pytest.raises(MeasurementError, match="differ"):
        transient.startup_figures(folder)


@pytest.mark.parametrize("bench", ["power", "function", "startup"])
def test_cli_fails_without_input(tmp_path, bench):
    run = run_post(bench, tmp_path)
    assert run.returncode != 0
    assert printed_figures(run.stdout) == {}
    assert "No such file" in run.stderr


def test_cli_startup(tmp_path):
    folder = write_startup(tmp_path, {"v(vbp)": entering(1.1, 2e-6),
                                      "v(vbn)": entering(0.6, 3e-6)})
    run = run_post("startup", folder)
    assert run.returncode == 0, run.stderr
    assert printed_figures(run.stdout) == pytest.approx({"settle_us": 2.0, "iref_ua": 300.0})
