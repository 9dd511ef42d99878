"""The timed chain's OpenSTA delay against ngspice, taken apart one part of each stage at a time.

Run from the project root after make ci: python tools/chain_bias.py [--out build/eol] [--corner typ_1p20V_25C].
Each stage of the chain runs alone in ngspice with the same receivers, first on the waveform that the chain gave
its input, then on a straight ramp of the same slew, then into ideal loads of the written, the kit's and the
total-charge pin capacitance, and OpenSTA times the stage alone at the ngspice slew. The differences between these
runs add up, stage by stage, to the chain's error. Writes build/chain_bias/CORNER.md for the base corner and its
eol_ twin and prints the sums for each launch.
"""
import argparse
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from icwear import decks, kit, paths
from icwear.characterise.flow import OPTIONS, SHARES, model_files
from icwear.characterise.measure import charge, crossings, edge
from icwear.liberty import read_cell, read_header
from icwear.spice import engine as engine_module
from icwear.spice.engine import Deck

# the chain of the base corner's library, set by main
STAGES = []
CROSSINGS = {"rise": 1.5e-9, "fall": 5.5e-9}
STOP = 9.5e-9
BEFORE, AFTER = 1.0e-9, 2.9e-9
STEP = 1e-12
THIN = 0.2e-3
PARTS = ("isolation", "waveform", "load", "table", "slew")
ABOUT = {"isolation": "the stage alone on the chain's own input waveform, against the chain",
         "waveform": "a straight ramp of the same 20% to 80% slew, against the chain's waveform",
         "load": "ideal capacitors of the written pin capacitance, against the real receiving pins",
         "table": "OpenSTA on the stage alone at the ngspice input slew, against ngspice on that ramp and load",
         "slew": "OpenSTA in the chain, where the input slew is OpenSTA's own, against OpenSTA at the ngspice slew"}


class StudyError(Exception):
    pass


def other(direction):
    return "fall" if direction == "rise" else "rise"


# stage decks

def receivers(index, library):
    """(instances, {output net: farads}) of the pins that stage index drives in the chain, or none after the last."""
    if index == len(STAGES) - 1:
        return [], {}
    following = STAGES[index + 1]
    drives = paths.side_loads(library, STAGES)
    load = next(value for net, value in drives.items() if net.startswith(f"stage{index + 2}_copy"))
    found, sides = [], {}
    for copy in range(paths.FANOUT):
        output = f"receiver{copy}_{following.output}".lower()
        found.append({"name": f"receiver{copy}", "cell": following.cell, "pin": following.pin,
                      "side": following.side, "output": output})
        sides[output] = load
    return found, sides


def instance_nets(ports, pin, input_net, output, output_net, side):
    connections = {"VDD": "VDD", "VSS": "VSS", pin: input_net, output: output_net,
                   **{name: "VDD" if level else "VSS" for name, level in side.items()}}
    missing = [port for port in ports if port not in connections]
    if missing:
        raise StudyError(f"ports {missing} are not connected")
    return [connections[port] for port in ports]


def stage_deck(corner, subcircuits, index, wave, real, load, sides):
    stage = STAGES[index]
    ports = subcircuits[stage.cell][0]
    rows = []
    for receiver in real:
        nets = instance_nets(subcircuits[receiver["cell"]][0], receiver["pin"], "pins", STAGES[index + 1].output,
                             receiver["output"], receiver["side"])
        rows.append({"name": receiver["name"], "nets": nets, "cell": receiver["cell"]})
    return decks.render("stage.sp.j2", title=f"chain stage {index + 1} {paths.arc_name(stage)} {corner.name}",
                        models=corner.model_lines(), netlists=[path for _, path in subcircuits.values()],
                        temp=corner.temp, options=OPTIONS, vdd=corner.vdd, wave=[f"{value:.9g}" for value in wave],
                        stage=instance_nets(ports, stage.pin, "in", stage.output, "out", stage.side), cell=stage.cell,
                        receivers=rows, sides={net: f"{value:.9g}" for net, value in sides.items()},
                        load=f"{load:.9g}" if load else None)


