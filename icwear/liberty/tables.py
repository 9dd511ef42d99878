from pathlib import Path

import numpy as np
from liberty.parser import parse_liberty

from ..model import TABLES
from . import LibertyError
from .header import read_header
from .header import _text as text


def read_tables(path):
    """{cell: {(related_pin, pin, timing_type, when, table): (index_1 s, index_2 F, values s)}} of a written
    library."""
    path = Path(path)
    header = read_header(None, path=path)
    try:
        library = parse_liberty(path.read_text())
    except Exception as error:
        raise LibertyError(f"{path}: cannot parse Liberty: {error}") from error

    found = {}
    for cell in library.get_groups("cell"):
        name = text(cell.args[0])
        tables = found.setdefault(name, {})
        for pin in cell.get_groups("pin"):
            for timing in pin.get_groups("timing"):
                when, kind = timing.get("when"), timing.get("timing_type")
                key = (text(timing["related_pin"]), text(pin.args[0]), "combinational" if kind is None else text(kind),
                       "" if when is None else text(when))
                for table in TABLES:
                    for group in timing.get_groups(table):
                        where = f"{path.name}: cell {name}, {key[0]} to {key[1]} ({key[2]}), {table}"
                        try:
                            slews = np.asarray(group.get_array("index_1"), float).ravel() * header.time_scale
                            loads = np.asarray(group.get_array("index_2"), float).ravel() * header.capacitance_scale
                            values = np.asarray(group.get_array("values"), float) * header.time_scale
                        except (KeyError, TypeError, ValueError) as error:
                            raise LibertyError(f"{where}: cannot read the table ({error})") from None
                        if values.shape != (len(slews), len(loads)):
                            raise LibertyError(f"{where}: values of shape {values.shape} on a "
                                               f"{len(slews)}x{len(loads)} index")
                        if (*key, table) in tables:
                            raise LibertyError(f"{where}: given twice")
                        tables[(*key, table)] = (slews, loads, values)
    return found


def read_senses(path):
    """{(cell, related_pin, pin, timing_type, when): timing_sense} of a written library."""
    path = Path(path)
    try:
        library = parse_liberty(path.read_text())
    except Exception as error:
        raise LibertyError(f"{path}: cannot parse Liberty: {error}") from error
    found = {}
    for cell in library.get_groups("cell"):
        for pin in cell.get_groups("pin"):
            for timing in pin.get_groups("timing"):
                when, kind = timing.get("when"), timing.get("timing_type")
                sense = timing.get("timing_sense")
                key = (text(cell.args[0]), text(timing["related_pin"]), text(pin.args[0]),
                       "combinational" if kind is None else text(kind), "" if when is None else text(when))
                if key in found:
                    raise LibertyError(f"{path}: {' '.join(key)} is given twice")
                found[key] = None if sense is None else text(sense)
    return found
