"""Characterisation of a rising-edge D flip-flop."""

import time
from dataclasses import dataclass

from obmove.char.combinational import BEND_FLOOR_NS, BEND_FRACTION, HD_LOADS, HD_SLEWS
from obmove.char.common import CharError, instance, model_lines
from obmove.char.liberty import SLEW_SPAN, Pin, Power, Table, Timing
from obmove.char.ngspice import Session

# Constraint index of the PDK's hd flip-flops, in ns
CONSTRAINT_SLEWS = [0.01, 0.5, 1.5]

# Search by bisection over copies of the cell in one transient
SEARCH_COPIES = 8
SEARCH_STEPS = 12
SEARCH_RESOLUTION_NS = 0.001
DEGRADE = 0.10  # a clock-to-Q more than 10 % above its value at a long offset fails

# Give each clock-to-Q edge this long to settle, and every other event this long
Q_SETTLE_NS = 4.0
EVENT_SETTLE_NS = 1.0
FAST_RAMP_NS = 0.01


class SearchError(CharError):
    """A search that did not close on its boundary within its steps."""


def pwl(points):
    """Return ngspice pwl values for (time in ns, level) points."""
    return "[ " + " ".join(f"{time:.6f}n {level:.6g}" for time, level in points) + " ]"


class Wave:
    """A piecewise linear signal built edge by edge, in ns."""

    def __init__(self, level):
        self.points = [(0.0, level)]
        self.level = level

    def ramp(self, start, duration, level):
        if start <= self.points[-1][0]:
            raise CharError(f"an edge at {start:.4f} ns does not follow the one at {self.points[-1][0]:.4f} ns")
        self.points += [(start, self.level), (start + duration, level)]
        self.level = level
        return self

    def pulse(self, start, ramp, width, level):
        """Add a pulse of 50 % width, as a triangle where it is narrower than its ramps."""
        base = self.level
        if width > ramp:
            self.ramp(start, ramp, level)
            self.ramp(start + width, ramp, base)
        else:
            if start <= self.points[-1][0]:
                raise CharError(f"a pulse at {start:.4f} ns does not follow the edge at "
                                f"{self.points[-1][0]:.4f} ns")
            peak = base + (level - base) * (width + ramp) / (2 * ramp)
            self.points += [(start, base), (start + (width + ramp) / 2, peak), (start + width + ramp, base)]
        return self

    def text(self):
        return pwl(self.points)


@dataclass
class Trial:
    offset: float
    passed: bool
    delay: float | None


class FlopBench:
    """A session with several copies of the flop, each with its own CLK, D, load and supply."""

    def __init__(self, spec, corner, netlist, ports, run_dir, name, copies, loads=None):
        self.spec = spec
        self.vdd = corner.vdd
        self.copies = copies
        loads = loads or [0.002] * copies
        lines = [f"* {spec.name} {name} at {corner.name}"] + model_lines(corner)
        lines.append(f".include {netlist}")
        for index in range(copies):
            lines.append(f"vc{index} c{index} 0 pwl(0 0 1n 0)")
            lines.append(f"vd{index} d{index} 0 pwl(0 0 1n 0)")
            lines.append(f"vp{index} vdd{index} 0 {self.vdd}")
            connections = {spec.clock: f"c{index}", spec.data: f"d{index}", spec.output: f"q{index}"}
            lines.append(instance(index, spec.name, ports, connections, supply=f"vdd{index}"))
            lines.append(f"cl{index} q{index} 0 {loads[index]}p")
        lines.append(".end")
        self.session = Session("\n".join(lines) + "\n", run_dir, name)

    def transient(self, clocks, datas, stop, measures, names, may_fail=(), step=0.01):
        """Set every copy's waveforms, run one transient and return the measured values."""
        commands = [f"alter @vc{index}[pwl] = {wave.text()}" for index, wave in enumerate(clocks)]
        commands += [f"alter @vd{index}[pwl] = {wave.text()}" for index, wave in enumerate(datas)]
        commands.append(f"tran {step / 4}n {stop}n 0 {step}n")
        values = self.session.measure(commands + measures, names, may_fail=may_fail)
        self.session.run(["destroy all"])
        return values

    def close(self):
        self.session.close()


