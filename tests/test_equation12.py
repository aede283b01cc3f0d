import os
from pathlib import Path

import pytest

from jatrace import bench, equation12
from jatrace.equation12 import SchematicError

CASES = Path(__file__).parent / "cases"
SCHEMATIC = CASES / "jt_vtb_1_vmb.spice"        # frozen copies, so that the figures below stay their own
REFERENCE = CASES / "jt_ref_1_frozen.spice"
MODELS = Path(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "ngspice", "models")


def segment(length):
    # rppd at 27 C and w = 0.5 um: 260 ohm/sq over w + 12 nm, and 35 ohm um at each end
    return 260 * length / 0.512 + 2 * 35 / 0.5


# CLOSED FORM AT 27 C, VCS 1.04 V, VCC 1.95 V
R2 = segment(1.85)                          # 1079.5
R3 = 4 * segment(8) + segment(2.1)          # 18016.4
RE7 = segment(8)                            # 4202.5
R4 = segment(1.4)                           # 850.9
R5 = segment(5)                             # 2679.1
R8 = segment(3.7)                           # 2018.9
RE6 = segment(8) / 4                        # 1050.6, four pieces in parallel
VBE = 0.79 - 0.9e-3 * 2
I3 = (1.04 - VBE) / R8
I_REF = (1.95 - R5 * I3 - VBE) / (R4 + R5 + RE6)
RD = 1.380649e-23 * 300.15 / 1.602176634e-19 / I_REF
SLOPE = 0.25 * (R2 + R3) / (R4 + R5 + RE6 + RD)
SLOPE_WITHOUT_RE6 = 0.25 * (R2 + R3) / (R4 + R5 + RD)


def evaluate(path=SCHEMATIC, reference=REFERENCE, **options):
    return equation12.evaluate(path, temperature=27.0, vcc=1.95, vcs=1.04, reference=reference, **options)


def edited(tmp_path, source, old, new, name):
    text = source.read_text()
    assert old in text
    path = tmp_path / name
    path.write_text(text.replace(old, new))
    return path


# AGAINST THE CLOSED FORM
def test_resistor_groups_against_the_closed_form():
    found = evaluate()
    assert found.resistance == pytest.approx({"R2": R2, "R3": R3, "RE7": RE7, "R4": R4, "R5": R5, "R8": R8,
                                              "RE6": RE6}, rel=1e-9)
    assert R2 == pytest.approx(1079.45, abs=0.01)


def test_slope_against_the_closed_form():
    found = evaluate()
    assert found.ratio == 0.25
    assert found.current == pytest.approx(I_REF, rel=1e-9)
    assert found.diode == pytest.approx(RD, rel=1e-9)
    assert found.slope == pytest.approx(SLOPE, rel=1e-6)
    assert evaluate(degeneration=False).slope == pytest.approx(SLOPE_WITHOUT_RE6, rel=1e-6)


def test_vcs_that_rises_with_vcc_lowers_the_slope():
    # dVCS/dVEE of 0.98 lets V0 = R5 I3 rise by R5/R8 x 0.02 for each volt of VCC.
    found = evaluate(vcs_slope=0.98)
    assert found.slope == pytest.approx(SLOPE * (1 - R5 / R8 * 0.02), rel=1e-6)
    assert evaluate(vcs_slope=1.02).slope > SLOPE > found.slope


def test_swing_resistor_is_r2_alone():
    found = evaluate()
    assert found.resistance["R2"] < found.resistance["R3"] / 10


