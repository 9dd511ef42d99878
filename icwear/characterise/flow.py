import json
from concurrent import futures
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from .. import decks, kit, netlist
from ..model import TABLES
from ..liberty import header as liberty_header
from ..spice.engine import Deck
from . import grid, tasks, tristate
from .logic import Expression, condition, same_logic, side_states, vectors

OPTIONS = "klu method=gear reltol=1e-4"
TIMING_OPTIONS = "klu reltol=1e-4"
SHARE, FLOOR = 0.03, 1.2e-12
LIMIT_PER_AXIS = 6

# the enable's delay is a small difference of two 50% points on a slow ramp and bends where the driver turns on
# within it, so its arcs may take more points (8 to 12 per axis at four release pairs)
ENABLE_LIMIT_PER_AXIS = 16
EQUAL_SHARE, EQUAL_FLOOR = 0.003, 0.1e-12
THRESHOLDS = {"delay": 50, "slew_lower": 20, "slew_upper": 80}
SHARES = [THRESHOLDS[name] / 100 for name in ("delay", "slew_lower", "slew_upper")]
THREE_STATE = ("three_state_enable", "three_state_disable")
TEMPLATES = {"combinational": "arc.sp.j2", "three_state_enable": "enable.sp.j2",
             "three_state_disable": "disable.sp.j2"}
TASKS = {"combinational": tasks.arc_points, "three_state_enable": tristate.enable_points,
         "three_state_disable": tristate.disable_points}


class FlowError(Exception):
    pass


class Unsupported(FlowError):
    """A cell whose kind of timing group is not characterised yet."""


def model_files(device_class="lv"):
    """The kit's model files of a device class (lv or hv) that a deck's cache key holds. The hv corner library
    also includes the hv varactor's models."""
    folder = kit.models()
    osdi = kit.root() / "libs.tech" / "ngspice" / "osdi"
    included = sorted(folder.glob(f"sg13g2_mos{device_class}_*.lib"))
    if device_class == "hv":
        included += sorted(folder.glob("sg13g2_svaricaphv_*.lib"))
    return [folder / f"cornerMOS{device_class}.lib", *included, *sorted(osdi.glob("*.osdi"))]


def deck(template, name, corner, cell, netlist_path, inputs, outputs, keepers=(), options=TIMING_OPTIONS):
    """A deck of the cell; keepers are the three-state outputs, each held towards VSS by tristate.KEEPER so that it
    has an operating point while disabled."""
    text = decks.render(template, title=name, models=corner.model_lines(), netlist=netlist_path, temp=corner.temp,
                        options=options, ports=cell.ports, cell=cell.name, vdd=corner.vdd, inputs=inputs, outputs=outputs,
                        keepers=list(keepers), keeper=f"{tristate.KEEPER:.6g}", pull=f"{tristate.PULL:.6g}")
    return {"name": name, "text": text, "files": [str(netlist_path), *map(str, model_files())]}


def state_key(state):
    return " ".join(f"{pin}={level}" for pin, level in sorted(state.items())) or "-"


@dataclass
class Group:
    """One timing group of an arc: its sense, its condition and the side states whose largest value it holds."""

    sense: str
    when: str | None
    sdf_cond: str | None
    keys: list
    values: dict = field(default_factory=dict)
    worst: dict = field(default_factory=dict)
    states: dict = field(default_factory=dict)

    @property
    def label(self):
        return self.sense + (f" when {self.when}" if self.when else "")


@dataclass
class Arc:
    """Every sensitising side state of one input to one output, on one index shared by its groups and corners."""

    cell: str
    related: str
    pin: str
    states: list
    senses: dict
    ends: dict
    groups: list
    slews: np.ndarray
    loads: np.ndarray
    selected: set = field(default_factory=set)
    checked: set | None = None
    added: dict = field(default_factory=lambda: {"slew": 0, "load": 0})
    missed: bool = False
    kit_index: tuple = ()
    kind: str = "combinational"
    edge: str = ""
    data: dict = field(default_factory=dict)

    @property
    def name(self):
        name = f"{self.cell}/{self.related}->{self.pin}"
        return name if self.kind == "combinational" else f"{name} {self.kind}"

    def state(self, key):
        return next(state for state in self.states if state_key(state) == key)

    def at_centres(self, keys):
        """The states of keys that the centre checks simulate: all of them until the probes have set checked."""
        return [key for key in keys if self.checked is None or key in self.checked]


