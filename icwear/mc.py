import json
import math
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import netlist, vth
from .characterise.flow import model_files
from .decks import render
from .spice.cache import digest
from .spice.engine import Deck, engine, local
from .spice.ngspice import SimulationError
from .vth import (OPTIONS, POLARITY, TEMPERATURE, VthError, check_device, extractor, force, law_text, length_problems,
                  mechanism, model_lines, models_text, parse_sizes, planted, save_png, write_csv)

LIBRARY = "mos_tt_mismatch"
MIN_SAMPLES = 2
REPEAT_LIMIT = 1e-6
# ngspice takes a seed from 1 to 2^31 - 1 and skips any other with no more than a warning
SPICE_SEEDS = 2**31 - 1
# the devices are held under DC stress, as in section 4.2 of the NBTI array paper
DUTY = 1.0
POINTS = ("fresh", "aged", "fresh after aged")


class McError(Exception):
    def __init__(self, problems):
        self.problems = [problems] if isinstance(problems, str) else list(problems)
        super().__init__("\n".join(self.problems))


def check(device, sizes_text, samples, seed):
    """The sizes, or every problem that would stop the study, found before any simulation."""
    try:
        problems = check_device(device)
    except VthError as error:
        raise McError(error.problems) from None
    sizes, size_problems = parse_sizes(sizes_text)
    problems += size_problems + length_problems(device, sizes)
    if not size_problems and len({round(size.area_um2, 9) for size in sizes}) < 2:
        problems.append(f"sizes {sizes_text}: the slope needs at least two different areas W * L")
    if samples < MIN_SAMPLES:
        problems.append(f"--samples {samples}: a standard deviation needs at least {MIN_SAMPLES}")
    if seed < 0:
        problems.append(f"--seed {seed}: must be 0 or above")
    if problems:
        raise McError(problems)
    return sizes


def streams(seed, sample):
    """The ngspice seed and the shift generator of one sample, two independent children of one numpy seed."""
    spice, shifts = np.random.SeedSequence([seed, sample]).spawn(2)
    return 1 + int(spice.generate_state(1)[0]) % SPICE_SEEDS, np.random.default_rng(shifts)


def shift_sigma(law, size):
    """Standard deviation of the planted shift in volts, inversely proportional to W * L; law is the profile's
    mechanism of the device (or the profile itself for NBTI)."""
    return law.sigma_ref_mv * 1e-3 * law.area_ref_um2 / size.area_um2


def draw_shifts(law, sizes, generator):
    sigmas = np.array([shift_sigma(law, size) for size in sizes])
    return law.shift(DUTY) + sigmas * generator.standard_normal(len(sizes))


def log_fit(areas, sigmas):
    """Least-squares slope and intercept of ln sigma against ln area."""
    areas = np.asarray(areas, dtype=float)
    sigmas = np.asarray(sigmas, dtype=float)
    if areas.ndim != 1 or areas.shape != sigmas.shape:
        raise McError(f"the slope needs one sigma per area, got {sigmas.shape} for {areas.shape}")
    if not (np.all(np.isfinite(areas)) and np.all(np.isfinite(sigmas))):
        raise McError("the slope needs finite areas and sigmas")
    if np.any(areas <= 0) or np.any(sigmas <= 0):
        raise McError("the slope needs areas and sigmas above 0")
    if len(np.unique(areas)) < 2:
        raise McError("the slope needs at least two different areas")
    x, y = np.log(areas), np.log(sigmas)
    slope = np.sum((x - x.mean()) * (y - y.mean())) / np.sum((x - x.mean()) ** 2)
    return float(slope), float(y.mean() - slope * x.mean())


def slope_error(areas, samples):
    """Standard error of the slope from the sampling error of each sigma, about 1 / sqrt(2 (N - 1)) in ln sigma."""
    x = np.log(np.asarray(areas, dtype=float))
    return 1 / math.sqrt(2 * (samples - 1)) / math.sqrt(np.sum((x - x.mean()) ** 2))


@dataclass(frozen=True)
class Dut:
    index: int
    size: object
    subcircuit: object

    # numbered, because a size such as 620.5n/180n would put a dot into the hierarchical name
    @property
    def instance(self):
        return f"dut{self.index}"

    @property
    def source(self):
        return f"s{self.index}"

    @property
    def cell(self):
        return self.subcircuit.name

    @property
    def current(self):
        return f"{self.size.current:.9g}"

    @property
    def force(self):
        return force(self.subcircuit.devices[0].model, self.source)

    def fresh_text(self):
        name = self.subcircuit.devices[0].name
        return netlist.aged(self.subcircuit, {name: 0.0}, {name: 1.0})

    def alter(self, shift):
        source, value = planted(self.subcircuit, shift)
        return f"alter @v.x{self.instance}.{source.lower()}[dc] = {value:.12g}"


