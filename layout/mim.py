import klayout.db as db

import parts

BOTTOM_MARGIN = 0.6  # Metal5 beyond the MIM, as the PCell draws it
TOP_OVERLAP = 0.04  # TopMetal1 beyond the MIM, as the PCell draws it
GAP = 1.2  # between units, so their bottom plates just meet
TAB = 3.2  # below the array, the centre of each tab's via


def array(layout, name, unit, count, columns, trim=0.0):
    """count square MIM units of side unit and one trim unit of side trim, on one pair of plates.

    The bottom plates (Metal5) merge into one vss plate and the top plates (TopMetal1) into one node
    plate. Both leave through tabs under the array down to Metal4, the node at the left and vss at the
    right. Returns the cell and the two tab points.
    """
    cell = layout.create_cell(name)
    pitch = unit + GAP
    slots = count + (1 if trim > 0 else 0)
    rows = -(-slots // columns)
    for index in range(slots):
        x, y = (index % columns) * pitch, (index // columns) * pitch
        side = unit if index < count else trim
        parts.device(cell, "cmim", x, y, w=f"{side:.2f}u", l=f"{side:.2f}u")
    width = min(slots, columns) * pitch - GAP
    height = rows * pitch - GAP
    parts.rect(cell, "Metal5", -BOTTOM_MARGIN, -BOTTOM_MARGIN, width + BOTTOM_MARGIN, height + BOTTOM_MARGIN)
    parts.rect(cell, "TopMetal1", -TOP_OVERLAP, -TOP_OVERLAP, width + TOP_OVERLAP, height + TOP_OVERLAP)

    # NODE: TopMetal1 tab down to Metal4
    node = (2.0, -TAB)
    parts.rect(cell, "TopMetal1", node[0] - 1.0, -TAB - 1.0, node[0] + 1.0, 0.0)
    parts.via(cell, *node, bottom="Metal4", top="TopMetal1", columns=2, rows=2)

    # VSS: Metal5 tab down to Metal4
    vss = (max(width - 2.0, node[0] + 3.0), -TAB)
    parts.rect(cell, "Metal5", vss[0] - 1.0, -TAB - 1.0, vss[0] + 1.0, 0.0)
    parts.via(cell, *vss, bottom="Metal4", top="Metal5", columns=2, rows=2)
    return cell, node, vss
