"""Characterisation of combinational cells."""

import itertools
import time
from dataclasses import dataclass

from obmove.char.common import CharError, instance, model_lines
from obmove.char.liberty import SLEW_SPAN, Pin, Power, Table, Timing
from obmove.char.logic import evaluate
from obmove.char.ngspice import Session, alter_loads
from obmove.char.plan import (MAX_STEP_NS, SETTLE_DOUBLINGS, Plan, balanced_batches, predicted_plan, settled_plan,
                               uniform_step)

# Index of the PDK's hd tables for a drive of 1, in ns and pF
HD_SLEWS = [0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5]
HD_LOADS = [0.0005, 0.00133517, 0.00356533, 0.00952062, 0.0254232, 0.0678883, 0.181284]

# Add a slew point where interpolation misses the simulated midpoint by more than this
BEND_FRACTION = 0.05
BEND_FLOOR_NS = 0.002

# Hold this many copies of the cell in the cell's one session
COPIES = 3

# Take pin capacitance from the slew nearest to this
CAPACITANCE_SLEW_NS = 0.1


@dataclass
class EdgeResult:
    delay: list[float]
    slew: list[float]
    energy: list[float]


@dataclass
class RowResult:
    slew: float
    rise: EdgeResult  # output rising
    fall: EdgeResult  # output falling
    input_rise_capacitance: float
    input_fall_capacitance: float


def sensitising_states(function, pin, inputs):
    """Return each side-input state under which the output follows the pin, with its sense."""
    states = []
    others = [name for name in inputs if name != pin]
    for bits in itertools.product((0, 1), repeat=len(others)):
        side = dict(zip(others, bits))
        low = evaluate(function, {**side, pin: 0})
        high = evaluate(function, {**side, pin: 1})
        if low != high:
            states.append((side, "positive_unate" if high else "negative_unate"))
    return states


def node(pin):
    """Return the lower-case form of a pin name, as ngspice names its nodes and sources."""
    return pin.lower()


def worst(values_by_state):
    """Return the largest value at each point over several side states."""
    return [max(values) for values in zip(*values_by_state)]


