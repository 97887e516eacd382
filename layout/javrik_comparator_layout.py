import pya

from javrik_kit import box, device, layer, pin, place

# Two rows face a routing channel: nmos below on a VSS tap rail, pmos above on a VDDA tap
# rail. Every signal net has one Metal3 track in the channel. Nmos terminals rise to it on
# Metal2 and pmos terminals drop to it on Metal4, so the two rows never share a vertical layer.

GAP = 0.5
SIDE_GAP = 1.2
TAP_GAP = 0.9
STACK_PAD = 0.15
GATE_CONTACT = 0.66
GATE_VIA = 0.79
TRACK_PITCH = 0.45
CHANNEL_MARGIN = 1.35
COLUMN_PITCH = 0.41

# name, drain, gate, source, w, l and an optional mirror flag (schematic sizes, with the
# input pair split into equal units)
NMOS_LEFT = [
    ("XMNI", "PDB", "PD", "VSS", 0.15, 0.13),
    ("XMNA1", "CLKB", "CLK", "VSS", 0.15, 0.5),
    ("XMNA2", "CLKB", "PD", "VSS", 0.15, 0.13),
    ("XMNB1", "CLKG", "CLKB", "VSS", 0.15, 0.5),
    ("XMNB2", "CLKG", "PD", "VSS", 0.15, 0.13),
    ("XMT2", "TM", "CLKG", "VSS", 0.3, 0.5),
    ("XMT1", "TAIL", "CLKG", "TM", 0.3, 0.5),
]
# the pair units face so that every DP contact has a DN contact beside it and the reverse
NMOS_CORE = [
    ("XMNP", "SB", "RB", "DP", 0.3, 0.5, True),
    ("XDL", "VSS", "VSS", "VSS", 0.15, 0.5),
    ("XMIP_1", "DP", "INP", "TAIL", 0.15, 0.5, False),
    ("XMIN_1", "DN", "INN", "TAIL", 0.15, 0.5, True),
    ("XMIN_2", "DN", "INN", "TAIL", 0.15, 0.5, False),
    ("XMIP_2", "DP", "INP", "TAIL", 0.15, 0.5, True),
    ("XDR", "VSS", "VSS", "VSS", 0.15, 0.5),
    ("XMNN", "RB", "SB", "DN", 0.3, 0.5, False),
]
NMOS_RIGHT = [
    ("XMNS2", "NS", "SB", "VSS", 0.15, 0.13),
    ("XMNS1", "D", "QB", "NS", 0.15, 0.13),
    ("XMNR3", "NR2", "RB", "VSS", 0.15, 0.13),
    ("XMNR2", "NR1", "PDB", "NR2", 0.3, 0.5),
    ("XMNR1", "QB", "D", "NR1", 0.3, 0.5),
]
PMOS_LEFT = [
    ("XMPI", "PDB", "PD", "VDDA", 0.15, 1.0),
    ("XMPA1", "PA", "CLK", "VDDA", 0.15, 0.5),
    ("XMPA2", "CLKB", "PD", "PA", 0.15, 1.0),
    ("XMPB1", "PB", "CLKB", "VDDA", 0.3, 0.5),
    ("XMPB2", "CLKG", "PD", "PB", 0.3, 1.0),
]
PMOS_CORE = [
    ("XMRP", "DP", "CLKG", "VDDA", 0.15, 0.5),
    ("XMRS", "SB", "CLKG", "VDDA", 0.15, 0.5),
    ("XMPP", "SB", "RB", "VDDA", 0.3, 0.5),
    ("XMPN", "RB", "SB", "VDDA", 0.3, 0.5),
    ("XMRR", "RB", "CLKG", "VDDA", 0.15, 0.5),
    ("XMRN", "DN", "CLKG", "VDDA", 0.15, 0.5),
]
PMOS_RIGHT = [
    ("XMPS1", "D", "SB", "VDDA", 0.15, 0.5),
    ("XMPS2", "D", "QB", "VDDA", 0.15, 1.0),
    ("XMPR1", "QB", "RB", "VDDA", 0.15, 0.5),
    ("XMPR2", "QB", "D", "VDDA", 0.15, 0.5),
    ("XMPR3", "QB", "PDB", "VDDA", 0.15, 0.5),
]

