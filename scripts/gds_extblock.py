# ==========================================================================
# gds_extblock.py - add EXTBlock over the poly resistors of a GDS
# ==========================================================================
"""Magic writes rppd without the EXTBlock layer (111/0) that the kit's LVS
and DRC expect, so the layout step adds it over each resistor's poly."""
import sys

import klayout.db as db

POLY       = (5, 0)
POLYRES    = (128, 0)
EXTBLOCK   = (111, 0)
OVERHANG   = 0.2


def add_extblock(path):
    layout = db.Layout()
    layout.read(path)
    poly = layout.layer(*POLY)
    marker = layout.layer(*POLYRES)
    block = layout.layer(*EXTBLOCK)
    grow = int(round(OVERHANG / layout.dbu))
    for cell in layout.each_cell():
        bodies = db.Region(cell.shapes(marker))
        if bodies.is_empty():
            continue
        heads = db.Region(cell.shapes(poly)).interacting(bodies)
        cell.shapes(block).insert((heads + bodies).merged().sized(grow))
    layout.write(path)


if __name__ == "__main__":
    for name in sys.argv[1:]:
        add_extblock(name)
