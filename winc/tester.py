import math
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from winc import fixture, measure, ngspice

EDGE = 1.0e6  # Hz
G1 = 2.024  # normalised C1 of the 1.0 dB ladder
RAMP_CURRENT = 1e-6
RAMP_SKIP = 0.02  # V above the precharge level, past the release step across the pad resistor
RAMP_SPAN = 0.2
RAMP_TIME = 8e-6
RAMP_VC = 2.0  # VC during the ramps, where Gm plays no part
GM_STEP = 0.05  # VIN goes to VCM + and - this
GM_FLOOR = 0.1  # share of the target below which a reading is dropped
GRID_START = 1.0
GRID_MARGIN = 0.2  # below VDD
GRID_STEP = 0.1
COARSE_EVERY = 4  # grid points from one reading of the coarse pass to the next
READ_TIME = 1e-6
VC_EDGE = 10e-9
RAMP_MAX_STEP = 100e-9  # the ramp is linear; 100 ns moves C1 by 0.01 % at most against 10 ns (tuned bench)
GM_MAX_STEP = 50e-9  # a reading is the mean of 0.5 us; 50 ns moves it by about -0.02 % against 20 ns


class TuningError(RuntimeError):
    pass


def _series(name, values, length=None):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1 or array.size == 0:
        raise TuningError(f"{name} is empty or not a single sweep")
    if not np.all(np.isfinite(array)):
        raise TuningError(f"{name} holds values that are not finite")
    if length is not None and array.size != length:
        raise TuningError(f"{name} has {array.size} points where {length} are needed")
    return array


# EXTRACTION

def crossing(time, voltage, level):
    """First time at which a rising record reaches level, interpolated."""
    above = np.nonzero(voltage >= level)[0]
    if above.size == 0:
        raise TuningError(f"the ramp never reached {level:.4f} V")
    index = above[0]
    if index == 0:
        raise TuningError(f"the ramp starts above {level:.4f} V")
    t0, t1, v0, v1 = time[index - 1], time[index], voltage[index - 1], voltage[index]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def ramp_slope(time, voltage, low, high, points=101):
    """Slope of a least-squares line through the ramp between two levels, sampled evenly in time."""
    time = _series("ramp time", time)
    voltage = _series("ramp voltage", voltage, time.size)
    if time.size < 3 or np.any(np.diff(time) <= 0):
        raise TuningError("ramp time must rise through at least three points")
    if not high > low:
        raise TuningError("the ramp window is empty")
    start, stop = crossing(time, voltage, low), crossing(time, voltage, high)
    if stop <= start:
        raise TuningError("the ramp reached its upper level before its lower one")
    even = np.linspace(start, stop, points)
    slope = np.polyfit(even, np.interp(even, time, voltage), 1)[0]
    if not slope > 0:
        raise TuningError("the ramp does not rise")
    return slope


def ramp_capacitance(time, voltage, current=RAMP_CURRENT, skip=RAMP_SKIP, span=RAMP_SPAN):
    """C = I / slope, with the record starting at the release of the precharge."""
    voltage = _series("ramp voltage", voltage)
    if not current > 0:
        raise TuningError("the ramp current must be positive")
    start = voltage[0]
    return current / ramp_slope(time, voltage, start + skip, start + skip + span)


def node_capacitance(c_monitor, c_reference):
    """C1 from the C monitor reading less the pad's."""
    if not (math.isfinite(c_monitor) and math.isfinite(c_reference)) or c_reference <= 0:
        raise TuningError("capacitance readings must be finite and positive")
    c1 = c_monitor - c_reference
    if not c1 > 0:
        raise TuningError(f"C monitor {c_monitor:.4g} F is not above C reference {c_reference:.4g} F")
    return c1


def gm_target(c1, edge=EDGE, g1=G1):
    if not (math.isfinite(c1) and c1 > 0):
        raise TuningError("C1 must be finite and positive")
    return 2 * math.pi * edge * c1 / g1


def window_mean(time, value, start, stop):
    """Time average of a record over [start, stop]."""
    if not (time[0] <= start < stop <= time[-1]):
        raise TuningError(f"the window {start:.4g} s to {stop:.4g} s is outside the record")
    inside = (time > start) & (time < stop)
    t = np.concatenate([[start], time[inside], [stop]])
    v = np.interp(t, time, value)
    return np.trapezoid(v, t) / (stop - start)


