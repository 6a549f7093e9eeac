# ============================================================================
# extblock.py         adds EXTBlock over rppd bodies in a Magic GDS
# ============================================================================

# Magic writes rppd without EXTBlock (111/0), and without it neither the
# kit's decks nor the extraction see a resistor. The marker covers the
# resistor's whole poly, heads included, grown by 0.18 um as the kit draws
# it, and goes in the resistor's own cell, where the extraction looks for it.

import sys

import klayout.db as db

GATPOLY = (5, 0)
POLYRES = (128, 0)
EXTBLOCK = (111, 0)
GROW_UM = 0.18


def main(path):
    layout = db.Layout()
    layout.read(path)
    count = 0
    for cell in layout.each_cell():
        bodies = db.Region(cell.shapes(layout.layer(*POLYRES)))
        if bodies.is_empty():
            continue
        poly = db.Region(cell.shapes(layout.layer(*GATPOLY)))
        marker = (bodies + poly.interacting(bodies)).merged().sized(int(round(GROW_UM / layout.dbu)))
        cell.shapes(layout.layer(*EXTBLOCK)).insert(marker.merged())
        count += 1
    if count == 0:
        sys.exit(f"{path}: no PolyRes shapes")
    layout.write(path)
    print(f"{path}: EXTBlock in {count} resistor cells")


if __name__ == "__main__":
    main(sys.argv[1])
