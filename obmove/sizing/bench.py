"""Monte Carlo and nominal benches of a flip-flop."""

import time
from dataclasses import dataclass
from pathlib import Path

from obmove.char.common import POWER_PORTS, CharError, Corner, model_lines, subckt_ports
from obmove.char.ngspice import Session, parse_values
from obmove.sizing import sweep
from obmove.sizing.paths import (check_variables, die_delvto, match_devices, path_chain, read_devices, twin_delvto,
                                 twin_lines)
from obmove.sizing.sweep import UNKNOWN, SizingError

# Step transients at most this far; benches/size_step.py found that a 5 ps step moves every die by
# 0.16 to 0.22 ps against a 1 ps step, with a spread below 0.02 ps
FINE_STEP_PS = 5
COARSE_STEP_PS = 20

# Search rounds of three offsets a die and edge
SEARCH_ROUNDS = 6

# Measure this many dies a second time, on a grid moved by half a step
REPEAT_DIES = 2
REPEAT_SHIFT_PS = 0.5

# Sweep the nominal die's offset from a fifth of its clock-to-Q after the CLK edge to two thirds
# before it, which holds the least D-to-Q of both edges at tt and ss with room on each side
COARSE_SPACING_PS = 20
COARSE_HIGH_SHARE = 0.67
COARSE_LOW_SHARE = 0.2

# Hold CLK high 1.25 times the slowest clock-to-Q, and leave 0.1 ns between a settled CLK and a moving D
HIGH_SHARE = 1.25
MARGIN_NS = 0.1

# Measure the clock-to-Q of the nominal die with D settled this long before CLK
PROBE_PERIOD_NS = 12.0

# Keep a pwl below the points that alter takes, about 450
PWL_POINTS = 400

EDGES = ("rise", "fall")


@dataclass
class Die:
    """Path currents and least D-to-Q of one die."""
    index: int
    currents: dict
    least: dict


@dataclass
class SessionResult:
    """The dies of one Monte Carlo session and the copies that measure known dies again."""
    dies: list
    delvtos: dict  # by die, variable and device index from the rail
    kinds: dict  # nfet or pfet, by variable
    twice: list  # (die, edge, first, second)
    nominal: dict | None  # (offset, least) by edge, of the copy that takes the nominal delvto


def ramp_ns(slew_ns):
    """Return the full ramp time of a source whose 20 to 80 % slew is slew_ns."""
    return slew_ns / 0.6


def pwl_text(points):
    """Return pwl points as ngspice's vector text."""
    return "[ " + " ".join(f"{time_ns:.6f}n {value:.6g}" for time_ns, value in points) + " ]"


