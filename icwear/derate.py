import csv
from pathlib import Path
from typing import NamedTuple

import numpy as np

from .characterise.grid import bilinear
from .model import TABLES

FLOOR = 2e-12
# a point sets a cell's derate factor only where its fresh and its aged delay reach this share of its table's fresh
# delay at the centre of the grid; at 30% the late path of the CI chain lay 10.25% above the aged library's (manual,
# section Derate file)
SHARE = 0.35
COLUMNS = ["cell", "related_pin", "pin", "timing_type", "timing_sense", "when", "table", "slews_ns", "loads_pf", "ratio",
           "difference_ps", "ratio_min", "ratio_max", "ratio_centre", "difference_min_ps", "difference_max_ps"]


def ratios(fresh, aged, floor=FLOOR):
    """Aged over fresh, nan where the fresh value lies below floor, since a ratio of a near-zero delay means nothing.

    The ratio is also left undefined where ageing moves the delay by more than its fresh value (a ratio outside 0
    to 2). Such a delay is set by where the output switches within a slow input ramp, so the shift of the threshold
    adds to it: the enable of sg13g2_ebufn_2 at 2.35 ns into 7 fF goes from 11.4 ps to 120.5 ps, and the ratio of
    10.5 beside it cannot be interpolated."""
    fresh, aged = np.asarray(fresh, float), np.asarray(aged, float)
    found = np.full(fresh.shape, np.nan)
    defined = (fresh >= floor) & (np.abs(aged - fresh) <= fresh)
    found[defined] = aged[defined] / fresh[defined]
    return found


def rows(plans, fresh_name, aged_name):
    for plan in plans:
        for arc, group in ((arc, group) for arc in plan.arcs for group in arc.groups):
            for table in TABLES:
                fresh, aged = group.values[fresh_name][table], group.values[aged_name][table]
                ratio = ratios(fresh, aged)
                difference = aged - fresh
                x, y = (arc.slews[0] + arc.slews[-1]) / 2, (arc.loads[0] + arc.loads[-1]) / 2
                centre_fresh = bilinear(arc.slews, arc.loads, fresh, x, y)
                centre = bilinear(arc.slews, arc.loads, aged, x, y) / centre_fresh if centre_fresh >= FLOOR else np.nan
                defined = ratio[np.isfinite(ratio)]
                yield {
                    "cell": plan.name, "related_pin": arc.related, "pin": arc.pin, "timing_type": arc.kind,
                    "timing_sense": group.sense, "when": group.when or "", "table": table,
                    "slews_ns": " ".join(f"{value * 1e9:.6g}" for value in arc.slews),
                    "loads_pf": " ".join(f"{value * 1e12:.6g}" for value in arc.loads),
                    "ratio": " ".join("undefined" if np.isnan(value) else f"{value:.6g}" for value in ratio.ravel()),
                    "difference_ps": " ".join(f"{value * 1e12:.6g}" for value in difference.ravel()),
                    "ratio_min": f"{defined.min():.6g}" if defined.size else "undefined",
                    "ratio_max": f"{defined.max():.6g}" if defined.size else "undefined",
                    "ratio_centre": "undefined" if np.isnan(centre) else f"{centre:.6g}",
                    "difference_min_ps": f"{difference.min() * 1e12:.6g}",
                    "difference_max_ps": f"{difference.max() * 1e12:.6g}",
                }


def write(path, plans, fresh_name, aged_name):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    written = list(rows(plans, fresh_name, aged_name))
    with path.open("w", newline="") as handle:
        writer = csv.DictWriter(handle, COLUMNS)
        writer.writeheader()
        writer.writerows(written)
    fresh = {}
    for plan in plans:
        for arc, group in ((arc, group) for arc in plan.arcs for group in arc.groups):
            for table in TABLES:
                fresh.setdefault(plan.name, {})[(arc.related, arc.pin, arc.kind, group.when or "", table)] = (
                    arc.slews, arc.loads, group.values[fresh_name][table])
    write_tcl(path.with_suffix(".tcl"), written, fresh, f"icwear_{fresh_name}")


