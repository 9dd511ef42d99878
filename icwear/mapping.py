import argparse
import os
import re
import shutil
import subprocess
import sys
import tempfile
import itertools
from collections import Counter
from dataclasses import dataclass, field
from pathlib import Path
from typing import NamedTuple

import numpy as np

from . import decks, kit, netlist as netlist_module, paths
from .characterise.logic import Expression, LogicError
from .characterise.measure import MeasurementError
from .liberty import LibertyError, read_cell, read_header
from .spice.ngspice import SimulationError

ROOT = Path(__file__).resolve().parent.parent
SYNTH = ROOT / "synth"
YOSYS_SCRIPT = SYNTH / "map.tcl"
STA_SCRIPT = ROOT / "sta" / "mapping.tcl"
PATH_SCRIPT = ROOT / "sta" / "mapped_path.tcl"

DESIGNS = ("adder4", "mux_tree")
GATED = "adder4"
LEAST_LEVELS = {"mux_tree": 8}
INVERTER, BUFFER = (1, (1, 0)), (1, (0, 1))

PATH_COUNT = 1000
SEARCHED_INPUTS = 16
TIMEOUT = 300
ROUND_TRIP = 0.5e-12
SCRATCH_LENGTH = 32

# ABC messages that the mapping of these designs always gives; any other warning fails the check
KNOWN = {
    'ABC: Warning: The network is combinational (run "fraig" or "fraig_sweep").':
        "scorr in the abc script of Yosys looks for equivalent registers, and the designs are combinational",
    "ABC: Warnings: genlib library reader cannot detect the AND2, NAND2, OR2, and NOR2 gate.":
        "the libraries hold no plain two-input AND, NAND, OR or NOR cell, and the script maps with &nf, which does "
        "not need them",
}


class MappingError(Exception):
    """The check could not run: a tool, a file or a readable output is missing."""


class MappingMiss(Exception):
    """A tool or the mapped netlist broke a rule of the check."""


class NotSensitised(Exception):
    pass


FAILURES = (MappingError, paths.PathError, kit.KitError, LibertyError, LogicError, SimulationError, MeasurementError,
            OSError)


# mapped netlist

IDENTIFIER = r"(?:\\\S+|[A-Za-z_][\w$]*)"
REFERENCE = rf"(?:{IDENTIFIER}(?:\s*\[\s*\d+\s*\])?|\d+'[bh][01xz])"
CONSTANTS = {"1'b0": "1'b0", "1'h0": "1'b0", "1'b1": "1'b1", "1'h1": "1'b1"}


class Instance(NamedTuple):
    cell: str
    pins: dict


@dataclass
class Netlist:
    module: str
    inputs: list
    outputs: list
    instances: dict
    aliases: dict

    def net(self, name):
        """The net that name stands for once the assignments are followed."""
        seen = set()
        while name in self.aliases:
            if name in seen:
                raise MappingMiss(f"{self.module}: the assignments to {name} form a loop")
            seen.add(name)
            name = self.aliases[name]
        return name


def _name(text):
    text = text.strip()
    return text[1:] if text.startswith("\\") else re.sub(r"\s+", "", text)


def read_netlist(text, source="netlist"):
    """The one module of a structural netlist as Yosys writes it with write_verilog -noattr; anything else fails."""
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = re.sub(r"//[^\n]*", " ", text)
    match = re.fullmatch(rf"\s*module\s+({IDENTIFIER})\s*\(([^)]*)\)\s*;(.*)\bendmodule\s*", text, re.S)
    if match is None:
        raise MappingError(f"{source}: not one module ending in endmodule")
    module, header, body = _name(match[1]), match[2], match[3]
    ports = [_name(port) for port in header.split(",") if port.strip()]
    statements = [statement.strip() for statement in body.split(";")]
    if statements[-1]:
        raise MappingError(f"{source}: cannot read {statements[-1][:60]!r} before endmodule")

    widths, directions, instances, aliases = {}, {}, {}, {}
    for statement in statements[:-1]:
        declared = re.fullmatch(rf"(input|output|wire)\s+(?:\[\s*(\d+)\s*:\s*(\d+)\s*\]\s*)?"
                                rf"({IDENTIFIER}(?:\s*,\s*{IDENTIFIER})*)", statement)
        assigned = re.fullmatch(rf"assign\s+({REFERENCE})\s*=\s*({REFERENCE})", statement)
        placed = re.fullmatch(rf"({IDENTIFIER})\s+({IDENTIFIER})\s*\((.*)\)", statement, re.S)
        if declared:
            bits = (int(declared[2]), int(declared[3])) if declared[2] is not None else None
            for name in (_name(word) for word in declared[4].split(",")):
                if widths.setdefault(name, bits) != bits:
                    raise MappingError(f"{source}: {name} is declared with two widths")
                if declared[1] != "wire":
                    if directions.setdefault(name, declared[1]) != declared[1]:
                        raise MappingError(f"{source}: {name} is declared as input and output")
        elif assigned:
            aliases[assigned[1]] = assigned[2]
        elif placed and not statement.startswith(("assign", "input", "output", "wire")):
            inner = placed[3].strip()
            connection = rf"\.\s*({IDENTIFIER})\s*\(\s*({REFERENCE})\s*\)"
            if inner and not re.fullmatch(rf"{connection}(?:\s*,\s*{connection})*", inner):
                raise MappingError(f"{source}: cannot read the connections of {_name(placed[2])}: {inner[:60]!r}")
            pins = {}
            for pin, net in re.findall(connection, inner):
                if _name(pin) in pins:
                    raise MappingError(f"{source}: {_name(placed[2])} connects {_name(pin)} twice")
                pins[_name(pin)] = net
            name = _name(placed[2])
            if name in instances:
                raise MappingError(f"{source}: instance {name} is placed twice")
            instances[name] = Instance(_name(placed[1]), pins)
        else:
            raise MappingError(f"{source}: cannot read {statement[:60]!r}")

    def bits(name):
        width = widths[name]
        if width is None:
            return [name]
        first, last = width
        step = 1 if last >= first else -1
        return [f"{name}[{index}]" for index in range(first, last + step, step)]

    def reference(text, where):
        text = text.strip()
        if re.fullmatch(r"\d+'[bh]\S+", text):
            if text not in CONSTANTS:
                raise MappingMiss(f"{source}: {where} is tied to {text}")
            return CONSTANTS[text]
        indexed = re.fullmatch(rf"({IDENTIFIER})\s*\[\s*(\d+)\s*\]", text)
        name = _name(indexed[1] if indexed else text)
        if name not in widths:
            raise MappingError(f"{source}: {where} names {text}, which is not declared")
        if indexed:
            bit = f"{name}[{int(indexed[2])}]"
            if widths[name] is None or bit not in bits(name):
                raise MappingError(f"{source}: {where} names {text}, outside the declared bits")
            return bit
        if widths[name] is not None and len(bits(name)) > 1:
            raise MappingError(f"{source}: {where} names the whole bus {name}")
        return bits(name)[0]

    for name in ports:
        if name not in directions:
            raise MappingError(f"{source}: port {name} has no direction")
    for name in directions:
        if name not in ports:
            raise MappingError(f"{source}: {name} is declared {directions[name]} and is not a port")
    inputs = [bit for name in ports if directions[name] == "input" for bit in bits(name)]
    outputs = [bit for name in ports if directions[name] == "output" for bit in bits(name)]
    placed = {name: Instance(instance.cell, {pin: reference(net, f"{name}/{pin}")
                                              for pin, net in instance.pins.items()})
              for name, instance in instances.items()}
    resolved = {}
    for target, value in aliases.items():
        target_bit = reference(target, f"the assignment to {target}")
        if target_bit in resolved:
            raise MappingError(f"{source}: {target_bit} is assigned twice")
        resolved[target_bit] = reference(value, f"the assignment to {target}")
    return Netlist(module, inputs, outputs, placed, resolved)


# library cells and the checked design

@dataclass
class LibraryCell:
    name: str
    inputs: list
    output: str
    function: Expression
    capacitance: dict


def library_cells(path):
    """Names of every cell in a Liberty file."""
    return re.findall(r"^[ \t]*cell[ \t]*\(\s*\"?([\w$]+)\"?\s*\)", Path(path).read_text(), re.M)


