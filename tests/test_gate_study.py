import sys

import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "benches"))
import gate_study  # noqa: E402

NETLIST = """* lna_stage2, extracted by Magic
.subckt lna_stage2 out1 out2 fb vbp2 vdd vss
X0 vdd pg out2 vdd sky130_fd_pr__pfet_01v8 ad=1.65 pd=10.33 as=1.65 ps=10.33 w=10 l=0.15
X1 out2 pg vdd vdd sky130_fd_pr__pfet_01v8 ad=1.65 pd=10.33 as=1.65 ps=10.33 w=10 l=0.15
X2 vss ng out2 vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=0.25
X3 out2 ng vss vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=0.25
X4 vss vss vss vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=0.25
X5 ng fb sky130_fd_pr__res_generic_po w=2 l=48
Cw0 ng vss 1.6e-14
.ends lna_stage2
"""


def test_drawn_fingers():
    # one 4 um finger at 0.25 um, contacted at both ends
    assert gate_study.gate_resistance(4, 0.25, 12) == pytest.approx(48.2 * 4 / (12 * 0.25))
    assert gate_study.gate_resistance(4, 0.25, 12, 8) == pytest.approx(8.033, abs=1e-3)
    assert gate_study.gate_resistance(10, 0.15, 12, 24) == pytest.approx(11.16, abs=0.01)


def test_one_end_is_four_times_both_ends():
    both = gate_study.gate_resistance(8, 0.25, 12, 4)
    assert gate_study.gate_resistance(8, 0.25, 3, 4) == pytest.approx(4 * both)
    assert gate_study.gate_resistance(8, 0.25, 3, 4) == pytest.approx(128.5, abs=0.1)


def test_resistors_sit_in_every_signal_gate():
    text, totals = gate_study.study_netlist(NETLIST)
    assert "X0 vdd pg_x0 out2 vdd" in text
    assert "X3 out2 ng_x3 vss vss" in text
    assert "Rgate_x0 pg pg_x0 267.778" in text
    assert "Rgate_x2 ng ng_x2 64.2667" in text
    assert "X4 vss vss vss vss" in text
    assert "Rgate_x4" not in text
    assert text.count("Rgate_") == 4
    assert totals["ng"] == pytest.approx(64.2667 / 2, rel=1e-4)
    assert totals["pg"] == pytest.approx(267.778 / 2, rel=1e-4)


def test_another_drawing_shares_its_total_among_the_fingers():
    text, totals = gate_study.study_netlist(NETLIST, gate_study.STAGE2_ONE_END)
    assert totals["ng"] == pytest.approx(128.53, abs=0.01)
    assert totals["pg"] == pytest.approx(44.63, abs=0.01)
    assert "Rgate_x2 ng ng_x2 257.067" in text


def test_cases_cover_both_stages():
    assert gate_study.CASES["none"] == {}
    assert set(gate_study.CASES["drawn"]) == {"lna_stage1", "lna_stage2"}


def test_garbled_netlist_fails():
    with pytest.raises(ValueError):
        gate_study.study_netlist(NETLIST.replace(" w=4 l=0.25", " l=0.25"))
    with pytest.raises(ValueError):
        gate_study.study_netlist(NETLIST.replace(" pg ", " pgx "))
    with pytest.raises(ValueError):
        gate_study.study_netlist(NETLIST.replace(".ends lna_stage2", ""))


def test_missing_extraction_fails(tmp_path):
    assert gate_study.main([str(tmp_path / "none"), str(tmp_path / "out")]) == 1


def test_merged_fingers_fail():
    # a netlist of make merged holds one line for many fingers, where one resistor would
    # stand for the gate resistance of all of them
    merged = NETLIST.replace("w=4 l=0.25\nX3", "w=4 l=0.25 m=2 mult=2\nX3")
    with pytest.raises(ValueError, match="merged device"):
        gate_study.study_netlist(merged)
