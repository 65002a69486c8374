# ==========================================================================
# gds_extblock.py - add EXTBlock over the poly resistors of a GDS
# ==========================================================================
"""Magic writes rppd and rhigh without the EXTBlock layer (111/0), and
rhigh without its nSD (7/0), both of which the kit's LVS and DRC expect, so
the layout step adds them over each resistor's poly.

In a second GDS written in the same Magic session the resistor's pSD comes
out as a ring around the body, so the ring is filled again."""
import sys

import klayout.db as db

POLY       = (5, 0)
PSD        = (14, 0)
NSD        = (7, 0)
POLYRES    = (128, 0)
EXTBLOCK   = (111, 0)
OVERHANG   = 0.2
IMPLANT    = 0.18


def add_extblock(path):
    layout = db.Layout()
    layout.read(path)
    poly = layout.layer(*POLY)
    marker = layout.layer(*POLYRES)
    block = layout.layer(*EXTBLOCK)
    implant = layout.layer(*PSD)
    grow = int(round(OVERHANG / layout.dbu))
    for cell in layout.each_cell():
        bodies = db.Region(cell.shapes(marker))
        if bodies.is_empty():
            continue
        heads = db.Region(cell.shapes(poly)).interacting(bodies)
        cell.shapes(block).insert((heads + bodies).merged().sized(grow))
        if cell.name.startswith("rhigh"):
            grow_implant = int(round(IMPLANT / layout.dbu))
            nsd = layout.layer(*NSD)
            cell.shapes(nsd).insert((heads + bodies).merged().sized(grow_implant))
        implant_region = db.Region(cell.shapes(implant))
        cell.shapes(implant).clear()
        cell.shapes(implant).insert(db.Region(implant_region.bbox()))
    layout.write(path)


if __name__ == "__main__":
    for name in sys.argv[1:]:
        add_extblock(name)
