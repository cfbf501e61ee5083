"""Characterisation of a rising-edge D flip-flop."""

import math
import time
from dataclasses import dataclass

from obmove.char.combinational import BEND_FLOOR_NS, BEND_FRACTION, HD_LOADS, HD_SLEWS
from obmove.char.common import CharError, instance, model_lines
from obmove.char.liberty import SLEW_SPAN, Pin, Power, Table, Timing
from obmove.char.ngspice import Session, alter_loads
from obmove.char.plan import (FINEST_STEP_NS, MAX_STEP_NS, SETTLE_DOUBLINGS, SLEW_STEPS, Plan,
                               balanced_batches, predicted_plan, settled_plan, uniform_step)

# Constraint index of the PDK's hd flip-flops, in ns
CONSTRAINT_SLEWS = [0.01, 0.5, 1.5]

# Hold this many copies of the flop in the cell's one session
COPIES = 3

# Search by bisection over the copies of one transient
SEARCH_STEPS = 12
SEARCH_RESOLUTION_NS = 0.001
DEGRADE = 0.10  # a clock-to-Q more than 10 % above its value at a long offset fails
LATE_SHARE = 1.5  # of the reference, until which a transient watches Q, so that late captures guide the search
SEARCH_LOAD_PF = 0.002

# Step searches at most this far, since a longer step moves the setup of fast edges by tens of ps
SEARCH_STEP_NS = 0.01

# Start a search this far each side of the value that its neighbours predict
PLANE_WINDOW_NS = 0.015
LINE_WINDOW_NS = 0.15
HOLD_WINDOW_NS = 0.03  # at least, each side of a hold point predicted from setup
HELD_LEVEL_SHARE = 3.0  # of the capture settle time, that D rests at its held level before its edge

# Step a transient at most this far, and mark the edges that are measured more finely
LEAD_STEP_NS = 0.02  # marks from the clock edge to the output edge
MARKED_STEP_NS = 0.01  # the longest step of a transient with marks

# Spread the marks over this many sources, since alter takes at most about 450 pwl points
MARKER_SOURCES = 6
MARKER_POINTS = 400

# Hold each state this long before its leakage is read, and call it steady within this share
LEAKAGE_HOLD_NS = 1.0e7
LEAKAGE_SETTLED_SHARE = 0.005

# Give each event this long to settle in the first row, and derive later rows from the last
FIRST_EVENT_SETTLE_NS = 1.0
FAST_RAMP_NS = 0.01
EVENT_SETTLE_SHARE = 2.5  # of the fastest clock-to-Q, after each edge that sets the state, since a latch flip leaves a tail


class SearchError(CharError):
    """A search that did not close on its boundary within its steps."""

    def __init__(self, message, side=None, trials=()):
        super().__init__(message)
        self.side = side  # "low" or "high" where an end of the first step was judged wrongly
        self.trials = list(trials)  # the trials of that first step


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


def mark_points(windows):
    """Return the sorted time points that cover each (start, end, step) window."""
    points = set()
    for start, end, step in windows:
        if step <= 0 or end < start:
            raise CharError(f"a fine window from {start:.4f} to {end:.4f} ns with step {step:.4f} ns is not valid")
        count = int((end - start) / step) + 1
        points.update(round(start + index * step, 6) for index in range(count + 1))
    return sorted(point for point in points if point > 0)


@dataclass
class Trial:
    offset: float
    passed: bool
    delay: float | None


class FlopBench:
    """The cell's one session: copies of the flop, each with its own CLK, D, load and supply.

    Marker sources with no load hold a breakpoint at every time point of the
    fine windows of a transient. ngspice puts a time point on each breakpoint,
    so the measured edges are stepped finely while the rest of the transient
    takes the longer maximum step.
    """

    def __init__(self, spec, corner, netlist, ports, run_dir, name="flop", copies=COPIES):
        self.spec = spec
        self.vdd = corner.vdd
        self.copies = copies
        self.loads = [SEARCH_LOAD_PF] * copies
        self.references = {}
        self.capture_settle = 0.5
        self.leakage = {}  # W in each CLK, D and Q state, read before the energies
        lines = [f"* {spec.name} {name} at {corner.name}"] + model_lines(corner)
        lines.append(f".include {netlist}")
        for index in range(MARKER_SOURCES):
            lines += [f"vmark{index} mark{index} 0 pwl(0 0 1n 0)", f"rmark{index} mark{index} 0 1g"]
        for index in range(copies):
            lines.append(f"vc{index} c{index} 0 pwl(0 0 1n 0)")
            lines.append(f"vd{index} d{index} 0 pwl(0 0 1n 0)")
            lines.append(f"vp{index} vdd{index} 0 {self.vdd}")
            connections = {spec.clock: f"c{index}", spec.data: f"d{index}", spec.output: f"q{index}"}
            lines.append(instance(index, spec.name, ports, connections, supply=f"vdd{index}"))
            lines.append(f"cl{index} q{index} 0 {self.loads[index]}p")
        lines.append(".end")
        self.session = Session("\n".join(lines) + "\n", run_dir, name)

        # Keep only the vectors that the measures read, which saves time in every step
        saved = " ".join(f"v(q{index}) v(c{index}) i(vp{index}) i(vc{index}) i(vd{index})" for index in range(copies))
        self.session.run([f"save {saved}"])

        # Read where Q starts with CLK low, first with D low and then with D high, since a first
        # capture that moves a large load takes as long as a measured edge
        self.q_starts_high, self.prep_moves_q = False, False
        if self.starting_q(0.0) > self.vdd / 2:
            self.q_starts_high = self.starting_q(self.vdd) > self.vdd / 2
            self.prep_moves_q = not self.q_starts_high

    def starting_q(self, data_level):
        """Return Q of the first copy at the operating point with CLK low and D at a level."""
        commands = [f"alter @vd0[pwl] = [ 0 {data_level} 1n {data_level} ]", "op", "let q_start = v(q0)",
                    "print q_start", "destroy all"]
        return self.session.measure(commands, ["q_start"])["q_start"]

    def set_loads(self, loads):
        """Put the given loads on the first copies and the search load on the rest."""
        if len(loads) > self.copies:
            raise CharError(f"{len(loads)} loads do not fit on {self.copies} copies")
        wanted = list(loads) + [SEARCH_LOAD_PF] * (self.copies - len(loads))
        self.loads = alter_loads(self.session, self.loads, wanted)

    def transient(self, clocks, datas, stop, measures, names, may_fail=(), step=MAX_STEP_NS, marks=()):
        """Set every copy's waveforms, run one transient and return the measured values.

        Copies without a waveform hold CLK and D low.
        """
        if len(clocks) > self.copies or len(datas) != len(clocks):
            raise CharError(f"{len(clocks)} clock and {len(datas)} data waveforms for {self.copies} copies")
        clocks = list(clocks) + [Wave(0.0)] * (self.copies - len(clocks))
        datas = list(datas) + [Wave(0.0)] * (self.copies - len(datas))
        points = mark_points(marks)
        if len(points) > MARKER_SOURCES * MARKER_POINTS:
            raise CharError(f"{len(points)} fine time points exceed the {MARKER_SOURCES * MARKER_POINTS} "
                            f"that the marker sources hold")
        commands = []
        for index in range(MARKER_SOURCES):
            share = points[index * MARKER_POINTS:(index + 1) * MARKER_POINTS]
            marker = pwl([(point, number % 2) for number, point in enumerate(share)]) if len(share) > 1 else "[ 0 0 1n 0 ]"
            commands.append(f"alter @vmark{index}[pwl] = {marker}")
        commands += [f"alter @vc{index}[pwl] = {wave.text()}" for index, wave in enumerate(clocks)]
        commands += [f"alter @vd{index}[pwl] = {wave.text()}" for index, wave in enumerate(datas)]
        commands.append(f"tran {step / 4}n {stop}n 0 {step}n")
        values = self.session.measure(commands + measures, names, may_fail=may_fail)
        self.session.run(["destroy all"])
        return values

    def close(self):
        self.session.close()


