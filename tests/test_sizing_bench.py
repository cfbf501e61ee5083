"""Sizing bench tests."""

import os
import shutil
from pathlib import Path

import numpy as np
import pytest

from obmove.char.common import Corner
from obmove.sizing import bench as benches
from obmove.sizing.paths import (check_variables, match_devices, path_chain, read_bench, read_devices,
                                 twin_lines)
from obmove.sizing.run import REPEAT_LIMIT_PS, TWIN_CORRELATION, repeat_check, sessions, twin_correlations
from obmove.sizing.sweep import SizingError

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "sizing" / "tgff_1.bench.toml"
SCHEMATIC = ROOT / "cells" / "hv" / "obm_hv__tgff_1.spice"
CASES = ROOT / "tests" / "cases" / "sizing"
TT = Corner("tt_025C_5v00", "tt", 5.0, 25)

needs_ngspice = pytest.mark.skipif(shutil.which("ngspice") is None or not os.environ.get("PDK_ROOT"),
                                   reason="ngspice or PDK_ROOT missing")


def schematic_devices():
    return read_devices(SCHEMATIC.read_text(), "obm_hv__tgff_1")


def test_variables_cover_every_device():
    print("check: the 17 variables and the transmission gate's NMOS hold each of the 24 devices once")
    bench = read_bench(BENCH)
    matched = match_devices(schematic_devices(), schematic_devices())
    check_variables(bench, matched)
    assert len(bench.variables) == 17 and len(matched) == 24


def test_device_in_no_variable_fails():
    print("check: a device that no variable holds stops the run")
    bench = read_bench(BENCH)
    bench.left_out = {}
    matched = match_devices(schematic_devices(), schematic_devices())
    with pytest.raises(SizingError, match="devices in no variable mn4"):
        check_variables(bench, matched)


def test_device_held_twice_fails():
    print("check: a device in two variables stops the run")
    bench = read_bench(BENCH)
    bench.variables["mn2"] = ["mn2", "mn5"]
    matched = match_devices(schematic_devices(), schematic_devices())
    with pytest.raises(SizingError, match="devices held twice mn5"):
        check_variables(bench, matched)


def test_extracted_device_missing_fails():
    print("check: a schematic device with no extracted match stops the run")
    devices = schematic_devices()
    with pytest.raises(SizingError, match="0 extracted devices .* of mn1a"):
        match_devices(devices, [device for device in devices if device.name != "Xmn1a"])


def test_extracted_width_differs_fails():
    print("check: a matched device of another width stops the run")
    devices = schematic_devices()
    wider = [device.__class__(**{**device.__dict__, "width": 0.84}) if device.name == "Xmn7" else device
             for device in devices]
    with pytest.raises(SizingError, match="mn7 is 0.65 by 0.5 um in the schematic and 0.84"):
        match_devices(devices, wider)


def test_stack_order_from_the_rail():
    print("check: a stack runs from its rail, in either order of the list")
    matched = match_devices(schematic_devices(), schematic_devices())
    for names in (["mn1a", "mn1b"], ["mn1b", "mn1a"]):
        chain = path_chain([matched[name] for name in names], "mn1")
        assert [device.name for device in chain] == ["Xmn1a", "Xmn1b"]
    for names in (["mp1a", "mp1b"], ["mp1b", "mp1a"]):
        chain = path_chain([matched[name] for name in names], "mp1")
        assert [device.name for device in chain] == ["Xmp1a", "Xmp1b"]


def test_twin_of_a_pmos_stack():
    print("check: a PMOS twin runs from the supply source through both devices to ground, gates at ground")
    matched = match_devices(schematic_devices(), schematic_devices())
    lines, source = twin_lines("mp1", path_chain([matched["mp1a"], matched["mp1b"]], "mp1"), 5.0)
    assert source == "vtw_mp1"
    assert lines[0] == "vtw_mp1 tw_mp1_top 0 5"
    assert lines[1].split()[:5] == ["xtw_mp1_0", "tw_mp1_1", "0", "tw_mp1_top", "vdd"]
    assert lines[2].split()[:5] == ["xtw_mp1_1", "0", "0", "tw_mp1_1", "vdd"]


def test_mixed_stack_fails():
    print("check: a path of NMOS and PMOS stops the run")
    matched = match_devices(schematic_devices(), schematic_devices())
    with pytest.raises(SizingError, match="mixes NMOS and PMOS"):
        path_chain([matched["mn1a"], matched["mp1a"]], "mixed")


