"""Reset-release bench tests."""

import os
import re
from pathlib import Path

import pytest

from obmove import release as bench
from obmove.puf import read_signoff_environment

ROOT = Path(__file__).resolve().parent.parent
# Run on the committed schematic, since the extracted netlist exists only after extraction
SCHEMATIC_LV = ROOT / "cells" / "lv" / "obm_lv__pufbit_1.spice"
CELL = "obm_lv__pufbit_1"
VDD = 1.8

# Load the PDK's continuous models as the tt header of signoff does, since the
# binned models of sky130.lib.spice take several times as long to load
HEADER_PARAMETERS = (("MC_MM_SWITCH", 0), ("MC_PR_SWITCH", 0), ("corner_factor", 1), ("process_mc_factor", 1),
                     ("mismatch_factor", 1))
HEADER_MODELS = ("parameters_fet_tt", "parameters_res_nom", "parameters_cap_nom", "models_global", "models_fet",
                 "models_bjt", "models_diodes", "models_resistors", "models_capacitors")

# Give a cell that ngspice never loads, for the checks that stop before it starts
STUB_NETLIST = f""".subckt {CELL} RST VGND VNB VPB VPWR Q
X0 a b VGND VNB stub
X1 b a VGND VNB stub
R0 Q VGND 1k
.ends
"""


def environment(tmp_path, netlist_text=STUB_NETLIST):
    """Return a full set of signoff variables with files under tmp_path."""
    header = tmp_path / "header.spice"
    header.write_text("* header\n.param vdd=1.8\n")
    netlist = tmp_path / "cell.spice"
    netlist.write_text(netlist_text)
    return {"SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist), "SIGNOFF_DIR": str(tmp_path / "run"),
            "SIGNOFF_VDD": str(VDD), "SIGNOFF_CORNER": "tt_025C_1v80", "SIGNOFF_PROCESS": "tt",
            "SIGNOFF_TEMP": "25", "SIGNOFF_SEED": "1"}


def arguments(window_ns=20):
    return ["--cell", CELL, "--ramp-ns", "0.1", "--load-ff", "2", "--window-ns", str(window_ns)]


def set_environment(monkeypatch, values):
    for name in bench.VARIABLES:
        monkeypatch.delenv(name, raising=False)
    for name, value in values.items():
        monkeypatch.setenv(name, value)


def samples(points):
    """Return rows of time in ns, a, b and Q from (ns, a, b, q) points."""
    return [tuple(float(value) for value in point) for point in points]


# Check the schedule and the deck

def test_schedule_orders_each_release():
    print("check: each release forces, opens, rises, falls and ends in order, the second after the first")
    first, second = bench.schedule(0.3, 20)
    for release in (first, second):
        assert release.start <= release.close < release.open < release.rise < release.fall < release.middle
        assert release.middle - release.fall == pytest.approx(0.15)
        assert release.end - release.middle == pytest.approx(20)
        assert release.rise - (release.open + bench.EDGE_NS) == pytest.approx(bench.HOLD_NS)
        assert release.fall - release.rise == pytest.approx(0.3 + bench.PRECHARGE_NS)
    assert (first.a_high, second.a_high) == (False, True)
    assert first.close == 0
    assert second.start == first.end
    print(f"  transient of {second.end:g} ns")


@pytest.mark.parametrize("ramp, window", [(0, 20), (0.1, 0), (-0.1, 20), (0.1, -1), (float("nan"), 20),
                                          (0.1, float("inf"))])
def test_schedule_refuses_non_positive_times(ramp, window):
    print(f"check: ramp {ramp} ns and window {window} ns stop")
    with pytest.raises(bench.ReleaseError, match="must be positive"):
        bench.schedule(ramp, window)


def pwl_points(deck, source):
    """Return the (ns, volts) points of a pwl source of the deck."""
    line = next(line for line in deck.splitlines() if line.startswith(f"{source} "))
    numbers = re.findall(r"([-+0-9.e]+)n ([-+0-9.e]+)", line)
    return [(float(time_ns), float(volts)) for time_ns, volts in numbers]


