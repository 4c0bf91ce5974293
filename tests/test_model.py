import math
from pathlib import Path

import numpy as np
import pytest

from winc import blocks, measure, model, tester

GM = 2 * math.pi * 1e6 * 2.0e-12 / tester.G1  # the target of a 2.00 pF node 1
C1, C2, C3 = 2.0e-12, 0.994 / tester.G1 * 2.0e-12, 2.0e-12
SWITCH = 1e-3  # S, an on switch of 1 kOhm
PAD = 1 / 600.0
SMALL = 1e-15  # F, on the switch and pad nodes so that C can be inverted


def admittance(conductance, capacitance):
    return np.asarray(conductance, float) + 1j * blocks.OMEGA * np.asarray(capacitance, float)


def ideal_ota(gm=GM, cubic=0.0, offset=0.0):
    """Gm from each input, no parasitics. cubic bends the transfer as gm (vd - cubic vd^3)."""
    swing = np.round(np.arange(-0.9, 0.9 + 0.025, 0.05), 9)
    plus, minus = np.meshgrid(swing, swing, indexing="ij")
    difference = plus - minus
    y = admittance([[0, 0, 0], [0, 0, 0], [-gm, gm, 1e-12]], np.diag([SMALL, SMALL, SMALL]))
    return blocks.OtaPoint(
        vc=2.0, gm=gm, y=y, y_low=y.copy(), y_cut=admittance(np.zeros((3, 3)), np.diag([SMALL] * 3)),
        offset=offset, swing=swing, transfer=gm * (difference - cubic * difference ** 3) + offset,
        output=-1e-12 * swing + offset, noise_frequency=np.array([1e3, 1e7]), noise=np.array([1e-12, 1e-12]),
        charge_swing=blocks.CHARGE_AXIS, trans_plus=np.zeros((blocks.CHARGE_AXIS.size,) * 2),
        trans_minus=np.zeros((blocks.CHARGE_AXIS.size,) * 2))


def parameters(ota=None, gm_slope=None):
    """An ideal ladder: Gm linear in VC through 2.0 V, node capacitors only, real switches and pad."""
    ota = ota or ideal_ota()
    grid = tester.vc_grid(3.3)
    slope = gm_slope if gm_slope is not None else ota.gm / 1.0
    curve = blocks.GmCurve(grid, slope * (grid - 1.0))
    core = blocks.Parasitics(
        wires=[("o1", "vss", SMALL), ("tgm", "vss", SMALL)],
        mims=[("n1", "vss", 1.0, 1.0), ("n2", "vss", 2.0, 2.0), ("vout", "vss", 3.0, 3.0)],
        devices=[])
    mim = {(1.0, 1.0): C1, (2.0, 2.0): C2, (3.0, 3.0): C3 - model.LOAD}
    on = blocks.TwoPort(admittance([[SWITCH, -SWITCH], [-SWITCH, SWITCH]], np.zeros((2, 2))))
    off = blocks.TwoPort(admittance(np.zeros((2, 2)), np.diag([SMALL, SMALL])))
    pad = blocks.TwoPort(admittance([[PAD, -PAD], [-PAD, PAD]], np.diag([SMALL, SMALL])))
    return model.Parameters(3.3, curve, ota, on, off, pad, mim, core, [])


# SMALL SIGNAL

def test_ideal_ladder_is_the_prototype():
    edge, ripple, gain = model.Ladder(parameters()).passband(2.0)
    assert edge == pytest.approx(1.0e6, rel=5e-3)  # the femtofarads on every port pull it about 0.3 % low
    assert ripple == pytest.approx(1.0, abs=0.02)
    assert gain == pytest.approx(20 * math.log10(0.5), abs=0.01)


def test_edge_follows_gm_over_capacitance():
    ladder = model.Ladder(parameters())
    assert ladder.passband(3.0)[0] == pytest.approx(2.0e6, rel=4e-3)  # Gm doubled


def test_a_doubled_capacitor_moves_the_edge():
    edge = model.Ladder(parameters(), model.Variation(capacitor={"n2": 2.0})).passband(2.0)[0]
    assert edge < 0.85e6


def test_input_gain_mismatch_moves_dc_gain_both_ways():
    for factor, sign in ((1.02, 1), (0.98, -1)):
        variation = model.Variation(gm_plus={"ota1": factor})
        gain = model.Ladder(parameters(), variation).passband(2.0)[2]
        assert sign * (gain - 20 * math.log10(0.5)) > 0.1


def test_output_offset_is_the_sum_over_twice_gm():
    offsets = {"ota1": 10e-9, "ota2": -30e-9, "ota3": 5e-9, "ota4": 40e-9, "ota5": -2e-9}
    ladder = model.Ladder(parameters(ideal_ota()), model.Variation(offset=offsets))
    assert ladder.output_offset(2.0) == pytest.approx(sum(offsets.values()) / (2 * GM), rel=1e-3)


# TESTER PROCEDURE ON THE MODEL

def test_ramp_reads_node_one():
    ladder = model.Ladder(parameters())
    c1 = ladder.ramp_capacitance("c_monitor", 2.0) - ladder.ramp_capacitance("c_reference", 2.0)
    assert c1 == pytest.approx(C1, rel=5e-3)


def test_gm_reading_is_low_by_the_pad_only():
    reading = model.Ladder(parameters()).gm_reading(2.0)
    assert reading == pytest.approx(GM, rel=0.03)
    assert reading < GM


