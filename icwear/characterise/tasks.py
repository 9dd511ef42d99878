import json
import math
import time

import numpy as np

from ..spice.engine import Deck, engine
from ..spice.ngspice import SimulationError
from .measure import MeasurementError, charge, edge, settle_time, settled

RULES = ("one edge a run from its DC operating point, v8: lead 10 ps, the run stopped where the output comes within 2%"
         " of its rail unless the edge leaves it disabled, max step min(40 ps, output edge/25, max(10 ps, input "
         "ramp/50)), the input ramp standing in for the output edge until it is known, min(5 ps, input ramp/50) for a "
         "run that follows no output edge, the input charge run to the end of the input ramp, window and output edge "
         "from the nearest point run or cached, one at or below the slew and within 3x below the load first, the "
         "window 4x that point's, 4 extensions by 4x with the output edge raised to window/8, one retry at a 4x finer "
         "step")
REACH = 0.02
LEAD = 10e-12
EXTENSIONS = 4
RETRY_FINER = 4
MAX_STEP = 40e-12
FAST_STEP = 10e-12
EDGE_SHARE = 25
STILL_STEP = 5e-12
SPARE = 4
WATCH = 0.5
NEAR = 3.0

# transients run in this process, for the cost lines of the report
TRANSIENTS = [0]


def _deck(spec):
    return Deck(spec["deck"]["name"], spec["deck"]["text"], spec["deck"]["files"])


def _source(pin):
    return "v" + pin.lower()


def _constant(value):
    return f"[ 0 {value:.9g} 1 {value:.9g} ]"


