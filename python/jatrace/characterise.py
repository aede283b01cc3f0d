"""Characterisation of jatrace cells on the netlists that signoff extracts."""

import argparse
import ast
import dataclasses
import json
import math
import operator
import os
import sys
import tomllib
from collections.abc import Callable
from pathlib import Path

import numpy as np

from . import bench
from .bench import BenchError

MAX_STEP = bench.MAX_STEP
THRESHOLDS = {"input": 50.0, "output": 50.0, "slew_lower": 20.0, "slew_upper": 80.0}
SETTLE = 1.5e-9             # clock low before the first measured edge
PHASE = 2.0e-9              # each clock phase of an arc run, long enough for the slowest output
STATIC = 10e-9              # static runs for leakage
ENERGY_LEAD = 0.1e-9        # energy window starts this long before an edge
SETTLED_SHARE = 0.005
PULSE_RANGE = (0.0, 400e-12)

KIT_FILES = [("cornerMOSlv.lib", "mos"), ("cornerMOShv.lib", "mos"), ("cornerRES.lib", "res"),
             ("cornerCAP.lib", "cap"), ("cornerHBT.lib", "hbt"), ("cornerDIO.lib", "dio")]


class CharacterisationError(BenchError):
    pass


# CONFIGURATION
def _merge(entries):
    merged = {}
    for entry in entries:
        name = entry.get("name")
        if name is None:
            raise CharacterisationError(f"an entry has no name: {entry}")
        merged.setdefault(name, {}).update(entry)
    return merged


def read_config(path):
    """Corners and cells of a signoff configuration, with its included files added up."""
    path = Path(path)
    if not path.is_file():
        raise CharacterisationError(f"no configuration {path}")
    root = path.resolve().parent.parent
    with open(path, "rb") as handle:
        top = tomllib.load(handle)
    documents = [top]
    includes = top.get("include", [])
    for name in [includes] if isinstance(includes, str) else includes:
        with open(root / name, "rb") as handle:
            documents.insert(0, tomllib.load(handle))

    corners = _merge(corner for document in documents for corner in document.get("corner", []))
    library = {}
    for document in documents:
        library.update(document.get("library", {}))
    cells = {}
    for name in library.get("cells", []):
        cells[name] = {key: value for key, value in library.items() if key != "cells"} | {"name": name}
    for entry in (entry for document in documents for entry in document.get("cell", [])):
        if entry.get("name") not in cells:
            raise CharacterisationError(f"[[cell]] {entry.get('name')} is not in the library's cells")
        cells[entry["name"]].update(entry)
    return {"root": root, "corners": corners, "cells": cells}


def corner_values(corner):
    values = {"vdd": float(corner["vdd"]), "temp": float(corner["temp"])}
    values.update({name: float(value) for name, value in corner.get("params", {}).items()})
    return values


_OPERATORS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul, ast.Div: operator.truediv}


def evaluate(expression, values):
    """A level such as "vcs - 0.23", from the corner's vdd and parameters."""
    if isinstance(expression, (int, float)):
        return float(expression)

    def walk(node):
        if isinstance(node, ast.Expression):
            return walk(node.body)
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.Name):
            if node.id not in values:
                raise CharacterisationError(f"{expression!r} names {node.id}, which the corner does not give")
            return values[node.id]
        if isinstance(node, ast.BinOp) and type(node.op) in _OPERATORS:
            return _OPERATORS[type(node.op)](walk(node.left), walk(node.right))
        if isinstance(node, ast.UnaryOp) and isinstance(node.op, ast.USub):
            return -walk(node.operand)
        raise CharacterisationError(f"{expression!r} is not a level expression")

    try:
        tree = ast.parse(str(expression), mode="eval")
    except SyntaxError:
        raise CharacterisationError(f"{expression!r} is not a level expression") from None
    return walk(tree)


