"""Check that every gate finger of a drawn cell has a poly contact at both ends."""
import argparse
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from lna import MeasurementError

DIFF = (65, 20)
POLY = (66, 20)
LICON = (66, 44)

POLY_SHEET = 48.2
REACH = 1.5
STRIP = 0.005

OPPOSITE = {"top": "bottom", "bottom": "top", "left": "right", "right": "left"}


@dataclass
class Finger:
    box: db.Box
    ends: tuple = ()
    contacted: dict = field(default_factory=dict)
    problem: str = ""

    @property
    def squares(self):
        width, length = self.box.height(), self.box.width()
        if self.ends[0] in ("left", "right"):
            width, length = length, width
        return width / length

    @property
    def fed_ends(self):
        return sum(self.contacted.values())


def load(path, cell_name):
    if not Path(path).is_file():
        raise MeasurementError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise MeasurementError(f"{path}: cannot read ({error})") from None
    cell = layout.cell(cell_name)
    if cell is None:
        raise MeasurementError(f"{path}: no cell {cell_name}")
    return layout, cell


def flat(layout, cell, layer):
    index = layout.find_layer(db.LayerInfo(*layer))
    if index is None:
        return db.Region()
    region = db.Region(cell.begin_shapes_rec(index))
    region.merge()
    return region


def outside(box, side, depth):
    if side == "top":
        return db.Box(box.left, box.top, box.right, box.top + depth)
    if side == "bottom":
        return db.Box(box.left, box.bottom - depth, box.right, box.bottom)
    if side == "right":
        return db.Box(box.right, box.bottom, box.right + depth, box.top)
    return db.Box(box.left - depth, box.bottom, box.left, box.top)


def find_ends(box, poly, depth):
    """The sides of a gate where its poly leaves the diffusion."""
    ends = []
    for side in OPPOSITE:
        strip = db.Region(outside(box, side, depth))
        if not (strip & poly).is_empty():
            ends.append(side)
    if len(ends) == 2 and OPPOSITE[ends[0]] == ends[1]:
        return tuple(ends)
    return ()


def gap(box, contact, side):
    """Distance from a gate end to a contact in line with the finger, else None."""
    if side in ("top", "bottom"):
        if contact.left >= box.right or contact.right <= box.left:
            return None
        return contact.bottom - box.top if side == "top" else box.bottom - contact.top
    if contact.bottom >= box.top or contact.top <= box.bottom:
        return None
    return contact.left - box.right if side == "right" else box.left - contact.right


def check(layout, cell, reach=REACH):
    """Fingers of every connected poly group, each with its contacted ends."""
    diff = flat(layout, cell, DIFF)
    poly = flat(layout, cell, POLY)
    licon = flat(layout, cell, LICON)
    depth = max(1, round(STRIP / layout.dbu))
    limit = round(reach / layout.dbu)

    gates = poly & diff
    if gates.is_empty():
        raise MeasurementError(f"cell {cell.name} has no gate (poly over diff)")

    groups = []
    for shape in poly.each():
        group = db.Region(shape)
        contacts = [polygon.bbox() for polygon in licon.inside(group).each()]
        fingers = []
        for gate in gates.interacting(group).each():
            finger = Finger(gate.bbox())
            fingers.append(finger)
            if not gate.is_box():
                finger.problem = "gate is not a rectangle"
                continue
            finger.ends = find_ends(finger.box, group, depth)
            if not finger.ends:
                finger.problem = "cannot tell where its poly leaves the diffusion"
                continue
            for side in finger.ends:
                gaps = [gap(finger.box, contact, side) for contact in contacts]
                finger.contacted[side] = any(
                    distance is not None and 0 <= distance <= limit
                    for distance in gaps)
        if fingers:
            groups.append((shape.bbox(), fingers))
    return groups


def resistance(fingers):
    """Gate resistance of fingers in parallel, each fed at one or both ends."""
    ends_factor = {0: 0.0, 1: 3.0, 2: 12.0}
    conductance = sum(ends_factor[finger.fed_ends] / (POLY_SHEET * finger.squares)
                      for finger in fingers if not finger.problem)
    return 1.0 / conductance if conductance > 0 else float("inf")


def plural(count, noun):
    return f"{count} {noun}" if count == 1 else f"{count} {noun}s"


def report(groups, dbu, reach):
    lines, failed, total = [], 0, 0
    groups = sorted(groups, key=lambda group: (group[0].center().y, group[0].center().x))

    # failing fingers
    for _, fingers in groups:
        for finger in sorted(fingers, key=lambda finger: (finger.box.center().y,
                                                          finger.box.center().x)):
            total += 1
            centre = finger.box.center()
            where = f"finger at ({centre.x * dbu:.3f}, {centre.y * dbu:.3f}) um"
            missing = [side for side in finger.ends if not finger.contacted[side]]
            if finger.problem:
                lines.append(f"{where}: {finger.problem}")
            elif missing:
                ends = " and ".join(missing)
                lines.append(f"{where}: no poly contact at the {ends} "
                             f"{'end' if len(missing) == 1 else 'ends'}")
            failed += bool(finger.problem or missing)

    # estimate per poly group
    for bbox, fingers in groups:
        centre = bbox.center()
        both = sum(finger.fed_ends == 2 for finger in fingers)
        one = sum(finger.fed_ends == 1 for finger in fingers)
        value = resistance(fingers)
        estimate = f"{value:.2f} ohm" if value < float("inf") else "not fed"
        lines.append(f"poly group at ({centre.x * dbu:.3f}, {centre.y * dbu:.3f}) um: "
                     f"{plural(len(fingers), 'finger')}, {both} fed at both ends, "
                     f"{one} at one end, gate resistance {estimate}")

    lines.append(f"checked {plural(total, 'finger')} in {plural(len(groups), 'poly group')} "
                 f"for contacts within {reach:g} um of the diffusion: {failed} failed")
    return lines, failed


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m lna.gate_contacts",
        description="Fail when a gate finger lacks a poly contact at either end.")
    parser.add_argument("gds")
    parser.add_argument("--cell", required=True)
    parser.add_argument("--reach", type=float, default=REACH,
                        help=f"largest distance from the diffusion edge to the "
                             f"contact, in um (default {REACH})")
    options = parser.parse_args(argv)
    if not options.reach > 0:
        parser.error("--reach must be positive")

    try:
        layout, cell = load(options.gds, options.cell)
        groups = check(layout, cell, options.reach)
    except MeasurementError as error:
        print(f"lna.gate_contacts: {error}", file=sys.stderr)
        return 2

    lines, failed = report(groups, layout.dbu, options.reach)
    print("\n".join(lines))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
