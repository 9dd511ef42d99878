import csv
import io
import json
import math
import re
import time
from dataclasses import dataclass
from functools import cache
from pathlib import Path

import numpy as np

from . import kit, netlist
from .characterise.flow import model_files
from .decks import render
from .fit import NOISE, RESOLUTION, FitError, fit_power_law, lognormal, n_error, power_law, quantiles
from .profile import LABELS
from .spice.cache import digest
from .spice.engine import Deck, engine, local
from .spice.ngspice import SimulationError

# stress times of the NBTI array paper, section 4.2
STRESS_TIMES = (0.0, 1.0, 2.0, 5.0, 10.0, 20.0, 50.0, 100.0, 200.0, 500.0,
                1e3, 2e3, 5e3, 10e3, 12e3, 18e3, 20e3)
ALLOWANCE_FLOOR = 2e-3
ALLOWANCE_SHARE = 0.05
CURRENT_PER_SQUARE = 0.1e-6
PROCESS = "tt"
TEMPERATURE = 25.0
# op converges to reltol of the node voltage, and 1e-4 would be 40 uV on a 0.4 V reading
OPTIONS = "reltol=1e-6 vntol=1e-9 abstol=1e-15"
MIN_SAMPLES = 3

# synthetic series: shifts at the last stress time, drawn in this order from one seed
PAST_LIMIT_SHIFT = 20e-3
JUDGED_SHIFTS = (30e-3, 50e-3)
SYNTHETIC_SHIFTS = (PAST_LIMIT_SHIFT, *JUDGED_SHIFTS)
SYNTHETIC_SERIES = 100
SYNTHETIC_SEED = 1
SYNTHETIC_VTH0 = 0.4

# the mechanism that ages each device type, and the sign that turns its source voltage into a positive Vth: the
# current is forced into the source of a PMOS, which then sits above ground, and drawn out of the source of an
# NMOS, which sits below it
MECHANISMS = {netlist.PMOS: "nbti", netlist.NMOS: "pbti", netlist.HV_PMOS: "nbti_hv", netlist.HV_NMOS: "pbti_hv"}
POLARITY = {netlist.PMOS: 1.0, netlist.NMOS: -1.0, netlist.HV_PMOS: 1.0, netlist.HV_NMOS: -1.0}
# the profile table of each mechanism
TABLES = {"nbti": "model", "pbti": "pbti", "nbti_hv": "nbti_hv", "pbti_hv": "pbti_hv"}

# the kit's minimum gate length of each device, by its layout rules Gat.a1 to Gat.a4
MIN_LENGTH = {netlist.PMOS: 130e-9, netlist.NMOS: 130e-9, netlist.HV_PMOS: 400e-9, netlist.HV_NMOS: 450e-9}

# every size is read with the drain on the gate, as the paper does, and on a second copy with the drain held this
# far from the source towards conduction
READINGS = ("paper", "fixed_drain")
FIXED_DRAIN = 0.05
# instance and source node of each reading
NODES = {"paper": ("xdut", "s"), "fixed_drain": ("xfixed", "sfixed")}
# The fixed-drain copy has no DC path to ground but through its channel, so an operating point that starts below
# threshold can converge far outside the device's range. Its source therefore starts from the gate above every
# reading of the class, where Newton reaches the forced current from above.
FIXED_START = {"lv": 0.8, "hv": 1.5}

# the paper's reading of an NMOS gives part of the planted shift back to drain-induced barrier lowering, because
# its drain-source voltage grows with the shift, so the NMOS row judges the fixed drain
JUDGED = {netlist.PMOS: "paper", netlist.NMOS: "fixed_drain", netlist.HV_PMOS: "paper", netlist.HV_NMOS: "fixed_drain"}

SIZE = re.compile(r"(\d+(?:\.\d+)?)([nu])/(\d+(?:\.\d+)?)([nu])")
SCALE = {"n": 1e-9, "u": 1e-6}


class VthError(Exception):
    def __init__(self, problems):
        self.problems = [problems] if isinstance(problems, str) else list(problems)
        super().__init__("\n".join(self.problems))


@dataclass(frozen=True)
class Size:
    width: float
    length: float

    @property
    def name(self):
        return f"{self.width * 1e9:g}n/{self.length * 1e9:g}n"

    @property
    def label(self):
        return self.name.replace("/", "_")

    @property
    def current(self):
        return CURRENT_PER_SQUARE * self.width / self.length

    @property
    def area_um2(self):
        return self.width * self.length * 1e12