class FlopBench:
    """One ngspice session that holds copies of a flip-flop, each with its own D source."""

    def __init__(self, bench, netlist, corner, copies, run_dir, name, seed=None, twins=False, log=print):
        self.bench = bench
        self.corner = corner
        self.copies = copies
        self.log = log
        self.ramp = ramp_ns(bench.slew_ns)
        self.vdd = corner.vdd
        text = Path(netlist).read_text()
        self.devices = read_devices(text, bench.cell)
        schematic = read_devices(Path(bench.schematic).read_text(), bench.cell)
        self.matched = match_devices(schematic, self.devices)
        self.chains = {}
        if twins:
            check_variables(bench, self.matched)
            self.chains = {variable: path_chain([self.matched[name] for name in names], variable)
                           for variable, names in bench.variables.items()}

        # Write the deck: models, the copies with loads, and the twins
        lines = [f"* {bench.cell}: {copies} copies at {corner.name}"] + model_lines(corner)
        if seed is not None:
            lines.append(f".option seed={seed}")
        lines += [f".include {Path(netlist).resolve()}", f"vdd vdd 0 {self.vdd:g}",
                  "vclk clk 0 pulse(0 1 1n 0.1n 0.1n 1n 4n)"]
        try:
            ports = subckt_ports(netlist, bench.cell)
        except CharError as error:
            raise SizingError(str(error)) from None
        for die in range(copies):
            connections = {bench.clock: "clk", bench.data: f"d{die}", bench.output: f"q{die}", **POWER_PORTS}
            nodes = [connections.get(port) for port in ports]
            if None in nodes:
                raise SizingError(f"{bench.cell}: port {ports[nodes.index(None)]} has no connection in the bench")
            lines += [f"vd{die} d{die} 0 pwl(0 0 1n 0)", f"xdie{die} {' '.join(nodes)} {bench.cell}",
                      f"cl{die} q{die} 0 {bench.load_pf:.9g}p"]
        self.sources = {}
        for variable, chain in self.chains.items():
            twin, source = twin_lines(variable, chain, self.vdd)
            lines += twin
            self.sources[variable] = source
        self.session = Session("\n".join(lines + [".end", ""]), run_dir, name)

        # Save the outputs and the twins' source currents only
        saved = [f"v(q{die})" for die in range(copies)] + [f"{source}#branch" for source in self.sources.values()]
        self.session.run(["save " + " ".join(saved)])

    def close(self):
        self.session.close()

    def __enter__(self):
        return self

    def __exit__(self, *exception):
        self.close()

    def delvtos(self):
        """Return the delvto of every path device of every copy, by copy, variable and chain index."""
        commands, names, where = ["op"], [], {}
        for die in range(self.copies):
            for variable, chain in self.chains.items():
                for index, device in enumerate(chain):
                    name = f"dv_{die}_{variable}_{index}"
                    commands.append(f"let {name} = {die_delvto(die, device)}")
                    names.append(name)
                    where[name] = (die, variable, index)
        values = self.session.measure(commands + [f"print {name}" for name in names], names)
        result = {}
        for name, (die, variable, index) in where.items():
            result.setdefault(die, {}).setdefault(variable, {})[index] = values[name]
        return result

    def device_delvtos(self, die):
        """Return the delvto of every device of one copy, by device name."""
        reads = [f"let from_{index} = {die_delvto(die, device)}" for index, device in enumerate(self.devices)]
        names = [f"from_{index}" for index in range(len(self.devices))]
        values = self.session.measure(["op"] + reads + [f"print {name}" for name in names], names)
        return {device.name: values[f"from_{index}"] for index, device in enumerate(self.devices)}

    def set_delvtos(self, die, values):
        """Set the delvto of every device of one copy, read back after the alter."""
        missing = [device.name for device in self.devices if device.name not in values]
        if missing:
            raise SizingError(f"no delvto given for {', '.join(missing)}")
        commands = [f"alter {die_delvto(die, device)} = {values[device.name]!r}" for device in self.devices]
        checks = [f"let to_{index} = {die_delvto(die, device)}" for index, device in enumerate(self.devices)]
        written = [f"to_{index}" for index in range(len(self.devices))]
        after = self.session.measure(commands + ["op"] + checks + [f"print {name}" for name in written], written)
        for index, device in enumerate(self.devices):
            wanted = values[device.name]
            if abs(after[f"to_{index}"] - wanted) > 1e-9 + 1e-6 * abs(wanted):
                self.session.fail(f"copy {die} device {device.name} holds delvto {after[f'to_{index}']} "
                                  f"after an alter to {wanted}")

    def currents(self, delvtos):
        """Return the on-current of every path in A, for each copy, with the twins set to its delvto."""
        result = {}
        for die, variables in delvtos.items():
            commands, reads, checks = [], [], []
            for variable, indices in variables.items():
                model = self.chains[variable][0].model
                for index, value in indices.items():
                    path = twin_delvto(variable, index, model)
                    commands.append(f"alter {path} = {value!r}")
                    reads.append(f"let set_{variable}_{index} = {path}")
                    checks.append((f"set_{variable}_{index}", value))

            # Read after op, since op starts a new plot that hides earlier vectors
            commands += ["op"] + reads
            commands += [f"let on_{variable} = abs({source}#branch)" for variable, source in self.sources.items()]
            names = [name for name, _ in checks] + [f"on_{variable}" for variable in self.sources]
            values = self.session.measure(commands + [f"print {name}" for name in names], names)

            # Read each altered delvto back, since ngspice goes on after an alter it could not apply
            for name, value in checks:
                if abs(values[name] - value) > 1e-9 + 1e-6 * abs(value):
                    self.session.fail(f"twin {name[4:]} holds delvto {values[name]} after an alter to {value}")
            result[die] = {variable: values[f"on_{variable}"] for variable in self.sources}
        return result

    def schedule(self, tests, clock_to_q_ns, step_ps, start_high=False):
        """Run one transient of tests and return the delay of each in ps, None or UNKNOWN.

        tests is a list of cycles. Each cycle holds, for every copy, an edge and
        an offset in ps, or None for a cycle that holds D. D starts low, or
        high with start_high, and the first cycle holds it.
        """
        high = HIGH_SHARE * clock_to_q_ns + self.ramp / 2
        offsets = [entry[1] for cycle in tests for entry in cycle if entry is not None]
        low = max(offsets + [0]) / 1000 + self.ramp + MARGIN_NS
        period = high + low
        edges = [low + self.ramp + period * index for index in range(len(tests))]
        stop = edges[-1] + period

        # Pulse CLK, since a pwl of many cycles passes the points that alter takes
        if high <= self.ramp:
            raise SizingError(f"a CLK high phase of {high:.3f} ns is shorter than its {self.ramp:.3f} ns ramp")
        clock = [0, self.vdd, edges[0] - self.ramp / 2, self.ramp, self.ramp, high - self.ramp, period]
        alters = ["alter @vclk[pulse] = [ " + " ".join(f"{value:.6f}n" if index > 1 else f"{value:g}"
                                                       for index, value in enumerate(clock)) + " ]"]

        # Ramp each copy's D to its level, centred its offset before the CLK edge
        for die in range(self.copies):
            level = self.vdd if start_high else 0.0
            points = [(0, level)]
            for number, cycle in enumerate(tests):
                entry = cycle[die]
                if entry is None:
                    continue
                edge, offset = entry
                target = self.vdd if edge == "rise" else 0.0
                if number == 0 or target == level:
                    raise SizingError(f"copy {die}: a {edge} test in cycle {number} finds D already there")
                centre = edges[number] - offset / 1000
                if centre - self.ramp / 2 < edges[number - 1] + high + self.ramp / 2 + MARGIN_NS / 2:
                    raise SizingError(f"copy {die}: D moves in cycle {number} before CLK has fallen")
                points += [(centre - self.ramp / 2, level), (centre + self.ramp / 2, target)]
                level = target
            if len(points) > PWL_POINTS:
                raise SizingError(f"copy {die}: {len(points)} D points pass the {PWL_POINTS} that alter takes")
            alters.append(f"alter @vd{die}[pwl] = {pwl_text(points)}")

        # Measure where Q crosses half the supply within each test's cycle
        measures, names = [], []
        for number, cycle in enumerate(tests):
            for die, entry in enumerate(cycle):
                if entry is None:
                    continue
                # Measure from D's crossing, since meas prints 7 digits and an absolute time past 10 ns
                # would keep only 0.01 ps
                name = f"q_{die}_{number}"
                centre = edges[number] - entry[1] / 1000
                measures.append(f"meas tran {name} trig at={centre:.9f}n targ v(q{die}) val={self.vdd / 2:g} "
                                f"td={edges[number]:.9f}n {entry[0]}=1")
                names.append(name)
        output = self.session.run(alters + [f"tran {step_ps}p {stop:.6f}n 0 {step_ps}p"] + measures
                                  + ["destroy all"], may_fail=names)
        values = parse_values(output)

        # Turn crossings into delays, marking the test after a failed one as unknown
        delays = []
        previous = [0.0] * self.copies
        for number, cycle in enumerate(tests):
            row = []
            for die, entry in enumerate(cycle):
                # Take a cycle that holds D as one that sets the state again
                if entry is None:
                    row.append(None)
                    previous[die] = 0.0
                    continue
                # Take a crossing after the cycle's end as a failed capture, since the next edge made it
                delay = values.get(f"q_{die}_{number}")
                if delay is not None and delay * 1e9 > period + entry[1] / 1000:
                    delay = None
                if delay is None:
                    row.append(UNKNOWN if previous[die] in (None, UNKNOWN) else None)
                else:
                    row.append(delay * 1e12)
                previous[die] = row[-1]
            delays.append(row)
        return delays, stop


