"""Sizing regression tests."""

import math

import numpy as np
import pytest
from scipy import stats

from obmove.sizing import sweep
from obmove.sizing.regression import (P_LIMIT, Regression, Term, fit_speed, objective, predicted_speed,
                                      regression_worst_delay, sample_worst_delay, worst_speed)
from obmove.sizing.sweep import SizingError

EDGES = ("rise", "fall")

# Draw the synthetic dies from a fixed seed
SEED = 7
DIES = 400
NAMES = ["mn1", "mp1", "mn2", "mp2", "mn3", "mp3"]
CURRENT_MEAN_A = 100e-6
CURRENT_SIGMA_A = 5e-6

# Give three currents a raw coefficient in speed per ampere, and the rest none
TRUE_COEFFICIENTS = {
    "rise": {"mn1": 16.0, "mp2": 12.0, "mn3": 8.0},
    "fall": {"mn1": 10.0, "mp2": 14.0, "mn3": 9.0},
}

# Centre the speed near a least D-to-Q of 400 ps, in 1/ps
MEAN_SPEED = {"rise": 2.5e-3, "fall": 2.4e-3}
SPEED_NOISE = 1e-5

# Shape each die's D-to-Q curve around its own least offset, in ps per ps squared on each side
STEEP_PS = 2.0
GENTLE_PS = 0.25
VERTEX_SIGMA_PS = 3.0
SEARCH_ROUNDS = 8

# Allow four standard errors of the smallest coefficient, 8 per ampere, at this noise and die count
COEFFICIENT_TOLERANCE = 0.05

# Allow over three times the 0.4 % that 400 dies scatter the worst delay through the currents' means and sigmas
REGRESSION_OBJECTIVE_TOLERANCE = 0.015

# Allow the 1.4 % that mean plus 3 sigma of the delay lies under 1 over mean less 3 sigma of the speed,
# and three times the 0.5 % scatter of 400 dies
SAMPLE_OBJECTIVE_TOLERANCE = 0.03

# Spread the speed by 5 %, so that the delays at its mean less and plus 3 sigma lie about 30 % apart
WIDE_COEFFICIENTS = {
    "rise": {"mn1": 20.0, "mp2": 12.0, "mn3": 9.0},
    "fall": {"mn1": 16.0, "mp2": 16.0, "mn3": 8.0},
}

# Allow the sample about 2 % under the truth from the skewed delays, and three times their 0.5 % scatter,
# well below the 26 % that a reversed sign moves the worst delay
WIDE_TOLERANCE = 0.05

# Size the fit like the real Monte Carlo: 40 dies, 17 path currents and a least D-to-Q spread of 0.5 %
MONTE_CARLO_DIES = 40
MONTE_CARLO_NAMES = ["mn1", "mp1", "mn2", "mp2", "mn3", "mp3", "mp4", "mn5", "mp5",
                     "mn6", "mp6", "mn7", "mp7", "mn8", "mp8", "mn9", "mp9"]
MONTE_CARLO_SPREAD = 0.005
MONTE_CARLO_SEEDS = range(100)

# Give three currents shares of the speed variance like the tt and ss fits, and the residual the other 0.33
MONTE_CARLO_SHARES = {"mn1": 0.35, "mp2": 0.20, "mn3": 0.12}

# Keep mn1 in about 95 % of seeds, as seeds 0 to 399 do, less 3 binomial sigmas
LEAST_KEPT_LARGEST = 88

# Keep mp2 in about 80 % of seeds, as seeds 0 to 399 do, less 3 binomial sigmas
LEAST_KEPT_MIDDLE = 68

# Keep mn3 in about 49 % of seeds, as seeds 0 to 399 do, less 3 binomial sigmas
LEAST_KEPT_SMALLEST = 34

# Allow a noise current in 2 % of seeds, as seeds 0 to 399 do, plus 3 Poisson sigmas
MOST_NOISE_RUNS = 6