def parse_sizes(text):
    sizes, problems = [], []
    for item in text.split(","):
        item = item.strip()
        match = SIZE.fullmatch(item)
        if not match:
            problems.append(f"size {item!r}: must be W/L with a unit n or u on each, such as 620n/180n")
            continue
        width = float(match[1]) * SCALE[match[2]]
        length = float(match[3]) * SCALE[match[4]]
        if width <= 0 or length <= 0:
            problems.append(f"size {item!r}: W and L must be above 0")
            continue
        size = Size(round(width, 15), round(length, 15))
        if size in sizes:
            problems.append(f"size {item!r}: given twice")
            continue
        sizes.append(size)
    return sizes, problems


@cache
def kit_devices():
    """Names of every device subcircuit in the kit's ngspice model files."""
    names = set()
    for path in kit.models().glob("*.lib"):
        names.update(re.findall(r"^\s*\.subckt\s+(\S+)", path.read_text(errors="replace"), re.I | re.M))
    return frozenset(names)


def check_device(device):
    try:
        devices = kit_devices()
    except kit.KitError as error:
        raise VthError(str(error)) from None
    if device not in devices:
        return [f"device {device}: not a device of the kit {kit.KIT}"]
    if device not in MECHANISMS:
        names = list(MECHANISMS)
        return [f"device {device}: the aged netlist plants its shift on {', '.join(names[:-1])} and {names[-1]} alone"]
    return []


def length_problems(device, sizes):
    if device not in MIN_LENGTH:
        return []
    least = MIN_LENGTH[device]
    return [f"size {size.name}: L is below {least * 1e9:g}n, the kit's minimum for {device}"
            for size in sizes if size.length < least - 1e-15]


def mechanism(profile, device):
    """The shift law of the profile that ages device: NBTI for a PMOS, PBTI for an NMOS, each of its own class."""
    name = MECHANISMS[device]
    found = getattr(profile, name)
    if found is None:
        raise VthError(f"profile {profile.path}: has no [{TABLES[name]}] table, and {device} is aged by "
                       f"{LABELS[name]}")
    return found


def force(device, node):
    """The nodes of the current source on a device's source node, from ground into a PMOS and out of an NMOS."""
    return f"0 {node}" if POLARITY[device] > 0 else f"{node} 0"


def check(device, sizes_text, samples, seed):
    """The sizes, or every problem that would stop the study, found before any simulation."""
    problems = check_device(device)
    sizes, size_problems = parse_sizes(sizes_text)
    problems += size_problems + length_problems(device, sizes)
    if samples < MIN_SAMPLES:
        problems.append(f"--samples {samples}: the lognormal fit of n needs at least {MIN_SAMPLES}")
    if seed < 0:
        problems.append(f"--seed {seed}: must be 0 or above")
    if problems:
        raise VthError(problems)
    return sizes


def allowance(planted):
    return np.maximum(ALLOWANCE_FLOOR, ALLOWANCE_SHARE * np.abs(planted))


def error_ratio(measured, planted):
    return np.abs(measured - planted) / allowance(planted)


def shift_error_ratio(results):
    """The largest error ratio over the sizes, and the size that has it."""
    if not results:
        raise VthError("no size was measured")
    if len({result.reading for result in results}) > 1:
        raise VthError("the error ratio is taken over the sizes of one reading")
    worst = max(results, key=lambda result: result.ratio)
    return worst.ratio, worst.size.name


def dut(device, size, folder):
    """The one-device subcircuit of a size, written fresh and read back as the netlist writer sees it."""
    cell = f"vth_dut_{size.label}"
    path = Path(folder) / f"{cell}.sp"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(f".subckt {cell} D G S\n"
                    f"XM1 D G S S {device} w={size.width * 1e9:g}n l={size.length * 1e9:g}n ng=1 m=1\n"
                    ".ends\n")
    return netlist.read(cell, path)


def planted(subcircuit, shift):
    """The gate source (Vnbti or Vpbti) and its value exactly as the aged netlist writer places the shift."""
    device, = subcircuit.devices
    prefix, _ = netlist.GATE_SOURCES[device.model]
    text = netlist.aged(subcircuit, {device.name: shift}, {device.name: 1.0})
    words = next(line.split() for line in text.splitlines() if line.startswith(f"{prefix}_"))
    return words[0], float(words[4])


def model_lines(device, section):
    return [f".lib {kit.models()}/cornerMOS{netlist.device_class(device)}.lib {section}"]


