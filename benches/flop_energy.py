"""Flip-flop energy check."""

# This testbench simulates the six internal energies of a rising-edge D
# flip-flop at one grid point of its Liberty tables and compares each with the
# Liberty value. It writes its own ngspice deck, with one copy of the cell on
# its own supply, and takes nothing from obmove char but the helpers that load
# the PDK's models and connect the ports, so it is a second simulation.
#
# Every figure is an internal energy taken from the copy's VPWR source, which
# also feeds VPB, over a window that starts just before the edge:
#
#     E = -VDD * integral(i(supply)) - leakage(state before) * window
#         - C_load * VDD * (rise of Q within the window, if positive)
#
# | figure   | event                                                        |
# | -------- | ------------------------------------------------------------ |
# | CLK rise | CLK rises with D = 0 and Q = 0, so Q stays                   |
# | CLK fall | CLK falls with D = 0 and the master holding 0                |
# | D rise   | D rises while CLK is low and the master is transparent       |
# | D fall   | D falls while CLK is low                                     |
# | Q rise   | CLK rises and Q rises, less the CLK rise figure              |
# | Q fall   | CLK rises and Q falls, less the CLK rise figure              |
#
# The CLK rise figure is subtracted from the Q figures because a power tool
# adds the CLK pin's energy at every rising CLK edge. It also prints, marked
# as not compared, D rising and falling while CLK is high, each whole
# CLK-to-Q event and CLK rising with D = 1 and Q = 1.
#
# A first transient with long windows measures the clock-to-Q delays and Q
# slews at the chosen load, and sets the window of the second transient to
# several delays plus several output slews. The leakage of each state is the
# average supply current over the last microsecond of 10 us held in it.
#
# Run it from the repository root after signoff extract:
#
#     build/venv/bin/python benches/flop_energy.py \
#         --config signoff/obm_lv.toml --lib lib/lv/obm_lv__tt_025C_1v80.lib \
#         --cell obm_lv__tgff_1 --run-dir build/flop_energy/lv
#
# It exits 0 only when every compared figure passes.

import argparse
import math
import sys
import time
from dataclasses import dataclass
from pathlib import Path

from liberty.parser import parse_liberty

from obmove.char.common import CharError, instance, model_lines, read_corners, subckt_ports
from obmove.char.ngspice import Session, SimulationError

CLOCK = "CLK"
DATA = "D"
OUTPUT = "Q"

# Grid point of the obmove tables, in ns and pF
DEFAULT_SLEW_NS = 0.0531329
DEFAULT_LOAD_PF = 0.00356533

# Ramp each input rail to rail so that its 20 % to 80 % time is the table slew
SLEW_SPAN = 0.6

# Pass a Liberty value within 15 % or 1 fJ of the simulation, whichever is larger
RELATIVE_BOUND = 0.15
ABSOLUTE_BOUND_FJ = 1.0

# Fail a ratio of 1.8 or more either way, which the 1 fJ floor would pass on small figures
FACTOR_LIMIT = 1.8

# Match a grid point to this share of its value, since Liberty files round their indices
GRID_TOLERANCE = 1e-5

# Space the probe's edges widely, and fail a load that Q does not follow within it
PROBE_SPACING_NS = 20.0
PROBE_STEP_PS = 20.0

# Size each window from the probe, with a floor and a 0.5 ns grain
DELAYS_PER_WINDOW = 6
SLEWS_PER_WINDOW = 6
MINIMUM_WINDOW_NS = 3.0
WINDOW_GRAIN_NS = 0.5

# Start each window this long before its edge, and leave a quiet gap after it
EDGE_LEAD_NS = 0.05
GAP_NS = 1.0
MAX_STEP_PS = 1.0

# Hold each state 10 us before reading its leakage, since nodes between two
# transistors that are off settle only through leakage
LEAKAGE_HOLD_NS = 10000.0
LEAKAGE_AVERAGE_NS = 1000.0

# Call Q settled within 1 % of its rail at the end and at four fifths of the window
SETTLED_SHARE = 0.01
TAIL_SHARE = 0.2

# Fail a window whose last fifth still holds 2 % of its energy or 0.2 fJ, whichever is larger
TAIL_ENERGY_SHARE = 0.02
TAIL_ENERGY_FLOOR_FJ = 0.2

