import argparse
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from liberty.parser import parse_liberty

from . import kit
from .characterise.logic import Expression, LogicError, vectors
from .characterise.tristate import PULL, RELEASE, SLEW_SHARES
from .liberty import LibertyError
from .liberty.header import read_header
from .liberty.header import _text as text

SHARE, FLOOR = 0.05, 2e-12
LEAD = 10e-12
WINDOW = 2e-9
STEP = 0.1e-12
SETTLED = 0.02
OPTIONS = "klu method=gear reltol=1e-6 vntol=1e-9 abstol=1e-15"
TIMEOUT = 600
# the driven level that each table releases: cell_rise is 0 to Z, cell_fall 1 to Z
DRIVEN = {"cell_rise": 0, "cell_fall": 1}
TABLES = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")


class GateError(Exception):
    pass


@dataclass
class Group:
    cell: str
    related: str
    pin: str
    sense: str
    function: Expression
    three_state: Expression
    inputs: list
    slews: np.ndarray
    loads: np.ndarray
    tables: dict


@dataclass
class Check:
    corner: str
    cell: str
    related: str
    pin: str
    table: str
    slew: float
    load: float
    written: float
    second: float

    @property
    def error(self):
        return abs(self.written - self.second)

    @property
    def allowed(self):
        return max(SHARE * abs(self.second), FLOOR)

    @property
    def missed(self):
        return not self.error <= self.allowed

    def line(self):
        return (f"{self.corner} {self.cell} {self.related} to {self.pin} three_state_disable {self.table} at "
                f"{self.slew * 1e12:.1f} ps, {self.load * 1e15:.2f} fF: library {self.written * 1e12:.3f} ps, second "
                f"simulation {self.second * 1e12:.3f} ps, error {self.error * 1e12:.3f} ps of "
                f"{self.allowed * 1e12:.3f} ps, {'MISS' if self.missed else 'pass'}")


# library

def disable_groups(path):
    """Every three_state_disable group of a written library, with its tables in s."""
    path = Path(path)
    header = read_header(None, path=path)
    try:
        library = parse_liberty(path.read_text())
    except Exception as error:
        raise LibertyError(f"{path}: cannot parse Liberty: {error}") from error
    found = []
    for cell in library.get_groups("cell"):
        name = text(cell.args[0])
        pins = {text(pin.args[0]): pin for pin in cell.get_groups("pin")}
        inputs = [pin for pin, group in pins.items() if text(group["direction"]) == "input"]
        for pin, group in pins.items():
            for timing in group.get_groups("timing"):
                if timing.get("timing_type") is None or text(timing["timing_type"]) != "three_state_disable":
                    continue
                where = f"{path.name}: {name} {pin} three_state_disable"
                if group.get("three_state") is None or group.get("function") is None:
                    raise GateError(f"{where}: {pin} has no three_state or no function")
                tables, axes = {}, None
                for table in TABLES:
                    parts = timing.get_groups(table)
                    if len(parts) != 1:
                        raise GateError(f"{where}: {len(parts)} {table} tables")
                    slews = np.asarray(parts[0].get_array("index_1"), float).ravel() * header.time_scale
                    loads = np.asarray(parts[0].get_array("index_2"), float).ravel() * header.capacitance_scale
                    values = np.asarray(parts[0].get_array("values"), float) * header.time_scale
                    if values.shape != (len(slews), len(loads)):
                        raise GateError(f"{where}: {table} has {values.shape} values on a {len(slews)}x{len(loads)} "
                                        "index")
                    if axes is not None and not (np.array_equal(axes[0], slews) and np.array_equal(axes[1], loads)):
                        raise GateError(f"{where}: the tables differ in their index")
                    axes, tables[table] = (slews, loads), values
                try:
                    function, three_state = Expression(text(group["function"])), Expression(text(group["three_state"]))
                except LogicError as error:
                    raise GateError(f"{where}: {error}") from None
                found.append(Group(name, text(timing["related_pin"]), pin, text(timing["timing_sense"]), function,
                                   three_state, inputs, *axes, tables))
    return found


def data_levels(group):
    """{delay table: (levels of the other inputs, level of related before the edge, level of the driven output)}."""
    others = [pin for pin in group.inputs if pin != group.related]
    enabled = {}
    for state in vectors(others):
        on = [level for level in (0, 1) if not group.three_state({**state, group.related: level})]
        if len(on) == 1:
            enabled.setdefault(group.function({**state, group.related: on[0]}), []).append((state, on[0]))
    where = f"{group.cell} {group.related} to {group.pin}"
    if sorted(enabled) != [0, 1]:
        raise GateError(f"{where}: {group.related} does not disable {group.pin} at both driven levels")
    found = {}
    for table, driven in DRIVEN.items():
        state, before = enabled[driven][0]
        sense = "positive_unate" if before == 0 else "negative_unate"
        if group.sense != sense:
            raise GateError(f"{where}: the library gives {group.sense}, and {group.related} "
                            f"{'rising' if before == 0 else 'falling'} disables {group.pin}, which is {sense}")
        found[table] = (state, before, driven)
    return found


