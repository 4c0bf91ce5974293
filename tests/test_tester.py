import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from winc import fixture, ngspice, tester
from winc.tester import TuningError

SYNTHETIC_CORE = Path(__file__).parent / "cases/synthetic_core.sp"
C1 = 2.00e-12
TARGET = 2 * math.pi * 1e6 * C1 / 2.024


def linear_gm(vc, slope=6e-6, turn_on=1.2):
    return slope * np.maximum(np.asarray(vc) - turn_on, 0.0)


def known_vc(target=TARGET, slope=6e-6, turn_on=1.2):
    return turn_on + target / slope


# TARGET AND CAPACITANCE

def test_target_formula():
    assert tester.gm_target(C1) == pytest.approx(6.20868e-6, rel=1e-5)


def test_known_capacitor_ramp():
    capacitance, current = 22.3e-12, 1e-6
    time = np.linspace(0, 8e-6, 977)
    voltage = 1.65 + current * time / capacitance
    assert tester.ramp_capacitance(time, voltage) == pytest.approx(capacitance, rel=1e-6)


def test_ramp_skips_release_step():
    capacitance, current = 20.3e-12, 1e-6
    time = np.concatenate([[0.0], np.geomspace(1e-10, 8e-6, 400)])
    voltage = 1.65 + current * time / capacitance + np.where(time > 0, 0.6e-3, 0.0)  # step across the pad resistor
    assert tester.ramp_capacitance(time, voltage) == pytest.approx(capacitance, rel=1e-4)


def test_ramp_that_stops_short_fails():
    time = np.linspace(0, 8e-6, 100)
    voltage = 1.65 + 1e-6 * time / 60e-12  # 133 mV only
    with pytest.raises(TuningError, match="never reached"):
        tester.ramp_capacitance(time, voltage)


def test_falling_ramp_fails():
    time = np.linspace(0, 8e-6, 100)
    with pytest.raises(TuningError):
        tester.ramp_capacitance(time, 1.65 - 1e-6 * time / 20e-12)


def test_missing_ramp_fails():
    with pytest.raises(TuningError):
        tester.ramp_capacitance([], [])
    with pytest.raises(TuningError):
        tester.ramp_capacitance(np.linspace(0, 1e-6, 10), np.linspace(1.65, 2, 9))


def test_c1_is_the_difference():
    assert tester.node_capacitance(22.31e-12, 20.31e-12) == pytest.approx(2.00e-12, rel=1e-9)
    with pytest.raises(TuningError):
        tester.node_capacitance(20.31e-12, 22.31e-12)
    with pytest.raises(TuningError):
        tester.node_capacitance(float("nan"), 20e-12)


# GM READINGS AND VC SEARCH

def test_gm_from_currents_and_sign():
    gm = tester.transconductance([310e-9, 620e-9], [-310e-9, -620e-9])
    np.testing.assert_allclose(gm, [6.2e-6, 12.4e-6])
    with pytest.raises(TuningError):
        tester.transconductance([1e-7, 2e-7], [1e-7])


def test_window_mean():
    time = np.linspace(0, 1e-6, 11)
    assert tester.window_mean(time, 2 * time, 0.25e-6, 0.75e-6) == pytest.approx(1e-6)
    with pytest.raises(TuningError):
        tester.window_mean(time, time, 0.5e-6, 2e-6)


def test_synthetic_linear_ota():
    grid = tester.vc_grid(3.3)
    assert tester.tuned_vc(grid, linear_gm(grid), TARGET) == pytest.approx(known_vc(), abs=1e-9)


def test_both_vc_orders_agree():
    grid = tester.vc_grid(3.3)
    gm = 3e-6 * np.maximum(grid - 1.1, 0) ** 1.5  # curved, so the interpolation itself is tested
    ascending = tester.tuned_vc(grid, gm, TARGET)
    descending = tester.tuned_vc(grid[::-1], gm[::-1], TARGET)
    shuffled = np.random.default_rng(1).permutation(grid.size)
    assert ascending == descending
    assert tester.tuned_vc(grid[shuffled], gm[shuffled], TARGET) == ascending
    exact = 1.1 + (TARGET / 3e-6) ** (1 / 1.5)
    assert ascending == pytest.approx(exact, abs=5e-3)


