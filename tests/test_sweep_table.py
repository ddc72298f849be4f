import pytest

from lna import MeasurementError
from lna.sweep_table import Limit, deck_limits, main

HEADER = "row,where,value,unit,netlist\n"


def write_config(folder):
    (folder / "limits.toml").write_text("""
[[corner]]
name = "hot"
process = "ss"
vdd = 1.62
temp = 85
res = "high"
cap = "high"

[[corner]]
name = "cold"
process = "ff"
vdd = 1.98
temp = -40

[[spec]]
name = "gain"
figure = "ac.gain_min_db"
min = 14
unit = "dB"

[[spec]]
name = "s11"
figure = "ac.s11_max_db"
max = -9
unit = "dB"

[[spec]]
name = "nf"
figure = "noise.nf_max_db"
max = 4.0
unit = "dB"

[[spec]]
name = "iip3"
figure = "twotone.iip3_min_dbm"
min = -12
unit = "dBm"
""")
    (folder / "block.sp").write_text(
        "block: a test deck\n* limit block_gain 1.5 to 2\n* limit block_drop_mv at most 40\n")
    (folder / "config.toml").write_text(f"""include = "{folder / 'limits.toml'}"

[[bench]]
name = "ac"
deck = "ac.sp"
post = "python3 -m lna.post ac"

[[bench]]
name = "twotone"
deck = "twotone.sp"
post = "python3 -m lna.post twotone"

[[bench]]
name = "block"
deck = "{folder / 'block.sp'}"
""")
    return folder / "config.toml"


def write_run(folder, bench, corner, run_log, post_log=None):
    place = folder / "spec" / bench / corner
    place.mkdir(parents=True, exist_ok=True)
    (place / "run.log").write_text(run_log)
    if post_log is not None:
        (place / "post.log").write_text(post_log)


def crossing_runs(tmp_path):
    config = write_config(tmp_path)
    amplifier, blocks = tmp_path / "amplifier", tmp_path / "blocks"
    for folder in (amplifier, blocks):
        (folder / "spec").mkdir(parents=True)
        (folder / "spec" / "values.csv").write_text(HEADER)
    write_run(amplifier, "ac", "hot", "Doing analysis at TEMP = 85\n",
              "gain_min_db = 13.5\ns11_max_db = -12\n")
    write_run(amplifier, "ac", "cold", "", "gain_min_db = 20\ns11_max_db = -8.5\n")
    (tmp_path / "amplifier.txt").write_text(
        "ac hot: gain_min_db=13.5, s11_max_db=-12\nac cold: gain_min_db=20, s11_max_db=-8.5\n"
        "Not a sign-off.\n")
    write_run(blocks, "block", "hot",
              "block_gain = 1.75\nblock_drop_mv = 4.5e+01\nblock_idd_ma = 2.0e+00,0.0e+00\n")
    write_run(blocks, "block", "cold", "block_gain = 2.5\nblock_drop_mv = 30\nblock_idd_ma = 1\n")
    (tmp_path / "blocks.txt").write_text("block hot: block_gain=1.75\nblock cold: block_gain=2.5\n")
    return ["--config", str(config), "--corners", "hot,cold", "crossings",
            "--run", str(amplifier), "ac", "--run", str(blocks), "block"]


def run_main(argv, capsys):
    code = main(argv)
    captured = capsys.readouterr()
    return code, captured.out, captured.err


def test_limit_picks_the_worst_in_both_orders():
    low = Limit("gain", "gain_min_db", min=14)
    high = Limit("nf", "nf_max_db", max=4)
    for values in ([15.0, 13.0], [13.0, 15.0]):
        assert min(values, key=low.margin) == 13.0
    for values in ([3.0, 4.5], [4.5, 3.0]):
        assert min(values, key=high.margin) == 4.5
    assert low.meets(14) and not low.meets(13.99)
    assert high.meets(4) and not high.meets(4.01)
    assert not high.meets(float("nan"))


def test_deck_limits(tmp_path):
    limits = deck_limits(write_config(tmp_path).parent / "block.sp")
    assert (limits["block_gain"].min, limits["block_gain"].max) == (1.5, 2.0)
    assert (limits["block_drop_mv"].min, limits["block_drop_mv"].max) == (None, 40.0)
    (tmp_path / "bad.sp").write_text("bad\n* limit block_gain above 2\n")
    with pytest.raises(MeasurementError):
        deck_limits(tmp_path / "bad.sp")