def deck(device, size, subcircuit):
    device_name = subcircuit.devices[0].name
    device_class = netlist.device_class(device)
    text = render("vth_cc.sp.j2", title=f"vth_cc {device} {size.name}",
                  models=model_lines(device, f"mos_{PROCESS}"),
                  subcircuit=netlist.aged(subcircuit, {device_name: 0.0}, {device_name: 1.0}),
                  temp=f"{TEMPERATURE:g}", options=OPTIONS, cell=subcircuit.name, current=f"{size.current:.9g}",
                  force=force(device, "S"), fixed_force=force(device, "Sfixed"),
                  drain=f"{-POLARITY[device] * FIXED_DRAIN:g}",
                  start=f"{POLARITY[device] * FIXED_START[device_class]:g}")
    return Deck(f"vth_cc_{size.label}", text, model_files(device_class))


def measure(deck, subcircuit, points):
    """Vth at the operating point for each (label, shift), one column per reading, every shift set by alter of one
    deck: the source voltage of a PMOS and minus that of an NMOS."""
    polarity = POLARITY[subcircuit.devices[0].model]
    instances, vectors = zip(*(NODES[reading] for reading in READINGS))
    commands = []
    for _, shift in points:
        source, value = planted(subcircuit, shift)
        commands.append([*(f"alter @v.{instance}.{source.lower()}[dc] = {value:.12g}" for instance in instances),
                         "op"])

    machine = engine()
    key = machine.point_key(deck, json.dumps({"commands": commands, "vectors": vectors,
                                              "code": digest(Path(__file__).read_bytes())}))
    found = machine.cache.get(key)
    if found is not None:
        return polarity * np.array(found), False

    machine.use(deck)
    readings = []
    for (label, _), lines in zip(points, commands):
        try:
            solved = machine.run(lines, list(vectors))
        except SimulationError as error:
            raise SimulationError(f"{error} (point {label})") from None
        values = [float(solved[vector][0]) for vector in vectors]
        for vector, value in zip(vectors, values):
            if not math.isfinite(value):
                raise SimulationError(f"deck {deck.name}: the voltage of {vector} is {value} at {label}")
        readings.append(values)
    machine.cache.put(key, readings)
    return polarity * np.array(readings), True


@dataclass
class SizeResult:
    size: Size
    reading: str
    exponents: np.ndarray
    fresh: float
    aged: float
    eol_planted: float
    readings: np.ndarray
    planted: np.ndarray
    fits: list
    mu: float
    sigma: float
    quantiles: object
    simulated: bool

    @property
    def measured(self):
        return self.readings - self.readings[:, :1]

    @property
    def ratios(self):
        return error_ratio(self.measured, self.planted)

    @property
    def eol_ratio(self):
        return float(error_ratio(self.aged - self.fresh, self.eol_planted))

    @property
    def ratio(self):
        return max(float(self.ratios.max()), self.eol_ratio)

    @property
    def n_deviation(self):
        """Largest abs(fitted n - drawn n) over the samples."""
        return float(np.max(np.abs(np.array([fit.n for fit in self.fits]) - self.exponents)))


def study_size(device, size, index, profile, samples, seed, folder):
    """The results of one size, by reading."""
    law = mechanism(profile, device)
    subcircuit = dut(device, size, folder)
    spice = deck(device, size, subcircuit)

    # n of each sample from the profile's lognormal, one stream per size
    exponents = np.random.default_rng([seed, index]).lognormal(law.n_mu, law.n_sigma, samples)
    times = np.array(STRESS_TIMES)
    planted_shifts = law.k * np.power(times[None, :], exponents[:, None])
    eol_planted = law.shift(1.0)

    points = [("fresh", 0.0)]
    points += [(f"sample {sample} at {time:g} s", shift)
               for sample in range(samples) for time, shift in zip(times, planted_shifts[sample])]
    points.append(("end of life", eol_planted))
    columns, simulated = measure(spice, subcircuit, points)

    results = {}
    for reading, readings in zip(READINGS, columns.T):
        name = f"{size.name} {reading}"
        series = readings[1:-1].reshape(samples, len(times))
        fits = [fit_power_law(times, series[sample], name=f"{name} sample {sample}") for sample in range(samples)]
        fitted = np.array([fit.n for fit in fits])
        mu, sigma = lognormal(fitted, name=f"fitted n of {name}")
        results[reading] = SizeResult(size, reading, exponents, readings[0], readings[-1], eol_planted, series,
                                      planted_shifts, fits, mu, sigma, quantiles(fitted, mu, sigma), simulated)
    return results


