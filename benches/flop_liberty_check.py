"""Flop leakage and hold check."""

# This testbench holds two parts of a rising-edge D flip-flop's Liberty to a
# second simulation of the extracted cell, at the corner that signoff gives.
# It writes its own decks on the header and netlist that signoff passes, and
# takes nothing from obmove char but the helpers that connect the ports and
# drive ngspice.
#
# | figure            | what it compares                                         |
# | ----------------- | -------------------------------------------------------- |
# | leakage_error_pct | the largest error of the eight leakage_power states, in  |
# |                   | % of the DC operating point of the cell in that state    |
# | hold_error_share  | the error of one point of the hold_rising rise_constraint|
# |                   | table, over the larger of --picoseconds and --percent of |
# |                   | the searched hold                                        |
#
# Leakage. A transient of 100 ns sets each CLK, D and Q state on a copy of the
# cell. Its node voltages then seed (.nodeset) an operating point of copies
# whose CLK and D are DC sources, so that the latch that stores Q keeps it.
#
# Hold. A fast CLK pulse captures D high, D then falls and stays low for
# several ns, and the test CLK edge comes several ns after the capture pulse.
# D rises at an offset from the middle of the test edge. An offset passes when
# Q falls and settles low with a clock-to-Q within 10 % of that of a copy whose
# D never rises. The hold is the least passing offset, searched over copies in
# rounds until the interval is narrower than 0.1 ps.
#
# Run it as signoff's command bench. It prints the two figures as
# "name = number" and its progress on standard error, and exits 1 when it
# cannot read or simulate a figure.

import argparse
import math
import os
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from flop_energy import (BenchError, TIME_UNITS, find_cell, liberty_leakage, name_of,  # noqa: E402
                         read_library, split_unit)

from obmove.char.common import POWER_PORTS, CharError, instance, subckt_ports  # noqa: E402
from obmove.char.liberty import SLEW_SPAN  # noqa: E402
from obmove.char.ngspice import Session, SimulationError  # noqa: E402
from obmove.puf import PufError, read_signoff_environment  # noqa: E402
from obmove.sizing.paths import read_devices  # noqa: E402
from obmove.sizing.sweep import SizingError  # noqa: E402

VARIABLES = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_CORNER")
STATES = [(clock, data, output) for clock in (0, 1) for data in (0, 1) for output in (0, 1)]
OPTIONS = ".option method=gear reltol=1e-4"

# Set each state with fast edges, then let it settle before the nodes are read
FAST_RAMP_NS = 0.01
CAPTURE_START_NS = 0.2
CAPTURE_WIDTH_NS = 2.0
DATA_MOVE_NS = 2.5
SETTLE_NS = 100.0

# Hold D at its held level, and the flop after its capture pulse, this long before the test
HELD_NS = 4.0

# Search this far beyond the D ramp each side, with this many copies a round
REACH_NS = 1.0
SEARCH_COPIES = 4
SEARCH_ROUNDS = 12
RESOLUTION_NS = 0.0001
DEGRADE = 0.10
MAX_STEP_NS = 0.01
FIRST_WATCH_NS = 3.0

# Call Q settled within 10 % of its rail at the end of a transient
SETTLED_SHARE = 0.1


class CheckError(Exception):
    """A figure that cannot be read or simulated."""


# Liberty

def corner_library(pattern, corner):
    """Return the Liberty path for a corner, from a pattern that holds {corner}."""
    if "{corner}" not in pattern:
        raise CheckError(f"--lib {pattern} holds no {{corner}}")
    return pattern.replace("{corner}", corner)


def library_leakage(library, path, cell):
    """Return the leakage of all eight (CLK, D, Q) states in nW, refusing a missing one."""
    leakage = liberty_leakage(library, path, cell)
    missing = [state_name(state) for state in STATES if state not in leakage]
    if missing:
        raise CheckError(f"{path}: {cell} has no leakage_power for {', '.join(missing)}")
    return leakage


