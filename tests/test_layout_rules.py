"""Layout rule measurement tests on synthetic GDS"""

import math
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from bootosc import layout_rules

ROOT = Path(__file__).parent.parent

METAL1, METAL2, METAL3, TOPMETAL2 = (8, 0), (10, 0), (30, 0), (134, 0)


def write_gds(path, shapes, name="comparator"):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    for layer, shape in shapes:
        if isinstance(shape[0], tuple):
            shape = db.DPolygon([db.DPoint(x, y) for x, y in shape])
        else:
            shape = db.DBox(*shape)
        cell.shapes(layout.layer(*layer)).insert(shape)
    layout.write(str(path))
    return path


def nplus(x1, y1, x2, y2):
    return [(layout_rules.ACTIV, (x1, y1, x2, y2))]


def tie(x1, y1, x2, y2, contact=True, well=False):
    shapes = [(layout_rules.ACTIV, (x1, y1, x2, y2)),
              (layout_rules.PSD, (x1 - 0.1, y1 - 0.1, x2 + 0.1, y2 + 0.1))]
    if contact:
        middle_x, middle_y = (x1 + x2) / 2, (y1 + y2) / 2
        shapes.append((layout_rules.CONT, (middle_x - 0.08, middle_y - 0.08, middle_x + 0.08, middle_y + 0.08)))
    if well:
        shapes.append((layout_rules.NWELL, (x1 - 1, y1 - 1, x2 + 1, y2 + 1)))
    return shapes


def load(tmp_path, shapes):
    return layout_rules.load(write_gds(tmp_path / "cell.gds", shapes), "comparator")


def distance(tmp_path, shapes):
    return layout_rules.tie_distance(load(tmp_path, shapes), report=lambda line: None)


def margin(tmp_path, shapes):
    return layout_rules.wide_space_margin(load(tmp_path, shapes), report=lambda line: None)


def rail_and_line(layer, width, space, run=5.0, length=20.0, line_width=0.16):
    """A rail from x 0 to length and a line above it, run long, space away."""
    bottom = width + space
    return [(layer, (0, 0, length, width)),
            (layer, (2, bottom, 2 + run, bottom + line_width))]


SMALL_METAL1 = [(METAL1, (-50, -50, -49.8, -49.8))]


# LU.b

@pytest.mark.parametrize("offset, expected", [((11.88, 15.84), 19.8), ((12.12, 16.16), 20.2)])
def test_tie_distance_is_euclidean_each_side_of_the_limit(tmp_path, offset, expected):
    # The farthest N+ corner sits diagonally from the tie's corner at (1, 1)
    corner_x, corner_y = 1 + offset[0], 1 + offset[1]
    shapes = tie(0, 0, 1, 1) + nplus(corner_x - 0.5, corner_y - 0.5, corner_x, corner_y)
    found, _ = distance(tmp_path, shapes)
    assert found == pytest.approx(expected, abs=0.005)
    assert (found <= layout_rules.LATCHUP_TIE_UM) == (expected < layout_rules.LATCHUP_TIE_UM)


def test_tie_distance_finds_a_point_inside_an_edge(tmp_path):
    # Ties at both ends of a 70 um strip and one above it at x 28 to 29.
    # The farthest point lies on the lower edge where the right tie and the
    # upper one are equally far, at x = 4127 / 83. Every vertex is 0.5 um from a
    # tie and the centre about 6.1 um.
    shapes = (nplus(0, 0, 70, 0.5) + tie(-1.5, 0, -0.5, 0.5) + tie(70.5, 0, 71.5, 0.5)
              + tie(28, 1.5, 29, 2.5))
    found, place = distance(tmp_path, shapes)
    assert found == pytest.approx(70.5 - 4127 / 83, abs=0.005)
    assert place.center().x * 0.001 == pytest.approx(4127 / 83, abs=0.05)


def test_tie_distance_from_a_slanted_tie(tmp_path):
    # The nearest point of a diamond tie to the far N+ corners is its vertex at (1, 0)
    diamond = ((1, 0), (0, 1), (-1, 0), (0, -1))
    shapes = ([(layout_rules.ACTIV, diamond), (layout_rules.PSD, (-1.2, -1.2, 1.2, 1.2)),
               (layout_rules.CONT, (-0.08, -0.08, 0.08, 0.08))] + nplus(15, -0.25, 20, 0.25))
    found, _ = distance(tmp_path, shapes)
    assert found == pytest.approx(math.hypot(19, 0.25), abs=0.005)


