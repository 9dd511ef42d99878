import json
import argparse
import csv
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from liberty.parser import parse_liberty

from . import kit
from .characterise.logic import Expression, LogicError, vectors
from .liberty import LibertyError
from .liberty.header import _text as text
from .liberty.header import cell_text, read_header
from .model import TABLES

KINDS = ("default unate", "when", "default non_unate")
SMALL = 40e-12
MATCH = 1e-9

# bins in percent and in ps, open at both ends so that no point falls outside
RELATIVE_STEP, RELATIVE_SPAN = 2.5, 40.0
ABSOLUTE_STEP, ABSOLUTE_SPAN = 0.5, 8.0
QUANTITIES = ("relative (%)", "absolute (ps)")

CELL_NAME = re.compile(r"^[ \t]*cell[ \t]*\(\s*\"?([\w$]+)\"?\s*\)", re.MULTILINE)


class HistogramError(Exception):
    pass


def edges(step, span):
    count = int(round(span / step))
    inner = step * np.arange(-count, count + 1)
    return np.concatenate(([-np.inf], inner, [np.inf]))


RELATIVE_EDGES = edges(RELATIVE_STEP, RELATIVE_SPAN)
ABSOLUTE_EDGES = edges(ABSOLUTE_STEP, ABSOLUTE_SPAN)


@dataclass
class Group:
    cell: str
    related: str
    pin: str
    timing_type: str
    when: str
    sense: str | None
    tables: dict

    @property
    def name(self):
        name = f"{self.cell} {self.related} to {self.pin} ({self.timing_type}"
        return name + (f", when {self.when})" if self.when else ", default)")

    @property
    def kind(self):
        if self.when:
            return "when"
        if self.sense is None:
            raise HistogramError(f"{self.name} has no timing_sense, so its kind is unknown")
        return "default non_unate" if self.sense == "non_unate" else "default unate"


@dataclass
class Point:
    cell: str
    related: str
    pin: str
    when: str
    table: str
    kind: str
    slew: float
    load: float
    written: float
    kit: float
    slowest: float = float("nan")
    state: str = ""

    @property
    def relative(self):
        return (self.written - self.kit) / self.kit

    @property
    def absolute(self):
        return self.written - self.kit

    @property
    def small(self):
        return self.kit < SMALL

    @property
    def kit_below_state(self):
        return self.kit < self.slowest


def histogram(values, bin_edges):
    """Counts per bin; a bin holds its lower edge and not its upper one."""
    values = np.asarray(values, dtype=float)
    if values.size and not np.all(np.isfinite(values)):
        raise HistogramError("a value to bin is not a finite number")
    bins = np.searchsorted(bin_edges, values, side="right") - 1
    return np.bincount(bins, minlength=len(bin_edges) - 1)


def summary(points):
    """Count, median and 90th percentile of the magnitude of the relative error, and the worst point."""
    if not points:
        return {"count": 0, "median": None, "p90": None, "worst": None}
    magnitudes = np.abs([point.relative for point in points])
    worst = points[int(np.argmax(magnitudes))]
    return {"count": len(points), "median": float(np.median(magnitudes)),
            "p90": float(np.percentile(magnitudes, 90)), "worst": worst}


def worst_absolute(points):
    small = [point for point in points if point.small]
    return max(small, key=lambda point: abs(point.absolute)) if small else None


# reading

def cell_names(path):
    return CELL_NAME.findall(Path(path).read_text())


def _table(group, header, where):
    try:
        slews = np.asarray(group.get_array("index_1"), float).ravel() * header.time_scale
        loads = np.asarray(group.get_array("index_2"), float).ravel() * header.capacitance_scale
        values = np.atleast_2d(np.asarray(group.get_array("values"), float)) * header.time_scale
    except (KeyError, TypeError, ValueError) as error:
        raise LibertyError(f"{where}: cannot read the table ({error})") from None
    if values.shape != (len(slews), len(loads)):
        raise LibertyError(f"{where}: values of shape {values.shape} on a {len(slews)}x{len(loads)} index")
    if not np.all(np.isfinite(values)):
        raise LibertyError(f"{where}: holds an entry that is not a finite number")
    return slews, loads, values