def build_duts(device, sizes, folder):
    return [Dut(index, size, vth.dut(device, size, folder)) for index, size in enumerate(sizes)]


def deck(device, duts, sample, spice_seed):
    text = render("mc_cc.sp.j2", title=f"mc_cc {device} sample {sample} seed {spice_seed}",
                  models=model_lines(device, LIBRARY),
                  subcircuits=[dut.fresh_text() for dut in duts],
                  temp=f"{TEMPERATURE:g}", options=OPTIONS, seed=spice_seed, duts=duts)
    return Deck(f"mc_cc_{sample}", text, model_files(netlist.device_class(device)))


def measure(deck, duts, shifts):
    """Vth of every device fresh, with its shift, and fresh again, each point set by alter of the gate sources;
    Vth is the source voltage of a PMOS and minus that of an NMOS."""
    polarity = POLARITY[duts[0].subcircuit.devices[0].model]
    zero = [0.0] * len(duts)
    commands = [[dut.alter(shift) for dut, shift in zip(duts, values)] + ["op"]
                for values in (zero, shifts, zero)]

    # the key is taken without loading the deck, because the model load costs more than the three points
    machine = engine()
    point = json.dumps({"commands": commands, "vectors": [dut.source for dut in duts],
                        "code": digest(Path(__file__).read_bytes())})
    key = digest(deck.key(machine.ngspice.version), point)
    found = machine.cache.get(key)
    if found is not None:
        return polarity * np.array(found), False

    machine.use(deck)
    readings = []
    for label, lines in zip(POINTS, commands):
        try:
            vectors = machine.run(lines, [dut.source for dut in duts])
        except SimulationError as error:
            raise SimulationError(f"{error} (point {label})") from None
        values = [float(vectors[dut.source][0]) for dut in duts]
        bad = [dut.size.name for dut, value in zip(duts, values) if not math.isfinite(value)]
        if bad:
            raise SimulationError(f"deck {deck.name}: the source voltage of {', '.join(bad)} is not finite "
                                  f"at the {label} point")
        readings.append(values)
    machine.cache.put(key, readings)
    return polarity * np.array(readings), True


@dataclass
class Sample:
    index: int
    spice_seed: int
    planted: np.ndarray
    fresh: np.ndarray
    aged: np.ndarray
    repeat: np.ndarray
    simulated: bool

    @property
    def shift(self):
        return self.aged - self.fresh


def study_sample(device, duts, profile, seed, index):
    spice_seed, generator = streams(seed, index)
    shifts = draw_shifts(mechanism(profile, device), [dut.size for dut in duts], generator)
    readings, simulated = measure(deck(device, duts, index, spice_seed), duts, shifts)
    return Sample(index, spice_seed, shifts, *readings, simulated)


def repeat_error(samples, sizes):
    """The largest abs(fresh after aged - fresh), with its sample and size."""
    if not samples:
        raise McError("no sample was measured")
    differences = np.abs(np.array([sample.repeat - sample.fresh for sample in samples]))
    row, column = np.unravel_index(np.argmax(differences), differences.shape)
    return float(differences[row, column]), samples[row].index, sizes[column].name


def hold_repeat(samples, sizes):
    difference, sample, size = repeat_error(samples, sizes)
    if difference > REPEAT_LIMIT:
        raise McError(f"sample {sample}, {size}: the fresh Vth read again after the aged point differs by "
                      f"{difference * 1e6:.3g} uV, above {REPEAT_LIMIT * 1e6:g} uV, so the mismatch draw did not "
                      "hold between the points")
    return difference, sample, size


@dataclass
class Study:
    device: str
    profile: object
    sizes: list
    seed: int
    samples: list
    seconds: float
    command: str

    @property
    def law(self):
        return mechanism(self.profile, self.device)

    def matrix(self, name):
        return np.array([getattr(sample, name) for sample in self.samples])

    @property
    def areas(self):
        return np.array([size.area_um2 for size in self.sizes])

    @property
    def fresh_sigma(self):
        return self.matrix("fresh").std(axis=0, ddof=1)

    @property
    def shift_sigma(self):
        return self.matrix("shift").std(axis=0, ddof=1)

    @property
    def planted_sigma(self):
        return self.matrix("planted").std(axis=0, ddof=1)

    @property
    def target_sigma(self):
        return np.array([shift_sigma(self.law, size) for size in self.sizes])

    @property
    def correlation(self):
        fresh, shift = self.matrix("fresh"), self.matrix("shift")
        return np.array([np.corrcoef(fresh[:, column], shift[:, column])[0, 1] for column in range(len(self.sizes))])

    @property
    def shift_fit(self):
        return log_fit(self.areas, self.shift_sigma)

    @property
    def fresh_fit(self):
        return log_fit(self.areas, self.fresh_sigma)

    @property
    def planted_fit(self):
        return log_fit(self.areas, self.planted_sigma)

    @property
    def slope_error(self):
        return slope_error(self.areas, len(self.samples))

    @property
    def repeat(self):
        return repeat_error(self.samples, self.sizes)

    @property
    def readings(self):
        return len(self.samples) * len(self.sizes) * len(POINTS)