@dataclass
class CellPlan:
    name: str
    subcircuit: object
    kit_cell: dict
    inputs: list
    outputs: list
    functions: dict
    arcs: list
    netlists: dict = field(default_factory=dict)
    levels: list = field(default_factory=list)
    stress: object = None
    capacitance: dict = field(default_factory=dict)
    three_state: dict = field(default_factory=dict)
    pulled: dict = field(default_factory=dict)


def kit_axes(kit_groups):
    """Slews and loads in s and F: the union of the index of every table of the groups.

    The kit adds a three-state output's own rise or fall capacitance to the load axis of its rise or fall tables,
    so the union keeps every kit point on the written grid."""
    slews, loads = set(), set()
    for group in kit_groups:
        for index_1, index_2 in (group.get("indices") or {"-": (group["index_1"], group["index_2"])}).values():
            slews |= set(index_1)
            loads |= set(index_2)
    return np.array(sorted(slews)) * 1e-9, np.array(sorted(loads)) * 1e-12


def plan_arc(name, function, inputs, pin, related, kit_groups, three_state=None):
    """The arc from related to pin with a group for every kit timing group, each condition derived again; on a
    three-state output only the side states that keep it enabled at both levels of related count."""
    others = [other for other in inputs if other != related]
    senses = side_states(function, inputs, related)
    if three_state is not None:
        senses = {sense: [state for state in found if not three_state({**state, related: 0})
                          and not three_state({**state, related: 1})] for sense, found in senses.items()}
        senses = {sense: found for sense, found in senses.items() if found}
    if not senses:
        raise FlowError(f"{name}: {related} never switches {pin}")
    states = [state for sense in ("positive_unate", "negative_unate") for state in senses.get(sense, [])]
    sense_of = {state_key(state): sense for sense, found in senses.items() for state in found}
    ends = {state_key(state): [function({**state, related: 1}), function({**state, related: 0})] for state in states}

    groups = []
    for kit_group in kit_groups:
        sense, kit_when = kit_group["timing_sense"], kit_group.get("when")
        where = f"{name}: {related} to {pin} ({sense}{f' when {kit_when}' if kit_when else ''})"
        if kit_group.get("timing_type", "combinational") != "combinational":
            raise Unsupported(f"{where}: timing type {kit_group['timing_type']} is not characterised yet")
        if sense == "non_unate":
            allowed = list(states)
        elif sense in senses:
            allowed = list(senses[sense])
        else:
            raise FlowError(f"{where}: the function gives no {sense} side state")
        when = sdf_cond = None
        if kit_when:
            condition_kit = Expression(kit_when)
            allowed = [state for state in allowed if condition_kit(state)]
            if not allowed:
                raise FlowError(f"{where}: the condition allows no sensitising side state")
            when, sdf_cond = condition(allowed, others)
            if when is None or not same_logic(Expression(when), condition_kit, others):
                raise FlowError(f"{where}: the side states it allows give the condition {when}, which differs "
                                "from the kit's")
            if not kit_group.get("sdf_cond"):
                sdf_cond = None
        elif sense != "non_unate" and len(senses) > 1:
            raise Unsupported(f"{where}: the function also gives the other sense, and a default unate group "
                              "beside it is not characterised")
        groups.append(Group(sense, when, sdf_cond, [state_key(state) for state in allowed]))
    slews, loads = kit_axes(kit_groups)
    return Arc(name, related, pin, states, sense_of, ends, groups, slews, loads, kit_index=(slews, loads))


