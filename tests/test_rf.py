import numpy as np
import pytest
from scipy.optimize import brentq

from conftest import printed_figures, run_post, write_raw
from lna import MeasurementError
from lna import rf

FREQUENCY = np.logspace(8, 10, 1201)
BAND = np.linspace(0.4e9, 1.0e9, 20001)


def response(frequency, gain, pole, zero=None):
    """2 v(out) / vs of a one-pole path, with an optional high-pass zero."""
    shape = gain / (1 + 1j * frequency / pole)
    if zero is not None:
        shape = shape * (1j * frequency / zero) / (1 + 1j * frequency / zero)
    return shape


def input_node(frequency, resistance, capacitance):
    impedance = resistance / (1 + 2j * np.pi * frequency * resistance * capacitance)
    return impedance / (impedance + 50)


def corner(gain, pole, zero=None):
    magnitude = lambda f: 20 * np.log10(abs(response(f, gain, pole, zero)))
    peak_at = BAND[np.argmax(magnitude(BAND))]
    target = magnitude(BAND).max() - 3
    return brentq(lambda f: magnitude(f) - target, peak_at, 1e10, xtol=1)


OFF = (0.05, 2.0e9, None)
DEFAULT = {
    "dual": {"a": (10.0, 2.0e9, None), "b": (9.0, 2.5e9, 0.3e9), "c": OFF,
             "match": (60, 0.5e-12)},
    "a": {"a": (11.0, 1.8e9, None), "b": OFF, "c": OFF, "match": (55, 0.4e-12)},
    "b": {"a": (0.1, 2.0e9, None), "b": (10.5, 3.0e9, None), "c": OFF,
          "match": (45, 0.3e-12)},
    "c": {"a": OFF, "b": OFF, "c": (10.4, 3.0e9, None), "match": (45, 0.3e-12)},
    "ac": {"a": (10.0, 2.0e9, None), "b": OFF, "c": (9.5, 2.5e9, None),
           "match": (60, 0.5e-12)},
    "bc": {"a": OFF, "b": (9.2, 2.5e9, None), "c": (9.1, 2.5e9, None),
           "match": (60, 0.5e-12)},
    "abc": {"a": (9.6, 2.0e9, None), "b": (8.9, 2.5e9, None), "c": (8.8, 2.5e9, None),
            "match": (70, 0.6e-12)},
}


def write_mode(path, setting, frequency=FREQUENCY):
    rf_in = input_node(frequency, *setting["match"])
    out1 = rf_in * 7.0 * np.exp(-1j * frequency / 5e9)
    out_a = response(frequency, *setting["a"]) / 2
    out_b = response(frequency, *setting["b"]) / 2
    out_c = response(frequency, *setting["c"]) / 2
    write_raw(path, {"frequency": frequency, "v(rf_in)": rf_in,
                     "v(out_a)": out_a, "v(out_b)": out_b, "v(out_c)": out_c,
                     "v(out1)": out1,
                     "v(out2a)": out1 * 1.8, "v(out2b)": out1 * 1.6},
              plotname="AC Analysis")


def write_folder(folder, settings=DEFAULT):
    folder.mkdir(exist_ok=True)
    for mode, setting in settings.items():
        write_mode(folder / f"ac_{mode}.raw", setting)
    return folder


def expected_s11(resistance, capacitance):
    node = input_node(BAND, resistance, capacitance)
    return (20 * np.log10(abs(2 * node - 1))).max()


def test_one_pole_network(tmp_path):
    result = rf.figures(write_folder(tmp_path))
    gain_1ghz = 20 * np.log10(10 / np.sqrt(1 + 0.25))
    assert result["gain_dual_a_db"] == pytest.approx(gain_1ghz, abs=1e-6)
    assert result["gain_a_db"] == pytest.approx(
        20 * np.log10(11 / np.sqrt(1 + (1 / 1.8) ** 2)), abs=1e-6)
    exact = 2e9 * np.sqrt(10 ** 0.3 * (1 + 0.2 ** 2) - 1)
    assert result["f3db_dual_a_ghz"] * 1e9 == pytest.approx(exact, rel=2e-4)
    assert result["f3db_dual_a_ghz"] * 1e9 == pytest.approx(corner(10, 2e9), rel=2e-4)
    assert result["f3db_dual_b_ghz"] * 1e9 == pytest.approx(
        corner(9, 2.5e9, 0.3e9), rel=2e-4)
    for mode, setting in DEFAULT.items():
        assert result[f"s11_{mode}_db"] == pytest.approx(
            expected_s11(*setting["match"]), abs=1e-3)
    assert result["s11_max_db"] == max(result[f"s11_{mode}_db"] for mode in rf.MODES)
    assert result["s11_c_max_db"] == max(result[f"s11_{mode}_db"] for mode in rf.MODES_C)
    assert result["isolation_a_db"] == pytest.approx(
        20 * np.log10(abs(response(1e9, 11, 1.8e9) / response(1e9, 0.05, 2e9))),
        abs=1e-4)
    assert result["isolation_min_db"] == pytest.approx(
        20 * np.log10(abs(response(1e9, 10.5, 3e9) / response(1e9, 0.1, 2e9))),
        abs=1e-4)
    assert result["stage1_gain"] == pytest.approx(7.0, rel=1e-9)
    assert result["stage2a_gain"] == pytest.approx(1.8, rel=1e-9)
    assert result["stage2b_gain"] == pytest.approx(1.6, rel=1e-9)
    buffer_a = abs(response(0.7e9, 10, 2e9) / 2
                   / (1.8 * 7 * input_node(0.7e9, 60, 0.5e-12)))
    assert result["buffera_gain"] == pytest.approx(buffer_a, rel=1e-4)