def alternate(offsets_by_key, copies):
    """Return test cycles that take rise and fall in turn, three of each a copy."""
    cycles = []
    for slot in range(sweep.ROUND_POINTS):
        for edge in EDGES:
            cycles.append([(edge, offsets_by_key[(die, edge)][slot]) for die in range(copies)])
    return cycles


def search_dies(flop, starts, clock_to_q_ns, log, label, shifts=None):
    """Find the least D-to-Q of every copy and edge, starting each search at starts[edge].

    shifts moves the grid of some copies by a part of a step, by copy. Every
    test follows a test of the other edge, because the cycle before moves
    D-to-Q: a test after a cycle of held D came out up to 2 ps slower at ss.
    So each round captures D high, lets D fall once at the first fall
    offset, and then takes rise and fall in turn.
    """
    rounds = [0]
    shifts = shifts or {}

    def measure(wanted):
        rounds[0] += 1
        begun = time.time()
        first_fall = [("fall", wanted[(die, "fall")][0]) for die in range(flop.copies)]
        cycles = [[None] * flop.copies, first_fall] + alternate(wanted, flop.copies)
        delays, stop = flop.schedule(cycles, clock_to_q_ns, FINE_STEP_PS, start_high=True)
        results = {key: [] for key in wanted}
        for number, cycle in enumerate(cycles[2:], start=2):
            for die, (edge, _) in enumerate(cycle):
                results[(die, edge)].append(delays[number][die])
        log(f"{label}: round {rounds[0]}, {len(wanted)} searches, transient of {stop:.1f} ns, "
            f"{time.time() - begun:.0f} s")
        return results

    keys = {(die, edge): starts[edge] + shifts.get(die, 0) for die in range(flop.copies) for edge in EDGES}
    return sweep.search(measure, keys, SEARCH_ROUNDS)