def plan_three_state(name, function, three_state, inputs, pin, related, kit_group):
    """The enable or disable arc of related to pin, with the data state that sets each output level.

    The arc has one state ("-"): each point runs one edge of related per output level, and the other inputs are
    set from data. The kit's sense must be the one that three_state gives, so an enable and a disable group that
    trade places fail here."""
    kind, sense = kit_group["timing_type"], kit_group["timing_sense"]
    where = f"{name}: {related} to {pin} ({kind})"
    if kit_group.get("when"):
        raise Unsupported(f"{where}: a three-state group with a condition is not characterised")
    others = [other for other in inputs if other != related]
    levels, enabling = {}, set()
    for state in vectors(others):
        off_high, off_low = three_state({**state, related: 1}), three_state({**state, related: 0})
        if off_high == off_low:
            continue
        enabling.add("fall" if off_high else "rise")
        levels.setdefault(function({**state, related: 0 if off_high else 1}), []).append(state)
    if not enabling:
        raise FlowError(f"{where}: {related} never enables or disables {pin} (three_state {three_state.text})")
    if len(enabling) > 1:
        raise Unsupported(f"{where}: {related} enables {pin} on either edge, depending on the other inputs")
    edge = enabling.pop()
    if kind == "three_state_disable":
        edge = "rise" if edge == "fall" else "fall"
    expected = "positive_unate" if edge == "rise" else "negative_unate"
    if sense != expected:
        raise FlowError(f"{where}: the kit gives {sense}, but {related} {'rising' if edge == 'rise' else 'falling'} "
                        f"{'disables' if kind == 'three_state_disable' else 'enables'} {pin} by three_state "
                        f"{three_state.text}, which is {expected}")
    if sorted(levels) != [0, 1] or any(len(states) != 1 for states in levels.values()):
        raise Unsupported(f"{where}: one data state per output level is characterised, and the function gives "
                          f"{ {level: len(states) for level, states in levels.items()} }")

    # enable: the rise tables are Z to 1; disable: the rise tables are 0 to Z, so Z was driven low
    if kind == "three_state_enable":
        data = {"rise": levels[1][0], "fall": levels[0][0]}
    else:
        data = {"rise": levels[0][0], "fall": levels[1][0]}
    slews, loads = kit_axes([kit_group])
    group = Group(sense, None, None, ["-"])
    return Arc(name, related, pin, [{}], {"-": sense}, {"-": [None, None]}, [group], slews, loads,
               kit_index=(slews, loads), kind=kind, edge=edge, data=data)


def plan_cell(name, base):
    subcircuit = netlist.read(name)
    kit_cell = liberty_header.read_cell(base, name)
    pins = kit_cell["pins"]
    outputs = [pin for pin, data in pins.items() if data.get("direction") == "output"]
    inputs = [pin for pin, data in pins.items() if data.get("direction") == "input"]
    if sorted(inputs + outputs) != sorted(subcircuit.signals):
        raise FlowError(f"{name}: Liberty pins {sorted(inputs + outputs)} differ from netlist ports {sorted(subcircuit.signals)}")
    if not inputs or not outputs:
        raise FlowError(f"{name}: has no input or no output, so it has no timing arc to characterise")
    for pin in inputs:
        if pins[pin].get("max_transition") is None:
            raise FlowError(f"{name}: input {pin} has no max_transition in the kit")
    for pin in outputs:
        if pins[pin].get("max_capacitance") is None or not pins[pin].get("timing"):
            raise FlowError(f"{name}: output {pin} has no max_capacitance or no timing group in the kit")
    functions = {pin: Expression(pins[pin]["function"]) for pin in outputs}
    three_states = {pin: Expression(pins[pin]["three_state"]) for pin in outputs if pins[pin].get("three_state")}
    if three_states and len(outputs) > 1:
        raise Unsupported(f"{name}: a cell with a three-state output and other outputs is not characterised")
    arcs = []
    for pin in outputs:
        three_state = three_states.get(pin)
        related_pins = list(dict.fromkeys(group["related_pin"] for group in pins[pin]["timing"]))
        for related in related_pins:
            kit_groups = [group for group in pins[pin]["timing"] if group["related_pin"] == related]
            first = kit_axes(kit_groups[:1])
            for group in kit_groups[1:]:
                if not all(np.array_equal(mine, theirs) for mine, theirs in zip(kit_axes([group]), first)):
                    raise FlowError(f"{name}: the kit's groups of {related} to {pin} differ in their index")
            plain = [group for group in kit_groups if group["timing_type"] == "combinational"]
            if plain:
                arcs.append(plan_arc(name, functions[pin], inputs, pin, related, plain, three_state))
            for group in kit_groups:
                if group["timing_type"] == "combinational":
                    continue
                if group["timing_type"] not in THREE_STATE:
                    raise Unsupported(f"{name}: {related} to {pin}: timing type {group['timing_type']} is not "
                                      "characterised yet")
                if three_state is None:
                    raise FlowError(f"{name}: {related} to {pin} is {group['timing_type']}, and {pin} has no "
                                    "three_state in the kit")
                arcs.append(plan_three_state(name, functions[pin], three_state, inputs, pin, related, group))
    return CellPlan(name, subcircuit, kit_cell, inputs, outputs, functions, arcs, three_state=three_states)


