"""Monte Carlo and regression of a flip-flop, corner by corner."""

import concurrent.futures
import csv
import math
import time
from pathlib import Path

import numpy as np

from obmove.char.common import CharError, load_toml, read_corners, write_line
from obmove.char.ngspice import SimulationError
from obmove.sizing import bench as benches
from obmove.sizing import liberty_check, regression
from obmove.sizing.paths import read_bench
from obmove.sizing.sweep import SizingError

# Refuse a die measured twice whose two least delays differ by this much, a quarter of the 1 ps resolution asked for
REPEAT_LIMIT_PS = 0.25

# Refuse a twin whose current follows its devices' delvto less closely than this multiple correlation
TWIN_CORRELATION = 0.99


def corner_libraries(config):
    """Return the first Liberty file of each corner of a sign-off configuration."""
    data = load_toml(config, SizingError)
    libraries = {}
    for entry in data.get("corner", []):
        if entry.get("lib"):
            libraries[entry["name"]] = entry["lib"][0]
    return libraries


def sessions(dies, per_session, seed):
    """Return the seed and die count of each session, one seed a session from the first."""
    if dies < 1 or per_session < 1:
        raise SizingError(f"{dies} dies in sessions of {per_session} is no run")
    count = math.ceil(dies / per_session)
    return [(seed + index, min(per_session, dies - index * per_session)) for index in range(count)]


def nominal_job(bench_path, netlist, corner, run_dir):
    """Run the nominal die of one corner in a worker."""
    bench = read_bench(bench_path)
    return benches.nominal(bench, netlist, corner, run_dir, write_line)


def session_job(bench_path, netlist, corner, dies, seed, starts, clock_to_q_ns, run_dir, repeats, nominal_delvtos):
    """Run one Monte Carlo session in a worker."""
    bench = read_bench(bench_path)
    return benches.monte_carlo(bench, netlist, corner, dies, seed, starts, clock_to_q_ns, run_dir, write_line,
                               repeats, nominal_delvtos)


def twin_correlations(kinds, currents, delvtos):
    """Return, by variable, the multiple correlation of each path current with its devices' delvto.

    delvtos gives, by variable, one delvto a die for a single device or one
    list a die for a stack. A higher threshold lowers an NMOS path's current,
    so each NMOS coefficient must be negative. A PMOS delvto raises a negative
    threshold towards zero, so each PMOS coefficient must be positive. A
    wrong sign, or a correlation below TWIN_CORRELATION, means that the twins
    do not follow their dies. It returns the correlation, negative where a
    sign is wrong, and whether it holds.
    """
    result = {}
    for variable, kind in kinds.items():
        if variable not in currents or variable not in delvtos:
            raise SizingError(f"{variable}: no currents or delvto to correlate")
        current = np.asarray(currents[variable], dtype=float)
        shifts = np.asarray(delvtos[variable], dtype=float)
        if shifts.ndim == 1:
            shifts = shifts[:, None]
        if len(current) != len(shifts) or len(current) < shifts.shape[1] + 2:
            raise SizingError(f"{variable}: {len(current)} currents against {len(shifts)} delvto values")
        if np.ptp(current) == 0 or np.any(np.ptp(shifts, axis=0) == 0):
            raise SizingError(f"{variable}: currents or delvto have no spread")

        # Fit the current to the delvto of each device and a constant
        design = np.column_stack([np.ones(len(current)), shifts])
        coefficients = np.linalg.lstsq(design, current, rcond=None)[0]
        residual = current - design @ coefficients
        explained = 1 - float(residual @ residual) / float(((current - current.mean()) ** 2).sum())
        correlation = max(explained, 0.0) ** 0.5
        wanted = -1 if kind == "nfet" else 1
        if np.any(coefficients[1:] * wanted <= 0):
            correlation = -correlation
        result[variable] = (correlation, correlation >= TWIN_CORRELATION)
    return result


def write_dies(path, variables, rows):
    """Write one line per die: seed, index, path currents in uA, least D-to-Q and its offset per edge."""
    with open(path, "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(["seed", "die"] + [f"{name}_ua" for name in variables]
                        + [f"{edge}_{kind}" for edge in benches.EDGES for kind in ("least_ps", "offset_ps")])
        for seed, die in rows:
            writer.writerow([seed, die.index] + [f"{die.currents[name] * 1e6:.6f}" for name in variables]
                            + [f"{die.least[edge][index]:.4f}" for edge in benches.EDGES for index in (1, 0)])


def regression_lines(edge, fit, means, speed_mean):
    """Return the report lines of one edge's regression.

    The elasticity of a term is the share by which the speed moves when the
    path's current moves by a share, K_j mu_j / mu_O.
    """
    lines = [f"{edge}: {len(fit.terms)} terms kept of {len(fit.terms) + len(fit.dropped)}, "
             f"R-squared {fit.r_squared:.3f}, adjusted {fit.adjusted_r_squared:.3f}, sum of shares "
             f"{sum(term.share for term in fit.terms):.3f}, {fit.dies} dies",
             f"  {'term':<6}{'normalised':>12}{'per uA (1/ns)':>15}{'p-value':>11}{'share':>8}{'elasticity':>12}"]
    for term in sorted(fit.terms, key=lambda term: -abs(term.normalised)):
        elasticity = term.raw * means[term.name] / speed_mean
        lines.append(f"  {term.name:<6}{term.normalised:>12.4f}{term.raw * 1e-6:>15.6f}{term.p_value:>11.2e}"
                     f"{term.share:>8.3f}{elasticity:>12.4f}")
    if fit.dropped:
        lines.append("  dropped in turn: " + ", ".join(f"{name} (p {value:.3g})" for name, value in fit.dropped))
    return lines


