"""Characteriser speed helper tests."""

import concurrent.futures
import math

import pytest

from obmove.char import flop, run
from obmove.char.common import CharError, lef_area
from obmove.char import plan as planning
from obmove.char.flop import (DEGRADE, SEARCH_RESOLUTION_NS, SearchError, Trial, bisect, boundary_estimate,
                              mark_points, marks_cover, predicted_window, search_window)
from obmove.char.plan import Plan, balanced_batches, predicted_plan, settled_plan, uniform_step
from obmove.char.ngspice import Session, SimulationError, alter_loads, is_error_line
from pathlib import Path

CASES = Path(__file__).resolve().parent / "cases" / "char"
ROOT = Path(__file__).resolve().parent.parent
REFERENCE = 0.30  # ns, clock-to-Q at a long offset


def exponential_search(boundary, calls, tau=0.02):
    """Return a fake run_offsets whose clock-to-Q rises exponentially towards short offsets.

    The clock-to-Q equals the degrade limit at the boundary, so offsets above it pass.
    """
    def run_offsets(offsets):
        trials = []
        for offset in offsets:
            delay = REFERENCE + REFERENCE * DEGRADE * math.exp(-(offset - boundary) / tau)
            trials.append(Trial(offset, delay <= REFERENCE * (1 + DEGRADE), delay))
        calls.append(trials)
        return trials
    return run_offsets


# Check the fine windows of the marker sources

def test_mark_points_cover_each_window():
    points = mark_points([(1.0, 1.01, 0.005), (1.008, 1.02, 0.004)])
    print(f"marks: {points}")
    assert points[0] == 1.0 and points[-1] >= 1.02
    assert all(later > earlier for earlier, later in zip(points, points[1:]))


@pytest.mark.parametrize("window", [(1.0, 1.1, 0.0), (1.0, 1.1, -0.001), (1.1, 1.0, 0.01)])
def test_mark_points_refuse_bad_window(window):
    with pytest.raises(CharError, match="not valid"):
        mark_points([window])
    print(f"window {window} refused")


def test_marks_cover_edges():
    result = {"marks": [(1.0, 1.2, 0.002)], "layout": {"q_rise": (1.0, 2.0), "q_fall": (2.0, 3.0)},
              "ramps": [0.0], "copies": [{"delays": (0.1, 0.1), "slews": (0.03, 0.03)}]}
    covered = marks_cover(result)
    print(f"rise edge inside, fall edge outside: covered {covered}")
    assert not covered
    result["marks"].append((2.05, 2.15, 0.002))
    assert marks_cover(result)
    print("both edges inside: covered")


def test_uniform_step_follows_fastest_slew():
    plan = Plan(1.0, 0.5, [(0.3, 0.3), (0.4, 0.4)], [(0.030, 0.024), (0.060, 0.050)])
    step = uniform_step(plan)
    print(f"fastest slew 24 ps: step {step * 1000:.2f} ps")
    assert step == pytest.approx(0.024 / planning.SLEW_STEPS)

    # Bound the step at both ends
    assert uniform_step(Plan(1.0, 0.5, [(0.3, 0.3)], [(0.001, 0.001)])) == planning.FINEST_STEP_NS
    assert uniform_step(Plan(1.0, 0.5, [(1.0, 1.0)], [(2.0, 2.0)])) == planning.MAX_STEP_NS
    assert uniform_step(Plan(1.0, 0.5)) == planning.MAX_STEP_NS
    print("step bounded by the finest and the longest step")


# Check the plans that a batch takes from the points before it

def test_predicted_plan_extrapolates_in_slew():
    known = {(0.01, 0.001): {"delays": (0.30, 0.32), "slews": (0.03, 0.02)},
             (0.02, 0.001): {"delays": (0.31, 0.33), "slews": (0.04, 0.03)}}
    plan = predicted_plan(known, [0.04], 0.001, [0.001, 0.002], 0.5)
    print(f"slew 0.04 ns from 0.01 and 0.02 ns: {plan}")
    assert plan.delays[0] == pytest.approx((0.33, 0.35))
    assert plan.slews[0] == pytest.approx((0.06, 0.05))
    assert plan.settle == pytest.approx(1.25 * (0.33 + planning.SETTLE_SLEWS * 0.06))


def test_predicted_plan_extrapolates_in_load():
    known = {(0.01, 0.001): {"delays": (0.30, 0.30), "slews": (0.03, 0.03)},
             (0.01, 0.002): {"delays": (0.40, 0.40), "slews": (0.06, 0.06)}}
    plan = predicted_plan(known, [0.01], 0.004, [0.001, 0.002, 0.004], 0.5)
    print(f"load 4 fF from 1 and 2 fF: {plan}")
    assert plan.delays[0] == pytest.approx((0.60, 0.60))
    assert plan.slews[0] == pytest.approx((0.12, 0.12))


