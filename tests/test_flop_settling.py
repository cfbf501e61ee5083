"""Flop leakage settling and hold rest tests."""

import re
from types import SimpleNamespace

import pytest

from obmove.char import flop
from obmove.char.flop import (FAST_RAMP_NS, HELD_LEVEL_SHARE, LEAKAGE_HOLD_NS, LEAKAGE_SETTLED_SHARE,
                              SEARCH_RESOLUTION_NS, Wave, constraint_search, pin_quantities, prep_times)
from obmove.char.ngspice import SimulationError

VDD = 1.8
SPEC = SimpleNamespace(name="obm_lv__tgff_1", clock="CLK", data="D", output="Q")
STATES = [(clock, data, q) for clock in (0, 1) for data in (0, 1) for q in (0, 1)]

# Give each state its own settled leakage in nW, and each pin its (rise, fall) capacitance in pF
LEAKAGE_NW = dict(zip(STATES, [0.412, 0.574, 0.631, 0.383, 1.126, 0.957, 0.728, 0.491]))
CAPACITANCE_PF = {"clk": (0.00213, 0.00197), "d_clk_low": (0.00171, 0.00162), "d_clk_high": (0.00184, 0.00176)}

# Read one supply-current average of the leakage transient
AVERAGE = re.compile(r"meas tran (\w+) avg i\(vp(\d+)\) from=(\S+)n to=(\S+)n$")

# Time the fake flop's capture, in ns
CLOCK_TO_Q_NS = 0.3
SETUP_NS = 0.05
HOLDS_NS = {0.01: 0.0374, 0.5: -0.0213, 1.5: 0.1127}  # by D slew

# Allow for rounding in the wave arithmetic, far below the search resolution
ROUNDING_NS = 1e-9


class FakeSession:
    """Stands in for the ngspice session, refusing as Session.fail does."""

    def fail(self, message):
        raise SimulationError(message)


def level_at(wave, time):
    """Return a Wave's level at a time, between its points."""
    points = wave.points
    for (start, first), (end, second) in zip(points, points[1:]):
        if start <= time <= end:
            return first if end == start else first + (second - first) * (time - start) / (end - start)
    return points[-1][1] if time > points[-1][0] else points[0][1]


def edges(wave):
    """Return each edge of a Wave as (start, end, level after)."""
    return [(start, end, second) for (start, first), (end, second) in zip(wave.points, wave.points[1:])
            if first != second]


# Check leakage and capacitance

class LeakageBench:
    """A testbench stand-in for pin_quantities: the capacitance transient, then the leakage holds.

    Each copy draws a supply current that steps from an early level to the
    tenth before the last and then to the last tenth of the hold, so that an
    average over any other window reads a different value.
    """

    def __init__(self, moves=None, missing=(), omitted=(), copies=3):
        self.vdd = VDD
        self.copies = copies
        self.session = FakeSession()
        self.moves = moves or {}  # share of the last current that the tenth before lies above it, by state
        self.missing = set(missing)  # measure names answered with None
        self.omitted = set(omitted)  # measure names left out of the answer
        self.loads = None
        self.holds = []  # each leakage transient as a namespace of stop, step, measures and states

    def set_loads(self, loads):
        self.loads = list(loads)

    def transient(self, clocks, datas, stop, measures, names, may_fail=(), step=flop.MAX_STEP_NS, marks=()):
        assert len(clocks) == len(datas) <= self.copies
        if any(name.startswith("leak") for name in names):
            values = self.leakage(clocks, datas, stop, step, measures)
        else:
            assert all(name.endswith(("_rise", "_fall")) for name in names), names
            values = self.charges(names)

        # Answer the asked names, as Session.measure does, less the ones a case withholds
        return {name: None if name in self.missing else values[name] for name in names if name not in self.omitted}

    def charges(self, names):
        values = {}
        for name in names:
            pin, edge = name.rsplit("_", 1)
            charge = CAPACITANCE_PF[pin][0 if edge == "rise" else 1] * 1e-12 * self.vdd
            values[name] = -charge if edge == "rise" else charge
        return values

    def leakage(self, clocks, datas, stop, step, measures):
        # Read each copy's state from its waves: CLK and D where they end, Q where D starts
        states = [(round(clock.level / self.vdd), round(data.level / self.vdd), round(data.points[0][1] / self.vdd))
                  for clock, data in zip(clocks, datas)]
        self.holds.append(SimpleNamespace(stop=stop, step=step, measures=list(measures), states=states))

        # Average each copy's current over the measure's window
        values = {}
        for measure in measures:
            match = AVERAGE.match(measure)
            assert match, measure
            name, copy, start, end = match.group(1), int(match.group(2)), float(match.group(3)), float(match.group(4))
            assert 0 <= start < end <= stop, measure
            values[name] = -self.average(states[copy], start, end)
        return values

    def average(self, state, start, end):
        """Return the supply current in A of a state averaged from start to end, in ns."""
        last = LEAKAGE_NW[state] * 1e-9 / self.vdd
        before = last * (1 + self.moves.get(state, 0.0))
        steps = [(0.0, 3 * last), (0.8 * LEAKAGE_HOLD_NS, before), (0.9 * LEAKAGE_HOLD_NS, last),
                 (LEAKAGE_HOLD_NS, None)]
        charge = 0.0
        for (first, current), (second, _) in zip(steps, steps[1:]):
            charge += current * max(0.0, min(end, second) - max(start, first))
        return charge / (end - start)