# channel tracks from the nmos row upwards
# The inputs sit between VSS shields and span the same length, because with a source of
# megohms a few tenths of a fF from a drain or the tail to one input alone shifts its
# clocked trip point by millivolts.
# Each pair of the two halves (INP and INN, DP and DN, SB and RB) is a shield or its partner
# on either side, and the verticals of both run to the farther track of the pair.
TRACKS = [
    "VSS", "INP", "VSS", "INN", "VSS", "DP", "DN", "VSS", "SB", "RB", "VSS",
    "TAIL", "CLKG", "CLKB", "CLK", "PD", "PDB", "QB", "D",
]
INPUTS = ["INP", "INN"]
PAIRS = {"INP": "INN", "INN": "INP", "DP": "DN", "DN": "DP", "SB": "RB", "RB": "SB"}
PORTS_LEFT = ["CLK", "PD"]
PORTS_RIGHT = ["D"]
RAILS = ("VSS", "VDDA")
LOCAL = ("TM", "NS", "NR1", "NR2", "PA", "PB")


class Device:
    def __init__(self, top, kind, spec, left, row_y, flip_x):
        name, drain, gate, source, width, length = spec[:6]
        self.name = name
        self.kind = kind
        self.nets = {"D": drain, "G": gate, "S": source}
        cell = device(top.layout(), kind, w=f"{width}u", l=f"{length}u", ng="1")
        layout = top.layout()
        active = cell.dbbox_per_layer(layer(layout, "Activ"))
        self.poly = cell.dbbox_per_layer(layer(layout, "GatPoly"))
        self.width = active.width()
        contacts = sorted(
            (shape.dbbox().center().x for shape in cell.each_shape(layer(layout, "Cont"))),
        )
        self.column = {"S": contacts[0], "D": contacts[-1]}

        # nmos face up, pmos face down
        flip_y = kind == "pmos"
        rotation = 180 if flip_x else 0
        mirror = flip_x != flip_y
        anchor_x = left + self.width if flip_x else left
        self.trans = pya.DCplxTrans(1.0, rotation, mirror, anchor_x, row_y)
        place(top, cell, anchor_x, row_y, rotation, mirror)
        self.left = left
        self.right = left + self.width

    def point(self, x, y):
        return self.trans * pya.DPoint(x, y)

    def local_box(self, top, name, left, bottom, right, top_edge):
        shape = self.trans * pya.DBox(left, bottom, right, top_edge)
        box(top, name, shape.left, shape.bottom, shape.right, shape.top)

    def gate_column(self):
        if self.nets["S"] in RAILS + LOCAL:
            return self.column["S"]
        if self.nets["D"] in RAILS + LOCAL:
            return self.column["D"]
        return self.poly.center().x

    def draw_gate(self, top):
        column = self.gate_column()
        pad_bottom = GATE_CONTACT - 0.15
        self.local_box(top, "GatPoly", self.poly.left, self.poly.top - 0.01, self.poly.right, pad_bottom + 0.3)
        self.local_box(
            top, "GatPoly", min(self.poly.left, column - 0.15), pad_bottom,
            max(self.poly.right, column + 0.15), pad_bottom + 0.3,
        )
        self.local_box(top, "Cont", column - 0.08, GATE_CONTACT - 0.08, column + 0.08, GATE_CONTACT + 0.08)
        self.local_box(top, "Metal1", column - 0.105, 0.49, column + 0.105, 0.94)
        return self.point(column, GATE_VIA)

    def terminals(self, top):
        """(net, point) of every terminal that leaves the device on a vertical."""
        found = []
        if self.nets["G"] not in RAILS:
            found.append((self.nets["G"], self.draw_gate(top)))
        for side in ("S", "D"):
            if self.nets[side] in RAILS + LOCAL:
                continue
            column = self.column[side]
            self.local_box(top, "Metal1", column - 0.105, -0.16, column + 0.105, 0.295)
            found.append((self.nets[side], self.point(column, STACK_PAD)))
        return found

    def strap(self, top, side, rail_y):
        column = self.point(self.column[side], STACK_PAD)
        low, high = sorted((column.y, rail_y))
        box(top, "Metal1", column.x - 0.08, low, column.x + 0.08, high)


