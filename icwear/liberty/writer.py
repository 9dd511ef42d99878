import hashlib
from pathlib import Path

import numpy as np
from jinja2 import Environment, FileSystemLoader, StrictUndefined

from ..model import TABLES
from . import LibertyError

DELAY_VARIABLES = ("input_net_transition", "total_output_net_capacitance")
DIRECTIONS = ("input", "output", "inout", "internal")


def number(value):
    return "%.6g" % value


def numbers(values):
    return ", ".join(number(value) for value in values)


ENVIRONMENT = Environment(
    loader=FileSystemLoader(Path(__file__).with_name("templates")),
    undefined=StrictUndefined,
    trim_blocks=True,
    lstrip_blocks=True,
    keep_trailing_newline=True,
    autoescape=False,
)
ENVIRONMENT.filters["number"] = number
ENVIRONMENT.filters["numbers"] = numbers


class Templates:
    def __init__(self, header):
        self.known = {}
        for template in header.templates:
            if template.variables == DELAY_VARIABLES:
                key = tuple(numbers(index) for index in template.indices)
                self.known.setdefault(key, template.name)
        self.used = {}

    def name(self, index_1, index_2):
        key = (index_1, index_2)
        if key not in self.used:
            if key in self.known:
                name = self.known[key]
            else:
                digest = hashlib.sha1(f"{index_1};{index_2}".encode()).hexdigest()[:8]
                rows, columns = index_1.count(",") + 1, index_2.count(",") + 1
                name = f"icwear_delay_{rows}x{columns}_{digest}"
            self.used[key] = name
        return self.used[key]

    def groups(self):
        return [
            {"name": name, "variables": DELAY_VARIABLES, "indices": key}
            for key, name in self.used.items()
        ]


def _quoted(value, where):
    if value is None:
        return None
    value = str(value)
    if '"' in value or "\n" in value:
        raise LibertyError(f"{where}: {value!r} cannot be written as a Liberty string")
    return value


def _scaled(value, scale):
    return None if value is None else value / scale


def _axis(values, scale, what, where):
    try:
        axis = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise LibertyError(f"{where}: {what} is not a list of numbers") from error
    if axis.ndim != 1 or axis.size == 0 or not np.all(np.isfinite(axis)):
        raise LibertyError(f"{where}: {what} must be a non-empty list of finite numbers")
    if np.any(np.diff(axis) <= 0):
        raise LibertyError(f"{where}: {what} must increase strictly")
    return numbers(axis / scale)


def _table(values, shape, scale, where):
    try:
        table = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise LibertyError(f"{where} holds entries that are not numbers") from error
    if table.shape != shape:
        raise LibertyError(f"{where} has shape {table.shape}, the axes give {shape}")
    missing = np.argwhere(~np.isfinite(table))
    if len(missing):
        slew, load = missing[0]
        raise LibertyError(f"{where} has a missing entry at slew index {slew}, load index {load}")
    return [numbers(row) for row in table / scale]


def _arc(cell, group, header, templates):
    arc = f"{group.related_pin} -> {group.pin}"
    if group.when:
        arc += f" when {group.when}"
    where = f"cell {cell.name}, arc {arc} ({group.timing_type})"

    unknown = sorted(set(group.tables) - set(TABLES))
    if unknown:
        raise LibertyError(f"{where}: unknown tables {', '.join(unknown)}")
    if not group.tables:
        raise LibertyError(f"{where} has no tables")

    index_1 = _axis(group.slews, header.time_scale, "slews", where)
    index_2 = _axis(group.loads, header.capacitance_scale, "loads", where)
    template = templates.name(index_1, index_2)
    shape = (len(group.slews), len(group.loads))

    tables = []
    for name in TABLES:
        if name in group.tables:
            rows = _table(group.tables[name], shape, header.time_scale, f"{where}, table {name}")
            tables.append({"name": name, "template": template, "index_1": index_1, "index_2": index_2, "rows": rows})

    return {
        "related_pin": _quoted(group.related_pin, where),
        "timing_sense": group.timing_sense,
        "timing_type": group.timing_type,
        "when": _quoted(group.when, where),
        "sdf_cond": _quoted(group.sdf_cond, where),
        "tables": tables,
    }


def _cell(cell, header, templates):
    names = [pin.name for pin in cell.pins]
    if len(set(names)) != len(names):
        raise LibertyError(f"cell {cell.name} repeats a pin name")

    pins = []
    for pin in cell.pins:
        where = f"cell {cell.name}, pin {pin.name}"
        if pin.direction not in DIRECTIONS:
            raise LibertyError(f"{where}: direction {pin.direction!r} is not one of {', '.join(DIRECTIONS)}")

        # pin capacitance is ignored on plain outputs, where the load comes from the net
        loaded = pin.direction != "output" or pin.three_state is not None
        if pin.three_state is not None and pin.capacitance is None:
            raise LibertyError(f"{where}: a three-state pin needs its capacitance with the driver off")
        capacitances = {}
        for name in ("capacitance", "rise_capacitance", "fall_capacitance"):
            value = getattr(pin, name)
            if loaded and value is not None:
                capacitances[name] = value / header.capacitance_scale

        pins.append({
            "name": pin.name,
            "direction": pin.direction,
            "function": _quoted(pin.function, where),
            "three_state": _quoted(pin.three_state, where),
            "capacitances": capacitances,
            "max_capacitance": _scaled(pin.max_capacitance, header.capacitance_scale),
            "max_transition": _scaled(pin.max_transition, header.time_scale),
            "timing": [],
        })

    by_name = {pin["name"]: pin for pin in pins}
    for group in cell.timing:
        where = f"cell {cell.name}, arc {group.related_pin} -> {group.pin}"
        if group.pin not in by_name or by_name[group.pin]["direction"] not in ("output", "inout"):
            raise LibertyError(f"{where}: {group.pin} is not an output pin of the cell")
        if group.related_pin not in by_name:
            raise LibertyError(f"{where}: related pin {group.related_pin} is not a pin of the cell")
        by_name[group.pin]["timing"].append(_arc(cell, group, header, templates))

    for pin in pins:
        pin["timing"] = sdf_order(pin["timing"])

    return {
        "name": cell.name,
        "area": cell.area,
        "footprint": _quoted(cell.footprint, f"cell {cell.name}"),
        "pins": pins,
    }


def sdf_order(groups):
    """The groups of one pin with each related pin's group without a condition after its when groups.

    OpenSTA writes the groups of a pin to SDF in reverse, and an IOPATH without COND overrides the conditional
    IOPATHs read before it, so a default group written first would take the place of its when groups."""
    related = list(dict.fromkeys(group["related_pin"] for group in groups))
    return sorted(groups, key=lambda group: (related.index(group["related_pin"]), group["when"] is None))


def render_library(header, cells, library_name, comment_lines=()):
    templates = Templates(header)
    cells = [_cell(cell, header, templates) for cell in cells]
    comment = " ".join(line.strip() for line in comment_lines if line.strip())
    return ENVIRONMENT.get_template("library.lib.j2").render(
        name=library_name,
        comment=_quoted(comment, f"library {library_name} comment"),
        header=header,
        templates=templates.groups(),
        cells=cells,
    )


def write_library(path, header, cells, library_name, comment_lines=()):
    text = render_library(header, cells, library_name, comment_lines)
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path
