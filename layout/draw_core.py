# Ring and edge-shift chain of grey-ring, drawn from the SG13G2 PCells
#
# Run with KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout:  klayout -zz -r layout/draw_core.py
# Writes build/gds/ring.gds and build/gds/edge_chain.gds.

import os
import pya

# Device sizes, mirrored from spice/ring.spice and spice/edge_chain.spice (w in um, fingers)
UNIT_P = (2.25, 1)
UNIT_N = (1.5, 1)
START_P_TAP = (2.65, 1)
START_P_ENABLE = (0.15, 1)
START_N_TAP = (1.9, 1)
START_N_ENABLE = (3.0, 2)
LOAD_N = {
    "e0": (76.8, 32),
    "e1": (76.8, 32),
    "e2": (76.8, 32),
    "e3": (76.8, 32),
    "e4": (91.2, 38),
    "a0": (81.6, 34),
    "b0": (40.8, 17),
    "a1": (81.6, 34),
    "b1": (81.6, 34),
    "a2": (40.8, 17),
    "b2": (40.8, 17),
    "a3": (81.6, 34),
    "b3": (81.6, 34),
    "x4": (76.8, 32),
}
LOAD_MIM = {
    "e0": 2.04,
    "e1": 2.04,
    "e2": 2.04,
    "e3": 2.04,
    "e4": 2.04,
    "a0": 4.62,
    "b0": 4.62,
    "a1": 4.62,
    "b1": 4.62,
    "a2": 4.62,
    "b2": 4.62,
    "a3": 4.62,
    "b3": 4.62,
    "x4": 7.33,
}
LENGTH = 0.13

# chain stages as (name, input, output), from spice/edge_chain.spice
STAGES = [
    ("input", "clk", "e0"), ("chain1", "e0", "e1"), ("chain2", "e1", "e2"), ("chain3", "e2", "e3"),
    ("chain4", "e3", "e4"), ("replica_a0", "e0", "a0"), ("replica_b0", "e1", "b0"), ("replica_a2", "e2", "a2"),
    ("replica_b2", "e3", "b2"), ("replica_x4", "e4", "x4"), ("replica_a1", "b0", "a1"), ("replica_b1", "a2", "b1"),
    ("replica_a3", "b2", "a3"), ("replica_b3", "x4", "b3"),
]
PAIRS = 12

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OUT = os.path.join(ROOT, "build", "gds")

LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "psd": (14, 0), "nwell": (31, 0),
    "m1": (8, 0), "m1pin": (8, 2), "m1text": (8, 25), "via1": (19, 0),
    "m2": (10, 0), "m2pin": (10, 2), "m2text": (10, 25), "via2": (29, 0),
    "m3": (30, 0), "m3pin": (30, 2), "m3text": (30, 25), "via3": (49, 0),
    "m4": (50, 0), "via4": (66, 0), "m5": (67, 0), "topvia1": (125, 0), "topm1": (126, 0),
}

# Row geometry in um. NMOS bottoms and PMOS tops are aligned along the row, and the band between them
# holds the gate contacts, the drain columns and four horizontal Metal2 lanes.
VSS_RAIL = 0.78
NMOS_BOTTOM = 1.2
LANE_PITCH = 0.52
LANES = 4
BAND = 0.5 + LANE_PITCH * (LANES - 1) + 0.145 + 0.2
PAD = 0.29            # Metal1 and Metal2 landing width around a 0.19 um via
VIA = 0.19
MARGIN = 0.25         # unit edge to the device's active area, each side


def grid(value, step=0.005):
    return round(value / step) * step


def n_top():
    return NMOS_BOTTOM + max(w / ng for w, ng in [UNIT_N, START_N_TAP, START_N_ENABLE])


def p_bottom():
    return n_top() + BAND


def p_top():
    return p_bottom() + max(w / ng for w, ng in [UNIT_P, START_P_TAP, START_P_ENABLE])


def lane_y(k):
    return n_top() + 0.5 + LANE_PITCH * k


def gate_y():
    return grid(n_top() + BAND / 2, 0.01)


