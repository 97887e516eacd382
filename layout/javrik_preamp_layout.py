import pya

import javrik_kit as kit

# pair order, A is M1 (gate VE, drain OUTP), B is M2 (gate VBASE, drain OUTN)
# The centre slot is a dummy. With 13 and 9 units no mirror-symmetric row exists, so the
# order puts both centroids on that slot and gives both sides the same mean square
# distance from it (46 slot pitches squared).
PAIR_ORDER = "ABAABBAABABDAABABAABAAB"

UNIT_PITCH = 2.9
UNIT_WIDTH = 2.68
STUB = 0.26
VIA = 0.19
PAD = 0.29
BUS = 0.3

# rows and buses, y in um
PAIR_Y = 0.0
MIRROR_Y = 3.6
TAIL_Y = -5.3
BUSES = {
    "VDDA": (8.0, 0.5),
    "TOP": (7.3, BUS),
    "OUTN": (2.6, BUS),
    "OUTP": (2.0, BUS),
    "VSSP": (-1.2, BUS),
    "VE": (-1.8, BUS),
    "VBASE": (-2.4, BUS),
    "TAIL": (-3.0, BUS),
    "TM": (-3.6, BUS),
    "VBT": (-6.5, BUS),
    "VSS": (-7.2, 0.5),
}


def rect(top, name, left, bottom, right, top_edge):
    kit.box(top, name, min(left, right), min(bottom, top_edge), max(left, right), max(bottom, top_edge))


def via1(top, x, y):
    half = VIA / 2
    rect(top, "Via1", x - half, y - half, x + half, y + half)
    rect(top, "Metal1", x - PAD / 2, y - PAD / 2, x + PAD / 2, y + PAD / 2)
    rect(top, "Metal2", x - PAD / 2, y - PAD / 2, x + PAD / 2, y + PAD / 2)


def via2(top, x, y):
    half = VIA / 2
    rect(top, "Via2", x - half, y - half, x + half, y + half)
    rect(top, "Metal2", x - PAD / 2, y - PAD / 2, x + PAD / 2, y + PAD / 2)
    rect(top, "Metal3", x - PAD / 2, y - PAD / 2, x + PAD / 2, y + PAD / 2)


def contacts(top, left, right, y):
    count = max(1, int((right - left + 0.18) / 0.34))
    span = count * 0.16 + (count - 1) * 0.18
    start = (left + right - span) / 2
    for index in range(count):
        x = start + index * 0.34
        rect(top, "Cont", x, y - 0.08, x + 0.16, y + 0.08)


def stub(top, x, y_from, net, landings):
    y_bus = BUSES[net][0]
    end = y_bus - PAD / 2 if y_bus < y_from else y_bus + PAD / 2
    rect(top, "Metal1", x - STUB / 2, y_from, x + STUB / 2, end)

    # straps that land close together on one bus are joined on Metal1, which avoids a notch
    near = [other for other in landings.setdefault(net, []) if abs(other - x) < 0.65]
    for other in near:
        rect(top, "Metal1", min(x, other) - PAD / 2, y_bus - PAD / 2, max(x, other) + PAD / 2, y_bus + PAD / 2)
    if all(abs(other - x) >= 0.45 for other in near):
        via1(top, x, y_bus)
    landings[net].append(x)


def bus(top, net, left, right):
    y, width = BUSES[net]
    rect(top, "Metal2", left, y - width / 2, right, y + width / 2)


def gate_bar(top, left, right, y_active, below=True):
    if below:
        rect(top, "GatPoly", left, y_active - 0.62, right, y_active - 0.1)
    else:
        rect(top, "GatPoly", left, y_active + 0.1, right, y_active + 0.62)


def gate_pad(top, left, right, y):
    contacts(top, left, right, y)
    rect(top, "Metal1", left, y - 0.13, right, y + 0.13)


# source and drain strip centres of a kit mos pcell
def strips(origin, fingers, length):
    pitch = length + 0.38
    return [origin + 0.15 + index * pitch for index in range(fingers + 1)]


def fingers_x(origin, fingers, length):
    pitch = length + 0.38
    return [(origin + 0.34 + index * pitch, origin + 0.34 + length + index * pitch) for index in range(fingers)]