class CombinationalBench:
    """The cell's one ngspice session: copies of the cell, each with its own inputs, load and supply."""

    def __init__(self, spec, corner, netlist, ports, run_dir, output, copies=COPIES):
        self.spec = spec
        self.corner = corner
        self.output = output
        self.copies = copies
        self.loads = [HD_LOADS[0]] * copies
        self.vdd = corner.vdd
        self.leakage = {}  # W in each input state, read before the energies
        lines = [f"* {spec.name} to {output} at {corner.name}"] + model_lines(corner)
        lines.append(f".include {netlist}")
        for index in range(copies):
            connections = {name: f"in_{node(name)}_{index}" for name in spec.inputs}
            connections[output] = f"out{index}"
            for other in spec.outputs:
                if other != output:
                    connections[other] = f"open{index}_{other}"
            for name in spec.inputs:
                lines.append(f"vin_{node(name)}_{index} in_{node(name)}_{index} 0 pulse(0 0 0 1p 1p 1n 2n)")
            lines.append(f"vp{index} vdd{index} 0 {self.vdd}")
            lines.append(instance(index, spec.name, ports, connections, supply=f"vdd{index}"))
            lines.append(f"cl{index} out{index} 0 {self.loads[index]}p")
        lines.append(".end")
        self.session = Session("\n".join(lines) + "\n", run_dir, output)

        # Keep only the vectors that the measures read, which saves time in every step
        saved = [f"v(in_{node(name)}_{index}) i(vin_{node(name)}_{index})" for name in spec.inputs
                 for index in range(copies)]
        saved += [f"v(out{index}) i(vp{index})" for index in range(copies)]
        self.session.run([f"save {' '.join(saved)}"])

    def set_loads(self, loads):
        """Put the given loads on the first copies."""
        self.loads = alter_loads(self.session, self.loads, loads)

    def hold_inputs(self, levels):
        """Return the commands that hold each named input of every copy at a level of 0 or 1."""
        return [f"alter @vin_{node(name)}_{index}[pulse] = [ {self.vdd * level} {self.vdd * level} 0 1p 1p 1n 2n ]"
                for name, level in levels.items() for index in range(self.copies)]

    def read_leakage(self, inputs):
        """Return the leakage in nW of each input state, from an operating point each, and keep it in W."""
        results = []
        for bits in itertools.product((0, 1), repeat=len(inputs)):
            commands = self.hold_inputs(dict(zip(inputs, bits))) + ["op", "let leak = -i(vp0)", "print leak"]
            values = self.session.measure(commands, ["leak"])
            watts = abs(values["leak"]) * self.vdd
            self.leakage[tuple(bits)] = watts
            when = "&".join(name if bit else f"!{name}" for name, bit in zip(inputs, bits))
            results.append((when, watts * 1e9))
        return results

    def run_transient(self, pin, side, sense, slews, load, plan, step):
        """Drive the pin of one copy a slew with a rising and a falling edge, one load on all.

        It returns each copy's delays, slews, energies and input charge by
        output edge, or None where an output did not settle within 2 % of its
        rail before the next edge.
        """
        vdd = self.vdd
        ramps = [slew / SLEW_SPAN for slew in slews]
        start = 0.5
        fall_start = start + max(ramps) + plan.settle
        stop = fall_start + max(ramps) + plan.settle
        self.set_loads([load] * len(slews))
        commands = self.hold_inputs(side)
        for index in range(self.copies):
            ramp = ramps[index] if index < len(slews) else ramps[0]
            commands.append(f"alter @vin_{node(pin)}_{index}[pulse] = [ 0 {vdd} {start}n {ramp}n {ramp}n "
                            f"{fall_start - start - ramp}n {4 * stop}n ]")
        commands.append(f"tran {step / 2}n {stop}n 0 {step}n")
        rise_output = "rise" if sense == "positive_unate" else "fall"
        fall_output = "fall" if sense == "positive_unate" else "rise"
        names = []
        for index in range(len(slews)):
            out, source = f"v(out{index})", f"vin_{node(pin)}_{index}"
            for edge, input_edge, output_edge in (("a", "rise", rise_output), ("b", "fall", fall_output)):
                first, second = (0.2 * vdd, 0.8 * vdd) if output_edge == "rise" else (0.8 * vdd, 0.2 * vdd)
                window_start = start if edge == "a" else fall_start
                window_stop = fall_start if edge == "a" else stop
                after = f"td={window_start - 0.01}n"
                commands += [
                    f"meas tran d{edge}{index} trig v(in_{node(pin)}_{index}) val={vdd / 2} {after} {input_edge}=1 "
                    f"targ {out} val={vdd / 2} {after} {output_edge}=1",
                    f"meas tran s{edge}{index} trig {out} val={first} {after} {output_edge}=1 "
                    f"targ {out} val={second} {after} {output_edge}=1",
                    f"meas tran q{edge}{index} integ i(vp{index}) from={window_start - 0.05}n "
                    f"to={window_stop - 0.05}n",
                    f"meas tran i{edge}{index} integ i({source}) from={window_start - 0.05}n "
                    f"to={window_stop - 0.05}n",
                    f"meas tran e{edge}{index} find {out} at={window_stop - 0.05}n",
                    f"meas tran b{edge}{index} find {out} at={window_start - 0.05}n",
                ]
                names += [f"{kind}{edge}{index}" for kind in "dsqieb"]
        values = self.session.measure(commands, names)
        self.session.run(["destroy all"])

        # Check that each edge settled to its rail before the next one
        for index in range(len(slews)):
            for edge, output_edge in (("a", rise_output), ("b", fall_output)):
                target = vdd if output_edge == "rise" else 0.0
                if abs(values[f"e{edge}{index}"] - target) > 0.02 * vdd:
                    return None

        # Turn charge into energy, less the leakage of the state before the edge, and less what
        # the supply put on the load, taken from the load's own swing in the window so that a
        # tail still settling is not counted
        copies = []
        for index in range(len(slews)):
            copy = {}
            for edge, output_edge in (("a", rise_output), ("b", fall_output)):
                window = (fall_start - start) * 1e-9 if edge == "a" else (stop - fall_start) * 1e-9
                state = tuple(side[name] if name != pin else (0 if edge == "a" else 1) for name in self.spec.inputs)
                energy = -vdd * values[f"q{edge}{index}"] - self.leakage[state] * window
                if output_edge == "rise":
                    swing = values[f"e{edge}{index}"] - values[f"b{edge}{index}"]
                    energy -= load * 1e-12 * vdd * swing
                copy[output_edge] = (values[f"d{edge}{index}"] * 1e9, values[f"s{edge}{index}"] * 1e9, energy * 1e12)
                copy[f"input_{input_edge_of(edge)}"] = abs(values[f"i{edge}{index}"]) / vdd * 1e12
            copy["delays"] = (copy["rise"][0], copy["fall"][0])
            copy["slews"] = (copy["rise"][1], copy["fall"][1])
            copies.append(copy)
        return copies

    def run_batch(self, pin, side, sense, slews, load, plan):
        """Simulate one load at several slews, stepped as the expected output edges ask.

        Without expected edges, a coarse run finds them first. A run whose
        edges did not settle or were faster than its step runs again with the
        edges that it measured.
        """
        if plan.delays is None:
            for _ in range(SETTLE_DOUBLINGS + 1):
                coarse = self.run_transient(pin, side, sense, slews, load, plan, MAX_STEP_NS)
                if coarse is not None:
                    break
                plan.settle *= 2
            else:
                self.session.fail(f"the output did not settle within {plan.settle / 2:g} ns at load {load} pF")
            plan = settled_plan(coarse, plan.event_settle)
            if uniform_step(plan) >= MAX_STEP_NS:
                return coarse
        for _ in range(SETTLE_DOUBLINGS + 1):
            fine = self.run_transient(pin, side, sense, slews, load, plan, uniform_step(plan))
            if fine is None:
                plan = Plan(2 * plan.settle, plan.event_settle, plan.delays, plan.slews)
                continue
            measured = settled_plan(fine, plan.event_settle)
            if uniform_step(measured) >= 0.8 * uniform_step(plan):
                return fine
            plan = measured
        self.session.fail(f"the output edges at load {load} pF did not settle or were faster than the step "
                          f"after {SETTLE_DOUBLINGS + 1} runs")

    def close(self):
        self.session.close()