def point(group):
    """The middle entry of the written index, where each table holds a measured value."""
    i, j = (len(group.slews) - 1) // 2, (len(group.loads) - 1) // 2
    return i, j, float(group.slews[i]), float(group.loads[j])


# second simulation

def ports(netlist, cell):
    match = re.search(rf"^\.subckt\s+{re.escape(cell)}\s+(.*)$", Path(netlist).read_text(), re.M | re.I)
    if match is None:
        raise GateError(f"{netlist} holds no subcircuit {cell}")
    return match.group(1).split()


def deck(group, corner, netlist, state, before, driven, slew, load):
    vdd, ramp = corner.vdd, slew / 0.6
    start, stop = LEAD, LEAD + ramp + WINDOW
    low, high = before * vdd, (1 - before) * vdd
    lines = [f"* icwear disable check {group.cell} {group.related} to {group.pin} driven {driven} at {corner.name}",
             *corner.model_lines(), f'.include "{netlist}"', f".temp {corner.temp}", f".option {OPTIONS}",
             f"Xdut {' '.join(ports(netlist, group.cell))} {group.cell}", f"Vvdd VDD 0 {vdd}", "Vvss VSS 0 0",
             f"Vrelated {group.related} 0 pwl(0 {low} {start:.9g} {low} {start + ramp:.9g} {high})"]
    lines += [f"Vside_{pin} {pin} 0 {level * vdd}" for pin, level in state.items()]
    lines += [f"Cload {group.pin} 0 {load:.9g}", f"Rpull {group.pin} pull {PULL:.9g}",
              f"Vpull pull 0 {(1 - driven) * vdd}", ".control", f"tran {STEP:.6g} {stop:.9g} 0 {STEP:.6g}",
              f"wrdata wave.txt v({group.pin.lower()})", ".endc", ".end"]
    return "\n".join(lines) + "\n", (start, ramp)


def run(folder, text_of_deck):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    kit.batch_spiceinit(folder)
    (folder / "check.sp").write_text(text_of_deck)
    try:
        done = subprocess.run(["ngspice", "-b", "check.sp"], cwd=folder, capture_output=True, text=True,
                              timeout=TIMEOUT, env={**os.environ, **kit.environment()})
    except FileNotFoundError:
        raise GateError("ngspice is not on the path") from None
    except subprocess.TimeoutExpired:
        raise GateError(f"ngspice did not finish within {TIMEOUT} s in {folder}") from None
    said = done.stdout + done.stderr
    (folder / "ngspice.log").write_text(said)
    if done.returncode or re.search(r"^\s*error", said, re.I | re.M) or not (folder / "wave.txt").is_file():
        raise GateError(f"ngspice failed in {folder}: {said.strip().splitlines()[-1:] or 'no output'}")
    try:
        data = np.loadtxt(folder / "wave.txt")
    except ValueError as error:
        raise GateError(f"cannot read {folder / 'wave.txt'}: {error}") from None
    if data.ndim != 2 or data.shape[1] != 2 or len(data) < 10:
        raise GateError(f"{folder / 'wave.txt'} does not hold time and one voltage")
    return data[:, 0], data[:, 1]


def last_fall(time, share, level):
    """Time of the last fall of share through level, linearly interpolated; None where it never falls."""
    above = np.nonzero(share >= level)[0]
    if not len(above) or above[-1] == len(share) - 1:
        return None
    k = above[-1]
    return float(time[k] + (share[k] - level) * (time[k + 1] - time[k]) / (share[k] - share[k + 1]))


def released(time, volts, load, pull, start, stop):
    """(time at RELEASE, 20%, 80%) of the pin's current, recovered from its voltage as the current into the pull
    resistor plus the current into the load capacitor."""
    current = (volts - pull) / PULL + load * np.gradient(volts, time)
    enabled = (volts[0] - pull) / PULL
    share = current / enabled
    inside = (time >= start) & (time <= stop)
    if abs(share[inside][-1]) > SETTLED:
        raise GateError(f"the current is still {share[inside][-1]:.1%} of its enabled value at {stop:.4g} s")
    marks = [last_fall(time[inside], share[inside], level) for level in (RELEASE, *SLEW_SHARES[::-1])]
    if None in marks:
        raise GateError("the current does not fall through every level")
    return marks[0], marks[1], marks[2]


