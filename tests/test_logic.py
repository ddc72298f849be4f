import sys

import pytest

from conftest import CASES, ROOT

sys.path.insert(0, str(ROOT / "benches" / "logic"))
import logic_bench  # noqa: E402
from logic_bench import LogicBenchError, parse_log  # noqa: E402

CLEAN = """mismatch: sel_a = 1, expected 0, for en_a en_b en_c test_en det_sel1 det_sel0 = 000101
failures = 3
reset_unknowns = 2
end of logic test
"""


def test_counts_are_read_by_name():
    assert parse_log(CLEAN, "rtl") == {"failures": 3, "reset_unknowns": 2}
    swapped = CLEAN.replace("failures = 3\nreset_unknowns = 2",
                            "reset_unknowns = 2\nfailures = 3")
    assert parse_log(swapped, "rtl") == {"failures": 3, "reset_unknowns": 2}


@pytest.mark.parametrize("text", [
    "",
    CLEAN.replace("reset_unknowns = 2\n", ""),
    CLEAN.replace("failures = 3\n", ""),
    CLEAN.replace("end of logic test\n", ""),
    CLEAN.replace("failures = 3", "failures = x"),
    CLEAN.replace("failures = 3", "failures = -1"),
    CLEAN.replace("reset_unknowns = 2", "reset_unknowns = 2.5"),
    CLEAN.replace("reset_unknowns = 2", "reset_unknowns ="),
    CLEAN + "failures = 0\n",
    CLEAN.replace("failures = 3\n", "failures = 3\nfailures = 0\n"),
])
def test_missing_or_garbled_output_fails(text):
    with pytest.raises(LogicBenchError):
        parse_log(text, "rtl")


def test_clean_rtl_has_no_failure(tmp_path):
    counts = logic_bench.simulate("rtl", logic_bench.TESTBENCH + [logic_bench.RTL], [], tmp_path)
    assert counts == {"failures": 0, "reset_unknowns": 0}


def test_clean_netlist_has_no_failure(tmp_path):
    assert logic_bench.NETLIST.is_file(), "run make ctrl first"
    sources = logic_bench.cell_models() + [logic_bench.NETLIST] + logic_bench.TESTBENCH
    counts = logic_bench.simulate("gates", sources, logic_bench.GATE_DEFINES, tmp_path)
    assert counts == {"failures": 0, "reset_unknowns": 0}


def test_broken_decoder_is_counted(tmp_path):
    # off_a is wrong in all 64 vectors after reset and in 128 of the two sweeps,
    # sel_b floats in 64 vectors after reset and in 128 of the sweeps, and sel_c
    # is wrongly high at code 11 in test mode, 8 vectors after reset and 16 in the sweeps
    sources = logic_bench.TESTBENCH + [CASES / "lna_ctrl_broken.sv"]
    counts = logic_bench.simulate("rtl", sources, [], tmp_path)
    assert counts == {"failures": 64 + 128 + 128 + 8 + 16, "reset_unknowns": 64}


def test_compile_error_fails(tmp_path):
    sources = logic_bench.TESTBENCH + [CASES / "lna_ctrl_syntax_error.sv"]
    with pytest.raises(LogicBenchError):
        logic_bench.simulate("rtl", sources, [], tmp_path)


def test_missing_source_fails(tmp_path):
    sources = logic_bench.TESTBENCH + [tmp_path / "lna_ctrl.sv"]
    with pytest.raises(LogicBenchError):
        logic_bench.simulate("rtl", sources, [], tmp_path)


def test_views_are_summed(tmp_path, monkeypatch, capsys):
    results = {"rtl": {"failures": 3, "reset_unknowns": 1},
               "gates": {"failures": 4, "reset_unknowns": 5}}
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(logic_bench, "ensure_netlist", lambda work: None)
    monkeypatch.setattr(logic_bench, "simulate",
                        lambda view, sources, defines, work: results[view])
    assert logic_bench.main() == 0
    assert capsys.readouterr().out.splitlines() == ["failures = 7", "reset_unknowns = 6"]


def test_failed_view_gives_no_figures(tmp_path, monkeypatch, capsys):
    def simulate(view, sources, defines, work):
        if view == "gates":
            raise LogicBenchError("gates: vvp exited with 1")
        return {"failures": 0, "reset_unknowns": 0}

    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(logic_bench, "ensure_netlist", lambda work: None)
    monkeypatch.setattr(logic_bench, "simulate", simulate)
    assert logic_bench.main() == 1
    assert capsys.readouterr().out == ""


def test_missing_pdk_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(LogicBenchError):
        logic_bench.cell_models()
