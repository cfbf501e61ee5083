"""Reset-release bench of the identity bit."""

import argparse
import math
import os
import resource
import sys
import time
from dataclasses import dataclass
from pathlib import Path

from obmove.char.ngspice import Session, SimulationError
from obmove.puf import PufError, read_signoff_environment, subckt_lines

# Name the variables that signoff sets for a command bench. SIGNOFF_SEED is
# empty in a nominal run, so it is read apart and only printed.
VARIABLES = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_CORNER",
             "SIGNOFF_PROCESS", "SIGNOFF_TEMP")
FIGURES = ("held", "equalised_mv", "decide_ns", "decided", "bit_1", "bit_0", "same_bit", "bit")

# Time each release in ns
FORCE_NS = 2.0  # switches closed on a and b
EDGE_NS = 0.1  # edges of the switch control and of the forced levels
HOLD_NS = 2.0  # latch alone before RST rises
PRECHARGE_NS = 5.0  # RST high after its ramp
STEP_PS = 5.0  # largest time step, and so the resolution of decide_ns

# Force the latch nodes through switches that a 1 V control closes
SWITCH_MODEL = ".model forcing sw vt=0.5 vh=0 ron=100 roff=1e12"

# Call the latch decided when a and b lie this far apart and Q this close to a rail, as parts of VDD
DECIDED_SPLIT = 0.9
RAIL_MARGIN = 0.1

# Allow this much in ns between a scheduled time and the samples, since wrdata rounds the times
TIME_TOLERANCE_NS = 1e-4

# Write the sampled nodes under these names, in this order
DATA_FILE = "release.data"
VECTORS = ("v(xdut.a)", "v(xdut.b)", "v(q)")


class ReleaseError(Exception):
    """A release bench that cannot run or whose samples cannot be read."""


@dataclass(frozen=True)
class Release:
    """Times of one store and release in ns, and the level forced on a."""

    start: float  # forced levels start to move
    close: float  # switches start to close
    open: float  # switches start to open
    rise: float  # RST starts to rise
    fall: float  # RST starts to fall
    middle: float  # middle of RST's fall, where the window starts
    end: float  # end of the window, where the bit is read
    a_high: bool  # True where a is forced to VDD, so the cell stores 0


def schedule(ramp_ns, window_ns):
    """Return the two releases, stored 1 (a low) first and stored 0 second."""
    if not (0 < ramp_ns < math.inf and 0 < window_ns < math.inf):
        raise ReleaseError(f"the ramp ({ramp_ns:g} ns) and the window ({window_ns:g} ns) must be positive")
    releases = []
    start = 0.0
    for a_high in (False, True):

        # Close the switches at once for the first release, and after the levels move for the second
        close = start if not releases else start + EDGE_NS
        opened = close + EDGE_NS + FORCE_NS
        rise = opened + EDGE_NS + HOLD_NS
        fall = rise + ramp_ns + PRECHARGE_NS
        middle = fall + ramp_ns / 2
        end = middle + window_ns
        releases.append(Release(start, close, opened, rise, fall, middle, end, a_high))
        start = end
    return releases


def pwl(points):
    """Return a pwl source text of (ns, volts) points."""
    return "pwl(" + " ".join(f"{time_ns:.9g}n {volts:.9g}" for time_ns, volts in points) + ")"


def deck_text(header, netlist, cell, vdd, ramp_ns, load_ff, releases):
    """Return the deck that stores and releases the cell twice."""
    first = releases[0]
    rst, control = [(0.0, 0.0)], [(0.0, 1.0)]
    force_a, force_b = [(0.0, vdd if first.a_high else 0.0)], [(0.0, 0.0 if first.a_high else vdd)]
    for index, release in enumerate(releases):

        # Move the forced levels with the switches open, then close them
        if index:
            level = vdd if release.a_high else 0.0
            force_a += [(release.start, force_a[-1][1]), (release.start + EDGE_NS, level)]
            force_b += [(release.start, force_b[-1][1]), (release.start + EDGE_NS, vdd - level)]
            control += [(release.close, 0.0), (release.close + EDGE_NS, 1.0)]

        # Open the switches, then raise RST and let it fall
        control += [(release.open, 1.0), (release.open + EDGE_NS, 0.0)]
        rst += [(release.rise, 0.0), (release.rise + ramp_ns, vdd), (release.fall, vdd), (release.fall + ramp_ns, 0.0)]
    return "\n".join([
        f"* {cell} reset release from stored 1 and from stored 0",
        f".include {Path(header).resolve()}",
        f".include {Path(netlist).resolve()}",
        "",
        "* Tie every node to ground through 1e12 ohm. A gate left floating by a cut rstb wire",
        "* makes the matrix singular otherwise, and the fault must show in the figures.",
        ".option rshunt=1e12",
        "",
        f"vpwr vpwr 0 {vdd:.9g}",
        f"vrst rst 0 {pwl(rst)}",
        f"xdut rst 0 0 vpwr vpwr q {cell}",
        f"cload q 0 {load_ff:.9g}f",
        "",
        "* Force a and b inside the instance while the control is at 1 V",
        f"vcontrol control 0 {pwl(control)}",
        f"vforce_a force_a 0 {pwl(force_a)}",
        f"vforce_b force_b 0 {pwl(force_b)}",
        "sforce_a xdut.a force_a control 0 forcing",
        "sforce_b xdut.b force_b control 0 forcing",
        SWITCH_MODEL,
        ".end", ""])