def mapping_classes(path):
    """{(inputs, truth table): cells} of the library's cells with one output that is not three-state."""
    if not Path(path).is_file():
        raise MappingError(f"no library {path}")
    found = {}
    for name in library_cells(path):
        pins = read_cell(None, name, path=Path(path))["pins"]
        outputs = [pin for pin, data in pins.items() if data["direction"] != "input"]
        if len(outputs) != 1 or pins[outputs[0]]["three_state"] or not pins[outputs[0]]["function"]:
            continue
        inputs = sorted(pin for pin, data in pins.items() if data["direction"] == "input")
        function = Expression(pins[outputs[0]]["function"])
        table = tuple(function(dict(zip(inputs, levels))) for levels in itertools.product((0, 1), repeat=len(inputs)))
        found.setdefault((len(inputs), table), []).append(name)
    return found


def unmappable(path):
    """Why ABC cannot map with the library, or None. Its &nf mapped adder4 and mux_tree with an inverter, a buffer
    and a two-input gate of the AND class in the library, and stopped (status B or 6) on every library that
    lacked one of them."""
    classes = mapping_classes(path)
    missing = [name for name, found in (("an inverter", INVERTER in classes), ("a buffer", BUFFER in classes),
                                        ("a two-input gate of the AND class", any(and_class(key) for key in classes)))
               if not found]
    if not missing:
        return None
    named = "; ".join(", ".join(cells) for cells in classes.values()) or "none"
    return f"the library ({named}) holds no {' and no '.join(name.split(' ', 1)[1] for name in missing)}, and ABC " \
           "maps only with an inverter, a buffer and a two-input gate of the AND class"


def and_class(key):
    """AND, NAND, OR or NOR of two inputs, either of them inverted: one or three of the four rows are 1."""
    inputs, table = key
    return inputs == 2 and sum(table) in (1, 3)


def read_library_cell(path, name):
    found = read_cell(None, name, path=Path(path))
    scale = read_header(None, path=Path(path)).capacitance_scale
    inputs = [pin for pin, data in found["pins"].items() if data["direction"] == "input"]
    outputs = [pin for pin, data in found["pins"].items() if data["direction"] != "input"]
    if len(outputs) != 1 or found["pins"][outputs[0]]["direction"] != "output":
        raise MappingError(f"{Path(path).name}: {name} has the outputs {outputs}, and only cells with one output are "
                           "timed here")
    output = found["pins"][outputs[0]]
    if not output["function"]:
        raise MappingError(f"{Path(path).name}: {name}/{outputs[0]} has no function")
    capacitance = {}
    for pin in inputs:
        if found["pins"][pin]["capacitance"] is None:
            raise MappingError(f"{Path(path).name}: {name}/{pin} has no capacitance")
        capacitance[pin] = found["pins"][pin]["capacitance"] * scale
    return LibraryCell(name, inputs, outputs[0], Expression(output["function"]), capacitance)


@dataclass
class Design:
    netlist: Netlist
    cells: dict
    drivers: dict
    loads: dict
    order: list
    outputs: Counter

    def instance(self, name):
        return self.netlist.instances[name]


def build_design(netlist, library):
    """The netlist checked against the library: every cell known, every pin connected, one driver per net, no
    loop."""
    library = Path(library)
    known = set(library_cells(library))
    cells = {}
    for name, instance in netlist.instances.items():
        if instance.cell not in known:
            raise MappingMiss(f"{netlist.module}: {name} is a {instance.cell}, which {library.name} does not hold")
        if instance.cell not in cells:
            cells[instance.cell] = read_library_cell(library, instance.cell)

    drivers = {net: ("port", net) for net in netlist.inputs}
    drivers.update({net: ("constant", net) for net in CONSTANTS.values()})
    loads = {}
    for name, instance in netlist.instances.items():
        cell = cells[instance.cell]
        expected = sorted([*cell.inputs, cell.output])
        if sorted(instance.pins) != expected:
            raise MappingMiss(f"{netlist.module}: {name} ({instance.cell}) connects {sorted(instance.pins)}, and the "
                              f"cell has {expected}")
        output = netlist.net(instance.pins[cell.output])
        if output in drivers:
            raise MappingMiss(f"{netlist.module}: {output} has two drivers, {name} and {drivers[output][1]}")
        drivers[output] = (name, cell.output)
        for pin in cell.inputs:
            loads.setdefault(netlist.net(instance.pins[pin]), []).append((name, pin))
    for net in [*loads, *(netlist.net(port) for port in netlist.outputs)]:
        if net not in drivers:
            raise MappingMiss(f"{netlist.module}: net {net} has no driver")

    # topological order
    waiting = {name: {netlist.net(instance.pins[pin]) for pin in cells[instance.cell].inputs}
               for name, instance in netlist.instances.items()}
    ready = set(drivers) - {net for net, (name, _) in drivers.items() if name in waiting}
    order = []
    while waiting:
        placed = [name for name, needs in waiting.items() if needs <= ready]
        if not placed:
            raise MappingMiss(f"{netlist.module}: {sorted(waiting)[:4]} lie on a combinational loop")
        for name in placed:
            order.append(name)
            del waiting[name]
            instance = netlist.instances[name]
            ready.add(netlist.net(instance.pins[cells[instance.cell].output]))
    outputs = Counter(netlist.net(port) for port in netlist.outputs)
    return Design(netlist, cells, drivers, loads, order, outputs)


def levels(design):
    """The most cells on any path from an input to an output."""
    depth = {net: 0 for net, (kind, _) in design.drivers.items() if kind in ("port", "constant")}
    for name in design.order:
        instance = design.instance(name)
        cell = design.cells[instance.cell]
        depth[design.netlist.net(instance.pins[cell.output])] = 1 + max(
            (depth[design.netlist.net(instance.pins[pin])] for pin in cell.inputs), default=0)
    return max((depth[net] for net in design.outputs), default=0)


def evaluate(function, values):
    """A Liberty function on arrays of 0 and 1."""
    def walk(node):
        kind = node[0]
        if kind == "name":
            if node[1] not in values:
                raise LogicError(f"function {function.text!r} needs {node[1]}")
            return values[node[1]]
        if kind == "const":
            return np.uint8(node[1])
        if kind == "not":
            return 1 - walk(node[1])
        left, right = walk(node[1]), walk(node[2])
        return {"and": left & right, "or": left | right, "xor": left ^ right}[kind]
    return np.asarray(walk(function.tree), dtype=np.uint8)


def simulate(design, inputs, size):
    """Every net's level for size input vectors; inputs not given are held low."""
    values = {net: np.asarray(inputs.get(net, np.zeros(size, np.uint8)), dtype=np.uint8)
              for net in design.netlist.inputs}
    values["1'b0"], values["1'b1"] = np.zeros(size, np.uint8), np.ones(size, np.uint8)
    for name in design.order:
        instance = design.instance(name)
        cell = design.cells[instance.cell]
        found = evaluate(cell.function, {pin: values[design.netlist.net(instance.pins[pin])] for pin in cell.inputs})
        values[design.netlist.net(instance.pins[cell.output])] = np.broadcast_to(found, (size,)).astype(np.uint8)
    return values


def side_states(function, inputs, pin, sense):
    """The levels of the other inputs for which the output follows pin in the sense given (+1 or -1)."""
    others = [other for other in inputs if other != pin]
    found = []
    for index in range(2 ** len(others)):
        state = {other: (index >> bit) & 1 for bit, other in enumerate(others)}
        high, low = function({**state, pin: 1}), function({**state, pin: 0})
        if high != low and (high == 1) == (sense > 0):
            found.append(state)
    return found


# yosys

def _run(command, folder, what, timeout=None, environment=None):
    timeout = timeout or TIMEOUT
    try:
        return subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=timeout, env=environment)
    except FileNotFoundError:
        raise MappingError(f"{what} ({command[0]}) is not on the path") from None
    except subprocess.TimeoutExpired:
        raise MappingError(f"{what} did not finish within {timeout} s ({' '.join(command)})") from None


