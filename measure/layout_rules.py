"""Latch-up tie distance (LU.b) and wide-line spacing (M1.e, M1.f, Mn.e, Mn.f, TM2.bR) measured on a GDS."""

import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db
import numpy as np

# layer, datatype
ACTIV, CONT = (1, 0), (6, 0)
NSD, NSD_BLOCK, PSD = (7, 0), (7, 21), (14, 0)
NWELL, PWELL, PWELL_BLOCK = (31, 0), (46, 0), (46, 21)
METALS = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0),
          "TopMetal2": (134, 0)}

TIE_DISTANCE_UM = 20.0
GRID_UM = 0.1


@dataclass
class SpaceRule:
    name: str
    layer: str
    wider_um: float
    run_um: float
    space_um: float


SPACE_RULES = [SpaceRule("M1.e", "Metal1", 0.3, 1.0, 0.22), SpaceRule("M1.f", "Metal1", 10.0, 10.0, 0.6)]
for metal in ("Metal2", "Metal3", "Metal4", "Metal5"):
    SPACE_RULES += [SpaceRule(f"Mn.e {metal}", metal, 0.39, 1.0, 0.24), SpaceRule(f"Mn.f {metal}", metal, 10.0, 10.0, 0.6)]
SPACE_RULES.append(SpaceRule("TM2.bR", "TopMetal2", 5.0, 50.0, 5.0))


class RuleError(Exception):
    pass


def load(path, cell_name=None):
    path = Path(path)
    if not path.is_file():
        raise RuleError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RuleError(f"{path}: unreadable ({error})") from None
    if cell_name:
        if not layout.has_cell(cell_name):
            raise RuleError(f"{path}: no cell {cell_name}")
        top = layout.cell(cell_name)
    else:
        tops = layout.top_cells()
        if len(tops) != 1:
            raise RuleError(f"{path}: {len(tops)} top cells, name the one to check")
        top = tops[0]
    return layout, top


def region(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()


def boxes(reg):
    """Manhattan region as a list of boxes in um, (x0, y0, x1, y1)."""
    result = []
    for polygon in reg.decompose_trapezoids_to_region().each():
        box = polygon.bbox()
        if polygon.area() != box.area():
            raise RuleError(f"a shape at {box} is not Manhattan")
        result.append((box.left, box.bottom, box.right, box.top))
    return np.array(result, dtype=float).reshape(-1, 4)


def tie_distance(layout, top):
    """Largest distance from any part of N+Activ in PWell to a contacted pSD tie in PWell, in um."""
    get = lambda layer: region(layout, top, layer)
    activ = get(ACTIV)
    pwell = (db.Region(top.bbox()) - (get(NWELL) + get(PWELL_BLOCK))) + get(PWELL)
    nsd = (db.Region(top.bbox()) - (get(PSD) + get(NSD_BLOCK))) + get(NSD)
    nplus = activ & nsd & pwell
    ties = (activ & get(PSD) & pwell).interacting(get(CONT))
    if nplus.is_empty():
        raise RuleError("no N+Activ outside a well, so LU.b measured nothing")
    if ties.is_empty():
        return float("inf"), nplus.bbox().center()

    dbu = layout.dbu
    tie_boxes = boxes(ties) * dbu
    step = GRID_UM
    worst, where = 0.0, None
    for x0, y0, x1, y1 in boxes(nplus) * dbu:
        xs = np.linspace(x0, x1, max(2, int(np.ceil((x1 - x0) / step)) + 1))
        ys = np.linspace(y0, y1, max(2, int(np.ceil((y1 - y0) / step)) + 1))
        px, py = (axis.ravel()[:, None] for axis in np.meshgrid(xs, ys))
        dx = np.maximum(np.maximum(tie_boxes[:, 0] - px, px - tie_boxes[:, 2]), 0)
        dy = np.maximum(np.maximum(tie_boxes[:, 1] - py, py - tie_boxes[:, 3]), 0)
        nearest = np.hypot(dx, dy).min(axis=1)
        index = int(nearest.argmax())
        if nearest[index] > worst:
            worst, where = float(nearest[index]), (float(px[index, 0]), float(py[index, 0]))
    return worst, where


def wide_space(layout, top, rule):
    """Closest space beside a line wider than the rule's width over a run above its length, in um, or None."""
    metal = region(layout, top, METALS[rule.layer])
    if metal.is_empty():
        return None, None
    dbu = layout.dbu
    half = int(round(rule.wider_um / dbu)) // 2 + 1
    wide = metal.sized(-half).sized(half) & metal
    if wide.is_empty():
        return None, None
    search = int(round(2 * rule.space_um / dbu))
    run = int(round(rule.run_um / dbu)) + 1
    # no shielding, because the wide part lies inside the metal that it is checked against
    pairs = wide.separation_check(metal, search, False, db.Region.Euclidian, None, run, None, False)
    closest, where = None, None
    for pair in pairs.each():
        distance = pair.distance() * dbu
        if closest is None or distance < closest:
            closest, where = distance, pair.bbox().center()
    return closest, where


def check(path, cell_name=None):
    """Every measured figure and the list of violations."""
    layout, top = load(path, cell_name)
    figures, violations = {}, []

    distance, where = tie_distance(layout, top)
    figures["lu_b_worst_um"] = distance
    if distance > TIE_DISTANCE_UM:
        violations.append(f"LU.b: N+Activ {distance:.2f} um from a substrate tie at {where}, limit {TIE_DISTANCE_UM} um")

    for rule in SPACE_RULES:
        closest, where = wide_space(layout, top, rule)
        key = rule.name.replace(" ", "_").replace(".", "_").lower() + "_space_um"
        figures[key] = closest
        if closest is not None and closest < rule.space_um:
            violations.append(f"{rule.name}: {closest:.3f} um beside a line wider than {rule.wider_um} um "
                              f"at {where}, limit {rule.space_um} um")
    return figures, violations


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("gds")
    parser.add_argument("--cell")
    args = parser.parse_args(argv)
    try:
        figures, violations = check(args.gds, args.cell)
    except RuleError as error:
        print(f"rule check failed: {error}", file=sys.stderr)
        return 2
    for name, value in figures.items():
        if value is None:
            print(f"{name}: no line of that width and run with a neighbour within twice the rule")
        else:
            print(f"{name} = {value:.4g}")
    for violation in violations:
        print(f"violation {violation}")
    print(f"{len(violations)} violations")
    return 1 if violations else 0


if __name__ == "__main__":
    sys.exit(main())