def clock_to_q(flop, log, label):
    """Return the nominal clock-to-Q of each edge in ns, with D settled long before CLK."""
    offset = round(PROBE_PERIOD_NS * 1000 / 4)
    cycles = [[None] * flop.copies, [("rise", offset)] * flop.copies, [("fall", offset)] * flop.copies]
    delays, _ = flop.schedule(cycles, PROBE_PERIOD_NS / 2 / HIGH_SHARE, FINE_STEP_PS)
    result = {}
    for number, edge in ((1, "rise"), (2, "fall")):
        values = [value for value in delays[number] if isinstance(value, float)]
        if len(values) != flop.copies:
            raise SizingError(f"{label}: Q does not {edge} with D settled {offset} ps before CLK")
        result[edge] = max(values) / 1000 - offset / 1000
    log(f"{label}: clock-to-Q with D settled, rise {result['rise'] * 1000:.1f} ps, fall {result['fall'] * 1000:.1f} ps")
    return result


def coarse_sweep(flop, clock_to_q_ns, log, label):
    """Return the offset in ps of the least D-to-Q of each edge on a coarse grid, on copy 0."""
    high = round(COARSE_HIGH_SHARE * clock_to_q_ns * 1000)
    low = -round(COARSE_LOW_SHARE * clock_to_q_ns * 1000)
    offsets = list(range(high, low - 1, -COARSE_SPACING_PS))
    cycles = [[None] * flop.copies]
    for offset in offsets:
        for edge in EDGES:
            cycles.append([(edge, offset)] * flop.copies)
            cycles.append([None] * flop.copies)
    delays, stop = flop.schedule(cycles, clock_to_q_ns, COARSE_STEP_PS)
    best = {}
    for edge_index, edge in enumerate(EDGES):
        found = {offset: delays[1 + 4 * number + 2 * edge_index][0] for number, offset in enumerate(offsets)}
        measured = {offset: delay for offset, delay in found.items() if isinstance(delay, float)}
        if not measured:
            raise SizingError(f"{label}: Q never {edge}s over offsets {offsets[-1]} to {offsets[0]} ps")
        lowest = min(measured, key=measured.get)
        if lowest in (offsets[0], offsets[-1]):
            raise SizingError(f"{label}: the least {edge} D-to-Q lies at the end of the coarse sweep, {lowest} ps")

        # Start the fine search where a parabola through the lowest point and its neighbours puts the minimum
        before, after = found[lowest + COARSE_SPACING_PS], found[lowest - COARSE_SPACING_PS]
        best[edge] = lowest
        if isinstance(before, float) and isinstance(after, float):
            curvature = (before - 2 * measured[lowest] + after) / 2
            if curvature > 0:
                shift = -(before - after) / 2 / (2 * curvature)
                best[edge] = round(lowest + shift * COARSE_SPACING_PS)
        log(f"{label}: coarse {edge} minimum {measured[lowest]:.1f} ps at an offset of {lowest} ps, "
            f"fine search from {best[edge]} ps")
    return best, stop


