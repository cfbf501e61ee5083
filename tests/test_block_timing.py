"""Block timing tests."""

import math
import tomllib
from pathlib import Path

import pytest

from obmove.block import timing
from obmove.block.instances import read_netlist
from obmove.block.timing import (TimingError, capture_periods, capture_pins, decide_limit, judge, largest_setup,
                                 parse_report, run_corner)

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "block"
REAL = CASES / "timing_hv_tt.txt"
HV_FLOW = ROOT / "block" / "obm_hv.toml"

# Name the capture pins of the hand-made outputs below
EXPECTED = ["capture_0/D", "capture_1/D"]

# Give each part of a hand-made output its default lines
ENDPOINTS = ["timing: endpoint Q[0] 15.1 4.4", "timing: endpoint Q[1] 15.2 4.3",
             "timing: endpoint bit_0/RST INF INF", "timing: endpoint capture_0/D INF INF",
             "timing: endpoint capture_1/D INF INF"]
RST = ["timing: rst_start rst_invert/A 4.0", "timing: rst_arrival bit_0/RST 4.9 0.88",
       "timing: rst_arrival bit_1/RST 4.8 0.87"]
UNCONSTRAINED = ["Warning: There are 2 unconstrained endpoints.", "  capture_0/D", "  capture_1/D"]


def electrical(slew="0.84", capacitance="0.07"):
    """Return report_check_types lines with the worst slack of max slew and of max capacitance."""
    return ["max slew", "", "Pin rst_drive/Y ^", "max slew    2.12", "slew        1.28", "----------------",
             f"Slack       {slew} ({'VIOLATED' if slew.startswith('-') else 'MET'})", "",
             "max capacitance", "", "Pin rst_drive/Y ^", "max capacitance    0.18", "capacitance        0.11",
             "-----------------------",
             f"Slack              {capacitance} ({'VIOLATED' if capacitance.startswith('-') else 'MET'})", ""]


def output(endpoints=ENDPOINTS, rst=RST, unconstrained=UNCONSTRAINED, checks=tuple(electrical()), period="20.000000"):
    """Return a hand-made output of timing.tcl in its order; a part given as None is left out."""
    lines = ["Startpoint: capture_0 (rising edge-triggered flip-flop clocked by clk)"]
    if checks is not None:
        lines += ["timing: electrical list starts", *checks, "timing: electrical list ends"]
    if period is not None:
        lines.append(f"timing: period {period}")
    lines += list(endpoints or []) + list(rst or [])
    if unconstrained is not None:
        lines += ["timing: unconstrained list starts", *unconstrained, "timing: unconstrained list ends"]
    return "\n".join(lines) + "\n"


def verdict_of(text):
    return judge(parse_report(text, "case"), EXPECTED)


def test_real_output_passes():
    print("check: the trimmed obm_hv tt output parses and passes")
    report = parse_report(REAL.read_text(), REAL.name)
    expected = capture_pins(read_netlist(ROOT / "block" / "obm_hv" / "idcap.v"), "obm_hv")
    verdict = judge(report, expected)
    print(f"  setup {verdict.worst_setup}, hold {verdict.worst_hold}, release {verdict.release_ns:.6f} ns")

    # Check the parsed figures
    assert report.period == 20.0
    assert len(report.endpoints) == 8
    assert report.endpoints["bit_0/RST"] == (math.inf, math.inf)
    assert report.electrical == {"max slew": 0.84, "max capacitance": 0.07}
    assert report.unconstrained == expected
    assert report.rst_start == {"rst_invert/A": 4.000117}

    # Check the verdict
    assert verdict.misses == []
    assert verdict.worst_setup == (15.141586, "Q[0]")
    assert verdict.worst_hold == (4.381464, "Q[15]")
    assert verdict.constrained == 4
    assert verdict.release_ns == pytest.approx(4.913096 - 4.000117, abs=1e-9)
    assert verdict.release_slew_ns == 0.887791


