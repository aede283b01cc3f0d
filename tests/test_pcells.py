import klayout.db as db
import pytest

from jatrace import pcells


@pytest.fixture
def layout():
    return db.Layout()


def test_npn_is_drawn(layout):
    cell = pcells.npn13g2(layout, nx=1)
    box = cell.dbbox()
    assert box.width() == pytest.approx(6.7)


@pytest.mark.parametrize("nx", [0, 11, 1.0, "1"])
def test_npn_multiplier_out_of_range(layout, nx):
    with pytest.raises(pcells.PCellError):
        pcells.npn13g2(layout, nx=nx)


def test_rppd_length_sets_the_resistance(layout):
    short = pcells.resistor_ohms(pcells.rppd(layout, "0.5u", "4.55u"))
    long = pcells.resistor_ohms(pcells.rppd(layout, "0.5u", "5.55u"))
    assert long - short == pytest.approx(250 * 1.0 / 0.5, rel=0.05)  # 250 ohm/sq, weff a little under w


@pytest.mark.parametrize("w,l", [("0.4u", "5u"), ("0.5u", "0.45u")])
def test_rppd_under_minimum(layout, w, l):
    with pytest.raises(pcells.PCellError):
        pcells.rppd(layout, w, l)


@pytest.mark.parametrize("text", ["5", 5.0, "5um", "5n", "", "u"])
def test_garbled_length(layout, text):
    with pytest.raises(pcells.PCellError):
        pcells.rppd(layout, "0.5u", text)


def test_rhigh_is_about_1300_ohm_per_square(layout):
    ohms = pcells.resistor_ohms(pcells.rhigh(layout, "0.5u", "8u"))
    assert ohms == pytest.approx(1300 * 16, rel=0.2)


def test_rhigh_under_minimum(layout):
    with pytest.raises(pcells.PCellError):
        pcells.rhigh(layout, "0.5u", "0.9u")


def test_rppd_off_grid(layout):
    with pytest.raises(pcells.PCellError):
        pcells.rppd(layout, "0.5u", "5.5512u")


def test_ptap_under_minimum(layout):
    with pytest.raises(pcells.PCellError):
        pcells.ptap1(layout, "0.7u", "1u")


def test_cmim_under_minimum(layout):
    with pytest.raises(pcells.PCellError):
        pcells.cap_cmim(layout, "1u", "5u")


def test_missing_kit(monkeypatch, layout):
    monkeypatch.setattr(db.Library, "library_by_name", staticmethod(lambda name: None))
    monkeypatch.setenv("PDK_ROOT", "/nokit")
    with pytest.raises(pcells.PCellError):
        pcells.npn13g2(layout, nx=1)


# PMOS AND NWELL TIE
def shapes(cell, layer):
    """Merged boxes of one (layer, datatype) in a PCell variant, in um."""
    layout = cell.layout()
    index = layout.find_layer(*layer)
    if index is None:
        return []
    region = db.Region(cell.begin_shapes_rec(index)).merged()
    return sorted((box.left, box.bottom, box.right, box.top)
                  for box in (polygon.bbox().to_dtype(layout.dbu) for polygon in region.each()))


def test_pmos_draws_its_own_well_and_implant(layout):
    cell = pcells.pmos(layout, "4u", "1u")
    assert shapes(cell, (1, 0)) == [pytest.approx((0, 0, 1.68, 4))]                # Activ
    assert shapes(cell, (31, 0)) == [pytest.approx((-0.31, -0.31, 1.99, 4.31))]    # NWell
    assert shapes(cell, (14, 0)) == [pytest.approx((-0.18, -0.3, 1.86, 4.3))]      # pSD
    assert shapes(cell, (44, 0)) == []                                              # ThickGateOx
    assert shapes(cell, (32, 0)) == []                                              # nBuLay