def test_segment_against_the_kit(tmp_path):
    deck = "\n".join([
        "* one rppd segment",
        f".lib {MODELS / 'cornerRES.lib'} res_typ",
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


# AGAINST A SIMULATION OF THE TWO SCHEMATICS
def measured_slope(tmp_path):
    """Paper-convention slope of VOH of the buffer on the reference, at tt and 27 C."""
    deck = "\n".join([
        "* buffer on its reference",
        *(f".lib {MODELS / name} {section}" for name, section in (
            ("cornerHBT.lib", "hbt_typ"), ("cornerRES.lib", "res_typ"), ("cornerCAP.lib", "cap_typ"),
            ("cornerMOSlv.lib", "mos_tt"))),
        f".include \"{REFERENCE}\"",
        f".include \"{SCHEMATIC}\"",
        ".temp 27",
        "xref vcs vbb vmb vcc 0 jt_ref_1",
        "xbuffer a an y yn vcs vmb vcc 0 jt_vtb_1",
        "vcc vcc 0 2",
        "va vcc a 0",
        "van vcc an 0.3",
        ".option rshunt=1e12",
        ".control",
        "dc vcc 1.79 2.11 0.01",
        "meas dc low find v(y) at=1.8",
        "meas dc high find v(y) at=2.1",
        ".endc",
        ".end",
        "",
    ])
    found = bench.measures(bench.run(tmp_path / "slope", deck), ["low", "high"])
    return bench.paper_slope(1.8, found["low"], 2.1, found["high"])


def test_equation_agrees_with_the_simulated_slope_and_fails_without_re6(tmp_path):
    measured = measured_slope(tmp_path)
    assert 0.975 < measured < 1.025
    assert abs(evaluate().slope - measured) < 0.03
    assert abs(evaluate(degeneration=False).slope - measured) > 0.2


# SCHEMATICS THAT FAIL
def test_missing_resistor_fails():
    with pytest.raises(SchematicError, match="R3: no resistor of the group continues from net Y2"):
        evaluate(CASES / "jt_vtb_1_vmb_no_r3c.spice")


def test_missing_group_fails(tmp_path):
    path = edited(tmp_path, REFERENCE, "XR8 E5 VEE VEE rppd w=0.5u l=3.7u b=0 m=1\n", "", "jt_ref_1.spice")
    with pytest.raises(SchematicError, match="R8 is missing"):
        evaluate(reference=path)


def test_missing_re6_piece_breaks_the_ratio(tmp_path):
    path = edited(tmp_path, REFERENCE, "XRE6D E6 VEE VEE rppd w=0.5u l=8u b=0 m=1\n", "", "jt_ref_1.spice")
    with pytest.raises(SchematicError, match="RE6/RE7 is 0.3333"):
        evaluate(reference=path)


def test_re6_piece_off_its_nets_fails(tmp_path):
    path = edited(tmp_path, REFERENCE, "XRE6D E6 VEE VEE", "XRE6D E6 E5 VEE", "jt_ref_1.spice")
    with pytest.raises(SchematicError, match="RE6: RE6D do not lie between E6 and VEE"):
        evaluate(reference=path)


def test_unparsable_value_fails(tmp_path):
    path = edited(tmp_path, REFERENCE, "XR4 REF VMB VEE rppd w=0.5u l=1.4u", "XR4 REF VMB VEE rppd w=0.5u l=1.4x",
                  "jt_ref_1.spice")
    with pytest.raises(SchematicError, match="R4: '1.4x' is not a number"):
        evaluate(reference=path)


def test_missing_width_fails(tmp_path):
    path = edited(tmp_path, SCHEMATIC, "XR2 VCC X VEE rppd w=0.5u l=1.85u", "XR2 VCC X VEE rppd l=1.85u", "jt_vtb_1.spice")
    with pytest.raises(SchematicError, match="R2 has no w"):
        evaluate(path)


def test_unequal_strings_fail(tmp_path):
    path = edited(tmp_path, SCHEMATIC, "XR7E YN4 YN VEE rppd w=0.5u l=2.1u", "XR7E YN4 YN VEE rppd w=0.5u l=2.3u",
                  "jt_vtb_1.spice")
    with pytest.raises(SchematicError, match="R3 is .* and R7 .* so the two strings differ"):
        evaluate(path)


def test_unequal_mirrors_fail(tmp_path):
    path = edited(tmp_path, SCHEMATIC, "XQ8 YN VMB E8 VEE npn13G2 Nx=2", "XQ8 YN VMB E8 VEE npn13G2 Nx=1",
                  "jt_vtb_1.spice")
    with pytest.raises(SchematicError, match="Q7 and Q8 differ"):
        evaluate(path)
    path = edited(tmp_path, SCHEMATIC, "XRE8 E8 VEE VEE rppd w=0.5u l=8u", "XRE8 E8 VEE VEE rppd w=0.5u l=7u",
                  "jt_vtb_1.spice")
    with pytest.raises(SchematicError, match="RE7 is .* and RE8 .* so the two mirrors differ"):
        evaluate(path)


def test_no_mirror_current_fails():
    with pytest.raises(SchematicError, match="no current"):
        equation12.evaluate(SCHEMATIC, vcc=0.9, reference=REFERENCE)


def test_missing_file_fails(tmp_path):
    with pytest.raises(SchematicError, match="can't be read"):
        evaluate(tmp_path / "absent.spice")
    with pytest.raises(SchematicError, match="can't be read"):
        evaluate(reference=tmp_path / "absent.spice")


def test_reference_in_place_of_the_buffer_fails():
    with pytest.raises(SchematicError, match="has no subcircuit jt_vtb_1"):
        evaluate(REFERENCE, REFERENCE)


# COMMAND
def test_command_prints_the_slope(capsys):
    arguments = [str(SCHEMATIC), "--reference", str(REFERENCE), "--temperature", "27", "--vcs", "1.04"]
    assert equation12.main(arguments) == 0
    assert f"= {SLOPE:.5f}" in capsys.readouterr().out


def test_command_fails_on_a_missing_resistor(capsys):
    assert equation12.main([str(CASES / "jt_vtb_1_vmb_no_r3c.spice"), "--reference", str(REFERENCE)]) == 1
    assert "R3" in capsys.readouterr().err


def test_the_cell_schematics_read():
    found = equation12.evaluate(temperature=27.0, vcc=1.95, vcs=1.04)
    assert found.ratio == 0.25
    assert 0.97 < found.slope < 1.03
