import numpy as np
import pytest

from conftest import write_raw
from lna import MeasurementError
from lna import mode_current, post

LEVELS = {mode: tuple(1.8 if high else 0.0 for high in enables)
          for mode, enables in mode_current.ENABLES.items()}
CURRENTS = {"off": 10e-3, "a": 11e-3, "b": 11.5e-3, "c": 11.4e-3, "dual": 12e-3,
            "ac": 12.1e-3, "bc": 12.2e-3, "abc": 13.3e-3}


def write_mode(folder, mode, current, pins=None, points=201):
    time = np.linspace(0, 200e-9, points)
    en_a, en_b, en_c = pins or LEVELS[mode]
    # a start-up transient in the first half, which the average must leave out
    supply = np.where(time < 90e-9, 3 * current, current)
    write_raw(folder / f"mode_{mode}.raw", {
        "time": time, "v_vdd": np.full(points, 1.8), "i_vdd": supply,
        "v(en_a)": np.full(points, en_a), "v(en_b)": np.full(points, en_b),
        "v(en_c)": np.full(points, en_c)})


def write_run(folder, currents):
    for mode, current in {**CURRENTS, **currents}.items():
        write_mode(folder, mode, current)


def test_known_currents(tmp_path):
    write_run(tmp_path, {})
    result = mode_current.figures(tmp_path)
    assert result["idd_c_ma"] == pytest.approx(11.4, rel=1e-6)
    assert result["idd_abc_ma"] == pytest.approx(13.3, rel=1e-6)
    assert result["idd_off_ma"] == pytest.approx(10.0, rel=1e-6)
    assert result["idd_a_ma"] == pytest.approx(11.0, rel=1e-6)
    assert result["idd_b_ma"] == pytest.approx(11.5, rel=1e-6)
    assert result["idd_dual_ma"] == pytest.approx(12.0, rel=1e-6)


def test_swapped_mode_pins_fail(tmp_path):
    write_run(tmp_path, {"off": 10e-3, "b": 11e-3, "dual": 12e-3})
    write_mode(tmp_path, "a", 11e-3, pins=LEVELS["b"])
    with pytest.raises(MeasurementError, match="en_a falls"):
        mode_current.figures(tmp_path)


def test_crossed_c_pin_fails(tmp_path):
    write_run(tmp_path, {})
    write_mode(tmp_path, "bc", 12e-3, pins=LEVELS["dual"])
    with pytest.raises(MeasurementError, match="en_a rises"):
        mode_current.figures(tmp_path)


def test_current_out_of_the_circuit_fails(tmp_path):
    write_run(tmp_path, {"off": -10e-3, "a": 11e-3, "b": 11e-3, "dual": 12e-3})
    with pytest.raises(MeasurementError, match="not positive"):
        mode_current.figures(tmp_path)


def test_missing_mode_fails(tmp_path):
    write_run(tmp_path, {})
    (tmp_path / "mode_ac.raw").unlink()
    with pytest.raises(OSError):
        mode_current.figures(tmp_path)


def test_garbled_raw_fails(tmp_path):
    write_run(tmp_path, {"off": 10e-3, "a": 11e-3, "b": 11e-3, "dual": 12e-3})
    path = tmp_path / "mode_b.raw"
    path.write_bytes(path.read_bytes()[:-100])
    with pytest.raises(MeasurementError, match="cut short"):
        mode_current.figures(tmp_path)


def test_entry_point_exits_non_zero_on_a_garbled_file(tmp_path):
    write_run(tmp_path, {"off": 10e-3, "a": 11e-3, "b": 11e-3, "dual": 12e-3})
    (tmp_path / "mode_dual.raw").write_text("Title: x\nnot a raw file\n")
    assert post.main(["mode_current", "--dir", str(tmp_path)]) == 1


def test_entry_point_prints_every_mode(tmp_path, capsys):
    write_run(tmp_path, {"off": 10e-3, "a": 11e-3, "b": 11.5e-3, "dual": 12e-3})
    assert post.main(["mode_current", "--dir", str(tmp_path)]) == 0
    printed = capsys.readouterr().out.splitlines()
    assert printed == ["idd_off_ma = 10", "idd_a_ma = 11", "idd_b_ma = 11.5", "idd_c_ma = 11.4",
                       "idd_dual_ma = 12", "idd_ac_ma = 12.1", "idd_bc_ma = 12.2",
                       "idd_abc_ma = 13.3"]
