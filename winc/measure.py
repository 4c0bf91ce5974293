import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from winc import fixture, ngspice

LOADS = {"nominal": 0.10e-12, "min": 0.05e-12, "max": 0.15e-12}
BAND = (1e3, 1e6)  # Hz, supply rejection and noise
AC_START, AC_STOP, AC_POINTS = 100.0, 10e6, 200  # points a decade
STEP = 0.1
STEP_DELAY = 1e-6
STEP_RECORD = 15e-6
TONE = 200e3
TONE_PEAK = 0.2
TONE_SETTLE = 2  # periods skipped
TONE_PERIODS = 4
HIGHEST_HARMONIC = 20


class MeasurementError(RuntimeError):
    pass


def _frequencies(freq):
    freq = np.asarray(freq, dtype=float)
    if freq.ndim != 1 or freq.size < 2 or not np.all(np.isfinite(freq)):
        raise MeasurementError("a frequency sweep needs at least two finite points")
    if np.any(np.diff(freq) <= 0) or freq[0] <= 0:
        raise MeasurementError("frequencies must be positive and rise")
    return freq


def _values(name, values, size, dtype=float):
    array = np.asarray(values, dtype=dtype)
    if array.shape != (size,):
        raise MeasurementError(f"{name} has shape {array.shape}, the sweep has {size} points")
    if not np.all(np.isfinite(array)):
        raise MeasurementError(f"{name} holds values that are not finite")
    return array


def _band(freq, low, high):
    """Indices inside [low, high], which the sweep must cover."""
    tolerance = 1e-9
    if freq[0] > low * (1 + tolerance) or freq[-1] < high * (1 - tolerance):
        raise MeasurementError(f"the sweep {freq[0]:.4g} to {freq[-1]:.4g} Hz does not cover {low:.4g} to {high:.4g} Hz")
    inside = (freq >= low * (1 - tolerance)) & (freq <= high * (1 + tolerance))
    if np.count_nonzero(inside) < 2:
        raise MeasurementError("fewer than two points inside the band")
    return inside


# FREQUENCY RESPONSE

def gain_db(response):
    magnitude = np.abs(np.asarray(response))
    if np.any(magnitude <= 0):
        raise MeasurementError("a response of zero has no gain in dB")
    return 20 * np.log10(magnitude)


def dc_gain(freq, gain):
    freq = _frequencies(freq)
    return float(_values("gain", gain, freq.size)[0])


def passband_edge(freq, gain, drop=1.0):
    """Highest frequency at which the gain is drop dB below its value at the lowest frequency."""
    freq = _frequencies(freq)
    gain = _values("gain", gain, freq.size)
    level = gain[0] - drop
    above = np.nonzero(gain >= level)[0]
    last = above[-1]
    if last == freq.size - 1:
        raise MeasurementError(f"the gain never falls {drop} dB below DC within the sweep")
    x0, x1 = np.log10(freq[last]), np.log10(freq[last + 1])
    y0, y1 = gain[last], gain[last + 1]
    return float(10 ** (x0 + (level - y0) * (x1 - x0) / (y1 - y0)))


def ripple(freq, gain, edge, drop=1.0):
    """Max minus min of the gain from the lowest frequency up to the edge."""
    freq = _frequencies(freq)
    gain = _values("gain", gain, freq.size)
    if not freq[0] < edge <= freq[-1]:
        raise MeasurementError("the edge lies outside the sweep")
    inside = gain[freq <= edge]
    passband = np.append(inside, gain[0] - drop)
    return float(passband.max() - passband.min())


def supply_rejection(freq, signal_response, supply_response, band=BAND):
    """Worst input-referred rejection in the band, 20 log10(|Vout/Vin| / |Vout/Vdd|)."""
    freq = _frequencies(freq)
    signal = np.abs(_values("signal response", signal_response, freq.size, complex))
    supply = np.abs(_values("supply response", supply_response, freq.size, complex))
    inside = _band(freq, *band)
    if np.any(signal[inside] <= 0):
        raise MeasurementError("the signal response is zero in the band")
    if np.any(supply[inside] <= 0):
        raise MeasurementError("the supply response is exactly zero, so the supply is not reaching the circuit")
    return float(np.min(20 * np.log10(signal[inside] / supply[inside])))