# Scan one true current against 16 noise currents, on 40 seeds a share to keep the file under 15 s
SCAN_SHARES = (0.10, 0.20, 0.30, 0.40)
SCAN_SEEDS = range(40)

# Report the smallest share kept in this part of the seeds
SCAN_FIGURE_RATE = 0.8

# Plant the strong currents of the elimination cases at this t statistic
STRONG_T = 1e4
PLANT_DIES = 60


def fail_synthetic(message):
    pytest.fail(f"synthetic regression not recovered: {message}")


def synthetic_dies(coefficients=TRUE_COEFFICIENTS):
    """Return the currents, the true speed of each edge and each die's least offset."""
    generator = np.random.default_rng(SEED)
    currents = {name: generator.normal(CURRENT_MEAN_A, CURRENT_SIGMA_A, DIES) for name in NAMES}
    speed, vertex = {}, {}
    for edge in EDGES:
        # Build the speed from the true coefficients plus small noise
        intercept = MEAN_SPEED[edge] - sum(value * CURRENT_MEAN_A for value in coefficients[edge].values())
        speed[edge] = intercept + sum(value * currents[name] for name, value in coefficients[edge].items())
        speed[edge] = speed[edge] + generator.normal(0, SPEED_NOISE, DIES)
        vertex[edge] = generator.normal(0, VERTEX_SIGMA_PS, DIES)
    return currents, speed, vertex


def true_worst_delay(edge, coefficients=TRUE_COEFFICIENTS):
    """Return 1 over the mean less 3 sigma of the speed from the true coefficients."""
    sigma = math.sqrt(sum((value * CURRENT_SIGMA_A) ** 2 for value in coefficients[edge].values()))
    return 1 / worst_speed(MEAN_SPEED[edge], sigma)


def test_synthetic_regression_is_recovered():
    print(f"check: {DIES} synthetic dies through sweep.search and fit_speed give back 3 of {len(NAMES)} currents")
    currents, speed, vertex = synthetic_dies()

    # Evaluate each die's D-to-Q curve at the offsets the search asks for
    def delay(key, offset):
        die, edge = key
        distance = offset - vertex[edge][die]
        return 1 / speed[edge][die] + (STEEP_PS if distance < 0 else GENTLE_PS) * distance * distance

    def measure(wanted):
        return {key: [delay(key, offset) for offset in offsets] for key, offsets in wanted.items()}

    try:
        # Find each die's least D-to-Q with the real search
        starts = {(die, edge): 0 for die in range(DIES) for edge in EDGES}
        least, _, _ = sweep.search(measure, starts, SEARCH_ROUNDS)

        # Fit the speed of each edge and take its worst delays
        means = {name: float(np.mean(values)) for name, values in currents.items()}
        sigmas = {name: float(np.std(values, ddof=1)) for name, values in currents.items()}
        by_regression, by_sample, by_truth = {}, {}, {}
        for edge in EDGES:
            delays = [least[(die, edge)][1] for die in range(DIES)]
            fit = fit_speed(currents, [1 / value for value in delays])
            print(f"check: {edge} keeps {', '.join(term.name for term in fit.terms)}, "
                  f"adjusted R-squared {fit.adjusted_r_squared:.4f}")

            # Check the kept terms and their coefficients
            kept = {term.name: term.raw for term in fit.terms}
            assert set(kept) == set(TRUE_COEFFICIENTS[edge]), (
                f"synthetic regression not recovered: {edge} keeps {sorted(kept)}, "
                f"not {sorted(TRUE_COEFFICIENTS[edge])}")
            for name, true_value in TRUE_COEFFICIENTS[edge].items():
                assert kept[name] == pytest.approx(true_value, rel=COEFFICIENT_TOLERANCE), (
                    f"synthetic regression not recovered: {edge} {name} coefficient {kept[name]:.3f} "
                    f"against {true_value:.3f} per ampere")

            by_regression[edge] = regression_worst_delay(fit, means, sigmas)
            by_sample[edge] = sample_worst_delay(delays)
            by_truth[edge] = true_worst_delay(edge)

        # Take the objective three ways
        truth = objective(by_truth["rise"], by_truth["fall"])
        regression_value = objective(by_regression["rise"], by_regression["fall"])
        sample_value = objective(by_sample["rise"], by_sample["fall"])
    except SizingError as error:
        fail_synthetic(str(error))

    # Compare both objectives with the true one
    print(f"check: objective {truth:.1f} ps true, {regression_value:.1f} ps by regression, "
          f"{sample_value:.1f} ps by sample")
    assert regression_value == pytest.approx(truth, rel=REGRESSION_OBJECTIVE_TOLERANCE), (
        f"synthetic regression not recovered: objective by regression {regression_value:.1f} ps "
        f"against {truth:.1f} ps")
    assert sample_value == pytest.approx(truth, rel=SAMPLE_OBJECTIVE_TOLERANCE), (
        f"synthetic regression not recovered: objective by sample {sample_value:.1f} ps against {truth:.1f} ps")


