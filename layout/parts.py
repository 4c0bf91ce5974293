import klayout.db as db

LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal2.text": (10, 25),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal1": (126, 0),
    "NWell": (31, 0),
    "pSD": (14, 0),
    "ThickGateOx": (44, 0),
}

PAD = 0.6  # port pad on Metal2, square


def rect(cell, layer, x1, y1, x2, y2):
    cell.shapes(cell.layout().layer(*LAYERS[layer])).insert(db.DBox(x1, y1, x2, y2))


def device(cell, name, x, y, **params):
    """Place a PCell of SG13_dev with its origin at (x, y); sizes as strings ("1u")."""
    variant = cell.layout().create_cell(name, "SG13_dev", params)
    return cell.insert(db.DCellInstArray(variant.cell_index(), db.DTrans(x, y)))


def gate_contact(cell, x1, x2, edge, side, at=None):
    """Poly head across x1..x2 beyond a channel end at y = edge, side +1 above and -1 below.

    The head joins every finger that reaches it. The contact sits at x = at, by default
    in the middle. Returns the centre of the contact.
    """
    x = (x1 + x2) / 2 if at is None else at
    x1, x2 = min(x1, x - 0.15), max(x2, x + 0.15)
    near, far = edge + side * 0.13, edge + side * 0.48
    rect(cell, "GatPoly", x1, min(near, far), x2, max(near, far))
    y = edge + side * 0.33
    rect(cell, "Cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08)
    near, far = edge + side * 0.20, edge + side * 0.56
    rect(cell, "Metal1", x - 0.13, min(near, far), x + 0.13, max(near, far))
    return x, y


def via(cell, x, y, bottom="Metal1", top="Metal2", columns=1, rows=1):
    """The kit's via stack centred on (x, y)."""
    variant = cell.layout().create_cell("via_stack", "SG13_dev", {
        "b_layer": bottom, "t_layer": top, "vn_columns": columns, "vn_rows": rows})
    cell.insert(db.DCellInstArray(variant.cell_index(), db.DTrans(x, y)))


def substrate_tie(cell, x, y, width, height="0.5u"):
    device(cell, "ptap1", x, y, w=width, l=height)


def well_tie(cell, x, y, width="1u", height="0.6u"):
    # ntap1 draws nBuLay 0.24 um around its Activ and NBL.a wants that 1 um wide, so no side under 0.52 um
    device(cell, "ntap1", x, y, w=width, l=height)


def port(cell, name, x, y):
    """Metal2 pad centred on (x, y), with the port's name on the Metal2 text layer."""
    half = PAD / 2
    rect(cell, "Metal2", x - half, y - half, x + half, y + half)
    text = cell.layout().layer(*LAYERS["Metal2.text"])
    cell.shapes(text).insert(db.DText(name, db.DTrans(x, y)))
