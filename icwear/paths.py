import argparse
import re
import subprocess
import sys
import tempfile
from dataclasses import dataclass
from pathlib import Path
from typing import NamedTuple

import numpy as np

from . import decks, kit, netlist
from .characterise.flow import OPTIONS, SHARES, model_files
from .characterise.grid import bilinear
from .characterise.logic import Expression, LogicError, vectors
from .characterise.measure import MeasurementError, crossings, edge, settled
from .liberty import LibertyError, read_cell, read_header
from .liberty.tables import read_tables
from .spice import engine as engine_module
from .spice.engine import Deck
from .spice.ngspice import SimulationError


class Stage(NamedTuple):
    cell: str
    pin: str
    output: str
    side: dict


class Candidate(NamedTuple):
    stage: Stage
    delay: float


FANOUT = 3
INPUT_SLEW = 100e-12
LOAD = 50e-15
BOUND = 0.10

# arcs are ranked at the chain's input slew and near the load of three receiving pins
RANKING_SLEW, RANKING_LOAD = INPUT_SLEW, 10e-15
INPUT, OUTPUT, MODULE = "in", "out", "timed_path"
LAUNCHES = ("rise", "fall")
ANALYSES = {"late": "max", "early": "min"}

LEAD = 50e-12
WINDOW = 2e-9
EXTENSIONS = 3
STEP = 1e-12
# timed chain and mapped path: inner nodes of series stacks float at some side levels (sg13g2_xnor2_1,
# sg13g2_mux4_1). KLU's operating point failed on the aged release chain at eol_slow_1p35V_125C and at both -40 degC
# corners, and took 444,296 iterations on the aged adder4 path at eol_fast_1p32V_m40C; Sparse 1.3 with gmin stepping
# from the start solves them
CHAIN_OPTIONS = OPTIONS.replace("klu", "sparse") + " noopiter"
SETTLE = 0.001

SCRIPT = Path(__file__).resolve().parent.parent / "sta" / "timed_path.tcl"
STA_TIMEOUT = 300
NUMBER = r"(-?\d+\.\d+)"


class PathError(Exception):
    pass


class NotSettled(PathError):
    pass


FAILURES = (PathError, kit.KitError, LibertyError, LogicError, SimulationError, MeasurementError, OSError)


@dataclass
class Timing:
    """Arrivals and slews at the stage outputs in seconds, the output edges, and the arrival at the chain's output."""

    arrivals: list
    slews: list
    edges: list
    delay: float


@dataclass
class Verdict:
    corner: str
    launch: str
    sta: float
    spice: float
    error: float
    share: float
    passed: bool

    def line(self):
        return (f"{self.corner} {self.launch}: OpenSTA {self.sta * 1e12:.2f} ps, ngspice {self.spice * 1e12:.2f} ps, "
                f"error {self.error * 1e12:+.2f} ps ({self.share:+.2%}), bound {BOUND:.0%}, "
                f"{'pass' if self.passed else 'MISS'}")


def arc_name(stage):
    side = "".join(f", {pin} {'high' if level else 'low'}" for pin, level in stage.side.items())
    return f"{stage.cell} {stage.pin} to {stage.output}{side}"


def check_stages(stages):
    if not stages:
        raise PathError("the chain has no stages")
    for number, stage in enumerate(stages, 1):
        pins = [stage.pin, stage.output, *stage.side]
        if len(set(pins)) != len(pins):
            raise PathError(f"stage {number} ({arc_name(stage)}) names a pin twice")
        for pin, level in stage.side.items():
            if level not in (0, 1):
                raise PathError(f"stage {number} ({arc_name(stage)}): side input {pin} is {level!r}, not 0 or 1")


# chain from the library

def read_library(library):
    """[(cell, pins, tables)] in the library's cell order, pins as read_cell gives them and tables with their values
    as read_tables gives them."""
    library = Path(library)
    if not library.is_file():
        raise PathError(f"no library {library}")
    try:
        tables = read_tables(library)
        return [(cell, read_cell(None, cell, path=library)["pins"], found) for cell, found in tables.items()]
    except (LibertyError, UnicodeDecodeError) as error:
        raise PathError(f"cannot read {library}: {error}") from None


def group_delay(tables, where):
    """Mean of cell_rise and cell_fall of one timing group at the ranking point."""
    missing = [table for table in ("cell_rise", "cell_fall") if table not in tables]
    if missing:
        raise PathError(f"{where} has no {' or '.join(missing)}")
    delay = sum(bilinear(*tables[table], RANKING_SLEW, RANKING_LOAD) for table in ("cell_rise", "cell_fall")) / 2
    if not np.isfinite(delay):
        raise PathError(f"{where} gives a delay of {delay} at the ranking point")
    return delay


