import sys

import klayout.db as db

POLYRES = (128, 0)
EXTBLOCK = (111, 0)
NSD = (7, 0)
KINDS = ("rppd", "rhigh", "rsil")


def kind(cell):
    """The device that Magic drew a cell for, from the name it gives every generated cell."""
    name = cell.name.rsplit("_", 1)[0]
    return name if name in KINDS else None


def mark(path):
    """Adds EXTBlock over every poly resistor body and nSD over every rhigh body; Magic writes neither."""
    layout = db.Layout()
    layout.read(path)
    top = layout.top_cell()
    body = layout.layer(*POLYRES)
    doping = layout.layer(*NSD)
    for cell in layout.each_cell():
        if cell.shapes(body).is_empty():
            continue
        if kind(cell) is None:
            raise ValueError(f"{path}: resistor body in cell {cell.name}, not a cell that Magic generated")
        if kind(cell) == "rhigh":
            cell.shapes(doping).insert(db.Region(cell.shapes(body)).sized(180))

    bodies = db.Region(top.begin_shapes_rec(body))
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
    try:
        count = mark(sys.argv[1])
    except (OSError, RuntimeError, ValueError) as error:
        sys.exit(str(error))
    print(f"{sys.argv[1]}: {count} resistor bodies marked")
