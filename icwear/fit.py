from dataclasses import dataclass

import lmfit
import numpy as np
from scipy import stats

# the NBTI array paper's measured precision of one reading (section 4.1)
NOISE = 179e-6
RESOLUTION = 0.01
N_LIMITS = (1e-3, 2.0)


class FitError(Exception):
    pass


@dataclass(frozen=True)
class PowerLaw:
    vth0: float
    k: float
    n: float
    n_error: float

    @property
    def resolved(self):
        """True when three standard errors of n lie below the resolution."""
        return 3 * self.n_error < RESOLUTION


def power_law(t, vth0, k, n):
    return vth0 + k * np.power(t, n)


_MODEL = lmfit.Model(power_law, independent_vars=["t"])


def fit_power_law(times, readings, noise=NOISE, name="series", n_start=0.2):
    """Vth0 + k t^n fitted to the raw readings, the fresh value being a parameter like k and n.

    Shifts taken against one noisy fresh reading share its error, which a fit of k and n alone leaves out of the
    error of n. The errors assume the given noise on every reading rather than the scatter of the residuals, so
    that a noiseless simulated series gets the error that a measurement of that precision would have.
    """
    times = np.asarray(times, dtype=float)
    readings = np.asarray(readings, dtype=float)
    if times.shape != readings.shape or times.ndim != 1 or len(times) < 4:
        raise FitError(f"{name}: needs at least 4 readings, one per stress time, got {readings.shape} "
                       f"for {times.shape} times")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(readings))):
        raise FitError(f"{name}: a reading or a time is not finite")
    if times[0] != 0 or np.any(np.diff(times) <= 0):
        raise FitError(f"{name}: stress times must start at 0 s and increase")

    # k may come out negative, so that a falling series is still fitted and judged on its values
    start_k = (readings[-1] - readings[0]) / times[-1] ** n_start
    parameters = _MODEL.make_params(vth0=readings[0], k=start_k, n=n_start)
    parameters["n"].set(min=N_LIMITS[0], max=N_LIMITS[1])
    result = _MODEL.fit(readings, parameters, t=times, weights=np.full(len(times), 1 / noise), scale_covar=False)

    n = result.params["n"]
    if not result.success or n.stderr is None or not np.isfinite(n.stderr):
        raise FitError(f"{name}: the power-law fit gave no standard error of n ({result.message})")
    if n.value in N_LIMITS:
        raise FitError(f"{name}: the fitted n sits on its limit {n.value:g}")
    return PowerLaw(result.params["vth0"].value, result.params["k"].value, n.value, n.stderr)


def n_error(times, k, n, noise=NOISE):
    """Standard error of n from the Jacobian of Vth0 + k t^n at these parameters, noise on every reading."""
    times = np.asarray(times, dtype=float)
    power = np.power(times, n)
    log = np.log(times, out=np.zeros_like(times), where=times > 0)
    jacobian = np.column_stack([np.ones_like(times), power, k * power * log])
    covariance = noise ** 2 * np.linalg.inv(jacobian.T @ jacobian)
    return float(np.sqrt(covariance[2, 2]))


def lognormal(values, name="n"):
    """mu and sigma (of ln n) of the lognormal fitted to the values by scipy, with the location held at 0."""
    values = np.asarray(values, dtype=float)
    if len(values) < 3:
        raise FitError(f"{name}: a lognormal fit needs at least 3 values, got {len(values)}")
    if not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise FitError(f"{name}: a lognormal fit needs finite values above 0")
    sigma, _, scale = stats.lognorm.fit(values, floc=0)
    return float(np.log(scale)), float(sigma)


@dataclass(frozen=True)
class Quantiles:
    probability: np.ndarray
    ordered: np.ndarray
    lognormal: np.ndarray
    normal: np.ndarray
    r_lognormal: float
    r_normal: float


def quantiles(values, mu, sigma):
    """QQ data of the values against the fitted lognormal and the fitted normal, with the correlation of each."""
    ordered = np.sort(np.asarray(values, dtype=float))
    count = len(ordered)
    if count < 3:
        raise FitError(f"QQ data need at least 3 values, got {count}")
    probability = (np.arange(1, count + 1) - 0.5) / count
    lognormal_q = stats.lognorm.ppf(probability, sigma, scale=np.exp(mu))
    normal_q = stats.norm.ppf(probability, loc=ordered.mean(), scale=ordered.std())
    return Quantiles(probability, ordered, lognormal_q, normal_q,
                     float(np.corrcoef(lognormal_q, ordered)[0, 1]), float(np.corrcoef(normal_q, ordered)[0, 1]))