def read_samples(path):
    """Return the rows of time in ns, a, b and Q of a wrdata file with one time column."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise ReleaseError(f"cannot read the samples: {error}") from None
    rows = []
    for number, line in enumerate(lines, 1):
        words = line.split()
        if not words:
            continue

        # Pass over the header of vector names that wr_vecnames writes
        if number == 1 and words[0] == "time":
            continue
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise ReleaseError(f"{path}:{number}: cannot read '{line.strip()}'") from None
        if len(values) != 1 + len(VECTORS) or not all(map(math.isfinite, values)):
            raise ReleaseError(f"{path}:{number}: expected {1 + len(VECTORS)} finite numbers, got '{line.strip()}'")
        rows.append((values[0] * 1e9, *values[1:]))
    if not rows:
        raise ReleaseError(f"{path} holds no samples")
    return rows


def value_at(rows, column, time_ns):
    """Return one column linearly interpolated at a time within the samples."""
    if not rows[0][0] - TIME_TOLERANCE_NS <= time_ns <= rows[-1][0] + TIME_TOLERANCE_NS:
        raise ReleaseError(f"{time_ns:g} ns lies outside the samples, {rows[0][0]:g} ns to {rows[-1][0]:g} ns")
    time_ns = min(max(time_ns, rows[0][0]), rows[-1][0])
    for before, after in zip(rows, rows[1:]):
        if before[0] <= time_ns <= after[0]:
            span = after[0] - before[0]
            share = (time_ns - before[0]) / span if span > 0 else 0.0
            return before[column] + share * (after[column] - before[column])
    return rows[-1][column]


def is_decided(a, b, q, vdd):
    """Tell whether a and b lie more than the split apart and Q lies within the margin of a rail."""
    return abs(a - b) > DECIDED_SPLIT * vdd and (q < RAIL_MARGIN * vdd or q > (1 - RAIL_MARGIN) * vdd)


def decide_time(rows, release, vdd):
    """Return the time in ns from the middle of RST's fall to the first decided sample, or None."""
    for time_ns, a, b, q in rows:
        inside = release.middle - TIME_TOLERANCE_NS <= time_ns <= release.end + TIME_TOLERANCE_NS
        if inside and is_decided(a, b, q, vdd):
            return min(max(time_ns - release.middle, 0.0), release.end - release.middle)
    return None


def release_figures(rows, release, vdd):
    """Return the held share, the equalised difference in mV, the decide time and the bit of one release."""
    held = abs(value_at(rows, 1, release.rise) - value_at(rows, 2, release.rise)) / vdd
    equalised = abs(value_at(rows, 1, release.fall) - value_at(rows, 2, release.fall)) * 1000
    bit = 1 if value_at(rows, 3, release.end) > vdd / 2 else 0
    return held, equalised, decide_time(rows, release, vdd), bit


def figures(results, window_ns):
    """Return the figures of the stored-1 and stored-0 results, and the notes for standard error.

    Each result is (held, equalised_mv, decide_ns or None, bit). A release that
    never decides counts as the whole window in decide_ns, and decided is 0,
    so that a window no longer than the decide bound cannot hide it.
    """
    (held_1, equalised_1, decide_1, bit_1), (held_0, equalised_0, decide_0, bit_0) = results
    notes = [f"the release from stored {stored} did not decide within {window_ns:g} ns"
             for stored, decide in ((1, decide_1), (0, decide_0)) if decide is None]
    decides = [window_ns if decide is None else decide for decide in (decide_1, decide_0)]
    return {
        "held": min(held_1, held_0),
        "equalised_mv": max(equalised_1, equalised_0),
        "decide_ns": max(decides),
        "decided": 0 if None in (decide_1, decide_0) else 1,
        "bit_1": bit_1,
        "bit_0": bit_0,
        "same_bit": 1 if bit_1 == bit_0 else 0,
        "bit": bit_1,
    }, notes