def header(corner):
    """Model libraries, temperature and parameters of one corner, as the kit names them."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise CharacterisationError("PDK_ROOT is not set")
    models = Path(root, "ihp-sg13g2", "libs.tech", "ngspice", "models")
    if not models.is_dir():
        raise CharacterisationError(f"no ihp-sg13g2 ngspice models under {root}")
    process = corner.get("process", "tt")
    if process not in ("tt", "ss", "ff", "sf", "fs"):
        raise CharacterisationError(f"corner {corner['name']}: process {process!r} is not one of the kit's")
    sections = {"mos": f"mos_{process}", "dio": "dio_tt" if process in ("sf", "fs") else f"dio_{process}"}
    for kind in ("res", "cap", "hbt"):
        variant = corner.get(kind, "typ")
        if variant not in ("typ", "bcs", "wcs"):
            raise CharacterisationError(f"corner {corner['name']}: {kind} {variant!r} is not typ, bcs or wcs")
        sections[kind] = f"{kind}_{variant}"
    lines = [f".lib {models / name} {sections[kind]}" for name, kind in KIT_FILES]
    lines.append(f".include {models / 'sg13g2_bondpad.lib'}")
    values = corner_values(corner)
    # A 1 TOhm shunt on every node gives the floating pieces that Magic extracts beside the
    # resistor heads a DC path, which ngspice otherwise reports as a singular matrix.
    lines += [".option seed=1 noopiter rshunt=1e12", f".temp {values['temp']:g}"]
    lines += [f".param {name}={value:g}" for name, value in values.items() if name != "temp"]
    return "\n".join(lines)


# DESCRIPTIONS
KIND_KEYS = {"toggle": ("clock", "swing", "state_nets", "ff"), "buffer": ("input",)}   # related pin first


def describe(root, cell):
    """The cell's characterisation description, cells/CELL.toml, joined with its signoff entry."""
    path = Path(root, "cells", f"{cell['name']}.toml")
    if not path.is_file():
        raise CharacterisationError(f"{cell['name']} has no description {path}")
    with open(path, "rb") as handle:
        description = tomllib.load(handle)
    for key in ("kind", "transition_ps", "load_ff", "reference", "pins"):
        if key not in description:
            raise CharacterisationError(f"{path} has no {key}")
    if description["kind"] not in KIND_KEYS:
        raise CharacterisationError(f"{path}: kind {description['kind']!r} is not one of {', '.join(KIND_KEYS)}")
    for key in KIND_KEYS[description["kind"]]:
        if key not in description:
            raise CharacterisationError(f"{path} has no {key}, which a {description['kind']} cell needs")
    for key in ("transition_ps", "load_ff"):
        index = description[key]
        if len(index) < 5 or any(b <= a for a, b in zip(index, index[1:])) or index[0] <= 0:
            raise CharacterisationError(f"{path}: {key} must hold at least 5 rising positive values")
    for pin, spec in description["pins"].items():
        if spec.get("direction") not in ("input", "output"):
            raise CharacterisationError(f"{path}: pin {pin} has no direction")
        if spec["direction"] == "input" and pin not in cell.get("levels", {}):
            raise CharacterisationError(f"{cell['name']}: input {pin} has no levels in the signoff configuration")
        if spec["direction"] == "output" and not spec.get("function"):
            raise CharacterisationError(f"{path}: output {pin} has no function")
    related = description[KIND_KEYS[description["kind"]][0]]
    if description["pins"].get(related, {}).get("direction") != "input":
        raise CharacterisationError(f"{path}: {related} is not an input pin")
    reference = description["reference"]
    if (len(reference) != 2 or not 0 <= reference[0] < len(description["transition_ps"])
            or not 0 <= reference[1] < len(description["load_ff"])):
        raise CharacterisationError(f"{path}: reference {reference} is no grid point")
    ports = cell.get("ports", "").split()
    missing = [pin for pin in description["pins"] if pin not in ports]
    if missing:
        raise CharacterisationError(f"{cell['name']}: {' '.join(missing)} not among the ports {' '.join(ports)}")
    return description | {"cell": cell, "path": path}