def test_wide_spread_catches_a_reversed_sign():
    print(f"check: worst delays of a speed spread by 5 % against the truth within {WIDE_TOLERANCE:.0%}, "
          f"and above the mean delay")

    # Draw the wide dies and the statistics of their currents
    currents, speed, _ = synthetic_dies(WIDE_COEFFICIENTS)
    means = {name: float(np.mean(values)) for name, values in currents.items()}
    sigmas = {name: float(np.std(values, ddof=1)) for name, values in currents.items()}
    for edge in EDGES:
        # Take the worst delay three ways
        delays = 1 / speed[edge]
        try:
            by_regression = regression_worst_delay(fit_speed(currents, speed[edge]), means, sigmas)
            by_sample = sample_worst_delay(delays)
            by_truth = true_worst_delay(edge, WIDE_COEFFICIENTS)
        except SizingError as error:
            fail_synthetic(f"{edge}: {error}")
        mean_delay = float(np.mean(delays))

        # Show how far apart the two signs would put the worst delay
        sigma = math.sqrt(sum((value * CURRENT_SIGMA_A) ** 2 for value in WIDE_COEFFICIENTS[edge].values()))
        reversed_sign = 1 / (MEAN_SPEED[edge] + 3 * sigma)
        print(f"check: {edge} worst delay {by_truth:.1f} ps true, {by_regression:.1f} ps by regression, "
              f"{by_sample:.1f} ps by sample, mean {mean_delay:.1f} ps, {reversed_sign:.1f} ps with the sign reversed")

        # Compare with the truth and the mean
        assert by_regression == pytest.approx(by_truth, rel=WIDE_TOLERANCE), (
            f"synthetic regression not recovered: {edge} worst delay by regression {by_regression:.1f} ps "
            f"against {by_truth:.1f} ps")
        assert by_sample == pytest.approx(by_truth, rel=WIDE_TOLERANCE), (
            f"synthetic regression not recovered: {edge} worst delay by sample {by_sample:.1f} ps "
            f"against {by_truth:.1f} ps")
        assert by_regression > mean_delay, (
            f"synthetic regression not recovered: {edge} worst delay by regression {by_regression:.1f} ps "
            f"is not above the mean delay {mean_delay:.1f} ps")


def monte_carlo_dies(seed, shares):
    """Return the 17 currents of 40 dies and a speed of which each true current carries its share."""
    generator = np.random.default_rng(seed)
    raw = generator.normal(size=(MONTE_CARLO_DIES, len(MONTE_CARLO_NAMES)))
    residual = generator.normal(size=MONTE_CARLO_DIES)
    currents = {name: CURRENT_MEAN_A + CURRENT_SIGMA_A * raw[:, index]
                for index, name in enumerate(MONTE_CARLO_NAMES)}

    # Build the speed straight from the currents and the residual, without the search
    speed_sigma = MONTE_CARLO_SPREAD * MEAN_SPEED["rise"]
    speed = MEAN_SPEED["rise"] + math.sqrt(1 - sum(shares.values())) * speed_sigma * residual
    for name, share in shares.items():
        speed = speed + math.sqrt(share) * speed_sigma * raw[:, MONTE_CARLO_NAMES.index(name)]
    return currents, speed