def test_settling_constants():
    print(f"leakage hold {LEAKAGE_HOLD_NS:g} ns within {LEAKAGE_SETTLED_SHARE:.1%}, "
          f"D rests {HELD_LEVEL_SHARE} capture settle times")
    assert LEAKAGE_HOLD_NS == 1.0e7
    assert LEAKAGE_SETTLED_SHARE == 0.005
    assert HELD_LEVEL_SHARE == 3.0


def test_settled_leakage_of_every_state():
    bench = LeakageBench()
    leakage, capacitance = pin_quantities(bench, SPEC, VDD, STATES)
    print("leakage in nW: " + ", ".join(f"{state} {value:.4f}" for state, value in zip(STATES, leakage)))

    # Expect the eight states in order, each at its settled leakage
    assert [state for hold in bench.holds for state in hold.states] == STATES
    assert leakage == pytest.approx([LEAKAGE_NW[state] for state in STATES], rel=1e-12)

    # Expect the capacitances of the first transient
    print(f"capacitance in pF: {capacitance}")
    for pin, (rise, fall) in CAPACITANCE_PF.items():
        assert capacitance[pin] == pytest.approx((rise, fall), rel=1e-12)


def test_leakage_windows():
    bench = LeakageBench()
    pin_quantities(bench, SPEC, VDD, STATES)
    tenth = LEAKAGE_HOLD_NS / 10

    # Expect one hold per group of copies, each stopping at the hold time
    assert [len(hold.states) for hold in bench.holds] == [3, 3, 2]
    for number, hold in enumerate(bench.holds):
        print(f"hold {number}: stop {hold.stop:g} ns, step {hold.step:g} ns, states {hold.states}")
        assert hold.stop == LEAKAGE_HOLD_NS
        assert hold.step <= tenth / 10

        # Expect leak over the last tenth exactly and before over the tenth ahead of it
        windows = {}
        for measure in hold.measures:
            match = AVERAGE.match(measure)
            windows[match.group(1)] = (int(match.group(2)), float(match.group(3)), float(match.group(4)))
        assert sorted(windows) == sorted([f"leak{copy}" for copy in range(len(hold.states))]
                                         + [f"before{copy}" for copy in range(len(hold.states))])
        for copy in range(len(hold.states)):
            print(f"  copy {copy}: leak {windows[f'leak{copy}']}, before {windows[f'before{copy}']}")
            assert windows[f"leak{copy}"] == (copy, LEAKAGE_HOLD_NS - tenth, LEAKAGE_HOLD_NS)
            assert windows[f"before{copy}"] == (copy, LEAKAGE_HOLD_NS - 2 * tenth, LEAKAGE_HOLD_NS - tenth)


# Move the current just inside and just outside the settled share, in both senses
SENSES = {"rising": -1, "falling": 1}  # sign of the tenth before against the last tenth
ENDS = {"first state": STATES[0], "last state": STATES[-1]}


@pytest.mark.parametrize("sense", SENSES)
@pytest.mark.parametrize("end", ENDS)
def test_leakage_moving_just_under_share_passes(sense, end):
    state = ENDS[end]
    share = 0.98 * LEAKAGE_SETTLED_SHARE
    bench = LeakageBench({state: SENSES[sense] * share})
    leakage, _ = pin_quantities(bench, SPEC, VDD, STATES)
    value = leakage[STATES.index(state)]
    print(f"{end} {state} {sense} by {share:.2%}: passed at {value:.4f} nW")
    assert value == pytest.approx(LEAKAGE_NW[state], rel=1e-12)