def test_real_output_needs_one_capture_period():
    print("check: the trimmed obm_hv tt output needs one clock period before capture")
    verdict = judge(parse_report(REAL.read_text(), REAL.name),
                    capture_pins(read_netlist(ROOT / "block" / "obm_hv" / "idcap.v"), "obm_hv"))
    setup = largest_setup(ROOT / "lib" / "hv" / "obm_hv__tt_025C_5v00.lib", "obm_hv__tgff_1")
    periods, total = capture_periods(verdict.release_ns, verdict.release_slew_ns, 5.0, setup, 20.0)
    print(f"  total {total:.3f} ns, {periods} period")
    assert periods == 1
    assert 5.0 + 0.912979 + 0.887791 / 0.6 < total < 20.0


@pytest.mark.parametrize("order", ["first", "second"])
def test_worst_setup_and_hold_picked(order):
    lines = ["timing: endpoint Q[0] 1.5 3.0", "timing: endpoint Q[1] 2.5 0.5", "timing: endpoint bit_0/RST INF INF"]
    if order == "second":
        lines.reverse()
    print(f"check: worst setup and hold with Q[0] listed {order}")
    verdict = verdict_of(output(endpoints=lines))
    assert verdict.worst_setup == (1.5, "Q[0]")
    assert verdict.worst_hold == (0.5, "Q[1]")
    assert verdict.constrained == 2


def test_one_sided_endpoint_counts_as_constrained():
    print("check: an endpoint with only a hold slack is constrained and may be the worst hold")
    verdict = verdict_of(output(endpoints=["timing: endpoint Q[0] 1.5 3.0", "timing: endpoint Q[1] INF 0.2"]))
    assert verdict.constrained == 2
    assert verdict.worst_setup == (1.5, "Q[0]")
    assert verdict.worst_hold == (0.2, "Q[1]")


def test_no_constrained_endpoint_raises():
    print("check: endpoints all unconstrained raise TimingError")
    with pytest.raises(TimingError, match="no endpoint has a constrained path"):
        verdict_of(output(endpoints=["timing: endpoint Q[0] INF INF"]))


@pytest.mark.parametrize("order", ["first", "second"])
def test_release_picks_latest_arrival_and_earliest_start(order):
    rst = ["timing: rst_start rst_invert/A 4.0", "timing: rst_start other/A 3.5",
           "timing: rst_arrival bit_0/RST 4.9 0.80", "timing: rst_arrival bit_1/RST 5.2 0.70",
           "timing: rst_arrival bit_2/RST 5.0 0.90"]
    if order == "second":
        rst.reverse()
    print(f"check: release from the earliest start to the latest arrival, lines in the {order} order")
    verdict = verdict_of(output(rst=rst))
    assert verdict.release_ns == pytest.approx(5.2 - 3.5)
    assert verdict.release_slew_ns == 0.90


# List each checked figure with the output that carries a slack of it
SLACKS = {
    "setup": lambda slack: output(endpoints=[f"timing: endpoint Q[0] {slack} 4.4", *ENDPOINTS[1:]]),
    "hold": lambda slack: output(endpoints=[f"timing: endpoint Q[0] 15.1 {slack}", *ENDPOINTS[1:]]),
    "max slew": lambda slack: output(checks=electrical(slew=slack)),
    "max capacitance": lambda slack: output(checks=electrical(capacitance=slack)),
}


@pytest.mark.parametrize("slack, passes", [("-0.001", False), ("0.000", True), ("0.001", True)])
@pytest.mark.parametrize("check", sorted(SLACKS))
def test_slack_at_zero(check, slack, passes):
    print(f"check: {check} slack {slack} {'passes' if passes else 'fails'}")
    verdict = verdict_of(SLACKS[check](slack))
    print(f"  misses: {verdict.misses}")
    assert (verdict.misses == []) == passes
    if not passes:
        assert verdict.misses == [f"{check} slack -0.001{' ns at Q[0]' if check in ('setup', 'hold') else ''} "
                                  "is negative"]


@pytest.mark.parametrize("check, part", [("max slew", "slew"), ("max capacitance", "capacitance")])
def test_rounded_violation_fails(check, part):
    # Expect report_check_types to print two decimals, so that a slack of -0.003 reads
    # "-0.00 (VIOLATED)", as a run with set_max_transition just under the RST slew prints
    print(f"check: a {check} slack printed as -0.00 (VIOLATED) fails")
    text = output(checks=electrical(**{part: "-0.00"}))
    assert "-0.00 (VIOLATED)" in text
    verdict = verdict_of(text)
    print(f"  misses: {verdict.misses}")
    assert verdict.misses


