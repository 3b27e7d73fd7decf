# ==============================================================================
# poly_licon_cases.py                    small GDS cases for tools/poly_licon.py
# ==============================================================================
"""Writes one GDS per case into the folder given, with a Python that has the klayout module:

    python3 tests/cases/poly_licon_cases.py DIR

Each case is a 0.17 um licon at (0.40, 0.40) with poly and npc boxes around it; the names say
which edge falls short of its rule.
"""

import sys
from pathlib import Path

import klayout.db as db

# ---- layers ------------------------------------------------------------------

DIFF, POLY, LICON, NPC = (65, 20), (66, 20), (66, 44), (95, 20)

# ---- cases -------------------------------------------------------------------

CUT  = (0.40, 0.40, 0.57, 0.57)
FULL = (0.30, 0.30, 0.67, 0.67)          # 0.1 um round the cut


def box_at(box, dx):
    return tuple(v + dx * (k % 2 == 0) for k, v in enumerate(box))


CASES = {
    # poly 0.1, npc 0.1: both rules met at their limits
    "met":              {POLY: [FULL], LICON: [CUT], NPC: [FULL]},
    # npc 0.095 at the top, then at the bottom
    "npc_top_short":    {POLY: [FULL], LICON: [CUT], NPC: [(0.30, 0.30, 0.67, 0.665)]},
    "npc_bottom_short": {POLY: [FULL], LICON: [CUT], NPC: [(0.30, 0.305, 0.67, 0.67)]},
    # npc 0.05 on the right: half the rule
    "npc_half":         {POLY: [FULL], LICON: [CUT], NPC: [(0.30, 0.30, 0.62, 0.67)]},
    # no npc at all
    "npc_none":         {POLY: [FULL], LICON: [CUT]},
    # poly flush with the cut's top; npc met
    "poly_flush":       {POLY: [(0.30, 0.30, 0.67, 0.57)], LICON: [CUT], NPC: [FULL]},
    # two cuts 2 um apart, the short npc on the first, then on the second
    "short_first":      {POLY: [FULL, box_at(FULL, 2.0)], LICON: [CUT, box_at(CUT, 2.0)],
                         NPC: [(0.30, 0.30, 0.67, 0.665), box_at(FULL, 2.0)]},
    "short_second":     {POLY: [FULL, box_at(FULL, 2.0)], LICON: [CUT, box_at(CUT, 2.0)],
                         NPC: [FULL, box_at((0.30, 0.30, 0.67, 0.665), 2.0)]},
    # a cut on diffusion only: nothing to check
    "diff_only":        {DIFF: [FULL], LICON: [CUT]},
}


# ---- writing -----------------------------------------------------------------

def write(folder):
    folder.mkdir(parents=True, exist_ok=True)
    for name, layers in CASES.items():
        layout = db.Layout()
        layout.dbu = 0.001
        top = layout.create_cell("case")
        for layer, boxes in layers.items():
            shapes = top.shapes(layout.layer(*layer))
            for x0, y0, x1, y1 in boxes:
                shapes.insert(db.Box(*(round(v * 1000) for v in (x0, y0, x1, y1))))
        layout.write(str(folder / f"{name}.gds"))


if __name__ == "__main__":
    write(Path(sys.argv[1]))