def input_edge_of(edge):
    """Return the input edge of a window: a is the rising input, b the falling one."""
    return "rise" if edge == "a" else "fall"


def interpolation_misses(low, middle, high, low_slew, middle_slew, high_slew):
    """Tell whether linear interpolation between two rows misses the middle row."""
    share = (middle_slew - low_slew) / (high_slew - low_slew)
    for low_edge, middle_edge, high_edge in ((low.rise, middle.rise, high.rise), (low.fall, middle.fall, high.fall)):
        for series in ("delay", "slew"):
            for a, b, c in zip(getattr(low_edge, series), getattr(middle_edge, series), getattr(high_edge, series)):
                guess = a + share * (c - a)
                if abs(guess - b) > max(BEND_FRACTION * abs(b), BEND_FLOOR_NS):
                    return True
    return False


def characterise_rows(bench, pin, side, sense, slews, loads, log=None):
    """Simulate every slew at every load, and add midpoints where a table bends.

    Each transient holds one load at as many slews as there are copies, so
    that one step suits every copy in it, and takes its settle time and step
    from the slews or loads before it. The geometric midpoint between each two
    slews is simulated at the smallest and the largest load, and at every load
    where it bends at one of those.
    """
    side_text = " ".join(f"{name}={value}" for name, value in side.items()) or "none"
    middles = [round((low * high) ** 0.5, 6) for low, high in zip(slews, slews[1:])]
    bend_loads = sorted({loads[0], loads[-1]})
    points = {}

    def run_load(load, wanted):
        start = time.monotonic()
        batches = balanced_batches(wanted, bench.copies)
        for batch in batches:
            plan = predicted_plan(points, batch, load, loads, 0.0)
            for slew, copy in zip(batch, bench.run_batch(pin, side, sense, batch, load, plan)):
                points[(slew, load)] = copy
        if log:
            log(f"{pin} to {bench.output}, side {side_text}, load {load:g} pF, {len(wanted)} slews in "
                f"{len(batches)} transients, {time.monotonic() - start:.1f} s")

    for load in loads:
        run_load(load, list(slews))
        if load in bend_loads:
            run_load(load, middles)

    def row(slew):
        edges = {}
        for output_edge in ("rise", "fall"):
            values = [points[(slew, load)][output_edge] for load in loads]
            edges[output_edge] = EdgeResult([value[0] for value in values], [value[1] for value in values],
                                            [value[2] for value in values])
        rise = sum(points[(slew, load)]["input_rise"] for load in loads) / len(loads)
        fall = sum(points[(slew, load)]["input_fall"] for load in loads) / len(loads)
        return RowResult(slew, edges["rise"], edges["fall"], rise, fall)

    # Keep a midpoint where interpolation between its neighbours misses it at a check load
    kept = []
    for low, middle, high in zip(slews, middles, slews[1:]):
        bends = False
        for load in bend_loads:
            rows = [RowResult(value, *[EdgeResult([points[(value, load)][edge][0]], [points[(value, load)][edge][1]],
                                                  [0.0]) for edge in ("rise", "fall")], 0.0, 0.0)
                    for value in (low, middle, high)]
            bends = bends or interpolation_misses(*rows, low, middle, high)
        if bends:
            kept.append(middle)
        if log:
            log(f"{pin} to {bench.output}, side {side_text}, midpoint {middle:g} ns {'kept' if bends else 'dropped'}")
    if kept:
        for load in loads:
            if load not in bend_loads:
                run_load(load, kept)
    return [row(slew) for slew in sorted(slews + kept)]