def kept_over_seeds(shares, seeds):
    """Return how many seeds keep each true current, how many keep a noise current, and the fits."""
    kept = dict.fromkeys(shares, 0)
    noise_runs = 0
    fits = []
    for seed in seeds:
        currents, speed = monte_carlo_dies(seed, shares)
        try:
            fit = fit_speed(currents, speed)
        except SizingError as error:
            # Count a fit that keeps no current as keeping none, and stop on any other error
            if "tune nothing" not in str(error):
                fail_synthetic(f"seed {seed}: {error}")
            continue

        # Count the true and the noise currents kept
        names = {term.name for term in fit.terms}
        for name in shares:
            kept[name] += name in names
        noise_runs += bool(names - set(shares))
        fits.append(fit)
    return kept, noise_runs, fits


def test_monte_carlo_size_keeps_true_currents():
    seeds = len(MONTE_CARLO_SEEDS)
    print(f"check: {seeds} seeds of {MONTE_CARLO_DIES} dies and {len(MONTE_CARLO_NAMES)} currents, "
          f"of which {', '.join(f'{name} at {share:.2f}' for name, share in MONTE_CARLO_SHARES.items())} "
          f"carry the speed")

    # Draw and fit every seed
    kept, noise_runs, fits = kept_over_seeds(MONTE_CARLO_SHARES, MONTE_CARLO_SEEDS)

    # Report the rates and how the fits look against the real ones
    for name, share in MONTE_CARLO_SHARES.items():
        print(f"check: {name} at share {share:.2f} kept in {kept[name]} of {seeds} seeds")
    print(f"check: a noise current kept in {noise_runs} of {seeds} seeds, no current kept in {seeds - len(fits)}")
    if fits:
        squares = sorted(fit.r_squared for fit in fits)
        sizes = [len(fit.terms) for fit in fits]
        print(f"check: R-squared {squares[0]:.2f} to {squares[-1]:.2f}, median {squares[len(squares) // 2]:.2f}; "
              f"currents kept {', '.join(f'{size} in {sizes.count(size)} fits' for size in sorted(set(sizes)))}")

    # Hold each rate to its limit
    limits = dict(zip(MONTE_CARLO_SHARES, (LEAST_KEPT_LARGEST, LEAST_KEPT_MIDDLE, LEAST_KEPT_SMALLEST)))
    for name, limit in limits.items():
        assert kept[name] >= limit, (
            f"synthetic regression not recovered: {name} at share {MONTE_CARLO_SHARES[name]:.2f} kept in "
            f"{kept[name]} of {seeds} seeds, fewer than {limit}")
    assert noise_runs <= MOST_NOISE_RUNS, (
        f"synthetic regression not recovered: a noise current kept in {noise_runs} of {seeds} seeds, "
        f"more than {MOST_NOISE_RUNS}")