def candidates(cell, pins, tables):
    """[Candidate] of every input, output and side state that sensitises the output, in pin and then state order.

    A three-state output must also be enabled by the state. The delay is that of the state's own tables, the
    largest of the when groups that hold, or the group without a condition where none holds. The group without a
    condition takes every state, so ranking by it would pick the first state of a cell such as sg13g2_a221oi_1 and
    not its slowest."""
    inputs = [name for name, pin in pins.items() if pin["direction"] == "input"]
    found = []
    for output, pin in pins.items():
        if pin["direction"] != "output" or not pin["function"]:
            continue
        function = Expression(pin["function"])
        disabled = Expression(pin["three_state"]) if pin["three_state"] else None
        for related in inputs:
            groups = {}
            for (source, target, kind, when, table), values in tables.items():
                if (source, target, kind) == (related, output, "combinational"):
                    groups.setdefault(when, {})[table] = values
            if not groups:
                continue
            for state in vectors([name for name in inputs if name != related]):
                levels = [{**state, related: level} for level in (0, 1)]
                if function(levels[0]) == function(levels[1]):
                    continue
                if disabled is not None and any(disabled(level) for level in levels):
                    continue
                applied = [when for when in groups if when and Expression(when)(state)] or \
                    [when for when in groups if not when]
                if applied:
                    delay = max(group_delay(groups[when], f"{cell} {related} to {output}"
                                                          + (f" when '{when}'" if when else ""))
                                for when in applied)
                    found.append(Candidate(Stage(cell, related, output, state), delay))
    return found


def slowest(found):
    """The candidate of the largest delay, the first of them on a tie."""
    return max(found, key=lambda candidate: candidate.delay)


def library_chain(library):
    """One stage per cell of the library in its cell order, each on the cell's slowest arc. A cell without a
    combinational arc has no stage."""
    stages = []
    for cell, pins, tables in read_library(library):
        try:
            found = candidates(cell, pins, tables)
        except LogicError as error:
            raise PathError(f"{Path(library).name}, cell {cell}: {error}") from None
        if found:
            stages.append(slowest(found).stage)
    if not stages:
        raise PathError(f"{Path(library).name} holds no cell with a combinational arc")
    return stages


def cell_names(library):
    library = Path(library)
    if not library.is_file():
        raise PathError(f"no library {library}")
    try:
        text = library.read_text()
    except UnicodeDecodeError as error:
        raise PathError(f"cannot read {library}: {error}") from None
    return re.findall(r"^[ \t]*cell[ \t]*\(\s*\"?([\w$]+)\"?\s*\)", text, re.M)


def check_cells(library, reference):
    """The library must hold the cells of the reference library that the chain was built from."""
    held, expected = set(cell_names(library)), set(cell_names(reference))
    if held != expected:
        raise PathError(f"the cells of {Path(library).name} differ from those of {Path(reference).name}, which make "
                        f"the chain: {sorted(held - expected)} only in the first, {sorted(expected - held)} only in "
                        "the second")


# chain topology, shared by the Verilog and the deck

class Instance(NamedTuple):
    name: str
    stage: Stage
    input: str
    output: str | None


def nets(stages):
    return [INPUT, *(f"n{index}" for index in range(1, len(stages))), OUTPUT]


def instances(stages):
    """Every stage, and on each stage output two more copies of the next cell, each with an output net of its own."""
    chain = nets(stages)
    found = []
    for index, stage in enumerate(stages):
        name = f"stage{index + 1}"
        found.append(Instance(name, stage, chain[index], chain[index + 1]))
        if index:
            found += [Instance(f"{name}_copy{copy}", stage, chain[index], f"{name}_copy{copy}_{stage.output}".lower())
                      for copy in range(1, FANOUT)]
    return found


def side_loads(library, stages):
    """{copy output net: farads}: each copy drives what its stage on the path drives, as the library states it.

    A copy with an open output switches at once and draws its Miller charge early, which no fan-out in a design
    does, so each copy carries FANOUT times the next cell's capacitance, or the chain's load after the last stage."""
    library = Path(library)
    scale = read_header(None, path=library).capacitance_scale
    drives = []
    for stage in stages[1:]:
        try:
            found = read_cell(None, stage.cell, path=library)["pins"][stage.pin]
        except (LibertyError, KeyError) as error:
            raise PathError(f"{library.name}: no pin {stage.cell}/{stage.pin} ({error})") from None
        if found.get("capacitance") is None:
            raise PathError(f"{library.name}: pin {stage.cell}/{stage.pin} has no capacitance")
        drives.append(FANOUT * found["capacitance"] * scale)
    drives.append(LOAD)
    chain = nets(stages)
    return {instance.output: drives[int(instance.name.split("_")[0].removeprefix("stage")) - 1]
            for instance in instances(stages) if instance.output not in chain}


def output_edges(launch, signs):
    level = 1 if launch == "rise" else -1
    edges = []
    for sign in signs:
        level *= sign
        edges.append("rise" if level > 0 else "fall")
    return edges


# OpenSTA

