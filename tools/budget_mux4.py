import os

os.environ.update(OMP_NUM_THREADS="1", OPENBLAS_NUM_THREADS="1")

import datetime
import multiprocessing
import re
import shutil
import tempfile
import time
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from icwear import kit, netlist
from icwear.characterise import flow, grid, tasks
from icwear.characterise.logic import Expression, side_states
from icwear.liberty import header
from icwear.spice import engine

CELL, RELATED, PIN = "sg13g2_mux4_1", "S0", "X"
CORNERS = ("typ_1p20V_25C", "slow_1p08V_125C")
STATE = {"A0": 0, "A1": 1, "A2": 0, "A3": 0, "S1": 0}
THRESHOLDS = [0.5, 0.2, 0.8]
ROOT = Path(__file__).resolve().parents[1]
BUILD = ROOT / "build" / "budget"
REPORT = ROOT / "reports" / "budget_mux4.md"


def measure(spec):
    machine = engine.engine()
    records, plain = [], machine.run

    def timed(commands, vectors):
        begin = time.perf_counter()
        try:
            return plain(commands, vectors)
        finally:
            records.append((commands, time.perf_counter() - begin))

    machine.run = timed
    begin = time.perf_counter()
    machine.use(engine.Deck(spec["deck"]["name"], spec["deck"]["text"], spec["deck"]["files"]))
    loading = time.perf_counter() - begin

    # a failed point is recorded and the points after it are still timed
    failures, remaining = [], list(spec["points"])
    begin, cpu = time.perf_counter(), time.process_time()
    while remaining:
        done = len(records)
        try:
            tasks.arc_points({**spec, "points": remaining})
            remaining = []
        except Exception as error:
            failures.append(f"{type(error).__name__}: {error}")
            if len(records) == done:
                break
            remaining = remaining[remaining.index(point_of(records[-1][0], remaining)) + 1:]
    wall, cpu = time.perf_counter() - begin, time.process_time() - cpu

    transients = [(spec["points"].index(point_of(commands, spec["points"])), seconds) for commands, seconds in records]
    return {"loading": loading, "wall": wall, "cpu": cpu, "transients": transients, "failures": failures,
            "version": machine.ngspice.version.strip("* ")}


def point_of(commands, points):
    text = "\n".join(commands)
    load = float(re.search(r"alter cload_\w+ = (\S+)", text).group(1))
    start, end = map(float, re.search(r"\[ 0 0 (\S+) 0 (\S+) ", text).groups())
    slew = (end - start) * (THRESHOLDS[2] - THRESHOLDS[1])
    return min(points, key=lambda point: abs(point["slew"] / slew - 1) + abs(point["load"] / load - 1))


def timing_run(spec):
    context = multiprocessing.get_context("spawn")
    with tempfile.TemporaryDirectory(prefix="budget_mux4_") as cache, \
            ProcessPoolExecutor(1, mp_context=context, initializer=engine.local, initargs=(str(BUILD), cache)) as executor:
        return executor.submit(measure, spec).result()


def summary(run, points):
    seconds = [spent for _, spent in run["transients"]]
    per_point = {}
    for index, spent in run["transients"]:
        count, total = per_point.get(index, (0, 0.0))
        per_point[index] = (count + 1, total + spent)
    slowest = max(per_point, key=lambda index: per_point[index][1]) if per_point else None
    count, total = per_point.get(slowest, (0, 0.0))
    return {"points": len(points), "transients": len(seconds), "wall": run["wall"], "cpu": run["cpu"],
            "loading": run["loading"], "mean": sum(seconds) / len(seconds) if seconds else float("nan"),
            "largest": max(seconds, default=float("nan")), "failures": run["failures"],
            "slowest": f"{where(points[slowest])}, {count} tran, {total:.2f} s" if per_point else "-",
            "slowest point": points[slowest] if per_point else None}


def where(point):
    return f"{point['slew'] * 1e9:.4g} ns, {point['load'] * 1e15:.4g} fF"


def markdown(head, rows):
    lines = ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    return "\n".join(lines + ["| " + " | ".join(map(str, row)) + " |" for row in rows])


