"""Liberty library of one corner, written from the characteriser's data model."""

import argparse
import decimal
import json
import math
import os
import re
import sys

DIRECTIONS = {"input", "output", "inout"}
PG_TYPES = {"primary_power", "primary_ground"}
DELAY_TYPES = {"combinational", "rising_edge", "falling_edge"}
SENSES = {"positive_unate", "negative_unate", "non_unate"}
ARC_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
POWER_TABLES = ("rise_power", "fall_power")
CELL_KEYS = {"name", "area", "power_pins", "ff", "pins", "leakage", "cell_leakage"}
PIN_KEYS = {"direction", "clock", "complementary", "capacitance", "min_pulse_width_high", "min_pulse_width_low",
            "function", "timing", "internal_power"}
ARC_KEYS = {"related_pin", "timing_type", "timing_sense", "index_1", "index_2", *ARC_TABLES}
POWER_KEYS = {"related_pin", "index_1", "index_2", *POWER_TABLES}
EXPRESSION = re.compile(r"[A-Za-z_][A-Za-z0-9_]*|[01!&|^()' *+]")
NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")


class LibertyError(ValueError):
    pass


# CHECKED READS
def _need(mapping, key, where):
    if not isinstance(mapping, dict):
        raise LibertyError(f"{where}: expected a mapping, found {type(mapping).__name__}")
    if key not in mapping:
        raise LibertyError(f"{where}: {key} is missing")
    return mapping[key]


def _known(mapping, keys, where):
    """Refuse keys that the writer would otherwise drop without a word."""
    if not isinstance(mapping, dict):
        raise LibertyError(f"{where}: expected a mapping, found {type(mapping).__name__}")
    unknown = sorted(set(mapping) - keys)
    if unknown:
        raise LibertyError(f"{where}: unknown {', '.join(map(str, unknown))}")


def _name(value, where):
    if not isinstance(value, str) or not NAME.fullmatch(value):
        raise LibertyError(f"{where}: {value!r} is not a name")
    return value


def _choice(value, choices, where):
    if not isinstance(value, str) or value not in choices:
        raise LibertyError(f"{where}: {value!r} is not one of {', '.join(sorted(choices))}")
    return value