def test_descending_grid():
    grid = tester.vc_grid(3.0, descending=True)
    assert grid[0] == pytest.approx(2.8) and grid[-1] == pytest.approx(1.0) and grid.size == 19


def test_swapped_current_sign_fails():
    grid = tester.vc_grid(3.3)
    with pytest.raises(TuningError, match="sign"):
        tester.tuned_vc(grid, -linear_gm(grid), TARGET)


def test_missing_sweep_fails():
    with pytest.raises(TuningError):
        tester.tuned_vc([], [], TARGET)
    grid = tester.vc_grid(3.3)
    with pytest.raises(TuningError):
        tester.tuned_vc(grid, linear_gm(grid)[:-3], TARGET)
    with pytest.raises(TuningError):
        tester.tuned_vc(grid, np.full(grid.size, np.nan), TARGET)


def test_grid_below_turn_on():
    grid = tester.vc_grid(3.3)
    gm = linear_gm(grid, turn_on=1.45)
    # Below turn-on the readings follow another law: they fall as VC rises, all under 10% of the target.
    low = grid < 1.45
    gm[low] = 0.4e-6 * (1.45 - grid[low]) / 0.45 + 1e-9
    assert np.all(gm[low] < 0.1 * TARGET) and np.any(np.diff(gm[low]) < 0)
    assert tester.tuned_vc(grid, gm, TARGET) == pytest.approx(known_vc(turn_on=1.45), abs=1e-9)


def test_falling_gm_through_target_fails():
    grid = tester.vc_grid(3.3)
    with pytest.raises(TuningError, match="falls"):
        tester.tuned_vc(grid, linear_gm(grid)[::-1], TARGET)


def test_target_out_of_reach_fails():
    grid = tester.vc_grid(3.3)
    with pytest.raises(TuningError, match="above every"):
        tester.tuned_vc(grid, 0.4 * linear_gm(grid), TARGET)
    with pytest.raises(TuningError, match="below every"):
        tester.tuned_vc(grid, 10 * TARGET + linear_gm(grid), TARGET)


def test_bracket_across_a_dropped_point_fails():
    grid = tester.vc_grid(3.3)
    gm = linear_gm(grid)
    gm[grid.searchsorted(2.2)] = 0.0  # the reading just below the target is lost
    with pytest.raises(TuningError, match="bracket"):
        tester.tuned_vc(grid, gm, TARGET)


# COARSE AND FINE SEARCH

class Reader:
    """Gm readings of a known law, with a record of each pass."""

    def __init__(self, law):
        self.law, self.passes = law, []

    def __call__(self, name, points):
        self.passes.append((name, np.array(points)))
        return self.law(np.array(points))


def test_coarse_grid_keeps_both_ends_and_order():
    grid = tester.vc_grid(3.3)
    np.testing.assert_allclose(tester.coarse_grid(grid), [1.0, 1.4, 1.8, 2.2, 2.6, 3.0, 3.1])
    np.testing.assert_allclose(tester.coarse_grid(grid[::-1]), [3.1, 3.0, 2.6, 2.2, 1.8, 1.4, 1.0])
    np.testing.assert_allclose(tester.coarse_grid(tester.vc_grid(3.0)), [1.0, 1.4, 1.8, 2.2, 2.6, 2.8])


def test_neighbours_of_an_estimate():
    grid = tester.vc_grid(3.3)
    np.testing.assert_allclose(tester.neighbours(grid, 2.2348), [2.2, 2.3])
    np.testing.assert_allclose(tester.neighbours(grid[::-1], 1.85), [1.9, 1.8])
    np.testing.assert_allclose(tester.neighbours(grid, 3.1), [3.0, 3.1])
    np.testing.assert_allclose(tester.neighbours(grid, 1.0), [1.0, 1.1])
    with pytest.raises(TuningError, match="outside"):
        tester.neighbours(grid, 3.2)