# Lay out a clock-to-Q transient in slots. Each copy holds one load at its own CLK slew.
# Only the two rising CLK edges take the table's slew, and the edges that set the state
# before them are fast.
Q_SLOTS = ("prep", "set_d_high", "q_rise", "set_d_low", "q_fall")
EDGE_SLOTS = ("q_rise", "q_fall")

# Lay out a pin-energy transient: each copy runs CLK and D edges at its own slew and Q stays low
PIN_SLOTS = ("prep", "clk_fall_prep", "clk_rise", "d_rise_clk_high", "d_fall_clk_high", "clk_fall",
             "d_rise_clk_low", "d_fall_clk_low")
PIN_EDGES = {"prep": ("clk", 1), "clk_fall_prep": ("clk", 0), "clk_rise": ("clk", 1), "d_rise_clk_high": ("d", 1),
             "d_fall_clk_high": ("d", 0), "clk_fall": ("clk", 0), "d_rise_clk_low": ("d", 1),
             "d_fall_clk_low": ("d", 0)}

# Name the CLK, D and Q state before each measured edge, for its leakage
EDGE_STATES = {"q_rise": (0, 1, 0), "q_fall": (0, 0, 1)}
PIN_STATES = {"clk_rise": (0, 0, 0), "d_rise_clk_high": (1, 0, 0), "d_fall_clk_high": (1, 1, 0), "clk_fall": (1, 0, 0),
              "d_rise_clk_low": (0, 0, 0), "d_fall_clk_low": (0, 1, 0)}


def q_slots(q_starts_high):
    """Return the slots of a clock-to-Q transient in order, the first capture keeping Q where it starts."""
    if q_starts_high:
        return ("prep", "set_d_low", "q_fall", "set_d_high", "q_rise")
    return Q_SLOTS


def q_layout(ramps, plan, q_starts_high=False, prep_moves_q=False):
    """Return each slot's (start, end) in ns, with the measured edges taking the longest ramp.

    The first capture keeps Q where the operating point puts it, so that it
    moves no load and settles like any other state-setting edge.
    """
    layout = {}
    time = 0.1
    for name in q_slots(q_starts_high):
        if name in EDGE_SLOTS:
            length = max(ramps) + plan.settle
        elif name == "prep" and prep_moves_q:
            # Give a first capture that moves Q as long as a measured edge
            length = FAST_RAMP_NS + plan.settle
        else:
            length = FAST_RAMP_NS + plan.event_settle
        layout[name] = (time, time + length)
        time += length
    return layout


def q_waves(vdd, ramps, layout, q_starts_high=False):
    """Return each copy's CLK and D waveforms: capture Q's level, then the edges of each slot."""
    clocks, datas = [], []
    for ramp in ramps:
        clock, data = Wave(0.0), Wave(vdd if q_starts_high else 0.0)
        clock.ramp(layout["prep"][0], FAST_RAMP_NS, vdd)
        for name in q_slots(q_starts_high)[1:]:
            start = layout[name][0]
            if name in EDGE_SLOTS:
                clock.ramp(start, ramp, vdd)
            else:
                clock.ramp(start, FAST_RAMP_NS, 0.0)
                data.ramp(start, FAST_RAMP_NS, vdd if name == "set_d_high" else 0.0)
        clocks.append(clock)
        datas.append(data)
    return clocks, datas


def edge_marks(ramps, layout, plan):
    """Return fine windows over each copy's output edges and the clock edge that leads to them."""
    if plan.delays is None:
        return []
    windows = []
    for edge, name in enumerate(EDGE_SLOTS):
        start = layout[name][0]
        for ramp, delays, slews in zip(ramps, plan.delays, plan.slews):
            middle = start + ramp / 2
            step = min(max(slews[edge] / SLEW_STEPS, FINEST_STEP_NS), MAX_STEP_NS)
            first = middle + delays[edge] - 1.5 * slews[edge]
            lead = max(start, middle - 0.2 * ramp - 0.05)
            if first > lead:
                windows.append((lead, first, LEAD_STEP_NS))
            windows.append((first, middle + delays[edge] + 1.5 * slews[edge], step))
    return windows


