import sys

import klayout.db as db

# Magic writes rppd without EXTBlock (111/0), and without it the resistor reads as plain poly.
# Each cell that holds PolyRes (128/0) gets one EXTBlock over its poly, 0.2 um outside it (Rppd.d asks 0.18 um).
MARGIN_UM = 0.2


def add_extblock(path):
    layout = db.Layout()
    layout.read(path)
    poly = layout.layer(5, 0)
    polyres = layout.layer(128, 0)
    extblock = layout.layer(111, 0)
    margin = int(round(MARGIN_UM / layout.dbu))
    count = 0
    for cell in layout.each_cell():
        if cell.shapes(polyres).is_empty() or not cell.shapes(extblock).is_empty():
            continue
        body = db.Region(cell.begin_shapes_rec(poly)).bbox().enlarged(margin, margin)
        cell.shapes(extblock).insert(body)
        count += 1
    layout.write(path)
    print(f"{path}: EXTBlock over {count} rppd cells")


if __name__ == "__main__":
    for path in sys.argv[1:]:
        add_extblock(path)
