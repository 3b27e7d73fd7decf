# ==============================================================================
# neeca_int_end.py                          end-pole core layout, klayout.db
# ==============================================================================

from collections import defaultdict
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parents[1]
OUTPUT = ROOT / "build" / "layout" / "neeca_int_end.gds"
CELL = "neeca_int_end"

# ---- sizes and counts --------------------------------------------------------

# stacks (per half)
STACK_P_L       = 1.0
STACK_P_FINGER  = 8.5
S1_P_W          = 170.0
SD_P_W          = 85.0
STACK_N_L       = 0.8
STACK_N_FINGER  = 7.5
S1_N_W          = 30.0
SD_N_W          = 15.0
TRIODE_W        = 7.2
TRIODE_L        = 1.8
PMOS_ROWS       = 5

# floating capacitor C1
C1_UNIT         = 25.3
C1_UNITS        = 8
C1_COLUMNS      = 4

# common-mode amplifier
B1_W            = 1.0
B1_L            = 8.0
B1_COUNT        = 36
B1_PER_ROW      = 4
BIAS_P_W        = 4.0
BIAS_P_L        = 2.0
TAIL_COUNT      = 4
LOAD_P_COUNT    = 2
SENSE_W         = 4.0
SENSE_L         = 1.0
REF_COUNT       = 2
MIRROR_W        = 2.0
MIRROR_L        = 2.0
MIRROR_COUNT    = 2
CC_UNIT         = 38.0
MIM_STRIP_PITCH = 6.5
RZ_W            = 0.35
RZ_L            = 25.0

# ---- layers and rules --------------------------------------------------------

NWELL   = (64, 20)
DIFF    = (65, 20)
TAP     = (65, 44)
POLY    = (66, 20)
POLYRES = (66, 13)
LICON   = (66, 44)
LI      = (67, 20)
MCON    = (67, 44)
MET1    = (68, 20)
VIA1    = (68, 44)
MET2    = (69, 20)
VIA2    = (69, 44)
MET3    = (70, 20)
VIA3    = (70, 44)
MET4    = (71, 20)
VIA4    = (71, 44)
MET5    = (72, 20)
RPM     = (86, 20)
CAPM    = (89, 44)
NSDM    = (93, 44)
PSDM    = (94, 20)
NPC     = (95, 20)
LVTN    = (125, 44)
TEXT    = {MET1: (68, 5), MET2: (69, 5), MET3: (70, 5), MET4: (71, 5)}
CUTS    = {LICON, MCON, VIA1, VIA2, VIA3, VIA4}

GRID        = 0.005
SD          = 0.5       # source/drain strip between gates
TAP_GAP     = 0.3       # diffusion to tap
TAP_WIDTH   = 0.45
PAD_NEAR    = 0.15      # gate pads and their contact row
PAD_FAR     = 0.6
BUS_PITCH   = 0.7       # m1 gate buses beside a row
BUS_FIRST   = 0.95
BUS_HEIGHT  = 0.4
STRAP_WIDTH = 0.5
STRAP_PITCH = 1.0

# ---- drawing -----------------------------------------------------------------

boxes = defaultdict(list)
texts = []


def snap(value):
    return round(value / GRID) * GRID


def rect(layer, x0, y0, x1, y1):
    boxes[layer].append(tuple(map(snap, (min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))))


def square(layer, x, y, size):
    rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def label(layer, name, x, y):
    texts.append((TEXT[layer], name, snap(x), snap(y)))


def cut_row(layer, size, pitch, x, y0, y1, vertical=True):
    """Cuts of one size along a line, centred between y0 and y1."""
    count = int((y1 - y0 - size) / pitch + 1e-6) + 1
    start = (y0 + y1) / 2 - (count - 1) * pitch / 2
    for n in range(count):
        at = start + n * pitch
        square(layer, x, at, size) if vertical else square(layer, at, x, size)


def via_stack(x, y, low, high):
    """Vias and landing pads from one metal to another, 1 (met1) to 4 (met4)."""
    pads = {1: (MET1, 0.32), 2: (MET2, 0.37), 3: (MET3, 0.5), 4: (MET4, 0.5)}
    cuts = {1: (VIA1, 0.15), 2: (VIA2, 0.2), 3: (VIA3, 0.2)}
    for level in range(low, high + 1):
        square(pads[level][0], x, y, pads[level][1])
        if level < high:
            square(cuts[level][0], x, y, cuts[level][1])