def run_q_transient(bench, slews, load, plan, fine):
    """Run one load at several CLK slews and return each copy's arcs and event energies.

    A coarse run takes the longest step and no marks. A fine run takes the
    step that the expected output slew asks for, or marks over the output
    edges where that costs fewer time points. It returns None where an
    output edge did not settle within its slot.
    """
    vdd = bench.vdd
    ramps = [slew / SLEW_SPAN for slew in slews]
    slots = q_slots(bench.q_starts_high)
    layout = q_layout(ramps, plan, bench.q_starts_high, bench.prep_moves_q)
    stop = layout[slots[-1]][1] + 0.05
    clocks, datas = q_waves(vdd, ramps, layout, bench.q_starts_high)
    bench.set_loads([load] * len(slews))

    # Measure each copy's edges, event energies and the level of Q at each slot's end
    measures, names = [], []
    for index in range(len(slews)):
        q, c = f"v(q{index})", f"v(c{index})"
        for name, edge in (("q_rise", "rise"), ("q_fall", "fall")):
            first, second = (0.2 * vdd, 0.8 * vdd) if edge == "rise" else (0.8 * vdd, 0.2 * vdd)
            start, end = layout[name]
            measures += [
                f"meas tran {name}_d{index} trig {c} val={vdd / 2} td={start - 0.01}n rise=1 "
                f"targ {q} val={vdd / 2} td={start - 0.01}n {edge}=1",
                f"meas tran {name}_s{index} trig {q} val={first} td={start - 0.01}n {edge}=1 "
                f"targ {q} val={second} td={start - 0.01}n {edge}=1",
                f"meas tran e_{name}_{index} integ i(vp{index}) from={start - 0.02}n to={end - 0.02}n",
                f"meas tran w_{name}_{index} find {q} at={start - 0.02}n"]
            names += [f"{name}_d{index}", f"{name}_s{index}", f"e_{name}_{index}", f"w_{name}_{index}"]
        for name in Q_SLOTS:
            measures.append(f"meas tran v_{name}_{index} find {q} at={layout[name][1] - 0.02}n")
            names.append(f"v_{name}_{index}")

    # Choose between a uniform step and marks by the time points each would take
    step, marks = MAX_STEP_NS, []
    if fine:
        step = uniform_step(plan)
        windows = edge_marks(ramps, layout, plan)
        # Count each mark as five time points, since ngspice cuts the step after every breakpoint
        if windows and stop / MARKED_STEP_NS + 5 * len(mark_points(windows)) < stop / step:
            step, marks = MARKED_STEP_NS, windows
    values = bench.transient(clocks, datas, stop, measures, names, step=step, marks=marks)

    # Check that Q reached its level by each slot's end. An output edge that has not settled
    # asks for a longer slot, and any other level of Q is a fault of the cell.
    wanted = {"set_d_high": 0, "q_rise": 1, "set_d_low": 1, "q_fall": 0}
    wanted.update({"prep": 1 if bench.q_starts_high else 0, ("set_d_low" if bench.q_starts_high else "set_d_high"):
                   1 if bench.q_starts_high else 0})
    for index in range(len(slews)):
        for name in slots:
            level = values[f"v_{name}_{index}"]
            if abs(level - wanted[name] * vdd) <= 0.02 * vdd:
                continue
            if name in EDGE_SLOTS:
                return None

            # Give the first capture a measured edge's settle time from now on where Q did not
            # start where the operating point alone put it, since copies can settle apart
            if name == "prep":
                bench.prep_moves_q = True
                return None
            bench.session.fail(f"Q of copy {index} is {level:.3f} V at the end of slot {name} at CLK slew "
                               f"{slews[index]} ns and load {load} pF")

    # Turn charge into energy, less the leakage of the state before the edge, and less what
    # the supply put on the load
    result = []
    for index in range(len(slews)):
        copy = {"delays": (values[f"q_rise_d{index}"] * 1e9, values[f"q_fall_d{index}"] * 1e9),
                "slews": (values[f"q_rise_s{index}"] * 1e9, values[f"q_fall_s{index}"] * 1e9)}
        for name in EDGE_SLOTS:
            start, end = layout[name]
            window = (end - start) * 1e-9
            energy = -vdd * values[f"e_{name}_{index}"] - bench.leakage[EDGE_STATES[name]] * window
            swing = values[f"v_{name}_{index}"] - values[f"w_{name}_{index}"]
            copy[name] = (energy - load * 1e-12 * vdd * max(swing, 0.0)) * 1e12
        result.append(copy)
    return {"copies": result, "layout": layout, "marks": marks, "ramps": ramps}


def marks_cover(result):
    """Tell whether the fine windows of a marked run held every output edge that it measured."""
    if not result["marks"]:
        return True
    windows = [(first, last) for first, last, _ in result["marks"]]
    for edge, name in enumerate(EDGE_SLOTS):
        start = result["layout"][name][0]
        for ramp, copy in zip(result["ramps"], result["copies"]):
            middle = start + ramp / 2 + copy["delays"][edge]
            low, high = middle - copy["slews"][edge], middle + copy["slews"][edge]
            if not any(first <= low and high <= last for first, last in windows):
                return False
    return True