def integrated_noise(freq, density, band=BAND):
    """rms over the band of a density in V/sqrt(Hz), trapezoidal in the power density."""
    freq = _frequencies(freq)
    density = _values("noise density", density, freq.size)
    if np.any(density < 0):
        raise MeasurementError("a noise density is negative")
    low, high = band
    _band(freq, low, high)
    grid = np.concatenate([[low], freq[(freq > low) & (freq < high)], [high]])
    power = np.exp(np.interp(np.log(grid), np.log(freq), np.log(np.maximum(density, 1e-300) ** 2)))
    return float(math.sqrt(np.trapezoid(power, grid)))


def check_noise_sources(table):
    """Every device's output noise must be a number at or above zero. Some on-state switch models give negative noise."""
    bad = [name for name, values in table.items()
           if name.startswith("onoise") and (not np.all(np.isfinite(values.real)) or np.any(values.real < 0))]
    if bad:
        raise MeasurementError(f"negative or undefined noise from {', '.join(sorted(bad)[:5])}")


# TIME RESPONSE

def _record(time, signal):
    time = np.asarray(time, dtype=float)
    if time.ndim != 1 or time.size < 3 or not np.all(np.isfinite(time)) or np.any(np.diff(time) <= 0):
        raise MeasurementError("a record needs at least three points at rising times")
    return time, _values("signal", signal, time.size)


def settling_time(time, signal, step_time, tolerance=0.01, final_share=0.05):
    """Time from the input step until the signal stays within tolerance x step of its final value.

    The final value is the mean of the last final_share of the record, and the record must already hold
    there to a quarter of the band.
    """
    time, signal = _record(time, signal)
    if not time[0] < step_time < time[-1]:
        raise MeasurementError("the step lies outside the record")
    start = float(np.interp(step_time, time, signal))
    tail = time >= time[-1] - final_share * (time[-1] - step_time)
    final = float(np.mean(signal[tail]))
    band = tolerance * abs(final - start)
    if abs(final - start) <= 1e-9 * max(1.0, abs(start)):
        raise MeasurementError("the output does not step")
    if np.max(np.abs(signal[tail] - final)) > band / 4:
        raise MeasurementError("the output has not settled by the end of the record")
    after = time > step_time
    outside = np.nonzero(after & (np.abs(signal - final) > band))[0]
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    t0, t1 = time[last], time[last + 1]
    e0, e1 = abs(signal[last] - final), abs(signal[last + 1] - final)
    return float(t0 + (e0 - band) * (t1 - t0) / (e0 - e1) - step_time)


def harmonic_distortion(time, signal, frequency, start, periods, highest=HIGHEST_HARMONIC, points=256):
    """THD in dB over a whole number of periods from start, harmonics 2 to highest against the fundamental."""
    time, signal = _record(time, signal)
    if periods < 1 or int(periods) != periods:
        raise MeasurementError("THD needs a whole number of periods")
    periods = int(periods)
    stop = start + periods / frequency
    if start < time[0] or stop > time[-1] * (1 + 1e-12):
        raise MeasurementError("the record does not cover the THD window")
    count = periods * points
    even = start + np.arange(count) * (stop - start) / count
    spectrum = np.abs(np.fft.rfft(np.interp(even, time, signal))) / count
    fundamental = spectrum[periods]
    if highest >= points // 2:
        raise MeasurementError("too few points a period for the harmonics asked for")
    harmonics = spectrum[periods * np.arange(2, highest + 1)]
    if not fundamental > 0:
        raise MeasurementError("there is no fundamental")
    return float(10 * np.log10(np.sum(harmonics ** 2) / fundamental ** 2))