def check_messages(text, tool, known=KNOWN):
    """The known messages in a tool's output, each given once; any other line that names a warning or an error
    fails."""
    seen, unknown = [], []
    for line in text.splitlines():
        if not re.search(r"\b(warning|error)s?\b", line, re.I):
            continue
        if line.strip() not in known:
            unknown.append(line.strip())
        elif line.strip() not in seen:
            seen.append(line.strip())
    if unknown:
        listed = " | ".join(unknown[:4]) + (f" and {len(unknown) - 4} more" if len(unknown) > 4 else "")
        raise MappingMiss(f"{tool}: {listed}")
    return seen


def abc_counts(log):
    """{cell: count} from the last block of ABC RESULTS lines, which the abc -liberty pass prints."""
    blocks, current, previous = [], None, None
    for number, line in enumerate(log.splitlines()):
        found = re.fullmatch(r"ABC RESULTS:\s+(\S+) cells:\s+(\d+)", line.strip())
        if found:
            if previous != number - 1:
                current = {}
                blocks.append(current)
            if found[1] in current:
                raise MappingError(f"the Yosys log gives the ABC count of {found[1]} twice")
            current[found[1]] = int(found[2])
            previous = number
    if not blocks:
        raise MappingError("the Yosys log has no ABC RESULTS lines")
    return blocks[-1]


def run_yosys(library, source, top, folder):
    """Mapped netlist path and the log of synth/map.tcl on one design."""
    for path, what in ((YOSYS_SCRIPT, "Yosys script"), (source, "design"), (library, "library")):
        if not Path(path).is_file():
            raise MappingError(f"no {what} {path}")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    mapped = folder / f"{top}.v"
    mapped.unlink(missing_ok=True)
    settings = {"library": Path(library).resolve(), "source": Path(source).resolve(), "top": top,
                "netlist": mapped.resolve()}
    wrapper = folder / "yosys.tcl"
    wrapper.write_text("".join(f"set {name} {paths.tcl_word(value)}\n" for name, value in settings.items())
                       + f"source {paths.tcl_word(YOSYS_SCRIPT)}\n")
    # Yosys keeps the Liberty it converts for ABC under TMPDIR, keyed by path and checked by a time stamp in whole
    # seconds, so each run is given its own folder and never reads a library written earlier at the same path.
    # The folder is made under the system's temporary folder, because Yosys 0.69 and yosys-abc deadlock on their
    # pipe when TERM is unset or dumb and TMPDIR is 36 characters or longer.
    scratch = tempfile.mkdtemp(prefix="icwear_abc_")
    try:
        if len(scratch) > SCRATCH_LENGTH:
            raise MappingError(f"the scratch folder for Yosys {scratch} is {len(scratch)} characters long, over "
                               f"{SCRATCH_LENGTH}, where yosys-abc can hang without a terminal type; set TMPDIR to "
                               "a shorter folder")
        done = _run(["yosys", "-Q", "-T", "-c", str(wrapper.resolve())], folder, "Yosys",
                    environment={**os.environ, "TMPDIR": scratch})
    finally:
        shutil.rmtree(scratch, ignore_errors=True)
    log = done.stdout + done.stderr
    (folder / "yosys.log").write_text(log)
    return mapped, log, done.returncode


def map_netlist(library, source, top, folder):
    """(Design, known messages seen) of one design mapped with one library."""
    mapped, log, status = run_yosys(library, source, top, folder)
    known = check_messages(log, "Yosys")
    if status:
        raise MappingError(f"Yosys exited with {status} on {top}: " + " | ".join(log.strip().splitlines()[-3:]))
    if not mapped.is_file():
        raise MappingError(f"Yosys wrote no netlist {mapped}")
    design = build_design(read_netlist(mapped.read_text(), mapped.name), library)
    counts = Counter(instance.cell for instance in design.netlist.instances.values())
    if abc_counts(log) != dict(counts):
        raise MappingError(f"the Yosys log gives the cells {abc_counts(log)}, and {mapped.name} holds {dict(counts)}")
    return design, known


# opensta

MARK = {"^": "rise", "v": "fall"}


class PathStage(NamedTuple):
    instance: str
    cell: str
    pin: str
    output: str
    edge: str
    arrival: float


@dataclass
class TimedPath:
    start: str
    end: str
    launch: str
    stages: list
    arrival: float

    def senses(self):
        edges = [self.launch, *(stage.edge for stage in self.stages)]
        return [1 if before == after else -1 for before, after in zip(edges, edges[1:])]

    def name(self):
        return f"{self.start} to {self.end}"


def run_sta(library, netlist_path, top, folder, chosen=(), held=None, round_trip=True, sdf_in=None):
    """OpenSTA's output for sta/mapping.tcl; chosen holds (launch, start, end, [(edge, pin)]) of paths to report
    with every edge held, free and then with the inputs of held ({port: level}) set by case analysis, and sdf_in
    replaces the written SDF when the read is tested."""
    if not STA_SCRIPT.is_file():
        raise MappingError(f"no OpenSTA script {STA_SCRIPT}")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    sdf = folder / f"{top}.sdf"
    settings = {"library": Path(library).resolve(), "netlist": Path(netlist_path).resolve(), "design": top,
                "input_slew": f"{paths.INPUT_SLEW / 1e-9:.9g}", "load": f"{paths.LOAD / 1e-12:.9g}",
                "count": PATH_COUNT, "sdf": sdf.resolve() if round_trip else "",
                "sdf_in": Path(sdf_in or sdf).resolve()}
    words = []
    for launch, start, end, through in chosen:
        pins = " ".join(f"{edge} {paths.tcl_word(pin)}" for edge, pin in through)
        words.append(f"{launch} {paths.tcl_word(start)} {paths.tcl_word(end)} [list {pins}]")
    lines = [f"set {name} {paths.tcl_word(value)}" for name, value in settings.items()]
    pairs = " ".join(f"{paths.tcl_word(port)} {level}" for port, level in (held or {}).items())
    lines += [f"set chosen [list {' '.join(words)}]", f"set held [list {pairs}]",
              f"source {paths.tcl_word(STA_SCRIPT)}"]
    return sta_wrapper(folder, lines)


def sta_wrapper(folder, lines):
    """OpenSTA's output of a wrapper of lines written to folder/sta.tcl; any warning or error fails."""
    wrapper = folder / "sta.tcl"
    wrapper.write_text("\n".join(lines) + "\n")
    done = _run(["sta", "-no_init", "-no_splash", "-exit", str(wrapper.resolve())], folder, "OpenSTA")
    (folder / "sta.txt").write_text(done.stdout + done.stderr)
    check_messages(done.stdout + done.stderr, "OpenSTA", known={})
    if done.returncode or done.stderr.strip():
        said = (done.stderr.strip() or done.stdout.strip() or "no output").splitlines()[-4:]
        raise MappingError(f"OpenSTA exited with {done.returncode} on {wrapper}: " + " | ".join(said))
    return done.stdout


def sections(text):
    """{name: lines} between the icwear markers of sta/mapping.tcl; a line outside them fails."""
    found, current, body = {}, None, []
    for number, line in enumerate(text.splitlines(), 1):
        marker = re.fullmatch(r"icwear (.+)", line.strip())
        if current is not None:
            if line.strip() == "icwear end":
                found[current] = body
                current = None
            elif marker:
                raise MappingError(f"OpenSTA output line {number}: {line.strip()!r} inside the {current} section")
            else:
                body.append(line)
        elif marker and marker[1] != "end":
            current, body = marker[1], []
            if current in found:
                raise MappingError(f"OpenSTA output line {number}: the {current} section is given twice")
        elif line.strip():
            raise MappingError(f"OpenSTA output line {number}: cannot read {line.strip()!r}")
    if current is not None:
        raise MappingError(f"the OpenSTA output ends inside the {current} section")
    return found