def characterise_combinational(spec, corner, netlist, ports, run_dir, slews=HD_SLEWS, loads=HD_LOADS,
                               log=print):
    """Return the Liberty pins and the leakage of a combinational cell, from one ngspice session."""
    if len(spec.outputs) != 1:
        raise CharError(f"{spec.name}: combinational cells with {len(spec.outputs)} outputs are not supported")
    output, function = next(iter(spec.outputs.items()))
    started = time.monotonic()
    bench = CombinationalBench(spec, corner, netlist, ports, run_dir, output)
    try:
        log(f"part loading the models: {time.monotonic() - started:.1f} s, "
            f"ngspice CPU {bench.session.cpu_seconds():.1f} s")
        cpu_started = bench.session.cpu_seconds()
        leakage = bench.read_leakage(spec.inputs)
        states = f"{len(leakage)} input state" + ("" if len(leakage) == 1 else "s")
        log(f"part leakage of {states}: ngspice CPU {bench.session.cpu_seconds() - cpu_started:.1f} s")
        cpu_started = bench.session.cpu_seconds()
        pins = timing_pins(bench, spec, function, slews, loads, log)
        log(f"part delay, slew and energy tables: ngspice CPU {bench.session.cpu_seconds() - cpu_started:.1f} s")
    finally:
        bench.close()
    return pins, leakage