def test_kept_rate_rises_with_share():
    seeds = len(SCAN_SEEDS)
    print(f"check: one true current against {len(MONTE_CARLO_NAMES) - 1} noise currents on {seeds} seeds, "
          f"at shares {', '.join(f'{share:.2f}' for share in SCAN_SHARES)}")

    # Fit every share on the same seeds
    rates = []
    for share in SCAN_SHARES:
        kept, _, _ = kept_over_seeds({"mn1": share}, SCAN_SEEDS)
        rates.append(kept["mn1"] / seeds)
        print(f"check: share {share:.2f} kept in {kept['mn1']} of {seeds} seeds")

    # Report the smallest share kept often enough, as a figure for the docs
    enough = [share for share, rate in zip(SCAN_SHARES, rates) if rate >= SCAN_FIGURE_RATE]
    if enough:
        print(f"check: smallest share kept in at least {SCAN_FIGURE_RATE:.0%} of seeds: {enough[0]:.2f}")
    else:
        print(f"check: no scanned share kept in {SCAN_FIGURE_RATE:.0%} of seeds")

    # Check that no step up in share keeps the current less often, and that the scan rises overall
    for (low, low_rate), (high, high_rate) in zip(zip(SCAN_SHARES, rates), zip(SCAN_SHARES[1:], rates[1:])):
        assert high_rate >= low_rate, (
            f"synthetic regression not recovered: share {high:.2f} kept in {high_rate:.0%} of seeds, "
            f"less than {low_rate:.0%} at share {low:.2f}")
    assert rates[-1] > rates[0], (
        f"synthetic regression not recovered: share {SCAN_SHARES[-1]:.2f} kept in {rates[-1]:.0%} of seeds, "
        f"no more than {rates[0]:.0%} at share {SCAN_SHARES[0]:.2f}")


def planted(targets, dies=PLANT_DIES, seed=3):
    """Return currents and speed whose full fit gives each current exactly its target p-value.

    targets maps a name to a p-value, or to None for a strong current. The
    residual is made orthogonal to the currents, so the least squares
    coefficients are the planted ones and each t statistic is set by its own
    coefficient.
    """
    generator = np.random.default_rng(seed)
    names = list(targets)
    raw = generator.normal(size=(dies, len(names)))
    design = np.column_stack([np.ones(dies), raw])

    # Make a residual orthogonal to the design, with a sample variance of 1 per degree of freedom
    freedom = dies - len(names) - 1
    residual = generator.normal(size=dies)
    residual -= design @ np.linalg.lstsq(design, residual, rcond=None)[0]
    residual *= math.sqrt(freedom / (residual @ residual))

    # Set each coefficient to the t statistic of its p-value times its standard error
    unscaled = np.linalg.inv(design.T @ design)
    speed = 2.5e-3 + 1e-5 * residual
    coefficients = {}
    for index, name in enumerate(names, start=1):
        t_value = STRONG_T if targets[name] is None else stats.t.isf(targets[name] / 2, freedom)
        coefficients[name] = t_value * math.sqrt(unscaled[index, index]) * 1e-5
        speed = speed + coefficients[name] * raw[:, index - 1]
    currents = {name: CURRENT_MEAN_A + CURRENT_SIGMA_A * raw[:, index] for index, name in enumerate(names)}
    return currents, speed, {name: value / CURRENT_SIGMA_A for name, value in coefficients.items()}


def test_planted_coefficients_come_back_exactly():
    print("check: raw coefficients, intercept, shares and R-squared of planted data")
    currents, speed, coefficients = planted({"mn1": None, "mp2": None})
    fit = fit_speed(currents, speed)
    intercept = 2.5e-3 - sum(value * CURRENT_MEAN_A for value in coefficients.values())
    assert [term.name for term in fit.terms] == ["mn1", "mp2"]
    assert fit.intercept == pytest.approx(intercept, rel=1e-9)
    assert fit.dies == PLANT_DIES and fit.dropped == []
    speed_sigma = float(np.std(speed, ddof=1))
    for term in fit.terms:
        assert term.raw == pytest.approx(coefficients[term.name], rel=1e-9)
        current_sigma = float(np.std(currents[term.name], ddof=1))
        assert term.normalised == pytest.approx(term.raw * current_sigma / speed_sigma, rel=1e-9)
        assert term.share == pytest.approx(term.normalised ** 2, rel=1e-12)
    assert 0 < fit.adjusted_r_squared < fit.r_squared < 1