def test_pmos_terminals(layout):
    cell = pcells.pmos(layout, "4u", "1u")
    source, drain = shapes(cell, (8, 0))
    assert source == pytest.approx((0.07, 0, 0.23, 4))
    assert drain == pytest.approx((1.45, 0, 1.61, 4))
    assert shapes(cell, (5, 0)) == [pytest.approx((0.34, -0.18, 1.34, 4.18))]      # gate, no contact
    assert shapes(cell, (6, 0))[0][0] == pytest.approx(0.07)


def test_pmos_fingers_share_the_width(layout):
    cell = pcells.pmos(layout, "4u", "1u", ng=2)
    strips = shapes(cell, (8, 0))
    assert [strip[0] for strip in strips] == pytest.approx([0.07, 1.45, 2.83])
    assert all(strip[3] == pytest.approx(2) for strip in strips)


@pytest.mark.parametrize("w,l", [("0.15u", "0.13u"), ("0.3u", "0.13u"), ("0.16u", "0.5u")])
def test_pmos_at_the_limits(layout, w, l):
    assert pcells.pmos(layout, w, l) is not None


@pytest.mark.parametrize("w,l,ng", [
    ("0.145u", "1u", 1),        # under the least width
    ("4u", "0.125u", 1),        # under the least length
    ("0.5u", "1u", 4),          # 0.125 um fingers
    ("4.002u", "1u", 1),        # off the grid
    ("4u", "1.0025u", 1),
    ("4.005u", "1u", 2),        # 2.0025 um fingers
    ("0.155u", "1u", 1),        # narrow finger off the 10 nm grid loses its contacts
    ("0.45u", "1u", 2),
    ("4u", "1u", 0),
    ("4u", "1u", 1.0),
    ("4u", "1u", "1"),
    ("4u", "1u", True),
    (4, "1u", 1),
    ("4u", "1", 1),
])
def test_pmos_refused(layout, w, l, ng):
    with pytest.raises(pcells.PCellError):
        pcells.pmos(layout, w, l, ng=ng)


def test_ntap_draws_nwell_and_buried_layer(layout):
    cell = pcells.ntap1(layout, "1u", "1u")
    assert shapes(cell, (1, 0)) == [pytest.approx((0, 0, 1, 1))]
    assert shapes(cell, (31, 0)) == [pytest.approx((-0.24, -0.24, 1.24, 1.24))]
    assert shapes(cell, (32, 0)) == [pytest.approx((-0.24, -0.24, 1.24, 1.24))]
    assert shapes(cell, (14, 0)) == []


@pytest.mark.parametrize("w,l", [("0.995u", "1u"), ("1u", "0.775u"), ("1.0025u", "1u"), ("1", "1u")])
def test_ntap_refused(layout, w, l):
    with pytest.raises(pcells.PCellError):
        pcells.ntap1(layout, w, l)


def test_ntap_at_the_limits(layout):
    assert pcells.ntap1(layout, "1u", "0.78u") is not None


# NMOS
def test_nmos_draws_no_well_or_implant(layout):
    cell = pcells.nmos(layout, "0.6u", "0.13u")
    assert shapes(cell, (1, 0)) == [pytest.approx((0, 0, 0.81, 0.6))]
    assert shapes(cell, (31, 0)) == [] and shapes(cell, (14, 0)) == []
    strips = shapes(cell, (8, 0))
    assert [strip[0] for strip in strips] == pytest.approx([0.07, 0.58])


def test_nmos_at_the_limits(layout):
    assert pcells.nmos(layout, "0.15u", "0.13u") is not None


@pytest.mark.parametrize("w,l,ng", [
    ("0.145u", "0.13u", 1),
    ("0.6u", "0.125u", 1),
    ("0.155u", "0.13u", 1),
    ("0.6u", "0.13u", 0),
    ("0.6u", "0.13u", True),
    ("0.6", "0.13u", 1),
])
def test_nmos_refused(layout, w, l, ng):
    with pytest.raises(pcells.PCellError):
        pcells.nmos(layout, w, l, ng=ng)
