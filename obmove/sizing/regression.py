"""Regression of operation speed on path currents."""

import math
from dataclasses import dataclass

import numpy as np
import statsmodels.api as sm

from obmove.sizing.sweep import SizingError

# Keep a current while its p-value lies below 0.1 %, the significance level of
# Process Variation Aware D-Flip-Flop Design using Regression Analysis, Section IV-A
P_LIMIT = 0.001

# Take the worst case 3 sigma from the mean, as in Equation (8)
WORST_SIGMAS = 3

# Call values no further apart than this share of their size constant
SPREAD_ROUNDING = 1e-12


@dataclass(frozen=True)
class Term:
    """One current kept in the regression."""
    name: str
    normalised: float
    raw: float
    p_value: float
    share: float


@dataclass(frozen=True)
class Regression:
    """Operation speed as a constant plus a sum of path currents."""
    terms: list
    intercept: float
    r_squared: float
    adjusted_r_squared: float
    dropped: list
    dies: int


def finite_values(name, values):
    """Return values as a float array, or stop on a value that is not a finite number."""
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise SizingError(f"{name}: a value is not a number ({error})") from None
    if array.ndim != 1:
        raise SizingError(f"{name}: the values are not one sequence")
    if not np.all(np.isfinite(array)):
        raise SizingError(f"{name}: a value is not finite")
    return array


def standardised(name, values):
    """Return values at mean 0 and sample sigma 1, with their mean and sample sigma."""
    # Treat a spread within rounding of the values as none, since a constant's sigma comes out a little above 0
    if np.ptp(values) <= SPREAD_ROUNDING * np.max(np.abs(values)):
        raise SizingError(f"{name}: the values have no spread")
    mean = float(np.mean(values))
    sigma = float(np.std(values, ddof=1))
    return (values - mean) / sigma, mean, sigma


def fit_speed(currents, speed, limit=P_LIMIT):
    """Return the regression of speed on the currents that stay below limit.

    currents maps a variable name to its per-die on-currents in A, and speed
    holds the per-die operation speed. Each round drops the current with the
    largest p-value until every p-value lies below limit.
    """
    if not currents:
        raise SizingError("no currents to fit the speed against")

    # Check the inputs
    speed = finite_values("speed", speed)
    dies = len(speed)
    values = {}
    for name, sequence in currents.items():
        values[name] = finite_values(name, sequence)
        if len(values[name]) != dies:
            raise SizingError(f"{name}: {len(values[name])} values against {dies} speeds")
    if dies < len(values) + 2:
        raise SizingError(f"{dies} dies are too few for {len(values)} currents, which need {len(values) + 2}")

    # Standardise every current and the speed
    speed_normal, speed_mean, speed_sigma = standardised("speed", speed)
    normal, means, sigmas = {}, {}, {}
    for name, array in values.items():
        normal[name], means[name], sigmas[name] = standardised(name, array)

    # Drop the current of the largest p-value until all lie below the limit
    kept = list(values)
    dropped = []
    while kept:
        fit = fit_once(kept, normal, speed_normal)
        p_values = dict(zip(kept, fit.pvalues[1:]))
        worst = max(kept, key=p_values.get)
        if p_values[worst] < limit:
            break
        dropped.append((worst, float(p_values[worst])))
        kept.remove(worst)
    if not kept:
        raise SizingError(f"no current has a p-value below {limit:g}, so the regression would tune nothing")

    # Turn normalised coefficients into speed per ampere
    terms = []
    for index, name in enumerate(kept, start=1):
        normalised = float(fit.params[index])
        raw = normalised * speed_sigma / sigmas[name]
        terms.append(Term(name, normalised, raw, float(fit.pvalues[index]), normalised * normalised))
    intercept = speed_mean + speed_sigma * float(fit.params[0]) - sum(term.raw * means[term.name] for term in terms)
    return Regression(terms, intercept, float(fit.rsquared), float(fit.rsquared_adj), dropped, dies)


def fit_once(kept, normal, speed_normal):
    """Return the least squares fit of the normalised speed on the kept currents and a constant."""
    design = sm.add_constant(np.column_stack([normal[name] for name in kept]), has_constant="add")

    # Stop on currents that move together, since their p-values would mean nothing
    if np.linalg.matrix_rank(design) < design.shape[1]:
        raise SizingError(f"the currents {', '.join(kept)} are linearly dependent")
    fit = sm.OLS(speed_normal, design).fit()
    if not np.all(np.isfinite(fit.pvalues)):
        raise SizingError(f"the fit on {', '.join(kept)} gives p-values that are not finite")
    return fit


def predicted_speed(regression, means, sigmas):
    """Return the mean and sigma of the speed from current means and sigmas, by Equations (4) and (5)."""
    mean = regression.intercept
    variance = 0.0
    for term in regression.terms:
        if term.name not in means or term.name not in sigmas:
            raise SizingError(f"{term.name}: the regression keeps this current but no mean or sigma is given")
        current_mean, current_sigma = float(means[term.name]), float(sigmas[term.name])
        if not (math.isfinite(current_mean) and math.isfinite(current_sigma)) or current_sigma < 0:
            raise SizingError(f"{term.name}: mean {current_mean:g} and sigma {current_sigma:g} are not usable")
        mean += term.raw * current_mean
        variance += (term.raw * current_sigma) ** 2
    return mean, math.sqrt(variance)


def worst_speed(mean, sigma):
    """Return the speed 3 sigma below the mean, by Equation (8)."""
    worst = mean - WORST_SIGMAS * sigma
    if not worst > 0:
        raise SizingError(f"the worst speed, {mean:g} less {WORST_SIGMAS} x {sigma:g}, is not above zero")
    return worst


def regression_worst_delay(regression, means, sigmas):
    """Return the worst delay as 1 over the worst speed, by Equations (9), (11) and (12)."""
    return 1 / worst_speed(*predicted_speed(regression, means, sigmas))


def sample_worst_delay(delays):
    """Return the mean plus 3 sample sigma of the delays themselves."""
    delays = finite_values("delays", delays)
    if len(delays) < 2:
        raise SizingError(f"{len(delays)} delays are too few for a sample sigma")
    return float(np.mean(delays) + WORST_SIGMAS * np.std(delays, ddof=1))


def objective(rise, fall):
    """Return the objective of the rise and fall worst delays, by Equation (10)."""
    for name, delay in (("rise", rise), ("fall", fall)):
        if not (isinstance(delay, (int, float)) and math.isfinite(delay) and delay > 0):
            raise SizingError(f"the {name} worst delay {delay!r} is not a positive number")
    return math.hypot(rise, fall)