def test_search_synthetic_linear_ota():
    grid = tester.vc_grid(3.3)
    reader = Reader(linear_gm)
    assert tester.search(grid, reader, TARGET) == pytest.approx(known_vc(), abs=1e-9)
    assert [name for name, _ in reader.passes] == ["coarse", "fine"]
    np.testing.assert_allclose(reader.passes[1][1], [2.2, 2.3])
    assert sum(points.size for _, points in reader.passes) == 9


def test_search_matches_every_grid_point_in_both_orders():
    grid = tester.vc_grid(3.3)

    def curved(vc):
        return 3e-6 * np.maximum(vc - 1.1, 0) ** 1.5

    full = tester.tuned_vc(grid, curved(grid), TARGET)
    ascending = Reader(curved)
    descending = Reader(curved)
    assert tester.search(grid, ascending, TARGET) == full
    assert tester.search(grid[::-1], descending, TARGET) == full
    assert np.all(np.diff(descending.passes[0][1]) < 0) and np.all(np.diff(descending.passes[1][1]) < 0)


def test_search_records_its_readings():
    grid = tester.vc_grid(3.3)
    readings = {}
    vc = tester.search(grid, Reader(linear_gm), TARGET, readings=readings)
    assert sorted(readings) == pytest.approx([1.0, 1.4, 1.8, 2.2, 2.3, 2.6, 3.0, 3.1])
    assert readings[2.2] < TARGET < readings[2.3] and 2.2 < vc < 2.3


def test_search_steps_out_where_the_neighbours_miss():
    grid = tester.vc_grid(3.3)

    def bent(vc):
        # steep above 2.5 V only, so the chord from 2.2 to 2.6 V puts the estimate one grid interval low
        return 1e-6 + 2e-6 * (vc - 1.0) + 40e-6 * np.maximum(vc - 2.5, 0)

    reader = Reader(bent)
    full = tester.tuned_vc(grid, bent(grid), TARGET)
    assert tester.search(grid, reader, TARGET) == pytest.approx(full, abs=1e-12)
    names = [name for name, _ in reader.passes]
    assert names[:2] == ["coarse", "fine"] and len(names) > 2
    assert all(points.size == 1 for _, points in reader.passes[2:])


def test_search_swapped_sign_fails_in_the_coarse_pass():
    grid = tester.vc_grid(3.3)
    reader = Reader(lambda vc: -linear_gm(vc))
    with pytest.raises(TuningError, match="sign"):
        tester.search(grid, reader, TARGET)
    assert [name for name, _ in reader.passes] == ["coarse"]


def test_search_without_bracket_fails():
    grid = tester.vc_grid(3.3)
    with pytest.raises(TuningError, match="above every"):
        tester.search(grid, Reader(lambda vc: 0.4 * linear_gm(vc)), TARGET)


def test_search_reading_lost_in_the_fine_pass_fails():
    grid = tester.vc_grid(3.3)

    def lost(vc):
        gm = linear_gm(vc)
        gm[np.isclose(vc, 2.3)] = 0.0
        return gm

    with pytest.raises(TuningError, match="bracket"):
        tester.search(grid, Reader(lost), TARGET)


def test_search_from_an_estimate_reads_only_its_neighbours():
    grid = tester.vc_grid(3.3)
    reader = Reader(linear_gm)
    # known_vc() is 2.2347 V, so an estimate of 2.25 V lies in the right grid interval
    assert tester.search(grid, reader, TARGET, estimate=2.25) == pytest.approx(known_vc(), abs=1e-9)
    assert [name for name, _ in reader.passes] == ["fine"]
    np.testing.assert_allclose(reader.passes[0][1], [2.2, 2.3])


def test_search_from_a_wrong_estimate_steps_out_to_the_same_bracket():
    grid = tester.vc_grid(3.3)
    full = tester.tuned_vc(grid, linear_gm(grid), TARGET)
    for estimate in (1.05, 3.05):
        reader = Reader(linear_gm)
        assert tester.search(grid, reader, TARGET, estimate=estimate) == pytest.approx(full, abs=1e-12)
        names = [name for name, _ in reader.passes]
        assert "coarse" not in names and len(names) > 2
        assert all(points.size == 1 for _, points in reader.passes[1:])