def test_equations_by_hand():
    # Work out the two kept currents by hand.
    # Equation (4): 1e-3 + 10 x 100e-6 + 20 x 50e-6 = 3e-3 per ps.
    # Equation (5): sqrt((10 x 3e-6)^2 + (20 x 2e-6)^2) = sqrt(9e-10 + 16e-10) = 5e-5 per ps.
    # Equation (8): 3e-3 - 3 x 5e-5 = 2.85e-3 per ps, so the worst delay is 1 / 2.85e-3 = 350.877 ps.
    # Equation (10): sqrt(300^2 + 400^2) = 500 ps.
    print("check: Equations (4), (5), (8) and (10) against numbers worked out by hand")
    terms = [Term("mn1", 0.6, 10.0, 1e-9, 0.36), Term("mp2", 0.8, 20.0, 1e-9, 0.64)]
    fit = Regression(terms, 1e-3, 0.99, 0.99, [], 40)
    means = {"mn1": 100e-6, "mp2": 50e-6, "mn2": 1.0}
    sigmas = {"mn1": 3e-6, "mp2": 2e-6, "mn2": 1.0}
    mean, sigma = predicted_speed(fit, means, sigmas)
    assert mean == pytest.approx(3e-3, rel=1e-12)
    assert sigma == pytest.approx(5e-5, rel=1e-12)
    assert worst_speed(mean, sigma) == pytest.approx(2.85e-3, rel=1e-12)
    assert regression_worst_delay(fit, means, sigmas) == pytest.approx(350.877193, rel=1e-9)
    assert objective(300.0, 400.0) == pytest.approx(500.0, rel=1e-12)
    assert objective(400.0, 300.0) == pytest.approx(500.0, rel=1e-12)


def test_sample_worst_delay_by_hand():
    # Work out 98, 100 and 102 ps by hand: mean 100, sample variance (4 + 0 + 4) / 2 = 4, so 100 + 3 x 2 = 106 ps
    print("check: sample worst delay of 98, 100 and 102 ps is 106 ps")
    assert sample_worst_delay([98.0, 100.0, 102.0]) == pytest.approx(106.0, rel=1e-12)

    # Take two delays, the fewest that give a sample sigma, and refuse one
    print("check: two delays are enough, one is refused")
    assert sample_worst_delay([99.0, 101.0]) == pytest.approx(100.0 + 3 * math.sqrt(2), rel=1e-12)
    with pytest.raises(SizingError, match="too few"):
        sample_worst_delay([100.0])
    with pytest.raises(SizingError, match="not finite"):
        sample_worst_delay([100.0, float("nan")])


def test_worst_speed_at_zero_fails():
    print("check: a worst speed just above zero passes, at zero and below it fails")
    assert worst_speed(3.0, 0.999) == pytest.approx(0.003)
    with pytest.raises(SizingError, match="not above zero"):
        worst_speed(3.0, 1.0)
    with pytest.raises(SizingError, match="not above zero"):
        worst_speed(3.0, 1.001)


def test_missing_or_garbled_equation_inputs_fail():
    print("check: a kept current without a mean or sigma, a NaN sigma and a negative delay fail")
    fit = Regression([Term("mn1", 1.0, 10.0, 1e-9, 1.0)], 1e-3, 0.99, 0.99, [], 40)
    with pytest.raises(SizingError, match="mn1"):
        predicted_speed(fit, {"mp1": 1e-4}, {"mn1": 1e-6})
    with pytest.raises(SizingError, match="mn1"):
        predicted_speed(fit, {"mn1": 1e-4}, {})
    with pytest.raises(SizingError, match="not usable"):
        predicted_speed(fit, {"mn1": 1e-4}, {"mn1": float("nan")})
    with pytest.raises(SizingError, match="rise"):
        objective(-1.0, 400.0)
    with pytest.raises(SizingError, match="fall"):
        objective(300.0, float("nan"))


