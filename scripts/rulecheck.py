"""Latch-up and wide-metal spacing rules of IHP SG13G2 that the sign-off DRC leaves out.

Rules and numbers are those of the kit, $PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/drc:
docs/main_rules.md (sections 5.16, 5.17, 5.25 and 7.2) and rule_decks/sg13g2_tech_default.json
(M1_e, M1_f, Mn_e, Mn_f, LU_b). Layer numbers and the derived layers (N+ is Activ outside pSD and
the nSD block, a substrate tie is Activ inside pSD, PWell is wherever NWell and the PWell block are
not) follow ihp-sg13g2.drc and rule_decks/layers_def.drc.

LU.b is checked more strictly than the kit's deck (rule_decks/feol/7_2_latchup.drc), which flags only
N+ regions that do not touch the grown ties at all. Here every part of the N+ must lie within 20 um.
TopMetal2's rule is TM2.bR, which the kit does not check inside IND.
"""

import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

import gdstk
import numpy as np

GRID = 0.001  # um, the kit's database unit
TOLERANCE = GRID / 2

# LAYERS
ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
DIGISUB = (60, 0)
IND = (27, 0)
METALS = {
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}


@dataclass(frozen=True)
class SpacingRule:
    name: str
    layer: str
    width: float  # a line wider than this
    run: float  # over a parallel run longer than this
    space: float  # needs at least this to its neighbour


LATCHUP_DISTANCE = 20.0  # LU.b
SPACING_RULES = [
    SpacingRule("M1.e", "Metal1", 0.3, 1.0, 0.22),
    SpacingRule("M1.f", "Metal1", 10.0, 10.0, 0.6),
    *[SpacingRule(f"M{n}.e", f"Metal{n}", 0.39, 1.0, 0.24) for n in range(2, 6)],
    *[SpacingRule(f"M{n}.f", f"Metal{n}", 10.0, 10.0, 0.6) for n in range(2, 6)],
    SpacingRule("TM2.bR", "TopMetal2", 5.0, 50.0, 5.0),
]


class RuleCheckError(Exception):
    """The layout can't be read, or a check can't run on it."""


@dataclass
class Violation:
    rule: str
    text: str
    box: tuple

    def __str__(self):
        (x1, y1), (x2, y2) = self.box
        return f"{self.rule}: {self.text} at ({x1:.3f}, {y1:.3f}) to ({x2:.3f}, {y2:.3f}) um"


# READING


def load(path, cell_name):
    path = Path(path)
    if not path.is_file():
        raise RuleCheckError(f"{path}: no such GDS file")
    try:
        library = gdstk.read_gds(str(path), unit=1e-6)
    except Exception as error:
        raise RuleCheckError(f"{path}: not a readable GDS file ({error})") from error
    cells = {cell.name: cell for cell in library.cells}
    if cell_name not in cells:
        raise RuleCheckError(f"{path}: no cell named {cell_name} (cells: {', '.join(sorted(cells)) or 'none'})")
    cell = cells[cell_name]

    by_layer = {}
    for polygon in cell.get_polygons():
        by_layer.setdefault((polygon.layer, polygon.datatype), []).append(polygon)
    return by_layer


def merged(polygons):
    if not polygons:
        return []
    return gdstk.boolean(polygons, [], "or", precision=GRID)


def subtract(polygons, others):
    if not polygons:
        return []
    if not others:
        return list(polygons)
    return gdstk.boolean(polygons, others, "not", precision=GRID)


def intersect(polygons, others):
    if not polygons or not others:
        return []
    return gdstk.boolean(polygons, others, "and", precision=GRID)


def bounding_box(polygons):
    points = np.concatenate([polygon.points for polygon in polygons])
    return tuple(points.min(axis=0)), tuple(points.max(axis=0))


# LU.B


def check_latchup(by_layer):
    activ = by_layer.get(ACTIV, [])
    if not activ:
        raise RuleCheckError("no Activ (1/0) in the cell, so LU.b can't run")

    psd = by_layer.get(PSD, [])
    not_pwell = by_layer.get(NWELL, []) + by_layer.get(PWELL_BLOCK, []) + by_layer.get(DIGISUB, [])
    n_plus = subtract(activ, psd + by_layer.get(NSD_BLOCK, []))
    n_plus_pwell = subtract(n_plus, not_pwell)
    ties = subtract(intersect(activ, psd), not_pwell)

    # Round joins with 1000 points a circle keep the grown ties within 0.1 nm of a Euclidean 20 um.
    # The chords lie inside the arcs, so the error is on the safe side.
    reach = gdstk.offset(ties, LATCHUP_DISTANCE, join="round", tolerance=1000, precision=GRID) if ties else []
    far = [polygon for polygon in subtract(n_plus_pwell, reach) if polygon.area() > GRID * GRID]
    return [
        Violation(
            "LU.b",
            f"{polygon.area():.3f} um2 of N+ Activ in PWell farther than {LATCHUP_DISTANCE:g} um from a substrate tie",
            bounding_box([polygon]),
        )
        for polygon in far
    ]


# WIDE-METAL SPACING