def run_q_batch(bench, slews, load, plan):
    """Simulate one load at several CLK slews, stepped as the expected output edges ask.

    Without expected edges, a coarse run finds them first. A run whose edges
    did not settle, fell outside its fine windows or were faster than its
    step runs again with the edges that it measured.
    """
    if plan.delays is None:
        for _ in range(SETTLE_DOUBLINGS + 1):
            coarse = run_q_transient(bench, slews, load, plan, fine=False)
            if coarse is not None:
                break
            plan.settle *= 2
        else:
            bench.session.fail(f"Q did not settle within {plan.settle / 2:g} ns at load {load} pF")

        # Keep the coarse run where the longest step already resolves every output edge
        plan = settled_plan(coarse["copies"], plan.event_settle)
        if uniform_step(plan) >= MAX_STEP_NS:
            return coarse["copies"]
    for _ in range(SETTLE_DOUBLINGS + 1):
        fine = run_q_transient(bench, slews, load, plan, fine=True)
        if fine is None:
            plan = Plan(2 * plan.settle, plan.event_settle, plan.delays, plan.slews)
            continue
        measured = settled_plan(fine["copies"], plan.event_settle)
        if marks_cover(fine) and uniform_step(measured) >= 0.8 * uniform_step(plan):
            return fine["copies"]
        plan = measured
    bench.session.fail(f"the output edges at load {load} pF did not settle in their slots and fine windows "
                       f"after {SETTLE_DOUBLINGS + 1} runs")


def pin_energies(bench, slews, event_settle):
    """Return the CLK and D pins' own energies at each slew, from copies whose Q stays low."""
    vdd = bench.vdd
    results = {}
    for first in range(0, len(slews), bench.copies):
        batch = slews[first:first + bench.copies]
        ramps = [slew / SLEW_SPAN for slew in batch]
        layout, time = {}, 0.1
        for name in PIN_SLOTS:
            length = (FAST_RAMP_NS if name in ("prep", "clk_fall_prep") else max(ramps)) + event_settle
            layout[name] = (time, time + length)
            time += length
        stop = time + 0.05
        clocks, datas = [], []
        for ramp in ramps:
            clock, data = Wave(0.0), Wave(0.0)
            for name in PIN_SLOTS:
                signal, level = PIN_EDGES[name]
                duration = FAST_RAMP_NS if name in ("prep", "clk_fall_prep") else ramp
                (clock if signal == "clk" else data).ramp(layout[name][0], duration, level * vdd)
            clocks.append(clock)
            datas.append(data)
        measures, names = [], []
        for index in range(len(batch)):
            for name in PIN_SLOTS[2:]:
                start, end = layout[name]
                measures.append(f"meas tran e_{name}_{index} integ i(vp{index}) from={start - 0.02}n "
                                f"to={end - 0.02}n")
                names.append(f"e_{name}_{index}")
            measures.append(f"meas tran qmax_{index} max v(q{index}) from={layout['clk_rise'][0]}n to={stop}n")
            names.append(f"qmax_{index}")
        bench.set_loads([])
        values = bench.transient(clocks, datas, stop, measures, names, step=MAX_STEP_NS)
        for index, slew in enumerate(batch):
            if values[f"qmax_{index}"] > 0.1 * vdd:
                bench.session.fail(f"Q moved while the pin energies of slew {slew} ns were simulated")
            energies = {}
            for name in PIN_SLOTS[2:]:
                start, end = layout[name]
                window = (end - start) * 1e-9
                energy = -vdd * values[f"e_{name}_{index}"] - bench.leakage[PIN_STATES[name]] * window
                energies[name] = energy * 1e12
            results[slew] = energies
    return results


def clock_to_q_rows(bench, slews, loads, log):
    """Simulate clock-to-Q and the energies for each slew, adding midpoints where a table bends.

    Each transient holds one load at as many slews as there are copies, so
    that one step size suits every copy in it. Its settle time and step come
    from the edges of the slews or loads before it. The geometric midpoint
    between each two slews is simulated at the smallest and the largest load,
    and at every load where it bends at one of those.
    """
    middles = [round((low * high) ** 0.5, 6) for low, high in zip(slews, slews[1:])]
    bend_loads = sorted({loads[0], loads[-1]})
    points = {}
    event_settle = [FIRST_EVENT_SETTLE_NS]

    def run_load(load, wanted):
        start = time.monotonic()
        batches = balanced_batches(wanted, bench.copies)
        for batch in batches:
            plan = predicted_plan(points, batch, load, loads, event_settle[0])
            for slew, copy in zip(batch, run_q_batch(bench, batch, load, plan)):
                points[(slew, load)] = copy

            # Let each state-setting edge settle for a few times the fastest clock-to-Q
            if event_settle[0] == FIRST_EVENT_SETTLE_NS:
                event_settle[0] = max(0.3, EVENT_SETTLE_SHARE * max(points[(batch[0], load)]["delays"]))
        log(f"clock-to-Q at load {load:g} pF, {len(wanted)} slews in {len(batches)} transients, "
            f"{time.monotonic() - start:.1f} s")

    # Simulate every slew at every load, and the midpoints at the check loads
    for load in loads:
        run_load(load, list(slews))
        if load in bend_loads:
            run_load(load, middles)

    # Keep a midpoint where interpolation between its neighbours misses it at a check load
    kept = []
    for low, middle, high in zip(slews, middles, slews[1:]):
        share = (middle - low) / (high - low)
        bends = False
        for load in bend_loads:
            for key in ("delays", "slews"):
                for a, b, c in zip(points[(low, load)][key], points[(middle, load)][key], points[(high, load)][key]):
                    guess = a + share * (c - a)
                    if abs(guess - b) > max(BEND_FRACTION * abs(b), BEND_FLOOR_NS):
                        bends = True
        if bends:
            kept.append(middle)
        log(f"clock-to-Q midpoint {middle:g} ns {'kept' if bends else 'dropped'}")
    if kept:
        for load in loads:
            if load not in bend_loads:
                run_load(load, kept)
    every = sorted(slews + kept)

    # Add the pins' own energies at every slew of the table
    start = time.monotonic()
    pins = pin_energies(bench, every, event_settle[0])
    log(f"CLK and D pin energies at {len(every)} slews, {time.monotonic() - start:.1f} s")

    # Assemble the rows, leaving the CLK pin's own rise energy out of each clock-to-Q arc,
    # since a power tool adds the CLK pin's energy at every rising edge
    rows = []
    for slew in every:
        row = {"q_rise_delay": [], "q_fall_delay": [], "q_rise_slew": [], "q_fall_slew": [],
               "energy_q_rise": [], "energy_q_fall": [], "energy_q_rise_event": [], "energy_q_fall_event": []}
        for load in loads:
            copy = points[(slew, load)]
            row["q_rise_delay"].append(copy["delays"][0])
            row["q_fall_delay"].append(copy["delays"][1])
            row["q_rise_slew"].append(copy["slews"][0])
            row["q_fall_slew"].append(copy["slews"][1])
            row["energy_q_rise"].append(copy["q_rise"] - pins[slew]["clk_rise"])
            row["energy_q_fall"].append(copy["q_fall"] - pins[slew]["clk_rise"])
            row["energy_q_rise_event"].append(copy["q_rise"])
            row["energy_q_fall_event"].append(copy["q_fall"])
        row.update({f"energy_{name}": [value] for name, value in pins[slew].items()})
        rows.append((slew, row))
    log(f"clock-to-Q on {len(every)} slews by {len(loads)} loads")
    return rows