def test_crossing_tables(tmp_path, capsys):
    code, out, _ = run_main(crossing_runs(tmp_path), capsys)
    assert code == 0
    assert "| hot | ss | 1.62 | 85 | high |" in out
    assert "| cold | ff | 1.98 | -40 | typical |" in out
    assert "| hot | 13.5 miss | -12 pass |" in out
    assert "| cold | 20 pass | -8.5 miss |" in out
    assert "| hot | 1.75 pass | 45 miss | 2 |" in out
    assert "| cold | 2.5 miss | 30 pass | 1 |" in out
    assert "- hot, ac, gain: 13.5 dB against at least 14 dB" in out
    assert "- cold, ac, s11: -8.5 dB against at most -9 dB" in out
    assert "- hot, block, block_drop_mv: 45 against at most 40" in out
    assert "- cold, block, block_gain: 2.5 against 1.5 to 2" in out
    assert out.count("\n- ") == 4


def test_void_run_is_shown_and_fails(tmp_path, capsys):
    argv = crossing_runs(tmp_path)
    (tmp_path / "blocks.txt").write_text(
        "block hot: ngspice: Error: no such vector out2; see run.log\nblock cold: block_gain=2.5\n")
    code, out, _ = run_main(argv, capsys)
    assert code == 1
    assert "| hot | void | void | void |" in out
    assert "- block at hot: ngspice: Error: no such vector out2" in out


@pytest.mark.parametrize("damage", [
    lambda path: (path / "amplifier" / "spec" / "values.csv").unlink(),
    lambda path: (path / "amplifier" / "spec" / "values.csv").write_text("row,value\n"),
    lambda path: (path / "amplifier" / "spec" / "values.csv").write_text(HEADER + "gain,hot,fast,dB,schematic\n"),
    lambda path: (path / "amplifier.txt").write_text("ac hot: gain_min_db=13.5\n"),
    lambda path: (path / "amplifier.txt").write_text("SIGNOFF ERROR: there is no corner hot\n"),
    lambda path: (path / "amplifier" / "spec" / "ac" / "cold" / "post.log").unlink(),
    lambda path: (path / "amplifier" / "spec" / "ac" / "cold" / "post.log").write_text("gain_min_db = 20\n"),
    lambda path: (path / "blocks" / "spec" / "block" / "hot" / "run.log").write_text("block_gain = 1.75\n"),
])
def test_missing_or_garbled_crossing_input_fails(tmp_path, capsys, damage):
    argv = crossing_runs(tmp_path)
    damage(tmp_path)
    code, out, err = run_main(argv, capsys)
    assert code == 1 and out == "" and err.startswith("lna.sweep_table:")


def sample_run(tmp_path, lines):
    config = write_config(tmp_path)
    folder = tmp_path / "runs"
    (folder / "spec").mkdir(parents=True)
    (folder / "spec" / "values.csv").write_text(HEADER + "".join(line + "\n" for line in lines))
    (tmp_path / "runs.txt").write_text("noise hot mismatch: nf_max_db=3..4.2(sigma 0.5)\n")
    return ["--config", str(config), "--corners", "hot,cold", "samples", "--rows", "nf,iip3",
            "--samples", "4", str(folder)]


NF_HOT = [3.0, 3.5, 4.2, 3.2]
IIP3_HOT = [-10.0, -13.0, -9.0, -11.0]


def sample_lines():
    lines = []
    for corner, shift in (("hot", 0.0), ("cold", -1.0)):
        lines += [f"nf,{corner} sample {sample},{value + shift},dB,schematic"
                  for sample, value in enumerate(NF_HOT, start=1)]
        lines += [f"iip3,{corner} sample {sample},{value - shift},dBm,schematic"
                  for sample, value in enumerate(IIP3_HOT, start=1)]
    lines.append("iip3_stretch,hot,-9.5,dBm,schematic")
    return lines


def test_sample_table(tmp_path, capsys):
    code, out, _ = run_main(sample_run(tmp_path, sample_lines()), capsys)
    assert code == 0
    assert ("| nf | nf_max_db | hot | at most 4 dB | 4.2 | 3.35 | 3 | 3.475 | 0.5252 | 5.051 "
            "| 4 | 1 | 0 |") in out
    assert ("| nf | nf_max_db | cold | at most 4 dB | 3.2 | 2.35 | 2 | 2.475 | 0.5252 | 4.051 "
            "| 4 | 0 | 0 |") in out
    assert ("| iip3 | iip3_min_dbm | hot | at least -12 dBm | -13 | -10.5 | -9 | -10.75 | 1.708 "
            "| -15.87 | 4 | 1 | 0 |") in out
    assert ("| iip3 | iip3_min_dbm | cold | at least -12 dBm | -12 | -9.5 | -8 | -9.75 | 1.708 "
            "| -14.87 | 4 | 0 | 0 |") in out
    assert "- nf at hot, sample 3: 4.2 dB against at most 4 dB" in out
    assert "- iip3 at hot, sample 2: -13 dBm against at least -12 dBm" in out
    assert out.count("\n- ") == 2


