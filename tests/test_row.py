import klayout.db as db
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


# VMB SPUR
def probe_spur(x=4.8, level=2.9):
    cell = Cell("probe", 9.6)
    cell.frame()
    spans = {"VMB": (1.0, 2.0)}
    row.track_spur(cell, "VMB", x, {"VMB": level}, spans)
    return cell, spans


def um(box):
    return db.Region(db.Box(*(round(value / tech.DBU) for value in box)))


def test_spur_joins_the_trunk_to_the_vmb_track():
    cell, spans = probe_spur()
    metal4 = db.Region(cell.top.begin_shapes_rec(cell.index("Metal4"))).merged()
    via3 = db.Region(cell.top.begin_shapes_rec(cell.index("Via3")))
    track = tech.VMB_TRACK
    half = tech.VIA_SIZE / 2

    via = um((4.8 - half, 2.9 - half, 4.8 + half, 2.9 + half))
    assert (via3.interacting(um((4.0, 2.0, 5.6, 3.5))) ^ via).is_empty()
    spur = metal4.interacting(via)
    assert spur.count() == 1
    assert not (spur & um((0, track.y0, cell.width, track.y1))).is_empty()
    assert (um((4.8 - 0.15, 2.9 - 0.15, 4.8 + 0.15, 2.9 + 0.15)) - spur).is_empty()
    assert (um((4.8 - 0.15, track.y0, 4.8 + 0.15, 2.9 + 0.15)) - spur).is_empty()
    assert metal4.space_check(round(tech.MIN_SPACE["Metal4"] / tech.DBU)).is_empty()
    assert spans["VMB"] == (1.0, 4.8)


def test_spur_extends_the_trunk_span_both_ways():
    cell = Cell("probe", 9.6)
    spans = {"VMB": (3.0, 5.0)}
    row.track_spur(cell, "VMB", 1.2, {"VMB": 2.9}, spans)
    row.track_spur(cell, "VMB", 8.4, {"VMB": 2.9}, spans)
    assert spans["VMB"] == (1.2, 8.4)


@pytest.mark.parametrize("net", ["VCS", "VBB", "X"])
def test_spur_to_a_track_not_on_metal4_fails(net):
    cell = Cell("probe", 9.6)
    with pytest.raises(RowError):
        row.track_spur(cell, net, 4.8, {net: 2.9}, {net: (1.0, 2.0)})


@pytest.mark.parametrize("level,fails", [(1.975, True), (1.98, False), (9.36, False), (9.365, True)])
def test_spur_via_clears_the_metal3_tracks(level, fails):
    if fails:
        with pytest.raises(RowError):
            probe_spur(level=level)
    else:
        probe_spur(level=level)


@pytest.mark.parametrize("x,fails", [(0.145, True), (0.15, False), (9.45, False), (9.455, True), (4.8012, True)])
def test_spur_stays_inside_the_cell_on_the_grid(x, fails):
    if fails:
        with pytest.raises(RowError):
            probe_spur(x=x)
    else:
        probe_spur(x=x)


def test_base_on_the_metal4_track_needs_a_trunk():
    devices = {"Q1": Npn("C", "VMB", "VEE")}
    with pytest.raises(RowError):
        row.build("probe", ["Q1"], devices, {"C": 6.0}, {})
    cell, _, spans = row.build("probe", ["Q1"], devices, {"C": 6.0, "VMB": 2.9}, {})
    assert "VMB" in spans
    via2 = db.Region(cell.top.begin_shapes_rec(cell.index("Via2")))
    track = tech.VCS_TRACK
    assert (via2 & um((0, track.y0, cell.width, track.y1))).is_empty()
