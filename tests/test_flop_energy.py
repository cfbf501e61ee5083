"""Flip-flop energy testbench tests."""

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "flop_energy"
CELL = "obm_lv__tgff_1"
SLEW = 0.0531329
LOAD = 0.00356533

# Import the testbench, which lives outside the package
SPEC = importlib.util.spec_from_file_location("flop_energy", ROOT / "benches" / "flop_energy.py")
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)


def figures(path, slew=SLEW, load=LOAD, exact=True):
    library = bench.read_library(path)
    return bench.liberty_figures(library, path, CELL, slew, load, exact)


# Verdict

@pytest.mark.parametrize("simulated, inside, past", [
    (20.0, 22.99, 23.01),
    (20.0, 17.01, 16.99),
    (-20.0, -22.99, -23.01),
], ids=["15 % above", "15 % below", "15 % above, negative"])
def test_verdict_at_relative_bound(simulated, inside, past):
    print(f"checking {inside} and {past} fJ against {simulated} fJ, where 15 % is the larger bound")
    assert bench.verdict(simulated, inside)[0]
    assert not bench.verdict(simulated, past)[0]


@pytest.mark.parametrize("inside, past", [(4.99, 5.01), (3.01, 2.99)], ids=["1 fJ above", "1 fJ below"])
def test_verdict_at_absolute_bound(inside, past):
    print(f"checking {inside} and {past} fJ against 4 fJ, where 1 fJ is the larger bound")
    assert bench.verdict(4.0, inside)[0]
    assert not bench.verdict(4.0, past)[0]


@pytest.mark.parametrize("inside, past", [(1.79, 1.81), (0.56, 0.55)], ids=["ratio above", "ratio below"])
def test_verdict_at_factor_limit(inside, past):
    print(f"checking {inside} and {past} fJ against 1 fJ, within the 1 fJ floor but near a factor of 1.8")
    assert bench.verdict(1.0, inside)[0]
    passed, reason = bench.verdict(1.0, past)
    assert not passed and "factor" in reason


@pytest.mark.parametrize("simulated, liberty", [(20.0, 40.0), (20.0, 10.0), (0.5, 1.0), (1.0, 0.5)])
def test_verdict_fails_factor_of_two(simulated, liberty):
    print(f"checking that {liberty} fJ against {simulated} fJ fails as a factor of 2")
    assert not bench.verdict(simulated, liberty)[0]


@pytest.mark.parametrize("simulated, liberty", [(0.3, -0.3), (-0.3, 0.3), (20.0, -20.0)])
def test_verdict_fails_opposite_sign(simulated, liberty):
    print(f"checking that {liberty} fJ against {simulated} fJ fails on its sign, even within 1 fJ")
    passed, reason = bench.verdict(simulated, liberty)
    assert not passed and "sign" in reason


def test_verdict_fails_zero_simulation():
    print("checking that a simulated zero fails")
    assert not bench.verdict(0.0, 0.5)[0]


@pytest.mark.parametrize("rise, fall", [(10.0, 20.0), (20.0, 10.0)], ids=["rise smaller", "rise larger"])
def test_judge_fails_swapped_rise_and_fall(rise, fall):
    print(f"checking that a Liberty with D rise {fall} and fall {rise} fails against {rise} and {fall}")
    simulated = {"D rise": rise, "D fall": fall}
    verdicts = bench.judge(simulated, {"D rise": fall, "D fall": rise})
    assert verdicts["D rise"] == (False, "rise and fall swapped")
    assert verdicts["D fall"] == (False, "rise and fall swapped")


def test_judge_fails_swap_between_two_bounds():
    print("checking a swap of 10 and 11.6 fJ, past the rise bound of 1.5 fJ and within the fall bound")
    verdicts = bench.judge({"Q rise": 10.0, "Q fall": 11.6}, {"Q rise": 11.6, "Q fall": 10.0})
    assert verdicts["Q rise"] == (False, "rise and fall swapped")
    assert verdicts["Q fall"] == (False, "rise and fall swapped")


def test_judge_passes_close_figures_in_either_order():
    print("checking that 10 and 10.5 fJ pass straight and swapped")
    simulated = {"CLK rise": 10.0, "CLK fall": 10.5}
    assert all(passed for passed, _ in bench.judge(simulated, {"CLK rise": 10.5, "CLK fall": 10.0}).values())
    assert all(passed for passed, _ in bench.judge(simulated, {"CLK rise": 10.1, "CLK fall": 10.4}).values())


def test_judge_calls_values_below_both_no_swap():
    print("checking that Liberty values below both simulated figures fail on their own, not as a swap")
    verdicts = bench.judge({"D rise": 13.3, "D fall": 17.1}, {"D rise": -0.65, "D fall": 5.3})
    assert not verdicts["D rise"][0] and "sign" in verdicts["D rise"][1]
    assert not verdicts["D fall"][0] and "factor" in verdicts["D fall"][1]


# Energy of a window