def boundary_estimate(trials, low, high, limit, reference, inside=True):
    """Return where the clock-to-Q crosses the degrade limit between a failing low and a passing high, or None.

    Near the boundary the clock-to-Q rises above its value at a long offset
    roughly exponentially, so the logarithm of the excess is taken as linear
    in the offset through the two captured trials nearest the bracket.
    """
    if limit is None or reference is None or reference <= 0:
        return None
    points = [(trial.offset, math.log(trial.delay - reference)) for trial in trials
              if trial.delay is not None and trial.delay > reference * 1.001]
    if len(points) < 2:
        return None
    middle = (low + high) / 2
    (first_x, first_y), (second_x, second_y) = sorted(points, key=lambda point: abs(point[0] - middle))[:2]
    if first_x == second_x or first_y == second_y:
        return None
    target = math.log(limit - reference)
    estimate = first_x + (target - first_y) * (second_x - first_x) / (second_y - first_y)
    return estimate if not inside or low < estimate < high else None


def bisect(run_offsets, low, high, name, log=None, first_count=8, count=8, reference=None):
    """Close on the least passing offset between a failing low and a passing high, by count of steps.

    run_offsets(offsets) returns a Trial per offset. Offsets above the boundary
    must pass and those below fail; the result is the least offset above which
    every trial passed. The first step tries both ends and first_count offsets
    in all, and later steps try count offsets strictly between the last
    failing and the first passing one, so that a trial near the boundary that
    flips between two transients cannot contradict an end already judged.
    Given the reference clock-to-Q, a later step places its offsets closely
    around the boundary that the trials' clock-to-Q predicts, and evenly
    where none is predicted.
    """
    start = time.monotonic()
    judged = []
    for step in range(SEARCH_STEPS):
        width = high - low
        known = reference() if reference is not None and step > 0 else None
        estimate = boundary_estimate(judged, low, high, None if known is None else known * (1 + DEGRADE), known)
        if step == 0:
            offsets = [low + width * index / (first_count - 1) for index in range(first_count)]
        elif estimate is not None and width > (count + 1) * SEARCH_RESOLUTION_NS:
            # Space the offsets 1/50 of the interval apart around the estimate, and no closer than
            # just under the resolution, so that a boundary within the cluster closes the search
            spacing = max(0.99 * SEARCH_RESOLUTION_NS, width / 50)
            offsets = [estimate + (index - (count - 1) / 2) * spacing for index in range(count)]
            offsets = sorted({min(max(offset, low + width / 1000), high - width / 1000) for offset in offsets})
        else:
            offsets = [low + width * index / (count + 1) for index in range(1, count + 1)]
        trials = run_offsets(offsets)
        judged += trials
        if step == 0 and not trials[-1].passed:
            raise SearchError(f"{name}: the high end {high:.4f} ns of the search did not pass", "high", trials)
        if step == 0 and trials[0].passed:
            raise SearchError(f"{name}: the low end {low:.4f} ns of the search passed, so the boundary lies lower",
                              "low", trials)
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


def search_window(search, window, full, name, log=None, floor=False, reference=None):
    """Search from a window, moving it outwards where an end was judged wrongly, then over the full range.

    search(low, high) runs one bisection. Where the first step of a window
    misses the boundary, the next window lies beyond the end that was judged
    wrongly, centred where the trials' clock-to-Q puts the boundary when the
    reference is known, and twice as wide otherwise. With floor set, a passing
    low end of the first window is the result, since the caller wants the
    larger of that end and the boundary.
    """
    if window is None:
        return search(*full)
    low, high = max(full[0], window[0]), min(full[1], window[1])
    for _ in range(3):
        width = high - low
        try:
            return search(low, high)
        except SearchError as error:
            if error.side == "low" and floor:
                return low
            known = reference() if reference is not None else None
            estimate = boundary_estimate(error.trials, low, high, None if known is None else known * (1 + DEGRADE),
                                         known, inside=False)
            if error.side == "low" and low > full[0]:
                reach = 2 * width if estimate is None or estimate >= low else 2 * (low - estimate) + width / 4
                low, high = max(full[0], low - reach), low
            elif error.side == "high" and high < full[1]:
                reach = 2 * width if estimate is None or estimate <= high else 2 * (estimate - high) + width / 4
                low, high = high, min(full[1], high + reach)
            else:
                raise
            if log:
                log(f"{error}, so the search moves to {low * 1000:.1f} to {high * 1000:.1f} ps")
    return search(*full)


def predicted_window(values, row, column):
    """Return a search window from the results of neighbouring grid points, or None for the first point."""
    if (row - 1, column) in values and (row, column - 1) in values and (row - 1, column - 1) in values:
        centre = values[(row - 1, column)] + values[(row, column - 1)] - values[(row - 1, column - 1)]
        return centre - PLANE_WINDOW_NS, centre + PLANE_WINDOW_NS
    for neighbour in ((row, column - 1), (row - 1, column)):
        if neighbour in values:
            return values[neighbour] - LINE_WINDOW_NS, values[neighbour] + LINE_WINDOW_NS
    return None


