"""Latch-up tie distance (LU.b) and wide-metal spacing of the IHP SG13G2 kit, measured on a GDS."""

import argparse
import math
import sys

import klayout.db as db

# GDS layers of the kit's layer map
ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
IND = (27, 0)

TIE_DISTANCE = 20.0

# (rule, layer name, layer, wider than, run above, space) in um
WIDE_METAL = [
    ("M1.e", "Metal1", (8, 0), 0.3, 1.0, 0.22),
    ("M1.f", "Metal1", (8, 0), 10.0, 10.0, 0.6),
]
for number, layer in [(2, (10, 0)), (3, (30, 0)), (4, (50, 0)), (5, (67, 0))]:
    WIDE_METAL += [
        (f"M{number}.e", f"Metal{number}", layer, 0.39, 1.0, 0.24),
        (f"M{number}.f", f"Metal{number}", layer, 10.0, 10.0, 0.6),
    ]
# TM2.bR is one of the kit's recommended rules, which its deck runs only on request.
WIDE_METAL.append(("TM2.bR", "TopMetal2", (134, 0), 5.0, 50.0, 5.0))


class CannotRun(Exception):
    pass


def load(path, top_name):
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise CannotRun(f"cannot read {path}: {error}")

    if top_name:
        top = layout.cell(top_name)
        if top is None:
            raise CannotRun(f"{path} has no cell {top_name}")
        return layout, top
    tops = layout.top_cells()
    if len(tops) != 1:
        names = ", ".join(cell.name for cell in tops) or "none"
        raise CannotRun(f"{path} needs one top cell, it has {len(tops)} ({names}); give --top")
    return layout, tops[0]


def region(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    shapes = db.Region(top.begin_shapes_rec(index))
    shapes.merge()
    return shapes


def um(layout, value):
    return value * layout.dbu


def point_text(layout, point):
    return f"({um(layout, point.x):.3f}, {um(layout, point.y):.3f})"


def segment_distance(point, edge):
    px, py = point.x, point.y
    ax, ay, bx, by = edge.p1.x, edge.p1.y, edge.p2.x, edge.p2.y
    dx, dy = bx - ax, by - ay
    length2 = dx * dx + dy * dy
    t = 0.0 if length2 == 0 else max(0.0, min(1.0, ((px - ax) * dx + (py - ay) * dy) / length2))
    return math.hypot(px - ax - t * dx, py - ay - t * dy)


def disc(radius, points=256):
    # The polygon is drawn outside the circle, so no point beyond the radius counts as covered.
    outer = radius / math.cos(math.pi / points)
    return db.Polygon([
        db.Point(round(outer * math.cos(2 * math.pi * (k + 0.5) / points)),
                 round(outer * math.sin(2 * math.pi * (k + 0.5) / points)))
        for k in range(points)
    ])


def farthest_corner(polygon, tie_edges):
    if not tie_edges:
        return math.inf, polygon.bbox().center()
    return max((min(segment_distance(point, edge) for edge in tie_edges), point)
               for point in polygon.each_point_hull())


def check_latchup(layout, top):
    # N+ and ties as the kit's deck derives them
    activ = region(layout, top, ACTIV)
    psd = region(layout, top, PSD)
    no_pwell = region(layout, top, NWELL) + region(layout, top, PWELL_BLOCK)
    nplus = (activ - psd - region(layout, top, NSD_BLOCK)) - no_pwell
    ties = (activ & psd) - no_pwell

    if activ.is_empty():
        return None, "no Activ shapes"
    if nplus.is_empty():
        return None, "no N+ Activ outside NWell"

    # Every part of N+ is held to the distance, as the rule is worded. The kit's
    # deck flags only N+ areas that no sized tie touches at all.
    reach = ties.minkowski_sum(disc(TIE_DISTANCE / layout.dbu)) if not ties.is_empty() else db.Region()
    far = nplus - reach
    far.merge()
    tie_edges = list(ties.edges().each())
    if far.is_empty():
        corner = max(farthest_corner(polygon, tie_edges)[0] for polygon in nplus.each())
        return True, (f"pass ({nplus.count()} N+ areas outside NWell, {ties.count()} substrate ties, "
                      f"every part within {TIE_DISTANCE:g} um, farthest N+ corner {um(layout, corner):.2f} um)")

    worst = sorted((farthest_corner(polygon, tie_edges) for polygon in far.each()), key=lambda item: -item[0])
    where = "; ".join(
        f"{point_text(layout, point)} " + ("with no tie in the layout" if math.isinf(distance)
                                           else f"{um(layout, distance):.2f} um from a tie")
        for distance, point in worst[:3])
    return False, f"FAIL, {far.count()} violations (N+ beyond {TIE_DISTANCE:g} um of a substrate tie): {where}"


def check_wide_metal(layout, top, layer_name, layer, width, run, space):
    metal = region(layout, top, layer)
    if metal.is_empty():
        return None, f"no {layer_name} shapes"

    # the kit leaves inductors out of the wide TopMetal2 lines
    lines, scope = metal, ""
    if layer_name == "TopMetal2":
        lines, scope = metal - region(layout, top, IND), " outside inductors"
    half = round(width / 2 / layout.dbu)
    wide = lines.sized(-half).sized(half)
    if wide.is_empty():
        return True, f"pass (no {layer_name} line wider than {width:g} um{scope})"

    pairs = metal.separation_check(wide, round(space / layout.dbu), False, db.Metrics.Projection,
                                   None, round(run / layout.dbu) + 1, None)
    if pairs.is_empty():
        return True, (f"pass ({wide.count()} {layer_name} areas wider than {width:g} um, "
                      f"space at least {space:g} um over runs above {run:g} um)")

    found = sorted((pair.distance(), pair.bbox().center()) for pair in pairs.each())
    where = "; ".join(f"{um(layout, distance):.3f} um at {point_text(layout, point)}" for distance, point in found[:3])
    return False, f"FAIL, {len(found)} violations (space under {space:g} um): {where}"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("--top")
    options = parser.parse_args(argv)

    try:
        layout, top = load(options.gds, options.top)
    except CannotRun as error:
        print(f"error: {error}")
        return 2

    results = [("LU.b", *check_latchup(layout, top))]
    for rule, *settings in WIDE_METAL:
        results.append((rule, *check_wide_metal(layout, top, *settings)))

    for rule, passed, text in results:
        print(f"{rule}: {text}")

    failed = [rule for rule, passed, text in results if passed is False]
    measured = [rule for rule, passed, text in results if passed is not None]
    if not measured:
        print(f"verdict: ERROR, {top.name} has no shape that these rules measure")
        return 2
    if failed:
        print(f"verdict: FAIL ({', '.join(failed)}) on {top.name}")
        return 1
    print(f"verdict: PASS ({len(measured)} rules measured, {len(results) - len(measured)} without shapes) on {top.name}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
