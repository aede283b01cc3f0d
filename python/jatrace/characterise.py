"""Characterisation of jatrace cells on the netlists that signoff extracts."""

import argparse
import ast
import dataclasses
import itertools
import json
import math
import operator
import os
import re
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
INDEX_POINTS = 5            # least points of each table index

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


# FUNCTIONS
FUNCTION_OPERATORS = [("|+", operator.or_), ("&*", operator.and_), ("^", operator.xor)]   # loosest first


def function_value(text, levels):
    """0 or 1 of a Liberty function at {pin: high}.

    Inversion (! before, ' after) binds first, then ^, then & and *, then | and +, as Liberty has
    it. A space as AND is not read.
    """
    tokens = re.findall(r"[A-Za-z_]\w*|\S", str(text))
    position = 0

    def fail(reason):
        raise CharacterisationError(f"function {text!r}: {reason}")

    def take():
        nonlocal position
        if position == len(tokens):
            fail("it ends early")
        position += 1
        return tokens[position - 1]

    def following():
        return tokens[position] if position < len(tokens) else None

    def operand():
        token = take()
        if token == "!":
            return 1 - operand()
        if token == "(":
            value = loosest(0)
            if take() != ")":
                fail("a parenthesis is not closed")
        elif token in ("0", "1"):
            value = int(token)
        elif re.fullmatch(r"[A-Za-z_]\w*", token):
            if token not in levels:
                fail(f"it names {token}, which is not among {', '.join(levels)}")
            value = int(bool(levels[token]))
        else:
            fail(f"{token!r} stands where a pin or a parenthesis belongs")
        while following() == "'":
            take()
            value = 1 - value
        return value

    def loosest(depth):
        if depth == len(FUNCTION_OPERATORS):
            return operand()
        symbols, combine = FUNCTION_OPERATORS[depth]
        value = loosest(depth + 1)
        while following() is not None and following() in symbols:
            take()
            value = combine(value, loosest(depth + 1))
        return value

    value = loosest(0)
    if position != len(tokens):
        fail(f"{tokens[position]!r} follows a whole expression")
    return value


# DESCRIPTIONS
KIND_KEYS = {"toggle": ("clock", "swing", "state_nets", "ff"), "buffer": ("input",),
             "gate": ("inputs", "side")}                                                # related pins first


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
        if len(index) < INDEX_POINTS or any(b <= a for a, b in zip(index, index[1:])) or index[0] <= 0:
            raise CharacterisationError(f"{path}: {key} must hold at least {INDEX_POINTS} rising positive values")
    for pin, spec in description["pins"].items():
        if spec.get("direction") not in ("input", "output"):
            raise CharacterisationError(f"{path}: pin {pin} has no direction")
        if spec["direction"] == "input" and pin not in cell.get("levels", {}):
            raise CharacterisationError(f"{cell['name']}: input {pin} has no levels in the signoff configuration")
        if spec["direction"] == "output" and not spec.get("function"):
            raise CharacterisationError(f"{path}: output {pin} has no function")
    if description["kind"] == "gate":
        check_gate(path, description)
    else:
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


def check_gate(path, description):
    """Refuse a gate whose inputs or side states do not fit its pins."""
    pins, inputs, side = description["pins"], description["inputs"], description["side"]
    if (not isinstance(inputs, list) or len(inputs) < 2 or len(set(inputs)) != len(inputs)
            or not all(isinstance(pin, str) for pin in inputs)):
        raise CharacterisationError(f"{path}: inputs must name two or more different pins")
    for pin in inputs:
        if pins.get(pin, {}).get("direction") != "input":
            raise CharacterisationError(f"{path}: {pin} is not an input pin")
    complements = {pins[pin].get("complement") for pin in inputs}
    loose = [pin for pin, spec in pins.items()
             if spec["direction"] == "input" and pin not in inputs and pin not in complements]
    if loose:
        raise CharacterisationError(f"{path}: input {' '.join(loose)} is neither in inputs nor the complement of one")
    if not isinstance(side, dict) or set(side) != set(inputs):
        raise CharacterisationError(f"{path}: side must give the side state of each of {', '.join(inputs)} "
                                    f"and of nothing else, and it gives {', '.join(side) or 'none'}")
    for pin in inputs:
        others = [other for other in inputs if other != pin]
        state = side[pin]
        if (not isinstance(state, dict) or set(state) != set(others)
                or not all(isinstance(level, bool) for level in state.values())):
            raise CharacterisationError(f"{path}: the side state of {pin} must set each of {', '.join(others)} "
                                        f"to true or false, and it is {state}")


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
SUPPLIES = {"VCC": "{vdd}", "VEE": "0", "VDD": "{vddl}", "VSS": "0"}
RAILS = {"VCC": ("VEE", "vdd"), "VDD": ("VSS", "vddl")}     # supply: its ground and its corner value


