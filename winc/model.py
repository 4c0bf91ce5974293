"""State-space model of the winc ladder.

Node voltages are taken about VCM and each OTA sources Gm (v+ - v-) into its output. With the ideal
blocks the ladder reads

    C1 dV1/dt = Gm1 (Vin - V1) - Gm3 V2
    C2 dV2/dt = Gm2 (V1 - V3)
    C3 dV3/dt = Gm4 V2 - Gm5 V3

that is C dV/dt = -G V + B Vin. The model keeps that form and fills C and G from block benches at the
corner in hand: each OTA is its measured 3 x 3 admittance at 1 MHz (Gm from each input, output
conductance, input, output and trans-capacitance, the last of which carries its excess phase) with its
Gm following the measured Gm(VC); each switch and the TGM pad are their measured 2-ports; the node
capacitors are the MIM block's values for the units found in the extracted core; and the wiring is the
extraction's own capacitors, less those of the drawn OTA that its admittance already holds.
"""
import math
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from scipy.integrate import solve_ivp
from scipy.interpolate import RectBivariateSpline, make_interp_spline

from winc import blocks, fixture, measure, tester

# Unknown node voltages. vin is the source; VCM, the supplies, the bias lines and the tester channel are
# AC ground.
NODES = ("n1", "o1", "n2", "n3", "tgm")
INPUT = "vin"
CORE_NETS = {"n1": "n1", "o1": "o1", "n2": "n2", "vout": "n3", "tgm": "tgm", "vin": "vin"}

LADDER = {  # (+ input, - input, output), as in winc_core
    "ota1": ("vin", "n1", "o1"),
    "ota2": ("n1", "n3", "n2"),
    "ota3": ("vcm", "n2", "n1"),
    "ota4": ("n2", "vcm", "n3"),
    "ota5": ("vcm", "n3", "n3"),
}
SWITCHES = {"s1": ("o1", "n1"), "s2": ("o1", "tgm"), "s3g": ("tgm", "n1"), "s3c": ("tgm", "n1")}
MODES = {  # switches on, OTAs cut
    "normal": ({"s1"}, set()),
    "gm_monitor": ({"s2", "s3g"}, set()),
    "c_monitor": ({"s1", "s3c"}, {"ota1", "ota3"}),
    "c_reference": ({"s1"}, {"ota1", "ota3"}),
}
LOAD = fixture.LOAD
OMEGA = blocks.OMEGA


class ModelError(RuntimeError):
    pass


@dataclass
class Parameters:
    """Everything the model takes from the block benches and the extraction at one corner and temperature."""
    vdd: float
    gm_curve: blocks.GmCurve
    ota: blocks.OtaPoint
    switch_on: blocks.TwoPort
    switch_off: blocks.TwoPort
    pad: blocks.TwoPort
    mim: dict                # (width, length) in um: farad
    core: blocks.Parasitics  # extracted winc_core
    ota_wires: list          # wiring capacitors of the drawn OTA alone
    load: float = LOAD


@dataclass
class Variation:
    """One part's departure from the block benches: Gm from each input, rest current and node capacitors."""
    gm_plus: dict = field(default_factory=dict)   # OTA: factor on Gm from its + input
    gm_minus: dict = field(default_factory=dict)  # OTA: factor on Gm from its - input
    offset: dict = field(default_factory=dict)    # OTA: A out of the output, added to the block's rest current
    capacitor: dict = field(default_factory=dict)  # node: factor on its MIM array


def _index(net):
    return NODES.index(net) if net in NODES else None


@dataclass
class Nodal:
    """Nodal equations (G + s C + (f / 1 MHz)^2 D) V = -(g_in + s c_in + (f / 1 MHz)^2 d_in) Vin.

    D holds the change of the OTAs' conductances from DC to 1 MHz, so the response matches their
    admittance at both. It is left out of the transients, which stay within the passband.
    """
    g: np.ndarray
    c: np.ndarray
    d: np.ndarray
    g_in: np.ndarray
    c_in: np.ndarray
    d_in: np.ndarray

    @classmethod
    def empty(cls):
        size = len(NODES)
        return cls(*(np.zeros((size, size)) for _ in range(3)), *(np.zeros(size) for _ in range(3)))

    def stamp(self, nets, conductance, capacitance, excess=None):
        """Add a block between nets: matrices of the current into each net's port against each net's voltage."""
        excess = np.zeros_like(conductance) if excess is None else excess
        for i, row in enumerate(nets):
            r = _index(row)
            if r is None:
                continue
            for j, col in enumerate(nets):
                if col == INPUT:
                    self.g_in[r] += conductance[i, j]
                    self.c_in[r] += capacitance[i, j]
                    self.d_in[r] += excess[i, j]
                elif _index(col) is not None:
                    k = _index(col)
                    self.g[r, k] += conductance[i, j]
                    self.c[r, k] += capacitance[i, j]
                    self.d[r, k] += excess[i, j]

    def capacitor(self, a, b, value):
        self.stamp((a, b), np.zeros((2, 2)), np.array([[1, -1], [-1, 1]]) * value)

    def admittance(self, frequency):
        s, k = 2j * math.pi * frequency, (frequency / blocks.FREQUENCY) ** 2
        return self.g + s * self.c + k * self.d, self.g_in + s * self.c_in + k * self.d_in

    def copy(self):
        return Nodal(*(array.copy() for array in (self.g, self.c, self.d, self.g_in, self.c_in, self.d_in)))


