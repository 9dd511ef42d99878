import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import derate, kit
from .characterise import tasks
from .characterise.flow import Characteriser, FlowError, plan_cell, state_key
from .characterise.grid import bilinear
from .characterise.measure import MeasurementError
from .liberty import LibertyError
from .liberty.tables import read_tables
from .model import TABLES
from .spice.engine import local
from .spice.ngspice import SimulationError

SHARE, FLOOR = 0.05, 2e-12


class PlaybackError(Exception):
    pass


@dataclass
class Point:
    cell: str
    related: str
    pin: str
    when: str
    table: str
    slew: float
    load: float
    fresh: float
    model: str
    factor: float
    predicted: float
    direct: float = float("nan")

    @property
    def error(self):
        return abs(self.predicted - self.direct)

    @property
    def allowed(self):
        return max(SHARE * abs(self.direct), FLOOR)

    @property
    def missed(self):
        return not self.error <= self.allowed


def points(slews, loads):
    """The middle of the middle interval and of the last interval of both axes, off the grid in both."""
    found = []
    for i in sorted({(len(slews) - 2) // 2, len(slews) - 2}):
        j = (len(loads) - 2) // 2 if i < len(slews) - 2 else len(loads) - 2
        found.append(((slews[i] + slews[i + 1]) / 2, (loads[j] + loads[j + 1]) / 2))
    return found


def predict(fresh, row, slew, load):
    """Fresh lookup times the ratio lookup, or plus the difference lookup where a ratio nearby is undefined."""
    slews, loads, values = fresh
    ratio_slews, ratio_loads, ratio, difference = row
    if ratio.shape != values.shape or not (np.allclose(ratio_slews, slews, rtol=1e-5)
                                           and np.allclose(ratio_loads, loads, rtol=1e-5)):
        raise PlaybackError(f"the derate row has a {len(ratio_slews)}x{len(ratio_loads)} index and the fresh table "
                            f"a {len(slews)}x{len(loads)} one, or their points differ")
    base = bilinear(slews, loads, values, slew, load)
    i = int(np.clip(np.searchsorted(slews, slew, side="right") - 1, 0, len(slews) - 2))
    j = int(np.clip(np.searchsorted(loads, load, side="right") - 1, 0, len(loads) - 2))
    if np.isfinite(ratio[i:i + 2, j:j + 2]).all():
        factor = bilinear(slews, loads, ratio, slew, load)
        return base, "ratio", factor, base * factor
    factor = bilinear(slews, loads, difference, slew, load)
    return base, "difference", factor, base + factor


def plan(rows, fresh):
    """Every point to play back, with its prediction, from the derate rows and the fresh library's tables."""
    found = []
    for (cell, related, pin, when, table), row in sorted(rows.items()):
        tables = fresh.get(cell)
        if tables is None:
            raise PlaybackError(f"the fresh library has no cell {cell}, which the derate table names")
        if (related, pin, when, table) not in tables:
            raise PlaybackError(f"the fresh library has no {table} of {cell} {related} to {pin} when '{when}'")
        for slew, load in points(row[0], row[1]):
            try:
                base, model, factor, predicted = predict(tables[(related, pin, when, table)], row, slew, load)
            except PlaybackError as error:
                raise PlaybackError(f"{cell} {related} to {pin} {table}: {error}") from None
            found.append(Point(cell, related, pin, when, table, slew, load, base, model, factor, predicted))
    for cell, tables in fresh.items():
        for related, pin, when, table in tables:
            if (cell, related, pin, when, table) not in rows:
                raise PlaybackError(f"the derate table has no row for {cell} {related} to {pin} when '{when}' {table}")
    return found


def direct(found, base, out, build):
    """Aged values at every point from the aged netlists, largest over the sensitising states of the arc."""
    aged = kit.corner(f"eol_{base}")
    local(build, Path(build) / "cache")
    characteriser = Characteriser(None, [aged], out)
    plans = {}
    for cell in sorted({point.cell for point in found}):
        plans[cell] = plan_cell(cell, base)
        plans[cell].netlists[aged.name] = (Path(out) / "netlists" / aged.name / f"{cell}.sp").resolve()
        if not plans[cell].netlists[aged.name].is_file():
            raise PlaybackError(f"no aged netlist {plans[cell].netlists[aged.name]}")
    for (cell, related, pin, when), group in _by_arc(found).items():
        arc = next((arc for arc in plans[cell].arcs if (arc.related, arc.pin) == (related, pin)), None)
        if arc is None or when:
            raise PlaybackError(f"{cell} {related} to {pin} when '{when}' is not an arc that playback can run")
        places = sorted({(point.slew, point.load) for point in group})
        measured = {}
        for state in arc.states:
            values = tasks.arc_points(characteriser.specs(plans[cell], arc, aged, state, places))
            measured[state_key(state)] = dict(zip(places, values))
        for point in group:
            point.direct = max(measured[key][(point.slew, point.load)][point.table] for key in measured)
    return found


def _by_arc(found):
    groups = {}
    for point in found:
        groups.setdefault((point.cell, point.related, point.pin, point.when), []).append(point)
    return groups


def report(path, found, base, sources):
    lines = [f"# Derate playback at eol_{base}", "",
             f"Written by `python -m icwear.playback` from {', '.join(sources)}. Each point lies off the grid in "
             "both axes. The prediction is the fresh table looked up and multiplied by the looked-up ratio, or "
             "added to the looked-up difference where a ratio nearby is undefined, against a direct ngspice run "
             f"of the aged netlist (largest over the sensitising states). Bound: {SHARE:.0%} or {FLOOR * 1e12:g} ps.",
             "", "| cell | arc | table | slew (ps) | load (fF) | fresh (ps) | model | factor | predicted (ps) | "
             "direct (ps) | error (ps) | allowed (ps) | result |", "|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for point in found:
        factor = f"{point.factor:.5f}" if point.model == "ratio" else f"{point.factor * 1e12:+.3f} ps"
        lines.append(f"| {point.cell} | {point.related} to {point.pin} | {point.table} | {point.slew * 1e12:.2f} | "
                     f"{point.load * 1e15:.2f} | {point.fresh * 1e12:.3f} | {point.model} | {factor} | "
                     f"{point.predicted * 1e12:.3f} | {point.direct * 1e12:.3f} | {point.error * 1e12:.3f} | "
                     f"{point.allowed * 1e12:.3f} | {'miss' if point.missed else 'pass'} |")
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m icwear.playback")
    parser.add_argument("--out", default="build/eol")
    parser.add_argument("--corner", default="typ_1p20V_25C")
    parser.add_argument("--build", default="build")
    arguments = parser.parse_args(argv)
    out, base = Path(arguments.out), arguments.corner
    csv_path = out / "derate" / f"eol_{base}.csv"
    library = out / "liberty" / f"{base}.lib"
    try:
        found = plan(derate.read(csv_path), read_tables(library))
        if not found:
            raise PlaybackError(f"{csv_path} holds no row")
        direct(found, base, out, arguments.build)
    except (PlaybackError, LibertyError, FlowError, SimulationError, MeasurementError, OSError, KeyError,
            ValueError) as error:
        print(f"playback could not run: {error}", file=sys.stderr)
        return 2
    report(out / "playback" / f"eol_{base}.md", found, base, [str(csv_path), str(library)])
    worst = max(found, key=lambda point: point.error / point.allowed)
    print(f"playback eol_{base}: {len(found)} points, worst {worst.error / worst.allowed:.3f} of the bound at "
          f"{worst.cell} {worst.related} to {worst.pin} {worst.table}, {worst.slew * 1e12:.1f} ps, "
          f"{worst.load * 1e15:.1f} fF ({worst.error * 1e12:.3f} ps of {worst.allowed * 1e12:.3f} ps)")
    missed = [point for point in found if point.missed]
    for point in missed:
        print(f"miss: {point.cell} {point.related} to {point.pin} {point.table} at {point.slew * 1e12:.1f} ps, "
              f"{point.load * 1e15:.1f} fF: predicted {point.predicted * 1e12:.3f} ps, direct "
              f"{point.direct * 1e12:.3f} ps", file=sys.stderr)
    return 1 if missed else 0


if __name__ == "__main__":
    sys.exit(main())
