import sys

import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "benches"))
import gate_study  # noqa: E402

NETLIST = """.subckt lna_stage1 rf_in out1 fb vbp vdd vss
XMN out1 ng vss vss sky130_fd_pr__nfet_01v8 L=0.25 W=400 nf=80 ad=1
XMP out1 pg vdd vdd sky130_fd_pr__pfet_01v8 L=0.2 W=370 nf=74 ad=1
XRF1 ng fb sky130_fd_pr__res_generic_po W=3 L=39 m=1
.ends
"""


def test_drawn_fingers():
    # 80 fingers of 5 um at 0.25 um, contacted at both ends
    assert gate_study.gate_resistance(0.25, 400, 80, 12) == pytest.approx(48.2 * 5 / (12 * 0.25 * 80))
    assert gate_study.gate_resistance(0.25, 400, 80, 12) == pytest.approx(1.004, abs=1e-3)


def test_one_end_is_four_times_both_ends_and_longer_fingers_square():
    both = gate_study.gate_resistance(0.25, 400, 80, 12)
    assert gate_study.gate_resistance(0.25, 400, 80, 3) == pytest.approx(4 * both)
    assert gate_study.gate_resistance(0.25, 400, 80, 12, 2) == pytest.approx(4 * both)


def test_resistors_sit_in_the_gates():
    text, values = gate_study.study_netlist(NETLIST, "drawn")
    assert "XMN out1 ng_xmn vss vss" in text
    assert "XMP out1 pg_xmp vdd vdd" in text
    assert f"RGATE_XMN ng ng_xmn {values['XMN']:.4g}" in text
    assert f"RGATE_XMP pg pg_xmp {values['XMP']:.4g}" in text
    assert values["XMP"] > values["XMN"]
    assert gate_study.study_netlist(NETLIST, "none") == (NETLIST, {})


def test_garbled_netlist_fails():
    with pytest.raises(ValueError):
        gate_study.study_netlist(NETLIST.replace(" nf=80", ""), "drawn")
