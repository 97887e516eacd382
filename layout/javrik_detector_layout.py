import pya

import javrik_kit as kit

# M_ED row, in um
# Cc sits below the row and C_E above it. M_ED's gates are contacted on the lower side and its
# drains rise to VE on the upper side, so VG and VE never run side by side.
DETECTOR_X = 2.0
DETECTOR_Y = 24.5
FINGERS = 20
FINGER_PITCH = 1.38
DETECTOR_WIDTH = 27.9

# buses above the row, centre and width
VSS_BUS = (DETECTOR_Y + 1.9, 0.5)
VE_BUS = (DETECTOR_Y + 2.9, 0.4)

# VG runs on Metal1 under the gate bar, contacted at every finger
VG_STRIP = (DETECTOR_Y - 0.57, DETECTOR_Y - 0.31)

# capacitors, lower left corner of the MIM
COUPLING = (1.0, DETECTOR_Y - 22.0, 20.0)
FILTER = (1.0, DETECTOR_Y + 4.5, 18.26)

# gate bias, two straight 23.1 um segments with both heads at the top
# It stands 2.4 um right of Cc, so that a ground tie fits between them.
BIAS_X = 25.6
BIAS_Y = DETECTOR_Y - 1.4
SWITCH_X = 26.4

# ground ties round the gate bias, 0.8 um wide, left and right edges and bottom in um
TIE = 0.8
BIAS_TIES = (22.5, 26.3, -2.0)
BIAS_TIES_TOP = 21.0

# load, four straight 13.875 um segments with both heads at the bottom
LOAD_X = 21.0
LOAD_Y = FILTER[1]
HEADER_X = 26.0
HEADER_Y = LOAD_Y - 0.8

LEFT = -1.0
RIGHT = 32.2

def strip(index):
    """Centre of source or drain strip index of M_ED."""
    return DETECTOR_X + 0.15 + index * FINGER_PITCH


def capacitor(top, layout, corner):
    x, y, side = corner
    kit.place(top, kit.device(layout, "cmim", w=f"{side}u", l=f"{side}u"), x, y)
    return x, y, side


def detector(top, layout):
    kit.place(top, kit.device(layout, "nmos", w="20u", l="1u", ng=str(FINGERS)), DETECTOR_X, DETECTOR_Y)

    # gate bar and VG strip
    kit.box(top, "GatPoly", DETECTOR_X + 0.34, DETECTOR_Y - 0.62,
            DETECTOR_X + DETECTOR_WIDTH - 0.34, DETECTOR_Y - 0.1)
    for finger in range(FINGERS):
        centre = strip(finger) + FINGER_PITCH / 2
        for offset in (-0.17, 0.17):
            x = centre + offset
            kit.box(top, "Cont", x - 0.08, DETECTOR_Y - 0.52, x + 0.08, DETECTOR_Y - 0.36)
    kit.box(top, "Metal1", DETECTOR_X + 0.34, VG_STRIP[0], DETECTOR_X + DETECTOR_WIDTH - 0.34, VG_STRIP[1])

    # sources to VSS, drains to VE
    for index in range(FINGERS + 1):
        x = strip(index)
        bus = VE_BUS if index % 2 else VSS_BUS
        kit.box(top, "Metal1", x - 0.13, DETECTOR_Y + 0.9, x + 0.13, bus[0] + 0.145)
        kit.via1(top, x, bus[0])

    # substrate ties at both ends, 0.8 um from the row and as tall as the row with the gate bar
    # and the VG strip, so that both ends of VG have a tie beside them
    substrate = kit.device(layout, "ptap1", w="1u", l="2u")
    for x in (DETECTOR_X - 1.8, DETECTOR_X + DETECTOR_WIDTH + 0.8):
        kit.place(top, substrate, x, DETECTOR_Y - 1.0)
        kit.box(top, "Metal1", x + 0.37, DETECTOR_Y + 0.5, x + 0.63, VSS_BUS[0] + 0.145)
        kit.via1(top, x + 0.5, VSS_BUS[0])


def coupling(top, layout):
    x, y, side = capacitor(top, layout, COUPLING)

    # top plate up to the VG strip, kept clear of the bottom plate on Metal5
    stack_x, stack_y = DETECTOR_X + 3.0, DETECTOR_Y - 0.6
    kit.place(top, kit.stack(layout, "Metal1", "TopMetal1"), stack_x, stack_y)
    kit.box(top, "TopMetal1", stack_x - 0.82, y + side - 2.0, stack_x + 0.82, stack_y + 0.82)

    # bottom plate out to RFIN on the left edge
    rfin_x, rfin_y = LEFT + 0.35, y + side / 2
    kit.place(top, kit.stack(layout, "Metal2", "Metal5"), rfin_x, rfin_y)
    kit.box(top, "Metal5", rfin_x - 0.35, rfin_y - 0.5, x, rfin_y + 0.5)
    kit.pin(top, "Metal2", "RFIN", LEFT, rfin_y - 0.305, LEFT + 0.7, rfin_y + 0.305)


