from dataclasses import dataclass
from pathlib import Path

import sympy
from lark.exceptions import LarkError
from liberty.boolean_functions import parse_boolean_function
from liberty.parser import ExceptionWithLineNum, parse_liberty
from liberty.types import EscapedString
from sympy.logic import boolalg

from trpass.char.power import states
from trpass.char.runner import CharError, corner
from trpass.netlist import NetlistError, evaluate_function

TYP = corner("typ").library + ".lib"
SLOW = corner("slow").library + ".lib"

UNITS = {"time_unit": "1ns", "leakage_power_unit": "1pW", "voltage_unit": "1V"}
LOAD_UNIT = (1.0, "pf")
SLEW_AXES = ("input_net_transition", "input_transition_time")
LOAD_AXES = ("total_output_net_capacitance",)
TEMPLATES = ("lu_table_template", "power_lut_template")
POINT = 1               # second slew and second load of every table


class LibertyError(Exception):
    pass


# READING
class Library:
    def __init__(self, path):
        self.path = Path(path)
        self.group = _parse(self.path)
        self.name = str(self.group.args[0]) if self.group.args else ""
        _check_units(self)
        self.templates = {str(group.args[0]): group for kind in TEMPLATES
                          for group in self.group.get_groups(kind) if group.args}

    def cell_names(self):
        return [str(group.args[0]) for group in self.group.get_groups("cell") if group.args]

    def cell(self, name):
        found = [group for group in self.group.get_groups("cell") if group.args and str(group.args[0]) == name]
        if not found:
            known = ", ".join(self.cell_names()) or "none"
            raise LibertyError(f"{self.path}: no cell {name} (cells: {known})")
        if len(found) > 1:
            raise LibertyError(f"{self.path}: cell {name} appears {len(found)} times")
        return found[0]


def _parse(path):
    if not path.is_file():
        raise LibertyError(f"{path}: no such Liberty file")
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise LibertyError(f"{path}: cannot read it ({error})") from None

    # liberty-parser counts lines from 0
    try:
        group = parse_liberty(text)
    except ExceptionWithLineNum as error:
        raise LibertyError(f"{path}:{error.line_num + 1}: liberty-parser cannot read the file "
                           f"({error.e!r})") from None
    except Exception as error:
        raise LibertyError(f"{path}: liberty-parser cannot read the file ({error})") from None
    if group.group_name != "library":
        raise LibertyError(f"{path}: the top group is {group.group_name}, not library")
    return group


def _check_units(library):
    where = str(library.path)
    for key, unit in UNITS.items():
        found = attribute(library.group, key, where)
        if found != unit:
            raise LibertyError(f"{where}: {key} is {found!r}, the views read {unit!r}")
    found = library.group.get_attributes("capacitive_load_unit")
    try:
        (scale, unit), = found
        load_unit = (float(scale), str(unit).lower())
    except (TypeError, ValueError):
        load_unit = None
    if load_unit != LOAD_UNIT:
        raise LibertyError(f"{where}: capacitive_load_unit is {found!r}, the views read (1,pf)")


def attribute(group, key, where, required=False):
    values = group.get_attributes(key)
    if not values:
        if required:
            raise LibertyError(f"{where}: no {key}")
        return None
    if len(values) > 1:
        raise LibertyError(f"{where}: {key} is given {len(values)} times")
    value = values[0]
    return value.value if isinstance(value, EscapedString) else value


def number(group, key, where, required=True):
    value = attribute(group, key, where, required)
    if value is None:
        return None
    try:
        return float(value)
    except (TypeError, ValueError):
        raise LibertyError(f"{where}: {key} is not a number: {value!r}") from None


def subgroup(group, kind, where, name=None):
    found = [g for g in group.get_groups(kind) if name is None or (g.args and str(g.args[0]) == name)]
    label = f"{kind} {name}" if name else kind
    if not found:
        raise LibertyError(f"{where}: no {label}")
    if len(found) > 1:
        raise LibertyError(f"{where}: {label} appears {len(found)} times")
    return found[0]


# TABLES
@dataclass
class Table:
    slews: list
    loads: list
    values: list        # one row per slew

    @property
    def point(self):
        return self.slews[POINT], self.loads[POINT]

    @property
    def at_point(self):
        return self.values[POINT][POINT]