@pytest.mark.parametrize("far_y, near_y", [(0, 40), (40, 0)])
def test_tie_distance_takes_the_farther_area_in_both_orders(tmp_path, far_y, near_y):
    # Each area's own tie is 18 um or 12 um from its far end
    far = tie(0, far_y, 1, far_y + 1) + nplus(2, far_y, 19, far_y + 1)
    near = tie(0, near_y, 1, near_y + 1) + nplus(2, near_y, 13, near_y + 1)
    found, place = distance(tmp_path, far + near)
    assert found == pytest.approx(18.0, abs=0.005)
    assert place.center().x * 0.001 == pytest.approx(19.0, abs=0.01)
    assert place.center().y * 0.001 == pytest.approx(far_y + 0.5, abs=0.6)


def test_tie_distance_skips_what_is_no_tie_and_no_nplus(tmp_path):
    # A tie with no contact and a contacted one in NWell lie close, the real one 15 um away.
    # N+ in an NWell 40 um further out is a well tap, not N+ in the substrate.
    shapes = (nplus(0, 0, 1, 1) + tie(-15, 0, -14, 1) + tie(2, 0, 3, 1, contact=False)
              + tie(0, 3, 1, 4, well=True) + nplus(40, 0, 41, 1)
              + [(layout_rules.NWELL, (39, -1, 42, 2))])
    found, _ = distance(tmp_path, shapes)
    assert found == pytest.approx(15.0, abs=0.005)


@pytest.mark.parametrize("ties", [[], tie(2, 0, 3, 1, contact=False), tie(2, 0, 3, 1, well=True)])
def test_nmos_without_a_tie_fails(tmp_path, ties):
    shapes = nplus(0, 0, 1, 1) + ties + [(layout_rules.PSD, (20, 20, 21, 21)), (layout_rules.CONT, (0.4, 0.4, 0.56, 0.56))]
    with pytest.raises(layout_rules.LayoutRuleError):
        distance(tmp_path, shapes)


# Wide-metal spaces

@pytest.mark.parametrize("space, expected", [(0.21, -0.01), (0.23, 0.01)])
def test_metal1_space_each_side_of_the_limit(tmp_path, space, expected):
    found = margin(tmp_path, rail_and_line(METAL1, 0.5, space))
    assert found.margin_um == pytest.approx(expected, abs=1e-6)
    assert found.space_um == pytest.approx(space, abs=1e-6)
    assert (found.layer, found.rule) == ("Metal1", "M1.e")


def test_metal1_line_of_the_width_limit_is_not_wide(tmp_path):
    with pytest.raises(layout_rules.LayoutRuleError, match="wide"):
        margin(tmp_path, rail_and_line(METAL1, 0.30, 0.20))
    found = margin(tmp_path, rail_and_line(METAL1, 0.31, 0.20))
    assert found.margin_um == pytest.approx(-0.02, abs=1e-6)


def test_space_between_two_wide_lines(tmp_path):
    found = margin(tmp_path, rail_and_line(METAL1, 0.5, 0.20, line_width=0.5))
    assert found.margin_um == pytest.approx(-0.02, abs=1e-6)


def test_far_neighbour_is_measured(tmp_path):
    found = margin(tmp_path, rail_and_line(METAL1, 0.5, 5.0))
    assert found.margin_um == pytest.approx(5.0 - 0.22, abs=1e-6)


@pytest.mark.parametrize("run, expected", [(1.0, layout_rules.REACH_UM), (1.01, -0.02)])
def test_metal1_run_limit(tmp_path, run, expected):
    found = margin(tmp_path, rail_and_line(METAL1, 0.5, 0.20, run=run))
    assert found.margin_um == pytest.approx(expected, abs=1e-6)