def tone_amplitude(time, signal, frequency, start, stop):
    """Peak amplitude at one frequency over [start, stop), which must hold a whole number of its periods.

    The record is resampled evenly, at a quarter of its typical step, over the window without its end
    point, so a DC level or another tone with whole periods in the window adds nothing.
    """
    time, signal = _record(time, signal)
    if not (math.isfinite(frequency) and frequency > 0 and stop > start):
        raise MeasurementError("a tone needs a positive frequency and a window")
    periods = (stop - start) * frequency
    if abs(periods - round(periods)) > 1e-6 * max(1.0, periods) or round(periods) < 1:
        raise MeasurementError(f"the window holds {periods:.6g} periods of {frequency:.6g} Hz, not a whole number")
    if start < time[0] or stop > time[-1] * (1 + 1e-12):
        raise MeasurementError("the record does not cover the tone window")
    inside = (time >= start) & (time <= stop)
    step = float(np.median(np.diff(time[inside]))) if np.count_nonzero(inside) > 2 else float(np.median(np.diff(time)))
    count = max(int(math.ceil(4 * (stop - start) / step)), 16 * int(round(periods)))
    even = start + np.arange(count) * (stop - start) / count
    phase = np.exp(-2j * math.pi * frequency * (even - start))
    return float(2 * abs(np.mean(np.interp(even, time, signal) * phase)))


# BENCH RUNS

@dataclass
class Figures:
    edge: float
    edge_min_load: float
    edge_max_load: float
    ripple: float
    dc_gain: float
    psrr: float
    thd: float
    noise: float
    settle: float


def _operating_point(setup, folder, vc, start=""):
    """Node voltages of normal mode at vc, found with KLU, as .nodeset lines.

    start: .nodeset lines of a nearby operating point of the same part, which spare ngspice its search.
    """
    body = fixture.fixture(setup.vdd, setup.vddl, "normal", vc, signal=f"dc {setup.vdd / 2:.9g}") + fixture.KLU + start
    table = ngspice.run(ngspice.deck(setup, "winc tuned operating point", body, "op\nwrite op.raw all"), folder,
                        ["op"]).table("op")
    # The models' internal nodes carry a '#' and cannot be set.
    lines = [f".nodeset {name}={value[0]:.9g}" for name, value in table.items()
             if name.startswith("v(") and "#" not in name]
    if not lines:
        raise MeasurementError("the operating point run gave no node voltage")
    return "\n".join(lines) + "\n"


def _ac_run(setup, folder, vc, start):
    # start: the .nodeset lines of _operating_point. On the extracted core the sparse solver alone misses
    # this operating point at ff, -20 C, 3.0 V.
    body = fixture.fixture(setup.vdd, setup.vddl, "normal", vc, signal=f"dc {setup.vdd / 2:.9g} ac 1") + start
    sweep = f"dec {AC_POINTS} {AC_START:g} {AC_STOP:g}"
    control = [
        "save v(vout)",
        f"ac {sweep}",
        "write ac_nominal.raw v(vout)",
        "alter @vsignal[acmag] = 0",
        "alter @vsupply[acmag] = 1",
        f"ac {sweep}",
        "write ac_supply.raw v(vout)",
        "alter @vsupply[acmag] = 0",
        "alter @vsignal[acmag] = 1",
        f"alter cload = {LOADS['min']:.9g}",
        f"ac {sweep}",
        "write ac_min.raw v(vout)",
        f"alter cload = {LOADS['max']:.9g}",
        f"ac {sweep}",
        "write ac_max.raw v(vout)",
        f"alter cload = {LOADS['nominal']:.9g}",
        "delete all",
        # The trailing 1 asks for each device's share, which check_noise_sources reads.
        f"noise v(vout) vsignal dec 50 {BAND[0]:g} {BAND[1]:g} 1",
        "setplot previous",
        "write noise.raw all",
    ]
    # KLU breaks .noise, so this run keeps to the Sparse solver.
    body += ".options sparse\n"
    return ngspice.run(ngspice.deck(setup, "winc tuned AC and noise", body, "\n".join(control)), folder,
                       ["ac_nominal", "ac_supply", "ac_min", "ac_max", "noise"])


