import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from winc import ngspice, tester

FREQUENCY = 1e6  # Hz, where the admittances are read
LOW = 10.0  # Hz, where the conductances are read
OMEGA = 2 * math.pi * FREQUENCY
GM_DESIGN = 6.2e-6  # A/V, where the admittances and the large-signal transfer are taken
PORTS = ("inp", "inn", "out")
SWING = 0.9  # V about VCM, large-signal transfer
SWING_STEP = 0.05
CHARGE_AXIS = np.round(np.linspace(-0.9, 0.9, 13), 9)  # V about VCM
NOISE_BAND = (1e3, 10e6)
OTA = "winc_ota_drawn"


class BlockError(RuntimeError):
    pass


def _finite(name, values):
    array = np.asarray(values)
    if array.size == 0 or not np.all(np.isfinite(array)):
        raise BlockError(f"{name} is empty or not finite")
    return array


def _temperature(temp):
    return "" if temp is None else f".temp {temp:g}\n"


def _bias(vdd, vc):
    """winc_bias from the bench reference, as in the filter. The spare tuning currents sink at the DUT's Ig level."""
    return "\n".join([
        "vdd vdd 0 {vdd}",
        f"iiref vdd iref {9.3e-6:.9g}",
        f"vvc vc 0 dc {vc:.9g}",
        "xbias vdd 0 iref vc vbt vbg vbnc vbp vbpc ig1 ig2 ig3 ig4 ig5 winc_bias",
        "eig igf 0 ig1 0 1",
        "rig igf igs 1m",
        "cig igs 0 1",
        *[f"vig{k} ig{k} igs 0" for k in range(2, 6)],
    ]) + "\n"


def _ota_fixture(vdd, vc):
    """The OTA with every port held at VCM by a source, so port currents are read through the sources."""
    vcm = vdd / 2
    return _bias(vdd, vc) + "\n".join([
        "ven en 0 {vdd}",
        "venn en_n 0 0",
        f"vp inp 0 dc {vcm:.9g} ac 0",
        f"vn inn 0 dc {vcm:.9g} ac 0",
        f"vo out 0 dc {vcm:.9g} ac 0",
        f"xdut vdd 0 inp inn out en en_n ig1 vbt vbg vbnc vbp vbpc {OTA}",
        # current out of the OTA into vo, as a voltage for .noise
        "hsense sense 0 vo 1",
    ]) + "\n"


# OTA: GM AGAINST VC

@dataclass
class GmCurve:
    vc: np.ndarray
    gm: np.ndarray  # A/V, from inp with inn at VCM, as the tester reads it

    def at(self, vc):
        if not self.vc[0] <= vc <= self.vc[-1]:
            raise BlockError(f"VC = {vc:.3f} V is outside the characterised {self.vc[0]:.2f} to {self.vc[-1]:.2f} V")
        return float(np.interp(vc, self.vc, self.gm))

    def vc_for(self, gm):
        """Lowest VC at which Gm reaches gm, between grid points."""
        above = np.nonzero(self.gm >= gm)[0]
        if above.size == 0 or above[0] == 0:
            raise BlockError(f"Gm = {gm:.4g} A/V is not bracketed by the characterised sweep")
        k = above[0]
        return float(self.vc[k - 1] + (gm - self.gm[k - 1]) * (self.vc[k] - self.vc[k - 1]) / (self.gm[k] - self.gm[k - 1]))


def ota_gm_curve(setup, folder, temp=None):
    """Gm from inp at each VC of the tester's grid, inp stepped by +-50 mV about VCM."""
    vcm = setup.vdd / 2
    grid = tester.vc_grid(setup.vdd)
    body = _ota_fixture(setup.vdd, grid[0]) + _temperature(temp)
    step = tester.GM_STEP
    control = "\n".join([
        f"dc vp {vcm - step:.9g} {vcm + step:.9g} {2 * step:.9g} vvc {grid[0]:.9g} {grid[-1]:.9g} {tester.GRID_STEP:.9g}",
        "write gm.raw i(vo)",
    ])
    table = ngspice.run(ngspice.deck(setup, "winc OTA block: Gm against VC", body, control), folder, ["gm"]).table("gm")
    current = _finite("OTA output current", table["i(vo)"].real)
    if current.size != 2 * grid.size:
        raise BlockError(f"the Gm sweep gave {current.size} points for {grid.size} VC values")
    pairs = current.reshape(grid.size, 2)
    return GmCurve(grid.copy(), (pairs[:, 1] - pairs[:, 0]) / (2 * step))


