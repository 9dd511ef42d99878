"""CPU time, time points and values of one 7x7 grid per arc, run by the engine and as two copies of the cell in one
transient.

Run from the project root: python tools/two_copy_probe.py [--out build/two_copy]. Each arc and variant runs in its own
process on one thread, one point after another, from an empty cache, two processes at a time. Prints one line per arc
and variant and writes the table to OUT/probe.md and the values to OUT/probe.json.
"""
import argparse
import json
import math
import multiprocessing
import os
import subprocess
import tempfile
import time
from pathlib import Path

# before numpy loads, so that no library of the process starts threads of its own
os.environ["OMP_NUM_THREADS"] = "1"

import numpy as np

from icwear.characterise import tasks
from icwear.characterise.measure import MeasurementError, settle_time, settled
from icwear.spice.engine import engine
from icwear.spice.ngspice import SimulationError

CORNER = "typ_1p20V_25C"
ARCS = {"sg13g2_nor2b_1": ("A", "Y", {"B_N": 1}),
        "sg13g2_xnor2_1": ("A", "Y", {"B": 0}),
        "sg13g2_a221oi_1": ("A1", "Y", {"A2": 1, "B1": 0, "B2": 0, "C1": 0})}
ENGINE, COPIES = "engine", "two copies"
VARIANTS = (ENGINE, COPIES)
DELAYS = ("cell_rise", "cell_fall")
SLEWS = ("rise_transition", "fall_transition")
SAVING = 0.10
AGREEMENT = 0.001

# nets of the copy driven by the falling edge
SUFFIX = "_fall"


class ProbeError(Exception):
    pass


def doubled(deck, subcircuit, inputs, outputs):
    """The engine's deck with a second copy of the cell on nets of its own, with its own sources and loads."""
    text = deck["text"]
    if not text.endswith(".end\n"):
        raise ProbeError(f"deck {deck['name']} does not end with .end")
    ports = [port + SUFFIX if port in subcircuit.signals else port for port in subcircuit.ports]
    lines = [f"Xcopy {' '.join(ports)} {subcircuit.name}"]
    lines += [f"V{pin.lower()}{SUFFIX} {pin}{SUFFIX} 0 pwl(0 0 1 0)" for pin in inputs]
    lines += [f"Cload_{pin.lower()}{SUFFIX} {pin}{SUFFIX} 0 1f" for pin in outputs]
    return {**deck, "name": deck["name"] + "_two_copies",
            "text": text.removesuffix(".end\n") + "\n".join(lines) + "\n.end\n"}