def passband(setup, folder, vc, start=""):
    """Edge, ripple and DC gain from one AC run in normal mode at the nominal load.

    start: .nodeset lines of a nearby operating point of the same part (Tuning.start).
    """
    body = fixture.fixture(setup.vdd, setup.vddl, "normal", vc, signal=f"dc {setup.vdd / 2:.9g} ac 1") + fixture.KLU + start
    control = ["save v(vout)", f"ac dec {AC_POINTS} {AC_START:g} {AC_STOP:g}", "write ac.raw v(vout)"]
    table = ngspice.run(ngspice.deck(setup, "winc passband", body, "\n".join(control)), folder, ["ac"]).table("ac")
    return passband_figures(table["frequency"].real, table["v(vout)"])


def passband_figures(freq, response):
    """Edge, ripple and DC gain of a response sweep."""
    gain = gain_db(response)
    edge = passband_edge(freq, gain)
    return edge, ripple(freq, gain, edge), dc_gain(freq, gain)


def _tran_run(setup, folder, vc, signal, stop, step, title, start):
    # start: the .nodeset lines of _operating_point, which hold at time zero because the signal starts at VCM.
    body = fixture.fixture(setup.vdd, setup.vddl, "normal", vc, signal=signal) + start + fixture.KLU
    control = ["save v(vout)", f"tran {step:.6g} {stop:.6g} 0 {step:.6g}", "write tran.raw v(vout)"]
    return ngspice.run(ngspice.deck(setup, title, body, "\n".join(control)), folder, ["tran"])


def tone_distortion(setup, folder, vc, peak, start):
    """THD of VOUT for a 200 kHz tone of the given peak about VCM, in normal mode at vc."""
    period = 1 / TONE
    signal = f"sin({setup.vdd / 2:.9g} {peak:g} {TONE:g})"
    table = _tran_run(setup, folder, vc, signal, (TONE_SETTLE + TONE_PERIODS) * period, period / 500,
                      f"winc tuned 200 kHz tone, {peak:g} V peak", start).table("tran")
    return harmonic_distortion(table["time"].real, table["v(vout)"].real, TONE, TONE_SETTLE * period, TONE_PERIODS)


def operating_point(setup, folder, vc, start=""):
    """The .nodeset lines of normal mode at vc, for later runs."""
    return _operating_point(setup, folder, vc, start)


def characterise(setup, folder, vc, start=""):
    """AC at three loads, supply AC, noise, step and tone, all in normal mode at the tuned VC.

    start: .nodeset lines of a nearby operating point of the same part (Tuning.start), for the first run.
    """
    folder = Path(folder)
    vcm = setup.vdd / 2
    start = _operating_point(setup, folder / "op", vc, start)
    ac = _ac_run(setup, folder / "ac", vc, start)
    nominal = ac.table("ac_nominal")
    freq = nominal["frequency"].real
    gain = gain_db(nominal["v(vout)"])
    edge = passband_edge(freq, gain)
    edges = {}
    for load in ("min", "max"):
        table = ac.table(f"ac_{load}")
        edges[load] = passband_edge(table["frequency"].real, gain_db(table["v(vout)"]))
    supply = ac.table("ac_supply")
    if not np.allclose(supply["frequency"].real, freq):
        raise MeasurementError("the supply sweep differs from the signal sweep")
    noise = ac.table("noise")
    check_noise_sources(noise)

    step_signal = fixture.pwl([(0.0, vcm), (STEP_DELAY, vcm), (STEP_DELAY + fixture.LOGIC_EDGE, vcm + STEP)])
    step = _tran_run(setup, folder / "step", vc, step_signal, STEP_DELAY + STEP_RECORD, 10e-9, "winc tuned step",
                     start)
    step_table = step.table("tran")

    thd = tone_distortion(setup, folder / "tone", vc, TONE_PEAK, start)

    return Figures(
        edge=edge,
        edge_min_load=edges["min"],
        edge_max_load=edges["max"],
        ripple=ripple(freq, gain, edge),
        dc_gain=dc_gain(freq, gain),
        psrr=supply_rejection(freq, nominal["v(vout)"], supply["v(vout)"]),
        thd=thd,
        noise=integrated_noise(noise["frequency"].real, noise["onoise_spectrum"].real),
        settle=settling_time(step_table["time"].real, step_table["v(vout)"].real, STEP_DELAY),
    )
