import re
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

from liberty.parser import parse_liberty
from liberty.types import EscapedString

from .. import kit
from . import LibertyError

MEASURED = {"delay": 50, "slew_lower": 20, "slew_upper": 80}

THRESHOLDS = {
    "input_threshold_pct_rise": "delay",
    "input_threshold_pct_fall": "delay",
    "output_threshold_pct_rise": "delay",
    "output_threshold_pct_fall": "delay",
    "slew_lower_threshold_pct_rise": "slew_lower",
    "slew_lower_threshold_pct_fall": "slew_lower",
    "slew_upper_threshold_pct_rise": "slew_upper",
    "slew_upper_threshold_pct_fall": "slew_upper",
}

TIME_UNITS = {"s": 1.0, "ms": 1e-3, "us": 1e-6, "ns": 1e-9, "ps": 1e-12, "fs": 1e-15}
CAPACITANCE_UNITS = {"ff": 1e-15, "pf": 1e-12}

UNIT = re.compile(r"(\d+(?:\.\d*)?)([A-Za-z]+)")
CELL_START = re.compile(r"^[ \t]*cell[ \t]*\(", re.MULTILINE)
TABLE_VALUES = re.compile(r"\bvalues\s*\([^;]*\)\s*;")


@dataclass(frozen=True)
class OperatingConditions:
    name: str
    process: float
    temperature: float
    voltage: float


@dataclass(frozen=True)
class Template:
    name: str
    variables: tuple
    indices: tuple


@dataclass
class Header:
    delay_model: str
    time_unit: str
    voltage_unit: str
    current_unit: str
    capacitive_load_unit: tuple
    leakage_power_unit: str
    pulling_resistance_unit: str
    thresholds: dict
    slew_derate_from_library: float
    nom_process: float
    nom_temperature: float
    nom_voltage: float
    operating_conditions: OperatingConditions
    default_operating_conditions: str
    default_max_transition: float
    default_max_capacitance: float
    templates: tuple
    time_scale: float
    capacitance_scale: float


def header_text(text):
    match = CELL_START.search(text)
    return text if match is None else text[: match.start()]


# index just past the brace that closes the first group opened at or after start
def group_end(text, start):
    depth = 0
    position = start
    while position < len(text):
        character = text[position]
        if text.startswith("/*", position):
            close = text.find("*/", position + 2)
            if close < 0:
                break
            position = close + 2
            continue
        if character == '"':
            position += 1
            while position < len(text) and text[position] != '"':
                position += 2 if text[position] == "\\" else 1
        elif character == "{":
            depth += 1
        elif character == "}":
            depth -= 1
            if depth == 0:
                return position + 1
            if depth < 0:
                break
        position += 1
    raise LibertyError(f"unbalanced braces after offset {start}")


def _text(value):
    return value.value if isinstance(value, EscapedString) else str(value)


def _parse(text, source):
    try:
        return parse_liberty(text)
    except Exception as error:
        raise LibertyError(f"{source}: cannot parse Liberty: {error}") from error


def _single(group, name, source):
    values = group.get_attributes(name)
    if not values:
        raise LibertyError(f"{source}: {name} is missing")
    if len(values) > 1:
        raise LibertyError(f"{source}: {name} is given {len(values)} times")
    return values[0]


def _number(group, name, source):
    value = _single(group, name, source)
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise LibertyError(f"{source}: {name} is not a number ({value})")
    return float(value)


def _optional_number(group, name, source):
    if not group.get_attributes(name):
        return None
    return _number(group, name, source)


def _word(group, name, source):
    value = _text(_single(group, name, source)).strip()
    if not re.fullmatch(r"[A-Za-z_][\w.]*", value):
        raise LibertyError(f"{source}: {name} is not a name ({value!r})")
    return value


def _optional_text(group, name, source):
    if not group.get_attributes(name):
        return None
    return _text(_single(group, name, source))


