import json

from ..spice.engine import Deck, engine
from .measure import MeasurementError, charge, edge, settle_time, settled

RULES = "two-edge v2: lead 10 ps, settle 0.1% of vdd, max step min(5 ps, ramp/50), 3 extensions by 4x"
SETTLE = 0.001
LEAD = 10e-12
EXTENSIONS = 3


def _deck(spec):
    return Deck(spec["deck"]["name"], spec["deck"]["text"], spec["deck"]["files"])


def _source(pin):
    return "v" + pin.lower()


def _constant(value):
    return f"[ 0 {value:.9g} 1 {value:.9g} ]"


class TwoEdges:
    """An input pulse on one pin, rising then falling, with the other inputs held, into a capacitive load."""

    def __init__(self, spec):
        self.spec = spec
        self.deck = _deck(spec)
        self.vdd = spec["vdd"]
        self.thresholds = spec["thresholds"]
        self.window = spec.get("window", 0.5e-9)

    def ramp(self, slew):
        lower, upper = self.thresholds[1], self.thresholds[2]
        return slew * self.spec.get("derate", 1.0) / (upper - lower)

    def commands(self, point, window):
        ramp = self.ramp(point["slew"])
        start, second = LEAD, LEAD + ramp + window
        stop = second + ramp + window
        step = min(5e-12, ramp / 50)
        vdd, related = self.vdd, self.spec["related"]
        pulse = f"[ 0 0 {start:.9g} 0 {start + ramp:.9g} {vdd:.9g} {second:.9g} {vdd:.9g} {second + ramp:.9g} 0 ]"
        lines = [f"alter @{_source(related)}[pwl] = {pulse}"]
        for pin in self.spec["inputs"]:
            if pin != related:
                lines.append(f"alter @{_source(pin)}[pwl] = {_constant(vdd * point['state'][pin])}")
        for pin in self.spec["outputs"]:
            lines.append(f"alter cload_{pin.lower()} = {point['load']:.9g}")
        lines.append(f"tran {step:.6g} {stop:.9g} 0 {step:.6g}")
        return lines, (start, second, stop, ramp)

    def simulate(self, point, extra=()):
        window = self.window
        for attempt in range(EXTENSIONS + 1):
            lines, times = self.commands(point, window)
            engine().use(self.deck)
            output = f"v({self.spec['pin']})"
            waves = engine().run(lines, ["time", output, *extra])
            start, second, stop, ramp = times
            out = waves[output]
            targets = tuple(self.vdd * level for level in point["after"])
            time = waves["time"]
            if time[-1] < stop * (1 - 1e-6):
                raise MeasurementError(f"transient stopped at {time[-1]:.4g} s of {stop:.4g} s")
            if (settled(time, out, second, targets[0], self.vdd, SETTLE)
                    and settled(time, out, stop, targets[1], self.vdd, SETTLE)):
                tail = max(settle_time(time, out, start + ramp, second, targets[0], self.vdd, SETTLE),
                           settle_time(time, out, second + ramp, stop, targets[1], self.vdd, SETTLE))
                self.window = max(0.2e-9, 2 * min(tail, window))
                return waves, times
            window *= 4
        raise MeasurementError(f"output {self.spec['pin']} did not settle within 0.1% of the rail after "
                               f"{EXTENSIONS} extensions, window {window / 4:.4g} s, at slew {point['slew']:.4g} s, "
                               f"load {point['load']:.4g} F")

    def key(self, point, kind):
        semantic = json.dumps({"kind": kind, "rules": RULES, "related": self.spec["related"], "pin": self.spec["pin"],
                               "sense": self.spec["sense"], "thresholds": self.thresholds, "vdd": self.vdd,
                               "point": point}, sort_keys=True)
        return engine().point_key(self.deck, semantic)


def _where(spec, point):
    return (f"{spec['deck']['name']} at slew {point['slew'] * 1e12:.4g} ps, load {point['load'] * 1e15:.4g} fF, "
            f"side {point['state']}")


def _each_point(spec, kind, extra, measure, counts=None):
    """Measured values of every point of the spec, from the cache or from a fresh run that is then cached."""
    runner, cache = TwoEdges(spec), engine().cache
    results = []
    for point in spec["points"]:
        key = runner.key(point, kind)
        found = cache.get(key)
        if found is None:
            try:
                waves, times = runner.simulate(point, extra)
                found = measure(waves, *times)
            except MeasurementError as error:
                raise MeasurementError(f"{_where(spec, point)}: {error}") from None
            cache.put(key, found)
            if counts is not None:
                counts["simulated"] += 1
        elif counts is not None:
            counts["cached"] += 1
        results.append(found)
    return results


def counted(task, spec):
    """task's values with the number of points simulated and served from the cache, for progress lines."""
    counts = {"simulated": 0, "cached": 0}
    return {"values": task(spec, counts), **counts}


def arc_points(spec, counts=None):
    return _each_point(spec, "timing", [], lambda waves, *times: _timing(spec, waves, *times), counts)


def _timing(spec, waves, start, second, stop, ramp):
    time, out, vdd = waves["time"], waves[f"v({spec['pin']})"], spec["vdd"]
    delay, lower, upper = spec["thresholds"]
    first_rising = spec["sense"] == "positive_unate"
    found = {}
    for begin, end, rising_input, rising_output in ((start, second, True, first_rising),
                                                   (second, stop, False, not first_rising)):
        reference = begin + (delay if rising_input else 1 - delay) * ramp
        at, slew = edge(time, out, begin, end, rising_output, vdd, (delay, lower, upper))
        name = "rise" if rising_output else "fall"
        found[f"cell_{name}"] = at - reference
        found[f"{name}_transition"] = slew / spec.get("derate", 1.0)
    return found


def capacitance(spec, counts=None):
    """Load that the pin puts on its driver, per input edge, for every side state.

    The charge is integrated from the start of the ramp to its delay threshold and divided by the swing to that
    threshold. A driver's delay ends there, so Miller charge drawn later does not slow it."""
    current = f"{_source(spec['related'])}#branch"
    delay = spec["thresholds"][0]

    def measure(waves, start, second, stop, ramp):
        time, drawn, vdd = waves["time"], waves[current], spec["vdd"]
        return {"rise": -charge(time, drawn, start, start + delay * ramp) / (delay * vdd),
                "fall": charge(time, drawn, second, second + (1 - delay) * ramp) / ((1 - delay) * vdd)}

    return _each_point(spec, "capacitance", [current], measure, counts)


def operating_points(spec):
    """Node voltages at the DC operating point for each input vector."""
    deck = _deck(spec)
    machine = engine()
    machine.use(deck)
    results = []
    for vector in spec["vectors"]:
        lines = [f"alter {_source(pin)} = {spec['vdd'] * level:.9g}" for pin, level in vector.items()] + ["op"]
        waves = machine.run(lines, spec["nets"])
        results.append({net: float(values[0]) for net, values in waves.items()})
    return results
