import math

import pytest

from jatrace import headroom
from jatrace import bench
from jatrace.bench import BenchError
from jatrace.headroom import eq2, margin, settled, stack, worst


LOG = """
Doing analysis at TEMP = 25.000000 and TNOM = 27.000000
No. of Data Rows : 403
time[early] = 9.8640000000e-09
v(xhigh.m)[last] = 1.7764408721e+00
v(xhigh.mn)[last] = 1.9247527370e+00
v(xhigh.sde)[last] = 1.1404325209e+00
v(clk_high)[last] = 1.0400000000e+00
v(xhigh.se)[last] = 2.4766000000e-01
"""
NODES = ["v(xhigh.m)[last]", "v(xhigh.mn)[last]", "v(xhigh.sde)[last]", "v(clk_high)[last]", "v(xhigh.se)[last]"]


# SCHEMATIC HEADROOM TABLE
def test_flip_flop_typical():
    assert eq2(0.79, 0.79, 0.25, swing=0) == pytest.approx(1.43)


def test_flip_flop_cold_wcs():
    assert eq2(0.86, 0.86, 0.25, swing=0) == pytest.approx(1.57)
    assert margin(eq2(0.86, 0.86, 0.25, swing=0)) == pytest.approx(0.23)


def test_or_nor_rows():
    assert eq2(0.79, 0.79, 0.25) == pytest.approx(1.58)
    assert eq2(0.86, 0.86, 0.25) == pytest.approx(1.72)
    assert margin(eq2(0.86, 0.86, 0.25)) == pytest.approx(0.08)


# LIMITS
def test_just_past_floor():
    assert margin(eq2(0.9005, 0.9005, 0.25)) < 0
    assert margin(eq2(0.8995, 0.8995, 0.25)) > 0


def test_transistor_just_off_is_refused():
    with pytest.raises(ValueError, match="upper"):
        stack("slave data", [2.0, 1.7], 2.0 - 0.549, 1.04, 0.25)
    assert stack("slave data", [2.0, 1.7], 2.0 - 0.551, 1.04, 0.25).vbe_upper == pytest.approx(0.551)


def test_clock_transistor_just_off_is_refused():
    with pytest.raises(ValueError, match="clock"):
        stack("slave data", [2.0, 1.7], 1.21, 0.25 + 0.549, 0.25)


def test_unswitched_latch_is_refused():
    with pytest.raises(ValueError, match="has not switched"):
        stack("master hold", [1.9, 1.9 - 0.099], 1.11, 1.04, 0.25)
    assert stack("master hold", [1.9, 1.9 - 0.101], 1.11, 1.04, 0.25).vbe_upper == pytest.approx(0.79)


def test_drift_just_past_settled():
    with pytest.raises(ValueError, match="not settled"):
        settled({"xhigh.m": 1.7}, {"xhigh.m": 1.7 + 1.1e-4})
    assert settled({"xhigh.m": 1.7}, {"xhigh.m": 1.7 + 0.9e-4}) == {"xhigh.m": 1.7 + 0.9e-4}


def test_samples_of_other_nodes_are_refused():
    with pytest.raises(ValueError):
        settled({"xhigh.m": 1.7}, {"xhigh.mn": 1.7})
    with pytest.raises(ValueError):
        settled({}, {})


# WORST PATH
def test_worst_in_both_orders():
    low = headroom.Stack("master hold", 0.780, 0.792, 0.248)
    high = headroom.Stack("slave data", 0.784, 0.792, 0.248)
    assert worst([low, high]) is high
    assert worst([high, low]) is high


def test_differential_drops_half_swing():
    path = headroom.Stack("slave data", 0.784, 0.792, 0.248)
    assert path.eq2() - path.eq2(0) == pytest.approx(headroom.SINGLE_ENDED_SWING / 2)


def test_no_paths():
    with pytest.raises(ValueError):
        worst([])


# READING THE RUN
def test_typical_run():
    volts = bench.measures(LOG, NODES)
    path = stack("slave data", [volts["v(xhigh.m)[last]"], volts["v(xhigh.mn)[last]"]], volts["v(xhigh.sde)[last]"],
                 volts["v(clk_high)[last]"], volts["v(xhigh.se)[last]"])
    assert path.vbe_upper == pytest.approx(0.78432, abs=1e-5)
    assert path.vbe_clock == pytest.approx(0.79234, abs=1e-5)
    assert path.eq2(0) == pytest.approx(1.42432, abs=1e-5)
    assert path.eq2() == pytest.approx(1.57432, abs=1e-5)
    assert path.input_swing == pytest.approx(0.14831, abs=1e-5)


def test_missing_node():
    with pytest.raises(BenchError, match="no line"):
        bench.measures(LOG.replace("v(xhigh.sde)", "v(xhigh.she)"), NODES)


def test_printed_twice():
    with pytest.raises(BenchError, match="printed 2 times"):
        bench.measures(LOG + "v(xhigh.m)[last] = 1.8e+00\n", NODES)


@pytest.mark.parametrize("garbled", ["1.7764408721e+0x", "", "nan", "inf", "1.7764408721e+00,0.0e+00"])
def test_garbled_value(garbled):
    with pytest.raises(BenchError):
        bench.measures(LOG.replace("1.7764408721e+00", garbled), NODES)


def test_empty_log():
    with pytest.raises(BenchError):
        bench.measures("", NODES)


@pytest.mark.parametrize("value", [None, "0.79", math.nan, math.inf, True])
def test_eq2_refuses_non_numbers(value):
    with pytest.raises(ValueError):
        eq2(value, 0.79, 0.25)
    with pytest.raises(ValueError):
        eq2(0.79, 0.79, value)


def test_negative_swing():
    with pytest.raises(ValueError):
        eq2(0.79, 0.79, 0.25, swing=-0.3)