@pytest.mark.parametrize("width, run, expected, rule", [
    (12.0, 12.0, -0.1, "M1.f"),
    (12.0, 9.0, 0.28, "M1.e"),
    (9.9, 12.0, 0.28, "M1.e"),
])
def test_metal1_very_wide_lines(tmp_path, width, run, expected, rule):
    found = margin(tmp_path, rail_and_line(METAL1, width, 0.5, run=run, length=30, line_width=0.5))
    assert found.margin_um == pytest.approx(expected, abs=1e-6)
    assert found.rule == rule


@pytest.mark.parametrize("narrow_space, wide_space, rule", [(0.21, 0.65, "M1.e"), (0.25, 0.58, "M1.f")])
def test_worst_rule_in_both_orders(tmp_path, narrow_space, wide_space, rule):
    # A short narrow line below a 12 um rail and a long wide one above it
    shapes = (rail_and_line(METAL1, 12.0, wide_space, run=12, length=30, line_width=0.5)
              + [(METAL1, (2, -narrow_space - 0.16, 7, -narrow_space))])
    found = margin(tmp_path, shapes)
    assert found.margin_um == pytest.approx(-0.01 if rule == "M1.e" else -0.02, abs=1e-6)
    assert found.rule == rule


@pytest.mark.parametrize("layer, expected", [(METAL1, 0.01), (METAL2, -0.01)])
def test_upper_metal_needs_more_space(tmp_path, layer, expected):
    found = margin(tmp_path, SMALL_METAL1 + rail_and_line(layer, 0.4, 0.23, line_width=0.2))
    assert found.margin_um == pytest.approx(expected, abs=1e-6)


def test_metal2_width_limit_is_its_own(tmp_path):
    with pytest.raises(layout_rules.LayoutRuleError, match="wide"):
        margin(tmp_path, SMALL_METAL1 + rail_and_line(METAL2, 0.35, 0.23, line_width=0.2))


@pytest.mark.parametrize("run, expected", [(55.0, -0.5), (45.0, layout_rules.REACH_UM)])
def test_topmetal2_long_run(tmp_path, run, expected):
    shapes = SMALL_METAL1 + rail_and_line(TOPMETAL2, 6.0, 4.5, run=run, length=70, line_width=2.0)
    found = margin(tmp_path, shapes)
    assert found.margin_um == pytest.approx(expected, abs=1e-6)


def test_topmetal2_under_inductor_is_not_wide(tmp_path):
    shapes = (SMALL_METAL1 + rail_and_line(TOPMETAL2, 6.0, 4.5, run=55, length=70, line_width=2.0)
              + [(layout_rules.IND, (-1, -1, 71, 7))])
    with pytest.raises(layout_rules.LayoutRuleError, match="wide"):
        margin(tmp_path, shapes)


@pytest.mark.parametrize("spaces, layer", [((0.21, 0.29), "Metal1"), ((0.27, 0.23), "Metal3")])
def test_worst_layer_in_both_orders(tmp_path, spaces, layer):
    shapes = rail_and_line(METAL1, 0.5, spaces[0]) + rail_and_line(METAL3, 0.5, spaces[1], line_width=0.2)
    found = margin(tmp_path, shapes)
    assert found.margin_um == pytest.approx(-0.01, abs=1e-6)
    assert found.layer == layer


@pytest.mark.parametrize("upper, lower", [(0.25, 0.23), (0.23, 0.25)])
def test_worst_side_of_a_rail_in_both_orders(tmp_path, upper, lower):
    shapes = rail_and_line(METAL1, 0.5, upper) + [(METAL1, (2, -lower - 0.16, 7, -lower))]
    found = margin(tmp_path, shapes)
    assert found.margin_um == pytest.approx(0.01, abs=1e-6)
    assert found.place.endswith(f"{0.5 + upper / 2:.3f}) um" if upper < lower else f"{-lower / 2:.3f}) um")


# Command line

def run(*arguments):
    return subprocess.run([sys.executable, "-m", "bootosc.layout_rules", *map(str, arguments)],
                          cwd=ROOT, capture_output=True, text=True)


def figures(output):
    found = {}
    for line in output.splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            found[name] = float(value)
    return found


