import json
import os
import resource
import shutil
import time
from pathlib import Path

import numpy as np

from . import derate, kit, netlist, report
from .characterise import tasks, tristate
from .characterise.flow import SHARES, THRESHOLDS, Characteriser, FlowError, Unsupported, deck, plan_cell
from .characterise.logic import LogicError, vectors
from .liberty import LibertyError
from .liberty import header as liberty_header
from .liberty.writer import write_library
from .model import TABLES, Cell, Pin, TimingGroup
from .spice.engine import pool
from .spice.ngspice import SimulationError, library_path
from .netlist import NetlistError
from .release import inputs_digest
from .stress import gate_nets, law_problems, stress


class AgeError(Exception):
    def __init__(self, problems):
        self.problems = [problems] if isinstance(problems, str) else list(problems)
        super().__init__("\n".join(self.problems))


def operating_points(executor, plans, corner):
    """Levels of every net at every input vector, with each three-state output held towards VSS by its keeper;
    the vectors that disable an output are run again with the keeper at VDD (plan.pulled)."""
    futures = []
    for plan in plans:
        nets = sorted({*(pin.lower() for pin in plan.inputs + plan.outputs), *gate_nets(plan.subcircuit).values()})
        disabled = [index for index, vector in enumerate(vectors(plan.inputs))
                    if any(three_state(vector) for three_state in plan.three_state.values())]
        runs = vectors(plan.inputs) + [vectors(plan.inputs)[index] for index in disabled]
        keeps = [dict.fromkeys(plan.three_state, 0)] * len(vectors(plan.inputs))
        keeps += [dict.fromkeys(plan.three_state, 1)] * len(disabled)
        spec = {"deck": deck("dc.sp.j2", f"{plan.name}_dc_{corner.name}", corner, plan.subcircuit,
                             plan.netlists[corner.name], plan.inputs, plan.outputs, plan.three_state),
                "vdd": corner.vdd, "vectors": runs, "keeps": keeps, "nets": nets}
        futures.append((plan, disabled, executor.submit(tasks.operating_points, spec)))
    for plan, disabled, future in futures:
        found = future.result()
        plan.levels = found[:len(found) - len(disabled)]
        plan.pulled = dict(zip(disabled, found[len(found) - len(disabled):]))


def check_logic(plan, vdd):
    """Every output near the rail that its function gives; a disabled three-state output must follow its keeper to
    either rail, so that only leakage holds it."""
    for index, (vector, levels) in enumerate(zip(vectors(plan.inputs), plan.levels)):
        for pin, function in plan.functions.items():
            volts = levels[pin.lower()]
            three_state = plan.three_state.get(pin)
            if three_state is not None and three_state(vector):
                pulled = plan.pulled[index][pin.lower()]
                if not (volts < 0.1 * vdd and pulled > 0.9 * vdd):
                    raise AgeError(f"{plan.name}: {pin} is disabled by {three_state.text} at {vector}, and a "
                                   f"{tristate.KEEPER / 1e6:g} MOhm keeper takes it only to {volts:.3f} V towards "
                                   f"VSS and {pulled:.3f} V towards VDD, so it is still driven")
                continue
            if not (volts < 0.1 * vdd or volts > 0.9 * vdd) or int(volts > vdd / 2) != function(vector):
                raise AgeError(f"{plan.name}: {pin} is {volts:.3f} V at {vector}, and the function "
                               f"{function.text} gives {function(vector)}")


def capacitance_limit(arcs, corner_name, pin, limit, max_transition):
    """The kit's limit, or the load at which the output transition first reaches max_transition, if lower."""
    found = limit
    for arc in arcs:
        # the transition of a disable group is the fall time of the driver's current, not a slew of the pin
        if arc.pin != pin or arc.kind == "three_state_disable":
            continue
        worst = np.max([group.values[corner_name][table] for group in arc.groups
                        for table in ("rise_transition", "fall_transition")], axis=(0, 1))
        over = np.nonzero(worst >= max_transition)[0]
        if len(over) and over[0] > 0:
            j = over[0]
            load = arc.loads[j - 1] + (max_transition - worst[j - 1]) * (arc.loads[j] - arc.loads[j - 1]) / (worst[j] - worst[j - 1])
            found = min(found, load)
        elif len(over):
            found = min(found, arc.loads[0])
    return found