class TwoCopies(tasks.TwoEdges):
    """Both edges of a point in one transient: the deck's own cell takes the rising input and the copy the falling
    one, each from its own DC operating point.

    The window, the guessed output edges, the extensions and the one rerun follow the engine's rules per edge, and
    the run takes the smaller of the two steps and the longer of the two windows."""

    def simulate(self, point, extra=()):
        if not self.stops(point):
            raise ProbeError("two copies are run only on an arc whose output switches between rails")
        recalled = [self.recall(rising, point) for rising in (True, False)]
        window = max(window for window, _ in recalled) * tasks.SPARE
        guesses = [guess for _, guess in recalled]
        outputs = [f"v({self.spec['pin']})", f"v({self.spec['pin']}{SUFFIX})"]
        targets = [self.vdd * level for level in point["after"]]
        extensions = reruns = 0
        while True:
            waves = self.transient_of_both(point, window, guesses, ["time", *outputs])
            stopped = engine().stopped
            _, times = self.commands_of_both(point, window, guesses)
            start, stop, ramp = times
            moments = waves["time"]
            if not stopped and moments[-1] < stop * (1 - 1e-6):
                raise MeasurementError(f"transient stopped at {moments[-1]:.4g} s of {stop:.4g} s")
            if moments[-1] <= start:
                raise MeasurementError("both outputs were in their final bands before the inputs moved")
            inside = [settled(moments, waves[output], moments[-1], target, self.vdd, tasks.REACH)
                      for output, target in zip(outputs, targets)]
            if all(inside):
                measured = [self.measured_ramp(waves[output], moments, times, point, rising)
                            for output, rising in zip(outputs, (True, False))]

                # only a guess that left the shared step too coarse asks for the rerun
                better = [found if self.step(ramp, guess) > self.step(ramp, found) * (1 + 1e-9) else guess
                          for guess, found in zip(guesses, measured)]
                if reruns < 1 and self.shared_step(ramp, guesses) > self.shared_step(ramp, better) * (1 + 1e-9):
                    guesses, reruns = better, reruns + 1
                    continue
                for rising, output, target, found in zip((True, False), outputs, targets, measured):
                    reached = settle_time(moments, waves[output], start + ramp, moments[-1], target, self.vdd,
                                          tasks.REACH)
                    self.remember(rising, point, max(0.2e-9, 2 * min(reached, window)), found)
                pin = f"v({self.spec['pin']})"
                return [({"time": moments, pin: waves[output]}, times) for output in outputs]
            if extensions == tasks.EXTENSIONS:
                raise MeasurementError(f"outputs did not come within {tasks.REACH:.0%} of their rails after "
                                       f"{tasks.EXTENSIONS} extensions, window {window:.4g} s, at slew "
                                       f"{point['slew']:.4g} s, load {point['load']:.4g} F")
            extensions, window = extensions + 1, window * 4
            guesses = [guess if done else max(guess, window / 8) for guess, done in zip(guesses, inside)]

    def shared_step(self, ramp, guesses):
        return min(self.step(ramp, guess) for guess in guesses)

    def commands_of_both(self, point, window, guesses, finer=1):
        """The engine's commands of each edge, the falling one moved onto the copy, with one stop that needs both
        outputs in their bands and one tran line at the shared step."""
        rise, times = self.commands(point, True, window, finer, guesses[0])
        fall, _ = self.commands(point, False, window, finer, guesses[1])
        start, stop, ramp = times
        step = self.shared_step(ramp, guesses) / finer
        lines = [line for line in rise if line.startswith("alter")]
        for line in fall:
            if line.startswith("alter"):
                lines.append(self.moved(line))
        stops = [line for line in rise if line.startswith("stop when")]
        stops += [self.moved(line) for line in fall if line.startswith("stop when")]
        if len(stops) != 2:
            raise ProbeError(f"expected a stop line for each edge, got {stops}")
        lines.append(stops[0] + " " + stops[1].removeprefix("stop "))
        lines.append(f"tran {step:.6g} {stop:.9g} 0 {step:.6g}")
        return lines, times

    def moved(self, line):
        for pin in self.spec["inputs"]:
            source = tasks._source(pin)
            line = line.replace(f"@{source}[", f"@{source}{SUFFIX}[")
        for pin in self.spec["outputs"]:
            line = line.replace(f"cload_{pin.lower()} ", f"cload_{pin.lower()}{SUFFIX} ")
            line = line.replace(f"v({pin.lower()})", f"v({pin.lower()}{SUFFIX})")
        return line

    def transient_of_both(self, point, window, guesses, vectors):
        for finer in (1, tasks.RETRY_FINER):
            lines, _ = self.commands_of_both(point, window, guesses, finer)
            engine().use(self.deck)
            try:
                return engine().run(lines, vectors)
            except SimulationError as error:
                if "timestep too small" not in str(error).lower() or finer != 1:
                    raise SimulationError(f"{error} (window {window:.4g} s, step divided by {finer})") from None