# WAVEFORM MEASURES
def crossing(time, values, level, after, direction=0):
    """First time after `after` at which values cross level."""
    found = [moment for moment in bench.crossings(time, values, level, direction) if moment > after]
    if not found:
        sense = {1: "rising ", -1: "falling ", 0: ""}[direction]
        raise CharacterisationError(f"no {sense}crossing of {level:.4f} V after {after * 1e9:.4f} ns")
    return found[0]


def input_edge(time, values, low, high, after, direction):
    """Time of an input edge at the input threshold of its own swing."""
    level = low + (high - low) * THRESHOLDS["input"] / 100
    return crossing(time, values, level, after, direction)


def output_edge(time, values, start, stop):
    """Delay reference and 20-80 % slew of the one edge of an output between start and stop.

    The swing is the output's own, from its value at start to its value at stop, so reduced-swing
    outputs are measured on the levels they really reach.
    """
    time, values = np.asarray(time, float), np.asarray(values, float)
    first, last = np.interp(start, time, values), np.interp(stop, time, values)
    swing = last - first
    if abs(swing) < 1e-3:
        raise CharacterisationError(f"the output moved {swing * 1e3:.3f} mV between {start * 1e9:.4f} and {stop * 1e9:.4f} ns")
    direction = 1 if swing > 0 else -1
    window = (time >= start) & (time <= stop)

    def at(share):
        return crossing(time[window], values[window], first + swing * share, start, direction)

    middle = at(THRESHOLDS["output"] / 100)
    lower, upper = at(THRESHOLDS["slew_lower"] / 100), at(THRESHOLDS["slew_upper"] / 100)
    return {"time": middle, "slew": upper - lower, "direction": direction, "first": first, "last": last}


def charge(time, current, start, stop):
    """Charge through a source over a window, less the current it settles to."""
    time, current = np.asarray(time, float), np.asarray(current, float)
    window = (time >= start) & (time <= stop)
    if window.sum() < 3:
        raise CharacterisationError(f"the window {start * 1e9:.4f} to {stop * 1e9:.4f} ns holds no samples")
    settled = np.interp(stop, time, current)
    return float(np.trapezoid(current[window] - settled, time[window]))


def grid(points, index_1, index_2, key):
    """A Liberty table [i1][i2] of one figure, from {(i1, i2): {key: value}}; a gap fails."""
    rows = []
    for first in index_1:
        row = []
        for second in index_2:
            point = points.get((first, second))
            if point is None or key not in point:
                raise CharacterisationError(f"{key} is missing at transition {first} and load {second}")
            value = point[key]
            if not math.isfinite(value):
                raise CharacterisationError(f"{key} is not finite at transition {first} and load {second}")
            row.append(value)
        rows.append(row)
    return rows


# SIMULATION
SUPPLIES = {"VCC": "{vdd}", "VEE": "0", "VDD": "{vddl}"}


def fixed_sources(cell, values):
    """DC sources of the supplies and bias ports. A bias of "open" leaves its port to the fixture."""
    ports = cell["ports"].split()
    fixed = {port: value for port, value in SUPPLIES.items() if port in ports}
    for port, value in cell.get("bias", {}).items():
        if port not in ports:
            raise CharacterisationError(f"{cell['name']}: bias names {port}, which is no port")
        if value == "open":
            fixed.pop(port, None)
        else:
            fixed[port] = f"{evaluate(value, values):.6f}"
    return [f"v{port.lower()} {port.lower()} 0 {value}" for port, value in fixed.items()]


