"""Stage-1 netlists with the estimated gate resistance of its drawn fingers."""
import argparse
import re
import sys
from pathlib import Path

# silicided gate poly of the kit, ohm per square
POLY_SHEET = 48.2

DEVICES = {"XMN": ("ng", "out1 ng vss vss"), "XMP": ("pg", "out1 pg vdd vdd")}

CASES = {
    "none": None,
    "drawn": (12, 1),
    "ten_um_both_ends": (12, 2),
    "ten_um_one_end": (3, 2),
}


def geometry(netlist, name):
    match = re.search(rf"^{name} .* L=([\d.]+) W=([\d.]+) nf=(\d+)", netlist, re.M)
    if match is None:
        raise ValueError(f"no device {name} with L, W and nf in the stage-1 netlist")
    return float(match[1]), float(match[2]), int(match[3])


def gate_resistance(length, width, fingers, ends_factor, finger_scale=1):
    """Distributed gate resistance, ends_factor 12 for contacts at both ends, 3 for one."""
    finger = width / fingers * finger_scale
    return POLY_SHEET * finger / (ends_factor * length * fingers / finger_scale)


def study_netlist(netlist, case):
    if CASES[case] is None:
        return netlist, {}
    ends_factor, finger_scale = CASES[case]
    values = {}
    for name, (gate, terminals) in DEVICES.items():
        length, width, fingers = geometry(netlist, name)
        values[name] = gate_resistance(length, width, fingers, ends_factor, finger_scale)
        inner = f"{gate}_{name.lower()}"
        netlist = netlist.replace(f"{name} {terminals}",
                                  f"{name} {terminals.replace(gate, inner, 1)}", 1)
        netlist = netlist.replace("\n.ends", f"\nRGATE_{name} {gate} {inner} {values[name]:.4g}\n.ends", 1)
    return netlist, values


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", type=Path)
    parser.add_argument("folder", type=Path)
    options = parser.parse_args(argv)
    netlist = options.netlist.read_text()
    for case in CASES:
        try:
            text, values = study_netlist(netlist, case)
        except ValueError as error:
            print(f"gate_study: {error}", file=sys.stderr)
            return 1
        place = options.folder / case
        place.mkdir(parents=True, exist_ok=True)
        (place / "lna_stage1.spice").write_text(
            f"* written by benches/gate_study.py, case {case}\n" + text)
        (place / "study.toml").write_text(
            'include = "signoff/lna.toml"\n\n[[cell]]\nname = "lna_stage1"\n'
            f'netlist = "{place}/lna_stage1.spice"\n')
        shown = ", ".join(f"{name} {value:.2f} ohm" for name, value in values.items())
        print(f"{case}: {shown or 'no gate resistance'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