def ptap(top, layout, x, y):
    kit.place(top, kit.device(layout, "ptap1", w="1u", l="1u"), x, y)


def ntap(top, layout, x, y):
    kit.place(top, kit.device(layout, "ntap1", w="1u", l="1u"), x, y)


def draw(layout):
    top = layout.create_cell("javrik_preamp")
    landings = {}
    unit = kit.device(layout, "nmos", w="1u", l="2u", ng="1")

    # pair row
    pair_left = 2.0
    slots = "D" + PAIR_ORDER + "D"
    vbase_drains = []
    for index, kind in enumerate(slots):
        x = pair_left + index * UNIT_PITCH
        kit.place(top, unit, x, PAIR_Y)
        source, drain = strips(x, 1, 2.0)
        gate_left, gate_right = fingers_x(x, 1, 2.0)[0]
        gate_bar(top, gate_left, gate_right, PAIR_Y)
        gate_pad(top, x + 0.66, x + 2.02, PAIR_Y - 0.44)
        gate_x = x + 1.34

        # dummy, every terminal on the dummy ground bus
        if kind == "D":
            rect(top, "Metal1", x + 0.02, BUSES["VSSP"][0] - PAD / 2, x + 2.66, PAIR_Y + 0.3)
            via1(top, gate_x, BUSES["VSSP"][0])
            continue

        stub(top, source, PAIR_Y + 0.5, "TAIL", landings)
        stub(top, gate_x, PAIR_Y - 0.44, "VE" if kind == "A" else "VBASE", landings)
        stub(top, drain, PAIR_Y + 0.5, "OUTP" if kind == "A" else "OUTN", landings)
        if kind == "B":
            vbase_drains.append(drain)
    pair_right = pair_left + (len(slots) - 1) * UNIT_PITCH + UNIT_WIDTH

    # substrate ties and the ground column on the left
    column = (0.1, 1.1)
    rect(top, "Metal1", column[0], BUSES["VSS"][0] - 0.25, column[1], PAIR_Y + 1.0)
    for y in (PAIR_Y, TAIL_Y):
        ptap(top, layout, column[0], y)
    for y in (BUSES["VSS"][0], BUSES["VSSP"][0]):
        via1(top, 0.6, y)
    right_tap = pair_right + 0.8
    ptap(top, layout, right_tap, PAIR_Y)
    stub(top, right_tap + 0.5, PAIR_Y + 0.5, "VSSP", landings)

    # mirror row, placed so that no M4 drain strap crosses the OUTN bus beside a VBASE-side drain strap
    mirror = kit.device(layout, "pmos", w="12u", l="2u", ng="4")
    mirror_dummy = kit.device(layout, "pmos", w="3u", l="2u", ng="1")
    header = kit.device(layout, "pmos", w="1u", l="0.5u", ng="1")
    offsets = {"dummy_left": 1.6, "m3": 4.58, "m4": 14.7, "dummy_right": 24.82, "header": 28.4}
    centred = (pair_left + pair_right) / 2 - 15.0

    def clear(start):
        m4_drains = strips(start + offsets["m4"], 4, 2.0)[1::2]
        return min(abs(a - b) for a in m4_drains for b in vbase_drains)

    candidates = [centred + 0.05 * step for step in range(-200, 200)]
    mirror_left = max(candidates, key=lambda start: (clear(start) >= 0.6, -abs(start - centred)))
    if clear(mirror_left) < 0.6:
        raise RuntimeError("javrik_preamp: no mirror position clears the drain straps")

    ntap(top, layout, mirror_left, MIRROR_Y + 1.0)
    stub(top, mirror_left + 0.5, MIRROR_Y + 1.5, "VDDA", landings)

    m3_left = mirror_left + offsets["m3"]
    m4_left = mirror_left + offsets["m4"]
    kit.place(top, mirror, m3_left, MIRROR_Y)
    kit.place(top, mirror, m4_left, MIRROR_Y)
    gate_bar(top, m3_left + 0.34, m4_left + 9.48, MIRROR_Y)
    for left, drain_net in ((m3_left, "OUTN"), (m4_left, "OUTP")):
        positions = strips(left, 4, 2.0)
        for index, x in enumerate(positions):
            if index % 2:
                stub(top, x, MIRROR_Y + 1.5, drain_net, landings)
            else:
                stub(top, x, MIRROR_Y + 1.5, "TOP", landings)
        for index, (gate_left, gate_right) in enumerate(fingers_x(left, 4, 2.0)):
            gate_pad(top, gate_left + 0.32, gate_right - 0.32, MIRROR_Y - 0.44)
            if index in (1, 2):
                stub(top, (gate_left + gate_right) / 2, MIRROR_Y - 0.44, "OUTN", landings)

    # mirror dummies, every terminal on VDDA through a gate contact on top
    for key in ("dummy_left", "dummy_right"):
        x = mirror_left + offsets[key]
        kit.place(top, mirror_dummy, x, MIRROR_Y)
        gate_bar(top, x + 0.34, x + 2.34, MIRROR_Y + 3.0, below=False)
        contacts(top, x + 0.66, x + 2.02, MIRROR_Y + 3.44)
        rect(top, "Metal1", x + 0.02, MIRROR_Y + 2.7, x + 2.66, BUSES["VDDA"][0] + PAD / 2)
        via1(top, x + 1.34, BUSES["VDDA"][0])

    # power-down header
    header_left = mirror_left + offsets["header"]
    kit.place(top, header, header_left, MIRROR_Y)
    source, drain = strips(header_left, 1, 0.5)
    stub(top, source, MIRROR_Y + 0.5, "VDDA", landings)
    stub(top, drain, MIRROR_Y + 0.5, "TOP", landings)
    gate_left, gate_right = fingers_x(header_left, 1, 0.5)[0]
    pd_x = (gate_left + gate_right) / 2
    gate_bar(top, gate_left, gate_right, MIRROR_Y)
    contacts(top, pd_x - 0.08, pd_x + 0.08, MIRROR_Y - 0.44)
    rect(top, "Metal1", gate_left, MIRROR_Y - 0.57, gate_right + 0.9, MIRROR_Y - 0.31)
    pd_top = (gate_right + 0.75, MIRROR_Y - 0.44)
    via1(top, *pd_top)
    rect(top, "Metal2", pd_top[0] - 0.2, pd_top[1] - 0.2, pd_top[0] + 0.2, pd_top[1] + 0.2)
    via2(top, *pd_top)
    right_ntap = header_left + 1.9
    ntap(top, layout, right_ntap, MIRROR_Y + 1.0)
    stub(top, right_ntap + 0.5, MIRROR_Y + 1.5, "VDDA", landings)
    mirror_right = right_ntap + 1.0

    # one well over the mirror row
    rect(top, "NWell", mirror_left - 0.4, MIRROR_Y - 0.75, mirror_right + 0.4, MIRROR_Y + 3.95)

    # tail row, MT2 on the ground side, substrate tie between MT2 and MT1
    tail = kit.device(layout, "nmos", w="15u", l="1u", ng="15")
    tail_width = 21.0
    tail_pitch = tail_width + 2.6
    clamp_width = 1.18

    # shift the stack so that no MT1 drain strap lands beside a pair source strap on the tail bus
    pair_sources = [pair_left + index * UNIT_PITCH + 0.15 for index, kind in enumerate(slots) if kind != "D"]

    def tail_clear(start):
        drains = strips(start + tail_pitch, 15, 1.0)[1::2]
        return min(abs(a - b) for a in drains for b in pair_sources)

    latest = pd_x - 0.59 - 0.8 - tail_width - tail_pitch
    candidates = [latest - 0.05 * step for step in range(60)]
    tail_left = max(candidates, key=lambda start: (tail_clear(start) >= 0.6, start))
    if tail_clear(tail_left) < 0.6:
        raise RuntimeError("javrik_preamp: no tail position clears the source straps")
    for left, nets in ((tail_left, ("VSS", "TM")), (tail_left + tail_pitch, ("TM", "TAIL"))):
        kit.place(top, tail, left, TAIL_Y)
        for strip_index, x in enumerate(strips(left, 15, 1.0)):
            stub(top, x, TAIL_Y + 0.5, nets[strip_index % 2], landings)
        gate_bar(top, left + 0.34, left + tail_width - 0.34, TAIL_Y)
        for gate_left, gate_right in fingers_x(left, 15, 1.0):
            gate_pad(top, gate_left + 0.24, gate_right - 0.24, TAIL_Y - 0.44)
            stub(top, (gate_left + gate_right) / 2, TAIL_Y - 0.44, "VBT", landings)
    middle_tap = tail_left + tail_width + 0.8
    ptap(top, layout, middle_tap, TAIL_Y)
    stub(top, middle_tap + 0.5, TAIL_Y + 0.5, "VSS", landings)
    tail_right = tail_left + tail_pitch + tail_width

    # vbt clamp, gate contact on top under the pd strap
    clamp = kit.device(layout, "nmos", w="0.3u", l="0.5u", ng="1")
    clamp_left = pd_x - 0.59
    kit.place(top, clamp, clamp_left, TAIL_Y)
    source, drain = strips(clamp_left, 1, 0.5)
    stub(top, source, TAIL_Y + 0.15, "VSS", landings)
    stub(top, drain, TAIL_Y + 0.15, "VBT", landings)
    gate_bar(top, clamp_left + 0.34, clamp_left + 0.84, TAIL_Y + 0.3, below=False)
    contacts(top, clamp_left + 0.34, clamp_left + 0.84, TAIL_Y + 0.74)
    rect(top, "Metal1", pd_x - 0.145, TAIL_Y + 0.61, pd_x + 0.145, TAIL_Y + 1.3)
    pd_bottom = (pd_x, TAIL_Y + 1.155)
    via1(top, *pd_bottom)
    rect(top, "Metal2", pd_bottom[0] - PAD / 2, pd_bottom[1] - PAD / 2, pd_top[0] + PAD / 2, pd_bottom[1] + PAD / 2)
    via2(top, pd_top[0], pd_bottom[1])
    end_tap = clamp_left + clamp_width + 0.8
    ptap(top, layout, end_tap, TAIL_Y)
    stub(top, end_tap + 0.5, TAIL_Y + 0.5, "VSS", landings)

    # buses
    right = max(pair_right + 1.8, mirror_right, end_tap + 1.0) + 0.6

    # PD strap from the header down to the clamp on Metal3, round the right end of the pair
    # row and past the buses' ends, so that it crosses no pair unit and no bus
    pd_column = right + 0.6
    rect(top, "Metal3", pd_top[0] - 0.15, pd_top[1] - 0.15, pd_column + 0.15, pd_top[1] + 0.15)
    rect(top, "Metal3", pd_column - 0.15, pd_bottom[1] - 0.15, pd_column + 0.15, pd_top[1] + 0.15)
    rect(top, "Metal3", pd_top[0] - 0.15, pd_bottom[1] - 0.15, pd_column + 0.15, pd_bottom[1] + 0.15)
    bus(top, "VDDA", mirror_left, mirror_right)
    bus(top, "TOP", m3_left, header_left + 1.2)
    bus(top, "OUTN", pair_left, right)
    bus(top, "OUTP", pair_left, right)
    bus(top, "VSSP", 0.1, right_tap + 1.0)
    bus(top, "VE", pair_left, right)
    bus(top, "VBASE", pair_left, right)
    bus(top, "TAIL", pair_left, max(pair_right, tail_right))
    bus(top, "TM", tail_left, tail_right)
    bus(top, "VBT", tail_left, right)
    bus(top, "VSS", 0.1, right)

    # ports
    for net in ("OUTN", "OUTP", "VE", "VBASE", "VBT"):
        y, width = BUSES[net]
        kit.pin(top, "Metal2", net, right - 0.6, y - width / 2, right, y + width / 2)
    y, width = BUSES["VDDA"]
    kit.pin(top, "Metal2", "VDDA", mirror_right - 0.6, y - width / 2, mirror_right, y + width / 2)
    y, width = BUSES["VSS"]
    kit.pin(top, "Metal2", "VSS", right - 0.6, y - width / 2, right, y + width / 2)
    kit.pin(top, "Metal3", "PD", pd_column - 0.15, 0.0, pd_column + 0.15, 0.6)
    return top
