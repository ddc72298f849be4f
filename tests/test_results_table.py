import sys

import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "doc"))
import results_table  # noqa: E402

BOUNDS = {"gain": (("min", 14), "dB", False), "nf": (("max", 4.0), "dB", False)}


def write(tmp_path, lines):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\n" + "".join(line + "\n" for line in lines))
    return path


@pytest.mark.parametrize("order", [1, -1])
def test_worst_in_both_orders(tmp_path, order):
    lines = ["gain,tt sample 1,18,dB,schematic", "gain,tt sample 2,15,dB,schematic",
             "nf,ff_hot sample 1,3.9,dB,schematic", "nf,ff_hot sample 2,3.2,dB,schematic"][::order]
    text = results_table.table(write(tmp_path, lines), BOUNDS)
    assert "| gain | at least 14 dB | 15 |" in text
    assert "| nf | at most 4 dB |  |  |  |  | 3.9 |" in text


def test_unknown_row_and_missing_file_fail(tmp_path):
    with pytest.raises(ValueError):
        results_table.table(write(tmp_path, ["gainx,tt sample 1,18,dB,schematic"]), BOUNDS)
    with pytest.raises(ValueError):
        results_table.table(write(tmp_path, ["gain,no_such_corner sample 1,18,dB,schematic"]), BOUNDS)
    with pytest.raises(OSError):
        results_table.table(tmp_path / "none.csv", BOUNDS)


def test_extracted_beside_schematic(tmp_path):
    schematic = write(tmp_path, ["gain,tt sample 1,18,dB,schematic", "gain,tt sample 2,17,dB,schematic"])
    extracted = tmp_path / "extracted.csv"
    extracted.write_text("row,where,value,unit,netlist\n"
                         "gain,tt sample 1,16.5,dB,schematic\ngain,tt sample 2,17.5,dB,schematic\n"
                         "nf,ff_hot sample 1,3.8,dB,schematic\n")
    text = results_table.table(schematic, BOUNDS, extracted)
    assert "| Row | Limit | tt schematic | tt extracted | ss_cold schematic |" in text
    assert "| gain | at least 14 dB | 17 | 16.5 |" in text
    assert "| nf | at most 4 dB |  |  |  |  |  |  |  |  |  | 3.8 |  |  |  |  |" in text


def test_crossing_columns(tmp_path):
    text = results_table.table(write(tmp_path, ["gain,ss_1v8_low_rc temp=27 vdd=1.8 sample 1,17,dB,schematic"]), BOUNDS)
    assert text.splitlines()[0].endswith("| ff_1v8_high_rc | ss_1v8_low_rc |")
    assert "| gain | at least 14 dB |  |  |  |  |  |  | 17 |" in text