class TwoEdges:
    """Both input edges of one pin, each in a transient of its own that starts from the DC operating point, with the
    other inputs held and the outputs into capacitive loads.

    Each edge starts from DC, so no run waits for the output to settle before the next edge, and a slow output
    needs only to pass its far slew threshold."""

    def __init__(self, spec, follow_output=False):
        self.spec = spec
        self.deck = _deck(spec)
        self.vdd = spec["vdd"]
        self.thresholds = spec["thresholds"]
        self.settled = {}
        self.follow_output = follow_output
        self.stopped = False
        self.lead = LEAD

    def recall(self, label, point):
        """(window, output edge) of the nearest point run before on this edge, by load and then by slew.

        A point at or below this one's slew and no more than NEAR times below its load is taken where there is one,
        because its output edge is no slower, so the step that it sets is not too coarse. A point far below in load
        would leave a heavy load a step far too fine."""
        done = self.settled.get(label, [])
        if not done:
            return self.spec.get("window", 0.5e-9), 0.0

        def apart(first, second):
            return abs(math.log(max(first, 1e-18) / max(second, 1e-18)))

        def distance(entry):
            return apart(entry[1], point["load"]), apart(entry[0], point["slew"])

        below = [entry for entry in done if entry[0] <= point["slew"] * (1 + 1e-9)
                 and point["load"] / NEAR * (1 - 1e-9) <= entry[1] <= point["load"] * (1 + 1e-9)]
        return min(below or done, key=distance)[2:]

    def remember(self, label, point, window, output_ramp=0.0):
        self.settled.setdefault(label, []).append((point["slew"], point["load"], window, output_ramp))

    def seed(self, point, values):
        """A cached point as a neighbour: its output edge from its transition, and a window of twice its delay and
        edge, which is longer than it needed."""
        if point["after"][0] == point["after"][1] or None in point["after"]:
            return
        for rising, level in zip((True, False), point["after"]):
            name = "rise" if level else "fall"
            output_ramp = self.ramp(values[f"{name}_transition"])
            window = max(0.2e-9, 2 * (values[f"cell_{name}"] + output_ramp))
            self.remember(rising, point, window, output_ramp if self.follow_output else 0.0)

    def ramp(self, slew):
        lower, upper = self.thresholds[1], self.thresholds[2]
        return slew * self.spec.get("derate", 1.0) / (upper - lower)

    def step(self, ramp, output_ramp):
        """The largest step: a twenty-fifth of the output edge, and of the input ramp until the output edge is
        known, at most 40 ps, and at most 10 ps where the input ramp is shorter than 500 ps. A run that follows no
        output edge (a three-state disable) keeps min(5 ps, input ramp/50).

        This value alone sets the time points of these decks: trtol=1 and newtrunc left them unchanged on the
        7x7 grid of sg13g2_mux4_1 S0 to X, so ngspice's truncation error does not refine an output edge. The input is straight between the corners of its
        ramp, where ngspice breaks on its own, so only the output needs the fine step. A fast input into a heavy
        load leaves a slow output edge, and a slow input into a light load on a cell of two stages a fast one. A
        disable at 20 ps moved its transition by 1.7% (1.263 ns into 137 fF), because the sensed current has no
        edge to set the step."""
        if not self.follow_output:
            return min(STILL_STEP, ramp / 50)
        basis = output_ramp if output_ramp > 0 else ramp
        return min(MAX_STEP, max(FAST_STEP, ramp / 50), basis / EDGE_SHARE)

    def commands(self, point, rising, window, finer=1, output_ramp=0.0):
        ramp = self.ramp(point["slew"])
        start = self.lead
        stop = start + ramp + window
        step = self.step(ramp, output_ramp) / finer
        vdd = self.vdd
        lines = self.drive(point, rising, start, ramp)
        for pin in self.spec["outputs"]:
            lines.append(f"alter cload_{pin.lower()} = {point['load']:.9g}")
        for source, level in point.get("levels", {}).items():
            lines.append(f"alter {source} = {vdd * level:.9g}")
        if self.stops(point):
            target = point["after"][0 if rising else 1]
            band = vdd * (1 - REACH) if target else vdd * REACH
            lines.append(f"stop when v({self.spec['pin'].lower()}) {'>' if target else '<'} {band:.9g}")
        lines.append(f"tran {step:.6g} {stop:.9g} 0 {step:.6g}")
        return lines, (start, stop, ramp)

    def drive(self, point, rising, start, ramp):
        """The input sources of one edge: the related pin's ramp from start, every other input held at its level."""
        vdd, related = self.vdd, self.spec["related"]
        low, high = (0.0, vdd) if rising else (vdd, 0.0)
        pulse = f"[ 0 {low:.9g} {start:.9g} {low:.9g} {start + ramp:.9g} {high:.9g} ]"
        lines = [f"alter @{_source(related)}[pwl] = {pulse}"]
        for pin in self.spec["inputs"]:
            if pin != related:
                lines.append(f"alter @{_source(pin)}[pwl] = {_constant(vdd * point['state'][pin])}")
        return lines

    def stops(self, point):
        """Whether the runs of the point stop where the output reaches its band: only where it follows an output edge
        that switches between rails, because an output that starts in its band would stop the run at once."""
        after = point.get("after") or [None, None]
        return self.follow_output and None not in after and after[0] != after[1]

    def simulate(self, point, extra=()):
        """[(waves, (start, stop, ramp)) of the rising input, the same of the falling input]."""
        return [self.edge(point, rising, extra) for rising in (True, False)]

    def edge(self, point, rising, extra, label=None):
        """One edge; label keys the window and the output edge carried to the next point (the input edge unless
        given). An output that the edge leaves disabled (after None) is not waited for."""
        label = rising if label is None else label
        window, guess = self.recall(label, point)
        window *= SPARE if self.follow_output else 1
        extensions = reruns = 0
        output = f"v({self.spec['pin']})"
        level = point["after"][0 if rising else 1]
        target = None if level is None else self.vdd * level
        while True:
            waves = self.transient(point, rising, window, ["time", output, *extra], guess)
            stopped = self.stopped
            self.sent, times = self.commands(point, rising, window, output_ramp=guess)
            start, stop, ramp = times
            time, out = waves["time"], waves[output]
            if not stopped and time[-1] < stop * (1 - 1e-6):
                raise MeasurementError(f"transient stopped at {time[-1]:.4g} s of {stop:.4g} s")
            if time[-1] <= start:
                raise MeasurementError(f"output {self.spec['pin']} was in its final band before the input moved")
            if target is None:
                return waves, times
            if point.get("watch") and stopped:
                left(time, out, start, target, self.vdd, REACH)
            if settled(time, out, time[-1], target, self.vdd, REACH):
                measured = self.measured_ramp(out, time, times, point, rising)

                # a guess that set too coarse a step is run once more at the step that the output asks for
                if reruns < 1 and self.step(ramp, guess) > self.step(ramp, measured) * (1 + 1e-9):
                    guess, reruns = measured, reruns + 1
                    continue
                reached = settle_time(time, out, start + ramp, time[-1], target, self.vdd, REACH)
                self.remember(label, point, max(0.2e-9, 2 * min(reached, window)), measured)
                return waves, times
            if extensions == EXTENSIONS:
                raise MeasurementError(f"output {self.spec['pin']} did not come within {REACH:.0%} of its rail after "
                                       f"{EXTENSIONS} extensions, window {window:.4g} s after the "
                                       f"{'rising' if rising else 'falling'} input, at slew {point['slew']:.4g} s, "
                                       f"load {point['load']:.4g} F")
            # a longer window means a slower output than guessed, so the step may grow with it
            extensions, window = extensions + 1, window * 4
            guess = max(guess, window / 8) if self.follow_output else guess

    def measured_ramp(self, out, time, times, point, rising):
        """The 0 to 100% time of the output edge, from its slew; 0 where the output does not switch."""
        if not self.follow_output or point["after"][0] == point["after"][1] or None in point["after"]:
            return 0.0
        start, stop, ramp = times
        _, slew = edge(time, out, start, stop, bool(point["after"][0 if rising else 1]), self.vdd, self.thresholds)
        return slew / (self.thresholds[2] - self.thresholds[1])

    def transient(self, point, rising, window, vectors, output_ramp=0.0):
        """One transient of the edge; a step too small for ngspice is tried once more with a step four times
        finer, because a long flat stretch can leave the integration with no step that it accepts."""
        for finer in (1, RETRY_FINER):
            lines, _ = self.commands(point, rising, window, finer, output_ramp)
            engine().use(self.deck)
            TRANSIENTS[0] += 1
            then = self.watch if point.get("watch") and self.stops(point) else None
            try:
                waves = engine().run(lines, vectors, then)
                self.stopped = engine().stopped
                return waves
            except SimulationError as error:
                if "timestep too small" not in str(error).lower() or finer != 1:
                    raise SimulationError(f"{error} (window {window:.4g} s, step divided by {finer})") from None

    def watch(self, waves, stopped):
        """The run taken on past the band for WATCH times its length from the input's start, so that an output that
        leaves the band again is seen."""
        if not stopped:
            return None
        reached = waves["time"][-1]
        return ["delete all", f"stop when time > {reached + WATCH * (reached - self.lead):.9g}", "resume"]

    def key(self, point, kind):
        semantic = json.dumps({"kind": kind, "rules": RULES, "related": self.spec["related"], "pin": self.spec["pin"],
                               "sense": self.spec["sense"], "thresholds": self.thresholds, "vdd": self.vdd,
                               "point": point}, sort_keys=True)
        return engine().point_key(self.deck, semantic)