def edges(polygons, layer):
    """Axis-parallel edges as rows (axis, position, low, high, outward), where axis 0 is an edge
    along y (a vertical edge at x = position) and outward is +1 or -1 along the other axis.
    Collinear pieces with the same outward side are joined, because merged polygons with holes
    split their edges where gdstk bridges to a hole."""
    pieces = {}
    for polygon in polygons:
        points = polygon.points
        x, y = points[:, 0], points[:, 1]
        signed_area = 0.5 * np.sum(x * np.roll(y, -1) - np.roll(x, -1) * y)
        turn = 1 if signed_area > 0 else -1
        for start, end in zip(points, np.roll(points, -1, axis=0)):
            dx, dy = end - start
            if abs(dx) <= TOLERANCE and abs(dy) <= TOLERANCE:
                continue
            if abs(dx) <= TOLERANCE:
                # counter-clockwise polygons have their inside on the left of each edge
                key = (0, round(start[0] / GRID), turn * (1 if dy > 0 else -1))
                low, high = sorted((start[1], end[1]))
            elif abs(dy) <= TOLERANCE:
                key = (1, round(start[1] / GRID), turn * (-1 if dx > 0 else 1))
                low, high = sorted((start[0], end[0]))
            else:
                raise RuleCheckError(
                    f"{layer} has an edge that is not parallel to an axis, from ({start[0]:.3f}, {start[1]:.3f}) "
                    f"to ({end[0]:.3f}, {end[1]:.3f}), and the wide-metal check handles Manhattan shapes only"
                )
            pieces.setdefault(key, []).append((low, high))

    rows = []
    for (axis, position, outward), intervals in pieces.items():
        intervals.sort()
        low, high = intervals[0]
        for next_low, next_high in intervals[1:]:
            if next_low <= high + TOLERANCE:
                high = max(high, next_high)
            else:
                rows.append((axis, position * GRID, low, high, outward))
                low, high = next_low, next_high
        rows.append((axis, position * GRID, low, high, outward))
    return np.array(rows, dtype=float).reshape(-1, 5)


def gap_box(axis, near, far, low, high):
    if axis == 0:
        return (near, low), (far, high)
    return (low, near), (high, far)


def check_spacing(rule, metal, excluded):
    # Opening by half the width keeps the parts wider than it. A line exactly that wide erodes to
    # nothing, as in the kit's deck.
    half = rule.width / 2
    core = gdstk.offset(metal, -half, join="miter", precision=GRID)
    wide = gdstk.offset(core, half, join="miter", precision=GRID) if core else []
    wide = intersect(wide, metal)
    if not wide:
        return []

    wide_edges = edges(wide, rule.layer)
    metal_edges = edges(metal, rule.layer)
    found = {}
    for axis, position, low, high, outward in wide_edges:
        # facing edges of any metal, the wide line's own included, across a gap under the rule
        gap = (metal_edges[:, 1] - position) * outward
        overlap_low = np.maximum(metal_edges[:, 2], low)
        overlap_high = np.minimum(metal_edges[:, 3], high)
        facing = (
            (metal_edges[:, 0] == axis)
            & (metal_edges[:, 4] == -outward)
            & (gap > TOLERANCE)
            & (gap < rule.space - TOLERANCE)
            & (overlap_high - overlap_low > rule.run + TOLERANCE)
        )
        for index in np.nonzero(facing)[0]:
            near, far = sorted((position, metal_edges[index, 1]))
            box = gap_box(int(axis), near, far, overlap_low[index], overlap_high[index])
            # Only the part of the gap that is empty space counts, and it must still span the
            # whole gap over more than the run.
            for free in subtract([gdstk.rectangle(*box)], metal + excluded):
                (x1, y1), (x2, y2) = bounding_box([free])
                across, along = (x2 - x1, y2 - y1) if axis == 0 else (y2 - y1, x2 - x1)
                if across < far - near - TOLERANCE or along <= rule.run + TOLERANCE:
                    continue
                key = (round(x1 / GRID), round(y1 / GRID), round(x2 / GRID), round(y2 / GRID))
                found[key] = Violation(
                    rule.name,
                    f"{rule.layer} wider than {rule.width:g} um is {far - near:.3f} um from its neighbour "
                    f"over {along:.3f} um (at least {rule.space:g} um over a run above {rule.run:g} um)",
                    ((x1, y1), (x2, y2)),
                )
    return list(found.values())


def check_wide_metal(by_layer):
    if not by_layer.get(METALS["Metal1"]):
        raise RuleCheckError("no Metal1 (8/0) in the cell, so the wide-metal spacing can't run")
    violations = []
    for rule in SPACING_RULES:
        metal = merged(by_layer.get(METALS[rule.layer], []))
        if not metal:
            continue
        excluded = merged(by_layer.get(IND, [])) if rule.layer == "TopMetal2" else []
        violations += check_spacing(rule, metal, excluded)
    return violations


def check(path, cell_name):
    by_layer = load(path, cell_name)
    return check_latchup(by_layer) + check_wide_metal(by_layer)


# COMMAND LINE


def main(argv=None):
    parser = argparse.ArgumentParser(description="Check LU.b and the wide-metal spacing rules on a GDS.")
    parser.add_argument("gds", nargs="?", default="build/gds/loopcore.gds")
    parser.add_argument("--cell", default="loopcore", help="top cell")
    arguments = parser.parse_args(argv)

    try:
        violations = check(arguments.gds, arguments.cell)
    except RuleCheckError as error:
        print(f"rulecheck: error: {error}", file=sys.stderr)
        return 2

    for violation in violations:
        print(violation)
    if violations:
        print(f"rulecheck: {arguments.cell} in {arguments.gds}: {len(violations)} violations")
        return 1
    print(f"rulecheck: {arguments.cell} in {arguments.gds}: clean")
    return 0


if __name__ == "__main__":
    sys.exit(main())