CAPACITANCE_UNITS = {"ff": 1e-15, "pf": 1e-12, "nf": 1e-9}
VOLTAGE_UNITS = {"mv": 1e-3, "v": 1.0}
TIME_UNITS = {"ps": 1e-12, "ns": 1e-9, "us": 1e-6}
POWER_UNITS = {"pw": 1e-12, "nw": 1e-9, "uw": 1e-6, "mw": 1e-3, "w": 1.0}


class BenchError(Exception):
    """A figure that cannot be simulated or read."""


@dataclass(frozen=True)
class Figure:
    name: str
    pin: str
    direction: str
    event: str
    compared: bool


# List the compared figures first, then those printed for the record
FIGURES = [
    Figure("CLK rise", CLOCK, "rise", "clk_rise", True),
    Figure("CLK fall", CLOCK, "fall", "clk_fall", True),
    Figure("D rise", DATA, "rise", "d_rise", True),
    Figure("D fall", DATA, "fall", "d_fall", True),
    Figure("Q rise", OUTPUT, "rise", "q_rise", True),
    Figure("Q fall", OUTPUT, "fall", "q_fall", True),
    Figure("D rise, CLK high", DATA, "rise", "d_rise_clk_high", False),
    Figure("D fall, CLK high", DATA, "fall", "d_fall_clk_high", False),
    Figure("Q rise, whole event", OUTPUT, "rise", "q_rise", False),
    Figure("Q fall, whole event", OUTPUT, "fall", "q_fall", False),
    Figure("CLK rise, D = 1, Q = 1", CLOCK, "rise", "clk_rise_q1", False),
]


@dataclass(frozen=True)
class Event:
    name: str
    pin: str
    level: int
    edge_ns: float
    start_ns: float
    end_ns: float
    before: tuple
    after: tuple


# Name each edge of the sequence, or None for one that is not measured, with its
# pin and new level. The state is (CLK, D, Q) and starts unknown, so the first
# clock cycle loads 0.
SEQUENCE = [
    (None, CLOCK, 1), (None, CLOCK, 0),
    ("clk_rise", CLOCK, 1),
    ("d_rise_clk_high", DATA, 1), ("d_fall_clk_high", DATA, 0),
    ("clk_fall", CLOCK, 0),
    ("d_rise", DATA, 1), ("d_fall", DATA, 0),
    (None, DATA, 1),
    ("q_rise", CLOCK, 1), (None, CLOCK, 0),
    ("clk_rise_q1", CLOCK, 1), (None, CLOCK, 0),
    (None, DATA, 0),
    ("q_fall", CLOCK, 1), (None, CLOCK, 0),
]
STATES = [(clock, data, output) for clock in (0, 1) for data in (0, 1) for output in (0, 1)]


def plan(window_ns):
    """Return the events of the sequence, each in a slot of its window and a gap."""
    events = []
    clock, data, output = 0, 0, None
    for index, (name, pin, level) in enumerate(SEQUENCE):
        start = GAP_NS + index * (window_ns + GAP_NS)
        before = (clock, data, output)
        if pin == CLOCK:
            clock = level
            if level == 1:
                output = data
        else:
            data = level
        events.append(Event(name, pin, level, start + EDGE_LEAD_NS, start, start + window_ns, before,
                            (clock, data, output)))
    return events


def waveform(events, pin, ramp_ns):
    """Return the PWL points of one input, low at first, with a straight ramp at each of its edges."""
    points = [(0.0, 0)]
    level = 0
    for event in events:
        if event.pin != pin or event.level == level:
            continue
        points += [(event.edge_ns, level), (event.edge_ns + ramp_ns, event.level)]
        level = event.level
    return points


def state_waveforms(state, ramp_ns):
    """Return the CLK and D points that load Q, then leave CLK and D at a state's levels."""
    clock, data, output = state
    clock_points = [(0.0, 0), (2.0, 0), (2.0 + ramp_ns, 1), (5.0, 1), (5.0 + ramp_ns, 0)]
    if clock:
        clock_points += [(8.0, 0), (8.0 + ramp_ns, 1)]
    data_points = [(0.0, output), (11.0, output), (11.0 + ramp_ns, data)]
    return clock_points, data_points


def alter_line(source, points, vdd):
    """Return the alter command that sets a PWL source to points in ns and logic levels."""
    values = " ".join(f"{time_ns * 1e-9:.6e} {level * vdd:g}" for time_ns, level in points)
    return f"alter @{source}[pwl] = [ {values} ]"


def rail(level, vdd):
    return level * vdd