@pytest.mark.parametrize("sense", SENSES)
@pytest.mark.parametrize("end", ENDS)
def test_leakage_moving_just_over_share_fails(sense, end):
    state = ENDS[end]
    share = 1.02 * LEAKAGE_SETTLED_SHARE
    bench = LeakageBench({state: SENSES[sense] * share})
    with pytest.raises(SimulationError) as caught:
        pin_quantities(bench, SPEC, VDD, STATES)
    print(f"{end} {state} {sense} by {share:.2%}: {caught.value}")
    assert f"leakage of state {state} moves" in str(caught.value)


@pytest.mark.parametrize("name, how", [("leak0", "none"), ("before1", "none"), ("leak1", "omitted"),
                                       ("before0", "omitted")])
def test_leakage_missing_measure_fails(name, how):
    bench = LeakageBench(missing=[name] if how == "none" else [], omitted=[name] if how == "omitted" else [])

    # Expect a refusal of any kind, since a leakage read from a missing value is never right
    with pytest.raises((SimulationError, KeyError, TypeError)) as caught:
        leakage = pin_quantities(bench, SPEC, VDD, STATES)
        print(f"{name} {how}: returned {leakage}")
    print(f"{name} {how}: {type(caught.value).__name__} {caught.value}")


# Check setup and hold searches

class ConstraintBench:
    """A testbench stand-in for constraint_search, holding an ideal flop on each copy.

    A copy fails where a D edge's middle lies after the clock's middle less
    the setup and before it plus the hold. Otherwise Q takes the level that D
    reached before that window, CLOCK_TO_Q_NS after the clock's middle.
    """

    def __init__(self, capture_settle, hold, setup=SETUP_NS, copies=3):
        self.vdd = VDD
        self.copies = copies
        self.capture_settle = capture_settle
        self.references = {}
        self.session = FakeSession()
        self.setup, self.hold = setup, hold
        self.runs = []  # each transient as a namespace of clocks, datas and stop

    def set_loads(self, loads):
        assert not loads

    def transient(self, clocks, datas, stop, measures, names, may_fail=(), step=flop.MAX_STEP_NS, marks=()):
        assert len(clocks) == len(datas) <= self.copies
        self.runs.append(SimpleNamespace(clocks=list(clocks), datas=list(datas), stop=stop))
        values = {}
        for copy, (clock, data) in enumerate(zip(clocks, datas)):
            values[f"f{copy}"], values[f"t{copy}"] = self.capture(clock, data)

        # Answer None for a missed crossing, as Session.measure does for a measure that may fail
        assert set(names) <= set(values), names
        assert all(name.startswith("t") for name in may_fail)
        return {name: values[name] for name in names}

    def capture(self, clock, data):
        """Return Q's level at the stop and its crossing time in s, or None where Q did not move."""
        start, end, _ = edges(clock)[-1]
        clock_middle = (start + end) / 2

        # Start Q where the capture pulse left it, at the fall of that pulse
        capture_down = edges(clock)[1][0]
        old = level_at(data, capture_down)

        # Keep Q where a D edge crosses inside the window around the clock
        middles = [((first + second) / 2, level) for first, second, level in edges(data)]
        if any(clock_middle - self.setup < middle < clock_middle + self.hold for middle, _ in middles):
            return old, None

        # Take the level that D reached before the window
        new = data.points[0][1]
        for middle, level in middles:
            if middle <= clock_middle - self.setup:
                new = level
        if new == old:
            return old, None
        return new, (clock_middle + CLOCK_TO_Q_NS) * 1e-9


def hold_level_edge(capture_settle):
    """Return when D moves to its held level, as constraint_search places it."""
    return prep_times(SimpleNamespace(capture_settle=capture_settle))[1] + 0.05


def check_hold_wave(data, capture_settle, held_level, share=HELD_LEVEL_SHARE):
    """Assert that D reaches its held level at the hold level edge and rests there before its next edge."""
    edge = hold_level_edge(capture_settle)
    points = data.points
    assert len(points) == 5, points

    # Expect the held level from a fast edge that starts at the hold level edge
    assert points[1] == pytest.approx((edge, VDD - held_level), abs=ROUNDING_NS)
    assert points[2] == pytest.approx((edge + FAST_RAMP_NS, held_level), abs=ROUNDING_NS)

    # Expect D to rest there until its next edge starts
    assert points[3][1] == held_level
    assert points[3][0] >= edge + share * capture_settle - ROUNDING_NS, \
        f"D leaves its held level at {points[3][0]:.4f} ns, before {edge + share * capture_settle:.4f} ns"