def tap_strip(x0, y0, x1, y1, kind, margin=0.0):
    """Contacted tap with li and met1 on it; margin keeps contacts off the ends."""
    rect(TAP, x0, y0, x1, y1)
    rect(NSDM if kind == "n" else PSDM, x0 - 0.13, y0 - 0.13, x1 + 0.13, y1 + 0.13)
    rect(LI, x0, y0, x1, y1)
    rect(MET1, x0, y0, x1, y1)
    if x1 - x0 > y1 - y0:
        cut_row(LICON, 0.17, 0.34, (y0 + y1) / 2, x0 + 0.12 + margin, x1 - 0.12 - margin, vertical=False)
        cut_row(MCON, 0.17, 0.36, (y0 + y1) / 2, x0 + 0.1 + margin, x1 - 0.1 - margin, vertical=False)
    else:
        cut_row(LICON, 0.17, 0.34, (x0 + x1) / 2, y0 + 0.12 + margin, y1 - 0.12 - margin)
        cut_row(MCON, 0.17, 0.36, (x0 + x1) / 2, y0 + 0.1 + margin, y1 - 0.1 - margin)


def ring(x0, y0, x1, y1, kind):
    """Tap ring whose inner edge is the box given."""
    w = TAP_WIDTH
    tap_strip(x0 - w, y0 - w, x1 + w, y0, kind)
    tap_strip(x0 - w, y1, x1 + w, y1 + w, kind)
    tap_strip(x0 - w, y0 - w, x0, y1 + w, kind, margin=0.6)
    tap_strip(x1, y0 - w, x1 + w, y1 + w, kind, margin=0.6)
    return (x0 - w, y0 - w, x1 + w, y1 + w)


# ---- rows of fingers ---------------------------------------------------------

class Row:
    """Islands of fingers on one diffusion height, gate pads on one side.

    Each island is (x0, strips, gates); a gate of None is a dummy tied to the
    strips on both sides of it. Strips whose net is in buses get via1 to a met2
    bus over the diffusion; strips in reach run in met1 away from the gate side
    to the y given. Every gate has its own pad and li stub to its met1 bus.
    """

    def __init__(self, islands, y0, width, length, kind, gate_side, gate_buses, buses, reach, lvt=True):
        self.y0, self.width, self.length = y0, width, length
        self.gate_buses, self.buses = gate_buses, buses
        self.sign = -1 if gate_side == "bottom" else 1
        self.edge = y0 if gate_side == "bottom" else y0 + width
        self.far_edge = y0 + width if gate_side == "bottom" else y0
        self.strips, self.fingers = [], []
        self.x0 = min(island[0] for island in islands)
        self.x1 = max(island[0] + self.island_width(len(island[2])) for island in islands)

        count = len(buses)
        height = min(0.5, snap(width / max(count, 1) - 0.3))
        self.bus_y = {net: y0 + width * (k + 0.5) / count for k, net in enumerate(buses)}
        self.bus_height = height
        self.gate_y = {net: self.at(BUS_FIRST + BUS_HEIGHT / 2 + BUS_PITCH * k) for k, net in enumerate(gate_buses)}
        self.depth = BUS_FIRST + BUS_HEIGHT + BUS_PITCH * (len(gate_buses) - 1)

        for x0, strips, gates in islands:
            self.island(x0, strips, gates, kind, lvt)

        for net, y in self.bus_y.items():
            rect(MET2, self.x0, y - height / 2, self.x1, y + height / 2)
        for net, y in self.gate_y.items():
            xs = [x for x, gate in self.fingers if gate == net]
            rect(MET1, min(xs) - 0.3, y - BUS_HEIGHT / 2, max(xs) + 0.3, y + BUS_HEIGHT / 2)

        for x, net in self.strips:
            if net in buses:
                square(VIA1, x, self.bus_y[net], 0.15)
            elif net in reach:
                rect(MET1, x - 0.145, self.far_edge, x + 0.145, reach[net])
            else:
                raise ValueError(f"strip on {net} has no route")

    def island_width(self, fingers):
        return (fingers + 1) * SD + fingers * self.length

    def at(self, distance):
        return self.edge + self.sign * distance

    def island(self, x0, strips, gates, kind, lvt):
        y0, w, l = self.y0, self.width, self.length
        x1 = x0 + self.island_width(len(gates))
        assert len(strips) == len(gates) + 1
        rect(DIFF, x0, y0, x1, y0 + w)
        rect(NSDM if kind == "n" else PSDM, x0 - 0.13, y0 - 0.13, x1 + 0.13, y0 + w + 0.13)
        if lvt:
            rect(LVTN, x0 - 0.2, y0 - 0.2, x1 + 0.2, y0 + w + 0.2)

        # strips
        centres = []
        for k, net in enumerate(strips):
            xc = x0 + k * (SD + l) + SD / 2
            centres.append(xc)
            self.strips.append((xc, net))
            cut_row(LICON, 0.17, 0.34, xc, y0 + 0.12, y0 + w - 0.12)
            rect(LI, xc - 0.125, y0, xc + 0.125, y0 + w)
            cut_row(MCON, 0.17, 0.36, xc, y0 + 0.1, y0 + w - 0.1)
            rect(MET1, xc - 0.145, y0, xc + 0.145, y0 + w)

        # gates and pads
        pads = []
        for j, gate in enumerate(gates):
            fx = x0 + SD + j * (SD + l)
            xc = fx + l / 2
            rect(POLY, fx, self.at(PAD_FAR), fx + l, self.far_edge - self.sign * 0.13)
            square(LICON, xc, self.at((PAD_NEAR + PAD_FAR) / 2), 0.17)
            pads.append(xc)
            if gate is None:
                left, right = centres[j], centres[j + 1]
                assert strips[j] == strips[j + 1], "a dummy sits between strips of one net"
                rect(LI, left - 0.125, self.at(0.21), right + 0.125, self.at(0.54))
                rect(LI, left - 0.125, self.edge, left + 0.125, self.at(0.54))
                rect(LI, right - 0.125, self.edge, right + 0.125, self.at(0.54))
            else:
                bus = self.gate_buses.index(gate)
                end = BUS_FIRST + BUS_HEIGHT + BUS_PITCH * bus
                rect(LI, xc - 0.125, self.at(0.21), xc + 0.125, self.at(end))
                square(MCON, xc, self.gate_y[gate], 0.17)
                self.fingers.append((xc, gate))
        rect(NPC, pads[0] - 0.185, self.at(0.19), pads[-1] + 0.185, self.at(0.56))