def read_groups(path, library_text, header, cell):
    """Inputs of the cell and its timing groups, axes in s and F, values in s."""
    found = cell_text(library_text, cell)
    if found is None:
        raise HistogramError(f"{Path(path).name} has no cell {cell}")
    source = f"{Path(path).name}, cell {cell}"
    try:
        parsed = parse_liberty(f"library (x) {{\n{found}\n}}\n").get_groups("cell")[0]
    except Exception as error:
        raise LibertyError(f"{source}: cannot parse Liberty: {error}") from error

    inputs, groups = [], []
    for pin in parsed.get_groups("pin"):
        name = text(pin.args[0])
        direction = pin.get("direction")
        if direction is not None and text(direction).strip() in ("input", "inout"):
            inputs.append(name)
        for timing in pin.get_groups("timing"):
            if timing.get("related_pin") is None:
                raise LibertyError(f"{source}, pin {name}: a timing group has no related_pin")
            related = text(timing["related_pin"])
            when = timing.get("when")
            sense = timing.get("timing_sense")
            timing_type = timing.get("timing_type")
            group = Group(cell, related, name, "combinational" if timing_type is None else text(timing_type),
                          "" if when is None else text(when).strip(), None if sense is None else text(sense),
                          {})
            for table in TABLES:
                tables = timing.get_groups(table)
                if len(tables) > 1:
                    raise LibertyError(f"{source}: {group.name} gives {table} {len(tables)} times")
                if tables:
                    group.tables[table] = _table(tables[0], header, f"{source}: {group.name}, {table}")
            groups.append(group)
    return inputs, groups


# matching

def same_when(left, right, inputs, where):
    if not left or not right:
        return not left and not right
    try:
        first, second = Expression(left), Expression(right)
        return all(first(vector) == second(vector) for vector in vectors(inputs))
    except LogicError as error:
        raise HistogramError(f"{where}: {error}") from None


def pairs(inputs, written, reference):
    """(written group, kit group) for every group of the cell, failing on any group without its partner."""
    matched = []
    used = set()
    for group in written:
        partners = [index for index, candidate in enumerate(reference)
                    if (candidate.related, candidate.pin, candidate.timing_type) ==
                    (group.related, group.pin, group.timing_type)
                    and same_when(group.when, candidate.when, inputs, group.name)]
        if not partners:
            raise HistogramError(f"written group {group.name} has no kit group")
        if len(partners) > 1:
            raise HistogramError(f"written group {group.name} matches {len(partners)} kit groups")
        if partners[0] in used:
            raise HistogramError(f"written group {group.name} matches a kit group that another written group matched")
        used.add(partners[0])
        partner = reference[partners[0]]
        if group.sense != partner.sense:
            raise HistogramError(f"{group.name} is {group.sense} in the written library and {partner.sense} in the kit")
        matched.append((group, partner))
    for index, candidate in enumerate(reference):
        if index not in used:
            raise HistogramError(f"kit group {candidate.name} is missing from the written library")
    return matched


def position(axis, value, what, where):
    found = np.flatnonzero(np.abs(axis - value) <= MATCH * abs(value))
    if len(found) != 1:
        raise HistogramError(f"{where}: the written {what} lacks the kit point {value:.6g}")
    return int(found[0])


def compare(written, reference):
    """Every kit grid point of the pair of groups, as points."""
    found = []
    missing = sorted(set(reference.tables) ^ set(written.tables))
    if missing:
        raise HistogramError(f"{written.name}: table {', '.join(missing)} is in only one of the libraries")
    if not reference.tables:
        return found
    kind = reference.kind
    for table in TABLES:
        if table not in reference.tables:
            continue
        where = f"{written.name}, {table}"
        kit_slews, kit_loads, kit_values = reference.tables[table]
        slews, loads, values = written.tables[table]
        rows = [position(slews, slew, "index_1", where) for slew in kit_slews]
        columns = [position(loads, load, "index_2", where) for load in kit_loads]
        for i, row in enumerate(rows):
            for j, column in enumerate(columns):
                if not kit_values[i, j] > 0:
                    raise HistogramError(f"{where}: the kit value {kit_values[i, j]:.6g} s at "
                                         f"{kit_slews[i]:.6g} s, {kit_loads[j]:.6g} F is not above zero")
                found.append(Point(written.cell, written.related, written.pin, written.when, table, kind,
                                   kit_slews[i], kit_loads[j], values[row, column], kit_values[i, j]))
    return found