def reading_ratio(paper, fixed):
    """Fixed-drain over paper's shift at the last stress time, mean over the samples."""
    if paper.size != fixed.size or (paper.reading, fixed.reading) != READINGS:
        raise VthError(f"the ratio takes the paper's and the fixed-drain reading of one size, not {paper.reading} "
                       f"of {paper.size.name} and {fixed.reading} of {fixed.size.name}")
    last_paper = paper.measured[:, -1]
    last_fixed = fixed.measured[:, -1]
    if last_paper.size == 0 or last_paper.shape != last_fixed.shape:
        raise VthError(f"{paper.size.name}: the readings hold {last_paper.size} and {last_fixed.size} samples")
    if not (np.all(np.isfinite(last_paper)) and np.all(np.isfinite(last_fixed))) or np.any(last_paper == 0):
        raise VthError(f"{paper.size.name}: a shift at {STRESS_TIMES[-1]:g} s is 0 or not finite")
    return float(np.mean(last_fixed / last_paper))


@dataclass(frozen=True)
class SyntheticSet:
    shift: float
    n: float
    three_sigma: float
    fits: tuple

    @property
    def errors(self):
        return np.abs(np.array([fit.n for fit in self.fits]) - self.n)

    @property
    def unresolved(self):
        return sum(not fit.resolved for fit in self.fits)

    @property
    def judged(self):
        return any(math.isclose(self.shift, shift) for shift in JUDGED_SHIFTS)


def synthetic(n, shifts=SYNTHETIC_SHIFTS, series=SYNTHETIC_SERIES, seed=SYNTHETIC_SEED, noise=NOISE):
    """Noisy power-law series of known n, noise on every reading including the fresh one."""
    times = np.array(STRESS_TIMES)
    generator = np.random.default_rng(seed)
    sets = []
    for shift in shifts:
        k = shift / times[-1] ** n
        clean = power_law(times, SYNTHETIC_VTH0, k, n)
        fits = tuple(fit_power_law(times, clean + generator.normal(0.0, noise, len(times)), noise,
                                   name=f"synthetic {shift * 1e3:g} mV series {index}")
                     for index in range(series))
        sets.append(SyntheticSet(shift, n, 3 * n_error(times, k, n, noise), fits))
    return sets


def n_fit_error(sets):
    """The largest n error over the judged sets, each of which must resolve n by its Jacobian first."""
    judged = [entry for entry in sets if entry.judged]
    if len(judged) != len(JUDGED_SHIFTS):
        raise FitError(f"the synthetic sets hold {len(judged)} of the {len(JUDGED_SHIFTS)} judged shifts")
    for entry in judged:
        if entry.three_sigma >= RESOLUTION:
            raise FitError(f"synthetic set at {entry.shift * 1e3:g} mV: the 3-sigma error of n from the Jacobian is "
                           f"{entry.three_sigma:.4g}, not below {RESOLUTION:g}, so the bound cannot be set on it")
    worst = max(judged, key=lambda entry: entry.errors.max())
    return float(worst.errors.max()), worst.shift


@dataclass
class Study:
    device: str
    profile: object
    samples: int
    seed: int
    sizes: list
    sets: list
    errors: dict
    ratios: list
    n_fit_error: tuple
    seconds: float
    command: str

    @property
    def judged(self):
        return JUDGED[self.device]

    @property
    def shift_error_ratio(self):
        return self.errors[self.judged]

    @property
    def results(self):
        return [size[reading] for size in self.sizes for reading in READINGS]

    def of(self, reading):
        return [size[reading] for size in self.sizes]

    @property
    def points(self):
        """Operating points, each of which reads both devices."""
        return sum(result.readings.size + 2 for result in self.of(READINGS[0]))


def run(device, sizes_text, profile, samples=50, seed=7, out="build/vth", build="build", command=None):
    started = time.time()
    sizes = check(device, sizes_text, samples, seed)
    law = mechanism(profile, device)
    out = Path(out)
    build = Path(build).resolve()
    local(build, build / "cache")

    by_size = [study_size(device, size, index, profile, samples, seed, out / "netlists")
               for index, size in enumerate(sizes)]
    errors = {reading: shift_error_ratio([size[reading] for size in by_size]) for reading in READINGS}
    ratios = [reading_ratio(*(size[reading] for reading in READINGS)) for size in by_size]
    sets = synthetic(law.n)
    command = command or (f"icwear vth --device {device} --sizes {sizes_text} --profile {profile.path} "
                          f"--samples {samples} --seed {seed} --out {out}")
    study = Study(device, profile, samples, seed, by_size, sets, errors, ratios, n_fit_error(sets),
                  time.time() - started, command)
    write(study, out)
    return study