def read(path):
    """{(cell, related_pin, pin, timing_type, when, table): (slews s, loads F, ratio, difference s)}"""
    found = {}
    with Path(path).open(newline="") as handle:
        for row in csv.DictReader(handle):
            slews = np.array(row["slews_ns"].split(), float) * 1e-9
            loads = np.array(row["loads_pf"].split(), float) * 1e-12
            shape = (len(slews), len(loads))
            ratio = np.array([np.nan if word == "undefined" else float(word) for word in row["ratio"].split()]).reshape(shape)
            difference = np.array(row["difference_ps"].split(), float).reshape(shape) * 1e-12
            key = (row["cell"], row["related_pin"], row["pin"], row["timing_type"], row["when"], row["table"])
            found[key] = (slews, loads, ratio, difference)
    return found


# OpenSTA applies -rise and -fall of a cell_delay derate by the edge at the arc's input, so each factor is taken
# from the output tables that this input edge drives
DRIVEN = {"positive_unate": {"rise": ("cell_rise",), "fall": ("cell_fall",)},
          "negative_unate": {"rise": ("cell_fall",), "fall": ("cell_rise",)},
          "non_unate": {"rise": ("cell_rise", "cell_fall"), "fall": ("cell_rise", "cell_fall")}}

# a three-state group has one edge of its input, which drives both tables (0 to Z and 1 to Z, or Z to 1 and Z to 0)
THREE_STATE_DRIVEN = {"positive_unate": {"rise": ("cell_rise", "cell_fall")},
                      "negative_unate": {"fall": ("cell_rise", "cell_fall")}}


def driven(row):
    """{input edge: tables that it drives} of a derate row."""
    if row.get("timing_type", "combinational") == "combinational":
        return DRIVEN[row["timing_sense"]]
    return THREE_STATE_DRIVEN[row["timing_sense"]]


def kept(slews, loads, fresh, share=SHARE):
    """(mask of the points whose fresh delay is at least share of the fresh delay at the centre of the grid, that
    centre delay); no point is kept where the centre delay lies below FLOOR."""
    fresh = np.asarray(fresh, float)
    centre = bilinear(slews, loads, fresh, (slews[0] + slews[-1]) / 2, (loads[0] + loads[-1]) / 2)
    if not centre >= FLOOR:
        return np.zeros(fresh.shape, bool), centre
    return fresh >= share * centre, centre


class Point(NamedTuple):
    ratio: float
    slew: float
    load: float
    fresh: float
    share: float


def kept_points(row, fresh, share=SHARE):
    """[Point] of a derate row, in index order, where its ratio is defined, kept() takes the point of the fresh
    table of its group and the aged delay also reaches share of the centre delay; a Point's share is the fresh delay
    over the delay at the centre.

    fresh: {cell: {(related_pin, pin, timing_type, when, table): (slews s, loads F, values s)}}, as read_tables
    gives it."""
    key = (row["related_pin"], row["pin"], row.get("timing_type", "combinational"), row["when"], row["table"])
    table = fresh.get(row["cell"], {}).get(key)
    where = f"{row['cell']} {' '.join(key)}"
    if table is None:
        raise DerateError(f"{where}: no fresh table")
    slews, loads, values = table
    try:
        ratio = np.array([np.nan if word == "undefined" else float(word) for word in row["ratio"].split()])
        indices = [np.array(row[column].split(), float) * scale for column, scale in (("slews_ns", 1e-9),
                                                                                       ("loads_pf", 1e-12))]
    except ValueError as error:
        raise DerateError(f"{where}: {error}") from None
    if ratio.size != np.size(values):
        raise DerateError(f"{where}: {ratio.size} ratios for a fresh table of {np.size(values)} points")
    if not all(index.shape == np.shape(axis) and np.allclose(index, axis, rtol=1e-5, atol=0)
               for index, axis in zip(indices, (slews, loads))):
        raise DerateError(f"{where}: the derate row and the fresh table have different indices")
    ratio = ratio.reshape(np.shape(values))
    taken, centre = kept(slews, loads, values, share)

    # a delay that ageing nearly takes away is as much set by where the output switches within a slow ramp as a
    # small fresh one (the disable of sg13g2_ebufn_2 at 2.507 ns, 104.2 ps fresh and 15.9 ps aged)
    defined = np.isfinite(ratio)
    taken &= defined & (np.where(defined, ratio, 0.0) * np.asarray(values, float) >= share * centre)
    return [Point(float(ratio[i, j]), float(slews[i]), float(loads[j]), float(values[i, j]),
                  float(values[i, j] / centre)) for i, j in zip(*np.nonzero(taken))]


