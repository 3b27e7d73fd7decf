# ==============================================================================
# poly_licon.py                          kit rules licon.8 and licon.15 on a GDS
# ==============================================================================
"""Two sky130 rules on contacts to poly that the kit's sky130A_mr.drc, which signoff's drc
runs, does not check outside areaid:core, and that Magic's full rules did not flag there:

    licon.8    poly encloses a licon by 0.05 um
    licon.15   npc encloses a poly licon by 0.1 um

Both are measured as the kit's sky130A.lydrc writes them (euclidian enclosure), and a poly
licon with no npc over it is a licon.15 marker too. Run with a Python that has the klayout
module:

    python3 tools/poly_licon.py GDS [CELL]

Prints the poly licons checked, then a line per rule with its markers' count and the centre of
each marker in um. Exits 0 when both counts are zero, 1 on any marker, and 2 on a missing or
unreadable file, a missing cell or a layout with no poly licon to check.
"""

import sys
from pathlib import Path

import klayout.db as db

# ---- layers ------------------------------------------------------------------

POLY  = (66, 20)
LICON = (66, 44)
NPC   = (95, 20)


# ---- reading -----------------------------------------------------------------

def load(gds, cell_name=None):
    """The named cell (default: the only top cell), flattened, and its layout."""
    if not Path(gds).is_file():
        raise ValueError(f"{gds}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise ValueError(f"{gds}: not readable as a layout ({error})") from None
    if cell_name is None:
        tops = layout.top_cells()
        if len(tops) != 1:
            raise ValueError(f"{gds}: {len(tops)} top cells; name one")
        return layout, tops[0]
    cell = layout.cell(cell_name)
    if cell is None:
        raise ValueError(f"{gds}: no cell {cell_name}")
    return layout, cell


def region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


# ---- rules -------------------------------------------------------------------

def centres(shapes, dbu):
    return [(s.bbox().center().x * dbu, s.bbox().center().y * dbu) for s in shapes.each()]


def check(gds, cell_name=None):
    """(poly licons, {rule: [marker centres in um]})."""
    layout, cell = load(gds, cell_name)
    dbu = layout.dbu
    licon, poly, npc = (region(layout, cell, layer) for layer in (LICON, POLY, NPC))
    poly_licon = licon & poly
    if poly_licon.is_empty():
        raise ValueError(f"{gds}: no licon on poly to check")
    euclid = db.Metrics.Euclidian
    # licon.8: poly round every licon
    licon_8 = centres(poly.enclosing_check(licon, round(0.05 / dbu), False, euclid), dbu)
    # licon.15: npc round poly licons, none outside npc
    licon_15 = centres(npc.enclosing_check(poly_licon, round(0.1 / dbu), False, euclid), dbu)
    licon_15 += centres(poly_licon - npc, dbu)
    return poly_licon.count(), {"licon.8": sorted(licon_8), "licon.15": sorted(licon_15)}


# ---- main --------------------------------------------------------------------

def main(argv):
    if len(argv) not in (2, 3):
        print("usage: python3 tools/poly_licon.py GDS [CELL]", file=sys.stderr)
        return 2
    try:
        count, found = check(argv[1], argv[2] if len(argv) == 3 else None)
    except ValueError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    print(f"poly licons {count}")
    for name, places in found.items():
        where = " ".join(f"({x:.3f}, {y:.3f})" for x, y in places)
        print(f"{name} {len(places)}" + (f" at {where}" if where else ""))
    return 1 if any(found.values()) else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
