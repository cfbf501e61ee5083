"""Flop Liberty check testbench tests."""

import importlib.util
import math
import os
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "flop_liberty_check"
CELL = "obm_case__dff_1"
DATA_SLEW = 1.5
CLOCK_SLEW = 0.01

# Hold of the case Liberty at D slew 1.5 ns and CLK slew 0.01 ns, in ns
HOLD_NS = -0.4037

# Import the testbench, which lives outside the package
SPEC = importlib.util.spec_from_file_location("flop_liberty_check", ROOT / "benches" / "flop_liberty_check.py")
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)


def read(name):
    path = CASES / name
    return bench.read_library(path), path


def hold_at(name, data_slew=DATA_SLEW, clock_slew=CLOCK_SLEW):
    library, path = read(name)
    return bench.hold_point(library, path, CELL, "D", "CLK", data_slew, clock_slew)


# Hold error share

@pytest.mark.parametrize("searched, allowed", [
    (-0.010, 0.002),
    (-0.400, 0.020),
    (0.400, 0.020),
], ids=["2 ps binds at -10 ps", "5 % binds at -400 ps", "5 % binds at +400 ps"])
@pytest.mark.parametrize("sense", [1, -1], ids=["table above", "table below"])
def test_hold_error_share_at_limit(searched, allowed, sense):
    inside = searched + sense * 0.995 * allowed
    past = searched + sense * 1.005 * allowed
    print(f"checking tables of {inside * 1000:.3f} and {past * 1000:.3f} ps against a searched "
          f"{searched * 1000:.1f} ps, where {allowed * 1000:g} ps is allowed")
    assert bench.hold_error_share(searched, inside, 5.0, 2.0) == pytest.approx(0.995)
    assert bench.hold_error_share(searched, past, 5.0, 2.0) == pytest.approx(1.005)


def test_hold_error_share_of_exact_table():
    print("checking that a table equal to the searched hold has no error")
    assert bench.hold_error_share(HOLD_NS, HOLD_NS, 5.0, 2.0) == 0.0


# Leakage error

SIMULATED = {state: 0.0600 + 0.0010 * index for index, state in enumerate(bench.STATES)}

# Give the other states errors of both signs, all smaller than the worst
OTHER_ERRORS = [0.01, -0.02, 0.015, -0.005, 0.025, -0.03, 0.01, -0.02]


@pytest.mark.parametrize("position", [0, -1], ids=["worst first", "worst last"])
@pytest.mark.parametrize("worst_error", [0.045, -0.045], ids=["listed above", "listed below"])
def test_leakage_error_finds_worst_state(position, worst_error):
    worst = bench.STATES[position]
    listed = {state: SIMULATED[state] * (1 + error) for state, error in zip(bench.STATES, OTHER_ERRORS)}
    listed[worst] = SIMULATED[worst] * (1 + worst_error)
    print(f"checking that {bench.state_name(worst)}, listed {worst_error * 100:+.1f} %, is the worst state")
    error, state = bench.leakage_error(SIMULATED, listed)
    assert state == worst
    assert error == pytest.approx(4.5)


@pytest.mark.parametrize("power", [0.0, -0.003, math.nan], ids=["zero", "negative", "nan"])
@pytest.mark.parametrize("position", [0, 5, -1], ids=["first state", "inner state", "last state"])
def test_leakage_error_refuses_state_without_power(power, position):
    state = bench.STATES[position]
    print(f"checking that {bench.state_name(state)} drawing {power:g} nW is refused")
    simulated = dict(SIMULATED)
    simulated[state] = power
    with pytest.raises(bench.CheckError, match=f"{bench.state_name(state)} draws"):
        bench.leakage_error(simulated, SIMULATED)


# Boundary

def test_boundary_of_unsorted_trials():
    print("checking the boundary of fail-then-pass trials given out of order")
    trials = [(0.2, True), (-0.5, False), (-0.1, True), (-0.3, False), (0.0, True), (-0.7, False)]
    assert bench.boundary(trials) == (-0.3, -0.1)