def test_deck_forces_both_stores_and_releases_twice(tmp_path):
    print("check: the deck includes both files, shunts every node and forces a and b the right way")
    releases = bench.schedule(0.3, 20)
    deck = bench.deck_text(tmp_path / "header.spice", tmp_path / "cell.spice", CELL, 5.0, 0.3, 2.0, releases)
    lines = deck.splitlines()
    assert f".include {(tmp_path / 'header.spice').resolve()}" in lines
    assert f".include {(tmp_path / 'cell.spice').resolve()}" in lines
    assert ".option rshunt=1e12" in lines
    assert f"xdut rst 0 0 vpwr vpwr q {CELL}" in lines
    assert "cload q 0 2f" in lines
    assert "sforce_a xdut.a force_a control 0 forcing" in lines
    assert "sforce_b xdut.b force_b control 0 forcing" in lines
    assert bench.SWITCH_MODEL in lines
    assert lines[-1] == ".end"

    # Check that every pwl runs forward in time
    sources = {name: pwl_points(deck, name) for name in ("vrst", "vcontrol", "vforce_a", "vforce_b")}
    for name, points in sources.items():
        times = [time_ns for time_ns, _ in points]
        assert times == sorted(times) and len(set(times)) == len(times), name

    # Check the levels: a low and b high for the first store, the other way for the second
    first, second = releases
    assert sources["vforce_a"][0] == (0.0, 0.0) and sources["vforce_b"][0] == (0.0, 5.0)
    assert sources["vforce_a"][-1] == (pytest.approx(second.start + bench.EDGE_NS), 5.0)
    assert sources["vforce_b"][-1] == (pytest.approx(second.start + bench.EDGE_NS), 0.0)

    # Check that RST rises and falls at the scheduled times and is low while the switches close
    rst = sources["vrst"]
    assert rst[1:5] == [(pytest.approx(first.rise), 0.0), (pytest.approx(first.rise + 0.3), 5.0),
                        (pytest.approx(first.fall), 5.0), (pytest.approx(first.fall + 0.3), 0.0)]
    assert rst[5:] == [(pytest.approx(second.rise), 0.0), (pytest.approx(second.rise + 0.3), 5.0),
                       (pytest.approx(second.fall), 5.0), (pytest.approx(second.fall + 0.3), 0.0)]
    control = sources["vcontrol"]
    assert control[0] == (0.0, 1.0)
    assert (pytest.approx(second.close + bench.EDGE_NS), 1.0) in control
    assert control[-1] == (pytest.approx(second.open + bench.EDGE_NS), 0.0)
    assert first.end < second.close


# Check the samples file

def test_read_samples_skips_the_name_row(tmp_path):
    print("check: the name row is passed over and times turn into ns")
    path = tmp_path / "release.data"
    path.write_text(" time v(xdut.a) v(xdut.b) v(q)\n 0 0 1.8 1.8\n 1e-9 0.1 1.7 1.75\n")
    assert bench.read_samples(path) == [(0.0, 0.0, 1.8, 1.8), (pytest.approx(1.0), 0.1, 1.7, 1.75)]


@pytest.mark.parametrize("text, words", [
    ("", "holds no samples"),
    (" time v(xdut.a) v(xdut.b) v(q)\n", "holds no samples"),
    ("0 0 1.8 1.8\n1e-9 0.1 oops 1.8\n", "cannot read"),
    ("0 0 1.8\n", "expected 4 finite numbers"),
    ("0 0 1.8 1.8 0\n", "expected 4 finite numbers"),
    ("0 nan 1.8 1.8\n", "expected 4 finite numbers"),
], ids=["empty", "names_only", "garbled", "short_row", "long_row", "not_finite"])
def test_read_samples_refuses_bad_files(tmp_path, text, words):
    print(f"check: a samples file that is {words} stops")
    path = tmp_path / "release.data"
    path.write_text(text)
    with pytest.raises(bench.ReleaseError, match=words):
        bench.read_samples(path)