def _unit(group, name, source):
    value = _text(_single(group, name, source)).strip()
    if not UNIT.fullmatch(value):
        raise LibertyError(f"{source}: {name} is not a unit ({value!r})")
    return value


def _index(group, name, source):
    value = _single(group, name, source)
    strings = value if isinstance(value, list) else [value]
    try:
        return tuple(float(item) for string in strings for item in _text(string).split(","))
    except ValueError as error:
        raise LibertyError(f"{source}: {name} is not a list of numbers ({value})") from error


def _time_scale(time_unit, source):
    number, unit = UNIT.fullmatch(time_unit).groups()
    if unit not in TIME_UNITS:
        raise LibertyError(f"{source}: time_unit {time_unit!r} has an unknown unit")
    return float(number) * TIME_UNITS[unit]


def _capacitive_load_unit(library, source):
    value = _single(library, "capacitive_load_unit", source)
    if not isinstance(value, list) or len(value) != 2:
        raise LibertyError(f"{source}: capacitive_load_unit is not (number, unit) ({value})")
    number, unit = value[0], _text(value[1]).strip().lower()
    if isinstance(number, bool) or not isinstance(number, (int, float)) or unit not in CAPACITANCE_UNITS:
        raise LibertyError(f"{source}: capacitive_load_unit ({number}, {unit}) is not understood")
    return (float(number), unit), float(number) * CAPACITANCE_UNITS[unit]


def _template(group, source):
    if len(group.args) != 1:
        raise LibertyError(f"{source}: lu_table_template without a name")
    name = _text(group.args[0])
    where = f"{source}: lu_table_template ({name})"
    variables = []
    indices = []
    for number in (1, 2, 3):
        if not group.get_attributes(f"variable_{number}"):
            break
        variables.append(_word(group, f"variable_{number}", where))
        indices.append(_index(group, f"index_{number}", where))
    if not variables:
        raise LibertyError(f"{where} has no variable_1")
    return Template(name, tuple(variables), tuple(indices))


def read_header(corner_base, expected=None, path=None):
    path = Path(path) if path is not None else kit.liberty(corner_base)
    source = path.name
    library = _parse(header_text(path.read_text()) + "\n}\n", source)
    expected = MEASURED if expected is None else expected

    delay_model = _word(library, "delay_model", source)
    if delay_model != "table_lookup":
        raise LibertyError(f"{source}: delay_model is {delay_model}, only table_lookup is written")

    # units
    time_unit = _unit(library, "time_unit", source)
    capacitive_load_unit, capacitance_scale = _capacitive_load_unit(library, source)

    # thresholds
    thresholds = {}
    for name, kind in THRESHOLDS.items():
        value = _number(library, name, source)
        if value != float(expected[kind]):
            raise LibertyError(
                f"{source}: {name} is {value:g} in the header, "
                f"but the characteriser measures at {float(expected[kind]):g}"
            )
        thresholds[name] = value

    # operating conditions
    default_operating_conditions = _word(library, "default_operating_conditions", source)
    groups = library.get_groups("operating_conditions", default_operating_conditions)
    if len(groups) != 1:
        raise LibertyError(
            f"{source}: operating_conditions ({default_operating_conditions}) "
            f"is defined {len(groups)} times, expected once"
        )
    where = f"{source}: operating_conditions ({default_operating_conditions})"
    operating_conditions = OperatingConditions(
        default_operating_conditions,
        _number(groups[0], "process", where),
        _number(groups[0], "temperature", where),
        _number(groups[0], "voltage", where),
    )

    return Header(
        delay_model=delay_model,
        time_unit=time_unit,
        voltage_unit=_unit(library, "voltage_unit", source),
        current_unit=_unit(library, "current_unit", source),
        capacitive_load_unit=capacitive_load_unit,
        leakage_power_unit=_unit(library, "leakage_power_unit", source),
        pulling_resistance_unit=_unit(library, "pulling_resistance_unit", source),
        thresholds=thresholds,
        slew_derate_from_library=_number(library, "slew_derate_from_library", source),
        nom_process=_number(library, "nom_process", source),
        nom_temperature=_number(library, "nom_temperature", source),
        nom_voltage=_number(library, "nom_voltage", source),
        operating_conditions=operating_conditions,
        default_operating_conditions=default_operating_conditions,
        default_max_transition=_number(library, "default_max_transition", source),
        default_max_capacitance=_number(library, "default_max_capacitance", source),
        templates=tuple(_template(group, source) for group in library.get_groups("lu_table_template")),
        time_scale=_time_scale(time_unit, source),
        capacitance_scale=capacitance_scale,
    )