def run(device, sizes_text, profile, samples=100, seed=7, out="build/mc", build="build", command=None):
    started = time.time()
    sizes = check(device, sizes_text, samples, seed)
    try:
        mechanism(profile, device)
    except VthError as error:
        raise McError(error.problems) from None
    out = Path(out)
    build = Path(build).resolve()
    local(build, build / "cache")

    duts = build_duts(device, sizes, out / "netlists")
    measured = [study_sample(device, duts, profile, seed, index) for index in range(samples)]
    hold_repeat(measured, sizes)
    command = command or (f"icwear mc --device {device} --sizes {sizes_text} --profile {profile.path} "
                          f"--samples {samples} --seed {seed} --out {out}")
    study = Study(device, profile, sizes, seed, measured, time.time() - started, command)
    write(study, out)
    return study


def write(study, out):
    out.mkdir(parents=True, exist_ok=True)
    tables(study, out)
    plot(study, out)
    markdown(study, out)


def tables(study, out):
    write_csv(out / "sizes.csv",
              ["size", "area_um2", "samples", "fresh_mean_V", "fresh_sigma_mV", "planted_mean_mV",
               "planted_sigma_target_mV", "planted_sigma_mV", "shift_mean_mV", "shift_sigma_mV",
               "r_fresh_shift"],
              [[size.name, f"{size.area_um2:.4f}", len(study.samples), f"{fresh:.7f}", f"{fresh_sigma * 1e3:.5f}",
                f"{planted_mean * 1e3:.5f}", f"{target * 1e3:.5f}", f"{planted_sigma * 1e3:.5f}",
                f"{shift_mean * 1e3:.5f}", f"{sigma * 1e3:.5f}", f"{r:.4f}"]
               for size, fresh, fresh_sigma, planted_mean, target, planted_sigma, shift_mean, sigma, r in zip(
                   study.sizes, study.matrix("fresh").mean(axis=0), study.fresh_sigma,
                   study.matrix("planted").mean(axis=0), study.target_sigma, study.planted_sigma,
                   study.matrix("shift").mean(axis=0), study.shift_sigma, study.correlation)])
    write_csv(out / "samples.csv",
              ["sample", "spice_seed", "size", "fresh_V", "planted_mV", "aged_V", "shift_mV", "repeat_minus_fresh_uV"],
              [[sample.index, sample.spice_seed, size.name, f"{sample.fresh[column]:.7f}",
                f"{sample.planted[column] * 1e3:.5f}", f"{sample.aged[column]:.7f}",
                f"{sample.shift[column] * 1e3:.5f}", f"{(sample.repeat[column] - sample.fresh[column]) * 1e6:.4f}"]
               for sample in study.samples for column, size in enumerate(study.sizes)])


def plot(study, out):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot, ticker

    areas = study.areas
    grid = np.geomspace(areas.min() / 1.2, areas.max() * 1.2, 50)
    panels = [("(a) shift", study.shift_sigma, study.shift_fit), ("(b) fresh Vth", study.fresh_sigma, study.fresh_fit)]

    # sigma against area, shift and fresh side by side
    figure, axes = pyplot.subplots(1, 2, figsize=(9, 3.8))
    for axis, (title, sigmas, (slope, intercept)) in zip(axes, panels):
        axis.loglog(areas, sigmas * 1e3, "ko", markersize=4, label="measured")
        axis.loglog(grid, np.exp(intercept) * grid ** slope * 1e3, "r-", label=f"fit, slope {slope:.3f}")
        axis.set_xlabel("W * L (um2)")
        axis.set_ylabel("standard deviation (mV)")
        axis.set_title(f"{title}, {len(study.samples)} samples", fontsize=10)
    axes[0].loglog(grid, study.law.sigma_ref_mv * study.law.area_ref_um2 / grid, "b--", linewidth=0.8,
                   label="target, slope -1")
    for axis in axes:
        for scale in (axis.xaxis, axis.yaxis):
            scale.set_major_locator(ticker.LogLocator(subs=(1.0, 2.0, 5.0)))
            scale.set_major_formatter(ticker.FormatStrFormatter("%g"))
            scale.set_minor_formatter(ticker.NullFormatter())
        axis.legend(fontsize=8)
    figure.tight_layout()
    save_png(figure, out / "sigma.png", study.command)
    pyplot.close(figure)