def read_paths(lines, where):
    """The paths of report_checks with the field input_pins, in the order given."""
    content = [line.strip() for line in lines if line.strip()]
    found, position = [], 0
    number = r"(-?\d+\.\d+)"

    def take(pattern, what):
        nonlocal position
        if position >= len(content):
            raise MappingError(f"{where}: the report ends before {what}")
        match = re.fullmatch(pattern, content[position])
        if match is None:
            raise MappingError(f"{where}: cannot read {content[position]!r}, expected {what}")
        position += 1
        return match

    while position < len(content):
        start = take(r"Startpoint: (\S+) \(input port\)", "a start point at an input port")[1]
        end = take(r"Endpoint: (\S+) \(output port\)", "an end point at an output port")[1]
        take(r"Path Group: unconstrained", "the path group")
        take(r"Path Type: max", "path type max")
        take(r"Delay\s+Time\s+Description", "the column heads")
        take(r"-+", "a rule")
        external = take(rf"{number}\s+{number}\s+([v^])\s+input external delay", "the input external delay")
        launched = take(rf"{number}\s+{number}\s+([v^])\s+{re.escape(start)} \(in\)", f"input {start}")
        if float(external[2]) != 0 or float(launched[2]) != 0 or external[3] != launched[3]:
            raise MappingError(f"{where}: the path from {start} is launched at {launched[2]} ns, not at 0")
        stages, edge = [], launched[3]
        ending = rf"{number}\s+{number}\s+([v^])\s+{re.escape(end)} \(out\)"
        while position < len(content) and not re.fullmatch(ending, content[position]):
            entered = take(rf"{number}\s+{number}\s+([v^])\s+(\S+)/(\S+) \((\S+)\)",
                           f"an input pin of {start} to {end}")
            left = take(rf"{number}\s+{number}\s+([v^])\s+{re.escape(entered[4])}/(\S+) \({re.escape(entered[6])}\)",
                        f"the output of {entered[4]}")
            if entered[3] != edge or float(entered[1]) != 0:
                raise MappingError(f"{where}: {entered[4]}/{entered[5]} is not reached by the edge before it")
            stages.append(PathStage(entered[4], entered[6], entered[5], left[4], MARK[left[3]], float(left[2]) * 1e-9))
            edge = left[3]
        ended = take(ending, f"output {end}")
        arrival = take(rf"{number}\s+data arrival time", "the data arrival time")
        take(r"-+", "a rule")
        take(r"\(Path is unconstrained\)", "the end of the path")
        delay = float(ended[2]) * 1e-9
        if ended[3] != edge or abs(float(arrival[1]) * 1e-9 - delay) > 1e-15 or \
                (stages and abs(stages[-1].arrival - delay) > 1e-15):
            raise MappingError(f"{where}: the path from {start} to {end} ends at {ended[2]} ns, which its stages or "
                               "its data arrival time do not give")
        found.append(TimedPath(start, end, MARK[launched[3]], stages, delay))
    return found


def read_annotation(lines):
    """{delay type: (total, annotated, not annotated)} of report_annotated_delay."""
    content = [line.strip() for line in lines if line.strip()]
    heads = ["Not", r"Delay type\s+Total\s+Annotated\s+Annotated", "-+"]
    if len(content) < 5 or any(not re.fullmatch(head, line) for head, line in zip(heads, content)):
        raise MappingError(f"cannot read the head of the SDF annotation report: {content[:3]}")
    found = {}
    rows, total = content[3:-2], content[-2:]
    for line in rows:
        row = re.fullmatch(r"([a-z][a-z ]+?)\s+(\d+)\s+(\d+)\s+(\d+)", line)
        if row is None:
            raise MappingError(f"cannot read {line!r} in the SDF annotation report")
        found[row[1]] = tuple(int(value) for value in row.group(2, 3, 4))
    summed = re.fullmatch(r"(\d+)\s+(\d+)\s+(\d+)", total[1])
    if not re.fullmatch(r"-+", total[0]) or summed is None:
        raise MappingError(f"cannot read the total of the SDF annotation report: {total}")
    summed = tuple(int(value) for value in summed.groups())
    if "cell arcs" not in found or tuple(map(sum, zip(*found.values()))) != summed:
        raise MappingError("the SDF annotation report has no cell arcs or a total that its rows do not give")
    return found


class Arc(NamedTuple):
    source: str
    target: str
    sense: str
    launch: str
    edge: str
    when: str

    def collapsed(self):
        """An arc of a non_unate group without a condition: an IOPATH with no input edge carries one delay per
        output edge, and OpenSTA writes the delay of the inverting arc there, so the other input edge takes it."""
        return self.sense == "non_unate" and not self.when

    def name(self):
        condition = f" when {self.when}" if self.when else ""
        return f"{self.source} to {self.target}{condition}, {self.launch} to {self.edge}"


@dataclass
class RoundTrip:
    arc: Arc
    before: tuple
    after: tuple

    def change(self):
        """The early or late change through the SDF, whichever is larger, with its sign."""
        return max((after - before for before, after in zip(self.before, self.after)), key=abs)


def read_arcs(lines, where):
    """{Arc: (early, late)} in seconds from report_arcs of sta/mapping.tcl."""
    found = {}
    for line in lines:
        if not line.strip():
            continue
        row = re.fullmatch(r"(\S+) (\S+) (positive_unate|negative_unate|non_unate) (rise|fall) (rise|fall) "
                           r"(-?\d+\.\d+) (-?\d+\.\d+) \{(.*)\}", line.strip())
        if row is None:
            raise MappingError(f"{where}: cannot read {line.strip()!r}")
        arc = Arc(*row.group(1, 2, 3, 4, 5), row[8].strip())
        if arc in found:
            raise MappingError(f"{where}: the arc {arc.name()} is given twice")
        found[arc] = (float(row[6]) * 1e-9, float(row[7]) * 1e-9)
    if not found:
        raise MappingError(f"{where}: no cell arcs")
    return found


def round_trip(before, after):
    """[RoundTrip] of every cell arc, in the order of before; both must hold the same arcs."""
    if set(before) != set(after):
        changed = sorted(arc.name() for arc in set(before) ^ set(after))
        raise MappingError(f"the SDF read back changes the cell arcs: {', '.join(changed[:4])}")
    return [RoundTrip(arc, before[arc], after[arc]) for arc in before]


def check_round_trip(rows):
    """Every arc but those that an IOPATH without an input edge cannot carry keeps its delay within ROUND_TRIP."""
    missed = [row for row in rows if not row.arc.collapsed() and abs(row.change()) > ROUND_TRIP]
    if missed:
        worst = max(missed, key=lambda row: abs(row.change()))
        raise MappingMiss(f"the SDF round trip moves {len(missed)} arcs by more than {ROUND_TRIP * 1e12:g} ps, the "
                          f"most {worst.arc.name()} by {worst.change() * 1e12:+.3f} ps")


@dataclass
class Mapped:
    design: str
    corner: str
    library: Path
    netlist_path: Path
    netlist: Design
    known: list
    levels: int
    paths: list
    sdf_path: TimedPath
    annotation: dict
    folder: Path
    arcs: list

    def cells(self):
        return Counter(instance.cell for instance in self.netlist.netlist.instances.values())


def timed_paths(text):
    """(longest paths, longest path after the SDF round trip, annotation) from the output of sta/mapping.tcl."""
    found = sections(text)
    for name in ("paths", "annotated", "sdf"):
        if name not in found:
            raise MappingError(f"the OpenSTA output has no {name} section")
    longest = read_paths(found["paths"], "OpenSTA longest paths")
    if not longest:
        raise MappingError("OpenSTA reports no path from an input to an output")
    after = read_paths(found["sdf"], "OpenSTA longest path after the SDF round trip")
    if len(after) != 1:
        raise MappingError(f"OpenSTA reports {len(after)} longest paths after the SDF round trip")
    return longest, after[0], read_annotation(found["annotated"]), found


def check_annotation(annotation):
    missing = {kind: counts[2] for kind, counts in annotation.items() if counts[2]}
    if missing:
        raise MappingMiss(f"the SDF read back leaves arcs without a delay: {missing}")


def check_levels(design, depth):
    least = LEAST_LEVELS.get(design, 1)
    if depth < least:
        raise MappingMiss(f"{design} has {depth} levels after mapping, fewer than {least}")


