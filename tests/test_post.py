import os
import subprocess
import sys

import numpy as np

from conftest import ROOT, printed_figures, run_post, write_raw
from lna import post


def test_every_bench_is_served():
    assert set(post.BENCHES) == {"ac", "noise", "noise_c", "twotone", "twotone_bc",
                                 "twotone_ac", "power", "power_c", "function",
                                 "detector", "detector_c", "stability", "startup",
                                 "mode_current", "detector_block", "detector_trim"}


def test_every_post_of_the_configuration_is_served():
    configuration = (ROOT / "signoff" / "lna.toml").read_text()
    named = {line.split("lna.post", 1)[1].strip().strip('"')
             for line in configuration.splitlines() if "-m lna.post " in line}
    assert named and named <= set(post.BENCHES)


def test_run_folder_is_required():
    environment = {key: value for key, value in os.environ.items()
                   if key != "SIGNOFF_DIR"}
    run = subprocess.run([sys.executable, "-m", "lna.post", "power"], cwd=ROOT,
                         env=environment, capture_output=True, text=True,
                         timeout=60)
    assert run.returncode != 0 and printed_figures(run.stdout) == {}


def test_nan_in_a_used_vector_fails(tmp_path):
    time = np.linspace(0, 1e-6, 11)
    current = np.full(11, 5e-3)
    current[8] = np.nan
    write_raw(tmp_path / "power.raw", {"time": time, "v_vdd": np.full(11, 1.8),
                                       "i_vdd": current}, binary=False)
    run = run_post("power", tmp_path)
    assert run.returncode != 0 and printed_figures(run.stdout) == {}
    assert "NaN" in run.stderr


def test_unknown_bench_fails(tmp_path):
    run = run_post("nonesuch", tmp_path)
    assert run.returncode != 0 and run.stdout == ""