def verilog(stages):
    lines = [f"module {MODULE} ({INPUT}, {OUTPUT});", f"  input {INPUT};", f"  output {OUTPUT};"]
    inner = nets(stages)[1:-1] + [instance.output for instance in instances(stages)
                                  if instance.output not in nets(stages)]
    if inner:
        lines.append(f"  wire {', '.join(inner)};")
    for instance in instances(stages):
        stage = instance.stage
        pins = [f".{stage.pin}({instance.input})", *(f".{pin}(1'b{level})" for pin, level in stage.side.items()),
                f".{stage.output}({instance.output})"]
        lines.append(f"  {stage.cell} {instance.name} ({', '.join(pins)});")
    return "\n".join(lines + ["endmodule"]) + "\n"


def check_library(library, corner):
    """Thresholds, slew derate and operating point of the library against the corner."""
    try:
        header = read_header(None, path=library)
    except LibertyError as error:
        raise PathError(f"{library}: {error}") from None
    if header.slew_derate_from_library != 1:
        raise PathError(f"{library}: slew_derate_from_library is {header.slew_derate_from_library:g}, and the input "
                        "ramp is built for 1")
    conditions = header.operating_conditions
    if abs(conditions.voltage - corner.vdd) > 1e-9 or abs(conditions.temperature - corner.temp) > 1e-9:
        raise PathError(f"{library}: operating conditions {conditions.voltage:g} V {conditions.temperature:g} C do "
                        f"not match corner {corner.name} ({corner.vdd:g} V {corner.temp:g} C)")


def senses(library, stages):
    """+1 for a stage whose output follows its input in the library's function, -1 for one that inverts it."""
    found = []
    for number, stage in enumerate(stages, 1):
        where = f"stage {number} ({arc_name(stage)})"
        try:
            pins = read_cell(None, stage.cell, path=Path(library))["pins"]
        except LibertyError as error:
            raise PathError(f"{where}: {error}") from None
        inputs = sorted(name for name, pin in pins.items() if pin["direction"] == "input")
        if sorted([stage.pin, *stage.side]) != inputs:
            raise PathError(f"{where}: the stage sets {sorted([stage.pin, *stage.side])}, and the inputs of the cell "
                            f"in {Path(library).name} are {inputs}")
        output = pins.get(stage.output)
        if output is None or output["direction"] != "output" or not output["function"]:
            raise PathError(f"{where}: {stage.output} is not an output with a function in {Path(library).name}")
        if not any(group["related_pin"] == stage.pin for group in output["timing"]):
            raise PathError(f"{where}: {Path(library).name} has no timing arc from {stage.pin} to {stage.output}")
        function = Expression(output["function"])
        low, high = function({**stage.side, stage.pin: 0}), function({**stage.side, stage.pin: 1})
        if low == high:
            raise PathError(f"{where}: the side inputs hold {stage.output} at {low}")
        found.append(1 if high else -1)
    return found


def tcl_word(value):
    text = str(value)
    if re.search(r"[{}\\]", text):
        raise PathError(f"cannot pass {text!r} to OpenSTA")
    return "{" + text + "}"


def run_sta(library, stages, folder, derate_tcl=None):
    """OpenSTA's output for the chain, with the Verilog, the wrapper and the output kept in folder."""
    if not SCRIPT.is_file():
        raise PathError(f"no OpenSTA script {SCRIPT}")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    design = folder / f"{MODULE}.v"
    design.write_text(verilog(stages))
    settings = {"library": Path(library).resolve(), "verilog": design.resolve(), "design": MODULE, "input": INPUT,
                "output": OUTPUT, "input_slew": f"{INPUT_SLEW / 1e-9:.9g}", "load": f"{LOAD / 1e-12:.9g}",
                "derate": Path(derate_tcl).resolve() if derate_tcl else ""}
    arcs = [word for index, stage in enumerate(stages, 1) for word in (f"stage{index}", stage.pin, stage.output)]
    sides = [word for net, value in side_loads(library, stages).items() for word in (net, f"{value / 1e-12:.9g}")]
    lines = [f"set {name} {tcl_word(value)}" for name, value in settings.items()]
    lines += [f"set arcs [list {' '.join(map(tcl_word, arcs))}]",
              f"set side_loads [list {' '.join(map(tcl_word, sides))}]", f"source {tcl_word(SCRIPT)}"]
    wrapper = folder / "run.tcl"
    wrapper.write_text("\n".join(lines) + "\n")

    try:
        done = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(wrapper.resolve())], cwd=folder,
                              capture_output=True, text=True, timeout=STA_TIMEOUT)
    except FileNotFoundError:
        raise PathError("OpenSTA (sta) is not on the path") from None
    except subprocess.TimeoutExpired:
        raise PathError(f"OpenSTA did not finish within {STA_TIMEOUT} s ({wrapper})") from None
    (folder / "report.txt").write_text(done.stdout)
    if done.returncode or done.stderr.strip():
        said = (done.stderr.strip() or done.stdout.strip() or "no output").splitlines()[-4:]
        raise PathError(f"OpenSTA exited with {done.returncode} on {wrapper}: " + " | ".join(said))
    return done.stdout