def figure_lines(values):
    """Return the figure lines for standard output, in the fixed order."""
    return [f"{name} = {values[name]:.9g}" if isinstance(values[name], float) else f"{name} = {values[name]}"
            for name in FIGURES]


def simulate(header, netlist, cell, vdd, ramp_ns, load_ff, releases, run_dir, log):
    """Run the transient in one session and return its samples."""
    total = releases[-1].end
    (Path(run_dir) / DATA_FILE).unlink(missing_ok=True)
    log(f"transient of {total:g} ns, {STEP_PS:g} ps steps at most")
    deck = deck_text(header, netlist, cell, vdd, ramp_ns, load_ff, releases)
    with Session(deck, run_dir, "release") as session:
        points = session.measure([
            f"tran {STEP_PS:g}p {total:.9g}n 0 {STEP_PS:g}p",
            "set wr_singlescale",
            "set wr_vecnames",
            f"wrdata {DATA_FILE} {' '.join(VECTORS)}",
            "let points = length(time)",
            "print points"], ["points"])["points"]
    rows = read_samples(Path(run_dir) / DATA_FILE)

    # Check that the file holds every time point of the transient
    if len(rows) != int(points):
        raise ReleaseError(f"{DATA_FILE} holds {len(rows)} samples where the transient has {int(points)}")
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3.11 -m obmove.release", description=__doc__)
    parser.add_argument("--cell", required=True, help="subcircuit name of the identity bit")
    parser.add_argument("--ramp-ns", type=float, required=True, help="rise and fall time of RST")
    parser.add_argument("--load-ff", type=float, required=True, help="capacitor on Q")
    parser.add_argument("--window-ns", type=float, required=True, help="time from the middle of RST's fall to the bit")
    arguments = parser.parse_args(argv)

    # Keep " = " out of standard error, since signoff reads such a line as a figure
    def log(text):
        print(f"release: {text}".replace(" = ", "="), file=sys.stderr, flush=True)

    # Read the variables, the netlist and the arguments
    start = time.monotonic()
    children_before = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        variables = read_signoff_environment(os.environ, VARIABLES)
        try:
            vdd = float(variables["SIGNOFF_VDD"])
        except ValueError:
            raise ReleaseError(f"SIGNOFF_VDD is not a number: '{variables['SIGNOFF_VDD']}'") from None
        if not vdd > 0:
            raise ReleaseError(f"SIGNOFF_VDD must be positive, not {vdd:g}")
        if not arguments.load_ff >= 0:
            raise ReleaseError(f"the load must not be negative, not {arguments.load_ff:g} fF")
        for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
            if not Path(variables[name]).is_file():
                raise ReleaseError(f"{name} names {variables[name]}, which is not a file")
        lines = subckt_lines(Path(variables["SIGNOFF_NETLIST"]).read_text(), arguments.cell)

        # Refuse a netlist without the latch nodes, since the switches would force loose nodes
        nets = {word for line in lines if line[0] in "XxMm" for word in line.split()[1:5]}
        missing = [net for net in ("a", "b") if net not in nets]
        if missing:
            raise ReleaseError(f"{arguments.cell} has no device on net {missing[0]}, which the bench forces")
        releases = schedule(arguments.ramp_ns, arguments.window_ns)

        # Simulate both releases and judge them
        log(f"{arguments.cell} at {variables['SIGNOFF_CORNER']}, process {variables['SIGNOFF_PROCESS']}, "
            f"{variables['SIGNOFF_TEMP']} C, {vdd:g} V, seed {os.environ.get('SIGNOFF_SEED') or 'none, nominal'}")
        rows = simulate(variables["SIGNOFF_HEADER"], variables["SIGNOFF_NETLIST"], arguments.cell, vdd,
                        arguments.ramp_ns, arguments.load_ff, releases, variables["SIGNOFF_DIR"], log)
        results = [release_figures(rows, release, vdd) for release in releases]
    except (ReleaseError, PufError, SimulationError, OSError) as error:
        log(f"FAILED: {error}")
        return 1
    values, notes = figures(results, arguments.window_ns)

    # Print the figures, and the notes and the time apart from them
    for note in notes:
        log(note)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (children.ru_utime + children.ru_stime) - (children_before.ru_utime + children_before.ru_stime)
    log(f"done in {time.monotonic() - start:.1f} s, ngspice took {cpu:.1f} s of CPU")
    print("\n".join(figure_lines(values)), flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