def write(study, out):
    out.mkdir(parents=True, exist_ok=True)
    tables(study, out)
    plots(study, out)
    markdown(study, out)


def worst_point(result):
    if result.eol_ratio >= result.ratios.max():
        return "end of life"
    sample, index = np.unravel_index(np.argmax(result.ratios), result.ratios.shape)
    return f"sample {sample} at {STRESS_TIMES[index]:g} s"


def write_csv(path, header, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(header)
        writer.writerows(rows)


def tables(study, out):
    write_csv(out / "sizes.csv",
              ["size", "reading", "area_um2", "current_uA", "fresh_vth_V", "eol_planted_mV", "eol_measured_mV",
               "eol_error_ratio", "worst_error_ratio", "worst_point", "n_fit_minus_drawn", "n_mu", "n_sigma",
               "r_lognormal", "r_normal", "resolved_fits"],
              [[result.size.name, result.reading, f"{result.size.area_um2:.4f}", f"{result.size.current * 1e6:.6f}",
                f"{result.fresh:.7f}", f"{result.eol_planted * 1e3:.5f}", f"{(result.aged - result.fresh) * 1e3:.5f}",
                f"{result.eol_ratio:.4f}", f"{result.ratio:.4f}", worst_point(result), f"{result.n_deviation:.2e}",
                f"{result.mu:.5f}",
                f"{result.sigma:.5f}", f"{result.quantiles.r_lognormal:.5f}", f"{result.quantiles.r_normal:.5f}",
                sum(fit.resolved for fit in result.fits)] for result in study.results])
    write_csv(out / "readings.csv",
              ["size", "paper_shift_20ks_mV", "fixed_drain_shift_20ks_mV", "fixed_drain_over_paper"],
              [[size["paper"].size.name, f"{size['paper'].measured[:, -1].mean() * 1e3:.5f}",
                f"{size['fixed_drain'].measured[:, -1].mean() * 1e3:.5f}", f"{ratio:.5f}"]
               for size, ratio in zip(study.sizes, study.ratios)])
    write_csv(out / "series.csv",
              ["size", "reading", "sample", "n_drawn", "time_s", "planted_mV", "vth_V", "measured_mV", "error_ratio"],
              [[result.size.name, result.reading, sample, f"{result.exponents[sample]:.6f}", f"{time:g}",
                f"{result.planted[sample, index] * 1e3:.5f}", f"{result.readings[sample, index]:.7f}",
                f"{result.measured[sample, index] * 1e3:.5f}", f"{result.ratios[sample, index]:.4f}"]
               for result in study.results for sample in range(study.samples)
               for index, time in enumerate(STRESS_TIMES)])
    write_csv(out / "fits.csv",
              ["size", "reading", "sample", "n_drawn", "n_fit", "n_stderr", "resolved", "k_V", "vth0_V"],
              [[result.size.name, result.reading, sample, f"{result.exponents[sample]:.6f}", f"{fit.n:.6f}",
                f"{fit.n_error:.6f}", "yes" if fit.resolved else "no", f"{fit.k:.6e}", f"{fit.vth0:.7f}"]
               for result in study.results for sample, fit in enumerate(result.fits)])
    write_csv(out / "qq.csv",
              ["size", "reading", "rank", "probability", "n_fit", "q_lognormal", "q_normal"],
              [[result.size.name, result.reading, rank + 1, f"{result.quantiles.probability[rank]:.5f}",
                f"{result.quantiles.ordered[rank]:.6f}", f"{result.quantiles.lognormal[rank]:.6f}",
                f"{result.quantiles.normal[rank]:.6f}"]
               for result in study.results for rank in range(study.samples)])
    write_csv(out / "synthetic.csv",
              ["shift_mV", "n_true", "series", "three_sigma_jacobian", "judged", "worst_error", "unresolved_fits"],
              [[f"{entry.shift * 1e3:g}", f"{entry.n:g}", len(entry.fits), f"{entry.three_sigma:.5f}",
                "yes" if entry.judged else "no", f"{entry.errors.max():.5f}", entry.unresolved]
               for entry in study.sets])


def save_png(figure, path, command):
    from PIL import Image, PngImagePlugin

    # a 64-colour palette keeps each plot near 25 kB, so that the report can be committed
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=80)
    info = PngImagePlugin.PngInfo()
    info.add_text("Description", f"written by {command}")
    Image.open(buffer).convert("RGB").quantize(64).save(path, optimize=True, pnginfo=info)


