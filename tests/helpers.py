from pathlib import Path

import numpy as np

from icwear import kit, netlist
from icwear.age import prepare
from icwear.characterise.flow import plan_cell
from icwear.spice.engine import InProcess


def prepared(cells, profile, base, out, alone=None):
    """Fresh and aged netlists of the cells, built in this process."""
    plans = [plan_cell(cell, base) for cell in cells]
    prepare(InProcess(), plans, profile, kit.corner(base), kit.corner(f"eol_{base}"), Path(out), alone)
    return plans


def case_operating_point(engine, folder, corner_name, options, node):
    """(iterations, voltage of node) of the operating point of the deck in folder, with its models, includes and
    options set for this machine."""
    corner = kit.corner(corner_name)
    lines = []
    for line in (Path(folder) / "deck.sp").read_text().splitlines():
        if line.startswith(".lib"):
            line = corner.model_lines()[0]
        elif line.startswith(".include"):
            line = f'.include "{Path(folder) / line.split()[1].strip(chr(34))}"'
        elif line.startswith(".option"):
            line = f".option {options}"
        lines.append(line)
    engine.ngspice.load("\n".join(lines))
    try:
        engine.ngspice.command("op")
        said = engine.ngspice.command("rusage totiter")
        found = [line for line in said if "Total iterations" in line]
        assert len(found) == 1, said
        return int(found[0].split("=")[1]), float(engine.ngspice.vector(node)[0])
    finally:
        engine.ngspice.command("remcirc")
        engine.loaded = None


# a 3x3 grid whose centre is its middle point, so that the centre delay of a table is its middle entry
DERATE_SLEWS = np.array([20e-12, 100e-12, 180e-12])
DERATE_LOADS = np.array([1e-15, 11e-15, 21e-15])


def derate_rows(*entries):
    """(derate rows, fresh tables as read_tables gives them) of entries (cell, sense, table, nine ratios) or (cell,
    sense, table, nine ratios, nine fresh delays, timing_type), on DERATE_SLEWS and DERATE_LOADS; the fresh delay is
    100 ps where none is given. Each entry of a cell and table has a when of its own."""
    rows, fresh = [], {}
    for number, entry in enumerate(entries):
        cell, sense, table, ratio = entry[:4]
        values = np.reshape(entry[4], (3, 3)) if len(entry) > 4 else np.full((3, 3), 100e-12)
        kind = entry[5] if len(entry) > 5 else "combinational"
        when = f"w{number}"
        rows.append({"cell": cell, "related_pin": "A", "pin": "Y", "timing_type": kind, "when": when,
                     "timing_sense": sense, "table": table,
                     "slews_ns": " ".join(f"{value * 1e9:.6g}" for value in DERATE_SLEWS),
                     "loads_pf": " ".join(f"{value * 1e12:.6g}" for value in DERATE_LOADS),
                     "ratio": " ".join(map(str, ratio))})
        fresh.setdefault(cell, {})[("A", "Y", kind, when, table)] = (DERATE_SLEWS, DERATE_LOADS, values)
    return rows, fresh
