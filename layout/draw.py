# ==============================================================================
# draw.py                          shared layout primitives of the NEECA poles
# ==============================================================================

from collections import defaultdict

import klayout.db as db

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
POLY_TO_DIFF = 0.075
BUS_PITCH   = 0.7       # m1 gate buses beside a row
BUS_FIRST   = 0.95
BUS_HEIGHT  = 0.4
STRAP_WIDTH = 0.5
STRAP_PITCH = 1.0
MIM_STRIP_PITCH = 6.5

# ---- common-mode amplifier sizes ---------------------------------------------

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
RZ_W            = 0.35
RZ_L            = 25.0

# ---- drawing -----------------------------------------------------------------

boxes = defaultdict(list)
texts = []


def snap(value):
    return round(value / GRID) * GRID


def rect(layer, x0, y0, x1, y1):
    boxes[layer].append(tuple(map(snap, (min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))))


def square(layer, x, y, size):
    # Centre on the grid first: a half-grid centre would snap a cut 5 nm off its size.
    x, y = snap(x), snap(y)
    rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def label(layer, name, x, y):
    texts.append((TEXT[layer], name, snap(x), snap(y)))


def cut_row(layer, size, pitch, x, y0, y1, vertical=True):
    """Cuts of one size along a line, centred between y0 and y1."""
    count = int((y1 - y0 - size) / pitch + 1e-6) + 1
    start = snap((y0 + y1) / 2 - (count - 1) * pitch / 2)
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

    Each island is (x0, strips, gates), or (x0, strips, gates, width) for an
    island of its own diffusion height from the same gate edge; a gate of None
    is a dummy between two strips of one net, tied to the rail. Strips whose net is in buses get via1
    to a met2 bus over the diffusion, which spans the row, or only that net's
    strips if the net is in local; slot puts several nets at one height. Strips
    in reach run in met1 away from the gate side to the y given. Every gate has
    its own pad and li stub to its met1 bus.
    """

    def __init__(self, islands, y0, width, length, kind, gate_side, gate_buses, buses, reach, rail, lvt=True,
                 local=(), bus_height=None, slot=None):
        widths = [island[3] if len(island) > 3 else width for island in islands]
        assert gate_side == "bottom" or len(set(widths)) == 1, "islands of two heights need bottom gates"
        width = max(widths)
        self.y0, self.width, self.length, self.rail = y0, width, length, rail
        self.gate_buses, self.buses = gate_buses, buses
        self.sign = -1 if gate_side == "bottom" else 1
        self.edge = y0 if gate_side == "bottom" else y0 + width
        self.far_edge = y0 + width if gate_side == "bottom" else y0
        self.strips, self.fingers, self.strip_far = [], [], {}
        self.x0 = min(island[0] for island in islands)
        self.x1 = max(island[0] + self.island_width(len(island[2])) for island in islands)

        slot = slot or {net: k for k, net in enumerate(buses)}
        count = len(set(slot.values()))
        height = bus_height or min(0.5, snap(width / max(count, 1) - 0.3))
        self.bus_y = {net: y0 + min(widths) * (slot[net] + 0.5) / count for net in buses}
        self.bus_height = height
        self.gate_y = {net: self.at(BUS_FIRST + BUS_HEIGHT / 2 + BUS_PITCH * k) for k, net in enumerate(gate_buses)}
        self.depth = BUS_FIRST + BUS_HEIGHT + BUS_PITCH * (len(gate_buses) - 1)

        for (x0, strips, gates, *_), w in zip(islands, widths):
            self.island(x0, strips, gates, kind, lvt, w)

        for net, y in self.bus_y.items():
            if net in local:
                xs = [x for x, strip in self.strips if strip == net]
                rect(MET2, min(xs) - 0.3, y - height / 2, max(xs) + 0.3, y + height / 2)
            else:
                rect(MET2, self.x0, y - height / 2, self.x1, y + height / 2)
        for net, y in self.gate_y.items():
            xs = [x for x, gate in self.fingers if gate == net]
            rect(MET1, min(xs) - 0.3, y - BUS_HEIGHT / 2, max(xs) + 0.3, y + BUS_HEIGHT / 2)

        for x, net in self.strips:
            if net in buses:
                square(VIA1, x, self.bus_y[net], 0.15)
            elif net in reach:
                rect(MET1, x - 0.145, self.strip_far[x], x + 0.145, reach[net])
            else:
                raise ValueError(f"strip on {net} has no route")

    def island_width(self, fingers):
        return (fingers + 1) * SD + fingers * self.length

    def at(self, distance):
        return self.edge + self.sign * distance

    def island(self, x0, strips, gates, kind, lvt, w):
        y0, l = self.y0, self.length
        x1 = x0 + self.island_width(len(gates))
        assert len(strips) == len(gates) + 1

        # Dummies sit on the rail. One beside a signal strip would be a device that
        # LVS keeps (only gate, drain and source on one net are dropped), so it is
        # poly over field at the finger pitch, and the diffusion stops short of it.
        field = {j for j in (0, len(gates) - 1) if gates[j] is None and strips[j] != self.rail}
        trim = SD + l + POLY_TO_DIFF
        rect(DIFF, x0 + (trim if 0 in field else 0), y0, x1 - (trim if len(gates) - 1 in field else 0), y0 + w)
        rect(NSDM if kind == "n" else PSDM, x0 - 0.13, y0 - 0.13, x1 + 0.13, y0 + w + 0.13)
        if lvt:
            rect(LVTN, x0 - 0.2, y0 - 0.2, x1 + 0.2, y0 + w + 0.2)

        # strips
        for k, net in enumerate(strips):
            xc = x0 + k * (SD + l) + SD / 2
            if (k == 0 and 0 in field) or (k == len(gates) and len(gates) - 1 in field):
                continue
            self.strips.append((xc, net))
            self.strip_far[xc] = y0 + w if self.sign < 0 else y0
            cut_row(LICON, 0.17, 0.34, xc, y0 + 0.12, y0 + w - 0.12)
            rect(LI, xc - 0.125, y0, xc + 0.125, y0 + w)
            cut_row(MCON, 0.17, 0.36, xc, y0 + 0.1, y0 + w - 0.1)
            rect(MET1, xc - 0.145, y0, xc + 0.145, y0 + w)

        # gates and pads
        pads = []
        for j, gate in enumerate(gates):
            fx = x0 + SD + j * (SD + l)
            xc = fx + l / 2
            rect(POLY, fx, self.at(PAD_FAR), fx + l, (y0 + w if self.sign < 0 else y0) - self.sign * 0.13)
            square(LICON, xc, self.at((PAD_NEAR + PAD_FAR) / 2), 0.17)
            pads.append(xc)
            if gate is None:
                # The stub crosses the gate buses to the rail's tap, TAP_GAP beyond them in every row.
                assert strips[j] == strips[j + 1], "a dummy sits between strips of one net"
                rect(LI, xc - 0.125, self.at(0.21), xc + 0.125, self.at(self.depth + TAP_GAP + TAP_WIDTH / 2))
            else:
                bus = self.gate_buses.index(gate)
                end = BUS_FIRST + BUS_HEIGHT + BUS_PITCH * bus
                rect(LI, xc - 0.125, self.at(0.21), xc + 0.125, self.at(end))
                square(MCON, xc, self.gate_y[gate], 0.17)
                self.fingers.append((xc, gate))
        rect(NPC, pads[0] - 0.185, self.at(0.19), pads[-1] + 0.185, self.at(0.56))


def strap_row(row, straps):
    """A PMOS row's met2 buses and gate buses to their met3 straps beside it."""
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


