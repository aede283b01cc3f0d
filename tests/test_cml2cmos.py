import re
from pathlib import Path

import pytest

from jatrace import lef, row, tech
from jatrace.cells import GENERATORS, jt_cml2cmos_1

ROOT = Path(__file__).resolve().parents[1]
WIDTH_BUDGET = 14.88        # 170 um2 on the 11.34 um pitch
SIGNALS = {"A": "INPUT", "AN": "INPUT", "P": "OUTPUT", "N": "OUTPUT"}


@pytest.fixture(scope="module")
def converter():
    return jt_cml2cmos_1.build()


def test_width_on_the_grid_and_within_budget(converter):
    cell, report = converter
    assert tech.on_grid(cell.width, tech.WIDTH_GRID)
    assert cell.width <= WIDTH_BUDGET
    assert report["width_um"] == cell.width
    assert report["area_um2"] == pytest.approx(cell.width * tech.PITCH, abs=1e-3)
    assert report["area_um2"] <= 170.0


def test_floorplan_gives_the_built_width(converter):
    _, width = jt_cml2cmos_1.floorplan()
    assert width == converter[0].width


def test_generator_is_listed():
    assert GENERATORS["jt_cml2cmos_1"] is jt_cml2cmos_1.build


def test_signal_pins_and_directions(converter):
    cell, _ = converter
    assert set(cell.pins) == set(SIGNALS) | set(tech.RAILS)
    for net, direction in SIGNALS.items():
        assert cell.pins[net]["direction"] == direction, net
        (layer, x0, y0, x1, y1), = cell.pins[net]["shapes"]
        assert layer == "Metal2"
        assert tech.on_grid((x0 + x1) / 2, tech.WIDTH_GRID), net
        assert row.PIN_SPAN[0] <= y0 < y1 <= row.PIN_SPAN[1]
    assert cell.pins["VCC"]["use"] == "POWER" and cell.pins["VEE"]["use"] == "GROUND"


def test_lef_has_no_bias_pins(converter):
    text = lef.from_cell(converter[0])
    assert set(re.findall(r"^  PIN (\S+)", text, re.M)) == set(SIGNALS) | {"VCC", "VEE"}
    assert re.search(r"^  SIZE 14\.4 BY 11\.34 ;", text, re.M)


def by_base(transistors):
    return {device.base: device for device in transistors.values()}


def test_a_high_steers_the_current_into_n():
    pair = by_base(jt_cml2cmos_1.TRANSISTORS)
    assert set(pair) == {"A", "AN"}
    assert pair["A"].collector == "N"
    assert pair["AN"].collector == "P"


def test_pair_shares_its_own_emitter_resistor():
    emitters = {device.emitter for device in jt_cml2cmos_1.TRANSISTORS.values()}
    assert emitters == {"E"}
    resistor, = jt_cml2cmos_1.RESISTORS.values()
    assert (resistor.kind, resistor.low, resistor.high, resistor.length) == ("rppd", "VEE", "E", "4.55u")


def test_schematic_has_the_generator_sense():
    text = (ROOT / "cells" / "jt_cml2cmos_1.spice").read_text()
    assert re.search(r"^\.subckt jt_cml2cmos_1 A AN P N VCC VEE$", text, re.M)
    found = {}
    for collector, base, emitter in re.findall(r"^XQ\w+ (\w+) (\w+) (\w+) VEE npn13G2 ", text, re.M):
        found[base] = (collector, emitter)
    assert found == {base: (device.collector, device.emitter)
                     for base, device in by_base(jt_cml2cmos_1.TRANSISTORS).items()}