class Drawing:
    def __init__(self, name):
        self.layout = pya.Layout()
        self.layout.dbu = 0.001
        self.layout.technology_name = "sg13g2"
        self.top = self.layout.create_cell(name)
        self.index = {key: self.layout.layer(*value) for key, value in LAYERS.items()}
        self.cache = {}

    def box(self, layer, x0, y0, x1, y1):
        x0, y0, x1, y1 = (grid(value) for value in (x0, y0, x1, y1))
        self.top.shapes(self.index[layer]).insert(pya.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))

    def label(self, metal, text, x, y, x0, y0, x1, y1):
        self.box(metal + "pin", x0, y0, x1, y1)
        self.top.shapes(self.index[metal + "text"]).insert(pya.DText(text, x, y))

    def pcell(self, name, params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.cache:
            cell = self.layout.create_cell(name, "SG13_dev", params)
            if cell is None:
                raise RuntimeError(f"no PCell {name} in SG13_dev")
            self.cache[key] = cell
        return self.cache[key]

    def place(self, cell, x, y):
        self.top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(x, y)))

    def shapes_of(self, cell, layer):
        region = pya.Region(cell.begin_shapes_rec(self.index[layer])).merged()
        return [box.to_dtype(self.layout.dbu) for box in (polygon.bbox() for polygon in region.each())]

    def via1(self, x, y):
        h = PAD / 2
        self.box("m1", x - h, y - h, x + h, y + h)
        self.box("m2", x - h, y - h, x + h, y + h)
        self.box("via1", x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2)

    def via2(self, x, y):
        h = PAD / 2
        self.box("m2", x - h, y - h, x + h, y + h)
        self.box("m3", x - h, y - h, x + h, y + h)
        self.box("via2", x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2)


class Mos:
    """One PCell transistor placed with its active area at x, its bottom (NMOS) or top (PMOS) on the row line."""

    def __init__(self, drawing, kind, x, size):
        w, ng = size
        cell = drawing.pcell("nmos" if kind == "n" else "pmos",
                             {"w": f"{w:g}u", "l": f"{LENGTH:g}u", "ng": str(ng)})
        activ = pya.Region(cell.begin_shapes_rec(drawing.index["activ"])).bbox().to_dtype(drawing.layout.dbu)
        y = NMOS_BOTTOM - activ.bottom if kind == "n" else p_top() - activ.top
        drawing.place(cell, x - activ.left, y)
        self.activ = activ.moved(x - activ.left, y)
        self.columns = sorted(((b.left + b.right) / 2 + x - activ.left for b in drawing.shapes_of(cell, "m1")))
        self.fingers = sorted(((b.left + b.right) / 2 + x - activ.left for b in drawing.shapes_of(cell, "poly")))
        self.kind = kind
        self.drawing = drawing

    def to_rail(self, index):
        """Column to its rail: vss below an NMOS, vring above a PMOS."""
        x = self.columns[index]
        if self.kind == "n":
            self.drawing.box("m1", x - 0.08, VSS_RAIL - 0.01, x + 0.08, self.activ.bottom + 0.1)
        else:
            self.drawing.box("m1", x - 0.08, self.activ.top - 0.1, x + 0.08, ntap_bottom() + 0.01)

    def to_band(self, index, y):
        """Column into the band down or up to y, PAD wide so that vias can land anywhere on it."""
        x = self.columns[index]
        edge = self.activ.top - 0.1 if self.kind == "n" else self.activ.bottom + 0.1
        self.drawing.box("m1", x - PAD / 2, edge, x + PAD / 2, y)

    def gates_to(self, y):
        for x in self.fingers:
            edge = self.activ.top if self.kind == "n" else self.activ.bottom
            self.drawing.box("poly", x - LENGTH / 2, edge, x + LENGTH / 2, y)


def ntap_bottom():
    return p_top() + 0.61


def row_top():
    return ntap_bottom() + 1.0