def liberty_cell(plan, corner_name):
    pins = []
    for name in plan.inputs:
        found = plan.capacitance[corner_name][name]
        pins.append(Pin(name, "input", capacitance=(found["rise"] + found["fall"]) / 2,
                        rise_capacitance=found["rise"], fall_capacitance=found["fall"],
                        max_transition=_si(plan.kit_cell["pins"][name].get("max_transition"), 1e-9)))
    max_transition = min(_si(plan.kit_cell["pins"][name].get("max_transition"), 1e-9) for name in plan.inputs)
    for name in plan.outputs:
        data = plan.kit_cell["pins"][name]
        limit = capacitance_limit(plan.arcs, corner_name, name, _si(data["max_capacitance"], 1e-12), max_transition)
        pin = Pin(name, "output", function=data["function"], max_capacitance=limit)
        if name in plan.three_state:
            found = plan.capacitance[corner_name][name]
            pin.three_state = data["three_state"]
            pin.capacitance = (found["rise"] + found["fall"]) / 2
            pin.rise_capacitance, pin.fall_capacitance = found["rise"], found["fall"]
        pins.append(pin)
    groups = [TimingGroup(arc.related, arc.pin, group.sense, arc.kind, group.when, group.sdf_cond,
                          slews=arc.slews, loads=arc.loads, tables=group.values[corner_name])
              for arc in plan.arcs for group in arc.groups]
    return Cell(plan.name, plan.kit_cell["area"], plan.kit_cell.get("cell_footprint"), pins, groups)


def _si(value, scale):
    return None if value is None else value * scale


def prepare(executor, plans, profile, fresh, aged, out, alone=None):
    """Fresh netlists, the stress of every aged device from the fresh operating points, and the aged netlists;
    alone applies one mechanism by itself (see stress.stress)."""
    out = Path(out)
    for plan in plans:
        path = out / "netlists" / fresh.name / f"{plan.name}.sp"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(netlist.fresh(plan.subcircuit))
        plan.netlists[fresh.name] = path.resolve()

    operating_points(executor, plans, fresh)
    for plan in plans:
        check_logic(plan, fresh.vdd)
        path = out / "netlists" / aged.name / f"{plan.name}.sp"
        plan.stress = write_aged(plan, profile, fresh.vdd, path, alone)
        plan.netlists[aged.name] = path.resolve()


def write_aged(plan, profile, vdd, path, alone=None):
    """The aged netlist of a planned cell whose operating points are known, and its stress."""
    probabilities = {pin: profile.pin_probability(plan.name, pin) for pin in plan.inputs}
    found = stress(plan.subcircuit, plan.levels, probabilities, vdd, profile, alone)
    comments = [f"aged by icwear from profile {profile.path} (sha256 {profile.sha256})",
                f"lifetime {profile.lifetime_text}, mission {profile.temperature:g} degC {profile.voltage:g} V",
                "input probabilities " + " ".join(f"{pin}={p:g}" for pin, p in probabilities.items())]
    if profile.pbti is not None:
        comments.append("NBTI on every PMOS, duty the probability of a low gate; PBTI on every NMOS, duty the "
                        "probability of a high gate")
    if alone is not None:
        comments.append(f"{alone.upper()} alone: the sources of the other mechanism are held at 0 V")
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(netlist.aged(plan.subcircuit, found.shift, found.duty, comments))
    return found


def share_arc(plans):
    """The arc on which each mechanism's share is taken: the first combinational arc of the first cell that has
    one, in its first state with a full grid."""
    for plan in plans:
        for arc in plan.arcs:
            if arc.kind == "combinational":
                return plan, arc, next(key for key in arc.groups[0].keys if key in arc.selected)
    raise AgeError("no cell of the run has a combinational arc, so the share of each mechanism has no arc")


