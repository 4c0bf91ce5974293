import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import bias  # noqa: E402
import core  # noqa: E402
import lshift  # noqa: E402
import ota  # noqa: E402
import tgate  # noqa: E402

BLOCKS = {
    "winc_tgate": tgate.draw,
    "winc_lshift": lshift.draw,
    "winc_bias": bias.draw,
    "winc_ota": ota.draw,
}


def drawn_ota(layout):
    """winc_ota placed alone in a cell of its own name, with its port labels, for the OTA's own bench."""
    block = ota.draw(layout)
    cell = layout.create_cell("winc_ota_drawn")
    cell.insert(db.DCellInstArray(block.cell_index(), db.DTrans()))
    for name, (x, y) in core.pins(block).items():
        core.parts.port(cell, name, x, y)
    return cell


def write(layout, name):
    os.makedirs("build/layout", exist_ok=True)
    options = db.SaveLayoutOptions()
    options.write_context_info = False
    layout.write(f"build/layout/{name}.gds", options)


target = globals().get("cell")  # klayout -rd cell=NAME
if target:
    layout = db.Layout()
    layout.dbu = 0.001
    BLOCKS[target](layout)
    write(layout, target)
else:
    for name, draw in (("winc_core", core.draw), ("winc_ota_drawn", drawn_ota)):
        layout = db.Layout()
        layout.dbu = 0.001
        draw(layout)
        write(layout, name)