def map_design(design, library, corner, folder):
    """One design of synth/ mapped with one library, read by OpenSTA with the SDF round trip."""
    if not Path(library).is_file():
        raise MappingError(f"no library {library}")
    folder = Path(folder)
    netlist_design, known = map_netlist(library, SYNTH / f"{design}.v", design, folder)
    depth = levels(netlist_design)
    check_levels(design, depth)
    longest, after, annotation, found = timed_paths(run_sta(library, folder / f"{design}.v", design, folder))
    check_annotation(annotation)
    for name in ("arcs", "arcs sdf"):
        if name not in found:
            raise MappingError(f"the OpenSTA output has no {name} section")
    arcs = round_trip(read_arcs(found["arcs"], "OpenSTA arcs"),
                      read_arcs(found["arcs sdf"], "OpenSTA arcs after the SDF round trip"))
    check_round_trip(arcs)
    ordered = sorted(longest, key=lambda path: -path.arrival)
    return Mapped(design, corner, Path(library), folder / f"{design}.v", netlist_design, known, depth, ordered,
                  after, annotation, folder, arcs)


# sensitisation of a mapped path

@dataclass
class Sensitised:
    path: TimedPath
    nets: list
    inputs: dict
    sides: list
    others: dict
    held: list = field(default_factory=list)


def path_nets(design, path):
    """The nets of the path from its start port to its end port, checked against the netlist."""
    netlist = design.netlist
    if path.start not in netlist.inputs or path.end not in netlist.outputs:
        raise MappingError(f"{path.name()}: the path does not run from an input to an output of {netlist.module}")
    if not path.stages:
        raise MappingError(f"{path.name()}: the path passes no cell")
    nets = [netlist.net(path.start)]
    for number, stage in enumerate(path.stages, 1):
        instance = netlist.instances.get(stage.instance)
        if instance is None or instance.cell != stage.cell:
            raise MappingError(f"{path.name()}: stage {number} {stage.instance} ({stage.cell}) is not in the netlist")
        cell = design.cells[stage.cell]
        if stage.pin not in cell.inputs or stage.output != cell.output:
            raise MappingError(f"{path.name()}: {stage.instance}/{stage.pin} to {stage.output} is not an arc of "
                               f"{stage.cell}")
        if netlist.net(instance.pins[stage.pin]) != nets[-1]:
            raise MappingError(f"{path.name()}: {stage.instance}/{stage.pin} is not on the net before it")
        nets.append(netlist.net(instance.pins[stage.output]))
    if nets[-1] != netlist.net(path.end):
        raise MappingError(f"{path.name()}: the last stage does not drive {path.end}")
    return nets


def fanout(design, nets, path):
    """{instance: {pin: path net}} of every cell input on the path's nets, the path's own stages included."""
    found = {}
    for net in nets:
        for name, pin in design.loads.get(net, []):
            found.setdefault(name, {})[pin] = net
    for stage in path.stages:
        found.setdefault(stage.instance, {})
    return found


def sensitise(design, path):
    """Levels of the inputs off the path that make every stage follow the path with OpenSTA's edges, held over the
    launch; the first such set in counting order, the first searched input as the lowest bit."""
    netlist = design.netlist
    nets = path_nets(design, path)
    loads = fanout(design, nets, path)
    on_path = set(nets)
    steps = {stage.instance for stage in path.stages}

    # inputs that reach a side input or another input of a load
    wanted = {netlist.net(netlist.instances[name].pins[pin]) for name in loads
              for pin in design.cells[netlist.instances[name].cell].inputs}
    cone, pending = set(), list(wanted - on_path)
    while pending:
        net = pending.pop()
        kind, _ = design.drivers[net]
        if kind == "port":
            cone.add(net)
        elif kind != "constant":
            instance = netlist.instances[kind]
            pending += [netlist.net(instance.pins[other]) for other in design.cells[instance.cell].inputs]
    searched = [net for net in netlist.inputs if net in cone and net != nets[0]]
    if len(searched) > SEARCHED_INPUTS:
        raise MappingError(f"{path.name()}: {len(searched)} inputs reach the side inputs, and at most "
                           f"{SEARCHED_INPUTS} are searched")

    size = 2 ** len(searched)
    index = np.arange(size)
    vectors = {net: ((index >> bit) & 1).astype(np.uint8) for bit, net in enumerate(searched)}
    launch_low = 0 if path.launch == "rise" else 1
    before = simulate(design, {**vectors, nets[0]: np.full(size, launch_low, np.uint8)}, size)
    after = simulate(design, {**vectors, nets[0]: np.full(size, 1 - launch_low, np.uint8)}, size)

    allowed = np.ones(size, bool)
    sides = []
    for number, (stage, sense) in enumerate(zip(path.stages, path.senses()), 1):
        cell = design.cells[stage.cell]
        instance = netlist.instances[stage.instance]
        where = f"stage {number} ({stage.instance}, {stage.cell} {stage.pin} to {stage.output})"
        pins = {pin: netlist.net(instance.pins[pin]) for pin in cell.inputs if pin != stage.pin}
        steady = allowed.copy()
        for pin, net in pins.items():
            constant = before[net] == after[net]
            if not (steady & constant).any():
                raise NotSensitised(f"{where}: side input {pin} ({net}) follows the launch whenever the stages "
                                    "before it are sensitised")
            steady &= constant
        values = {pin: before[net] for pin, net in pins.items()}
        high = evaluate(cell.function, {**values, stage.pin: np.ones(size, np.uint8)})
        low = evaluate(cell.function, {**values, stage.pin: np.zeros(size, np.uint8)})
        follows = (high != low) & (high == (1 if sense > 0 else 0))
        if not (steady & follows).any():
            word = "follow" if sense > 0 else "invert"
            raise NotSensitised(f"{where}: no constant side inputs make it {word} {stage.pin}, as OpenSTA's edges "
                                "need, together with the stages before it")
        allowed = steady & follows
        sides.append(pins)

    # loads off the path keep their other inputs steady where the search allows it
    steady_loads = allowed.copy()
    for name, pins in loads.items():
        if name in steps:
            continue
        instance = netlist.instances[name]
        for pin in design.cells[instance.cell].inputs:
            net = netlist.net(instance.pins[pin])
            if pin not in pins:
                steady_loads &= before[net] == after[net]
    chosen = int(np.flatnonzero(steady_loads if steady_loads.any() else allowed)[0])

    for net, edge in zip(nets[1:], (stage.edge for stage in path.stages)):
        if (before[net][chosen], after[net][chosen]) != ((0, 1) if edge == "rise" else (1, 0)):
            raise MappingError(f"{path.name()}: {net} does not switch as OpenSTA's edges give")

    levels_of = {net: int(before[net][chosen]) for net in before}
    others, held = {}, []
    for name, pins in loads.items():
        instance = netlist.instances[name]
        cell = design.cells[instance.cell]
        for pin in cell.inputs:
            net = netlist.net(instance.pins[pin])
            if pin in pins or (name in steps and net in on_path):
                continue
            others.setdefault(name, {})[pin] = levels_of[net]
            if before[net][chosen] != after[net][chosen]:
                held.append(f"{name}/{pin}")
    return Sensitised(path, nets, {net: levels_of[net] for net in searched},
                      [{pin: levels_of[net] for pin, net in pins.items()} for pins in sides], others, held)


def choose(design, candidates):
    """(the longest path that constant inputs sensitise, [(longer path, reason)]); ties keep OpenSTA's order."""
    rejected = []
    for path in sorted(candidates, key=lambda path: -path.arrival):
        try:
            return sensitise(design, path), rejected
        except NotSensitised as reason:
            rejected.append((path, str(reason)))
    raise MappingError(f"none of the {len(candidates)} longest paths can be sensitised by constant inputs; the first "
                       f"fails at {rejected[0][1] if rejected else 'no path'}")


# mapped path at transistor level

def node(net):
    return spice_name(f"n_{net}")


def spice_name(name):
    """ngspice folds names to lower case, so they are written that way."""
    return re.sub(r"[^A-Za-z0-9_]", "_", name).lower()


def through(path, launch):
    """(edge, pin) of every pin of the path for the launch edge given, from the edges of the reported path."""
    flip = launch != path.launch
    found = []
    edge = launch
    for stage in path.stages:
        found.append((edge, f"{stage.instance}/{stage.pin}"))
        edge = stage.edge if not flip else ("rise" if stage.edge == "fall" else "fall")
        found.append((edge, f"{stage.instance}/{stage.output}"))
    return found