def test_boundary_refuses_all_passing():
    print("checking that trials passing everywhere, with the hold below the window, are refused")
    with pytest.raises(bench.CheckError, match="below the window"):
        bench.boundary([(0.1, True), (-0.2, True), (-0.5, True)])


def test_boundary_refuses_all_failing():
    print("checking that trials failing everywhere, with the hold above the window, are refused")
    with pytest.raises(bench.CheckError, match="above the window"):
        bench.boundary([(0.1, False), (-0.2, False), (-0.5, False)])


@pytest.mark.parametrize("trials", [
    [(-0.2, False), (-0.3, True), (-0.1, True)],
    [(0.0, True), (-0.1, False), (-0.4, False), (-0.2, True), (-0.5, False)],
], ids=["pass, fail, pass", "fail, pass, fail, pass"])
def test_boundary_refuses_second_pass(trials):
    print(f"checking that trials passing, failing and passing again are refused: {sorted(trials)}")
    with pytest.raises(bench.CheckError):
        bench.boundary(trials)


def test_boundary_names_every_trial_of_broken_pattern():
    print("checking that a pattern with two boundaries is refused with every trial listed")
    trials = [(-0.5, False), (-0.4, True), (-0.3, False), (-0.2, True)]
    with pytest.raises(bench.CheckError, match="do not pass from one boundary up") as raised:
        bench.boundary(trials)
    assert "-300.00 ps fails" in str(raised.value)


# Search

def window():
    return -(DATA_SLEW / bench.SLEW_SPAN / 2 + bench.REACH_NS), bench.REACH_NS


class FakeOffsets:
    """Pass every offset at or above a known hold, and keep what was asked."""

    def __init__(self, hold):
        self.hold = hold
        self.rounds = []

    def __call__(self, offsets):
        self.rounds.append(list(offsets))
        return [offset >= self.hold for offset in offsets]


@pytest.mark.parametrize("hold", [HOLD_NS, -0.0100, 0.7311])
def test_search_lands_within_resolution(hold):
    low, high = window()
    run_offsets = FakeOffsets(hold)
    lines = []
    print(f"searching {low:g} to {high:g} ns for a hold of {hold * 1000:.1f} ps")
    found = bench.search(run_offsets, low, high, lines.append)
    print(f"found {found * 1000:.4f} ps in {len(run_offsets.rounds)} rounds")
    assert hold <= found <= hold + bench.RESOLUTION_NS

    print("checking that the first round tries both ends, and each round a full set of copies")
    assert run_offsets.rounds[0][0] == pytest.approx(low)
    assert run_offsets.rounds[0][-1] == pytest.approx(high)
    assert all(len(offsets) == bench.SEARCH_COPIES for offsets in run_offsets.rounds)
    assert len(run_offsets.rounds) <= bench.SEARCH_ROUNDS
    assert len(lines) == len(run_offsets.rounds)


def test_search_stops_after_its_rounds(monkeypatch):
    print(f"checking that a search which cannot reach its resolution stops after {bench.SEARCH_ROUNDS} rounds")
    monkeypatch.setattr(bench, "RESOLUTION_NS", 0.0)
    run_offsets = FakeOffsets(HOLD_NS)
    with pytest.raises(bench.CheckError, match="did not narrow"):
        bench.search(run_offsets, *window(), lambda text: None)
    assert len(run_offsets.rounds) == bench.SEARCH_ROUNDS


def test_search_refuses_hold_outside_window():
    print("checking that a hold above the window is refused in the first round")
    low, high = window()
    run_offsets = FakeOffsets(high + 0.5)
    with pytest.raises(bench.CheckError, match="above the window"):
        bench.search(run_offsets, low, high, lambda text: None)
    assert len(run_offsets.rounds) == 1


# Liberty