def transconductance(current_plus, current_minus, step=2 * GM_STEP):
    """Gm = delta I / delta V. The current is the one out of TGM into the tester, so a rising VIN raises it."""
    plus = _series("TGM current at the upper step", current_plus)
    minus = _series("TGM current at the lower step", current_minus, plus.size)
    if not step > 0:
        raise TuningError("the VIN step must be positive")
    return (plus - minus) / step


def tuned_vc(vc, gm, target, floor=GM_FLOOR):
    """VC at which Gm meets the target, interpolated between the two neighbouring grid points around it.

    Readings below floor x target are dropped, so a grid may start below turn-on. The grid may come in
    either order.
    """
    vc = _series("VC grid", vc)
    gm = _series("Gm readings", gm, vc.size)
    if not (math.isfinite(target) and target > 0):
        raise TuningError("the Gm target must be finite and positive")
    if vc.size < 2:
        raise TuningError("a Gm sweep needs at least two points")
    order = np.argsort(vc, kind="stable")
    vc, gm = vc[order], gm[order]
    if np.any(np.diff(vc) <= 0):
        raise TuningError("the VC grid repeats a point")

    # A clearly negative reading means the current is read with the wrong sign.
    if np.any(gm < -floor * target):
        worst = vc[np.argmin(gm)]
        raise TuningError(f"Gm is negative ({gm.min():.4g} A/V at VC = {worst:.3f} V): the TGM current sign is swapped")

    kept = gm >= floor * target
    if np.count_nonzero(kept) < 2:
        raise TuningError("fewer than two Gm readings above the floor")
    for index in range(vc.size - 1):
        if not (kept[index] and kept[index + 1]):
            continue
        low, high = gm[index] - target, gm[index + 1] - target
        if low == 0:
            return float(vc[index])
        if low < 0 < high:
            return float(vc[index] + (vc[index + 1] - vc[index]) * -low / (high - low))
        if low > 0 > high or (low > 0 and high == 0):
            raise TuningError(f"Gm falls through the target between VC = {vc[index]:.3f} V and {vc[index + 1]:.3f} V")
    if kept[-1] and gm[-1] == target:
        return float(vc[-1])
    if np.all(gm[kept] < target):
        raise TuningError(f"the target {target:.4g} A/V is above every Gm reading (highest {gm.max():.4g} A/V)")
    if np.all(gm[kept] > target):
        raise TuningError(f"the target {target:.4g} A/V is below every Gm reading kept (lowest {gm[kept].min():.4g} A/V)")
    raise TuningError(f"no two neighbouring grid points bracket the target {target:.4g} A/V")


def vc_grid(vdd, start=GRID_START, margin=GRID_MARGIN, step=GRID_STEP, descending=False):
    top = vdd - margin
    count = int(math.floor((top - start) / step + 1e-9)) + 1
    if count < 2:
        raise TuningError(f"no VC grid fits between {start} V and {top} V")
    grid = start + step * np.arange(count)
    return grid[::-1] if descending else grid


# SEARCH

def reading_table(readings):
    """The VC points of a {VC: Gm} record, ascending, and the Gm readings at them."""
    points = np.array(sorted(readings))
    return points, np.array([readings[vc] for vc in points.tolist()])


def coarse_grid(grid, every=COARSE_EVERY):
    """Every few points of the grid from its bottom, and its top, in the grid's own order."""
    grid = _series("VC grid", grid)
    if every < 1 or int(every) != every:
        raise TuningError("the coarse pass must take every first, second, third ... grid point")
    ascending = np.sort(grid)
    chosen = sorted(set(range(0, ascending.size, int(every))) | {ascending.size - 1})
    coarse = ascending[chosen]
    return coarse if grid[0] <= grid[-1] else coarse[::-1]


def neighbours(grid, estimate):
    """The two neighbouring grid points around estimate, in the grid's own order."""
    grid = _series("VC grid", grid)
    ascending = np.sort(grid)
    if not ascending[0] <= estimate <= ascending[-1]:
        raise TuningError(f"the estimate {estimate:.4f} V lies outside the grid")
    lower = int(min(np.searchsorted(ascending, estimate, side="right") - 1, ascending.size - 2))
    pair = ascending[lower:lower + 2]
    return pair if grid[0] <= grid[-1] else pair[::-1]


