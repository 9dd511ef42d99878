"""Time points, CPU time and values of one 7x7 grid under the engine's rules and the gear rules before them.

Run from the project root: python tools/engine_probe.py [--out build/engine_probe]. Each cell and variant runs in
its own process on one thread, one point after another, from an empty cache. Prints one line per cell and variant
with its CPU time, time points and worst difference from the reference variant.
"""
import argparse
import json
import multiprocessing
import os
import tempfile
import time
from pathlib import Path

import numpy as np

CORNER = "typ_1p20V_25C"
CELLS = {"sg13g2_mux4_1": ("S0", "X", {"A0": 0, "A1": 1, "A2": 0, "A3": 0, "S1": 0}),
         "sg13g2_nor2b_1": ("A", "Y", {"B_N": 1})}

# name: (method, step limit, fast input limit, output edge divided by, stop at the band)
VARIANTS = {"gear, 20 ps, edge/50, no stop": ("gear", 20e-12, 5e-12, 50, False),
            "rules of the engine": (None, None, None, None, True),
            "reference, gear, 5 ps, edge/200, no stop": ("gear", 5e-12, 5e-12, 200, False)}
REFERENCE = "reference, gear, 5 ps, edge/200, no stop"


def run(cell, name, out):
    os.environ["OMP_NUM_THREADS"] = "1"
    from icwear import kit, netlist
    from icwear.characterise import flow, tasks
    from icwear.characterise.logic import Expression
    from icwear.liberty import header
    from icwear.spice import engine

    related, pin, state = CELLS[cell]
    method, limit, fast, divider, stops = VARIANTS[name]
    folder = Path(out) / cell / name.replace(" ", "_").replace(",", "").replace("/", "_")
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
    options = flow.OPTIONS if method == "gear" else flow.TIMING_OPTIONS
    deck = flow.deck("arc.sp.j2", f"probe_{folder.name}", corner, subcircuit, path, inputs, [pin], options=options)
    with tempfile.TemporaryDirectory() as cache:
        machine = engine.local(str(folder), cache)
        if method:
            def step(self, ramp, output_ramp):
                basis = output_ramp if output_ramp > 0 else ramp
                return min(limit, max(fast, ramp / 50), basis / divider)

            tasks.TwoEdges.step = step
        if not stops:
            tasks.TwoEdges.stops = lambda self, point: False
            tasks.SPARE = 1
        points = [0]
        plain = machine.run

        def counted(commands, vectors, then=None):
            waves = plain(commands, vectors, then)
            points[0] += len(waves["time"])
            return waves

        machine.run = counted
        spec = {"deck": deck, "vdd": corner.vdd, "thresholds": flow.SHARES, "related": related, "pin": pin,
                "sense": "-", "inputs": inputs, "outputs": [pin], "points": []}
        runner = tasks.TwoEdges(spec, follow_output=True)
        values, begin = {}, time.process_time()
        for slew in slews:
            for load in loads:
                point = {"slew": float(slew), "load": float(load), "state": state, "after": after}
                values[f"{slew:.4g} {load:.4g}"] = tasks._timing(spec, point, runner.simulate(point))
        return {"cpu": time.process_time() - begin, "points": points[0], "values": values}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default="build/engine_probe")
    options = parser.parse_args()
    context = multiprocessing.get_context("spawn")
    jobs = [(cell, name) for cell in CELLS for name in VARIANTS]
    with context.Pool(len(jobs), maxtasksperchild=1) as pool:
        results = pool.starmap(run, [(cell, name, options.out) for cell, name in jobs])
    found = {}
    for (cell, name), result in zip(jobs, results):
        found.setdefault(cell, {})[name] = result
    for cell, variants in found.items():
        reference = variants[REFERENCE]["values"]
        for name, result in variants.items():
            worst = max(((abs(value / reference[point][table] - 1), table, point)
                         for point, tables in result["values"].items() for table, value in tables.items()))
            print(f"{cell}, {name}: CPU {result['cpu']:.1f} s, {result['points']} time points, worst difference "
                  f"from the reference {worst[0]:.3%} ({worst[1]} at slew and load {worst[2]})")
    Path(options.out, "engine_probe.json").write_text(json.dumps(found, indent=1))


if __name__ == "__main__":
    main()
