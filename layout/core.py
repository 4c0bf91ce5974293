import klayout.db as db

import bias
import lshift
import mim
import ota
import parts
import tgate

# FLOORPLAN
# The bias sits at the origin and the five OTAs stand in one row above it, with the Ig, cut and supply
# tracks between. The ladder nodes run in a channel over the OTAs, each between vss lines, and the node
# capacitors stand on top. Shifters and test gates sit in a column left of the two supply spines.
OTA_PITCH = 112.0
OTA_Y = 72.0
OTA_HEIGHT = 78.4
RIGHT = 4 * OTA_PITCH + 108.0
VBP_BUS = OTA_Y + 68.0  # inside the OTAs' NWell
SLOTS = ["xota1", "xota3", "xota2", "xota4", "xota5"]  # left to right, so each node spans three OTAs
VDD_SPINE = -3.0
VSS_SPINE = -7.0
SPINE = 2.0
EDGE = -74.0  # ports on Metal3 at the core's left edge
LINE = 0.36  # routing width, under the wide-line threshold of Metal3 and Metal4

# Under the OTAs: Ig, cut and the supply tracks that hold en and en_n
LOW = {"ig1": 58.2, "ig3": 59.4, "ig2": 60.6, "ig4": 61.8, "ig5": 63.0, "cut_h": 64.2, "cut_hn": 65.4}
LOW_VSS = 66.9
LOW_VDD = 68.9
SUPPLY_TRACK = 1.0

# Over the OTAs: the ladder nodes, each between vss lines
HIGH = {"vin": 153.6, "o1": 154.8, "n1": 156.6, "n2": 158.4, "vout": 160.2, "vcm": 162.0}
HIGH_VSS = [151.8, 155.7, 157.5, 159.3, 161.1, 163.2]

# Node capacitors: full units of one size and one trim unit a node
MIM_UNIT = 10.0
MIM_Y = 169.0
ARRAYS = {  # net: (full units, trim side, columns, x)
    "n1": (11, 4.06, 4, 16.0),
    "n2": (4, 8.29, 3, 236.0),
    "vout": (10, 6.58, 4, 396.0),
}

# Supply cancel: one MIM from vdd to vout, sized on the filter's supply response at 1 MHz
SUPPLY_CANCEL = 5.4
SUPPLY_CANCEL_X = 452.0

# Switch column
SHIFTERS = {"xlcut": (-72.0, 44.0), "xlgm": (-72.0, 120.0), "xlcap": (-72.0, 130.0)}
SHIFTER_INPUT = {"xlcut": "cut", "xlgm": "gm_sel", "xlcap": "cap_sel"}
GATES = {"xs1": (-46.0, 168.0), "xs2": (-46.0, 176.0), "xs3g": (-46.0, 184.0), "xs3c": (-46.0, 192.0)}
GATE_NETS = {  # a, b, on, on_n
    "xs1": ("o1", "n1", "gm_hn", "gm_h"),
    "xs2": ("o1", "tgm", "gm_h", "gm_hn"),
    "xs3g": ("tgm", "n1", "gm_h", "gm_hn"),
    "xs3c": ("tgm", "n1", "cap_h", "cap_hn"),
}
SWITCH_BUS = {"o1": -38.0, "n1": -36.8, "tgm": -35.6, "gm_h": -34.4, "gm_hn": -33.2, "cap_h": -32.0, "cap_hn": -30.8}

CUTS = {"Metal1": ("Via1", "Metal2"), "Metal2": ("Via2", "Metal3"), "Metal3": ("Via3", "Metal4"), "Metal4": ("Via4", "Metal5")}
VIA_LAYERS = {"Via1": (19, 0), "Via2": (29, 0), "Via3": (49, 0), "Via4": (66, 0)}
CUT_ENDS = {"cut_h": [-40.0], "cut_hn": [-36.0]}  # x where the cut shifter's outputs come up


def pins(cell):
    found = {}
    layer = cell.layout().find_layer(*parts.LAYERS["Metal2.text"])
    for shape in cell.shapes(layer).each():
        if shape.is_text():
            found[shape.text_string] = (shape.text.x * cell.layout().dbu, shape.text.y * cell.layout().dbu)
    return found


