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
