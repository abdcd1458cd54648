# ------------------------------------------------------------------------------
# test_rules.py    the library's rule check: guard rings, capm.10 and cap2m.8
# ------------------------------------------------------------------------------

import os
import pathlib
import subprocess
import sys

import klayout.db as db
import pytest

from segpumpkit import DeepNwell, GuardRing, Mosfet, SwitchPair, cli
from segpumpkit.draw import Canvas
from segpumpkit.tech import nm

ROOT = pathlib.Path(__file__).parent.parent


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
# capm.10: capm must not straddle nwell, diff, tap, poly, li or met1
# ------------------------------------------------------------------------------

SIDE = 10.0     # capm side, um, on a met3 plate 1 um wider each side


def mim(name, *shapes):
    """A capm square at the origin on its met3 plate, with further (layer, x1, y1, x2, y2) boxes."""
    canvas = Canvas(name)
    canvas.box("met3", -1.0, -1.0, SIDE + 1.0, SIDE + 1.0)
    canvas.box("capm", 0.0, 0.0, SIDE, SIDE)
    for layer, *box in shapes:
        canvas.box(layer, *box)
    return canvas


@pytest.mark.parametrize("layer", ["nwell", "diff", "tap", "poly", "li", "met1"])
def test_island_under_capm_fails(layer, tmp_path, capsys):
    status, text = run(write(mim("island", (layer, 2.0, 3.0, 4.0, 5.0)), tmp_path / "cell.gds"), capsys)
    assert status == 1
    assert text.count("capm.10:") == 1
    assert f"capm.10: {layer} edge inside capm at (2.00, 3.00)" in text


def test_nwell_across_capm_edge_fails(tmp_path, capsys):
    status, text = run(write(mim("across", ("nwell", -3.0, 2.0, 3.0, 6.0)), tmp_path / "cell.gds"), capsys)
    assert status == 1
    assert text.count("capm.10:") == 1
    assert "capm.10: nwell edge inside capm at (0.00, 2.00)" in text


def test_capm_alone_passes(tmp_path, capsys):
    status, text = run(write(mim("alone"), tmp_path / "cell.gds"), capsys)
    assert status == 0, text
    assert "1 capm and 0 capm2 shapes checked" in text


def test_layer_over_whole_capm_passes(tmp_path, capsys):
    covering = mim("covered", ("met1", -1.0, -1.0, SIDE + 1.0, SIDE + 1.0), ("nwell", 0.0, 0.0, SIDE, SIDE))
    status, text = run(write(covering, tmp_path / "cell.gds"), capsys)
    assert status == 0, text


@pytest.mark.parametrize("left, says", [(SIDE + 0.01, None), (SIDE - 0.01, "capm.10: met1 edge inside capm")])
def test_met1_beside_capm(left, says, tmp_path, capsys):
    status, text = run(write(mim("beside", ("met1", left, 2.0, left + 2.0, 4.0)), tmp_path / "cell.gds"), capsys)
    if says is None:
        assert status == 0, text
        assert "capm.10:" not in text
    else:
        assert status == 1
        assert says in text


def test_island_wholly_inside_by_a_grid_step_fails(tmp_path, capsys):
    island = mim("inside", ("met1", 0.01, 0.01, SIDE - 0.01, SIDE - 0.01))
    status, text = run(write(island, tmp_path / "cell.gds"), capsys)
    assert status == 1
    assert "capm.10: met1 edge inside capm at (0.01, 0.01)" in text


def test_pin_shape_counts_as_its_metal(tmp_path, capsys):
    # the kit's deck reads li and met1 on every datatype but label and cut
    canvas = mim("pinned")
    canvas.pin("X", "li", 2.0, 2.0, 3.0, 3.0)
    status, text = run(write(canvas, tmp_path / "cell.gds"), capsys)
    assert status == 1
    assert "capm.10: li edge inside capm" in text


def test_every_straddling_layer_is_one_finding(tmp_path, capsys):
    canvas = mim("several", ("met1", 1.0, 1.0, 2.0, 2.0), ("met1", 6.0, 6.0, 7.0, 7.0), ("poly", -1.0, 4.0, 1.0, 5.0))
    status, text = run(write(canvas, tmp_path / "cell.gds"), capsys)
    assert status == 1
    assert text.count("capm.10: met1 edge inside capm") == 2
    assert text.count("capm.10: poly edge inside capm") == 1


