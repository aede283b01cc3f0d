import os

import klayout.db as db
import pytest

from jatrace import coresite, lef, tech
from jatrace.cells import GENERATORS, ROW_CELLS, jt_cml2cmos_out_1
from jatrace.coresite import RowCell

KIT = "ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds"


def region(cell, name, datatype=None):
    return db.Region(cell.top.begin_shapes_rec(cell.index(name, datatype))).merged()


def boxes(region):
    return sorted(tuple(round(v * tech.DBU, 3) for v in (b.left, b.bottom, b.right, b.top))
                  for b in (polygon.bbox() for polygon in region.each()))


def framed(width=1.92, **frame):
    cell = RowCell("probe", width)
    cell.frame(**frame)
    return cell


# FRAME
def test_height_and_site():
    assert coresite.HEIGHT == pytest.approx(3.78)
    assert coresite.HEIGHT / coresite.SITE_WIDTH == pytest.approx(7.875)
    assert framed().area == pytest.approx(1.92 * 3.78)


@pytest.mark.parametrize("width", [0, 1.9, 2.0, -0.48])
def test_width_off_the_site_grid_is_refused(width):
    with pytest.raises(ValueError):
        RowCell("probe", width)


def test_rails_are_pins_centred_on_the_edges():
    cell = framed()
    assert boxes(region(cell, "Metal1")) == [(0, -0.22, 1.92, 0.22), (0, 3.56, 1.92, 4.0)]
    assert cell.pins["VSS"] == {"use": "GROUND", "direction": "INOUT", "shapes": [("Metal1", 0, -0.22, 1.92, 0.22)]}
    assert cell.pins["VDD"]["use"] == "POWER"
    assert cell.pins["VDD"]["shapes"] == [("Metal1", 0, pytest.approx(3.56), 1.92, pytest.approx(4.0))]


def test_well_and_implants_reach_past_the_sides():
    cell = framed()
    assert boxes(region(cell, "NWell")) == [(-0.24, 1.75, 2.16, 4.17)]
    assert boxes(region(cell, "pSD")) == [(-0.07, -0.18, 1.99, 0.18), (-0.07, 1.76, 1.99, 3.6)]
    assert boxes(region(cell, "Activ")) == [(0, -0.15, 1.92, 0.15), (0, 3.63, 1.92, 3.93)]
    assert boxes(region(cell, "prBoundary")) == [(0, 0, 1.92, 3.78)]


def test_tap_contacts_on_the_site_grid():
    cell = framed()
    contacts = boxes(region(cell, "Cont"))
    assert len(contacts) == 8
    assert sorted({box[0] for box in contacts}) == pytest.approx([0.16, 0.64, 1.12, 1.6])
    assert sorted({box[1] for box in contacts}) == pytest.approx([-0.08, 3.7])


def test_psd_band_stops_inside_and_continues_past_a_side():
    cell = framed(pmos_psd=[(0.96, 1.92)])
    assert (0.96, 1.76, 1.99, 3.6) in boxes(region(cell, "pSD"))


def test_frame_matches_a_kit_cell_at_its_sides():
    kit = db.Layout()
    kit.read(os.path.join(os.environ["PDK_ROOT"], KIT))
    inverter = kit.cell("sg13g2_inv_1")
    mine = framed(width=1.44)
    for layer in ("NWell", "pSD", "Activ", "Metal1"):
        theirs = db.Region(inverter.begin_shapes_rec(kit.find_layer(*tech.LAYERS[layer]))).merged()
        for x0, x1 in ((-300, 120), (1320, 1740)):
            window = db.Region(db.Box(x0, -300, x1, 4300))
            assert ((theirs & window) ^ (region(mine, layer) & window)).is_empty(), (layer, x0)


def test_row_cell_lef_has_site_and_core_class():
    text = lef.from_cell(framed())
    assert "CLASS CORE ;" in text and "SITE CoreSite ;" in text and "SYMMETRY X Y ;" in text
    assert "SIZE 1.92 BY 3.78 ;" in text
    assert "RECT 0 -0.22 1.92 0.22 ;" in text


# THE CELL
@pytest.mark.parametrize("name", sorted(GENERATORS))
def test_row_cells_are_listed(name):
    cell, _ = GENERATORS[name]()
    assert cell.row == (name in ROW_CELLS)
    assert cell.height == pytest.approx(coresite.HEIGHT if cell.row else tech.PITCH)


@pytest.fixture(scope="module")
def converter():
    return jt_cml2cmos_out_1.build()


def test_converter_size(converter):
    cell, report = converter
    assert cell.width == pytest.approx(10.08)
    assert tech.on_grid(cell.width, coresite.SITE_WIDTH)
    assert report == {"width_um": 10.08, "area_um2": pytest.approx(38.102), "sites": 21}
    assert boxes(region(cell, "prBoundary")) == [(0, 0, 10.08, 3.78)]


def test_converter_rails_span_the_cell(converter):
    cell, _ = converter
    metal = region(cell, "Metal1")
    for rail in (coresite.VSS_RAIL, coresite.VDD_RAIL):
        band = db.Region(db.Box(0, round(rail.y0 / tech.DBU), 10080, round(rail.y1 / tech.DBU)))
        assert (band - metal).is_empty()


def test_converter_pins(converter):
    cell, _ = converter
    assert set(cell.pins) == {"P", "N", "Y", "VDD", "VSS"}
    layers = {net: {shape[0] for shape in spec["shapes"]} for net, spec in cell.pins.items()}
    assert layers == {"P": {"Metal2"}, "N": {"Metal2"}, "Y": {"Metal1"}, "VDD": {"Metal1"}, "VSS": {"Metal1"}}
    assert cell.pins["P"]["direction"] == cell.pins["N"]["direction"] == "INPUT"
    assert cell.pins["Y"]["direction"] == "OUTPUT"
    for net in ("P", "N", "Y"):
        (layer, x0, y0, x1, y1), = cell.pins[net]["shapes"]
        assert 0 < x0 < x1 < cell.width and coresite.VSS_RAIL.y1 < y0 < y1 < coresite.VDD_RAIL.y0
        assert min(x1 - x0, y1 - y0) >= 0.3 - 1e-9


def test_converter_inner_metal_keeps_off_the_sides(converter):
    cell, _ = converter
    for layer in tech.METALS:
        inner = region(cell, layer) - db.Region(db.Box(-1, -300, 10081, 220)) - db.Region(db.Box(-1, 3560, 10081, 4100))
        assert inner.is_empty() or (inner.bbox().left >= 400 and inner.bbox().right <= 9680), layer


def test_converter_resistors_keep_their_salblock_under_a_flipped_tap_strip(converter):
    cell, _ = converter
    salblock = cell.layout.find_layer(28, 0)
    top = db.Region(cell.top.begin_shapes_rec(salblock)).bbox().top * tech.DBU
    assert top <= coresite.NTAP.y0 - 0.2 + 1e-9


def test_converter_lef(converter):
    cell, _ = converter
    text = lef.from_cell(cell)
    assert "MACRO jt_cml2cmos_out_1" in text and "SITE CoreSite ;" in text
    assert "SIZE 10.08 BY 3.78 ;" in text
