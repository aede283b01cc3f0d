import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from jatrace import bench, characterise
from jatrace.characterise import CharacterisationError

ROOT = Path(__file__).resolve().parents[1]


def ramp_wave(start, length, low, high, stop=1e-9, points=2001):
    time = np.linspace(0, stop, points)
    share = np.clip((time - start) / length, 0, 1)
    return time, low + (high - low) * share


# THRESHOLD CROSSINGS
@pytest.mark.parametrize("low,high", [(0.0, 1.0), (1.0, 0.0)])
def test_input_edge_on_both_senses(low, high):
    time, values = ramp_wave(100e-12, 200e-12, low, high)
    direction = 1 if high > low else -1
    moment = characterise.input_edge(time, values, min(low, high), max(low, high), 0.0, direction)
    assert moment == pytest.approx(200e-12, abs=1e-15)


def test_input_edge_on_a_reduced_swing():
    time, values = ramp_wave(100e-12, 200e-12, 0.81, 1.04)
    moment = characterise.input_edge(time, values, 0.81, 1.04, 0.0, 1)
    assert moment == pytest.approx(200e-12, abs=1e-15)


@pytest.mark.parametrize("first,last", [(1.7, 2.0), (2.0, 1.7)])
def test_output_edge_on_its_own_swing(first, last):
    time, values = ramp_wave(100e-12, 600e-12, first, last)
    edge = characterise.output_edge(time, values, 50e-12, 900e-12)
    assert edge["time"] == pytest.approx(400e-12, abs=1e-15)
    assert edge["slew"] == pytest.approx(0.6 * 600e-12, abs=1e-15)
    assert edge["direction"] == (1 if last > first else -1)


def test_delay_in_both_orders_of_the_two_signals():
    time, clock = ramp_wave(100e-12, 100e-12, 0.81, 1.04)
    _, early = ramp_wave(80e-12, 100e-12, 1.7, 2.0)
    _, late = ramp_wave(300e-12, 100e-12, 2.0, 1.7)
    reference = characterise.input_edge(time, clock, 0.81, 1.04, 0.0, 1)
    assert characterise.output_edge(time, late, 0, 900e-12)["time"] - reference == pytest.approx(200e-12, abs=1e-15)
    assert characterise.output_edge(time, early, 0, 900e-12)["time"] - reference == pytest.approx(-20e-12, abs=1e-15)


def test_a_signal_that_never_crosses_fails():
    time, values = ramp_wave(100e-12, 200e-12, 0.81, 0.9)
    with pytest.raises(CharacterisationError):
        characterise.input_edge(time, values, 0.81, 1.04, 0.0, 1)


def test_an_output_that_does_not_move_fails():
    time = np.linspace(0, 1e-9, 11)
    with pytest.raises(CharacterisationError):
        characterise.output_edge(time, np.full(11, 1.85), 0, 1e-9)


def test_charge_less_the_settled_current():
    time = np.linspace(0, 1e-9, 1001)
    current = np.where(time < 100e-12, 1e-3, 0.0) + 2e-6
    assert characterise.charge(time, current, 0, 900e-12) == pytest.approx(1e-3 * 100e-12, rel=0.01)


# TABLES
def test_grid_in_index_order():
    points = {(a, b): {"d": 10 * a + b} for a in (1, 2) for b in (3, 4, 5)}
    assert characterise.grid(points, [1, 2], [3, 4, 5], "d") == [[13, 14, 15], [23, 24, 25]]


def test_grid_with_a_missing_point_fails():
    points = {(a, b): {"d": 1.0} for a in (1, 2) for b in (3, 4)}
    del points[(2, 4)]
    with pytest.raises(CharacterisationError):
        characterise.grid(points, [1, 2], [3, 4], "d")


def test_grid_with_a_missing_figure_or_nan_fails():
    points = {(1, 3): {"d": 1.0}, (1, 4): {"e": 1.0}}
    with pytest.raises(CharacterisationError):
        characterise.grid(points, [1], [3, 4], "d")
    with pytest.raises(CharacterisationError):
        characterise.grid({(1, 3): {"d": math.nan}}, [1], [3], "d")


# LEVELS AND CORNERS
def test_level_expressions():
    values = {"vdd": 2.0, "vcs": 1.04}
    assert characterise.evaluate("vcs - 0.23", values) == pytest.approx(0.81)
    assert characterise.evaluate("vdd", values) == 2.0
    assert characterise.evaluate(0.5, values) == 0.5