class Core:
    def __init__(self, layout):
        self.layout = layout
        self.cell = layout.create_cell("winc_core")
        self.pin = {}

    def place(self, name, block, x, y):
        self.cell.insert(db.DCellInstArray(block.cell_index(), db.DTrans(x, y)))
        for port, (px, py) in pins(block).items():
            self.pin[f"{name}.{port}"] = (x + px, y + py)

    def rect(self, layer, x1, y1, x2, y2):
        parts.rect(self.cell, layer, min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))

    def h(self, layer, x1, x2, y, width=LINE):
        self.rect(layer, min(x1, x2) - width / 2, y - width / 2, max(x1, x2) + width / 2, y + width / 2)

    def v(self, layer, x, y1, y2, width=LINE):
        self.rect(layer, x - width / 2, min(y1, y2) - width / 2, x + width / 2, max(y1, y2) + width / 2)

    def stack(self, x, y, bottom, top):
        """The kit's via stack, two by two cuts."""
        parts.via(self.cell, x, y, bottom=bottom, top=top, columns=2, rows=2)

    def cut(self, x, y, lower):
        """One small via from lower to the metal above, with patches just over the minimum area."""
        cut, upper = CUTS[lower]
        self.cell.shapes(self.layout.layer(*VIA_LAYERS[cut])).insert(db.DBox(x - 0.095, y - 0.095, x + 0.095, y + 0.095))
        for layer in (lower, upper):
            self.rect(layer, x - 0.21, y - 0.21, x + 0.21, y + 0.21)

    def label(self, name, x, y, layer="Metal3"):
        number, _ = parts.LAYERS[layer]
        self.cell.shapes(self.layout.layer(number, 25)).insert(db.DText(name, db.DTrans(x, y)))

    # ROUTES
    def pad_up(self, x, y):
        """From a block's Metal2 pad up to Metal4, with patches no larger than the pad."""
        self.cut(x, y, "Metal2")
        self.cut(x, y, "Metal3")

    def riser(self, pin, y, landed=False):
        """Metal4 from a block's pad straight up or down to a Metal3 track at y.

        landed: the block already stacks the pad up to Metal4, as the OTA does for its trim capacitors.
        """
        x, y0 = self.pin[pin]
        if not landed:
            self.pad_up(x, y0)
        self.v("Metal4", x, y0, y)
        self.cut(x, y, "Metal3")
        return x

    def column(self, x, y0, y):
        """Metal4 from a Metal3 point at y0 to a Metal3 track at y."""
        self.cut(x, y0, "Metal3")
        self.v("Metal4", x, y0, y)
        self.cut(x, y, "Metal3")


def draw(layout):
    core = Core(layout)
    blocks = {"ota": ota.draw(layout), "bias": bias.draw(layout), "tgate": tgate.draw(layout),
              "lshift": lshift.draw(layout)}

    # PLACEMENT
    core.place("xbias", blocks["bias"], 0.0, 0.0)
    for slot, name in enumerate(SLOTS):
        core.place(name, blocks["ota"], slot * OTA_PITCH, OTA_Y)
    for name, (x, y) in SHIFTERS.items():
        core.place(name, blocks["lshift"], x, y)
    for name, (x, y) in GATES.items():
        core.place(name, blocks["tgate"], x, y)
    right = (len(SLOTS) - 1) * OTA_PITCH + ota_width(blocks["ota"])

    supplies(core, blocks, right)
    bias_lines(core)
    low_channel(core)
    high_channel(core, right)
    capacitors(core)
    switches(core)
    ports(core, right)
    return core.cell


def ota_width(cell):
    return cell.dbbox().right


def supplies(core, blocks, right):
    top = MIM_Y + 40.0
    core.rect("Metal4", VDD_SPINE - SPINE / 2, -1.0, VDD_SPINE + SPINE / 2, top)
    core.rect("Metal4", VSS_SPINE - SPINE / 2, -1.0, VSS_SPINE + SPINE / 2, top)

    # bias rails out to the spines
    bias_box = blocks["bias"].dbbox()
    core.rect("Metal1", VSS_SPINE - 1.0, 0.0, 0.0, 1.0)
    core.stack(VSS_SPINE, 0.5, "Metal1", "Metal4")
    core.rect("Metal1", VDD_SPINE - 1.0, bias_box.top - 1.0, 0.0, bias_box.top)
    core.stack(VDD_SPINE, bias_box.top - 0.5, "Metal1", "Metal4")

    # OTA rails bridged across the gaps and out to the spines
    vss = (OTA_Y, OTA_Y + 1.2)
    vdd = (OTA_Y + 76.6, OTA_Y + 77.8)
    core.rect("Metal1", VSS_SPINE - 1.0, vss[0], right, vss[1])
    core.rect("Metal1", VDD_SPINE - 1.0, vdd[0], right, vdd[1])
    core.stack(VSS_SPINE, sum(vss) / 2, "Metal1", "Metal4")
    core.stack(VDD_SPINE, sum(vdd) / 2, "Metal1", "Metal4")

    # supply tracks under the OTAs
    core.h("Metal3", VSS_SPINE, right, LOW_VSS, SUPPLY_TRACK)
    core.stack(VSS_SPINE, LOW_VSS, "Metal3", "Metal4")
    core.h("Metal3", VDD_SPINE, right, LOW_VDD, SUPPLY_TRACK)
    core.stack(VDD_SPINE, LOW_VDD, "Metal3", "Metal4")

    # shifter and gate rails, out to the spines
    placed = [(blocks["lshift"], xy) for xy in SHIFTERS.values()] + [(blocks["tgate"], xy) for xy in GATES.values()]
    for block, (x, y) in placed:
        width, height = block.dbbox().right, block.dbbox().top
        core.rect("Metal1", x + width, y, VSS_SPINE + 1.0, y + 1.02)
        core.stack(VSS_SPINE, y + 0.51, "Metal1", "Metal4")
        core.rect("Metal1", x + width, y + height - 1.47, VDD_SPINE + 1.0, y + height)
        core.stack(VDD_SPINE, y + height - 0.6, "Metal1", "Metal4")