def rails(cell):
    """(supply, ground) of a cell: VCC and VEE for the bipolar cells, VDD and VSS for the CMOS ones."""
    ports = cell["ports"].split()
    found = [supply for supply in RAILS if supply in ports]
    if len(found) != 1:
        raise CharacterisationError(f"{cell['name']}: the ports name {' and '.join(found) or 'no supply'}, "
                                    f"not one of {', '.join(RAILS)}")
    supply = found[0]
    if RAILS[supply][0] not in ports:
        raise CharacterisationError(f"{cell['name']}: {supply} comes without {RAILS[supply][0]}")
    return supply, RAILS[supply][0]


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
        self.supply, self.ground = rails(self.cell)
        self.supply_current = f"i(v{self.supply.lower()})"
        self.supply_volts = self.values[RAILS[self.supply][1]]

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


def measure(wave, related, levels, starts, outputs, vdd, window=PHASE, senses=None, supply_current="i(vvcc)"):
    """Delays, slews and energies of every output edge in a run.

    starts holds the start of each input ramp with its direction (1 rising, -1 falling), and each
    edge is watched for the window from there. With senses, every output must move the way its
    timing_sense says.
    """
    time = wave["time"]
    low, high = levels
    supply = -wave[supply_current]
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


def switching(context, name, related, points, starts, load, window=PHASE, senses=None, held=()):
    """One arc run: the related pair driven through points, the held sources beside it, all outputs loaded alike."""
    vectors = [f"v({related.lower()})", *(f"v({pin.lower()})" for pin in context.outputs), context.supply_current]
    wave = context.run(name, context.deck(name, [*pair_sources(context, related, points), *held],
                                          wave_control(points[-1][0], vectors), load), vectors)
    try:
        return measure(wave, related, context.level(related), starts, context.outputs, context.supply_volts,
                       window, senses, context.supply_current)
    except CharacterisationError as error:
        raise CharacterisationError(f"{name}: {error}") from None


def input_capacitance(context, pin, slew, held=()):
    """Charge over swing of an input and its complement, which moves the other way."""
    edge = ramp(slew)
    first = SETTLE
    points = [(0.0, 0.0), (first, 0.0), (first + edge, 1.0), (first + PHASE, 1.0),
              (first + PHASE + edge, 0.0), (first + 2 * PHASE, 0.0)]
    complement = context.description["pins"][pin].get("complement")
    pins = [pin, *([complement] if complement else [])]
    vectors = [f"i(v{name.lower()})" for name in pins]
    name = f"capacitance_{pin.lower()}_{slew * 1e12:g}ps"
    wave = context.run(name, context.deck(name, [*pair_sources(context, pin, points), *held],
                                          wave_control(points[-1][0], vectors), 0.0), vectors)
    result = {}
    for each in pins:
        low, high = context.level(each)
        swing = high - low
        charges = [abs(charge(wave["time"], wave[f"i(v{each.lower()})"], start, start + PHASE / 2))
                   for start in (first, first + PHASE)]
        result[each] = sum(charges) / len(charges) / swing
    return result


def output_pin(arcs, index_1, index_2, pin, function, timing_type, senses):
    """Liberty model of an output with an arc and its internal power from each related input.

    arcs holds the grid points of each related input, and senses its timing_sense.
    """
    model = {"direction": "output", "function": function, "timing": [], "internal_power": []}
    for related, points in arcs.items():
        tables = {key: [[value * 1e9 for value in row] for row in grid(points, index_1, index_2, field)]
                  for key, field in (("cell_rise", f"{pin}_rise"), ("cell_fall", f"{pin}_fall"),
                                     ("rise_transition", f"{pin}_rise_slew"),
                                     ("fall_transition", f"{pin}_fall_slew"))}
        energies = {key: [[value * 1e12 for value in row] for row in grid(points, index_1, index_2, field)]
                    for key, field in (("rise_power", f"{pin}_rise_energy"), ("fall_power", f"{pin}_fall_energy"))}
        model["timing"].append({"related_pin": related, "timing_type": timing_type, "timing_sense": senses[related],
                                "index_1": index_1, "index_2": index_2, **tables})
        model["internal_power"].append({"related_pin": related, "index_1": index_1, "index_2": index_2, **energies})
    return model


