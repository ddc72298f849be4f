import shutil

import numpy as np
import pytest

from conftest import printed_figures, run_ngspice, run_post, write_raw
from lna import MeasurementError
from lna import noise
from lna.raw import read_plot

# a noiseless 50 ohm source drives a series resistance r1 (rf1 plus a pad
# resistor) into two shunt resistors, one in each stage, with the output
# open, so at 290 K the noise factor is 1 + (r1 + (rs + r1)^2 / r2) / rs
DECK = """resistive attenuator of known noise figure
.temp 16.85
.subckt rf1 p n
r0 p n %(rf1)s noisy=%(rf1_noisy)s
.ends
.subckt load p n
r0 p n %(shunt2)s
.ends
.subckt stage1 in out
xrf1 in out rf1
rsh out 0 %(shunt1)s noisy=%(rf1_noisy)s
.ends
.subckt stage2 in
xload in 0 load
.ends
.subckt lna rf_in out
rpad rf_in pad 10
xstage1 pad out stage1
xstage2a out stage2
.ends
vs src 0 dc 0 ac 1
rs src rf_in 50 noisy=%(noisy)s
xdut rf_in out lna
.control
set num_threads=1
noise v(out) vs dec 20 1e8 1e10 1
setplot noise1
write %(name)s all
.endc
.end
"""


def expected_factor(rf1=40, shunt1=300, shunt2=150):
    series = rf1 + 10
    shunt = 1 / (1 / shunt1 + 1 / shunt2)
    return 1 + (series + (50 + series) ** 2 / shunt) / 50


def expected_shares(rf1=40, shunt1=300, shunt2=150):
    series = rf1 + 10
    shunt = 1 / (1 / shunt1 + 1 / shunt2)
    through = (shunt / (50 + series + shunt)) ** 2
    node = (1 / (1 / (50 + series) + 1 / shunt)) ** 2
    # the stage-1 shunt is a resistor too, so it joins RF1
    powers = {"stage1_resistors": rf1 * through + node / shunt1, "other": 10 * through,
              "stage1": 0.0, "stage2": node / shunt2}
    total = sum(powers.values())
    return {group: power / total for group, power in powers.items()}


def simulate(folder, name, noisy=0, rf1=40, shunt1=300, shunt2=150,
             rf1_noisy=1):
    folder.mkdir(exist_ok=True)
    run_ngspice(folder, DECK % {"name": name, "noisy": noisy, "rf1": rf1,
                                "shunt1": shunt1, "shunt2": shunt2,
                                "rf1_noisy": rf1_noisy})
    return folder / name


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    folder = tmp_path_factory.mktemp("noise")
    simulate(folder, "plain.raw")
    simulate(folder, "worse.raw", shunt2=60)
    simulate(folder, "noisy_source.raw", noisy=1)
    return folder


def test_known_noise_figure(runs):
    plot = read_plot(runs / "plain.raw", "noise")
    factor = noise.noise_factor(plot.real("inoise_spectrum"))
    np.testing.assert_allclose(factor, expected_factor(), rtol=1e-4)
    assert 10 * np.log10(expected_factor()) == pytest.approx(6.0206, abs=1e-4)


def test_noisy_source_would_read_one_more(runs):
    plot = read_plot(runs / "noisy_source.raw", "noise")
    factor = noise.noise_factor(plot.real("inoise_spectrum"))
    np.testing.assert_allclose(factor, expected_factor() + 1, rtol=1e-4)


def test_device_totals_and_shares(runs):
    plot = read_plot(runs / "plain.raw", "noise")
    assert sorted(noise.devices(plot)) == [
        "r.xdut.rpad", "r.xdut.xstage1.rsh", "r.xdut.xstage1.xrf1.r0",
        "r.xdut.xstage2a.xload.r0"]
    shares = noise.contributions(plot)
    for group, share in expected_shares().items():
        assert shares[group] == pytest.approx(share, abs=1e-4)