def markdown(study, out):
    profile, law = study.profile, study.law
    held, source = extractor(study.device)
    shift_slope, _ = study.shift_fit
    fresh_slope, _ = study.fresh_fit
    planted_slope, _ = study.planted_fit
    repeat, repeat_sample, repeat_size = study.repeat
    cached = sum(not sample.simulated for sample in study.samples)
    lines = [
        "# Variability study", "",
        f"Written by `{study.command}`, in {study.seconds:.1f} s of wall time on one ngspice thread for "
        f"{study.readings} readings, with {cached} of {len(study.samples)} samples served from the cache. "
        "The CSV and PNG files beside this report come from the same run.", "",
        f"One deck per sample holds one {study.device} of every size, measured as in the threshold study "
        f"(gate and drain at 0 V, {held}), on the kit's {LIBRARY} {models_text(study.device)} at "
        f"{TEMPERATURE:g} degC. The deck carries its own ngspice seed, derived from seed {study.seed} and the "
        f"sample index. Each sample is read fresh, then with the drawn shifts set by alter of the {source} sources, "
        "then fresh again. The shift is the aged minus the fresh Vth of the same device and sample, so that the "
        "kit's mismatch cancels out of it.", "",
        f"Profile {profile.path} (sha256 {profile.sha256[:16]}), {law_text(law)}. The shift of each device "
        f"is drawn from a normal distribution with the mean k * T^n at full duty ({law.shift(DUTY) * 1e3:.3f} mV, "
        f"lifetime {profile.lifetime_text}) and the standard deviation {law.sigma_ref_mv:g} mV * "
        f"{law.area_ref_um2:g} um2 / (W * L).", "",
        *[f"Note: {warning}.\n" for warning in profile.warnings],
        "## Figures", "",
        "| figure | value | limit |", "|---|---|---|",
        f"| shift_slope | {shift_slope:.4f} | -1.15 to -0.85 |",
        f"| fresh_slope | {fresh_slope:.4f} | -0.65 to -0.35, reported only |", "",
        "Each slope is the least-squares slope of ln sigma against ln(W * L) over the sizes. With "
        f"{len(study.samples)} samples the sampling error of each sigma gives the slope a standard error of "
        f"{study.slope_error:.3f}. The slope of the drawn shifts themselves is {planted_slope:.4f}. The fresh Vth "
        f"read again after the aged point differs from the first reading by at most {repeat * 1e6:.3g} uV "
        f"(sample {repeat_sample}, {repeat_size}), against a limit of {REPEAT_LIMIT * 1e6:g} uV.", "",
        "## Sizes", "",
        "| W/L | W * L (um2) | mean fresh Vth (V) | sigma fresh (mV) | planted mean (mV) | planted sigma, "
        "target (mV) | planted sigma, drawn (mV) | measured mean (mV) | measured sigma (mV) | r fresh to shift |",
        "|---|---|---|---|---|---|---|---|---|---|",
    ]
    for column, size in enumerate(study.sizes):
        lines.append(f"| {size.name} | {size.area_um2:.4f} | {study.matrix('fresh')[:, column].mean():.5f} | "
                     f"{study.fresh_sigma[column] * 1e3:.4f} | {study.matrix('planted')[:, column].mean() * 1e3:.3f} | "
                     f"{study.target_sigma[column] * 1e3:.4f} | {study.planted_sigma[column] * 1e3:.4f} | "
                     f"{study.matrix('shift')[:, column].mean() * 1e3:.3f} | {study.shift_sigma[column] * 1e3:.4f} | "
                     f"{study.correlation[column]:.3f} |")
    lines += [
        "", "## Files", "",
        "| file | contents |", "|---|---|",
        "| sizes.csv | per size: mean and sigma of the fresh Vth, of the planted and of the measured shift, and "
        "the correlation of fresh Vth and shift |",
        "| samples.csv | per sample and size: ngspice seed, fresh Vth, planted shift, aged Vth, measured shift and "
        "the repeated fresh reading |",
        "| sigma.png | sigma of the shift (a) and of the fresh Vth (b) against W * L, with the fitted slopes |",
        "", "![sigma](sigma.png)", "",
    ]
    (out / "mc.md").write_text("\n".join(lines))
