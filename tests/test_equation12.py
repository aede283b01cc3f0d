import os
from pathlib import Path

import pytest

from jatrace import bench, equation12
from jatrace.equation12 import SchematicError

CASES = Path(__file__).parent / "cases"
SCHEMATIC = CASES / "jt_vtb_1_hand.spice"     # a frozen copy, so that the hand figures below stay its own


def segment(length):
    # rppd at 27 C and w = 0.5 um: 260 ohm/sq over w + 12 nm, and 35 ohm um at each end
    return 260 * length / 0.512 + 2 * 35 / 0.5


# HAND CALCULATION AT 27 C, VCS 1.04 V, VCC 1.95 V
R2 = segment(2.3)                           # 1308.0
R3 = 4 * segment(8) + segment(1.65)         # 17787.9
R4 = 6 * segment(8) + segment(6.6)          # 28706.6
R5 = 2 * segment(8)                         # 8405.0
R8 = segment(8) + segment(6.15)             # 7465.5
VBE = 0.79 - 0.9e-3 * 2
I3 = (1.04 - VBE) / R8                      # 33.7 uA
I_REF = (1.95 - R5 * I3 - VBE) / (R4 + R5)  # 23.7 uA
RD = 1.380649e-23 * 300.15 / 1.602176634e-19 / I_REF
SLOPE = 2 * (R2 + R3) / (R4 + R5 + RD)      # 0.99967


def evaluate(path=SCHEMATIC):
    return equation12.evaluate(path, temperature=27.0, vcc=1.95, vcs=1.04)


def edited(tmp_path, old, new):
    text = SCHEMATIC.read_text()
    assert old in text
    path = tmp_path / "jt_vtb_1.spice"
    path.write_text(text.replace(old, new))
    return path


# AGAINST THE HAND CALCULATION
def test_resistor_groups_against_hand_calculation():
    found = evaluate()
    assert found.resistance == pytest.approx({"R2": R2, "R3": R3, "R4": R4, "R5": R5, "R8": R8}, rel=1e-9)
    assert R2 == pytest.approx(1307.97, abs=0.01)


def test_slope_against_hand_calculation():
    found = evaluate()
    assert found.ratio == 2
    assert found.current == pytest.approx(I_REF, rel=1e-9)
    assert found.diode == pytest.approx(RD, rel=1e-9)
    assert found.slope == pytest.approx(SLOPE, rel=1e-6)
    assert SLOPE == pytest.approx(0.99967, abs=1e-5)


def test_swing_resistor_is_r2_alone():
    # R2 and R3 exchanged give the same slope, so the swing resistor is checked by itself.
    found = evaluate()
    assert found.resistance["R2"] < found.resistance["R3"] / 10


def test_mirror_ratio_is_read_from_nx(tmp_path):
    path = edited(tmp_path, "XQ7 Y D VEE VEE npn13G2 Nx=2", "XQ7 Y D VEE VEE npn13G2 Nx=4")
    path.write_text(path.read_text().replace("XQ8 YN D VEE VEE npn13G2 Nx=2", "XQ8 YN D VEE VEE npn13G2 Nx=4"))
    found = evaluate(path)
    assert found.ratio == 4
    assert found.slope == pytest.approx(2 * SLOPE, rel=1e-9)


def test_default_vcs_follows_vbe():
    found = equation12.evaluate(SCHEMATIC, temperature=125.0)
    assert found.vbe == pytest.approx(0.79 - 0.09)
    assert found.offset == pytest.approx(R5 / R8 * 0.25, rel=0.01)


def test_segment_against_the_kit(tmp_path):
    deck = "\n".join([
        "* one rppd segment",
        f".lib {Path(os.environ['PDK_ROOT'], 'ihp-sg13g2', 'libs.tech', 'ngspice', 'models', 'cornerRES.lib')} res_typ",
        ".temp 125",
        "v1 a 0 1",
        "xr1 a b 0 rppd w=0.5u l=8u b=0 m=1",
        "v2 b 0 0",
        ".control",
        "op",
        "let resistance = 1 / i(v2)",
        "print resistance",
        ".endc",
        ".end",
        "",
    ])
    text = bench.run(tmp_path / "rppd", deck)
    simulated = bench.measures(text, ["resistance"])["resistance"]
    modelled = equation12.rppd("R3A", {"w": "0.5u", "l": "8u"}, 125.0, equation12.SHEET["typ"])
    assert modelled == pytest.approx(simulated, rel=1e-4)


# SCHEMATICS THAT FAIL
def test_missing_resistor_fails():
    with pytest.raises(SchematicError, match="R3: no resistor of the group continues from net Y2"):
        evaluate(CASES / "jt_vtb_1_no_r3c.spice")


def test_missing_group_fails(tmp_path):
    path = edited(tmp_path, "XR8A E5 R81 VEE rppd w=0.5u l=8u b=0 m=1\n", "")
    path.write_text(path.read_text().replace("XR8B R81 VEE VEE rppd w=0.5u l=6.15u b=0 m=1\n", ""))
    with pytest.raises(SchematicError, match="R8 is missing"):
        evaluate(path)


def test_unparsable_value_fails(tmp_path):
    path = edited(tmp_path, "XR4B R41 R42 VEE rppd w=0.5u l=8u", "XR4B R41 R42 VEE rppd w=0.5u l=8x")
    with pytest.raises(SchematicError, match="R4B: '8x' is not a number"):
        evaluate(path)


def test_missing_width_fails(tmp_path):
    path = edited(tmp_path, "XR2 VCC X VEE rppd w=0.5u l=2.3u", "XR2 VCC X VEE rppd l=2.3u")
    with pytest.raises(SchematicError, match="R2 has no w"):
        evaluate(path)


def test_unequal_strings_fail(tmp_path):
    path = edited(tmp_path, "XR7E YN4 YN VEE rppd w=0.5u l=1.65u", "XR7E YN4 YN VEE rppd w=0.5u l=1.9u")
    with pytest.raises(SchematicError, match="R3 is .* and R7 .* so the two strings differ"):
        evaluate(path)


def test_unequal_mirrors_fail(tmp_path):
    path = edited(tmp_path, "XQ8 YN D VEE VEE npn13G2 Nx=2", "XQ8 YN D VEE VEE npn13G2 Nx=1")
    with pytest.raises(SchematicError, match="Q7 and Q8 differ"):
        evaluate(path)


def test_no_mirror_current_fails():
    with pytest.raises(SchematicError, match="no current"):
        equation12.evaluate(SCHEMATIC, vcc=0.9)


def test_missing_file_fails(tmp_path):
    with pytest.raises(SchematicError, match="can't be read"):
        evaluate(tmp_path / "absent.spice")


# COMMAND
def test_command_prints_the_slope(capsys):
    assert equation12.main([str(SCHEMATIC), "--temperature", "27", "--vcs", "1.04"]) == 0
    assert f"= {SLOPE:.5f}" in capsys.readouterr().out


def test_command_fails_on_a_missing_resistor(capsys):
    assert equation12.main([str(CASES / "jt_vtb_1_no_r3c.spice")]) == 1
    assert "R3" in capsys.readouterr().err


# R4, R5 and R8 moved into jt_ref_1 with the mirror branch, so the buffer alone must be refused.
def test_the_cell_schematic_without_its_branch_fails():
    live = Path(__file__).resolve().parents[1] / "cells" / "jt_vtb_1.spice"
    with pytest.raises(SchematicError, match="R4 is missing"):
        equation12.evaluate(live, temperature=27.0, vcc=1.95, vcs=1.04)
