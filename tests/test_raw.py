import numpy as np
import pytest

from conftest import run_ngspice, write_raw
from lna.raw import RawError, read, read_plot

DECK = """raw reader cases
vs in 0 dc 1 ac 1 pwl(0 0 1n 1)
r1 in out 1k
r2 out 0 1k
c1 out 0 1p
.control
set num_threads=1
op
write op.raw all
ac dec 5 1e6 1e10
write ac_bin.raw v(out) v(in)
tran 10p 3n
write tran_bin.raw v(out) v(in)
set filetype=ascii
setplot ac1
write ac_asc.raw v(out) v(in)
setplot tran1
write tran_asc.raw v(out) v(in)
set filetype=binary
write both.raw ac1.v(out) tran1.v(out)
write appended.raw tran1.v(out)
set appendwrite
write appended.raw ac1.v(out)
.endc
.end
"""


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    return run_ngspice(tmp_path_factory.mktemp("raw"), DECK)


def divider(frequency):
    shunt = 1 / (1 / 1e3 + 2j * np.pi * frequency * 1e-12)
    return shunt / (1e3 + shunt)


@pytest.mark.parametrize("form", ["bin", "asc"])
def test_ac_complex(runs, form):
    plot = read_plot(runs / f"ac_{form}.raw", "ac")
    assert plot.name == "AC Analysis" and plot.complex
    assert plot.points == 21
    out = plot["out"]
    assert np.iscomplexobj(out)
    np.testing.assert_allclose(out, divider(plot.scale), rtol=1e-9)
    np.testing.assert_array_equal(plot["v(out)"], out)
    assert np.all(plot["in"] == 1)


@pytest.mark.parametrize("form", ["bin", "asc"])
def test_tran_real(runs, form):
    plot = read_plot(runs / f"tran_{form}.raw", "tran")
    assert plot.name == "Transient Analysis" and not plot.complex
    time = plot.scale
    assert time[0] == 0 and time[-1] == pytest.approx(3e-9)
    np.testing.assert_allclose(plot["in"], np.minimum(time / 1e-9, 1), atol=1e-9)


def test_binary_equals_ascii(runs):
    for kind in ("ac", "tran"):
        binary = read_plot(runs / f"{kind}_bin.raw")
        ascii = read_plot(runs / f"{kind}_asc.raw")
        assert binary.names == ascii.names
        for name in binary.names:
            np.testing.assert_allclose(binary[name], ascii[name], rtol=1e-14)


def test_operating_point(runs):
    plot = read_plot(runs / "op.raw", "op")
    assert plot.name == "Operating Point"
    assert plot.real("out")[0] == pytest.approx(0.5)


def test_several_plots(runs):
    plots = read(runs / "both.raw")
    assert [plot.name for plot in plots] == ["AC Analysis", "Transient Analysis"]
    assert plots[0].complex and not plots[1].complex
    with pytest.raises(RawError, match="2 plots"):
        read_plot(runs / "both.raw")


def test_appendwrite(runs):
    plots = read(runs / "appended.raw")
    assert [plot.name for plot in plots] == ["Transient Analysis", "AC Analysis"]
    np.testing.assert_allclose(plots[1][plots[1].names[1]],
                               divider(plots[1].scale), rtol=1e-9)


def test_kind_is_checked(runs):
    with pytest.raises(RawError, match="scale"):
        read_plot(runs / "tran_bin.raw", "ac")
    with pytest.raises(RawError, match="must be real"):
        read_plot(runs / "ac_bin.raw", "noise")


def test_missing_file(tmp_path):
    with pytest.raises(OSError):
        read(tmp_path / "absent.raw")


def test_missing_vector(runs):
    with pytest.raises(RawError, match="no vector"):
        read_plot(runs / "ac_bin.raw")["rf_in"]


@pytest.mark.parametrize("form", ["bin", "asc"])
@pytest.mark.parametrize("keep", [0.3, 0.7, 0.95, 0.999, -2, -3])
def test_truncated(runs, tmp_path, form, keep):
    blob = (runs / f"tran_{form}.raw").read_bytes()
    cut = tmp_path / "cut.raw"
    cut.write_bytes(blob[:int(len(blob) * keep) if keep > 0 else keep])
    with pytest.raises(RawError):
        read(cut)


def test_empty(tmp_path):
    (tmp_path / "empty.raw").write_bytes(b"")
    with pytest.raises(RawError, match="empty"):
        read(tmp_path / "empty.raw")


@pytest.mark.parametrize("old, new", [
    (b"No. Points: 21", b"No. Points: 22"),
    (b"No. Points: 21", b"No. Points: 20"),
    (b"No. Variables: 3", b"No. Variables: 4"),
    (b"Flags: complex", b"Flags: real"),
    (b"Flags: complex", b"Flags: complex log"),
    (b"Plotname:", b"Plot name:"),
    (b"Binary:", b"Binery:"),
    (b"\t1\tv(out)", b"\t2\tv(out)"),
])
def test_garbled_header(runs, tmp_path, old, new):
    blob = (runs / "ac_bin.raw").read_bytes()
    assert blob.count(old) == 1
    garbled = tmp_path / "garbled.raw"
    garbled.write_bytes(blob.replace(old, new))
    with pytest.raises(RawError):
        read(garbled)


def test_trailing_bytes(runs, tmp_path):
    garbled = tmp_path / "garbled.raw"
    garbled.write_bytes((runs / "ac_bin.raw").read_bytes() + b"\x00" * 16)
    with pytest.raises(RawError, match="garbage"):
        read(garbled)


@pytest.mark.parametrize("old, new", [
    (b"\t1.000000000000000e+00,", b"\t1.000000000000000e+00;"),
    (b"\n 3\t", b"\n 4\t"),
    (b"\n 3\t", b"\n3.5\t"),
])
def test_garbled_ascii(runs, tmp_path, old, new):
    blob = (runs / "ac_asc.raw").read_bytes()
    assert old in blob
    garbled = tmp_path / "garbled.raw"
    garbled.write_bytes(blob.replace(old, new, 1))
    with pytest.raises(RawError):
        read(garbled)


def test_nan_is_refused(tmp_path):
    path = write_raw(tmp_path / "nan.raw", {"time": [0.0, 1.0],
                                            "out": [0.0, np.nan]})
    plot = read_plot(path, "tran")
    assert plot.scale[1] == 1.0
    with pytest.raises(RawError, match="NaN"):
        plot["out"]


@pytest.mark.parametrize("binary", [True, False])
def test_own_writer_round_trip(tmp_path, binary):
    frequency = np.linspace(1e8, 1e9, 7)
    values = np.exp(1j * frequency / 1e9)
    path = write_raw(tmp_path / "ac.raw", {"frequency": frequency,
                                           "rf_in": values},
                     plotname="AC Analysis", binary=binary)
    plot = read_plot(path, "ac")
    np.testing.assert_allclose(plot.scale, frequency)
    np.testing.assert_allclose(plot["rf_in"], values, rtol=1e-14)


def test_kit_noise_names(kit_noise_names):
    plot = read_plot(kit_noise_names, "noise")
    assert "onoise.m.xmn.msky130_fd_pr__nfet_01v8.id" in plot
    assert "onoise_r.xr1.r0_thermal" in plot
    assert "generated by tests/cases/make_noise_names.py" in plot.title
