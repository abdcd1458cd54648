# ------------------------------------------------------------------------------
# test_views.py    capacitance, area and LEF of the written views
# ------------------------------------------------------------------------------

import klayout.db as db
import pytest

from segpumpkit import MimArray, SwitchPair
from segpumpkit.tech import LAYERS
from segpumpkit.views import gds_area

# sky130A nominal cap_mim_m3_1, by hand from the kit's parameters_cap_nom.spice:
# C = ca (W + dw)(L + dw), i.e. ca (area + dw perimeter / 2 + dw^2) for each unit
CA_FF_UM2 = 2.0
DW_UM     = 0.15


def capm_rectangles(path):
    layout = db.Layout()
    layout.read(str(path))
    cell = layout.top_cells()[0]
    capm = db.Region(cell.begin_shapes_rec(layout.layer(*LAYERS["capm"]))).merged()
    return [polygon.bbox() for polygon in capm.each()], layout.dbu


def test_cfly_capacitance_against_hand_calculation(tmp_path):
    cfly = MimArray(unit_pf=2.5, count=4)
    cfly.write(tmp_path)
    boxes, dbu = capm_rectangles(tmp_path / "cfly.gds")
    assert len(boxes) == 4
    hand_ff = 0.0
    for box in boxes:
        area = box.width() * box.height() * dbu * dbu
        perimeter = 2 * (box.width() + box.height()) * dbu
        hand_ff += CA_FF_UM2 * (area + DW_UM * perimeter / 2 + DW_UM ** 2)
    assert cfly.capacitance_pf * 1000 == pytest.approx(hand_ff, rel=0.002)
    assert hand_ff == pytest.approx(10000, rel=0.01)


def test_cfly_netlist_names_units(tmp_path):
    cfly = MimArray(unit_pf=2.5, count=4)
    cfly.write(tmp_path)
    text = (tmp_path / "cfly.spice").read_text()
    assert "XC1 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=35.205 l=35.205 m=4 mult=4" in text


@pytest.mark.parametrize("part", [
    MimArray(unit_pf=2.5, count=4),
    SwitchPair("nfet_g5v0d10v5", 20, 0.5, 4, "dnw"),
    SwitchPair("pfet_g5v0d10v5", 40, 0.5, 8, "ntap"),
], ids=["cfly", "nswitch", "pswitch"])
def test_printed_area_is_bounding_box(part, tmp_path, capsys):
    printed = part.write(tmp_path)
    layout = db.Layout()
    layout.read(str(tmp_path / f"{part.name}.gds"))
    box = layout.top_cells()[0].bbox()
    hand = (box.right - box.left) * layout.dbu * (box.top - box.bottom) * layout.dbu
    assert printed == pytest.approx(hand, rel=1e-9)
    assert f"{part.name}.area_um2 = {hand:.2f}" in capsys.readouterr().out


def test_area_of_missing_and_garbled_gds(tmp_path, cases):
    with pytest.raises(FileNotFoundError):
        gds_area(tmp_path / "none.gds")
    with pytest.raises(ValueError):
        gds_area(cases / "garbled.gds")


def test_lef_pins_and_size(tmp_path):
    pair = SwitchPair("nfet_g5v0d10v5", 20, 0.5, 4, "dnw")
    pair.write(tmp_path)
    text = (tmp_path / "nswitch.lef").read_text()
    for port in pair.ports:
        assert f"  PIN {port}\n" in text
    layout = db.Layout()
    layout.read(str(tmp_path / "nswitch.gds"))
    box = layout.top_cells()[0].dbbox()
    assert f"SIZE {box.width():.3f} BY {box.height():.3f} ;" in text
