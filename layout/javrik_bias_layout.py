import pya

import javrik_kit as kit

# One row of nmos, in um from the row's active bottom: the blocking device, the replica and the
# switches, with the pd inverter's pmos in its well at the right end. Source and drain straps
# rise to Metal2 buses above the row, gates are contacted below it and drop to two gate buses.

# replica of M_ED, XMR1 over XMR2, in M_ED's finger (1 um by 1 um, 1.38 um pitch, gate bar and
# contacts below as in the detector). XMR2 starts on XMR1's last strip, NR, which both share.
FINGER_PITCH = 1.38
REPLICA = [("XMR1", 5, ("NB", "NR")), ("XMR2", 5, ("NR", "VSS"))]

# small devices: name, kind, w, l, left strip, gate, right strip (schematic sizes)
BLOCKING = ("XMBK", "nmos", 0.15, 0.13, "IBIAS", "PDB", "NB")
SWITCHES = [
    ("XMSB", "nmos", 0.3, 0.5, "NB", "PDB", "VBED"),
    ("XMCB", "nmos", 0.3, 0.5, "VBED", "PD", "VSS"),
    ("XMST", "nmos", 0.3, 0.5, "NB", "PDB", "VBT"),
    ("XMCT", "nmos", 0.3, 0.5, "VBT", "PD", "VSS"),
    ("XMNI", "nmos", 0.3, 0.5, "VSS", "PD", "PDB"),
]
INVERTER_P = ("XMPI", "pmos", 0.3, 0.5, "PDB", "PD", "VDDA")

GAP = 0.8
WELL_GAP = 1.2

# buses, centre and width; VDDA runs below the row with the gate buses, fed from the well tap
BUSES = {
    "VSS": (1.9, 0.5),
    "IBIAS": (2.6, 0.3),
    "NR": (2.6, 0.3),
    "NB": (3.2, 0.3),
    "VBED": (3.8, 0.3),
    "VBT": (4.4, 0.3),
    "PDB": (-1.4, 0.3),
    "PD": (-2.0, 0.3),
    "VDDA": (-2.6, 0.3),
}
TIE_Y = -1.0
LEFT = -0.6


def stub(top, x, y_from, net):
    """Metal1 strap 0.26 um wide from y_from to the net's bus, with its via."""
    y = BUSES[net][0]
    low, high = sorted((y_from, y))
    kit.box(top, "Metal1", x - 0.13, low - (0.145 if y < y_from else 0), x + 0.13,
            high + (0.145 if y > y_from else 0))
    kit.via1(top, x, y)


def tie(top, layout, x, spans):
    """Ground tie 1 um by 2 um beside the row, as tall as the row with its gate contacts."""
    kit.place(top, kit.device(layout, "ptap1", w="1u", l="2u"), x, TIE_Y)
    stub(top, x + 0.5, TIE_Y + 1.9, "VSS")
    spans.setdefault("VSS", []).append(x + 0.5)
    return x + 1.0


def small(top, layout, spec, x, spans):
    """A single-finger device at x with its straps and gate contact, right edge returned."""
    name, kind, width, length, left_net, gate_net, right_net = spec
    cell = kit.device(layout, kind, w=f"{width}u", l=f"{length}u", ng="1")
    kit.place(top, cell, x, 0)
    contacts = sorted({round(shape.dbbox().center().x, 3)
                       for shape in cell.each_shape(kit.layer(layout, "Cont"))})
    poly = cell.dbbox_per_layer(kit.layer(layout, "GatPoly"))
    strips = {"left": x + contacts[0], "right": x + contacts[-1]}
    for side, net in (("left", left_net), ("right", right_net)):
        if net in BUSES and BUSES[net][0] > 0:
            stub(top, strips[side], 0.15, net)
            spans.setdefault(net, []).append(strips[side])

    # gate contact below: the poly runs down to a 0.3 um pad, Metal1 down to the gate bus
    centre = x + poly.center().x
    pad = max(0.3, poly.width())
    kit.box(top, "GatPoly", x + poly.left, -0.4, x + poly.right, poly.bottom + 0.01)
    kit.box(top, "GatPoly", centre - pad / 2, -0.66, centre + pad / 2, -0.36)
    kit.box(top, "Cont", centre - 0.08, -0.59, centre + 0.08, -0.43)
    kit.box(top, "Metal1", centre - 0.145, -0.66, centre + 0.145, -0.36)
    stub(top, centre, -0.51, gate_net)
    spans.setdefault(gate_net, []).append(centre)
    return x + cell.dbbox_per_layer(kit.layer(layout, "Activ")).right, strips