def via(top, name, x, y):
    box(top, name, x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def place_row(top, kind, specs, start, row_y, flip_x=False):
    devices = []
    x = start
    for spec in specs:
        flip = spec[6] if len(spec) > 6 else flip_x
        unit = Device(top, kind, spec, x, row_y, flip)
        devices.append(unit)
        x = unit.right + GAP
    return devices


def measure(layout, kind, spec):
    cell = device(layout, kind, w=f"{spec[4]}u", l=f"{spec[5]}u", ng="1")
    return cell.dbbox_per_layer(layer(layout, "Activ")).width()


def span(layout, kind, specs):
    return sum(measure(layout, kind, spec) for spec in specs) + GAP * (len(specs) - 1)


def draw_core_row(top, kind, core, row_y):
    """Core devices placed symmetric about x = 0, the right half mirrored."""
    layout = top.layout()
    half = len(core) // 2
    left_specs, right_specs = core[:half], core[half:]
    left_start = -GAP / 2 - span(layout, kind, left_specs)
    devices = place_row(top, kind, left_specs, left_start, row_y)
    devices += place_row(top, kind, right_specs, GAP / 2, row_y, flip_x=True)
    return devices


def draw(layout):
    top = layout.create_cell("javrik_comparator")

    # rows
    nmos_y = 0.0
    channel_bottom = nmos_y + CHANNEL_MARGIN
    slots = [channel_bottom + index * TRACK_PITCH for index in range(len(TRACKS))]
    track_y = {net: y for net, y in zip(TRACKS, slots) if net != "VSS"}
    shields = [y for net, y in zip(TRACKS, slots) if net == "VSS"]
    pmos_y = slots[-1] + CHANNEL_MARGIN

    nmos_core = draw_core_row(top, "nmos", NMOS_CORE, nmos_y)
    pmos_core = draw_core_row(top, "pmos", PMOS_CORE, pmos_y)
    core_left = min(unit.left for unit in nmos_core + pmos_core)
    core_right = max(unit.right for unit in nmos_core + pmos_core)

    nmos_left = place_row(top, "nmos", NMOS_LEFT, core_left - SIDE_GAP - span(layout, "nmos", NMOS_LEFT), nmos_y)
    pmos_left = place_row(top, "pmos", PMOS_LEFT, core_left - SIDE_GAP - span(layout, "pmos", PMOS_LEFT), pmos_y)
    nmos_right = place_row(top, "nmos", NMOS_RIGHT, core_right + SIDE_GAP, nmos_y)
    pmos_right = place_row(top, "pmos", PMOS_RIGHT, core_right + SIDE_GAP, pmos_y)
    nmos = nmos_left + nmos_core + nmos_right
    pmos = pmos_left + pmos_core + pmos_right

    left = min(unit.left for unit in nmos + pmos) - 0.6
    right = max(unit.right for unit in nmos + pmos) + 0.6

    # substrate and well taps
    tap_width = f"{right - left:.2f}u"
    ptap = device(layout, "ptap1", w=tap_width, l="0.78u")
    ptap_y = nmos_y - TAP_GAP - 0.78
    place(top, ptap, left, ptap_y)
    vss_bottom, vss_top = ptap_y + 0.09, ptap_y + 0.69
    box(top, "Metal1", left, vss_bottom, right, vss_top)

    ntap = device(layout, "ntap1", w=tap_width, l="0.78u")
    ntap_y = pmos_y + TAP_GAP
    place(top, ntap, left, ntap_y)
    vdd_bottom, vdd_top = ntap_y + 0.09, ntap_y + 0.69
    box(top, "Metal1", left, vdd_bottom, right, vdd_top)
    box(top, "NWell", left - 0.24, pmos_y - 0.3 - 0.31, right + 0.24, ntap_y + 0.78 + 0.24)
    box(top, "pSD", left + 0.2, pmos_y - 0.6, right - 0.2, pmos_y + 0.3)

    # stacks inside a row
    for row in (nmos, pmos):
        for first, second in zip(row, row[1:]):
            shared = first.nets["D"]
            if shared in LOCAL and second.nets["S"] == shared:
                a = first.point(first.column["D"], STACK_PAD)
                b = second.point(second.column["S"], STACK_PAD)
                box(top, "Metal1", min(a.x, b.x), a.y - 0.13, max(a.x, b.x), a.y + 0.13)

    # dummies, every terminal on VSS
    for unit in nmos:
        if unit.nets["G"] == "VSS":
            column = unit.poly.center().x
            unit.local_box(top, "GatPoly", unit.poly.left, unit.poly.top - 0.01, unit.poly.right, GATE_CONTACT + 0.15)
            unit.local_box(top, "GatPoly", column - 0.15, GATE_CONTACT - 0.15, column + 0.15, GATE_CONTACT + 0.15)
            unit.local_box(top, "Cont", column - 0.08, GATE_CONTACT - 0.08, column + 0.08, GATE_CONTACT + 0.08)
            low = unit.point(unit.column["S"] - 0.08, 0.02)
            high = unit.point(unit.column["D"] + 0.08, 0.94)
            box(top, "Metal1", min(low.x, high.x), vss_top - 0.1, max(low.x, high.x), high.y)

    # rail straps
    for unit in nmos:
        for side in ("S", "D"):
            if unit.nets[side] == "VSS" and unit.nets["G"] != "VSS":
                unit.strap(top, side, vss_top)
    for unit in pmos:
        for side in ("S", "D"):
            if unit.nets[side] == "VDDA":
                unit.strap(top, side, vdd_bottom)

    # verticals and tracks
    columns = {}
    verticals = []
    for unit in nmos:
        for net, point in unit.terminals(top):
            via(top, "Via1", point.x, point.y)
            y = track_y[net]
            reach_y = max(y, track_y[PAIRS.get(net, net)])
            box(top, "Metal2", point.x - 0.1, point.y - 0.145, point.x + 0.1, reach_y + 0.145)
            via(top, "Via2", point.x, y)
            verticals.append(("Metal2", net, point.x, point.y, reach_y))
            columns.setdefault(net, []).append(point.x)
    for unit in pmos:
        for net, point in unit.terminals(top):
            for name in ("Via1", "Via2", "Via3"):
                via(top, name, point.x, point.y)
            box(top, "Metal2", point.x - 0.1, point.y - 0.145, point.x + 0.1, point.y + 0.605)
            box(top, "Metal3", point.x - 0.1, point.y - 0.145, point.x + 0.1, point.y + 0.605)
            y = track_y[net]
            reach_y = min(y, track_y[PAIRS.get(net, net)])
            box(top, "Metal4", point.x - 0.1, reach_y - 0.145, point.x + 0.1, point.y + 0.145)
            via(top, "Via3", point.x, y)
            verticals.append(("Metal4", net, point.x, reach_y, point.y))
            columns.setdefault(net, []).append(point.x)

    # input shields, fed from the VSS rail at both ends
    for x in (left + 0.15, right - 0.15):
        via(top, "Via1", x, vss_top - 0.3)
        box(top, "Metal2", x - 0.1, vss_top - 0.445, x + 0.1, shields[-1] + 0.145)
        verticals.append(("Metal2", "VSS", x, vss_top - 0.3, shields[-1]))
        for y in shields:
            via(top, "Via2", x, y)
    for y in shields:
        box(top, "Metal3", left, y - 0.1, right, y + 0.1)
    check_columns(verticals)

    reach = max(abs(x) for net in INPUTS for x in columns[net]) + 0.15
    for net in TRACKS:
        if net == "VSS":
            continue
        xs = columns[net] + columns.get(PAIRS.get(net), [])
        start, end = min(xs) - 0.15, max(xs) + 0.15
        if net in INPUTS:
            start, end = -reach, reach
        if net in PORTS_LEFT:
            start = left
        if net in PORTS_RIGHT:
            end = right
        if end - start < 0.8:
            end = start + 0.8
        y = track_y[net]
        box(top, "Metal3", start, y - 0.1, end, y + 0.1)

    # ports
    y = track_y["INP"]
    pin(top, "Metal3", "INP", -reach, y - 0.1, -reach + 0.5, y + 0.1)
    y = track_y["INN"]
    pin(top, "Metal3", "INN", reach - 0.5, y - 0.1, reach, y + 0.1)
    for net in PORTS_LEFT:
        y = track_y[net]
        pin(top, "Metal3", net, left, y - 0.1, left + 0.5, y + 0.1)
    for net in PORTS_RIGHT:
        y = track_y[net]
        pin(top, "Metal3", net, right - 0.5, y - 0.1, right, y + 0.1)
    pin(top, "Metal1", "VSS", left, vss_bottom, left + 1.0, vss_top)
    pin(top, "Metal1", "VDDA", left, vdd_bottom, left + 1.0, vdd_top)
    return top


def check_columns(verticals):
    for index, (metal, net, x, low, high) in enumerate(verticals):
        for other in verticals[index + 1:]:
            if other[0] != metal or other[1] == net:
                continue
            if abs(other[2] - x) < COLUMN_PITCH and other[3] < high + 0.4 and low < other[4] + 0.4:
                raise RuntimeError(f"javrik_comparator: {metal} columns of {net} and {other[1]} collide at x {x:.2f}")