def left(time, out, start, target, vdd, share):
    """Fails where the output leaves the band about target after it first entered it."""
    inside = np.abs(out - target) <= share * vdd
    entered = np.nonzero(inside & (time > start))[0]
    if len(entered) and not inside[entered[0]:].all():
        gone = time[entered[0] + np.nonzero(~inside[entered[0]:])[0][0]]
        raise MeasurementError(f"output entered its final band at {time[entered[0]]:.4g} s and left it at "
                               f"{gone:.4g} s")


def _where(spec, point):
    return (f"{spec['deck']['name']} at slew {point['slew'] * 1e12:.4g} ps, load {point['load'] * 1e15:.4g} fF, "
            f"side {point['state']}")


def _each_point(spec, kind, extra, measure, counts=None, runner=None):
    """Measured values of every point of the spec, from the cache or from a fresh run that is then cached."""
    runner = runner or TwoEdges(spec, follow_output=kind == "timing")
    cache = engine().cache
    results = []
    for point in spec["points"]:
        key = runner.key(point, kind)
        found = cache.get(key)
        if found is None:
            try:
                found = measure(point, runner.simulate(point, extra))
            except MeasurementError as error:
                raise MeasurementError(f"{_where(spec, point)}: {error}") from None
            except SimulationError as error:
                raise SimulationError(f"{_where(spec, point)}: {error}") from None
            cache.put(key, found)
            if counts is not None:
                counts["simulated"] += 1
        else:
            if kind == "timing":
                runner.seed(point, found)
            if counts is not None:
                counts["cached"] += 1
        results.append(found)
    return results


