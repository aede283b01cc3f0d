import math
from pathlib import Path

import pytest

from jatrace import startup
from jatrace.bench import BenchError

CASES = Path(__file__).parent / "cases"


# STEPS
def test_short_ramp_steps_at_a_thousandth_while_rising_and_0p2_ns_after():
    marks = startup.breakpoints(10e-9, window=2e-9)
    rising = [mark for mark in marks if mark <= 10e-9]
    assert len(rising) == 1000
    assert max(b - a for a, b in zip([0, *rising], rising)) == pytest.approx(10e-12)
    # The window needs no marks, because the transient's own step limit is 0.2 ns.
    assert [mark for mark in marks if mark > 10e-9] == pytest.approx([12e-9])
    assert startup.max_step(10e-9) == pytest.approx(0.2e-9)


def test_long_ramp_steps_at_a_thousandth_and_marks_the_window():
    assert startup.max_step(1e-3) == pytest.approx(1e-6)
    marks = startup.breakpoints(1e-3, window=1e-9)
    assert marks[0] == pytest.approx(1e-3)
    assert len(marks) == 1 + 5
    assert marks[-1] == pytest.approx(1e-3 + 1e-9)


def test_ramp_of_exactly_0p2_us_needs_no_marks():
    assert startup.max_step(0.2e-6) == pytest.approx(0.2e-9)
    assert startup.breakpoints(0.2e-6, window=1e-9) == pytest.approx([0.2e-6, 0.2e-6 + 1e-9])


@pytest.mark.parametrize("ramp", [0, -1e-9, math.nan, math.inf])
def test_a_ramp_that_is_no_time_fails(ramp):
    with pytest.raises(BenchError):
        startup.max_step(ramp)


def test_marks_must_rise():
    assert startup.marker_source([1e-9, 2e-9]).startswith("vmark mark 0 pwl(0 0 1.0")
    for marks in ([], [2e-9, 1e-9], [1e-9, 1e-9], [0.0, 1e-9]):
        with pytest.raises(BenchError):
            startup.marker_source(marks)


# LOCKED LEVELS
def test_vcs_follows_the_corner_of_each_temperature():
    limits = startup.locked()
    assert startup.vcs_at(25, limits) == pytest.approx(1.04)
    assert startup.vcs_at(125, limits) == pytest.approx(0.95)
    assert startup.vcs_at(-40, limits) == pytest.approx(1.10)
    with pytest.raises(BenchError):
        startup.vcs_at(85, limits)


def test_corners_that_disagree_at_one_temperature_fail():
    limits = {"corner": [{"name": "a", "temp": 25, "params": {"vcs": 1.04}},
                         {"name": "b", "temp": 25, "params": {"vcs": 1.00}}]}
    with pytest.raises(BenchError):
        startup.vcs_at(25, limits)
    with pytest.raises(BenchError):
        startup.vcs_at(25, {"corner": [{"name": "c", "temp": 25}]})


def test_row_limits_are_read_from_the_lock():
    limits = startup.locked()
    assert startup.row_limits("ref_vcs", limits) == (-25, 25)
    assert startup.row_limits("ref_vbb", limits) == (130, 170)
    with pytest.raises(BenchError):
        startup.row_limits("nokit_row", limits)
    with pytest.raises(BenchError):
        startup.row_limits("open", {"spec": [{"name": "open", "min": 0}]})


def test_missing_or_garbled_limits_fail(tmp_path):
    with pytest.raises(BenchError):
        startup.locked(tmp_path / "absent.toml")
    garbled = tmp_path / "garbled.toml"
    garbled.write_text("[[corner]\nname = ")
    with pytest.raises(BenchError):
        startup.locked(garbled)