def _rows(group, key, where):
    values = group.get_attributes(key)
    if len(values) != 1:
        raise LibertyError(f"{where}: {key} is given {len(values)} times" if values else f"{where}: no {key}")
    value = values[0] if isinstance(values[0], list) else [values[0]]
    rows = []
    for row in value:
        text = row.value if isinstance(row, EscapedString) else str(row)
        try:
            rows.append([float(entry) for entry in text.split(",")])
        except ValueError:
            raise LibertyError(f"{where}: {key} holds a value that is not a number: {text!r}") from None
    return rows


def table(library, group, kind, where):
    found = subgroup(group, kind, where)
    where = f"{where} {kind}"

    template = str(found.args[0]) if found.args else ""
    if template not in library.templates:
        raise LibertyError(f"{where}: no table template {template!r} in the library")
    axes = (attribute(library.templates[template], "variable_1", where),
            attribute(library.templates[template], "variable_2", where))
    if axes[0] not in SLEW_AXES or axes[1] not in LOAD_AXES:
        raise LibertyError(f"{where}: template {template} has axes {axes[0]} and {axes[1]}, "
                           "the views read input slew then load")

    slews = _rows(found, "index_1", where)
    loads = _rows(found, "index_2", where)
    values = _rows(found, "values", where)
    if len(slews) != 1 or len(loads) != 1:
        raise LibertyError(f"{where}: index_1 and index_2 must be one list each")
    slews, loads = slews[0], loads[0]
    if len(slews) <= POINT or len(loads) <= POINT:
        raise LibertyError(f"{where}: the table has no second slew or no second load")
    if len(values) != len(slews) or any(len(row) != len(loads) for row in values):
        shape = ", ".join(str(len(row)) for row in values)
        raise LibertyError(f"{where}: values are {len(values)} rows of {shape} entries, "
                           f"the index is {len(slews)}x{len(loads)}")
    return Table(slews, loads, values)


# FUNCTIONS
def expression(text, pins, where):
    try:
        parsed = parse_boolean_function(text)
    except LarkError as error:
        detail = str(error).strip().splitlines()[0]
        raise LibertyError(f"{where}: cannot read the function '{text}' ({detail})") from None
    unknown = sorted(str(symbol) for symbol in parsed.free_symbols if str(symbol) not in pins)
    if unknown:
        raise LibertyError(f"{where}: '{text}' names {', '.join(unknown)}, which is not an input")
    return parsed


def to_verilog(expr, top=True):
    if isinstance(expr, boolalg.BooleanTrue):
        return "1'b1"
    if isinstance(expr, boolalg.BooleanFalse):
        return "1'b0"
    if isinstance(expr, sympy.Symbol):
        return expr.name
    if isinstance(expr, sympy.Not):
        return "!" + to_verilog(expr.args[0], top=False)
    for kind, operator in ((sympy.And, " & "), (sympy.Or, " | "), (sympy.Xor, " ^ ")):
        if isinstance(expr, kind):
            text = operator.join(to_verilog(arg, top=False) for arg in expr.args)
            return text if top else f"({text})"
    raise LibertyError(f"no Verilog form for {expr}")


def level(expr, levels):
    value = expr.subs({sympy.Symbol(pin): bool(bit) for pin, bit in levels.items()})
    if not isinstance(value, (boolalg.BooleanTrue, boolalg.BooleanFalse)):
        raise LibertyError(f"{expr} has no value at {levels}")
    return int(bool(value))


# CELLS
def check_pins(cell, group, where):
    groups = {}
    for pin in group.get_groups("pin"):
        name = str(pin.args[0]) if pin.args else ""
        if name in groups:
            raise LibertyError(f"{where}: pin {name} appears twice")
        groups[name] = pin
    found = {name: attribute(pin, "direction", f"{where} pin {name}", required=True) for name, pin in groups.items()}
    wanted = {**{pin: "input" for pin in cell.inputs}, **{pin: "output" for pin in cell.outputs}}
    if set(found) != set(wanted):
        raise LibertyError(f"{where}: pins {' '.join(sorted(found))}, the description has "
                           f"{' '.join(sorted(wanted))}")
    for pin, direction in wanted.items():
        if found[pin] != direction:
            raise LibertyError(f"{where}: pin {pin} is {found[pin]}, the description makes it {direction}")


