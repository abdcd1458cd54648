# ------------------------------------------------------------------------------
# test_stage_layout.py    islands, channel and the stage's drawn view
# ------------------------------------------------------------------------------

import klayout.db as db
import pytest

from segpumpkit import rules
from segpumpkit.island import TRACK, TRACK_SPACE, Island, Placed, Riser, assign_tracks
from segpumpkit.logic import fingered
from segpumpkit.mim import MimArray, unit_capacitance
from segpumpkit.row import Row
from segpumpkit.stage import (CAP_GAP, FLOOR_WIDTH, LINK_PITCH, TAB_APART, BypassSwitch, PumpStage, extent, free_column,
                              link_columns, split)
from segpumpkit.tech import LABELS

from test_pump import fails, segpump


def device(kind, body, name="XM1"):
    return Placed(name, fingered(kind, 1.0, 0.5), "D", "G", "S", body)


def labels(path):
    layout = db.Layout()
    layout.read(str(path))
    cell = layout.top_cells()[0]
    found = {}
    for layer, purpose in LABELS.items():
        texts = cell.begin_shapes_rec(layout.layer(*purpose))
        while not texts.at_end():
            if texts.shape().is_text():
                found.setdefault(texts.shape().text.string, set()).add(layer)
            texts.next()
    return found, cell.dbbox()


# ------------------------------------------------------------------------------
# Islands
# ------------------------------------------------------------------------------

def test_island_bounds():
    Island("psub", "VSS")
    fails("kind", lambda: Island("pwel", "PW", well="NOUT"))
    fails("well", lambda: Island("pwell", "PW"))
    fails("body", lambda: Island("psub", "VIN"))


@pytest.mark.parametrize("island, placed, says", [
    (Island("nwell", "NW"),               device("nfet_g5v0d10v5", "NW"), "nMOS device does not belong"),
    (Island("psub", "VSS"),               device("pfet_01v8", "VSS"),      "pMOS device does not belong"),
    (Island("nwell", "NW"),               device("pfet_g5v0d10v5", "VIN"), "body VIN differs"),
    (Island("pwell", "PW", well="NOUT"),  device("nfet_g5v0d10v5", "VSS"), "body VSS differs"),
], ids=["n in n-well", "p on substrate", "other n-well", "substrate device in p-well"])
def test_island_refuses_a_device(island, placed, says):
    with pytest.raises(ValueError, match=says):
        island.add(placed)


def test_island_keeps_thin_and_thick_apart():
    island = Island("psub", "VSS")
    island.add(device("nfet_g5v0d10v5", "VSS"))
    with pytest.raises(ValueError, match="thin and thick"):
        island.add(device("nfet_01v8", "VSS", name="XM2"))


def test_empty_island_is_not_drawn():
    from segpumpkit.draw import Canvas
    with pytest.raises(ValueError, match="no devices"):
        Island("psub", "VSS").draw(Canvas("empty"))


# ------------------------------------------------------------------------------
# Channel
# ------------------------------------------------------------------------------

def track_of(tracks, net):
    return next(index for index, track in enumerate(tracks) if net in track.spans)


@pytest.mark.parametrize("low, high", [("X", "Y"), ("Y", "X")])
def test_net_from_below_takes_the_lower_track_at_a_shared_column(low, high):
    risers = [Riser(low, 5.0, -3.0), Riser(high, 5.0, 20.0, above=True),
              Riser(low, 0.0, -3.0), Riser(high, 10.0, 20.0, above=True)]
    tracks = assign_tracks(risers, set(), 0.0)
    assert track_of(tracks, low) < track_of(tracks, high)


def test_nets_share_a_track_when_apart():
    risers = [Riser("X", 0.0, -3.0), Riser("X", 2.0, -3.0), Riser("Y", 10.0, -3.0), Riser("Y", 12.0, -3.0)]
    tracks = assign_tracks(risers, set(), 0.0)
    assert len(tracks) == 1
    assert tracks[0].y == pytest.approx(TRACK / 2)


def test_overlapping_nets_stack():
    risers = [Riser("X", 0.0, -3.0), Riser("X", 8.0, -3.0), Riser("Y", 4.0, -3.0), Riser("Y", 12.0, -3.0)]
    tracks = assign_tracks(risers, set(), 0.0)
    assert [track.y for track in tracks] == pytest.approx([TRACK / 2, 1.5 * TRACK + TRACK_SPACE])


def test_last_nets_take_the_top_tracks():
    risers = [Riser("P", 0.0, -3.0), Riser("P", 8.0, -3.0), Riser("Z", 4.0, -3.0), Riser("Z", 12.0, -3.0)]
    assert track_of(assign_tracks(risers, set(), 0.0), "P") == 0
    assert track_of(assign_tracks(risers, set(), 0.0, last=("P",)), "P") == 1


def test_channel_cycle_fails():
    risers = [Riser("X", 0.0, -3.0), Riser("Y", 0.0, 20.0, above=True),
              Riser("Y", 10.0, -3.0), Riser("X", 10.0, 20.0, above=True)]
    with pytest.raises(ValueError, match="wait on each other"):
        assign_tracks(risers, set(), 0.0)