def search(grid, read, target, every=COARSE_EVERY, readings=None, estimate=None):
    """VC for the target from a coarse pass over the grid, then the two grid points around its estimate.

    read(name, points) returns the Gm readings at the VC points it is given, in their order. The fine
    pass reads the two neighbouring grid points around the coarse estimate again. A tester that knows
    where the part tunes (the typical part's VC, or the model's at its corner) gives that as estimate,
    and the coarse pass is left out. Where the fine pass does not bracket the target, the next grid
    point outwards is read, one pass each, until two neighbouring points do, so where Gm rises with VC
    the bracket is the one that a reading at every grid point would give. Every reading goes into
    readings (VC: Gm), the latest at each point, which the caller can report when the search fails.
    """
    readings = {} if readings is None else readings
    passes = 0

    def take(name, points):
        nonlocal passes
        passes += 1
        values = _series(f"{name} Gm readings", read(name, points), len(points))
        readings.update(zip(np.asarray(points).tolist(), values.tolist()))

    if estimate is None:
        coarse = coarse_grid(grid, every)
        take("coarse", coarse)
        estimate = tuned_vc(coarse, [readings[vc] for vc in coarse.tolist()], target)
    pair = neighbours(grid, estimate)
    take("fine", pair)

    ascending = np.sort(grid).tolist()
    low = ascending.index(pair.min())
    high = low + 1
    while True:
        below, above = readings[ascending[low]], readings[ascending[high]]
        if below > target and above >= below and low > 0:
            low, high = low - 1, low
            take(f"fine_{passes}", [ascending[low]])
        elif above < target and above >= below and high < len(ascending) - 1:
            low, high = high, high + 1
            take(f"fine_{passes}", [ascending[high]])
        else:
            break
    return tuned_vc(*reading_table(readings), target)


# SCHEDULES

@dataclass
class GmSweep:
    vc: list
    signal: list
    plus: list  # read windows, (start, stop)
    minus: list
    stop: float