def plots(study, out):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    results = study.of(study.judged)
    by_area = sorted(study.sizes, key=lambda size: size[study.judged].size.area_um2)
    shown = by_area[:1] + by_area[-1:] if len(by_area) > 1 else by_area
    times = np.array(STRESS_TIMES)

    # measured shift against stress time, the samples of the judged reading and the mean of each
    figure, axes = pyplot.subplots(1, len(shown), figsize=(5 * len(shown), 3.6), squeeze=False)
    for axis, size in zip(axes[0], shown):
        result = size[study.judged]
        for sample in range(study.samples):
            axis.plot(times[1:], result.measured[sample, 1:] * 1e3, color="0.6", linewidth=0.6)
        for reading, style in zip(READINGS, ("r--", "b:")):
            axis.plot(times[1:], size[reading].measured[:, 1:].mean(axis=0) * 1e3, style,
                      label=f"mean, {reading.replace('_', ' ')}")
        axis.set_xscale("log")
        axis.set_xlabel("stress time (s)")
        axis.set_ylabel("measured shift (mV)")
        axis.set_title(f"W/L = {result.size.name}")
        axis.legend(loc="upper left")
    figure.tight_layout()
    save_png(figure, out / "series.png", study.command)
    pyplot.close(figure)

    # fitted n with its lognormal
    columns = min(3, len(results))
    rows = math.ceil(len(results) / columns)
    figure, axes = pyplot.subplots(rows, columns, figsize=(3.6 * columns, 2.9 * rows), squeeze=False)
    for axis, result in zip(axes.flat, results):
        fitted = result.quantiles.ordered
        axis.hist(fitted, bins=12, density=True, color="0.75")
        grid = np.linspace(fitted.min() * 0.9, fitted.max() * 1.1, 200)
        density = np.exp(-(np.log(grid) - result.mu) ** 2 / (2 * result.sigma ** 2)) / (
            grid * result.sigma * math.sqrt(2 * math.pi))
        axis.plot(grid, density, "r-")
        axis.set_title(f"{result.size.name}: mu {result.mu:.3f}, sigma {result.sigma:.3f}", fontsize=9)
        axis.set_xlabel("fitted n")
    for axis in list(axes.flat)[len(results):]:
        axis.set_visible(False)
    figure.tight_layout()
    save_png(figure, out / "n.png", study.command)
    pyplot.close(figure)

    # QQ against the lognormal and the normal
    figure, axes = pyplot.subplots(1, 2, figsize=(9, 4))
    for axis, family in zip(axes, ("lognormal", "normal")):
        for result in results:
            model = getattr(result.quantiles, family)
            r = getattr(result.quantiles, f"r_{family}")
            axis.plot(model, result.quantiles.ordered, ".", markersize=3, label=f"{result.size.name} r={r:.4f}")
        low = min(min(getattr(r.quantiles, family).min(), r.quantiles.ordered.min()) for r in results)
        high = max(max(getattr(r.quantiles, family).max(), r.quantiles.ordered.max()) for r in results)
        axis.plot([low, high], [low, high], "k-", linewidth=0.8)
        axis.set_xlabel(f"{family} quantile of n")
        axis.set_ylabel("fitted n")
        axis.set_title(f"against the fitted {family}")
        axis.legend(fontsize=7)
    figure.tight_layout()
    save_png(figure, out / "qq.png", study.command)
    pyplot.close(figure)


def extractor(device):
    """How the constant-current extractor holds a device and reads Vth, and the gate source that plants the shift,
    for the reports."""
    if POLARITY[device] > 0:
        held = "0.1 * W/L uA is forced into the source, and Vth is the source voltage"
    else:
        held = "0.1 * W/L uA is drawn out of the source, and Vth is minus the source voltage"
    return held, netlist.GATE_SOURCES[device][0]