def chain_stages(sensitised):
    return [paths.Stage(stage.cell, stage.pin, stage.output, dict(sides))
            for stage, sides in zip(sensitised.path.stages, sensitised.sides)]


def load_netlists(folder, cells):
    """{cell: (ports, path)} from folder/CELL.sp, with the ports checked against the library's pins."""
    found = {}
    for cell in cells.values():
        path = Path(folder) / f"{cell.name}.sp"
        if not path.is_file():
            raise MappingError(f"no netlist {path}")
        ports = paths.subcircuit_ports(cell.name, path)
        signals = sorted(port for port in ports if port not in netlist_module.SUPPLIES)
        if signals != sorted([*cell.inputs, cell.output]):
            raise MappingError(f"the ports of {path} are {signals}, and the library gives {cell.name} "
                               f"{sorted([*cell.inputs, cell.output])}")
        found[cell.name] = (ports, path.resolve())
    return found


def deck_parts(design, sensitised):
    """(rows, side loads, cells) of the deck: every stage and every other cell input on the path's nets, the
    side instances' outputs loaded by the library capacitance of the pins they drive, outputs by LOAD."""
    netlist = design.netlist
    nets, path = sensitised.nets, sensitised.path
    loads = fanout(design, nets, path)
    steps = {stage.instance: index for index, stage in enumerate(path.stages)}
    names = {}
    rows, sides, cells = [], {}, {}
    for name in loads:
        instance = netlist.instances[name]
        cell = design.cells[instance.cell]
        cells[cell.name] = cell
        connections = {"VDD": "VDD", "VSS": "VSS"}
        for pin in cell.inputs:
            net = netlist.net(instance.pins[pin])
            if name in steps and pin == path.stages[steps[name]].pin:
                connections[pin] = node(net)
            elif name in steps:
                connections[pin] = "VDD" if sensitised.sides[steps[name]][pin] else "VSS"
            elif pin in loads[name]:
                connections[pin] = node(net)
            else:
                connections[pin] = "VDD" if sensitised.others[name][pin] else "VSS"
        output = netlist.net(instance.pins[cell.output])
        connections[cell.output] = node(output)
        if name not in steps:
            driven = sum(design.cells[netlist.instances[load].cell].capacitance[pin]
                         for load, pin in design.loads.get(output, []))
            sides[node(output)] = driven + paths.LOAD * design.outputs.get(output, 0)
        rows.append((name, cell.name, connections))
    for net in nets[1:-1]:
        if design.outputs.get(net):
            sides[node(net)] = paths.LOAD * design.outputs[net]
    if design.outputs.get(nets[-1], 0) != 1:
        raise MappingError(f"{path.end} shares its net with {design.outputs.get(nets[-1], 0) - 1} other outputs")
    spelled = {}
    for net in {*nets, *(net for net in design.drivers)}:
        if spelled.setdefault(node(net), net) != net:
            raise MappingError(f"nets {net} and {spelled[node(net)]} share the deck node {node(net)}")
    for name in loads:
        if names.setdefault(spice_name(name), name) != name:
            raise MappingError(f"instances {name} and {names[spice_name(name)]} share the deck name "
                               f"{spice_name(name)}")
    return rows, sides, cells


def spice_timing(design, sensitised, corner_name, netlists, build, title, folder):
    """{launch: Timing} of the mapped path from one ngspice transient; the last deck is kept in folder."""
    corner = kit.corner(corner_name)
    rows, sides, cells = deck_parts(design, sensitised)
    subcircuits = load_netlists(netlists, cells)
    instances = [{"name": spice_name(name), "cell": cell,
                  "nets": [connections[port] for port in subcircuits[cell][0]]} for name, cell, connections in rows]
    nets = [node(net) for net in sensitised.nets]

    def render(window):
        text = decks.render("path.sp.j2", title=title, models=corner.model_lines(),
                            netlists=[path for _, path in subcircuits.values()], temp=corner.temp,
                            options=paths.CHAIN_OPTIONS,
                            vdd=corner.vdd, input=nets[0], wave=paths.input_wave(corner.vdd, window),
                            instances=instances, output=nets[-1], load=f"{paths.LOAD:.9g}",
                            sides={net: f"{value:.9g}" for net, value in sides.items()})
        Path(folder).mkdir(parents=True, exist_ok=True)
        (Path(folder) / "deck.sp").write_text(text)
        return text

    return paths.transient(corner, render, [path for _, path in subcircuits.values()],
                           f"mapped_path_{corner.name}", nets, chain_stages(sensitised), build)


def sta_timing(mapped, sensitised, folder):
    """({launch: Timing} with the inputs off the path held at their levels, the same free) of the chosen path, late,
    with every edge held, from a second OpenSTA run."""
    path = sensitised.path
    chosen = [(launch, path.start, path.end, through(path, launch)) for launch in paths.LAUNCHES]
    text = run_sta(mapped.library, mapped.netlist_path, mapped.design, folder, chosen, sensitised.inputs,
                   round_trip=False)
    found = sections(text)
    stages = chain_stages(sensitised)
    names = [stage.instance for stage in path.stages]
    timing = {"held": {}, "free": {}}
    for mode in timing:
        for launch in paths.LAUNCHES:
            if f"{mode} {launch}" not in found:
                raise MappingError(f"the OpenSTA output has no {mode} {launch} path")
            edges = paths.output_edges(launch, path.senses())
            timing[mode][launch] = paths.path_section(found[f"{mode} {launch}"], launch, "late", stages, edges,
                                                      names, path.start, path.end)
    return timing["held"], timing["free"]


def derated_timing(library, corner_name, mapped, sensitised, folder, derate_tcl=None):
    """{launch: {analysis: Timing}} of the chosen path of a mapped netlist, late and early, with the inputs off the
    path held, timed with library and, when given, the derate file; the netlist may come from another library that
    holds the same cells."""
    library = Path(library)
    for path, what in ((PATH_SCRIPT, "OpenSTA script"), (library, "library")):
        if not path.is_file():
            raise MappingError(f"no {what} {path}")
    if derate_tcl is not None and not Path(derate_tcl).is_file():
        raise MappingError(f"no derate file {derate_tcl}")
    paths.check_library(library, kit.corner(corner_name))
    missing = sorted(set(mapped.cells()) - set(library_cells(library)))
    if missing:
        raise MappingError(f"{library.name} does not hold {', '.join(missing)}, which the mapped {mapped.design} "
                           "uses")

    path = sensitised.path
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    settings = {"library": library.resolve(), "netlist": Path(mapped.netlist_path).resolve(), "design": mapped.design,
                "input_slew": f"{paths.INPUT_SLEW / 1e-9:.9g}", "load": f"{paths.LOAD / 1e-12:.9g}",
                "derate": Path(derate_tcl).resolve() if derate_tcl else ""}
    words = []
    for launch in paths.LAUNCHES:
        pins = " ".join(f"{edge} {paths.tcl_word(pin)}" for edge, pin in through(path, launch))
        words.append(f"{launch} {paths.tcl_word(path.start)} {paths.tcl_word(path.end)} [list {pins}]")
    pairs = " ".join(f"{paths.tcl_word(port)} {level}" for port, level in sensitised.inputs.items())
    lines = [f"set {name} {paths.tcl_word(value)}" for name, value in settings.items()]
    lines += [f"set chosen [list {' '.join(words)}]", f"set held [list {pairs}]",
              f"source {paths.tcl_word(PATH_SCRIPT)}"]
    found = sections(sta_wrapper(folder, lines))
    stages = chain_stages(sensitised)
    names = [stage.instance for stage in path.stages]
    timing = {}
    for launch in paths.LAUNCHES:
        edges = paths.output_edges(launch, path.senses())
        for analysis in paths.ANALYSES:
            if f"{launch} {analysis}" not in found:
                raise MappingError(f"the OpenSTA output has no {launch} {analysis} path")
            timing.setdefault(launch, {})[analysis] = paths.path_section(
                found[f"{launch} {analysis}"], launch, analysis, stages, edges, names, path.start, path.end)
    return timing


