# ------------------------------------------------------------------------------
# test_abut.py    three stages abutted on their rail band
# ------------------------------------------------------------------------------

import klayout.db as db
import pytest

from segpumpkit import rules
from segpumpkit.abut import SHARED, AbuttedStages
from segpumpkit.mim import MimArray
from segpumpkit.stage import BypassSwitch, PumpStage
from segpumpkit.tech import LABELS, LAYERS

from test_pump import fails


def stage():
    return PumpStage(cfly=MimArray(unit_pf=2.5, count=4, stack=True, name="cfly_stacked"), bypass=BypassSwitch())


@pytest.fixture(scope="module")
def abutted(tmp_path_factory):
    folder = tmp_path_factory.mktemp("stage3")
    part = AbuttedStages(stage=stage())
    part.write(folder)
    layout = db.Layout()
    layout.read(str(folder / "stage3.gds"))
    return part, folder, layout


def labelled(layout):
    top = layout.top_cells()[0]
    found = {}
    for layer, purpose in LABELS.items():
        for shape in top.shapes(layout.layer(*purpose)).each():
            if shape.is_text():
                found.setdefault(shape.text.string, []).append((layer, shape.text.trans.disp.to_p()))
    return found


def metal(layout, layer):
    top = layout.top_cells()[0]
    return db.Region(top.begin_shapes_rec(layout.layer(*LAYERS[layer]))).merged()


def piece(region, point):
    return region.interacting(db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1)))


def test_abutted_labels_are_its_ports(abutted):
    part, folder, layout = abutted
    assert set(labelled(layout)) == set(part.ports)


def test_shared_rails_run_through_every_stage(abutted):
    part, folder, layout = abutted
    width = layout.top_cells()[0].bbox().width()
    met3 = metal(layout, "met3")
    labels = labelled(layout)
    for net in SHARED:
        rails = [piece(met3, point) for layer, point in labels[net] if layer == "met3"]
        assert any(rail.bbox().left == 0 and rail.bbox().right == width for rail in rails), net


def test_stage_nodes_cross_each_abutment(abutted):
    part, folder, layout = abutted
    inner = layout.top_cells()[0].bbox().width() // part.count
    met3 = metal(layout, "met3")
    labels = labelled(layout)
    for index, node in enumerate(["N1", "N2"], start=1):
        points = [point for layer, point in labels[node] if layer == "met3"]
        crossing = [piece(met3, point).bbox() for point in points]
        assert any(box.left < index * inner < box.right for box in crossing), node

    # and NIN and NOUT stop at the row's ends
    for node, edge in (("NIN", 0), ("NOUT", layout.top_cells()[0].bbox().right)):
        boxes = [piece(met3, point).bbox() for layer, point in labels[node] if layer == "met3"]
        assert any(edge in (box.left, box.right) for box in boxes), node


def test_abutted_stages_pass_the_library_rules(abutted):
    part, folder, layout = abutted
    findings, counts = rules.check(str(folder / "stage3.gds"))
    assert findings == []
    assert counts["deep n-wells"] == 3


def test_abutted_netlist_chains_the_nodes(abutted):
    part, folder, layout = abutted
    lines = [line.split() for line in part.spice().splitlines() if line.startswith("X")]
    assert [(words[1], words[2]) for words in lines] == [("NIN", "N1"), ("N1", "N2"), ("N2", "NOUT")]


@pytest.mark.parametrize("count", [1, 4, True, "3"])
def test_abutted_count_bounds(count):
    fails("count", lambda: AbuttedStages(count=count, stage=stage()))


def test_abutted_stage_needs_its_bypass():
    fails("stage", lambda: AbuttedStages(stage=PumpStage(bypass=None)))