def single_reading(gain, pole):
    return 20 * np.log10(gain / np.sqrt(1 + (0.9e9 / pole) ** 2))


def test_reading_at_900_mhz_and_its_offset(tmp_path):
    result = rf.figures(write_folder(tmp_path))
    assert result["gain_900_a_db"] == pytest.approx(single_reading(11, 1.8e9), abs=1e-4)
    assert result["gain_900_b_db"] == pytest.approx(single_reading(10.5, 3e9), abs=1e-4)
    assert result["gain_900_single_db"] == result["gain_900_a_db"]
    lowest = 20 * np.log10(abs(response(BAND, 9, 2.5e9, 0.3e9))).min()
    assert result["gain_min_db"] == pytest.approx(lowest, abs=1e-4)
    assert result["gain_offset_db"] == pytest.approx(
        single_reading(11, 1.8e9) - lowest, abs=1e-4)


@pytest.mark.parametrize("low", ["a", "b"])
def test_lower_single_reading_either_mode(tmp_path, low):
    settings = {mode: dict(setting) for mode, setting in DEFAULT.items()}
    high = "b" if low == "a" else "a"
    settings[low][low] = (8.0, 2.0e9, None)
    settings[high][high] = (12.0, 2.0e9, None)
    result = rf.figures(write_folder(tmp_path, settings))
    assert result["gain_900_single_db"] == result[f"gain_900_{low}_db"]
    assert result["gain_900_single_db"] == pytest.approx(single_reading(8, 2e9), abs=1e-4)
    assert result[f"gain_900_{high}_db"] == pytest.approx(single_reading(12, 2e9), abs=1e-4)
    assert result["gain_offset_db"] == pytest.approx(
        result["gain_900_single_db"] - result["gain_min_db"], abs=1e-12)


def test_band_edges_are_interpolated():
    frequency = np.array([0.3e9, 0.5e9, 0.9e9, 1.2e9])
    values = np.log(frequency)
    points, inside = rf.band(frequency, values)
    assert list(points) == [0.4e9, 0.5e9, 0.9e9, 1.0e9]
    np.testing.assert_allclose(inside, np.log(points))


@pytest.mark.parametrize("worst", ["dual", "a", "b"])
def test_worst_gain_and_match_found_in_any_mode(tmp_path, worst):
    settings = {mode: dict(setting) for mode, setting in DEFAULT.items()}
    active = {"dual": "a", "a": "a", "b": "b"}[worst]
    settings[worst][active] = (6.0, 1.2e9, None)
    settings[worst]["match"] = (90, 0.6e-12)
    result = rf.figures(write_folder(tmp_path, settings))
    label = "dual_a" if worst == "dual" else worst
    assert result["gain_min_db"] == result[f"gain_{label}_db"]
    assert result["gain_min_db"] == pytest.approx(
        20 * np.log10(6 / np.sqrt(1 + (1 / 1.2) ** 2)), abs=1e-6)
    assert result["s11_max_db"] == result[f"s11_{worst}_db"]
    assert result["s11_max_db"] == pytest.approx(expected_s11(90, 0.6e-12), abs=1e-3)
    assert result["f3db_min_ghz"] == result[f"f3db_{label}_ghz"]


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_worst_isolation_either_mode(tmp_path, order):
    settings = {mode: dict(setting) for mode, setting in DEFAULT.items()}
    poor, good = order
    settings[poor][good] = (1.0, 2.0e9, None)
    settings[good][poor] = (0.01, 2.0e9, None)
    result = rf.figures(write_folder(tmp_path, settings))
    assert result["isolation_min_db"] == result[f"isolation_{poor}_db"]
    assert result["isolation_min_db"] < result[f"isolation_{good}_db"] - 10