@dataclass
class Derated:
    base: str
    mapped: Mapped
    sensitised: Sensitised
    derate_tcl: Path
    aged_library: Path
    bounds: list


def check_derate(mapped, sensitised, aged_library, derate_tcl, base, folder):
    """The derate file on the chosen path of a design mapped with the fresh library: that library with the derate
    file against the aged library, on the same netlist and path."""
    folder = Path(folder)
    derated = derated_timing(mapped.library, base, mapped, sensitised, folder / "derated", derate_tcl)
    aged = derated_timing(aged_library, f"eol_{base}", mapped, sensitised, folder / "aged")
    return Derated(base, mapped, sensitised, Path(derate_tcl), Path(aged_library), paths.bounds(derated, aged))


@dataclass
class Gate:
    corner: str
    mapped: Mapped
    sensitised: Sensitised
    rejected: list
    sta: dict
    free: dict
    spice: dict
    verdicts: list


def check_path(mapped, netlists, folder, build="build"):
    """The longest sensitisable path of a mapped design, OpenSTA against one ngspice transient, both launches."""
    sensitised, rejected = choose(mapped.netlist, mapped.paths)
    sta, free = sta_timing(mapped, sensitised, Path(folder) / "path")
    title = f"mapped path of {mapped.design} at {mapped.corner} from {Path(netlists)}"
    spice = spice_timing(mapped.netlist, sensitised, mapped.corner, netlists, build, title, Path(folder) / "path")
    verdicts = []
    for launch in paths.LAUNCHES:
        if sta[launch].edges != spice[launch].edges:
            raise MappingError(f"{launch} launch: OpenSTA's output edges {sta[launch].edges} differ from ngspice's "
                               f"{spice[launch].edges}")
        error, share, passed = paths.judge(sta[launch].delay, spice[launch].delay)
        verdicts.append(paths.Verdict(mapped.corner, launch, sta[launch].delay, spice[launch].delay, error, share,
                                      passed))
    return Gate(mapped.corner, mapped, sensitised, rejected, sta, free, spice, verdicts)


# report

def _ps(value):
    return f"{value * 1e12:.2f}"


def _version(command):
    try:
        done = subprocess.run(command, capture_output=True, text=True, timeout=30)
    except (OSError, subprocess.TimeoutExpired):
        return "unknown"
    return (done.stdout.strip() or "unknown").splitlines()[0]


def _cells(counts):
    return ", ".join(f"{cell} {count}" for cell, count in sorted(counts.items()))


def _side_text(sides):
    return ", ".join(f"{pin} {'high' if level else 'low'}" for pin, level in sides.items()) or "-"


def _largest(rows):
    return max((row.change() for row in rows), key=abs, default=0.0)


def round_trip_summary(mapped):
    kept = [row for row in mapped.arcs if not row.arc.collapsed()]
    collapsed = [row for row in mapped.arcs if row.arc.collapsed()]
    return (f"{len(kept)} arcs kept within {ROUND_TRIP * 1e12:g} ps (largest change {_largest(kept) * 1e12:+.3f} ps), "
            f"{len(collapsed)} arcs of non_unate groups without a condition changed by up to "
            f"{_largest(collapsed) * 1e12:+.3f} ps")


def mapping_line(mapped):
    longest = mapped.paths[0]
    return (f"{mapped.design} {mapped.corner}: {sum(mapped.cells().values())} cells ({_cells(mapped.cells())}), "
            f"{mapped.levels} levels, OpenSTA {_ps(longest.arrival)} ps {longest.name()}, after the SDF round trip "
            f"{_ps(mapped.sdf_path.arrival)} ps; {round_trip_summary(mapped)}; pass")


def round_trip_text(mappings):
    lines = ["## SDF round trip", "",
             "Every cell arc is read from OpenSTA before the SDF is written and after it is read back. An arc must keep "
             f"its early and late delay within {ROUND_TRIP * 1e12:g} ps, apart from the arcs of a `non_unate` group "
             "without a condition: an `IOPATH` with no edge on its input carries one delay for each output edge, and "
             "OpenSTA writes the delay of the inverting arc there, so the other input edge takes it too. The rows list "
             f"every arc that changed by more than {ROUND_TRIP * 1e12:g} ps.", "",
             "| design | library | arcs | kept | largest change of the kept arcs (ps) | collapsed | largest change of "
             "the collapsed arcs (ps) |", "|---|---|---|---|---|---|---|"]
    for mapped in mappings:
        kept = [row for row in mapped.arcs if not row.arc.collapsed()]
        collapsed = [row for row in mapped.arcs if row.arc.collapsed()]
        lines.append(f"| {mapped.design} | {mapped.corner} | {len(mapped.arcs)} | {len(kept)} "
                     f"| {_largest(kept) * 1e12:+.3f} | {len(collapsed)} | {_largest(collapsed) * 1e12:+.3f} |")
    moved = [(mapped, row) for mapped in mappings for row in mapped.arcs if abs(row.change()) > ROUND_TRIP]
    if moved:
        lines += ["", "| design | library | cell | arc | late before (ps) | late after (ps) | change (ps) |",
                  "|---|---|---|---|---|---|---|"]
        for mapped, row in moved:
            instance = row.arc.source.split("/")[0]
            cell = mapped.netlist.netlist.instances[instance].cell
            lines.append(f"| {mapped.design} | {mapped.corner} | {cell} | {row.arc.name()} | {_ps(row.before[1])} "
                         f"| {_ps(row.after[1])} | {row.change() * 1e12:+.3f} |")
    return lines


def gate_text(gate, netlists):
    path, sensitised = gate.sensitised.path, gate.sensitised
    lines = [f"## Mapped path of {gate.mapped.design} at {gate.corner}", ""]
    longest = gate.mapped.paths[0]
    launched = f"a {'rising' if path.launch == 'rise' else 'falling'} {path.start}"
    if gate.rejected:
        others = f", nor can the next {len(gate.rejected) - 1}" if len(gate.rejected) > 1 else ""
        lines.append(f"The longest path ({longest.name()}, {_ps(longest.arrival)} ps) cannot be sensitised by "
                     f"constant inputs{others}. The longest path that can is {path.name()} ({_ps(path.arrival)} ps, "
                     f"launched by {launched}).")
        lines += ["", "| rejected path | OpenSTA (ps) | reason |", "|---|---|---|"]
        lines += [f"| {rejected.name()} | {_ps(rejected.arrival)} | {reason} |" for rejected, reason in gate.rejected]
    else:
        lines.append(f"The longest path of the mapped netlist ({path.name()}, {_ps(path.arrival)} ps, launched by "
                     f"{launched}) is sensitised by constant inputs.")
    held = ", ".join(f"{net} {'high' if level else 'low'}" for net, level in sensitised.inputs.items()) or "none"
    lines += ["", f"Inputs held off the path: {held}. The deck runs on the netlists in `{netlists}`."]
    if sensitised.held:
        lines.append(f"These inputs of cells loading the path switch with the launch in the design and are held at "
                     f"their level before the launch: {', '.join(sensitised.held)}.")
    lines += ["", "OpenSTA times the path with the held inputs set by case analysis, as the timed chain ties its side "
              "inputs. The figure without them, where OpenSTA takes the largest of every group of an arc, is "
              "given beside.", "",
              "| launch | OpenSTA (ps) | ngspice (ps) | error (ps) | error | result "
              "| OpenSTA without case analysis (ps) | its error |", "|---|---|---|---|---|---|---|---|"]
    for verdict in gate.verdicts:
        free = gate.free[verdict.launch].delay
        lines.append(f"| {verdict.launch} | {_ps(verdict.sta)} | {_ps(verdict.spice)} | {verdict.error * 1e12:+.2f} "
                     f"| {verdict.share:+.2%} | {'pass' if verdict.passed else 'MISS'} | {_ps(free)} "
                     f"| {(free - verdict.spice) / verdict.spice:+.2%} |")
    design = gate.mapped.netlist
    for launch in paths.LAUNCHES:
        sta, spice = gate.sta[launch], gate.spice[launch]
        lines += ["", f"### {launch.capitalize()} at {path.start}", "",
                  "| stage | instance | arc | side inputs | loads on the output | output | OpenSTA (ps) | ngspice (ps) "
                  "| OpenSTA stage delay (ps) | ngspice stage delay (ps) | OpenSTA slew (ps) | ngspice slew (ps) |",
                  "|---|---|---|---|---|---|---|---|---|---|---|---|"]
        before_sta = before_spice = 0.0
        for index, (stage, sides) in enumerate(zip(path.stages, sensitised.sides)):
            net = sensitised.nets[index + 1]
            pins = [f"{name}/{pin}" for name, pin in design.loads.get(net, [])]
            if design.outputs.get(net):
                pins.append("output " + ", ".join(port for port in design.netlist.outputs
                                                   if design.netlist.net(port) == net))
            lines.append(f"| {index + 1} | {stage.instance} | {stage.cell} {stage.pin} to {stage.output} "
                         f"| {_side_text(sides)} | {', '.join(pins)} | {spice.edges[index]} "
                         f"| {_ps(sta.arrivals[index])} | {_ps(spice.arrivals[index])} "
                         f"| {_ps(sta.arrivals[index] - before_sta)} "
                         f"| {_ps(spice.arrivals[index] - before_spice)} | {_ps(sta.slews[index])} "
                         f"| {_ps(spice.slews[index])} |")
            before_sta, before_spice = sta.arrivals[index], spice.arrivals[index]
    return lines