def test_event_energy_takes_off_leakage_and_load():
    print("checking 20 fJ from the supply less 1 nW over 2 ns and 1 fF charged through 1.8 V")
    charge = -20e-15 / 1.8
    energy = bench.event_energy_fj(charge, 1.8, 1e-9, 2.0, 0.001, 0.0, 1.8)
    assert energy == pytest.approx(20 - 0.002 - 1.8 * 1.8)
    print("checking that a falling Q takes nothing off for the load")
    assert bench.event_energy_fj(charge, 1.8, 0.0, 2.0, 0.001, 1.8, 0.0) == pytest.approx(20)


def test_sequence_states_before_each_event():
    print("checking the CLK, D and Q levels before each measured edge")
    events = {event.name: event for event in bench.plan(3.0) if event.name}
    expected = {"clk_rise": (0, 0, 0), "d_rise_clk_high": (1, 0, 0), "d_fall_clk_high": (1, 1, 0),
                "clk_fall": (1, 0, 0), "d_rise": (0, 0, 0), "d_fall": (0, 1, 0), "q_rise": (0, 1, 0),
                "clk_rise_q1": (0, 1, 1), "q_fall": (0, 0, 1)}
    assert {name: event.before for name, event in events.items()} == expected
    assert events["q_rise"].after[2] == 1 and events["q_fall"].after[2] == 0

    print("checking that windows do not overlap and D settles a whole window before each Q edge")
    sequence = bench.plan(3.0)
    for first, second in zip(sequence, sequence[1:]):
        assert first.end_ns < second.start_ns
    for name in ("q_rise", "q_fall"):
        index = sequence.index(events[name])
        assert sequence[index - 1].pin == "D" or sequence[index - 2].pin == "D"
        data_edges = [event.edge_ns for event in sequence[:index] if event.pin == "D"]
        assert events[name].edge_ns - data_edges[-1] >= 3.0


# Liberty

def test_liberty_values_at_grid_point():
    print(f"reading the six figures of {CASES / 'flop.lib'} at {SLEW} ns and {LOAD} pF")
    values, interpolated = figures(CASES / "flop.lib")
    assert values == pytest.approx({"CLK rise": 21.2, "CLK fall": 27.2, "D rise": 13.2, "D fall": 17.2,
                                    "Q rise": 12.2, "Q fall": 22.2})
    assert not interpolated

    print("checking a corner of each table, and the Q fall table whose axes are in the other order")
    library = bench.read_library(CASES / "flop.lib")
    assert bench.liberty_energy(library, "flop.lib", CELL, "Q", "CLK", "rise", 0.5, 0.0005)[0] == \
        pytest.approx(13.1)
    assert bench.liberty_energy(library, "flop.lib", CELL, "Q", "CLK", "fall", 0.5, 0.0005)[0] == \
        pytest.approx(21.3)
    assert bench.liberty_energy(library, "flop.lib", CELL, "CLK", None, "rise", 0.01)[0] == pytest.approx(21.1)


def test_liberty_values_in_femtofarads():
    print("reading the same figures from a Liberty in fF, whose energy unit is fJ")
    assert figures(CASES / "femto.lib")[0] == pytest.approx(figures(CASES / "flop.lib")[0])


def test_liberty_leakage_by_state():
    print("reading the leakage of two states")
    library = bench.read_library(CASES / "flop.lib")
    assert bench.liberty_leakage(library, "flop.lib", CELL) == pytest.approx({(0, 0, 0): 0.058, (1, 1, 1): 0.051})


@pytest.mark.parametrize("slew, load, variable", [
    (0.06, LOAD, "input_transition_time"),
    (SLEW, 0.004, "total_output_net_capacitance"),
])
def test_liberty_refuses_point_off_grid(slew, load, variable):
    print(f"checking that {slew} ns and {load} pF are refused")
    with pytest.raises(bench.BenchError, match=f"{variable} .* is not on the grid"):
        figures(CASES / "flop.lib", slew, load)


def test_liberty_interpolates_only_when_asked():
    print("checking the side Liberty's value between two grid points, and outside the grid refused")
    values, interpolated = figures(CASES / "flop.lib", SLEW, (0.00356533 + 0.02) / 2, exact=False)
    assert values["Q rise"] == pytest.approx(12.25)
    assert values["Q fall"] == pytest.approx(22.7)
    assert interpolated == {"Q rise", "Q fall"}
    with pytest.raises(bench.BenchError, match="outside the grid"):
        figures(CASES / "flop.lib", SLEW, 0.05, exact=False)


def test_liberty_refuses_missing_table():
    print("checking that a Liberty with no D fall_power is refused")
    with pytest.raises(bench.BenchError, match="pin D .* 0 fall_power tables"):
        figures(CASES / "no_fall.lib")


def test_liberty_refuses_missing_cell():
    print("checking that a cell the Liberty does not hold is refused")
    library = bench.read_library(CASES / "flop.lib")
    with pytest.raises(bench.BenchError, match="0 cells named"):
        bench.liberty_figures(library, "flop.lib", "obm_hv__tgff_1", SLEW, LOAD)


def test_liberty_refuses_garbled_file():
    print("checking that a Liberty cut short is refused")
    with pytest.raises(bench.BenchError, match="not readable as Liberty"):
        bench.read_library(CASES / "garbled.lib")


def test_liberty_refuses_missing_file(tmp_path):
    print("checking that a missing Liberty is refused")
    with pytest.raises(bench.BenchError, match="no Liberty file"):
        bench.read_library(tmp_path / "absent.lib")
