# ==============================================================================
# neeca_int_mid.py                        middle-pole layout, klayout.db
# ==============================================================================

from pathlib import Path

from draw import (BUS_FIRST, BUS_HEIGHT, BUS_PITCH, CC_UNIT, LVTN, MET1, MET2, MET3, MET4, SD,
                  STRAP_PITCH, STRAP_WIDTH, TAP_GAP, TAP_WIDTH, VIA1, VIA2, Row, amplifier, label,
                  mim_array, pattern, rect, ring, snap, square, stacked, strap_row, tap_strip, via_stack,
                  with_dummies, write)

ROOT = Path(__file__).resolve().parents[1]
OUTPUT = ROOT / "build" / "layout" / "neeca_int_mid.gds"
CELL = "neeca_int_mid"

# ---- sizes and counts --------------------------------------------------------

# one PMOS finger; S1, O1 and O2 take 14 fingers, S2 takes 15
P_FINGER        = 12.145
P_L             = 1.0
FINGERS         = {"S1": 14, "S2": 15, "O1": 14, "O2": 14}

# The NMOS are the end poles' four 7.5 um fingers, S2's 15/14 as wide (8.035 um,
# 1.0713), because in the kit's model 14 fingers of 2.145 um carry less at one Vgs
# than the 30 um devices of the end poles and tuning replicas.
N_FINGER        = {"S1": 7.5, "S2": 8.035, "O1": 7.5, "O2": 7.5}
N_FINGERS       = 4
N_L             = 0.8
N_SLOT          = 22.6           # column slot: the PMOS row's width over eight

# Triode devices stay one wide finger each, S2's 15/14 of S1's width at one L:
# 0.515 um fingers carry 16-24 % less than the 7.2 um device of the other poles
# and of the tuning replicas, which set g.
TRIODE_W        = {"S1": 7.2, "S2": 7.715, "O1": 7.2, "O2": 7.2}
TRIODE_L        = 1.8
TRIODE_ROWS     = 1

# floating capacitor C2
C2_UNIT         = 27.11
C2_COLUMNS      = 2
C2_ROWS         = 2

# NMOS array
COLUMN_GAP      = 2.0
LINE_FIRST      = 0.6
LINE_PITCH      = 0.7
LINE_HEIGHT     = 0.4
NODE_BUS        = 0.32
EXIT_ROOM       = 3.0

TRIODE_GATES = {"S1": ("vc", "cmi"), "S2": ("vc", "cmi"), "O1": ("vc", "vc"), "O2": ("vc", "vc")}
OTHER = {"p": "n", "n": "p"}


def stack_nets(stack, half):
    """Drain, gate and stack node of one stack in a half."""
    x, other = ("inp", "inn") if half == "p" else ("inn", "inp")
    drain = {"S1": x, "S2": x, "O1": "o1" + half, "O2": "o2" + half}[stack]
    gate = other if stack == "S2" else x
    node = {"S1": "s1", "S2": "s2", "O1": "so1", "O2": "so2"}[stack] + half
    return drain, gate, node


def finger_count(strips, gates, stack, half):
    drain, gate, _ = stack_nets(stack, half)
    return sum(1 for k, g in enumerate(gates) if g == gate and drain in strips[k:k + 2])


# ---- PMOS row ----------------------------------------------------------------