def test_search_from_an_estimate_outside_the_grid_fails():
    grid = tester.vc_grid(3.3)
    reader = Reader(linear_gm)
    with pytest.raises(TuningError, match="outside the grid"):
        tester.search(grid, reader, TARGET, estimate=0.5)
    assert reader.passes == []


def test_search_with_a_short_pass_fails():
    grid = tester.vc_grid(3.3)
    with pytest.raises(TuningError, match="points where"):
        tester.search(grid, lambda name, points: linear_gm(points)[:-1], TARGET)


def test_gm_schedule():
    grid = tester.vc_grid(3.3)
    sweep = tester.gm_schedule(list(grid), 1.65, 3.2e-6)
    assert len(sweep.plus) == len(sweep.minus) == grid.size
    starts = [window[0] for pair in zip(sweep.plus, sweep.minus) for window in pair]
    assert np.all(np.diff(starts) > 0) and sweep.stop > sweep.minus[-1][1]
    levels = {round(value, 6) for _, value in sweep.signal}
    assert levels == {1.6, 1.65, 1.7}
    vc = dict(sweep.vc)
    assert vc[0.0] == sorted(grid)[grid.size // 2] and sweep.vc[-1][1] == grid[-1]


def test_logic_edges():
    points = fixture.steps([(0.0, 0.0), (1e-7, 1.2)], 1e-9)
    assert points == [(0.0, 0.0), (1e-7, 0.0), (1e-7 + 1e-9, 1.2)]
    assert fixture.logic("c_monitor", 1.2) == [0.0, 1.2, 1.2]


# END TO END ON THE BEHAVIOURAL CORE

needs_ngspice = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")


@pytest.fixture(scope="module")
def synthetic_tuning(tmp_path_factory):
    folder = tmp_path_factory.mktemp("tester")
    setup = ngspice.own_setup(folder, core=SYNTHETIC_CORE)
    return tester.tune(setup, folder / "ascending"), setup, folder


@needs_ngspice
def test_end_to_end_c1(synthetic_tuning):
    tuning, _, _ = synthetic_tuning
    assert tuning.c1 == pytest.approx(C1, rel=2e-3)
    assert 20.0e-12 < tuning.c_reference < 21.0e-12  # 20 pF channel and the pad cell


@needs_ngspice
def test_end_to_end_vc_within_tuning_residual(synthetic_tuning):
    tuning, _, _ = synthetic_tuning
    grid = tester.vc_grid(3.3)
    assert tuning.points.size < grid.size and np.all(np.isin(tuning.points, grid))
    assert tuning.points[0] == grid[0] and tuning.points[-1] == grid[-1]
    below, above = grid[grid <= tuning.vc].max(), grid[grid > tuning.vc].min()
    assert below in tuning.points and above in tuning.points
    assert linear_gm(tuning.vc) == pytest.approx(tester.gm_target(tuning.c1), rel=0.015)


@needs_ngspice
@pytest.mark.xfail(strict=True, reason="the Gm monitor current passes the pad cell's 584 ohm series resistor and N1 "
                                       "follows TGM through S3, so Gm reads about 0.9% low and VC lands about 10 mV high")
def test_end_to_end_vc_tight(synthetic_tuning):
    tuning, _, _ = synthetic_tuning
    assert linear_gm(tuning.vc) == pytest.approx(tester.gm_target(tuning.c1), rel=0.003)


@needs_ngspice
def test_end_to_end_descending_grid(synthetic_tuning):
    tuning, setup, folder = synthetic_tuning
    grid = tester.vc_grid(setup.vdd, descending=True)
    gm = tester.measure_gm(setup, folder / "descending", grid, 10 * tuning.c1 / tuning.target)
    assert tester.tuned_vc(grid, gm, tuning.target) == pytest.approx(tuning.vc, abs=2e-3)