def event_energy_fj(charge, vdd, leakage_w, window_ns, load_pf, q_start, q_end):
    """Return an internal energy in fJ from the integral of the supply current over a window.

    The charge is the integral of the source current, negative while the
    source delivers. It takes off the leakage of the state before the edge
    over the window and what the supply put on the load when Q rose.
    """
    energy = -vdd * charge - leakage_w * window_ns * 1e-9
    energy -= load_pf * 1e-12 * vdd * max(q_end - q_start, 0.0)
    return energy * 1e15


def verdict(simulated_fj, liberty_fj):
    """Return whether a Liberty value passes against the simulation, and why."""
    if simulated_fj == 0:
        return False, "simulated figure is zero, so no ratio"
    difference = abs(liberty_fj - simulated_fj)
    if simulated_fj * liberty_fj < 0:
        return False, f"opposite sign, off by {difference:.2f} fJ"
    ratio = liberty_fj / simulated_fj
    if ratio >= FACTOR_LIMIT or ratio <= 1 / FACTOR_LIMIT:
        return False, f"ratio a factor of {FACTOR_LIMIT} or more, off by {difference:.2f} fJ"
    bound = bound_fj(simulated_fj)
    if difference > bound:
        return False, f"off by {difference:.2f} fJ, bound {bound:.2f} fJ"
    return True, f"within {bound:.2f} fJ"


def bound_fj(simulated_fj):
    """Return the larger of 15 % of a simulated figure and 1 fJ."""
    return max(RELATIVE_BOUND * abs(simulated_fj), ABSOLUTE_BOUND_FJ)


def swapped(simulated_rise, simulated_fall, liberty_rise, liberty_fall):
    """Tell whether a pin's Liberty rise and fall pass only as the simulated fall and rise.

    Liberty values that pass straight are never called swapped, so a swap
    fails only where the simulated rise and fall differ by more than a bound.
    """
    straight = verdict(simulated_rise, liberty_rise)[0] and verdict(simulated_fall, liberty_fall)[0]
    crossed = verdict(simulated_fall, liberty_rise)[0] and verdict(simulated_rise, liberty_fall)[0]
    return crossed and not straight


def judge(simulated, liberty):
    """Return the verdict of each compared figure by name, with swapped pins failed."""
    verdicts = {name: verdict(simulated[name], liberty[name]) for name in liberty}
    for pin in (CLOCK, DATA, OUTPUT):
        rise, fall = f"{pin} rise", f"{pin} fall"
        if rise in liberty and fall in liberty and swapped(simulated[rise], simulated[fall], liberty[rise],
                                                           liberty[fall]):
            verdicts[rise] = verdicts[fall] = (False, "rise and fall swapped")
    return verdicts


# Liberty

def name_of(value):
    """Return a Liberty name without its quotes."""
    return str(getattr(value, "value", value)).strip('"')


def read_library(path):
    """Return a parsed Liberty file, refusing a missing or garbled one."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"no Liberty file {path}")
    try:
        return parse_liberty(path.read_text())
    except Exception as error:
        first = str(error).strip().splitlines()[0] if str(error).strip() else type(error).__name__
        raise BenchError(f"{path}: not readable as Liberty ({first})") from None


def split_unit(text, units, path, attribute):
    """Return the scale of a unit such as 1ns or 100ps in the base unit."""
    text = name_of(text).strip().lower()
    for unit in sorted(units, key=len, reverse=True):
        if text.endswith(unit):
            number = text[:-len(unit)].strip() or "1"
            try:
                return float(number) * units[unit]
            except ValueError:
                break
    raise BenchError(f"{path}: cannot read {attribute} '{text}'")


def library_units(library, path):
    """Return the energy unit in fJ, the time unit in ns and the capacitance unit in pF."""
    capacitance = library.get_attributes("capacitive_load_unit")
    if not capacitance or len(capacitance[0]) != 2:
        raise BenchError(f"{path}: no capacitive_load_unit")
    try:
        farads = float(capacitance[0][0]) * CAPACITANCE_UNITS[name_of(capacitance[0][1]).lower()]
    except (KeyError, ValueError):
        raise BenchError(f"{path}: cannot read capacitive_load_unit {capacitance[0]}") from None
    for attribute in ("voltage_unit", "time_unit"):
        if library.get(attribute) is None:
            raise BenchError(f"{path}: no {attribute}")
    volts = split_unit(library.get("voltage_unit"), VOLTAGE_UNITS, path, "voltage_unit")
    seconds = split_unit(library.get("time_unit"), TIME_UNITS, path, "time_unit")

    # Take the energy unit of internal power as the capacitance unit times the voltage unit squared
    return farads * volts * volts * 1e15, seconds * 1e9, farads * 1e12


def find_cell(library, path, cell):
    cells = [group for group in library.get_groups("cell") if name_of(group.args[0]) == cell]
    if len(cells) != 1:
        raise BenchError(f"{path}: {len(cells)} cells named {cell}, not one")
    return cells[0]


def power_table(library, path, cell, pin, related, direction):
    """Return a pin's rise_power or fall_power table, of the internal_power related to a pin or to none."""
    cell_group = find_cell(library, path, cell)
    pins = [group for group in cell_group.get_groups("pin") if name_of(group.args[0]) == pin]
    if len(pins) != 1:
        raise BenchError(f"{path}: {cell} has {len(pins)} pins named {pin}, not one")
    relation = f"related_pin {related}" if related else "no related_pin"
    groups = [group for group in pins[0].get_groups("internal_power")
              if (name_of(group.get("related_pin")) if group.get("related_pin") is not None else None) == related]
    if len(groups) != 1:
        raise BenchError(f"{path}: {cell} pin {pin} has {len(groups)} internal_power groups with {relation}, "
                         f"not one")
    tables = groups[0].get_groups(f"{direction}_power")
    if len(tables) != 1:
        raise BenchError(f"{path}: {cell} pin {pin} internal_power with {relation} has {len(tables)} "
                         f"{direction}_power tables, not one")
    return tables[0]


