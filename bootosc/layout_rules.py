"""Latch-up and wide-metal rules on a drawn cell"""

import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db


class LayoutRuleError(Exception):
    """A layout on which a rule figure cannot be measured."""


# SG13G2 GDS layers
ACTIV = (1, 0)
CONT = (6, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
IND = (27, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)

LATCHUP_TIE_UM = 20.0

# Sides of the polygon that stands in for a circle when the ties are grown
CIRCLE_SIDES = 256

# Spaces are searched for out to these distances beyond each rule's own space,
# the far one only where the near one finds none
REACHES_UM = (1.0, 20.0)
REACH_UM = REACHES_UM[-1]


@dataclass(frozen=True)
class SpaceRule:
    name: str
    width_um: float
    run_um: float
    space_um: float
    without_inductor: bool = False


# Wide-metal space rules, from the SG13G2 KLayout DRC rule deck
#
# The deck's sections 5.16 Metal1 (M1.e, M1.f), 5.17 Metal(n) (Mn.e, Mn.f) and
# 5.25 TopMetal2 (TM2.bR) are followed as written there. A wide part is what
# survives shrinking the layer by half the width limit and growing it back, so a
# line of exactly the limit vanishes and only a wider one counts. The space is
# measured from every edge of the layer to the edges of the wide part
# (Euclidean, so a notch counts too). The run is the projection of one whole
# edge onto the other, and it must exceed the rule's run by at least 1 nm.
# TM2.bR leaves out TopMetal2 under the inductor marker.
#
# The check runs without shielding, unlike the deck. With shielding, KLayout
# takes the coincident edges of the layer and of its own wide part as shields,
# so it loses the space between two wide lines. Without it, a pair can be
# measured through a shape between them, but that pair is always farther apart
# than the shape is.
METAL_RULES = [
    ("Metal1", (8, 0), [SpaceRule("M1.e", 0.30, 1.0, 0.22), SpaceRule("M1.f", 10.0, 10.0, 0.60)]),
    *[(f"Metal{index}", layer, [SpaceRule(f"M{index}.e", 0.39, 1.0, 0.24), SpaceRule(f"M{index}.f", 10.0, 10.0, 0.60)])
      for index, layer in [(2, (10, 0)), (3, (30, 0)), (4, (50, 0)), (5, (67, 0))]],
    ("TopMetal2", (134, 0), [SpaceRule("TM2.bR", 5.0, 50.0, 5.0, without_inductor=True)]),
]


@dataclass
class Cell:
    layout: db.Layout
    cell: db.Cell

    def dbu(self, microns):
        return int(round(microns / self.layout.dbu))

    def microns(self, units):
        return units * self.layout.dbu

    def place(self, box):
        centre = box.center()
        return f"({self.microns(centre.x):.3f}, {self.microns(centre.y):.3f}) um"

    def region(self, layer):
        index = self.layout.find_layer(db.LayerInfo(*layer))
        if index is None:
            return db.Region()
        return db.Region(self.cell.begin_shapes_rec(index))


def load(path, cell_name=None):
    path = Path(path)
    if not path.is_file():
        raise LayoutRuleError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LayoutRuleError(f"{path}: unreadable: {error}") from None
    if cell_name is None:
        tops = layout.top_cells()
        if len(tops) != 1:
            raise LayoutRuleError(f"{path}: {len(tops)} top cells, name one with --cell")
        cell = tops[0]
    else:
        cell = layout.cell(cell_name)
        if cell is None:
            raise LayoutRuleError(f"{path}: no cell {cell_name}")
    return Cell(layout, cell)


def needed(cell, name, layer):
    shapes = cell.region(layer)
    if shapes.is_empty():
        raise LayoutRuleError(f"{name} ({layer[0]}/{layer[1]}) has no shapes in {cell.cell.name}")
    return shapes


# LU.b: farthest N+ point from a substrate tie

def circle_points(radius):
    """Vertices of a polygon inscribed in a circle of radius dbu, on the grid, from angle 0."""
    points = []
    for step in range(CIRCLE_SIDES):
        angle = 2 * math.pi * step / CIRCLE_SIDES
        points.append((round(radius * math.cos(angle)), round(radius * math.sin(angle))))
    return points


def grown_box(box, points):
    # Put each quarter of the circle on its own corner, which is the Minkowski
    # sum exactly and much faster than KLayout's general one.
    corners = [(box.right, box.top), (box.left, box.top), (box.left, box.bottom), (box.right, box.bottom)]
    quarter = CIRCLE_SIDES // 4
    outline = []
    for index, (x, y) in enumerate(corners):
        for step in range(index * quarter, (index + 1) * quarter + 1):
            dx, dy = points[step % CIRCLE_SIDES]
            outline.append(db.Point(x + dx, y + dy))
    return db.Polygon(outline)


def grown(pieces, radius):
    if radius <= 0:
        return pieces.dup()
    points = circle_points(radius)
    circle = db.Polygon([db.Point(x, y) for x, y in points])
    return db.Region([grown_box(piece.bbox(), points) if piece.is_box() else piece.minkowski_sum(circle, False)
                      for piece in pieces.each()]).merged()


def uncovered(nplus, pieces, radius):
    return nplus - grown(pieces, radius)


def tie_distance(cell, report=print):
    """Largest distance in um from any point of N+ outside a well to a tie, and where it is.

    The deck's own LU.b flags only an N+ area with no tie within 20 um at all,
    so a long area tied at one end passes there. Here every point counts.
    """
    activ = needed(cell, "Activ", ACTIV)
    psd = needed(cell, "pSD", PSD)
    contacts = needed(cell, "Cont", CONT)

    # Split N+ and ties
    # Outside a well is outside NWell and PWell:block, as in the deck, and Activ
    # under nSD:block is no N+. A tie must also hold a contact, which the deck
    # does not ask.
    wells = cell.region(NWELL) + cell.region(PWELL_BLOCK)
    nplus = (activ - psd - cell.region(NSD_BLOCK) - wells).merged()
    ties = ((activ & psd) - wells).merged().interacting(contacts)
    report(f"LU.b: {nplus.count()} N+ areas outside a well, {ties.count()} contacted substrate ties")
    if nplus.is_empty():
        raise LayoutRuleError(f"no N+ Activ outside NWell in {cell.cell.name}")
    if ties.is_empty():
        raise LayoutRuleError(f"no contacted pSD Activ outside NWell (substrate tie) in {cell.cell.name}")

    # Bracket the distance
    pieces = ties.decompose_convex_to_region()
    extent = nplus.bbox() + ties.bbox()
    low, high = 0, int(math.ceil(math.hypot(extent.width(), extent.height()))) + 2
    if not uncovered(nplus, pieces, high).is_empty():
        raise LayoutRuleError("N+ is not covered by the ties grown over the whole cell")

    # Bisect on the grown ties
    while high - low > 1:
        middle = (low + high) // 2
        if uncovered(nplus, pieces, middle).is_empty():
            high = middle
        else:
            low = middle
    farthest = uncovered(nplus, pieces, low).bbox()

    # Bound the figure
    # The inscribed polygon understates the circle by cos(pi/sides), its vertices
    # are rounded to the grid by up to 0.71 dbu, and the boolean can lose an
    # uncovered sliver under 1 dbu wide, so 2 dbu are added to the upper end.
    lower = cell.microns(low * math.cos(math.pi / CIRCLE_SIDES) - 1)
    upper = cell.microns(high + 2)
    report(f"LU.b: farthest N+ point near {cell.place(farthest)}, "
           f"between {lower:.4f} and {upper:.4f} um from a tie")
    return upper, farthest


# Wide-metal spaces

@dataclass
class Space:
    layer: str
    rule: str
    space_um: float
    margin_um: float
    place: str


def rule_spaces(cell, layer_name, metal, rule, inductor):
    half = cell.dbu(rule.width_um / 2)
    source = metal - inductor if rule.without_inductor else metal
    wide = source.sized(-half).sized(half)
    if wide.is_empty():
        return None
    for reach in REACHES_UM:
        pairs = metal.separation_check(wide, cell.dbu(rule.space_um + reach),
                                       metrics=db.Metrics.Euclidian,
                                       min_projection=cell.dbu(rule.run_um) + 1,
                                       shielded=False)
        if not pairs.is_empty():
            break
    found = []
    for pair in pairs.each():
        space = cell.microns(pair.distance())
        found.append(Space(layer_name, rule.name, space, space - rule.space_um, cell.place(pair.bbox())))
    return found


def wide_space_margin(cell, report=print):
    """Least space beside a wide line minus the space required, in um, with its place."""
    needed(cell, "Metal1", METAL_RULES[0][1])
    inductor = cell.region(IND)
    worst, any_wide = None, False
    for layer_name, layer, rules in METAL_RULES:
        metal = cell.region(layer)
        if metal.is_empty():
            report(f"{layer_name}: no shapes")
            continue
        for rule in rules:
            spaces = rule_spaces(cell, layer_name, metal, rule, inductor)
            if spaces is None:
                report(f"{layer_name} {rule.name}: no part wider than {rule.width_um:g} um")
                continue
            any_wide = True
            if not spaces:
                report(f"{layer_name} {rule.name}: no run over {rule.run_um:g} um "
                       f"within {rule.space_um + REACH_UM:g} um of a wide part")
                continue
            least = min(spaces, key=lambda space: space.margin_um)
            report(f"{layer_name} {rule.name}: {len(spaces)} spaces, least {least.space_um:.3f} um "
                   f"against {rule.space_um:g} um at {least.place}")
            if worst is None or least.margin_um < worst.margin_um:
                worst = least

    if not any_wide:
        raise LayoutRuleError(f"no line on Metal1 to Metal5 or TopMetal2 is wide in {cell.cell.name}")
    if worst is None:
        # Report the reach as the margin, which is then a lower bound
        report(f"wide lines: no neighbour within reach, so the margin is at least {REACH_UM:g} um")
        return Space("", "", math.inf, REACH_UM, "")
    report(f"wide lines: least margin {worst.margin_um:.3f} um on {worst.layer} ({worst.rule}) at {worst.place}")
    return worst


def subckt_ports(netlist, name):
    """Ports of subcircuit name in a SPICE netlist, continuation lines joined."""
    path = Path(netlist)
    if not path.is_file():
        raise LayoutRuleError(f"{netlist}: no such netlist")
    lines = []
    for line in path.read_text(errors="replace").splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    found = [line.split()[2:] for line in lines if [word.lower() for word in line.split()[:2]] == [".subckt", name.lower()]]
    if len(found) != 1:
        raise LayoutRuleError(f"{netlist} defines subcircuit {name} {len(found)} times, not once")
    ports = [word for word in found[0] if "=" not in word]
    if not ports:
        raise LayoutRuleError(f"subcircuit {name} in {netlist} has no ports")
    return ports


def unlabelled_ports(cell, ports):
    """Ports with no text label in the top cell, in the order given."""
    labels = set()
    for index in cell.layout.layer_indexes():
        for shape in cell.cell.shapes(index).each():
            if shape.is_text():
                labels.add(shape.text_string)
    return [port for port in ports if port not in labels]


def main(argv=None):
    parser = argparse.ArgumentParser(description="Measure LU.b and the wide-metal spaces on a GDS cell.")
    parser.add_argument("gds", help="GDS file")
    parser.add_argument("--cell", help="cell to measure (default: the only top cell)")
    parser.add_argument("--netlist", help="netlist whose subcircuit of the cell gives the ports that must be labelled")
    options = parser.parse_args(argv)

    try:
        print(f"read {options.gds}", flush=True)
        cell = load(options.gds, options.cell)
        print(f"cell {cell.cell.name}, grid {cell.layout.dbu * 1000:g} nm", flush=True)
    except LayoutRuleError as error:
        print(f"layout_rules: {error}", file=sys.stderr)
        return 1

    # Measure both rules, so that one failure does not hide the other
    # Figures are printed only when both could be measured.
    figures, failed = {}, False
    for name, measure in [("tie_distance_um", lambda: tie_distance(cell)[0]),
                          ("wide_space_margin_um", lambda: wide_space_margin(cell).margin_um)]:
        try:
            figures[name] = measure()
        except LayoutRuleError as error:
            print(f"layout_rules: {error}", file=sys.stderr)
            failed = True
        sys.stdout.flush()

    # Check that every port of the circuit is labelled in the top cell
    if options.netlist:
        try:
            ports = subckt_ports(options.netlist, cell.cell.name)
            missing = unlabelled_ports(cell, ports)
            print(f"ports: {len(ports) - len(missing)} of {len(ports)} labelled in {cell.cell.name}"
                  + (f", none for {', '.join(missing)}" if missing else ""), flush=True)
            if missing:
                failed = True
        except LayoutRuleError as error:
            print(f"layout_rules: {error}", file=sys.stderr)
            failed = True

    if failed:
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
