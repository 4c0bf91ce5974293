"""winc whole circuit with its synthesised mode logic, in three ngspice runs of benches/system.sp.

The first powers the part up with VDDL late. The second starts from the operating point with every
supply up, in reset, and takes the part through the mode sequence 00, 01, 10, 11, 00. The third
starts the same way and plays the 100 kHz and 4 MHz tones in normal mode. Each is its own ngspice
process, so none carries another's time. It prints every measured value and the two counts of
failed checks, startup_errors and function_errors.
"""
import os
import re
import sys
import traceback
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from winc import ngspice  # noqa: E402
from winc.capacitors import expected_c1  # noqa: E402
from winc.measure import tone_amplitude  # noqa: E402

STIMULUS = ROOT / "benches/system.sp"
TOP = ROOT / "circuits/winc.sp"
LOGIC = ROOT / "build/ctrl/winc_ctrl.spice"

VCM_TOLERANCE = 0.1  # V, output at rest after power-up
GM_NOMINAL = 6.2e-6

POWER_UP = ["v(vdd)", "v(vout)", "v(xdut.xcore.gm_h)", "v(xdut.xcore.gm_hn)", "v(xdut.xcore.cap_h)",
            "v(xdut.xcore.cut_h)"]
SEQUENCE = ["v(vin)", "v(vout)", "v(pad)", "i(vammeter)"]
TONES = ["v(vin)", "v(vout)", "v(xdut.gm_sel)", "v(xdut.cap_sel)", "v(xdut.cut)"]

# The mode sequence's steps: up to 30 ns, and on a second attempt up to 20 ns. At some corners ngspice
# stops with "timestep too small" at a clock edge that falls in the transient of a mode change, and
# where it stops moves with the step history and not with the circuit (doc/failures.rst). A run that
# stops is kept in its folder and the sequence is run once more with the smaller step; when that
# stops too, the bench fails.
SEQUENCE_STEPS = ["tran 5n 63u 0 30n", "tran 5n 63u 0 20n"]


def body(parameters):
    """The stimulus with the run's parameters, the synthesised logic and the top level.

    circuits/winc.sp names the schematic core and the logic relative to circuits/. signoff's netlist
    holds the core (its extraction) and the kit's cells, so only the logic is included here.
    """
    top = [line for line in TOP.read_text().splitlines() if not line.lower().startswith(".include")]
    values = " ".join(f"{name}={value}" for name, value in parameters.items())
    return "\n".join([f".param {values}", f'.include "{LOGIC}"', *top, f'.include "{STIMULUS}"']) + "\n"


def simulate(setup, name, parameters, tran, vectors):
    saved = " ".join(vector[2:-1] + "#branch" if vector.startswith("i(") else vector[2:-1] for vector in vectors)
    control = "\n".join([f"save {saved}", tran, f"write {name}.raw {' '.join(vectors)}"])
    title = f"winc whole circuit, {name}"
    table = ngspice.run(ngspice.deck(setup, title, body(parameters), control), setup.folder / name,
                        [name]).table(name)
    return {key: np.asarray(table[key].real, dtype=float) for key in ["time", *vectors]}


def sequence(setup):
    """The mode sequence, with the smaller step where the first attempt stops."""
    for attempt, tran in enumerate(SEQUENCE_STEPS, 1):
        name = "sequence" if attempt == 1 else f"sequence_{attempt}"
        try:
            wave = simulate(setup, name, {"up": 1, "tones": 0, "shift": "21u"}, tran, SEQUENCE)
        except ngspice.SimulationError as error:
            if attempt == len(SEQUENCE_STEPS) or "timestep too small" not in str(error).lower():
                raise
            with open(setup.folder / "system_retries.log", "a") as retries:
                retries.write(f"{name}: {error}\n")
            continue
        wave["attempt"] = attempt
        return wave
    raise AssertionError("unreachable")


def window(trace, time, start, stop):
    selected = (time >= start) & (time <= stop)
    if selected.sum() < 10:
        raise SystemExit(f"too few points between {start} and {stop}")
    return time[selected], trace[selected]


def mean(trace, time, start, stop):
    return float(np.mean(window(trace, time, start, stop)[1]))


def slope(trace, time, start, stop):
    t, v = window(trace, time, start, stop)
    return float(np.polyfit(t, v, 1)[0])