def test_predicted_plan_without_points_runs_coarse():
    plan = predicted_plan({}, [0.01, 0.02], 0.001, [0.001], 0.5)
    print(f"nothing known: {plan}")
    assert plan.delays is None and plan.settle == planning.FIRST_SETTLE_NS


def test_balanced_batches():
    print(f"13 in fours: {[len(batch) for batch in balanced_batches(list(range(13)), 4)]}")
    assert [len(batch) for batch in balanced_batches(list(range(13)), 4)] == [4, 3, 3, 3]
    assert [len(batch) for batch in balanced_batches(list(range(7)), 4)] == [4, 3]
    assert balanced_batches(list(range(4)), 4) == [[0, 1, 2, 3]]


def test_settled_plan_takes_slowest_edge():
    copies = [{"delays": (0.3, 0.4), "slews": (0.1, 0.05)}, {"delays": (0.5, 0.2), "slews": (0.02, 0.3)}]
    plan = settled_plan(copies, 0.5)
    print(f"settle {plan.settle:.3f} ns")
    assert plan.settle == pytest.approx(1.1 * (0.2 + planning.SETTLE_SLEWS * 0.3))


# Check the guided search

def test_boundary_estimate_on_exponential():
    calls = []
    trials = exponential_search(0.100, calls)([0.05, 0.08, 0.12, 0.15])
    estimate = boundary_estimate(trials, 0.08, 0.12, REFERENCE * (1 + DEGRADE), REFERENCE)
    print(f"boundary 100 ps: estimate {estimate * 1000:.3f} ps")
    assert estimate == pytest.approx(0.100, abs=0.0005)


def test_boundary_estimate_needs_two_captures():
    trials = [Trial(0.08, False, None), Trial(0.12, True, REFERENCE * 1.05)]
    estimate = boundary_estimate(trials, 0.08, 0.12, REFERENCE * (1 + DEGRADE), REFERENCE)
    print(f"one captured trial: estimate {estimate}")
    assert estimate is None
    assert boundary_estimate(trials, 0.08, 0.12, None, None) is None
    print("no reference: no estimate")


@pytest.mark.parametrize("boundary", [0.0813, 0.1187])
def test_guided_bisect_closes_in_fewer_steps(boundary):
    guided, even = [], []
    result = bisect(exponential_search(boundary, guided), 0.05, 0.15, "setup rise", first_count=3, count=4,
                    reference=lambda: REFERENCE)
    plain = bisect(exponential_search(boundary, even), 0.05, 0.15, "setup rise", first_count=3, count=4)
    print(f"boundary {boundary * 1000:.1f} ps: guided {result * 1000:.2f} ps in {len(guided)} steps, "
          f"even {plain * 1000:.2f} ps in {len(even)} steps")
    assert boundary <= result <= boundary + SEARCH_RESOLUTION_NS
    assert boundary <= plain <= boundary + SEARCH_RESOLUTION_NS
    assert len(guided) < len(even)


def test_search_window_moves_outwards():
    tried = []

    def search(low, high):
        tried.append((low, high))
        return bisect(exponential_search(0.30, []), low, high, "hold fall", first_count=4, count=4)

    result = search_window(search, (0.10, 0.14), (-1.0, 1.0), "hold fall")
    print(f"window 100 to 140 ps, boundary 300 ps: tried {tried}, result {result * 1000:.2f} ps")
    assert tried[1] == pytest.approx((0.14, 0.22))
    assert 0.30 <= result <= 0.30 + SEARCH_RESOLUTION_NS

    # Move down where the low end passed
    tried.clear()
    search_window(lambda low, high: tried.append((low, high)) or bisect(exponential_search(-0.05, []), low, high,
                                                                        "hold fall", first_count=4, count=4),
                  (0.10, 0.14), (-1.0, 1.0), "hold fall")
    print(f"window 100 to 140 ps, boundary -50 ps: tried {tried}")
    assert tried[1] == pytest.approx((0.02, 0.10))


def test_search_window_floor_takes_passing_low_end():
    result = search_window(lambda low, high: bisect(exponential_search(0.05, []), low, high, "pulse", first_count=4,
                                                    count=4), (0.20, 0.30), (0.0, 1.0), "pulse", floor=True)
    print(f"floor 200 ps above a boundary of 50 ps: {result * 1000:.1f} ps")
    assert result == pytest.approx(0.20)


