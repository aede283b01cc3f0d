import pytest

from jatrace import row, tech
from jatrace.cells import jt_vtb_1
from jatrace.layout import Cell
from jatrace.row import Npn, Resistor, RowError


def test_pitch_of_one_and_two_emitter_neighbours():
    devices = {"A": Npn("C", "B", "E"), "B": Npn("C", "B", "E", nx=2), "C": Npn("C", "B", "E")}
    xs, width = row.floorplan(["A", "B", "C"], devices)
    assert xs["B"] - xs["A"] == pytest.approx(5.8)
    assert xs["C"] - xs["B"] == pytest.approx(5.8 + row.FINGER)
    assert tech.on_grid(width, tech.WIDTH_GRID)


def test_resistor_after_a_two_emitter_npn_clears_its_trans():
    devices = {"A": Npn("C", "B", "E", nx=2), "R": Resistor("rppd", "X", "Y", "8u", 1.65)}
    xs, _ = row.floorplan(["A", "R"], devices)
    assert xs["R"] - (xs["A"] + row.TRANS_HALF + row.FINGER) == pytest.approx(row.POLY_TO_TRANS)


def test_row_and_devices_must_agree():
    with pytest.raises(RowError):
        row.floorplan(["A"], {"A": Npn("C", "B", "E"), "B": Npn("C", "B", "E")})


def test_series_heads_in_far_columns_fail():
    devices = {"R1": Resistor("rppd", "X", "MID", "8u", 1.65), "R2": Resistor("rppd", "VEE", "VCC", "8u", 1.65),
               "R3": Resistor("rppd", "Y", "MID", "8u", 1.65)}
    with pytest.raises(RowError):
        row.build("probe", ["R1", "R2", "R3"], devices, {"X": 5.0, "Y": 6.0}, {})


def test_series_heads_at_two_heights_fail():
    devices = {"R1": Resistor("rppd", "MID", "X", "8u", 1.65), "R2": Resistor("rppd", "Y", "MID", "8u", 1.65)}
    with pytest.raises(RowError):
        row.build("probe", ["R1", "R2"], devices, {"X": 5.0, "Y": 6.0}, {})


def test_cap_plate_must_stay_between_the_metal5_rails():
    cell = Cell("probe", 40.32)
    spans = {"X": (0.0, 30.0), "Y": (0.0, 30.0)}
    with pytest.raises(RowError):
        row.speedup_cap(cell, 3.0, 2.0, "20u", "5u", "X", "Y", 10.0, -1, {"X": 6.0, "Y": 5.4}, spans)


def test_cap_top_trunk_must_meet_the_top_metal():
    cell = Cell("probe", 40.32)
    spans = {"X": (0.0, 30.0), "Y": (0.0, 30.0)}
    with pytest.raises(RowError):
        row.speedup_cap(cell, 3.0, 3.17, "20u", "5u", "X", "Y", 10.0, -1, {"X": 6.0, "Y": 3.0}, spans)


def test_buffer_caps_fit_the_cell():
    cell, report = jt_vtb_1.build()
    assert report["width_um"] == pytest.approx(89.28)
    assert cell.width == report["width_um"]