def stacked(x0, y0, rows, width, length, kind, rail, gate_buses, buses, lvt=True):
    """Rows of one island each, a tap strip above every row, and a ring."""
    depth = BUS_FIRST + BUS_HEIGHT + BUS_PITCH * (len(gate_buses) - 1)
    pitch = snap(width + TAP_GAP + TAP_WIDTH + 0.3 + depth)
    built = []
    for r, (strips, gates) in enumerate(rows):
        base = y0 + r * pitch
        tap_y = base + width + TAP_GAP
        row = Row([(x0, strips, gates)], base, width, length, kind, "bottom", gate_buses, buses,
                  {rail: tap_y + TAP_WIDTH / 2}, lvt)
        built.append(row)
    x1 = max(row.x1 for row in built)
    inner = (x0 - TAP_GAP, y0 - depth - 0.3, x1 + TAP_GAP, built[-1].y0 + width + TAP_GAP)
    for row in built[:-1]:
        tap_strip(inner[0] - TAP_WIDTH, row.y0 + width + TAP_GAP, inner[2] + TAP_WIDTH,
                  row.y0 + width + TAP_GAP + TAP_WIDTH, "p" if kind == "n" else "n", margin=0.6)
    outer = ring(*inner, "p" if kind == "n" else "n")
    if kind == "p":
        rect(NWELL, outer[0] - 0.2, outer[1] - 0.2, outer[2] + 0.2, outer[3] + 0.2)
    return built, outer


def pattern(fingers, drain, source, gate):
    """Fingers in pairs around shared drains: source drain source ... drain."""
    strips = [source if k % 2 == 0 else drain for k in range(fingers + 1)]
    return strips, [gate] * fingers


def with_dummies(strips, gates):
    return [strips[0]] + strips + [strips[-1]], [None] + gates + [None]


# ---- floating capacitor units ------------------------------------------------

def mim_unit(x0, y0, size, tab_side, land_y, pad_y=None):
    """One cap_mim_m3_1: met3 plate with a tab, capm, and a met4 top plate.

    The top plate is met4 strips on via3 columns with a landing at land_y on the
    centre strip. Magic counts met4 over the bottom plate as wiring even through
    capm, so a solid top plate would add some 60 fF a unit between the plates.
    A met4 pad at pad_y lifts the bottom plate through the tab. Returns the
    tab's centre x.
    """
    tab = 1.6
    left = x0 - 0.2 - (tab if tab_side == "left" else 0)
    right = x0 + size + 0.2 + (tab if tab_side == "right" else 0)
    rect(MET3, left, y0 - 0.2, right, y0 + size + 0.2)
    rect(CAPM, x0, y0, x0 + size, y0 + size)
    count = 2 * round((size - 1.0) / (2 * MIM_STRIP_PITCH)) + 1
    pitch = (size - 1.0) / (count - 1)
    for n in range(count):
        x = x0 + 0.5 + n * pitch
        rect(MET4, x - 0.25, y0 + 0.195, x + 0.25, y0 + size - 0.195)
        cut_row(VIA3, 0.2, 0.4, x, y0 + 0.4, y0 + size - 0.4)
    rect(MET4, x0 + size / 2 - 0.7, land_y - 0.7, x0 + size / 2 + 0.7, land_y + 0.7)
    pad_x = x0 + size + 1.005 if tab_side == "right" else x0 - 1.005
    if pad_y is not None:
        rect(MET4, pad_x - 0.7, pad_y - 1.0, pad_x + 0.7, pad_y + 1.0)
        for dx in (-0.3, 0.3):
            cut_row(VIA3, 0.2, 0.4, pad_x + dx, pad_y - 0.8, pad_y + 0.8)
    return pad_x