def ramp_wave(slews, vdd):
    """Corners of a rising and a falling straight ramp centred on CROSSINGS, slews given from 20% to 80%."""
    points = [(0.0, 0.0)]
    for direction, level in (("rise", vdd), ("fall", 0.0)):
        ramp = slews[direction] / (SHARES[2] - SHARES[1])
        points += [(CROSSINGS[direction] - ramp / 2, vdd - level), (CROSSINGS[direction] + ramp / 2, level)]
    return [value for point in points for value in point]


def thin(time, volts):
    """Samples of a waveform that keep it within THIN volts of linear interpolation between them."""
    kept = [0]
    for index in range(1, len(time) - 1):
        start = kept[-1]
        line = np.interp(time[start:index + 2], [time[start], time[index + 1]], [volts[start], volts[index + 1]])
        if np.max(np.abs(line - volts[start:index + 2])) > THIN:
            kept.append(index)
    kept.append(len(time) - 1)
    return time[kept], volts[kept]


def replay_wave(segments):
    """A PWL of the chain's own edges: {direction: (time, volts, crossing)}, each shifted onto CROSSINGS."""
    times, levels = [], []
    for direction in ("rise", "fall"):
        time, volts, crossing = segments[direction]
        keep = (time >= crossing - BEFORE) & (time <= crossing + AFTER)
        times.append(time[keep] - crossing + CROSSINGS[direction])
        levels.append(volts[keep])
    time, volts = np.concatenate(times), np.concatenate(levels)
    if time[0] <= 0 or np.any(np.diff(time) <= 0):
        raise StudyError("the replayed waveform does not run forward in time")

    # both edges are thinned as one wave, so that no flat point is left where they meet, because ngspice stopped
    # with timestep too small on such a point after the rise into stage 1 of the sample chain
    shifted, values = thin(time, volts)
    points = [(0.0, values[0]), *zip(shifted, values)]
    return [value for point in points for value in point]


def run_stage(machine, corner, subcircuits, index, sign, wave, real, load, sides, files):
    """{input edge: (delay, output slew, capacitance per receiving pin from its total charge, and from its charge
    up to the output's 50% over half the swing)}."""
    deck = Deck(f"chain_stage{index + 1}_{corner.name}", stage_deck(corner, subcircuits, index, wave, real, load,
                                                                    sides), files)
    machine.use(deck)
    waves = machine.run([f"tran {STEP:.6g} {STOP:.9g} 0 {STEP:.6g}"], ["time", "v(in)", "v(out)", "vsense#branch"])
    time = waves["time"]
    if time[-1] < STOP * (1 - 1e-6):
        raise StudyError(f"{deck.name} stopped at {time[-1]:.4g} s")
    found = {}
    for direction in ("rise", "fall"):
        start = CROSSINGS[direction] - BEFORE
        stop = CROSSINGS[direction] + AFTER
        inside = (time >= start) & (time <= stop)
        marks = crossings(time[inside], waves["v(in)"][inside], corner.vdd / 2, direction == "rise")
        if len(marks) != 1:
            raise StudyError(f"{deck.name}: the input crosses 50% {len(marks)} times on its {direction}")
        rising = (direction == "rise") == (sign > 0)
        at, slew = edge(time, waves["v(out)"], start, stop, rising, corner.vdd, SHARES)
        total = charge(time, waves["vsense#branch"], start, stop)
        half = charge(time, waves["vsense#branch"], start, at)
        count = max(len(real), 1)
        found[direction] = (at - marks[0], slew, abs(total) / count / corner.vdd, abs(half) / count / (corner.vdd / 2))
    return found


# the chain itself

def chain_run(machine, corner, subcircuits, library, files):
    """(time, volts by net, {launch: Timing}, window) of one transient of the whole chain, as python -m icwear.paths
    runs it, with the window after each edge doubled until every stage settles."""
    chain = paths.nets(STAGES)
    names = [f"v({net})" for net in chain]
    window = paths.WINDOW
    for extension in range(paths.EXTENSIONS + 1):
        text = paths.path_deck(corner, subcircuits, STAGES, f"timed path {corner.name} for the bias study",
                               paths.side_loads(library, STAGES), window)
        machine.use(Deck(f"chain_bias_{corner.name}", text, files))
        _, _, stop = paths.times(window)
        waves = machine.run([f"tran {paths.STEP:.6g} {stop:.9g} 0 {paths.STEP:.6g}"], ["time", *names])
        volts = {net: waves[name] for net, name in zip(chain, names)}
        try:
            return waves["time"], volts, paths._measure(waves["time"], volts, corner.vdd, chain, STAGES, window), window
        except paths.NotSettled:
            if extension == paths.EXTENSIONS:
                raise
            window *= 2


