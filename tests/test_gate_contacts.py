import io
import os
import re
import shutil
import struct
import subprocess
import sys
from contextlib import redirect_stderr, redirect_stdout

import klayout.db as db
import pytest

from conftest import CASES, ROOT
from lna import gate_contacts

SCRIPTS = CASES / "gate_contacts"
MAGIC_ERROR = re.compile(r"^error|invalid command|can.t read|wrong # args", re.I | re.M)
FAILING = re.compile(r"^finger at \((-?[\d.]+), (-?[\d.]+)\) um: "
                     r"no poly contact at the (.+) ends?$", re.M)
GROUP = re.compile(r"^poly group at .*: (\d+) fingers?, (\d+) fed at both ends, "
                   r"(\d+) at one end, gate resistance ([\d.]+) ohm$", re.M)


@pytest.fixture(scope="session")
def cells(tmp_path_factory):
    """Every test cell in tests/cases/gate_contacts, drawn afresh by Magic."""
    if shutil.which("magic") is None:
        pytest.fail("magic is not on PATH")
    if not os.environ.get("PDK_ROOT"):
        pytest.fail("PDK_ROOT is not set")
    rc = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/magic/sky130A.magicrc")
    folder = tmp_path_factory.mktemp("gate_contacts")
    scripts = sorted(SCRIPTS.glob("*.tcl"))
    assert scripts, f"no Magic scripts in {SCRIPTS}"
    runs = [(script, subprocess.Popen(["magic", "-dnull", "-noconsole", "-rcfile", rc,
                                        str(script)],
                                       cwd=folder, stdin=subprocess.DEVNULL, text=True,
                                       stdout=subprocess.PIPE, stderr=subprocess.STDOUT))
            for script in scripts]
    for script, run in runs:
        log, _ = run.communicate()
        gds = folder / f"{script.stem}.gds"
        if run.returncode or MAGIC_ERROR.search(log) or not gds.is_file():
            pytest.fail(f"{script.name} drew no clean cell:\n{log[-2000:]}")
    return folder


def check(gds, cell, *extra):
    argv = [str(gds), "--cell", cell, *extra]
    stdout, stderr = io.StringIO(), io.StringIO()
    with redirect_stdout(stdout), redirect_stderr(stderr):
        code = gate_contacts.main(argv)
    return subprocess.CompletedProcess(argv, code, stdout.getvalue(), stderr.getvalue())


def check_cell(cells, cell, *extra):
    return check(cells / f"{cell}.gds", cell, *extra)


def failing(stdout):
    return {(float(x), float(y)): ends for x, y, ends in FAILING.findall(stdout)}


def groups(stdout):
    return [(int(fingers), int(both), int(one), float(ohm))
            for fingers, both, one, ohm in GROUP.findall(stdout)]