@pytest.mark.parametrize("text", ["vbb - 0.1", "vdd ** 2", "__import__('os')", "vdd -", ""])
def test_garbled_or_unknown_levels_fail(text):
    with pytest.raises(CharacterisationError):
        characterise.evaluate(text, {"vdd": 2.0})


def test_corners_of_the_configuration():
    config = characterise.read_config(ROOT / "signoff" / "jatrace.toml")
    assert set(config["corners"]) == {"tt", "ss", "ff"}
    assert config["corners"]["ss"]["hbt"] == "wcs"
    assert config["cells"]["jt_tff_1"]["levels"]["CLK"] == ["vcs - 0.23", "vcs"]


def test_header_names_the_kit_sections():
    text = characterise.header({"name": "ss", "process": "ss", "res": "wcs", "cap": "wcs", "hbt": "wcs",
                                "vdd": 1.8, "temp": 125, "params": {"vcs": 0.95}})
    assert "cornerHBT.lib hbt_wcs" in text and "cornerMOSlv.lib mos_ss" in text
    assert ".temp 125" in text and ".param vcs=0.95" in text and ".param vdd=1.8" in text


@pytest.mark.parametrize("change", [{"process": "nokit"}, {"hbt": "worst"}])
def test_header_refuses_unknown_corners(change):
    corner = {"name": "x", "process": "tt", "vdd": 2.0, "temp": 25} | change
    with pytest.raises(CharacterisationError):
        characterise.header(corner)


def test_missing_configuration_fails(tmp_path):
    with pytest.raises(CharacterisationError):
        characterise.read_config(tmp_path / "signoff" / "nothing.toml")


def test_description_without_levels_fails():
    config = characterise.read_config(ROOT / "signoff" / "jatrace.toml")
    cell = dict(config["cells"]["jt_tff_1"], levels={})
    with pytest.raises(CharacterisationError):
        characterise.describe(ROOT, cell)


# HAND CALCULATION
@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not on PATH")
def test_rc_stage_delay_against_the_hand_figure(tmp_path):
    """A 1 kOhm, 100 fF stage driven by a 20-80 % slew of 60 ps (100 ps ramp)."""
    resistance, capacitance, length = 1e3, 100e-15, 100e-12
    deck = "\n".join([
        "* rc stage",
        f"vin in 0 pwl(0 0 100p 0 {100e-12 + length:.6e} 1 1u 1)",
        f"r1 in out {resistance:g}",
        f"c1 out 0 {capacitance:g}",
        ".control", "set num_threads=1", f"tran 0.1p 1n 0 {bench.MAX_STEP:g}",
        "set wr_singlescale", "set wr_vecnames", "wrdata wave.txt v(in) v(out)", ".endc", ".end", ""])
    bench.run(tmp_path, deck, "rc")
    wave = bench.table(tmp_path / "wave.txt", ["v(in)", "v(out)"])
    reference = characterise.input_edge(wave["time"], wave["v(in)"], 0.0, 1.0, 0.0, 1)
    edge = characterise.output_edge(wave["time"], wave["v(out)"], 50e-12, 1e-9 - 1e-12)

    # Output of an RC stage after a ramp of length T: 1 - (tau / T)(exp(T / tau) - 1) exp(-t / tau)
    tau = resistance * capacitance
    crossing = tau * math.log(2 * tau / length * (math.exp(length / tau) - 1))
    assert crossing > length
    expected = crossing - length / 2
    assert edge["time"] - reference == pytest.approx(expected, rel=0.01)


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not on PATH")
def test_supply_energy_of_charging_a_capacitor(tmp_path):
    """A 100 fF capacitor charged to 2 V through 1 kOhm takes C V^2 = 400 fJ from the supply."""
    supply, capacitance = 2.0, 100e-15
    deck = "\n".join([
        "* charge through a switch",
        f"vsupply top 0 {supply:g}",
        "vstep gate 0 pwl(0 0 100p 0 110p 1 1u 1)",
        "s1 top out gate 0 switch",
        ".model switch sw vt=0.5 vh=0 ron=1k roff=1e12",
        f"c1 out 0 {capacitance:g}",
        ".control", "set num_threads=1", f"tran 0.1p 2n 0 {bench.MAX_STEP:g}",
        "set wr_singlescale", "set wr_vecnames", "wrdata wave.txt i(vsupply)", ".endc", ".end", ""])
    bench.run(tmp_path, deck, "energy")
    wave = bench.table(tmp_path / "wave.txt", ["i(vsupply)"])
    energy = supply * characterise.charge(wave["time"], -wave["i(vsupply)"], 0.0, 2e-9 - 1e-12)
    assert energy == pytest.approx(capacitance * supply ** 2, rel=0.01)
