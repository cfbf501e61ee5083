"""Preceding test against D-to-Q."""

# This bench measures how much the offset of the test before a D-to-Q test
# moves it. obmove size runs every test right after a test of the other edge,
# and within a search that test's offset varies by a few ps between rounds and
# dies. The bench finds the nominal die's least D-to-Q offsets, then runs one
# transient in one session of copies drawn from the corner's mismatch library
# with one seed. Each copy takes the same chain of tests, in which a rise test
# at the nominal rise offset follows a fall test at the nominal fall offset,
# at 4 ps more and at 20 ps more, and the same with the edges exchanged. A test
# after a cycle of held D, and the nominal case once more at the end, come
# last. At least two tests at the nominal offsets stand before each measured
# pair, so that the cases differ only in the preceding test.
#
# Run it from the repository root after signoff extract, on one core:
#
#     taskset -c 6 build/venv/bin/python benches/size_history.py --corner ss
#
# It prints each copy's tests and their differences against the nominal case,
# and summary lines, which it also writes to summary.txt in the corner's run
# folder. It exits 1 on any error or a test that gave no delay.

import sys
import time
from pathlib import Path

from obmove.char.common import Corner, write_line
from obmove.sizing import bench as benches

# Put this folder on the import path for size_study
sys.path.insert(0, str(Path(__file__).resolve().parent))

from size_study import OptionError, OptionParser, add_options, start  # noqa: E402

# Move the preceding test this far from its nominal offset, in ps
SHIFTS_PS = (4, 20)

# Stand this many tests at the nominal offsets before each measured pair
LEAD_TESTS = 2

# Run the transient at the search's step
STEP_PS = benches.FINE_STEP_PS

OTHER = {"rise": "fall", "fall": "rise"}


class Chain:
    """One chain of tests that every copy takes, with D starting high."""

    def __init__(self, offsets):
        self.offsets = offsets
        self.tests = []
        self.high = True
        self.cases = {}  # cycle number by (edge, case)

        # Capture D high, then let it fall once, as search_dies does
        self.add(None)
        self.add(("fall", offsets["fall"]))

    def add(self, entry):
        """Append one cycle and return its number."""
        self.tests.append(entry)
        if entry is not None:
            self.high = entry[0] == "rise"
        return len(self.tests) - 1

    def lead(self, high):
        """Append tests at the nominal offsets, at least LEAD_TESTS of them, until D stands at the level."""
        for _ in range(LEAD_TESTS):
            self.standard()
        if self.high != high:
            self.standard()

    def standard(self):
        """Append the next edge at its nominal offset."""
        edge = "fall" if self.high else "rise"
        self.add((edge, self.offsets[edge]))

    def after(self, edge, case, shift):
        """Append a test of edge at its nominal offset after a test of the other edge moved by shift ps."""
        other = OTHER[edge]
        self.lead(high=other == "fall")
        self.add((other, self.offsets[other] + shift))
        self.cases[(edge, case)] = self.add((edge, self.offsets[edge]))

    def after_held(self, edge):
        """Append a test of edge at its nominal offset after a cycle that holds D."""
        self.lead(high=edge == "fall")
        self.add(None)
        self.cases[(edge, "held")] = self.add((edge, self.offsets[edge]))


def case_label(edge, case, offsets):
    """Return the text of one case."""
    other = OTHER[edge]
    test = f"{edge} at {offsets[edge]} ps"
    if case == "held":
        return f"{test} after a cycle of held D"
    if case in ("nominal", "repeat"):
        tail = ", once more at the end" if case == "repeat" else ""
        return f"{test} after {other} at {offsets[other]} ps{tail}"
    return f"{test} after {other} at {offsets[other] + int(case[1:])} ps ({case} ps)"


def build_chain(offsets):
    """Return the chain of every case: nominal, each shift, held D and nominal once more, per edge."""
    chain = Chain(offsets)
    for edge in benches.EDGES:
        chain.after(edge, "nominal", 0)
    for edge in benches.EDGES:
        for shift in SHIFTS_PS:
            chain.after(edge, f"+{shift}", shift)
    for edge in benches.EDGES:
        chain.after_held(edge)
    for edge in benches.EDGES:
        chain.after(edge, "repeat", 0)
    return chain