# why each device's spec row judges its reading, for the report
WHY_JUDGED = {
    netlist.PMOS: "The spec row judges the paper's reading, because the study is the proof of the NBTI array paper's "
                  "extractor on the device type that the paper measured. The fixed-drain reading is reported beside it.",
    netlist.NMOS: "The spec row judges the fixed-drain reading. The paper measured no NMOS, and its reading holds the "
                  "drain on the driven gate, so the drain-source voltage grows with the shift and drain-induced "
                  "barrier lowering gives part of the planted shift back. The paper's reading is reported beside it.",
    netlist.HV_PMOS: "The spec row judges the paper's reading, as on the lv PMOS. The fixed-drain reading is "
                     "reported beside it.",
    netlist.HV_NMOS: "The spec row judges the fixed-drain reading, as on the lv NMOS, because the paper's reading "
                     "lets drain-induced barrier lowering give part of the planted shift back. The paper's reading "
                     "is reported beside it.",
}


def models_text(device):
    """The kit's models of a device's class, as the reports name them."""
    device_class = netlist.device_class(device)
    return "models" if device_class == "lv" else f"{device_class} models"


def law_text(law):
    """The law's name, and for an hv law the stress voltage at which it holds."""
    if law.voltage is None:
        return f"{law.label} law"
    return f"{law.label} law stated at a stress voltage of {law.voltage:g} V"


def past_limit_text(sets):
    """Where the smallest synthetic shift lies against the resolution limit, which depends on n."""
    entry = next((entry for entry in sets if math.isclose(entry.shift, PAST_LIMIT_SHIFT)), None)
    if entry is None:
        raise FitError(f"the synthetic sets hold no {PAST_LIMIT_SHIFT * 1e3:g} mV set")
    if entry.three_sigma >= RESOLUTION:
        return "lies just past that limit"
    return f"lies within it at n = {entry.n:g} ({entry.three_sigma:.5f})"


