import hashlib
import json
from pathlib import Path

import numpy as np

from ..spice.engine import engine
from . import tasks
from .measure import MeasurementError, crossings, edge

KEEPER = 10e6
PULL = 100.0
RELEASE = 0.10
SLEW_SHARES = (0.8, 0.2)
CODE = hashlib.sha256(Path(__file__).read_bytes()).hexdigest()

# the output edge of each table: enable drives Z to the level, disable releases Z from the opposite level
OUTPUT = {"rise": 1, "fall": 0}
OTHER = {"rise": "fall", "fall": "rise"}

# enable sequence: disable, data, release of the pull, enabling edge
SEQUENCE_RAMP = 50e-12
SETTLE = 0.4e-9
GAP = 1e-9
MINIMUM_GAP = 1e-9
PULL_FADE = 20e-12
ENABLE_RULE = ("enable after a disable: driver enabled at the operating point with the opposite data, disabled at "
               "the lead, data moved, output held by the pull, the pull released at least 1 ns before the enabling "
               "edge, the keeper alone after it")


def sequence(gap=GAP):
    """Start times of the enable's sequence: the disabling edge, the data edge, the end of the pull and the
    enabling edge."""
    if not gap >= MINIMUM_GAP * (1 - 1e-9):
        raise MeasurementError(f"the pull is released {gap * 1e9:.4g} ns before the enabling edge, less than "
                               f"{MINIMUM_GAP * 1e9:.4g} ns, so the output is not left to the keeper alone")
    disable = tasks.LEAD
    data = disable + SETTLE
    release = data + SETTLE
    return {"disable": disable, "data": data, "release": release, "enable": release + gap}


def _point(point, spec, name):
    """The point of one output edge: the data inputs of that edge added to the side state."""
    return {**point, "state": {**point["state"], **spec["data"][name]}}


class ThreeState(tasks.TwoEdges):
    def __init__(self, spec, follow_output):
        super().__init__(spec, follow_output)
        self.rising = spec["edge"] == "rise"

    def key(self, point, kind):
        semantic = json.dumps({"kind": kind, "rules": tasks.RULES, "code": CODE, "related": self.spec["related"],
                               "pin": self.spec["pin"], "sense": self.spec["sense"], "edge": self.spec["edge"],
                               "data": self.spec["data"], "thresholds": self.thresholds, "vdd": self.vdd,
                               "keeper": KEEPER, "pull": PULL, "point": point}, sort_keys=True)
        return engine().point_key(self.deck, semantic)


