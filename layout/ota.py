import klayout.db as db

from parts import device, gate_contact, port, rect, substrate_tie, via, well_tie

# SIZES STILL OPEN
SINK_W = 4.0      # xga, xgb
SINK_L = 8.0
XCN_SIDE = 6.225  # MIM sides
XCP_SIDE = 5.45
XCF_SIDE = 3.8

# GEOMETRY
END = 0.34        # Activ beyond an outer gate
SPLIT = 0.38      # Activ between two gates of one device
GAP = 0.8         # Activ to Activ inside a row
TIE_GAP = 2.0     # Activ to Activ around a tie column
WIRE = 0.3        # Metal2 bus and Metal1 strap width
LINE = 0.2        # sa, sb and nc, at the minimum width
STACK = 1.25      # MIM edge to the centre of its TopVia1 landing
GRID = 0.005      # the kit's drawing grid


def box(cell, layer, x1, y1, x2, y2):
    x1, x2 = sorted((x1, x2))
    y1, y2 = sorted((y1, y2))
    rect(cell, layer, x1, y1, x2, y2)


def span(l, ng):
    return 2 * END + ng * l + (ng - 1) * SPLIT


def on_grid(value):
    return round(value / GRID) * GRID


def size(value):
    return f"{value:g}u"


class Mos:
    """Kit MOS PCell with vertical gates, placed by the lower left corner of its Activ."""

    def __init__(self, cell, kind, x, y, w, l, ng=1):
        device(cell, kind, x, y, w=size(w), l=size(l), ng=str(ng))
        self.x, self.y, self.l, self.ng = x, y, l, ng
        self.width = span(l, ng)
        self.top = y + w / ng
        self.right = x + self.width
        self.middle = x + self.width / 2

    def column(self, j):
        return self.x + 0.15 + j * (self.l + SPLIT)

    def gate(self, i):
        left = self.x + END + i * (self.l + SPLIT)
        return left, left + self.l

    @property
    def gates(self):
        return self.gate(0)[0], self.gate(self.ng - 1)[1]


class Turned:
    """Kit MOS PCell turned a quarter, channel running up, placed by the lower left corner of its Activ."""

    def __init__(self, cell, kind, x, y, w, l):
        variant = cell.layout().create_cell(kind, "SG13_dev", {"w": size(w), "l": size(l), "ng": "1"})
        cell.insert(db.DCellInstArray(variant.cell_index(), db.DCplxTrans(1, 90, False, x + w, y)))
        self.x, self.y, self.width = x, y, w
        self.top = y + l + 2 * END
        self.right = x + w
        self.middle = x + w / 2
        self.bottom_row = y + 0.15
        self.top_row = self.top - 0.15
        self.channel = y + END, y + END + l


# WIRING

def bus(cell, y, x1, x2, layer="Metal2", width=WIRE):
    x1, x2 = sorted((x1, x2))
    box(cell, layer, x1 - 0.15, y - width / 2, x2 + 0.15, y + width / 2)


def strap(cell, x, y1, y2, layer="Metal1", width=0.16):
    box(cell, layer, x - width / 2, y1, x + width / 2, y2)


def drop(cell, x, y, to, top="Metal2"):
    """Metal1 from a column end at y to the bus at to, with its via."""
    reach = 0.105 if to > y else -0.105
    strap(cell, x, y, to + reach)
    via(cell, x, to, top=top)
    if top == "Metal3":
        # The stack's own Metal2 is under the M2.d minimum area.
        box(cell, "Metal2", x - 0.15, to - 0.25, x + 0.15, to + 0.25)


def stack(cell, x, y, top):
    # Two by two cuts give every landing on the way up its least metal area.
    via(cell, x, y, "Metal2", top, columns=2, rows=2)