# ------------------------------------------------------------------------------
# cap2m.8: no via3 under cap2m, nor within 0.14 um of it
# ------------------------------------------------------------------------------

def cap2m(name, *cuts):
    """A cap2m square at the origin on met4, with 0.2 um via3 cuts at the lower left corners given."""
    canvas = Canvas(name)
    canvas.box("met3", -3.0, -3.0, SIDE + 3.0, SIDE + 3.0)
    canvas.box("met4", -3.0, -3.0, SIDE + 3.0, SIDE + 3.0)
    canvas.box("capm2", 0.0, 0.0, SIDE, SIDE)
    for x, y in cuts:
        canvas.box("via3", x, y, x + 0.2, y + 0.2)
    return canvas


def test_via3_under_cap2m_fails(tmp_path, capsys):
    status, text = run(write(cap2m("under", (4.0, 4.0)), tmp_path / "cell.gds"), capsys)
    assert status == 1
    assert text.count("cap2m.8:") == 1
    assert "cap2m.8: via3 within 0.14 um of cap2m at (4.00, 4.00)" in text


def test_cap2m_alone_passes(tmp_path, capsys):
    status, text = run(write(cap2m("alone", (-2.0, 4.0)), tmp_path / "cell.gds"), capsys)
    assert status == 0, text
    assert "0 capm and 1 capm2 shapes checked" in text


@pytest.mark.parametrize("cut, found", [
    ((SIDE + 0.15, 4.0), False),
    ((SIDE + 0.13, 4.0), True),
    ((SIDE + 0.14, 4.0), False),            # at the spacing itself
    ((4.0, -0.2 - 0.15), False),
    ((4.0, -0.2 - 0.13), True),
    ((SIDE - 0.1, 4.0), True),              # across the edge
    ((SIDE, 4.0), True),                    # touching the edge
    ((SIDE + 0.1, SIDE + 0.1), False),      # corner to corner 0.141 um
    ((SIDE + 0.09, SIDE + 0.09), True),     # corner to corner 0.127 um
])
def test_via3_beside_cap2m(cut, found, tmp_path, capsys):
    status, text = run(write(cap2m("beside", cut), tmp_path / "cell.gds"), capsys)
    if found:
        assert status == 1
        assert f"cap2m.8: via3 within 0.14 um of cap2m at ({cut[0]:.2f}, {cut[1]:.2f})" in text
    else:
        assert status == 0, text
        assert "cap2m.8:" not in text


def test_capm_rules_run_with_the_guard_rings(tmp_path, capsys):
    canvas = Canvas("both")
    clear = device(canvas, "nfet_g5v0d10v5")
    canvas.box("hvi", *clear.grown(1.0))
    canvas.box("capm", -20.0, 0.0, -10.0, 10.0)
    canvas.box("met1", -18.0, 2.0, -16.0, 4.0)
    canvas.box("capm2", -40.0, 0.0, -30.0, 10.0)
    canvas.box("via3", -35.0, 5.0, -34.8, 5.2)
    status, text = run(write(canvas, tmp_path / "cell.gds"), capsys)
    assert status == 1
    assert "guard ring missing around the device" in text
    assert "capm.10: met1 edge inside capm at (-18.00, 2.00)" in text
    assert "cap2m.8: via3 within 0.14 um of cap2m at (-35.00, 5.00)" in text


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


@pytest.mark.parametrize("name", ["absent.gds", "garbled.gds"])
def test_command_fails_on_unreadable_gds(name, cases, tmp_path):
    # the installed command, as make check runs it
    path = cases / name if name == "garbled.gds" else tmp_path / name
    result = subprocess.run([sys.executable, "-m", "segpumpkit", "check", str(path)], capture_output=True, text=True,
                            env=dict(os.environ, PYTHONPATH=str(ROOT)))
    assert result.returncode == 2
    assert result.stdout == ""
    assert result.stderr.startswith("segpump check: ")