class Ladder:
    def __init__(self, parameters, variation=None):
        self.p = parameters
        self.variation = variation or Variation()
        self._passive = self._passive_part()

    # STAMPS

    def _passive_part(self):
        """MIM arrays, the VOUT load and every extracted wiring capacitor."""
        nodal = Nodal.empty()
        for a, b, value in self.p.core.wires:
            nodal.capacitor(CORE_NETS.get(a), CORE_NETS.get(b), value)

        # The drawn OTA's admittance already holds its own wiring, which the flat extraction repeats.
        for nets in LADDER.values():
            ports = dict(zip(blocks.PORTS, nets))
            for a, b, value in self.p.ota_wires:
                nodal.capacitor(ports.get(a), ports.get(b), -value)

        # Node arrays and the VDD cancel capacitor. MIMs inside the OTAs belong to the OTA's admittance.
        for top, bottom, width, length in self.p.core.mims:
            node = CORE_NETS.get(top)
            if node in NODES and bottom in ("vss", "vdd"):
                factor = self.variation.capacitor.get(node, 1.0)
                nodal.capacitor(node, None, factor * self.p.mim[(width, length)])
        nodal.capacitor("n3", None, self.p.load)
        return nodal

    def gm_factor(self, vc):
        """Gm at vc over Gm where the OTA's admittance was taken."""
        return self.p.gm_curve.at(vc) / self.p.gm_curve.at(self.p.ota.vc)

    def ota_matrices(self, name, vc, cut=False):
        """Conductance at DC, capacitance and conductance change at 1 MHz, with Gm at vc and this part's factors."""
        ota = self.p.ota
        if cut:
            return ota.y_cut.real, ota.y_cut.imag / OMEGA, np.zeros((3, 3))
        conductance = ota.y_low.real.copy()
        excess = ota.y.real - ota.y_low.real
        out = blocks.PORTS.index("out")
        for port, gains in ((0, self.variation.gm_plus), (1, self.variation.gm_minus)):
            scale = self.gm_factor(vc) * gains.get(name, 1.0)
            conductance[out, port] *= scale
            excess[out, port] *= scale
        return conductance, ota.y.imag / OMEGA, excess

    def nodal(self, mode, vc):
        """The nodal equations of one mode."""
        if mode not in MODES:
            raise ModelError(f"unknown mode {mode!r}")
        switches_on, cut = MODES[mode]
        nodal = self._passive.copy()
        for name, nets in LADDER.items():
            nodal.stamp(nets, *self.ota_matrices(name, vc, name in cut))
        for name, nets in SWITCHES.items():
            y = (self.p.switch_on if name in switches_on else self.p.switch_off).y
            nodal.stamp(nets, y.real, y.imag / OMEGA)
        # pad: core side on tgm, tester side held by the channel
        y = self.p.pad.y[:1, :1]
        nodal.stamp(("tgm",), y.real, y.imag / OMEGA)
        return nodal

    # TESTER PROCEDURE ON THE MODEL

    def ramp_capacitance(self, mode, vc):
        """The tester's ramp on the model: TGM's channel precharged to VCM, then RAMP_CURRENT forced into it.

        The channel is one more node, tied to TGM through the pad. The record goes through the tester's own
        slope reading, so N2 and N3 follow N1 as they do on the transistors.
        """
        nodal = self.nodal(mode, vc)
        size = len(NODES) + 1
        tgm, channel = NODES.index("tgm"), size - 1
        g, c = np.zeros((size, size)), np.zeros((size, size))
        g[:-1, :-1], c[:-1, :-1] = nodal.g, nodal.c
        pad = self.p.pad.y
        for i, row in ((0, tgm), (1, channel)):
            for j, col in ((0, tgm), (1, channel)):
                if (i, j) != (0, 0):  # the core side is already stamped
                    g[row, col] += pad[i, j].real
                    c[row, col] += pad[i, j].imag / OMEGA
        c[channel, channel] += fixture.CHANNEL_CAPACITANCE
        inverse = np.linalg.inv(c)
        system = -inverse @ g
        drive = inverse[:, channel] * tester.RAMP_CURRENT
        times = np.linspace(0.0, tester.RAMP_TIME, 4001)
        solution = solve_ivp(lambda time, v: system @ v + drive, (0.0, tester.RAMP_TIME), np.zeros(size),
                             method="Radau", t_eval=times, jac=system, rtol=1e-8, atol=1e-12)
        if not solution.success:
            raise ModelError(f"the {mode} ramp did not integrate: {solution.message}")
        return tester.ramp_capacitance(solution.t, solution.y[channel])

    def gm_reading(self, vc):
        """dI/dVIN of the current out of the pad into the tester, in the Gm monitor, at DC."""
        nodal = self.nodal("gm_monitor", vc)
        voltages = np.linalg.solve(nodal.g, -nodal.g_in)
        return float(-self.p.pad.y[1, 0].real * voltages[NODES.index("tgm")])

    def tune(self):
        """Steps 1 to 4 of the tester procedure, with the tester's own readings and grid."""
        c_reference = self.ramp_capacitance("c_reference", self.p.ota.vc)
        c_monitor = self.ramp_capacitance("c_monitor", self.p.ota.vc)
        c1 = tester.node_capacitance(c_monitor, c_reference)
        target = tester.gm_target(c1)
        grid, readings = tester.vc_grid(self.p.vdd), {}
        vc = tester.search(grid, lambda name, points: [self.gm_reading(v) for v in points],
                           target, readings=readings)
        return tester.Tuning(c_reference, c_monitor, c1, target, grid, *tester.reading_table(readings), vc)

    # SMALL SIGNAL

    def response(self, frequency, vc):
        """VOUT / VIN in normal mode."""
        nodal = self.nodal("normal", vc)
        out = NODES.index("n3")
        result = np.empty(len(frequency), complex)
        for k, f in enumerate(frequency):
            matrix, drive = nodal.admittance(f)
            result[k] = np.linalg.solve(matrix, -drive)[out]
        return result

    def passband(self, vc):
        """Edge, ripple and DC gain on the AC grid of the transistor benches."""
        decades = math.log10(measure.AC_STOP / measure.AC_START)
        frequency = np.logspace(math.log10(measure.AC_START), math.log10(measure.AC_STOP),
                                int(round(measure.AC_POINTS * decades)) + 1)
        gain = measure.gain_db(self.response(frequency, vc))
        edge = measure.passband_edge(frequency, gain)
        return edge, measure.ripple(frequency, gain, edge), measure.dc_gain(frequency, gain)

    def output_offset(self, vc):
        """VOUT - VCM with VIN at VCM: each OTA's rest current into the normal-mode conductances."""
        nodal = self.nodal("normal", vc)
        current = np.zeros(len(NODES))
        for name, (_, _, out) in LADDER.items():
            current[NODES.index(out)] += self.p.ota.offset + self.variation.offset.get(name, 0.0)
        return float(np.linalg.solve(nodal.g, current)[NODES.index("n3")])

    def output_noise(self, frequency, vc):
        """Output noise density in V/sqrt(Hz), each OTA's output current noise taken as its own.

        The block bench's noise includes its own bias generator, which the five OTAs share in the filter,
        so the part of it that they share adds here in power rather than in amplitude.
        """
        nodal = self.nodal("normal", vc)
        ota = self.p.ota
        density = np.exp(np.interp(np.log(frequency), np.log(ota.noise_frequency), np.log(ota.noise)))
        out = NODES.index("n3")
        power = np.zeros(len(frequency))
        for k, f in enumerate(frequency):
            impedance = np.linalg.inv(nodal.admittance(f)[0])
            for _, _, node in LADDER.values():
                power[k] += abs(impedance[out, NODES.index(node)]) ** 2 * density[k] ** 2
        return np.sqrt(power)

    # LARGE SIGNAL

    def tone(self, vc, amplitude, frequency, periods, points_per_period=256):
        """VOUT over whole periods of a sine at VIN, each OTA with its measured large-signal transfer.

        The transfer was taken at the OTA's characterisation VC and is scaled to vc by the Gm ratio. The
        OTAs' output rows lose their linear conductances to the transfer, and their trans-capacitances
        follow the inputs' levels.
        """
        nodal = self.nodal("normal", vc)
        ota = self.p.ota
        if ota.trans_plus is None or ota.trans_minus is None:
            raise ModelError("the OTA was characterised without its trans-capacitance tables, which tones need")
        transfer = RectBivariateSpline(ota.swing, ota.swing, ota.transfer, kx=5, ky=5, s=0)
        output = make_interp_spline(ota.swing, ota.output, k=5)
        rest, output_rest = float(transfer(0.0, 0.0)[0, 0]), float(output(0.0))
        trans = [RectBivariateSpline(ota.charge_swing, ota.charge_swing, table, kx=3, ky=3, s=0)
                 for table in (ota.trans_plus, ota.trans_minus)]
        trans_rest = [float(spline(0.0, 0.0)[0, 0]) for spline in trans]
        factor = self.gm_factor(vc)

        linear = nodal.copy()
        for name, nets in LADDER.items():
            conductance, _, _ = self.ota_matrices(name, vc)
            row_only = np.zeros((3, 3))
            row_only[2, :] = conductance[2, :]
            linear.stamp(nets, -row_only, np.zeros((3, 3)))
        omega = 2 * math.pi * frequency
        plan = [(NODES.index(out), _index(plus), _index(minus), plus == INPUT, minus == INPUT)
                for plus, minus, out in LADDER.values()]

        def derivative(time, v):
            vin = amplitude * math.sin(omega * time)
            dvin = amplitude * omega * math.cos(omega * time)
            current = -linear.g @ v - linear.g_in * vin - linear.c_in * dvin
            capacitance = linear.c.copy()
            for out, plus, minus, plus_is_input, minus_is_input in plan:
                vp = vin if plus_is_input else (v[plus] if plus is not None else 0.0)
                vn = vin if minus_is_input else (v[minus] if minus is not None else 0.0)
                current[out] += factor * (transfer(vp, vn)[0, 0] - rest) + output(v[out]) - output_rest

                # trans-capacitance away from rest
                for spline, at_rest, node, is_input in zip(trans, trans_rest, (plus, minus),
                                                           (plus_is_input, minus_is_input)):
                    change = spline(vp, vn)[0, 0] - at_rest
                    if is_input:
                        current[out] -= change * dvin
                    elif node is not None:
                        capacitance[out, node] += change
            return np.linalg.solve(capacitance, current)

        stop = periods / frequency
        times = np.linspace(0.0, stop, int(periods * points_per_period) + 1)
        solution = solve_ivp(derivative, (0.0, stop), np.zeros(len(NODES)), method="Radau", t_eval=times,
                             rtol=1e-9, atol=1e-13)
        if not solution.success:
            raise ModelError(f"the tone did not integrate: {solution.message}")
        reach = max(amplitude, float(np.max(np.abs(solution.y))))
        if reach > ota.swing[-1]:
            raise ModelError(f"a node swung {reach:.3f} V, beyond the {ota.swing[-1]:.2f} V of the OTA's transfer table")
        return solution.t, solution.y[NODES.index("n3")]