def run(cell, variant, out):
    from icwear import kit, netlist
    from icwear.characterise import flow
    from icwear.characterise.logic import Expression
    from icwear.liberty import header
    from icwear.spice import engine as engine_module

    related, pin, state = ARCS[cell]
    folder = Path(out) / cell / variant.replace(" ", "_")
    folder.mkdir(parents=True, exist_ok=True)
    subcircuit = netlist.read(cell)
    path = folder / f"{cell}.sp"
    path.write_text(netlist.fresh(subcircuit))
    kit_cell = header.read_cell(CORNER, cell)
    function = Expression(kit_cell["pins"][pin]["function"])
    after = [function({**state, related: 1}), function({**state, related: 0})]
    inputs = [port for port in subcircuit.signals if port != pin]
    corner = kit.corner(CORNER)
    group = next(group for group in kit_cell["pins"][pin]["timing"] if group["related_pin"] == related)
    slews, loads = np.array(group["index_1"]) * 1e-9, np.array(group["index_2"]) * 1e-12
    deck = flow.deck("arc.sp.j2", f"probe_{cell}_{related}_{pin}", corner, subcircuit, path, inputs, [pin])
    if variant == COPIES:
        deck = doubled(deck, subcircuit, inputs, [pin])
    spec = {"deck": deck, "vdd": corner.vdd, "thresholds": flow.SHARES, "related": related, "pin": pin,
            "sense": "-", "inputs": inputs, "outputs": [pin], "points": []}
    runner = (TwoCopies if variant == COPIES else tasks.TwoEdges)(spec, follow_output=True)

    with tempfile.TemporaryDirectory() as cache:
        machine = engine_module.local(str(folder), cache)
        counts = {"points": 0, "transients": 0}
        plain = machine.run

        def counted(commands, vectors, then=None):
            waves = plain(commands, vectors, then)
            counts["points"] += len(waves["time"])
            counts["transients"] += 1
            return waves

        machine.run = counted

        # time points of each edge of the engine, to compare the joint run with the longer edge alone
        edges = []
        if variant == ENGINE:
            single = runner.edge

            def edge(point, rising, extra, label=None):
                before = counts["points"]
                found = single(point, rising, extra, label)
                edges[-1].append(counts["points"] - before)
                return found

            runner.edge = edge
        values, begin = {}, time.process_time()
        for slew in slews:
            for load in loads:
                point = {"slew": float(slew), "load": float(load), "state": state, "after": after}
                edges.append([])
                values[f"{slew:.4g} {load:.4g}"] = tasks._timing(spec, point, runner.simulate(point))
        cpu = time.process_time() - begin
        return {"cpu": cpu, **counts, **iterations(machine.ngspice.command("rusage totiter traniter")),
                "longer_edge": sum(max(split) for split in edges) if variant == ENGINE else None,
                "values": values}


def iterations(said):
    """Newton iterations of the DC operating points and of the transients, from ngspice's rusage, which counts
    from the loading of the deck."""
    found = {}
    for line in said:
        name, equals, value = line.removeprefix("stdout ").partition(" = ")
        if equals:
            found[name.strip()] = value.strip()
    try:
        total, transient = int(found["Total iterations"]), int(found["Transient iterations"])
    except (KeyError, ValueError):
        raise ProbeError(f"no iteration counts in ngspice's rusage: {said}") from None
    if not 0 < transient <= total:
        raise ProbeError(f"ngspice counts {total} iterations, {transient} of them in transients")
    return {"dc_iterations": total - transient, "transient_iterations": transient}


def merged(repeats):
    """One variant's repeats as one result with the least CPU time, because every other count and value of a run
    must repeat exactly and only the CPU time is disturbed by the rest of the machine."""
    if not repeats:
        raise ProbeError("no run of the variant")
    first = repeats[0]
    for other in repeats[1:]:
        changed = sorted(name for name in set(first) | set(other) if name != "cpu" and first.get(name) != other.get(name))
        if changed:
            raise ProbeError(f"repeats of one variant differ in {', '.join(changed)}")
    times = [result["cpu"] for result in repeats]
    if not all(isinstance(cpu, float) and cpu > 0 and math.isfinite(cpu) for cpu in times):
        raise ProbeError(f"CPU times {times}")
    return {**first, "cpu": min(times), "cpu_runs": times}