def clock_to_q_rows(bench, slews, loads, log):
    """Simulate clock-to-Q, the output energies and the CLK and D pin energies for each slew."""
    rows = {}

    def row(slew):
        start = time.monotonic()
        return run_arc_row(bench, slew, loads), time.monotonic() - start

    def report(slew, seconds, note=""):
        log(f"clock-to-Q, slew {slew:g} ns{note}, {len(loads)} loads, {seconds:.1f} s")

    for slew in slews:
        rows[slew], seconds = row(slew)
        report(slew, seconds)
    for low, high in zip(slews, slews[1:]):
        middle = round((low * high) ** 0.5, 6)
        candidate, seconds = row(middle)
        share = (middle - low) / (high - low)
        for key in ("q_rise_delay", "q_fall_delay", "q_rise_slew", "q_fall_slew"):
            for a, b, c in zip(rows[low][key], candidate[key], rows[high][key]):
                guess = a + share * (c - a)
                if abs(guess - b) > max(BEND_FRACTION * abs(b), BEND_FLOOR_NS):
                    rows[middle] = candidate
        report(middle, seconds, " (midpoint, kept)" if middle in rows else " (midpoint, dropped)")
    log(f"clock-to-Q on {len(rows)} slews by {len(loads)} loads")
    return [(slew, rows[slew]) for slew in sorted(rows)]


def run_arc_row(bench, slew, loads):
    """Run the event sequence of one slew on every copy and read arcs and energies."""
    vdd = bench.vdd
    ramp = slew / SLEW_SPAN

    # Lay out one slot per event, long enough to settle
    events = [("clk", 1, "prep"), ("clk", 0, "clk_fall_low_d"), ("d", 1, "d_rise_clk_low"),
              ("clk", 1, "q_rise"), ("d", 0, "d_fall_clk_high"), ("d", 1, "d_rise_clk_high"),
              ("clk", 0, "clk_fall_high_d"), ("d", 0, "d_fall_clk_low"), ("clk", 1, "q_fall"),
              ("clk", 0, "clk_fall_after"), ("clk", 1, "clk_rise_no_change")]
    slots = []
    time = 0.2
    for signal, level, name in events:
        settle = Q_SETTLE_NS if name.startswith("q_") else EVENT_SETTLE_NS
        slots.append((signal, level, name, time, time + ramp + settle))
        time += ramp + settle
    stop = time

    clock = Wave(0.0)
    data = Wave(0.0)
    for signal, level, _, start, _ in slots:
        (clock if signal == "clk" else data).ramp(start, ramp, level * vdd)

    # Measure each copy's edges and window energies
    measures, names = [], []
    windows = {name: (start, end) for _, _, name, start, end in slots}
    for index in range(len(loads)):
        q = f"v(q{index})"
        c = f"v(c{index})"
        for name, edge in (("q_rise", "rise"), ("q_fall", "fall")):
            first, second = (0.2 * vdd, 0.8 * vdd) if edge == "rise" else (0.8 * vdd, 0.2 * vdd)
            start = windows[name][0]
            measures += [
                f"meas tran {name}_d{index} trig {c} val={vdd / 2} td={start - 0.01}n rise=1 "
                f"targ {q} val={vdd / 2} td={start - 0.01}n {edge}=1",
                f"meas tran {name}_s{index} trig {q} val={first} td={start - 0.01}n {edge}=1 "
                f"targ {q} val={second} td={start - 0.01}n {edge}=1"]
            names += [f"{name}_d{index}", f"{name}_s{index}"]
        for name, (start, end) in windows.items():
            if name == "prep":
                continue
            measures += [f"meas tran e_{name}_{index} integ i(vp{index}) from={start - 0.02}n to={end - 0.02}n",
                         f"meas tran l_{name}_{index} avg i(vp{index}) from={start - 0.2}n to={start - 0.02}n",
                         f"meas tran v_{name}_{index} find {q} at={end - 0.02}n",
                         f"meas tran w_{name}_{index} find {q} at={start - 0.02}n"]
            names += [f"e_{name}_{index}", f"l_{name}_{index}", f"v_{name}_{index}", f"w_{name}_{index}"]
        measures.append(f"meas tran qend_{index} find {q} at={stop - 0.05}n")
        names.append(f"qend_{index}")
    step = max(0.001, min(ramp / 50, 0.01))
    values = bench.transient([clock] * len(loads), [data] * len(loads), stop, measures, names, step=step)

    # Check the sequence ended as designed, with Q low
    result = {key: [] for key in ("q_rise_delay", "q_fall_delay", "q_rise_slew", "q_fall_slew")}
    energies = {name: [] for name in windows if name != "prep"}
    for index, load in enumerate(loads):
        if values[f"qend_{index}"] > 0.1 * vdd:
            bench.session.fail(f"Q of copy {index} did not end low at slew {slew} ns")
        for name in ("q_rise", "q_fall"):
            result[f"{name}_delay"].append(values[f"{name}_d{index}"] * 1e9)
            result[f"{name}_slew"].append(values[f"{name}_s{index}"] * 1e9)
        for name, (start, end) in windows.items():
            if name == "prep":
                continue
            window = (end - start) * 1e-9
            energy = -vdd * (values[f"e_{name}_{index}"] - values[f"l_{name}_{index}"] * window)
            # Take what the supply put on the load from the load's own swing
            swing = values[f"v_{name}_{index}"] - values[f"w_{name}_{index}"]
            energy -= load * 1e-12 * vdd * max(swing, 0.0)
            energies[name].append(energy * 1e12)
    result.update({f"energy_{name}": values for name, values in energies.items()})
    return result


