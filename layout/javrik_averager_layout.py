import pya

import javrik_kit as kit

# R_A, four sections of 2549 um, each folded into 50 straight segments on one pitch
PITCH = 0.86
SEGMENTS = 50
SEGMENT_LENGTH = "50.98u"
SECTIONS = 4

# rows below R_A, in um from the resistor bodies' lower end
SWITCH_Y = -4.0
VBASE_Y = -1.5
VDDA_RAIL = (-3.9, -3.3)
VE_RAIL = (-5.3, -4.9)
PREB_RAIL = (-6.4, -6.0)
VSS_RAIL = (-7.6, -6.9)
LEFT = -3.0

# ground ties round R_A, 0.8 um wide and 0.6 um clear of the resistor bodies' implants
TIE = 0.8
TIE_GAP = 0.6
TIE_JOINT = 0.4

# C_A origin, beside the last section
CAP_X = 177.0
CAP_Y = 1.0
CAP_SIDE = 44.72

def head(index):
    """Left edge of the lower head of segment index, counted over the whole array."""
    return index * PITCH + 0.02


def switch(top, device, tap, substrate, x, y):
    """PRE_A switch turned upright: source on top, drain below, gate contact to the right."""
    kit.place(top, device, x, y, rotation=90)

    # gate contact
    kit.box(top, "GatPoly", x + 0.05, y + 0.37, x + 0.6, y + 0.5)
    kit.box(top, "GatPoly", x + 0.3, y + 0.285, x + 0.6, y + 0.585)
    kit.box(top, "Cont", x + 0.37, y + 0.355, x + 0.53, y + 0.515)
    kit.box(top, "Metal1", x + 0.3, PREB_RAIL[0], x + 0.6, y + 0.565)
    kit.via1(top, x + 0.45, sum(PREB_RAIL) / 2)

    # drain to VE
    kit.box(top, "Metal1", x - 0.295, VE_RAIL[0], x - 0.005, y + 0.23)
    kit.via1(top, x - 0.15, sum(VE_RAIL) / 2)

    # well and its tap
    kit.box(top, "NWell", x - 2.6, y - 0.31, x + 0.31, y + 1.18)
    kit.place(top, tap, x - 2.3, -3.95)
    kit.via1(top, x - 1.8, sum(VDDA_RAIL) / 2)

    # substrate tap on VSS
    kit.place(top, substrate, x - 2.0, -7.64)
    kit.via1(top, x - 1.61, sum(VSS_RAIL) / 2)


def inverter(top, pmos, nmos, tap, substrate, x):
    """PRE_A inverter, pmos over nmos on one gate strip."""
    kit.place(top, pmos, x, -3.9)
    kit.place(top, nmos, x, -7.4)
    kit.box(top, "GatPoly", x + 0.34, -6.92, x + 0.84, -4.08)

    # sources to the rails
    kit.box(top, "Metal1", x, -3.95, x + 0.29, -3.55)
    kit.via1(top, x + 0.145, -3.75)
    kit.box(top, "Metal1", x, -7.45, x + 0.29, -7.05)
    kit.via1(top, x + 0.145, -7.25)

    # input on the gate strip
    kit.box(top, "Cont", x + 0.51, -5.18, x + 0.67, -5.02)
    kit.box(top, "Metal1", x + 0.44, -5.3, x + 0.74, -4.9)
    kit.via1(top, x + 0.59, -5.1)

    # output drains to PREB
    kit.box(top, "Metal1", x + 0.95, -7.4, x + 1.11, -3.6)
    kit.box(top, "Metal1", x + 0.885, PREB_RAIL[0], x + 1.175, PREB_RAIL[1])
    kit.via1(top, x + 1.03, sum(PREB_RAIL) / 2)

    # well and taps
    kit.box(top, "NWell", x - 2.3, -4.25, x + 1.5, -2.9)
    kit.place(top, tap, x - 2.0, -3.95)
    kit.via1(top, x - 1.5, sum(VDDA_RAIL) / 2)
    kit.place(top, substrate, x - 2.0, -7.64)
    kit.via1(top, x - 1.61, sum(VSS_RAIL) / 2)


def ground_ties(top, layout, bodies, vss_y, vbase_right):
    """Ties on VSS along R_A's left end, its top edge and its right end beside VBASE, each leg
    down to the VSS rail, and one under the VBASE run between R_A and C_A."""
    left = bodies.left - TIE_GAP - TIE
    right = bodies.right + TIE_GAP
    top_y = bodies.top + TIE_GAP
    bottom = VSS_RAIL[0]
    height = top_y - TIE_JOINT - bottom
    side = kit.device(layout, "ptap1", w=f"{TIE}u", l=f"{height:.2f}u")
    edge = kit.device(layout, "ptap1", w=f"{right + TIE - left:.2f}u", l=f"{TIE}u")
    kit.place(top, edge, left, top_y)
    for x in (left, right):
        kit.place(top, side, x, bottom)
        kit.box(top, "Metal1", x + 0.08, top_y - TIE_JOINT - 0.4, x + TIE - 0.08, top_y + 0.4)
        kit.via1(top, x + TIE / 2, vss_y)

    # under the VBASE run, from the right leg to C_A's stack
    under_y = VBASE_Y - 1.2
    under_left = right + TIE + TIE_JOINT
    under = kit.device(layout, "ptap1", w=f"{vbase_right - under_left:.2f}u", l="0.6u")
    kit.place(top, under, under_left, under_y - 0.3)
    kit.box(top, "Metal1", right + 0.4, under_y - 0.2, under_left + 0.4, under_y + 0.2)