class Context:
    """One cell at one corner, with its run folder."""

    def __init__(self, config, description, corner, folder):
        self.config, self.description, self.corner = config, description, corner
        self.cell = description["cell"]
        self.values = corner_values(corner)
        self.folder = Path(folder)
        self.outputs = [pin for pin, spec in description["pins"].items() if spec["direction"] == "output"]

        # Other cells of the library that the fixture places are included as extracted too.
        fixture = self.cell.get("fixture", "")
        named = [name for name in config["cells"] if name != self.cell["name"] and name in fixture.split()]
        self.netlists = [Path(config["root"], "build", "extracted", f"{name}.spice")
                         for name in [self.cell["name"], *named]]
        for netlist in self.netlists:
            if not netlist.is_file():
                raise CharacterisationError(f"{netlist} is missing: run signoff extract first")
        self.netlist = self.netlists[0]
        self.header = header(corner)
        self.ports = self.cell["ports"].split()
        self.fixed = fixed_sources(self.cell, self.values)

    def level(self, pin):
        if pin not in self.cell.get("levels", {}):
            raise CharacterisationError(f"{self.cell['name']}: {pin} has no levels in the signoff configuration")
        low, high = (evaluate(value, self.values) for value in self.cell["levels"][pin])
        return low, high

    def start(self):
        return {net: evaluate(value, self.values) for net, value in self.cell.get("start", {}).items()}

    def deck(self, title, sources, control, loads=0.0, start=None):
        nodes = [port.lower() for port in self.ports]
        lines = [f"* {self.cell['name']} {title} at {self.corner['name']}", self.header,
                 *(f".include \"{netlist}\"" for netlist in self.netlists),
                 f"xdut {' '.join(nodes)} {self.cell['name']}"]
        lines += self.fixed
        if self.cell.get("fixture"):
            lines.append(self.cell["fixture"])
        lines += sources
        for pin in self.outputs:
            lines.append(f"cload_{pin.lower()} {pin.lower()} 0 {loads:.6e}")
        ics = []
        for net, value in (self.start() if start is None else start).items():
            node = net.lower() if net in self.ports else f"xdut.{net.lower()}"
            ics.append(f"v({node})={value:.5f}")
        if ics:
            lines.append(".ic " + " ".join(ics))
        lines += [".control", "set num_threads=1", *control, ".endc", ".end", ""]
        return "\n".join(lines)

    def run(self, name, deck, columns):
        folder = self.folder / name
        bench.run(folder, deck, name)
        return bench.table(folder / "wave.txt", columns)


def pair_sources(context, pin, points):
    """PWL sources of an input and its complement, which moves the opposite way."""
    # The last breakpoint, which ends a plateau at the stop time, is moved far past it, because
    # ngspice writes a breakpoint at the stop time twice.
    points = [*points[:-1], (1e-6, points[-1][1])]
    complement = context.description["pins"][pin].get("complement")
    low, high = context.level(pin)
    sources = [f"v{pin.lower()} {pin.lower()} 0 {bench.pwl(points, low, high)}"]
    if complement:
        low, high = context.level(complement)
        sources.append(f"v{complement.lower()} {complement.lower()} 0 {bench.pwl(points, high, low)}")
    return sources


def ramp(slew):
    """Full 0-100 % time of a straight ramp with the given 20-80 % slew."""
    return slew * 100 / (THRESHOLDS["slew_upper"] - THRESHOLDS["slew_lower"])


def wave_control(stop, vectors):
    # The stop time is kept off the step grid: ngspice has failed the very last step there
    # ("timestep too small") on the extracted flip-flop at ss.
    stop += 0.37e-12
    return [f"tran 1p {stop:.6e} 0 {MAX_STEP:g}", "set wr_singlescale", "set wr_vecnames",
            "wrdata wave.txt " + " ".join(vectors)]


# ARC RUNS
UNATE = {"positive_unate": 1, "negative_unate": -1}


def measure(wave, related, levels, starts, outputs, vdd, window=PHASE, senses=None):
    """Delays, slews and energies of every output edge in a run.

    starts holds the start of each input ramp with its direction (1 rising, -1 falling), and each
    edge is watched for the window from there. With senses, every output must move the way its
    timing_sense says.
    """
    time = wave["time"]
    low, high = levels
    supply = -wave["i(vvcc)"]
    result = {}
    for start, direction in starts:
        reference = input_edge(time, wave[f"v({related.lower()})"], low, high, start - 1e-12, direction)

        # Supply energy of the edge less the static current it settles to, shared by the outputs
        energy = vdd * charge(time, supply, start - ENERGY_LEAD, start + window - ENERGY_LEAD)
        for pin in outputs:
            measured = output_edge(time, wave[f"v({pin.lower()})"], start - 1e-12, start + window - 1e-12)
            sense = "rise" if measured["direction"] > 0 else "fall"
            if senses and measured["direction"] != UNATE[senses[pin]] * direction:
                edge = "rising" if direction > 0 else "falling"
                raise CharacterisationError(f"{pin} made a {sense} edge on a {edge} {related}, against its "
                                            f"{senses[pin]} function")
            if f"{pin}_{sense}" in result:
                raise CharacterisationError(f"{pin} made two {sense} edges and no other")
            result[f"{pin}_{sense}"] = measured["time"] - reference
            result[f"{pin}_{sense}_slew"] = measured["slew"]
            result[f"{pin}_{sense}_energy"] = energy / len(outputs)
            if result[f"{pin}_{sense}"] <= 0:
                raise CharacterisationError(f"{pin} moved before the {related} edge")
    return result


