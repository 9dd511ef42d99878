import hashlib
import math
import re
import sys
import tomllib
from bisect import bisect_right
from dataclasses import dataclass
from pathlib import Path

SECONDS = {"s": 1.0, "h": 3600.0, "d": 86400.0, "y": 365.25 * 86400.0}
TEMPERATURE_LIMITS = (-55.0, 175.0)
TEMPERATURE_MODELLED = 125.0
VOLTAGE_MODELLED = 1.65
N_MEDIAN_SHARE = 0.10

SECTIONS = {
    "model": ("k", "n"),
    "variability": ("n_mu", "n_sigma", "sigma_ref", "area_ref"),
    "mission": ("lifetime", "temperature", "voltage"),
    "duty": ("alpha", "factor"),
    "activity": ("probability", "pins"),
}
LAW = ("k", "n", "n_mu", "n_sigma", "sigma_ref", "area_ref", "alpha", "factor")
# the laws of the hv devices, each with the stress voltage at which it holds
HV_SECTIONS = ("nbti_hv", "pbti_hv")
OPTIONAL_SECTIONS = {
    "pbti": LAW,
    **{section: (*LAW, "voltage", "voltage_exponent") for section in HV_SECTIONS},
}
KNOWN = {**SECTIONS, **OPTIONAL_SECTIONS}
OPTIONAL = {"activity.pins", *(f"{section}.voltage_exponent" for section in HV_SECTIONS)}
LABELS = {"nbti": "NBTI", "pbti": "PBTI", "nbti_hv": "hv NBTI", "pbti_hv": "hv PBTI"}

LIFETIME = re.compile(r"\s*([+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?)\s*([A-Za-z]*)\s*")
PIN_KEY = re.compile(r"[^/\s]+/[^/\s]+")
UNITS = "s, h, d or y"


class ProfileError(Exception):
    def __init__(self, errors):
        self.errors = [errors] if isinstance(errors, str) else list(errors)
        super().__init__("\n".join(self.errors))


def interpolate(alphas, factors, alpha):
    if not 0.0 <= alpha <= 1.0:
        raise ValueError(f"alpha = {alpha}: must lie in [0, 1]")
    upper = bisect_right(alphas, alpha)
    if upper == len(alphas):
        return factors[-1]
    lower = upper - 1
    weight = (alpha - alphas[lower]) / (alphas[upper] - alphas[lower])
    return factors[lower] + weight * (factors[upper] - factors[lower])


@dataclass(frozen=True)
class Mechanism:
    """One threshold-shift law with its variability and duty table: NBTI on the PMOS, PBTI on the NMOS. An hv law
    also holds the stress voltage at which it was stated and, where given, the exponent of its voltage dependence."""

    name: str
    k: float
    n: float
    n_mu: float
    n_sigma: float
    sigma_ref_mv: float
    area_ref_um2: float
    alpha: tuple
    factor: tuple
    lifetime_s: float
    voltage: float | None = None
    voltage_exponent: float | None = None

    @property
    def label(self):
        return LABELS[self.name]

    def duty_factor(self, alpha):
        return interpolate(self.alpha, self.factor, alpha)

    def shift(self, alpha):
        return self.duty_factor(alpha) * self.k * self.lifetime_s**self.n


@dataclass(frozen=True)
class Profile:
    path: str
    sha256: str
    k: float
    n: float
    n_mu: float
    n_sigma: float
    sigma_ref_mv: float
    area_ref_um2: float
    lifetime_s: float
    lifetime_text: str
    temperature: float
    voltage: float
    alpha: tuple
    factor: tuple
    probability: float
    pins: dict
    warnings: tuple
    pbti: Mechanism | None = None
    nbti_hv: Mechanism | None = None
    pbti_hv: Mechanism | None = None

    @property
    def nbti(self):
        return Mechanism("nbti", self.k, self.n, self.n_mu, self.n_sigma, self.sigma_ref_mv, self.area_ref_um2,
                         self.alpha, self.factor, self.lifetime_s)

    @property
    def mechanisms(self):
        """The mechanisms of the lv devices, which the age report takes apart."""
        return ("nbti", "pbti") if self.pbti is not None else ("nbti",)

    @property
    def hv_mechanisms(self):
        return tuple(name for name in HV_SECTIONS if getattr(self, name) is not None)

    def duty_factor(self, alpha):
        return interpolate(self.alpha, self.factor, alpha)

    def pin_probability(self, cell, pin):
        return self.pins.get(f"{cell}/{pin}", self.probability)

    def shift(self, alpha):
        return self.duty_factor(alpha) * self.k * self.lifetime_s**self.n