def test_tuning_lands_on_the_edge():
    ladder = model.Ladder(parameters())
    tuning = ladder.tune()
    assert tuning.vc == pytest.approx(2.0, abs=0.05)
    assert ladder.passband(tuning.vc)[0] == pytest.approx(1.0e6, rel=0.02)


def test_swapped_current_sign_fails():
    ota = ideal_ota()
    ota.y[2, :2] *= -1
    ota.y_low[2, :2] *= -1
    with pytest.raises(tester.TuningError, match="swapped"):
        model.Ladder(parameters(ota)).tune()


# LARGE SIGNAL

def test_linear_ota_gives_no_distortion():
    ladder = model.Ladder(parameters())
    time, vout = ladder.tone(2.0, 0.2, 200e3, 4, points_per_period=128)
    thd = measure.harmonic_distortion(time, vout, 200e3, 2 / 200e3, 2, points=128)
    assert thd < -80
    amplitude = np.max(np.abs(vout[time > 2 / 200e3]))
    assert amplitude == pytest.approx(0.2 * abs(ladder.response([200e3], 2.0)[0]), rel=0.01)


def test_cubic_ota_distorts():
    ladder = model.Ladder(parameters(ideal_ota(cubic=1.0)))
    time, vout = ladder.tone(2.0, 0.2, 200e3, 4, points_per_period=128)
    assert measure.harmonic_distortion(time, vout, 200e3, 2 / 200e3, 2, points=128) > -60


# EXTRACTED NETLISTS

def test_parasitics_are_read(tmp_path):
    netlist = tmp_path / "core.spice"
    netlist.write_text(".subckt winc_core vdd vss n1\nCw0 n1 vss 1.5e-15\nCw1 n1 vdd 2f\n"
                       "X0 n1 vss cap_cmim l=10u w=4.06u\nX1 n1 vdd n1 vss sg13_hv_nmos w=1u l=0.6u\n.ends\n")
    read = blocks.parasitics(netlist, "winc_core")
    assert read.wires == [("n1", "vss", pytest.approx(1.5e-15)), ("n1", "vdd", pytest.approx(2e-15))]
    assert read.mims == [("n1", "vss", pytest.approx(4.06), pytest.approx(10.0))]
    assert len(read.devices) == 1


@pytest.mark.parametrize("text", [
    ".subckt other a\nCw0 a 0 1f\n.ends\n",                       # no winc_core
    ".subckt winc_core a\nX0 a 0 cap_cmim l=1u w=1u\n.ends\n",     # no wiring: a schematic
    ".subckt winc_core a\nCw0 a 0 1.5q\n.ends\n",                 # garbled value
])
def test_bad_extraction_fails(tmp_path, text):
    netlist = tmp_path / "bad.spice"
    netlist.write_text(text)
    with pytest.raises(blocks.BlockError):
        blocks.parasitics(netlist, "winc_core")


def test_missing_extraction_fails(tmp_path):
    with pytest.raises(OSError):
        blocks.parasitics(Path(tmp_path) / "none.spice", "winc_core")


def test_gm_curve_refuses_outside_its_sweep():
    curve = blocks.GmCurve(np.array([1.0, 1.1, 1.2]), np.array([1e-6, 2e-6, 3e-6]))
    assert curve.vc_for(2.5e-6) == pytest.approx(1.15)
    with pytest.raises(blocks.BlockError):
        curve.at(1.3)
    with pytest.raises(blocks.BlockError):
        curve.vc_for(4e-6)


def test_trans_capacitance_away_from_rest_distorts():
    ota = ideal_ota()
    plus, minus = np.meshgrid(ota.charge_swing, ota.charge_swing, indexing="ij")
    ota.trans_plus = -100e-15 * (plus - minus)  # the trim's cancellation lost by 100 fF a volt
    ladder = model.Ladder(parameters(ota))
    time, vout = ladder.tone(2.0, 0.2, 200e3, 4, points_per_period=128)
    assert measure.harmonic_distortion(time, vout, 200e3, 2 / 200e3, 2, points=128) > -75


def test_tone_needs_the_trans_capacitance_tables():
    ota = ideal_ota()
    ota.trans_minus = None
    with pytest.raises(model.ModelError, match="trans-capacitance"):
        model.Ladder(parameters(ota)).tone(2.0, 0.2, 200e3, 4)


# MISMATCH FROM OTA GROUPS

def test_shared_and_own_parts_are_recovered():
    generator = np.random.default_rng(1)
    shared = generator.normal(0.0, [3.0, 0.5], size=(4000, 1, 2))
    own = generator.normal(0.0, [1.0, 2.0], size=(4000, 5, 2))
    mean, shared_covariance, own_covariance = model.shared_and_own(10.0 + shared + own)
    assert mean == pytest.approx([10.0, 10.0], abs=0.1)
    # the small shared part sits under an own part four times its size, so its estimate is the looser
    assert np.sqrt(np.diag(shared_covariance)) == pytest.approx([3.0, 0.5], rel=0.15)
    assert np.sqrt(np.diag(own_covariance)) == pytest.approx([1.0, 2.0], rel=0.03)


def test_shared_and_own_needs_groups():
    with pytest.raises(model.ModelError):
        model.shared_and_own(np.zeros((2, 5, 3)))
    with pytest.raises(model.ModelError):
        model.shared_and_own(np.zeros((10, 1, 3)))