def largest_difference(reference, other, tables):
    """(|other/reference - 1|, table, point) of the largest difference over every point and the tables named; both
    variants must hold the same points and a finite, nonzero value of each table."""
    if not reference or set(reference) != set(other):
        raise ProbeError(f"the variants hold different points: {sorted(set(reference) ^ set(other))}")
    worst = None
    for point in sorted(reference):
        for table in tables:
            try:
                first, second = float(reference[point][table]), float(other[point][table])
            except (KeyError, TypeError, ValueError):
                raise ProbeError(f"no {table} at slew and load {point} in both variants") from None
            if not (math.isfinite(first) and math.isfinite(second)) or first == 0:
                raise ProbeError(f"{table} at slew and load {point} is {first} and {second}")
            found = (abs(second / first - 1), table, point)
            if worst is None or found[0] > worst[0]:
                worst = found
    return worst


def saving(reference_cpu, other_cpu):
    if not (reference_cpu > 0 and other_cpu > 0 and math.isfinite(reference_cpu) and math.isfinite(other_cpu)):
        raise ProbeError(f"CPU times {reference_cpu} and {other_cpu} s")
    return 1 - other_cpu / reference_cpu


def worth_it(share, difference):
    """Whether two copies save at least SAVING of the CPU time with no value further than AGREEMENT."""
    return share >= SAVING and difference <= AGREEMENT


def summary(found):
    """One row per arc and a total row, with both variants' counts, the saving and the largest delay and slew
    differences."""
    counted = ("cpu", "points", "transients", "dc_iterations", "transient_iterations")
    rows = []
    for cell, (related, pin, state) in ARCS.items():
        if set(found.get(cell, {})) != set(VARIANTS):
            raise ProbeError(f"{cell}: variants {sorted(found.get(cell, {}))} of {list(VARIANTS)}")
        results = [found[cell][variant] for variant in VARIANTS]
        row = {"arc": f"{cell} {related} to {pin}", "state": state, "longer_edge": results[0]["longer_edge"],
               **{name: [result[name] for result in results] for name in counted}}
        row["saving"] = saving(*row["cpu"])
        row["savings"] = [saving(*pair) for pair in zip(*(result["cpu_runs"] for result in results), strict=True)]
        row["delay"] = largest_difference(results[0]["values"], results[1]["values"], DELAYS)
        row["slew"] = largest_difference(results[0]["values"], results[1]["values"], SLEWS)
        rows.append(row)
    total = {"arc": "all three", "state": {}, "longer_edge": sum(row["longer_edge"] for row in rows),
             **{name: [sum(row[name][index] for row in rows) for index in (0, 1)] for name in counted},
             "delay": max((row["delay"] for row in rows), key=lambda entry: entry[0]),
             "slew": max((row["slew"] for row in rows), key=lambda entry: entry[0])}
    total["saving"] = saving(*total["cpu"])
    runs = [[sum(times) for times in zip(*(found[cell][variant]["cpu_runs"] for cell in ARCS))] for variant in VARIANTS]
    total["savings"] = [saving(*pair) for pair in zip(*runs)]
    return rows + [total]


