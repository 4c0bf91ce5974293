from dataclasses import dataclass

MODES = {  # (gm_sel, cap_sel, cut)
    "normal": (0, 0, 0),
    "gm_monitor": (1, 0, 0),
    "c_monitor": (0, 1, 1),
    "c_reference": (0, 0, 1),
}
LOGIC_EDGE = 1e-9
SOURCE_RESISTANCE = 1e3
CHANNEL_CAPACITANCE = 20e-12
IREF = 9.3e-6
LOAD = 0.10e-12
# On the extracted core the sparse solver's gmin and source stepping fail to find the first operating
# point of some mismatch samples, and KLU finds it. Decks that run .noise keep the sparse solver.
KLU = ".options klu\n"


def pwl(points):
    """A PWL source from (time, value) pairs. A plain number gives a DC source."""
    if isinstance(points, (int, float)):
        return f"dc {points:.9g}"
    times = [time for time, _ in points]
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise ValueError("PWL times must rise")
    return "pwl(" + " ".join(f"{time:.9g} {value:.9g}" for time, value in points) + ")"


def steps(levels, edge):
    """(time, level) changes as PWL points with finite edges. The first entry is the level from time 0."""
    (start, first), *changes = levels
    if start != 0:
        raise ValueError("the first level must hold from time 0")
    points, level = [(0.0, first)], first
    for time, value in changes:
        if value == level:
            continue
        if time <= points[-1][0]:
            raise ValueError("level changes must be at least one edge apart")
        points += [(time, level), (time + edge, value)]
        level = value
    return points


def logic(schedule, vddl):
    """PWL points of gm_sel, cap_sel and cut from a mode, or from (time, mode) changes."""
    if isinstance(schedule, str):
        schedule = [(0.0, schedule)]
    lines = []
    for index, name in enumerate(("gm_sel", "cap_sel", "cut")):
        levels = [(time, MODES[mode][index] * vddl) for time, mode in schedule]
        lines.append(levels[0][1] if len(levels) == 1 else steps(levels, LOGIC_EDGE))
    return lines


@dataclass
class Channel:
    """The tester channel on TGM: a voltage forced through a switch, and a forced current."""
    voltage: object = None  # volts or PWL points; None holds VCM
    connected: object = True  # bool, or (time, bool) changes
    current: object = 0.0  # amperes into the pad, or PWL points


def fixture(vdd, vddl, mode="normal", vc=2.0, signal=None, channel=None, load=LOAD):
    """The bench around winc_core. Supplies come from the corner's {vdd} and {vddl}."""
    vcm = vdd / 2
    channel = channel or Channel()
    signal = signal or f"dc {vcm:.9g}"
    voltage = vcm if channel.voltage is None else channel.voltage
    if isinstance(channel.connected, bool):
        # A fixed connection is a resistor, because ngspice 45 takes every S element as open in AC.
        resistance = 1 if channel.connected else 1e12
        tester = [f"Rforce channel force {resistance:g}"]
    else:
        connect = steps([(time, float(state)) for time, state in channel.connected], LOGIC_EDGE)
        tester = ["Sforce channel force connect 0 tester_switch",
                  f"Vconnect connect 0 {pwl(connect)}",
                  ".model tester_switch sw vt=0.5 vh=0.1 ron=1 roff=1e12"]
    gm_sel, cap_sel, cut = logic(mode, vddl)
    lines = [
        "* SUPPLIES AND REFERENCES",
        "Vsupply vdd 0 dc {vdd} ac 0",
        "Vlogic vddl 0 dc {vddl}",
        # VCM and IREF carry no supply ripple, so supply rejection is that of the core alone.
        "Vcm vcm 0 dc {vdd/2}",
        f"Iref vdd iref dc {IREF:.9g}",
        f"Vtune vc 0 {pwl(vc)}",
        "",
        "* INPUT THROUGH THE SOURCE RESISTANCE",
        f"Vsignal signal 0 {signal}",
        f"Rsource signal vin {SOURCE_RESISTANCE:.9g}",
        "",
        "* MODE LINES",
        f"Vgm_sel gm_sel 0 {pwl(gm_sel)}",
        f"Vcap_sel cap_sel 0 {pwl(cap_sel)}",
        f"Vcut cut 0 {pwl(cut)}",
        "",
        "* CORE AND LOAD",
        "Xcore vdd 0 vddl vin vout vcm vc iref tgm gm_sel cap_sel cut winc_core",
        f"Cload vout 0 {load:.9g}",
        "",
        "* TGM PAD AND TESTER CHANNEL",
        # The kit's IO cells tie resistor bodies to a global substrate node, which floats unless tied.
        ".global sub!",
        "Rsubstrate sub! 0 1m",
        "Xpad 0 vddl 0 vdd channel tgm sg13g2_IOPadAnalog",
        f"Cchannel channel 0 {CHANNEL_CAPACITANCE:.9g}",
        f"Vforce force 0 {pwl(voltage)}",
        *tester,
        f"Iforce 0 channel {pwl(channel.current)}",
    ]
    return "\n".join(lines) + "\n"