# OTA: SMALL AND LARGE SIGNAL AT ONE VC

@dataclass
class OtaPoint:
    vc: float
    gm: float               # A/V from inp at this VC, DC
    y: np.ndarray           # 3 x 3 admittance at FREQUENCY, current into each port of PORTS
    y_low: np.ndarray       # the same at LOW, for the conductances
    y_cut: np.ndarray       # the same with the bias cut
    offset: float           # A out of the output at rest, inputs and output at VCM
    swing: np.ndarray       # V about VCM, axes of the transfer table
    transfer: np.ndarray    # A out of the output, [inp, inn], output at VCM
    output: np.ndarray      # A out of the output against the output voltage, inputs at VCM
    noise_frequency: np.ndarray
    noise: np.ndarray       # A/sqrt(Hz), output current noise with the output held
    charge_swing: np.ndarray = None  # V about VCM, axes of the trans-capacitance tables
    trans_plus: np.ndarray = None  # F, current into the output per dV/dt of inp, [inp, inn], at FREQUENCY
    trans_minus: np.ndarray = None  # F, the same for inn


def _trans_capacitance(vcm, axis):
    """Control lines that read the output's trans-capacitance from each input over a grid of input levels."""
    lines = []
    for i, plus in enumerate(axis):
        for j, minus in enumerate(axis):
            lines += [f"alter vp dc = {vcm + plus:.9g}", f"alter vn dc = {vcm + minus:.9g}"]
            for port in "pn":
                lines += [f"alter @v{port}[acmag] = 1", f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}",
                          "let trans = -imag(i(vo))", f"echo trans {port} {i} {j} $&trans", f"alter @v{port}[acmag] = 0"]
    return lines + [f"alter vp dc = {vcm:.9g}", f"alter vn dc = {vcm:.9g}"]


def _admittance_runs(prefix, ports):
    """Control lines that drive each port alone with a unit AC source at FREQUENCY and write the currents of all
    the ports to PREFIX_PORT.raw, one column of the admittance each."""
    currents = " ".join(f"i(v{port})" for port in ports)
    lines = []
    for port in ports:
        lines += [f"alter @v{port}[acmag] = 1", f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}",
                  f"write {prefix}_{port}.raw {currents}", f"alter @v{port}[acmag] = 0"]
    return lines