def gate_bias(top, layout):
    # XRB turned over so that both heads face the VG strip
    bias = kit.device(layout, "rhigh", w="0.5u", l="23.1u", b="0", ps="0.18u",
                      NumberOfSegments=2, SegmentConnection="Serial", SegmentSpacing="0.86u")
    kit.place(top, bias, BIAS_X, BIAS_Y, rotation=180)
    head_y = BIAS_Y + 0.28

    # VG head up to the strip
    kit.box(top, "Metal1", BIAS_X - 1.34, BIAS_Y + 0.15, BIAS_X - 0.88, VG_STRIP[1])

    # VBED head, switch drain and the VBED port on one Metal2 run
    kit.via1(top, BIAS_X - 0.25, head_y)
    kit.box(top, "Metal2", BIAS_X - 0.395, head_y - 0.145, RIGHT, head_y + 0.145)
    kit.pin(top, "Metal2", "VBED", RIGHT - 0.6, head_y - 0.145, RIGHT, head_y + 0.145)

    # PRE_G switch, source up to the VG strip
    switch_y = head_y - 0.15
    kit.place(top, kit.device(layout, "nmos", w="0.15u", l="0.13u", ng="1"), SWITCH_X, switch_y)
    kit.box(top, "Metal1", SWITCH_X + 0.02, switch_y + 0.02, SWITCH_X + 0.28, VG_STRIP[1])
    kit.via1(top, SWITCH_X + 0.72, head_y)
    kit.box(top, "Metal1", SWITCH_X + 0.575, head_y - 0.2, SWITCH_X + 0.865, head_y + 0.2)

    # switch gate contact below, out to PRE_G
    kit.box(top, "GatPoly", SWITCH_X + 0.37, switch_y - 0.4, SWITCH_X + 0.5, switch_y - 0.1)
    kit.box(top, "GatPoly", SWITCH_X + 0.285, switch_y - 0.66, SWITCH_X + 0.585, switch_y - 0.36)
    kit.box(top, "Cont", SWITCH_X + 0.355, switch_y - 0.59, SWITCH_X + 0.515, switch_y - 0.43)
    pre_g_y = switch_y - 1.1
    kit.box(top, "Metal1", SWITCH_X + 0.29, pre_g_y - 0.145, SWITCH_X + 0.58, switch_y - 0.38)
    kit.via1(top, SWITCH_X + 0.435, pre_g_y)
    kit.box(top, "Metal2", SWITCH_X + 0.29, pre_g_y - 0.145, RIGHT, pre_g_y + 0.145)
    kit.pin(top, "Metal2", "PRE_G", RIGHT - 0.6, pre_g_y - 0.145, RIGHT, pre_g_y + 0.145)


def bias_ties(top, layout):
    """Ground ties on three sides of the gate bias, joined on Metal1 to the right end's tie."""
    left, right, bottom = BIAS_TIES
    height = BIAS_TIES_TOP - bottom - TIE - 0.4
    side = kit.device(layout, "ptap1", w=f"{TIE}u", l=f"{height:.2f}u")
    base = kit.device(layout, "ptap1", w=f"{right + TIE - left:.2f}u", l=f"{TIE}u")
    kit.place(top, base, left, bottom)
    side_y = bottom + TIE + 0.4
    for x in (left, right):
        kit.place(top, side, x, side_y)
        kit.box(top, "Metal1", x + 0.08, bottom + 0.4, x + TIE - 0.08, side_y + 0.4)

    # over to the tie at the row's right end, under the PRE_G and VBED runs
    tie_x = DETECTOR_X + DETECTOR_WIDTH + 0.8 + 0.5
    kit.box(top, "Metal1", right + 0.08, BIAS_TIES_TOP - 0.6, tie_x + 0.3, BIAS_TIES_TOP - 0.08)
    kit.box(top, "Metal1", tie_x - 0.3, BIAS_TIES_TOP - 0.6, tie_x + 0.3, DETECTOR_Y - 0.5)