def path_section(lines, launch, analysis, stages, edges, names=None, start=INPUT, end=OUTPUT):
    """Timing of one report_checks path with the fields slew and cap; names are the stages' instances (stage1,
    stage2, ... in the chain) and start and end the ports."""
    names = names or [f"stage{index}" for index in range(1, len(stages) + 1)]
    where = f"OpenSTA {launch} {analysis} path"
    content = [line.strip() for line in lines if line.strip()]
    if content == ["No paths found."]:
        raise PathError(f"{where}: no path from {start} to {end}, so an arc of the path is not timed")
    position = 0

    def take(pattern, what):
        nonlocal position
        if position >= len(content):
            raise PathError(f"{where}: the report ends before {what}")
        match = re.fullmatch(pattern, content[position])
        if match is None:
            raise PathError(f"{where}: cannot read {content[position]!r}, expected {what}")
        position += 1
        return match

    def mark(launch_or_edge):
        return r"\^" if launch_or_edge == "rise" else "v"

    # header
    take(rf"Startpoint: {re.escape(start)} \(input port\)", f"start point {start}")
    take(rf"Endpoint: {re.escape(end)} \(output port\)", f"end point {end}")
    take(r"Path Group: unconstrained", "the path group")
    take(rf"Path Type: {ANALYSES[analysis]}", f"path type {ANALYSES[analysis]}")
    take(r"Cap\s+Slew\s+Delay\s+Time\s+Description", "the column heads")
    take(r"-+", "a rule")

    # launch
    external = take(rf"{NUMBER}\s+{NUMBER}\s+{mark(launch)}\s+input external delay", "the input external delay")
    launched = take(rf"{NUMBER}\s+{NUMBER}\s+{NUMBER}\s+{NUMBER}\s+{mark(launch)}\s+{re.escape(start)} \(in\)",
                    f"input {start}")
    if float(external[2]) != 0 or float(launched[4]) != 0:
        raise PathError(f"{where}: the input arrives at {launched[4]} ns, not at 0")
    if abs(float(launched[2]) - INPUT_SLEW / 1e-9) > 1e-6:
        raise PathError(f"{where}: the input slew is {launched[2]} ns, not {INPUT_SLEW / 1e-9:g} ns")

    # stages
    arrivals, slews = [], []
    for index, (stage, output_edge, name) in enumerate(zip(stages, edges, names), 1):
        row = take(rf"{NUMBER}\s+{NUMBER}\s+{NUMBER}\s+{NUMBER}\s+{mark(output_edge)}\s+"
                   rf"{re.escape(name)}/{re.escape(stage.output)} \({re.escape(stage.cell)}\)",
                   f"a {output_edge} at stage {index} ({arc_name(stage)})")
        arrivals.append(float(row[4]) * 1e-9)
        slews.append(float(row[2]) * 1e-9)

    # end
    ended = take(rf"{NUMBER}\s+{NUMBER}\s+{NUMBER}\s+{mark(edges[-1])}\s+{re.escape(end)} \(out\)", f"output {end}")
    arrival = take(rf"{NUMBER}\s+data arrival time", "the data arrival time")
    take(r"-+", "a rule")
    take(r"\(Path is unconstrained\)", "the end of the path")
    if position != len(content):
        raise PathError(f"{where}: cannot read {content[position]!r} after the path")
    delay = float(ended[3]) * 1e-9
    if abs(float(arrival[1]) * 1e-9 - delay) > 1e-15 or abs(arrivals[-1] - delay) > 1e-15:
        raise PathError(f"{where}: the arrival at {end} ({ended[3]} ns) differs from the data arrival time "
                        f"({arrival[1]} ns) or from the last stage ({arrivals[-1] * 1e9:.6f} ns)")
    return Timing(arrivals, slews, list(edges), delay)


def parse_report(text, stages, signs):
    """{launch: {analysis: Timing}} from the output of sta/timed_path.tcl; anything else in it fails."""
    arcs, sections, current, body = {}, {}, None, []
    for number, line in enumerate(text.splitlines(), 1):
        if re.match(r"\s*(warning|error)\b", line, re.I):
            raise PathError(f"OpenSTA: {line.strip()}")
        if current is not None:
            if line.strip() == "icwear end":
                sections[current] = body
                current = None
            elif line.startswith("icwear "):
                raise PathError(f"OpenSTA report line {number}: {line.strip()!r} inside the {' '.join(current)} path")
            else:
                body.append(line)
            continue
        arc = re.fullmatch(r"icwear arc (\S+) (\S+) (\S+) (\d+)", line.strip())
        path = re.fullmatch(r"icwear path (rise|fall) (late|early)", line.strip())
        if arc:
            key = arc.group(1, 2, 3)
            if key in arcs:
                raise PathError(f"OpenSTA report line {number}: arc {' '.join(key)} given twice")
            arcs[key] = int(arc[4])
        elif path:
            current, body = path.group(1, 2), []
            if current in sections:
                raise PathError(f"OpenSTA report line {number}: the {' '.join(current)} path is given twice")
        elif line.strip():
            raise PathError(f"OpenSTA report line {number}: cannot read {line.strip()!r}")
    if current is not None:
        raise PathError(f"the OpenSTA report ends inside the {' '.join(current)} path")

    expected = [(f"stage{index}", stage.pin, stage.output) for index, stage in enumerate(stages, 1)]
    for key, stage in zip(expected, stages):
        if key not in arcs:
            raise PathError(f"the OpenSTA report has no arc line for {key[0]} ({arc_name(stage)})")
        if arcs[key] < 1:
            raise PathError(f"OpenSTA has no timing arc for {key[0]} ({arc_name(stage)})")
    if set(arcs) != set(expected):
        raise PathError(f"the OpenSTA report has arc lines for {sorted(set(arcs) - set(expected))} outside the chain")

    found = {}
    for launch in LAUNCHES:
        edges = output_edges(launch, signs)
        for analysis in ANALYSES:
            if (launch, analysis) not in sections:
                raise PathError(f"the OpenSTA report has no {launch} {analysis} path")
            found.setdefault(launch, {})[analysis] = path_section(sections[(launch, analysis)], launch, analysis,
                                                                  stages, edges)
    return found