def timing_pins(bench, spec, function, slews, loads, log):
    """Return the pins of a combinational cell with their tables, from the cell's bench."""
    output = bench.output
    input_caps = {pin: [] for pin in spec.inputs}
    timings, powers = [], []
    for pin in spec.inputs:
        states = sensitising_states(function, pin, spec.inputs)
        if not states:
            raise CharError(f"{spec.name}: output {output} does not depend on {pin}")
        senses = {sense for _, sense in states}
        if len(senses) != 1:
            raise CharError(f"{spec.name}: {output} is not unate in {pin}")
        sense = senses.pop()

        # Simulate each side state and keep the worst
        state_rows = [characterise_rows(bench, pin, side, sense, slews, loads, log) for side, _ in states]
        row_slews = sorted({row.slew for rows in state_rows for row in rows})
        if any([row.slew for row in rows] != row_slews for rows in state_rows):
            raise CharError(f"{spec.name}: side states of {pin} ended with different slew points")
        log(f"{pin}: {len(row_slews)} slews by {len(loads)} loads, {len(states)} side states")

        def table(edge, series, variables=("input_net_transition", "total_output_net_capacitance")):
            values = [worst([getattr(getattr(rows[index], edge), series) for rows in state_rows])
                      for index in range(len(row_slews))]
            return Table(variables, row_slews, values, list(loads))

        timings.append(Timing(pin, "combinational", {
            "cell_rise": table("rise", "delay"), "cell_fall": table("fall", "delay"),
            "rise_transition": table("rise", "slew"), "fall_transition": table("fall", "slew")},
            timing_sense=sense))
        power_variables = ("input_transition_time", "total_output_net_capacitance")
        powers.append(Power(pin, table("rise", "energy", power_variables),
                            table("fall", "energy", power_variables)))

        # Take the pin capacitance at the slew nearest the reference
        for rows in state_rows:
            row = min(rows, key=lambda row: abs(row.slew - CAPACITANCE_SLEW_NS))
            input_caps[pin].append((row.input_rise_capacitance, row.input_fall_capacitance))

    pins = []
    for pin in spec.inputs:
        rise = max(value[0] for value in input_caps[pin])
        fall = max(value[1] for value in input_caps[pin])
        pins.append(Pin(pin, "input", rise_capacitance=rise, fall_capacitance=fall,
                        max_transition=max(slews)))
    output_slews = [value for timing in timings for name in ("rise_transition", "fall_transition")
                    for row in timing.tables[name].values for value in row]
    pins.append(Pin(output, "output", function=function, max_capacitance=max(loads),
                    max_transition=max(output_slews), timings=timings, powers=powers))
    return pins


def leakage_states(spec, corner, netlist, ports, run_dir, inputs, log=None):
    """Return the leakage in nW of each input state, from an operating point each."""
    start = time.monotonic()
    vdd = corner.vdd
    lines = [f"* {spec.name} leakage at {corner.name}"] + model_lines(corner)
    lines.append(f".include {netlist}")
    connections = {}
    for name in inputs:
        lines.append(f"vin_{name} in_{name} 0 0")
        connections[name] = f"in_{name}"
    for name in spec.outputs:
        connections[name] = f"out_{name}"
    lines.append(f"vp vddp 0 {vdd}")
    lines.append(instance(0, spec.name, ports, connections, supply="vddp"))
    lines.append(".end")
    results = []
    with Session("\n".join(lines) + "\n", run_dir, "leakage") as session:
        for bits in itertools.product((0, 1), repeat=len(inputs)):
            commands = [f"alter vin_{name} = {vdd * bit}" for name, bit in zip(inputs, bits)]
            commands += ["op", "print -i(vp) * " + str(vdd) + " * 1e9"]
            output = session.run(commands)
            value = None
            for line in output.splitlines():
                if "=" in line and "i(vp)" in line.replace(" ", "").lower():
                    value = float(line.split("=")[-1])
            if value is None:
                session.fail(f"no leakage printed for state {bits}")
            when = "&".join(name if bit else f"!{name}" for name, bit in zip(inputs, bits))
            results.append((when, abs(value)))
    if log:
        states = f"{len(results)} input state" + ("" if len(results) == 1 else "s")
        log(f"leakage of {states}, {time.monotonic() - start:.1f} s")
    return results