def switching(context, name, related, points, starts, load, window=PHASE, senses=None):
    """One arc run: the related pair driven through points, all outputs loaded alike."""
    vectors = [f"v({related.lower()})", *(f"v({pin.lower()})" for pin in context.outputs), "i(vvcc)"]
    wave = context.run(name, context.deck(name, pair_sources(context, related, points),
                                          wave_control(points[-1][0], vectors), load), vectors)
    try:
        return measure(wave, related, context.level(related), starts, context.outputs, context.values["vdd"],
                       window, senses)
    except CharacterisationError as error:
        raise CharacterisationError(f"{name}: {error}") from None


def input_capacitance(context, pin, slew):
    """Charge over swing of an input and its complement, which moves the other way."""
    edge = ramp(slew)
    first = SETTLE
    points = [(0.0, 0.0), (first, 0.0), (first + edge, 1.0), (first + PHASE, 1.0),
              (first + PHASE + edge, 0.0), (first + 2 * PHASE, 0.0)]
    complement = context.description["pins"][pin].get("complement")
    pins = [pin, *([complement] if complement else [])]
    vectors = [f"i(v{name.lower()})" for name in pins]
    name = f"capacitance_{slew * 1e12:g}ps"
    wave = context.run(name, context.deck(name, pair_sources(context, pin, points),
                                          wave_control(points[-1][0], vectors), 0.0), vectors)
    result = {}
    for each in pins:
        low, high = context.level(each)
        swing = high - low
        charges = [abs(charge(wave["time"], wave[f"i(v{each.lower()})"], start, start + PHASE / 2))
                   for start in (first, first + PHASE)]
        result[each] = sum(charges) / len(charges) / swing
    return result


def output_pin(points, index_1, index_2, pin, function, related, timing_type, sense):
    """Liberty model of an output with one arc and its internal power, from the grid points."""
    tables = {key: [[value * 1e9 for value in row] for row in grid(points, index_1, index_2, field)]
              for key, field in (("cell_rise", f"{pin}_rise"), ("cell_fall", f"{pin}_fall"),
                                 ("rise_transition", f"{pin}_rise_slew"),
                                 ("fall_transition", f"{pin}_fall_slew"))}
    energies = {key: [[value * 1e12 for value in row] for row in grid(points, index_1, index_2, field)]
                for key, field in (("rise_power", f"{pin}_rise_energy"), ("fall_power", f"{pin}_fall_energy"))}
    return {"direction": "output", "function": function,
            "timing": [{"related_pin": related, "timing_type": timing_type, "timing_sense": sense,
                        "index_1": index_1, "index_2": index_2, **tables}],
            "internal_power": [{"related_pin": related, "index_1": index_1, "index_2": index_2, **energies}]}


# KINDS
@dataclasses.dataclass
class Kind:
    """What sets one kind of cell apart: its arcs and the runs and attributes of its own."""

    related: str                # input pair that every arc starts from
    timing_type: str
    senses: dict                # timing_sense of each output
    arc: Callable               # (slew, load) to the figures of one grid point
    runs: dict                  # further runs by name, each called without arguments
    pins: Callable = lambda found: {}
    cell: Callable = lambda found: {}


