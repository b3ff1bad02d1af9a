# Substrate ties within reach of every part of the N+ active (rule LU.b of the kit: 20 um from any part
# of N+ Activ in the p-well to a p+ tie in the p-well). The kit's KLayout deck flags an active shape
# only when no part of it is in reach; this finds the parts that are out of reach.
try:
    import pya as db            # inside KLayout (layout/column.py)
except ImportError:
    import klayout.db as db     # the klayout module of a Python

LAYERS = {"Activ": (1, 0), "pSD": (14, 0), "nSD.block": (7, 21), "NWell": (31, 0), "PWell.block": (46, 21)}
REACH_UM = 20.0


def far_from_ties(layout, cell, reach=REACH_UM):
    """Boxes (x1, y1, x2, y2 in um) of the parts of the cell's N+ Activ in the p-well that lie farther
    than reach from every p+ Activ in the p-well, the reach grown as an octagon, as the kit's deck
    grows it. Raises ValueError when the cell has no N+ Activ in the p-well: nothing to judge."""

    def region(name):
        index = layout.find_layer(*LAYERS[name])
        if index is None:
            return db.Region()
        return db.Region(cell.begin_shapes_rec(index))

    activ = region("Activ")
    psd = region("pSD")
    pwell = db.Region(cell.bbox()) - region("PWell.block") - region("NWell")
    n_active = (activ - psd - region("nSD.block")) & pwell
    if n_active.is_empty():
        raise ValueError("cell %s has no N+ Activ in the p-well" % cell.name)
    ties = (activ & psd) & pwell
    # Mode 1 cuts every corner of more than 45 degrees: an octagon around a tie's box
    grown = ties.sized(int(round(reach / layout.dbu)), 1)
    far = n_active - grown
    far.merge()
    boxes = []
    for polygon in far.each():
        box = polygon.bbox()
        boxes.append((box.left * layout.dbu, box.bottom * layout.dbu, box.right * layout.dbu, box.top * layout.dbu))
    return sorted(boxes)
