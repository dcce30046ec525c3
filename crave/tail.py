"""Tail model of the mismatch SNM"""

import math
from dataclasses import dataclass

import numpy as np
from scipy import stats

MINIMUM = 3


class TailError(ValueError):
    """Samples that cannot carry a fit"""


@dataclass
class Normal:
    """A normal distribution fitted to samples, in mV"""

    mean: float
    sigma: float
    count: int

    def cdf(self, x):
        return stats.norm.cdf(x, self.mean, self.sigma)


def samples(values, name="samples"):
    """Check a sample set and return it as an array"""
    try:
        values = np.asarray(values, dtype=float).ravel()
    except (TypeError, ValueError):
        raise TailError(f"{name} are not numbers") from None
    if len(values) < MINIMUM:
        raise TailError(f"{len(values)} {name}, at least {MINIMUM} needed for a fit")
    if not np.all(np.isfinite(values)):
        raise TailError(f"{name} hold a value that is not a finite number")
    if np.ptp(values) == 0:
        raise TailError(f"{name} are all {values[0]:g}, a constant set has no spread to fit")
    return values


def fit(values, name="samples"):
    """Fit a normal distribution by its sample mean and sample sigma"""
    values = samples(values, name)
    return Normal(float(np.mean(values)), float(np.std(values, ddof=1)), len(values))


@dataclass
class TailModel:
    """The source paper's model of the SNM as the smaller of two like lobes

    F_SNM(x) = 1 - (1 - F_high(x))^2, with F_high normal (Calhoun and Chandrakasan,
    "Analyzing Static Noise Margin for Sub-threshold SRAM in 65nm CMOS", section
    "Modeling PDF for Mismatch").
    """

    high: Normal

    def cdf(self, x):
        # Write 1 - (1 - F)^2 as F (2 - F), which keeps the far tail from rounding to zero
        below = self.high.cdf(x)
        return below * (2 - below)

    def pdf(self, x):
        return 2 * stats.norm.pdf(x, self.high.mean, self.high.sigma) * (1 - self.high.cdf(x))

    def quantile(self, p):
        probability(p)
        return self.high.mean + self.high.sigma * stats.norm.ppf(1 - math.sqrt(1 - p))


def probability(p):
    """Check a probability strictly between 0 and 1"""
    if not 0 < p < 1:
        raise TailError(f"probability {p} must lie strictly between 0 and 1")
    return p


def tail_model(high):
    """Fit the tail model to SNM-high samples"""
    return TailModel(fit(high, "SNM-high samples"))


def normal_quantile(normal, p):
    """Return the p quantile of a plain normal fit"""
    return normal.mean + normal.sigma * stats.norm.ppf(probability(p))


def failure(model, limit):
    """Return the probability that a cell's SNM falls below the limit"""
    return float(model.cdf(limit))


def array_yield(model, limit, cells):
    """Return the probability that every cell of an array meets the limit"""
    if int(cells) != cells or cells < 1:
        raise TailError(f"array size {cells} must be a whole number of cells, at least 1")
    return float((1 - failure(model, limit)) ** int(cells))


def smaller(high, low):
    """Return the SNM of each sample, the smaller of its two lobes"""
    high = samples(high, "SNM-high samples")
    low = samples(low, "SNM-low samples")
    if high.shape != low.shape:
        raise TailError(f"{len(high)} SNM-high against {len(low)} SNM-low samples")
    return np.minimum(high, low)


def order_bounds(count, p, confidence=0.95):
    """Return the ranks (1-based) of the order statistics that bound the p quantile

    The rank of the true quantile among count samples is binomial, so the two ranks are
    its two-sided confidence limits. For 1000 samples and p = 1% they are the 4th and 16th.
    """
    probability(p)
    lower = int(stats.binom.ppf((1 - confidence) / 2, count, p))
    upper = int(stats.binom.ppf(1 - (1 - confidence) / 2, count, p)) + 1
    return max(lower, 1), min(upper, count)


def interval(values, p, confidence=0.95):
    """Return the order-statistic interval of the p quantile of a sample set"""
    values = np.sort(samples(values))
    lower, upper = order_bounds(len(values), p, confidence)
    return float(values[lower - 1]), float(values[upper - 1]), (lower, upper)


def plot(high, low, model, normal, limit, path):
    """Plot the SNM histogram with the tail model and the plain normal fit"""
    import matplotlib

    matplotlib.use("Agg")
    from matplotlib import pyplot

    snm = smaller(high, low)
    figure, axes = pyplot.subplots(figsize=(6, 4))
    axes.hist(snm, bins=max(10, int(np.sqrt(len(snm)))), density=True, alpha=0.4, color="C0",
              label=f"SNM, {len(snm)} samples")
    x = np.linspace(min(snm.min(), limit) - 3 * normal.sigma, snm.max() + 3 * normal.sigma, 400)
    axes.plot(x, model.pdf(x), color="C1", label="tail model, 2 f_high (1 - F_high)")
    axes.plot(x, stats.norm.pdf(x, normal.mean, normal.sigma), "--", color="C2", label="plain normal fit")
    axes.axvline(limit, color="C3", linestyle=":", label=f"limit {limit:g} mV")
    axes.set_xlabel("hold SNM (mV)")
    axes.set_ylabel("density (1/mV)")
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(path, dpi=120)
    pyplot.close(figure)
    return path