# side states

def side_states(points, evidence, inputs):
    """Groups whose kit values lie below the slowest side state, with the points marked."""
    grouped = {}
    for point in points:
        grouped.setdefault((point.cell, point.related, point.pin, point.table), []).append(point)

    findings = []
    for (cell, related, pin, when, table), states in sorted(evidence.items()):
        where = f"side-state runs of {cell} {related} to {pin} when '{when}' {table}"
        candidates = grouped.get((cell, related, pin, table), [])
        whens = sorted({point.when for point in candidates
                        if same_when(point.when, when or "", inputs.get(cell, []), where)})
        if len(whens) != 1:
            raise HistogramError(f"{where}: {'no' if not whens else len(whens)} compared group matches")
        chosen = [point for point in candidates if point.when == whens[0]]
        slews = sorted({point.slew for point in chosen})
        loads = sorted({point.load for point in chosen})
        if not states:
            raise HistogramError(f"{where}: no state is given")
        tables = {}
        for key, values in states.items():
            values = np.asarray(values, dtype=float)
            if values.shape != (len(slews), len(loads)):
                raise HistogramError(f"{where}: state {key} has shape {values.shape}, the kit table "
                                     f"{len(slews)}x{len(loads)}")
            # a delay may be negative where the output switches before a slow input reaches 50% (-8.3 ps on
            # sg13g2_a221oi_1 C1 to Y at typ_1p50V_25C); a transition may not
            positive = table.endswith("_transition")
            if np.any(np.isinf(values)) or np.all(np.isnan(values)) or \
                    (positive and np.any(values[np.isfinite(values)] <= 0)):
                raise HistogramError(f"{where}: state {key} holds no measured value, or a transition that is not "
                                     "above zero")
            tables[key] = values

        below = []
        for point in chosen:
            i, j = slews.index(point.slew), loads.index(point.load)
            measured = {key: values[i, j] for key, values in tables.items() if np.isfinite(values[i, j])}
            if not measured:
                continue
            point.state = max(measured, key=measured.get)
            point.slowest = measured[point.state]
            if point.kit_below_state:
                below.append(point)
        if below:
            findings.append(below)
    return findings


# outputs

def _percent(value):
    return "-" if value is None else f"{value * 100:.2f}"


def _ps(value):
    return f"{value * 1e12:.3f}"


def _arc(point):
    when = f" when {point.when}" if point.when else ""
    return f"{point.cell} {point.related} to {point.pin}{when}"


