"""Transient step against least D-to-Q."""

# This bench measures what the transient's maximum step does to the D-to-Q
# tests of obmove size. It finds the nominal die's least D-to-Q offsets, then
# runs the same cycles once per step, each in its own session of copies drawn
# from the corner's mismatch library with one seed: a cycle of held D, a first
# fall, and rise and fall in turn at the nominal offsets and 2 ps either side.
# Every copy takes the same offsets, so each copy's difference against the
# smallest step is the step's effect on that die alone.
#
# Run it from the repository root after signoff extract, on one core:
#
#     taskset -c 6 build/venv/bin/python benches/size_step.py --corner tt
#
# It prints each test's mean difference and spread over the copies, and one
# summary line per step, which it also writes to summary.txt in the corner's
# run folder. It exits 1 on a bad option or a test that gave no delay.

import math
import sys
import time
from pathlib import Path

from obmove.char.common import Corner, write_line
from obmove.char.ngspice import SimulationError
from obmove.sizing import bench as benches
from obmove.sizing.sweep import SizingError

# Put this folder on the import path for size_study
sys.path.insert(0, str(Path(__file__).resolve().parent))

from size_study import OptionError, OptionParser, add_options, start  # noqa: E402

# Test each edge at its rounded nominal offset and 2 ps either side, in this order
SHIFTS_PS = (0, 2, -2)

# Report the crossing resolution, since meas rounds its result to seven significant digits
MEAS_DIGITS = 7


def read_steps(text):
    """Return the maximum steps in ps of a comma list, smallest first."""
    try:
        steps = [float(item) for item in text.split(",")]
    except ValueError:
        raise OptionError(f"--steps '{text}' is not a comma list of numbers") from None
    if any(not (math.isfinite(step) and step > 0) for step in steps):
        raise OptionError(f"--steps '{text}' holds a step that is not a positive number")
    if len(set(steps)) != len(steps):
        raise OptionError(f"--steps '{text}' names a step twice")
    if len(steps) < 2:
        raise OptionError(f"--steps '{text}' needs two steps or more to compare")
    return sorted(steps)


def test_cycles(offsets, copies):
    """Return the cycles of every step and the label of each measured cycle.

    offsets holds the rounded nominal offset in ps of each edge. The first
    cycle holds D high and the second lets it fall once, as search_dies does,
    so that every later test follows a test of the other edge.
    """
    cycles = [[None] * copies, [("fall", offsets["fall"])] * copies]
    labels = {1: f"first fall at {offsets['fall']} ps"}
    for shift in SHIFTS_PS:
        for edge in benches.EDGES:
            labels[len(cycles)] = f"{edge} at {offsets[edge] + shift} ps"
            cycles.append([(edge, offsets[edge] + shift)] * copies)
    return cycles, labels


def step_delays(bench, netlist, corner, copies, seed, step, cycles, clock_to_q_ns, run_dir):
    """Run the cycles in one session at one maximum step; return the delays and the CPU seconds."""
    mismatch = Corner(corner.name, f"{corner.process}_mm", corner.vdd, corner.temp)
    with benches.FlopBench(bench, netlist, mismatch, copies, run_dir, f"step_{step:g}ps", seed=seed, twins=False,
                           log=write_line) as flop:
        delays, stop = flop.schedule(cycles, clock_to_q_ns, step, start_high=True)
        cpu = flop.session.cpu_seconds()
    return delays, stop, cpu


def check_delays(delays, labels, step):
    """Stop on a measured test of any copy that gave no delay."""
    for number, label in labels.items():
        for copy, value in enumerate(delays[number]):
            if not isinstance(value, float):
                reason = "an unknown start state" if value == benches.UNKNOWN else "no crossing of Q"
                raise SizingError(f"step {step:g} ps, {label}: copy {copy} gave no delay, {reason}")


def resolution_ps(delay_ps):
    """Return the coarsest rounding in ps of a meas delay up to delay_ps, measured from D's crossing."""
    return 10 ** (math.floor(math.log10(delay_ps * 1e-12)) - (MEAS_DIGITS - 1)) * 1e12


def largest(values):
    """Return the value of greatest magnitude, keeping its sign."""
    return max(values, key=abs)


def main():
    parser = OptionParser(description=__doc__)
    add_options(parser, run_dir="build/size_step", copies=6, corner="tt")
    parser.add_argument("--steps", default="1,5,10,20", help="maximum steps in ps, comma separated")
    try:
        arguments = parser.parse_args()

        # Check the steps ahead of the shared options
        steps = read_steps(arguments.steps)

        # Find the nominal least-delay offsets
        bench, corner, run_dir, begun, offsets, clock_to_q_ns = start(
            arguments, "size_step", lambda bench: f"steps {', '.join(f'{step:g}' for step in steps)} ps")
        write_line(f"size_step: nominal search done after {time.time() - begun:.0f} s; testing rise at "
                   f"{offsets['rise']} ps and fall at {offsets['fall']} ps, and 2 ps either side")

        # Run the same cycles once per step
        cycles, labels = test_cycles(offsets, arguments.copies)
        results, cpus = {}, {}
        for step in steps:
            started = time.time()
            delays, stop, cpus[step] = step_delays(bench, arguments.netlist, corner, arguments.copies,
                                                   arguments.seed, step, cycles, clock_to_q_ns, run_dir)
            check_delays(delays, labels, step)
            results[step] = delays
            write_line(f"size_step: step {step:g} ps: transient of {stop:.1f} ns, {cpus[step]:.1f} CPU s, "
                       f"{time.time() - started:.0f} s")

        # Report the reference delays of the smallest step
        reference = steps[0]
        for number, label in labels.items():
            values = results[reference][number]
            write_line(f"size_step: step {reference:g} ps, {label}: D-to-Q {min(values):.2f} to "
                       f"{max(values):.2f} ps over {len(values)} copies")

        # Compare each larger step with the smallest, copy by copy
        longest = max(value for step in steps for number in labels for value in results[step][number])
        summary = [f"{bench.cell} at {corner.name}, {arguments.copies} copies from {corner.process}_mm, "
                   f"seed {arguments.seed}, against a {reference:g} ps step; rise at {offsets['rise']} ps, "
                   f"fall at {offsets['fall']} ps and 2 ps either side",
                   f"delays rounded to {resolution_ps(longest):g} ps or finer, as meas keeps "
                   f"{MEAS_DIGITS} significant digits of each delay from D's crossing",
                   f"step {reference:g} ps: reference, session {cpus[reference]:.1f} CPU s"]
        for step in steps[1:]:
            means, spreads = [], []
            for number, label in labels.items():
                differences = [value - base for value, base in zip(results[step][number], results[reference][number])]
                means.append(sum(differences) / len(differences))
                spreads.append(max(differences) - min(differences))
                write_line(f"size_step: step {step:g} ps, {label}: mean difference {means[-1]:+.3f} ps, "
                           f"spread {spreads[-1]:.3f} ps; copies "
                           + " ".join(f"{difference:+.3f}" for difference in differences))
            summary.append(f"step {step:g} ps: largest mean difference {largest(means):+.3f} ps, largest spread "
                           f"{max(spreads):.3f} ps over {len(labels)} tests, session {cpus[step]:.1f} CPU s")

        # Print and write the summary
        for line in summary:
            write_line(f"size_step: {line}")
        path = run_dir / "summary.txt"
        path.write_text("\n".join(summary) + "\n")
        write_line(f"size_step: wrote {path} after {time.time() - begun:.0f} s")
    except (OptionError, SizingError, SimulationError, OSError) as error:
        write_line(f"size_step: FAILED: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