def test_plate_drop_avoids_risers():
    risers = [Riser("X", 10.0, -3.0)]
    assert free_column(10.0, risers, 0.0, 20.0) == pytest.approx(10.95)
    assert free_column(9.5, risers, 0.0, 20.0) == pytest.approx(9.05)
    with pytest.raises(ValueError, match="no free column"):
        free_column(10.0, risers, 9.5, 10.5)


# ------------------------------------------------------------------------------
# Stage
# ------------------------------------------------------------------------------

def drawn(tmp_path_factory, cfly):
    folder = tmp_path_factory.mktemp(cfly.name)
    stage = PumpStage(cfly=cfly, bypass=BypassSwitch())
    area = stage.write(folder)
    return stage, folder, area


@pytest.fixture(scope="module")
def stage_views(tmp_path_factory):
    return drawn(tmp_path_factory, MimArray(unit_pf=2.5, count=4))


def test_stage_area_is_hand_product(stage_views):
    stage, folder, area = stage_views
    found, box = labels(folder / "stage.gds")
    assert area == pytest.approx(box.width() * box.height(), rel=1e-9)

    # two flying capacitors side by side over one row and its channel
    plate = stage.cfly.plate()
    assert box.width() > 2 * plate.width
    assert box.height() > plate.height


def test_stage_ports_labelled_on_metal(stage_views):
    stage, folder, area = stage_views
    found, box = labels(folder / "stage.gds")
    assert set(found) == set(stage.ports)
    assert all(layers == {"met3"} for layers in found.values())
    lef = (folder / "stage.lef").read_text()
    for port in stage.ports:
        assert f"  PIN {port}\n" in lef


def test_stage_passes_the_guard_ring_check(stage_views):
    stage, folder, area = stage_views
    findings, counts = rules.check(str(folder / "stage.gds"))
    assert findings == []
    assert counts == {"devices": 63, "deep n-wells": 1, "capm": 8, "capm2": 0}


def test_stage_schematic_holds_its_subcircuits(stage_views):
    stage, folder, area = stage_views
    text = (folder / "stage.spice").read_text()
    assert [line.split()[1] for line in text.splitlines() if line.startswith(".subckt")] == \
        ["cfly", "guard", "shifter", "stage"]


def test_stage_without_bypass_draws(tmp_path):
    stage = PumpStage(cfly=MimArray(unit_pf=2.5, count=4))
    stage.write(tmp_path)
    found, box = labels(tmp_path / "stage.gds")
    assert set(found) == set(stage.ports)


def test_stage_command(tmp_path):
    result = segpump(["stage", "--cfly-pf", "10", "--out", str(tmp_path)], tmp_path)
    assert result.returncode == 0, result.stderr
    assert result.stdout.startswith("stage.area_um2 = ")
    result = segpump(["stage", "--cfly-pf", "10", "--kit", "nokit", "--out", str(tmp_path / "other")], tmp_path)
    assert result.returncode == 2
    assert "kit: 'nokit' is not supported" in result.stderr


def test_flipped_canvas_mirrors_about_its_origin():
    from segpumpkit.draw import Canvas
    canvas = Canvas("flip")
    canvas.flipped, canvas.origin = True, (1.0, 10.0)
    canvas.box("met1", 0.0, 1.0, 2.0, 3.0)
    box = next(iter(canvas.cell.shapes(canvas.layer("met1")).each())).dbox
    assert (box.left, box.bottom, box.right, box.top) == pytest.approx((1.0, 7.0, 3.0, 9.0))


def test_plate_drops_keep_apart():
    assert free_column(10.0, [], 0.0, 20.0, taken=[9.0]) == pytest.approx(12.5)
    assert free_column(10.0, [], 0.0, 20.0, taken=[11.0]) == pytest.approx(10.0 - (TAB_APART - 1.0))
    with pytest.raises(ValueError, match="no free column"):
        free_column(10.0, [], 8.0, 12.0, taken=[10.0])


# ------------------------------------------------------------------------------
# Floor
# ------------------------------------------------------------------------------

def test_floor_rows_hold_their_width():
    stage = PumpStage(cfly=MimArray(unit_pf=2.5, count=4, stack=True), bypass=BypassSwitch())
    plate = stage.cfly.plate()
    width = max(2 * plate.width + CAP_GAP, FLOOR_WIDTH, stage.widest_device())
    rows = stage.floor(width)
    assert len(rows) == 3

    # the latch first in the first row, its n-well island leading, what the driver rows miss after it
    assert [(island.kind, island.body) for island in rows[0][:2]] == [("nwell", "NW"), ("pwell", "PW")]
    assert [island.devices[0].name for island in rows[0][2:]] == ["XBGD_XMC", "XBSH_XMPA", "XBSH_XMPB", "XMB"]

    # each plate driver's half as one gate row, the enable latch's first
    assert [(type(island), island.devices[0].name) for island in rows[1][:2]] == [(Row, "XMNE"),
                                                                                  (Row, "XMNDBU0A")]
    for row in rows:
        widths = [extent(island).width for island in row]
        gaps = [max(left.gap, right.gap) for left, right in zip(row, row[1:])]
        assert sum(widths) + sum(gaps) <= width + 1e-6
    assert sum(len(island.devices) for row in rows for island in row) == len(stage.placed())


