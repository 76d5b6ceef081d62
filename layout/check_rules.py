#!/usr/bin/env python3
# ======================================================================
# check_rules.py  LU.b and wide-metal spacing on a GDS
# ======================================================================
import argparse
import math
import os
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as kdb

# ----------------------------------------------------------------------
# SG13G2 layers and rule values
# ----------------------------------------------------------------------
LAYERS = {
    "Activ":       (1, 0),
    "nSD":         (7, 0),
    "nSD:block":   (7, 21),
    "pSD":         (14, 0),
    "NWell":       (31, 0),
    "PWell":       (46, 0),
    "PWell:block": (46, 21),
    "Metal1":      (8, 0),
    "Metal2":      (10, 0),
    "Metal3":      (30, 0),
    "Metal4":      (50, 0),
    "Metal5":      (67, 0),
    "TopMetal2":   (134, 0),
}

LUB_RULE_UM = 20.0

# rule, layer, width above, run above, min space (um)
WIDE_RULES = (
    ("M1.e",   "Metal1",    0.30,  1.0, 0.22),
    ("M1.f",   "Metal1",   10.0,  10.0, 0.60),
    ("M2.e",   "Metal2",    0.39,  1.0, 0.24),
    ("M2.f",   "Metal2",   10.0,  10.0, 0.60),
    ("M3.e",   "Metal3",    0.39,  1.0, 0.24),
    ("M3.f",   "Metal3",   10.0,  10.0, 0.60),
    ("M4.e",   "Metal4",    0.39,  1.0, 0.24),
    ("M4.f",   "Metal4",   10.0,  10.0, 0.60),
    ("M5.e",   "Metal5",    0.39,  1.0, 0.24),
    ("M5.f",   "Metal5",   10.0,  10.0, 0.60),
    ("TM2.bR", "TopMetal2", 5.0,  50.0, 5.00),
)

# Spaces up to this multiple of the rule value are searched for the
# smallest-space figure, so a passing layout still shows its margin.
SEARCH_FACTOR = 2.0

DISK_VERTICES = 256


class LayoutError(Exception):
    pass


@dataclass
class LatchupResult:
    areas: int = 0
    violations: int = 0
    worst_um: float = None
    notes: list = field(default_factory=list)

    @property
    def judged(self):
        return self.areas > 0


@dataclass
class WideResult:
    rule: str
    layer: str
    shapes: int = 0
    wide_lines: int = 0
    violations: int = 0
    smallest_um: float = None
    notes: list = field(default_factory=list)

    @property
    def figure(self):
        return self.rule.lower().replace(".", "_") + "_space_um"


# ----------------------------------------------------------------------
# Layout input
# ----------------------------------------------------------------------
def load(gds, cell_name):
    path = Path(gds)
    if not path.is_file():
        raise LayoutError(f"no layout file {gds}")
    layout = kdb.Layout()

    # KLayout prints reader warnings on stdout. They are moved to stderr
    # so that stdout holds only figure lines.
    sys.stdout.flush()
    saved = os.dup(1)
    os.dup2(2, 1)
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LayoutError(f"cannot read {gds}: {error}") from None
    finally:
        os.dup2(saved, 1)
        os.close(saved)
    top = layout.cell(cell_name)
    if top is None:
        raise LayoutError(f"{gds} holds no cell {cell_name}")
    return layout, top


def flat_region(layout, top, name):
    index = layout.find_layer(*LAYERS[name])
    if index is None:
        return kdb.Region()
    region = kdb.Region(top.begin_shapes_rec(index))
    region.merge()
    return region


def um(layout, value):
    return value * layout.dbu


def dbu(layout, value):
    return int(round(value / layout.dbu))


# ----------------------------------------------------------------------
# LU.b
# ----------------------------------------------------------------------
def disk(radius):
    # Vertices are truncated toward the centre, so the polygon stays inside
    # the circle and no point beyond the limit is passed. Off the axes a
    # distance can read up to 2 nm high.
    points = []
    for step in range(DISK_VERTICES):
        angle = 2 * math.pi * step / DISK_VERTICES
        points.append(kdb.Point(math.trunc(radius * math.cos(angle)),
                                math.trunc(radius * math.sin(angle))))
    return kdb.Polygon(points)


