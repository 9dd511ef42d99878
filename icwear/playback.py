import argparse
import csv
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import derate, kit
from .characterise import tristate
from .characterise.flow import TASKS, Characteriser, FlowError, plan_cell
from .characterise.grid import bilinear
from .characterise.measure import MeasurementError
from .liberty import LibertyError
from .liberty.tables import read_senses, read_tables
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
    timing_type: str = "combinational"

    @property
    def error(self):
        return abs(self.predicted - self.direct)

    @property
    def allowed(self):
        return max(SHARE * abs(self.direct), FLOOR)

    @property
    def missed(self):
        return not self.error <= self.allowed


# a third of the way into an interval, so that a table read transposed or reversed within a cell moves the lookup
SPLIT = (1 / 3, 2 / 3)


def points(slews, loads, ratio=None):
    """Points off the grid in both axes: in the last slew interval with the first load interval, in the first slew
    interval with the last load interval, and in the cells of the largest and the smallest mean ratio."""
    last_slew, last_load = len(slews) - 2, len(loads) - 2
    cells = [(last_slew, 0), (0, last_load)]
    if ratio is not None:
        means = (ratio[:-1, :-1] + ratio[1:, :-1] + ratio[:-1, 1:] + ratio[1:, 1:]) / 4
        if np.isfinite(means).any():
            cells += [np.unravel_index(np.nanargmax(means), means.shape),
                      np.unravel_index(np.nanargmin(means), means.shape)]
    found = []
    for i, j in dict.fromkeys((int(i), int(j)) for i, j in cells):
        found.append((slews[i] + SPLIT[0] * (slews[i + 1] - slews[i]), loads[j] + SPLIT[1] * (loads[j + 1] - loads[j])))
    return found


def predict(fresh, row, slew, load):
    """Fresh lookup times the ratio lookup, or plus the difference lookup where a ratio nearby is undefined."""
    slews, loads, values = fresh
    ratio_slews, ratio_loads, ratio, difference = row
    if ratio.shape != values.shape or not (np.allclose(ratio_slews, slews, rtol=1e-5, atol=0)
                                           and np.allclose(ratio_loads, loads, rtol=1e-5, atol=0)):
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
    for (cell, related, pin, kind, when, table), row in sorted(rows.items()):
        tables = fresh.get(cell)
        if tables is None:
            raise PlaybackError(f"the fresh library has no cell {cell}, which the derate table names")
        if (related, pin, kind, when, table) not in tables:
            raise PlaybackError(f"the fresh library has no {table} of {cell} {related} to {pin} ({kind}) "
                                f"when '{when}'")
        for slew, load in points(row[0], row[1], row[2]):
            try:
                base, model, factor, predicted = predict(tables[(related, pin, kind, when, table)], row, slew, load)
            except PlaybackError as error:
                raise PlaybackError(f"{cell} {related} to {pin} ({kind}) {table}: {error}") from None
            found.append(Point(cell, related, pin, when, table, slew, load, base, model, factor, predicted,
                               timing_type=kind))
    for cell, tables in fresh.items():
        for related, pin, kind, when, table in tables:
            if (cell, related, pin, kind, when, table) not in rows:
                raise PlaybackError(f"the derate table has no row for {cell} {related} to {pin} ({kind}) when "
                                    f"'{when}' {table}")
    return found


def direct(found, base, out, build):
    """Aged values at every point from the aged netlists, largest over the sensitising states of the arc; a
    three-state group is run with its own enable or disable measurement."""
    aged = kit.corner(f"eol_{base}")
    local(build, Path(build) / "cache")
    characteriser = Characteriser(None, [aged], out)
    plans = {}
    for cell in sorted({point.cell for point in found}):
        plans[cell] = plan_cell(cell, base)
        plans[cell].netlists[aged.name] = (Path(out) / "netlists" / aged.name / f"{cell}.sp").resolve()
        if not plans[cell].netlists[aged.name].is_file():
            raise PlaybackError(f"no aged netlist {plans[cell].netlists[aged.name]}")
    for (cell, related, pin, kind, when), group in _by_arc(found).items():
        arc = next((arc for arc in plans[cell].arcs if (arc.related, arc.pin, arc.kind) == (related, pin, kind)), None)
        timing = None if arc is None else next((item for item in arc.groups if (item.when or "") == when), None)
        if timing is None:
            raise PlaybackError(f"{cell} {related} to {pin} ({kind}) when '{when}' is not a group of the cell")
        places = sorted({(point.slew, point.load) for point in group})
        measured = {}
        for key in timing.keys:
            values = TASKS[arc.kind](characteriser.specs(plans[cell], arc, aged, arc.state(key), places))
            measured[key] = dict(zip(places, values))
        for point in group:
            point.direct = max(measured[key][(point.slew, point.load)][point.table] for key in measured)
    return found


def _by_arc(found):
    groups = {}
    for point in found:
        groups.setdefault((point.cell, point.related, point.pin, point.timing_type, point.when), []).append(point)
    return groups


TCL_LINE = re.compile(r"set_timing_derate -cell_delay -(late|early) -(rise|fall) (\S+) \[get_lib_cells (\S+)/(\S+)\]")


