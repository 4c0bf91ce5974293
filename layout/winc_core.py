import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import core
import lshift
import tgate

BLOCKS = {
    "winc_tgate": tgate.draw,
    "winc_lshift": lshift.draw,
    "winc_bias": __import__("bias").draw,
    "winc_ota": __import__("ota").draw,
}


def write(layout, name):
    os.makedirs("build/layout", exist_ok=True)
    options = db.SaveLayoutOptions()
    options.write_context_info = False
    layout.write(f"build/layout/{name}.gds", options)


layout = db.Layout()
layout.dbu = 0.001
target = globals().get("cell")  # klayout -rd cell=NAME

if target:
    BLOCKS[target](layout)
    write(layout, target)
else:
    core.draw(layout)
    write(layout, "winc_core")