def test_hold_point_at_grid_point():
    print(f"reading the hold of {CASES / 'flop.lib'} at D {DATA_SLEW} ns and CLK {CLOCK_SLEW} ns")
    assert hold_at("flop.lib") == pytest.approx(HOLD_NS)

    print("checking the two other corners, which differ from the point read with the axes swapped")
    assert hold_at("flop.lib", 0.01, 0.5) == pytest.approx(0.0213)
    assert hold_at("flop.lib", 1.5, 0.5) == pytest.approx(-0.3009)


def test_hold_point_with_axes_in_other_order():
    print("reading the same points from a template that names related_pin_transition first")
    for data_slew, clock_slew in ((DATA_SLEW, CLOCK_SLEW), (0.01, 0.5), (1.5, 0.5), (0.5, 0.1)):
        assert hold_at("transposed.lib", data_slew, clock_slew) == \
            pytest.approx(hold_at("flop.lib", data_slew, clock_slew))


def test_hold_point_in_picoseconds():
    print("reading the hold of a Liberty in ps, whose indices and values are in ps")
    assert hold_at("picoseconds.lib") == pytest.approx(HOLD_NS)


def test_library_leakage_of_all_states():
    print("reading the leakage of the eight states")
    library, path = read("flop.lib")
    listed = bench.library_leakage(library, path, CELL)
    assert listed == pytest.approx({state: 0.0651 + 0.0001 * index for index, state in enumerate(bench.STATES)})


def test_library_leakage_refuses_missing_state():
    print("checking that a Liberty with no leakage_power for CLK&D&Q is refused")
    library, path = read("seven_states.lib")
    with pytest.raises(bench.CheckError, match="no leakage_power for CLK&D&Q$"):
        bench.library_leakage(library, path, CELL)


@pytest.mark.parametrize("data_slew, clock_slew, variable", [
    (1.4, CLOCK_SLEW, "constrained_pin_transition"),
    (DATA_SLEW, 0.05, "related_pin_transition"),
    (0.1, 0.5, "constrained_pin_transition"),
])
def test_hold_point_refuses_point_off_grid(data_slew, clock_slew, variable):
    print(f"checking that D {data_slew} ns and CLK {clock_slew} ns are refused")
    with pytest.raises(bench.CheckError, match=f"{variable} .* is not on the grid"):
        hold_at("flop.lib", data_slew, clock_slew)


def test_hold_point_refuses_missing_arc():
    print("checking that a D pin with only a setup_rising arc is refused")
    with pytest.raises(bench.CheckError, match="0 hold_rising arcs from CLK"):
        hold_at("no_hold.lib")


def test_hold_point_refuses_missing_cell():
    print("checking that a cell the Liberty does not hold is refused")
    library, path = read("flop.lib")
    with pytest.raises(bench.BenchError, match="0 cells named"):
        bench.hold_point(library, path, "obm_case__dff_2", "D", "CLK", DATA_SLEW, CLOCK_SLEW)


def test_corner_library():
    print("checking that the corner goes into the --lib pattern")
    assert bench.corner_library("lib/lv/obm_lv__{corner}.lib", "tt_025C_1v80") == "lib/lv/obm_lv__tt_025C_1v80.lib"

    print("checking that a pattern without {corner} is refused")
    with pytest.raises(bench.CheckError, match="holds no {corner}"):
        bench.corner_library("lib/lv/obm_lv__tt_025C_1v80.lib", "ss_100C_1v60")


# Main