# MISMATCH

def shared_and_own(rows):
    """Mean, shared and own covariance of [sample, OTA, figure] rows of OTA groups on one bias each.

    The bias moves every OTA of a group together. The own covariance comes from each OTA's departure
    from its group's mean, and the shared one from the spread of the group means less the own part
    that those means still carry.
    """
    rows = np.asarray(rows, dtype=float)
    if rows.ndim != 3 or rows.shape[0] < 3 or rows.shape[1] < 2:
        raise ModelError("mismatch rows need at least three groups of at least two OTAs")
    samples, count, _ = rows.shape
    means = rows.mean(axis=1)
    residuals = rows - means[:, None, :]
    own = np.einsum("ski,skj->ij", residuals, residuals) / (samples * (count - 1))
    shared = np.cov(means, rowvar=False) - own / count
    values, vectors = np.linalg.eigh(shared)
    shared = vectors @ np.diag(np.clip(values, 0.0, None)) @ vectors.T
    return means.mean(axis=0), shared, own


# PARAMETERS FROM THE BLOCK BENCHES

def characterise(setup, folder, temp=None):
    """Block benches at the setup's corner (or at temp) and the extraction's capacitors, as Parameters."""
    folder = Path(folder)
    core = blocks.parasitics(setup.netlist, "winc_core")
    ota_wires = blocks.parasitics(setup.netlist, blocks.OTA).wires
    curve = blocks.ota_gm_curve(setup, folder / "ota_gm", temp)
    ota = blocks.ota_point(setup, folder / "ota", curve.vc_for(blocks.GM_DESIGN), temp)
    switch_on, switch_off = blocks.switch(setup, folder / "switch", temp)
    sizes = sorted({(width, length) for top, bottom, width, length in core.mims
                    if CORE_NETS.get(top) in NODES and bottom in ("vss", "vdd")})
    mim = blocks.mim(setup, folder / "mim", sizes, temp)
    return Parameters(setup.vdd, curve, ota, switch_on, switch_off, blocks.pad(setup, folder / "pad", temp),
                      mim, core, ota_wires)