def show(value):
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, float) and value.is_integer() and abs(value) < 1e15:
        return str(int(value))
    if isinstance(value, str):
        return '"' + value.replace("\\", "\\\\").replace('"', '\\"') + '"'
    if isinstance(value, list):
        return "[" + ", ".join(show(item) for item in value) + "]"
    if isinstance(value, dict):
        return "{" + ", ".join(f"{key} = {show(item)}" for key, item in value.items()) + "}"
    return str(value)


def lifetime_seconds(text):
    if isinstance(text, (int, float)) and not isinstance(text, bool):
        raise ValueError(f"{show(text)}: a bare number has no unit, give one of {UNITS} (e.g. \"10 y\")")
    if not isinstance(text, str):
        raise ValueError(f"{show(text)}: must be a string such as \"10 y\"")

    match = LIFETIME.fullmatch(text)
    if not match:
        raise ValueError(f"{show(text)}: must be a number followed by a unit {UNITS} (e.g. \"10 y\")")
    number, unit = match.groups()
    if not unit:
        raise ValueError(f"{show(text)}: has no unit, add one of {UNITS} (e.g. \"10 y\")")
    if unit not in SECONDS:
        raise ValueError(f"{show(text)}: unit \"{unit}\" is not one of {UNITS}")

    seconds = float(number) * SECONDS[unit]
    if not math.isfinite(seconds) or seconds <= 0:
        raise ValueError(f"{show(text)}: must be finite and > 0")
    return seconds


