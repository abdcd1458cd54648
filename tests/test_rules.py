# ------------------------------------------------------------------------------
# test_rules.py    the library's guard-ring rule check
# ------------------------------------------------------------------------------

import klayout.db as db
import pytest

from segpumpkit import DeepNwell, GuardRing, Mosfet, SwitchPair, cli
from segpumpkit.draw import Canvas
from segpumpkit.tech import nm


def write(canvas, path):
    canvas.layout.write(str(path))
    return str(path)


def device(canvas, kind):
    shapes = Mosfet(kind, 8.0, 0.5, fingers=2).draw(canvas, 0.0, 0.0, 1.0)
    return shapes["extent"].grown(0.5)


def bare_device(path):
    canvas = Canvas("bare")
    clear = device(canvas, "nfet_g5v0d10v5")
    canvas.box("hvi", *clear.grown(1.0))
    return write(canvas, path)


def isolated_device(name):
    canvas = Canvas(name)
    body = GuardRing("ptap", device(canvas, "nfet_g5v0d10v5"), net="BODY")
    body.draw(canvas)
    return canvas, DeepNwell(body.outer)


def deep_nwell_without_guard(path):
    canvas, well = isolated_device("dnw_open")
    well.draw(canvas)
    canvas.box("hvi", *well.outer.grown(1.0))
    return write(canvas, path)


def deep_nwell_without_tap(path):
    canvas, well = isolated_device("dnw_untapped")
    canvas.box("dnwell", *well.dnwell)
    GuardRing("ptap", well.outer.grown(0.13)).draw(canvas)
    canvas.box("hvi", *well.outer.grown(1.0))
    return write(canvas, path)


def guard_with_gap(path):
    # the outer ring is whole but for a 0.2 um cut in its tap on one side
    canvas, well = isolated_device("dnw_gap")
    well.draw(canvas)
    guard = GuardRing("ptap", well.outer.grown(0.13))
    guard.draw(canvas)
    canvas.box("hvi", *well.outer.grown(1.0))
    tap = canvas.layer("tap")
    cut = db.Box(nm(guard.outer.x1 - 0.1), nm(guard.inner.y1 + 1.0), nm(guard.inner.x1 + 0.1), nm(guard.inner.y1 + 1.2))
    remaining = db.Region(canvas.cell.shapes(tap)) - db.Region(cut)
    canvas.cell.shapes(tap).clear()
    canvas.cell.shapes(tap).insert(remaining)
    return write(canvas, path)


def nwell_without_guard(path):
    canvas = Canvas("nwell_open")
    clear = device(canvas, "pfet_g5v0d10v5")
    body = GuardRing("ntap", clear, net="BODY", well=True)
    body.draw(canvas)
    canvas.box("hvi", *body.nwell.grown(1.0))
    return write(canvas, path)


def run(path, capsys):
    status = cli.main(["check", path])
    captured = capsys.readouterr()
    return status, captured.out + captured.err


# ------------------------------------------------------------------------------
# With and without the ring
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("kind, ring", [("nfet_g5v0d10v5", "dnw"), ("pfet_g5v0d10v5", "ntap")])
def test_pair_with_rings_passes(kind, ring, tmp_path, capsys):
    SwitchPair(kind, 20, 0.5, 4, ring).write(tmp_path)
    status, text = run(str(next(tmp_path.glob("*.gds"))), capsys)
    assert status == 0
    assert "guard ring missing" not in text


@pytest.mark.parametrize("drawing, says", [
    (bare_device,              "guard ring missing around the device"),
    (deep_nwell_without_guard, "guard ring missing around the deep n-well"),
    (nwell_without_guard,      "guard ring missing around the n-well"),
    (deep_nwell_without_tap,   "n-tap ring missing on the deep n-well"),
    (guard_with_gap,           "guard ring missing around the deep n-well"),
])
def test_missing_ring_fails(drawing, says, tmp_path, capsys):
    status, text = run(drawing(tmp_path / "cell.gds"), capsys)
    assert status == 1
    assert says in text


# ------------------------------------------------------------------------------
# Unreadable input
# ------------------------------------------------------------------------------

def test_missing_gds_fails(tmp_path, capsys):
    status, text = run(str(tmp_path / "absent.gds"), capsys)
    assert status == 2
    assert "no such GDS file" in text


def test_garbled_gds_fails(cases, capsys):
    status, text = run(str(cases / "garbled.gds"), capsys)
    assert status == 2
    assert "not a readable GDS file" in text