def pmos_units():
    """Two-finger units (kind, half) of the row's left half, outer end first.

    A unit M is one S1 and one S2 finger around their shared drain X; with a
    lone S2 finger at each row end this makes 14 S1 and 15 S2 fingers a half.
    The right half mirrors the left with the halves swapped.
    """
    left = [("M", half) for _ in range(FINGERS["S1"] // 2) for half in "pn"]
    left += [unit for _ in range(4) for unit in (("O1", "p"), ("O2", "n"))]
    left += [unit for _ in range(3) for unit in (("O1", "n"), ("O2", "p"))]
    return left


def unit_fingers(kind, half, mirrored):
    """Drain and the gates of one unit's two fingers."""
    if kind == "M":
        drain, gate_s1, _ = stack_nets("S1", half)
        _, gate_s2, _ = stack_nets("S2", half)
        return drain, [gate_s2, gate_s1] if mirrored else [gate_s1, gate_s2]
    drain, gate, _ = stack_nets(kind, half)
    return drain, [gate, gate]


def pmos_row(centre, y0):
    left = pmos_units()
    right = [(kind, OTHER[half]) for kind, half in reversed(left)]
    lone_p, lone_n = stack_nets("S2", "p"), stack_nets("S2", "n")
    strips, gates = [lone_p[0], "vr"], [lone_p[1]]
    for units, mirrored in ((left, False), (right, True)):
        for kind, half in units:
            drain, pair = unit_fingers(kind, half, mirrored)
            strips += [drain, "vr"]
            gates += pair
    strips, gates = strips + [lone_n[0]], gates + [lone_n[1]]
    for stack in FINGERS:
        for half in "pn":
            assert finger_count(strips, gates, stack, half) == FINGERS[stack], (stack, half)
    strips, gates = with_dummies(strips, gates)
    x0 = snap(centre - width_of(gates, P_L) / 2)
    return stacked(x0, y0, [(strips, gates)], P_FINGER, P_L, "p", "vr", ["inp", "inn"],
                   ["inp", "o1p", "o2p", "inn", "o1n", "o2n"])


# ---- NMOS array --------------------------------------------------------------

COLUMNS = [("O1", "p"), ("O2", "n"), ("S1", "p"), ("S2", "n"),
           ("S2", "p"), ("S1", "n"), ("O2", "p"), ("O1", "n")]
LINES = ["node", "inp", "inn", "o1p", "o1n", "o2p", "o2n"]


def main_island(stack, half):
    drain, gate, node = stack_nets(stack, half)
    return with_dummies(*pattern(N_FINGERS, node, drain, gate))


def triode_islands(stack, half):
    """Main and trim fingers around the node; vss strips end each island."""
    _, _, node = stack_nets(stack, half)
    main, trim = TRIODE_GATES[stack]
    return [with_dummies(["vss", node, "vss"], [main, trim])]


def width_of(gates, length):
    return (len(gates) + 1) * SD + len(gates) * length


def nmos_array(x0, y0):
    """Triode rows under the main row, one column a stack and half, in one ring.

    Every row has its gates below it. The main row's strips rise in met1 to
    met2 lines above it, one a drain net and one for the stack nodes; each
    column's node comes down a met3 connector in the gap on its left to a met2
    bus over each of its triode islands.
    """
    slot = max([N_SLOT] + [width_of(main_island(*c)[1], N_L) for c in COLUMNS])
    pitch = slot + COLUMN_GAP
    centres = [x0 + COLUMN_GAP + slot / 2 + k * pitch for k in range(len(COLUMNS))]
    connectors = [snap(c - slot / 2 - COLUMN_GAP / 2) for c in centres]
    nodes = [stack_nets(*c)[2] for c in COLUMNS]

    # triode rows, a tap strip above each
    depth = BUS_FIRST + BUS_HEIGHT + BUS_PITCH
    triode_top = max(TRIODE_W.values())
    row_pitch = snap(triode_top + TAP_GAP + TAP_WIDTH + 0.3 + depth)
    base = y0 + TAP_WIDTH + 0.3 + depth
    triodes = []
    for r in range(TRIODE_ROWS):
        y = base + r * row_pitch
        islands = []
        for centre, column in zip(centres, COLUMNS):
            strips, gates = triode_islands(*column)[r]
            islands.append((snap(centre - width_of(gates, TRIODE_L) / 2), strips, gates,
                            TRIODE_W[column[0]]))
        tap_y = y + triode_top + TAP_GAP
        triodes.append(Row(islands, y, triode_top, TRIODE_L, "n", "bottom", ["vc", "cmi"], nodes,
                           {"vss": tap_y + TAP_WIDTH / 2}, "vss", local=nodes, bus_height=NODE_BUS,
                           slot={node: 0 for node in nodes}))

    # main row
    main_y = triodes[-1].y0 + row_pitch
    islands = []
    for centre, column in zip(centres, COLUMNS):
        strips, gates = main_island(*column)
        islands.append((snap(centre - width_of(gates, N_L) / 2), strips, gates, N_FINGER[column[0]]))
    top = main_y + max(N_FINGER.values())
    line_y = {net: top + LINE_FIRST + LINE_HEIGHT / 2 + k * LINE_PITCH for k, net in enumerate(LINES)}
    reach = {net: line_y[net] + 0.2 for net in LINES[1:]} | {node: line_y["node"] + 0.2 for node in nodes}
    main = Row(islands, main_y, max(N_FINGER.values()), N_L, "n", "bottom", ["inp", "inn"], [], reach, "vss")
    for x, net in main.strips:
        square(VIA1, x, line_y["node" if net in nodes else net], 0.15)

    # ring, tap strips between rows
    right = centres[-1] + slot / 2 + EXIT_ROOM
    inner = (x0, y0 + TAP_WIDTH, right, line_y[LINES[-1]] + LINE_HEIGHT / 2 + 0.5)
    outer = ring(*inner, "p")
    for row in triodes:
        y = row.y0 + triode_top + TAP_GAP
        tap_strip(inner[0] - TAP_WIDTH, y, inner[2] + TAP_WIDTH, y + TAP_WIDTH, "p", margin=0.6)
    rect(LVTN, *inner)

    # stack nodes: line above the main row, connector, bus over each triode island
    for connector, node in zip(connectors, nodes):
        xs = [x for x, net in main.strips if net == node]
        y = line_y["node"]
        rect(MET2, connector - 0.2, y - LINE_HEIGHT / 2, max(xs) + 0.3, y + LINE_HEIGHT / 2)
        via_stack(connector, y, 2, 3)
        for row in triodes:
            xs = [x for x, net in row.strips if net == node]
            bus = row.bus_y[node]
            rect(MET2, connector - 0.2, bus - NODE_BUS / 2, min(xs), bus + NODE_BUS / 2)
            via_stack(connector, bus, 2, 3)
        low = triodes[0].bus_y[node]
        rect(MET3, connector - STRAP_WIDTH / 2, low - 0.25, connector + STRAP_WIDTH / 2, y + 0.25)

    # triode gates: met3 verticals in the exit room, labelled as ports
    exits = {"vc": right - EXIT_ROOM + 1.0, "cmi": right - EXIT_ROOM + 2.0}
    for net, x in exits.items():
        ys = []
        for row in triodes:
            y = row.gate_y[net]
            ends = [finger for finger, gate in row.fingers if gate == net]
            rect(MET1, max(ends), y - BUS_HEIGHT / 2, x + 0.16, y + BUS_HEIGHT / 2)
            via_stack(x, y, 1, 3)
            ys.append(y)
        rect(MET3, x - STRAP_WIDTH / 2, outer[1], x + STRAP_WIDTH / 2, max(ys) + 0.25)
        label(MET3, net, x, outer[1] + 0.3)
    return main, line_y, outer


# ---- top level ---------------------------------------------------------------

def build():
    # stack arrays: the PMOS row centred over the NMOS array
    main, line_y, n_ring = nmos_array(0.0, 0.0)
    centre = (n_ring[0] + n_ring[2] - EXIT_ROOM) / 2
    depth = BUS_FIRST + BUS_HEIGHT + BUS_PITCH
    p_rows, p_ring = pmos_row(centre, n_ring[3] + 2.5 + TAP_WIDTH + 0.3 + depth)
    row = p_rows[0]

    # straps beside the PMOS row: the p half left, the n half right
    left = {net: p_ring[0] - 1.0 - k * STRAP_PITCH for k, net in enumerate(["inp", "o1p", "o2p"])}
    right = {net: p_ring[2] + 1.0 + k * STRAP_PITCH for k, net in enumerate(["inn", "o1n", "o2n"])}
    straps = left | right

    strap_row(row, straps)

    for net, x in straps.items():
        xs = [strip for strip, name in main.strips if name == net] + [x]
        y = line_y[net]
        rect(MET2, min(xs) - 0.3, y - LINE_HEIGHT / 2, max(xs) + 0.3, y + LINE_HEIGHT / 2)
        square(VIA2, x, y, 0.2)
    for net, y in main.gate_y.items():
        # the gate bus runs on in met1 to its strap, inside the NMOS ring
        xs = [x for x, gate in main.fingers if gate == net] + [straps[net]]
        assert n_ring[0] + 1.0 < straps[net] < n_ring[2] - 1.0, "a gate strap lies outside the NMOS ring"
        rect(MET1, min(xs) - 0.3, y - BUS_HEIGHT / 2, max(xs) + 0.3, y + BUS_HEIGHT / 2)
        via_stack(straps[net], y, 1, 3)
    label(MET1, "vss", n_ring[0] + 1.0, n_ring[1] + TAP_WIDTH / 2)
    label(MET1, "vr", p_ring[0] + 1.0, p_ring[3] - TAP_WIDTH / 2)

    # amplifier column, right-aligned left of the NMOS ring
    channel, cc_top, _, crossing = amplifier(n_ring, straps)

    # floating capacitor array over the PMOS row, its met4 above the pair's crossings
    channel_y = snap(max(p_ring[3] + 2.0, crossing + 1.5))
    assert channel_y + 0.8 < cc_top - CC_UNIT - 0.4, "the capacitor's channel meets Cc"

    def top_net(r, c):
        return "inp" if (r + c) % 2 == 0 else "inn"

    margin_left, margin_right, buses = mim_array(centre, channel_y + 3.0, C2_UNIT, C2_COLUMNS, C2_ROWS, top_net)
    rect(MET4, margin_left - 0.7, channel_y - 0.25, margin_left + 0.7, buses[C2_ROWS - 1]["inp"] + 0.7)
    rect(MET4, margin_right - 0.7, channel_y - 0.25, margin_right + 0.7, buses[C2_ROWS - 1]["inn"] + 0.7)
    rect(MET4, left["inp"] - 0.25, channel_y - 0.25, margin_left + 0.7, channel_y + 0.25)
    rect(MET4, margin_right - 0.7, channel_y - 0.25, right["inn"] + 0.25, channel_y + 0.25)
    via_stack(left["inp"], channel_y, 3, 4)
    via_stack(right["inn"], channel_y, 3, 4)

    # stack straps and their labels
    for net, x in straps.items():
        low = min(main.gate_y.values()) if net in ("inp", "inn") else line_y[net]
        high = channel_y if net in ("inp", "inn") else p_ring[3] - 1.0
        rect(MET3, x - STRAP_WIDTH / 2, low - 0.25, x + STRAP_WIDTH / 2, high + 0.25)
        label(MET3, net, x, p_ring[1])


if __name__ == "__main__":
    build()
    write(OUTPUT, CELL, ROOT)