def stacked(x0, y0, rows, width, length, kind, rail, gate_buses, buses, lvt=True):
    """Rows of one island each, a tap strip above every row, and a ring."""
    depth = BUS_FIRST + BUS_HEIGHT + BUS_PITCH * (len(gate_buses) - 1)
    pitch = snap(width + TAP_GAP + TAP_WIDTH + 0.3 + depth)
    built = []
    for r, (strips, gates) in enumerate(rows):
        base = y0 + r * pitch
        tap_y = base + width + TAP_GAP
        row = Row([(x0, strips, gates)], base, width, length, kind, "bottom", gate_buses, buses,
                  {rail: tap_y + TAP_WIDTH / 2}, rail, lvt)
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


def fingers(total, finger):
    count = round(total / finger)
    assert abs(count * finger - total) < 1e-6, f"{total} um is no whole number of {finger} um fingers"
    return count


# ---- capacitors and resistor -------------------------------------------------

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


def mim_array(centre, y0, unit, columns, rows, top_net):
    """Floating capacitor between inp and inn, units in rows under met5 buses.

    top_net(r, c) names the net of a unit's top plate. Each row has an inp bus
    and an inn bus in met5, with via4 at the array's margins. Returns the left
    and right margins and the bus heights of every row.
    """
    gap = 2.0
    cell_w, cell_h = unit + 2.0 + gap, unit + 0.4 + gap
    array_w = columns * cell_w - gap
    x_start = snap(centre - array_w / 2 + 0.2)
    buses = {}
    for r in range(rows):
        y = y0 + r * cell_h
        buses[r] = {"inp": y + unit * 0.25, "inn": y + unit * 0.75}
        for c in range(columns):
            top = top_net(r, c)
            bottom = "inn" if top == "inp" else "inp"
            x = x_start + c * cell_w
            pad = mim_unit(x, y, unit, "right", buses[r][top], buses[r][bottom])
            square(VIA4, x + unit / 2, buses[r][top], 0.8)
            square(VIA4, pad, buses[r][bottom], 0.8)
    margin_left = x_start - 0.2 - 1.2
    margin_right = x_start + array_w - 0.2 + 1.2
    for r in range(rows):
        for net, y in buses[r].items():
            rect(MET5, margin_left - 1.0, y - 1.2, margin_right + 1.0, y + 1.2)
        square(VIA4, margin_left, buses[r]["inp"], 0.8)
        square(VIA4, margin_right, buses[r]["inn"], 0.8)
    return margin_left, margin_right, buses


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
    # heads mirrored: licon 0.08 inside each poly end
    for end, sign in ((y0, 1), (y0 + length, -1)):
        inner = end + sign * head
        rect(LICON, x0 + 0.08, end + sign * 0.08, x0 + RZ_W - 0.08, inner)
        rect(LI, x0, end, x0 + RZ_W, inner + sign * 0.08)
        cut_row(MCON, 0.17, 0.36, x0 + RZ_W / 2, *sorted((end + sign * 0.095, inner - sign * 0.015)))
        rect(MET1, x0 + 0.05, end + sign * 0.03, x0 + RZ_W - 0.05, inner + sign * 0.055)
        ends.append((x0 + RZ_W / 2, end + sign * (head + 0.08) / 2))
    return ends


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