def test_term_just_above_limit_is_dropped():
    above = P_LIMIT * 1.1
    print(f"check: a current at p = {above:g}, just above {P_LIMIT:g}, is dropped with that p-value")
    currents, speed, _ = planted({"mn1": None, "mp1": above})
    fit = fit_speed(currents, speed)
    assert [term.name for term in fit.terms] == ["mn1"]
    assert len(fit.dropped) == 1
    assert fit.dropped[0][0] == "mp1"
    assert fit.dropped[0][1] == pytest.approx(above, rel=1e-6)


def test_terms_below_limit_are_kept():
    below = P_LIMIT * 0.9
    print(f"check: a current at p = {below:g}, just below {P_LIMIT:g}, is kept and nothing is dropped")
    currents, speed, _ = planted({"mn1": None, "mp1": below})
    fit = fit_speed(currents, speed)
    assert [term.name for term in fit.terms] == ["mn1", "mp1"]
    assert fit.dropped == []
    assert fit.terms[1].p_value == pytest.approx(below, rel=1e-6)


@pytest.mark.parametrize("first, second", [("mp1", "mn2"), ("mn2", "mp1")])
@pytest.mark.parametrize("larger", ["mp1", "mn2"])
def test_largest_p_value_is_dropped_first(first, second, larger):
    print(f"check: with {first} before {second} in the dict, {larger} has the larger p-value and goes first")
    targets = {"mn1": None, first: None, second: None}
    for name in (first, second):
        targets[name] = 0.6 if name == larger else 0.2
    currents, speed, _ = planted(targets)
    fit = fit_speed(currents, speed)
    assert fit.dropped[0][0] == larger
    assert fit.dropped[0][1] == pytest.approx(0.6, rel=1e-6)
    assert [term.name for term in fit.terms] == ["mn1"]


def test_noise_only_fails():
    print("check: currents that are all noise leave no term, which fails")
    generator = np.random.default_rng(5)
    currents = {name: generator.normal(CURRENT_MEAN_A, CURRENT_SIGMA_A, 40) for name in NAMES[:3]}
    speed = generator.normal(2.5e-3, 1e-4, 40)
    with pytest.raises(SizingError, match="tune nothing"):
        fit_speed(currents, speed)


def test_die_count_limit():
    print("check: two currents need 4 dies, 3 dies fail")
    currents, speed, _ = planted({"mn1": None, "mp1": None}, dies=4)
    assert len(fit_speed(currents, speed).terms) == 2
    with pytest.raises(SizingError, match="too few"):
        fit_speed({name: values[:3] for name, values in currents.items()}, speed[:3])


def test_bad_inputs_fail():
    currents, speed, _ = planted({"mn1": None, "mp1": None})

    print("check: unequal lengths fail")
    with pytest.raises(SizingError, match="mp1"):
        fit_speed({"mn1": currents["mn1"], "mp1": currents["mp1"][:-1]}, speed)

    print("check: a NaN current and an infinite speed fail")
    broken = dict(currents, mp1=np.append(currents["mp1"][:-1], np.nan))
    with pytest.raises(SizingError, match="not finite"):
        fit_speed(broken, speed)
    with pytest.raises(SizingError, match="not finite"):
        fit_speed(currents, np.append(speed[:-1], np.inf))

    print("check: a current and a speed without spread fail")
    with pytest.raises(SizingError, match="no spread"):
        fit_speed(dict(currents, mp1=np.full(PLANT_DIES, CURRENT_MEAN_A)), speed)
    with pytest.raises(SizingError, match="no spread"):
        fit_speed(currents, np.full(PLANT_DIES, 2.5e-3))

    print("check: a value that is not a number, no currents and two equal currents fail")
    with pytest.raises(SizingError, match="not a number"):
        fit_speed(dict(currents, mp1=["1e-4"] * (PLANT_DIES - 1) + ["high"]), speed)
    with pytest.raises(SizingError, match="no currents"):
        fit_speed({}, speed)
    with pytest.raises(SizingError, match="linearly dependent"):
        fit_speed(dict(currents, mn2=currents["mn1"]), speed)