def hold_point(library, path, cell, data, clock, data_slew, clock_slew):
    """Return one point of the hold_rising rise_constraint table of a data pin, in ns."""
    if library.get("time_unit") is None:
        raise CheckError(f"{path}: no time_unit")
    scale = split_unit(library.get("time_unit"), TIME_UNITS, path, "time_unit") * 1e9
    pins = [group for group in find_cell(library, path, cell).get_groups("pin") if name_of(group.args[0]) == data]
    if len(pins) != 1:
        raise CheckError(f"{path}: {cell} has {len(pins)} pins named {data}, not one")
    timings = [group for group in pins[0].get_groups("timing")
               if group.get("timing_type") is not None and name_of(group.get("timing_type")) == "hold_rising"
               and group.get("related_pin") is not None and name_of(group.get("related_pin")) == clock]
    if len(timings) != 1:
        raise CheckError(f"{path}: {cell} pin {data} has {len(timings)} hold_rising arcs from {clock}, not one")
    tables = timings[0].get_groups("rise_constraint")
    if len(tables) != 1:
        raise CheckError(f"{path}: the hold_rising arc of {data} has {len(tables)} rise_constraint tables, not one")
    table = tables[0]
    template = name_of(table.args[0]) if table.args else ""
    templates = [group for group in library.get_groups("lu_table_template") if name_of(group.args[0]) == template]
    if len(templates) != 1:
        raise CheckError(f"{path}: {len(templates)} lu_table_template groups named '{template}', not one")

    # Take the axes in the template's order, since either variable may come first
    variables = [templates[0].get(f"variable_{number}") for number in (1, 2)]
    variables = [name_of(variable) if variable is not None else None for variable in variables]
    if sorted(str(variable) for variable in variables) != ["constrained_pin_transition", "related_pin_transition"]:
        raise CheckError(f"{path}: template '{template}' has variables {variables}, not the two pin transitions")
    wanted = {"constrained_pin_transition": data_slew, "related_pin_transition": clock_slew}
    try:
        indices = [[float(value) * scale for value in table.get_array(f"index_{number}")[0]] for number in (1, 2)]
        values = [[float(value) for value in row] for row in table.get_array("values")]
    except (TypeError, ValueError, IndexError, AttributeError):
        raise CheckError(f"{path}: the hold_rising rise_constraint of {data} cannot be read") from None
    position = []
    for axis, variable in zip(indices, variables):
        found = [index for index, value in enumerate(axis) if math.isclose(value, wanted[variable], rel_tol=1e-6)]
        if len(found) != 1:
            raise CheckError(f"{path}: {variable} {wanted[variable]:g} ns is not on the grid {axis}")
        position.append(found[0])
    if len(values) != len(indices[0]) or any(len(row) != len(indices[1]) for row in values):
        raise CheckError(f"{path}: the hold_rising rise_constraint of {data} is not {len(indices[0])} "
                         f"by {len(indices[1])}")
    return values[position[0]][position[1]] * scale


# Figures

def leakage_error(simulated, listed):
    """Return the largest error of a listed state in % of its simulated value, and that state."""
    worst = None
    for state in STATES:
        if not simulated[state] > 0:
            raise CheckError(f"state {state_name(state)} draws {simulated[state]:g} nW at its operating point")
        error = abs(listed[state] - simulated[state]) / simulated[state] * 100
        if worst is None or error > worst[0]:
            worst = (error, state)
    return worst


def hold_error_share(searched, table, percent, picoseconds):
    """Return the table's error as a share of the larger of an absolute and a relative allowance."""
    allowed = max(picoseconds / 1000, percent / 100 * abs(searched))
    return abs(table - searched) / allowed


def state_name(state):
    return "&".join(("" if level else "!") + pin for pin, level in zip(("CLK", "D", "Q"), state))


# Search

def boundary(trials):
    """Return the last failing and the first passing offset of trials sorted by offset.

    Every offset above the boundary must pass and every one below must fail,
    since a pattern that passes, fails and passes again has no one hold time.
    """
    ordered = sorted(trials)
    passed = [result for _, result in ordered]
    if not any(passed):
        raise CheckError(f"the latest offset {ordered[-1][0] * 1000:.1f} ps fails, so the hold lies above the window")
    if all(passed):
        raise CheckError(f"the earliest offset {ordered[0][0] * 1000:.1f} ps passes, so the hold lies below the window")
    first_pass = passed.index(True)
    if first_pass == 0 or not all(passed[first_pass:]):
        offsets = ", ".join(f"{offset * 1000:.2f} ps {'passes' if result else 'fails'}" for offset, result in ordered)
        raise CheckError(f"the offsets do not pass from one boundary up: {offsets}")
    return ordered[first_pass - 1][0], ordered[first_pass][0]