def filter_capacitor(top, layout):
    x, y, side = capacitor(top, layout, FILTER)

    # top plate down to the VE bus
    stack_x = x + side / 2
    kit.place(top, kit.stack(layout, "Metal2", "TopMetal1"), stack_x, VE_BUS[0])
    kit.box(top, "TopMetal1", stack_x - 0.82, VE_BUS[0] - 0.82, stack_x + 0.82, y + 2.0)

    # bottom plate down to the VSS bus, left of the first drain
    ground_x = DETECTOR_X - 1.0
    kit.place(top, kit.stack(layout, "Metal2", "Metal5"), ground_x, VSS_BUS[0])
    kit.box(top, "Metal5", ground_x - 0.35, VSS_BUS[0], ground_x + 0.35, y)


def load(top, layout):
    resistor = kit.device(layout, "rhigh", w="0.5u", l="13.875u", b="0", ps="0.18u",
                          NumberOfSegments=4, SegmentConnection="Serial", SegmentSpacing="0.86u")
    kit.place(top, resistor, LOAD_X, LOAD_Y)
    head_y = LOAD_Y - 0.28

    # VE head down to the VE bus
    kit.box(top, "Metal1", LOAD_X + 0.02, VE_BUS[0] - 0.145, LOAD_X + 0.48, LOAD_Y - 0.15)
    kit.via1(top, LOAD_X + 0.25, VE_BUS[0])

    # VTOP from the last head to the header drain
    last = LOAD_X + 3 * 0.86 + 0.25
    kit.via1(top, last, head_y)
    kit.via1(top, HEADER_X + 0.15, head_y)
    kit.box(top, "Metal2", last - 0.145, head_y - 0.145, HEADER_X + 0.295, head_y + 0.145)

    # PD header with its well tie
    kit.place(top, kit.device(layout, "pmos", w="2u", l="0.5u", ng="1"), HEADER_X, HEADER_Y)
    tap_x, tap_y = HEADER_X + 1.9, HEADER_Y + 0.5
    kit.place(top, kit.device(layout, "ntap1", w="1u", l="1u"), tap_x, tap_y)
    kit.box(top, "NWell", HEADER_X - 0.31, HEADER_Y - 0.31, tap_x + 1.24, HEADER_Y + 2.31)

    # source and well to VDDA
    kit.box(top, "Metal1", HEADER_X + 0.95, HEADER_Y + 0.7, tap_x + 0.5, HEADER_Y + 1.3)
    vdda_y = HEADER_Y + 1.0
    kit.via1(top, tap_x + 0.5, vdda_y)
    kit.box(top, "Metal2", tap_x + 0.355, vdda_y - 0.145, RIGHT, vdda_y + 0.145)
    kit.pin(top, "Metal2", "VDDA", RIGHT - 0.6, vdda_y - 0.145, RIGHT, vdda_y + 0.145)

    # gate contact above, out to PD
    kit.box(top, "GatPoly", HEADER_X + 0.34, HEADER_Y + 2.1, HEADER_X + 0.84, HEADER_Y + 2.7)
    kit.box(top, "Cont", HEADER_X + 0.51, HEADER_Y + 2.4, HEADER_X + 0.67, HEADER_Y + 2.56)
    pd_y = HEADER_Y + 2.75
    kit.box(top, "Metal1", HEADER_X + 0.445, HEADER_Y + 2.3, HEADER_X + 0.735, pd_y + 0.145)
    kit.via1(top, HEADER_X + 0.59, pd_y)
    kit.box(top, "Metal2", HEADER_X + 0.445, pd_y - 0.145, RIGHT, pd_y + 0.145)
    kit.pin(top, "Metal2", "PD", RIGHT - 0.6, pd_y - 0.145, RIGHT, pd_y + 0.145)


def draw(layout):
    top = layout.create_cell("javrik_detector")
    detector(top, layout)
    coupling(top, layout)
    gate_bias(top, layout)
    bias_ties(top, layout)
    filter_capacitor(top, layout)
    load(top, layout)

    # buses and their ports
    y, width = VSS_BUS
    kit.box(top, "Metal2", DETECTOR_X - 2.8, y - width / 2, RIGHT, y + width / 2)
    kit.pin(top, "Metal2", "VSS", RIGHT - 0.6, y - width / 2, RIGHT, y + width / 2)
    y, width = VE_BUS
    kit.box(top, "Metal2", strip(1) - 0.145, y - width / 2, RIGHT, y + width / 2)
    kit.pin(top, "Metal2", "VE", RIGHT - 0.6, y - width / 2, RIGHT, y + width / 2)
    return top
