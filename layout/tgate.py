from parts import device, gate_contact, port, rect, substrate_tie, via, well_tie

WIDTH = 2.42
HEIGHT = 6.19


def draw(layout):
    cell = layout.create_cell("winc_tgate")

    # DEVICES
    device(cell, "nmosHV", 0.62, 1.20, w="1u", l="0.6u", ng="1")
    device(cell, "pmosHV", 0.62, 3.54, w="1u", l="0.5u", ng="1")
    rect(cell, "ThickGateOx", 0, 0, WIDTH, HEIGHT)
    rect(cell, "NWell", 0, 2.92, WIDTH, HEIGHT)

    # RAILS AND TIES
    rect(cell, "Metal1", 0, 0, WIDTH, 1.02)
    substrate_tie(cell, 0.71, 0.27, "1u")
    rect(cell, "Metal1", 0, 4.72, WIDTH, HEIGHT)
    well_tie(cell, 0.71, 4.97)

    # SIGNAL A ON THE LEFT, B ON THE RIGHT
    rect(cell, "Metal1", 0.69, 1.20, 0.85, 4.54)
    rect(cell, "Metal1", 1.67, 1.20, 1.83, 4.54)
    rect(cell, "Metal1", 1.57, 3.00, 1.73, 4.54)

    # GATES
    on = gate_contact(cell, 0.96, 1.56, 2.20, +1)
    on_n = gate_contact(cell, 0.96, 1.46, 3.54, -1)
    via(cell, *on)
    via(cell, *on_n)
    rect(cell, "Metal2", on[0] - 0.145, on[1] - 0.10, 1.80, on[1] + 0.10)
    rect(cell, "Metal2", 0.60, on_n[1] - 0.10, on_n[0] + 0.145, on_n[1] + 0.10)

    # PORTS
    via(cell, 0.77, 1.70)
    via(cell, 1.70, 4.04)
    via(cell, 0.60, 0.51, columns=2)
    via(cell, 1.80, 5.50, columns=2)
    port(cell, "vss", 0.60, 0.51)
    port(cell, "a", 0.60, 1.70)
    port(cell, "on", 1.80, 2.50)
    port(cell, "on_n", 0.60, 3.30)
    port(cell, "b", 1.80, 4.04)
    port(cell, "vdd", 1.80, 5.50)
    return cell