def test_read_samples_refuses_a_missing_file(tmp_path):
    print("check: a missing samples file stops")
    with pytest.raises(bench.ReleaseError, match="cannot read the samples"):
        bench.read_samples(tmp_path / "absent.data")


def test_value_at_interpolates_and_refuses_outside():
    print("check: values are interpolated, and a time outside the samples stops")
    rows = samples([(0, 0, 1.8, 0), (2, 1.0, 0.8, 1.8)])
    assert bench.value_at(rows, 1, 0.5) == pytest.approx(0.25)
    assert bench.value_at(rows, 3, 2) == pytest.approx(1.8)
    with pytest.raises(bench.ReleaseError, match="outside the samples"):
        bench.value_at(rows, 1, 2.001)


@pytest.mark.parametrize("offset, inside", [(0.5, True), (2.0, False)])
def test_value_at_allows_rounded_times(offset, inside):
    print(f"check: a time {offset} tolerances past the last sample is {'clamped' if inside else 'refused'}")
    rows = samples([(0, 0, 1.8, 0), (2, 1.0, 0.8, 1.8)])
    time_ns = 2 + offset * bench.TIME_TOLERANCE_NS
    if inside:
        assert bench.value_at(rows, 1, time_ns) == pytest.approx(1.0)
    else:
        with pytest.raises(bench.ReleaseError, match="outside the samples"):
            bench.value_at(rows, 1, time_ns)


# Check the limits of a decision

@pytest.mark.parametrize("a, b, q, decided", [
    (0.0, 0.9 * VDD * 1.001, VDD, True),
    (0.0, 0.9 * VDD * 0.999, VDD, False),
    (0.9 * VDD * 1.001, 0.0, 0.0, True),
    (0.9 * VDD * 0.999, 0.0, 0.0, False),
    (0.0, VDD, 0.9 * VDD * 1.001, True),
    (0.0, VDD, 0.9 * VDD * 0.999, False),
    (VDD, 0.0, 0.1 * VDD * 0.999, True),
    (VDD, 0.0, 0.1 * VDD * 1.001, False),
], ids=["split_past_b", "split_short_b", "split_past_a", "split_short_a",
        "q_high_past", "q_high_short", "q_low_past", "q_low_short"])
def test_decision_limits(a, b, q, decided):
    print(f"check: a {a:.4f} V, b {b:.4f} V, Q {q:.4f} V is {'decided' if decided else 'not decided'}")
    assert bench.is_decided(a, b, q, VDD) is decided


def decision_rows(release, decided_at):
    """Return samples around a window with the latch deciding at one time, or never where that is None."""
    rows = []
    for index in range(-2, 11):
        time_ns = release.end if index == 10 else release.middle + index * (release.end - release.middle) / 10
        if decided_at is not None and time_ns >= decided_at - 1e-9:
            rows.append((time_ns, 0.0, VDD, VDD))
        else:
            rows.append((time_ns, VDD, VDD, 0.0))
    rows.append((release.end + 1, 0.0, VDD, VDD))
    return rows


def test_decided_at_the_last_sample_against_never():
    print("check: a decision at the window's last sample counts, and one just after it does not")
    release = bench.schedule(0.1, 5)[0]
    assert bench.decide_time(decision_rows(release, release.end), release, VDD) == pytest.approx(5)
    assert bench.decide_time(decision_rows(release, None), release, VDD) is None
    assert bench.decide_time(decision_rows(release, release.middle + 2.5), release, VDD) == pytest.approx(2.5)


@pytest.mark.parametrize("offset, counted", [(0.5, True), (2.0, False)])
def test_decision_at_a_rounded_window_end(offset, counted):
    print(f"check: a decision {offset} tolerances after the window's end is {'counted' if counted else 'not counted'}")
    release = bench.schedule(0.1, 5)[0]
    rows = [(release.middle, VDD, VDD, 0.0), (release.end + offset * bench.TIME_TOLERANCE_NS, 0.0, VDD, VDD)]
    decide = bench.decide_time(rows, release, VDD)
    assert decide == (pytest.approx(5) if counted else None)