def test_extra_unconstrained_endpoint_fails():
    print("check: an unconstrained endpoint that is no capture pin fails")
    text = output(unconstrained=["Warning: There are 3 unconstrained endpoints.", "  capture_0/D", "  capture_1/D",
                                 "  bit_0/RST"])
    assert verdict_of(text).misses == [
        "unconstrained endpoint bit_0/RST is not an identity bit's capture pin"]


def test_missing_unconstrained_endpoint_fails():
    print("check: a capture pin missing from the unconstrained list fails")
    verdict = judge(parse_report(output(), "case"), [*EXPECTED, "capture_2/D"])
    assert verdict.misses == ["capture pin capture_2/D is not unconstrained, though its identity bit has no arc"]


def test_empty_unconstrained_list_fails_every_capture_pin():
    print("check: no unconstrained endpoint, where OpenSTA prints nothing, misses both capture pins")
    verdict = verdict_of(output(unconstrained=[]))
    assert len(verdict.misses) == 2


def test_single_unconstrained_endpoint_in_openstas_words():
    # Expect OpenSTA's own words for a single endpoint, "There is 1 unconstrained endpoint.",
    # which a run of check_setup on a netlist of one identity bit and one flop prints
    print("check: OpenSTA's wording of a single unconstrained endpoint is read")
    text = output(unconstrained=["Warning: There is 1 unconstrained endpoint.", "  capture_0/D"])
    report = parse_report(text, "case")
    assert report.unconstrained == ["capture_0/D"]


@pytest.mark.parametrize("count", [1, 3])
def test_count_disagreeing_with_names_raises(count):
    print(f"check: a count of {count} over two listed names raises TimingError")
    text = output(unconstrained=[f"Warning: There are {count} unconstrained endpoints.", "  capture_0/D",
                                 "  capture_1/D"])
    with pytest.raises(TimingError, match=f"counts {count} unconstrained endpoints and lists 2"):
        parse_report(text, "case")


def test_names_without_count_raise():
    print("check: names listed without OpenSTA's count line raise TimingError")
    with pytest.raises(TimingError, match="cannot read"):
        parse_report(output(unconstrained=["  capture_0/D", "  capture_1/D"]), "case")


# List each broken output with a word of its message
BROKEN = {
    "no_unconstrained_list": (output(unconstrained=None), "no list of unconstrained endpoints"),
    "no_electrical_list": (output(checks=None), "no list of unconstrained endpoints or of electrical"),
    "no_max_slew": (output(checks=electrical()[8:]), "no worst slack of max slew"),
    "no_max_capacitance": (output(checks=electrical()[:8]), "no worst slack of max capacitance"),
    "no_period": (output(period=None), "no clock period"),
    "zero_period": (output(period="0"), "no clock period"),
    "infinite_period": (output(period="INF"), "no clock period"),
    "no_endpoint": (output(endpoints=[]), "no endpoint"),
    "no_rst_lines": (output(rst=[]), "no RST arrival"),
    "no_rst_start": (output(rst=RST[1:]), "no RST arrival"),
    "no_rst_arrival": (output(rst=RST[:1]), "no RST arrival"),
    "list_without_end": (output().replace("timing: unconstrained list ends\n", ""),
                         "the unconstrained list has no end"),
    "electrical_without_end": (output().replace("timing: electrical list ends\n", ""), "a list starts inside"),
    "end_without_start": (output().replace("timing: electrical list starts\n", ""), "a list ends that did not"),
    "short_endpoint_line": (output(endpoints=["timing: endpoint Q[0] 15.1"]), "cannot read"),
    "unknown_timing_line": (output() + "timing: periods 20\n", "cannot read"),
    "word_slack": (output(endpoints=["timing: endpoint Q[0] fast 4.4"]), "'fast' is not a number"),
    "nan_slack": (output(endpoints=["timing: endpoint Q[0] 15.1 nan"]), "'nan' is not a finite number"),
    "lower_inf_slack": (output(endpoints=["timing: endpoint Q[0] inf 4.4"]), "'inf' is not a finite number"),
    "word_electrical_slack": (output(checks=electrical(slew="big")), "'big' is not a number"),
    "word_arrival": (output(rst=[RST[0], "timing: rst_arrival bit_0/RST late 0.88"]), "'late' is not a number"),
    "slack_of_no_limit": (output(checks=["Slack       0.84 (MET)", *electrical()]), "belongs to no limit"),
    "two_slacks_of_one_limit": (output(checks=electrical()[:8] + electrical()), "belongs to no limit"),
}