def reach(ties, radius):
    # The sum with the disk is built from the ties, a swept rectangle on
    # every edge and a disk on every vertex, because Region.minkowski_sum
    # is about fifty times slower on ring-shaped ties.
    circle = disk(radius)
    parts = kdb.Region()
    parts.insert(ties)
    for polygon in ties.each():
        for edge in polygon.each_edge():
            length = edge.length()
            normal = kdb.Vector(math.trunc(-edge.dy() * radius / length),
                                math.trunc(edge.dx() * radius / length))
            parts.insert(kdb.Polygon([edge.p1 + normal, edge.p2 + normal,
                                      edge.p2 - normal, edge.p1 - normal]))
            parts.insert(circle.moved(edge.p1.x, edge.p1.y))
    return parts.merged()


def uncovered(nplus, ties, radius):
    if radius <= 0:
        return nplus - ties
    return nplus - reach(ties, radius)


def latchup_layers(layout, top):
    # Derived layers as the layout rules define them in section 4.2.
    # "Inside PWell" is taken as AND, as the kit's own LU.b deck does.
    extent = kdb.Region(top.bbox())
    pwell = (extent - (flat_region(layout, top, "NWell") + flat_region(layout, top, "PWell:block"))) \
        + flat_region(layout, top, "PWell")
    psd = flat_region(layout, top, "pSD")
    nsd = (extent - (psd + flat_region(layout, top, "nSD:block"))) + flat_region(layout, top, "nSD")
    activ = flat_region(layout, top, "Activ")

    nplus = (activ & nsd & pwell).merged()
    ties = (activ & psd & pwell).merged()
    return nplus, ties


def judge_latchup(layout, top):
    result = LatchupResult()
    nplus, ties = latchup_layers(layout, top)
    result.areas = nplus.count()
    if nplus.is_empty():
        result.notes.append("LU.b not judged: no N+ Activ in PWell")
        return result

    if ties.is_empty():
        result.violations = result.areas
        result.worst_um = math.inf
        result.notes.append("LU.b: no substrate tie (pSD Activ in PWell) in the layout")
        return result

    # Every point of every N+ area is judged, not only vertices or edges.
    # The kit deck flags only areas that touch none of the grown ties, and
    # passes a long strip whose far end is out of reach. The worst distance
    # is the smallest disk radius whose sum with the ties covers all N+,
    # found by bisection to one database unit.
    limit = dbu(layout, LUB_RULE_UM)
    beyond = uncovered(nplus, ties, limit)
    failing = nplus.overlapping(beyond)
    result.violations = failing.count()
    for area in failing.each():
        box = area.bbox()
        result.notes.append(
            f"LU.b: N+ area ({um(layout, box.left):.3f}, {um(layout, box.bottom):.3f}; "
            f"{um(layout, box.right):.3f}, {um(layout, box.top):.3f}) reaches beyond "
            f"{LUB_RULE_UM:g} um of a substrate tie")

    if beyond.is_empty():
        low, high = 0, limit
    else:
        span = (nplus + ties).bbox()
        low = limit
        high = math.ceil(math.hypot(span.width(), span.height()) / math.cos(math.pi / DISK_VERTICES)) + 2
        if not uncovered(nplus, ties, high).is_empty():
            raise RuntimeError("LU.b search bound does not cover the N+ areas")
    if uncovered(nplus, ties, low).is_empty():
        high = low
    while high - low > 1:
        middle = (low + high) // 2
        if uncovered(nplus, ties, middle).is_empty():
            high = middle
        else:
            low = middle
    result.worst_um = um(layout, high)
    return result