@lru_cache(maxsize=4)
def _library_text(path):
    return path.read_text()


def cell_text(text, cell):
    match = re.search(rf"^[ \t]*cell[ \t]*\(\s*\"?{re.escape(cell)}\"?\s*\)\s*\{{", text, re.MULTILINE)
    if match is None:
        return None
    return text[match.start() : group_end(text, match.start())]


def _arc(group, source):
    tables = group.get_groups("cell_rise") or group.get_groups("cell_fall")
    index_1 = index_2 = None
    if tables:
        where = f"{source}: {tables[0].group_name}"
        if tables[0].get_attributes("index_1"):
            index_1 = list(_index(tables[0], "index_1", where))
        if tables[0].get_attributes("index_2"):
            index_2 = list(_index(tables[0], "index_2", where))

    # a three-state output's tables can each carry their own load axis
    indices = {}
    for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
        for table in group.get_groups(name)[:1]:
            where = f"{source}: {name}"
            if table.get_attributes("index_1") and table.get_attributes("index_2"):
                indices[name] = (list(_index(table, "index_1", where)), list(_index(table, "index_2", where)))
    timing_type = _optional_text(group, "timing_type", source)
    return {
        "related_pin": _text(_single(group, "related_pin", source)),
        "timing_sense": _optional_text(group, "timing_sense", source),
        "timing_type": timing_type if timing_type is not None else "combinational",
        "when": _optional_text(group, "when", source),
        "sdf_cond": _optional_text(group, "sdf_cond", source),
        "index_1": index_1,
        "index_2": index_2,
        "indices": indices,
    }


def read_cell(corner_base, cell, path=None):
    path = Path(path) if path is not None else kit.liberty(corner_base)
    text = cell_text(_library_text(path), cell)
    if text is None:
        raise LibertyError(f"{path.name} has no cell {cell}")

    # table values are dropped before parsing because only the axes are used
    text = TABLE_VALUES.sub("", text)
    group = _parse(f"library (x) {{\n{text}\n}}\n", f"{path.name}, cell {cell}").get_group("cell")
    source = f"{path.name}, cell {cell}"

    pins = {}
    for pin in group.get_groups("pin"):
        name = _text(pin.args[0])
        where = f"{source}, pin {name}"
        direction = _word(pin, "direction", where)
        timing = []
        if direction in ("output", "inout"):
            timing = [_arc(arc, f"{where}, timing") for arc in pin.get_groups("timing")]
        capacitance = {attribute: _optional_number(pin, attribute, where)
                       for attribute in ("capacitance", "rise_capacitance", "fall_capacitance")}
        for attribute in ("rise_capacitance_range", "fall_capacitance_range"):
            values = pin.get_attributes(attribute)
            capacitance[attribute] = tuple(float(value) for value in values[0]) if values else None
        pins[name] = {
            **capacitance,
            "direction": direction,
            "function": _optional_text(pin, "function", where),
            "three_state": _optional_text(pin, "three_state", where),
            "max_capacitance": _optional_number(pin, "max_capacitance", where),
            "max_transition": _optional_number(pin, "max_transition", where),
            "timing": timing,
        }

    return {
        "name": cell,
        "area": _number(group, "area", source),
        "cell_footprint": _optional_text(group, "cell_footprint", source),
        "pins": pins,
    }
