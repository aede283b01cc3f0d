import klayout.db as db
import pytest

from jatrace import tech
from jatrace.cells import GENERATORS, ROW_CELLS

BANDS = [tech.VEE_M1, tech.VEE_M5, tech.VCC_M1, tech.VCC_M5, tech.VCS_TRACK, tech.VBB_TRACK, tech.VMB_TRACK]


def test_rails_and_tracks_inside_the_pitch():
    for band in BANDS:
        assert 0 <= band.y0 < band.y1 <= tech.PITCH


def test_rails_sit_on_the_cell_edges():
    assert tech.VEE_M1.y0 == 0 and tech.VEE_M5.y0 == 0
    assert tech.VCC_M1.y1 == tech.PITCH and tech.VCC_M5.y1 == tech.PITCH


def test_tracks_clear_the_metal1_rails_and_each_other():
    assert tech.VCS_TRACK.y0 > tech.VEE_M1.y1
    assert tech.VBB_TRACK.y1 < tech.VCC_M1.y0
    assert tech.VBB_TRACK.y0 - tech.VCS_TRACK.y1 > tech.MIN_SPACE["Metal3"]


def test_track_widths_and_centres():
    assert tech.VCS_TRACK.width == pytest.approx(0.30)
    assert tech.VBB_TRACK.width == pytest.approx(0.30)
    assert tech.VCS_TRACK.centre == pytest.approx(1.47)
    assert tech.VBB_TRACK.centre == pytest.approx(9.87)
    assert tech.VMB_TRACK.width == pytest.approx(0.30)
    assert tech.VMB_TRACK.centre == pytest.approx(1.47)


def test_track_layers():
    assert {net: track.layer for net, track in tech.TRACKS.items()} == {
        "VCS": "Metal3", "VBB": "Metal3", "VMB": "Metal4"}


def test_vmb_clears_the_metal4_stack_pads():
    for m1, _ in tech.RAILS.values():
        pad = (m1.y0 + tech.STACK_MARGIN, m1.y1 - tech.STACK_MARGIN)
        gap = max(tech.VMB_TRACK.y0 - pad[1], pad[0] - tech.VMB_TRACK.y1)
        assert gap >= tech.MIN_SPACE["Metal4"]


def test_everything_on_the_manufacturing_grid():
    values = [tech.PITCH, tech.WIDTH_GRID, tech.WIRE, tech.TRUNK_PITCH]
    for band in BANDS:
        values += [band.y0, band.y1]
    assert all(tech.on_grid(value) for value in values)


def test_pitch_is_three_coresite_rows():
    assert tech.PITCH == pytest.approx(3 * 3.78)


def test_snap_up_to_the_width_grid():
    assert tech.snap_up(0.48) == pytest.approx(0.48)
    assert tech.snap_up(0.481) == pytest.approx(0.96)
    assert tech.snap_up(83.5) == pytest.approx(83.52)


def test_stack_pads_stay_inside_the_metal1_rail():
    for m1, _ in tech.RAILS.values():
        pad = m1.width - 2 * tech.STACK_MARGIN
        assert pad >= 2 * tech.VIA_SIZE + tech.VIA_SPACE + 2 * tech.VIA_ENCLOSURE_END


def test_unknown_layer_is_refused():
    with pytest.raises(KeyError):
        tech.layer("Metal9")


@pytest.fixture(scope="module", params=sorted(set(GENERATORS) - set(ROW_CELLS)))
def built(request):
    cell, _ = GENERATORS[request.param]()
    return cell


def test_every_track_runs_from_edge_to_edge(built):
    for net, track in tech.TRACKS.items():
        drawn = db.Region(built.top.begin_shapes_rec(built.index(track.layer))).merged()
        band = db.Region(db.Box(0, round(track.y0 / tech.DBU), round(built.width / tech.DBU),
                                round(track.y1 / tech.DBU)))
        assert (band - drawn).is_empty(), net


def test_vmb_track_meets_only_spurs_on_metal4(built):
    metal4 = db.Region(built.top.begin_shapes_rec(built.index("Metal4"))).merged()
    via3 = db.Region(built.top.begin_shapes_rec(built.index("Via3")))
    track = tech.VMB_TRACK
    band = db.Box(0, round(track.y0 / tech.DBU), round(built.width / tech.DBU), round(track.y1 / tech.DBU))
    joined = metal4.interacting(db.Region(band))
    assert joined.count() == 1
    for spur in (joined - db.Region(band)).each():
        box = spur.bbox()
        assert box.width() == round(tech.WIRE / tech.DBU) and box.bottom == band.top
        assert not via3.interacting(db.Region(spur)).is_empty()
    assert metal4.space_check(round(tech.MIN_SPACE["Metal4"] / tech.DBU)).is_empty()