def test_decision_before_the_window_counts_from_its_start():
    print("check: a latch already decided when the window opens gives 0, and samples before it are passed over")
    release = bench.schedule(0.1, 5)[0]
    rows = decision_rows(release, release.middle - 1)
    assert bench.decide_time(rows, release, VDD) == pytest.approx(0)


def release_rows(release, held_volts, equalised_volts, q_end):
    """Return samples that give a held split, an equalised split and a Q at the end of the window."""
    return samples([
        (0, 0, VDD, VDD),
        (release.rise, VDD - held_volts, VDD, VDD),
        (release.fall, VDD - equalised_volts, VDD, 0),
        (release.middle + 1, 0, VDD, VDD),
        (release.end, 0, VDD, q_end),
        (release.end + 1, 0, VDD, q_end)])


@pytest.mark.parametrize("share", [0.8999, 0.9001])
def test_release_figures_around_held_limit(share):
    print(f"check: a held split of {share} of VDD reads back as such")
    release = bench.schedule(0.1, 5)[0]
    held, equalised, decide, bit = bench.release_figures(release_rows(release, share * VDD, 0.002, VDD), release, VDD)
    assert held == pytest.approx(share)
    assert equalised == pytest.approx(2.0)
    assert decide == pytest.approx(1.0)
    assert bit == 1


@pytest.mark.parametrize("q_end, bit", [(VDD / 2 * 1.001, 1), (VDD / 2 * 0.999, 0)])
def test_bit_around_half_vdd(q_end, bit):
    print(f"check: Q {q_end:.4f} V at the end of the window reads {bit}")
    release = bench.schedule(0.1, 5)[0]
    assert bench.release_figures(release_rows(release, VDD, 0, q_end), release, VDD)[3] == bit


# Check the figures over both releases

@pytest.mark.parametrize("order", ["stored 1 worse", "stored 0 worse"])
def test_figures_take_the_worse_release(order):
    print(f"check: held takes the smaller, equalised and decide the larger, with the {order}")
    worse, better = (0.85, 3.0, 4.0, 1), (0.95, 1.0, 2.0, 1)
    results = [worse, better] if order == "stored 1 worse" else [better, worse]
    values, notes = bench.figures(results, 20.0)
    assert values["held"] == 0.85
    assert values["equalised_mv"] == 3.0
    assert values["decide_ns"] == 4.0
    assert values["decided"] == 1
    assert notes == []


@pytest.mark.parametrize("never", [0, 1])
def test_figures_give_the_window_where_a_release_never_decides(never):
    print(f"check: release {never} never decides, so decide_ns is the window and a note says so")
    results = [(1.0, 0.0, 0.5, 1), (1.0, 0.0, 0.7, 1)]
    results[never] = (1.0, 0.0, None, 1)
    values, notes = bench.figures(results, 20.0)
    assert values["decide_ns"] == 20.0
    assert values["decided"] == 0
    assert len(notes) == 1 and f"stored {1 - never}" in notes[0]


@pytest.mark.parametrize("bit_1, bit_0, same", [(1, 1, 1), (0, 0, 1), (1, 0, 0), (0, 1, 0)])
def test_figures_compare_the_bits(bit_1, bit_0, same):
    print(f"check: bits {bit_1} and {bit_0} give same_bit {same} and bit {bit_1}")
    values, _ = bench.figures([(1.0, 0.0, 0.5, bit_1), (1.0, 0.0, 0.5, bit_0)], 20.0)
    assert (values["bit_1"], values["bit_0"], values["same_bit"], values["bit"]) == (bit_1, bit_0, same, bit_1)


def test_figure_lines_name_every_figure_once():
    print("check: every figure prints as one 'name = number' line, in the fixed order")
    values, _ = bench.figures([(1.0, 0.01, None, 1), (0.99, 0.02, 0.6, 0)], 20.0)
    lines = bench.figure_lines(values)
    assert [line.split(" = ")[0] for line in lines] == list(bench.FIGURES)
    for line in lines:
        float(line.split(" = ")[1])
    assert "decide_ns = 20" in lines and "same_bit = 0" in lines