def sta_arrivals(library, corner_name, derate_tcl=None, folder=None, stages=None):
    """OpenSTA timing of the chain as {launch: {analysis: Timing}}, launch rise or fall and analysis late or early.

    Timing.arrivals holds the arrival at every stage output in seconds and Timing.delay the arrival at the output,
    with the input's 50% point at 0. derate_tcl is sourced after linking. The files are kept in folder when one is
    given."""
    library = Path(library)
    check_stages(stages)
    corner = kit.corner(corner_name)
    if not library.is_file():
        raise PathError(f"no library {library}")
    if derate_tcl is not None and not Path(derate_tcl).is_file():
        raise PathError(f"no derate file {derate_tcl}")
    check_library(library, corner)
    signs = senses(library, stages)
    if folder is None:
        with tempfile.TemporaryDirectory(prefix="icwear_path_") as temporary:
            text = run_sta(library, stages, temporary, derate_tcl)
    else:
        text = run_sta(library, stages, folder, derate_tcl)
    return parse_report(text, stages, signs)


# ngspice

def subcircuit_ports(cell, path):
    """Ports of the cell's subcircuit; the aged netlists hold sources that netlist.read does not take."""
    text = re.sub(r"\n\+", " ", Path(path).read_text())
    found = re.findall(rf"^\.subckt\s+{re.escape(cell)}\s+(.*)$", text, re.I | re.M)
    if len(found) != 1:
        raise PathError(f"{path} defines subcircuit {cell} {len(found)} times")
    return found[0].split()


def read_netlists(folder, stages):
    """{cell: (ports, path)} from folder/CELL.sp, with the ports checked against the stages."""
    found = {}
    for number, stage in enumerate(stages, 1):
        path = Path(folder) / f"{stage.cell}.sp"
        if stage.cell not in found:
            if not path.is_file():
                raise PathError(f"stage {number} ({arc_name(stage)}): no netlist {path}")
            found[stage.cell] = (subcircuit_ports(stage.cell, path), path.resolve())
        signals = sorted(port for port in found[stage.cell][0] if port not in netlist.SUPPLIES)
        if signals != sorted([stage.pin, stage.output, *stage.side]):
            raise PathError(f"stage {number} ({arc_name(stage)}): the ports of {path} are {signals}")
    return found


def ramp():
    return INPUT_SLEW / (SHARES[2] - SHARES[1])


def times(window=WINDOW):
    start = LEAD
    second = start + ramp() + window
    return start, second, second + ramp() + window


def input_wave(vdd, window=WINDOW):
    """Corners of the input ramp: a rise at LEAD and a fall one window after the rise has ended."""
    start, second, _ = times(window)
    return [f"{value:.9g}" for value in (0, 0, start, 0, start + ramp(), vdd, second, vdd, second + ramp(), 0)]


def path_deck(corner, subcircuits, stages, title, sides, window=WINDOW):
    vdd = corner.vdd
    rows = []
    for instance in instances(stages):
        stage = instance.stage
        ports = subcircuits[stage.cell][0]
        connections = {"VDD": "VDD", "VSS": "VSS", stage.pin: instance.input,
                       stage.output: instance.output,
                       **{pin: "VDD" if level else "VSS" for pin, level in stage.side.items()}}
        missing = [port for port in ports if port not in connections]
        if missing:
            raise PathError(f"{instance.name} ({arc_name(stage)}): ports {missing} of {stage.cell} are not connected")
        rows.append({"name": instance.name, "nets": [connections[port] for port in ports],
                     "cell": stage.cell})
    return decks.render("path.sp.j2", title=title, models=corner.model_lines(),
                        netlists=[path for _, path in subcircuits.values()], temp=corner.temp, options=CHAIN_OPTIONS,
                        vdd=vdd, input=INPUT, wave=input_wave(vdd, window), instances=rows, output=OUTPUT,
                        load=f"{LOAD:.9g}", sides={net: f"{value:.9g}" for net, value in sides.items()})