def derate_outcomes(mapped, base, out, folder):
    """(Derated or None, "pass" or "miss" of each bound, each printed, the line of a check that could not run) of
    the derate file on the longest sensitised path of mapped, the design mapped with the fresh library at base, or
    None where it could not be mapped."""
    where = f"{GATED} mapped path eol_{base} derate"
    if mapped is None:
        return None, [], f"{where}: the check could not run without the mapping of {GATED} at {base}"
    try:
        sensitised, _ = choose(mapped.netlist, mapped.paths)
        derated = check_derate(mapped, sensitised, Path(out) / "liberty" / f"eol_{base}.lib",
                               Path(out) / "derate" / f"eol_{base}.tcl", base, folder)
    except FAILURES as error:
        return None, [], f"{where}: the check could not run: {error}"
    for bound in derated.bounds:
        print(paths.bound_line(where, bound))
    return derated, ["pass" if bound.holds else "miss" for bound in derated.bounds], None


def derate_text(derated):
    path = derated.sensitised.path
    return [f"## Derate file on the mapped path of {derated.mapped.design}", "",
            f"OpenSTA times the path above ({path.name()}, the netlist mapped with {derated.base}) with the same "
            f"held inputs, late and early, once with `{derated.mapped.library}` and `{derated.derate_tcl}` and "
            f"once with `{derated.aged_library}`. The derated late delay must not be shorter, and the derated early "
            f"delay not longer, than the aged library's, and neither may lie more than {paths.BOUND:.0%} of the "
            "aged delay beyond it.", "", *paths.bound_table(derated.bounds)]


def report_text(base, command, mappings, gates, failures, skipped=(), derated=None):
    lines = [f"# Mapping at {base}", "",
             f"{_version(['yosys', '-V'])} maps each design of `synth/` with each library (`synth -flatten`, "
             f"`abc -liberty`), and OpenSTA {paths._tool_version()} reads the mapped netlist with the same library, "
             f"writes SDF and reads it back. Inputs have a {paths.INPUT_SLEW * 1e12:g} ps slew and outputs drive "
             f"{paths.LOAD * 1e15:g} fF. The mapped path of {GATED} is checked against one ngspice transient "
             f"within {paths.BOUND:.0%} of the ngspice delay.", "", f"Command: `{command}`", "",
             "## Mapping", "",
             "| design | library | cells | levels | longest path | OpenSTA (ps) | after SDF round trip (ps) "
             "| arcs annotated | result |", "|---|---|---|---|---|---|---|---|---|"]
    for mapped in mappings:
        annotated = sum(counts[1] for counts in mapped.annotation.values())
        total = sum(counts[0] for counts in mapped.annotation.values())
        lines.append(f"| {mapped.design} | {mapped.corner} | {_cells(mapped.cells())} | {mapped.levels} "
                     f"| {mapped.paths[0].name()} | {_ps(mapped.paths[0].arrival)} | {_ps(mapped.sdf_path.arrival)} "
                     f"| {annotated} of {total} | pass |")
    seen = list(dict.fromkeys(message for mapped in mappings for message in mapped.known))
    if seen:
        lines += ["", "Known messages in the Yosys logs:", ""]
        lines += [f"- `{message}` ({KNOWN[message]})" for message in seen]
    if skipped:
        lines += ["", "## Not run", ""] + [f"- {line}" for line in skipped]
    if mappings:
        lines += [""] + round_trip_text(mappings)
    if failures:
        lines += ["", "## Failures", ""] + [f"- {line}" for line in failures]
    for gate, netlists in gates:
        lines += [""] + gate_text(gate, netlists)
    if derated is not None:
        lines += [""] + derate_text(derated)
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m icwear.mapping",
                                     description="Yosys mapping with the written libraries, OpenSTA with SDF, and the "
                                                 "mapped path against ngspice")
    parser.add_argument("--out", default="build/eol")
    parser.add_argument("--corner", default="typ_1p20V_25C", help="base corner; its eol_ corner is checked too")
    parser.add_argument("--build", default="build", help="folder that holds the ngspice run folder")
    arguments = parser.parse_args(argv)
    if arguments.corner.startswith("eol_"):
        print(f"corner {arguments.corner}: give the base corner, and its eol_ corner is checked beside it",
              file=sys.stderr)
        return 2
    out = Path(arguments.out)
    folder = out / "mapping" / arguments.corner
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    command = "python -m icwear.mapping " + " ".join(argv if argv is not None else sys.argv[1:])

    outcomes, mappings, gates, failures, skipped, unmapped = [], [], [], [], [], []

    def failed(line, outcome):
        failures.append(line)
        print(line, file=sys.stderr)
        outcomes.append(outcome)

    for corner in (arguments.corner, f"eol_{arguments.corner}"):
        library = out / "liberty" / f"{corner}.lib"
        try:
            reason = unmappable(library)
        except FAILURES as error:
            failed(f"{corner}: the mapping check could not run: {error}", "error")
            continue
        if reason:
            line = f"{corner}: mapping not run, because {reason}"
            unmapped.append(corner)
            skipped.append(line)
            print(line)
            continue
        for design in DESIGNS:
            mapped = None
            try:
                mapped = map_design(design, library, corner, folder / corner / design)
            except MappingMiss as error:
                failed(f"{design} {corner}: MISS: {error}", "miss")
            except FAILURES as error:
                failed(f"{design} {corner}: the mapping check could not run: {error}", "error")
            else:
                mappings.append(mapped)
                print(mapping_line(mapped))
                outcomes.append("pass")
            if design != GATED:
                continue

            # mapped path
            where = f"{design} mapped path {corner}"
            if mapped is None:
                failed(f"{where}: the check could not run without the mapping", "error")
                continue
            netlists = out / "netlists" / corner
            try:
                gate = check_path(mapped, netlists, folder / corner / design, arguments.build)
            except MappingMiss as error:
                failed(f"{where}: MISS: {error}", "miss")
            except FAILURES as error:
                failed(f"{where}: the check could not run: {error}", "error")
            else:
                gates.append((gate, netlists))
                for verdict in gate.verdicts:
                    print(f"{design} mapped path {verdict.line()}")
                    outcomes.append("pass" if verdict.passed else "miss")

    # derate file on the mapped path of the fresh library
    derated = None
    if arguments.corner not in unmapped:
        fresh = next((mapped for mapped in mappings if (mapped.design, mapped.corner) == (GATED, arguments.corner)),
                     None)
        derated, found, line = derate_outcomes(fresh, arguments.corner, out, folder / "derate")
        if line:
            failed(line, "error")
        outcomes += found

    (folder.parent / f"{arguments.corner}.md").write_text(report_text(arguments.corner, command, mappings, gates,
                                                                      failures, skipped, derated))
    return paths.exit_status(outcomes) if outcomes else 0


if __name__ == "__main__":
    sys.exit(main())