class Extreme(NamedTuple):
    point: Point
    row: dict


def extremes(rows, fresh, share=SHARE):
    """{(cell, input edge, "late" or "early"): Extreme}: the largest and the smallest defined ratio over the points
    that kept() takes, of the tables that the input edge drives; the first of equal ratios in row order."""
    found = {}
    for row in rows:
        for edge, tables in driven(row).items():
            if row["table"] not in tables:
                continue
            for point in kept_points(row, fresh, share):
                late, early = (row["cell"], edge, "late"), (row["cell"], edge, "early")
                if late not in found or point.ratio > found[late].point.ratio:
                    found[late] = Extreme(point, row)
                if early not in found or point.ratio < found[early].point.ratio:
                    found[early] = Extreme(point, row)
    return found


def factors(rows, fresh, share=SHARE):
    """{cell: {(input edge, "late" or "early"): factor}} from derate rows (see extremes)."""
    found = {}
    for (cell, edge, late_early), extreme in extremes(rows, fresh, share).items():
        found.setdefault(cell, {})[(edge, late_early)] = extreme.point.ratio
    return found


def write_tcl(path, rows, fresh, library, share=SHARE):
    lines = [f"# set_timing_derate for library {library}, from the aged over fresh ratios of its cell_rise and",
             f"# cell_fall tables where the fresh delay is at least {share:.0%} of the delay at the centre of the grid",
             "# written by icwear age; -rise and -fall name the input edge, as OpenSTA applies them"]
    for cell, found in sorted(factors(rows, fresh, share).items()):
        for (edge, late_early), value in sorted(found.items()):
            lines.append(f"set_timing_derate -cell_delay -{late_early} -{edge} {value:.6g} "
                         f"[get_lib_cells {library}/{cell}]")
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")


class DerateError(Exception):
    pass


def centre_ratio(path, key):
    """ratio_centre of the row of key (cell, related_pin, pin, timing_type, when, table) in a derate file."""
    rows = []
    with Path(path).open(newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames != COLUMNS:
            raise DerateError(f"{path}: the columns are not those of a derate file")
        for row in reader:
            if (row["cell"], row["related_pin"], row["pin"], row["timing_type"], row["when"], row["table"]) == key:
                rows.append(row)
    if len(rows) != 1:
        raise DerateError(f"{path}: {len(rows)} rows for {' '.join(key)}")
    try:
        return float(rows[0]["ratio_centre"])
    except ValueError:
        raise DerateError(f"{path}: the centre ratio of {' '.join(key)} is {rows[0]['ratio_centre']!r}") from None


def voltage_order(folder, lower, higher, key):
    """(ratio at the lower supply, ratio at the higher): at one process and temperature the aged-over-fresh ratio
    must grow as the supply falls, because a fixed threshold shift takes a larger share of a smaller overdrive."""
    from . import kit

    low, high = kit.corner(lower), kit.corner(higher)
    if (low.process, low.temp) != (high.process, high.temp) or not low.vdd < high.vdd:
        raise DerateError(f"{lower} and {higher} are not one process and temperature at a lower and a higher supply")
    found = [centre_ratio(Path(folder) / f"eol_{name}.csv", key) for name in (lower, higher)]
    if not found[0] > found[1]:
        raise DerateError(f"{' '.join(key)}: the ratio is {found[0]:.6g} at {lower} and {found[1]:.6g} at {higher}, "
                          "and it must be larger at the lower supply")
    return tuple(found)
