import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from winc.capacitors import expected_c1  # noqa: E402

VCM_TOLERANCE = 0.1  # V, output at rest after power-up
GM_NOMINAL = 6.2e-6


def load(path):
    with open(path) as handle:
        names = handle.readline().split()
        data = np.loadtxt(handle)
    if data.ndim != 2 or data.shape[1] != len(names):
        raise SystemExit(f"{path}: garbled data")
    return {name: data[:, index] for index, name in enumerate(names)}


def window(trace, time, start, stop):
    selected = (time >= start) & (time <= stop)
    if selected.sum() < 10:
        raise SystemExit(f"too few points between {start} and {stop}")
    return time[selected], trace[selected]


def tone(trace, time, start, stop, frequency):
    t, v = window(trace, time, start, stop)
    grid = np.linspace(t[0], t[-1], 20 * int((t[-1] - t[0]) * frequency * 20) + 1)
    v = np.interp(grid, t, v)
    phase = 2 * np.pi * frequency * grid
    return 2 * np.hypot(np.mean(v * np.sin(phase)), np.mean(v * np.cos(phase)))


def mean(trace, time, start, stop):
    return float(np.mean(window(trace, time, start, stop)[1]))


def slope(trace, time, start, stop):
    t, v = window(trace, time, start, stop)
    return float(np.polyfit(t, v, 1)[0])


def main():
    run = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    corner_cap = os.environ["SIGNOFF_CAP"]
    wave = load(run / "system.dat")
    time = wave["time"]
    figures, startup, function = {}, [], []

    # POWER-UP, VDDL LATE
    # Judged against the supply of the moment from the point where VDD passes 2 V.
    supply = wave["v(vdd)"]
    powered = (supply > 2.0) & (time <= 24e-6)
    if powered.sum() < 10:
        raise SystemExit("too few points of the power-up")
    for net in ("v(xdut.xcore.gm_h)", "v(xdut.xcore.cap_h)", "v(xdut.xcore.cut_h)"):
        share = np.max(wave[net][powered] / supply[powered])
        figures[re.sub(r"\W", "", net.split(".")[-1]) + "_max_share"] = share
        startup.append(share < 0.1)
    s1_gate = np.min(wave["v(xdut.xcore.gm_hn)"][powered] / supply[powered])
    figures["s1_gate_min_share"] = s1_gate
    startup.append(s1_gate > 0.9)
    rest = mean(wave["v(vout)"], time, 22e-6, 24e-6) - vdd / 2
    figures["vout_rest_mv"] = rest * 1e3
    startup.append(abs(rest) < VCM_TOLERANCE)

    # NORMAL MODE TONES
    tone_in = tone(wave["v(vin)"], time, 35e-6, 55e-6, 1e5)
    low = tone(wave["v(vout)"], time, 35e-6, 55e-6, 1e5)
    high = tone(wave["v(vout)"], time, 35e-6, 55e-6, 4e6)
    figures["gain_100k_db"] = 20 * np.log10(low / tone_in)
    figures["rejection_4m_db"] = 20 * np.log10(low / high)
    function.append(abs(figures["gain_100k_db"] + 6.0) <= 1.0)
    function.append(figures["rejection_4m_db"] >= 20.0)
    before = mean(wave["v(vout)"], time, 62e-6, 64e-6)

    # GM MONITOR, NOMINAL AND LOWEST GRID VC
    current = -wave["i(vammeter)"]
    for label, low_window, high_window in (("gm", (73e-6, 75e-6), (78e-6, 80e-6)),
                                           ("gm_low_vc", (86.5e-6, 87.5e-6), (89e-6, 90e-6))):
        delta_i = mean(current, time, *high_window) - mean(current, time, *low_window)
        delta_v = mean(wave["v(vin)"], time, *high_window) - mean(wave["v(vin)"], time, *low_window)
        figures[label + "_uav"] = delta_i / delta_v * 1e6
    function.append(GM_NOMINAL / 2 <= figures["gm_uav"] * 1e-6 <= 2 * GM_NOMINAL)
    function.append(-0.05 * GM_NOMINAL <= figures["gm_low_vc_uav"] * 1e-6 < figures["gm_uav"] * 1e-6)

    # C MONITOR AND C REFERENCE RAMPS
    c10 = 1e-6 / slope(wave["v(pad)"], time, 98.5e-6, 102.5e-6)
    c11 = 1e-6 / slope(wave["v(pad)"], time, 108.5e-6, 112.5e-6)
    figures["c_monitor_pf"] = c10 * 1e12
    figures["c_reference_pf"] = c11 * 1e12
    figures["c1_pf"] = (c10 - c11) * 1e12
    figures["c1_expected_pf"] = expected_c1(corner_cap) * 1e12
    function.append(abs(figures["c1_pf"] / figures["c1_expected_pf"] - 1) <= 0.15)

    # RETURN TO NORMAL
    figures["vout_return_mv"] = (mean(wave["v(vout)"], time, 133.5e-6, 134e-6) - before) * 1e3
    function.append(abs(figures["vout_return_mv"]) <= 10.0)

    for name, value in figures.items():
        if not np.isfinite(value):
            raise SystemExit(f"{name} is not a number")
        print(f"{name} = {value:.6g}")
    print(f"startup_errors = {startup.count(False)}")
    print(f"function_errors = {function.count(False)}")


if __name__ == "__main__":
    main()