def test_guard_and_shifter_gates_go_in_rows():
    stage = PumpStage(cfly=MimArray(unit_pf=2.5, count=4, stack=True), bypass=BypassSwitch())
    rows = [group for group in stage.islands() if isinstance(group, Row)]
    assert [(row.thick, row.devices[0].name) for row in rows] == [
        (False, "XMNE"), (False, "XMNDBU0A"), (True, "XBGD_XMR"), (False, "XBSH_XMNI"), (True, "XBSH_XMCA")]

    # every device in a row sits on the row's rails, the rest in islands
    for row in rows:
        assert all(placed.body == ("VIN" if placed.mosfet.device.polarity == "p" else "VSS")
                   for placed in row.devices)
    islands = [group for group in stage.islands() if not isinstance(group, Row)]
    assert sum(len(group.devices) for group in rows + islands) == len(stage.placed())


def test_wide_island_splits_by_its_devices():
    island = Island("psub", "VSS")
    for index in range(12):
        island.add(device("nfet_g5v0d10v5", "VSS", name=f"XM{index}"))
    width = extent(island).width
    assert split(island, width) == [island]
    pieces = split(island, width * 0.6)
    assert len(pieces) == 2 and [len(piece.devices) for piece in pieces] == [6, 6]
    assert all(extent(piece).width <= width * 0.6 for piece in pieces)
    with pytest.raises(ValueError, match="single device is wider"):
        split(island, 1.0)


@pytest.mark.parametrize("order", [["X", "Y"], ["Y", "X"]])
def test_link_columns_keep_their_pitch(order):
    frames = [{"risers": [Riser(net, 10.0, 0.0) for net in order]} for _ in range(2)]
    found = link_columns(order, frames)
    assert found[order[0]] == pytest.approx(10.0)
    assert abs(found["X"] - found["Y"]) >= LINK_PITCH - 1e-9


def test_floor_width_bounds():
    PumpStage(floor_width=0.0)
    PumpStage(floor_width=1000.0)
    fails("floor_width", lambda: PumpStage(floor_width=-0.01))
    fails("floor_width", lambda: PumpStage(floor_width=1000.01))


@pytest.fixture(scope="module")
def stacked_views(tmp_path_factory):
    return drawn(tmp_path_factory, MimArray(unit_pf=2.5, count=4, stack=True, name="cfly_stacked"))


def test_stacked_stage_area_is_hand_product(stacked_views):
    stage, folder, area = stacked_views
    found, box = labels(folder / "stage.gds")
    assert area == pytest.approx(box.width() * box.height(), rel=1e-9)
    assert set(found) == set(stage.ports)

    # the rows no wider than the two capacitors with their gap, or the floor
    plate = stage.cfly.plate()
    assert 2 * plate.width + 6.0 <= box.width() <= 125.0
    assert box.height() > plate.height


def test_stacked_stage_passes_the_library_rules(stacked_views):
    stage, folder, area = stacked_views
    findings, counts = rules.check(str(folder / "stage.gds"))
    assert findings == []
    assert counts == {"devices": 63, "deep n-wells": 1, "capm": 8, "capm2": 8}


# a draw of parameters at review failed with no free column for a plate drop
@pytest.mark.parametrize("stack", [False, True], ids=["plain", "stacked"])
def test_review_parameter_set_draws(stack, tmp_path):
    stage = PumpStage(cfly=MimArray(unit_pf=1.91, count=1, stack=stack), switch_n=21.3, switch_p=7.8, bias_w=2.0,
                      share_w=5.1, bypass=None)
    stage.write(tmp_path)
    found, box = labels(tmp_path / "stage.gds")
    assert set(found) == set(stage.ports)
    findings, counts = rules.check(str(tmp_path / "stage.gds"))
    assert findings == []


@pytest.mark.parametrize("count, side", [(1, 9.0), (2, 3.5)], ids=["one column", "two columns"])
def test_plate_too_narrow_for_its_tabs_is_refused(count, side):
    PumpStage(cfly=MimArray(unit_pf=unit_capacitance(side) * 1.0001, count=count))
    fails("cfly", lambda: PumpStage(cfly=MimArray(unit_pf=unit_capacitance(side - 0.01), count=count)))


def test_device_wider_than_the_floor_widens_it(tmp_path):
    stage = PumpStage(cfly=MimArray(unit_pf=2.5, count=4, stack=True), switch_p=1000.0, bypass=BypassSwitch())
    assert stage.widest_device() > 125.0
    stage.write(tmp_path)
    found, box = labels(tmp_path / "stage.gds")
    assert box.width() >= stage.widest_device()
    assert set(found) == set(stage.ports)