def counted(task, spec):
    """task's values with the number of points simulated and served from the cache, of transients run and the CPU
    time of this process, for progress lines and the cost table."""
    counts = {"simulated": 0, "cached": 0}
    before, began = TRANSIENTS[0], time.process_time()
    values = task(spec, counts)
    return {"values": values, **counts, "transients": TRANSIENTS[0] - before, "cpu": time.process_time() - began}


def arc_points(spec, counts=None):
    return _each_point(spec, "timing", [], lambda point, edges: _timing(spec, point, edges), counts)


def _timing(spec, point, edges):
    vdd = spec["vdd"]
    delay, lower, upper = spec["thresholds"]
    found = {}
    for (waves, (start, stop, ramp)), rising_input, level in zip(edges, (True, False), point["after"]):
        time, out = waves["time"], waves[f"v({spec['pin']})"]
        reference = start + (delay if rising_input else 1 - delay) * ramp
        at, slew = edge(time, out, start, stop, bool(level), vdd, (delay, lower, upper))
        name = "rise" if level else "fall"
        found[f"cell_{name}"] = at - reference
        found[f"{name}_transition"] = slew / spec.get("derate", 1.0)
    return found


class Ramp(TwoEdges):
    """Each input edge run to the end of its ramp and no further, for the input charge, which is integrated only up to
    the delay threshold of the input."""

    def edge(self, point, rising, extra, label=None):
        waves = self.transient(point, rising, 0.0, ["time", *extra])
        self.sent, times = self.commands(point, rising, 0.0)
        if waves["time"][-1] < times[1] * (1 - 1e-6):
            raise MeasurementError(f"transient stopped at {waves['time'][-1]:.4g} s of {times[1]:.4g} s")
        return waves, times


def capacitance(spec, counts=None):
    """Load that the pin puts on its driver, per input edge, for every side state.

    The charge is integrated from the start of the ramp to its delay threshold and divided by the swing to that
    threshold. A driver's delay ends there, so Miller charge drawn later does not slow it."""
    current = f"{_source(spec['related'])}#branch"
    delay = spec["thresholds"][0]

    def measure(point, edges):
        (rise, (start, _, ramp)), (fall, _) = edges
        vdd = spec["vdd"]
        return {"rise": -charge(rise["time"], rise[current], start, start + delay * ramp) / (delay * vdd),
                "fall": charge(fall["time"], fall[current], start, start + (1 - delay) * ramp) / ((1 - delay) * vdd)}

    return _each_point(spec, "capacitance", [current], measure, counts, Ramp(spec))


def operating_points(spec):
    """Node voltages at the DC operating point for each input vector."""
    deck = _deck(spec)
    machine = engine()
    machine.use(deck)
    results = []
    keeps = spec.get("keeps") or [{}] * len(spec["vectors"])
    for vector, keep in zip(spec["vectors"], keeps, strict=True):
        lines = [f"alter {_source(pin)} = {spec['vdd'] * level:.9g}" for pin, level in vector.items()]
        lines += [f"alter vkeep_{pin.lower()} = {spec['vdd'] * level:.9g}" for pin, level in keep.items()] + ["op"]
        waves = machine.run(lines, spec["nets"])
        results.append({net: float(values[0]) for net, values in waves.items()})
    return results