def ota_point(setup, folder, vc, temp=None, trans=False):
    """Admittances at 1 MHz, biased and cut, rest current, large-signal transfer and output noise.

    With trans, also the trans-capacitance tables that the model's tones need, which take 338 AC runs.
    """
    body = _ota_fixture(setup.vdd, vc) + _temperature(temp)
    vcm = setup.vdd / 2
    low, high = vcm - SWING, vcm + SWING
    control = ["op", "write rest.raw i(vo)"]
    for port in ("p", "n", "o"):
        control += [f"alter @v{port}[acmag] = 1", f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}",
                    f"write y_{port}.raw i(vp) i(vn) i(vo)", f"ac lin 1 {LOW:g} {LOW:g}",
                    f"write low_{port}.raw i(vp) i(vn) i(vo)", f"alter @v{port}[acmag] = 0"]
    control += [f"dc vp {low:.9g} {high:.9g} {SWING_STEP:g} vn {low:.9g} {high:.9g} {SWING_STEP:g}",
                "write transfer.raw i(vo)",
                f"dc vo {low:.9g} {high:.9g} {SWING_STEP:g}", "write output.raw i(vo)",
                f"noise v(sense) vp dec 20 {NOISE_BAND[0]:g} {NOISE_BAND[1]:g}", "setplot previous",
                "write noise.raw onoise_spectrum",
                # The trim's cancellation of the excess phase holds at rest only, so the OTA's
                # trans-capacitance moves with the differential input and gives even harmonics.
                *(_trans_capacitance(vcm, CHARGE_AXIS) if trans else []),
                # bias cut: the cut OTAs float their outputs during the capacitance monitor
                "alter ven dc = 0", f"alter venn dc = {setup.vdd:.9g}", "op"]
    control += _admittance_runs("cut", "pno")
    outputs = ["rest", "transfer", "output", "noise"] + [f"{kind}_{port}" for kind in ("y", "low", "cut")
                                                         for port in "pno"]
    run = ngspice.run(ngspice.deck(setup, "winc OTA block: admittance, transfer and noise", body, "\n".join(control)),
                      folder, outputs)

    def admittance(kind):
        columns = []
        for port in "pno":
            table = run.table(f"{kind}_{port}")
            # current into the port is minus the current through its source
            columns.append([-complex(table[f"i(v{name})"][0]) for name in "pno"])
        return _finite(f"{kind} admittance", np.array(columns).T)

    axis = np.round(np.arange(low, high + SWING_STEP / 2, SWING_STEP) - vcm, 9)
    transfer = _finite("large-signal transfer", run.table("transfer")["i(vo)"].real)
    if transfer.size != axis.size ** 2:
        raise BlockError(f"the transfer table has {transfer.size} points for a {axis.size} x {axis.size} grid")
    output = _finite("output current sweep", run.table("output")["i(vo)"].real)
    if output.size != axis.size:
        raise BlockError("the output sweep has the wrong length")
    noise = run.table("noise")
    y = admittance("y")
    centre = axis.size // 2
    tables = {"p": np.full((CHARGE_AXIS.size,) * 2, np.nan), "n": np.full((CHARGE_AXIS.size,) * 2, np.nan)}
    for port, i, j, value in re.findall(r"^trans ([pn]) (\d+) (\d+) (\S+)\s*$", run.log, re.MULTILINE):
        tables[port][int(i), int(j)] = float(value) / OMEGA
    table = transfer.reshape(axis.size, axis.size).T  # ngspice steps the first source fastest
    return OtaPoint(
        vc=vc,
        gm=float((table[centre + 1, centre] - table[centre - 1, centre]) / (2 * SWING_STEP)),
        y=y,
        y_low=admittance("low"),
        y_cut=admittance("cut"),
        offset=float(_finite("rest current", run.table("rest")["i(vo)"].real)[0]),
        swing=axis,
        transfer=table,
        output=output,
        noise_frequency=_finite("noise frequency", noise["frequency"].real),
        noise=_finite("noise density", noise["onoise_spectrum"].real),
        charge_swing=CHARGE_AXIS.copy() if trans else None,
        trans_plus=_finite("trans-capacitance from inp", tables["p"]) if trans else None,
        trans_minus=_finite("trans-capacitance from inn", tables["n"]) if trans else None,
    )


@dataclass
class OtaSample:
    gm_plus: float   # A/V from inp, inn at VCM
    gm_minus: float  # A/V from inn, inp at VCM
    offset: float    # A out of the output at rest