def gm_schedule(grid, vcm, wait, start=0.5e-6, read=READ_TIME, step=GM_STEP, rest=None):
    """VC and VIN waveforms of the Gm monitor sweep, with the windows in which I(TGM) is read.

    Each VC point is held for wait at VIN = VCM, then VIN steps to VCM + step and VCM - step for
    read each. A reading is the average over the second half of its step. VC rests at the middle of
    the grid until start, or at rest where given, because at the bottom of the grid Gm is near zero
    at the slow corners and the operating point of the whole filter is then too ill-conditioned for
    ngspice to find.
    """
    rest = sorted(grid)[len(grid) // 2] if rest is None else rest
    vc_levels, signal_levels, plus, minus = [(0.0, rest)], [(0.0, vcm)], [], []
    time = start
    for vc in grid:
        vc_levels.append((time, vc))
        time += wait
        signal_levels.append((time, vcm + step))
        plus.append((time + read / 2, time + read))
        time += read
        signal_levels.append((time, vcm - step))
        minus.append((time + read / 2, time + read))
        time += read
        signal_levels.append((time, vcm))
    return GmSweep(fixture.steps(vc_levels, VC_EDGE), fixture.steps(signal_levels, fixture.LOGIC_EDGE),
                   plus, minus, time + read / 4)


# PROCEDURE

@dataclass
class Tuning:
    c_reference: float
    c_monitor: float
    c1: float
    target: float
    grid: np.ndarray  # the whole VC grid
    points: np.ndarray  # the grid points that were read, ascending
    gm: np.ndarray  # the readings at points
    vc: float
    start: str = ""  # .nodeset lines of normal mode at the ramps' VC, for later runs of the same part
    log: list = field(default_factory=list)

    def report(self):
        lines = [f"C reference {self.c_reference * 1e12:.5f} pF", f"C monitor {self.c_monitor * 1e12:.5f} pF",
                 f"C1 {self.c1 * 1e12:.5f} pF", f"Gm target {self.target * 1e6:.5f} uA/V",
                 "VC (V)  Gm (uA/V)"]
        lines += [f"{vc:.4f}  {gm * 1e6:.5f}" for vc, gm in zip(self.points, self.gm)]
        lines.append(f"tuned VC {self.vc:.5f} V")
        return "\n".join(lines) + "\n"


def measure_ramp(setup, folder, mode, vc=RAMP_VC, release=1e-6, ramp_time=RAMP_TIME, start=""):
    """Precharge TGM to VCM, then force RAMP_CURRENT into it. Returns the capacitance seen at the pad.

    start: .nodeset lines that help ngspice to the operating point; they do not change it.
    """
    channel = fixture.Channel(connected=[(0.0, True), (release, False)],
                              current=[(0.0, 0.0), (release, 0.0), (release + fixture.LOGIC_EDGE, RAMP_CURRENT)])
    body = fixture.fixture(setup.vdd, setup.vddl, [(0.0, "normal"), (0.1e-6, mode)], vc, channel=channel) + fixture.KLU + start
    stop = release + ramp_time
    control = "\n".join(["save v(channel)",
                         f"tran {RAMP_MAX_STEP:.6g} {stop:.6g} 0 {RAMP_MAX_STEP:.6g}",
                         "write ramp.raw v(channel)"])
    result = ngspice.run(ngspice.deck(setup, f"winc tester ramp in {mode}", body, control), folder, ["ramp"])
    table = result.table("ramp")
    time, voltage = table["time"], table["v(channel)"]
    after = time > release
    voltage_at_release = np.interp(release, time, voltage)
    return ramp_capacitance(np.concatenate([[release], time[after]]), np.concatenate([[voltage_at_release], voltage[after]]))


def measure_gm(setup, folder, grid, wait, rest=None, start=""):
    vcm = setup.vdd / 2
    sweep = gm_schedule(list(grid), vcm, wait, rest=rest)
    body = fixture.fixture(setup.vdd, setup.vddl, [(0.0, "normal"), (0.1e-6, "gm_monitor")], sweep.vc,
                           signal=fixture.pwl(sweep.signal)) + fixture.KLU + start
    control = "\n".join(["save vforce#branch",
                         f"tran {GM_MAX_STEP:.6g} {sweep.stop:.6g} 0 {GM_MAX_STEP:.6g}",
                         "write gm.raw vforce#branch"])
    result = ngspice.run(ngspice.deck(setup, "winc tester Gm monitor sweep", body, control), folder, ["gm"])
    table = result.table("gm")
    time, current = table["time"], table["i(vforce)"]
    plus = [window_mean(time, current, *window) for window in sweep.plus]
    minus = [window_mean(time, current, *window) for window in sweep.minus]
    return transconductance(plus, minus)


def tune(setup, folder, grid=None, descending=False, estimate=None):
    """Steps 1 to 4 of the tester procedure. Step 5 is normal mode at the returned VC.

    estimate: where the part is expected to tune, which spares the coarse pass of the Gm search.
    """
    folder = Path(folder)
    # One operating point in normal mode, found the slow way (gmin stepping), starts every later run of
    # the part as .nodeset lines, which spares each of them the same search. It is the ramps' own
    # starting point, and lies near that of each Gm pass.
    start = measure.operating_point(setup, folder / "op", RAMP_VC)
    c_reference = measure_ramp(setup, folder / "c_reference", "c_reference", start=start)
    c_monitor = measure_ramp(setup, folder / "c_monitor", "c_monitor", start=start)
    c1 = node_capacitance(c_monitor, c_reference)
    target = gm_target(c1)

    grid = vc_grid(setup.vdd, descending=descending) if grid is None else np.asarray(grid, dtype=float)
    wait = 10 * c1 / target
    def read(name, points):
        # The fine passes start from an operating point at their first VC, near the target, so their
        # first reading has no step behind it.
        rest = None if name == "coarse" else points[0]
        return measure_gm(setup, folder / f"gm_{name}", points, wait, rest, start)

    readings, vc = {}, math.nan
    try:
        vc = search(grid, read, target, readings=readings, estimate=estimate)
    finally:
        tuning = Tuning(c_reference, c_monitor, c1, target, grid, *reading_table(readings), vc, start)
        (folder / "tuning.log").write_text(tuning.report())
    return tuning
