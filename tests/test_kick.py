import numpy as np
import pytest

from conftest import write_raw
from lna import MeasurementError
from lna import kick

STEP = 10e-12
STOP = 25e-9
DELAY = 2e-9
EDGE = 50e-12
WIDTH = 0.5e-9
CURRENT = 2e-3
LEVEL = 0.84
RING = 250e6
# the kick current crosses half its height in the middle of its rising edge
ONSET = DELAY + EDGE / 2


def pulse(time):
    rise = np.clip((time - DELAY) / EDGE, 0, 1)
    fall = np.clip((time - DELAY - EDGE - WIDTH) / EDGE, 0, 1)
    return CURRENT * (rise - fall)


def ring(time, decay, amplitude=3e-3):
    """A sine from the kick onset whose envelope falls by e every decay seconds."""
    after = np.clip(time - ONSET, 0, None)
    envelope = np.exp(-after / decay) if np.isfinite(decay) else np.ones_like(after)
    return np.where(time >= ONSET, amplitude * envelope * np.sin(2 * np.pi * RING * after), 0.0)


def write_kick(folder, mode, decay, stop=STOP, current=CURRENT, **vectors):
    time = np.arange(0, stop + STEP / 2, STEP)
    columns = {"time": time, "out1": LEVEL + ring(time, decay),
               "supply": 1.79 + 0.5 * ring(time, decay),
               "kick": pulse(time) * current / CURRENT}
    columns.update({name: function(time) for name, function in vectors.items()})
    return write_raw(folder / f"kick_{mode}.raw", columns)


def write_modes(folder, decays):
    # modes left out of decays ring like the dual mode
    for mode in kick.MODES:
        if mode not in decays:
            decays = {**decays, mode: decays["dual"]}
    for mode, decay in decays.items():
        write_kick(folder, mode, decay)
    return folder


def test_damped_sine_gives_its_decay(tmp_path):
    write_modes(tmp_path, {"dual": 4e-9, "a": 8e-9, "b": 16e-9})
    result = kick.figures(tmp_path)
    late = kick.LATE[0]
    assert late == pytest.approx(16e-9)
    assert result["kick_decay_dual"] == pytest.approx(np.exp(-late / 4e-9), rel=2e-3)
    assert result["kick_decay_a"] == pytest.approx(np.exp(-late / 8e-9), rel=2e-3)
    assert result["kick_decay_b"] == pytest.approx(np.exp(-late / 16e-9), rel=2e-3)
    assert result["kick_decay_max"] == result["kick_decay_b"]


@pytest.mark.parametrize("worst", ["dual", "b", "bc", "abc"])
def test_worst_mode_either_order(tmp_path, worst):
    decays = {"dual": 4e-9, "a": 4e-9, "b": 4e-9}
    decays[worst] = 10e-9
    result = kick.figures(write_modes(tmp_path, decays))
    assert result["kick_decay_max"] == result[f"kick_decay_{worst}"]
    assert result["kick_decay_max"] == pytest.approx(np.exp(-1.6), rel=2e-3)


def test_settled_level_is_taken_before_the_kick(tmp_path):
    write_modes(tmp_path, {"dual": 4e-9, "a": 4e-9, "b": 4e-9})
    write_kick(tmp_path, "a", 4e-9, out1=lambda time: 0.3 + ring(time, 4e-9))
    result = kick.figures(tmp_path)
    assert result["kick_decay_a"] == pytest.approx(result["kick_decay_dual"], rel=1e-6)


@pytest.mark.parametrize("decay", [-8e-9, np.inf])
def test_ringing_that_does_not_fall_fails(tmp_path, decay):
    write_modes(tmp_path, {"dual": 4e-9, "a": 4e-9, "b": decay})
    with pytest.raises(MeasurementError, match="kick_b.raw: out1 has not settled"):
        kick.figures(tmp_path)


@pytest.mark.parametrize("mode", ["a", "c", "abc"])
def test_missing_mode_fails(tmp_path, mode):
    write_modes(tmp_path, {"dual": 4e-9, "b": 4e-9})
    (tmp_path / f"kick_{mode}.raw").unlink()
    with pytest.raises(MeasurementError, match=f"kick_{mode}.raw is missing"):
        kick.figures(tmp_path)


def test_garbled_record_fails(tmp_path):
    write_modes(tmp_path, {"dual": 4e-9, "a": 4e-9, "b": 4e-9})
    blob = (tmp_path / "kick_dual.raw").read_bytes()
    (tmp_path / "kick_dual.raw").write_bytes(blob[:len(blob) // 2])
    with pytest.raises(MeasurementError, match="cut short"):
        kick.figures(tmp_path)


def test_record_without_the_kick_current_fails(tmp_path):
    write_modes(tmp_path, {"dual": 4e-9, "a": 4e-9, "b": 4e-9})
    time = np.arange(0, STOP, STEP)
    write_raw(tmp_path / "kick_a.raw", {"time": time, "out1": LEVEL + ring(time, 4e-9)})
    with pytest.raises(MeasurementError, match="no vector 'kick'"):
        kick.figures(tmp_path)


def test_no_kick_fails(tmp_path):
    write_modes(tmp_path, {"dual": 4e-9, "a": 4e-9})
    write_kick(tmp_path, "b", 4e-9, current=0.0)
    with pytest.raises(MeasurementError, match="no kick"):
        kick.figures(tmp_path)


def test_out1_that_does_not_move_fails(tmp_path):
    write_modes(tmp_path, {"dual": 4e-9, "b": 4e-9})
    write_kick(tmp_path, "a", 4e-9, out1=lambda time: LEVEL + 1e-3 * ring(time, 4e-9))
    with pytest.raises(MeasurementError, match="too little"):
        kick.figures(tmp_path)


def test_short_record_fails(tmp_path):
    write_modes(tmp_path, {"dual": 4e-9, "a": 4e-9})
    write_kick(tmp_path, "b", 4e-9, stop=ONSET + 19e-9)
    with pytest.raises(MeasurementError, match="does not reach"):
        kick.figures(tmp_path)