def checks(power_up, wave, tones, vdd, vddl, corner_cap):
    """The measured values, and the startup and function checks as lists of passes."""
    figures, startup, function = {}, [], []

    # POWER-UP, VDDL LATE
    # Judged against the supply of the moment from the point where VDD passes 2 V.
    time = power_up["time"]
    supply = power_up["v(vdd)"]
    powered = (supply > 2.0) & (time <= 24e-6)
    if powered.sum() < 10:
        raise SystemExit("too few points of the power-up")
    for net in ("v(xdut.xcore.gm_h)", "v(xdut.xcore.cap_h)", "v(xdut.xcore.cut_h)"):
        share = np.max(power_up[net][powered] / supply[powered])
        figures[re.sub(r"\W", "", net.split(".")[-1]) + "_max_share"] = share
        startup.append(share < 0.1)
    s1_gate = np.min(power_up["v(xdut.xcore.gm_hn)"][powered] / supply[powered])
    figures["s1_gate_min_share"] = s1_gate
    startup.append(s1_gate > 0.9)
    rest = mean(power_up["v(vout)"], time, 22e-6, 24e-6) - vdd / 2
    figures["vout_rest_mv"] = rest * 1e3
    startup.append(abs(rest) < VCM_TOLERANCE)

    # NORMAL MODE TONES, FROM THE TONE RUN
    # The tones start at 3 us and are read over one period of 100 kHz, 5 us later.
    tone_time = tones["time"]
    for net in ("v(xdut.gm_sel)", "v(xdut.cap_sel)", "v(xdut.cut)"):
        function.append(np.max(tones[net]) < 0.1 * vddl)
    tone_in = tone_amplitude(tone_time, tones["v(vin)"], 1e5, 8e-6, 18e-6)
    low = tone_amplitude(tone_time, tones["v(vout)"], 1e5, 8e-6, 18e-6)
    high = tone_amplitude(tone_time, tones["v(vout)"], 4e6, 8e-6, 18e-6)
    figures["gain_100k_db"] = 20 * np.log10(low / tone_in)
    figures["rejection_4m_db"] = 20 * np.log10(low / high)
    function.append(abs(figures["gain_100k_db"] + 6.0) <= 1.0)
    function.append(figures["rejection_4m_db"] >= 20.0)

    # MODE SEQUENCE: reset ends at 1 us and TEST leaves 00 at 3.1 us
    time = wave["time"]
    before = mean(wave["v(vout)"], time, 1.5e-6, 3e-6)

    # GM MONITOR, NOMINAL AND LOWEST GRID VC
    current = -wave["i(vammeter)"]
    for label, low_window, high_window in (("gm", (11e-6, 13e-6), (16e-6, 18e-6)),
                                           ("gm_low_vc", (24.5e-6, 25.5e-6), (27e-6, 28e-6))):
        delta_i = mean(current, time, *high_window) - mean(current, time, *low_window)
        delta_v = mean(wave["v(vin)"], time, *high_window) - mean(wave["v(vin)"], time, *low_window)
        figures[label + "_uav"] = delta_i / delta_v * 1e6
    function.append(GM_NOMINAL / 2 <= figures["gm_uav"] * 1e-6 <= 2 * GM_NOMINAL)
    function.append(-0.05 * GM_NOMINAL <= figures["gm_low_vc_uav"] * 1e-6 < figures["gm_uav"] * 1e-6)

    # C MONITOR AND C REFERENCE RAMPS
    c10 = 1e-6 / slope(wave["v(pad)"], time, 36.5e-6, 40.5e-6)
    c11 = 1e-6 / slope(wave["v(pad)"], time, 46.5e-6, 50.5e-6)
    figures["c_monitor_pf"] = c10 * 1e12
    figures["c_reference_pf"] = c11 * 1e12
    figures["c1_pf"] = (c10 - c11) * 1e12
    figures["c1_expected_pf"] = expected_c1(corner_cap) * 1e12
    function.append(abs(figures["c1_pf"] / figures["c1_expected_pf"] - 1) <= 0.15)

    # RETURN TO NORMAL
    # The check is VOUT within 10 mV of its level before the sequence within 20 us; it is read 10 us
    # after TEST returns to 00, which is the stricter of the two.
    figures["vout_return_mv"] = (mean(wave["v(vout)"], time, 62e-6, 63e-6) - before) * 1e3
    function.append(abs(figures["vout_return_mv"]) <= 10.0)
    return figures, startup, function


def main():
    if "SIGNOFF_NETLIST" not in os.environ:
        sys.stderr.write("the system bench needs signoff's netlist, with the kit's logic cells: make system\n")
        return 1
    setup = ngspice.setup()
    log = setup.folder / "system.log"
    try:
        power_up = simulate(setup, "power_up", {"up": 0, "tones": 0, "shift": 0}, "tran 5n 24u 0 30n", POWER_UP)
        wave = sequence(setup)
        tones = simulate(setup, "tones", {"up": 1, "tones": 1, "shift": 0}, "tran 10n 18u 0 10n", TONES)
        figures, startup, function = checks(power_up, wave, tones, setup.vdd, setup.vddl,
                                            os.environ["SIGNOFF_CAP"])
    except Exception:
        log.write_text(traceback.format_exc())
        sys.stderr.write(traceback.format_exc())
        return 1
    lines = []
    for name, value in figures.items():
        if not np.isfinite(value):
            sys.stderr.write(f"{name} is not a number\n")
            return 1
        lines.append(f"{name} = {value:.6g}")
    # the attempt of the mode sequence that was read: 1 with steps of up to 30 ns, 2 with 20 ns
    lines.append(f"sequence_attempt = {wave['attempt']}")
    lines += [f"startup_errors = {startup.count(False)}", f"function_errors = {function.count(False)}"]
    text = "\n".join(lines)
    log.write_text(text + "\n")
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
