from parts import device, gate_contact, port, rect, substrate_tie, via, well_tie

WIDTH = 41.92
HEIGHT = 6.75
LOW = (2.57, 7.13)  # x span of the thin-oxide notch, open at the bottom edge


def draw(layout):
    cell = layout.create_cell("winc_lshift")

    def m1(x1, y1, x2, y2):
        rect(cell, "Metal1", x1, y1, x2, y2)

    def m2(x1, y1, x2, y2):
        rect(cell, "Metal2", x1, y1, x2, y2)

    # WELLS AND OXIDE
    rect(cell, "ThickGateOx", 0, 0, LOW[0], HEIGHT)
    rect(cell, "ThickGateOx", LOW[1], 0, WIDTH, HEIGHT)
    rect(cell, "ThickGateOx", LOW[0], 2.04, LOW[1], HEIGHT)
    rect(cell, "NWell", 3.96, 0.85, 7.10, 2.01)  # vddl
    rect(cell, "NWell", 9.54, 2.88, WIDTH, HEIGHT)
    rect(cell, "NWell", 0, 4.18, WIDTH, HEIGHT)
    rect(cell, "pSD", 0.44, 4.40, 41.48, 5.50)  # one implant over the PMOS rows, as pSD.b merges closer ones
    rect(cell, "pSD", 9.98, 3.10, 41.48, 5.50)

    # RAILS AND TIES
    m1(0, 0, WIDTH, 1.02)
    m1(0, 5.28, WIDTH, HEIGHT)
    for x in (1.0, 10.5, 20.0, 29.5, 39.0):
        substrate_tie(cell, x, 0.27, "1u")
    for x in (2.0, 13.0, 24.0, 35.0):
        well_tie(cell, x, 5.53)

    # NMOS ROW
    device(cell, "nmosHV", 0.62, 1.20, w="1u", l="1u", ng="1")  # xmnd
    device(cell, "nmos", 2.84, 1.20, w="0.5u", l="0.13u", ng="1")  # xmnl
    device(cell, "nmosHV", 8.10, 1.20, w="0.3u", l="0.6u", ng="1")  # xmnr
    device(cell, "nmosHV", 10.05, 1.20, w="4u", l="0.45u", ng="4")  # xmn2
    device(cell, "nmosHV", 14.30, 1.20, w="4u", l="0.45u", ng="4")  # xmn1
    device(cell, "nmosHV", 18.50, 1.20, w="1u", l="0.6u", ng="1")  # xmnb
    device(cell, "nmosHV", 22.82, 1.20, w="0.3u", l="0.6u", ng="1")  # xmnm
    device(cell, "nmosHV", 24.50, 1.20, w="1u", l="0.6u", ng="1")  # xmno
    for x in (2.07, 2.91, 8.17, 10.12, 11.78, 13.44, 14.37, 16.03, 17.69, 18.57, 22.89, 24.57):
        m1(x, 0.90, x + 0.16, 1.30)

    # VDDL DOMAIN
    device(cell, "pmos", 4.27, 1.20, w="1u", l="0.13u", ng="2")  # xmpl
    well_tie(cell, 5.86, 1.09)
    m1(4.34, 1.20, 4.50, 2.64)
    m1(5.36, 1.20, 5.52, 2.64)
    m1(4.34, 2.48, 5.52, 2.64)
    m1(5.36, 1.26, 5.94, 1.52)

    # PMOS ROW
    device(cell, "pmosHV", 10.16, 3.50, w="0.3u", l="2u", ng="1")  # xmp2
    device(cell, "pmosHV", 15.13, 3.50, w="0.3u", l="2u", ng="1")  # xmp1
    device(cell, "pmosHV", 18.55, 3.50, w="2u", l="0.5u", ng="4")  # xmpb
    device(cell, "pmosHV", 22.87, 3.50, w="0.6u", l="0.5u", ng="1")  # xmpm
    device(cell, "pmosHV", 24.55, 3.50, w="2u", l="0.5u", ng="4")  # xmpo
    device(cell, "pmosHV", 30.62, 3.50, w="0.3u", l="10u", ng="1")  # xmpk
    device(cell, "pmosHV", 0.62, 4.80, w="0.3u", l="40u", ng="1")  # xmpd
    for x, bottom in ((10.23, 3.80), (17.58, 3.80), (18.62, 4.00), (20.38, 4.00), (22.14, 4.00),
                      (22.94, 4.10), (24.62, 4.00), (26.38, 4.00), (28.14, 4.00), (30.69, 3.80)):
        m1(x, bottom - 0.10, x + 0.16, 5.40)

    # VDDL_OFF: XMND AND XMPD DRAINS, XMNR GATE, MIM BOTTOM PLATE
    m1(0.69, 1.20, 0.85, 5.10)
    m1(0.69, 4.85, 8.87, 5.05)
    gate_contact(cell, 8.44, 9.04, 1.50, +1)  # xmnr
    m1(8.61, 1.70, 8.87, 5.05)

    # VDDL: XMND AND XMPD GATES, XMPL SOURCES
    vddl_low = gate_contact(cell, 0.96, 1.96, 2.20, +1)  # xmnd
    vddl_high = gate_contact(cell, 1.16, 1.76, 4.80, -1)  # xmpd
    via(cell, *vddl_low)
    via(cell, *vddl_high)
    via(cell, 5.44, 2.56)
    m2(1.315, 2.43, 5.585, 2.66)
    m2(1.36, 2.43, 1.56, 4.57)

    # IN: XMNL, XMPL AND XMN1 GATES
    gate_contact(cell, 3.18, 3.31, 1.70, +1)  # xmnl
    gate_contact(cell, 4.61, 5.25, 1.70, +1)  # xmpl
    gate_contact(cell, 13.75, 17.58, 2.20, +1, at=14.00)  # xmn1
    via(cell, 3.245, 2.03)
    via(cell, 4.93, 2.03)
    via(cell, 14.00, 2.53)
    m2(3.10, 1.93, 6.20, 2.13)
    m2(6.00, 1.93, 6.20, 3.22)
    m2(6.00, 3.02, 14.10, 3.22)
    m2(13.90, 2.43, 14.10, 3.22)

    # IN_N: XMNL AND XMPL DRAINS, XMN2 GATE
    gate_contact(cell, 9.50, 13.33, 2.20, +1, at=9.75)  # xmn2
    via(cell, 3.50, 1.45)
    via(cell, 4.93, 1.45)
    via(cell, 9.75, 1.45)
    m2(3.355, 1.35, 9.895, 1.55)
    m1(9.62, 1.45, 9.88, 2.76)

    # LATCH
    m1(9.15, 1.50, 9.31, 1.985)  # xmnr drain
    m1(12.61, 2.20, 12.77, 3.50)  # xmn2 to xmp2
    via(cell, 9.23, 1.88)
    via(cell, 11.03, 1.88)
    via(cell, 12.69, 1.88)
    m2(9.085, 1.78, 16.60, 1.98)
    xmp1_gate = gate_contact(cell, 16.20, 16.80, 3.80, +1)
    via(cell, *xmp1_gate)
    m2(16.40, 1.78, 16.60, 4.23)
    m2(16.40, 2.48, 23.605, 2.68)
    via(cell, 19.14, 2.58)
    via(cell, 23.46, 2.58)

    # LATCH_N
    m1(15.20, 2.20, 15.36, 4.36)  # xmn1 to xmp1
    via(cell, 15.28, 1.45)
    via(cell, 16.94, 1.45)
    m2(15.135, 1.35, 17.085, 1.55)
    gate_contact(cell, 11.30, 11.90, 3.80, +1)  # xmp2
    m1(11.47, 4.00, 15.36, 4.36)

    # OUTPUT INVERTERS
    for gate, drain, low, high in ((19.14, 19.50, 2.40, 4.00), (23.46, 23.82, 1.70, 4.10), (25.14, 25.50, 2.40, 4.00)):
        m1(gate - 0.13, low, gate + 0.13, 3.30)
        m1(drain, 1.20, drain + 0.21, high)
    for drain in (19.50, 25.50):  # second drain of the four-finger PMOS
        m1(drain, 3.00, drain + 1.92, 3.20)
        m1(drain + 1.76, 3.00, drain + 1.92, 3.60)
    gate_contact(cell, 18.84, 19.44, 2.20, +1)  # xmnb
    gate_contact(cell, 18.89, 22.03, 3.50, -1, at=19.14)  # xmpb
    gate_contact(cell, 23.16, 23.76, 1.50, +1)  # xmnm
    gate_contact(cell, 23.21, 23.71, 3.50, -1)  # xmpm
    gate_contact(cell, 24.84, 25.44, 2.20, +1)  # xmno
    gate_contact(cell, 24.89, 28.03, 3.50, -1, at=25.14)  # xmpo
    m1(23.82, 2.50, 25.27, 2.70)  # mid

    # KNEE
    gate_contact(cell, 40.10, 40.70, 3.80, +1)  # xmpk
    m1(40.27, 4.00, 41.23, 4.36)
    m1(41.07, 3.50, 41.23, 5.10)

    # MIM, TOP PLATE TO VDD, BOTTOM PLATE TO VDDL_OFF
    device(cell, "cmim", 1.20, 2.15, w="4u", l="4u")  # xcd
    via(cell, 6.80, 5.72, "Metal1", "TopMetal1")
    rect(cell, "TopMetal1", 3.00, 4.90, 6.80, 6.54)
    via(cell, 0.85, 4.40, "Metal1", "Metal5")
    # The kit's stack leaves Metal2 to Metal4 under the 0.144 um2 minimum area, so each gets a patch
    for layer in ("Metal2", "Metal3", "Metal4"):
        rect(cell, layer, 6.61, 5.53, 6.99, 5.91)
        rect(cell, layer, 0.66, 4.21, 1.04, 4.59)

    # PORTS
    via(cell, 19.60, 1.88)
    m2(19.455, 1.78, 29.50, 1.98)
    via(cell, 25.61, 3.12)
    m2(25.465, 3.02, 29.50, 3.22)
    via(cell, 32.00, 0.51, columns=2)
    via(cell, 32.00, 6.00, columns=2)
    port(cell, "in", 7.30, 3.12)
    port(cell, "out", 29.50, 3.12)
    port(cell, "out_n", 29.50, 1.88)
    port(cell, "vddl", 1.46, 3.50)
    port(cell, "vdd", 32.00, 6.00)
    port(cell, "vss", 32.00, 0.51)
    return cell