def replica(top, layout, x, spans):
    """XMR1 and XMR2 as one row of unit fingers on a common gate bar, diode connected at
    strip 0. Returns the row's right edge."""
    nets = []
    origin = x
    for index, (name, fingers, (first, second)) in enumerate(REPLICA):
        cell = kit.device(layout, "nmos", w=f"{fingers}u", l="1u", ng=str(fingers))
        kit.place(top, cell, origin, 0)
        if index:
            nets.pop()
        nets += [first if strip % 2 == 0 else second for strip in range(fingers + 1)]
        origin += fingers * FINGER_PITCH
    right = origin + 0.3

    # gate bar and NB strip, contacted at every finger as M_ED's VG strip
    kit.box(top, "GatPoly", x + 0.34, -0.62, right - 0.34, -0.1)
    for finger in range(len(nets) - 1):
        centre = x + 0.15 + finger * FINGER_PITCH + FINGER_PITCH / 2
        for offset in (-0.17, 0.17):
            kit.box(top, "Cont", centre + offset - 0.08, -0.52, centre + offset + 0.08, -0.36)
    kit.box(top, "Metal1", x + 0.02, -0.57, right - 0.34, -0.31)

    # diode: strip 0 (NB) down to the gate strip
    kit.box(top, "Metal1", x + 0.02, -0.57, x + 0.28, 0.1)

    # strips up to their buses
    for strip, net in enumerate(nets):
        strip_x = x + 0.15 + strip * FINGER_PITCH
        stub(top, strip_x, 0.9, net)
        spans.setdefault(net, []).append(strip_x)
    return right


def draw(layout):
    top = layout.create_cell("javrik_bias")
    spans = {}

    x = LEFT + 0.6
    x = tie(top, layout, x, spans) + GAP
    x, _ = small(top, layout, BLOCKING, x, spans)
    x += GAP
    x = tie(top, layout, x, spans) + GAP
    x = replica(top, layout, x, spans) + GAP
    x = tie(top, layout, x, spans) + GAP
    strips = {}
    for spec in SWITCHES:
        x, strips[spec[0]] = small(top, layout, spec, x, spans)
        x += GAP
    x += WELL_GAP - GAP

    # pd inverter's pmos, its well and tap
    p_left = x
    x, p_strips = small(top, layout, INVERTER_P, x, spans)
    tap_x = x + 0.6
    kit.place(top, kit.device(layout, "ntap1", w="1u", l="1u"), tap_x, -0.35)
    kit.box(top, "Metal1", p_strips["right"] - 0.13, 0.0, tap_x + 0.5, 0.3)
    kit.box(top, "NWell", p_left - 0.31, -0.59, tap_x + 1.24, 0.89)
    stub(top, tap_x + 0.5, -0.3, "VDDA")
    spans.setdefault("VDDA", []).append(tap_x + 0.5)
    right = tap_x + 1.24 + 0.3

    # PDB: the inverter's drains joined above the row and down between its devices
    n_drain, p_drain = strips["XMNI"]["right"], p_strips["left"]
    kit.box(top, "Metal1", n_drain - 0.13, 0.02, n_drain + 0.13, 0.8)
    kit.box(top, "Metal1", p_drain - 0.13, 0.02, p_drain + 0.13, 0.8)
    kit.box(top, "Metal1", n_drain - 0.13, 0.5, p_drain + 0.13, 0.8)
    join_x = (n_drain + p_drain) / 2
    stub(top, join_x, 0.65, "PDB")
    spans["PDB"].append(join_x)

    # buses and their ports: IBIAS and VSS on the left edge, the others on the right
    for net, (y, width) in BUSES.items():
        xs = spans[net]
        start, end = min(xs) - 0.145, max(xs) + 0.145
        if net in ("IBIAS", "VSS"):
            start = LEFT
        if net in ("VBED", "VBT", "VDDA", "PD"):
            end = right
        kit.box(top, "Metal2", start, y - width / 2, end, y + width / 2)
        if net in ("IBIAS", "VSS"):
            kit.pin(top, "Metal2", net, LEFT, y - width / 2, LEFT + 0.6, y + width / 2)
        elif net in ("VBED", "VBT", "VDDA", "PD"):
            kit.pin(top, "Metal2", net, right - 0.6, y - width / 2, right, y + width / 2)
    return top