@pytest.mark.parametrize("name", sorted(BROKEN))
def test_broken_output_raises(name):
    text, words = BROKEN[name]
    print(f"check: {name} raises TimingError")
    with pytest.raises(TimingError) as caught:
        parse_report(text, "case")
    print(f"  message: {caught.value}")
    assert words in str(caught.value)


def test_hand_output_passes():
    print("check: the default hand-made output passes")
    verdict = verdict_of(output())
    assert verdict.misses == []
    assert verdict.worst_setup == (15.1, "Q[0]")
    assert verdict.worst_hold == (4.3, "Q[1]")


def test_capture_periods_hand_case():
    print("check: release 1.0, slew 0.6, decide 5, setup 0.4 at 20 ns give 7.4 ns and one period")
    periods, total = capture_periods(1.0, 0.6, 5.0, 0.4, 20.0)
    assert total == pytest.approx(7.4)
    assert periods == 1


@pytest.mark.parametrize("release, periods", [(13.5, 1), (13.501, 2), (33.5, 2), (33.501, 3)])
def test_capture_periods_at_whole_period(release, periods):
    print(f"check: release {release} ns adds to {release + 6.5:.3f} ns and needs {periods} periods of 20 ns")
    assert capture_periods(release, 0.6, 5.0, 0.5, 20.0) == (periods, pytest.approx(release + 6.5))


@pytest.mark.parametrize("value", [-0.001, math.inf, math.nan])
@pytest.mark.parametrize("place", range(5))
def test_capture_periods_refuses_bad_input(place, value):
    figures = [1.0, 0.6, 5.0, 0.4, 20.0]
    figures[place] = value
    print(f"check: capture_periods refuses {figures}")
    with pytest.raises(TimingError, match="cannot bound the capture protocol"):
        capture_periods(*figures)


def test_capture_periods_refuses_zero_period():
    print("check: a period of 0 is refused, while a zero figure elsewhere is not")
    with pytest.raises(TimingError, match="period"):
        capture_periods(1.0, 0.6, 5.0, 0.4, 0.0)
    assert capture_periods(0.0, 0.0, 5.0, 0.0, 20.0) == (1, 5.0)


def test_capture_pins_take_only_identity_bit_flops():
    print("check: capture_pins takes only obm_hv flops whose D an identity bit drives")
    netlist = read_netlist(CASES / "capture.v")
    assert capture_pins(netlist, "obm_hv") == ["capture_0/D", "capture_3/D"]
    assert capture_pins(netlist, "obm_lv") == []


@pytest.mark.parametrize("name", ["obm_lv", "obm_hv"])
def test_capture_pins_of_committed_idcap(name):
    print(f"check: the committed {name} idcap has sixteen capture pins")
    pins = capture_pins(read_netlist(ROOT / "block" / name / "idcap.v"), name)
    assert pins == sorted(f"capture_{index}/D" for index in range(16))


@pytest.mark.parametrize("name, limit", [("obm_lv", 2.0), ("obm_hv", 5.0)])
def test_decide_limit_of_signoff(name, limit):
    print(f"check: signoff/{name}.toml bounds the decision at {limit} ns")
    config = tomllib.loads((ROOT / "signoff" / f"{name}.toml").read_text())
    assert decide_limit(config) == limit


@pytest.mark.parametrize("order", ["first", "second"])
def test_decide_limit_ignores_other_specs(order):
    specs = [{"name": "pufbit_decide", "max": 5}, {"name": "pufbit_decide_samples", "max": 7.0}]
    if order == "second":
        specs.reverse()
    print(f"check: decide_limit reads pufbit_decide listed {order}")
    assert decide_limit({"spec": specs}) == 5.0