def markdown(study, out):
    profile = study.profile
    law = mechanism(profile, study.device)
    held, source = extractor(study.device)
    ratio, worst_size = study.shift_error_ratio
    n_error_value, n_error_shift = study.n_fit_error
    paper = study.of("paper")
    cached = sum(not result.simulated for result in paper)
    towards = "below" if POLARITY[study.device] > 0 else "above"
    lines = [
        "# Threshold study", "",
        f"Written by `{study.command}`, in {study.seconds:.1f} s of wall time on one ngspice thread for "
        f"{study.points} operating points and the fits, with {cached} of {len(paper)} sizes served from "
        "the cache. The CSV and PNG files beside this report come from the same run.", "",
        f"Each {study.device} is read two ways at the operating point, with its bulk on its source. In both, "
        f"{held}. The paper's reading holds gate and drain at 0 V, as in the NBTI array paper (section 4.1). The "
        "fixed-drain reading is taken on a second copy of the device in the same deck, with the gate at 0 V and "
        f"the drain held {FIXED_DRAIN * 1e3:g} mV {towards} the source by a voltage-controlled source. The kit's "
        f"typical {models_text(study.device)} (mos_{PROCESS}) are used at {TEMPERATURE:g} degC. The shift is planted by the {source} "
        "source of the aged netlist writer in both copies and set by alter, one deck per size.", "",
        WHY_JUDGED[study.device], "",
        f"Profile {profile.path} (sha256 {profile.sha256[:16]}), {law_text(law)}: k = {law.k:g} V/s^n, "
        f"n drawn per sample from the lognormal with mu = {law.n_mu:.5g} and sigma = {law.n_sigma:g}, "
        f"{study.samples} samples per size, seed {study.seed}. Each series is read at the paper's stress times "
        "(section 4.2, 0 s to 20 ks). The end-of-life point plants k * T^n with the profile's n and lifetime "
        f"({profile.lifetime_text}) under DC stress, {law.shift(1.0) * 1e3:.3f} mV.", "",
        *[f"Note: {warning}.\n" for warning in profile.warnings],
        "## Figures", "",
        "| figure | reading | value | limit |", "|---|---|---|---|",
        f"| shift_error_ratio | {study.judged} | {ratio:.4g} ({worst_size}) | 1 |",
        *[f"| {reading}_shift_error_ratio | {reading} | {study.errors[reading][0]:.4g} "
          f"({study.errors[reading][1]}) | reported |" for reading in READINGS],
        f"| n_fit_error | | {n_error_value:.5f} ({n_error_shift * 1e3:g} mV set) | 0.01 |", "",
        "A shift error ratio is the largest abs(measured - planted) / max(2 mV, 5% of planted) over every point of "
        "every size in one reading, and shift_error_ratio is that of the judged reading. n_fit_error is the "
        "largest abs(fitted n - true n) over the judged synthetic sets.", "",
        "## Readings", "",
        f"Measured shift at {STRESS_TIMES[-1] / 1e3:g} ks, mean over the samples, and the mean of each sample's "
        "fixed-drain over paper's shift.", "",
        "| W/L | paper (mV) | fixed drain (mV) | fixed drain over paper |", "|---|---|---|---|",
        *[f"| {size['paper'].size.name} | {size['paper'].measured[:, -1].mean() * 1e3:.4f} | "
          f"{size['fixed_drain'].measured[:, -1].mean() * 1e3:.4f} | {size_ratio:.5f} |"
          for size, size_ratio in zip(study.sizes, study.ratios)], "",
        "## Sizes", "",
        "| W/L | reading | fresh Vth (V) | planted at end of life (mV) | measured (mV) | worst ratio | at | "
        "fitted n - drawn n | mu of fitted n | sigma | QQ r lognormal | QQ r normal | fits resolved to 0.01 |",
        "|---|---|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    for result in study.results:
        lines.append(f"| {result.size.name} | {result.reading} | {result.fresh:.5f} | {result.eol_planted * 1e3:.3f} | "
                     f"{(result.aged - result.fresh) * 1e3:.3f} | {result.ratio:.4f} | {worst_point(result)} | "
                     f"{result.n_deviation:.1e} | {result.mu:.4f} | {result.sigma:.4f} | {result.quantiles.r_lognormal:.4f} | "
                     f"{result.quantiles.r_normal:.4f} | {sum(fit.resolved for fit in result.fits)} of "
                     f"{len(result.fits)} |")
    lines += [
        "",
        "The simulated readings carry no noise. The standard error of each fitted n is that of a measurement "
        f"with the paper's precision ({NOISE * 1e6:g} uV rms on every reading), and a fit counts as resolved "
        f"when three standard errors lie below {RESOLUTION:g}.", "",
        "## Synthetic series", "",
        f"Series of the profile's n = {law.n:g} at the paper's stress times, with {NOISE * 1e6:g} uV rms "
        f"noise on every reading including the fresh one, {SYNTHETIC_SERIES} series per shift, seed "
        f"{SYNTHETIC_SEED}. The fit takes the raw readings with the fresh value as a third parameter. The sets of "
        f"{' mV and '.join(f'{shift * 1e3:g}' for shift in JUDGED_SHIFTS)} mV are judged, and each must have a "
        f"3-sigma error of n from the Jacobian below {RESOLUTION:g} before the bound is set on it. The "
        f"{PAST_LIMIT_SHIFT * 1e3:g} mV set {past_limit_text(study.sets)} and is reported, not judged.", "",
        "| shift at 20 ks (mV) | 3-sigma from the Jacobian | judged | worst abs error of n | fits unresolved |",
        "|---|---|---|---|---|",
    ]
    for entry in study.sets:
        lines.append(f"| {entry.shift * 1e3:g} | {entry.three_sigma:.5f} | {'yes' if entry.judged else 'no'} | "
                     f"{entry.errors.max():.5f} | {entry.unresolved} of {len(entry.fits)} |")
    lines += [
        "", "## Files", "",
        "| file | contents |", "|---|---|",
        "| sizes.csv | per size and reading: fresh Vth, end-of-life shift, worst error ratio, lognormal of the "
        "fitted n, QQ correlations |",
        "| readings.csv | per size: both readings' mean shift at 20 ks and the ratio of fixed drain over paper |",
        "| fits.csv | per sample and reading: drawn n, fitted n with its standard error, k and fresh Vth |",
        "| qq.csv | per size and reading: ordered fitted n against the lognormal and the normal quantiles |",
        "| synthetic.csv | per synthetic set: 3-sigma from the Jacobian, worst error, unresolved fits |",
        "| series.csv | every reading with its planted and measured shift (about 700 kB, so it stays in the run's "
        "output folder) |",
        f"| series.png | measured shift against stress time for the smallest and the largest size, the samples of "
        f"the {study.judged} reading and the mean of both |",
        f"| n.png | histogram of the fitted n per size with its lognormal, {study.judged} reading |",
        f"| qq.png | QQ plots against the lognormal and the normal, {study.judged} reading |",
        "", "![series](series.png)", "", "![n](n.png)", "", "![qq](qq.png)", "",
    ]
    (out / "vth.md").write_text("\n".join(lines))