# TOGGLE
def toggle_arcs(context, slew, load):
    """Two rising clock edges, so every output rises once and falls once."""
    edge = ramp(slew)
    first = SETTLE
    points = [(0.0, 0.0), (first, 0.0), (first + edge, 1.0), (first + PHASE, 1.0),
              (first + PHASE + edge, 0.0), (first + 2 * PHASE, 0.0), (first + 2 * PHASE + edge, 1.0),
              (first + 3 * PHASE, 1.0)]
    name = f"arc_{slew * 1e12:g}ps_{load * 1e15:g}ff"
    return switching(context, name, context.description["clock"], points, [(first, 1), (first + 2 * PHASE, 1)],
                     load)


DECIDED = 0.05              # differential output that counts as a state


def end_state(context, name, points):
    """+1 or -1 for the state the outputs end in, compared with the state they start in, or 0."""
    vectors = [f"v({pin.lower()})" for pin in context.outputs]
    wave = context.run(name, context.deck(name, pair_sources(context, context.description["clock"], points),
                                          wave_control(points[-1][0], vectors), 0.0), vectors)
    true, complement = (wave[vector] for vector in vectors[:2])
    begin, end = true[0] - complement[0], true[-1] - complement[-1]
    if abs(begin) < DECIDED:
        raise CharacterisationError(f"{name}: the outputs start undecided")
    if abs(end) < DECIDED:
        return 0
    return 1 if (begin > 0) == (end > 0) else -1


def pulse_width(context, slew, high):
    """Least clock pulse, high or low, at 50 % points, after which the cell still toggles."""
    edge = ramp(slew)
    first = SETTLE

    def passes(width):
        if high:
            points = [(0.0, 0.0), (first, 0.0), (first + edge, 1.0), (first + width, 1.0),
                      (first + width + edge, 0.0), (first + 2 * PHASE, 0.0)]
        else:
            # One full toggle first, then a short low pulse before the edge that is judged.
            points = [(0.0, 0.0), (first, 0.0), (first + edge, 1.0), (first + PHASE, 1.0),
                      (first + PHASE + edge, 0.0), (first + PHASE + width, 0.0),
                      (first + PHASE + width + edge, 1.0), (first + 3 * PHASE, 1.0)]
        name = f"pulse_{'high' if high else 'low'}_{width * 1e12:.2f}ps"
        return end_state(context, name, points) == (-1 if high else 1)

    # The search wants the least passing width, so it bisects on the negated width. A pulse is
    # never narrower than its own two ramps.
    return -bench.highest_passing(lambda negative: passes(-negative), -PULSE_RANGE[1], -edge)


def leakage(context):
    """Static supply power in each clock and output state, from VCC."""
    clock = context.description["clock"]
    complement = context.description["pins"][clock].get("complement")
    low, high = context.level(clock)
    outputs = context.outputs
    states = []
    for clock_high in (False, True):
        for q_high in (False, True):
            level = {True: context.values["vdd"], False: context.values["vdd"] - context.description["swing"]}
            start = context.description["state_nets"]
            m_high = q_high if clock_high else not q_high
            nets = {start["true"]: level[q_high], start["complement"]: level[not q_high],
                    start["master"]: level[m_high], start["master_complement"]: level[not m_high]}
            sources = [f"v{clock.lower()} {clock.lower()} 0 {high if clock_high else low:.6f}"]
            if complement:
                sources.append(f"v{complement.lower()} {complement.lower()} 0 {low if clock_high else high:.6f}")
            name = f"static_{clock.lower()}{int(clock_high)}_{outputs[0].lower()}{int(q_high)}"
            vectors = ["i(vvcc)", *(f"v({pin.lower()})" for pin in outputs)]
            wave = context.run(name, context.deck(name, sources, wave_control(STATIC, vectors), 0.0, nets),
                               vectors)
            supply = -wave["i(vvcc)"]
            late, early = supply[-1], np.interp(STATIC * 0.7, wave["time"], supply)
            bench.settled(late, early, SETTLED_SHARE * late, f"{name}: the supply current")
            true, other = wave[vectors[1]][-1], wave[vectors[2]][-1]
            if (true > other) != q_high:
                raise CharacterisationError(f"{name}: the cell left the state it was set to")
            pins = {clock: clock_high, **({complement: not clock_high} if complement else {}),
                    outputs[0]: q_high, outputs[1]: not q_high}
            when = "&".join(pin if value else f"!{pin}" for pin, value in pins.items())
            states.append({"when": when, "value": late * context.values["vdd"] * 1e9})
    return states


