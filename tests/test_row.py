# ------------------------------------------------------------------------------
# test_row.py    gate columns, row tracks and the gate row cell
# ------------------------------------------------------------------------------

import klayout.db as db
import pytest

from segpumpkit import rules
from segpumpkit.island import Placed
from segpumpkit.logic import fingered
from segpumpkit.row import GateRow, Row, assign, columns_of, constraints
from segpumpkit.tech import LAYERS

from test_pump import segpump
from test_stage_layout import labels


def device(kind, drain, gate, source, body, name="XM1", w=1.0):
    length = 0.15 if kind.startswith("n") else 0.18
    return Placed(name, fingered(kind, w, length), drain, gate, source, body)


def regions(path):
    layout = db.Layout()
    layout.read(str(path))
    cell = layout.top_cells()[0]
    found = {name: db.Region(cell.begin_shapes_rec(layout.layer(*LAYERS[name]))).merged()
             for name in ("poly", "diff", "psdm", "nsdm", "tap")}
    return found


def fingers_of(spice):
    return sum(int(word.split("=")[1]) for line in spice.splitlines() if line.startswith("XM")
               for word in line.split() if word.startswith("m="))


# ------------------------------------------------------------------------------
# Columns and tracks
# ------------------------------------------------------------------------------

def test_columns_pair_each_gate_in_order():
    devices = [device("nfet_01v8", "Y", "A", "M", "VSS", "XMNA"), device("nfet_01v8", "M", "B", "VSS", "VSS", "XMNB"),
               device("pfet_01v8", "Y", "A", "VIN", "VIN", "XMPA"), device("pfet_01v8", "Y", "B", "VIN", "VIN", "XMPB"),
               device("pfet_01v8", "K", "B", "VIN", "VIN", "XMPK")]
    columns = columns_of(devices)
    assert [(column.gate, column.p and column.p.name, column.n and column.n.name) for column in columns] == [
        ("A", "XMPA", "XMNA"), ("B", "XMPB", "XMNB"), ("B", "XMPK", None)]


@pytest.mark.parametrize("low, high", [("X", "Y"), ("Y", "X")])
def test_stub_from_below_takes_the_lower_track(low, high):
    pairs = constraints(above=[(high, 1.0)], below=[(low, 1.1)])
    assert pairs == {(low, high)}
    tracks = assign({low: (0.0, 2.0), high: (0.5, 3.0)}, pairs)
    assert tracks[low] < tracks[high]


def test_stubs_apart_leave_tracks_free():
    assert constraints(above=[("Y", 1.0)], below=[("X", 1.34)]) == set()
    tracks = assign({"X": (0.0, 1.0), "Y": (1.5, 2.0)}, set())
    assert tracks == {"X": 0, "Y": 0}


def test_row_track_cycle_fails():
    pairs = constraints(above=[("X", 1.0), ("Y", 3.0)], below=[("Y", 1.0), ("X", 3.0)])
    with pytest.raises(ValueError, match="wait on each other"):
        assign({"X": (0.0, 4.0), "Y": (0.0, 4.0)}, pairs)


THICK = Placed("XMT", fingered("nfet_g5v0d10v5", 1.0, 0.5), "D", "G", "VSS", "VSS")


@pytest.mark.parametrize("devices, says", [
    ([device("nfet_01v8", "D", "G", "VSS", "VSS"), THICK], "thin and thick devices in one row"),
    ([THICK, device("nfet_01v8", "D", "G", "VSS", "VSS")], "thin and thick devices in one row"),
    ([device("pfet_01v8", "D", "G", "VIN", "LOWV", "XMW")], "body LOWV"),
    ([device("nfet_01v8", "VIN", "G", "S", "VSS", "XMV")], "VIN on a source or drain"),
], ids=["thin first", "thick first", "body", "rail"])
def test_row_refuses_a_device(devices, says):
    with pytest.raises(ValueError, match=says):
        Row(devices)


