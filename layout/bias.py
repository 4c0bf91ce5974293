import klayout.db as db

from parts import LAYERS, device, gate_contact, port, rect, substrate_tie, via, well_tie

WIDTH = 148.6
HEIGHT = 56.6
GAP = 0.42  # activ space between the segments of a matched row

# ROWS AND CHANNELS
VSS_TOP = 1.2
ROW_A = 2.0  # vbt family, 20 um fingers
ROW_B = 29.0  # cascodes, switch replicas, tuning converter
ROW_P = 37.4  # PMOS band
WELL = 35.95
VDD_BOTTOM = 55.4

CHANNEL_A = {net: 22.55 + 0.6 * index
             for index, net in enumerate(["vbt", "sir", "stc", "tcc", "nft", "nfs", "nfp"])}
MIDDLE = 27.2  # vss track with the substrate ties between the NMOS rows
LINK = 28.1  # nn1 and ngs under row B
CHANNEL_B = {"vbnc": 35.15, "vbg": 35.15, "vbpc": 35.75, "grr": 35.75, "vbp": 36.35}
PMOS_GATE = ROW_P - 0.33
TOP = {"pfx": 53.0, "pfs": 53.6}
IG_PADS = 54.5
SWITCH = 49.0  # Ig switch replica over the Ig row


def pitch(length):
    return length + 0.38


def strips(x, length, fingers):
    return [x + 0.15 + k * pitch(length) for k in range(fingers + 1)]


def gates(x, length, fingers):
    return [(x + 0.34 + k * pitch(length), x + 0.34 + k * pitch(length) + length) for k in range(fingers)]


def mos(cell, kind, x, y, width, length, fingers=1):
    device(cell, kind, x, y, w=f"{width:g}u", l=f"{length:g}u", ng=str(fingers))
    return strips(x, length, fingers), gates(x, length, fingers)


def wire(cell, x, y1, y2, half=0.08):
    rect(cell, "Metal1", x - half, min(y1, y2), x + half, max(y1, y2))


def bar(cell, x1, x2, y):
    rect(cell, "Metal1", min(x1, x2) - 0.13, y - 0.18, max(x1, x2) + 0.13, y + 0.18)


def track(cell, x1, x2, y):
    rect(cell, "Metal2", min(x1, x2) - 0.145, y - 0.15, max(x1, x2) + 0.145, y + 0.15)


class Channel:
    """Metal2 tracks that grow to cover every via dropped on them."""

    def __init__(self, cell, rows):
        self.cell, self.rows, self.spans = cell, rows, {}

    def drop(self, net, x, y_from):
        y = self.rows[net]
        wire(self.cell, x, y_from, y)
        via(self.cell, x, y)
        self.reach(net, x)

    def reach(self, net, x):
        low, high = self.spans.get(net, (x, x))
        self.spans[net] = (min(low, x), max(high, x))

    def draw(self):
        for net, (low, high) in self.spans.items():
            track(self.cell, low, high, self.rows[net])