def poly_contact(cell, x, y):
    box(cell, "GatPoly", x - 0.15, y - 0.15, x + 0.15, y + 0.15)
    box(cell, "Cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08)
    box(cell, "Metal1", x - 0.13, y - 0.18, x + 0.13, y + 0.18)


def gate_line(cell, x1, x2, y, x):
    """Poly line at y that the gates reach down or up to, contacted at x."""
    box(cell, "GatPoly", min(x1, x - 0.15), y - 0.175, max(x2, x + 0.15), y + 0.175)
    poly_contact(cell, x, y)


def tie_dummy(cell, dummy):
    """Gate contacted over a dummy and joined to both its columns."""
    gate_contact(cell, *dummy.gate(0), dummy.top, +1)
    box(cell, "Metal1", dummy.column(0) - 0.08, dummy.top, dummy.column(1) + 0.08, dummy.top + 0.56)


def draw(layout):
    cell = layout.create_cell("winc_ota")

    # TAIL ROW PLAN
    # Dummy, N, B, A, the Ig/2 quad, A, B, N, dummy. Ties stand in the four wide gaps.
    tail_l, tail_w = 12.0, 20.0
    dummy_l = 2.0
    island_w = SINK_W / 2
    tail_seg = span(tail_l, 1)
    dummy_seg = span(dummy_l, 1)
    quad_w = 4 * island_w + 3 * GAP
    row = [("dummy", dummy_seg, GAP), ("n", tail_seg, TIE_GAP), ("b", tail_seg, GAP),
           ("a", tail_seg, TIE_GAP), ("quad", quad_w, TIE_GAP), ("a", tail_seg, GAP),
           ("b", tail_seg, TIE_GAP), ("n", tail_seg, GAP), ("dummy", dummy_seg, 0)]
    margin = 2.48
    width = sum(seg + gap for _, seg, gap in row) + 2 * margin
    centre = width / 2

    # HEIGHTS
    rail_top = 1.2
    switch_y, switch_h = 2.0, 5.0
    en_row = switch_y + switch_h + 0.33
    source_bus = {"ta": 8.2, "tb": 8.8, "ns": 9.4, "ga": 10.0, "gb": 10.6}
    vbt_y = 11.4
    tail_y = 12.3
    tail_top = tail_y + tail_w
    nc_low, nc_high = tail_y - 0.35, tail_top + 0.55
    drain_bus = {"sa": tail_top + 1.9, "sb": tail_top + 3.5}  # sb on Metal3
    sb_arm = tail_top + 2.4
    inn_y = 36.8
    pair_y, pair_w = 37.5, 5.0
    pair_top = pair_y + pair_w
    inp_y = pair_top + 0.7
    inp_shield = inp_y + 0.6
    link_bus = {"da": 44.4, "db": 45.0}
    ng_y = 45.8
    fold_y, fold_h = 46.5, 10.0
    fold_top = fold_y + fold_h
    vss_y = 46.7
    en_mid = 50.0
    fold_bus = {"fa": 57.2, "fb": 57.8}
    well_y = 58.8
    pmos_y = 59.8
    small_pmos_y = 60.2
    en_well, en_n_well = 63.8, 64.4
    pa_y = 76.0
    vdd_rail = 76.6, 77.8
    height = 78.4

    # RAILS AND FRAME
    box(cell, "Metal1", 0, 0, width, rail_top)
    substrate_tie(cell, 0.3, 0.35, size(width - 0.6))
    # Side ties stay 0.7 um in, clear of a neighbour's well (NW.f1).
    for x in (1.0, width - 1.0):
        box(cell, "Metal1", x - 0.5, 0, x + 0.5, vss_y + 0.3)
        substrate_tie(cell, x - 0.3, rail_top + 0.2, "0.6u", size(vss_y - rail_top - 0.6))
    bus(cell, vss_y, 0.55, width - 0.55)
    via(cell, 1.0, vss_y)
    via(cell, width - 1.0, vss_y)
    via(cell, 1.0, inp_shield)

    # TAIL ROW
    x = margin
    tails = {"a": [], "b": [], "n": []}
    dummies, ties = [], []
    for name, seg, gap in row:
        if name == "dummy":
            dummies.append(Mos(cell, "nmosHV", x, tail_y, tail_w, dummy_l))
        elif name == "quad":
            quad_x = x
        else:
            tails[name].append(Mos(cell, "nmosHV", x, tail_y, tail_w, tail_l))
        if gap == TIE_GAP:
            ties.append(x + seg + gap / 2)
        x += seg + gap
    segments = tails["a"] + tails["b"] + tails["n"]
    # Drains face the centre line, so each half of the row mirrors the other.
    for seg in segments:
        inner = seg.middle < centre
        seg.drain = seg.column(1) if inner else seg.column(0)
        seg.source = seg.column(0) if inner else seg.column(1)

    # Ig/2 quad, A B B A
    quad = []
    island_y = tail_y + (tail_w - SINK_L - 2 * END) / 2
    for i, name in enumerate("abba"):
        island = Turned(cell, "nmosHV", quad_x + i * (island_w + GAP), island_y, island_w, SINK_L)
        island.name = name
        quad.append(island)
    low, high = quad[0].channel
    for left, right in zip(quad, quad[1:]):
        box(cell, "GatPoly", left.right + 0.18, low, right.x - 0.18, high)

    # dummies on vss through the rail
    for dummy in dummies:
        tie_dummy(cell, dummy)
        strap(cell, dummy.column(0), rail_top - 0.1, tail_y)

    # ties down to the rail
    for x in ties:
        substrate_tie(cell, x - 0.3, tail_y, "0.6u", size(tail_w))
        strap(cell, x, rail_top - 0.1, tail_y + 0.5, width=WIRE)

    # vbt under the row
    for seg in segments:
        gate = seg.gate(0)
        box(cell, "GatPoly", gate[0], vbt_y - 0.2, gate[1], seg.y)
    gate_line(cell, min(seg.gate(0)[0] for seg in segments), max(seg.gate(0)[1] for seg in segments),
              vbt_y, centre)
    strap(cell, centre, vbt_y, 12.9, width=0.26)
    via(cell, centre, 12.9)
    port(cell, "vbt", centre, 12.9)

    # vbg from the middle gap
    band = sum(quad[0].channel) / 2
    vbg_y = tail_top - 0.8
    poly_contact(cell, centre, band)
    strap(cell, centre, band, vbg_y, width=0.26)
    via(cell, centre, vbg_y)
    port(cell, "vbg", centre, vbg_y)

    # sources down
    for name, source in (("a", "ta"), ("b", "tb"), ("n", "ns")):
        for seg in tails[name]:
            drop(cell, seg.source, tail_y, source_bus[source])
    for island in quad:
        drop(cell, island.middle, island.bottom_row - 0.08, source_bus["g" + island.name])

    # nc runs under the row, and up the right xns drain, to stay clear of sa and sb.
    for seg in tails["n"]:
        drop(cell, seg.drain, tail_y, nc_low)
    bus(cell, nc_low, tails["n"][0].drain, tails["n"][1].drain, width=LINE)

    # SWITCH ROW
    # The row parts round the two ties next to the quad, whose straps run down to the rail.
    inner = sorted(ties, key=lambda tie: abs(tie - centre))[:2]
    groups = ((min(inner) - 0.56, -1, (("tb", 20, 4), ("ta", 20, 4))),
              (max(inner) + 0.56, 1, (("ga", 5, 1), ("gb", 5, 1), ("ns", 20, 4))))
    switches = []
    for start, side, plan in groups:
        x = start
        for net, w, ng in plan:
            if side < 0:
                x -= span(0.6, ng)
            switch = Mos(cell, "nmosHV", x, switch_y, w, 0.6, ng)
            switch.net = net
            for j in range(ng + 1):
                if j % 2:
                    drop(cell, switch.column(j), switch.top, source_bus[net])
                else:
                    strap(cell, switch.column(j), rail_top - 0.1, switch_y)
            switches.append(switch)
            x = switch.right + GAP if side > 0 else switch.x - GAP
    en_start = min(switch.x for switch in switches) - 0.4
    gate_contact(cell, en_start, max(switch.gates[1] for switch in switches), switch_y + switch_h, +1, en_start)
    via(cell, en_start, en_row)

    # source buses
    source_of = {"a": "ta", "b": "tb", "n": "ns"}
    for net, y in source_bus.items():
        xs = [seg.source for name in "abn" for seg in tails[name] if source_of[name] == net]
        xs += [island.middle for island in quad if "g" + island.name == net]
        xs += [switch.middle for switch in switches if switch.net == net]
        bus(cell, y, min(xs) - 1.0, max(xs) + 1.0)

    # INPUT PAIR
    # Dummy, A B B A A B B A, dummy, all one way round, with a tie column beyond each dummy.
    pair_l = 1.5
    pitch = span(pair_l, 1) + GAP
    pair_x = centre - (10 * span(pair_l, 1) + 9 * GAP) / 2
    pair = []
    for k, name in enumerate("dabbaabbad"):
        seg = Mos(cell, "nmosHV", pair_x + k * pitch, pair_y, pair_w, pair_l)
        seg.name = name
        pair.append(seg)
    inputs = pair[1:-1]
    for seg in inputs:
        gate = seg.gate(0)
        if seg.name == "a":
            box(cell, "GatPoly", gate[0], inn_y - 0.2, gate[1], pair_y)
        else:
            box(cell, "GatPoly", gate[0], pair_top, gate[1], inp_y + 0.2)
        drop(cell, seg.column(1), pair_top, link_bus["d" + seg.name])
    pin_x = inputs[-1].right + GAP / 2
    for y in (inn_y, inp_y):
        gate_line(cell, inputs[0].gate(0)[0], pin_x, y, pin_x)
        via(cell, pin_x, y)

    # pair dummies and their ties
    pair_ties = []
    for dummy, side in ((pair[0], -1), (pair[-1], 1)):
        tie_dummy(cell, dummy)
        tie_x = dummy.x - 1.0 if side < 0 else dummy.right + 1.0
        substrate_tie(cell, tie_x - 0.3, pair_y, "0.6u", size(pair_w))
        box(cell, "Metal1", min(tie_x, dummy.middle), pair_top, max(tie_x, dummy.middle), pair_top + 0.55)
        strap(cell, tie_x, pair_y + 0.2, vss_y, width=WIRE)
        via(cell, tie_x, vss_y)
        pair_ties.append(tie_x)

    # DEGENERATION
    # xra, xrr, xrs and xrb are turned under one gate band, which gives each pair of them one centroid.
    unit_w, unit_l = 1.5, 7.5
    units = {}
    x = pair_ties[0] - 1.3 - 4 * unit_w - 3 * GAP
    for name in ("ra", "rr", "rs", "rb"):
        units[name] = Turned(cell, "nmosHV", x, inn_y - 0.2, unit_w, unit_l)
        x += unit_w + GAP
    order = list(units.values())
    low, high = order[0].channel
    for left, right in zip(order, order[1:]):
        box(cell, "GatPoly", left.right + 0.18, low, right.x - 0.18, high)

    # ng up to the cascode gates
    knot = (units["rr"].right + units["rs"].x) / 2
    box(cell, "GatPoly", knot - 0.22, high, knot + 0.22, ng_y + 0.2)
    diode_y = units["rr"].top + 0.27
    poly_contact(cell, knot, diode_y)
    box(cell, "Metal1", units["rr"].middle, units["rr"].top_row - 0.08, knot + 0.13, diode_y)

    # rr below, mid above
    bottom = order[0].bottom_row
    box(cell, "Metal1", units["rr"].middle, bottom - 0.08, units["rs"].middle, bottom + 0.08)
    top = order[0].top_row
    for name in ("ra", "rs", "rb"):
        via(cell, units[name].middle, top)
    bus(cell, top, units["ra"].middle, units["rb"].middle)

    # SOURCE NODES
    # sa and sb carry no shields. Wiring on them adds phase lead that the MIM trims cancel only at the
    # nominal capacitor corner. sb runs on Metal3 in the band the core keeps free, so it meets sa only
    # where the drops cross.
    sa_y, sb_y = drain_bus["sa"], drain_bus["sb"]
    hand_x = inputs[-1].right + 1.0
    ra_x = units["ra"].right - 0.2
    drop(cell, ra_x, bottom - 0.08, sa_y)
    drop(cell, units["rb"].middle, bottom - 0.08, sb_y, "Metal3")
    for seg in inputs:
        if seg.name == "a":
            drop(cell, seg.column(0), pair_y, sa_y)
        else:
            drop(cell, seg.column(0), pair_y, sb_y, "Metal3")
    for seg in tails["a"]:
        drop(cell, seg.drain, tail_top, sa_y)
    for seg in tails["b"]:
        if seg.drain < hand_x:
            drop(cell, seg.drain, tail_top, sb_y, "Metal3")
        else:
            drop(cell, seg.drain, tail_top, sb_arm)

    # quad drains: A over the ties onto the tail drains, B joined and up once
    row_y = quad[0].top_row
    for island, seg in ((quad[0], tails["a"][0]), (quad[3], tails["a"][1])):
        near = island.x + 0.3 if seg.drain < island.x else island.right - 0.3
        via(cell, near, row_y)
        via(cell, seg.drain, row_y)
        bus(cell, row_y, near, seg.drain, width=LINE)
    riser = quad[2].x + 1.5
    via(cell, quad[1].middle, row_y)
    via(cell, riser, row_y)
    bus(cell, row_y, quad[1].middle, riser, width=LINE)
    drop(cell, riser, row_y + 0.08, sb_y, "Metal3")

    # lines
    xs = [ra_x] + [seg.drain for seg in tails["a"]] + [seg.column(0) for seg in inputs if seg.name == "a"]
    bus(cell, sa_y, min(xs), max(xs), width=LINE)
    xs = [units["rb"].middle, riser, tails["b"][0].drain] + [seg.column(0) for seg in inputs if seg.name == "b"]
    # The Metal3 strap hands sb back to Metal2 before the column of the out pad.
    bus(cell, sb_y, min(xs), hand_x, "Metal3", width=LINE)
    via(cell, hand_x, sb_y, "Metal2", "Metal3")
    box(cell, "Metal2", hand_x - LINE / 2, sb_arm, hand_x + LINE / 2, sb_y)
    bus(cell, sb_arm, hand_x, tails["b"][1].drain, width=LINE)

    # CASCODES
    # A B B A. Each device's sources join under it and drop once from its middle, clear of the
    # pair's drains coming up.
    fold_x = centre - (4 * span(0.6, 2) + 3 * GAP) / 2
    pair_cascodes = []
    for j, name in enumerate("abba"):
        pair_cascode = Mos(cell, "nmosHV", fold_x + j * (span(0.6, 2) + GAP), fold_y, 2 * fold_h, 0.6, 2)
        pair_cascode.name = name
        pair_cascodes.append(pair_cascode)
        for i in range(2):
            gate = pair_cascode.gate(i)
            box(cell, "GatPoly", gate[0], ng_y, gate[1], fold_y)
        for column in (0, 2):
            strap(cell, pair_cascode.column(column), fold_y - 0.6, fold_y)
        left, right = pair_cascode.column(0), pair_cascode.column(2)
        box(cell, "Metal1", left - 0.08, fold_y - 0.6, right + 0.08, fold_y - 0.35)
        drop(cell, pair_cascode.column(1), fold_y - 0.6, link_bus["d" + name])
        drop(cell, pair_cascode.column(1), fold_top, fold_bus["f" + name])
    box(cell, "GatPoly", knot - 0.22, ng_y - 0.2, pair_cascodes[-1].gates[1], ng_y + 0.2)
    for x in (pair_cascodes[0].x - 1.0, pair_cascodes[-1].right + 1.0):
        substrate_tie(cell, x - 0.3, fold_y, "0.6u", size(fold_h))
        via(cell, x, vss_y)

    # FOLD
    # xfa's two fingers share fa in the middle, on the centre line of the pair and the tails.
    box(cell, "NWell", 0, well_y, width, height)
    fold = Mos(cell, "pmosHV", centre - span(12.0, 2) / 2, pmos_y, 30.0, 12.0, 2)
    cut_w, cut_ng = 50.0, 8
    cut_y = fold.top - cut_w / cut_ng
    cuts = [Mos(cell, "pmosHV", fold.x - GAP - span(0.5, cut_ng), cut_y, cut_w, 0.5, cut_ng),
            Mos(cell, "pmosHV", fold.right + GAP, cut_y, cut_w, 0.5, cut_ng)]
    out_x = centre + 16.5
    fold_cascode = Mos(cell, "pmosHV", out_x - span(0.5, 2) / 2, pmos_y, 10.0, 0.5, 2)
    load = Mos(cell, "pmosHV", 2 * centre - out_x - span(1.0, 4) / 2, pmos_y, 20.0, 1.0, 4)

    # vdd rail and pa
    box(cell, "Metal1", 0, vdd_rail[0], width, vdd_rail[1])
    # The tie's nBuLay stays 0.76 um in from each side to keep NBL.b between abutted blocks.
    well_tie(cell, 1.0, vdd_rail[0] + 0.1, size(width - 2.0), "1u")
    for j in (0, 2):
        drop(cell, fold.column(j), fold.top, pa_y)
    for cut in cuts:
        for j in range(cut_ng + 1):
            if j % 2:
                drop(cell, cut.column(j), cut.top, pa_y)
            else:
                strap(cell, cut.column(j), cut.top, vdd_rail[0] + 0.1)
    bus(cell, pa_y, cuts[0].column(1), cuts[1].column(cut_ng - 1))

    # vbp, and fa down
    vbp = gate_contact(cell, fold.gate(0)[0], fold.gate(1)[1], pmos_y, -1, fold.gate(0)[0] + 0.7)
    via(cell, *vbp)
    port(cell, "vbp", *vbp)
    drop(cell, fold.column(1), pmos_y, fold_bus["fa"])

    # en_n to the cut switches
    for cut in cuts:
        contact = gate_contact(cell, cut.x - 0.4, cut.gates[1], cut_y, -1, cut.x - 0.4)
        strap(cell, contact[0], en_n_well, contact[1], width=0.26)
        via(cell, contact[0], en_n_well)

    # fold cascode, out in the middle
    for j in (0, 2):
        strap(cell, fold_cascode.column(j), fold_cascode.top, fold_cascode.top + 0.5)
    left, right = fold_cascode.column(0), fold_cascode.column(2)
    box(cell, "Metal1", left - 0.08, fold_cascode.top + 0.2, right + 0.08, fold_cascode.top + 0.5)
    drop(cell, fold_cascode.column(0), pmos_y, fold_bus["fa"])
    gpc = gate_contact(cell, fold_cascode.gates[0], fold_cascode.right + 0.4, pmos_y, -1, fold_cascode.right + 0.4)
    via(cell, *gpc)

    # dummy fold, diode on fb
    for j in (1, 3):
        drop(cell, load.column(j), pmos_y, fold_bus["fb"])
    gate_contact(cell, load.gates[0], load.gates[1], pmos_y, -1)
    box(cell, "Metal1", load.column(1) - 0.08, pmos_y - 0.55, load.column(3) + 0.08, pmos_y - 0.25)
    for j in (0, 2, 4):
        strap(cell, load.column(j), load.top, load.top + 0.6)
    box(cell, "Metal1", load.column(0) - 0.08, load.top + 0.3, load.column(4) + 0.08, load.top + 0.6)
    for j in (2, 4, 6):
        strap(cell, cuts[0].column(j), load.top + 0.3, cut_y)

    # SINK CASCODE
    # It sits right under the fold cascode, which makes out a short strap between their shared drains.
    sink = Mos(cell, "nmosHV", out_x - span(1.0, 2) / 2, 51.5, 10.0, 1.0, 2)
    strap(cell, out_x, sink.top, pmos_y)
    via(cell, out_x, sink.y + 2.5)
    port(cell, "out", out_x, sink.y + 2.5)
    gnc = gate_contact(cell, sink.gates[0], sink.right + 0.4, sink.y, -1, sink.right + 0.4)
    via(cell, *gnc)
    nc_y = sink.y - 1.1
    strap(cell, sink.column(0), nc_y, sink.y)
    drop(cell, sink.column(2), sink.y, nc_high)
    drop(cell, tails["n"][1].drain, tail_top, nc_high)
    bus(cell, nc_high, sink.column(2), tails["n"][1].drain, width=LINE)

    # PHASE TRIM
    # Both top plates are nc and share one TopMetal1 band. Each bottom plate reaches its input
    # line through a Metal5 tab, and the input's port sits on that landing.
    land_x = sink.right + 2.6
    mim_y = inn_y + 1.0
    cn_x = land_x + STACK
    cp_x = cn_x + XCN_SIDE + 2.2
    band_y = mim_y + min(XCN_SIDE, XCP_SIDE) / 2
    device(cell, "cmim", cn_x, mim_y, w=size(XCN_SIDE), l=size(XCN_SIDE))
    device(cell, "cmim", cp_x, mim_y, w=size(XCP_SIDE), l=size(XCP_SIDE))
    box(cell, "TopMetal1", land_x - 0.82, band_y - 0.82, cp_x + XCP_SIDE - 0.165, band_y + 0.82)
    stack(cell, land_x, band_y, "TopMetal1")
    via(cell, land_x, band_y)
    box(cell, "Metal1", sink.column(2) - 0.08, band_y - 0.15, land_x, band_y + 0.15)

    # A trim side may sit on the grid while half of it does not.
    inn_tab, inp_tab = on_grid(cn_x + XCN_SIDE / 2), on_grid(cp_x + XCP_SIDE / 2)
    box(cell, "Metal5", inn_tab - 0.4, mim_y, inn_tab + 0.4, inn_y - 0.4)
    box(cell, "Metal5", inp_tab - 0.4, mim_y + XCP_SIDE, inp_tab + 0.4, inp_y + 0.4)
    for tab, y, name in ((inn_tab, inn_y, "inn"), (inp_tab, inp_y, "inp")):
        stack(cell, tab, y, "Metal5")
        bus(cell, y, pin_x, tab)
        port(cell, name, tab, y)

    # shield along inp
    bus(cell, inp_shield, 0.55, inp_tab - 0.8)

    # SUPPLY CANCEL
    fa_x = centre + 10.25
    cf_y = fold_bus["fa"] - STACK - XCF_SIDE - 0.3
    device(cell, "cmim", fa_x - XCF_SIDE / 2, cf_y, w=size(XCF_SIDE), l=size(XCF_SIDE))
    # TopMetal1 covers the whole MIM because a plate this small is narrower than TM1.a allows.
    box(cell, "TopMetal1", fa_x - 0.82, cf_y + 0.1, fa_x + 0.82, fold_bus["fa"] + 0.82)
    stack(cell, fa_x, fold_bus["fa"], "TopMetal1")
    box(cell, "Metal5", fa_x - 0.4, cf_y, fa_x + 0.4, cf_y - 1.3)
    stack(cell, fa_x, cf_y - 0.9, "Metal5")
    box(cell, "Metal2", fa_x - 0.15, vss_y, fa_x + 0.15, cf_y - 0.9)

    # SWITCHES BY THE SINK
    small_y = 52.2
    small_x = sink.right + 2.0
    hold_nc = Mos(cell, "nmosHV", small_x, small_y, 1.0, 0.6)
    off_gnc = Mos(cell, "nmosHV", small_x + 2.0, small_y, 1.0, 0.6)
    pass_gnc = Mos(cell, "nmosHV", small_x + 4.0, small_y, 0.5, 0.6)
    pass_gpc = Mos(cell, "nmosHV", small_x + 6.0, small_y, 2.0, 0.6)

    # nc, gnc, vbnc
    box(cell, "Metal1", sink.column(0) - 0.08, nc_y - 0.15, hold_nc.column(0) + 0.08, nc_y + 0.15)
    strap(cell, hold_nc.column(0), nc_y, small_y)
    for switch in (hold_nc, off_gnc):
        drop(cell, switch.column(1), small_y, vss_y)
    for switch in (off_gnc, pass_gnc):
        drop(cell, switch.column(0), small_y, gnc[1])
    bus(cell, gnc[1], gnc[0], pass_gnc.column(0))
    drop(cell, pass_gnc.column(1), small_y, 49.0)
    port(cell, "vbnc", pass_gnc.column(1), 49.0)

    # gate lines
    between = (hold_nc.right + off_gnc.x) / 2
    contact = gate_contact(cell, hold_nc.gates[0], off_gnc.gates[1], hold_nc.top, +1, between)
    strap(cell, contact[0], contact[1], en_n_well, width=0.26)
    via(cell, contact[0], en_n_well)
    for switch, edge, side in ((pass_gnc, pass_gnc.top, +1), (pass_gpc, small_y, -1)):
        contact = gate_contact(cell, *switch.gates, edge, side)
        strap(cell, contact[0], en_mid, contact[1], width=0.26)
        via(cell, contact[0], en_mid)

    # local tie
    tie_x = pass_gpc.right + 1.0
    substrate_tie(cell, tie_x - 0.3, small_y, "0.6u", "2u")
    strap(cell, tie_x, vss_y, small_y + 0.3, width=WIRE)
    via(cell, tie_x, vss_y)

    # gpc and vbpc
    up = Mos(cell, "pmosHV", small_x + 3.0, small_pmos_y, 1.0, 0.5)
    gate_pass = Mos(cell, "pmosHV", small_x + 5.0, small_pmos_y, 2.0, 0.5)
    strap(cell, pass_gpc.column(1), pass_gpc.top, gpc[1])
    via(cell, pass_gpc.column(1), gpc[1])
    for switch in (up, gate_pass):
        drop(cell, switch.column(0), switch.y, gpc[1])
    bus(cell, gpc[1], gpc[0], pass_gpc.column(1))
    vbpc_y = 58.1
    vbpc_x = (gate_pass.column(1) + pass_gpc.column(0)) / 2
    strap(cell, gate_pass.column(1), vbpc_y, gate_pass.y)
    box(cell, "Metal1", gate_pass.column(1) - 0.08, vbpc_y - 0.15, pass_gpc.column(0) + 0.08, vbpc_y + 0.15)
    strap(cell, pass_gpc.column(0), pass_gpc.top, vbpc_y)
    via(cell, vbpc_x, vbpc_y)
    port(cell, "vbpc", vbpc_x, vbpc_y)

    # holds for da and db
    hold_da = Mos(cell, "pmosHV", small_x + 10.0, small_pmos_y, 1.0, 0.5)
    hold_db = Mos(cell, "pmosHV", small_x + 12.5, small_pmos_y, 1.0, 0.5)
    drop(cell, hold_da.column(0), hold_da.y, link_bus["da"])
    drop(cell, hold_db.column(0), hold_db.y, link_bus["db"])
    vdd_bar = 65.8
    vdd_x = small_x + 15.0
    for switch in (up, hold_da, hold_db):
        strap(cell, switch.column(1), switch.top, vdd_bar)
    bus(cell, vdd_bar, up.column(1), vdd_x, "Metal1")
    strap(cell, vdd_x, vdd_bar, vdd_rail[0] + 0.1, width=WIRE)
    for switch, y in ((up, en_well), (hold_da, en_well), (hold_db, en_well), (gate_pass, en_n_well)):
        contact = gate_contact(cell, *switch.gates, switch.top, +1)
        strap(cell, contact[0], contact[1], y, width=0.26)
        via(cell, contact[0], y)

    # hold for fa
    hold_fa = Mos(cell, "pmosHV", fold_cascode.x + 0.13, fold_cascode.top + 1.4, 1.0, 0.5)
    strap(cell, hold_fa.column(0), fold_cascode.top + 0.4, hold_fa.y)
    strap(cell, hold_fa.column(1), hold_fa.top, hold_fa.top + 0.6)
    box(cell, "Metal1", hold_fa.column(1) - 0.08, hold_fa.top + 0.45, cuts[1].column(4) + 0.08, hold_fa.top + 0.75)
    strap(cell, cuts[1].column(4), hold_fa.top + 0.6, cut_y)
    fa_hold_gate = gate_contact(cell, hold_fa.x - 0.6, hold_fa.gates[1], hold_fa.top, +1, hold_fa.x - 0.6)
    strap(cell, fa_hold_gate[0], en_well, fa_hold_gate[1], width=0.26)
    via(cell, fa_hold_gate[0], en_well)

    # en lines and corridor
    en_x = width - 2.0
    bus(cell, en_row, en_start, en_x)
    strap(cell, en_x, en_row, en_mid, width=WIRE)
    for y in (en_row, 20.0, en_mid):
        via(cell, en_x, y)
    port(cell, "en", en_x, 20.0)
    bus(cell, en_mid, pass_gnc.middle, en_x)
    riser_x = small_x + 9.4
    via(cell, riser_x, en_mid)
    strap(cell, riser_x, en_mid, en_well, width=WIRE)
    via(cell, riser_x, en_well)
    bus(cell, en_well, fa_hold_gate[0], hold_db.middle)

    # SWITCHES ON ng
    ng_x = knot
    ig_cut = Mos(cell, "pmosHV", ng_x - 4.0, small_pmos_y, 2.0, 0.5)
    ng_off = Mos(cell, "nmosHV", ng_x - 4.2, 47.8, 1.0, 0.6)
    strap(cell, ng_x, diode_y, 59.2, width=0.26)
    box(cell, "Metal1", ig_cut.column(0) - 0.08, 59.05, ng_x + 0.13, 59.35)
    strap(cell, ig_cut.column(0), 59.2, ig_cut.y)
    box(cell, "Metal1", ng_off.column(0) - 0.08, 49.15, ng_x + 0.13, 49.45)
    strap(cell, ng_off.column(0), ng_off.top, 49.3)
    drop(cell, ng_off.column(1), ng_off.y, vss_y)
    strap(cell, ig_cut.column(1), ig_cut.top, 63.3)
    via(cell, ig_cut.column(1), 63.3)
    port(cell, "ig", ig_cut.column(1), 63.3)

    # en_n strap and port
    en_n_x = ng_x - 4.6
    low = gate_contact(cell, en_n_x, ng_off.gates[1], ng_off.y, -1, en_n_x)
    gate_contact(cell, en_n_x, ig_cut.gates[1], ig_cut.top, +1, en_n_x)
    strap(cell, en_n_x, low[1], en_n_well, width=0.26)
    via(cell, en_n_x, en_n_well)
    via(cell, en_n_x, 53.8)
    port(cell, "en_n", en_n_x, 53.8)
    bus(cell, en_n_well, en_n_x, gate_pass.middle)

    # LINK AND FOLD BUSES
    for net, hold in (("da", hold_da), ("db", hold_db)):
        xs = [seg.column(1) for seg in inputs if "d" + seg.name == net] + [hold.column(0)]
        xs += [part.column(1) for part in pair_cascodes if "d" + part.name == net]
        bus(cell, link_bus[net], min(xs), max(xs))
    fa_xs = [part.column(1) for part in pair_cascodes if part.name == "a"] + [fold_cascode.column(0)]
    bus(cell, fold_bus["fa"], min(fa_xs), max(fa_xs))
    fb_xs = [part.column(1) for part in pair_cascodes if part.name == "b"] + [load.column(1)]
    bus(cell, fold_bus["fb"], min(fb_xs), max(fb_xs))

    # SUPPLY PORTS
    via(cell, 3.0, 0.6, columns=2)
    port(cell, "vss", 3.0, 0.6)
    via(cell, width - 3.0, sum(vdd_rail) / 2, columns=2)
    port(cell, "vdd", width - 3.0, sum(vdd_rail) / 2)

    # thick oxide everywhere
    box(cell, "ThickGateOx", 0, 0, width, height)
    return cell