def segments(time, volts, timing, corner, index, window):
    """{direction: (time, volts, 50% crossing)} of the input of stage index in the chain, taken from the launch
    that gives it that edge."""
    chain = paths.nets(STAGES)
    found = {}
    start, second, stop = paths.times(window)
    for launch, begin, end in (("rise", start, second), ("fall", second, stop)):
        direction = launch if index == 0 else timing[launch].edges[index - 1]
        inside = (time >= begin) & (time < end)
        marks = crossings(time[inside], volts[chain[index]][inside], corner.vdd / 2, direction == "rise")
        if len(marks) != 1:
            raise StudyError(f"stage {index + 1}: its input crosses 50% {len(marks)} times on the {launch} launch")
        found[direction] = (time[inside], volts[chain[index]][inside], marks[0])
    return found


# OpenSTA on one stage

def sta_stage(library, index, sign, slews, folder):
    """{input edge: delay} of stage index alone in OpenSTA, its input at the given slews and its output on the
    receivers that it drives in the chain (or the chain's load after the last stage)."""
    stage = STAGES[index]
    lines = ["module stage (in, out);", "  input in;", "  output out;"]
    side = ", ".join(f".{pin}(1'b{level})" for pin, level in stage.side.items())
    lines.append(f"  {stage.cell} stage (.{stage.pin}(in), {side + ', ' if side else ''}.{stage.output}(out));")
    if index < len(STAGES) - 1:
        following = STAGES[index + 1]
        side = ", ".join(f".{pin}(1'b{level})" for pin, level in following.side.items())
        for copy in range(paths.FANOUT):
            lines.append(f"  {following.cell} receiver{copy} (.{following.pin}(out), {side + ', ' if side else ''}"
                         f".{following.output}(receiver{copy}_{following.output.lower()}));")
    lines.append("endmodule")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "stage.v").write_text("\n".join(lines) + "\n")
    load = 0.0 if index < len(STAGES) - 1 else paths.LOAD
    script = [f"read_liberty {paths.tcl_word(Path(library).resolve())}", "read_verilog stage.v", "link_design stage",
              f"set_input_transition -rise {slews['rise'] / 1e-9:.9g} [get_ports in]",
              f"set_input_transition -fall {slews['fall'] / 1e-9:.9g} [get_ports in]",
              f"set_load {load / 1e-12:.9g} [get_ports out]"]
    for direction in ("rise", "fall"):
        output = direction if sign > 0 else other(direction)
        script += [f'puts "icwear {direction}"',
                   f"report_checks -{direction}_from [get_ports in] -{output}_to [get_ports out] -unconstrained "
                   "-path_delay max -digits 6"]
    (folder / "stage.tcl").write_text("\n".join(script) + "\n")
    done = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", "stage.tcl"], cwd=folder, capture_output=True,
                          text=True, timeout=120)
    if done.returncode or done.stderr.strip() or re.search(r"\b(warning|error)\b", done.stdout, re.I):
        raise StudyError(f"OpenSTA on stage {index + 1}: {(done.stderr or done.stdout).strip()[-300:]}")
    found = {}
    for direction, body in re.findall(r"^icwear (rise|fall)\n(.*?)(?=^icwear |\Z)", done.stdout, re.M | re.S):
        arrival = re.findall(r"^\s*(-?\d+\.\d+)\s+data arrival time", body, re.M)
        if len(arrival) != 1:
            raise StudyError(f"OpenSTA on stage {index + 1}: no single arrival for the {direction} input")
        found[direction] = float(arrival[0]) * 1e-9
    if set(found) != {"rise", "fall"}:
        raise StudyError(f"OpenSTA on stage {index + 1}: arrivals for {sorted(found)} only")
    return found


# capacitances

