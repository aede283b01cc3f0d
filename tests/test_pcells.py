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
