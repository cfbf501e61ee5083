"""Characterisation of combinational cells."""

import itertools
import time
from dataclasses import dataclass

from obmove.char.common import CharError, instance, model_lines
from obmove.char.liberty import SLEW_SPAN, Pin, Power, Table, Timing
from obmove.char.logic import evaluate
from obmove.char.ngspice import Session

# Index of the PDK's hd tables for a drive of 1, in ns and pF
HD_SLEWS = [0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5]
HD_LOADS = [0.0005, 0.00133517, 0.00356533, 0.00952062, 0.0254232, 0.0678883, 0.181284]

# Add a slew point where interpolation misses the simulated midpoint by more than this
BEND_FRACTION = 0.05
BEND_FLOOR_NS = 0.002

# Let each edge settle this long before the next, doubling at most this often
SETTLE_NS = 4.0
SETTLE_DOUBLINGS = 3

# Take pin capacitance from the row whose slew is nearest to this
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


def worst(values_by_state):
    """Return the largest value at each point over several side states."""
    return [max(values) for values in zip(*values_by_state)]


class CombinationalBench:
    """One ngspice session that drives one input of one cell with copies for each load."""

    def __init__(self, spec, corner, netlist, ports, run_dir, pin, output, side, loads):
        self.spec = spec
        self.corner = corner
        self.pin = pin
        self.output = output
        self.side = side
        self.loads = loads
        self.vdd = corner.vdd
        lines = [f"* {spec.name} {pin} to {output} at {corner.name}"] + model_lines(corner)
        lines.append(f".include {netlist}")
        lines.append(f"vin in 0 pulse(0 {self.vdd} 1n 10p 10p 5n 20n)")
        for name, value in side.items():
            lines.append(f"vside_{name} side_{name} 0 {self.vdd * value}")

        # Give every copy its own supply and load, so that its energy can be read apart
        for index, load in enumerate(loads):
            connections = {pin: "in", output: f"out{index}"}
            connections.update({name: f"side_{name}" for name in side})
            for other in spec.outputs:
                if other != output:
                    connections[other] = f"open{index}_{other}"
            lines.append(f"vp{index} vdd{index} 0 {self.vdd}")
            lines.append(instance(index, spec.name, ports, connections, supply=f"vdd{index}"))
            lines.append(f"cl{index} out{index} 0 {load}p")
        lines.append(".end")
        self.session = Session("\n".join(lines) + "\n", run_dir, f"{pin}_{output}")

    def run_row(self, slew, sense):
        """Simulate one input slew at every load and return the row."""
        settle = SETTLE_NS
        for _ in range(SETTLE_DOUBLINGS + 1):
            row = self.try_row(slew, sense, settle)
            if row is not None:
                return row
            settle *= 2
        self.session.fail(f"the output did not settle within {settle / 2:g} ns at slew {slew} ns")

    def try_row(self, slew, sense, settle):
        vdd = self.vdd
        ramp = slew / SLEW_SPAN
        start = 0.5
        width = ramp + settle
        fall_start = start + width
        stop = fall_start + ramp + settle
        step = max(0.001, min(ramp / 50, 0.01))
        commands = [f"alter @vin[pulse] = [ 0 {vdd} {start}n {ramp}n {ramp}n {width - ramp}n {4 * stop}n ]",
                    f"tran {step / 2}n {stop}n 0 {step}n"]
        rise_output = "rise" if sense == "positive_unate" else "fall"
        fall_output = "fall" if sense == "positive_unate" else "rise"
        names = []
        for index in range(len(self.loads)):
            out = f"v(out{index})"
            for edge, input_edge, output_edge in (("a", "rise", rise_output), ("b", "fall", fall_output)):
                low, high = (0.2 * vdd, 0.8 * vdd)
                first, second = (low, high) if output_edge == "rise" else (high, low)
                window_start = start if edge == "a" else fall_start
                window_stop = fall_start if edge == "a" else stop
                commands += [
                    f"meas tran d{edge}{index} trig v(in) val={vdd / 2} {input_edge}=1 "
                    f"targ {out} val={vdd / 2} {output_edge}=1",
                    f"meas tran s{edge}{index} trig {out} val={first} {output_edge}=1 "
                    f"targ {out} val={second} {output_edge}=1",
                    f"meas tran q{edge}{index} integ i(vp{index}) from={window_start - 0.05}n "
                    f"to={window_stop - 0.05}n",
                    f"meas tran l{edge}{index} avg i(vp{index}) from={window_start - 0.3}n "
                    f"to={window_start - 0.05}n",
                    f"meas tran e{edge}{index} find {out} at={window_stop - 0.05}n",
                    f"meas tran b{edge}{index} find {out} at={window_start - 0.05}n",
                ]
                names += [f"{kind}{edge}{index}" for kind in "dsqleb"]
        commands += [f"meas tran qina integ i(vin) from={start - 0.05}n to={fall_start - 0.05}n",
                     f"meas tran qinb integ i(vin) from={fall_start - 0.05}n to={stop - 0.05}n"]
        values = self.session.measure(commands, names + ["qina", "qinb"])
        self.session.run(["destroy all"])

        # Check that each edge settled to its rail before the next one
        for index in range(len(self.loads)):
            for edge, output_edge in (("a", rise_output), ("b", fall_output)):
                final = values[f"e{edge}{index}"]
                target = vdd if output_edge == "rise" else 0.0
                if abs(final - target) > 0.02 * vdd:
                    return None

        # Turn charge into energy, less leakage, and less what the supply put on the load, taken
        # from the load's own swing in the window so that a tail still settling is not counted
        edges = {}
        for edge, output_edge in (("a", rise_output), ("b", fall_output)):
            window = (fall_start - start) * 1e-9 if edge == "a" else (stop - fall_start) * 1e-9
            delays, slews, energies = [], [], []
            for index, load in enumerate(self.loads):
                charge = -values[f"q{edge}{index}"]
                leakage_charge = -values[f"l{edge}{index}"] * window
                energy = vdd * (charge - leakage_charge)
                if output_edge == "rise":
                    swing = values[f"e{edge}{index}"] - values[f"b{edge}{index}"]
                    energy -= load * 1e-12 * vdd * swing
                delays.append(values[f"d{edge}{index}"] * 1e9)
                slews.append(values[f"s{edge}{index}"] * 1e9)
                energies.append(energy * 1e12)
            edges[output_edge] = EdgeResult(delays, slews, energies)
        copies = len(self.loads)
        return RowResult(slew, edges["rise"], edges["fall"],
                         abs(values["qina"]) / (vdd * copies) * 1e12,
                         abs(values["qinb"]) / (vdd * copies) * 1e12)

    def close(self):
        self.session.close()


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