def read_tcl(path, library):
    """{(cell, input edge, "late" or "early"): factor} of a derate file; any other line fails."""
    found = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        match = TCL_LINE.fullmatch(line.strip())
        if match is None:
            raise PlaybackError(f"{path}:{number}: cannot read {line.strip()!r}")
        late_early, edge, value, named, cell = match.groups()
        if named != library:
            raise PlaybackError(f"{path}:{number}: names library {named}, not {library}")
        if (cell, edge, late_early) in found:
            raise PlaybackError(f"{path}:{number}: a second {late_early} {edge} factor for {cell}")
        found[(cell, edge, late_early)] = float(value)
    return found


def tcl_problems(factors, rows, senses, fresh):
    """Where the derate file does not bound the aged over fresh ratios of the tables that each input edge drives,
    at the points that derate.kept takes.

    rows: the derate CSV rows as written; senses: {(cell, related_pin, pin, timing_type, when): timing_sense} of the
    fresh Liberty, against which the CSV's sense column is checked first; fresh: its tables, as read_tables gives
    them."""
    problems = []
    cells = sorted({row["cell"] for row in rows})
    for cell in cells:
        for edge in ("rise", "fall"):
            for late_early in ("late", "early"):
                if (cell, edge, late_early) not in factors:
                    problems.append(f"{cell}: no {late_early} factor for a {edge} at the input")
    for row in rows:
        key = (row["cell"], row["related_pin"], row["pin"], row.get("timing_type", "combinational"), row["when"])
        if senses.get(key) != row["timing_sense"]:
            problems.append(f"{' '.join(key)}: the CSV says {row['timing_sense']}, the library {senses.get(key)}")
            continue
        try:
            ratios = [point.ratio for point in derate.kept_points(row, fresh)]
        except derate.DerateError as error:
            problems.append(str(error))
            continue
        for edge, tables in derate.driven(row).items():
            if row["table"] not in tables or not ratios:
                continue
            late, early = factors.get((row["cell"], edge, "late")), factors.get((row["cell"], edge, "early"))
            if late is not None and late < max(ratios):
                problems.append(f"{row['cell']} {row['related_pin']} to {row['pin']} {row['table']}: late {edge} factor "
                                f"{late:g} is below the ratio {max(ratios):g}")
            if early is not None and early > min(ratios):
                problems.append(f"{row['cell']} {row['related_pin']} to {row['pin']} {row['table']}: early {edge} "
                                f"factor {early:g} is above the ratio {min(ratios):g}")
    return problems


def report(path, found, base, sources):
    lines = [f"# Derate playback at eol_{base}", "",
             f"Written by `python -m icwear.playback` from {', '.join(sources)}. Each point lies off the grid in "
             "both axes, a third of the way into its slew interval and two thirds into its load interval, in the cell "
             "of the last slew and first load interval, of the first slew and last load interval, and of the largest "
             "and the smallest mean ratio. The prediction is the fresh table looked up and multiplied by the looked-up ratio, or "
             "added to the looked-up difference where a ratio nearby is undefined, against a direct ngspice run "
             f"of the aged netlist (largest over the sensitising states). Bound: {SHARE:.0%} or {FLOOR * 1e12:g} ps.",
             "", "Three-state groups are played back in the same way. Their direct run is the aged netlist's own "
             "measurement of the group: the enabling edge with the output held at the other rail by a "
             f"{tristate.KEEPER / 1e6:g} MOhm keeper, or the disabling edge into a {tristate.PULL:g} Ohm resistor to "
             "the other rail, timed where the current of the output falls to "
             f"{tristate.RELEASE:.0%} of its enabled value.",
             "", "| cell | arc | table | slew (ps) | load (fF) | fresh (ps) | model | factor | predicted (ps) | "
             "direct (ps) | error (ps) | allowed (ps) | result |", "|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for point in found:
        factor = f"{point.factor:.5f}" if point.model == "ratio" else f"{point.factor * 1e12:+.3f} ps"
        arc = f"{point.related} to {point.pin}" + ("" if point.timing_type == "combinational" else f" ({point.timing_type})")
        lines.append(f"| {point.cell} | {arc} | {point.table} | {point.slew * 1e12:.2f} | "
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
    tcl_path = out / "derate" / f"eol_{base}.tcl"
    try:
        fresh = read_tables(library)
        found = plan(derate.read(csv_path), fresh)
        if not found:
            raise PlaybackError(f"{csv_path} holds no row")
        with csv_path.open(newline="") as handle:
            rows = list(csv.DictReader(handle))
        problems = tcl_problems(read_tcl(tcl_path, f"icwear_{base}"), rows, read_senses(library), fresh)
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
    print(f"derate file {tcl_path}: {'bounds every kept ratio' if not problems else f'{len(problems)} problems'}")
    for problem in problems:
        print(f"miss: {problem}", file=sys.stderr)
    missed = [point for point in found if point.missed]
    for point in missed:
        print(f"miss: {point.cell} {point.related} to {point.pin} ({point.timing_type}) {point.table} at "
              f"{point.slew * 1e12:.1f} ps, "
              f"{point.load * 1e15:.1f} fF: predicted {point.predicted * 1e12:.3f} ps, direct "
              f"{point.direct * 1e12:.3f} ps", file=sys.stderr)
    return 1 if missed or problems else 0


if __name__ == "__main__":
    sys.exit(main())