@pytest.mark.parametrize("specs", [
    [],
    [{"name": "pufbit_decide_samples", "max": 5.0}],
    [{"name": "pufbit_decide", "max": 5.0}, {"name": "pufbit_decide", "max": 5.0}],
    [{"name": "pufbit_decide", "min": 1.0}],
    [{"name": "pufbit_decide", "max": "5.0"}],
], ids=["no_spec", "other_spec", "doubled", "no_max", "text_max"])
def test_decide_limit_refuses(specs):
    print(f"check: decide_limit refuses {specs}")
    with pytest.raises(TimingError, match="one \\[\\[spec\\]\\] pufbit_decide with a max"):
        decide_limit({"spec": specs})


def test_largest_setup_of_ss_library():
    print("check: the largest setup of obm_hv__tgff_1 D at ss_100C_4v50")
    # Read from lib/hv/obm_hv__ss_100C_4v50.lib: the setup_rising fall_constraint of pin D
    # holds 0.6492697042 in its third row, first column, above every rise_constraint value
    assert largest_setup(ROOT / "lib" / "hv" / "obm_hv__ss_100C_4v50.lib", "obm_hv__tgff_1") == 0.6492697042


@pytest.mark.parametrize("name, largest", [("setup_rise_larger.lib", 0.45), ("setup_fall_larger.lib", 0.40)])
def test_largest_setup_over_both_tables(name, largest):
    print(f"check: {name} gives {largest}, below its hold values")
    assert largest_setup(CASES / name, "obm_hv__tgff_1") == largest


def test_largest_setup_of_missing_cell_fails():
    print("check: a cell missing from the Liberty fails")
    with pytest.raises(TimingError, match="no cell obm_hv__absent"):
        largest_setup(ROOT / "lib" / "hv" / "obm_hv__ss_100C_4v50.lib", "obm_hv__absent")


def test_largest_setup_of_missing_library_fails(tmp_path):
    print("check: a missing Liberty file fails")
    with pytest.raises(TimingError, match="no such Liberty file"):
        largest_setup(tmp_path / "absent.lib", "obm_hv__tgff_1")


def test_largest_setup_without_setup_table_fails():
    print("check: a flop pin without a setup table fails")
    with pytest.raises(TimingError, match="no pin D"):
        largest_setup(ROOT / "lib" / "hv" / "obm_hv__ss_100C_4v50.lib", "obm_hv__inv_1")


def test_run_corner_without_database_fails(tmp_path):
    print("check: a corner run without the routed database fails before OpenROAD starts")
    corner = {"name": "tt_025C_5v00", "lib": [str(ROOT / "lib" / "hv" / "obm_hv__tt_025C_5v00.lib")]}
    with pytest.raises(TimingError, match="no file .*idcap.odb"):
        run_corner(corner, tmp_path, ROOT / "block" / "idcap.sdc", tmp_path)


def write_config(tmp_path, text):
    path = tmp_path / "signoff.toml"
    path.write_text(text)
    return path


@pytest.mark.parametrize("text, words", [
    ('kind = "cells"\n', "names no corner"),
    ('[[corner]]\nname = "tt"\nlib = ["lib/hv/obm_hv__tt_025C_5v00.lib"]\n', "pufbit_decide with a max"),
    ("[[corner]\n", "timing: FAILED"),
], ids=["no_corner", "no_decide_spec", "garbled"])
def test_main_fails_on_bad_config(tmp_path, monkeypatch, capsys, text, words):
    print(f"check: main fails on a bad configuration, saying {words!r}")
    monkeypatch.chdir(ROOT)
    with pytest.raises(SystemExit) as caught:
        timing.main([str(HV_FLOW), "--config", str(write_config(tmp_path, text)), "--block-dir", str(tmp_path)])
    assert caught.value.code == 1
    error = capsys.readouterr().err
    print(f"  {error.strip()}")
    assert "timing: FAILED" in error and words in error
    assert not (tmp_path / "timing.txt").exists()