def table_axes(library, path, table, where):
    """Return the variables and indices of a table, from its template where the table gives none."""
    if not table.args:
        raise BenchError(f"{path}: {where} names no template")
    template_name = name_of(table.args[0])
    templates = [group for kind in ("power_lut_template", "lu_table_template")
                 for group in library.get_groups(kind) if name_of(group.args[0]) == template_name]
    if len(templates) != 1:
        raise BenchError(f"{path}: {where} uses template {template_name}, which is defined "
                         f"{len(templates)} times")
    axes = []
    for number in (1, 2):
        variable = templates[0].get(f"variable_{number}")
        if variable is None:
            break
        source = table if table.get(f"index_{number}") is not None else templates[0]
        if source.get(f"index_{number}") is None:
            raise BenchError(f"{path}: {where} has no index_{number}")
        try:
            index = [float(value) for value in source.get_array(f"index_{number}")[0]]
        except (ValueError, TypeError) as error:
            raise BenchError(f"{path}: {where} has an index_{number} that is no list of numbers ({error})") from None
        axes.append((name_of(variable), index))
    if not axes:
        raise BenchError(f"{path}: {where} template {template_name} has no variable_1")
    return axes


def grid_position(index, value, where, variable, exact):
    """Return the position of a value on an index and the weight of the next point.

    An exact lookup refuses a value off the grid. Otherwise a value between
    two points is interpolated, and one outside the index is refused.
    """
    for position, point in enumerate(index):
        if abs(point - value) <= GRID_TOLERANCE * abs(value):
            return position, 0.0
    listed = ", ".join(f"{point:g}" for point in index)
    if exact:
        raise BenchError(f"{where}: {variable} {value:g} is not on the grid ({listed})")
    for position in range(len(index) - 1):
        if index[position] < value < index[position + 1]:
            return position, (value - index[position]) / (index[position + 1] - index[position])
    raise BenchError(f"{where}: {variable} {value:g} is outside the grid ({listed})")