def measure_trials(bench, clocks, datas, offsets, stop, reference_index, edge, test_start, final_level):
    """Run copies at several offsets and say which captured with a clock-to-Q within the degrade limit."""
    vdd = bench.vdd
    measures, names, may_fail = [], [], []
    for index in range(len(clocks)):
        measures += [f"meas tran t{index} when v(q{index})={vdd / 2} td={test_start - 0.3}n {edge}=1",
                     f"meas tran f{index} find v(q{index}) at={stop - 0.02}n"]
        names.append(f"f{index}")
        may_fail.append(f"t{index}")
    values = bench.transient(clocks, datas, stop, measures, names + may_fail, may_fail=may_fail)

    # Judge each copy against the copy with the longest offset
    delays = []
    for index in range(len(clocks)):
        crossing = values.get(f"t{index}")
        settled = abs(values[f"f{index}"] - final_level) < 0.1 * vdd
        delays.append(crossing * 1e9 - test_start if crossing is not None and settled else None)
    reference = delays[reference_index]
    if reference is None:
        bench.session.fail("the reference copy with the longest offset did not capture")
    trials = []
    for offset, delay in zip(offsets, delays):
        passed = delay is not None and delay <= reference * (1 + DEGRADE)
        trials.append(Trial(offset, passed, delay))
    return trials, reference


def bisect(run_offsets, low, high, name, log=None):
    """Close on the least passing offset between a failing low and a passing high, by count of steps.

    run_offsets(offsets) returns a Trial per offset. Offsets above the boundary
    must pass and those below fail; the result is the least offset above which
    every trial passed. The first step tries both ends, and later steps try only
    offsets strictly between them, so that a trial near the boundary that flips
    between two transients cannot contradict an end already judged.
    """
    start = time.monotonic()
    count = SEARCH_COPIES
    for step in range(SEARCH_STEPS):
        if step == 0:
            offsets = [low + (high - low) * index / (count - 1) for index in range(count)]
        else:
            offsets = [low + (high - low) * index / (count + 1) for index in range(1, count + 1)]
        trials = run_offsets(offsets)
        if step == 0 and not trials[-1].passed:
            raise SearchError(f"{name}: the high end {high:.4f} ns of the search did not pass")
        if step == 0 and trials[0].passed:
            raise SearchError(f"{name}: the low end {low:.4f} ns of the search passed, so the boundary lies lower")
        if step > 0:
            trials = [Trial(low, False, None)] + trials + [Trial(high, True, None)]

        # Take the least offset above which every trial passes
        boundary = len(trials) - 1
        while boundary > 0 and trials[boundary - 1].passed:
            boundary -= 1
        if boundary == 0:
            raise SearchError(f"{name}: every trial passed, down to the failing end {low:.4f} ns")
        low, high = trials[boundary - 1].offset, trials[boundary].offset
        if high - low <= SEARCH_RESOLUTION_NS:
            if log:
                log(f"{name}: {high * 1000:.1f} ps after {step + 1} steps, {time.monotonic() - start:.1f} s")
            return high
    raise SearchError(f"{name}: no boundary within {SEARCH_RESOLUTION_NS * 1000:g} ps after "
                      f"{SEARCH_STEPS} steps, last between {low:.4f} and {high:.4f} ns")