def toggle(context, reference_slew):
    description = context.description
    clock = description["clock"]
    return Kind(related=clock, timing_type="rising_edge", senses=dict.fromkeys(context.outputs, "non_unate"),
                arc=lambda slew, load: toggle_arcs(context, slew, load),
                runs={"width_high": lambda: pulse_width(context, reference_slew, True),
                      "width_low": lambda: pulse_width(context, reference_slew, False),
                      "leakage": lambda: leakage(context)},
                pins=lambda found: {clock: {"clock": True, "min_pulse_width_high": found["width_high"] * 1e9,
                                            "min_pulse_width_low": found["width_low"] * 1e9}},
                cell=lambda found: {"ff": description["ff"]})


# BUFFER
def buffer_arcs(context, slew, load, senses):
    """A rising and then a falling input edge, each watched until a phase and a ramp after its 50 % point."""
    # The speed-up capacitors leave a tail of about 20 mV that settles over nanoseconds, so the swing
    # and the slew depend on where the window ends. It ends where signoff's re-simulation ends.
    edge = ramp(slew)
    window = PHASE + 1.5 * edge
    first, second = SETTLE, SETTLE + window
    points = [(0.0, 0.0), (first, 0.0), (first + edge, 1.0), (second, 1.0), (second + edge, 0.0),
              (second + window, 0.0)]
    name = f"arc_{slew * 1e12:g}ps_{load * 1e15:g}ff"
    return switching(context, name, context.description["input"], points, [(first, 1), (second, -1)], load,
                     window, senses)


def state_condition(levels):
    """Liberty's when of a static state, from {pin: high}."""
    return "&".join(pin if high else f"!{pin}" for pin, high in levels.items())


def output_state(value, levels):
    """1 or 0 for an output at or past its stated levels, None between them."""
    low, high = levels
    return 1 if value >= high else 0 if value <= low else None


def input_states(context, senses):
    """Static supply power from VCC with the input pair held either way."""
    pin = context.description["input"]
    complement = context.description["pins"][pin].get("complement")
    states = []
    for high in (True, False):
        levels = {pin: high, **({complement: not high} if complement else {})}
        sources = [f"v{each.lower()} {each.lower()} 0 {context.level(each)[int(level)]:.6f}"
                   for each, level in levels.items()]
        name = f"static_{pin.lower()}{int(high)}"
        vectors = ["i(vvcc)", *(f"v({output.lower()})" for output in context.outputs)]
        wave = context.run(name, context.deck(name, sources, wave_control(STATIC, vectors), 0.0), vectors)
        supply = -wave["i(vvcc)"]
        late, early = supply[-1], np.interp(STATIC * 0.7, wave["time"], supply)
        bench.settled(late, early, SETTLED_SHARE * late, f"{name}: the supply current")
        for output in context.outputs:
            wanted = int(high == (UNATE[senses[output]] > 0))
            value = wave[f"v({output.lower()})"][-1]
            if output_state(value, context.level(output)) != wanted:
                raise CharacterisationError(f"{name}: {output} is at {value:.4f} V, which is not {wanted} "
                                            f"by its levels")
        states.append({"when": state_condition(levels), "value": late * context.values["vdd"] * 1e9})
    return states


def buffer_senses(description):
    """timing_sense of each output of a buffer, from its function."""
    pin = description["input"]
    senses = {}
    for output, spec in description["pins"].items():
        if spec["direction"] != "output":
            continue
        senses[output] = {pin: "positive_unate", f"!{pin}": "negative_unate"}.get(spec.get("function"))
        if senses[output] is None:
            raise CharacterisationError(f"{description['cell']['name']}: the function of {output} is "
                                        f"{spec.get('function')!r}, and a buffer's is {pin} or !{pin}")
    return senses