def liberty_energy(library, path, cell, pin, related, direction, slew_ns, load_pf=None, exact=True):
    """Return an internal energy of a Liberty file in fJ at one slew and, for an output, one load.

    It returns the energy and whether it was interpolated, which only an
    inexact lookup does.
    """
    energy_fj, time_ns, capacitance_pf = library_units(library, path)
    table = power_table(library, path, cell, pin, related, direction)
    where = f"{path}: {cell} pin {pin} {direction}_power"
    axes = table_axes(library, path, table, where)
    if table.get("values") is None:
        raise BenchError(f"{where} has no values")
    try:
        values = [[float(value) for value in row] for row in table.get_array("values")]
    except (ValueError, TypeError) as error:
        raise BenchError(f"{where} has values that are no numbers ({error})") from None

    # Place the slew and load on the table's axes, in the library's units
    wanted = {"input_transition_time": slew_ns / time_ns}
    if load_pf is not None:
        wanted["total_output_net_capacitance"] = load_pf / capacitance_pf
    positions = []
    for variable, index in axes:
        if variable not in wanted:
            raise BenchError(f"{where} has variable {variable}, which this bench does not set")
        positions.append(grid_position(index, wanted.pop(variable), where, variable, exact))
    if wanted:
        raise BenchError(f"{where} has no axis {', '.join(wanted)}")

    # Check the shape, with a 1-D table as one row
    rows, columns = (len(axes[0][1]), 1) if len(axes) == 1 else (len(axes[0][1]), len(axes[1][1]))
    if len(axes) == 1:
        values = [[value] for value in values[0]] if len(values) == 1 else values
    if len(values) != rows or any(len(row) != columns for row in values):
        raise BenchError(f"{where} has {len(values)} rows of values, not {rows} of {columns}")

    # Interpolate between the points around the slew and the load
    (row, row_weight), (column, column_weight) = positions[0], positions[1] if len(positions) > 1 else (0, 0.0)
    value = 0.0
    for row_step, row_share in ((0, 1 - row_weight), (1, row_weight)):
        for column_step, column_share in ((0, 1 - column_weight), (1, column_weight)):
            if row_share and column_share:
                value += row_share * column_share * values[row + row_step][column + column_step]
    return value * energy_fj, bool(row_weight or column_weight)


def liberty_figures(library, path, cell, slew_ns, load_pf, exact=True):
    """Return the six compared figures of a Liberty file by figure name, in fJ, and which were interpolated."""
    figures, interpolated = {}, set()
    for figure in FIGURES:
        if not figure.compared:
            continue
        if figure.pin == OUTPUT:
            value, between = liberty_energy(library, path, cell, OUTPUT, CLOCK, figure.direction, slew_ns,
                                            load_pf, exact)
        else:
            value, between = liberty_energy(library, path, cell, figure.pin, None, figure.direction, slew_ns,
                                            exact=exact)
        figures[figure.name] = value
        if between:
            interpolated.add(figure.name)
    return figures, interpolated


def liberty_leakage(library, path, cell):
    """Return the leakage of each (CLK, D, Q) state that a Liberty file lists, in nW."""
    units = library.get("leakage_power_unit")
    if units is None:
        return {}
    scale = split_unit(units, POWER_UNITS, path, "leakage_power_unit") * 1e9
    leakage = {}
    for group in find_cell(library, path, cell).get_groups("leakage_power"):
        when = group.get("when")
        if when is None or group.get("value") is None:
            continue
        literals = {}
        for word in name_of(when).replace(" ", "").split("&"):
            literals[word.lstrip("!")] = 0 if word.startswith("!") else 1
        if set(literals) == {CLOCK, DATA, OUTPUT}:
            leakage[(literals[CLOCK], literals[DATA], literals[OUTPUT])] = float(group.get("value")) * scale
    return leakage


# Simulation

def deck_text(netlist, cell, ports, corner, load_pf):
    """Return the deck of one copy of the cell with its own supply, inputs and load."""
    connections = {CLOCK: "clk", DATA: "d", OUTPUT: "q"}
    missing = [pin for pin in connections if pin not in ports]
    if missing:
        raise BenchError(f"{netlist}: {cell} has no port {', '.join(missing)}")
    lines = [f"* {cell} energy testbench", f".include {Path(netlist).resolve()}"]
    lines += model_lines(corner)
    lines += [f"vpwr supply 0 {corner.vdd:g}",
              "vclk clk 0 pwl(0 0 1e-9 0)",
              "vd d 0 pwl(0 0 1e-9 0)",
              instance("dut", cell, ports, connections, supply="supply"),
              f"cload q 0 {load_pf * 1e-12:.6e}",
              ".end"]
    return "\n".join(lines) + "\n"


