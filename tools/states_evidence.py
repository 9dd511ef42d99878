"""Cost of characterising cells, and every side state against its groups' tables on the final index.

Run from the project root: python tools/states_evidence.py --cells sg13g2_mux4_1 --jobs 6 --out build/evidence.
The cells are characterised fresh and aged at typ_1p20V_25C as icwear age does, from an empty cache, and the cost
of that run is printed. Then every sensitising state of every arc is simulated at every point and cell centre of
the arc's final index, and the largest excess of a state over each group's table (at the points) or over its
bilinear interpolation (at the centres) is written to OUT/states_evidence.md.
"""
import argparse
import json
import shutil
import time
from pathlib import Path

import numpy as np

from icwear import age, profile as profile_module
from icwear.characterise import flow, grid
from icwear.model import TABLES
from icwear.spice.engine import pool

BASE = "typ_1p20V_25C"


def excess(arc, group, measured, corner, places, at):
    """{table: (largest share above the group's table, state, slew, load)} over every state of the group, at the
    index points (at "point") or at the cell centres, where the table is interpolated."""
    found = {}
    for table in TABLES:
        values = group.values[corner.name][table]
        worst = (-np.inf, None, None, None)
        for key in group.keys:
            for slew, load in places:
                value = measured[(arc.name, corner.name, key, float(slew), float(load))][table]
                if at == "point":
                    expected = values[np.searchsorted(arc.slews, slew), np.searchsorted(arc.loads, load)]
                else:
                    expected = grid.bilinear(arc.slews, arc.loads, values, slew, load)
                share = (value - expected) / abs(expected)
                if share > worst[0]:
                    worst = (share, key, slew, load)
        found[table] = worst
    return found


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--cells", required=True)
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--out", default="build/evidence")
    options = parser.parse_args()
    out = Path(options.out).resolve()
    shutil.rmtree(out, ignore_errors=True)
    profile = profile_module.load("tests/cases/eol.toml")
    (fresh, aged), _, plans = age.check(options.cells.split(","), BASE, profile)
    lines = []
    with pool(out / "build", options.jobs) as executor:
        age.prepare(executor, plans, profile, fresh, aged, out / "netlists")
        started, cpu = time.time(), age._cpu_seconds()
        characteriser = flow.Characteriser(executor, [fresh, aged], out, print)
        characteriser.run(plans)
        cost = {"wall": time.time() - started, **characteriser.counts}
        points = sum(len(arc.slews) * len(arc.loads) for plan in plans for arc in plan.arcs) * 2
        print(json.dumps(cost), flush=True)
        lines += [f"Characterisation of {options.cells}, fresh and aged at {BASE}, {options.jobs} workers: "
                  f"{cost['wall']:.0f} s of wall time, {cost['transients']} transients, {cost['simulated']} points "
                  f"simulated, {points} grid points of the final indices.", ""]

        # every state at every point and centre of the final index
        requests = []
        for plan in plans:
            for arc in plan.arcs:
                points_of = [(slew, load) for slew in arc.slews for load in arc.loads]
                centres = [(x, y) for x, y, _, _ in grid.centres(arc.slews, arc.loads)]
                requests += [(plan, arc, corner, state, points_of + centres)
                             for corner in (fresh, aged) for state in arc.states]
        measured = characteriser.measure(requests)
    cpu = age._cpu_seconds() - cpu
    lines += [f"CPU time of both runs, workers included: {cpu:.0f} s.", "",
              "| arc | group | states | full grid | at centres | corner | table | largest excess at a point | state "
              "| slew (ps) | load (fF) | largest excess at a centre | state | slew (ps) | load (fF) |",
              "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for plan in plans:
        for arc in plan.arcs:
            points_of = [(slew, load) for slew in arc.slews for load in arc.loads]
            centres = [(x, y) for x, y, _, _ in grid.centres(arc.slews, arc.loads)]
            for group in arc.groups:
                full = sum(key in arc.selected for key in group.keys)
                centred = len(arc.at_centres(group.keys))
                for corner in (fresh, aged):
                    on_points = excess(arc, group, measured, corner, points_of, "point")
                    on_centres = excess(arc, group, measured, corner, centres, "centre")
                    for table in TABLES:
                        cells = []
                        for share, key, slew, load in (on_points[table], on_centres[table]):
                            cells += [f"{share:+.3%}", key, f"{slew * 1e12:.4g}", f"{load * 1e15:.4g}"]
                        lines.append(f"| {arc.name} | {group.label} | {len(group.keys)} | {full} | {centred} "
                                     f"| {corner.name} | {table} | " + " | ".join(cells) + " |")
    (out / "states_evidence.md").write_text("\n".join(lines) + "\n")
    print(f"wrote {out / 'states_evidence.md'}")


if __name__ == "__main__":
    main()