def prep_times(bench):
    """Return when the capture pulse rises and falls, when D may first move and when the test clock may start.

    The test clock edge waits one and a half settle times after the capture
    pulse falls, since internal nodes still settling from it slow the
    clock-to-Q that the search judges.
    """
    settle = bench.capture_settle
    return 0.1, 0.1 + settle, 0.1 + 1.5 * settle, 0.1 + 2.5 * settle


def measure_trials(bench, clocks, datas, offsets, stop, references, edge, final_level, watch_from):
    """Run copies at several offsets and return each copy's clock-to-Q, or None where Q did not settle."""
    vdd = bench.vdd
    measures, names, may_fail = [], [], []
    for index in range(len(clocks)):
        measures += [f"meas tran t{index} when v(q{index})={vdd / 2} td={watch_from}n {edge}=1",
                     f"meas tran f{index} find v(q{index}) at={stop - 0.02}n"]
        names.append(f"f{index}")
        may_fail.append(f"t{index}")
    bench.set_loads([])
    values = bench.transient(clocks, datas, stop, measures, names + may_fail, may_fail=may_fail, step=SEARCH_STEP_NS)
    delays = []
    for index in range(len(clocks)):
        crossing = values.get(f"t{index}")
        settled = abs(values[f"f{index}"] - final_level) < 0.1 * vdd
        delays.append(crossing * 1e9 - references[index] if crossing is not None and settled else None)
    return delays


def judge(bench, key, delays, offsets, what):
    """Return a Trial per offset, passing where Q settled within the degrade limit of the reference.

    Where the reference of the key is not known yet, the last delay is the
    reference copy's, and it becomes the key's reference.
    """
    if key not in bench.references:
        bench.references[key] = delays.pop()
    reference = bench.references[key]
    if reference is None:
        bench.session.fail(f"the reference copy of the {what} did not capture")
    return [Trial(offset, delay is not None and delay <= reference * (1 + DEGRADE), delay)
            for offset, delay in zip(offsets, delays)]


def keyed_search(bench, key, run_trials, name, window, full, log, floor=False):
    """Search from a window with the reference of one key, simulated in the first transient where not known."""
    def reference():
        return bench.references.get(key)

    def search(low, high):
        first = bench.copies - (1 if key not in bench.references else 0)
        return bisect(run_trials, low, high, name, log, first, bench.copies, reference)

    return search_window(search, window, full, name, log, floor=floor, reference=reference)


def constraint_search(bench, kind, data_edge, data_slew, clock_slew, window=None, log=None):
    """Find the setup or hold time of one data edge at one pair of slews.

    A fast CLK pulse first captures the old level. The test edge comes late
    enough that every tried D edge starts after that capture, and the
    transient stops soon after the slowest passing clock-to-Q, since only the
    clock-to-Q of that edge is judged. The clock-to-Q at a long offset, the
    reference, is simulated once per kind, D edge and CLK slew, as one more
    copy in the first transient.
    """
    vdd = bench.vdd
    data_ramp = data_slew / SLEW_SPAN
    clock_ramp = clock_slew / SLEW_SPAN
    captured = 1 if data_edge == "rise" else 0
    capture_up, capture_down, earliest, clock_earliest = prep_times(bench)

    # Bound the search so that D always moves after the capture of the old level
    reach = data_ramp / 2 + 1.0
    full = (-0.4, reach) if kind == "setup" else (-reach, 1.0)
    prep_level = 1 - captured if kind == "setup" else captured
    q_edge = "rise" if (captured if kind == "setup" else 1 - captured) else "fall"
    final_level = (captured if kind == "setup" else 1 - captured) * vdd
    key = (kind, data_edge, clock_slew)
    hold_level_edge = capture_down + 0.05

    def run_offsets(offsets):
        reference = bench.references.get(key)
        tried = list(offsets)

        # Place the test edge as early as the offsets allow
        if kind == "setup":
            latest = max(tried + ([data_ramp / 2 + 0.95] if reference is None else []))
            test_middle = max(earliest + data_ramp / 2 + latest, clock_earliest + clock_ramp / 2)
        else:
            # Rest D at its held level before its edge, since a slow edge that starts while the
            # master still settles from D's last move asks for tens of ps more hold
            held_until = hold_level_edge + HELD_LEVEL_SHARE * bench.capture_settle
            test_middle = max(held_until + data_ramp / 2 - min(tried), hold_level_edge + 2 * bench.capture_settle
                              + clock_ramp / 2, clock_earliest + clock_ramp / 2)
        post = 1.5 if reference is None else LATE_SHARE * reference + 0.15
        stop = test_middle + clock_ramp / 2 + post

        # Add the reference copy where this search's reference is not known yet. A hold
        # reference moves D only after the transient has stopped.
        if reference is None:
            tried.append(data_ramp / 2 + 0.95 if kind == "setup" else stop - test_middle + data_ramp)
        clocks, datas = [], []
        for offset in tried:
            clock = Wave(0.0).ramp(capture_up, FAST_RAMP_NS, vdd).ramp(capture_down, FAST_RAMP_NS, 0.0)
            clock.ramp(test_middle - clock_ramp / 2, clock_ramp, vdd)
            clocks.append(clock)
            data = Wave(prep_level * vdd)
            if kind == "setup":
                # Change D to the new level offset before the clock's middle
                data.ramp(test_middle - offset - data_ramp / 2, data_ramp, (1 - prep_level) * vdd)
            else:
                # Set D to the level to hold early, then change it offset after the clock's middle
                data.ramp(hold_level_edge, FAST_RAMP_NS, (1 - prep_level) * vdd)
                data.ramp(test_middle + offset - data_ramp / 2, data_ramp, prep_level * vdd)
            datas.append(data)

        # Step finely from the first D edge or clock edge to the end of the slowest passing output edge
        first_edge = min([test_middle - clock_ramp / 2] + [test_middle - offset - data_ramp / 2 if kind == "setup"
                                                           else test_middle + offset - data_ramp / 2
                                                           for offset in offsets])
        delays = measure_trials(bench, clocks, datas, tried, stop, [test_middle] * len(tried), q_edge, final_level,
                                earliest)
        return judge(bench, key, delays, offsets, f"{kind} of D {data_edge} at CLK {clock_slew} ns")

    name = f"{kind} of D {data_edge} at D {data_slew} ns, CLK {clock_slew} ns"
    return keyed_search(bench, key, run_offsets, name, window, full, log)