def analyse(corner, bench, nominal, settled, dies, seeds, twice, nominal_copy, twins, library):
    """Fit, compare and report one corner; return its report lines and whether every check held."""
    lines = [f"{bench.cell} at {corner.name}: {len(dies)} dies from seeds {', '.join(map(str, seeds))}"]
    held = True

    # Check that each twin's current follows its die's delvto
    for variable, (correlation, good) in twins.items():
        if not good:
            lines.append(f"  twin {variable}: current against delvto correlates at {correlation:+.3f}, "
                         f"against {TWIN_CORRELATION} with the device's sign, FAIL")
            held = False
    lines.append(f"twins: the least correlation of a path current with its devices' delvto is "
                 f"{min(value for value, _ in twins.values()):.4f}, against {TWIN_CORRELATION}")

    # Fit speed on the path currents, edge by edge
    variables = list(bench.variables)
    currents = {name: [die.currents[name] for die in dies] for name in variables}
    means = {name: float(np.mean(values)) for name, values in currents.items()}
    sigmas = {name: float(np.std(values, ddof=1)) for name, values in currents.items()}
    worst = {}
    for edge in benches.EDGES:
        delays = [die.least[edge][1] for die in dies]
        speed = [1000 / delay for delay in delays]
        fit = regression.fit_speed(currents, speed)
        lines += regression_lines(edge, fit, means, float(np.mean(speed)))

        # Compare the speed's mean and sigma by the sample and by Equations (4) and (5)
        fit_mean, fit_sigma = regression.predicted_speed(fit, means, sigmas)
        sample_sigma = float(np.std(speed, ddof=1))
        lines.append(f"  speed mean {np.mean(speed):.6f} 1/ns by the sample, {fit_mean:.6f} by (4); sigma "
                     f"{sample_sigma:.6f} by the sample, {fit_sigma:.6f} by (5), where the explained part of the "
                     f"sample gives {math.sqrt(fit.r_squared) * sample_sigma:.6f}")
        by_sample = regression.sample_worst_delay(delays)
        by_regression = regression.regression_worst_delay(fit, means, sigmas) * 1000
        worst[edge] = (by_sample, by_regression)
        lines.append(f"  least D-to-Q mean {np.mean(delays):.2f} ps, sigma {np.std(delays, ddof=1):.2f} ps; "
                     f"mu + 3 sigma {by_sample:.2f} ps by the sample, {by_regression:.2f} ps by Equation (9)")

    # Combine the edges by Equation (10)
    sample_objective = regression.objective(worst["rise"][0], worst["fall"][0])
    fit_objective = regression.objective(worst["rise"][1], worst["fall"][1])
    lines.append(f"objective (10): {sample_objective:.2f} ps by the sample, {fit_objective:.2f} ps by the regression, "
                 f"ratio {fit_objective / sample_objective:.4f}")

    # Compare the nominal die with Liberty's setup plus clock-to-Q
    lines.append(f"nominal die: least D-to-Q rise {nominal['rise'][1]:.2f} ps at {nominal['rise'][0]:.2f} ps, "
                 f"fall {nominal['fall'][1]:.2f} ps at {nominal['fall'][0]:.2f} ps; settled clock-to-Q rise "
                 f"{settled['rise'] * 1000:.1f} ps, fall {settled['fall'] * 1000:.1f} ps")
    sums = liberty_check.liberty_sum(library, bench.cell, bench.data, bench.clock, bench.output, bench.slew_ns,
                                     bench.slew_ns, bench.load_pf)
    for edge, least, setup, clock_to_q, total, ratio, verdict, highest in liberty_check.compare(
            {edge: nominal[edge][1] for edge in benches.EDGES}, sums):
        lines.append(f"  {edge}: Liberty setup {setup:.2f} + clock-to-Q {clock_to_q:.2f} = {total:.2f} ps, "
                     f"least / sum {ratio:.4f} against {liberty_check.LOW_RATIO:.2f} or more, least "
                     f"{least:.2f} ps against a ceiling of {highest:.2f} ps, {verdict}")
        held = held and verdict == "pass"

    # Compare the copy that took the nominal delvto with the nominal session, and each die measured twice
    if not nominal_copy:
        raise SizingError(f"{corner.name}: no copy measured the nominal die inside the Monte Carlo session")
    pairs = [(f"nominal die {edge}, in the Monte Carlo session and alone", nominal_copy[edge][1], nominal[edge][1])
             for edge in benches.EDGES]
    pairs += [(f"die {index} {edge} measured twice", first, second) for index, edge, first, second in twice]
    repeat_report, repeats_held = repeat_check(pairs, corner.name)
    return lines + repeat_report, held and repeats_held