def draw(layout):
    cell = layout.create_cell("winc_bias")
    rect(cell, "ThickGateOx", 0, 0, WIDTH, HEIGHT)
    lower = Channel(cell, CHANNEL_A)
    upper = Channel(cell, CHANNEL_B)
    top = Channel(cell, TOP)

    # RAILS, STRAPS AND SUBSTRATE TIES
    rect(cell, "Metal1", 0, 0, WIDTH, VSS_TOP)
    substrate_tie(cell, 0.8, 0.35, "147u")
    rect(cell, "Metal1", 0, VDD_BOTTOM, WIDTH, HEIGHT)
    rect(cell, "Metal1", 0.4, 0, 1.2, PMOS_GATE + 0.13)
    rect(cell, "Metal1", 147.4, 0, 148.2, MIDDLE + 0.3)
    rect(cell, "Metal2", 0.4, MIDDLE - 0.3, 148.2, MIDDLE + 0.3)
    via(cell, 0.8, MIDDLE, columns=2)
    via(cell, 147.8, MIDDLE, columns=2)
    # Ties sit on the switch replicas' source strips or in free columns, clear of every riser.
    for x in [5.35, 11.23, 17.11, 22.99, 32, 42, 52, 62, 71.11, 80.5, 93.41, 100.77, 110, 120, 130, 138.15, 146]:
        substrate_tie(cell, x - 0.5, MIDDLE - 0.25, "1u")
        via(cell, x, MIDDLE)

    # VBT ROW
    # Copies (nfd nft nft nfd) on either side of xir, xtc at the centre, dummies at the ends.
    # The 2 um dummies give the outer fingers the same neighbouring poly as the inner ones. Full
    # 12 um dummies would add 20 um to a row that already spans the cell.
    x = 1.5
    segments = [("dummy", 2, 1, ["vss", "vss"]),
            ("copies", 12, 4, ["nfs", "nfp", "nft", "nfp", "nfs"]),
            ("ir", 12, 1, ["sir", "vbt"]),
            ("tc", 12, 1, ["tcc", "stc"]),
            ("ir", 12, 1, ["vbt", "sir"]),
            ("copies", 12, 4, ["nfs", "nfp", "nft", "nfp", "nfs"]),
            ("dummy", 2, 1, ["vss", "vss"])]
    pads = []
    for kind, length, fingers, nets in segments:
        xs, poly = mos(cell, "nmosHV", x, ROW_A, 20 * fingers, length, fingers)
        for strip, net in zip(xs, nets):
            if net == "vss":
                wire(cell, strip, 0.5, ROW_A)
            else:
                lower.drop(net, strip, ROW_A + 20)
            if net == "vbt":
                wire(cell, strip, ROW_A - 0.38, ROW_A)
        for x1, x2 in poly:
            pad = gate_contact(cell, x1, x2, ROW_A, -1)
            if kind == "dummy":
                wire(cell, pad[0], 0.5, pad[1], half=0.13)
            else:
                pads.append(pad[0])
        x = xs[-1] - 0.15 + 0.3 + GAP
    bar(cell, pads[0], pads[-1], ROW_A - 0.38)

    # SWITCH REPLICAS AND PASS DEVICE
    xs, poly = mos(cell, "nmosHV", 2.0, ROW_B, 1, 0.6)
    lower.drop("vbt", xs[0], ROW_B)
    wire(cell, xs[1], LINK + 0.2, ROW_B)
    via(cell, xs[1], LINK + 0.2)
    port(cell, "iref", xs[1], LINK + 0.2)
    switch_pads = [gate_contact(cell, *poly[0], ROW_B + 1, +1)[0]]
    wire(cell, switch_pads[0], ROW_B + 1.2, ROW_B + 5.38, half=0.13)

    # Drains follow the order of the copies they serve, symmetric about stc.
    drains = ["nfs", "nft", "nfs", "nft", "sir", "stc", "sir", "nft", "nfs", "nft", "nfs"]
    xs, poly = mos(cell, "nmosHV", 5.2, ROW_B, 110, 0.6, 22)
    for k, strip in enumerate(xs):
        if k % 2:
            lower.drop(drains[k // 2], strip, ROW_B)
        else:
            wire(cell, strip, MIDDLE, ROW_B)
            via(cell, strip, MIDDLE)
    for x1, x2 in poly:
        switch_pads.append(gate_contact(cell, x1, x2, ROW_B + 5, +1)[0])
    bar(cell, switch_pads[0], 27.5, ROW_B + 5.38)
    rect(cell, "Metal1", 27.35, ROW_B + 5.2, 27.65, VDD_BOTTOM)

    # START-UP
    xs, poly = mos(cell, "nmosHV", 70.96, ROW_B, 1, 12)
    wire(cell, xs[0], MIDDLE, ROW_B)
    upper.drop("vbpc", xs[1], ROW_B + 1)
    pad = gate_contact(cell, *poly[0], ROW_B, -1)
    lower.drop("vbt", pad[0], pad[1])

    # SINK CASCODE AND ITS GATE
    # Every gate here sits on vbnc, joined by one Metal2 bus over the row.
    gate_bus = []
    xs, poly = mos(cell, "nmosHV", 84.06, ROW_B, 20, 1, 4)
    for strip, net in zip(xs, ["nfp", "vbp", "nfp", "vbp", "nfp"]):
        if net == "nfp":
            lower.drop(net, strip, ROW_B)
        else:
            upper.drop(net, strip, ROW_B + 5)
    for x1, x2 in poly:
        gate_bus.append(gate_contact(cell, x1, x2, ROW_B + 5, +1))

    # Outer fingers are xnn1 (gate vbnc), inner ones xnn2 (gate nn1).
    xs, poly = mos(cell, "nmosHV", 90.5, ROW_B, 20, 1, 4)
    gate_bus.append(gate_contact(cell, *poly[0], ROW_B + 5, +1))
    gate_bus.append(gate_contact(cell, *poly[3], ROW_B + 5, +1))
    for strip in (xs[0], xs[4]):
        wire(cell, strip, ROW_B + 5, ROW_B + 5.33)
        gate_bus.append((strip, ROW_B + 5.33))
    upper.drop("vbnc", xs[4], ROW_B + 5)
    for finger, strip in ((1, xs[1]), (2, xs[3])):
        pad = gate_contact(cell, *poly[finger], ROW_B, -1)
        bar(cell, pad[0], strip, ROW_B - 0.38)
        wire(cell, strip, LINK, ROW_B)
        via(cell, strip, LINK)
    track(cell, xs[1], xs[3], LINK)
    wire(cell, xs[2], MIDDLE, ROW_B)
    via(cell, xs[2], MIDDLE)

    xs, poly = mos(cell, "nmosHV", 96.94, ROW_B, 10, 1, 2)
    lower.drop("tcc", xs[0], ROW_B)
    lower.drop("tcc", xs[2], ROW_B)
    upper.drop("vbpc", xs[1], ROW_B + 5)
    wire(cell, xs[1], CHANNEL_B["vbpc"], PMOS_GATE)
    via(cell, xs[1], PMOS_GATE)
    vbpc_bus = [xs[1]]
    for x1, x2 in poly:
        gate_bus.append(gate_contact(cell, x1, x2, ROW_B + 5, +1))
    for x, y in gate_bus:
        via(cell, x, y)
    track(cell, min(x for x, _ in gate_bus), max(x for x, _ in gate_bus), ROW_B + 5.33)

    # TUNING CONVERTER
    xs, poly = mos(cell, "nmosHV", 100.62, ROW_B, 1, 18.4)
    wire(cell, xs[0], MIDDLE, ROW_B)
    vc = gate_contact(cell, *poly[0], ROW_B + 1, +1)
    via(cell, *vc)
    port(cell, "vc", *vc)
    wire(cell, xs[1], ROW_B + 1, PMOS_GATE)
    vpg_bus = [xs[1]]

    # HALF-IG REFERENCE AND ITS SWITCH REPLICAS
    # Mirror pairs with a shared middle strip, xngd1 left of vbg and xngd2 right, likewise xngs.
    xs, poly = mos(cell, "nmosHV", 120.32, ROW_B, 8, 8, 2)
    pads = [gate_contact(cell, x1, x2, ROW_B + 4, +1)[0] for x1, x2 in poly]
    bar(cell, pads[0], pads[1], ROW_B + 4.38)
    upper.drop("vbg", xs[1], ROW_B + 4)
    ngs = [xs[0], xs[2]]
    xs, poly = mos(cell, "nmosHV", 138.0, ROW_B, 10, 0.6, 2)
    ngs.append(xs[1])
    for strip in (xs[0], xs[2]):
        wire(cell, strip, MIDDLE, ROW_B)
        via(cell, strip, MIDDLE)
    ngs_pads = [gate_contact(cell, x1, x2, ROW_B + 5, +1)[0] for x1, x2 in poly]
    for strip in ngs:
        wire(cell, strip, LINK, ROW_B)
        via(cell, strip, LINK)
    track(cell, ngs[0], ngs[-1], LINK)

    # PMOS BAND
    rect(cell, "NWell", 28.5, WELL, 147.3, HEIGHT)
    for x in range(31, 147, 10):
        well_tie(cell, x, VDD_BOTTOM - 0.02)

    # fold switch replicas, gate on vss through the left strap
    xs, poly = mos(cell, "pmosHV", 29.22, ROW_P, 200, 0.5, 16)
    for k, strip in enumerate(xs):
        if k % 2:
            top.drop("pfs", strip, ROW_P + 12.5)
        else:
            wire(cell, strip, ROW_P + 12.5, VDD_BOTTOM)
    pads = [gate_contact(cell, x1, x2, ROW_P, -1)[0] for x1, x2 in poly]
    bar(cell, pads[0], pads[-1], ROW_P - 0.38)
    via(cell, pads[0], PMOS_GATE)
    track(cell, 0.8, pads[0], PMOS_GATE)
    via(cell, 0.8, PMOS_GATE)

    # fold reference, ABBA (xpfd1 outer fingers, xpfd2 inner) between 2 um dummies
    vbp_pads = []
    x = 44.22
    for kind, length, fingers, nets in [("dummy", 2, 1, ["vdd", "vdd"]),
                                        ("fold", 12, 4, ["pfs", "pfx", "pfs", "pfx", "pfs"]),
                                        ("dummy", 2, 1, ["vdd", "vdd"])]:
        xs, poly = mos(cell, "pmosHV", x, ROW_P, 15 * fingers, length, fingers)
        for strip, net in zip(xs, nets):
            if net == "vdd":
                wire(cell, strip, ROW_P + 15, VDD_BOTTOM)
            else:
                top.drop(net, strip, ROW_P + 15)
        for x1, x2 in poly:
            if kind == "dummy":
                pad = gate_contact(cell, x1, x2, ROW_P + 15, +1)
                wire(cell, pad[0], pad[1], VDD_BOTTOM, half=0.13)
            else:
                vbp_pads.append(gate_contact(cell, x1, x2, ROW_P, -1)[0])
        x = xs[-1] - 0.15 + 0.3 + GAP
    bar(cell, vbp_pads[0], vbp_pads[-1], ROW_P - 0.38)
    upper.drop("vbp", vbp_pads[-1], ROW_P - 0.38)

    # fold cascodes
    xs, poly = mos(cell, "pmosHV", 100.86, ROW_P, 40, 0.5, 4)
    for strip, net in zip(xs, ["pfx", "vbp", "pfx", "vbp", "pfx"]):
        if net == "pfx":
            top.drop(net, strip, ROW_P + 10)
        else:
            upper.drop(net, strip, ROW_P)
    for x1, x2 in poly:
        vbpc_bus.append(gate_contact(cell, x1, x2, ROW_P, -1)[0])
    port(cell, "vbp", 99.6, CHANNEL_B["vbp"])
    upper.reach("vbp", 99.6)

    # reference cascode xpcd, diode on vbpc
    xs, poly = mos(cell, "pmosHV", 105.3, ROW_P, 5, 0.5)
    pad = gate_contact(cell, *poly[0], ROW_P, -1)
    rect(cell, "Metal1", xs[0] - 0.08, ROW_P - 0.56, pad[0] + 0.13, ROW_P)
    vbpc_bus.append(pad[0])
    wire(cell, xs[1], ROW_P + 5, ROW_P + 10.56)
    vbq = xs[1]

    # xpdd (left finger, diode on vbq) and xpnc (right finger) share the vdd strip
    xs, poly = mos(cell, "pmosHV", 107.1, ROW_P, 20, 1, 2)
    pad = gate_contact(cell, *poly[0], ROW_P + 10, +1)
    rect(cell, "GatPoly", poly[0][0], ROW_P + 10.13, poly[1][1], ROW_P + 10.48)
    bar(cell, vbq, pad[0], ROW_P + 10.38)
    wire(cell, xs[0], ROW_P + 10, ROW_P + 10.56)
    wire(cell, xs[1], ROW_P + 10, VDD_BOTTOM)
    pnc = xs[2]

    xs, poly = mos(cell, "pmosHV", 110.8, ROW_P, 10, 0.5)
    rect(cell, "Metal1", pnc - 0.08, ROW_P + 10.2, xs[0] + 0.08, ROW_P + 10.56)
    wire(cell, pnc, ROW_P + 10, ROW_P + 10.56)
    wire(cell, xs[0], ROW_P + 10, ROW_P + 10.56)
    vbpc_bus.append(gate_contact(cell, *poly[0], ROW_P, -1)[0])
    upper.drop("vbnc", xs[1], ROW_P)
    for x in vbpc_bus[1:]:
        via(cell, x, PMOS_GATE)
    track(cell, min(vbpc_bus), max(vbpc_bus), PMOS_GATE)
    port(cell, "vbpc", 108.2, PMOS_GATE)
    port(cell, "vbnc", 104.0, CHANNEL_B["vbnc"])

    # IG MIRROR
    # pg1 pg2 | pg3 pga pgc pg4 | pg5 pgb between dummies, the diode halves at the centre.
    x = 112.62
    ig = {}
    for kind, fingers, nets in [("dummy", 1, ["vdd", "vdd"]),
                                ("copies", 2, ["ig1", "vdd", "ig2"]),
                                ("copies", 4, ["ig3", "vdd", "vpg", "vdd", "ig4"]),
                                ("copies", 2, ["ig5", "vdd", "pgb"]),
                                ("dummy", 1, ["vdd", "vdd"])]:
        xs, poly = mos(cell, "pmosHV", x, ROW_P, 10 * fingers, 2.7, fingers)
        for strip, net in zip(xs, nets):
            if net == "vdd":
                wire(cell, strip, ROW_P + 10, VDD_BOTTOM)
            elif net == "vpg":
                wire(cell, strip, PMOS_GATE, ROW_P)
                vpg_bus.append(strip)
            elif net == "pgb":
                wire(cell, strip, ROW_P + 10, SWITCH + 0.5)
            else:
                ig[net] = strip
        for x1, x2 in poly:
            if kind == "dummy":
                pad = gate_contact(cell, x1, x2, ROW_P + 10, +1)
                wire(cell, pad[0], pad[1], VDD_BOTTOM, half=0.13)
            else:
                vpg_bus.append(gate_contact(cell, x1, x2, ROW_P, -1)[0])
        x = xs[-1] - 0.15 + 0.3 + GAP
    for x in vpg_bus:
        via(cell, x, PMOS_GATE)
    track(cell, min(vpg_bus), max(vpg_bus), PMOS_GATE)
    vdd_dummy = xs[0]

    # HALF-IG BRANCH
    # xgsr sits over the Ig row beside pgb and takes vss for its gate from the right strap.
    # xgr1 is stacked over the converter, with grr and vbg in channel B.
    xs, poly = mos(cell, "pmosHV", 141.5, SWITCH, 2, 0.5)
    wire(cell, xs[0], SWITCH, SWITCH - 0.4)
    via(cell, xs[0], SWITCH - 0.4)
    rect(cell, "Metal2", xs[0] - 0.15, CHANNEL_B["grr"] - 0.15, xs[0] + 0.15, SWITCH - 0.3)
    upper.reach("grr", xs[0])
    pad = gate_contact(cell, *poly[0], SWITCH + 2, +1)
    via(cell, *pad)
    track(cell, pad[0], 147.8, pad[1])
    via(cell, 147.8, pad[1])
    rect(cell, "Metal1", 147.4, MIDDLE, 148.2, pad[1] + 0.2)

    xs, poly = mos(cell, "nmosHV", 108.0, ROW_B + 2.8, 1.5, 7.5)
    pad = gate_contact(cell, *poly[0], ROW_B + 4.3, +1)
    bar(cell, xs[0], pad[0], ROW_B + 4.68)
    upper.drop("grr", xs[0], ROW_B + 4.3)
    upper.drop("vbg", xs[1], ROW_B + 4.3)

    # xngs gates take vdd from the right dummy's strip
    wire(cell, vdd_dummy, ROW_B + 5.2, ROW_P)
    bar(cell, ngs_pads[0], vdd_dummy, ROW_B + 5.38)

    # PORTS
    for index, net in enumerate(["ig1", "ig2", "ig3", "ig4", "ig5"]):
        strip, x = ig[net], 116.6 + 5.5 * index
        wire(cell, strip, ROW_P + 10, IG_PADS)
        via(cell, strip, IG_PADS)
        track(cell, strip, x, IG_PADS)
        port(cell, net, x, IG_PADS)

    wire(cell, 46.0, CHANNEL_A["vbt"], LINK + 0.2)
    via(cell, 46.0, CHANNEL_A["vbt"])
    via(cell, 46.0, LINK + 0.2)
    lower.reach("vbt", 46.0)
    port(cell, "vbt", 46.0, LINK + 0.2)
    via(cell, 128.85, ROW_B + 5.3)
    port(cell, "vbg", 128.85, ROW_B + 5.3)
    via(cell, 10.0, 0.6, columns=2)
    port(cell, "vss", 10.0, 0.6)
    via(cell, 10.0, 56.0, columns=2)
    port(cell, "vdd", 10.0, 56.0)

    lower.draw()
    upper.draw()
    top.draw()
    close_implant(cell)
    return cell


def close_implant(cell):
    """Fill the pSD gaps between neighbouring PMOS devices.

    The PCells draw pSD 0.18 um beyond their activ, which leaves slivers under the 0.31 um pSD.b space.
    """
    layer = cell.layout().layer(*LAYERS["pSD"])
    drawn = db.Region(cell.begin_shapes_rec(layer))
    drawn.merge()
    step = int(0.16 / cell.layout().dbu)
    closed = drawn.sized(step).sized(-step)
    cell.shapes(layer).insert(closed - drawn)