def constraint_search(bench, kind, data_edge, data_slew, clock_slew, hint=None, log=None):
    """Find the setup or hold time of one data edge at one pair of slews.

    A fast CLK pulse first captures the old level. The test edge comes late
    enough that every tried D edge starts after that capture, and the
    transient stops 1.5 ns after it, since only the clock-to-Q of that edge is
    judged.
    """
    vdd = bench.vdd
    data_ramp = data_slew / SLEW_SPAN
    clock_ramp = clock_slew / SLEW_SPAN
    captured = 1 if data_edge == "rise" else 0

    # Bound the search so that D always moves after the capture of the old level
    reach = data_ramp / 2 + 1.0
    full = (-0.4, reach) if kind == "setup" else (-reach, 1.0)
    test_middle = 2.2 + data_ramp + clock_ramp / 2
    test_clock = test_middle - clock_ramp / 2
    prep_level = 1 - captured if kind == "setup" else captured
    q_edge = "rise" if (captured if kind == "setup" else 1 - captured) else "fall"
    final_level = (captured if kind == "setup" else 1 - captured) * vdd
    stop = test_middle + clock_ramp / 2 + 1.5

    def waves(offsets):
        clocks, datas = [], []
        for offset in offsets:
            clock = Wave(0.0).ramp(0.2, FAST_RAMP_NS, vdd).ramp(0.7, FAST_RAMP_NS, 0.0)
            clock.ramp(test_clock, clock_ramp, vdd)
            clocks.append(clock)
            data = Wave(prep_level * vdd)
            if kind == "setup":
                # Change D to the new level offset before the clock's middle
                data.ramp(test_middle - offset - data_ramp / 2, data_ramp, (1 - prep_level) * vdd)
            else:
                # Set D to the level to hold early, then change it offset after the clock's middle
                data.ramp(1.0, FAST_RAMP_NS, (1 - prep_level) * vdd)
                data.ramp(test_middle + offset - data_ramp / 2, data_ramp, prep_level * vdd)
            datas.append(data)
        return clocks, datas

    # Take the clock-to-Q of a long offset, run as one more copy, as the reference; a hold
    # reference moves D only after the transient has stopped
    long_offset = reach - 0.05 if kind == "setup" else stop - test_middle + data_ramp

    def run_offsets(offsets):
        offsets_with_reference = offsets + [long_offset]
        clocks, datas = waves(offsets_with_reference)
        trials, _ = measure_trials(bench, clocks, datas, offsets_with_reference, stop, len(offsets),
                                   q_edge, test_middle, final_level)
        return trials[:-1]

    # Start near the last result where there is one, and fall back to the whole range
    name = f"{kind} of D {data_edge} at D {data_slew} ns, CLK {clock_slew} ns"
    if hint is not None:
        start = time.monotonic()
        low, high = max(full[0], hint - 0.1), min(full[1], hint + 0.1)
        try:
            return bisect(run_offsets, low, high, name, log)
        except SearchError as error:
            if log:
                log(f"{error}, {time.monotonic() - start:.1f} s, so the search takes the whole range")
    return bisect(run_offsets, full[0], full[1], name, log)


def pulse_width_search(bench, level, clock_slew, log=None):
    """Find the least CLK pulse width, high or low, at which the flop still captures either level of D.

    The search runs once with Q rising and once with Q falling, and the width
    is the larger of the two.
    """
    return max(pulse_width_search_one(bench, level, clock_slew, captured, log) for captured in (1, 0))


def pulse_width_search_one(bench, level, clock_slew, captured, log=None):
    """Find the least CLK pulse width at which the flop captures one level of D."""
    vdd = bench.vdd
    ramp = clock_slew / SLEW_SPAN
    start = 1.5 + ramp
    long_width = 1.5 + ramp
    old = (1 - captured) * vdd
    new = captured * vdd
    edge = "rise" if captured else "fall"

    def waves(widths):
        clocks, datas = [], []
        for width in widths:
            if level == "high":
                # Capture the old level, set D to the new one, then test a high pulse of the given width
                clock = Wave(0.0).ramp(0.2, FAST_RAMP_NS, vdd).ramp(0.7, FAST_RAMP_NS, 0.0)
                clock.pulse(start, ramp, width, vdd)
            else:
                # Capture the old level and hold CLK high, then test a low pulse of the given width
                clock = Wave(0.0).ramp(0.2, FAST_RAMP_NS, vdd)
                clock.pulse(start, ramp, width, 0.0)
            clocks.append(clock)
            datas.append(Wave(old).ramp(1.0, FAST_RAMP_NS, new))
        return clocks, datas

    # Time the test from the clock edge that should move Q
    def run_widths(widths):
        all_widths = widths + [long_width]
        clocks, datas = waves(all_widths)
        stop = start + long_width + 2 * ramp + 1.5
        references = [start + ramp / 2 + (0 if level == "high" else width) for width in all_widths]
        measures, names, may_fail = [], [], []
        for index in range(len(all_widths)):
            measures += [f"meas tran t{index} when v(q{index})={vdd / 2} td=1.1n {edge}=1",
                         f"meas tran f{index} find v(q{index}) at={stop - 0.02}n"]
            names.append(f"f{index}")
            may_fail.append(f"t{index}")
        values = bench.transient(clocks, datas, stop, measures, names + may_fail, may_fail=may_fail)
        delays = []
        for index in range(len(all_widths)):
            crossing = values.get(f"t{index}")
            settled = abs(values[f"f{index}"] - new) < 0.1 * vdd
            delays.append(crossing * 1e9 - references[index] if crossing is not None and settled else None)
        reference = delays[-1]
        if reference is None:
            bench.session.fail(f"the reference {level} pulse of {long_width:.3f} ns did not capture")
        return [Trial(width, delay is not None and delay <= reference * (1 + DEGRADE), delay)
                for width, delay in zip(widths, delays)]

    return bisect(run_widths, 0.0, long_width - 0.1, f"{level} pulse capturing {captured} at CLK {clock_slew} ns",
                  log)


