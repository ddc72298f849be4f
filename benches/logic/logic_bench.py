import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
BENCH = Path(__file__).resolve().parent
TESTBENCH = [BENCH / "lna_ctrl_ref.sv", BENCH / "lna_ctrl_tb.sv"]
RTL = ROOT / "rtl" / "lna_ctrl.sv"
NETLIST = ROOT / "build" / "ctrl" / "lna_ctrl.v"
CELL_MODELS = Path("sky130A/libs.ref/sky130_fd_sc_hd/verilog")
TOP = "lna_ctrl_tb"
GATE_DEFINES = ["FUNCTIONAL", "UNIT_DELAY=#1"]
FIGURES = ("failures", "reset_unknowns")
END_LINE = "end of logic test"
COUNT_LINE = re.compile(r"\s*([A-Za-z_]\w*)\s*=\s*(.*?)\s*")


class LogicBenchError(Exception):
    pass


def parse_log(text, view):
    counts = {}
    ended = False
    for line in text.splitlines():
        if line.strip() == END_LINE:
            ended = True
            continue
        match = COUNT_LINE.fullmatch(line)
        if not match or match.group(1) not in FIGURES:
            continue
        name, value = match.groups()
        if ended:
            raise LogicBenchError(f"{view}: {name} printed after the end of the test")
        if name in counts:
            raise LogicBenchError(f"{view}: {name} printed twice")
        if not re.fullmatch(r"\d+", value):
            raise LogicBenchError(f"{view}: {name} is not a count: {value!r}")
        counts[name] = int(value)
    missing = [name for name in FIGURES if name not in counts]
    if missing:
        raise LogicBenchError(f"{view}: no line for {', '.join(missing)}")
    if not ended:
        raise LogicBenchError(f"{view}: the testbench did not reach its end")
    return counts


def run_tool(command, log, view, cwd=None):
    try:
        result = subprocess.run(command, cwd=cwd, stdout=subprocess.PIPE,
                                stderr=subprocess.STDOUT, text=True)
    except OSError as error:
        raise LogicBenchError(f"{view}: cannot start {command[0]}: {error}")
    with open(log, "a") as handle:
        handle.write("$ " + " ".join(str(part) for part in command) + "\n")
        handle.write(result.stdout)
    if result.returncode != 0:
        sys.stderr.write(result.stdout)
        raise LogicBenchError(f"{view}: {command[0]} exited with {result.returncode}, see {log}")
    return result.stdout


def ensure_netlist(work):
    # make -q answers 1 when the netlist is missing or older than the RTL
    log = work / "make.log"
    try:
        query = subprocess.run(["make", "--no-print-directory", "-q", "build/ctrl/lna_ctrl.v"],
                               cwd=ROOT, stdout=subprocess.DEVNULL, stderr=subprocess.DEVNULL)
    except OSError as error:
        raise LogicBenchError(f"netlist: cannot start make: {error}")
    if query.returncode != 0:
        run_tool(["make", "--no-print-directory", "ctrl"], log, "netlist", cwd=ROOT)
    if not NETLIST.is_file():
        raise LogicBenchError(f"netlist: make ctrl wrote no {NETLIST.relative_to(ROOT)}")


def cell_models():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise LogicBenchError("netlist: PDK_ROOT is not set")
    folder = Path(pdk_root) / CELL_MODELS
    models = [folder / "primitives.v", folder / "sky130_fd_sc_hd.v"]
    for model in models:
        if not model.is_file():
            raise LogicBenchError(f"netlist: no cell model {model}")
    return models


def simulate(view, sources, defines, work):
    log = work / f"{view}.log"
    log.write_text("")
    image = work / f"{view}.vvp"
    command = ["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-s", TOP, "-o", str(image)]
    command += [f"-D{define}" for define in defines]
    run_tool(command + [str(source) for source in sources], log, view)
    output = run_tool(["vvp", "-n", str(image)], log, view)
    for line in output.splitlines():
        if line.startswith(("mismatch:", "unknown:")):
            print(f"{view} {line}", file=sys.stderr)
    counts = parse_log(output, view)
    print(f"{view}: " + ", ".join(f"{name} {counts[name]}" for name in FIGURES),
          file=sys.stderr)
    return counts


def main():
    if os.environ.get("SIGNOFF_DIR"):
        work = Path(os.environ["SIGNOFF_DIR"])
    else:
        work = ROOT / "build" / "logic"
    work.mkdir(parents=True, exist_ok=True)

    try:
        ensure_netlist(work)
        # the cell models come first, so that their timescale reaches the netlist
        views = [
            ("rtl", TESTBENCH + [RTL], []),
            ("gates", cell_models() + [NETLIST] + TESTBENCH, GATE_DEFINES),
        ]
        totals = dict.fromkeys(FIGURES, 0)
        for view, sources, defines in views:
            counts = simulate(view, sources, defines, work)
            for name in FIGURES:
                totals[name] += counts[name]
    except LogicBenchError as error:
        print(f"logic bench: {error}", file=sys.stderr)
        return 1

    for name in FIGURES:
        print(f"{name} = {totals[name]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