def test_generator_contacts_at_both_ends_pass(cells):
    run = subprocess.run([sys.executable, "-m", "lna.gate_contacts",
                          str(cells / "gc_both_ends.gds"), "--cell", "gc_both_ends"],
                         cwd=ROOT, capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr
    assert "checked 4 fingers in 4 poly groups" in run.stdout
    # 48.2 * 2 / 12 for one finger of 1 um at 0.5 um fed at both ends
    assert groups(run.stdout) == [(1, 1, 0, pytest.approx(8.03, abs=0.01))] * 4


def test_alternating_contacts_fail_at_one_end_of_every_finger(cells):
    run = check_cell(cells, "gc_alternating")
    assert run.returncode == 1
    assert failing(run.stdout) == {(0.84, 1.285): "top", (1.38, 1.285): "bottom",
                                   (1.92, 1.285): "top", (2.46, 1.285): "bottom"}
    # 48.2 * 4 / 3, four times the figure of the same finger fed at both ends
    assert groups(run.stdout) == [(1, 0, 1, pytest.approx(64.27, abs=0.01))] * 4


def test_missing_top_contacts_fail(cells):
    run = check_cell(cells, "gc_no_top")
    assert run.returncode == 1
    assert sorted(failing(run.stdout).values()) == ["top"] * 4


def test_rotated_device_passes(cells):
    run = check_cell(cells, "gc_rotated")
    assert run.returncode == 0, run.stdout + run.stderr
    assert groups(run.stdout) == [(1, 1, 0, pytest.approx(8.03, abs=0.01))] * 4


def test_rotated_device_names_the_missing_end(cells):
    # magic rotates clockwise and moves the top end to the right
    run = check_cell(cells, "gc_rotated_no_top")
    assert run.returncode == 1
    assert sorted(failing(run.stdout).values()) == ["right"] * 4


def test_poly_bar_with_contacts_in_line_passes(cells):
    run = check_cell(cells, "gc_poly_bar")
    assert run.returncode == 0, run.stdout + run.stderr
    # four fingers of 1 um at 0.25 um in parallel: 48.2 * 4 / 12 / 4
    assert groups(run.stdout) == [(4, 4, 0, pytest.approx(4.02, abs=0.01))]


def test_reach_counts_from_the_diffusion_edge(cells):
    # the contacts of the poly bar sit 0.19 um from the diffusion
    assert check_cell(cells, "gc_poly_bar", "--reach", "0.19").returncode == 0
    run = check_cell(cells, "gc_poly_bar", "--reach", "0.18")
    assert run.returncode == 1
    assert sorted(failing(run.stdout).values()) == ["top and bottom"] * 4


def test_contact_out_of_line_on_the_same_bar_fails(cells):
    run = check_cell(cells, "gc_bar_gap")
    assert run.returncode == 1
    assert failing(run.stdout) == {(1.92, 1.285): "top"}
    assert groups(run.stdout) == [(4, 3, 1, pytest.approx(4.94, abs=0.01))]


def test_contacts_on_a_detached_bar_fail(cells):
    run = check_cell(cells, "gc_detached")
    assert run.returncode == 1
    assert sorted(failing(run.stdout).values()) == ["top"] * 4


def test_rotated_bar_names_the_missing_end(cells, tmp_path):
    layout = db.Layout()
    layout.read(str(cells / "gc_bar_gap.gds"))
    layout.cell("gc_bar_gap").transform(db.Trans(db.Trans.R90))
    rotated = tmp_path / "gc_bar_gap_r90.gds"
    layout.write(str(rotated))

    # klayout rotates counterclockwise and moves the top end to the left
    run = check(rotated, "gc_bar_gap")
    assert run.returncode == 1
    assert failing(run.stdout) == {(-1.285, 1.92): "left"}
    assert groups(run.stdout) == [(4, 3, 1, pytest.approx(4.94, abs=0.01))]


def test_malformed_fingers_fail(tmp_path):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("malformed")
    diff = layout.layer(*gate_contacts.DIFF)
    poly = layout.layer(*gate_contacts.POLY)
    cell.shapes(diff).insert(db.DBox(0, 0, 4, 1))
    # poly that stops at the diffusion edge, a gate with a spur and a stray strip
    cell.shapes(poly).insert(db.DBox(0.5, -0.3, 0.75, 1))
    cell.shapes(poly).insert(db.DBox(5, 0, 6, 0.3))
    cell.shapes(poly).insert(db.DBox(2, -0.3, 2.25, 1.3))
    cell.shapes(poly).insert(db.DBox(2, 0.4, 2.8, 0.6))
    gds = tmp_path / "malformed.gds"
    layout.write(str(gds))

    run = check(gds, "malformed")
    assert run.returncode == 1
    assert "finger at (0.625, 0.500) um: cannot tell where its poly leaves" in run.stdout
    assert "finger at (2.400, 0.500) um: gate is not a rectangle" in run.stdout
    assert "checked 2 fingers in 2 poly groups" in run.stdout


def test_cell_without_gates_fails(cells):
    run = check_cell(cells, "gc_no_gate")
    assert run.returncode == 2
    assert "no gate" in run.stderr


def test_missing_or_garbled_input_fails(cells, tmp_path):
    run = check(tmp_path / "absent.gds", "gc_both_ends")
    assert run.returncode == 2 and "no such file" in run.stderr

    truncated = tmp_path / "truncated.gds"
    truncated.write_bytes((cells / "gc_both_ends.gds").read_bytes()[:3000])
    run = check(truncated, "gc_both_ends")
    assert run.returncode == 2 and "cannot read" in run.stderr

    run = check(cells / "gc_both_ends.gds", "gc_absent")
    assert run.returncode == 2 and "no cell gc_absent" in run.stderr


def png_size(path):
    data = path.read_bytes()
    assert data[:8] == b"\x89PNG\r\n\x1a\n"
    return struct.unpack(">II", data[16:24])


def draw_png(gds, cell, target):
    return subprocess.run([sys.executable, "doc/layout_png.py", str(gds), "--cell", cell,
                           "-o", str(target)], cwd=ROOT, capture_output=True, text=True)


def test_layout_png(cells, tmp_path):
    target = tmp_path / "layout_gc_poly_bar.png"
    run = draw_png(cells / "gc_poly_bar.gds", "gc_poly_bar", target)
    assert run.returncode == 0, run.stdout + run.stderr
    width, height = png_size(target)
    assert width == 800 and 600 < height < 700
    assert 2000 < target.stat().st_size < 100000


def test_layout_png_fails_without_file_or_cell(cells, tmp_path):
    target = tmp_path / "layout.png"
    assert draw_png(tmp_path / "absent.gds", "gc_poly_bar", target).returncode != 0
    assert draw_png(cells / "gc_poly_bar.gds", "gc_absent", target).returncode != 0
    assert not target.exists()
