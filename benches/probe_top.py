#!/usr/bin/env python3
"""Write lna_top with a Tian probe in each stage feedback loop, as lna_top_probed.

The feedback port of each stage instance is moved onto a net of its own,
fb_LOOP, and the probe vprobe_LOOP, iprobe_LOOP closes the loop from the net
that the port was on. The AC levels are the global parameters v_LOOP, i_LOOP.
"""

import argparse
import sys
from pathlib import Path

TOP = "lna_top"
PROBED = "lna_top_probed"
FEEDBACK_PORT = "fb"

# loop, stage instance, stage cell
LOOPS = (("rf1", "xstage1", "lna_stage1"),
         ("rf2a", "xstage2a", "lna_stage2"),
         ("rf2b", "xstage2b", "lna_stage2"))


class ProbeError(Exception):
    pass


def logical_lines(text):
    """Lines with their continuations joined, comments kept as they are."""
    lines = []
    for raw in text.splitlines():
        stripped = raw.strip()
        if stripped.startswith("+"):
            if not lines or is_comment(lines[-1]):
                raise ProbeError(f"continuation without a line to continue: '{stripped[:60]}'")
            lines[-1] = f"{lines[-1]} {stripped[1:].strip()}"
        else:
            lines.append(raw.rstrip())
    return lines


def is_comment(line):
    stripped = line.strip()
    return not stripped or stripped.startswith("*")


def split_instance(line):
    """Name, nodes, cell and parameters of a subcircuit instance line."""
    tokens = line.split()
    plain = [token for token in tokens[1:] if "=" not in token]
    parameters = [token for token in tokens[1:] if "=" in token]
    if len(plain) < 2:
        raise ProbeError(f"instance line without nodes and cell: '{line.strip()[:60]}'")
    return tokens[0], plain[:-1], plain[-1], parameters


def cell_ports(folder, cell):
    path = Path(folder) / f"{cell}.spice"
    if not path.is_file():
        raise ProbeError(f"no netlist {path} for the stage cell {cell}")
    found = [line.split()[2:] for line in logical_lines(path.read_text())
             if line.split()[:2] == [".subckt", cell]]
    if len(found) != 1:
        raise ProbeError(f"{path} defines {cell} {len(found)} times")
    ports = [port for port in found[0] if "=" not in port]
    if ports.count(FEEDBACK_PORT) != 1:
        raise ProbeError(f"{cell} in {path} has no single port '{FEEDBACK_PORT}' "
                         f"(ports {' '.join(ports)})")
    return ports


def top_body(lines):
    """Index range of the lna_top body, between its .subckt and .ends lines."""
    starts = [index for index, line in enumerate(lines)
              if line.lower().split()[:2] == [".subckt", TOP]]
    if len(starts) != 1:
        raise ProbeError(f"{len(starts)} definitions of {TOP}, one expected")
    start = starts[0]
    for index in range(start + 1, len(lines)):
        words = lines[index].lower().split()
        if words[:1] == [".subckt"]:
            raise ProbeError(f"{TOP} holds a nested .subckt at its line "
                             f"'{lines[index].strip()[:60]}'")
        if words[:1] == [".ends"]:
            if len(words) > 1 and words[1] != TOP:
                raise ProbeError(f"{TOP} is closed by '{lines[index].strip()}'")
            return start, index
    raise ProbeError(f"{TOP} has no .ends")


def nets_of(lines):
    """Every token that can name a net, so more than the nets themselves."""
    nets = set()
    for line in lines:
        if not line.strip().startswith("."):
            nets.update(token.lower() for token in line.split()[1:] if "=" not in token)
    return nets


def probed(text, cells, source):
    lines = logical_lines(text)
    start, end = top_body(lines)
    body = [line for line in lines[start + 1:end] if not is_comment(line)]
    names = {line.split()[0].lower() for line in body}
    nets = nets_of(body) | {port.lower() for port in lines[start].split()[2:]}

    rewritten = {}
    probes = ["* tian probes, vprobe from the driving net to the feedback port"]
    for loop, instance, cell in LOOPS:
        matches = [index for index in range(start + 1, end)
                   if not is_comment(lines[index])
                   and lines[index].split()[0].lower() == instance]
        if len(matches) != 1:
            raise ProbeError(f"{len(matches)} instances {instance} in {TOP}, "
                             "one expected")
        index = matches[0]
        name, nodes, used_cell, parameters = split_instance(lines[index])
        if used_cell.lower() != cell:
            raise ProbeError(f"{instance} is a {used_cell}, not a {cell}")
        ports = cell_ports(cells, cell)
        if len(nodes) != len(ports):
            raise ProbeError(f"{instance} connects {len(nodes)} nodes to the "
                             f"{len(ports)} ports of {cell}")

        feedback = f"fb_{loop}"
        for element in (f"vprobe_{loop}", f"iprobe_{loop}"):
            if element in names:
                raise ProbeError(f"{TOP} already holds an element {element}")
        if feedback in nets:
            raise ProbeError(f"{TOP} already holds a net {feedback}")
        position = ports.index(FEEDBACK_PORT)
        driving = nodes[position]
        nodes[position] = feedback
        rewritten[index] = " ".join([name, *nodes, used_cell, *parameters])
        probes += [f"vprobe_{loop} {driving} {feedback} dc 0 ac {{v_{loop}}}",
                   f"iprobe_{loop} 0 {driving} dc 0 ac {{i_{loop}}}"]

    output = [f"* generated by benches/probe_top.py from {source}, do not edit"]
    for index, line in enumerate(lines):
        if index == start:
            output.append(f".subckt {PROBED} {' '.join(line.split()[2:])}")
        elif index == end:
            if output[-1].strip():
                output.append("")
            output += probes
            output.append(f".ends {PROBED}")
        else:
            output.append(rewritten.get(index, line))
    return "\n".join(output) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("top", help="netlist that defines lna_top")
    parser.add_argument("--cells", required=True,
                        help="folder of the stage netlists CELL.spice")
    parser.add_argument("-o", "--output", required=True)
    options = parser.parse_args(argv)

    output = Path(options.output)
    output.unlink(missing_ok=True)
    try:
        text = probed(Path(options.top).read_text(), options.cells, options.top)
    except (ProbeError, OSError) as error:
        print(f"probe_top: {error}", file=sys.stderr)
        return 1
    output.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