def capacitance(pins, pin, direction, scale):
    values = pins[pin]
    found = values.get(f"{direction}_capacitance")
    if found is None:
        found = values.get("capacitance")
    if found is None:
        raise StudyError(f"pin {pin} has no capacitance")
    return found * scale


def study(out, name, base, build, folder):
    corner = kit.corner(name)
    library = out / "liberty" / f"{name}.lib"
    netlists = out / "netlists" / name
    scale = read_header(None, path=library).capacitance_scale
    kit_scale = read_header(base).capacitance_scale
    paths.check_cells(library, out / "liberty" / f"{base}.lib")
    senses = paths.senses(library, STAGES)
    subcircuits = paths.read_netlists(netlists, STAGES)
    files = [path for _, path in subcircuits.values()] + model_files()
    machine = engine_module.local(build, Path(build) / "cache")

    sta = paths.sta_arrivals(library, name, stages=STAGES)
    time, volts, spice, window = chain_run(machine, corner, subcircuits, library, files)

    rows = []
    for index, stage in enumerate(STAGES):
        parts = segments(time, volts, spice, corner, index, window)
        slews = {}
        for launch in paths.LAUNCHES:
            direction = launch if index == 0 else spice[launch].edges[index - 1]
            slews[direction] = paths.INPUT_SLEW if index == 0 else spice[launch].slews[index - 1]
        real, sides = receivers(index, library)
        last = index == len(STAGES) - 1
        sign = senses[index]
        replay = run_stage(machine, corner, subcircuits, index, sign, replay_wave(parts), real,
                           0.0 if real else paths.LOAD, sides, files)
        ramp = ramp_wave(slews, corner.vdd)
        straight = run_stage(machine, corner, subcircuits, index, sign, ramp, real, 0.0 if real else paths.LOAD,
                             sides, files)

        # ideal loads, one run per output edge because a capacitor holds one value
        ideal = {}
        for kind in ("written", "kit", "total"):
            ideal[kind] = {}
            for direction in ("rise", "fall"):
                output = direction if sign > 0 else other(direction)
                if last:
                    load = paths.LOAD
                elif kind == "total":
                    load = paths.FANOUT * straight[direction][2]
                else:
                    following = STAGES[index + 1]
                    pins = (read_cell(None, following.cell, path=library) if kind == "written"
                            else read_cell(base, following.cell))["pins"]
                    load = paths.FANOUT * capacitance(pins, following.pin, output,
                                                      scale if kind == "written" else kit_scale)
                ideal[kind][direction] = run_stage(machine, corner, subcircuits, index, sign, ramp, [], load, {},
                                                   files)[direction]
        table = sta_stage(library, index, sign, slews, folder / name / f"stage{index + 1}")
        rows.append({"stage": stage, "slews": slews, "replay": replay, "ramp": straight, "ideal": ideal,
                     "table": table})
    return sta, spice, rows


def attribute(sta, spice, rows):
    """{launch: (per-stage rows, sums)}; each part is a difference of two runs of the same stage, and the parts of
    a stage add up to OpenSTA's stage delay in the chain less ngspice's."""
    found = {}
    for launch in paths.LAUNCHES:
        late, measured = sta[launch]["late"], spice[launch]
        stages, sums = [], dict.fromkeys(PARTS, 0.0)
        before_sta = before_spice = 0.0
        for index, row in enumerate(rows):
            direction = launch if index == 0 else measured.edges[index - 1]
            chain_sta = late.arrivals[index] - before_sta
            chain_spice = measured.arrivals[index] - before_spice
            before_sta, before_spice = late.arrivals[index], measured.arrivals[index]
            values = {"isolation": row["replay"][direction][0] - chain_spice,
                      "waveform": row["ramp"][direction][0] - row["replay"][direction][0],
                      "load": row["ideal"]["written"][direction][0] - row["ramp"][direction][0],
                      "table": row["table"][direction] - row["ideal"]["written"][direction][0],
                      "slew": chain_sta - row["table"][direction]}
            for part in PARTS:
                sums[part] += values[part]
            stages.append({"index": index, "direction": direction, "sta": chain_sta, "spice": chain_spice,
                           "values": values, "kit": row["ideal"]["kit"][direction][0] - row["ramp"][direction][0],
                           "total": row["ideal"]["total"][direction][0] - row["ramp"][direction][0],
                           "capacitances": row["ramp"][direction][2:],
                           "slews": (late.slews[index], measured.slews[index], row["ramp"][direction][1],
                                     row["ideal"]["written"][direction][1])})
        error = late.delay - measured.delay
        if abs(sum(sums.values()) - error) > 1e-15 * len(rows) + 1e-16:
            raise StudyError(f"{launch} launch: the parts add up to {sum(sums.values()):.6g} s, not {error:.6g} s")
        found[launch] = (stages, sums, late.delay, measured.delay)
    return found