def _number(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise LibertyError(f"{where}: {value!r} is not a number")
    if not math.isfinite(value):
        raise LibertyError(f"{where}: {value!r} is not finite")
    return float(value)


def _index(values, where):
    if not isinstance(values, list) or not values:
        raise LibertyError(f"{where}: the index is empty or not a list")
    numbers = [_number(value, f"{where}[{position}]") for position, value in enumerate(values)]
    if any(later <= earlier for earlier, later in zip(numbers, numbers[1:])):
        raise LibertyError(f"{where}: the index {numbers} does not rise strictly")
    return numbers


def _table(values, rows, columns, where):
    if not isinstance(values, list) or len(values) != rows:
        raise LibertyError(f"{where}: expected a list of {rows} rows, one for each index_1 point")
    table = []
    for row, line in enumerate(values):
        if not isinstance(line, list) or len(line) != columns:
            raise LibertyError(f"{where}: row {row} does not have the {columns} columns of index_2")
        table.append([_number(value, f"{where}[{row}][{column}]") for column, value in enumerate(line)])
    return table


def _expression(text, names, where):
    if not isinstance(text, str) or not text.strip():
        raise LibertyError(f"{where}: {text!r} is not an expression")
    tokens = EXPRESSION.findall(text)
    if "".join(tokens) != text:
        raise LibertyError(f"{where}: {text!r} holds characters that Liberty does not allow")
    unknown = sorted({token for token in tokens if NAME.fullmatch(token)} - set(names))
    if unknown:
        raise LibertyError(f"{where}: {text!r} names {', '.join(unknown)}, which the cell does not have")
    return text


# NUMBER TEXT
def number(value):
    """Six significant digits, never in exponent form."""
    text = format(decimal.Decimal(f"{value:.6g}"), "f")
    if "." in text:
        text = text.rstrip("0").rstrip(".")
    return "0" if text in ("", "-0") else text


def _row(values):
    return '"' + ", ".join(number(value) for value in values) + '"'


# MODEL CHECK
def _tables(group, names, where):
    index_1 = _index(_need(group, "index_1", where), f"{where}.index_1")
    index_2 = _index(_need(group, "index_2", where), f"{where}.index_2")
    tables = {}
    for name in names:
        tables[name] = _table(_need(group, name, where), len(index_1), len(index_2), f"{where}.{name}")
    return index_1, index_2, tables


def _check_cell(cell):
    where = f"cell {_name(_need(cell, 'name', 'cell'), 'cell')}"
    _known(cell, CELL_KEYS, where)
    checked = {"name": cell["name"], "area": _number(_need(cell, "area", where), f"{where}.area")}

    power_pins = _need(cell, "power_pins", where)
    if not isinstance(power_pins, dict) or not power_pins:
        raise LibertyError(f"{where}: power_pins is empty")
    for pin, kind in power_pins.items():
        _choice(kind, PG_TYPES, f"{where} power pin {_name(pin, where)}")
    rails = {}
    for kind in PG_TYPES:
        found = [pin for pin, pin_kind in power_pins.items() if pin_kind == kind]
        if len(found) != 1:
            raise LibertyError(f"{where}: expected one {kind} pin, found {found}")
        rails[kind] = found[0]
    checked["power_pins"] = dict(power_pins)
    checked["power"], checked["ground"] = rails["primary_power"], rails["primary_ground"]

    pins = _need(cell, "pins", where)
    if not isinstance(pins, dict) or not pins:
        raise LibertyError(f"{where}: the cell has no signal pins")
    states = []
    ff = cell.get("ff")
    if ff is not None:
        _known(ff, {"state", "state_n", "clocked_on", "next_state"}, f"{where}.ff")
        states = [_name(_need(ff, key, f"{where}.ff"), f"{where}.ff.{key}") for key in ("state", "state_n")]
        checked["ff"] = {"state": states[0], "state_n": states[1],
                         "clocked_on": _expression(_need(ff, "clocked_on", f"{where}.ff"), pins,
                                                   f"{where}.ff.clocked_on"),
                         "next_state": _expression(_need(ff, "next_state", f"{where}.ff"), [*pins, *states],
                                                   f"{where}.ff.next_state")}

    inputs = {name for name, pin in pins.items() if isinstance(pin, dict) and pin.get("direction") != "output"}
    checked["pins"] = {}
    for pin_name, pin in pins.items():
        at = f"{where} pin {_name(pin_name, where)}"
        _known(pin, PIN_KEYS, at)
        direction = _choice(_need(pin, "direction", at), DIRECTIONS, f"{at}.direction")
        entry = {"direction": direction}
        if pin.get("clock", False) is not False:
            if pin["clock"] is not True:
                raise LibertyError(f"{at}: clock is {pin['clock']!r}")
            entry["clock"] = True
        if "complementary" in pin:
            entry["complementary"] = _choice(pin["complementary"], set(pins) - {pin_name}, f"{at}.complementary")
        for key in ("capacitance", "min_pulse_width_high", "min_pulse_width_low"):
            if key in pin:
                entry[key] = _number(pin[key], f"{at}.{key}")
        if direction != "output" and "capacitance" not in entry:
            raise LibertyError(f"{at}: an input has no capacitance")
        if "function" in pin:
            entry["function"] = _expression(pin["function"], [*pins, *states], f"{at}.function")

        entry["timing"] = []
        for position, arc in enumerate(pin.get("timing", [])):
            arc_at = f"{at} timing {position}"
            _known(arc, ARC_KEYS, arc_at)
            related = _choice(_need(arc, "related_pin", arc_at), inputs, f"{arc_at}.related_pin")
            kind = _choice(_need(arc, "timing_type", arc_at), DELAY_TYPES, f"{arc_at}.timing_type")
            sense = _choice(_need(arc, "timing_sense", arc_at), SENSES, f"{arc_at}.timing_sense")
            index_1, index_2, tables = _tables(arc, ARC_TABLES, arc_at)
            if any((earlier["related_pin"], earlier["timing_type"]) == (related, kind) for earlier in entry["timing"]):
                raise LibertyError(f"{arc_at}: a second {kind} arc from {related}, and arcs carry no when here")
            entry["timing"].append({"related_pin": related, "timing_type": kind, "timing_sense": sense,
                                    "index_1": index_1, "index_2": index_2, **tables})

        entry["internal_power"] = []
        for position, group in enumerate(pin.get("internal_power", [])):
            group_at = f"{at} internal_power {position}"
            _known(group, POWER_KEYS, group_at)
            related = _choice(_need(group, "related_pin", group_at), set(pins), f"{group_at}.related_pin")
            index_1, index_2, tables = _tables(group, POWER_TABLES, group_at)
            if any(earlier["related_pin"] == related for earlier in entry["internal_power"]):
                raise LibertyError(f"{group_at}: a second internal_power group from {related}")
            entry["internal_power"].append({"related_pin": related, "index_1": index_1, "index_2": index_2,
                                            **tables})

        if direction == "output" and "function" in entry:
            if not entry["timing"]:
                raise LibertyError(f"{at}: an output with a function has no timing arc")
            arcs = {arc["related_pin"] for arc in entry["timing"]}
            powered = {group["related_pin"] for group in entry["internal_power"]}
            if arcs - powered:
                raise LibertyError(f"{at}: no internal_power for the arcs from {', '.join(sorted(arcs - powered))}")
        checked["pins"][pin_name] = entry

    leakage = _need(cell, "leakage", where)
    if not isinstance(leakage, list) or not leakage:
        raise LibertyError(f"{where}: leakage has no states")
    checked["leakage"] = []
    for position, state in enumerate(leakage):
        state_at = f"{where} leakage {position}"
        _known(state, {"when", "value"}, state_at)
        checked["leakage"].append({"when": _expression(_need(state, "when", state_at), pins, f"{state_at}.when"),
                                   "value": _number(_need(state, "value", state_at), f"{state_at}.value")})
    checked["cell_leakage"] = _number(_need(cell, "cell_leakage", where), f"{where}.cell_leakage")
    return checked


def check(library):
    """The model with every value checked, or LibertyError naming the first fault."""
    name = _name(_need(library, "name", "library"), "library.name")
    corner = _need(library, "corner", "library")
    params = _need(corner, "params", "corner")
    checked = {
        "name": name,
        "corner": {"name": _name(_need(corner, "name", "corner"), "corner.name"),
                   "vdd": _number(_need(corner, "vdd", "corner"), "corner.vdd"),
                   "temp": _number(_need(corner, "temp", "corner"), "corner.temp"),
                   "vddl": _number(_need(params, "vddl", "corner.params"), "corner.params.vddl")},
        "thresholds": {key: _number(_need(_need(library, "thresholds", "library"), key, "thresholds"),
                                    f"thresholds.{key}")
                       for key in ("input", "output", "slew_lower", "slew_upper")},
    }
    cells = _need(library, "cells", "library")
    if not isinstance(cells, list) or not cells:
        raise LibertyError("library: no cells")
    checked["cells"] = [_check_cell(cell) for cell in cells]
    names = [cell["name"] for cell in checked["cells"]]
    if len(set(names)) != len(names):
        raise LibertyError(f"library: a cell name is repeated in {names}")
    voltages = {"VCC", "VEE", "VDD", "VSS"}
    for cell in checked["cells"]:
        for pin in cell["power_pins"]:
            if pin not in voltages:
                raise LibertyError(f"cell {cell['name']}: power pin {pin} has no voltage_map entry")
    return checked


# TEXT
class _Text:
    def __init__(self):
        self.lines = []
        self.depth = 0

    def line(self, text):
        self.lines.append("  " * self.depth + text)

    def open(self, text):
        self.line(text + " {")
        self.depth += 1

    def close(self):
        self.depth -= 1
        self.line("}")


def _template_key(kind, group):
    return (kind, tuple(map(number, group["index_1"])), tuple(map(number, group["index_2"])))


def _templates(cells):
    """{(kind, index_1, index_2): name} for every distinct index pair, named by its size."""
    names, sizes = {}, {}
    for cell in cells:
        for pin in cell["pins"].values():
            for kind, groups in (("delay", pin["timing"]), ("power", pin["internal_power"])):
                for group in groups:
                    key = _template_key(kind, group)
                    if key in names:
                        continue
                    size = f"{kind}_template_{len(key[1])}x{len(key[2])}"
                    sizes[size] = sizes.get(size, 0) + 1
                    names[key] = size if sizes[size] == 1 else f"{size}_{sizes[size]}"
    return names


def _lookup(text, name, template, group):
    text.open(f"{name} ({template})")
    text.line(f"index_1 ({_row(group['index_1'])}) ;")
    text.line(f"index_2 ({_row(group['index_2'])}) ;")
    rows = group[name]
    if len(rows) == 1:
        text.line(f"values ({_row(rows[0])}) ;")
    else:
        text.line(f"values ({_row(rows[0])}, \\")
        for row in rows[1:-1]:
            text.line(f"        {_row(row)}, \\")
        text.line(f"        {_row(rows[-1])}) ;")
    text.close()


def write(library):
    """Liberty text of the library. Raises LibertyError on any missing or malformed value."""
    model = check(library)
    corner = model["corner"]
    text = _Text()
    text.line(f"/* Generated by python/jatrace/liberty.py from the characterisation model of corner "
              f"{corner['name']}. */")
    text.open(f"library ({model['name']})")

    # UNITS AND CONDITIONS
    text.line("delay_model : table_lookup ;")
    text.line('time_unit : "1ns" ;')
    text.line('voltage_unit : "1V" ;')
    text.line('current_unit : "1uA" ;')
    text.line('pulling_resistance_unit : "1kohm" ;')
    text.line('leakage_power_unit : "1nW" ;')
    text.line("capacitive_load_unit (1, pf) ;")
    text.line("nom_process : 1 ;")
    text.line(f"nom_voltage : {number(corner['vdd'])} ;")
    text.line(f"nom_temperature : {number(corner['temp'])} ;")
    text.open(f"operating_conditions ({corner['name']})")
    text.line("process : 1 ;")
    text.line(f"voltage : {number(corner['vdd'])} ;")
    text.line(f"temperature : {number(corner['temp'])} ;")
    text.close()
    text.line(f"default_operating_conditions : {corner['name']} ;")
    text.line(f"voltage_map (VCC, {number(corner['vdd'])}) ;")
    text.line("voltage_map (VEE, 0) ;")
    text.line(f"voltage_map (VDD, {number(corner['vddl'])}) ;")
    text.line("voltage_map (VSS, 0) ;")

    # THRESHOLDS
    thresholds = model["thresholds"]
    for edge in ("rise", "fall"):
        text.line(f"input_threshold_pct_{edge} : {number(thresholds['input'])} ;")
        text.line(f"output_threshold_pct_{edge} : {number(thresholds['output'])} ;")
        text.line(f"slew_lower_threshold_pct_{edge} : {number(thresholds['slew_lower'])} ;")
        text.line(f"slew_upper_threshold_pct_{edge} : {number(thresholds['slew_upper'])} ;")
    text.line("slew_derate_from_library : 1 ;")

    # TEMPLATES
    templates = _templates(model["cells"])
    for (kind, index_1, index_2), name in templates.items():
        if kind == "delay":
            text.open(f"lu_table_template ({name})")
            text.line("variable_1 : input_net_transition ;")
        else:
            text.open(f"power_lut_template ({name})")
            text.line("variable_1 : input_transition_time ;")
        text.line("variable_2 : total_output_net_capacitance ;")
        text.line(f'index_1 ("{", ".join(index_1)}") ;')
        text.line(f'index_2 ("{", ".join(index_2)}") ;')
        text.close()

    for cell in model["cells"]:
        _write_cell(text, cell, templates)

    text.close()
    return "\n".join(text.lines) + "\n"


def _write_cell(text, cell, templates):
    text.open(f"cell ({cell['name']})")
    text.line(f"area : {number(cell['area'])} ;")
    for pin, kind in cell["power_pins"].items():
        text.open(f"pg_pin ({pin})")
        text.line(f"voltage_name : {pin} ;")
        text.line(f"pg_type : {kind} ;")
        text.close()

    ff = cell.get("ff")
    if ff:
        text.open(f"ff ({ff['state']}, {ff['state_n']})")
        text.line(f'clocked_on : "{ff["clocked_on"]}" ;')
        text.line(f'next_state : "{ff["next_state"]}" ;')
        text.close()

    # PINS
    for name, pin in cell["pins"].items():
        text.open(f"pin ({name})")
        text.line(f"direction : {pin['direction']} ;")
        text.line(f"related_power_pin : {cell['power']} ;")
        text.line(f"related_ground_pin : {cell['ground']} ;")
        if pin.get("clock"):
            text.line("clock : true ;")
        if "complementary" in pin:
            text.line(f'complementary_pin : "{pin["complementary"]}" ;')
        for key in ("capacitance", "min_pulse_width_high", "min_pulse_width_low"):
            if key in pin:
                text.line(f"{key} : {number(pin[key])} ;")
        if "function" in pin:
            text.line(f'function : "{pin["function"]}" ;')
        for arc in pin["timing"]:
            text.open("timing ()")
            text.line(f'related_pin : "{arc["related_pin"]}" ;')
            text.line(f"timing_type : {arc['timing_type']} ;")
            text.line(f"timing_sense : {arc['timing_sense']} ;")
            for table in ARC_TABLES:
                _lookup(text, table, templates[_template_key("delay", arc)], arc)
            text.close()
        for group in pin["internal_power"]:
            text.open("internal_power ()")
            text.line(f'related_pin : "{group["related_pin"]}" ;')
            text.line(f"related_pg_pin : {cell['power']} ;")
            for table in POWER_TABLES:
                _lookup(text, table, templates[_template_key("power", group)], group)
            text.close()
        text.close()

    # LEAKAGE
    for state in cell["leakage"]:
        text.open("leakage_power ()")
        text.line(f'when : "{state["when"]}" ;')
        text.line(f"related_pg_pin : {cell['power']} ;")
        text.line(f"value : {number(state['value'])} ;")
        text.close()
    text.line(f"cell_leakage_power : {number(cell['cell_leakage'])} ;")
    text.close()


def main(argv=None):
    parser = argparse.ArgumentParser(prog="jatrace.liberty",
                                     description="Write the Liberty library of one corner from its model.")
    parser.add_argument("model", help="characterisation model (JSON)")
    parser.add_argument("output", help="Liberty file to write")
    args = parser.parse_args(argv)
    try:
        with open(args.model) as handle:
            library = json.load(handle)
        text = write(library)
    except (OSError, json.JSONDecodeError, LibertyError) as error:
        print(f"jatrace.liberty: {error}", file=sys.stderr)
        return 1
    os.makedirs(os.path.dirname(args.output) or ".", exist_ok=True)
    with open(args.output, "w") as handle:
        handle.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
