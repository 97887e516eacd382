import pya

LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "nSD": (7, 0),
    "Metal1": (8, 0),
    "Metal1.pin": (8, 2),
    "Metal1.text": (8, 25),
    "pSD": (14, 0),
    "Via1": (19, 0),
    "Metal2": (10, 0),
    "Metal2.pin": (10, 2),
    "Metal2.text": (10, 25),
    "Via2": (29, 0),
    "Metal3": (30, 0),
    "Metal3.pin": (30, 2),
    "Metal3.text": (30, 25),
    "NWell": (31, 0),
    "Via3": (49, 0),
    "Metal4": (50, 0),
    "Metal4.pin": (50, 2),
    "Metal4.text": (50, 25),
    "Metal5": (67, 0),
    "TopMetal1": (126, 0),
}


def library():
    found = pya.Library.library_by_name("SG13_dev")
    if found is None:
        raise RuntimeError("SG13_dev PCell library not found, set KLAYOUT_PATH to the kit's klayout folder")
    return found


def layer(layout, name):
    number, datatype = LAYERS[name]
    return layout.layer(number, datatype)


def device(layout, name, **parameters):
    """A kit PCell variant with its parameters given as strings, as the kit expects."""
    lib = library()
    declaration = lib.layout().pcell_declaration(name)
    if declaration is None:
        raise RuntimeError(f"no PCell {name} in SG13_dev")
    values = {key: str(value) for key, value in parameters.items()}
    cell = layout.create_cell(name, "SG13_dev", values)
    if cell is None:
        raise RuntimeError(f"PCell {name} with {values} was not created")
    return cell


def stack(layout, bottom, top_layer):
    """A 2 by 2 via_stack from bottom to top_layer, whose counts the kit takes as integers."""
    values = {"b_layer": bottom, "t_layer": top_layer, "vn_columns": 2, "vn_rows": 2,
              "vt1_columns": 1, "vt1_rows": 1}
    cell = layout.create_cell("via_stack", "SG13_dev", values)
    if cell is None:
        raise RuntimeError(f"via_stack {bottom} to {top_layer} was not created")
    return cell


def place(top, cell, x, y, rotation=0, mirror=False):
    """Instance of cell at (x, y) in um."""
    transform = pya.DCplxTrans(1.0, rotation, mirror, x, y)
    return top.insert(pya.DCellInstArray(cell.cell_index(), transform))


def box(top, name, left, bottom, right, top_edge):
    top.shapes(layer(top.layout(), name)).insert(pya.DBox(left, bottom, right, top_edge))


def via1(top, x, y):
    """Via1 centred at (x, y), with Metal1 and Metal2 pads."""
    box(top, "Via1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    box(top, "Metal1", x - 0.145, y - 0.145, x + 0.145, y + 0.145)
    box(top, "Metal2", x - 0.145, y - 0.145, x + 0.145, y + 0.145)


def pin(top, metal, net, left, bottom, right, top_edge):
    """Port on metal: the pin shape and its label, in the block's top cell."""
    box(top, metal, left, bottom, right, top_edge)
    box(top, f"{metal}.pin", left, bottom, right, top_edge)
    centre = pya.DTrans((left + right) / 2, (bottom + top_edge) / 2)
    top.shapes(layer(top.layout(), f"{metal}.text")).insert(pya.DText(net, centre))