def main():
    today, load = datetime.date.today().isoformat(), os.getloadavg()
    shutil.rmtree(BUILD / "run", ignore_errors=True)
    BUILD.mkdir(parents=True, exist_ok=True)
    subcircuit = netlist.read(CELL)
    netlist_path = BUILD / f"{CELL}.sp"
    netlist_path.write_text(netlist.fresh(subcircuit))
    inputs = [port for port in subcircuit.signals if port != PIN]

    # arc, side state and axes
    kit_cell = header.read_cell(CORNERS[0], CELL)
    function = Expression(kit_cell["pins"][PIN]["function"])
    after = [function({**STATE, RELATED: 1}), function({**STATE, RELATED: 0})]
    if after != [1, 0]:
        raise SystemExit(f"side state {STATE} does not make {PIN} follow {RELATED}")
    groups = [group for data in kit_cell["pins"].values() for group in data.get("timing", [])]
    table = next(group for group in groups if group["related_pin"] == RELATED)
    slews = [value * 1e-9 for value in table["index_1"]]
    loads = [value * 1e-12 for value in table["index_2"]]
    runs = {"grid": [(slew, load) for slew in slews for load in loads],
            "centres": [(slew, load) for slew, load, _, _ in grid.centres(slews, loads)],
            "corner point alone": [(slews[-1], loads[-1])]}

    # groups without a when condition can need every sensitising side state
    sensitising = sum(1 if group["when"] else sum(map(len, side_states(function, inputs, group["related_pin"]).values()))
                      for group in groups)

    rows, estimates, failures, version, deck_loads = [], [], [], "-", []
    for name in CORNERS:
        corner = kit.corner(name)
        deck = flow.deck("arc.sp.j2", f"{CELL}_{RELATED}_{PIN}_{name}", corner, subcircuit, netlist_path, inputs, [PIN])
        found, queue = {}, list(runs.items())
        for label, pairs in queue:
            points = [{"slew": slew, "load": load, "state": STATE, "after": after} for slew, load in pairs]
            spec = {"deck": deck, "vdd": corner.vdd, "thresholds": THRESHOLDS, "related": RELATED, "pin": PIN,
                    "sense": "positive_unate", "inputs": inputs, "outputs": [PIN], "points": points}
            run = timing_run(spec)
            version = run["version"]
            result = found[label] = summary(run, points)
            rows.append([name, label, result["points"], result["transients"], f"{result['wall']:.2f}",
                         f"{result['cpu']:.2f}", f"{result['mean']:.3f}", f"{result['largest']:.3f}",
                         result["slowest"], len(result["failures"])])
            failures += [f"{name}, {label}: {message}" for message in result["failures"]]
            slowest = result["slowest point"]
            if label == "grid" and slowest and (slowest["slew"], slowest["load"]) != runs["corner point alone"][0]:
                queue.append(("slowest grid point alone", [(slowest["slew"], slowest["load"])]))
            print(*rows[-1][:5], flush=True)

        # whole cell
        grid_wall, centre_wall, loading = found["grid"]["wall"], found["centres"]["wall"], found["grid"]["loading"]
        per_state = grid_wall + centre_wall + loading
        deck_loads.append(f"{loading:.2f} s at {name}")
        transients = found["grid"]["transients"] + found["centres"]["transients"]
        for basis, states in (("one state per timing group", len(groups)), ("every sensitising side state", sensitising)):
            estimates.append([name, basis, states, states * transients,
                              f"{states} x ({grid_wall:.2f} + {centre_wall:.2f} + {loading:.2f}) s = "
                              f"{states * per_state:.0f} s ({states * per_state / 60:.1f} min)"])

    head = ["corner", "run", "points", "transients", "wall (s)", "CPU (s)", "mean s/tran", "largest s/tran",
            "slowest point", "failed points"]
    estimate_head = ["corner", "basis", "states", "transients", "wall time in one process"]
    failed = "\n".join(f"- {message}" for message in failures) if failures else "No point failed."
    text = "\n".join([
        f"# Simulation budget for {CELL}",
        "",
        f"The {RELATED} to {PIN} arc of {CELL} was timed with the icwear engine ({version}) on the fresh netlist. "
        f"The side state is {flow.state_key(STATE)}, in which {PIN} follows {RELATED} (positive unate). "
        f"The grid is the 7x7 kit table, with slews from {table['index_1'][0]} to {table['index_1'][-1]} ns and "
        f"loads from {table['index_2'][0] * 1e3:g} to {table['index_2'][-1] * 1e3:g} fF. "
        "The centres are the 36 cell midpoints that refinement checks. The corner point (largest slew and load) "
        "and, where it differs, the grid point that took longest in the grid run are also timed on their own.",
        "",
        "Every run was made in a new worker process with an empty cache, one point after another, on one thread. "
        "The deck is loaded before the clock starts, so wall time covers the points only and the deck load is "
        "listed separately. A point can take more than one transient, because the engine extends the window when "
        "the output has not settled.",
        "",
        "Note that ngspice starts two OpenMP threads per process unless `num_threads` is set, whatever "
        "OMP_NUM_THREADS says. The engine sets `num_threads=1`, and CPU time equal to wall time shows one thread. "
        f"The measurement rules are \"{tasks.RULES}\". The load average of the host was {load[0]:.1f} at the start "
        f"and {os.getloadavg()[0]:.1f} at the end.",
        "",
        markdown(head, rows),
        "",
        "Loading the deck before the grid run took " + " and ".join(deck_loads) + ".",
        "",
        "## Estimate per corner",
        "",
        f"The kit lists {len(groups)} timing groups for {CELL}, all on pin {PIN}. The first estimate gives every group "
        "one side state with a full grid and the centre checks, at the measured cost of this arc and state, "
        "plus one deck load. The second gives every sensitising side state of a group without a when condition "
        f"its own table, which makes {sensitising} states in all.",
        "",
        markdown(estimate_head, estimates),
        "",
        "## Failures",
        "",
        failed,
        "",
        f"Made with `python tools/budget_mux4.py` on {today}.",
        ""])
    REPORT.parent.mkdir(parents=True, exist_ok=True)
    REPORT.write_text(text)
    print()
    print(markdown(head, rows))
    print()
    print(markdown(estimate_head, estimates))
    print()
    print(failed)


if __name__ == "__main__":
    main()