class Enable(ThreeState):
    """The enabling edge of the related pin for each output level, after the sequence that a bus gives the driver.

    At the operating point the driver is enabled, with the data that drives the output to the rail opposite to the
    one that the enable drives. The related pin then disables the driver, the data moves to the level of the
    measured edge, and a pull of PULL ohms holds the output at its rail until it is released, at least MINIMUM_GAP
    before the enabling edge, after which only the keeper holds it. The inner nodes of the driver then start where a
    disable edge left them: from the DC operating point of the disabled driver the node between XP2 and XP3 of
    sg13g2_ebufn_2 sits at 0.205 V instead of about 0.4 V, and the enable at fast_1p32V_m40C, 1.419 ns into
    16.57 fF, is 39.03 ps instead of 32.63 ps."""

    def __init__(self, spec, gap=GAP):
        super().__init__(spec, follow_output=True)
        self.times = sequence(gap)
        self.lead = self.times["enable"]

    def key(self, point, kind):
        return super().key({**point, "sequence": {**self.times, "ramp": SEQUENCE_RAMP, "fade": PULL_FADE,
                                                  "rule": ENABLE_RULE}}, kind)

    def drive(self, point, rising, start, ramp):
        vdd, related, times = self.vdd, self.spec["related"], self.times
        on, off = (vdd, 0.0) if rising else (0.0, vdd)
        disable, settle = times["disable"], times["disable"] + SEQUENCE_RAMP
        lines = [f"alter @v{related.lower()}[pwl] = [ 0 {on:.9g} {disable:.9g} {on:.9g} {settle:.9g} {off:.9g} "
                 f"{start:.9g} {off:.9g} {start + ramp:.9g} {on:.9g} ]"]
        data, moved = times["data"], times["data"] + SEQUENCE_RAMP
        for pin in self.spec["inputs"]:
            if pin == related:
                continue
            before, after = vdd * point["before"].get(pin, point["state"][pin]), vdd * point["state"][pin]
            lines.append(f"alter @v{pin.lower()}[pwl] = [ 0 {before:.9g} {data:.9g} {before:.9g} {moved:.9g} "
                         f"{after:.9g} ]")
        release, fade = times["release"], times["release"] - PULL_FADE
        lines.append(f"alter @vgpull_{self.spec['pin'].lower()}[pwl] = [ 0 {1 / PULL:.9g} {fade:.9g} "
                     f"{1 / PULL:.9g} {release:.9g} 0 ]")
        return lines

    def simulate(self, point, extra=()):
        found = []
        pin = self.spec["pin"]
        for name, level in OUTPUT.items():
            edge_point = _point(point, self.spec, name)
            edge_point["before"] = self.spec["data"][OTHER[name]]
            edge_point["after"] = [level, 1 - level] if self.rising else [1 - level, level]
            edge_point["levels"] = {f"vkeep_{pin.lower()}": 1 - level}
            waves, times = self.edge(edge_point, self.rising, extra, label=name)
            rail = (1 - level) * self.vdd
            held = np.interp(self.times["release"], waves["time"], waves[f"v({pin})"])
            if abs(held - rail) > tasks.REACH * self.vdd:
                raise MeasurementError(f"{pin} is at {held:.4g} V at the release of the pull "
                                       f"({self.times['release']:.4g} s), not within {tasks.REACH:.0%} of the "
                                       f"{rail:.4g} V rail that the pull takes it to")

            # the inner node of the disabled driver still leaks into the output after the release (Z of
            # sg13g2_ebufn_2 into 1 fF moves 4.6% of the swing in 1 ns at slow_1p08V_125C), so the edge start is
            # judged against the first slew threshold that the output edge crosses
            first = min(self.thresholds[1], 1 - self.thresholds[2])
            held = np.interp(times[0], waves["time"], waves[f"v({pin})"])
            if abs(held - rail) >= first * self.vdd:
                raise MeasurementError(f"{pin} is at {held:.4g} V when the enable starts ({times[0]:.4g} s), "
                                       f"{first:.0%} of the swing or more from the {rail:.4g} V rail, so the driver "
                                       "is not disabled before the edge")
            found.append((waves, times))
        return found


def enable_points(spec, counts=None):
    runner = Enable(spec)

    def measure(point, edges):
        delay, lower, upper = spec["thresholds"]
        found = {}
        for (waves, (start, stop, ramp)), (name, level) in zip(edges, OUTPUT.items()):
            time, out = waves["time"], waves[f"v({spec['pin']})"]
            reference = start + (delay if runner.rising else 1 - delay) * ramp
            at, slew = edge(time, out, start, stop, bool(level), spec["vdd"], (delay, lower, upper))
            found[f"cell_{name}"] = at - reference
            found[f"{name}_transition"] = slew
        return found

    return tasks._each_point(spec, "enable", [], measure, counts, runner)


def released(time, share, start, stop):
    """(time at RELEASE, time at 20%, time at 80%) of the last fall of share through RELEASE in [start, stop], and the
    two slew shares before it; share is the current over its enabled value."""
    inside = (time >= start) & (time <= stop)
    if inside.sum() < 3:
        raise MeasurementError(f"no samples between {start:.4g} s and {stop:.4g} s")
    t, s = time[inside], share[inside]
    if not s[-1] < RELEASE:
        raise MeasurementError(f"the current ends at {s[-1]:.1%} of its enabled value, not below {RELEASE:.0%}, so "
                               "the driver is not disabled")
    down = crossings(t, s, RELEASE, False)
    if not len(down):
        raise MeasurementError(f"the current never falls through {RELEASE:.0%} of its enabled value")
    at = down[-1]
    marks = [at]
    for level in SLEW_SHARES[::-1]:
        before = crossings(t, s, level, False)
        before = before[before <= marks[-1]]
        if not len(before):
            raise MeasurementError(f"the current does not fall through {level:.0%} before {marks[-1]:.4g} s")
        marks.append(before[-1])
    return at, marks[1], marks[2]


