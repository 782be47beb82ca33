import sys

import klayout.db as db

POLYRES = (128, 0)
EXTBLOCK = (111, 0)


def mark(path):
    """Adds EXTBlock over every poly resistor body, which Magic leaves out of its GDS."""
    layout = db.Layout()
    layout.read(path)
    top = layout.top_cell()
    bodies = db.Region(top.begin_shapes_rec(layout.layer(*POLYRES)))
    if bodies.is_empty():
        return 0
    block = layout.layer(*EXTBLOCK)
    marked = (db.Region(top.begin_shapes_rec(block)) + bodies.sized(180)).merged()
    top.flatten(True)
    top.shapes(block).clear()
    top.shapes(block).insert(marked)
    layout.write(path)
    return bodies.count()


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: mark_resistors.py CELL.gds")
    print(f"{sys.argv[1]}: {mark(sys.argv[1])} resistor bodies marked")