def markdown(points, findings, evidence_given):
    lines = ["## Fresh tables against the kit", "",
             "Every fresh table is compared with the kit's table of the same timing group at the kit's own grid "
             "points, which are grid points of the written table. The relative error is (written - kit) / kit, "
             "and the median and the 90th percentile are of its magnitude. Where the kit value is below "
             f"{SMALL * 1e12:g} ps the error in ps is given as well. The histograms are in histograms.png and "
             "their bins in histograms.csv.", "",
             "| table | kind | points | median (%) | 90th percentile (%) | worst (%) | worst at | slew (ps) "
             f"| load (fF) | written (ps) | kit (ps) | kit below {SMALL * 1e12:g} ps | worst there (ps) "
             "| kit below slowest state |",
             "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for table in TABLES:
        for kind in KINDS:
            chosen = [point for point in points if (point.table, point.kind) == (table, kind)]
            found = summary(chosen)
            worst = found["worst"]
            if worst is None:
                lines.append(f"| {table} | {kind} | 0 | - | - | - | - | - | - | - | - | 0 | - | - |")
                continue
            small = worst_absolute(chosen)
            note = "-"
            if worst.kit_below_state:
                note = f"{(worst.kit - worst.slowest) / worst.slowest * 100:+.1f}% ({worst.state})"
            lines.append(f"| {table} | {kind} | {found['count']} | {_percent(found['median'])} "
                         f"| {_percent(found['p90'])} | {worst.relative * 100:+.2f} | {_arc(worst)} "
                         f"| {worst.slew * 1e12:.1f} | {worst.load * 1e15:.2f} | {_ps(worst.written)} | {_ps(worst.kit)} "
                         f"| {sum(point.small for point in chosen)} "
                         f"| {'-' if small is None else f'{small.absolute * 1e12:+.3f}'} | {note} |")

    lines += ["", "### Kit below its own side states", ""]
    if not evidence_given:
        lines.append("No side-state runs were given, so no error is traced to the kit.")
    elif not findings:
        lines.append(f"Side-state runs cover {evidence_given} of the compared tables, and no kit value lies below "
                     "the slowest state's run.")
    else:
        lines.append(f"Side-state runs cover {evidence_given} of the compared tables. Each line below is a kit table that "
                     "lies below the run of the slowest sensitising state at some of its own grid points. The error "
                     "of the written table there is the kit's.")
        lines.append("")
        for below in findings:
            shares = [(point.kit - point.slowest) / point.slowest for point in below]
            deepest = below[int(np.argmin(shares))]
            lines.append(f"- {_arc(deepest)} ({deepest.kind}) {deepest.table}: below at {len(below)} points, by "
                         f"{-max(shares) * 100:.1f}% to {-min(shares) * 100:.1f}%. At {deepest.slew * 1e12:.1f} ps "
                         f"and {deepest.load * 1e15:.2f} fF the kit gives {_ps(deepest.kit)} ps and the slowest "
                         f"state ({deepest.state}) {_ps(deepest.slowest)} ps.")
    return "\n".join(lines) + "\n"


def bins(points):
    """(table, kind, quantity, low, high, count) for every class and bin."""
    rows = []
    for table in TABLES:
        for kind in KINDS:
            chosen = [point for point in points if (point.table, point.kind) == (table, kind)]
            for quantity, bin_edges, values in (
                    (QUANTITIES[0], RELATIVE_EDGES, [point.relative * 100 for point in chosen]),
                    (QUANTITIES[1], ABSOLUTE_EDGES, [point.absolute * 1e12 for point in chosen if point.small])):
                counts = histogram(values, bin_edges)
                rows += [(table, kind, quantity, bin_edges[index], bin_edges[index + 1], int(count))
                         for index, count in enumerate(counts)]
    return rows


def write_csv(path, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["table", "kind", "quantity", "low", "high", "count"])
        writer.writerows([table, kind, quantity, f"{low:g}", f"{high:g}", count]
                         for table, kind, quantity, low, high, count in rows)


def plot(path, rows):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(len(TABLES), 2, figsize=(9, 9), squeeze=False)
    for row, table in enumerate(TABLES):
        for column, (quantity, step) in enumerate(zip(QUANTITIES, (RELATIVE_STEP, ABSOLUTE_STEP))):
            panel = axes[row][column]
            outside = []
            for kind in KINDS:
                chosen = [entry for entry in rows if entry[:3] == (table, kind, quantity)]
                total = sum(entry[5] for entry in chosen)
                if not total:
                    continue
                inner = [entry for entry in chosen if np.isfinite(entry[3]) and np.isfinite(entry[4])]
                panel.stairs([entry[5] for entry in inner], [inner[0][3]] + [entry[4] for entry in inner],
                             label=f"{kind} ({total})")
                low, high = chosen[0][5], chosen[-1][5]
                if low or high:
                    outside.append(f"{kind}: {low} below, {high} above")
            panel.set_title(f"{table}, {quantity}", fontsize=9)
            panel.tick_params(labelsize=7)
            if panel.get_legend_handles_labels()[0]:
                panel.legend(fontsize=7)
            else:
                panel.text(0.5, 0.5, "no point", ha="center", va="center", transform=panel.transAxes, fontsize=8)
            if outside:
                panel.text(0.02, 0.95, "\n".join(outside), transform=panel.transAxes, va="top", fontsize=6)
            panel.set_xlim(-(RELATIVE_SPAN if column == 0 else ABSOLUTE_SPAN) - step,
                           (RELATIVE_SPAN if column == 0 else ABSOLUTE_SPAN) + step)
    figure.tight_layout()
    figure.savefig(path, dpi=72)
    pyplot.close(figure)


def write(report_folder, written_library, kit_library, cells, evidence=None):
    """Write histograms.png and histograms.csv and return the Markdown section."""
    cells = list(cells)
    if not cells:
        raise HistogramError("no cell to compare")
    if len(set(cells)) != len(cells):
        raise HistogramError("a cell is named twice")
    written_library, kit_library = Path(written_library), Path(kit_library)
    written_header = read_header(None, path=written_library)
    kit_header = read_header(None, path=kit_library)
    written_text, kit_text = written_library.read_text(), kit_library.read_text()

    points, inputs = [], {}
    for cell in cells:
        kit_inputs, reference = read_groups(kit_library, kit_text, kit_header, cell)
        _, written = read_groups(written_library, written_text, written_header, cell)
        inputs[cell] = kit_inputs
        for group, partner in pairs(kit_inputs, written, reference):
            points += compare(group, partner)
    if not points:
        raise HistogramError(f"no kit grid point of {', '.join(cells)} was compared")

    findings = side_states(points, evidence or {}, inputs)
    rows = bins(points)
    folder = Path(report_folder)
    folder.mkdir(parents=True, exist_ok=True)
    write_csv(folder / "histograms.csv", rows)
    plot(folder / "histograms.png", rows)
    return markdown(points, findings, len(evidence or {}))


def read_states(path):
    """Evidence for write() from the JSON that icwear age writes: a list of groups, each with cell, related_pin,
    pin, when, table and states {state key: rows at the kit's grid points in seconds, null where not run}."""
    try:
        groups = json.loads(Path(path).read_text())
        return {(group["cell"], group["related_pin"], group["pin"], group["when"], group["table"]):
                {key: np.array([[np.nan if value is None else value for value in row] for row in rows], float)
                 for key, rows in group["states"].items()} for group in groups}
    except (KeyError, TypeError, ValueError) as error:
        raise HistogramError(f"{path}: cannot read the side-state runs ({error})") from None


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m icwear.histograms",
                                     description="error histograms of a fresh library against the kit's tables")
    parser.add_argument("--library", required=True, help="the fresh merged library")
    parser.add_argument("--corner", default="typ_1p20V_25C", help="base corner of the kit's shipped Liberty")
    parser.add_argument("--out", default="build/eol/report")
    parser.add_argument("--cells", help="comma-separated cells; every cell of the library by default")
    parser.add_argument("--states", help="side-state runs written by icwear age (report/states_BASE.json)")
    arguments = parser.parse_args(argv)
    if arguments.corner.startswith("eol_"):
        print(f"corner {arguments.corner}: the kit has no aged corner, give the base corner", file=sys.stderr)
        return 2
    try:
        library = Path(arguments.library)
        cells = arguments.cells.split(",") if arguments.cells else cell_names(library)
        evidence = read_states(arguments.states) if arguments.states else None
        text = write(arguments.out, library, kit.liberty(arguments.corner), cells, evidence)
        out = Path(arguments.out)
        (out / "histograms.md").write_text(
            f"# Fresh tables against the kit at {arguments.corner}\n\nWritten by `python -m icwear.histograms` from "
            f"{library} for {', '.join(cells)}.\n\n" + text)
    except (HistogramError, LibertyError, kit.KitError, OSError) as error:
        print(f"histograms could not run: {error}", file=sys.stderr)
        return 2
    print(f"histograms {arguments.corner}: {out / 'histograms.md'}, {out / 'histograms.png'}, "
          f"{out / 'histograms.csv'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