def check_hold_waves(bench, held_level, share=HELD_LEVEL_SHARE):
    for run in bench.runs:
        for data in run.datas:
            check_hold_wave(data, bench.capture_settle, held_level, share)


def least_rest(bench):
    """Return the shortest time that D rests at its held level before its next edge, over every copy."""
    edge = hold_level_edge(bench.capture_settle)
    return min(data.points[3][0] - edge for run in bench.runs for data in run.datas)


SETTLES = [0.5, 1.0]
DATA_SLEWS = [0.01, 0.5, 1.5]
CLOCK_SLEWS = [0.01, 1.5]


@pytest.mark.parametrize("clock_slew", CLOCK_SLEWS)
@pytest.mark.parametrize("data_edge", ["rise", "fall"])
@pytest.mark.parametrize("data_slew", DATA_SLEWS)
@pytest.mark.parametrize("settle", SETTLES)
def test_hold_rests_d_at_held_level(settle, data_slew, data_edge, clock_slew):
    hold = HOLDS_NS[data_slew]
    bench = ConstraintBench(settle, hold)
    found = constraint_search(bench, "hold", data_edge, data_slew, clock_slew)
    copies = sum(len(run.datas) for run in bench.runs)
    print(f"hold of D {data_edge} at D {data_slew} ns, CLK {clock_slew} ns, settle {settle} ns: "
          f"{found * 1000:.2f} ps against {hold * 1000:.2f} ps, {len(bench.runs)} transients, {copies} copies, "
          f"least rest {least_rest(bench):.4f} ns")

    # Expect D held at the level that Q must keep, which is the one before a rising test edge
    held_level = 0.0 if data_edge == "rise" else VDD
    check_hold_waves(bench, held_level)

    # Expect the chosen hold within the resolution, from above
    assert hold - ROUNDING_NS <= found <= hold + SEARCH_RESOLUTION_NS + ROUNDING_NS


@pytest.mark.parametrize("data_edge", ["rise", "fall"])
@pytest.mark.parametrize("data_slew", DATA_SLEWS)
@pytest.mark.parametrize("settle", SETTLES)
def test_setup_d_edge_follows_earliest(settle, data_slew, data_edge):
    setup = 0.0627
    bench = ConstraintBench(settle, hold=0.0, setup=setup)
    found = constraint_search(bench, "setup", data_edge, data_slew, 0.01)
    earliest = prep_times(bench)[2]
    starts = [data.points[1][0] for run in bench.runs for data in run.datas]
    print(f"setup of D {data_edge} at D {data_slew} ns, settle {settle} ns: {found * 1000:.2f} ps, "
          f"first D edge at {min(starts):.4f} ns, earliest {earliest:.4f} ns")

    # Expect every D edge after the earliest time, as one edge from the level before
    for run in bench.runs:
        for data in run.datas:
            assert len(data.points) == 3, data.points
            assert data.points[1][0] >= earliest - ROUNDING_NS
    assert setup - ROUNDING_NS <= found <= setup + SEARCH_RESOLUTION_NS + ROUNDING_NS


@pytest.mark.parametrize("settle", SETTLES)
def test_hold_check_catches_short_rest(settle, monkeypatch):
    # Shorten the rest by a tenth of a settle time, just past the limit
    shorter = HELD_LEVEL_SHARE - 0.1
    monkeypatch.setattr(flop, "HELD_LEVEL_SHARE", shorter)
    bench = ConstraintBench(settle, HOLDS_NS[0.5])
    constraint_search(bench, "hold", "rise", 0.5, 0.01)
    rest = least_rest(bench)
    print(f"settle {settle} ns with a share of {shorter}: least rest {rest:.4f} ns, "
          f"limit {HELD_LEVEL_SHARE * settle:.4f} ns")

    # Expect the waves to meet the shorter rest but not the required one
    check_hold_waves(bench, 0.0, share=shorter)
    with pytest.raises(AssertionError, match="leaves its held level") as caught:
        check_hold_waves(bench, 0.0)
    print(f"caught: {str(caught.value).splitlines()[0]}")


def test_hold_check_catches_moved_held_edge():
    # Move the edge to the held level later than the hold level edge
    settle = 0.5
    edge = hold_level_edge(settle)
    late = Wave(VDD).ramp(edge + 0.02, FAST_RAMP_NS, 0.0).ramp(edge + HELD_LEVEL_SHARE * settle + 0.1, 0.8, VDD)
    with pytest.raises(AssertionError) as caught:
        check_hold_wave(late, settle, 0.0)
    print(f"late held edge caught: {str(caught.value).splitlines()[0]}")