def second(group, corner, netlist, folder):
    """{table: value} of the group at its middle point from the second simulation."""
    _, _, slew, load = point(group)
    found = {}
    for table, (state, before, driven) in data_levels(group).items():
        text_of_deck, (start, ramp) = deck(group, corner, netlist, state, before, driven, slew, load)
        time, volts = run(Path(folder) / f"{group.cell}_{group.related}_{table}", text_of_deck)
        if abs(volts[0] - (1 - driven) * corner.vdd) > 0.1 * corner.vdd:
            raise GateError(f"{group.cell} {group.pin} sits at {volts[0]:.3f} V before the edge, not near the "
                            "resistor's rail")
        at, low, high = released(time, volts, load, (1 - driven) * corner.vdd, start, start + ramp + WINDOW)
        edge = "rise" if table == "cell_rise" else "fall"
        found[table] = at - (start + ramp / 2)
        found[f"{edge}_transition"] = low - high
    return found


def check_corner(library, netlists, corner_name, folder):
    corner = kit.corner(corner_name)
    groups = disable_groups(library)
    if not groups:
        if re.search(r"^\s*three_state\s*:", Path(library).read_text(), re.M):
            raise GateError(f"{library} holds a three-state output and no three_state_disable group")
        return []
    checks = []
    for group in groups:
        netlist = Path(netlists) / f"{group.cell}.sp"
        if not netlist.is_file():
            raise GateError(f"no netlist {netlist}")
        i, j, slew, load = point(group)
        for table, value in second(group, corner, netlist.resolve(), Path(folder) / corner_name).items():
            checks.append(Check(corner_name, group.cell, group.related, group.pin, table, slew, load,
                                float(group.tables[table][i, j]), value))
    return checks


def report(path, checks, errors, base, sources):
    lines = [f"# Disable arcs at {base}", "",
             f"Written by `python -m icwear.disable` from {', '.join(sources)}. Each three_state_disable group is "
             "checked at the middle entry of its index by a second simulation, apart from the characterisation: the "
             "ngspice program in batch mode runs the cell with its output into the load capacitor and a "
             f"{PULL:g} Ohm resistor to the rail opposite its driven level, and the current of the output is "
             "recovered from the output voltage as the current into the resistor plus the current into the "
             f"capacitor. The delay runs from the input at 50% to that current at {RELEASE:.0%} of its value before "
             f"the edge, and the transition from 80% to 20%. Bound: {SHARE:.0%} or {FLOOR * 1e12:g} ps.", "",
             "| corner | cell | arc | table | slew (ps) | load (fF) | library (ps) | second simulation (ps) | "
             "error (ps) | allowed (ps) | result |", "|---|---|---|---|---|---|---|---|---|---|---|"]
    for check in checks:
        lines.append(f"| {check.corner} | {check.cell} | {check.related} to {check.pin} | {check.table} | "
                     f"{check.slew * 1e12:.2f} | {check.load * 1e15:.3f} | {check.written * 1e12:.3f} | "
                     f"{check.second * 1e12:.3f} | {check.error * 1e12:.3f} | {check.allowed * 1e12:.3f} | "
                     f"{'MISS' if check.missed else 'pass'} |")
    if not checks and not errors:
        lines += ["", "Neither library holds a three-state cell, so nothing was judged."]
    if errors:
        lines += ["", "The check could not run for:", ""] + [f"- {error}" for error in errors]
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m icwear.disable",
                                     description="three_state_disable tables against a second simulation")
    parser.add_argument("--out", default="build/eol")
    parser.add_argument("--corner", default="typ_1p20V_25C", help="base corner; its eol_ corner is checked too")
    parser.add_argument("--build", default="build", help="folder for the run folders of the second simulation")
    arguments = parser.parse_args(argv)
    out, base = Path(arguments.out), arguments.corner
    if base.startswith("eol_"):
        print(f"corner {base}: give the base corner, and its eol_ corner is checked beside it", file=sys.stderr)
        return 2

    checks, errors, sources = [], [], []
    for name in (base, f"eol_{base}"):
        library = out / "liberty" / f"{name}.lib"
        sources.append(f"`{library}`")
        try:
            checks += check_corner(library, out / "netlists" / name, name, Path(arguments.build) / "disable")
        except (GateError, LibertyError, LogicError, kit.KitError, OSError, KeyError, ValueError) as error:
            errors.append(f"{name}: {error}")
    report(out / "disable" / f"{base}.md", checks, errors, base, sources)
    for check in checks:
        print(check.line())
    if not checks and not errors:
        print(f"disable check at {base}: not run, because neither library holds a three-state cell")
    for error in errors:
        print(f"the disable check could not run: {error}", file=sys.stderr)
    if errors:
        return 2
    return 1 if any(check.missed for check in checks) else 0


if __name__ == "__main__":
    sys.exit(main())
