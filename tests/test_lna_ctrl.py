import os
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
NETLIST = ROOT / "build" / "ctrl" / "lna_ctrl.spice"
PORT_LINE = (
    ".subckt lna_ctrl en_a en_b en_c test_en det_sel0 det_sel1 "
    "off_a off_b off_c det_on det_on_b sel_a sel_b sel_c vdd vss"
)

INPUTS = ["en_a", "en_b", "en_c", "test_en", "det_sel0", "det_sel1"]
OUTPUTS = ["off_a", "off_b", "off_c", "det_on", "det_on_b", "sel_a", "sel_b", "sel_c"]

VDD = 1.8
HOLD = 5e-9
EDGE = 100e-12
LOAD = "20f"
MARGIN = 0.1 * VDD


def truth_table(en_a, en_b, en_c, test_en, det_sel0, det_sel1):
    code = 2 * det_sel1 + det_sel0
    return {
        "off_a": 1 - en_a,
        "off_b": 1 - en_b,
        "off_c": 1 - en_c,
        "det_on": test_en,
        "det_on_b": 1 - test_en,
        "sel_a": test_en & (code == 0),
        "sel_b": test_en & (code == 1),
        "sel_c": test_en & (code == 2),
    }


def kit_files():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        pytest.fail("PDK_ROOT is not set")
    models = Path(pdk_root) / "sky130A/libs.tech/combined/sky130.lib.spice"
    cells = Path(pdk_root) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    for path in (models, cells):
        if not path.is_file():
            pytest.fail(f"kit file {path} not found")
    return models, cells


def build_netlist():
    if shutil.which("make") is None:
        pytest.fail("make not found on PATH")
    build = subprocess.run(["make", "ctrl"], cwd=ROOT, capture_output=True, text=True)
    if build.returncode != 0:
        pytest.fail(f"make ctrl failed:\n{build.stdout}\n{build.stderr}")
    if not NETLIST.is_file():
        pytest.fail(f"make ctrl did not write {NETLIST}")
    lines = NETLIST.read_text().splitlines()
    assert PORT_LINE in lines, f"{NETLIST} lacks the port line {PORT_LINE!r}"
    return NETLIST


def source_pwl(bits):
    # the source drives a kit inverter, so it carries the complement
    levels = [VDD * (1 - bit) for bit in bits]
    points = [(0.0, levels[0])]
    for index in range(1, len(levels)):
        start = index * HOLD
        points += [(start, levels[index - 1]), (start + EDGE, levels[index])]
    points.append((len(levels) * HOLD, levels[-1]))
    return " ".join(f"{time:.4e} {level:.3f}" for time, level in points)


def write_deck(folder, models, cells, netlist, vectors):
    saved = INPUTS + OUTPUTS
    lines = [
        "lna_ctrl truth table on kit cells",
        f".lib {models} tt",
        f".include {cells}",
        f".include {netlist}",
        "",
        f"vvdd vdd 0 {VDD}",
        "vvss vss 0 0",
        "",
    ]

    for position, name in enumerate(INPUTS):
        bits = [vector[position] for vector in vectors]
        lines.append(f"v{name} src_{name} vss pwl({source_pwl(bits)})")
        lines.append(f"xdrive_{name} src_{name} vss vss vdd vdd {name} sky130_fd_sc_hd__inv_1")
    lines.append("")

    lines.append(f"xdut {' '.join(INPUTS + OUTPUTS)} vdd vss lna_ctrl")
    for name in OUTPUTS:
        lines.append(f"cload_{name} {name} vss {LOAD}")

    stop = len(vectors) * HOLD
    lines += [
        "",
        f".tran 10p {stop:.4e}",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "run",
        "wrdata levels.txt " + " ".join(f"v({name})" for name in saved),
        ".endc",
        ".end",
    ]
    deck = folder / "lna_ctrl_truth.spice"
    deck.write_text("\n".join(lines) + "\n")
    return deck


def test_truth_table_on_kit_cells(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice not found on PATH")
    models, cells = kit_files()
    netlist = build_netlist()

    width = len(INPUTS)
    vectors = [tuple((code >> (width - 1 - bit)) & 1 for bit in range(width))
               for code in range(2 ** width)]
    deck = write_deck(tmp_path, models, cells, netlist, vectors)

    run = subprocess.run(
        ["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True
    )
    log = f"{run.stdout}\n{run.stderr}"
    if run.returncode != 0:
        pytest.fail(f"ngspice exited with {run.returncode}:\n{log}")
    data_file = tmp_path / "levels.txt"
    if not data_file.is_file():
        pytest.fail(f"ngspice wrote no data:\n{log}")

    data = np.loadtxt(data_file, skiprows=1, ndmin=2)
    names = INPUTS + OUTPUTS
    assert data.shape[1] == len(names) + 1, f"unexpected columns in {data_file}"
    assert np.all(np.isfinite(data)), "ngspice returned non-finite values"
    time = data[:, 0]
    stop = len(vectors) * HOLD
    assert time[-1] >= stop * (1 - 1e-6), f"transient ended at {time[-1]:.3e} s"

    # sample just before the next vector's edge starts
    failures = []
    for index, vector in enumerate(vectors):
        sample = (index + 1) * HOLD - EDGE
        wanted = dict(zip(INPUTS, vector))
        wanted.update(truth_table(*vector))
        for column, name in enumerate(names, start=1):
            level = float(np.interp(sample, time, data[:, column]))
            target = VDD * wanted[name]
            if abs(level - target) > MARGIN:
                failures.append(
                    f"vector {vector}: {name} = {level:.3f} V, expected {target:.2f} V"
                )
    assert not failures, "\n".join(failures)