# KINDS
@dataclasses.dataclass
class Kind:
    """What sets one kind of cell apart: its arcs and the runs and attributes of its own."""

    related: list               # inputs that arcs start from, each with its complement
    timing_type: str
    senses: dict                # timing_sense of each output, by related input
    arc: Callable               # (related, slew, load) to the figures of one grid point
    runs: dict                  # further runs by name, each called without arguments
    held: Callable = lambda related: []     # sources of the other inputs while related switches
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
            vectors = [context.supply_current, *(f"v({pin.lower()})" for pin in outputs)]
            wave = context.run(name, context.deck(name, sources, wave_control(STATIC, vectors), 0.0, nets),
                               vectors)
            supply = -wave[context.supply_current]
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
    return Kind(related=[clock], timing_type="rising_edge",
                senses={output: {clock: "non_unate"} for output in context.outputs},
                arc=lambda related, slew, load: toggle_arcs(context, slew, load),
                runs={"width_high": lambda: pulse_width(context, reference_slew, True),
                      "width_low": lambda: pulse_width(context, reference_slew, False),
                      "leakage": lambda: leakage(context)},
                pins=lambda found: {clock: {"clock": True, "min_pulse_width_high": found["width_high"] * 1e9,
                                            "min_pulse_width_low": found["width_low"] * 1e9}},
                cell=lambda found: {"ff": description["ff"]})


# COMBINATIONAL CELLS
def combinational_arcs(context, related, slew, load, senses, held=()):
    """A rising and then a falling input edge, each watched until a phase and a ramp after its 50 % point."""
    # The speed-up capacitors leave a tail of about 20 mV that settles over nanoseconds, so the swing
    # and the slew depend on where the window ends. It ends where signoff's re-simulation ends.
    edge = ramp(slew)
    window = PHASE + 1.5 * edge
    first, second = SETTLE, SETTLE + window
    points = [(0.0, 0.0), (first, 0.0), (first + edge, 1.0), (second, 1.0), (second + edge, 0.0),
              (second + window, 0.0)]
    name = f"arc_{related.lower()}_{slew * 1e12:g}ps_{load * 1e15:g}ff"
    return switching(context, name, related, points, [(first, 1), (second, -1)], load, window, senses, held)


def state_condition(levels):
    """Liberty's when of a static state, from {pin: high}."""
    return "&".join(pin if high else f"!{pin}" for pin, high in levels.items())


def output_state(value, levels):
    """1 or 0 for an output at or past its stated levels, None between them."""
    low, high = levels
    return 1 if value >= high else 0 if value <= low else None


def with_complements(context, state):
    """{pin: high} of the inputs in state and of their complements, which are held the other way."""
    levels = {}
    for pin, high in state.items():
        levels[pin] = high
        complement = context.description["pins"][pin].get("complement")
        if complement:
            levels[complement] = not high
    return levels


def held_sources(context, levels):
    return [f"v{pin.lower()} {pin.lower()} 0 {context.level(pin)[int(high)]:.6f}" for pin, high in levels.items()]


def input_states(context, states):
    """Static supply power in each input state, {pin: high} of the inputs that functions name.

    Each run must leave every output beyond its levels on the side that its function gives.
    """
    results = []
    for state in states:
        levels = with_complements(context, state)
        name = "static_" + "_".join(f"{pin.lower()}{int(high)}" for pin, high in state.items())
        vectors = [context.supply_current, *(f"v({output.lower()})" for output in context.outputs)]
        wave = context.run(name, context.deck(name, held_sources(context, levels), wave_control(STATIC, vectors), 0.0),
                           vectors)
        supply = -wave[context.supply_current]
        late, early = supply[-1], np.interp(STATIC * 0.7, wave["time"], supply)
        bench.settled(late, early, SETTLED_SHARE * late, f"{name}: the supply current")
        for output in context.outputs:
            wanted = function_value(context.description["pins"][output]["function"], state)
            value = wave[f"v({output.lower()})"][-1]
            if output_state(value, context.level(output)) != wanted:
                raise CharacterisationError(f"{name}: {output} is at {value:.4f} V, which is not {wanted} "
                                            f"by its levels")
        results.append({"when": state_condition(levels), "value": late * context.supply_volts * 1e9})
    return results