def _measure(time, waves, vdd, chain, stages, window=WINDOW):
    start, second, stop = times(window)
    found = {}
    for launch, begin, end in (("rise", start, second), ("fall", second, stop)):
        inside = (time >= begin) & (time < end)
        marks = crossings(time[inside], waves[chain[0]][inside], vdd / 2, launch == "rise")
        if len(marks) != 1:
            raise PathError(f"the input crosses 50% {len(marks)} times on the {launch} launch")
        arrivals, slews, edges = [], [], []
        for index, (net, stage) in enumerate(zip(chain[1:], stages), 1):
            where = f"stage {index} ({arc_name(stage)}), {launch} launch"
            wave = waves[net]
            rising = np.interp(begin, time, wave) < vdd / 2
            if not settled(time, wave, begin, 0.0 if rising else vdd, vdd, SETTLE):
                raise NotSettled(f"{where}: {net} is {np.interp(begin, time, wave):.4g} V at the launch, "
                                f"not within {SETTLE:.1%} of a rail")
            if not settled(time, wave, end, vdd if rising else 0.0, vdd, SETTLE):
                raise NotSettled(f"{where}: {net} is {np.interp(end, time, wave):.4g} V at {end:.4g} s and has not "
                                f"settled within {SETTLE:.1%} of the rail")
            up = crossings(time[inside], wave[inside], vdd / 2, True)
            down = crossings(time[inside], wave[inside], vdd / 2, False)
            if (len(up), len(down)) != ((1, 0) if rising else (0, 1)):
                raise PathError(f"{where}: {net} crosses 50% {len(up)} times rising and {len(down)} times falling")
            try:
                at, slew = edge(time, wave, begin, end, rising, vdd, SHARES)
            except MeasurementError as error:
                raise PathError(f"{where}: {error}") from None
            arrivals.append(float(at - marks[0]))
            slews.append(float(slew))
            edges.append("rise" if rising else "fall")
        found[launch] = Timing(arrivals, slews, edges, arrivals[-1])
    return found


def spice_arrivals(corner_name, netlists, sides, build="build", stages=None):
    """ngspice timing of the chain at transistor level as {launch: Timing}, from one transient on the project's
    libngspice runner; netlists is a folder of CELL.sp and sides the loads of the copies' outputs (side_loads).

    The window after each edge is doubled, at most EXTENSIONS times, until every stage has settled."""
    check_stages(stages)
    corner = kit.corner(corner_name)
    subcircuits = read_netlists(netlists, stages)

    def render(window):
        return path_deck(corner, subcircuits, stages, f"timed path {corner.name} from {Path(netlists)}", sides, window)

    files = [path for _, path in subcircuits.values()]
    return transient(corner, render, files, f"timed_path_{corner.name}", nets(stages), stages, build)


def transient(corner, render, netlists, name, chain, stages, build="build"):
    """{launch: Timing} of the nets of chain, which the stages drive in turn, from one transient of the deck that
    render(window) writes; the window is doubled until every stage settles."""
    machine = engine_module.local(build, Path(build) / "cache")
    names = [f"v({net})" for net in chain]
    window = WINDOW
    for extension in range(EXTENSIONS + 1):
        deck = Deck(name, render(window), [*netlists, *model_files()])
        machine.use(deck)
        _, _, stop = times(window)
        waves = machine.run([f"tran {STEP:.6g} {stop:.9g} 0 {STEP:.6g}"], ["time", *names])
        time = waves["time"]
        if time[-1] < stop * (1 - 1e-6):
            raise PathError(f"the transient of {deck.name} stopped at {time[-1]:.4g} s of {stop:.4g} s")
        try:
            return _measure(time, {net: waves[vector] for net, vector in zip(chain, names)}, corner.vdd, chain,
                            stages, window)
        except NotSettled:
            if extension == EXTENSIONS:
                raise
            window *= 2


# judge and report

def judge(sta_delay, spice_delay, bound=BOUND):
    """(error, error over the ngspice delay, within bound) of one path delay."""
    if not spice_delay > 0:
        raise PathError(f"the ngspice path delay is {spice_delay:.4g} s")
    error = sta_delay - spice_delay
    return error, error / spice_delay, abs(error) <= bound * spice_delay


def _tool_version():
    try:
        done = subprocess.run(["sta", "-version"], capture_output=True, text=True, timeout=30)
    except (OSError, subprocess.TimeoutExpired):
        return "unknown"
    return done.stdout.strip() or "unknown"


def _ps(value):
    return f"{value * 1e12:.2f}"


def _share(error, reference):
    return f"{error / reference:+.2%}" if reference > 0 else "-"