class Disable(ThreeState):
    """The disabling edge of the related pin for each driven level, the output into the load capacitor and a
    resistor of PULL to the opposite rail, with the current of the output sensed at the pin.

    The low resistance keeps the output within a few percent of the opposite rail, so the output's own capacitance
    draws almost no current and the sensed current is the driver's."""

    def __init__(self, spec):
        super().__init__(spec, follow_output=False)
        self.current = f"vsense_{spec['pin'].lower()}#branch"

    def simulate(self, point, extra=()):
        found = []
        for name, driven in ((name, 1 - level) for name, level in OUTPUT.items()):
            edge_point = _point(point, self.spec, name)
            edge_point["levels"] = {f"vpull_{self.spec['pin'].lower()}": 1 - driven}
            found.append(self.release(edge_point, name, driven))
        return found

    def release(self, point, label, driven):
        window, _ = self.recall(label, point)
        extensions = 0
        while True:
            waves = self.transient(point, self.rising, window, ["time", self.current])
            self.sent, times = self.commands(point, self.rising, window)
            start, stop, ramp = times
            time, current = waves["time"], waves[self.current]
            if time[-1] < stop * (1 - 1e-6):
                raise MeasurementError(f"transient stopped at {time[-1]:.4g} s of {stop:.4g} s")
            enabled = float(current[0])

            # the pin sources current when it drives high into the pull-down, and sinks it when driven low
            if not (enabled > 0 if driven else enabled < 0):
                raise MeasurementError(f"{self.spec['pin']} carries {enabled * 1e6:.4g} uA before the edge, so it is "
                                       f"not driven {'high' if driven else 'low'} into the {PULL:g} Ohm load")
            share = current / enabled
            if abs(share[-1]) <= tasks.REACH:
                above = np.nonzero(np.abs(share) > tasks.REACH)[0]
                reached = time[above[-1] + 1] - start - ramp if len(above) else 0.0
                self.remember(label, point, max(0.2e-9, 2 * min(max(reached, 0.0), window)))
                return waves, times
            if extensions == tasks.EXTENSIONS:
                raise MeasurementError(f"the current of {self.spec['pin']} did not fall within {tasks.REACH:.0%} of "
                                       f"its enabled value after {tasks.EXTENSIONS} extensions, window {window:.4g} s "
                                       f"after the {'rising' if self.rising else 'falling'} input, driven "
                                       f"{'high' if driven else 'low'}")
            extensions, window = extensions + 1, window * 4


def disable_points(spec, counts=None):
    runner = Disable(spec)

    def measure(point, edges):
        delay = spec["thresholds"][0]
        found = {}
        for (waves, (start, stop, ramp)), name in zip(edges, OUTPUT):
            time, current = waves["time"], waves[runner.current]
            at, low, high = released(time, current / current[0], start, stop)
            found[f"cell_{name}"] = at - (start + (delay if runner.rising else 1 - delay) * ramp)
            found[f"{name}_transition"] = low - high
        return found

    return tasks._each_point(spec, "disable", [], measure, counts, runner)


def off_capacitance(spec, counts=None):
    """Capacitance of a three-state output with its driver off, driven by a ramp as an input pin is."""
    for point in spec["points"]:
        if point["after"] != [None, None]:
            raise MeasurementError(f"{spec['deck']['name']}: the output must be disabled at {point['state']}")
    return tasks.capacitance(spec, counts)
