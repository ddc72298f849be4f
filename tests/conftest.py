import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(ROOT))


def write_raw(path, vectors, plotname="Transient Analysis", binary=True,
              append=False):
    """Write one plot in the ngspice raw format, the first vector its scale."""
    names = list(vectors)
    columns = [np.asarray(vectors[name]) for name in names]
    is_complex = any(np.iscomplexobj(column) for column in columns)
    points = len(columns[0])
    kinds = {"time": "time", "frequency": "frequency"}
    lines = ["Title: synthetic test data", "Date: none",
             f"Plotname: {plotname}",
             f"Flags: {'complex' if is_complex else 'real'}",
             f"No. Variables: {len(names)}", f"No. Points: {points}",
             "Variables:"]
    lines += [f"\t{index}\t{name}\t{kinds.get(name, 'voltage')}"
              for index, name in enumerate(names)]
    table = np.column_stack([column.astype(complex if is_complex else float)
                             for column in columns])
    with open(path, "ab" if append else "wb") as handle:
        if binary:
            handle.write(("\n".join(lines) + "\nBinary:\n").encode())
            if is_complex:
                table = np.column_stack([table.real, table.imag]).reshape(
                    points, 2, len(names)).transpose(0, 2, 1)
            handle.write(np.ascontiguousarray(table, dtype="<f8").tobytes())
        else:
            body = []
            for point, row in enumerate(table):
                cells = [f"{value.real:.15e},{value.imag:.15e}" if is_complex
                         else f"{value:.15e}" for value in row]
                body.append(f" {point}\t" + "\n\t".join(cells))
            handle.write(("\n".join(lines) + "\nValues:\n"
                          + "\n".join(body) + "\n").encode())
    return Path(path)


def run_ngspice(folder, deck):
    """Run one deck in batch mode in its own folder, on one thread."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    folder = Path(folder)
    (folder / "deck.sp").write_text(deck)
    run = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder,
                         capture_output=True, text=True, timeout=120)
    if run.returncode != 0:
        pytest.fail(f"ngspice failed:\n{run.stdout[-2000:]}\n{run.stderr[-2000:]}")
    return folder


def run_post(bench, folder, *extra):
    return subprocess.run([sys.executable, "-m", "lna.post", bench, *extra],
                          cwd=ROOT, env=dict(os.environ, SIGNOFF_DIR=str(folder)),
                          capture_output=True, text=True, timeout=120)


def printed_figures(stdout):
    figures = {}
    for line in stdout.splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            figures[name] = float(value)
    return figures


@pytest.fixture(scope="session")
def kit_noise_names(tmp_path_factory):
    """A .noise run of kit devices, made afresh by tests/cases/make_noise_names.py."""
    sys.path.insert(0, str(CASES))
    try:
        import make_noise_names
    finally:
        sys.path.remove(str(CASES))
    return make_noise_names.make(tmp_path_factory.mktemp("noise_names"))