def characterise_rows(bench, sense, slews, log=None):
    """Simulate every slew, and add midpoints where a table bends."""
    side = " ".join(f"{name}={value}" for name, value in bench.side.items()) or "none"

    def timed_row(slew):
        start = time.monotonic()
        return bench.run_row(slew, sense), time.monotonic() - start

    def report(slew, seconds, note=""):
        if log:
            log(f"{bench.pin} to {bench.output}, side {side}, slew {slew:g} ns{note}, "
                f"{len(bench.loads)} loads, {seconds:.1f} s")

    rows = {}
    for slew in slews:
        rows[slew], seconds = timed_row(slew)
        report(slew, seconds)
    for low_slew, high_slew in zip(slews, slews[1:]):
        middle_slew = round((low_slew * high_slew) ** 0.5, 6)
        middle, seconds = timed_row(middle_slew)
        if interpolation_misses(rows[low_slew], middle, rows[high_slew], low_slew, middle_slew, high_slew):
            rows[middle_slew] = middle
            report(middle_slew, seconds, " (midpoint, kept)")
        else:
            report(middle_slew, seconds, " (midpoint, dropped)")
    return [rows[slew] for slew in sorted(rows)]


def characterise_combinational(spec, corner, netlist, ports, run_dir, slews=HD_SLEWS, loads=HD_LOADS,
                               log=print):
    """Return the Liberty pins of a combinational cell."""
    if len(spec.outputs) != 1:
        raise CharError(f"{spec.name}: combinational cells with {len(spec.outputs)} outputs are not supported")
    output, function = next(iter(spec.outputs.items()))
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
        state_rows = []
        for side, _ in states:
            bench = CombinationalBench(spec, corner, netlist, ports, run_dir / f"{pin}_{len(state_rows)}",
                                       pin, output, side, loads)
            try:
                state_rows.append(characterise_rows(bench, sense, slews, log))
            finally:
                bench.close()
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