def ps(value):
    return f"{value * 1e12:+.2f}"


def report(name, found, command):
    lines = [f"# Timed chain bias at {name}", "", f"Command: `{command}`", "",
             "Each part is the change in the path delay when one part of every stage is swapped, in the order below, "
             "so that the parts add up to OpenSTA's error against the ngspice chain.", "",
             "| part | swap |", "|---|---|"]
    lines += [f"| {part} | {ABOUT[part]} |" for part in PARTS]
    lines += ["", "| launch | OpenSTA (ps) | ngspice (ps) | error (ps) | "
              + " | ".join(f"{part} (ps)" for part in PARTS) + " | load with the kit's capacitance (ps) "
              "| load with the total charge (ps) |", "|---" * (6 + len(PARTS)) + "|"]
    for launch, (stages, sums, sta_delay, spice_delay) in found.items():
        kit_sum = sum(stage["kit"] for stage in stages)
        total_sum = sum(stage["total"] for stage in stages)
        lines.append(f"| {launch} | {sta_delay * 1e12:.2f} | {spice_delay * 1e12:.2f} | "
                     f"{ps(sta_delay - spice_delay)} ({(sta_delay - spice_delay) / spice_delay:+.2%}) | "
                     + " | ".join(f"{ps(sums[part])}" for part in PARTS) + f" | {ps(kit_sum)} | {ps(total_sum)} |")
    for launch, (stages, sums, _, _) in found.items():
        lines += ["", f"## {launch.capitalize()} at the input", "",
                  "| stage | arc | input | OpenSTA stage (ps) | ngspice stage (ps) | "
                  + " | ".join(PARTS) + " | kit load | total-charge load | total charge over the swing per pin (fF) "
                  "| charge to 50% over half the swing per pin (fF) | slew OpenSTA, chain, ramp, ideal load (ps) |",
                  "|---" * (8 + len(PARTS)) + "|"]
        for stage in stages:
            total, half = stage["capacitances"]
            lines.append(f"| {stage['index'] + 1} | {paths.arc_name(STAGES[stage['index']])} | {stage['direction']} "
                         f"| {stage['sta'] * 1e12:.2f} | {stage['spice'] * 1e12:.2f} | "
                         + " | ".join(ps(stage["values"][part]) for part in PARTS)
                         + f" | {ps(stage['kit'])} | {ps(stage['total'])} | {total * 1e15:.3f} | {half * 1e15:.3f} | "
                         + ", ".join(f"{value * 1e12:.1f}" for value in stage["slews"]) + " |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    global STAGES
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--out", default="build/eol")
    parser.add_argument("--corner", default="typ_1p20V_25C")
    parser.add_argument("--build", default="build/chain_bias")
    arguments = parser.parse_args(argv)
    out, build = Path(arguments.out), Path(arguments.build)
    folder = build / "report"
    folder.mkdir(parents=True, exist_ok=True)
    command = "python tools/chain_bias.py " + " ".join(argv if argv is not None else sys.argv[1:])
    STAGES = paths.library_chain(out / "liberty" / f"{arguments.corner}.lib")
    for name in (arguments.corner, f"eol_{arguments.corner}"):
        sta, spice, rows = study(out, name, arguments.corner, build, folder)
        found = attribute(sta, spice, rows)
        (folder / f"{name}.md").write_text(report(name, found, command))
        for launch, (_, sums, sta_delay, spice_delay) in found.items():
            print(f"{name} {launch}: OpenSTA {sta_delay * 1e12:.2f} ps, ngspice {spice_delay * 1e12:.2f} ps, "
                  + ", ".join(f"{part} {ps(sums[part])} ps" for part in PARTS))
    print(f"reports in {folder}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
