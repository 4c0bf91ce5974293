import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "layout/rules.py"

ACTIV = (1, 0)
PSD = (14, 0)
NWELL = (31, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
METAL3 = (30, 0)
TOPMETAL2 = (134, 0)

# A small tied N+ area, so that layouts drawn for the metal rules also carry LU.b
TIED_NPLUS = [(ACTIV, (-50, -50, -47, -49)), (PSD, (-48, -50, -47, -49))]


def write_layout(folder, shapes, name="case.gds"):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("case")
    for layer, (x1, y1, x2, y2) in shapes:
        top.shapes(layout.layer(*layer)).insert(db.DBox(x1, y1, x2, y2))
    path = folder / name
    layout.write(str(path))
    return path


def run(path):
    return subprocess.run([sys.executable, str(SCRIPT), str(path)], capture_output=True, text=True, timeout=120)


def figures(result):
    assert result.returncode == 0, result.stderr
    values = {}
    for line in result.stdout.splitlines():
        name, value = line.split(" = ")
        values[name] = float(value)
    return values


def measure(folder, shapes):
    return figures(run(write_layout(folder, shapes)))


# LU.B

def nplus_beside_tie(far_edge):
    """A 1 um tie from x = -1 to 0 and N+ from 0 to far_edge, both 10 um tall."""
    return [(ACTIV, (-1, 0, far_edge, 10)), (PSD, (-1, 0, 0, 10))]


def test_nplus_within_reach_of_its_tie(tmp_path):
    values = measure(tmp_path, nplus_beside_tie(19))
    assert values["lub_worst_um"] == pytest.approx(19, abs=0.05)
    assert values["lub_worst_um"] <= 20


def test_nplus_beyond_reach_of_its_tie(tmp_path):
    values = measure(tmp_path, nplus_beside_tie(21))
    assert values["lub_worst_um"] == pytest.approx(21, abs=0.05)


def test_worst_point_is_a_far_corner(tmp_path):
    # A tie shorter than the N+ area leaves the far corner at the hypotenuse.
    shapes = [(ACTIV, (-1, 0, 12, 5)), (ACTIV, (0, 5, 12, 16)), (PSD, (-1, 0, 0, 5))]
    values = measure(tmp_path, shapes)
    assert values["lub_worst_um"] == pytest.approx((12 ** 2 + 11 ** 2) ** 0.5, abs=0.05)


def test_nplus_inside_a_guard_ring(tmp_path):
    ring = [(0, 0, 40, 1), (0, 39, 40, 40), (0, 0, 1, 40), (39, 0, 40, 40)]
    shapes = [(ACTIV, box) for box in ring] + [(PSD, box) for box in ring] + [(ACTIV, (5, 5, 35, 35))]
    values = measure(tmp_path, shapes)
    assert values["lub_worst_um"] == pytest.approx(19, abs=0.05)


def test_nplus_in_nwell_is_no_part_of_lub(tmp_path):
    shapes = nplus_beside_tie(5) + [(ACTIV, (100, 0, 130, 10)), (NWELL, (99, -1, 131, 11))]
    values = measure(tmp_path, shapes)
    assert values["lub_worst_um"] == pytest.approx(5, abs=0.05)


def test_pplus_in_nwell_is_no_tie(tmp_path):
    shapes = [(ACTIV, (0, 0, 10, 10)), (ACTIV, (-3, 0, -1, 10)), (PSD, (-3, 0, -1, 10)), (NWELL, (-4, -1, -0.5, 11))]
    result = run(write_layout(tmp_path, shapes))
    assert result.returncode != 0
    assert "no substrate tie" in result.stderr
    assert result.stdout == ""


def test_activ_without_psd_is_no_tie(tmp_path):
    result = run(write_layout(tmp_path, [(ACTIV, (0, 0, 10, 10)), (ACTIV, (-3, 0, -1, 10))]))
    assert result.returncode != 0
    assert "no substrate tie" in result.stderr


# WIDE-METAL SPACING

def wide_and_narrow(layer, wide_width, narrow_width, gap, run, wide_first, wide_left):
    """A wide and a narrow line beside each other over the same run, in either order and side."""
    if wide_left:
        wide, narrow = (0, 0, wide_width, run), (wide_width + gap, 0, wide_width + gap + narrow_width, run)
    else:
        narrow, wide = (0, 0, narrow_width, run), (narrow_width + gap, 0, narrow_width + gap + wide_width, run)
    lines = [(layer, wide), (layer, narrow)] if wide_first else [(layer, narrow), (layer, wide)]
    return TIED_NPLUS + lines


ORDERS = [(True, True), (True, False), (False, True), (False, False)]


@pytest.mark.parametrize("wide_first, wide_left", ORDERS)
def test_metal2_too_close_to_a_wide_line(tmp_path, wide_first, wide_left):
    values = measure(tmp_path, wide_and_narrow(METAL2, 1.0, 0.2, 0.23, 2.0, wide_first, wide_left))
    assert values["spacing_violations"] == 1
    assert values["spacing_metal2"] == 1
    assert values["spacing_metal1"] == 0


@pytest.mark.parametrize("wide_first, wide_left", ORDERS)
def test_metal2_clear_of_a_wide_line(tmp_path, wide_first, wide_left):
    values = measure(tmp_path, wide_and_narrow(METAL2, 1.0, 0.2, 0.25, 2.0, wide_first, wide_left))
    assert values["spacing_violations"] == 0


def test_metal2_short_run_is_free(tmp_path):
    values = measure(tmp_path, wide_and_narrow(METAL2, 1.0, 0.2, 0.23, 0.9, True, True))
    assert values["spacing_violations"] == 0


def test_two_wide_metal2_lines(tmp_path):
    values = measure(tmp_path, wide_and_narrow(METAL2, 1.0, 1.0, 0.23, 2.0, True, True))
    assert values["spacing_violations"] == 1


def test_metal2_width_threshold_is_not_metal1s(tmp_path):
    # 0.35 um is wide on Metal1 and not on Metal2.
    metal2 = measure(tmp_path, wide_and_narrow(METAL2, 0.35, 0.2, 0.21, 2.0, True, True))
    assert metal2["spacing_violations"] == 0
    metal1 = measure(tmp_path, wide_and_narrow(METAL1, 0.35, 0.2, 0.21, 2.0, True, True))
    assert metal1["spacing_violations"] == 1
    assert metal1["spacing_metal1"] == 1


@pytest.mark.parametrize("gap, expected", [(0.21, 1), (0.23, 0)])
def test_metal1_beside_a_wide_line(tmp_path, gap, expected):
    values = measure(tmp_path, wide_and_narrow(METAL1, 0.5, 0.16, gap, 2.0, False, False))
    assert values["spacing_metal1"] == expected
    assert values["spacing_violations"] == expected


@pytest.mark.parametrize("gap, run, expected", [(0.5, 12, 1), (0.65, 12, 0), (0.5, 9, 0)])
def test_metal3_beside_a_very_wide_line(tmp_path, gap, run, expected):
    values = measure(tmp_path, wide_and_narrow(METAL3, 11, 0.2, gap, run, True, False))
    assert values["spacing_metal3"] == expected
    assert values["spacing_violations"] == expected


@pytest.mark.parametrize("gap, run, expected", [(4.5, 60, 1), (5.5, 60, 0), (4.5, 40, 0)])
def test_topmetal2_beside_a_wide_line(tmp_path, gap, run, expected):
    values = measure(tmp_path, wide_and_narrow(TOPMETAL2, 6, 2, gap, run, False, True))
    assert values["spacing_topmetal2"] == expected
    assert values["spacing_violations"] == expected


def test_violations_add_up_over_layers(tmp_path):
    shapes = wide_and_narrow(METAL2, 1.0, 0.2, 0.23, 2.0, True, True)
    shapes += [(METAL1, (0, 0, 0.5, 2)), (METAL1, (0.7, 0, 0.86, 2)), (METAL1, (0, 10, 0.5, 12)), (METAL1, (-0.36, 10, -0.2, 12))]
    values = measure(tmp_path, shapes)
    assert values["spacing_metal1"] == 2
    assert values["spacing_metal2"] == 1
    assert values["spacing_violations"] == 3


# FAILURES

def test_missing_layout_fails(tmp_path):
    result = run(tmp_path / "absent.gds")
    assert result.returncode != 0
    assert "no such file" in result.stderr
    assert result.stdout == ""


def test_empty_layout_fails(tmp_path):
    result = run(write_layout(tmp_path, []))
    assert result.returncode != 0
    assert "no shapes" in result.stderr
    assert result.stdout == ""


def test_unreadable_layout_fails(tmp_path):
    path = tmp_path / "case.gds"
    path.write_text("not a layout\n")
    result = run(path)
    assert result.returncode != 0
    assert result.stdout == ""


def test_metal_without_nplus_fails(tmp_path):
    result = run(write_layout(tmp_path, [(METAL2, (0, 0, 1, 2))]))
    assert result.returncode != 0
    assert "nothing to measure" in result.stderr
    assert result.stdout == ""


# THE NETLIST OF THE SIGN-OFF

def run_for(path, netlist):
    environment = {**__import__("os").environ, "SIGNOFF_NETLIST": str(netlist)}
    return subprocess.run([sys.executable, str(SCRIPT), str(path)], capture_output=True, text=True, timeout=120,
                          env=environment)


def test_layout_of_the_netlists_cell_is_measured(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt other a b\n.ends\n.SUBCKT case vdd vss\n.ends\n")
    values = figures(run_for(write_layout(tmp_path, nplus_beside_tie(10)), netlist))
    assert values["lub_worst_um"] == pytest.approx(10, abs=0.05)


def test_layout_of_another_cell_fails(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt casewide vdd vss\n.ends\n")
    result = run_for(write_layout(tmp_path, nplus_beside_tie(10)), netlist)
    assert result.returncode != 0 and "not a subcircuit" in result.stderr
    assert result.stdout == ""


def test_missing_netlist_fails(tmp_path):
    result = run_for(write_layout(tmp_path, nplus_beside_tie(10)), tmp_path / "absent.spice")
    assert result.returncode != 0 and "no such netlist" in result.stderr