def pin_quantities(bench, spec, vdd, states):
    """Return leakage per state and the CLK and D capacitances, from one transient."""
    ramp = 0.1 / SLEW_SPAN
    clocks, datas = [], []

    # Copies 0 to 7 sit in each CLK, D and Q state; 8 to 10 ramp one input each
    for clock_level, data_level, q_level in states:
        if clock_level:
            # Capture Q on a rising edge, then move D while the master is shut
            clock = Wave(0.0).ramp(1.5, FAST_RAMP_NS, vdd)
            data = Wave(q_level * vdd).ramp(2.0, FAST_RAMP_NS, data_level * vdd)
        else:
            # Capture Q on a short pulse, then move D while CLK is low
            clock = Wave(0.0).ramp(0.2, FAST_RAMP_NS, vdd).ramp(0.7, FAST_RAMP_NS, 0.0)
            data = Wave(q_level * vdd).ramp(1.0, FAST_RAMP_NS, data_level * vdd)
        clocks.append(clock)
        datas.append(data)
    clocks.append(Wave(0.0).ramp(2.0, ramp, vdd).ramp(5.0, ramp, 0.0))
    datas.append(Wave(0.0))
    clocks.append(Wave(0.0))
    datas.append(Wave(0.0).ramp(2.0, ramp, vdd).ramp(5.0, ramp, 0.0))
    clocks.append(Wave(0.0).ramp(0.2, FAST_RAMP_NS, vdd))
    datas.append(Wave(0.0).ramp(2.0, ramp, vdd).ramp(5.0, ramp, 0.0))
    measures, names = [], []
    sources = {"clk": "vc8", "d_clk_low": "vd9", "d_clk_high": "vd10"}
    for name, source in sources.items():
        measures += [f"meas tran {name}_rise integ i({source}) from=1.9n to=4.9n",
                     f"meas tran {name}_fall integ i({source}) from=4.9n to=7.9n"]
        names += [f"{name}_rise", f"{name}_fall"]
    values = bench.transient(clocks, datas, 8.0, measures, names)

    # Let every state settle for 10 us before reading its leakage, since nodes between two
    # transistors that are off settle only through leakage and carry nA for microseconds
    measures = [f"meas tran leak{index} avg i(vp{index}) from=9000n to=10000n" for index in range(len(states))]
    names = [f"leak{index}" for index in range(len(states))]
    values.update(bench.transient(clocks, datas, 10000.0, measures, names, step=100.0))
    leakage = [abs(values[f"leak{index}"]) * vdd * 1e9 for index in range(len(states))]
    capacitance = {name: (abs(values[f"{name}_rise"]) / vdd * 1e12, abs(values[f"{name}_fall"]) / vdd * 1e12)
                   for name in sources}
    return leakage, capacitance