@pytest.mark.parametrize("case, message", [
    ("missing_key.toml", "missing keys load_pf"),
    ("unknown_key.toml", "unknown keys loads_pf"),
    ("garbled.toml", "cannot read"),
    ("zero_dies.toml", "dies must be a whole number"),
])
def test_bad_bench_fails(case, message):
    print(f"check: bench {case} stops with '{message}'")
    with pytest.raises(SizingError, match=message):
        read_bench(CASES / case)


def test_sessions_split_the_dies():
    print("check: 300 dies make seven sessions of 40 and one of 20, one seed each")
    plan = sessions(300, 40, 11)
    assert plan[0] == (11, 40) and plan[-1] == (18, 20) and len(plan) == 8
    assert sum(count for _, count in plan) == 300
    with pytest.raises(SizingError):
        sessions(0, 40, 11)


def correlated(correlation):
    """Return a delvto sequence and a current sequence that correlate exactly at the given value."""
    shift = [-1.0, 0.0, 1.0, 0.0]
    other = [0.0, 1.0, 0.0, -1.0]
    along, across = correlation, (1 - correlation * correlation) ** 0.5
    return shift, [100.0 + along * a + across * b for a, b in zip(shift, other)]


@pytest.mark.parametrize("kind, correlation, good", [
    ("nfet", -(TWIN_CORRELATION + 0.005), True), ("nfet", -(TWIN_CORRELATION - 0.005), False),
    ("pfet", TWIN_CORRELATION + 0.005, True), ("pfet", TWIN_CORRELATION - 0.005, False),
    ("nfet", TWIN_CORRELATION + 0.005, False), ("pfet", -(TWIN_CORRELATION + 0.005), False)])
def test_twin_correlation_limit_and_sign(kind, correlation, good):
    print(f"check: a {kind} twin at correlation {correlation:+.2f} is {'good' if good else 'refused'}")
    shift, current = correlated(correlation)
    found = twin_correlations({"path": kind}, {"path": current}, {"path": shift})
    assert found["path"][0] == pytest.approx(abs(correlation) if good else found["path"][0])
    assert abs(found["path"][0]) == pytest.approx(abs(correlation))
    assert found["path"][1] is good


def test_twin_correlation_of_a_stack():
    # Take a current that follows the first device's delvto with weight 2 and the second's with weight 1
    print("check: a stack's current follows both delvto values, each with the NMOS sign")
    shifts = [[0.0, 1.0], [1.0, 0.0], [1.0, 1.0], [0.0, 0.0], [2.0, 1.0]]
    current = [100.0 - 2 * first - second for first, second in shifts]
    found = twin_correlations({"stack": "nfet"}, {"stack": current}, {"stack": shifts})
    assert found["stack"] == (pytest.approx(1.0), True)

    # Turn the second device's weight round, which no NMOS does
    current = [100.0 - 2 * first + second for first, second in shifts]
    found = twin_correlations({"stack": "nfet"}, {"stack": current}, {"stack": shifts})
    assert found["stack"][0] == pytest.approx(-1.0) and found["stack"][1] is False


@pytest.mark.parametrize("currents, shifts, message", [
    ({}, {"path": [1.0, 2.0, 3.0]}, "no currents"),
    ({"path": [1.0, 2.0, 3.0, 4.0]}, {"path": [1.0, 2.0]}, "4 currents against 2"),
    ({"path": [1.0, 1.0, 1.0]}, {"path": [1.0, 2.0, 3.0]}, "no spread"),
    ({"path": [1.0, 2.0, 3.0, 4.0]}, {"path": [[1.0, 1.0], [2.0, 1.0], [3.0, 1.0], [4.0, 1.0]]}, "no spread"),
])
def test_twin_correlation_bad_input_fails(currents, shifts, message):
    print(f"check: twin correlation input with '{message}' stops")
    with pytest.raises(SizingError, match=message):
        twin_correlations({"path": "nfet"}, currents, shifts)


def copies_figures(tmp_path, corner, seed, name):
    """Return the delvto, currents and two test delays of two copies drawn with a seed."""
    bench = read_bench(BENCH)
    with benches.FlopBench(bench, SCHEMATIC, corner, 2, tmp_path / name, name, seed=seed, twins=True,
                           log=print) as flop:
        delvtos = flop.delvtos()
        currents = flop.currents(delvtos)
        by_device = [flop.device_delvtos(copy) for copy in range(2)]
        cycles = [[None, None], [("fall", 220), ("fall", 220)], [("rise", 80), ("rise", 80)]]
        delays, _ = flop.schedule(cycles, 0.7, benches.FINE_STEP_PS, start_high=True)
    return delvtos, currents, by_device, delays


def plain_delvtos(tmp_path, corner, name):
    bench = read_bench(BENCH)
    with benches.FlopBench(bench, SCHEMATIC, corner, 1, tmp_path / name, name, log=print) as flop:
        return flop.device_delvtos(0)