def bias_lines(core):
    for line in ("vbt", "vbg", "vbnc", "vbpc"):
        y = core.pin[f"{SLOTS[0]}.{line}"][1]
        x = core.riser(f"xbias.{line}", y)
        xs = [x]
        for name in SLOTS:
            px, py = core.pin[f"{name}.{line}"]
            core.cut(px, py, "Metal2")
            xs.append(px)
        core.h("Metal3", min(xs), max(xs), y)

    # vbp runs on Metal5 over a vdd strip. Capacitance from vbp to vss makes it lag VDD at 1 MHz, and
    # every fold source then carries the supply into the ladder.
    core.h("Metal3", VDD_SPINE, RIGHT, VBP_BUS, 6.0)
    core.stack(VDD_SPINE, VBP_BUS, "Metal3", "Metal4")
    xs = []
    for pin in ["xbias.vbp"] + [f"{name}.vbp" for name in SLOTS]:
        x, y = core.pin[pin]
        core.pad_up(x, y)
        core.v("Metal4", x, y, VBP_BUS)
        core.cut(x, VBP_BUS, "Metal4")
        xs.append(x)
    core.h("Metal5", min(xs), max(xs), VBP_BUS)


def low_channel(core):
    # Ig: down from each OTA and up from the bias onto the OTA's own track
    for name in SLOTS:
        line = "ig" + name[-1]
        y = LOW[line]
        x_ota = core.riser(f"{name}.ig", y)
        x_bias = core.riser(f"xbias.{line}", y)
        core.h("Metal3", x_ota, x_bias, y)

    # en and en_n: the cut lines on OTA1 and OTA3, the supplies on the others
    for name in SLOTS:
        if name in ("xota1", "xota3"):
            CUT_ENDS["cut_hn"].append(core.riser(f"{name}.en", LOW["cut_hn"]))
            CUT_ENDS["cut_h"].append(core.riser(f"{name}.en_n", LOW["cut_h"]))
        else:
            core.riser(f"{name}.en", LOW_VDD)
            core.riser(f"{name}.en_n", LOW_VSS)


def high_channel(core, right):
    nodes = {  # OTA port: net
        "xota1": {"inp": "vin", "inn": "n1", "out": "o1"},
        "xota3": {"inp": "vcm", "inn": "n2", "out": "n1"},
        "xota2": {"inp": "n1", "inn": "vout", "out": "n2"},
        "xota4": {"inp": "n2", "inn": "vcm", "out": "vout"},
        "xota5": {"inp": "vcm", "inn": "vout", "out": "vout"},
    }
    ends = {net: [] for net in HIGH}
    for name, ports in nodes.items():
        for port, net in ports.items():
            ends[net].append(core.riser(f"{name}.{port}", HIGH[net], landed=port in ("inp", "inn")))

    # tracks: left ends reach the switch column or the port edge
    ends["vin"].append(right + 4.0)
    ends["vcm"].append(right + 4.0)
    ends["o1"].append(SWITCH_BUS["o1"])
    ends["n1"].append(SWITCH_BUS["n1"])
    ends["vout"].append(right + 4.0)
    for net, xs in ends.items():
        core.h("Metal3", min(xs), max(xs), HIGH[net])
    for y in HIGH_VSS:
        core.h("Metal3", VSS_SPINE, right, y)
        core.stack(VSS_SPINE, y, "Metal3", "Metal4")