# BUFFER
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
    return Kind(related=[pin], timing_type="combinational",
                senses={output: {pin: sense} for output, sense in senses.items()},
                arc=lambda related, slew, load: combinational_arcs(context, related, slew, load, senses),
                runs={"leakage": lambda: input_states(context, [{pin: True}, {pin: False}])})


# GATE
def gate_senses(description):
    """{input: {output: timing_sense}} of a gate, from the functions, with each side state checked.

    Under its side state every output must follow the input, and no other side state may make it
    follow, because the arcs carry no when and are timed in that one state.
    """
    inputs, side = description["inputs"], description["side"]
    name = description["cell"]["name"]
    senses = {pin: {} for pin in inputs}
    for output, spec in description["pins"].items():
        if spec["direction"] != "output":
            continue
        function = spec["function"]
        for pin in inputs:
            others = [other for other in inputs if other != pin]
            following = []
            for levels in itertools.product((False, True), repeat=len(others)):
                state = dict(zip(others, levels))
                low, high = (function_value(function, state | {pin: level}) for level in (False, True))
                if low != high:
                    following.append((state, high))
            if side[pin] not in [state for state, _ in following]:
                raise CharacterisationError(f"{name}: {output} = {function} does not follow {pin} when "
                                            f"{state_condition(side[pin])}")
            if len(following) > 1:
                extra = next(state for state, _ in following if state != side[pin])
                raise CharacterisationError(f"{name}: {output} = {function} also follows {pin} when "
                                            f"{state_condition(extra)}, and a gate's arcs are timed in one side state")
            senses[pin][output] = "positive_unate" if following[0][1] else "negative_unate"
    return senses


def gate_states(inputs):
    """Every input low, then each input high alone."""
    return [dict.fromkeys(inputs, False), *({other: other == pin for other in inputs} for pin in inputs)]


def gate(context, reference_slew):
    description = context.description
    inputs = description["inputs"]
    senses = gate_senses(description)

    def held(related):
        return held_sources(context, with_complements(context, description["side"][related]))

    return Kind(related=inputs, timing_type="combinational",
                senses={output: {pin: senses[pin][output] for pin in inputs} for output in context.outputs},
                arc=lambda related, slew, load: combinational_arcs(context, related, slew, load, senses[related],
                                                                   held(related)),
                runs={"leakage": lambda: input_states(context, gate_states(inputs))},
                held=held)


KINDS = {"toggle": toggle, "buffer": buffer, "gate": gate}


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
    points = [(related, slew, load) for related in kind.related for slew in slews for load in loads]
    calls = [lambda related=related, slew=slew, load=load: kind.arc(related, slew, load)
             for related, slew, load in points]
    calls += [lambda related=related: input_capacitance(context, related, reference_slew, kind.held(related))
              for related in kind.related]
    calls += list(kind.runs.values())
    results = pool(calls)
    arcs = {related: {} for related in kind.related}
    for (related, slew, load), value in zip(points, results):
        arcs[related][slew * 1e9, load * 1e12] = value
    capacitance = {}
    for measured in results[len(points):len(points) + len(kind.related)]:
        capacitance |= measured
    found = dict(zip(kind.runs, results[len(points) + len(kind.related):]))

    index_1 = [slew * 1e9 for slew in slews]
    index_2 = [load * 1e12 for load in loads]
    extras = kind.pins(found)
    pins = {}
    for pin, spec in description["pins"].items():
        if spec["direction"] == "output":
            pins[pin] = output_pin(arcs, index_1, index_2, pin, spec["function"], kind.timing_type, kind.senses[pin])
            continue
        if pin not in capacitance:
            raise CharacterisationError(f"{name}: input {pin} is neither one of {', '.join(kind.related)} "
                                        f"nor a complement")
        pins[pin] = {"direction": "input", "capacitance": capacitance[pin] * 1e12}
        if spec.get("complement"):
            pins[pin]["complementary"] = spec["complement"]
        pins[pin] |= extras.get(pin, {})
    area = json.loads(Path(config["root"], "build", "layout", f"{name}.json").read_text())["area_um2"]
    states = found["leakage"]
    return {"name": name, "area": area,
            "power_pins": {context.supply: "primary_power", context.ground: "primary_ground"},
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