@needs_ngspice
def test_copies_draw_their_own_mismatch_and_a_seed_repeats(tmp_path):
    print("check: two copies draw different delvto, a rerun of seed 11 repeats every figure, seed 12 differs")
    tt_mm = Corner("tt_025C_5v00", "tt_mm", 5.0, 25)
    first, first_currents, first_devices, first_delays = copies_figures(tmp_path, tt_mm, 11, "first")
    again, again_currents, again_devices, again_delays = copies_figures(tmp_path, tt_mm, 11, "again")
    other, _, other_devices, _ = copies_figures(tmp_path, tt_mm, 12, "other")

    # Compare the copies device by device
    pairs = [(first[0][variable][index], first[1][variable][index])
             for variable in first[0] for index in first[0][variable]]
    assert len(pairs) == 23
    assert all(a != b for a, b in pairs)

    # Compare the runs, delays included
    assert first == again and first_currents == again_currents and first_delays == again_delays
    assert all(isinstance(delay, float) for delay in first_delays[1] + first_delays[2])
    print(f"check: mn1 on-current of copy 0 is {first_currents[0]['mn1'] * 1e6:.3f} uA and its rise test "
          f"{first_delays[2][0]:.3f} ps in both runs")

    # Check that seed 12 draws apart from seed 11
    drawn = [value for copy in first_devices for value in copy.values()]
    redrawn = [value for copy in other_devices for value in copy.values()]
    correlation = float(np.corrcoef(drawn, redrawn)[0, 1])
    limit = 3 / len(drawn) ** 0.5
    print(f"check: seeds 11 and 12 correlate at {correlation:+.3f} over {len(drawn)} devices, limit {limit:.3f}")
    assert abs(correlation) < limit


@needs_ngspice
def test_a_seed_draws_the_same_mismatch_at_tt_and_ss(tmp_path):
    print("check: seed 11 draws the same delvto at tt_mm and ss_mm, less each corner's own shift")
    tt_mm = Corner("tt_025C_5v00", "tt_mm", 5.0, 25)
    ss_mm = Corner("ss_100C_4v50", "ss_mm", 4.5, 100)
    _, _, typical, _ = copies_figures(tmp_path, tt_mm, 11, "typical")
    _, _, slow, _ = copies_figures(tmp_path, ss_mm, 11, "slow")
    typical_shift = plain_delvtos(tmp_path, TT, "typical_plain")
    slow_shift = plain_delvtos(tmp_path, Corner("ss_100C_4v50", "ss", 4.5, 100), "slow_plain")
    for copy in range(2):
        for name, value in typical[copy].items():
            assert value - typical_shift[name] == pytest.approx(slow[copy][name] - slow_shift[name], abs=1e-6)
    print(f"check: ss shifts delvto of {next(iter(slow_shift))} by {next(iter(slow_shift.values())) * 1000:.1f} mV")


def test_bench_with_a_device_in_no_variable_stops_before_ngspice(tmp_path):
    print("check: a Monte Carlo bench whose variables leave out a device stops before any session starts")
    bench = read_bench(BENCH)
    bench.left_out = {}
    with pytest.raises(SizingError, match="devices in no variable mn4"):
        benches.FlopBench(bench, SCHEMATIC, TT, 2, tmp_path / "runs", "left_out", twins=True)
    assert not (tmp_path / "runs").exists()


@pytest.mark.parametrize("first, second, verdict", [
    (700.0, 700.0 + REPEAT_LIMIT_PS - 0.001, "pass"), (700.0, 700.0 + REPEAT_LIMIT_PS + 0.001, "FAIL"),
    (700.0 + REPEAT_LIMIT_PS - 0.001, 700.0, "pass"), (700.0 + REPEAT_LIMIT_PS + 0.001, 700.0, "FAIL")])
def test_repeat_limit_in_both_orders(first, second, verdict):
    print(f"check: a die measured at {first:.3f} and {second:.3f} ps is a {verdict}")
    lines, held = repeat_check([("die 0 rise measured twice", first, second)], "case")
    assert held is (verdict == "pass")
    assert lines[0].endswith(verdict)


def test_repeat_check_without_a_repeat_or_with_a_missing_delay_fails():
    print("check: no die measured twice, or a repeat without a delay, stops the run")
    with pytest.raises(SizingError, match="no die was measured twice"):
        repeat_check([("nominal die rise, in the Monte Carlo session and alone", 700.0, 700.0)], "case")
    for value in (None, float("nan"), "unknown"):
        with pytest.raises(SizingError, match="not two delays"):
            repeat_check([("die 0 rise measured twice", 700.0, value)], "case")
