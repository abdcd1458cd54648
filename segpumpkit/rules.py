# ------------------------------------------------------------------------------
# rules.py    the library's own rule check: guard rings, capm.10 and cap2m.8
# ------------------------------------------------------------------------------

import klayout.db as db

from .tech import DBU, LAYERS, nm, rule
from .views import read_gds

# capm.10 of the kit's KLayout deck (sky130A.lydrc): capm must not straddle
# these layers. li and met1 are read as the deck's wildcards, every datatype
# of the GDS layer but its label (5) and its cut (44), so pins count too.
STRADDLED = ("nwell", "diff", "tap", "poly", "li", "met1")
WILDCARDS = ("li", "met1")
WILDCARD_SKIPPED = (5, 44)


def region(layout, cell, name):
    return db.Region(cell.begin_shapes_rec(layout.layer(*LAYERS[name]))).merged()


def holes(rings):
    """The areas closed in by each ring polygon, one region per hole."""
    found = []
    for polygon in rings.each():
        for index in range(polygon.holes()):
            hole = db.Polygon(list(polygon.each_point_hole(index)))
            found.append(db.Region(hole))
    return found


def enclosed(shape, rings):
    """True when a ring polygon closes round the whole shape."""
    return any((shape - hole).is_empty() for hole in holes(rings))


def where(shape):
    box = shape.bbox()
    return f"({box.left * DBU:.2f}, {box.bottom * DBU:.2f})"


def check(path):
    """Findings of the library's rules on every top cell of a GDS; empty when clean."""
    layout = read_gds(path)
    findings = []
    counts = {"devices": 0, "deep n-wells": 0, "capm": 0, "capm2": 0}
    for cell in layout.top_cells():
        for rules in (guard_rings, capm_straddle, cap2m_via3):
            found, counted = rules(layout, cell)
            findings += found
            for key, value in counted.items():
                counts[key] += value
    return findings, counts


def guard_rings(layout, cell):
    """Findings of the guard-ring rules on one cell and what they looked at."""
    diff = region(layout, cell, "diff")
    tap = region(layout, cell, "tap")
    poly = region(layout, cell, "poly")
    hvi = region(layout, cell, "hvi")
    nwell = region(layout, cell, "nwell")
    dnwell = region(layout, cell, "dnwell")
    psdm = region(layout, cell, "psdm")
    nsdm = region(layout, cell, "nsdm")
    ptap = tap & psdm
    ntap = tap & nsdm

    findings = []
    devices = diff.interacting(poly & diff) & hvi
    for piece in devices.each():
        device = db.Region(piece)
        if not enclosed(device, tap):
            findings.append(f"guard ring missing around the device at {where(piece)}")
    for piece in dnwell.each():
        well = db.Region(piece)
        if not enclosed(well, ptap - dnwell):
            findings.append(f"guard ring missing around the deep n-well at {where(piece)}")
        if (ntap & well).is_empty() or not any(not (ring & well).is_empty() for ring in holes(ntap)):
            findings.append(f"n-tap ring missing on the deep n-well at {where(piece)}")
    thick_p = (devices & psdm)
    for piece in nwell.each():
        well = db.Region(piece)
        if (thick_p & well).is_empty() or not (well & dnwell).is_empty():
            continue
        if not enclosed(well, ptap - nwell):
            findings.append(f"guard ring missing around the n-well at {where(piece)}")
    counts = {"devices": devices.count(), "deep n-wells": dnwell.count()}
    return findings, counts


# ------------------------------------------------------------------------------
# MIM capacitor rules
# ------------------------------------------------------------------------------

def wildcard(layout, cell, number):
    """Every datatype of a GDS layer but its label and cut, as the kit's deck reads li and met1."""
    found = db.Region()
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if info.layer == number and info.datatype not in WILDCARD_SKIPPED:
            found.insert(cell.begin_shapes_rec(index))
    return found.merged()


def straddled(layout, cell, name):
    if name in WILDCARDS:
        return wildcard(layout, cell, LAYERS[name][0])
    return region(layout, cell, name)


def capm_straddle(layout, cell):
    """capm.10 as the kit writes it: edges of capm AND layer that are not capm's own edges.

    A shape wholly under capm fails as well as one that crosses a capm edge;
    one that wholly covers capm does not. One finding per layer and piece of
    the overlap, placed at the lower left corner of its offending edges.
    """
    capm = region(layout, cell, "capm")
    findings = []
    if capm.is_empty():
        return findings, {"capm": 0}
    capm_edges = capm.edges()
    for name in STRADDLED:
        pieces = capm & straddled(layout, cell, name)
        if pieces.is_empty():
            continue
        bad = pieces.edges() - capm_edges
        if bad.is_empty():
            continue
        for piece in pieces.interacting(bad).each():
            inside = db.Region(piece).edges() - capm_edges
            if not inside.is_empty():
                findings.append(f"capm.10: {name} edge inside capm at {where(inside)}")
    return findings, {"capm": capm.count()}


def cap2m_via3(layout, cell):
    """cap2m.8: no via3 cut under cap2m or nearer to it than Magic's spacing allows."""
    capm2 = region(layout, cell, "capm2")
    findings = []
    if capm2.is_empty():
        return findings, {"capm2": 0}
    via3 = region(layout, cell, "via3")
    limit = rule("cap2m.8")
    near = via3.separation_check(capm2, nm(limit), False, db.Metrics.Euclidian, None, None, None, False)
    flagged = via3.interacting(capm2) + via3.interacting(near.first_edges())
    for piece in flagged.merged().each():
        findings.append(f"cap2m.8: via3 within {limit:.2f} um of cap2m at {where(piece)}")
    return findings, {"capm2": capm2.count()}