def probe_points(arc):
    """The four corners and the centre of the kit's index (of the arc's own where it has none)."""
    s, l = arc.kit_index or (arc.slews, arc.loads)
    return [(s[0], l[0]), (s[0], l[-1]), (s[-1], l[0]), (s[-1], l[-1]), ((s[0] + s[-1]) / 2, (l[0] + l[-1]) / 2)]


class Characteriser:
    def __init__(self, executor, corners, out, progress=None):
        self.executor, self.corners, self.out = executor, corners, Path(out)
        self.progress = progress or (lambda line: None)
        self.counts = {"simulated": 0, "cached": 0, "transients": 0}
        self.costs = {}

    def _collect(self, future, cell, phase):
        done = future.result()
        for name in self.counts:
            self.counts[name] += done[name]
        cost = self.costs.setdefault((cell, phase), {"cpu": 0.0, "transients": 0, "simulated": 0})
        for name in cost:
            cost[name] += done[name]
        return done["values"]

    def _report(self, what):
        self.progress(f"{what}; points simulated {self.counts['simulated']}, from the cache {self.counts['cached']}, "
                      f"transients {self.counts['transients']}")

    def specs(self, plan, arc, corner, state, points):
        key = state_key(state)
        spec = {"deck": self.arc_deck(plan, arc, corner), "vdd": corner.vdd, "thresholds": SHARES,
                "related": arc.related, "pin": arc.pin, "sense": arc.senses[key], "inputs": plan.inputs,
                "outputs": plan.outputs,
                "points": [{"slew": float(slew), "load": float(load), "state": state} for slew, load in points]}
        watched = {(float(slew), float(load)) for slew, load in probe_points(arc)}
        for point in spec["points"]:
            if (point["slew"], point["load"]) in watched:
                point["watch"] = True
        if arc.kind == "combinational":
            for point in spec["points"]:
                point["after"] = arc.ends[key]
        else:
            spec.update(kind=arc.kind, edge=arc.edge, data=arc.data)
        return spec

    def arc_deck(self, plan, arc, corner):
        name = f"{plan.name}_{arc.related}_{arc.pin}_{corner.name}"
        if arc.kind != "combinational":
            name = f"{plan.name}_{arc.related}_{arc.pin}_{arc.kind.removeprefix('three_state_')}_{corner.name}"
        return deck(TEMPLATES[arc.kind], name, corner, plan.subcircuit, plan.netlists[corner.name], plan.inputs,
                    plan.outputs, plan.three_state, OPTIONS if arc.kind == "three_state_disable" else TIMING_OPTIONS)

    def measure(self, requests, phase="rounds"):
        """requests: [(plan, arc, corner, state, points)] -> {(arc name, corner, state key, slew, load): values}"""
        return self.gather(self.submit(requests), phase)

    def submit(self, requests):
        return [(request, self.executor.submit(tasks.counted, TASKS[request[1].kind], self.specs(*request)))
                for request in requests]

    def gather(self, submitted, phase):
        found = {}
        for (plan, arc, corner, state, points), future in submitted:
            for (slew, load), values in zip(points, self._collect(future, arc.name, phase)):
                found[(arc.name, corner.name, state_key(state), float(slew), float(load))] = values
        return found

    def probes(self, arc):
        shared = {key for group in arc.groups if len(group.keys) > 1 for key in group.keys}
        return [state for state in arc.states if state_key(state) in shared]

    def round_requests(self, plan, arc):
        grid_points = [(s, l) for s in arc.slews for l in arc.loads]
        centre_points = [(x, y) for x, y, _, _ in grid.centres(arc.slews, arc.loads)]
        centred = set(arc.at_centres([state_key(state) for state in arc.states]))
        requests = []
        for corner in self.corners:
            for state in arc.states:
                key = state_key(state)
                points = (grid_points if key in arc.selected else []) + (centre_points if key in centred else [])
                if points:
                    requests.append((plan, arc, corner, state, points))
        return requests

    def run(self, plans):
        """Probe, fill and refine every arc. Each arc moves on to its next step as soon as its own runs are back,
        so that a slow arc does not hold the workers of the others idle."""
        arcs = [(plan, arc) for plan in plans for arc in plan.arcs]
        waiting = {}
        for plan, arc in arcs:
            states = self.probes(arc)
            requests = [(plan, arc, corner, state, probe_points(arc)) for corner in self.corners for state in states]
            waiting[id(arc)] = (plan, arc, "probe", self.submit(requests), 0)

        done = 0
        while waiting:
            # only runs still going: a finished one would end the wait at once and spin this loop
            going = [future for *_, submitted, _ in waiting.values() for _, future in submitted if not future.done()]
            if going:
                futures.wait(going, return_when=futures.FIRST_COMPLETED)
            for key, (plan, arc, step, submitted, rounds) in list(waiting.items()):
                if not all(future.done() for _, future in submitted):
                    continue
                measured = self.gather(submitted, "probes" if step == "probe" else "rounds")
                del waiting[key]
                if step == "probe":
                    arc.selected, arc.checked = set(), set()
                    for group in arc.groups:
                        kept, represented = set(group.keys), set()
                        if len(group.keys) > 1:
                            kept, represented = select_states(arc, group.keys, measured, self.corners)
                        arc.selected |= kept
                        arc.checked |= set(group.keys) - represented
                    again = True
                else:
                    again = judge(arc, measured, self.corners)
                if again:
                    waiting[key] = (plan, arc, "round", self.submit(self.round_requests(plan, arc)), rounds + 1)
                else:
                    done += 1
                    self._report(f"{arc.name} done after {rounds} rounds, {done} of {len(arcs)} arcs")

    def capacitance(self, plans):
        futures = []
        for plan in plans:
            for corner in self.corners:
                output = plan.outputs[0]
                group = plan.kit_cell["pins"][output]["timing"][0]
                slew = group["index_1"][len(group["index_1"]) // 2] * 1e-9
                load = group["index_2"][len(group["index_2"]) // 2] * 1e-12
                function, three_state = plan.functions[output], plan.three_state.get(output)
                for pin in plan.inputs:
                    others = [other for other in plan.inputs if other != pin]
                    points = []
                    for state in vectors(others):
                        # an output that the edge leaves disabled has no rail to reach
                        after = [None if three_state is not None and three_state({**state, pin: level})
                                 else function({**state, pin: level}) for level in (1, 0)]
                        points.append({"slew": float(slew), "load": float(load), "state": state, "after": after})
                    spec = {"deck": deck("arc.sp.j2", f"{plan.name}_{pin}_capacitance_{corner.name}", corner,
                                         plan.subcircuit, plan.netlists[corner.name], plan.inputs, plan.outputs,
                                         plan.three_state, OPTIONS),
                            "vdd": corner.vdd, "thresholds": SHARES, "related": pin, "pin": output,
                            "sense": "-", "inputs": plan.inputs, "outputs": plan.outputs, "points": points}
                    futures.append((plan, corner, pin, self.executor.submit(tasks.counted, tasks.capacitance, spec)))
                for pin, disabled in plan.three_state.items():
                    states = [state for state in vectors(plan.inputs) if disabled(state)]
                    spec = {"deck": deck("off_capacitance.sp.j2", f"{plan.name}_{pin}_off_capacitance_{corner.name}",
                                         corner, plan.subcircuit, plan.netlists[corner.name], plan.inputs, [pin],
                                         options=OPTIONS),
                            "vdd": corner.vdd, "thresholds": SHARES, "related": pin, "pin": pin, "sense": "-",
                            "inputs": [*plan.inputs, pin], "outputs": [],
                            "points": [{"slew": float(slew), "load": 0.0, "state": state, "after": [None, None]}
                                       for state in states]}
                    futures.append((plan, corner, pin, self.executor.submit(tasks.counted, tristate.off_capacitance,
                                                                            spec)))
        for plan, corner, pin, future in futures:
            values = self._collect(future, plan.name, "capacitance")
            rise = max(value["rise"] for value in values)
            fall = max(value["fall"] for value in values)
            plan.capacitance.setdefault(corner.name, {})[pin] = {"rise": rise, "fall": fall}
        self._report(f"pin capacitance of {len(futures)} pins and corners")


def same(first, second):
    """Whether two values of a table agree within EQUAL_SHARE or EQUAL_FLOOR."""
    return abs(first - second) <= max(EQUAL_SHARE * abs(second), EQUAL_FLOOR)


def select_states(arc, keys, probed, corners):
    """(kept, represented): the states of keys that get a full grid, and those that a kept state stands for.

    A state is kept where it is the slowest at a probe point in some table, unless it agrees within EQUAL_SHARE with
    a state already kept at every probe; the state that is slowest most often is kept first. A state that agrees so
    with a kept state is represented by it and is not simulated at the centres. Every other state is simulated at
    the centres, where one that is the slowest joins the kept states."""
    wins = {key: 0 for key in keys}
    values = {key: [] for key in keys}
    for corner in corners:
        for slew, load in probe_points(arc):
            for table in TABLES:
                found = {key: probed[(arc.name, corner.name, key, float(slew), float(load))][table] for key in keys}
                wins[grid.worst(found)] += 1
                for key in keys:
                    values[key].append(found[key])

    def agree(first, second):
        return all(same(mine, theirs) for mine, theirs in zip(values[first], values[second]))

    kept = []
    for key in sorted((key for key in keys if wins[key]), key=lambda key: (-wins[key], keys.index(key))):
        if not any(agree(key, other) for other in kept):
            kept.append(key)
    represented = {key for key in keys if key not in kept and any(agree(key, other) for other in kept)}
    return set(kept), represented


def state_tables(arc, keys, measured, corner):
    """{key: {table: values on the arc's grid}} of the states, nan for a state without a full grid."""
    found = {}
    for key in keys:
        found[key] = {}
        for table in TABLES:
            values = np.full((len(arc.slews), len(arc.loads)), np.nan)
            if key in arc.selected:
                for i, slew in enumerate(arc.slews):
                    for j, load in enumerate(arc.loads):
                        values[i, j] = measured[(arc.name, corner.name, key, float(slew), float(load))][table]
            found[key][table] = values
    return found


def group_tables(arc, group, measured, corner):
    """The group's tables on the arc's grid, each entry the largest over the group's states with a full grid."""
    keys = [key for key in group.keys if key in arc.selected]
    if not keys:
        raise FlowError(f"{arc.name} {group.label}: no state of the group has a full grid")
    group.states[corner.name] = state_tables(arc, group.keys, measured, corner)
    return {table: np.max([group.states[corner.name][key][table] for key in keys], axis=0) for table in TABLES}


def judge(arc, measured, corners):
    """Fill every group's tables from measured and decide whether the arc needs another round."""
    misses = {"slew": {}, "load": {}}
    joined = set()
    for group in arc.groups:
        group.worst = {}
        for corner in corners:
            tables = group_tables(arc, group, measured, corner)
            for table in TABLES:
                values = tables[table]
                worst = (0.0, None)
                for x, y, i, j in grid.centres(arc.slews, arc.loads):
                    at = {key: measured[(arc.name, corner.name, key, float(x), float(y))][table]
                          for key in arc.at_centres(group.keys)}
                    top = grid.worst(at)
                    held = max(at[key] for key in group.keys if key in arc.selected)
                    if top not in arc.selected and not same(at[top], held):
                        joined.add(top)
                    predicted = grid.bilinear(arc.slews, arc.loads, values, x, y)
                    error = abs(predicted - at[top])
                    allowed = max(SHARE * abs(at[top]), FLOOR)
                    if error / allowed > worst[0]:
                        worst = (error / allowed, {"slew": x, "load": y, "table_s": predicted, "ngspice_s": at[top]})
                    if grid.miss(at[top], predicted, SHARE, FLOOR):
                        along_slew, along_load = grid.curvature_share(arc.slews, arc.loads, values, i, j)
                        if along_slew >= along_load / 3:
                            misses["slew"][i] = max(misses["slew"].get(i, 0), error / allowed)
                        if along_load >= along_slew / 3:
                            misses["load"][j] = max(misses["load"].get(j, 0), error / allowed)
                group.worst[(corner.name, table)] = worst
            group.values[corner.name] = tables
    if joined:
        arc.selected |= joined
        return True
    if not misses["slew"] and not misses["load"]:
        arc.missed = False
        return False
    size = len(arc.slews) + len(arc.loads)
    limit = ENABLE_LIMIT_PER_AXIS if arc.kind == "three_state_enable" else LIMIT_PER_AXIS
    if misses["slew"]:
        arc.slews, arc.added["slew"] = grid.refine(arc.slews, [grid.worst(misses["slew"])], arc.added["slew"], limit)
    if misses["load"]:
        arc.loads, arc.added["load"] = grid.refine(arc.loads, [grid.worst(misses["load"])], arc.added["load"], limit)
    if len(arc.slews) + len(arc.loads) == size:
        arc.missed = True
        return False
    return True