def nominal(bench, netlist, corner, run_dir, log):
    """Return the nominal die's least D-to-Q and its offset per edge, its clock-to-Q and its delvto by device.

    The plain models of a corner hold the corner's own threshold shift in
    delvto, which a Monte Carlo copy takes to stand for the nominal die.
    """
    label = f"{bench.cell} {corner.name} nominal"
    with FlopBench(bench, netlist, corner, 1, run_dir, "nominal", log=log) as flop:
        delvtos = flop.device_delvtos(0)
        settled = clock_to_q(flop, log, label)
        starts, _ = coarse_sweep(flop, max(settled.values()), log, label)
        least, points, repeats = search_dies(flop, starts, max(settled.values()), log, label)
    result = {edge: least[(0, edge)] for edge in EDGES}
    for edge in EDGES:
        log(f"{label}: least {edge} D-to-Q {result[edge][1]:.2f} ps at an offset of {result[edge][0]:.2f} ps")
    return result, settled, delvtos


def monte_carlo(bench, netlist, corner, dies, seed, starts, clock_to_q_ns, run_dir, log, repeats=REPEAT_DIES,
                nominal_delvtos=None):
    """Return the dies of one session, drawn from the corner's mismatch library with a fixed seed.

    The session holds repeats more copies, which take the delvto of the first
    dies and search on a grid moved by half a step, so that each such pair
    measures one die twice. Given nominal_delvtos, one more copy takes them
    and measures the nominal die inside the session.
    """
    label = f"{bench.cell} {corner.name} seed {seed}"
    mismatch = Corner(corner.name, f"{corner.process}_mm", corner.vdd, corner.temp)
    extra = repeats + (1 if nominal_delvtos else 0)
    log(f"{label}: {dies} dies from {mismatch.process}, and {extra} copies that measure known dies again")
    with FlopBench(bench, netlist, mismatch, dies + extra, run_dir, f"seed{seed}", seed=seed, twins=True,
                   log=log) as flop:
        begun = time.time()
        for index in range(repeats):
            flop.set_delvtos(dies + index, flop.device_delvtos(index))
        if nominal_delvtos:
            flop.set_delvtos(dies + repeats, nominal_delvtos)
        delvtos = flop.delvtos()
        currents = flop.currents({die: delvtos[die] for die in range(dies)})
        log(f"{label}: path currents of {dies} dies, {time.time() - begun:.0f} s")
        shifts = {dies + index: REPEAT_SHIFT_PS for index in range(repeats)}
        least, points, same_offsets = search_dies(flop, starts, clock_to_q_ns, log, label, shifts)
        kinds = {variable: chain[0].kind for variable, chain in flop.chains.items()}
    result = [Die(die, currents[die], {edge: least[(die, edge)] for edge in EDGES}) for die in range(dies)]
    twice = [(index, edge, least[(index, edge)][1], least[(dies + index, edge)][1])
             for index in range(repeats) for edge in EDGES]
    nominal_copy = {edge: least[(dies + repeats, edge)] for edge in EDGES} if nominal_delvtos else None
    return SessionResult(result, {die: delvtos[die] for die in range(dies)}, kinds, twice, nominal_copy)