@pytest.fixture
def signoff(monkeypatch, tmp_path):
    """Set the signoff variables of a good run, and fail any step that would start a simulation."""

    # Clear every SIGNOFF_ variable of the calling shell
    for name in [name for name in os.environ if name.startswith("SIGNOFF_")]:
        monkeypatch.delenv(name)

    # Set good variables
    monkeypatch.setenv("SIGNOFF_HEADER", str(CASES / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(CASES / "flop.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.setenv("SIGNOFF_CORNER", "flop")

    # Refuse the netlist, the bench and ngspice
    def refuse(*arguments, **keywords):
        raise AssertionError("main went on to the simulation")

    for name in ("subckt_ports", "Bench", "Session"):
        monkeypatch.setattr(bench, name, refuse)
    return monkeypatch


def run_main(capsys, *extra):
    code = bench.main(["--cell", CELL, "--lib", str(CASES / "{corner}.lib"), *extra])
    captured = capsys.readouterr()
    print(captured.err.strip())
    return code, captured


def assert_failed(code, captured, words):
    assert code == 1
    failures = [line for line in captured.err.splitlines() if "FAILED" in line]
    assert len(failures) == 1 and words in failures[0]
    assert "leakage_error_pct" not in captured.out and "hold_error_share" not in captured.out


def test_main_reaches_simulation_after_reading(signoff, capsys):
    print("checking that main reads good variables and Liberty, then stops at the refused simulation")
    with pytest.raises(AssertionError, match="went on to the simulation"):
        bench.main(["--cell", CELL, "--lib", str(CASES / "{corner}.lib")])
    assert "FAILED" not in capsys.readouterr().err


def test_main_fails_without_header(signoff, capsys):
    print("checking that main fails with SIGNOFF_HEADER unset")
    signoff.delenv("SIGNOFF_HEADER")
    assert_failed(*run_main(capsys), "SIGNOFF_HEADER is not set")


def test_main_fails_without_any_variable(signoff, capsys):
    print("checking that main fails with every SIGNOFF_ variable unset")
    for name in bench.VARIABLES:
        signoff.delenv(name)
    assert_failed(*run_main(capsys), "SIGNOFF_HEADER is not set")


@pytest.mark.parametrize("vdd", ["0", "nan", "-1.8", "inf", "high"])
def test_main_fails_on_bad_supply(signoff, capsys, vdd):
    print(f"checking that main fails with SIGNOFF_VDD={vdd}")
    signoff.setenv("SIGNOFF_VDD", vdd)
    assert_failed(*run_main(capsys), "SIGNOFF_VDD")


@pytest.mark.parametrize("option, value", [
    ("--data-slew", "nan"),
    ("--data-slew", "0"),
    ("--clock-slew", "-0.01"),
    ("--percent", "inf"),
    ("--picoseconds", "nan"),
    ("--load-ff", "nan"),
])
def test_main_fails_on_bad_option(signoff, capsys, option, value):
    print(f"checking that main fails with {option} {value}")
    assert_failed(*run_main(capsys, option, value), option)


def test_main_fails_on_missing_netlist(signoff, capsys, tmp_path):
    print("checking that main fails when SIGNOFF_NETLIST names no file")
    signoff.setenv("SIGNOFF_NETLIST", str(tmp_path / "absent.spice"))
    assert_failed(*run_main(capsys), "SIGNOFF_NETLIST names")


@pytest.mark.parametrize("corner, words", [
    ("seven_states", "no leakage_power for CLK&D&Q"),
    ("no_hold", "0 hold_rising arcs"),
    ("garbled", "not readable as Liberty"),
    ("absent", "no Liberty file"),
])
def test_main_reads_liberty_before_simulation(signoff, capsys, corner, words):
    print(f"checking that main fails on the {corner} Liberty before any simulation")
    signoff.setenv("SIGNOFF_CORNER", corner)
    assert_failed(*run_main(capsys), words)


def test_main_fails_on_off_grid_slew(signoff, capsys):
    print("checking that main fails on a D slew off the grid before any simulation")
    assert_failed(*run_main(capsys, "--data-slew", "1.4"), "is not on the grid")


def test_main_fails_on_pattern_without_corner(signoff, capsys):
    print("checking that main fails on a --lib pattern without {corner}")
    code = bench.main(["--cell", CELL, "--lib", str(CASES / "flop.lib")])
    captured = capsys.readouterr()
    print(captured.err.strip())
    assert_failed(code, captured, "holds no {corner}")