def test_off_follower_on_the_shared_node_sets_the_locked_isolation(tmp_path):
    settings = {mode: dict(setting) for mode, setting in DEFAULT.items()}
    settings["b"]["c"] = (0.3, 2.0e9, None)
    result = rf.figures(write_folder(tmp_path, settings))
    assert result["isolation_min_db"] == result["isolation_b_db"]
    assert result["isolation_b_db"] == pytest.approx(
        20 * np.log10(abs(response(1e9, 10.5, 3.0e9) / response(1e9, 0.3, 2.0e9))), abs=1e-3)


def test_modes_with_c_stay_out_of_the_locked_figures(tmp_path):
    settings = {mode: dict(setting) for mode, setting in DEFAULT.items()}
    settings["abc"]["c"] = (5.0, 2.5e9, None)
    settings["bc"]["match"] = (120, 0.8e-12)
    settings["ac"]["b"] = (2.0, 2.0e9, None)
    clean = rf.figures(write_folder(tmp_path / "clean"))
    result = rf.figures(write_folder(tmp_path / "worse", settings))
    for name in ("gain_min_db", "s11_max_db", "isolation_min_db", "f3db_min_ghz"):
        assert result[name] == clean[name]
    assert result["gain_c_min_db"] == result["gain_abc_c_db"]
    assert result["s11_c_max_db"] == result["s11_bc_db"]
    assert result["isolation_c_min_db"] == result["isolation_ac_db"]
    assert result["isolation_ac_db"] < clean["isolation_ac_db"] - 20


def test_swapped_mode_files(tmp_path):
    straight = rf.figures(write_folder(tmp_path / "straight"))
    swapped = {**DEFAULT, "a": DEFAULT["b"], "b": DEFAULT["a"]}
    crossed = rf.figures(write_folder(tmp_path / "crossed", swapped))
    assert straight["isolation_min_db"] > 20
    assert crossed["isolation_min_db"] < -20
    assert crossed["gain_min_db"] < straight["gain_min_db"] - 20


def test_flat_gain_has_no_corner(tmp_path):
    settings = {mode: dict(setting) for mode, setting in DEFAULT.items()}
    settings["b"]["b"] = (10.0, 1e12, None)
    with pytest.raises(MeasurementError, match="3 dB"):
        rf.figures(write_folder(tmp_path, settings))


def test_sweep_must_cover_the_band(tmp_path):
    write_folder(tmp_path)
    write_mode(tmp_path / "ac_a.raw", DEFAULT["a"], np.logspace(8.7, 10, 300))
    with pytest.raises(MeasurementError, match="misses"):
        rf.figures(tmp_path)


def test_cli_prints_every_figure(tmp_path):
    run = run_post("ac", write_folder(tmp_path))
    assert run.returncode == 0, run.stderr
    figures = printed_figures(run.stdout)
    assert len(figures) == len(run.stdout.splitlines())
    expected = {"gain_min_db", "s11_max_db", "isolation_min_db", "f3db_min_ghz",
                "gain_dual_a_db", "gain_dual_b_db", "gain_a_db", "gain_b_db",
                "s11_dual_db", "s11_a_db", "s11_b_db", "f3db_dual_a_ghz",
                "f3db_dual_b_ghz", "f3db_a_ghz", "f3db_b_ghz", "stage1_gain",
                "stage2a_gain", "stage2b_gain", "buffera_gain", "bufferb_gain",
                "gain_900_single_db", "gain_900_a_db", "gain_900_b_db", "gain_offset_db",
                "gain_c_min_db", "s11_c_max_db", "isolation_c_min_db", "f3db_c_min_ghz",
                "gain_c_db", "gain_ac_a_db", "gain_ac_c_db", "gain_bc_b_db", "gain_bc_c_db",
                "gain_abc_a_db", "gain_abc_b_db", "gain_abc_c_db", "s11_abc_db",
                "isolation_c_db", "isolation_ac_db", "isolation_bc_db", "gain_900_c_db",
                "gain_900_c_offset_db", "gain_900_all_db", "gain_all_min_db"}
    assert expected <= set(figures)


@pytest.mark.parametrize("damage", ["missing", "truncated"])
def test_cli_fails_on_bad_input(tmp_path, damage):
    write_folder(tmp_path)
    path = tmp_path / "ac_b.raw"
    if damage == "missing":
        path.unlink()
    else:
        path.write_bytes(path.read_bytes()[:-100])
    run = run_post("ac", tmp_path)
    assert run.returncode != 0
    assert printed_figures(run.stdout) == {}
    assert "ac_b.raw" in run.stderr