class Checker:
    def __init__(self):
        self.errors = []
        self.warnings = []

    def fail(self, message):
        self.errors.append(message)

    def section(self, document, section):
        if section not in document:
            self.fail(f"[{section}]: missing table")
            return None
        table = document[section]
        if not isinstance(table, dict):
            self.fail(f"{section} = {show(table)}: must be a table")
            return None
        for key, value in table.items():
            if key not in KNOWN[section]:
                expected = ", ".join(KNOWN[section])
                self.fail(f"{section}.{key} = {show(value)}: unknown key (expected {expected})")
        return table

    def value(self, table, section, key):
        if table is None:
            return None
        if key not in table:
            if f"{section}.{key}" not in OPTIONAL:
                self.fail(f"{section}.{key}: missing")
            return None
        return table[key]

    def real(self, name, value):
        if value is None:
            return None
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            self.fail(f"{name} = {show(value)}: must be a real number")
            return None
        try:
            number = float(value)
        except OverflowError:
            number = math.inf
        if not math.isfinite(number):
            self.fail(f"{name} = {show(value)}: must be finite")
            return None
        return number

    def number(self, table, section, key, valid, rule):
        name = f"{section}.{key}"
        number = self.real(name, self.value(table, section, key))
        if number is not None and not valid(number):
            self.fail(f"{name} = {show(number)}: {rule}")
        return number

    def series(self, table, section, key):
        name = f"{section}.{key}"
        value = self.value(table, section, key)
        if value is None:
            return None
        if not isinstance(value, list):
            self.fail(f"{name} = {show(value)}: must be a list of numbers")
            return None
        numbers = [self.real(f"{name}[{index}]", item) for index, item in enumerate(value)]
        return None if None in numbers else numbers

    def read(self, document):
        expected = ", ".join(KNOWN)
        for section, value in document.items():
            if section in KNOWN:
                continue
            if isinstance(value, dict):
                self.fail(f"[{section}]: unknown table (expected {expected})")
            else:
                self.fail(f"{section} = {show(value)}: unknown key (expected the tables {expected})")
        model, variability, mission, duty, activity = (self.section(document, name) for name in SECTIONS)

        # NBTI law and variability
        k, n, n_mu, n_sigma, sigma_ref, area_ref = self.law(model, "model", variability, "variability")

        # mission
        lifetime_text = self.value(mission, "mission", "lifetime")
        lifetime = None
        if lifetime_text is not None:
            try:
                lifetime = lifetime_seconds(lifetime_text)
            except ValueError as error:
                self.fail(f"mission.lifetime = {error}")
        low, high = TEMPERATURE_LIMITS
        temperature = self.number(
            mission, "mission", "temperature",
            lambda x: low <= x <= high,
            f"must lie in [{show(low)}, {show(high)}] degC",
        )
        voltage = self.number(mission, "mission", "voltage", lambda x: x > 0, "must be > 0 V")
        self.extrapolation(temperature, voltage)

        alpha, factor = self.duty(duty, "duty")

        # activity
        probability = self.number(
            activity, "activity", "probability", lambda x: 0 <= x <= 1, "must lie in [0, 1]"
        )
        pins = self.pins(self.value(activity, "activity", "pins"))

        # PBTI, when stated
        pbti = None
        if "pbti" in document:
            table = self.section(document, "pbti")
            law = self.law(table, "pbti", table, "pbti")
            duty_table = self.duty(table, "pbti")
            if table is not None and None not in law and None not in duty_table and lifetime is not None:
                pbti = Mechanism("pbti", *law, *duty_table, lifetime)

        # hv laws, when stated
        hv = {section: self.hv_law(document, section, lifetime) for section in HV_SECTIONS if section in document}

        return dict(
            k=k, n=n,
            n_mu=n_mu, n_sigma=n_sigma, sigma_ref_mv=sigma_ref, area_ref_um2=area_ref,
            lifetime_s=lifetime, lifetime_text=lifetime_text,
            temperature=temperature, voltage=voltage,
            alpha=alpha, factor=factor,
            probability=probability, pins=pins,
            warnings=tuple(self.warnings),
            pbti=pbti,
            **hv,
        )

    def hv_law(self, document, section, lifetime):
        table = self.section(document, section)
        law = self.law(table, section, table, section)
        duty_table = self.duty(table, section)
        voltage = self.number(table, section, "voltage", lambda x: x > 0, "must be > 0 V")
        exponent = self.number(table, section, "voltage_exponent", lambda x: x > 0, "must be > 0")
        if table is None or None in law or None in duty_table or voltage is None or lifetime is None:
            return None
        if "voltage_exponent" in table and exponent is None:
            return None
        return Mechanism(section, *law, *duty_table, lifetime, voltage, exponent)

    def law(self, model, model_section, variability, variability_section):
        """k, n, n_mu, n_sigma, sigma_ref and area_ref of one mechanism, each read from its own table."""
        k = self.number(model, model_section, "k", lambda x: x > 0, "must be > 0")
        n = self.number(model, model_section, "n", lambda x: 0 < x < 1, "must lie in (0, 1)")
        n_mu = self.number(
            variability, variability_section, "n_mu",
            lambda x: x < 0 and math.exp(x) > 0,
            "the lognormal median exp(n_mu) must lie in (0, 1)",
        )
        n_sigma = self.number(variability, variability_section, "n_sigma", lambda x: x > 0, "must be > 0")
        sigma_ref = self.number(variability, variability_section, "sigma_ref", lambda x: x > 0, "must be > 0 mV")
        area_ref = self.number(variability, variability_section, "area_ref", lambda x: x > 0, "must be > 0 um2")
        if n is not None and n_mu is not None and abs(math.exp(n_mu) - n) > N_MEDIAN_SHARE * n:
            self.warnings.append(
                f"{variability_section}.n_mu = {show(n_mu)} gives a median exponent exp(n_mu) = "
                f"{math.exp(n_mu):.4g}, which differs from {model_section}.n = {show(n)} by more than "
                f"{N_MEDIAN_SHARE:.0%}"
            )
        return k, n, n_mu, n_sigma, sigma_ref, area_ref

    def extrapolation(self, temperature, voltage):
        if temperature is not None and temperature > TEMPERATURE_MODELLED:
            self.warnings.append(
                f"mission.temperature = {show(temperature)} degC is above {show(TEMPERATURE_MODELLED)} degC: "
                "the shift is a model extrapolation"
            )
        if voltage is not None and voltage > VOLTAGE_MODELLED:
            self.warnings.append(
                f"mission.voltage = {show(voltage)} V is above {show(VOLTAGE_MODELLED)} V, "
                "the highest supply of the kit's lv Liberty corners: the shift is a model extrapolation"
            )

    def duty(self, table, section):
        alpha = self.series(table, section, "alpha")
        factor = self.series(table, section, "factor")
        alphas, factors = f"{section}.alpha", f"{section}.factor"

        # table shape
        if alpha is not None and len(alpha) < 2:
            self.fail(f"{alphas} = {show(alpha)}: must hold at least 2 points")
            alpha = None
        if alpha is not None and factor is not None and len(factor) != len(alpha):
            self.fail(
                f"{factors} = {show(factor)}: holds {len(factor)} points but {alphas} holds {len(alpha)}"
            )
            factor = None

        # alpha axis
        if alpha is not None:
            last = len(alpha) - 1
            if alpha[0] != 0:
                self.fail(f"{alphas}[0] = {show(alpha[0])}: the table must start at exactly 0")
            if alpha[last] != 1:
                self.fail(f"{alphas}[{last}] = {show(alpha[last])}: the table must end at exactly 1")
            for index in range(1, len(alpha)):
                if alpha[index] <= alpha[index - 1]:
                    self.fail(
                        f"{alphas}[{index}] = {show(alpha[index])}: must be greater than "
                        f"{alphas}[{index - 1}] = {show(alpha[index - 1])} (strictly increasing)"
                    )

        # factors
        if factor is not None:
            for index, value in enumerate(factor):
                if not 0 <= value <= 1:
                    self.fail(f"{factors}[{index}] = {show(value)}: must lie in [0, 1]")
            for index in range(1, len(factor)):
                if factor[index] < factor[index - 1]:
                    self.fail(
                        f"{factors}[{index}] = {show(factor[index])}: must not be less than "
                        f"{factors}[{index - 1}] = {show(factor[index - 1])}, since more time under stress "
                        "never gives less shift"
                    )
            last = len(factor) - 1
            if alpha is not None and 0 <= factor[last] < 1:
                self.fail(
                    f"{factors}[{last}] = {show(factor[last])}: the factor at alpha = 1 must be exactly 1"
                )

        if alpha is None or factor is None:
            return None, None
        return tuple(alpha), tuple(factor)

    def pins(self, table):
        if table is None:
            return {}
        if not isinstance(table, dict):
            self.fail(f"activity.pins = {show(table)}: must be a table of \"CELL/PIN\" = probability")
            return {}
        pins = {}
        for key, value in table.items():
            name = f"activity.pins.{show(key)}"
            if not PIN_KEY.fullmatch(key):
                self.fail(f"{name} = {show(value)}: the key must be CELL/PIN (e.g. \"sg13g2_nor2b_1/A\")")
                continue
            probability = self.real(name, value)
            if probability is None:
                continue
            if not 0 <= probability <= 1:
                self.fail(f"{name} = {show(probability)}: must lie in [0, 1]")
                continue
            pins[key] = probability
        return pins


def load(path):
    path = Path(path)
    try:
        data = path.read_bytes()
    except OSError as error:
        raise ProfileError(f"{path}: cannot read the profile ({error.strerror or error})") from None
    try:
        document = tomllib.loads(data.decode("utf-8"))
    except UnicodeDecodeError:
        raise ProfileError(f"{path}: the profile is not UTF-8 text") from None
    except tomllib.TOMLDecodeError as error:
        raise ProfileError(f"{path}: TOML syntax error: {error}") from None

    checker = Checker()
    values = checker.read(document)
    if checker.errors:
        raise ProfileError(checker.errors)
    return Profile(path=str(path), sha256=hashlib.sha256(data).hexdigest(), **values)


def check_command(path):
    try:
        profile = load(path)
    except ProfileError as error:
        for message in error.errors:
            print(message, file=sys.stderr)
        return 2
    print(f"profile OK: {path}")
    for warning in profile.warnings:
        print(f"warning: {warning}")
    return 0