def pulse_width_search(bench, level, clock_slew, window=None, log=None, first=1):
    """Find the least CLK pulse width, high or low, at which the flop still captures either level of D.

    The search runs with one level of D, and then with the other only from
    that result upwards, since the table takes the larger of the two. It
    returns the width and the level of D that set it.
    """
    width = pulse_width_search_one(bench, level, clock_slew, first, window, log)
    other = pulse_width_search_one(bench, level, clock_slew, 1 - first, (width, width + LINE_WINDOW_NS), log,
                                   floor=True)
    return (other, 1 - first) if other > width else (width, first)


def pulse_width_search_one(bench, level, clock_slew, captured, window=None, log=None, floor=False):
    """Find the least CLK pulse width at which the flop captures one level of D."""
    vdd = bench.vdd
    ramp = clock_slew / SLEW_SPAN
    capture_up, capture_down, earliest, clock_earliest = prep_times(bench)
    settle = bench.capture_settle
    long_width = max(0.8, 2 * settle) + ramp
    old = (1 - captured) * vdd
    new = captured * vdd
    edge = "rise" if captured else "fall"
    key = ("pulse", level, captured, clock_slew)
    data_edge = earliest if level == "high" else capture_up + settle
    start = data_edge + settle

    # Time the test from the clock edge that should move Q
    def run_widths(widths):
        reference = bench.references.get(key)
        tried = list(widths) + ([long_width] if reference is None else [])
        clocks, datas = [], []
        for width in tried:
            if level == "high":
                # Capture the old level, set D to the new one, then test a high pulse of the given width
                clock = Wave(0.0).ramp(capture_up, FAST_RAMP_NS, vdd).ramp(capture_down, FAST_RAMP_NS, 0.0)
                clock.pulse(start, ramp, width, vdd)
            else:
                # Capture the old level and hold CLK high, then test a low pulse of the given width
                clock = Wave(0.0).ramp(capture_up, FAST_RAMP_NS, vdd)
                clock.pulse(start, ramp, width, 0.0)
            clocks.append(clock)
            datas.append(Wave(old).ramp(data_edge, FAST_RAMP_NS, new))
        post = 1.5 if reference is None else LATE_SHARE * reference + 0.15
        stop = start + max(tried) + 2 * ramp + post
        references = [start + ramp / 2 + (0 if level == "high" else width) for width in tried]
        delays = measure_trials(bench, clocks, datas, tried, stop, references, edge, new, data_edge + 0.05)
        return judge(bench, key, delays, widths, f"{level} pulse of {long_width:.3f} ns")

    name = f"{level} pulse capturing {captured} at CLK {clock_slew} ns"
    return keyed_search(bench, key, run_widths, name, window, (0.0, long_width - 0.1), log, floor)


def pin_quantities(bench, spec, vdd, states):
    """Return leakage per state and the CLK and D capacitances, from the cell's copies."""
    ramp = 0.1 / SLEW_SPAN
    bench.set_loads([])

    # Ramp CLK, D with CLK low and D with CLK high on one copy each
    clocks = [Wave(0.0).ramp(2.0, ramp, vdd).ramp(5.0, ramp, 0.0), Wave(0.0),
              Wave(0.0).ramp(0.2, FAST_RAMP_NS, vdd)]
    datas = [Wave(0.0), Wave(0.0).ramp(2.0, ramp, vdd).ramp(5.0, ramp, 0.0),
             Wave(0.0).ramp(2.0, ramp, vdd).ramp(5.0, ramp, 0.0)]
    measures, names = [], []
    sources = {"clk": "vc0", "d_clk_low": "vd1", "d_clk_high": "vd2"}
    for name, source in sources.items():
        measures += [f"meas tran {name}_rise integ i({source}) from=1.9n to=4.9n",
                     f"meas tran {name}_fall integ i({source}) from=4.9n to=7.9n"]
        names += [f"{name}_rise", f"{name}_fall"]
    values = bench.transient(clocks, datas, 8.0, measures, names, step=0.01)
    capacitance = {name: (abs(values[f"{name}_rise"]) / vdd * 1e12, abs(values[f"{name}_fall"]) / vdd * 1e12)
                   for name in sources}

    # Hold every state until it is steady and read its leakage over the last tenth. Nodes
    # between two transistors that are off settle only through leakage, which takes hundreds
    # of microseconds at 25 C.
    leakage = []
    hold, tenth = LEAKAGE_HOLD_NS, LEAKAGE_HOLD_NS / 10
    for first in range(0, len(states), bench.copies):
        clocks, datas = [], []
        for clock_level, data_level, q_level in states[first:first + bench.copies]:
            if clock_level:
                # Capture Q on a rising edge, then move D while the master is shut
                clocks.append(Wave(0.0).ramp(1.5, FAST_RAMP_NS, vdd))
                datas.append(Wave(q_level * vdd).ramp(2.0, FAST_RAMP_NS, data_level * vdd))
            else:
                # Capture Q on a short pulse, then move D while CLK is low
                clocks.append(Wave(0.0).ramp(0.2, FAST_RAMP_NS, vdd).ramp(0.7, FAST_RAMP_NS, 0.0))
                datas.append(Wave(q_level * vdd).ramp(1.0, FAST_RAMP_NS, data_level * vdd))
        measures, names = [], []
        for index in range(len(clocks)):
            measures += [f"meas tran leak{index} avg i(vp{index}) from={hold - tenth:.0f}n to={hold:.0f}n",
                         f"meas tran before{index} avg i(vp{index}) from={hold - 2 * tenth:.0f}n "
                         f"to={hold - tenth:.0f}n"]
            names += [f"leak{index}", f"before{index}"]
        values = bench.transient(clocks, datas, hold, measures, names, step=tenth / 10)

        # Refuse a state whose supply current still moves between the last two tenths
        for index, state in enumerate(states[first:first + bench.copies]):
            last, before = abs(values[f"leak{index}"]), abs(values[f"before{index}"])
            if abs(last - before) > LEAKAGE_SETTLED_SHARE * last:
                bench.session.fail(f"the leakage of state {state} moves from {before * vdd * 1e9:.5f} to "
                                   f"{last * vdd * 1e9:.5f} nW over the last two tenths of its hold")
            leakage.append(last * vdd * 1e9)
    return leakage, capacitance