def buffer(context, reference_slew):
    pin = context.description["input"]
    senses = buffer_senses(context.description)
    return Kind(related=pin, timing_type="combinational", senses=senses,
                arc=lambda slew, load: buffer_arcs(context, slew, load, senses),
                runs={"leakage": lambda: input_states(context, senses)})


KINDS = {"toggle": toggle, "buffer": buffer}


# CELL MODELS
def characterise(config, name, corner_name, folder, pool=bench.parallel):
    cell = config["cells"].get(name)
    if cell is None:
        raise CharacterisationError(f"{name} is not a cell of the configuration")
    corner = config["corners"].get(corner_name)
    if corner is None:
        raise CharacterisationError(f"no corner {corner_name}")
    description = describe(config["root"], cell)
    context = Context(config, description, corner, Path(folder) / name / corner_name)

    slews = [value * 1e-12 for value in description["transition_ps"]]
    loads = [value * 1e-15 for value in description["load_ff"]]
    reference_slew = slews[description["reference"][0]]
    kind = KINDS[description["kind"]](context, reference_slew)
    points = [(slew, load) for slew in slews for load in loads]
    calls = [lambda slew=slew, load=load: kind.arc(slew, load) for slew, load in points]
    calls.append(lambda: input_capacitance(context, kind.related, reference_slew))
    calls += list(kind.runs.values())
    results = pool(calls)
    arcs = {(slew * 1e9, load * 1e12): value for (slew, load), value in zip(points, results)}
    capacitance = results[len(points)]
    found = dict(zip(kind.runs, results[len(points) + 1:]))

    index_1 = [slew * 1e9 for slew in slews]
    index_2 = [load * 1e12 for load in loads]
    extras = kind.pins(found)
    pins = {}
    for pin, spec in description["pins"].items():
        if spec["direction"] == "output":
            pins[pin] = output_pin(arcs, index_1, index_2, pin, spec["function"], kind.related, kind.timing_type,
                                   kind.senses[pin])
            continue
        if pin not in capacitance:
            raise CharacterisationError(f"{name}: input {pin} is neither {kind.related} nor its complement")
        pins[pin] = {"direction": "input", "capacitance": capacitance[pin] * 1e12}
        if spec.get("complement"):
            pins[pin]["complementary"] = spec["complement"]
        pins[pin] |= extras.get(pin, {})
    area = json.loads(Path(config["root"], "build", "layout", f"{name}.json").read_text())["area_um2"]
    states = found["leakage"]
    return {"name": name, "area": area,
            "power_pins": {"VCC": "primary_power", "VEE": "primary_ground"},
            **kind.cell(found), "pins": pins,
            "leakage": states, "cell_leakage": sum(state["value"] for state in states) / len(states)}


def library(config, corner_name, cells):
    corner = config["corners"][corner_name]
    values = corner_values(corner)
    return {"name": f"jatrace_{corner_name}",
            "corner": {"name": corner_name, "process": corner.get("process", "tt"), "vdd": values["vdd"],
                       "temp": values["temp"], "params": {key: value for key, value in values.items()
                                                          if key not in ("vdd", "temp")}},
            "thresholds": dict(THRESHOLDS), "cells": cells}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="jatrace.characterise")
    parser.add_argument("corner")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--config", default="signoff/jatrace.toml")
    parser.add_argument("--out", default="build/lib")
    parser.add_argument("--runs", default="build/char")
    args = parser.parse_args(argv)
    try:
        config = read_config(args.config)
        cells = [characterise(config, name, args.corner, args.runs) for name in args.cells]
        model = library(config, args.corner, cells)
    except (BenchError, OSError, KeyError, ValueError) as error:
        print(f"characterisation failed: {error}", file=sys.stderr)
        return 1
    Path(args.out).mkdir(parents=True, exist_ok=True)
    path = Path(args.out, f"jatrace_{args.corner}.json")
    path.write_text(json.dumps(model, indent=1) + "\n")
    print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