@pytest.mark.parametrize("second", [-14.0, -8.0])
@pytest.mark.parametrize("first_is_second", [False, True])
def test_sample_takes_its_worst_value(tmp_path, capsys, second, first_is_second):
    lines = sample_lines()
    index = lines.index("iip3,hot sample 3,-9.0,dBm,schematic")
    pair = [lines[index], f"iip3,hot sample 3,{second},dBm,schematic"]
    lines[index:index + 1] = pair[::-1] if first_is_second else pair
    code, out, _ = run_main(sample_run(tmp_path, lines), capsys)
    assert code == 0
    if second < -12:
        assert ("| iip3 | iip3_min_dbm | hot | at least -12 dBm | -14 | -12 | -10 | -12 | 1.826 "
                "| -17.48 | 4 | 2 | 0 |") in out
        assert "- iip3 at hot, sample 3: -14 dBm against at least -12 dBm" in out
    else:
        assert ("| iip3 | iip3_min_dbm | hot | at least -12 dBm | -13 | -10.5 | -9 | -10.75 | 1.708 "
                "| -15.87 | 4 | 1 | 0 |") in out


@pytest.mark.parametrize("damage", [
    lambda lines: lines[:-2],
    lambda lines: [line.replace("cold sample 4", "cold") for line in lines],
    lambda lines: lines + ["nf,hot sample 9,abc,dB,schematic"],
    lambda lines: [line for line in lines if not line.startswith("iip3,cold")],
])
def test_missing_or_garbled_samples_fail(tmp_path, capsys, damage):
    code, out, err = run_main(sample_run(tmp_path, damage(sample_lines())), capsys)
    assert code == 1 and out == "" and err.startswith("lna.sweep_table:")


def test_missing_values_csv_fails(tmp_path, capsys):
    argv = sample_run(tmp_path, sample_lines())
    (tmp_path / "runs" / "spec" / "values.csv").unlink()
    code, out, _ = run_main(argv, capsys)
    assert code == 1 and out == ""


def test_void_samples_are_read_from_their_runs(tmp_path, capsys):
    lines = [line for line in sample_lines() if not line.startswith("iip3,")]
    argv = sample_run(tmp_path, lines)
    runs = tmp_path / "runs"
    for corner, shift in (("hot", 0.0), ("cold", -1.0)):
        for sample, value in enumerate(IIP3_HOT, start=1):
            figure = "" if (corner, sample) == ("hot", 4) else f"iip3_min_dbm = {value - shift}\n"
            write_run(runs, "twotone", f"{corner}_sample_{sample}", "", figure + "pin_dbm = -30\n")
    (tmp_path / "runs.txt").write_text(
        "twotone hot mismatch: 1 of 4 runs failed: the post of bench twotone exited with 1\n"
        "twotone cold mismatch: iip3_min_dbm=-12..-8(sigma 1.7)\n")
    code, out, _ = run_main(argv, capsys)
    assert code == 1
    assert ("| iip3 | iip3_min_dbm | hot | at least -12 dBm | -13 | -10 | -9 | -10.67 | 2.082 "
            "| -16.91 | 3 | 1 | 1 |") in out
    assert ("| iip3 | iip3_min_dbm | cold | at least -12 dBm | -12 | -9.5 | -8 | -9.75 | 1.708 "
            "| -14.87 | 4 | 0 | 0 |") in out
    assert ("- twotone at hot: 1 of 4 runs (samples 4), for example the post of bench "
            "twotone exited with 1") in out

    (tmp_path / "runs.txt").write_text(
        "twotone hot mismatch: 2 of 4 runs failed: the post of bench twotone exited with 1\n"
        "twotone cold mismatch: iip3_min_dbm=-12..-8(sigma 1.7)\n")
    code, out, err = run_main(argv, capsys)
    assert code == 1 and out == "" and "signoff counted 2 void" in err


def test_crossing_run_with_settings(tmp_path, capsys):
    argv = crossing_runs(tmp_path)
    amplifier = tmp_path / "amplifier"
    for corner in ("hot", "cold"):
        (amplifier / "spec" / "ac" / corner).rename(amplifier / "spec" / "ac" / f"{corner}_temp_27.0")
    (tmp_path / "amplifier.txt").write_text(
        "ac hot temp=27.0: gain_min_db=13.5, s11_max_db=-12\n"
        "ac cold temp=27.0: gain_min_db=20, s11_max_db=-8.5\n")
    code, out, _ = run_main(argv, capsys)
    assert code == 0
    assert "| hot | 13.5 miss | -12 pass |" in out


def test_crossing_run_with_settings_in_the_wrong_folder(tmp_path, capsys):
    argv = crossing_runs(tmp_path)
    (tmp_path / "amplifier.txt").write_text(
        "ac hot temp=27.0: gain_min_db=13.5, s11_max_db=-12\n"
        "ac cold temp=27.0: gain_min_db=20, s11_max_db=-8.5\n")
    code, _, err = run_main(argv, capsys)
    assert code == 1
    assert "lna.sweep_table" in err