def amplifier(ground, straps):
    """The pole's neeca_cmfb as a column left of the NMOS ring ground.

    The rows stand on the ring's bottom edge and their grounds join it. The pair's
    gates cross to the inp and inn straps in met4, vx leaves in met2 on the left,
    and Rz and Cc sit above the rows. Returns the channel straps' x, the top of
    Cc, the right edge of Cc's tab and the highest met4 crossing.
    """
    bias, mirror, sense, load = cmfb_rows()
    column_right = ground[0] - 3.0

    def width_of(rows, length):
        strips, gates = rows[0]
        return (len(gates) + 1) * SD + len(gates) * length

    blocks = []
    y = ground[1]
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
    crossings = []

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
                    crossings.append(y)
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

    # grounds joined to the stack ring
    bias_outer, mirror_outer = blocks[0][2], blocks[1][2]
    rect(MET1, bias_outer[2] - TAP_WIDTH, bias_outer[1], ground[0] + TAP_WIDTH, bias_outer[1] + TAP_WIDTH)
    rect(MET1, mirror_outer[2] - TAP_WIDTH, bias_outer[3] - TAP_WIDTH, mirror_outer[2], mirror_outer[1] + TAP_WIDTH)
    assert abs(mirror_outer[2] - bias_outer[2]) < 0.01

    # compensation: Rz then Cc above the load row
    top_of_rows = blocks[-1][2][3] + 3.0
    rz_x = channel["iref"] + 3.0
    ends = resistor(rz_x, top_of_rows + 1.0)
    cc_x = rz_x + RZ_W + 6.0
    cc_mid = top_of_rows + CC_UNIT / 2
    cc_pad = mim_unit(cc_x, top_of_rows, CC_UNIT, "left", cc_mid)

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
    return channel, top_of_rows + CC_UNIT + 0.2, cc_x + CC_UNIT + 1.34, max(crossings)


# ---- output ------------------------------------------------------------------

def write(output, cell, root):
    """Every box merged by layer, implants smoothed, and the labels, into one GDS cell."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell)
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
    output.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(output))
    box = top.dbbox()
    print(f"wrote {output.relative_to(root)}: {box.width():.2f} x {box.height():.2f} um")