def ota_group(setup, folder, vc, temp=None):
    """Five drawn OTAs on one winc_bias, each on its own Ig copy, as in the filter: the figures mismatch moves.

    The OTAs share the bias lines, so a mismatch in the bias moves all five together, as it does in the
    ladder. Every port is held at VCM.
    """
    vcm, step = setup.vdd / 2, tester.GM_STEP
    count = 5
    lines = ["vdd vdd 0 {vdd}", f"iiref vdd iref {9.3e-6:.9g}", f"vvc vc 0 dc {vc:.9g}",
             "xbias vdd 0 iref vc vbt vbg vbnc vbp vbpc ig1 ig2 ig3 ig4 ig5 winc_bias",
             "ven en 0 {vdd}", "venn en_n 0 0"]
    for k in range(1, count + 1):
        lines += [f"vp{k} inp{k} 0 dc {vcm:.9g}", f"vn{k} inn{k} 0 dc {vcm:.9g}", f"vo{k} out{k} 0 dc {vcm:.9g}",
                  f"x{k} vdd 0 inp{k} inn{k} out{k} en en_n ig{k} vbt vbg vbnc vbp vbpc {OTA}"]
    # The sparse solver's gmin and source stepping miss the first operating point of some mismatch
    # samples, where KLU finds it. This deck runs no .noise.
    body = "\n".join(lines) + "\n" + _temperature(temp) + ".options klu\n"
    outputs = " ".join(f"i(vo{k})" for k in range(1, count + 1))
    control = ["op", f"write rest.raw {outputs}"]
    for k in range(1, count + 1):
        control += [f"dc vp{k} {vcm - step:.9g} {vcm + step:.9g} {2 * step:.9g}", f"write plus{k}.raw i(vo{k})",
                    f"dc vn{k} {vcm - step:.9g} {vcm + step:.9g} {2 * step:.9g}", f"write minus{k}.raw i(vo{k})"]
    run = ngspice.run(ngspice.deck(setup, "winc OTA group on one bias: mismatch figures", body, "\n".join(control)),
                      folder, ["rest"] + [f"{kind}{k}" for k in range(1, count + 1) for kind in ("plus", "minus")])
    rest = run.table("rest")
    samples = []
    for k in range(1, count + 1):
        plus = _finite("Gm sweep from inp", run.table(f"plus{k}")[f"i(vo{k})"].real)
        minus = _finite("Gm sweep from inn", run.table(f"minus{k}")[f"i(vo{k})"].real)
        if plus.size != 2 or minus.size != 2:
            raise BlockError("a Gm sweep of the OTA group has the wrong length")
        samples.append(OtaSample((plus[1] - plus[0]) / (2 * step), (minus[0] - minus[1]) / (2 * step),
                                 float(_finite("rest current", rest[f"i(vo{k})"].real)[0])))
    return samples


# SWITCH, PAD AND MIM

@dataclass
class TwoPort:
    y: np.ndarray  # 2 x 2 admittance at FREQUENCY, current into each port


def _two_port(run, prefix, names):
    columns = []
    for port in names:
        table = run.table(f"{prefix}_{port}")
        columns.append([-complex(table[f"i(v{name})"][0]) for name in names])
    return TwoPort(_finite(f"{prefix} admittance", np.array(columns).T))


def switch(setup, folder, temp=None):
    """winc_tgate at VCM on both sides, on and off: admittances at 1 MHz."""
    vcm = setup.vdd / 2
    body = "\n".join([
        "vdd vdd 0 {vdd}",
        "von on 0 {vdd}",
        "voff off 0 0",
        f"va a 0 dc {vcm:.9g} ac 0",
        f"vb b 0 dc {vcm:.9g} ac 0",
        "xs a b on off vdd 0 winc_tgate",
    ]) + "\n" + _temperature(temp)
    control = ["op"]
    for state in ("on", "off"):
        if state == "off":
            control += ["alter von dc = 0", f"alter voff dc = {setup.vdd:.9g}", "op"]
        control += _admittance_runs(state, "ab")
    run = ngspice.run(ngspice.deck(setup, "winc switch block", body, "\n".join(control)), folder,
                      [f"{state}_{port}" for state in ("on", "off") for port in "ab"])
    return _two_port(run, "on", "ab"), _two_port(run, "off", "ab")


def pad(setup, folder, temp=None):
    """The kit's analog pad cell as the fixture places it: core side padres, tester side pad."""
    vcm = setup.vdd / 2
    body = "\n".join([
        "vdd vdd 0 {vdd}",
        "vddl vddl 0 {vddl}",
        ".global sub!",
        "rsubstrate sub! 0 1m",
        f"va padres 0 dc {vcm:.9g} ac 0",
        f"vb pad 0 dc {vcm:.9g} ac 0",
        "xpad 0 vddl 0 vdd pad padres sg13g2_IOPadAnalog",
    ]) + "\n" + _temperature(temp)
    control = ["op"] + _admittance_runs("pad", "ab")
    run = ngspice.run(ngspice.deck(setup, "winc pad block", body, "\n".join(control)), folder,
                      ["pad_a", "pad_b"])
    return _two_port(run, "pad", "ab")