def probe(session, vdd, ramp_ns, load_pf):
    """Return the clock-to-Q delays and Q slews in ns from a transient with long windows."""
    sequence = plan(PROBE_SPACING_NS)
    events = {event.name: event for event in sequence if event.name}
    stop = sequence[-1].end_ns + GAP_NS
    commands = [alter_line("vclk", waveform(sequence, CLOCK, ramp_ns), vdd),
                alter_line("vd", waveform(sequence, DATA, ramp_ns), vdd),
                f"tran {PROBE_STEP_PS:g}p {stop:.4f}n"]
    names = []
    middle, low, high = 0.5 * vdd, 0.2 * vdd, 0.8 * vdd
    for name, direction in (("q_rise", "rise"), ("q_fall", "fall")):
        event = events[name]
        after = f"td={event.start_ns:.4f}n"
        first, second = (low, high) if direction == "rise" else (high, low)
        commands += [f"meas tran delay_{name} trig v(clk) val={middle} {after} rise=1 "
                     f"targ v(q) val={middle} {after} {direction}=1",
                     f"meas tran slew_{name} trig v(q) val={first} {after} {direction}=1 "
                     f"targ v(q) val={second} {after} {direction}=1",
                     f"meas tran end_{name} find v(q) at={event.end_ns:.4f}n"]
        names += [f"delay_{name}", f"slew_{name}", f"end_{name}"]
    values = session.measure(commands, names)

    # Refuse a Q that did not reach its rail within the long window
    for name in ("q_rise", "q_fall"):
        target = rail(events[name].after[2], vdd)
        if abs(values[f"end_{name}"] - target) > SETTLED_SHARE * vdd:
            raise BenchError(f"Q of {name} is {values[f'end_{name}']:.3f} V after {PROBE_SPACING_NS:g} ns, "
                             f"not settled at {target:g} V, so the load is too large for this bench")
    return {name: (values[f"delay_{name}"] * 1e9, values[f"slew_{name}"] * 1e9) for name in ("q_rise", "q_fall")}


def window_length(ramp_ns, timings):
    """Return a window of several clock-to-Q delays and several full Q ramps after the input ramp."""
    delay = max(delay for delay, _ in timings.values())
    slew = max(slew for _, slew in timings.values()) / SLEW_SPAN
    window = max(MINIMUM_WINDOW_NS, ramp_ns + DELAYS_PER_WINDOW * delay + SLEWS_PER_WINDOW * slew)
    return math.ceil(window / WINDOW_GRAIN_NS) * WINDOW_GRAIN_NS


def leakage(session, vdd, ramp_ns, log):
    """Return the leakage power in W of each (CLK, D, Q) state, each held for 10 us."""
    powers = {}
    for state in STATES:
        clock_points, data_points = state_waveforms(state, ramp_ns)
        commands = [alter_line("vclk", clock_points, vdd), alter_line("vd", data_points, vdd),
                    f"tran 10n {LEAKAGE_HOLD_NS:g}n",
                    f"meas tran leak avg i(vpwr) from={LEAKAGE_HOLD_NS - LEAKAGE_AVERAGE_NS:g}n "
                    f"to={LEAKAGE_HOLD_NS:g}n",
                    f"meas tran leak_q find v(q) at={LEAKAGE_HOLD_NS:g}n"]
        values = session.measure(commands, ["leak", "leak_q"])
        if abs(values["leak_q"] - rail(state[2], vdd)) > SETTLED_SHARE * vdd:
            raise BenchError(f"state {state_name(state)}: Q is {values['leak_q']:.3f} V, not at its rail")
        power = -vdd * values["leak"]
        if power <= 0:
            raise BenchError(f"state {state_name(state)}: the supply takes in {-power * 1e9:.3f} nW "
                             f"instead of delivering it")
        powers[state] = power
        log(f"leakage of {state_name(state)}: {power * 1e9:.3f} nW")
    return powers


def state_name(state):
    return "&".join(("" if level else "!") + pin for pin, level in zip((CLOCK, DATA, OUTPUT), state))


