from pathlib import Path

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