def capacitors(core):
    for net, (count, trim, columns, x) in ARRAYS.items():
        array, node, vss = mim.array(core.layout, f"winc_c_{net}", MIM_UNIT, count, columns, trim)
        core.cell.insert(db.DCellInstArray(array.cell_index(), db.DTrans(x, MIM_Y)))
        for (dx, dy), y in ((node, HIGH[net]), (vss, HIGH_VSS[-1])):
            core.v("Metal4", x + dx, MIM_Y + dy, y)
            core.cut(x + dx, y, "Metal3")

    # Supply cancel on VOUT: its bottom plate is vdd, taken from the OTA row's vdd rail below
    x = SUPPLY_CANCEL_X
    array, node, plate = mim.array(core.layout, "winc_c_cancel", SUPPLY_CANCEL, 1, 1)
    core.cell.insert(db.DCellInstArray(array.cell_index(), db.DTrans(x, MIM_Y)))
    core.v("Metal4", x + node[0], MIM_Y + node[1], HIGH["vout"])
    core.cut(x + node[0], HIGH["vout"], "Metal3")
    rail = OTA_Y + 77.2
    core.stack(x + plate[0], rail, "Metal1", "Metal4")
    core.v("Metal4", x + plate[0], rail, MIM_Y + plate[1])


def switches(core):
    # test gates: each pad left on Metal3 to its net's Metal4 line
    for name, nets in GATE_NETS.items():
        for port, net in zip(("a", "b", "on", "on_n"), nets):
            x, y = core.pin[f"{name}.{port}"]
            core.cut(x, y, "Metal2")
            core.h("Metal3", x, SWITCH_BUS[net], y, 0.3)
            core.cut(SWITCH_BUS[net], y, "Metal3")
    top = max(y for _, y in GATES.values()) + 8.0
    for net, x in SWITCH_BUS.items():
        core.v("Metal4", x, SHIFTERS["xlgm"][1] - 2.0, top)

    # o1 and n1 meet their channel tracks
    for net in ("o1", "n1"):
        core.cut(SWITCH_BUS[net], HIGH[net], "Metal3")

    # gm and cap shifters: outputs right onto their lines
    for name, (high, low) in {"xlgm": ("gm_h", "gm_hn"), "xlcap": ("cap_h", "cap_hn")}.items():
        for port, net in (("out", high), ("out_n", low)):
            x, y = core.pin[f"{name}.{port}"]
            core.cut(x, y, "Metal2")
            core.h("Metal3", x, SWITCH_BUS[net], y, 0.3)
            core.cut(SWITCH_BUS[net], y, "Metal3")

    # cut shifter: outputs up to the cut tracks, which run left to here
    for port, net in (("out", "cut_h"), ("out_n", "cut_hn")):
        x = CUT_ENDS[net][0]
        px, py = core.pin[f"xlcut.{port}"]
        core.cut(px, py, "Metal2")
        core.h("Metal3", px, x, py, 0.3)
        core.column(x, py, LOW[net])
        core.h("Metal3", min(CUT_ENDS[net]), max(CUT_ENDS[net]), LOW[net])

    # shifter inputs and vddl: down on Metal4, then left on Metal3 to the ports
    vddl_x = core.pin["xlcut.vddl"][0]
    ys = [core.pin[f"{name}.vddl"][1] for name in SHIFTERS]
    for name in SHIFTERS:
        core.pad_up(*core.pin[f"{name}.vddl"])
    core.v("Metal4", vddl_x, min(ys) - 6.0, max(ys))
    core.cut(vddl_x, min(ys) - 6.0, "Metal3")
    core.h("Metal3", EDGE, vddl_x, min(ys) - 6.0)
    core.label("vddl", EDGE, min(ys) - 6.0)
    for name, port in SHIFTER_INPUT.items():
        x, y = core.pin[f"{name}.in"]
        core.pad_up(x, y)
        core.v("Metal4", x, y, y - 3.0)
        core.cut(x, y - 3.0, "Metal3")
        core.h("Metal3", EDGE, x, y - 3.0)
        core.label(port, EDGE, y - 3.0)

    # tgm out to its port
    y = GATES["xs3c"][1] + 8.0
    core.cut(SWITCH_BUS["tgm"], y, "Metal3")
    core.h("Metal3", EDGE, SWITCH_BUS["tgm"], y)
    core.label("tgm", EDGE, y)


def ports(core, right):
    for name in ("iref", "vc"):
        x, y = core.pin[f"xbias.{name}"]
        core.cut(x, y, "Metal2")
        core.h("Metal3", EDGE, x, y)
        core.label(name, EDGE, y)
    core.label("vin", right + 4.0, HIGH["vin"])
    core.label("vcm", right + 4.0, HIGH["vcm"])
    core.label("vout", right + 4.0, HIGH["vout"])
    core.label("vdd", VDD_SPINE, MIM_Y + 39.0, "Metal4")
    core.label("vss", VSS_SPINE, MIM_Y + 39.0, "Metal4")
