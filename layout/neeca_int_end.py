# ==============================================================================
# neeca_int_end.py                          end-pole core layout, klayout.db
# ==============================================================================

from pathlib import Path

from draw import (BUS_FIRST, BUS_HEIGHT, BUS_PITCH, LVTN, MET1, MET2, MET3, MET4, SD, STRAP_PITCH,
                  STRAP_WIDTH, TAP_GAP, TAP_WIDTH, VIA1, VIA2, Row, amplifier, fingers, label, mim_array,
                  pattern, rect, ring, snap, square, stacked, strap_row, via_stack, with_dummies, write)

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


# ---- stack arrays ------------------------------------------------------------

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
                 {node: jog_high for node in nodes}, "vss")
    main = Row([(x0 + k * pitch, *column[0]) for k, column in enumerate(columns)],
               main_y, STACK_N_FINGER, STACK_N_L, "n", "top", ["inp", "inn"],
               ["inp", "o1p", "o2p", "inn", "o1n", "o2n"], {node: jog_low for node in nodes}, "vss")

    # stack nodes
    for node in nodes:
        xs = [x for x, net in triode.strips + main.strips if net == node]
        rect(MET1, min(xs) - 0.145, jog_low, max(xs) + 0.145, jog_high)

    inner = (min(triode.x0, main.x0) - TAP_GAP, y0 - triode.depth - 0.3,
             max(triode.x1, main.x1) + TAP_GAP, main_y + STACK_N_FINGER + main.depth + 0.3)
    outer = ring(*inner, "p")
    rect(LVTN, inner[0], inner[1], inner[2], inner[3])
    return triode, main, outer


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
        strap_row(row, straps)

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
    channel, cc_top, cc_right, _ = amplifier(n_ring, straps)
    assert cc_right < min(left.values()) - STRAP_WIDTH / 2, "Cc reaches the straps"

    # floating capacitor array over everything
    core_top = max(p_ring[3], cc_top)
    channel_y = core_top + 2.0
    mim_y = channel_y + 3.0
    rows_count = C1_UNITS // C1_COLUMNS

    def top_net(r, c):
        return "inp" if (c in (0, C1_COLUMNS - 1)) == (r % 2 == 0) else "inn"

    mid = (min(channel.values()) + max(right.values())) / 2
    margin_left, margin_right, buses = mim_array(mid, mim_y, C1_UNIT, C1_COLUMNS, rows_count, top_net)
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


if __name__ == "__main__":
    build()
    write(OUTPUT, CELL, ROOT)
