#!/usr/bin/env python3
# Worst LU.b and wide-metal spacing margins of SG13G2 layouts

import json
import math
import os
import sys
from bisect import bisect_left, bisect_right
from collections import defaultdict
from dataclasses import dataclass
from typing import Optional

# A missing module must not exit 1, which would read as a failed rule.
try:
    import klayout.db as db
except ImportError as error:
    print(f"error: {error}", file=sys.stderr)
    sys.exit(2)

RULE_FILE = ("ihp-sg13g2", "libs.tech", "klayout", "tech", "drc", "rule_decks", "sg13g2_tech_default.json")
GDS_HEADER = b"\x00\x06\x00\x02"

LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "pSD": (14, 0),
    "SalBlock": (28, 0),
    "Metal3": (30, 0),
    "NWell": (31, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

# Wide-metal sub-rules and the key prefix of their space, width and run in the kit's rule file.
# A line counts as wide only when wider than the width and a run only when longer than the
# length, so a line of exactly the width or a run of exactly the length is left out.
WIDE_RULES = (
    ("M1.e", ("Metal1",), "M1_e"),
    ("M1.f", ("Metal1",), "M1_f"),
    ("Mn.e", ("Metal2", "Metal3", "Metal4", "Metal5"), "Mn_e"),
    ("Mn.f", ("Metal2", "Metal3", "Metal4", "Metal5"), "Mn_f"),
    ("TM2.bR", ("TopMetal2",), "TM2_bR"),
)

# The tie's reach is drawn on a 10 pm grid with discs of 2048 sides, which bounds
# the LU.b distance within 0.05 nm at 20 um.
SUBSTEPS = 100
DISC_SIDES = 2048


class Unmeasurable(Exception):
    pass


@dataclass
class Finding:
    margin_nm: Optional[int]
    note: str
    applicable: bool = True

    def fails(self):
        return self.applicable and (self.margin_nm is None or self.margin_nm < 0)


def um(nm):
    return f"{nm / 1000:.3f}"


def place(x, y):
    return f"({um(x)}, {um(y)}) um"


# Kit rule values in nm

def kit_rules():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise Unmeasurable("PDK_ROOT is not set, so the kit's rule values cannot be read")
    path = os.path.join(root, *RULE_FILE)
    try:
        with open(path) as stream:
            values = json.load(stream)["drc_rules"]
    except (OSError, ValueError, KeyError) as error:
        raise Unmeasurable(f"cannot read the kit's rule values from {path}: {error}")

    def nm(key):
        try:
            return round(float(values[key]) * 1000)
        except (KeyError, TypeError, ValueError):
            raise Unmeasurable(f"{path} has no number for {key}")

    wide = [(name, layers, nm(key), nm(key + "_w"), nm(key + "_cr")) for name, layers, key in WIDE_RULES]
    return nm("LU_b"), wide


# Layout reading

def read_layout(path):
    try:
        with open(path, "rb") as stream:
            header = stream.read(4)
    except OSError as error:
        raise Unmeasurable(f"cannot open: {error.strerror}")
    if header != GDS_HEADER:
        raise Unmeasurable("not a GDS file (it does not start with a HEADER record)")

    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise Unmeasurable(f"unreadable GDS: {error}")

    tops = layout.top_cells()
    if len(tops) != 1:
        names = " ".join(cell.name for cell in tops) or "none"
        raise Unmeasurable(f"expected exactly one top cell, found {len(tops)} ({names})")
    top = tops[0]

    # Everything below works in whole nanometres, so coarser units are scaled up exactly.
    steps = round(layout.dbu * 1000)
    if steps < 1 or abs(layout.dbu * 1000 - steps) > 1e-9:
        raise Unmeasurable(f"database unit {layout.dbu} um is not a whole number of nanometres")
    to_nm = db.ICplxTrans(steps)

    regions = {}
    for name, (layer, datatype) in LAYERS.items():
        index = layout.find_layer(layer, datatype)
        region = db.Region() if index is None else db.Region(top.begin_shapes_rec(index))
        region = region.transformed(to_nm)
        for polygon in region.each():
            if not polygon.is_rectilinear():
                centre = polygon.bbox().center()
                raise Unmeasurable(f"{name} has a non-Manhattan shape near {place(centre.x, centre.y)}, which is not measured")
        regions[name] = region.merged()
    return top.name, regions


# LU.b

def substrate_ties(regions):
    # GatPoly and SalBlock are cut out of the tie because neither a channel nor unsilicided
    # Activ makes a low-ohmic substrate contact.
    pactive = regions["Activ"] & regions["pSD"]
    tie_area = pactive - regions["NWell"] - regions["GatPoly"] - regions["SalBlock"]
    return tie_area.overlapping(regions["Cont"])


def tie_reach_gap(area, ties, corners, radius):
    """Part of area farther than radius from ties, drawn with inscribed discs at the tie corners."""
    left = area - ties.sized(radius, 0, 2) - ties.sized(0, radius, 2)
    if left.is_empty() or radius < 2:
        return left

    size = radius - 1
    disc = db.Polygon([
        db.Point(round(size * math.cos(2 * math.pi * k / DISC_SIDES)), round(size * math.sin(2 * math.pi * k / DISC_SIDES)))
        for k in range(DISC_SIDES)
    ])
    window = left.bbox().enlarged(radius, radius)
    discs = db.Region([disc.moved(corner.x, corner.y) for corner in corners if window.contains(corner)])
    return left - discs


def farthest_from_ties(area, ties):
    """Largest distance from a point of area to ties and a place where it occurs, in nm."""
    fine = db.ICplxTrans(SUBSTEPS)
    area = area.transformed(fine)
    ties = ties.transformed(fine)
    corners = [edge.p1 for polygon in ties.each() for edge in polygon.each_edge()]

    # A disc of radius r contains its inscribed polygon, which contains the disc of radius
    # (r - 2) cos(pi / sides) once vertices are rounded, so every test bounds the distance.
    bounds = area.bbox() + ties.bbox()
    low, high = 0, math.ceil(math.hypot(bounds.width(), bounds.height()))
    where = area.bbox().center()
    while high - low > 1:
        radius = (low + high) // 2
        left = tie_reach_gap(area, ties, corners, radius)
        if left.is_empty():
            high = radius
            continue
        where = next(left.each()).bbox().center()
        bound = math.floor((radius - 2) * math.cos(math.pi / DISC_SIDES))
        if bound <= low:
            break
        low = bound
    return (low + high) / 2 / SUBSTEPS, where.x / SUBSTEPS, where.y / SUBSTEPS


def lu_b(regions, limit):
    nactive = regions["Activ"] - regions["pSD"] - regions["NWell"]
    if nactive.is_empty():
        return Finding(None, "no N+ Activ outside NWell", applicable=False)

    ties = substrate_ties(regions)
    if ties.is_empty():
        box = nactive.bbox()
        return Finding(None, f"N+ Activ outside NWell within {place(box.left, box.bottom)} to {place(box.right, box.top)} and no substrate tie (P+ Activ outside NWell with Cont)")

    # The distance is the straight line, also across NWell, whereas the kit's LU.a grows its
    # ties only inside the well.
    distance, x, y = farthest_from_ties(nactive, ties)
    return Finding(round(limit - distance), f"farthest N+ point near {place(x, y)} is {um(round(distance))} um from a substrate tie")


# Wide-metal spacing

def boundary(region):
    """Edges of a merged Manhattan region as intervals keyed by (normal axis, line, outward side)."""
    edges = defaultdict(list)
    for polygon in region.each():
        for edge in polygon.each_edge():
            x1, y1, x2, y2 = edge.p1.x, edge.p1.y, edge.p2.x, edge.p2.y
            # KLayout keeps the material on the right of every edge.
            if y1 == y2:
                edges["y", y1, 1 if x2 > x1 else -1].append((min(x1, x2), max(x1, x2)))
            else:
                edges["x", x1, -1 if y2 > y1 else 1].append((min(y1, y2), max(y1, y2)))
    return edges


def intersection(first, second):
    return [(max(a, c), min(b, d)) for a, b in first for c, d in second if max(a, c) < min(b, d)]


def wide_part(metal, width):
    """Parts of metal wider than width. A line of exactly width shrinks to nothing and is dropped."""
    doubled = metal.transformed(db.ICplxTrans(2))
    opened = doubled.sized(-width).sized(width)
    return opened.transformed(db.ICplxTrans(0.5)) & metal


def facing_index(edges):
    index = defaultdict(list)
    for (axis, line, outward), spans in edges.items():
        index[axis, outward].extend((line, low, high) for low, high in spans)
    for entries in index.values():
        entries.sort()
    return {key: (entries, [line for line, _, _ in entries]) for key, entries in index.items()}


def gap_profile(span, line, outward, facing):
    """Straight-out gap from each stretch of an edge to the first metal it faces, as (low, high, gap)."""
    entries, lines = facing
    if outward > 0:
        ahead = entries[bisect_right(lines, line):]
    else:
        ahead = reversed(entries[:bisect_left(lines, line)])

    unseen = [span]
    pieces = []
    for other, low, high in ahead:
        if not unseen:
            break
        gap = abs(other - line)
        still = []
        for a, b in unseen:
            start, end = max(a, low), min(b, high)
            if start >= end:
                still.append((a, b))
                continue
            pieces.append((start, end, gap))
            if a < start:
                still.append((a, start))
            if end < b:
                still.append((end, b))
        unseen = still
    pieces.sort()
    return pieces


def tightest_run(pieces, run):
    """Least gap held over an unbroken stretch longer than run, as (gap, low, high)."""
    best = None
    for first in range(len(pieces)):
        widest = 0
        for last in range(first, len(pieces)):
            if last > first and pieces[last][0] != pieces[last - 1][1]:
                break
            widest = max(widest, pieces[last][2])
            if best and widest >= best[0]:
                break
            if pieces[last][1] - pieces[first][0] > run:
                best = (widest, pieces[first][0], pieces[last][1])
                break
    return best


def wide_metal(regions, rules):
    worst = None
    for name, layers, space, width, run in rules:
        for layer in layers:
            metal = regions[layer]
            if metal.is_empty():
                continue
            edges = boundary(metal)
            index = facing_index(edges)
            for (axis, line, outward), spans in boundary(wide_part(metal, width)).items():
                facing = index.get((axis, -outward))
                if facing is None:
                    continue
                # wide edges on the metal outline
                for span in intersection(spans, edges.get((axis, line, outward), [])):
                    found = tightest_run(gap_profile(span, line, outward, facing), run)
                    if found is None or (worst and found[0] - space >= worst[0]):
                        continue
                    gap, low, high = found
                    middle, across = (low + high) / 2, line + outward * gap / 2
                    x, y = (middle, across) if axis == "y" else (across, middle)
                    worst = (gap - space, f"{name} on {layer}, {um(gap)} um gap over a {um(high - low)} um run at {place(x, y)}")

    if worst is None:
        return Finding(None, "no wide line faces other metal over a run above its rule's length", applicable=False)
    return Finding(*worst)


# Report

def report(cell, rule, finding):
    if not finding.applicable:
        return f"{cell} {rule} not applicable: {finding.note}"
    if finding.margin_nm is None:
        return f"{cell} {rule} fails: {finding.note}"
    return f"{cell} {rule}_margin_um = {um(finding.margin_nm)} ({finding.note})"


def worst_line(rule, results):
    measured = [(cell, finding) for cell, finding in results if finding.applicable]
    if not measured:
        return f"worst {rule} not applicable: nothing to measure in any cell"
    untied = [cell for cell, finding in measured if finding.margin_nm is None]
    if untied:
        return f"worst {rule} fails: no substrate tie ({' '.join(untied)})"
    cell, finding = min(measured, key=lambda item: item[1].margin_nm)
    return f"worst {rule}_margin_um = {um(finding.margin_nm)} ({cell})"


def main(paths):
    if not paths:
        print("usage: ihp_rules.py FILE.gds [FILE.gds ...]", file=sys.stderr)
        return 2
    try:
        limit, rules = kit_rules()
    except Unmeasurable as error:
        print(f"error: {error}", file=sys.stderr)
        return 2

    status = 0
    results = {"lu_b": [], "wide_metal": []}
    for path in paths:
        try:
            cell, regions = read_layout(path)
            findings = {"lu_b": lu_b(regions, limit), "wide_metal": wide_metal(regions, rules)}
        except Exception as error:
            reason = error if isinstance(error, Unmeasurable) else f"{type(error).__name__}: {error}"
            print(f"{path} error: {reason}", file=sys.stderr)
            status = 2
            continue
        for rule, finding in findings.items():
            print(report(cell, rule, finding))
            results[rule].append((cell, finding))
            if finding.fails() and status == 0:
                status = 1

    if status == 2:
        print("worst margins not given because a layout could not be measured")
        return 2
    for rule, found in results.items():
        print(worst_line(rule, found))
    return status


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except Exception as error:
        print(f"error: {type(error).__name__}: {error}", file=sys.stderr)
        sys.exit(2)
