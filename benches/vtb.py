import sys
from pathlib import Path

from jatrace import bench, equation12
from jatrace.bench import BenchError

LCML_SWING = 0.3
SWEEP = (1.8, 2.1)          # VCC range of the tracking slope
SWEEP_STEP = 0.01
EDGE = 20e-12               # ideal LCML input, linear 0 to 100 %
LOAD = 10e-15               # on the flip-flop's Q and QN, as in the tff bench
HOLD = 3e-9                 # input held before each edge of the delay run
AFTER = 1e-9
RATE = 4e9
BURSTS = (7, 8)             # rising input edges after the idle gap
IDLE = 3e-9
TAIL = 0.5e-9


# CORNER
def environment():
    corner = bench.environment("vtb", ("DIR", "HEADER", "NETLIST", "CORNER", "VDD", "VCS", "TEMP", "RES"))
    if corner["res"] not in equation12.SHEET:
        raise BenchError(f"SIGNOFF_RES {corner['res']} is none of {', '.join(equation12.SHEET)}")
    if not SWEEP[0] <= corner["vdd"] <= SWEEP[1]:
        raise BenchError(f"the supply {corner['vdd']:g} V lies outside the sweep {SWEEP[0]:g} to {SWEEP[1]:g} V")
    return corner


def deck(corner, title, sources, control):
    # The buffer is fed through vmeter, so that its current is read apart from the flip-flop's.
    return "\n".join([
        f"* jt_vtb_1 {title} at {corner['corner']}",
        f".include \"{corner['header']}\"",
        f".include \"{corner['netlist']}\"",
        "xdut a an y yn vcs vcc_dut 0 jt_vtb_1",
        "xtff y yn q qn vcc 0 jt_tff_1",
        "vcc vcc 0 {vdd}",
        "vmeter vcc vcc_dut 0",
        "vvcs vcs 0 {vcs}",
        f"cq q 0 {LOAD:g}",
        f"cqn qn 0 {LOAD:g}",
        *sources,
        # At 125 C the first Newton step meets a NaN in the npn13G2 self-heating and leaves an
        # rppd chain node singular before gmin stepping recovers. A 1 TOhm shunt on every node
        # keeps the matrix regular and moves no level by more than a microvolt.
        ".option rshunt=1e12",
        ".control",
        *control,
        ".endc",
        ".end",
        "",
    ])


def flip_flop_state(vdd):
    # Q low, and the master follows QN while the clock is low
    high, low = vdd, vdd - LCML_SWING
    return f".ic v(q)={low:.4f} v(qn)={high:.4f} v(xtff.m)={high:.4f} v(xtff.mn)={low:.4f}"


# TRACKING AND LEVELS
def levels(corner, a_high):
    # The inputs hang from VCC, so they stay at LCML levels through the sweep. The flip-flop's
    # state is left free, because it changes only the base currents of its other pairs.
    drops = (0.0, LCML_SWING) if a_high else (LCML_SWING, 0.0)
    sources = [f"va vcc a {drops[0]:g}", f"van vcc an {drops[1]:g}"]
    # The sweep runs a step past each end, because ngspice's last point can fall short of 2.1 V.
    control = [f"dc vcc {SWEEP[0] - SWEEP_STEP:g} {SWEEP[1] + SWEEP_STEP:g} {SWEEP_STEP:g}"]
    names = []
    for node in ("y", "yn"):
        for label, supply in (("low", SWEEP[0]), ("high", SWEEP[1]), ("run", corner["vdd"])):
            control.append(f"meas dc {node}_{label} find v({node}) at={supply:g}")
            names.append(f"{node}_{label}")
    control += [f"meas dc vcs_run find v(vcs) at={corner['vdd']:g}",
                f"meas dc supply_run find i(vmeter) at={corner['vdd']:g}"]
    names += ["vcs_run", "supply_run"]

    name = "a_high" if a_high else "a_low"
    text = bench.run(Path(corner["dir"], name), deck(corner, name, sources, control))
    values = bench.measures(text, names)
    if values["supply_run"] <= 0:
        raise BenchError(f"{name}: the buffer's supply current is {values['supply_run'] * 1e6:.2f} uA")
    return values


# EDGES
def transient(corner, name, points):
    vdd = corner["vdd"]
    sources = [f"va a 0 {bench.pwl(points, vdd - LCML_SWING, vdd)}",
               f"van an 0 {bench.pwl(points, vdd, vdd - LCML_SWING)}",
               flip_flop_state(vdd)]
    control = [f"tran 1p {points[-1][0]:.6e} 0 {bench.MAX_STEP:g}",
               "set wr_singlescale", "set wr_vecnames",
               "wrdata wave.txt v(a) v(an) v(y) v(yn)"]
    folder = Path(corner["dir"], name)
    bench.run(folder, deck(corner, name, sources, control))
    wave = bench.table(folder / "wave.txt", ["v(a)", "v(an)", "v(y)", "v(yn)"])
    return wave["time"], wave["v(a)"] - wave["v(an)"], wave["v(y)"] - wave["v(yn)"]


def delays(corner):
    points = [(0.0, 0.0), (HOLD, 0.0), (HOLD + EDGE, 1.0), (2 * HOLD, 1.0), (2 * HOLD + EDGE, 0.0),
              (2 * HOLD + EDGE + AFTER, 0.0)]
    time, stimulus, output = transient(corner, "edges", points)
    edges = bench.crossings(time, stimulus, 0.0)
    if len(edges) != 2:
        raise BenchError(f"edges: the input crossed {len(edges)} times, not twice")
    found = bench.delays(edges, time, output)
    if [direction for _, direction in found] != [1, -1]:
        raise BenchError("edges: the clock did not follow the input in the same direction")
    return [delay for delay, _ in found]


def amplitude(corner, count):
    points = bench.burst(IDLE, 1 / RATE, count, EDGE, TAIL)
    time, stimulus, output = transient(corner, f"burst_{count}", points)
    return bench.clock_amplitude(time, stimulus, output)


# FIGURES
def main():
    corner = environment()
    predicted = equation12.evaluate(temperature=corner["temp"], vcc=sum(SWEEP) / 2, vcs=corner["vcs"],
                                    sheet=equation12.SHEET[corner["res"]]).slope

    calls = [lambda: levels(corner, True), lambda: levels(corner, False), lambda: delays(corner)]
    calls += [lambda count=count: amplitude(corner, count) for count in BURSTS]
    high, low, edge_delays, *amplitudes = bench.parallel(calls)

    # Y is high with A high, and YN with A low
    for node, up, down in (("y", high, low), ("yn", low, high)):
        slope = bench.paper_slope(SWEEP[0], up[f"{node}_low"], SWEEP[1], up[f"{node}_high"])
        print(f"dvoh_dvee = {slope:.5f}")
        print(f"eq12_error = {slope - predicted:.5f}")
        print(f"swing_mv = {(up[f'{node}_run'] - down[f'{node}_run']) * 1e3:.2f}")
        print(f"voh_minus_vcs_mv = {(up[f'{node}_run'] - up['vcs_run']) * 1e3:.2f}")

    for delay in edge_delays:
        print(f"delay_ps = {delay * 1e12:.2f}")
    print(f"clock_amp_mv = {bench.least(amplitudes) * 1e3:.2f}")
    for state in (high, low):
        print(f"current_ua = {state['supply_run'] * 1e6:.2f}")
    print(f"eq12_slope = {predicted:.5f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, equation12.SchematicError) as error:
        print(f"vtb bench failed: {error}", file=sys.stderr)
        sys.exit(1)