def functions(cell, group, where):
    """Each output's Liberty function, held to the description over every legal vector."""
    try:
        vectors = states(cell)
    except (CharError, NetlistError) as error:
        raise LibertyError(f"{cell.name}: {error}") from None
    result = {}
    for output in cell.outputs:
        pin = subgroup(group, "pin", where, output)
        text = attribute(pin, "function", f"{where} pin {output}", required=True)
        parsed = expression(text, cell.inputs, f"{where} pin {output}")
        for levels in vectors:
            try:
                wanted = evaluate_function(cell.function[output], levels)
            except NetlistError as error:
                raise LibertyError(f"{cell.name}: the description's function of {output}: {error}") from None
            if level(parsed, levels) != wanted:
                vector = " ".join(f"{pin}={bit}" for pin, bit in levels.items())
                raise LibertyError(f"{where} pin {output}: '{text}' is not the description's "
                                   f"'{cell.function[output]}' at {vector}")
        result[output] = (text, parsed)
    return result


@dataclass
class Arc:
    output: str
    related: str
    when: str
    group: object
    where: str


def arcs(cell, group, output, where):
    pin = subgroup(group, "pin", where, output)
    found = []
    for timing in pin.get_groups("timing"):
        related = attribute(timing, "related_pin", f"{where} pin {output} timing", required=True)
        when = attribute(timing, "when", f"{where} pin {output} timing") or ""
        label = f"{where} pin {output} timing from {related}" + (f" when {when}" if when else "")
        if related not in cell.inputs:
            raise LibertyError(f"{label}: related_pin {related} is not an input")
        kind = attribute(timing, "timing_type", label)
        if kind not in (None, "combinational"):
            raise LibertyError(f"{label}: timing_type {kind}, the views read combinational arcs only")
        found.append(Arc(output, related, when, timing, label))
    if not found:
        raise LibertyError(f"{where} pin {output}: no timing group")
    return found


def delays(library, arc):
    rise = table(library, arc.group, "cell_rise", arc.where)
    fall = table(library, arc.group, "cell_fall", arc.where)
    if rise.point != fall.point:
        raise LibertyError(f"{arc.where}: cell_rise and cell_fall have different grid points")
    for kind, value in (("cell_rise", rise.at_point), ("cell_fall", fall.at_point)):
        if value < 0:
            raise LibertyError(f"{arc.where}: {kind} is negative ({value!r} ns) at the stated point")
    return rise, fall


# MODEL
def model(cell, library, source):
    where = f"{library.path}: {cell.name}"
    group = library.cell(cell.name)
    check_pins(cell, group, where)
    outputs = functions(cell, group, where)

    paths, points = [], set()
    for output in cell.outputs:
        found = arcs(cell, group, output, where)
        for arc in found:
            rise, fall = delays(library, arc)
            points.add(rise.point)
            siblings = [other for other in found if other.related == arc.related]
            if arc.when:
                condition = to_verilog(expression(arc.when, cell.inputs, arc.where))
                prefix = f"if ({condition}) "
            elif any(other.when for other in siblings):
                prefix = "ifnone "
            else:
                prefix = ""
            if sum(other.when == arc.when for other in siblings) > 1:
                raise LibertyError(f"{arc.where}: two timing groups for one path and condition")
            paths.append(f"    {prefix}({arc.related} => {output}) = ({rise.at_point!r}, {fall.at_point!r});")
    if len(points) != 1:
        listed = ", ".join(f"{slew!r} ns and {load!r} pF" for slew, load in sorted(points))
        raise LibertyError(f"{where}: the delay tables disagree on the stated point ({listed})")
    (slew, load), = points

    pairs = [(pin, complement) for pin, complement in cell.rail_pairs if complement]
    lines = [
        f"// Written by trpass verilog from {source}. Do not edit.",
        "`timescale 1ns/1ps",
        "",
        f"module {cell.name} ({', '.join([*cell.inputs, *cell.outputs])});",
        *[f"  input {pin};" for pin in cell.inputs],
        *[f"  output {pin};" for pin in cell.outputs],
        "",
    ]
    if pairs:
        # A rail pair that is not complementary, or that carries x or z, makes legal 0 or x.
        lines.append("  wire legal = " + " & ".join(f"({pin} ^ {complement})" for pin, complement in pairs) + ";")
    for output in cell.outputs:
        function = to_verilog(outputs[output][1], top=not pairs)
        lines.append(f"  assign {output} = legal ? {function} : 1'bx;" if pairs else f"  assign {output} = {function};")
    lines += [
        "",
        f"  // cell_rise and cell_fall at input slew {slew!r} ns and load {load!r} pF",
        "  specify",
        *paths,
        "  endspecify",
        "endmodule",
        "",
    ]
    return "\n".join(lines)


def write_model(cell, library, out, source):
    text = model(cell, library, source)
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    return out
