# =============================================================================
# markers.py  Adds resistor marker layers to a Magic GDS
# =============================================================================
import re
import sys

import klayout.db as db

POLYRES  = (128, 0)
GATPOLY  = (5, 0)
EXTBLOCK = (111, 0)
NSD      = (7, 0)

# Enclosure of the resistor poly (Rppd.d, Rhi.c, Rhi.e), and the half gap
# closed between neighbouring segments (EXTB.b, 0.31 um)
ENCLOSURE = 0.18
BRIDGE    = 0.16

CELL_TYPE = re.compile(r"^(rppd|rhigh)(_|\$|$)")


def marker_region(cell, layout):
    """Resistor bodies with their contact heads, grown by the enclosure."""
    bodies = db.Region(cell.shapes(layout.layer(*POLYRES)))
    heads = db.Region(cell.shapes(layout.layer(*GATPOLY))).interacting(bodies)
    grow = round(ENCLOSURE / layout.dbu)
    bridge = round(BRIDGE / layout.dbu)
    return (bodies + heads).merged().sized(grow).sized(bridge).sized(-bridge)


# Magic writes rppd and rhigh without these layers, so neither the DRC deck
# nor Magic reading the GDS back would find the resistors. The kit's
# generators keep each resistor in a cell of its own named after its type.
def add_markers(path):
    layout = db.Layout()
    layout.read(path)
    marked = 0
    for cell in layout.each_cell():
        if cell.shapes(layout.layer(*POLYRES)).is_empty():
            continue
        match = CELL_TYPE.match(cell.name)
        if match is None:
            sys.exit(f"markers.py: cell {cell.name} holds PolyRes but is not "
                     "named rppd_* or rhigh_*, so its resistor type is unknown")
        kind = match.group(1)
        region = marker_region(cell, layout)
        layers = [EXTBLOCK, NSD] if kind == "rhigh" else [EXTBLOCK]
        for layer in layers:
            shapes = cell.shapes(layout.layer(*layer))
            shapes.clear()
            shapes.insert(region)
        marked += 1
    layout.write(path)
    print(f"markers.py: {path}: {marked} resistor cells marked")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: markers.py FILE.gds")
    add_markers(sys.argv[1])
