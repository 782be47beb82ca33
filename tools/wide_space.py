"""Wide-line space rules of the kit (M1.e, M1.f, Mn.e, Mn.f) on a drawn block.

usage: wide_space.py GDS [GDS ...]

Prints one line per rule and layout with its count, then one line per marker at
the centre of the two facing edges. Exits 1 on any marker, 2 when a layout, the
kit's rule values or a rule cannot be read.
"""
import json
import os
import sys
from pathlib import Path

import klayout.db as db

RULES_JSON = "ihp-sg13g2/libs.tech/klayout/python/sg13g2_pycell_lib/sg13g2_tech_mod.json"

# metal, stream layer, rule prefix in the kit's values
METALS = [("M1", 8, "M1"), ("M2", 10, "Mn"), ("M3", 30, "Mn"), ("M4", 50, "Mn"), ("M5", 67, "Mn")]


class Failed(Exception):
    pass


def rule_values(path):
    try:
        rules = json.loads(Path(path).read_text())["drc_rules"]
        values = {}
        for _, _, prefix in METALS:
            for letter in "ef":
                key = f"{prefix}_{letter}"
                values[key] = tuple(float(rules[name]) for name in (key, key + "_w", key + "_cr"))
        return values
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise Failed(f"{path}: rule values not read ({error!r})")


def overlap(part, other):
    """Length of part that lies over other, seen square to part."""
    dx, dy = part.p2.x - part.p1.x, part.p2.y - part.p1.y
    length = (dx * dx + dy * dy) ** 0.5
    ends = [((point.x - part.p1.x) * dx + (point.y - part.p1.y) * dy) / length for point in (other.p1, other.p2)]
    return max(0.0, min(length, max(ends)) - max(0.0, min(ends)))


def markers(region, space, width, run, dbu):
    """Facing edges closer than space where a part wider than width runs beside the other edge over more than run."""
    half = round(width / 2 / dbu)
    wide_edges = region.sized(-half).sized(half).edges()
    pairs = region.space_check(round(space / dbu), False, db.Region.Euclidian, None, None, None)
    found = []
    for pair in pairs.each():
        for edge, other in ((pair.first, pair.second), (pair.second, pair.first)):
            if any(overlap(part, other) * dbu > run for part in (db.Edges(edge) & wide_edges).each()):
                centre = pair.bbox().center()
                found.append((centre.x * dbu, centre.y * dbu))
                break
    return sorted(found)


def check(gds, values):
    if not Path(gds).is_file():
        raise Failed(f"{gds}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise Failed(f"{gds}: not read ({error})")
    tops = layout.top_cells()
    if len(tops) != 1:
        raise Failed(f"{gds}: {len(tops)} top cells, one expected")
    top = tops[0]
    results = []
    for name, number, prefix in METALS:
        index = layout.find_layer(number, 0)
        region = db.Region() if index is None else db.Region(top.begin_shapes_rec(index))
        region.merge()
        for letter in "ef":
            space, width, run = values[f"{prefix}_{letter}"]
            results.append((top.name, f"{name}.{letter}", markers(region, space, width, run, layout.dbu)))
    return results


def main(argv):
    if not argv:
        print(__doc__.strip(), file=sys.stderr)
        return 2
    try:
        values = rule_values(Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / RULES_JSON)
        results = [result for gds in argv for result in check(gds, values)]
    except Failed as error:
        print(f"wide_space: {error}", file=sys.stderr)
        return 2
    total = 0
    for cell, rule, found in results:
        print(f"{cell} {rule} {len(found)}")
        for x, y in found:
            print(f"{cell} {rule} at ({x:.3f}, {y:.3f})")
        total += len(found)
    return 1 if total else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