def test_figure_lines_keep_a_held_share_just_under_the_limit():
    print("check: a held share just under 0.9 does not print as 0.9")
    values, _ = bench.figures([(0.8999999, 0.0, 0.5, 1), (1.0, 0.0, 0.5, 1)], 20.0)
    assert "held = 0.8999999" in bench.figure_lines(values)


def failed_run(monkeypatch, tmp_path, capsys):
    """Run the bench in a full environment, require exit 1 and no figure, and return standard error."""
    set_environment(monkeypatch, environment(tmp_path))
    capsys.readouterr()
    assert bench.main(arguments()) == 1
    output = capsys.readouterr()
    assert output.out == ""
    return output.err


def test_errors_keep_figure_lines_out_of_standard_error(monkeypatch, tmp_path, capsys):
    print("check: an error that quotes 'name = value' does not reach standard error as a figure line")

    def failing(*arguments):
        raise bench.SimulationError("ngspice reported 'vdd = 1.8 failed'")

    monkeypatch.setattr(bench, "simulate", failing)
    error = failed_run(monkeypatch, tmp_path, capsys)
    assert " = " not in error and "vdd=1.8 failed" in error


# Check the command's failures

@pytest.mark.parametrize("missing", bench.VARIABLES)
def test_missing_variable_fails(monkeypatch, tmp_path, capsys, missing):
    print(f"check: a run without {missing} fails with one line")
    values = environment(tmp_path)
    del values[missing]
    set_environment(monkeypatch, values)
    capsys.readouterr()
    assert bench.main(arguments()) == 1
    output = capsys.readouterr()
    assert output.out == ""
    assert output.err.count("\n") == 1 and f"{missing} is not set" in output.err


@pytest.mark.parametrize("case, words", [
    ("missing_netlist", "SIGNOFF_NETLIST names"),
    ("missing_header", "SIGNOFF_HEADER names"),
    ("other_cell", f"no complete subcircuit {CELL}"),
    ("no_latch_nodes", "has no device on net a"),
    ("garbled_vdd", "SIGNOFF_VDD is not a number"),
    ("zero_vdd", "SIGNOFF_VDD must be positive"),
])
def test_bad_input_fails(monkeypatch, tmp_path, capsys, case, words):
    print(f"check: {case} fails before ngspice starts")
    netlist = STUB_NETLIST.replace(CELL, "obm_lv__inv_1") if case == "other_cell" else STUB_NETLIST
    values = environment(tmp_path, netlist)
    if case == "missing_netlist":
        Path(values["SIGNOFF_NETLIST"]).unlink()
    if case == "no_latch_nodes":
        Path(values["SIGNOFF_NETLIST"]).write_text(STUB_NETLIST.replace(" a ", " n1 "))
    if case == "missing_header":
        Path(values["SIGNOFF_HEADER"]).unlink()
    if case == "garbled_vdd":
        values["SIGNOFF_VDD"] = "1.8V"
    if case == "zero_vdd":
        values["SIGNOFF_VDD"] = "0"
    set_environment(monkeypatch, values)
    capsys.readouterr()
    assert bench.main(arguments()) == 1
    output = capsys.readouterr()
    assert output.out == ""
    assert words in output.err


class ShortSession:
    """Stands in for the ngspice session, writing fewer samples than the transient had."""

    def __init__(self, deck, run_dir, name):
        self.run_dir = Path(run_dir)
        self.run_dir.mkdir(parents=True, exist_ok=True)

    def measure(self, commands, names):
        assert any(command.startswith("wrdata ") for command in commands)
        (self.run_dir / bench.DATA_FILE).write_text(" time v(xdut.a) v(xdut.b) v(q)\n 0 0 1.8 1.8\n 1e-9 0 1.8 1.8\n")
        return {"points": 3.0}

    def __enter__(self):
        return self

    def __exit__(self, *exception):
        pass