def mechanism_shares(characteriser, plans, profile, fresh, aged, out):
    """Delays of one arc at the middle of the kit's index fresh, with NBTI alone, PBTI alone and both, each on
    the same state and point (report.Shares)."""
    plan, arc, key = share_arc(plans)
    slews, loads = arc.kit_index
    slew, load = float(slews[len(slews) // 2]), float(loads[len(loads) // 2])
    netlists = {"fresh": (fresh, plan.netlists[fresh.name]), "both": (aged, plan.netlists[aged.name])}
    for alone in profile.mechanisms:
        path = Path(out) / "mechanisms" / alone / f"{plan.name}.sp"
        write_aged(plan, profile, fresh.vdd, path, alone)
        netlists[alone] = (aged, path.resolve())

    submitted = {}
    for label, (corner, path) in netlists.items():
        name = f"{plan.name}_{arc.related}_{arc.pin}_{corner.name}"
        if label in profile.mechanisms:
            name += f"_{label}"
        spec = {"deck": deck("arc.sp.j2", name, corner, plan.subcircuit, path, plan.inputs, plan.outputs,
                             plan.three_state),
                "vdd": corner.vdd, "thresholds": SHARES, "related": arc.related, "pin": arc.pin,
                "sense": arc.senses[key], "inputs": plan.inputs, "outputs": plan.outputs,
                "points": [{"slew": slew, "load": load, "state": arc.state(key), "after": arc.ends[key]}]}
        submitted[label] = characteriser.executor.submit(tasks.counted, tasks.arc_points, spec)
    delays = {label: characteriser._collect(future, arc.name, "mechanisms")[0]
              for label, future in submitted.items()}
    return report.Shares(arc.name, key, slew, load, **{label: {edge: delays[label][f"cell_{edge}"]
                                                               for edge in ("rise", "fall")}
                                                       for label in delays})


def side_state_runs(plans, corner_name):
    """Every default group of more than one state at its kit grid points, one table per state, for the histograms."""
    found = []
    for plan in plans:
        for arc in plan.arcs:
            slews, loads = arc.kit_index
            rows = [int(np.argmin(abs(arc.slews - slew))) for slew in slews]
            columns = [int(np.argmin(abs(arc.loads - load))) for load in loads]
            for group in arc.groups:
                if group.when or len(group.keys) < 2:
                    continue
                for table in TABLES:
                    states = {key: [[None if np.isnan(values[table][i, j]) else float(values[table][i, j])
                                     for j in columns] for i in rows]
                              for key, values in group.states[corner_name].items() if key in arc.selected}
                    found.append({"cell": plan.name, "related_pin": arc.related, "pin": arc.pin, "when": "",
                                  "table": table, "states": states})
    return found


def pending_row(cell):
    return f"icwear:liberty:{cell}/*/present"


def activity_problems(profile, plans):
    """activity.pins keys whose cell is not in the kit, or whose pin is not an input of a planned cell."""
    problems = []
    planned = {plan.name: plan for plan in plans}
    for key in sorted(profile.pins):
        cell, pin = key.split("/")
        if cell in planned:
            if pin not in planned[cell].inputs:
                problems.append(f"activity.pins.\"{key}\": {pin} is not an input of {cell} "
                                f"(inputs {', '.join(planned[cell].inputs)})")
            continue
        try:
            netlist.read(cell)
        except NetlistError:
            problems.append(f"activity.pins.\"{key}\": {cell} is not a cell of the kit")
    return problems


def check(cells, base, profile=None):
    """Plans of the cells, or every problem that would stop the run, found before any simulation."""
    problems = []
    if base.startswith("eol_"):
        raise AgeError(f"corner {base}: give the base corner, and its eol_ corner is built beside it")
    try:
        corners = kit.corner(base), kit.corner(f"eol_{base}")
        header = liberty_header.read_header(base, expected=THRESHOLDS)
    except (kit.KitError, LibertyError, OSError) as error:
        raise AgeError(str(error)) from None
    try:
        library_path()
    except SimulationError as error:
        problems.append(str(error))
    if header.slew_derate_from_library != 1:
        problems.append(f"{base}: slew_derate_from_library is {header.slew_derate_from_library:g}, and the input "
                        "ramp is built for 1")
    if not cells:
        problems.append("no cells given")
    repeated = sorted({cell for cell in cells if cells.count(cell) > 1})
    if repeated:
        problems.append(f"cells given twice: {', '.join(repeated)}")

    plans = []
    for cell in dict.fromkeys(cells):
        try:
            plans.append(plan_cell(cell, base))
        except Unsupported as error:
            problems.append(f"{error} (pending row {pending_row(cell)})")
        except (FlowError, NetlistError, LibertyError, LogicError) as error:
            problems.append(str(error))
    if profile is not None:
        problems += activity_problems(profile, plans)
        problems += [line for plan in plans for line in law_problems(plan.subcircuit, profile)]
    if problems:
        raise AgeError(problems)
    return corners, header, plans


def publish(stage, out, corners, base):
    """Replace the outputs of these corners by the staged ones, so that no file of an earlier run is left."""
    for corner in corners:
        for kind in ("netlists", "liberty"):
            target = out / kind / corner.name
            if target.exists():
                shutil.rmtree(target)
            target.parent.mkdir(parents=True, exist_ok=True)
            (stage / kind / corner.name).rename(target)
    for name in (f"derate/eol_{base}.csv", f"derate/eol_{base}.tcl", f"report/{base}.md", f"report/states_{base}.json",
                 f"report/cost_{base}.json", f"missed/{base}.txt"):
        target = out / name
        target.parent.mkdir(parents=True, exist_ok=True)
        (stage / name).replace(target)
    shutil.rmtree(stage)


def _cpu_seconds():
    """CPU time of this process and of its ended workers."""
    return sum(resource.getrusage(who).ru_utime + resource.getrusage(who).ru_stime
               for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN))


def run(cells, profile, base, out, build="build", jobs=None, progress=None):
    started, cpu = time.time(), _cpu_seconds()
    out = Path(out)
    (fresh, aged), header, plans = check(list(cells), base, profile)
    jobs = jobs or os.cpu_count()

    # the staging folder keeps one path from run to run, because cache keys hold the included netlist's path,
    # and has the base corner in its name, so that the corner pairs of one output folder can run side by side
    stage = out / f".staging_{base}"
    if stage.exists():
        shutil.rmtree(stage)

    with pool(build, jobs, f"age_{base}") as executor:
        prepare(executor, plans, profile, fresh, aged, stage)

        # tables and capacitance
        characteriser = Characteriser(executor, [fresh, aged], stage, progress)
        characteriser.run(plans)
        characteriser.capacitance(plans)
        shares = None
        if profile.pbti is not None:
            shares = mechanism_shares(characteriser, plans, profile, fresh, aged, stage)
    cost = {"wall": time.time() - started, "cpu": _cpu_seconds() - cpu, "jobs": jobs, **characteriser.counts,
            "parts": characteriser.costs}

    # liberty, leaving out cells with a missed arc
    written = [plan for plan in plans if not any(arc.missed for arc in plan.arcs)]
    inputs = f"inputs sha256 {inputs_digest(profile.path)}"
    shifts = "NBTI shift" if profile.pbti is None else "NBTI and PBTI shifts"
    comments = {fresh.name: [f"icwear fresh corner {fresh.name}, characterised in ngspice from the kit netlists,",
                             inputs],
                aged.name: [f"icwear end-of-life corner {aged.name}, {shifts} from profile {Path(profile.path).name} "
                            f"sha256 {profile.sha256}, lifetime {profile.lifetime_text}, mission "
                            f"{profile.temperature:g} degC {profile.voltage:g} V,", inputs] + list(profile.warnings)}
    for corner in (fresh, aged):
        folder = stage / "liberty" / corner.name
        folder.mkdir(parents=True, exist_ok=True)
        for plan in written:
            write_library(folder / f"{plan.name}.lib", header, [liberty_cell(plan, corner.name)],
                          f"icwear_{corner.name}", comments[corner.name])
        (folder / "manifest.txt").write_text("".join(f"{plan.name}\n" for plan in written))

    missed = [plan.name for plan in plans if plan not in written]
    (stage / "missed").mkdir(parents=True, exist_ok=True)
    (stage / "missed" / f"{base}.txt").write_text("".join(f"{name}\n" for name in missed))
    derate.write(stage / "derate" / f"{aged.name}.csv", written, fresh.name, aged.name)
    report.write(stage / "report" / f"{base}.md", plans, profile, fresh, aged, cost, shares)
    points = sum(len(arc.slews) * len(arc.loads) for plan in plans for arc in plan.arcs) * 2
    (stage / "report" / f"cost_{base}.json").write_text(json.dumps(
        {key: cost[key] for key in ("wall", "cpu", "jobs", "transients", "simulated", "cached")} | {"points": points},
        indent=1))
    (stage / "report" / f"states_{base}.json").write_text(json.dumps(side_state_runs(written, fresh.name)))
    publish(stage, out, (fresh, aged), base)
    for plan in plans:
        for corner in (fresh, aged):
            plan.netlists[corner.name] = (out / "netlists" / corner.name / f"{plan.name}.sp").resolve()
    return plans