def check_delays(delays, tests):
    """Stop on any test of any copy that gave no delay, since a failed capture breaks the chain after it."""
    for number, entry in enumerate(tests):
        if entry is None:
            continue
        for copy, value in enumerate(delays[number]):
            if not isinstance(value, float):
                reason = "an unknown start state" if value == benches.UNKNOWN else "no crossing of Q"
                raise benches.SizingError(f"cycle {number}, {entry[0]} at {entry[1]} ps: copy {copy} gave no "
                                          f"delay, {reason}")


def largest(values):
    """Return the index and value of greatest magnitude, keeping its sign."""
    index = max(range(len(values)), key=lambda item: abs(values[item]))
    return index, values[index]


def main():
    parser = OptionParser(description=__doc__)
    add_options(parser, run_dir="build/size_history", copies=4)
    try:
        arguments = parser.parse_args()

        # Find the nominal least-delay offsets and clock-to-Q
        bench, corner, run_dir, begun, offsets, clock_to_q_ns = start(
            arguments, "size_history", lambda bench: f"slew {bench.slew_ns:g} ns, step {STEP_PS} ps")
        write_line(f"size_history: nominal search done after {time.time() - begun:.0f} s; rise at "
                   f"{offsets['rise']} ps, fall at {offsets['fall']} ps")

        # Build the chain of tests
        chain = build_chain(offsets)
        cycles = [[entry] * arguments.copies for entry in chain.tests]
        write_line(f"size_history: {len(chain.tests)} cycles, {len(chain.cases)} measured cases")

        # Run the chain in one Monte Carlo session
        mismatch = Corner(corner.name, f"{corner.process}_mm", corner.vdd, corner.temp)
        started = time.time()
        with benches.FlopBench(bench, arguments.netlist, mismatch, arguments.copies, run_dir,
                               f"history_seed{arguments.seed}", seed=arguments.seed, twins=False,
                               log=write_line) as flop:
            delays, stop = flop.schedule(cycles, clock_to_q_ns, STEP_PS, start_high=True)
            cpu = flop.session.cpu_seconds()
        check_delays(delays, chain.tests)
        write_line(f"size_history: transient of {stop:.1f} ns, {cpu:.1f} CPU s, {time.time() - started:.0f} s")

        # Print each copy's tests and differences against the nominal case
        order = ["nominal"] + [f"+{shift}" for shift in SHIFTS_PS] + ["held", "repeat"]
        differences = {}
        for copy in range(arguments.copies):
            for edge in benches.EDGES:
                reference = delays[chain.cases[(edge, "nominal")]][copy]
                for case in order:
                    value = delays[chain.cases[(edge, case)]][copy]
                    text = f"size_history: copy {copy}, {case_label(edge, case, offsets)}: D-to-Q {value:.3f} ps"
                    if case != "nominal":
                        differences.setdefault((edge, case), []).append(value - reference)
                        text += f", {value - reference:+.3f} ps against the nominal case"
                    write_line(text)

        # Sum up the largest difference of each case and edge over the copies
        names = {"held": "after held D", "repeat": "nominal once more"}
        summary = [f"{bench.cell} at {corner.name}, {arguments.copies} copies from {mismatch.process}, seed "
                   f"{arguments.seed}, {STEP_PS} ps step; rise at {offsets['rise']} ps, fall at {offsets['fall']} "
                   f"ps; differences against the test after the other edge at its nominal offset"]
        for case in order[1:]:
            parts = []
            for edge in benches.EDGES:
                values = differences[(edge, case)]
                copy, value = largest(values)
                parts.append(f"{edge} largest {value:+.3f} ps (copy {copy}), range {min(values):+.3f} to "
                             f"{max(values):+.3f} ps")
            name = names.get(case, f"preceding test {case} ps")
            summary.append(f"{name}: " + "; ".join(parts))
        summary.append(f"runtime {time.time() - begun:.0f} s, transient session {cpu:.1f} CPU s")

        # Print and write the summary
        for line in summary:
            write_line(f"size_history: {line}")
        path = run_dir / "summary.txt"
        path.write_text("\n".join(summary) + "\n")
        write_line(f"size_history: wrote {path}")
    except Exception as error:
        # Report any error on one line, naming the type of one that no check raised on purpose
        known = (OptionError, benches.SizingError, benches.SimulationError, OSError)
        reason = str(error) if isinstance(error, known) else f"{type(error).__name__}: {error}"
        write_line(f"size_history: FAILED: {reason}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