def search(run_offsets, low, high, log):
    """Narrow the interval between a failing and a passing offset, in rounds of several offsets."""

    # Try both ends of the window in the first round, and points between
    offsets = [low + index * (high - low) / (SEARCH_COPIES - 1) for index in range(SEARCH_COPIES)]
    trials = []
    for round_number in range(1, SEARCH_ROUNDS + 1):
        trials += list(zip(offsets, run_offsets(offsets)))
        failing, passing = boundary(trials)
        log(f"round {round_number}: hold between {failing * 1000:.2f} and {passing * 1000:.2f} ps")
        if passing - failing <= RESOLUTION_NS:
            return passing

        # Split the interval evenly, keeping its two ends as known trials
        step = (passing - failing) / (SEARCH_COPIES + 1)
        offsets = [failing + index * step for index in range(1, SEARCH_COPIES + 1)]
        trials = [(failing, False), (passing, True)]
    raise CheckError(f"the hold search did not narrow to {RESOLUTION_NS * 1000:.1f} ps in {SEARCH_ROUNDS} rounds")


# Simulation

class Bench:
    """The copies of one cell, first for its states and then for the hold search."""

    def __init__(self, header, netlist, cell, ports, vdd, run_dir, log):
        self.header, self.netlist, self.cell, self.ports = header, netlist, cell, ports
        self.vdd, self.run_dir, self.log = vdd, Path(run_dir), log
        self.reference = None
        self.session = None

    def deck(self, copies, sources, nodesets=(), load_ff=0.0):
        """Return a deck with copies of the cell, each on its own supply, CLK, D and Q load."""
        lines = [f"* {self.cell} leakage and hold check", f".include {Path(self.header).resolve()}", OPTIONS,
                 f".include {Path(self.netlist).resolve()}"]
        for index in range(copies):
            clock, data = sources(index)
            lines += [f"vc{index} c{index} 0 {clock}", f"vd{index} d{index} 0 {data}",
                      f"vp{index} vdd{index} 0 {self.vdd}",
                      instance(index, self.cell, self.ports, {"CLK": f"c{index}", "D": f"d{index}", "Q": f"q{index}"},
                               supply=f"vdd{index}")]
            if load_ff > 0:
                lines.append(f"cl{index} q{index} 0 {load_ff:g}f")
        lines += [f".nodeset v({node})={value:.6f}" for node, value in nodesets]
        lines.append(".end")
        return "\n".join(lines) + "\n"

    def inner_nets(self):
        """Return the nets of the cell's transistors that are neither supplies nor driven inputs."""
        try:
            devices = read_devices(Path(self.netlist).read_text(), self.cell)
        except (SizingError, OSError) as error:
            raise CheckError(f"{self.netlist}: {error}") from None
        nets = {net for device in devices for net in (device.drain, device.gate, device.source)}
        return sorted(nets - set(POWER_PORTS) - {"CLK", "D", "Q"})

    def open(self, load_ff):
        """Start the session of the search copies, which also settle the states."""
        def idle(index):
            return "pwl(0 0 1n 0)", "pwl(0 0 1n 0)"

        self.session = Session(self.deck(SEARCH_COPIES + 1, idle, load_ff=load_ff), self.run_dir, "copies")

    def close(self):
        if self.session is not None:
            self.session.close()

    def settle(self, states):
        """Set states on the first copies with fast edges, and return their node voltages after SETTLE_NS."""
        vdd = self.vdd
        nets = self.inner_nets()
        commands = []
        for index, (clock, data, output) in enumerate(states):
            clock_points = [(0, 0), (CAPTURE_START_NS, 0), (CAPTURE_START_NS + FAST_RAMP_NS, vdd)]
            if not clock:
                end = CAPTURE_START_NS + CAPTURE_WIDTH_NS
                clock_points += [(end, vdd), (end + FAST_RAMP_NS, 0)]
            data_points = [(0, output * vdd), (DATA_MOVE_NS, output * vdd), (DATA_MOVE_NS + FAST_RAMP_NS, data * vdd)]
            commands += [alter(f"vc{index}", clock_points), alter(f"vd{index}", data_points)]
        commands += [alter(f"v{kind}{index}", [(0, 0), (1, 0)]) for index in range(len(states), SEARCH_COPIES + 1)
                     for kind in "cd"]
        nodes = [(index, net, f"x{index}.{net}") for index in range(len(states)) for net in nets]
        nodes += [(index, "Q", f"q{index}") for index in range(len(states))]
        commands.append(f"tran 1n {SETTLE_NS:g}n")
        commands += [f"meas tran n{number} find v({node}) at={SETTLE_NS - 1:g}n" for number, (_, _, node) in enumerate(nodes)]
        values = self.session.measure(commands, [f"n{number}" for number in range(len(nodes))])
        self.session.run(["destroy all"])
        for index, state in enumerate(states):
            self.check_q(values[f"n{len(nodes) - len(states) + index}"], state, "after the settling transient")
        return [(index, net, values[f"n{number}"]) for number, (index, net, _) in enumerate(nodes)]

    def leakage(self):
        """Return the supply power in nW of each state at its DC operating point."""
        vdd = self.vdd

        # Settle every state on the search copies, a group at a time
        nodesets = []
        for first in range(0, len(STATES), SEARCH_COPIES + 1):
            group = STATES[first:first + SEARCH_COPIES + 1]
            for index, net, value in self.settle(group):
                nodesets.append((f"q{first + index}" if net == "Q" else f"x{first + index}.{net}", value))
        self.log(f"settled {len(STATES)} states, seeding {len(nodesets)} nodes")

        # Solve the operating point of DC copies seeded with the settled nodes
        def held(index):
            clock, data, _ = STATES[index]
            return f"{clock * vdd:g}", f"{data * vdd:g}"

        session = Session(self.deck(len(STATES), held, nodesets), self.run_dir, "operating_point")
        try:
            commands = ["op"] + [f"let p{index} = -i(vp{index}) * {vdd:g} * 1e9" for index in range(len(STATES))]
            commands += [f"let q{index}_level = v(q{index})" for index in range(len(STATES))]
            names = [f"p{index}" for index in range(len(STATES))] + [f"q{index}_level" for index in range(len(STATES))]
            values = session.measure(commands + [f"print {name}" for name in names], names)
        finally:
            session.close()
        powers = {}
        for index, state in enumerate(STATES):
            self.check_q(values[f"q{index}_level"], state, "at the operating point")
            powers[state] = values[f"p{index}"]
        return powers

    def check_q(self, level, state, when):
        """Refuse a copy whose Q is not at the rail of its state."""
        if abs(level - state[2] * self.vdd) > SETTLED_SHARE * self.vdd:
            raise CheckError(f"state {state_name(state)}: Q is {level:.3f} V {when}, not at its rail")

    def hold(self, data_slew, clock_slew):
        """Return the hold time of D rising in ns, with D settled low before its edge."""
        vdd = self.vdd
        data_ramp, clock_ramp = data_slew / SLEW_SPAN, clock_slew / SLEW_SPAN
        low, high = -(data_ramp / 2 + REACH_NS), REACH_NS
        capture_end = CAPTURE_START_NS + CAPTURE_WIDTH_NS

        # Place the test edge so that D is held low for HELD_NS before its earliest edge
        middle = max(DATA_MOVE_NS + HELD_NS + data_ramp / 2 - low, capture_end + HELD_NS + clock_ramp / 2)
        copies = SEARCH_COPIES + 1
        session = self.session

        # Keep only Q, which the measures read, since the states have settled
        session.run(["save " + " ".join(f"v(q{index})" for index in range(copies))])

        def run_offsets(offsets):
            tried = list(offsets) + ([None] if self.reference is None else [])
            watch = FIRST_WATCH_NS if self.reference is None else (1 + DEGRADE) * self.reference + 0.3
            stop = middle + clock_ramp / 2 + watch
            commands = []
            for index, offset in enumerate(tried):
                clock = [(0, 0), (CAPTURE_START_NS, 0), (CAPTURE_START_NS + FAST_RAMP_NS, vdd), (capture_end, vdd),
                         (capture_end + FAST_RAMP_NS, 0), (middle - clock_ramp / 2, 0), (middle + clock_ramp / 2, vdd)]
                data = [(0, vdd), (DATA_MOVE_NS, vdd), (DATA_MOVE_NS + FAST_RAMP_NS, 0)]
                if offset is not None:
                    data += [(middle + offset - data_ramp / 2, 0), (middle + offset + data_ramp / 2, vdd)]
                commands += [alter(f"vc{index}", clock), alter(f"vd{index}", data)]
            for index in range(len(tried), copies):
                commands += [alter(f"vc{index}", [(0, 0), (1, 0)]), alter(f"vd{index}", [(0, 0), (1, 0)])]
            commands.append(f"tran {MAX_STEP_NS / 4:g}n {stop:.6f}n 0 {MAX_STEP_NS:g}n")
            crossings = [f"t{index}" for index in range(len(tried))]
            for index in range(len(tried)):
                commands += [f"meas tran t{index} when v(q{index})={vdd / 2:g} fall=1 td={middle - clock_ramp / 2:.6f}n",
                             f"meas tran f{index} find v(q{index}) at={stop - 0.02:.6f}n"]
            values = session.measure(commands, [f"f{index}" for index in range(len(tried))] + crossings,
                                     may_fail=crossings)
            session.run(["destroy all"])
            delays = []
            for index in range(len(tried)):
                settled = abs(values[f"f{index}"]) < SETTLED_SHARE * vdd
                crossing = values[f"t{index}"]
                delays.append(crossing - middle * 1e-9 if crossing is not None and settled else None)
            if self.reference is None:
                self.reference = delays.pop()
                if self.reference is None:
                    raise CheckError("the copy whose D never rises did not capture D low")
                self.reference *= 1e9
                self.log(f"clock-to-Q with D held low {self.reference * 1000:.1f} ps")
            return [delay is not None and delay * 1e9 <= (1 + DEGRADE) * self.reference for delay in delays]

        return search(run_offsets, low, high, self.log)