def test_short_samples_file_fails(monkeypatch, tmp_path, capsys):
    print("check: a samples file with fewer rows than the transient's points fails")
    monkeypatch.setattr(bench, "Session", ShortSession)
    assert "holds 2 samples where the transient has 3" in failed_run(monkeypatch, tmp_path, capsys)


# Run the bench on the schematic

def pdk_header(tmp_path):
    """Return a tt header at 1.8 V with mismatch off, laid out as the one that signoff writes."""
    pdk_root = os.environ.get("PDK_ROOT")
    assert pdk_root, "PDK_ROOT must name the folder that holds sky130A"
    combined = Path(pdk_root) / "sky130A" / "libs.tech" / "combined"
    files = [f"continuous/{name}.spice" for name in HEADER_MODELS] + [
        "corners/tt.spice", "corners/tt/specialized_cells.spice", "rescap/res_typical__cap_typical.spice",
        "rescap/res_typical__cap_typical__lin.spice"]
    lines = ["* tt_025C_1v80"] + [f".param {name}={value}" for name, value in HEADER_PARAMETERS]
    for name in files:
        assert (combined / name).is_file(), f"no {combined / name}"
        lines.append(f".include {combined / name}")
    lines += [".option seed=1", ".temp 25", f".param vdd={VDD}"]
    header = tmp_path / "header.spice"
    header.write_text("\n".join(lines) + "\n")
    return header


def floating_gates(text):
    """Return the netlist with the gates of the precharge and footer devices cut off rstb."""
    lines, cut = [], 0
    for line in text.splitlines():
        words = line.split()
        if words and words[0].startswith("X") and words[2] == "rstb" and {words[1], words[3]} & {"a", "b", "tail_a",
                                                                                                  "tail_b"}:
            words[2] = "rstb_cut"
            line = " ".join(words)
            cut += 1
        lines.append(line)
    assert cut == 4, f"{cut} precharge and footer gates found on rstb, where the cell has 4"
    return "\n".join(lines) + "\n"


def run_netlist(monkeypatch, tmp_path, capsys, netlist_text):
    values = environment(tmp_path, netlist_text)
    values["SIGNOFF_HEADER"] = str(pdk_header(tmp_path))
    set_environment(monkeypatch, values)
    capsys.readouterr()
    code = bench.main(arguments(window_ns=5))
    output = capsys.readouterr()
    print(output.err + output.out)
    assert code == 0
    figures = dict(line.split(" = ") for line in output.out.splitlines())
    assert list(figures) == list(bench.FIGURES)
    return {name: float(value) for name, value in figures.items()}, output.err


@pytest.mark.ngspice
def test_schematic_releases(monkeypatch, tmp_path, capsys):
    print("check: the lv schematic holds both stores, equalises and decides within 5 ns")
    text = SCHEMATIC_LV.read_text()
    figures, _ = run_netlist(monkeypatch, tmp_path, capsys, text)
    assert figures["held"] > 0.99
    assert figures["equalised_mv"] < 1
    assert 0 < figures["decide_ns"] < 5 and figures["decided"] == 1
    assert figures["same_bit"] == 1 and figures["bit"] == figures["bit_1"]


@pytest.mark.ngspice
def test_floating_gates_simulate_and_show(monkeypatch, tmp_path, capsys):
    print("check: precharge and footer gates cut off rstb still simulate, and the latch never decides")
    text = floating_gates(SCHEMATIC_LV.read_text())
    figures, errors = run_netlist(monkeypatch, tmp_path, capsys, text)
    assert figures["held"] < 0.9
    assert figures["decide_ns"] == 5 and figures["decided"] == 0
    assert "did not decide within 5 ns" in errors


def test_nominal_run_without_seed_reads_its_variables(tmp_path):
    print("check: a nominal run, whose SIGNOFF_SEED is empty, reads its variables")
    values = environment(tmp_path)
    values["SIGNOFF_SEED"] = ""
    assert set(read_signoff_environment(values, bench.VARIABLES)) == set(bench.VARIABLES)