def test_search_window_stops_at_full_range():
    with pytest.raises(SearchError, match="high end"):
        search_window(lambda low, high: bisect(exponential_search(5.0, []), low, high, "pulse", first_count=4,
                                               count=4), (0.20, 0.30), (0.0, 1.0), "pulse")
    print("boundary beyond the full range reported")


def test_predicted_window_plane_and_line():
    found = {(0, 0): 0.10, (0, 1): 0.02, (1, 0): 0.20}
    plane = predicted_window(found, 1, 1)
    line = predicted_window(found, 0, 2)
    print(f"plane {plane}, line {line}, first {predicted_window({}, 0, 0)}")
    assert plane == pytest.approx((0.12 - flop.PLANE_WINDOW_NS, 0.12 + flop.PLANE_WINDOW_NS))
    assert line == pytest.approx((0.02 - flop.LINE_WINDOW_NS, 0.02 + flop.LINE_WINDOW_NS))
    assert predicted_window({}, 0, 0) is None


# Check reading and errors

def test_lef_area_of_library_lef():
    area = lef_area(CASES / "library.lef", "obm_lv__second")
    print(f"second macro of a library LEF: {area} um2")
    assert area == pytest.approx(2.76 * 2.72)
    with pytest.raises(CharError, match="no MACRO obm_lv__third"):
        lef_area(CASES / "library.lef", "obm_lv__third")
    print("missing macro reported")


def test_too_many_arguments_is_an_error():
    assert is_error_line("alter: too many args.")
    print("'alter: too many args.' counts as an error")


@pytest.mark.parametrize("line", ["Error: no such device or model name c9", "alter: too many args."])
def test_alter_failures_are_errors(line):
    assert is_error_line(line)
    print(f"'{line}' counts as an error")


# Check that a load alter is read back

LOADED = """* Divider with a load capacitor
vin in 0 pulse(0 1 1n 1n 1n 5n 20n)
r1 in out 1k
cl0 out 0 1p
.end
"""


def test_alter_loads_reads_back(tmp_path):
    with Session(LOADED, tmp_path, "loaded") as session:
        loads = alter_loads(session, [0.001], [0.002])
        print(f"cl0 from 1 fF to 2 fF read back: {loads}")
        assert loads == [0.002]

        # Leave an unchanged load alone
        assert alter_loads(session, loads, [0.002]) == [0.002]
        print("unchanged load left alone")


def test_alter_loads_refuses_wrong_value(tmp_path, monkeypatch):
    with Session(LOADED, tmp_path, "wrong") as session:
        # Plant an alter that sets another value than asked, as a typo in the unit would
        original = session.measure

        def planted(commands, names, may_fail=()):
            return original([command.replace("e-12", "e-13") for command in commands], names, may_fail)

        monkeypatch.setattr(session, "measure", planted)
        with pytest.raises(SimulationError, match="cl0 holds"):
            alter_loads(session, [0.001], [0.002])
    print("cl0 holding another value than asked refused")


def test_alter_loads_refuses_missing_capacitor(tmp_path):
    with Session(LOADED, tmp_path, "missing") as session:
        with pytest.raises(SimulationError, match="no such device"):
            alter_loads(session, [0.001, 0.001], [0.001, 0.002])
    print("alter of a missing cl1 refused")


# Check that the flops start first

class RecordingPool:
    """A pool that runs nothing and records the order of the jobs submitted to it."""
    order = []

    def __init__(self, *arguments, **keywords):
        RecordingPool.order = []

    def __enter__(self):
        return self

    def __exit__(self, *exception):
        return False

    def submit(self, function, spec, corner, paths):
        RecordingPool.order.append((spec.name, corner.name))
        future = concurrent.futures.Future()
        future.set_result((None, "not simulated"))
        return future


def test_flops_start_first(monkeypatch, tmp_path):
    monkeypatch.setattr(run.concurrent.futures, "ProcessPoolExecutor", RecordingPool)
    paths = run.Paths(ROOT / "signoff" / "obm_lv.toml", ROOT / "cells" / "lv" / "cells.toml",
                      CASES / "order", ROOT / "lef" / "lv",
                      tmp_path / "runs", tmp_path / "out", "obm_lv")
    names = ["obm_lv__inv_1", "obm_lv__tgff_1"]
    with pytest.raises(CharError, match="not simulated"):
        run.characterise_library(paths, names, jobs=2)
    print(f"submitted {RecordingPool.order}")
    assert [name for name, _ in RecordingPool.order] == ["obm_lv__tgff_1", "obm_lv__tgff_1", "obm_lv__inv_1",
                                                        "obm_lv__inv_1"]

    # Keep the corners in order within each kind
    assert [corner for _, corner in RecordingPool.order[:2]] == ["tt_025C_1v80", "ss_100C_1v60"]
