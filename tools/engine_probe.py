"""CPU time and values of one 7x7 grid under variants of the step and window rules.

Run from the project root: python tools/engine_probe.py [--out build/engine_probe]. Each variant runs in its own
process on one thread, one point after another, from an empty cache. Prints one line per variant with its CPU
time, time steps and worst difference from the reference variant.
"""
import argparse
import json
import multiprocessing
import os
import tempfile
import time
from pathlib import Path

import numpy as np

CELL, RELATED, PIN = "sg13g2_mux4_1", "S0", "X"
STATE = {"A0": 0, "A1": 1, "A2": 0, "A3": 0, "S1": 0}
CORNER = "typ_1p20V_25C"

# name: (step limit, output edge divided by, window and guess from the nearest point by load)
VARIANTS = {"previous point, 5 ps": (5e-12, 50, False), "nearest point, 5 ps": (5e-12, 50, True),
            "nearest point, 20 ps": (20e-12, 50, True), "reference, 5 ps, edge/200": (5e-12, 200, True)}
REFERENCE = "reference, 5 ps, edge/200"


def run(name, out):
    os.environ["OMP_NUM_THREADS"] = "1"
    from icwear import kit, netlist
    from icwear.characterise import flow, tasks
    from icwear.characterise.logic import Expression
    from icwear.liberty import header
    from icwear.spice import engine

    limit, divider, nearest = VARIANTS[name]
    folder = Path(out) / name.replace(" ", "_").replace(",", "").replace("/", "_")
    folder.mkdir(parents=True, exist_ok=True)
    subcircuit = netlist.read(CELL)
    path = folder / f"{CELL}.sp"
    path.write_text(netlist.fresh(subcircuit))
    kit_cell = header.read_cell(CORNER, CELL)
    function = Expression(kit_cell["pins"][PIN]["function"])
    after = [function({**STATE, RELATED: 1}), function({**STATE, RELATED: 0})]
    inputs = [port for port in subcircuit.signals if port != PIN]
    corner = kit.corner(CORNER)
    group = next(group for group in kit_cell["pins"][PIN]["timing"] if group["related_pin"] == RELATED)
    slews, loads = np.array(group["index_1"]) * 1e-9, np.array(group["index_2"]) * 1e-12
    deck = flow.deck("arc.sp.j2", f"probe_{folder.name}", corner, subcircuit, path, inputs, [PIN])
    with tempfile.TemporaryDirectory() as cache:
        machine = engine.local(str(folder), cache)

        def step(self, ramp, output_ramp):
            basis = output_ramp if self.follow_output and output_ramp > 0 else ramp
            return min(limit, basis / divider)

        tasks.TwoEdges.step = step
        if not nearest:
            def recall(self, label, point):
                done = self.settled.get(label, [])
                return done[-1][2:] if done else (self.spec.get("window", 0.5e-9), 0.0)
            tasks.TwoEdges.recall = recall
        steps = [0]
        plain = machine.run

        def counted(commands, vectors):
            waves = plain(commands, vectors)
            steps[0] += len(waves["time"])
            return waves

        machine.run = counted
        spec = {"deck": deck, "vdd": corner.vdd, "thresholds": flow.SHARES, "related": RELATED, "pin": PIN,
                "sense": "positive_unate", "inputs": inputs, "outputs": [PIN], "points": []}
        runner = tasks.TwoEdges(spec, follow_output=True)
        values, begin = {}, time.process_time()
        for slew in slews:
            for load in loads:
                point = {"slew": float(slew), "load": float(load), "state": STATE, "after": after}
                values[f"{slew:.4g} {load:.4g}"] = tasks._timing(spec, point, runner.simulate(point))
        return {"cpu": time.process_time() - begin, "steps": steps[0], "values": values}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default="build/engine_probe")
    options = parser.parse_args()
    context = multiprocessing.get_context("spawn")
    found = {}
    for name in VARIANTS:
        with context.Pool(1) as pool:
            found[name] = pool.apply(run, (name, options.out))
    reference = found[REFERENCE]["values"]
    for name, result in found.items():
        worst = max(((abs(value / reference[point][table] - 1), table, point)
                     for point, tables in result["values"].items() for table, value in tables.items()))
        print(f"{name}: CPU {result['cpu']:.1f} s, {result['steps']} time steps, worst difference from the reference "
              f"{worst[0]:.3%} ({worst[1]} at slew and load {worst[2]})")
    Path(options.out, "engine_probe.json").write_text(json.dumps(found, indent=1))


if __name__ == "__main__":
    main()