def events_energies(session, vdd, ramp_ns, load_pf, window_ns, powers):
    """Return the internal energy in fJ of each named event of the sequence, with its settling checked."""
    sequence = plan(window_ns)
    stop = sequence[-1].end_ns + GAP_NS
    step = min(MAX_STEP_PS, ramp_ns * 1000 / 20)
    commands = [alter_line("vclk", waveform(sequence, CLOCK, ramp_ns), vdd),
                alter_line("vd", waveform(sequence, DATA, ramp_ns), vdd),
                f"tran {step:g}p {stop:.4f}n 0 {step:g}p"]
    names = []
    measured = [event for event in sequence if event.name]
    for event in measured:
        tail = event.end_ns - TAIL_SHARE * window_ns
        commands += [f"meas tran charge_{event.name} integ i(vpwr) from={event.start_ns:.4f}n to={event.end_ns:.4f}n",
                     f"meas tran tail_{event.name} integ i(vpwr) from={tail:.4f}n to={event.end_ns:.4f}n",
                     f"meas tran start_{event.name} find v(q) at={event.start_ns:.4f}n",
                     f"meas tran middle_{event.name} find v(q) at={tail:.4f}n",
                     f"meas tran end_{event.name} find v(q) at={event.end_ns:.4f}n"]
        names += [f"{kind}_{event.name}" for kind in ("charge", "tail", "start", "middle", "end")]
    values = session.measure(commands, names)

    energies = {}
    for event in measured:
        # Refuse a Q that is not settled at its rail at four fifths of the window and at its end
        target = rail(event.after[2], vdd)
        for point in ("middle", "end"):
            if abs(values[f"{point}_{event.name}"] - target) > SETTLED_SHARE * vdd:
                raise BenchError(f"{event.name}: Q is {values[f'{point}_{event.name}']:.3f} V at the {point} "
                                 f"check of its window, not settled at {target:g} V")
        power = powers[event.before]
        energy = event_energy_fj(values[f"charge_{event.name}"], vdd, power, window_ns, load_pf,
                                 values[f"start_{event.name}"], values[f"end_{event.name}"])

        # Refuse a window whose last fifth still draws more than leakage
        tail = event_energy_fj(values[f"tail_{event.name}"], vdd, power, TAIL_SHARE * window_ns, 0, 0, 0)
        limit = max(TAIL_ENERGY_SHARE * abs(energy), TAIL_ENERGY_FLOOR_FJ)
        if abs(tail) > limit:
            raise BenchError(f"{event.name}: the last {TAIL_SHARE * window_ns:g} ns of the window hold "
                             f"{tail:.3f} fJ, more than {limit:.3f} fJ, so the cell has not settled")
        energies[event.name] = (energy, tail)
    return energies


def simulated_figures(energies):
    """Return every figure by name in fJ, with the CLK rise figure taken off each Q figure."""
    figures = {}
    for figure in FIGURES:
        energy = energies[figure.event][0]
        if figure.compared and figure.pin == OUTPUT:
            energy -= energies["clk_rise"][0]
        figures[figure.name] = energy
    return figures


# Report