def characterise_flop(spec, corner, netlist, ports, run_dir, slews=HD_SLEWS, loads=HD_LOADS,
                      constraint_slews=CONSTRAINT_SLEWS, log=print):
    """Return the Liberty pins and leakage of a rising-edge D flip-flop, from one ngspice session."""
    vdd = corner.vdd
    clock, data, output = spec.clock, spec.data, spec.output
    parts = []

    # Time each part by the wall clock and by the ngspice process's own CPU time
    def part(name, started, cpu_started):
        seconds, cpu = time.monotonic() - started, bench.session.cpu_seconds() - cpu_started
        parts.append((name, seconds, cpu))
        log(f"part {name}: {seconds:.1f} s, ngspice CPU {cpu:.1f} s")

    started = time.monotonic()
    bench = FlopBench(spec, corner, netlist, ports, run_dir)
    try:
        part("loading the models", started, 0.0)

        # Read leakage and pin capacitance first, since the energies leave out each state's leakage
        started, cpu_started = time.monotonic(), bench.session.cpu_seconds()
        states = [(c, d, q) for c in (0, 1) for d in (0, 1) for q in (0, 1)]
        leakage_values, capacitance = pin_quantities(bench, spec, vdd, states)
        bench.leakage = {state: value * 1e-9 for state, value in zip(states, leakage_values)}
        part("leakage and capacitance", started, cpu_started)

        # Simulate clock-to-Q and energies, with the loads spread over the copies
        started, cpu_started = time.monotonic(), bench.session.cpu_seconds()
        rows = clock_to_q_rows(bench, slews, loads, log)
        part("clock-to-Q", started, cpu_started)
        first = rows[0][1]
        bench.capture_settle = max(0.3, 1.5 * max(first["q_rise_delay"][1], first["q_fall_delay"][1]))

        # Search setup and hold, each from its neighbouring grid points
        started, cpu_started = time.monotonic(), bench.session.cpu_seconds()
        constraints = {}
        for kind in ("setup", "hold"):
            for edge in ("rise", "fall"):
                found = {}
                for row, data_slew in enumerate(constraint_slews):
                    for column, clock_slew in enumerate(constraint_slews):
                        window = predicted_window(found, row, column)

                        # Start the first point near the other D edge's result of the same kind
                        if window is None and (kind, "rise") in constraints:
                            other = constraints[(kind, "rise")][0][0]
                            window = (other - LINE_WINDOW_NS, other + LINE_WINDOW_NS)

                        # Start a hold point on the first row or column from the step that setup of the
                        # same D edge takes there, in the other sense, since hold moves against setup
                        setup = constraints.get(("setup", edge))
                        if kind == "hold" and setup and (row == 0) != (column == 0):
                            before = (row, column - 1) if row == 0 else (row - 1, column)
                            change = setup[row][column] - setup[before[0]][before[1]]
                            centre = found[before] - change
                            reach = max(HOLD_WINDOW_NS, abs(change) / 2)
                            window = (centre - reach, centre + reach)
                        found[(row, column)] = constraint_search(bench, kind, edge, data_slew, clock_slew, window,
                                                                 log)
                values = [[found[(row, column)] for column in range(len(constraint_slews))]
                          for row in range(len(constraint_slews))]
                constraints[(kind, edge)] = values
                log(f"{kind} of D {edge} from {min(map(min, values)) * 1000:.0f} "
                    f"to {max(map(max, values)) * 1000:.0f} ps")
        part("setup and hold", started, cpu_started)

        # Search the least pulse widths, each from the one at the slew before
        started, cpu_started = time.monotonic(), bench.session.cpu_seconds()
        widths = {}
        for level in ("high", "low"):
            widths[level] = []
            first, last_ramp = 1, None
            for clock_slew in constraint_slews:
                # Look above the width at the slew before, since a slower edge needs a longer pulse
                window = None
                ramp = clock_slew / SLEW_SPAN
                if widths[level]:
                    last = widths[level][-1][0]
                    window = (last - 0.02, last + LINE_WINDOW_NS + 0.3 * (ramp - last_ramp))
                width, first = pulse_width_search(bench, level, clock_slew, window, log, first)
                widths[level].append([width])
                last_ramp = ramp
        log(f"least CLK pulse high {widths['high'][0][0] * 1000:.0f} ps, "
            f"low {widths['low'][0][0] * 1000:.0f} ps at the fastest slew")
        part("pulse width", started, cpu_started)

    finally:
        bench.close()
    log("parts: " + ", ".join(f"{name} {cpu:.1f} s" for name, _, cpu in parts)
        + f", ngspice CPU {sum(cpu for _, _, cpu in parts):.1f} s in all")

    # Assemble the tables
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
    clock_power = Power(None, input_table("energy_clk_rise"), input_table("energy_clk_fall"))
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
