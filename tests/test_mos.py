import klayout.db as db
import pytest

from jatrace import mos, tech
from jatrace.layout import Cell
from jatrace.mos import Mirror, MirrorError


def region(cell, layer):
    layout = cell.layout
    index = layout.find_layer(*layer)
    if index is None:
        raise AssertionError(f"the study has no layer {layer}")
    return db.Region(cell.top.begin_shapes_rec(index)).merged()


def clear(first, second, distance):
    return first.separation_check(second, int(round(distance / tech.DBU))).is_empty()


NWELL, PSD, TRANS, EXTBLOCK, NBULAY, ACTIV = (31, 0), (14, 0), (26, 0), (111, 0), (32, 0), (1, 0)


@pytest.fixture(scope="module", params=[True, False], ids=["npn_left", "res_left"])
def study(request):
    return mos.study(npn_left=request.param)


def test_column_and_terminals(study):
    cell, column = study
    assert column["column_um"] == pytest.approx(4.37)
    assert cell.width == pytest.approx(12.48)
    left, right = sorted(strip for strips in column["drains"].values() for strip in strips)
    assert left[0] == pytest.approx(column["nwell_um"][0] + 0.46)
    assert right[0] - left[0] == pytest.approx(2.76)
    assert column["source_um"] == pytest.approx(left[0] + 1.38)
    assert left[1:] == pytest.approx((5.92, 9.62))


def test_reference_faces_the_resistor():
    _, npn_left = mos.study(npn_left=True)
    _, res_left = mos.study(npn_left=False)
    assert npn_left["drains"]["REF"][0] > npn_left["drains"]["OUT"][0]
    assert res_left["drains"]["REF"][0] < res_left["drains"]["OUT"][0]


def test_nwell_clears_the_npn_trans(study):
    cell, _ = study
    assert clear(region(cell, NWELL), region(cell, TRANS), 1.21)


def test_pmos_implant_clears_the_resistor_extblock(study):
    cell, _ = study
    pmos_psd = region(cell, PSD).interacting(region(cell, NWELL))
    assert not pmos_psd.is_empty()
    assert clear(pmos_psd, region(cell, EXTBLOCK), 0.31)


@pytest.mark.parametrize("margins,layers,distance", [
    ({"npn_margin": mos.NPN_MARGIN - 0.005}, (NWELL, TRANS), 1.21),
    ({"res_margin": mos.RES_MARGIN - 0.005}, (PSD, EXTBLOCK), 0.31),
])
def test_tighter_margins_break_the_rules(margins, layers, distance):
    cell, _ = mos.study(**margins)
    first = region(cell, layers[0])
    if layers[0] == PSD:
        first = first.interacting(region(cell, NWELL))
    assert not clear(first, region(cell, layers[1]), distance)


def test_sources_share_one_activ(study):
    cell, _ = study
    inside = region(cell, ACTIV).inside(region(cell, NWELL)).interacting(region(cell, (6, 0)))
    boxes = [polygon.bbox().to_dtype(tech.DBU) for polygon in inside.each() if polygon.bbox().width() > 1000]
    assert len(boxes) == 1
    assert (boxes[0].width(), boxes[0].height()) == pytest.approx((3.06, 4.0))


def test_derived_buried_layer_meets_the_tie(study):
    """The kit derives nBuLay 1 um inside a wide NWell; it must join the tie's own."""
    cell, _ = study
    nwell = region(cell, NWELL)
    derived = nwell.sized(-1500).sized(500)
    assert not derived.is_empty()
    assert (derived + region(cell, NBULAY)).merged().count() == 1


@pytest.mark.parametrize("w,fits", [("8.2u", True), ("8.25u", False)])
def test_mirror_must_clear_the_vee_rail(w, fits):
    cell = Cell("probe", 12.48)
    if fits:
        assert mos.draw(cell, 1.0, Mirror("R", "O", w=w))
    else:
        with pytest.raises(MirrorError):
            mos.draw(cell, 1.0, Mirror("R", "O", w=w))


@pytest.mark.parametrize("mirror", [Mirror("R", "O", l="1"), Mirror("R", "O", w="4.002u"), Mirror("R", "O", w="0.1u")])
def test_garbled_mirror_is_refused(mirror):
    with pytest.raises(ValueError):
        mos.draw(Cell("probe", 12.48), 1.0, mirror)


@pytest.mark.parametrize("trunk,expected", [
    (7.8, 7.6),                 # on the strip: kept a stub away
    (6.0, 6.2),                 # near the strip end: stub on the other side
    (3.0, 5.92),                # below the strip
    (9.9, 9.62),                # above the strip
])
def test_drain_via_keeps_a_stub(trunk, expected):
    cell = Cell("probe", 12.48)
    net, x, y = mos.drain_via(cell, "R", 1.0, (5.92, 9.62), trunk)
    assert (net, x) == ("R", 1.0)
    assert y == pytest.approx(expected)
    assert abs(y - trunk) >= mos.MIN_STUB - 1e-9


def test_drain_too_short_for_a_stub():
    with pytest.raises(MirrorError):
        mos.drain_via(Cell("probe", 12.48), "R", 1.0, (9.42, 9.62), 9.5)


# OUTPUT OF SEVERAL GATES
@pytest.mark.parametrize("ng", [0, -1, True, 1.5, "4"])
def test_garbled_output_gates_are_refused(ng):
    with pytest.raises(MirrorError):
        Mirror("R", "O", ng=ng)


def test_four_gate_output_shares_the_activ():
    mirror = Mirror("R", "O", ng=4)
    assert mirror.activ == pytest.approx(7.2)
    assert mirror.nwell == pytest.approx(7.82)
    cell = Cell("probe", 12.48)
    drains = mos.draw(cell, 1.0, mirror, reference_right=False)
    assert [x for x, _, _ in drains["R"]] == pytest.approx([1.46])
    assert [x for x, _, _ in drains["O"]] == pytest.approx([1.46 + 2 * 1.38, 1.46 + 4 * 1.38])
    inside = region(cell, ACTIV).inside(region(cell, NWELL))
    boxes = [polygon.bbox().to_dtype(tech.DBU) for polygon in inside.each() if polygon.bbox().width() > 1000]
    assert len(boxes) == 1
    assert (boxes[0].width(), boxes[0].height()) == pytest.approx((7.2, 4.0))


@pytest.mark.parametrize("reference_right", [False, True])
def test_four_gate_output_terminals(reference_right):
    mirror = Mirror("R", "O", ng=4)
    strips = mirror.strips(1.0)
    terminals = mirror.terminals(1.0, reference_right)
    assert len(strips) == 6
    assert terminals["reference"] == (strips[-1] if reference_right else strips[0])
    assert len(terminals["outputs"]) == 2 and len(terminals["sources"]) == 3
    assert sorted([terminals["reference"], *terminals["outputs"], *terminals["sources"]]) == sorted(strips)
    assert mirror.tap(1.0, reference_right) == terminals["sources"][1]


def test_gates_join_under_the_reference_drain():
    cell = Cell("probe", 12.48)
    mirror = Mirror("R", "O", ng=4)
    mos.draw(cell, 1.0, mirror, reference_right=True)
    poly = region(cell, (5, 0))
    assert poly.count() == 1
    contact = region(cell, (6, 0)).outside(region(cell, ACTIV))
    assert contact.count() == 1
    assert contact.bbox().center().x * tech.DBU == pytest.approx(mirror.terminals(1.0, True)["reference"])