def repeat_check(pairs, label):
    """Return report lines and whether the two least delays of each pair lie within REPEAT_LIMIT_PS.

    pairs holds (name, first, second) in ps. No pair, or one whose delay is
    no finite number, stops the run, since a repeat that was not measured
    proves nothing.
    """
    if not any(name.endswith("measured twice") for name, _, _ in pairs):
        raise SizingError(f"{label}: no die was measured twice")
    lines, held = [], True
    for name, first, second in pairs:
        if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in (first, second)):
            raise SizingError(f"{label}: {name} gave {first} and {second}, not two delays")
        difference = abs(first - second)
        verdict = "pass" if difference < REPEAT_LIMIT_PS else "FAIL"
        held = held and verdict == "pass"
        lines.append(f"  {name}: {first:.3f} and {second:.3f} ps, difference {difference:.3f} ps against "
                     f"{REPEAT_LIMIT_PS} ps, {verdict}")
    return lines, held


def size_cell(bench_path, config, netlist, corner_names, dies, seed, out_dir, runs_dir, jobs, log=write_line):
    """Run the Monte Carlo and the regression of one cell at the named corners; return True if all held."""
    bench = read_bench(bench_path)
    try:
        corners = {corner.name: corner for corner in read_corners(config)}
    except CharError as error:
        raise SizingError(str(error)) from None
    libraries = corner_libraries(config)
    names = corner_names or list(corners)
    for name in names:
        if name not in corners:
            raise SizingError(f"{config} has no corner {name}")
        if name not in libraries:
            raise SizingError(f"{config}: corner {name} names no Liberty file")
    if not Path(netlist).is_file():
        raise SizingError(f"no extracted netlist at {netlist}")
    dies = dies or bench.dies
    seed = seed or bench.seed
    plan = sessions(dies, bench.dies, seed)
    log(f"size {bench.cell}: {dies} dies a corner in {len(plan)} sessions, seeds "
        f"{', '.join(str(seed) for seed, _ in plan)}, at {', '.join(names)}, {jobs} at once")

    # Run the nominal die of every corner, then every session
    begun = time.time()
    results = {}
    with concurrent.futures.ProcessPoolExecutor(max_workers=jobs) as pool:
        nominal_runs = {name: pool.submit(nominal_job, bench_path, netlist, corners[name],
                                          Path(runs_dir) / name / "nominal") for name in names}
        session_runs = {}
        for name in names:
            nominal, settled, nominal_delvtos = nominal_runs[name].result()
            starts = {edge: round(nominal[edge][0]) for edge in benches.EDGES}
            for number, (session_seed, count) in enumerate(plan):
                session_runs[(name, session_seed)] = pool.submit(
                    session_job, bench_path, netlist, corners[name], count, session_seed, starts,
                    max(settled.values()), Path(runs_dir) / name / f"seed{session_seed}",
                    benches.REPEAT_DIES if number == 0 else 0, nominal_delvtos if number == 0 else None)
            results[name] = (nominal, settled)
        outcomes = {key: run.result() for key, run in session_runs.items()}
    log(f"size {bench.cell}: simulations took {time.time() - begun:.0f} s")

    # Write and analyse each corner
    held = True
    for name in names:
        rows, twice, shifts = [], [], {variable: [] for variable in bench.variables}
        first = outcomes[(name, plan[0][0])]
        for session_seed, _ in plan:
            outcome = outcomes[(name, session_seed)]
            rows += [(session_seed, die) for die in outcome.dies]
            twice += outcome.twice
            for die in outcome.dies:
                for variable in bench.variables:
                    chain = outcome.delvtos[die.index][variable]
                    shifts[variable].append([chain[index] for index in sorted(chain)])
        folder = Path(out_dir) / name
        folder.mkdir(parents=True, exist_ok=True)
        write_dies(folder / "dies.csv", list(bench.variables), rows)
        nominal, settled = results[name]
        currents = {variable: [die.currents[variable] for _, die in rows] for variable in bench.variables}
        twins = twin_correlations(first.kinds, currents, shifts)
        lines, corner_held = analyse(corners[name], bench, nominal, settled, [die for _, die in rows],
                                     [seed for seed, _ in plan], twice, first.nominal, twins, libraries[name])
        (folder / "report.txt").write_text("\n".join(lines) + "\n")
        for line in lines:
            log(line)
        held = held and corner_held
    return held


def size_command(arguments):
    """Run obmove size from its parsed arguments."""
    try:
        held = size_cell(arguments.bench, arguments.config, arguments.netlist,
                         arguments.corners.split(",") if arguments.corners else None, arguments.dies,
                         arguments.seed, arguments.out, arguments.runs, arguments.jobs)
    except (SizingError, SimulationError, CharError, OSError) as error:
        write_line(f"size: FAILED: {error}")
        return 1
    if not held:
        write_line("size: FAILED: a check above missed")
        return 1
    write_line("size: done")
    return 0