def test_kit_device_names(kit_noise_names):
    plot = read_plot(kit_noise_names, "noise")
    assert sorted(noise.devices(plot)) == [
        "m.xmn.msky130_fd_pr__nfet_01v8", "r.xr1.r0", "r.xr2.rbody",
        "r.xr2.rhead"]
    # the totals add up, and only the missing stage-1 resistors stop the shares
    with pytest.raises(MeasurementError, match="RF1"):
        noise.contributions(plot)


@pytest.mark.parametrize("name, expected", [
    ("r.xdut.xstage1.xrf1.r0", True),
    ("r.xdut.xstage1.x1.rsky130_fd_pr__res_generic_po", True),
    ("r.xdut.xstage1.x0.x0.rbody", True),
    ("m.xdut.xstage1.x6.msky130_fd_pr__nfet_01v8", False),
    ("r.xdut.xstage2a.x1.rsky130_fd_pr__res_generic_po", False),
    ("r.xdut.xstage10.r0", False),
])
def test_stage1_resistors_by_kind_not_name(name, expected):
    assert noise.is_stage1_resistor(name) is expected


def copy_modes(folder, target, a, b):
    target.mkdir()
    shutil.copy(folder / a, target / "noise_a.raw")
    shutil.copy(folder / b, target / "noise_b.raw")
    return target


@pytest.mark.parametrize("order", [("plain.raw", "worse.raw"),
                                   ("worse.raw", "plain.raw")])
def test_worst_mode_either_order(runs, tmp_path, order):
    result = noise.figures(copy_modes(runs, tmp_path / "modes", *order))
    worse = 10 * np.log10(expected_factor(shunt2=60))
    plain = 10 * np.log10(expected_factor())
    bad_mode = "a" if order[0] == "worse.raw" else "b"
    good_mode = "b" if bad_mode == "a" else "a"
    assert result["nf_max_db"] == pytest.approx(worse, abs=1e-3)
    assert result[f"nf_{bad_mode}_db"] == pytest.approx(worse, abs=1e-3)
    assert result[f"nf_{good_mode}_db"] == pytest.approx(plain, abs=1e-3)
    averaged = {group: (expected_shares()[group]
                        + expected_shares(shunt2=60)[group]) / 2
                for group in ("stage1_resistors", "stage1", "stage2", "other")}
    for group, share in averaged.items():
        assert result[f"share_{group}"] == pytest.approx(share, abs=1e-4)


def test_silent_rf1_fails(runs, tmp_path):
    folder = tmp_path / "silent"
    simulate(folder, "noise_a.raw", rf1_noisy=0)
    shutil.copy(folder / "noise_a.raw", folder / "noise_b.raw")
    with pytest.raises(MeasurementError, match="RF1"):
        noise.figures(folder)


def test_double_counting_fails(runs, tmp_path):
    plot = read_plot(runs / "plain.raw", "noise")
    vectors = {name: plot.real(name) for name in plot.names}
    vectors["onoise_r.xdut.xstage1.rsh_extra"] = vectors["onoise_r.xdut.xstage1.rsh"]
    path = write_raw(tmp_path / "noise_a.raw", vectors,
                     plotname="Noise Spectral Density Curves")
    with pytest.raises(MeasurementError, match="adds up"):
        noise.contributions(read_plot(path, "noise"))


def test_cli(runs, tmp_path):
    folder = copy_modes(runs, tmp_path / "modes", "plain.raw", "worse.raw")
    run = run_post("noise", folder)
    assert run.returncode == 0, run.stderr
    assert set(printed_figures(run.stdout)) == {
        "nf_max_db", "nf_a_db", "nf_b_db", "share_stage1_resistors", "share_stage1",
        "share_stage2", "share_other"}
    (folder / "noise_b.raw").write_bytes(b"Title: x\nPlotname: y\n")
    run = run_post("noise", folder)
    assert run.returncode != 0 and printed_figures(run.stdout) == {}