def test_command_prints_both_figures(tmp_path):
    shapes = tie(0, 0, 1, 1) + nplus(2, 0, 13, 1) + rail_and_line(METAL1, 0.5, 0.21)
    result = run(write_gds(tmp_path / "cell.gds", shapes), "--cell", "comparator")
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout) == {"tie_distance_um": pytest.approx(12.0, abs=0.005),
                                      "wide_space_margin_um": pytest.approx(-0.01, abs=1e-6)}


def test_command_fails_on_a_missing_file(tmp_path):
    result = run(tmp_path / "none.gds", "--cell", "comparator")
    assert result.returncode != 0
    assert figures(result.stdout) == {}


@pytest.mark.parametrize("content", [bytes(range(256)) * 8, b""])
def test_command_fails_on_a_garbled_file(tmp_path, content):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(content)
    result = run(garbled, "--cell", "comparator")
    assert result.returncode != 0
    assert figures(result.stdout) == {}


def test_command_fails_on_a_truncated_file(tmp_path):
    shapes = tie(0, 0, 1, 1) + nplus(2, 0, 13, 1) + rail_and_line(METAL1, 0.5, 0.21)
    whole = write_gds(tmp_path / "cell.gds", shapes).read_bytes()
    truncated = tmp_path / "truncated.gds"
    truncated.write_bytes(whole[:len(whole) // 2])
    result = run(truncated, "--cell", "comparator")
    assert result.returncode != 0
    assert figures(result.stdout) == {}


def test_command_fails_on_a_missing_cell(tmp_path):
    shapes = tie(0, 0, 1, 1) + nplus(2, 0, 13, 1) + rail_and_line(METAL1, 0.5, 0.21)
    result = run(write_gds(tmp_path / "cell.gds", shapes, name="other"), "--cell", "comparator")
    assert result.returncode != 0


@pytest.mark.parametrize("shapes", [
    nplus(2, 0, 13, 1) + tie(0, 0, 1, 1, contact=False) + [(layout_rules.CONT, (5, 0.4, 5.16, 0.56))]
    + rail_and_line(METAL1, 0.5, 0.21),
    tie(0, 0, 1, 1) + nplus(2, 0, 13, 1) + rail_and_line(METAL1, 0.3, 0.21),
    tie(0, 0, 1, 1) + nplus(2, 0, 13, 1),
])
def test_command_fails_without_a_tie_a_wide_line_or_metal(tmp_path, shapes):
    result = run(write_gds(tmp_path / "cell.gds", shapes), "--cell", "comparator")
    assert result.returncode != 0
    assert result.stderr.strip()
    assert figures(result.stdout) == {}


# Port labels

def labelled(tmp_path, names):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("comparator")
    cell.shapes(layout.layer(8, 0)).insert(db.DBox(0, 0, 10, 10))
    for index, name in enumerate(names):
        cell.shapes(layout.layer(10, 25)).insert(db.DText(name, index, 1))
    layout.write(str(tmp_path / "cell.gds"))
    return layout_rules.load(tmp_path / "cell.gds", "comparator")


def test_ports_read_across_continuation_lines(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cells\n.subckt other a b\n.ends\n.SUBCKT comparator vin vref vbn\n+ arm out vdd vss w=1u\n")
    assert layout_rules.subckt_ports(netlist, "comparator") == ["vin", "vref", "vbn", "arm", "out", "vdd", "vss"]


def test_unlabelled_ports_in_the_netlist_order(tmp_path):
    cell = labelled(tmp_path, ["vdd", "vin", "vss"])
    assert layout_rules.unlabelled_ports(cell, ["vin", "out", "vdd", "arm", "vss"]) == ["out", "arm"]
    assert layout_rules.unlabelled_ports(cell, ["vss", "vin"]) == []


@pytest.mark.parametrize("text", ["* no subcircuit\n", ".subckt comparator a\n.ends\n.subckt comparator a\n.ends\n",
                                  ".subckt comparator\n.ends\n"])
def test_ports_fail_on_a_netlist_without_one_definition(tmp_path, text):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(text)
    with pytest.raises(layout_rules.LayoutRuleError):
        layout_rules.subckt_ports(netlist, "comparator")


def test_ports_fail_without_netlist(tmp_path):
    with pytest.raises(layout_rules.LayoutRuleError):
        layout_rules.subckt_ports(tmp_path / "none.spice", "comparator")