# ----------------------------------------------------------------------
# Wide-metal spacing (M1.e, M1.f, Mn.e, Mn.f, TM2.bR)
# ----------------------------------------------------------------------
def judge_wide_rule(layout, metal, rule, layer, width_um, run_um, space_um):
    result = WideResult(rule, layer, shapes=metal.count())
    if metal.is_empty():
        result.notes.append(f"{rule} not judged: no {layer} shapes")
        return result

    # The wide part is the opening of the layer, as in the kit deck, so
    # only a line strictly wider than the limit survives. The rule asks for
    # at least one wide line, so every shape is checked against it.
    half = dbu(layout, width_um) // 2
    wide = metal.sized(-half).sized(half)
    result.wide_lines = wide.count()
    if wide.is_empty():
        result.notes.append(f"{rule}: no {layer} line wider than {width_um:g} um")
        return result

    # Run length is the projection of one facing edge on the other and must
    # exceed the limit by a grid step, as in the kit deck, so a run broken
    # by a jog counts as two runs. Shielding is off because the wide copy
    # lies on its own line's edge and would hide the space between two wide
    # lines, which the kit deck misses.
    search = dbu(layout, SEARCH_FACTOR * space_um)
    pairs = metal.separation_check(wide, search, False, kdb.Metrics.Euclidian, None,
                                   dbu(layout, run_um) + 1, None, False)
    if pairs.is_empty():
        result.notes.append(f"{rule}: no space below {SEARCH_FACTOR * space_um:.3f} um "
                            f"beside a {layer} line wider than {width_um:g} um")
        return result

    limit = dbu(layout, space_um)
    distances = [pair.distance() for pair in pairs.each()]
    result.smallest_um = um(layout, min(distances))

    # Both lines wide gives the same space twice, once from each side.
    markers = kdb.Region()
    for pair, distance in zip(pairs.each(), distances):
        if distance < limit:
            markers.insert(pair.polygon(0))
    markers.merge()
    result.violations = markers.count()
    for marker in markers.each():
        box = marker.bbox()
        result.notes.append(
            f"{rule}: {layer} space below {space_um:g} um at "
            f"({um(layout, box.center().x):.3f}, {um(layout, box.center().y):.3f})")
    return result


def judge_wide_spacing(layout, top):
    metals = {}
    results = []
    for rule, layer, width_um, run_um, space_um in WIDE_RULES:
        if layer not in metals:
            metals[layer] = flat_region(layout, top, layer)
        results.append(judge_wide_rule(layout, metals[layer], rule, layer, width_um, run_um, space_um))
    return results


# ----------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------
def measure(gds, cell_name):
    layout, top = load(gds, cell_name)
    return judge_latchup(layout, top), judge_wide_spacing(layout, top)


def figure(value):
    if value is None:
        return "none"
    if math.isinf(value):
        return "inf"
    return f"{value:.3f}"


def report(latchup, wide, out=sys.stdout, err=sys.stderr):
    metal_judged = any(result.shapes for result in wide)
    wide_violations = sum(result.violations for result in wide)

    lines = [("lub_nplus_areas", str(latchup.areas)),
             ("lub_violations", str(latchup.violations) if latchup.judged else "none"),
             ("lub_worst_um", figure(latchup.worst_um)),
             ("wide_space_violations", str(wide_violations) if metal_judged else "none")]
    lines += [(result.figure, figure(result.smallest_um)) for result in wide]
    width = max(len(name) for name, _ in lines)
    for name, value in lines:
        print(f"{name:<{width}} = {value}", file=out)

    for note in latchup.notes:
        print(f"check_rules: {note}", file=err)
    if not metal_judged:
        print("check_rules: wide-metal spacing not judged: no Metal1 to Metal5 or TopMetal2 shapes",
              file=err)
    for result in wide:
        for note in result.notes:
            print(f"check_rules: {note}", file=err)

    passed = latchup.judged and latchup.violations == 0 and metal_judged and wide_violations == 0
    return 0 if passed else 1


def main(argv=None):
    parser = argparse.ArgumentParser(description="Measure LU.b and the wide-metal spacing rules on a GDS.")
    parser.add_argument("gds", help="layout file")
    parser.add_argument("cell", help="top cell")
    args = parser.parse_args(argv)

    try:
        latchup, wide = measure(args.gds, args.cell)
    except LayoutError as error:
        print(f"check_rules: {error}", file=sys.stderr)
        return 2
    return report(latchup, wide)


if __name__ == "__main__":
    sys.exit(main())