def table_lines(simulated, liberty, verdicts, side, side_interpolated, side_name):
    """Return the lines of the result table, compared figures first."""
    header = f"{'figure':<24}{'simulated fJ':>14}{'Liberty fJ':>12}{'ratio':>8}  {'verdict':<10}"
    if side is not None:
        header += f"{side_name + ' fJ':>14}  "
    lines = [header + "note"]
    for figure in FIGURES:
        # Show the Liberty value of the same pin and direction beside each figure for the record
        reference = liberty[f"{figure.pin} {figure.direction}"]
        ratio = reference / simulated[figure.name] if simulated[figure.name] else float("nan")
        if figure.compared:
            passed, reason = verdicts[figure.name]
            result = "PASS" if passed else "FAIL"
        else:
            result, reason = "-", "not compared"
        line = f"{figure.name:<24}{simulated[figure.name]:>14.3f}{reference:>12.3f}{ratio:>8.3f}  {result:<10}"
        if side is not None:
            value = side[f"{figure.pin} {figure.direction}"]
            mark = "~" if f"{figure.pin} {figure.direction}" in side_interpolated else " "
            line += f"{value:>13.3f}{mark}  "
        lines.append(line + reason)
    if side_interpolated:
        lines.append(f"~ interpolated between the grid points of {side_name}")
    return lines


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--config", required=True, help="signoff configuration with the corner")
    parser.add_argument("--lib", required=True, help="Liberty file to check")
    parser.add_argument("--cell", required=True)
    parser.add_argument("--netlist", help="extracted netlist, build/extracted/CELL.spice unless given")
    parser.add_argument("--corner", help="corner name, the first of the configuration unless given")
    parser.add_argument("--slew", type=float, default=DEFAULT_SLEW_NS, help="input slew in ns, on the grid")
    parser.add_argument("--load", type=float, default=DEFAULT_LOAD_PF, help="Q load in pF, on the grid")
    parser.add_argument("--run-dir", required=True, help="folder for the deck and the ngspice log")
    parser.add_argument("--pdk-lib", help="second Liberty whose figures are printed beside, not compared")
    parser.add_argument("--out", help="text file for the result table")
    arguments = parser.parse_args()
    netlist = Path(arguments.netlist or f"build/extracted/{arguments.cell}.spice")
    started = time.monotonic()

    def log(text):
        print(f"flop_energy: {text}", flush=True)

    session = None
    try:
        # Pick the corner
        corners = read_corners(arguments.config)
        if arguments.corner:
            corners = [corner for corner in corners if corner.name == arguments.corner]
            if not corners:
                raise BenchError(f"{arguments.config}: no corner {arguments.corner}")
        corner = corners[0]
        if arguments.slew <= 0 or arguments.load <= 0:
            raise BenchError("the slew and the load must be positive")
        log(f"{arguments.cell} at {corner.name} ({corner.process}, {corner.vdd:g} V, {corner.temp:g} C), "
            f"slew {arguments.slew:g} ns, load {arguments.load:g} pF")

        # Read the Liberty values first, so that a missing table or an off-grid point stops at once
        log(f"reading {arguments.lib}")
        library = read_library(arguments.lib)
        liberty, _ = liberty_figures(library, arguments.lib, arguments.cell, arguments.slew, arguments.load)
        liberty_leak = liberty_leakage(library, arguments.lib, arguments.cell)
        side, side_interpolated, side_name = None, set(), None
        if arguments.pdk_lib:
            log(f"reading {arguments.pdk_lib}")
            side_library = read_library(arguments.pdk_lib)
            side, side_interpolated = liberty_figures(side_library, arguments.pdk_lib, arguments.cell,
                                                      arguments.slew, arguments.load, exact=False)
            side_name = "--pdk-lib"

        # Load the models once for every transient
        if not netlist.is_file():
            raise BenchError(f"no extracted netlist {netlist}")
        ports = subckt_ports(netlist, arguments.cell)
        ramp_ns = arguments.slew / SLEW_SPAN
        log(f"loading the models for {netlist}")
        session = Session(deck_text(netlist, arguments.cell, ports, corner, arguments.load), arguments.run_dir,
                          name=arguments.cell)

        # Size the windows from the clock-to-Q delays and Q slews at this load
        timings = probe(session, corner.vdd, ramp_ns, arguments.load)
        for name, (delay, slew) in timings.items():
            log(f"probe {name}: clock-to-Q {delay:.4f} ns, Q slew {slew:.4f} ns")
        window_ns = window_length(ramp_ns, timings)
        log(f"window {window_ns:g} ns, ngspice CPU {session.cpu_seconds():.1f} s so far")

        # Read the leakage of every state, then the events
        powers = leakage(session, corner.vdd, ramp_ns, log)
        log(f"simulating {len([name for name, _, _ in SEQUENCE if name])} events, "
            f"ngspice CPU {session.cpu_seconds():.1f} s so far")
        energies = events_energies(session, corner.vdd, ramp_ns, arguments.load, window_ns, powers)
        for name, (energy, tail) in energies.items():
            log(f"event {name}: {energy:.3f} fJ, last fifth of its window {tail:+.3f} fJ")
        ngspice_seconds = session.cpu_seconds()
    except (BenchError, CharError, SimulationError, OSError) as error:
        log(f"FAILED: {error}")
        return 1
    finally:
        if session is not None:
            session.close()

    # Judge the compared figures
    simulated = simulated_figures(energies)
    verdicts = judge(simulated, liberty)
    lines = [f"{arguments.cell} at {corner.name}, CLK and D slew {arguments.slew:g} ns, Q load {arguments.load:g} pF, "
             f"window {window_ns:g} ns, against {arguments.lib}"]
    lines += table_lines(simulated, liberty, verdicts, side, side_interpolated, side_name)
    lines.append("")
    lines.append(f"{'leakage state':<16}{'simulated nW':>14}{'Liberty nW':>12}")
    for state in STATES:
        listed = f"{liberty_leak[state]:>12.3f}" if state in liberty_leak else f"{'-':>12}"
        lines.append(f"{state_name(state):<16}{powers[state] * 1e9:>14.3f}{listed}")
    failed = [name for name, (passed, _) in verdicts.items() if not passed]
    lines.append("")
    lines.append(f"{len(verdicts) - len(failed)} passed, {len(failed)} failed")
    print()
    for line in lines:
        print(line)
    print()
    if arguments.out:
        Path(arguments.out).parent.mkdir(parents=True, exist_ok=True)
        Path(arguments.out).write_text("\n".join(lines) + "\n")
        log(f"wrote {arguments.out}")
    log(f"ngspice CPU {ngspice_seconds:.1f} s, Python CPU {time.process_time():.1f} s, "
        f"wall {time.monotonic() - started:.0f} s")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