def table(rows, made_by, repeats):
    lines = [f"Made by {made_by} at {CORNER}, fresh netlists, each run from an empty cache. A CPU time is the least "
             f"of {repeats} runs in processes of their own, and the saving is that of two copies on the engine's CPU "
             f"time. Two copies are worth taking at a saving of at least {SAVING:.0%} with no delay or slew further "
             f"than {AGREEMENT:.1%} from the engine's.", "",
             "| arc | side state | CPU engine (s) | CPU two copies (s) | saving | saving of each repeat | largest delay "
             "difference | largest slew difference | worth taking |",
             "|---|---|---|---|---|---|---|---|---|"]
    for row in rows:
        state = " ".join(f"{pin}={level}" for pin, level in row["state"].items()) or "-"
        worst = max(row["delay"][0], row["slew"][0])
        each = ", ".join(f"{share:.0%}" for share in row["savings"])
        lines.append(f"| {row['arc']} | {state} | {row['cpu'][0]:.2f} | {row['cpu'][1]:.2f} | {row['saving']:.1%} | "
                     f"{each} | "
                     f"{row['delay'][0]:.3%} ({row['delay'][1]}) | {row['slew'][0]:.3%} ({row['slew'][1]}) | "
                     f"{'yes' if worth_it(row['saving'], worst) else 'no'} |")
    lines += ["", "Every time point of two copies evaluates both cells, so the device work is the Newton iterations "
              "times the copies in the deck. The longer edge is the sum over the grid of the engine's time points "
              "of the longer of the two edges of each point.", "",
              "| arc | time points engine | time points two copies | longer edge | transients engine | transients "
              "two copies | DC iterations engine | DC iterations two copies | transient iterations engine | "
              "transient iterations two copies | device work two copies over engine |",
              "|---|---|---|---|---|---|---|---|---|---|---|"]
    for row in rows:
        work = [sum(row[name][index] for name in ("dc_iterations", "transient_iterations")) for index in (0, 1)]
        lines.append(f"| {row['arc']} | {row['points'][0]:,} | {row['points'][1]:,} | {row['longer_edge']:,} | "
                     f"{row['transients'][0]} | {row['transients'][1]} | {row['dc_iterations'][0]:,} | "
                     f"{row['dc_iterations'][1]:,} | {row['transient_iterations'][0]:,} | "
                     f"{row['transient_iterations'][1]:,} | {2 * work[1] / work[0]:.3f} |")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default="build/two_copy")
    parser.add_argument("--repeats", type=int, default=5)
    options = parser.parse_args()
    if options.repeats < 1:
        parser.error("--repeats must be at least 1")

    # both variants of an arc side by side, so that they share the state of the machine
    jobs = [(cell, variant, repeat) for repeat in range(options.repeats) for cell in ARCS for variant in VARIANTS]
    context = multiprocessing.get_context("spawn")
    with context.Pool(2, maxtasksperchild=1) as pool:
        results = pool.starmap(run, [(cell, variant, Path(options.out) / f"repeat_{repeat}")
                                     for cell, variant, repeat in jobs], chunksize=1)
    repeats = {}
    for (cell, variant, _), result in zip(jobs, results):
        repeats.setdefault(cell, {}).setdefault(variant, []).append(result)
    found = {cell: {variant: merged(runs) for variant, runs in variants.items()} for cell, variants in repeats.items()}
    for cell, variants in found.items():
        related, pin, _ = ARCS[cell]
        for variant, result in variants.items():
            print(f"{cell} {related} to {pin}, {variant}: CPU {', '.join(f'{cpu:.2f}' for cpu in result['cpu_runs'])} "
                  f"s, {result['points']:,} time points, {result['transients']} transients, "
                  f"{result['dc_iterations']:,} DC and {result['transient_iterations']:,} transient iterations")
    rows = summary(found)
    for row in rows:
        print(f"{row['arc']}: two copies save {row['saving']:.1%} of the CPU time, largest difference "
              f"{row['delay'][0]:.3%} in delay ({row['delay'][1]} at {row['delay'][2]}) and {row['slew'][0]:.3%} in "
              f"slew ({row['slew'][1]} at {row['slew'][2]})")
    Path(options.out).mkdir(parents=True, exist_ok=True)
    Path(options.out, "probe.json").write_text(json.dumps(found, indent=1))
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True).stdout.strip()
    made_by = (f"`python tools/two_copy_probe.py --out {options.out} --repeats {options.repeats}`"
               + (f" of commit {commit}" if commit else ""))
    Path(options.out, "probe.md").write_text(table(rows, made_by, options.repeats))


if __name__ == "__main__":
    main()