def alter(source, points):
    """Return the alter command that gives a pwl source new (time in ns, level) points."""
    return f"alter @{source}[pwl] = [ " + " ".join(f"{time:.6f}n {level:.6g}" for time, level in points) + " ]"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--cell", required=True, help="subcircuit name of the flop")
    parser.add_argument("--lib", required=True, help="Liberty path, with {corner} for signoff's corner")
    parser.add_argument("--data-slew", type=float, default=1.5, help="D slew in ns, on the grid")
    parser.add_argument("--clock-slew", type=float, default=0.01, help="CLK slew in ns, on the grid")
    parser.add_argument("--load-ff", type=float, default=2.0, help="capacitor on Q")
    parser.add_argument("--percent", type=float, default=5.0, help="relative allowance of the hold")
    parser.add_argument("--picoseconds", type=float, default=2.0, help="absolute allowance of the hold")
    arguments = parser.parse_args(argv)

    # Keep " = " out of standard error, since signoff reads such a line as a figure
    def log(text):
        print(f"flop_liberty_check: {text}".replace(" = ", "="), file=sys.stderr, flush=True)

    started = time.monotonic()
    try:
        for name in ("data_slew", "clock_slew", "percent", "picoseconds"):
            if not math.isfinite(getattr(arguments, name)) or getattr(arguments, name) <= 0:
                raise CheckError(f"--{name.replace('_', '-')} must be a positive number")
        if not math.isfinite(arguments.load_ff) or arguments.load_ff < 0:
            raise CheckError("--load-ff must be a number of 0 or more")
        variables = read_signoff_environment(os.environ, VARIABLES)
        try:
            vdd = float(variables["SIGNOFF_VDD"])
        except ValueError:
            raise CheckError(f"SIGNOFF_VDD is not a number: '{variables['SIGNOFF_VDD']}'") from None
        if not math.isfinite(vdd) or vdd <= 0:
            raise CheckError(f"SIGNOFF_VDD must be a positive number, not {variables['SIGNOFF_VDD']}")
        for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
            if not Path(variables[name]).is_file():
                raise CheckError(f"{name} names {variables[name]}, which is not a file")

        # Read the Liberty first, so that a missing table stops before any simulation
        path = corner_library(arguments.lib, variables["SIGNOFF_CORNER"])
        library = read_library(path)
        listed = library_leakage(library, path, arguments.cell)
        table = hold_point(library, path, arguments.cell, "D", "CLK", arguments.data_slew, arguments.clock_slew)
        log(f"{arguments.cell} at {variables['SIGNOFF_CORNER']}, {vdd:g} V, against {path}")

        # Simulate the states and the hold search
        ports = subckt_ports(variables["SIGNOFF_NETLIST"], arguments.cell)
        bench = Bench(variables["SIGNOFF_HEADER"], variables["SIGNOFF_NETLIST"], arguments.cell, ports, vdd,
                      variables["SIGNOFF_DIR"], log)
        try:
            bench.open(arguments.load_ff)
            simulated = bench.leakage()
            searched = bench.hold(arguments.data_slew, arguments.clock_slew)
        finally:
            bench.close()
        for state in STATES:
            log(f"leakage {state_name(state)}: operating point {simulated[state]:.5f} nW, "
                f"Liberty {listed[state]:.5f} nW")
        error, worst = leakage_error(simulated, listed)
        log(f"largest leakage error {error:.2f} % in {state_name(worst)}")
        share = hold_error_share(searched, table, arguments.percent, arguments.picoseconds)
        log(f"hold of D rise at D {arguments.data_slew:g} ns, CLK {arguments.clock_slew:g} ns: "
            f"searched {searched * 1000:.2f} ps, table {table * 1000:.2f} ps, "
            f"{share:.3f} of the allowed error")
    except (CheckError, BenchError, CharError, PufError, SimulationError, OSError) as error:
        log(f"FAILED: {error}")
        return 1
    log(f"done in {time.monotonic() - started:.1f} s")
    print(f"leakage_error_pct = {error:.4f}", flush=True)
    print(f"hold_error_share = {share:.4f}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
