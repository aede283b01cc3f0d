from pathlib import Path

import pytest

from support import load, typical_header
from jatrace import bench
from jatrace.bench import BenchError

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"


def ref_module():
    return load("ref")


# SETTINGS
def test_ref_needs_signoff_settings(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_VDD",
                 "SIGNOFF_VCS", "SIGNOFF_TEMP"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(BenchError, match="SIGNOFF_DIR"):
        ref_module().environment()


@pytest.mark.parametrize("vdd, passes", [("1.8", True), ("1.79", False), ("2.1", True), ("2.11", False)])
def test_ref_supply_must_lie_in_the_sweep(monkeypatch, vdd, passes):
    settings = {"DIR": "run", "HEADER": "header.spice", "NETLIST": "cells.spice", "CORNER": "tt", "VDD": vdd,
                "VCS": "1.04", "TEMP": "25"}
    for name, value in settings.items():
        monkeypatch.setenv(f"SIGNOFF_{name}", value)
    if passes:
        assert ref_module().environment()["vdd"] == float(vdd)
    else:
        with pytest.raises(BenchError, match="outside the sweep"):
            ref_module().environment()


# NETLIST
def test_transistors_of_the_reference_only():
    found = ref_module().npn_terminals(CASES / "ref_two_cells.spice")
    assert found == [("XQ3", "VCS", "VEE"), ("XQ6", "VMB", "e6")]


def test_netlist_without_the_reference_fails(tmp_path):
    other = tmp_path / "other.spice"
    other.write_text(".subckt jt_vtb_1 A VEE\nXQ7 Y d VEE VEE npn13g2 nx=2\n.ends\n")
    with pytest.raises(BenchError, match="no jt_ref_1"):
        ref_module().npn_terminals(other)
    empty = tmp_path / "empty.spice"
    empty.write_text(".subckt jt_ref_1 VCS VEE\nR1 VCS VEE 1k\n.ends\n")
    with pytest.raises(BenchError, match="no npn13G2"):
        ref_module().npn_terminals(empty)
    with pytest.raises(BenchError, match="can't be read"):
        ref_module().npn_terminals(tmp_path / "absent.spice")


def test_port_nodes_are_the_top_nets():
    ref = ref_module()
    assert ref.node("VCS") == "v(vcs)"
    assert ref.node("VCC") == "v(vccfree)"
    assert ref.node("e6") == "v(xfree.e6)"


# LEVELS AGAINST A HAND FIGURE
# A stand-in reference of sources and resistors, with every counter load a fixed current, so
# that each figure of the levels run is known in closed form.
STAND_IN = """* stand-in reference and buffers
.subckt jt_ref_1 VCS VBB VMB VCC VEE
vs s VEE 1.04
rs s VCS 1k
rb VCC VBB 1k
ib VBB VEE 150u
vm m VEE 0.95
rm m VMB 100
XQ1 VBB VCS e1 VEE npn13g2 nx=1
re1 e1 VEE 100meg
.ends
.subckt jt_vtb_1 A AN Y YN VCS VMB VCC VEE
iload VCS VEE 1u
XQ7 VCC A e7 VEE npn13g2 nx=2
re7 e7 VEE 20k
.ends
"""


def test_levels_match_the_stand_in(tmp_path, monkeypatch):
    header = typical_header(tmp_path / "header.spice", vdd=2.0, vcs=1.04)
    netlist = tmp_path / "cells.spice"
    netlist.write_text(STAND_IN)
    ref = ref_module()
    corner = {"dir": str(tmp_path / "run"), "header": str(header), "netlist": str(netlist), "corner": "tt",
              "vdd": 2.0, "vcs": 1.04, "temp": 25.0}
    level = ref.levels(corner)

    # five buffers at 1 uA and the stand-in source of jt_or3_1
    load = level["load_run"]
    assert 5e-6 < load < 6e-6
    assert (level["vcs_loaded_run"] - level["vcs_run"]) == pytest.approx(-1e3 * load, rel=1e-3)
    assert level["vcs_run"] == pytest.approx(1.04, abs=1e-6)
    assert 2.0 - level["vbb_run"] == pytest.approx(0.15, rel=1e-3)
    assert bench.paper_slope(1.8, level["vcs_low"], 2.1, level["vcs_high"]) == pytest.approx(1.0, abs=1e-6)
    assert bench.paper_slope(1.8, level["vbb_low"], 2.1, level["vbb_high"]) == pytest.approx(0.0, abs=1e-4)
    assert 0.2 < level["vbb_run"] - level["vce"]["XQ1"] < level["vcs_run"]


# SETTLING
def settled_wave(length, vcs, vbb):
    import numpy as np
    time = np.array([0.0, length, length + 1e-6])
    return {"time": time, "v(vcs)": np.full(3, vcs), "v(vbb)": np.full(3, vbb)}


@pytest.mark.parametrize("error_mv, settles", [(24.9, True), (25.1, False), (-24.9, True), (-25.1, False)])
def test_conducting_point_just_past_the_vcs_limit_has_no_settle_time(monkeypatch, error_mv, settles):
    ref = ref_module()
    corner = {"corner": "tt", "temp": 25.0, "vdd": 2.0}
    level = {"vcs_run": 1.04 + error_mv / 1e3, "vbb_run": 1.85}
    monkeypatch.setattr(ref, "ramp", lambda corner, length: settled_wave(length, level["vcs_run"], level["vbb_run"]))
    time = ref.settle(corner, level, 10e-9)
    assert time == 0.0 if settles else time == float("inf")


@pytest.mark.parametrize("vbb, settles", [(1.8705, False), (1.8695, True), (1.8305, True), (1.8295, False)])
def test_conducting_point_just_past_the_vbb_limits_has_no_settle_time(monkeypatch, vbb, settles):
    ref = ref_module()
    corner = {"corner": "tt", "temp": 25.0, "vdd": 2.0}
    level = {"vcs_run": 1.04, "vbb_run": vbb}
    monkeypatch.setattr(ref, "ramp", lambda corner, length: settled_wave(length, level["vcs_run"], level["vbb_run"]))
    assert (ref.settle(corner, level, 10e-9) == 0.0) == settles


def test_stuck_reference_has_no_settle_time(monkeypatch):
    ref = ref_module()
    corner = {"corner": "ss", "temp": 125.0, "vdd": 1.8}
    level = {"vcs_run": 0.95, "vbb_run": 1.65}
    monkeypatch.setattr(ref, "ramp", lambda corner, length: settled_wave(length, 0.0, 1.8))
    assert ref.settle(corner, level, 1e-3) == float("inf")


def test_garbled_waveform_is_an_error_not_a_slow_settle(monkeypatch):
    import numpy as np
    ref = ref_module()
    corner = {"corner": "tt", "temp": 25.0, "vdd": 2.0}
    level = {"vcs_run": 1.04, "vbb_run": 1.85}
    broken = {"time": np.array([0.0, 1e-9]), "v(vcs)": np.array([1.04, np.nan]), "v(vbb)": np.array([1.85, 1.85])}
    monkeypatch.setattr(ref, "ramp", lambda corner, length: broken)
    with pytest.raises(BenchError):
        ref.settle(corner, level, 10e-9)