# ---- stack arrays ------------------------------------------------------------

def fingers(total, finger):
    count = round(total / finger)
    assert abs(count * finger - total) < 1e-6, f"{total} um is no whole number of {finger} um fingers"
    return count


P_UNITS = {"S1": fingers(S1_P_W, STACK_P_FINGER) // 2, "O1": fingers(S1_P_W, STACK_P_FINGER) // 2,
           "O2": fingers(S1_P_W, STACK_P_FINGER) // 2, "SD": fingers(SD_P_W, STACK_P_FINGER) // 2,
           "SX": fingers(SD_P_W, STACK_P_FINGER) // 2}
N_FINGERS = {"S1": fingers(S1_N_W, STACK_N_FINGER), "O1": fingers(S1_N_W, STACK_N_FINGER),
             "O2": fingers(S1_N_W, STACK_N_FINGER), "SD": fingers(SD_N_W, STACK_N_FINGER),
             "SX": fingers(SD_N_W, STACK_N_FINGER)}
TRIODE_GATES = {"S1": ["vc", "cmi"], "O1": ["vc", "vc"], "O2": ["vc2", "vc2"], "SD": ["cmi"], "SX": ["cmi"]}
OTHER = {"p": "n", "n": "p"}


def stack_nets(stack, half):
    """Drain, gate and stack node of one stack's NMOS in a half."""
    x, other = ("inp", "inn") if half == "p" else ("inn", "inp")
    drain = {"S1": x, "SD": x, "SX": x, "O1": "o1" + half, "O2": "o2" + half}[stack]
    gate = other if stack == "SX" else x
    node = {"S1": "s1", "SD": "sd", "SX": "sx", "O1": "so1", "O2": "so2"}[stack] + half
    return drain, gate, node


def pmos_row_units(row):
    """Units (stack, half) of one PMOS row: halves alternate, every other row mirrored."""
    per_row = {stack: count // PMOS_ROWS for stack, count in P_UNITS.items()}
    assert all(count % PMOS_ROWS == 0 for count in P_UNITS.values()), "units must share the rows evenly"
    left = []
    for stack in ("S1", "O1", "O2"):
        for _ in range(per_row[stack] // 2):
            left += [(stack, "p"), (stack, "n")]
    middle = []
    for _ in range(per_row["SD"]):
        middle += [("SD", "p"), ("SX", "n"), ("SX", "p"), ("SD", "n")]
    right = [(stack, OTHER[half]) for stack, half in reversed(left)]
    units = left + middle + right
    return units if row % 2 == 0 else [(stack, OTHER[half]) for stack, half in units]


def pmos_array(x0, y0):
    rows = []
    for r in range(PMOS_ROWS):
        strips, gates = ["vr"], []
        for stack, half in pmos_row_units(r):
            drain, gate, _ = stack_nets(stack, half)
            strips += [drain, "vr"]
            gates += [gate, gate]
        rows.append(with_dummies(strips, gates))
    return stacked(x0, y0, rows, STACK_P_FINGER, STACK_P_L, "p", "vr", ["inp", "inn"],
                   ["inp", "o1p", "o2p", "inn", "o1n", "o2n"])


NMOS_COLUMNS = [("CM", "p"), ("S1", "n"), ("O1", "p"), ("O2", "n"),
                ("O2", "p"), ("O1", "n"), ("S1", "p"), ("CM", "n")]


def nmos_column(stack, half):
    """Strips and gates of a column's main and triode islands, dummies included."""
    if stack == "CM":
        drain, gate_d, node_d = stack_nets("SD", half)
        _, gate_x, node_x = stack_nets("SX", half)
        d_strips, d_gates = pattern(N_FINGERS["SD"], node_d, drain, gate_d)
        x_strips, x_gates = pattern(N_FINGERS["SX"], node_x, drain, gate_x)
        main = with_dummies(d_strips + x_strips[1:], d_gates + x_gates)
        assert len(TRIODE_GATES["SD"]) == len(TRIODE_GATES["SX"]) == 1
        triode = with_dummies([node_d, "vss", node_x], TRIODE_GATES["SD"] + TRIODE_GATES["SX"])
        return main, triode, [node_d, node_x]
    drain, gate, node = stack_nets(stack, half)
    main = with_dummies(*pattern(N_FINGERS[stack], node, drain, gate))
    triode = with_dummies(*pattern(len(TRIODE_GATES[stack]), node, "vss", None))
    triode = (triode[0], [None] + TRIODE_GATES[stack] + [None])
    return main, triode, [node]


def nmos_sizes():
    """Widths of the main and triode islands and the column pitch."""
    columns = [nmos_column(*column) for column in NMOS_COLUMNS]
    main_width = max((len(main[1]) + 1) * SD + len(main[1]) * STACK_N_L for main, _, _ in columns)
    triode_width = max((len(triode[1]) + 1) * SD + len(triode[1]) * TRIODE_L for _, triode, _ in columns)
    return columns, main_width, triode_width, snap(max(main_width, triode_width) + 0.8)


def nmos_array(x0, y0):
    """Main NMOS row over the triode row, one column per stack and half."""
    columns, main_width, triode_width, pitch = nmos_sizes()
    shift = snap((main_width - triode_width) / 2)
    jog_low, jog_high = y0 + TRIODE_W + 0.5, y0 + TRIODE_W + 0.8
    main_y = y0 + TRIODE_W + 1.3
    nodes = {node for _, _, names in columns for node in names}

    triode = Row([(x0 + k * pitch + shift, *column[1]) for k, column in enumerate(columns)],
                 y0, TRIODE_W, TRIODE_L, "n", "bottom", ["vc", "vc2", "cmi"], ["vss"],
                 {node: jog_high for node in nodes})
    main = Row([(x0 + k * pitch, *column[0]) for k, column in enumerate(columns)],
               main_y, STACK_N_FINGER, STACK_N_L, "n", "top", ["inp", "inn"],
               ["inp", "o1p", "o2p", "inn", "o1n", "o2n"], {node: jog_low for node in nodes})

    # stack nodes
    for node in nodes:
        xs = [x for x, net in triode.strips + main.strips if net == node]
        rect(MET1, min(xs) - 0.145, jog_low, max(xs) + 0.145, jog_high)

    inner = (min(triode.x0, main.x0) - TAP_GAP, y0 - triode.depth - 0.3,
             max(triode.x1, main.x1) + TAP_GAP, main_y + STACK_N_FINGER + main.depth + 0.3)
    outer = ring(*inner, "p")
    rect(LVTN, inner[0], inner[1], inner[2], inner[3])
    return triode, main, outer


# ---- common-mode amplifier ---------------------------------------------------

def cmfb_rows():
    """Strips and gates of the amplifier's rows, from the device counts."""
    assert B1_COUNT % B1_PER_ROW == 0 and B1_PER_ROW % 2 == 0
    bias = [pattern(B1_PER_ROW, "pb", "vss", "iref") for _ in range(B1_COUNT // B1_PER_ROW)]

    strips, gates = ["vss"], []
    for count, drain, gate in ((MIRROR_COUNT, "dr", "dr"), (MIRROR_COUNT, "ds", "dr"), (MIRROR_COUNT, "cmo", "ds")):
        part = pattern(count, drain, "vss", gate)
        strips, gates = strips + part[0][1:], gates + part[1]
    mirror = with_dummies(strips, gates)

    assert REF_COUNT == 2
    sense = with_dummies(["dr", "tl", "ds", "tl", "dr"], ["vx", "inp", "inn", "vx"])

    strips, gates = ["pb", "vdd"], ["pb"]
    for count, drain in ((TAIL_COUNT, "tl"), (LOAD_P_COUNT, "cmo")):
        part = pattern(count, drain, "vdd", "pb")
        strips, gates = strips + part[0][1:], gates + part[1]
    load = ([strips[0]] + strips + [strips[-1]], [None] + gates + [None])
    return bias, mirror, sense, load


def resistor(x0, y0):
    """res_high_po, body along y; returns the centres of its two heads."""
    head = 2.08
    length = RZ_L + 2 * head
    rect(POLY, x0, y0, x0 + RZ_W, y0 + length)
    rect(POLYRES, x0, y0 + head, x0 + RZ_W, y0 + head + RZ_L)
    rect(RPM, x0 + RZ_W / 2 - 0.635, y0 - 0.2, x0 + RZ_W / 2 + 0.635, y0 + length + 0.2)
    rect(PSDM, x0 - 0.11, y0 - 0.11, x0 + RZ_W + 0.11, y0 + length + 0.11)
    rect(NPC, x0 - 0.095, y0 - 0.095, x0 + RZ_W + 0.095, y0 + length + 0.095)
    ends = []
    for base in (y0, y0 + RZ_L + head):
        rect(LICON, x0 + 0.08, base + 0.08, x0 + RZ_W - 0.08, base + head)
        rect(LI, x0, base, x0 + RZ_W, base + head + 0.08)
        cut_row(MCON, 0.17, 0.36, x0 + RZ_W / 2, base + 0.095, base + head - 0.015)
        rect(MET1, x0 + 0.05, base + 0.03, x0 + RZ_W - 0.05, base + head + 0.055)
        ends.append((x0 + RZ_W / 2, base + (head + 0.08) / 2))
    return ends


# ---- top level ---------------------------------------------------------------

def build():
    # stack arrays
    p_rows, p_ring = pmos_array(0.0, 0.0)
    width = p_rows[0].x1 - p_rows[0].x0
    n_y = p_ring[1] - 2.5
    depth_top = STACK_N_FINGER + TRIODE_W + 1.3 + BUS_FIRST + BUS_HEIGHT + BUS_PITCH + 0.3 + TAP_WIDTH
    _, main_width, _, n_pitch = nmos_sizes()
    n_span = (len(NMOS_COLUMNS) - 1) * n_pitch + main_width
    n_x0 = snap(width / 2 - n_span / 2)
    triode, main, n_ring = nmos_array(n_x0, n_y - depth_top)
    assert abs(n_ring[3] - n_y) < 0.01, "the triode row's depth moved"

    # straps beside the PMOS array: the p half left, the n half right
    left = {net: p_ring[0] - 1.0 - k * STRAP_PITCH for k, net in enumerate(["inp", "o1p", "o2p"])}
    right = {net: p_ring[2] + 1.0 + k * STRAP_PITCH for k, net in enumerate(["inn", "o1n", "o2n"])}
    straps = left | right
    strap_low = main.y0

    for row in p_rows:
        for net, y in row.bus_y.items():
            x = straps[net]
            rect(MET2, min(x - 0.3, row.x0), y - row.bus_height / 2, max(x + 0.3, row.x1), y + row.bus_height / 2)
            square(VIA2, x, y, 0.2)
        for net, y in row.gate_y.items():
            xs = [x for x, gate in row.fingers if gate == net]
            end = min(xs) - 0.1 if net == "inp" else max(xs) + 0.1
            square(VIA1, end, y, 0.15)
            x = straps[net]
            rect(MET2, min(x - 0.3, end - 0.2), y - 0.2, max(x + 0.3, end + 0.2), y + 0.2)
            square(VIA2, x, y, 0.2)

    for net, y in main.bus_y.items():
        square(VIA2, straps[net], y, 0.2)
    for net, y in main.gate_y.items():
        via_stack(straps[net], y, 1, 3)

    # triode gates and rail
    edge_right = max(n_ring[2], max(right.values())) + 3.0
    for net, y in triode.gate_y.items():
        xs = [x for x, gate in triode.fingers if gate == net]
        square(VIA1, max(xs) + 0.1, y, 0.15)
        rect(MET2, max(xs) - 0.1, y - 0.2, edge_right, y + 0.2)
        label(MET2, net, edge_right - 0.3, y)
    y = triode.bus_y["vss"]
    for x in (n_ring[0] + TAP_WIDTH / 2, n_ring[2] - TAP_WIDTH / 2):
        square(VIA1, x, y, 0.15)
    rect(MET2, n_ring[0], y - triode.bus_height / 2, n_ring[2], y + triode.bus_height / 2)
    label(MET1, "vss", n_ring[0] + 1.0, n_ring[1] + TAP_WIDTH / 2)
    label(MET1, "vr", p_ring[0] + 1.0, p_ring[3] - TAP_WIDTH / 2)

    # amplifier column, right-aligned left of the NMOS ring
    bias, mirror, sense, load = cmfb_rows()
    column_right = n_ring[0] - 3.0

    def width_of(rows, length):
        strips, gates = rows[0]
        return (len(gates) + 1) * SD + len(gates) * length

    blocks = []
    y = n_ring[1]
    specs = [("bias", bias, B1_W, B1_L, "n", "vss", ["iref"], ["pb"], False),
             ("mirror", [mirror], MIRROR_W, MIRROR_L, "n", "vss", ["dr", "ds"], ["dr", "ds", "cmo"], True),
             ("sense", [sense], SENSE_W, SENSE_L, "p", "tl", ["inp", "inn", "vx"], ["dr", "ds"], True),
             ("load", [load], BIAS_P_W, BIAS_P_L, "p", "vdd", ["pb"], ["pb", "tl", "cmo"], True)]
    for name, rows, w, l, kind, rail, gates, buses, lvt in specs:
        row_width = width_of(rows, l)
        depth = BUS_FIRST + BUS_HEIGHT + BUS_PITCH * (len(gates) - 1) + 0.3 + TAP_WIDTH
        margin = 0.2 if kind == "p" else 0.0
        x0 = column_right - margin - TAP_WIDTH - TAP_GAP - row_width
        built, outer = stacked(x0, y + margin + depth, rows, w, l, kind, rail, gates, buses, lvt)
        blocks.append((name, built, outer, rail))
        y = outer[3] + margin + (2.0 if kind == "n" else 1.5)

    column_left = min(outer[0] for _, _, outer, _ in blocks) - 0.2
    channel = {net: column_left - 1.5 - k * STRAP_PITCH for k, net in enumerate(["iref", "pb", "tl", "dr", "ds", "cmo"])}
    reach = defaultdict(list)

    for name, built, outer, rail in blocks:
        for row in built:
            for net, y in row.bus_y.items():
                rect(MET2, channel[net] - 0.3, y - row.bus_height / 2, row.x1, y + row.bus_height / 2)
                square(VIA2, channel[net], y, 0.2)
                reach[net].append(y)
            for net, y in row.gate_y.items():
                xs = [x for x, gate in row.fingers if gate == net]
                if net in ("inp", "inn"):
                    # Cross to the straps in met4: the PMOS rows' met2 reaches the straps too.
                    end = max(xs) + 0.1
                    turn = column_right + (0.7 if net == "inp" else 1.9)
                    square(VIA1, end, y, 0.15)
                    rect(MET2, end - 0.2, y - 0.2, turn + 0.2, y + 0.2)
                    via_stack(turn, y, 2, 4)
                    rect(MET4, turn - 0.15, y - 0.15, straps[net] + 0.15, y + 0.15)
                    via_stack(straps[net], y, 3, 4)
                    continue
                end = min(xs) - 0.1
                square(VIA1, end, y, 0.15)
                if net == "vx":
                    rect(MET2, column_left - 8.0, y - 0.2, end + 0.2, y + 0.2)
                    label(MET2, "vx", column_left - 7.7, y)
                else:
                    rect(MET2, channel[net] - 0.3, y - 0.2, end + 0.2, y + 0.2)
                    square(VIA2, channel[net], y, 0.2)
                    reach[net].append(y)
        if rail == "tl":
            y = outer[1] + TAP_WIDTH / 2
            square(VIA1, outer[0] + TAP_WIDTH / 2, y, 0.15)
            rect(MET2, channel["tl"] - 0.3, y - 0.2, outer[0] + TAP_WIDTH, y + 0.2)
            square(VIA2, channel["tl"], y, 0.2)
            reach["tl"].append(y)
        if rail == "vdd":
            label(MET1, "vdd", outer[0] + 1.0, outer[3] - TAP_WIDTH / 2)

    # amplifier grounds joined to the stack ring
    bias_outer, mirror_outer = blocks[0][2], blocks[1][2]
    rect(MET1, bias_outer[2] - TAP_WIDTH, bias_outer[1], n_ring[0] + TAP_WIDTH, bias_outer[1] + TAP_WIDTH)
    rect(MET1, mirror_outer[2] - TAP_WIDTH, bias_outer[3] - TAP_WIDTH, mirror_outer[2], mirror_outer[1] + TAP_WIDTH)
    assert abs(mirror_outer[2] - bias_outer[2]) < 0.01

    # compensation: Rz then Cc above the load row
    top_of_rows = blocks[-1][2][3] + 3.0
    rz_x = channel["iref"] + 3.0
    ends = resistor(rz_x, top_of_rows + 1.0)
    cc_x = rz_x + RZ_W + 6.0
    cc_mid = top_of_rows + CC_UNIT / 2
    cc_pad = mim_unit(cc_x, top_of_rows, CC_UNIT, "left", cc_mid)
    assert cc_x + CC_UNIT + 1.34 < min(left.values()) - STRAP_WIDTH / 2, "Cc reaches the straps"

    bottom, upper = ends
    via_stack(bottom[0], bottom[1] - 1.6, 1, 2)
    rect(MET1, bottom[0] - 0.16, bottom[1] - 1.8, bottom[0] + 0.16, bottom[1])
    rect(MET2, channel["ds"] - 0.3, bottom[1] - 1.8, bottom[0] + 0.2, bottom[1] - 1.4)
    square(VIA2, channel["ds"], bottom[1] - 1.6, 0.2)
    reach["ds"].append(bottom[1] - 1.6)
    via_stack(upper[0], upper[1] + 1.6, 1, 2)
    rect(MET1, upper[0] - 0.16, upper[1], upper[0] + 0.16, upper[1] + 1.8)
    rect(MET2, upper[0] - 0.2, upper[1] + 1.4, cc_pad + 0.5, upper[1] + 1.8)
    for dx in (-0.3, 0.3):
        square(VIA2, cc_pad + dx, upper[1] + 1.6, 0.2)

    via_stack(channel["cmo"], cc_mid, 3, 4)
    rect(MET4, channel["cmo"] - 0.25, cc_mid - 0.5, cc_x + CC_UNIT / 2, cc_mid + 0.5)
    reach["cmo"].append(cc_mid)

    for net, ys in reach.items():
        x = channel[net]
        rect(MET3, x - STRAP_WIDTH / 2, min(ys) - 0.3, x + STRAP_WIDTH / 2, max(ys) + 0.3)
    label(MET3, "iref", channel["iref"], min(reach["iref"]))
    label(MET3, "cmo", channel["cmo"], min(reach["cmo"]))

    # floating capacitor array over everything
    core_top = max(p_ring[3], top_of_rows + CC_UNIT + 0.2)
    channel_y = core_top + 2.0
    mim_y = channel_y + 3.0
    columns, rows_count = C1_COLUMNS, C1_UNITS // C1_COLUMNS
    gap = 2.0
    cell_w, cell_h = C1_UNIT + 2.0 + gap, C1_UNIT + 0.4 + gap
    array_w = columns * cell_w - gap
    mid = (min(channel.values()) + max(right.values())) / 2
    mim_x = snap(mid - array_w / 2 + 0.2)
    buses = {}
    for r in range(rows_count):
        y0 = mim_y + r * cell_h
        buses[r] = {"inp": y0 + C1_UNIT * 0.25, "inn": y0 + C1_UNIT * 0.75}
        for c in range(columns):
            top_net = "inp" if (c in (0, columns - 1)) == (r % 2 == 0) else "inn"
            bottom_net = "inn" if top_net == "inp" else "inp"
            x0 = mim_x + c * cell_w
            pad = mim_unit(x0, y0, C1_UNIT, "right", buses[r][top_net], buses[r][bottom_net])
            square(VIA4, x0 + C1_UNIT / 2, buses[r][top_net], 0.8)
            square(VIA4, pad, buses[r][bottom_net], 0.8)
    margin_left = mim_x - 0.2 - 1.2
    margin_right = mim_x + array_w - 0.2 + 1.2
    for r in range(rows_count):
        for net, y in buses[r].items():
            rect(MET5, margin_left - 1.0, y - 1.2, margin_right + 1.0, y + 1.2)
        square(VIA4, margin_left, buses[r]["inp"], 0.8)
        square(VIA4, margin_right, buses[r]["inn"], 0.8)
    rect(MET4, margin_left - 0.7, channel_y - 0.25, margin_left + 0.7, buses[rows_count - 1]["inp"] + 0.7)
    rect(MET4, margin_right - 0.7, channel_y - 0.25, margin_right + 0.7, buses[rows_count - 1]["inn"] + 0.7)
    assert margin_left < left["inp"] and margin_right > right["inn"]
    rect(MET4, margin_left - 0.7, channel_y - 0.25, left["inp"] + 0.25, channel_y + 0.25)
    rect(MET4, right["inn"] - 0.25, channel_y - 0.25, margin_right + 0.7, channel_y + 0.25)
    via_stack(left["inp"], channel_y, 3, 4)
    via_stack(right["inn"], channel_y, 3, 4)

    # stack straps and their labels
    for net, x in straps.items():
        high = channel_y if net in ("inp", "inn") else p_ring[3] - 1.0
        rect(MET3, x - STRAP_WIDTH / 2, strap_low, x + STRAP_WIDTH / 2, high + 0.25)
        label(MET3, net, x, p_ring[1])


def write():
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(CELL)
    for layer, found in boxes.items():
        index = layout.layer(*layer)
        region = db.Region([db.Box(round(x0 * 1000), round(y0 * 1000), round(x1 * 1000), round(y1 * 1000))
                            for x0, y0, x1, y1 in set(found)])
        if layer in CUTS:
            top.shapes(index).insert(region)
            continue
        if layer in (NSDM, PSDM, LVTN, NWELL):
            region = region.merged().sized(190).sized(-190)
        top.shapes(index).insert(region.merged())
    for layer, name, x, y in texts:
        top.shapes(layout.layer(*layer)).insert(db.Text(name, round(x * 1000), round(y * 1000)))
    OUTPUT.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(OUTPUT))
    box = top.dbbox()
    print(f"wrote {OUTPUT.relative_to(ROOT)}: {box.width():.2f} x {box.height():.2f} um")


if __name__ == "__main__":
    build()
    write()