def characterise_flop(spec, corner, netlist, ports, run_dir, slews=HD_SLEWS, loads=HD_LOADS,
                      constraint_slews=CONSTRAINT_SLEWS, log=print):
    """Return the Liberty pins and leakage of a rising-edge D flip-flop."""
    vdd = corner.vdd
    clock, data, output = spec.clock, spec.data, spec.output

    # Simulate clock-to-Q and energies, one copy per load
    bench = FlopBench(spec, corner, netlist, ports, run_dir, "arcs", len(loads), loads)
    try:
        rows = clock_to_q_rows(bench, slews, loads, log)
    finally:
        bench.close()
    row_slews = [slew for slew, _ in rows]

    def table(key, variables=("input_net_transition", "total_output_net_capacitance")):
        return Table(variables, row_slews, [row[key] for _, row in rows], list(loads))

    def input_table(key):
        return Table(("input_transition_time",), row_slews, [[row[key][0]] for _, row in rows])

    arcs = Timing(clock, "rising_edge", {
        "cell_rise": table("q_rise_delay"), "cell_fall": table("q_fall_delay"),
        "rise_transition": table("q_rise_slew"), "fall_transition": table("q_fall_slew")})
    power_variables = ("input_transition_time", "total_output_net_capacitance")
    q_power = Power(clock, table("energy_q_rise", power_variables), table("energy_q_fall", power_variables))

    # Search setup, hold and pulse width with copies of the flop
    states = [(c, d, q) for c in (0, 1) for d in (0, 1) for q in (0, 1)]
    search = FlopBench(spec, corner, netlist, ports, run_dir, "search", SEARCH_COPIES + 1)
    try:
        constraints = {}
        for kind in ("setup", "hold"):
            for edge in ("rise", "fall"):
                hint = None
                values = []
                for data_slew in constraint_slews:
                    row = []
                    for clock_slew in constraint_slews:
                        value = constraint_search(search, kind, edge, data_slew, clock_slew, hint, log)
                        hint = value
                        row.append(value)
                    values.append(row)
                constraints[(kind, edge)] = values
                log(f"{kind} of D {edge} from {min(map(min, values)) * 1000:.0f} "
                    f"to {max(map(max, values)) * 1000:.0f} ps")
        widths = {level: [[pulse_width_search(search, level, slew, log)] for slew in constraint_slews]
                  for level in ("high", "low")}
        log(f"least CLK pulse high {widths['high'][0][0] * 1000:.0f} ps, "
            f"low {widths['low'][0][0] * 1000:.0f} ps at the fastest slew")
    finally:
        search.close()

    # Read leakage and pin capacitance on copies of their own
    start = time.monotonic()
    quantities = FlopBench(spec, corner, netlist, ports, run_dir, "pins", len(states) + 3)
    try:
        leakage_values, capacitance = pin_quantities(quantities, spec, vdd, states)
    finally:
        quantities.close()
    log(f"leakage of {len(states)} states and {clock} and {data} capacitance, {time.monotonic() - start:.1f} s")

    # Assemble the pins
    def constraint_table(values):
        return Table(("constrained_pin_transition", "related_pin_transition"), list(constraint_slews),
                     values, list(constraint_slews))

    timings = [Timing(clock, f"{kind}_rising", {
        "rise_constraint": constraint_table(constraints[(kind, "rise")]),
        "fall_constraint": constraint_table(constraints[(kind, "fall")])}, degrade_pct=DEGRADE * 100)
        for kind in ("setup", "hold")]
    width_table = {level: Table(("related_pin_transition",), list(constraint_slews), widths[level])
                   for level in widths}
    clock_timing = Timing(clock, "min_pulse_width", {"rise_constraint": width_table["high"],
                                                     "fall_constraint": width_table["low"]},
                          degrade_pct=DEGRADE * 100)
    clock_power = Power(None, input_table("energy_clk_rise_no_change"), input_table("energy_clk_fall_after"))
    data_power = Power(None, input_table("energy_d_rise_clk_low"), input_table("energy_d_fall_clk_low"))
    d_rise, d_fall = (max(capacitance["d_clk_low"][index], capacitance["d_clk_high"][index]) for index in (0, 1))
    pins = [
        Pin(clock, "input", clock=True, rise_capacitance=capacitance["clk"][0],
            fall_capacitance=capacitance["clk"][1], max_transition=max(slews), timings=[clock_timing],
            powers=[clock_power]),
        Pin(data, "input", rise_capacitance=d_rise, fall_capacitance=d_fall, max_transition=max(slews),
            timings=timings, powers=[data_power]),
        Pin(output, "output", function="IQ", max_capacitance=max(loads),
            max_transition=max(max(map(max, table(key).values)) for key in ("q_rise_slew", "q_fall_slew")),
            timings=[arcs], powers=[q_power]),
    ]
    leakage = [(f"{'' if c else '!'}{clock}&{'' if d else '!'}{data}&{'' if q else '!'}{output}", value)
               for (c, d, q), value in zip(states, leakage_values)]
    return pins, leakage