def gate_contact(drawing, x, fingers, low, high, label=None):
    """Poly pad and contact at gate height, a poly bar to every finger, and a Metal1 stub from low to high."""
    y = gate_y()
    drawing.box("poly", x - 0.15, y - 0.15, max(fingers) + LENGTH / 2, y + 0.15)
    drawing.box("cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08)
    drawing.box("m1", x - PAD / 2, low - PAD / 2, x + PAD / 2, high + PAD / 2)
    if label:
        drawing.label("m1", label, x, y, x - PAD / 2, y - 0.1, x + PAD / 2, y + 0.1)


def device_width(*sizes):
    return max(0.3 + 0.51 * ng + 0.06 for _, ng in sizes)


def unit_pitch():
    return 2 * MARGIN + device_width(UNIT_P, UNIT_N)


def draw_unit(drawing, x):
    """Inverter of the ring's own size: returns (gate stub x, drain x)."""
    dx = x + MARGIN
    n = Mos(drawing, "n", dx, UNIT_N)
    p = Mos(drawing, "p", dx, UNIT_P)
    for mos in (n, p):
        for index in range(0, len(mos.columns), 2):
            mos.to_rail(index)
        for index in range(1, len(mos.columns), 2):
            mos.to_band(index, gate_y())
        mos.gates_to(gate_y())
    drain = n.columns[1]
    drawing.box("m1", drain - PAD / 2, n.activ.top - 0.1, drain + PAD / 2, p.activ.bottom + 0.1)
    drains = n.columns[1::2] + p.columns[1::2]
    drawing.box("m1", min(drains) - 0.08, gate_y() - 0.08, max(drains) + 0.08, gate_y() + 0.08)
    stub = dx - 0.12
    gate_contact(drawing, stub, n.fingers + p.fingers, lane_y(0), lane_y(LANES - 1))
    return stub, drain


def draw_dummy(drawing, x):
    """Unit with every terminal on its rail, so that LVS drops it as shorted."""
    dx = x + MARGIN
    n = Mos(drawing, "n", dx, UNIT_N)
    p = Mos(drawing, "p", dx, UNIT_P)
    low, high = lane_y(0), lane_y(LANES - 1)
    for mos, y in ((n, low), (p, high)):
        for index in range(len(mos.columns)):
            mos.to_rail(index)
        mos.to_band(1, y)
        stub = dx - 0.12
        for finger in mos.fingers:
            edge = mos.activ.top if mos.kind == "n" else mos.activ.bottom
            drawing.box("poly", finger - LENGTH / 2, edge, finger + LENGTH / 2, y)
        drawing.box("poly", stub - 0.15, y - 0.15, max(mos.fingers) + LENGTH / 2, y + 0.15)
        drawing.box("cont", stub - 0.08, y - 0.08, stub + 0.08, y + 0.08)
        drawing.box("m1", stub - PAD / 2, y - PAD / 2, mos.columns[1], y + PAD / 2)


def draw_start(drawing, x):
    """NAND start gate: the enable pair on the left, the tap30 pair on the right.
    Returns (tap30 stub x, tap0 drain x, width)."""
    enable_width = 2 * MARGIN + device_width(START_P_ENABLE, START_N_ENABLE)
    dx = x + MARGIN
    n_enable = Mos(drawing, "n", dx, START_N_ENABLE)
    p_enable = Mos(drawing, "p", dx, START_P_ENABLE)
    tx = x + enable_width + MARGIN
    n_tap = Mos(drawing, "n", tx, START_N_TAP)
    p_tap = Mos(drawing, "p", tx, START_P_TAP)

    # supplies
    for mos in (n_enable, p_enable, p_tap):
        for index in range(0, len(mos.columns), 2):
            mos.to_rail(index)

    # stack node on Metal2 inside the NMOS rows
    y = NMOS_BOTTOM + min(n_enable.activ.height(), n_tap.activ.height()) / 2
    stack = n_enable.columns[1::2] + n_tap.columns[0::2]
    for column in stack:
        drawing.via1(column, y)
    drawing.box("m2", min(stack), y - PAD / 2, max(stack), y + PAD / 2)

    # tap0: the tap pair's drains through the band, the enable PMOS over lane 0
    drain = n_tap.columns[1]
    drawing.box("m1", drain - PAD / 2, n_tap.activ.top - 0.1, drain + PAD / 2, p_tap.activ.bottom + 0.1)
    drains = n_tap.columns[1::2] + p_tap.columns[1::2]
    for mos in (n_tap, p_tap):
        for index in range(1, len(mos.columns), 2):
            mos.to_band(index, gate_y())
    drawing.box("m1", min(drains) - 0.08, gate_y() - 0.08, max(drains) + 0.08, gate_y() + 0.08)
    for index in range(1, len(p_enable.columns), 2):
        p_enable.to_band(index, lane_y(0))
        drawing.via1(p_enable.columns[index], lane_y(0))
    drawing.via1(drain, lane_y(0))
    drawing.box("m2", p_enable.columns[1], lane_y(0) - PAD / 2, drain, lane_y(0) + PAD / 2)

    # gates
    for mos in (n_enable, p_enable, n_tap, p_tap):
        mos.gates_to(gate_y())
    gate_contact(drawing, dx - 0.12, n_enable.fingers + p_enable.fingers, lane_y(1), lane_y(LANES - 1), "start")
    stub = tx - 0.12
    gate_contact(drawing, stub, n_tap.fingers + p_tap.fingers, lane_y(1), lane_y(LANES - 1))
    return stub, drain, enable_width + unit_pitch()


def rails(drawing, x0, x1):
    """vss and vring rails with their substrate and well taps, and the well and p implant over the PMOS row."""
    length = f"{x1 - x0:.3f}u"
    drawing.place(drawing.pcell("ptap1", {"w": length, "l": f"{VSS_RAIL:g}u"}), x0, 0)
    drawing.place(drawing.pcell("ntap1", {"w": length, "l": "1u"}), x0, ntap_bottom())
    drawing.box("m1", x0, 0, x1, VSS_RAIL)
    drawing.box("m1", x0, ntap_bottom(), x1, row_top())
    drawing.box("nwell", x0 - 0.4, p_bottom() - 0.31, x1 + 0.4, row_top() + 0.24)
    drawing.box("psd", x0 + 0.2, p_bottom() - 0.31, x1 - 0.2, p_top() + 0.3)
    drawing.label("m1", "vss", x0 + 0.5, VSS_RAIL / 2, x0 + 0.2, 0.1, x0 + 0.8, VSS_RAIL - 0.1)
    middle = (ntap_bottom() + row_top()) / 2
    drawing.label("m1", "vring", x0 + 0.5, middle, x0 + 0.2, middle - 0.3, x0 + 0.8, middle + 0.3)


def link(drawing, net, x_from, x_to, lane, length):
    """Tap wire on Metal2 from a drain to a gate stub. A short wire is padded to the common length: one going
    left runs on beyond its driver, one going right gets a spur on lane 0 from its driver's drain."""
    y = lane_y(lane)
    drawing.via1(x_from, y)
    drawing.via1(x_to, y)
    drawing.box("m2", min(x_from, x_to) - PAD / 2, y - PAD / 2, max(x_from, x_to) + PAD / 2, y + PAD / 2)
    extra = length - abs(x_to - x_from)
    if extra > 0.01 and x_to < x_from:
        drawing.box("m2", x_from, y - PAD / 2, x_from + extra + PAD / 2, y + PAD / 2)
    elif extra > 0.01:
        drawing.via1(x_from, lane_y(0))
        drawing.box("m2", x_from, lane_y(0) - PAD / 2, x_from + extra, lane_y(0) + PAD / 2)
    middle = (x_from + x_to) / 2
    drawing.label("m2", net, middle, y, middle - 0.1, y - 0.1, middle + 0.1, y + 0.1)


def draw_ring():
    drawing = Drawing("ring")
    pitch = unit_pitch()

    # folded order: the start gate, then u30, u1, u29, u2, ... so that every tap wire spans about two slots
    order = [0]
    for k in range(1, 16):
        order += [31 - k, k]
    x = pitch
    stubs, drains = {}, {}
    stubs[0], drains[0], width = draw_start(drawing, x)
    x += width
    for unit in order[1:]:
        stubs[unit], drains[unit] = draw_unit(drawing, x)
        x += pitch
    draw_dummy(drawing, 0)
    draw_dummy(drawing, x)
    end = x + pitch
    rails(drawing, 0, end)

    # tap k runs from unit k's drain to unit k+1's gate
    spans = {k: abs(stubs[(k + 1) % 31] - drains[k]) for k in range(31)}
    length = max(spans.values())
    left = []
    for k in range(31):
        target = (k + 1) % 31
        if stubs[target] > drains[k]:
            link(drawing, f"tap{k}", drains[k], stubs[target], 2, length)
        else:
            left.append(k)
    for count, k in enumerate(sorted(left, key=lambda k: -drains[k])):
        link(drawing, f"tap{k}", drains[k], stubs[(k + 1) % 31], 1 + 2 * (count % 2), length)
    return drawing


# Chain geometry in um. Fifteen Metal3 tracks run the length of the unit row, one for each chain net, and
# carry every stage's input and output past the interleaved units. The tracks are spread over the unit row
# and the first load row to keep their coupling low, and neighbouring nets switch more than a unit delay
# apart. The load NMOS sit in two rows under the vss rail and the MIM loads over the units.
TRACK_PITCH = 0.78
TRACK_BOTTOM = -2.5
TRACK_WIDTH = 0.2
TRACKS = ["e0", "a2", "clk", "e3", "a0", "e4", "b0", "x4", "e1", "b2", "a1", "b3", "e2", "a3", "b1"]
MIM_CENTER = 4.7
LOAD_GAP = 1.0
LOAD_TOP = -0.42
LOAD_BAR_GAP = 0.9


def track_y(net):
    return TRACK_BOTTOM + TRACK_PITCH * TRACKS.index(net)


def via_stack(drawing, x, y, top):
    """Vias from Metal1 up to Metal<top> at one point, with landing pads."""
    cuts = ["via1", "via2", "via3", "via4"]
    metals = ["m1", "m2", "m3", "m4", "m5"]
    for level in range(top):
        h = PAD / 2 if level in (0, top - 1) else 0.2    # inner pads meet the minimum metal area
        drawing.box(metals[level], x - h, y - h, x + h, y + h)
        if level < top - 1:
            drawing.box(cuts[level], x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2)


def to_track(drawing, x, y, net):
    """Metal4 from a via stack at (x, y) to the net's track, and a via down onto it."""
    ty = track_y(net)
    half = 0.1 if abs(ty - y) > 0.8 else 0.2
    drawing.box("m4", x - half, y, x + half, ty)
    drawing.box("m4", x - 0.2, ty - 0.2, x + 0.2, ty + 0.2)
    drawing.box("via3", x - VIA / 2, ty - VIA / 2, x + VIA / 2, ty + VIA / 2)
    drawing.box("m3", x - PAD / 2, ty - PAD / 2, x + PAD / 2, ty + PAD / 2)


def stage_order():
    """Twelve passes over the 14 stages, every second one reversed, so that each stage has the same centroid."""
    order = []
    for count in range(PAIRS):
        order += STAGES if count % 2 == 0 else STAGES[::-1]
    return order


def draw_load(drawing, x, node, top, bar, rail):
    """Gate-load NMOS with every source and drain on vss and its fingers joined on a strapped poly bar.
    Returns the device width and the finger positions."""
    w, ng = LOAD_N[node]
    cell = drawing.pcell("nmos", {"w": f"{w:g}u", "l": f"{LENGTH:g}u", "ng": str(ng)})
    activ = pya.Region(cell.begin_shapes_rec(drawing.index["activ"])).bbox().to_dtype(drawing.layout.dbu)
    drawing.place(cell, x - activ.left, top - activ.top)
    bottom = top - activ.height()
    columns = [(b.left + b.right) / 2 + x - activ.left for b in drawing.shapes_of(cell, "m1")]
    fingers = [(b.left + b.right) / 2 + x - activ.left for b in drawing.shapes_of(cell, "poly")]
    for column in columns:
        if rail > top:
            drawing.box("m1", column - 0.08, top - 0.1, column + 0.08, rail + 0.01)
        else:
            drawing.box("m1", column - 0.08, rail - 0.01, column + 0.08, bottom + 0.1)
    edge = bottom if bar < bottom else top
    for finger in fingers:
        drawing.box("poly", finger - LENGTH / 2, edge, finger + LENGTH / 2, bar)
        drawing.box("cont", finger - 0.08, bar - 0.08, finger + 0.08, bar + 0.08)
    drawing.box("poly", min(fingers) - 0.15, bar - 0.15, max(fingers) + 0.15, bar + 0.15)
    drawing.box("m1", min(fingers) - 0.13, bar - PAD / 2, max(fingers) + 0.13, bar + PAD / 2)
    return activ.width(), fingers


def draw_chain():
    drawing = Drawing("edge_chain")
    pitch = unit_pitch()

    # units, interleaved
    draw_dummy(drawing, 0)
    x = pitch
    landings = {}
    for _, net_in, net_out in stage_order():
        stub, drain = draw_unit(drawing, x)
        for point, net in ((stub, net_in), (drain, net_out)):
            drawing.via1(point, lane_y(1))
            low, high = sorted((lane_y(1), track_y(net)))
            if high - low > 0.6:
                drawing.box("m2", point - 0.1, low, point + 0.1, high)
            else:
                drawing.box("m2", point - PAD / 2, low - 0.3, point + PAD / 2, high + 0.3)
            drawing.via2(point, track_y(net))
            landings.setdefault(net, []).append(point)
        x += pitch
    draw_dummy(drawing, x)
    end = x + pitch
    rails(drawing, 0, end)
    right = end - pitch / 2
    for net in TRACKS:
        y = track_y(net)
        drawing.box("m3", pitch / 2, y - TRACK_WIDTH / 2, right, y + TRACK_WIDTH / 2)
        drawing.label("m3", net, right - 0.2, y, right - 0.3, y - 0.1, right - 0.1, y + 0.1)

    # MIM loads over the unit row, each plate strapped on Metal5 down to the second vss rail and its top
    # plate carried on TopMetal1 to a via stack, then on Metal4 to the node's track
    bar_a = LOAD_TOP - max(w / ng for w, ng in LOAD_N.values()) - 0.4
    bar_b = bar_a - LOAD_BAR_GAP
    top_b = bar_b - 0.4
    rail_b = top_b - max(w / ng for w, ng in LOAD_N.values()) - 0.42
    blocked = []
    x = pitch
    for node, side in LOAD_MIM.items():
        y = MIM_CENTER - side / 2
        drawing.place(drawing.pcell("cmim", {"w": f"{side:g}u", "l": f"{side:g}u"}), x + 0.6, y)
        drawing.box("m5", x, rail_b - VSS_RAIL + 0.05, x + 1.0, y)
        via_stack(drawing, x + 0.5, rail_b - VSS_RAIL / 2, 5)
        island = x + side + 1.2 + 0.9
        while any(abs(island - other) < 0.6 for other in landings[node]):
            island += 0.05
        drawing.box("topm1", x + 0.6, MIM_CENTER - 0.82, island + 0.66, MIM_CENTER + 0.82)
        drawing.box("m5", island - 0.31, MIM_CENTER - 0.31, island + 0.31, MIM_CENTER + 0.31)
        drawing.box("topvia1", island - 0.21, MIM_CENTER - 0.21, island + 0.21, MIM_CENTER + 0.21)
        drawing.box("via4", island - VIA / 2, MIM_CENTER - VIA / 2, island + VIA / 2, MIM_CENTER + VIA / 2)
        drawing.box("m4", island - 0.2, MIM_CENTER - 0.2, island + 0.2, MIM_CENTER + 0.2)
        to_track(drawing, island, MIM_CENTER, node)
        blocked += [x + 0.5, island]
        x = island + 2.5

    # load NMOS in two rows below the vss rail, their gate bars facing each other
    rows = {"a": [], "b": []}
    for node in sorted(LOAD_N, key=lambda node: -LOAD_N[node][1]):
        lengths = {row: sum(LOAD_N[n][1] for n in rows[row]) for row in rows}
        rows[min(lengths, key=lengths.get)].append(node)
    ends = []
    for row, nodes in rows.items():
        x = pitch
        for node in sorted(nodes, key=list(LOAD_N).index):
            if row == "a":
                width, fingers = draw_load(drawing, x, node, LOAD_TOP, bar_a, 0)
                bar = bar_a
            else:
                width, fingers = draw_load(drawing, x, node, top_b, bar_b, rail_b)
                bar = bar_b
            point = next(f for f in fingers if all(abs(f - other) > 0.8 for other in blocked)
                         and all(abs(f - other) > 0.6 for other in landings[node]))
            blocked.append(point)
            via_stack(drawing, point, bar, 4)
            to_track(drawing, point, bar, node)
            x += width + LOAD_GAP
        ends.append(x)
    if max(ends) > end - pitch:
        raise RuntimeError(f"the load rows ({max(ends):.1f} um) are longer than the unit row ({end:.1f} um)")

    # second vss rail, tied to the first at both ends
    length = f"{end:.3f}u"
    drawing.place(drawing.pcell("ptap1", {"w": length, "l": f"{VSS_RAIL:g}u"}), 0, rail_b - VSS_RAIL)
    drawing.box("m1", 0, rail_b - VSS_RAIL, end, rail_b)
    drawing.box("m1", 0, rail_b - 0.01, 0.6, 0.01)
    drawing.box("m1", end - 0.6, rail_b - 0.01, end, 0.01)
    return drawing


def main():
    os.makedirs(OUT, exist_ok=True)
    for drawing in (draw_ring(), draw_chain()):
        name = drawing.top.name
        drawing.layout.write(os.path.join(OUT, f"{name}.gds"))
        box = drawing.top.dbbox()
        print(f"{name} {box.width():.2f} x {box.height():.2f} um")


main()