def mim(setup, folder, sizes, temp=None):
    """Capacitance of one cap_cmim of each (width, length) in um, top plate driven, bottom at ground."""
    lines = []
    for index, (width, length) in enumerate(sizes):
        lines += [f"v{index} t{index} 0 dc 0 ac 1", f"x{index} t{index} 0 cap_cmim w={width:g}u l={length:g}u"]
    body = "\n".join(lines) + "\n" + _temperature(temp)
    currents = " ".join(f"i(v{index})" for index in range(len(sizes)))
    control = f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}\nwrite mim.raw {currents}"
    table = ngspice.run(ngspice.deck(setup, "winc MIM block", body, control), folder, ["mim"]).table("mim")
    values = {}
    for index, size in enumerate(sizes):
        values[size] = float(_finite("MIM current", -table[f"i(v{index})"][0].imag)) / OMEGA
    return values


def mim_arrays(setup, folder, arrays, temp=None):
    """Capacitance of whole arrays, each a list of (width, length) units in parallel, so mismatch is drawn per unit."""
    lines, names = [], sorted(arrays)
    for index, name in enumerate(names):
        lines.append(f"v{index} t{index} 0 dc 0 ac 1")
        lines += [f"x{index}_{unit} t{index} 0 cap_cmim w={width:g}u l={length:g}u"
                  for unit, (width, length) in enumerate(arrays[name])]
    body = "\n".join(lines) + "\n" + _temperature(temp)
    currents = " ".join(f"i(v{index})" for index in range(len(names)))
    control = f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}\nwrite arrays.raw {currents}"
    table = ngspice.run(ngspice.deck(setup, "winc MIM arrays", body, control), folder, ["arrays"]).table("arrays")
    return {name: float(_finite("array current", -table[f"i(v{index})"][0].imag)) / OMEGA
            for index, name in enumerate(names)}


# EXTRACTED NETLISTS

VALUE = re.compile(r"^([-+0-9.eE]+)([a-zA-Z]*)$")
SCALE = {"": 1.0, "f": 1e-15, "a": 1e-18, "p": 1e-12, "n": 1e-9, "u": 1e-6}


def _number(text):
    match = VALUE.match(text)
    if not match or match[2].lower() not in SCALE:
        raise BlockError(f"cannot read the value {text!r}")
    return float(match[1]) * SCALE[match[2].lower()]


def _netlist_text(path, depth=0):
    """A netlist with its .include files in place, as the runs outside signoff write them."""
    text = Path(path).read_text()
    if depth > 2:
        return text
    parts = []
    for line in text.splitlines():
        words = line.split(maxsplit=1)
        if words and words[0].lower() == ".include":
            parts.append(_netlist_text(words[1].strip().strip('"'), depth + 1))
        else:
            parts.append(line)
    return "\n".join(parts) + "\n"


def subcircuit(netlist, name):
    """Element lines of one subcircuit, continuation lines joined."""
    text = _netlist_text(netlist)
    match = re.search(rf"(?ims)^\.subckt\s+{name}\s+([^\n]*)\n(.*?)^\.ends", text)
    if not match:
        raise BlockError(f"no subcircuit {name} in {netlist}")
    lines = []
    for line in match[2].splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.startswith("*"):
            lines.append(line)
    return match[1].split(), lines


@dataclass
class Parasitics:
    wires: list    # (net, net, farad), the extraction's wiring capacitors
    mims: list     # (top, bottom, width um, length um)
    devices: list  # (name, nets) of every MOS


def parasitics(netlist, name):
    ports, lines = subcircuit(netlist, name)
    wires, mims, devices = [], [], []
    for line in lines:
        words = line.split()
        head = words[0].lower()
        if head.startswith("c"):
            wires.append((words[1].lower(), words[2].lower(), _number(words[3])))
        elif head.startswith("x") and "cap_cmim" in (word.lower() for word in words):
            sizes = dict(word.lower().split("=") for word in words if "=" in word)
            mims.append((words[1].lower(), words[2].lower(), _number(sizes["w"]) * 1e6, _number(sizes["l"]) * 1e6))
        elif head.startswith("x") and any(word.lower().startswith("sg13_hv_") for word in words):
            devices.append((words[0], [word.lower() for word in words[1:5]]))
    if not wires:
        raise BlockError(f"{name} in {netlist} holds no wiring capacitor: it is not an extraction")
    return Parasitics(wires, mims, devices)