def draw(layout):
    top = layout.create_cell("javrik_averager")

    # kit cells, one variant at a time
    section = kit.device(layout, "rhigh", w="0.5u", l=SEGMENT_LENGTH, b="0", ps="0.18u",
                         NumberOfSegments=SEGMENTS, SegmentConnection="Serial",
                         SegmentSpacing=f"{PITCH}u")
    capacitor = kit.device(layout, "cmim", w=f"{CAP_SIDE}u", l=f"{CAP_SIDE}u")
    precharge = kit.device(layout, "pmos", w="0.15u", l="0.13u", ng="1")
    inverter_p = kit.device(layout, "pmos", w="0.3u", l="0.5u", ng="1")
    inverter_n = kit.device(layout, "nmos", w="0.3u", l="0.5u", ng="1")
    tap = kit.device(layout, "ntap1", w="1u", l="0.78u")
    substrate = kit.device(layout, "ptap1", w="0.78u", l="0.78u")
    top_stack = kit.stack(layout, "Metal2", "TopMetal1")
    bottom_stack = kit.stack(layout, "Metal2", "Metal5")

    # R_A, four sections on one pitch, each with both ends at the bottom
    # Each section is its own instance, as in the schematic, so that every junction can be
    # precharged. The sections continue the segment pitch, so the array is uniform.
    for index in range(SECTIONS):
        kit.place(top, section, index * SEGMENTS * PITCH, 0)
    bodies = top.dbbox()

    # junctions J1 to J3
    for index in range(1, SECTIONS):
        left = head(index * SEGMENTS - 1)
        kit.box(top, "Metal1", left, -0.41, left + PITCH + 0.46, -0.15)

    # VE end of R_A down to the VE rail
    kit.box(top, "Metal1", head(0), VE_RAIL[0], head(0) + 0.46, -0.15)
    kit.via1(top, head(0) + 0.23, sum(VE_RAIL) / 2)

    # PRE_A switches under J1, J2, J3 and VBASE
    for index in range(1, SECTIONS + 1):
        left = head(index * SEGMENTS - 1)
        x = left + 0.38
        kit.box(top, "Metal1", left, SWITCH_Y + 0.64, left + 0.46, -0.15)
        switch(top, precharge, tap, substrate, x, SWITCH_Y)
    first_gate = head(SEGMENTS - 1) + 0.38 + 0.3
    last = head(SECTIONS * SEGMENTS - 1)

    # C_A, top plate to VBASE through a TopMetal1 tab, bottom plate to VSS through a Metal5 tab
    kit.place(top, capacitor, CAP_X, CAP_Y)
    stack_x = CAP_X + 1.5
    kit.place(top, top_stack, stack_x, VBASE_Y)
    kit.box(top, "TopMetal1", stack_x - 0.82, VBASE_Y - 0.82, stack_x + 0.82, CAP_Y + 1.0)
    kit.via1(top, last + 0.23, VBASE_Y)
    kit.box(top, "Metal2", last, VBASE_Y - 0.3, stack_x + 0.35, VBASE_Y + 0.3)
    ground_x = CAP_X + 40.5
    ground_y = sum(VSS_RAIL) / 2
    kit.place(top, bottom_stack, ground_x, ground_y)
    kit.box(top, "Metal5", ground_x - 0.5, ground_y - 0.35, ground_x + 0.5, CAP_Y)

    ground_ties(top, layout, bodies, sum(VSS_RAIL) / 2, stack_x - 1.2)

    # PRE_A inverter under C_A
    inverter_x = CAP_X + 5.0
    inverter(top, inverter_p, inverter_n, tap, substrate, inverter_x)

    # rails
    right = CAP_X + CAP_SIDE + 0.6
    kit.box(top, "Metal2", LEFT, VDDA_RAIL[0], inverter_x + 0.29, VDDA_RAIL[1])
    kit.box(top, "Metal2", LEFT, VE_RAIL[0], last + 0.38, VE_RAIL[1])
    kit.box(top, "Metal2", first_gate, PREB_RAIL[0], inverter_x + 1.175, PREB_RAIL[1])
    kit.box(top, "Metal2", LEFT, VSS_RAIL[0], right, VSS_RAIL[1])
    kit.box(top, "Metal2", inverter_x + 0.44, VE_RAIL[0], right, VE_RAIL[1])

    # ports
    kit.pin(top, "Metal2", "VE", LEFT, VE_RAIL[0], LEFT + 1.0, VE_RAIL[1])
    kit.pin(top, "Metal2", "VDDA", LEFT, VDDA_RAIL[0], LEFT + 1.0, VDDA_RAIL[1])
    kit.pin(top, "Metal2", "VSS", LEFT, VSS_RAIL[0], LEFT + 1.0, VSS_RAIL[1])
    kit.pin(top, "Metal2", "PRE_A", right - 1.0, VE_RAIL[0], right, VE_RAIL[1])
    kit.pin(top, "Metal2", "VBASE", last + 1.0, VBASE_Y - 0.3, last + 2.0, VBASE_Y + 0.3)
    return top