def test_row_takes_its_upper_rail_from_the_pmos_body():
    Row([device("pfet_01v8", "D", "G", "VHIGH", "VHIGH")], top="VHIGH")
    with pytest.raises(ValueError, match="body VIN"):
        Row([device("pfet_01v8", "D", "G", "VIN", "VIN")], top="VHIGH")
    with pytest.raises(ValueError, match="top: VSS"):
        Row([THICK], top="VSS")


def test_empty_row_is_refused():
    with pytest.raises(ValueError, match="at least one device"):
        Row([])


# ------------------------------------------------------------------------------
# Gate row cell
# ------------------------------------------------------------------------------

@pytest.fixture(scope="module", params=[(2, 0.42, 0.84, False), (4, 3.0, 6.0, False), (2, 1.0, 2.0, True)],
                ids=["small", "large", "thick"])
def row_views(request, tmp_path_factory):
    count, wn, wp, thick = request.param
    folder = tmp_path_factory.mktemp("row")
    part = GateRow(count=count, wn=wn, wp=wp, thick=thick)
    part.write(folder)
    return part, folder


def test_row_gds_holds_every_finger_of_its_netlist(row_views):
    part, folder = row_views
    found = regions(folder / "gaterow.gds")
    gates = found["poly"] & found["diff"]
    assert gates.count() == fingers_of(part.spice())


def test_row_labels_are_its_ports(row_views):
    part, folder = row_views
    names, box = labels(folder / "gaterow.gds")
    assert set(names) == set(part.ports)
    assert all(layers == {"met2"} for layers in names.values())


def test_row_gate_column_shares_its_poly(row_views):
    part, folder = row_views
    found = regions(folder / "gaterow.gds")
    gates = found["poly"] & found["diff"]
    p_gates, n_gates = gates & found["psdm"], gates & found["nsdm"]

    # one poly line for each gate net: the NAND's two inputs and each inverter
    lines = list(found["poly"].each())
    assert len(lines) == part.count + 2
    for line in lines:
        piece = db.Region(line)
        assert not p_gates.interacting(piece).is_empty()
        assert not n_gates.interacting(piece).is_empty()


def test_row_area_is_hand_product(row_views, capsys):
    part, folder = row_views
    layout = db.Layout()
    layout.read(str(folder / "gaterow.gds"))
    box = layout.top_cells()[0].bbox()
    hand = (box.right - box.left) * layout.dbu * (box.top - box.bottom) * layout.dbu
    assert part.write(folder) == pytest.approx(hand, rel=1e-9)


@pytest.mark.parametrize("arguments, says", [
    (["--count", "0"], "count: 0 is outside 1 to 12"),
    (["--count", "13"], "count: 13 is outside 1 to 12"),
    (["--wn", "0.41"], "wn: 0.41 is outside 0.42 to 20"),
    (["--wp", "40.5"], "wp: 40.5 is outside 0.42 to 40"),
], ids=["no inverter", "thirteen", "narrow", "wide"])
def test_row_out_of_bounds_is_refused_and_writes_nothing(arguments, says, tmp_path):
    result = segpump(["row", *arguments, "--out", str(tmp_path / "row")], tmp_path)
    assert result.returncode == 2
    assert says in result.stderr
    assert not (tmp_path / "row").exists()


def test_row_count_must_be_whole():
    with pytest.raises(ValueError, match="count: 2.5 must be a whole number"):
        GateRow(count=2.5)


def test_row_thick_must_be_a_bool():
    with pytest.raises(ValueError, match="thick: 'yes' is not true or false"):
        GateRow(thick="yes")


def test_thick_row_passes_the_guard_ring_check(row_views):
    part, folder = row_views
    findings, counts = rules.check(str(folder / "gaterow.gds"))
    assert findings == []
    assert counts["devices"] == (part.count + 2) * 2 * part.thick


def test_row_refuses_a_wrong_kit():
    with pytest.raises(ValueError, match="kit: 'nokit'"):
        GateRow(kit="nokit")