def report_text(corner_name, library, netlists, stages, sta, spice, verdicts, derate_tcl=None, reference=None):
    cells = list(dict.fromkeys(stage.cell for stage in stages))
    files = ", ".join(f"`{Path(netlists) / cell}.sp`" for cell in cells)
    derated = f" with the derate file `{derate_tcl}`" if derate_tcl else ""
    version = engine_module.engine().ngspice.version.strip("* ")
    lines = [f"# Timed path at {corner_name}", "",
             f"OpenSTA {_tool_version()} times the chain with `{library}`{derated}. ngspice ({version}) runs one "
             f"transient of the same chain on {files}.", "",
             *([f"The chain holds one stage for each cell of `{reference}` that has a combinational arc, each on "
                f"the arc and side state of the largest mean of cell_rise and cell_fall at "
                f"{RANKING_SLEW * 1e12:g} ps and {RANKING_LOAD * 1e15:g} fF in that library.", ""]
               if reference is not None else []),
             f"Every stage drives the next stage and {FANOUT - 1} copies of it, each copy's output carries what its "
             f"stage on the path drives as the library states it, the last output drives {LOAD * 1e15:g} fF, and the "
             f"input ramp has a 20% to 80% slew of {INPUT_SLEW * 1e12:g} ps. Arrivals are "
             "taken from the input's 50% point, stage delays from the previous output's 50% point, and slews from 20% "
             f"to 80%. Errors are OpenSTA late against ngspice, and the path delay must agree within {BOUND:.0%}.", "",
             "| launch | OpenSTA (ps) | ngspice (ps) | error (ps) | error | result |",
             "|---|---|---|---|---|---|"]
    for verdict in verdicts:
        lines.append(f"| {verdict.launch} | {_ps(verdict.sta)} | {_ps(verdict.spice)} | {verdict.error * 1e12:+.2f} "
                     f"| {verdict.share:+.2%} | {'pass' if verdict.passed else 'MISS'} |")

    for launch in LAUNCHES:
        late, early, measured = sta[launch]["late"], sta[launch]["early"], spice[launch]
        lines += ["", f"## {launch.capitalize()} at the input", "",
                  "| stage | arc | output | OpenSTA late (ps) | OpenSTA early (ps) | ngspice (ps) | arrival error "
                  "| OpenSTA stage delay (ps) | ngspice stage delay (ps) | stage error | OpenSTA slew (ps) "
                  "| ngspice slew (ps) | slew error |",
                  "|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
        before_sta = before_spice = 0.0
        for index, stage in enumerate(stages):
            arrival_sta, arrival_spice = late.arrivals[index], measured.arrivals[index]
            stage_sta, stage_spice = arrival_sta - before_sta, arrival_spice - before_spice
            slew_sta, slew_spice = late.slews[index], measured.slews[index]
            lines.append(f"| {index + 1} | {arc_name(stage)} | {measured.edges[index]} | {_ps(arrival_sta)} "
                         f"| {_ps(early.arrivals[index])} | {_ps(arrival_spice)} "
                         f"| {_share(arrival_sta - arrival_spice, arrival_spice)} | {_ps(stage_sta)} "
                         f"| {_ps(stage_spice)} | {_share(stage_sta - stage_spice, stage_spice)} | {_ps(slew_sta)} "
                         f"| {_ps(slew_spice)} | {_share(slew_sta - slew_spice, slew_spice)} |")
            before_sta, before_spice = arrival_sta, arrival_spice
    return "\n".join(lines) + "\n"


def failure_text(corner_name, library, netlists, error):
    return (f"# Timed path at {corner_name}\n\nThe check could not run with `{library}` and the netlists in "
            f"`{netlists}`: {error}\n")


def check_corner(library, netlists, corner_name, folder, build="build", stages=None, derate_tcl=None,
                 reference=None):
    """Verdicts of the rise and fall launch for one library against the netlists it was made from, with the report
    written to folder/CORNER.md and OpenSTA's files to folder/CORNER/. reference is the library that the stages were
    built from, and the library must hold the same cells."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    report = folder / f"{corner_name}.md"
    try:
        if reference is not None:
            check_cells(library, reference)
        sta = sta_arrivals(library, corner_name, derate_tcl, folder / corner_name, stages)
        spice = spice_arrivals(corner_name, netlists, side_loads(library, stages), build, stages)
        verdicts = []
        for launch in LAUNCHES:
            late = sta[launch]["late"]
            if late.edges != spice[launch].edges:
                raise PathError(f"{launch} launch: OpenSTA's output edges {late.edges} differ from ngspice's "
                                f"{spice[launch].edges}")
            error, share, passed = judge(late.delay, spice[launch].delay)
            verdicts.append(Verdict(corner_name, launch, late.delay, spice[launch].delay, error, share, passed))
    except FAILURES as error:
        report.write_text(failure_text(corner_name, library, netlists, error))
        raise
    report.write_text(report_text(corner_name, library, netlists, stages, sta, spice, verdicts, derate_tcl,
                                  reference))
    return verdicts


class Bound(NamedTuple):
    launch: str
    analysis: str
    derated: float
    aged: float
    pessimism: float
    share: float
    holds: bool


def bounds(derated, aged, limit=BOUND):
    """[Bound] of each launch and analysis: the fresh library with the derate file must be no faster late, and no
    slower early, than the aged library, and by at most limit of the aged delay."""
    found = []
    for launch in LAUNCHES:
        for analysis in ANALYSES:
            value, reference = derated[launch][analysis].delay, aged[launch][analysis].delay
            if not reference > 0:
                raise PathError(f"the aged {launch} {analysis} path delay is {reference:.4g} s")
            pessimism = value - reference if analysis == "late" else reference - value
            share = pessimism / reference
            found.append(Bound(launch, analysis, value, reference, pessimism, share, 0 <= share <= limit))
    return found


def bound_line(where, bound):
    return (f"{where} {bound.launch} {bound.analysis}: fresh with derate {_ps(bound.derated)} ps, aged "
            f"{_ps(bound.aged)} ps, pessimism {bound.pessimism * 1e12:+.2f} ps ({bound.share:+.2%}), "
            f"{'pass' if bound.holds else 'MISS'}")


def bound_table(found):
    lines = ["| launch | analysis | fresh with derate (ps) | aged (ps) | pessimism (ps) | pessimism | result |",
             "|---|---|---|---|---|---|---|"]
    for bound in found:
        lines.append(f"| {bound.launch} | {bound.analysis} | {_ps(bound.derated)} | {_ps(bound.aged)} "
                     f"| {bound.pessimism * 1e12:+.2f} | {bound.share:+.2%} | {'pass' if bound.holds else 'MISS'} |")
    return lines


def check_derate(fresh_library, aged_library, derate_tcl, base, folder, stages):
    """[Bound] of the derate file played back on the chain, with the report written to folder."""
    folder = Path(folder)
    check_cells(aged_library, fresh_library)
    derated = sta_arrivals(fresh_library, base, derate_tcl, folder / f"derate_{base}", stages)
    aged = sta_arrivals(aged_library, f"eol_{base}", None, folder / f"aged_{base}", stages)
    found = bounds(derated, aged)
    lines = [f"# Derate file played back at {base}", "",
             f"OpenSTA times the chain with `{fresh_library}` and `{derate_tcl}`, and again with `{aged_library}`. "
             "The derated late delay must not be shorter, and the derated early delay not longer, than the aged "
             f"library's, and neither may lie more than {BOUND:.0%} of the aged delay beyond it. Pessimism is how "
             "far the derated figure lies on the safe side.", "", *bound_table(found)]
    (folder / f"derate_{base}.md").write_text("\n".join(lines) + "\n")
    return found


def derate_outcomes(fresh_library, aged_library, derate_tcl, base, folder, stages):
    """"pass", "miss" or "error" of each bound of the derate file on the chain, each printed."""
    try:
        found = check_derate(fresh_library, aged_library, derate_tcl, base, folder, stages)
    except FAILURES as error:
        print(f"eol_{base}: the derate playback could not run: {error}", file=sys.stderr)
        return ["error"]
    for bound in found:
        print(bound_line(f"eol_{base} derate", bound))
    return ["pass" if bound.holds else "miss" for bound in found]


def exit_status(outcomes):
    """2 when any check could not run, else 1 when any path missed, else 0."""
    return max([{"pass": 0, "miss": 1, "error": 2}[outcome] for outcome in outcomes], default=2)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m icwear.paths",
                                     description="OpenSTA path delay of the written libraries against ngspice")
    parser.add_argument("--out", default="build/eol")
    parser.add_argument("--corner", default="typ_1p20V_25C", help="base corner; its eol_ corner is checked too")
    parser.add_argument("--build", default="build", help="folder that holds the ngspice run folder")
    arguments = parser.parse_args(argv)
    out = Path(arguments.out)
    if arguments.corner.startswith("eol_"):
        print(f"corner {arguments.corner}: give the base corner, and its eol_ corner is checked beside it",
              file=sys.stderr)
        return 2

    # one chain from the fresh library for both corners and the derate file
    base = arguments.corner
    names = (base, f"eol_{base}")
    fresh = out / "liberty" / f"{base}.lib"
    try:
        stages = library_chain(fresh)
    except FAILURES as error:
        (out / "paths").mkdir(parents=True, exist_ok=True)
        for name in names:
            (out / "paths" / f"{name}.md").write_text(failure_text(name, out / "liberty" / f"{name}.lib",
                                                                   out / "netlists" / name, error))
        print(f"{' and '.join(names)}: the timed chain cannot be built from {fresh}, so neither the timed-path check "
              f"nor the derate playback could run: {error}", file=sys.stderr)
        return exit_status(["error"])

    outcomes = []
    for name in names:
        try:
            verdicts = check_corner(out / "liberty" / f"{name}.lib", out / "netlists" / name, name, out / "paths",
                                    arguments.build, stages, reference=fresh)
        except FAILURES as error:
            print(f"{name}: the timed-path check could not run: {error}", file=sys.stderr)
            outcomes.append("error")
            continue
        for verdict in verdicts:
            print(verdict.line())
            outcomes.append("pass" if verdict.passed else "miss")

    # derate file on the same chain
    outcomes += derate_outcomes(fresh, out / "liberty" / f"eol_{base}.lib", out / "derate" / f"eol_{base}.tcl", base,
                                out / "paths", stages)
    return exit_status(outcomes)


if __name__ == "__main__":
    sys.exit(main())
