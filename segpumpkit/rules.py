# ------------------------------------------------------------------------------
# rules.py    the library's own guard-ring rule check
# ------------------------------------------------------------------------------

import klayout.db as db

from .tech import DBU, LAYERS
from .views import read_gds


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
    """Findings of the guard-ring rules on a GDS top cell; empty when clean."""
    layout = read_gds(path)
    cell = layout.top_cells()[0]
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
