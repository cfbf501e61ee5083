"""Characterisation helper tests."""

import io
import os
import select
import subprocess
import sys
from pathlib import Path

import pytest

from obmove.char import flop, run
from obmove.char.combinational import EdgeResult, RowResult, interpolation_misses, sensitising_states, worst
from obmove.char.common import (MODEL_LIBRARY, CharError, instance, lef_area, model_lines, read_cells, read_corners,
                                subckt_ports, write_line)
from obmove.char.flop import SEARCH_RESOLUTION_NS, SearchError, Trial, Wave, bisect
from obmove.char.logic import FunctionError, evaluate
from obmove.char.ngspice import Session, SimulationError, included_files, parse_values

ROOT = Path(__file__).resolve().parent.parent
SIGNOFF = ROOT / "signoff" / "obm_lv.toml"
CELLS = ROOT / "cells" / "lv" / "cells.toml"
CASES = Path(__file__).resolve().parent / "cases" / "char"

# Drive a divider with one pulse, so that v(out) peaks at 0.5 V and crosses 0.25 V at 1.5 ns
DIVIDER = """* Divider driven by a pulse
vin in 0 pulse(0 1 1n 1n 1n 5n 20n)
r1 in out 1k
r2 out 0 1k
.end
"""
TRANSIENT = "tran 0.1n 10n"
CROSSING = "meas tran cross when v(out)=0.25 rise=1"
OUT_OF_INTERVAL = "meas tran high when v(out)=0.9 rise=1"

# Refer to a subcircuit that the deck does not define
REFUSED = """* Deck that ngspice refuses
vin in 0 1
xmissing in 0 no_such_cell
.end
"""

# List each bad configuration with the words its message must contain
BAD_CORNERS = [
    ("corners_same_name.toml", ["two corners are named tt_025C_1v80"]),
    ("corners_same_name_slow_first.toml", ["two corners are named tt_025C_1v80"]),
    ("corner_no_vdd.toml", ["corner 2 has no vdd"]),
    ("corners_none.toml", ["no [[corner]]"]),
]
BAD_CELLS = [
    ("cells_unknown_kind.toml", ["obm_lv__buf_1", "'buffer'"]),
    ("cells_flop_no_clock.toml", ["flop obm_lv__tgff_1", "needs clock"]),
]

# Write numbered lines of one letter from a process that shares its standard output
WRITER = """
import sys
from obmove.char.common import write_line
tag, count, length = sys.argv[1], int(sys.argv[2]), int(sys.argv[3])
for index in range(count):
    write_line(f"{tag} {index:05d} ".ljust(length - 1, tag))
"""
WRITERS = 4
WRITER_LINES = 3000


@pytest.fixture
def divider(tmp_path):
    session = Session(DIVIDER, tmp_path, "divider")
    yield session
    session.close()


def check_first_line(path):
    first = path.read_text().splitlines()[0]
    assert first.startswith("# ")
    return first


# Check the ngspice session

def test_measure_returns_value(divider):
    values = divider.measure([TRANSIENT, CROSSING], ["cross"])
    print(f"cross = {values['cross']:.4g} s")
    assert values["cross"] == pytest.approx(1.5e-9, rel=1e-3)


def test_failed_measure_stops(divider):
    divider.run([TRANSIENT])

    # Stop on the failed measure and name the deck
    with pytest.raises(SimulationError) as caught:
        divider.measure([OUT_OF_INTERVAL], ["high"])
    message = str(caught.value)
    print(f"failed measure: {message}")
    assert "high" in message
    assert str(divider.deck) in message


def test_unprinted_name_stops(divider):
    divider.run([TRANSIENT])
    with pytest.raises(SimulationError) as caught:
        divider.measure([CROSSING], ["cross", "nothing"])
    message = str(caught.value)
    print(f"unprinted name: {message}")
    assert "no value printed for nothing" in message
    assert str(divider.deck) in message


def test_allowed_measure_failure_gives_none(divider):
    values = divider.measure([TRANSIENT, OUT_OF_INTERVAL, CROSSING], ["high", "cross"], may_fail=["high"])
    print(f"allowed failure: {values}")
    assert values["high"] is None
    assert values["cross"] == pytest.approx(1.5e-9, rel=1e-3)


def test_quit_among_commands_stops(divider):
    with pytest.raises(SimulationError) as caught:
        divider.run([TRANSIENT, "quit", CROSSING])
    message = str(caught.value)
    print(f"early end: {message}")
    assert "ngspice ended" in message
    assert str(divider.deck) in message


def test_commands_after_end_stop(divider):
    with pytest.raises(SimulationError):
        divider.run([TRANSIENT, "quit"])

    # Stop on commands sent to the ended process, and name the deck
    with pytest.raises(SimulationError) as caught:
        divider.run([TRANSIENT])
    message = str(caught.value)
    print(f"commands after the end: {message}")
    assert "ngspice stopped before the commands ran" in message
    assert str(divider.deck) in message


def test_refused_deck_stops(tmp_path):
    # Expect the session to stop as it starts, naming the deck and the cause
    with pytest.raises(SimulationError) as caught:
        Session(REFUSED, tmp_path, "refused")
    message = str(caught.value)
    print(f"refused deck: {message}")
    assert str(tmp_path / "refused.sp") in message
    assert "unknown subckt" in message


def test_included_files():
    deck = "\n".join([
        "* Deck with every kind of include",
        f".lib /pdk_root/{MODEL_LIBRARY} tt",
        ".include /project/cells/inv_1.spice",
        ".INC '/project/cells/tie.spice'",
        ".lib /project/models/extra.lib ff",
        "x0 a b inv_1",
        ".end",
    ])
    files = included_files(deck)
    print(f"included: {files}")
    assert files == ["/project/cells/inv_1.spice", "/project/cells/tie.spice", "/project/models/extra.lib"]


def netlist_deck(netlist):
    """Return a deck that loads the PDK's models and one instance of inv_1 from a netlist."""
    corner = read_corners(SIGNOFF)[0]
    lines = [f"* inv_1 from {netlist.name}"] + model_lines(corner)
    lines.append(f".include {netlist}")
    lines.append("vdd vdd 0 1.8")
    lines.append(instance(0, "obm_lv__inv_1", ["A", "VGND", "VNB", "VPB", "VPWR", "Y"], {"A": "0", "Y": "out"}))
    lines.append(".end")
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("name, error", [
    ("inv_1_garbled.spice", "Error: too few nodes: x0 y a sky130_fd_pr__nfet_01v8"),
    ("inv_1_truncated.spice", "Error: Mismatch of .subckt ... .ends statements!"),
])
def test_bad_included_netlist_named(tmp_path, name, error):
    netlist = CASES / name
    first = netlist.read_text().splitlines()[0]

    # Expect the included netlist and ngspice's first error line, and not the PDK's models
    with pytest.raises(SimulationError) as caught:
        Session(netlist_deck(netlist), tmp_path, "bad_netlist")
    message = str(caught.value)
    print(f"{name}: {first[2:]} -> {message}")
    assert f"including {netlist}," in message
    assert f"'{error}'" in message
    assert str(tmp_path / "bad_netlist.sp") in message
    assert str(MODEL_LIBRARY) not in message


def test_parse_values_skips_garbled_lines():
    output = "\n".join([
        "Note: No compatibility mode selected!",
        "ngspice 12 -> meas tran a when v(out)=0.25 rise=1",
        "a                   =  1e-9",
        "b = -3.2E+01 at=  7.000000e-09",
        "C = .5",
        "d = 7",
        "v(out) = 3",
        "e = 1.2.3",
        "f = 4volts",
        "g = nan",
        "Error: h = 5 failed",
        "= 9",
    ])
    values = parse_values(output)
    print(f"parsed {values}")
    assert values == {"a": 1e-9, "b": -32.0, "c": 0.5, "d": 7.0}


# Check corners and cells

def test_signoff_corners():
    corners = read_corners(SIGNOFF)
    print(f"{SIGNOFF.name}: {[corner.name for corner in corners]}")
    assert [(corner.name, corner.process, corner.vdd, corner.temp) for corner in corners] == [
        ("tt_025C_1v80", "tt", 1.8, 25.0), ("ss_100C_1v60", "ss", 1.6, 100.0)]


@pytest.mark.parametrize("name, words", BAD_CORNERS, ids=[case[0] for case in BAD_CORNERS])
def test_bad_corners_refused(name, words):
    path = CASES / name
    first = check_first_line(path)

    # Refuse two corners with one name, as design review R9 asks
    with pytest.raises(CharError) as caught:
        read_corners(path)
    message = str(caught.value)
    print(f"{name}: {first[2:]} -> {message}")
    assert name in message
    for word in words:
        assert word in message


def test_missing_configuration_refused():
    path = CASES / "absent.toml"
    with pytest.raises(CharError, match="absent.toml: cannot read"):
        read_corners(path)
    print("missing configuration reported")


def test_library_cells():
    cells = read_cells(CELLS)
    print(f"{CELLS.name}: {', '.join(f'{name} {spec.kind}' for name, spec in cells.items())}")
    assert cells["obm_lv__inv_1"].outputs == {"Y": "!A"}
    assert cells["obm_lv__tap"].kind == "tap"
    tgff = cells["obm_lv__tgff_1"]
    assert (tgff.kind, tgff.clock, tgff.data, tgff.output) == ("flop", "CLK", "D", "Q")


@pytest.mark.parametrize("name, words", BAD_CELLS, ids=[case[0] for case in BAD_CELLS])
def test_bad_cells_refused(name, words):
    path = CASES / name
    first = check_first_line(path)
    with pytest.raises(CharError) as caught:
        read_cells(path)
    message = str(caught.value)
    print(f"{name}: {first[2:]} -> {message}")
    for word in words:
        assert word in message


# Check netlists and LEF

def test_subckt_ports():
    ports = subckt_ports(CASES / "inv_1.spice", "obm_lv__inv_1")
    print(f"inv_1.spice: {ports}")
    assert ports == ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]

    # Stop on a netlist without the cell, and on no netlist
    with pytest.raises(CharError, match="no .subckt obm_lv__inv_1"):
        subckt_ports(CASES / "netlist_other_cell.spice", "obm_lv__inv_1")
    with pytest.raises(CharError, match="cannot read the extracted netlist"):
        subckt_ports(CASES / "absent.spice", "obm_lv__inv_1")
    print("netlist without the cell and missing netlist reported")


@pytest.mark.parametrize("name", ["inv_1_truncated.spice", "nested_unclosed.spice"])
def test_subckt_without_ends_refused(name):
    path = CASES / name
    first = path.read_text().splitlines()[0]
    with pytest.raises(CharError) as caught:
        subckt_ports(path, "obm_lv__inv_1")
    message = str(caught.value)
    print(f"{name}: {first[2:]} -> {message}")
    assert str(path) in message
    assert ".subckt obm_lv__inv_1 has no .ends" in message


def test_subckt_nested_ends():
    ports = subckt_ports(CASES / "nested_closed.spice", "obm_lv__inv_1")
    print(f"nested_closed.spice: {ports}")
    assert ports == ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]


def test_subckt_ports_continued():
    ports = subckt_ports(CASES / "ports_wrapped.spice", "obm_lv__wide_cell")
    print(f"ports_wrapped.spice: {ports}")
    assert ports[-5:] == ["OUTPUT_FOXTROT", "VGND", "VNB", "VPB", "VPWR"]


def test_lef_area():
    area = lef_area(CASES / "inv_1.lef", "obm_lv__inv_1")
    print(f"inv_1.lef: {area} um2")
    assert area == pytest.approx(1.38 * 2.72)

    # Stop on a LEF without SIZE
    with pytest.raises(CharError, match="no SIZE line for obm_lv__inv_1"):
        lef_area(CASES / "lef_no_size.lef", "obm_lv__inv_1")
    print("lef_no_size.lef: reported")


# Check combinational helpers and functions

def test_worst_takes_larger():
    first = [0.10, 0.50, 0.30]
    second = [0.20, 0.40, 0.30]
    assert worst([first, second]) == [0.20, 0.50, 0.30]
    assert worst([second, first]) == [0.20, 0.50, 0.30]
    print(f"worst of {first} and {second}: {worst([first, second])}")


@pytest.mark.parametrize("function, inputs, expected", [
    ("!A", ["A"], [({}, "negative_unate")]),
    ("A&B", ["A", "B"], [({"B": 1}, "positive_unate")]),
    ("A|B", ["A", "B"], [({"B": 0}, "positive_unate")]),
    ("A^B", ["A", "B"], [({"B": 0}, "positive_unate"), ({"B": 1}, "negative_unate")]),
])
def test_sensitising_states(function, inputs, expected):
    states = sensitising_states(function, "A", inputs)
    print(f"{function}, pin A: {states}")
    assert states == expected


def test_evaluate_precedence():
    # Compare each function with Python over every input state
    expressions = {
        "!A&B": lambda a, b, c: (1 - a) & b,
        "A|B&C": lambda a, b, c: a | (b & c),
        "A'": lambda a, b, c: 1 - a,
        "A'&B": lambda a, b, c: (1 - a) & b,
        "(A|B)'": lambda a, b, c: 1 - (a | b),
        "A*B+C": lambda a, b, c: (a & b) | c,
    }
    for text, expected in expressions.items():
        for state in range(8):
            a, b, c = (state >> 2) & 1, (state >> 1) & 1, state & 1
            assert evaluate(text, {"A": a, "B": b, "C": c}) == expected(a, b, c), (text, a, b, c)
        print(f"{text}: matches on all 8 states")


@pytest.mark.parametrize("text", ["A&", "A$B", "A)", "A&D", ""])
def test_bad_function_stops(text):
    with pytest.raises(FunctionError) as caught:
        evaluate(text, {"A": 1, "B": 0})
    print(f"{text!r}: {caught.value}")


def test_unclosed_bracket_stops():
    with pytest.raises(FunctionError):
        evaluate("(A&B", {"A": 1, "B": 0})
    print("unclosed bracket reported")


# Check the constraint search

def boundary_search(boundary, calls=None, islands=()):
    """Return a fake run_offsets that passes at the boundary and above, and on the islands."""
    def run_offsets(offsets):
        trials = []
        for offset in offsets:
            passed = offset >= boundary or any(abs(offset - island) < 1e-9 for island in islands)
            trials.append(Trial(offset, passed, 0.2 if passed else None))
        if calls is not None:
            calls.append(trials)
        return trials
    return run_offsets


@pytest.mark.parametrize("boundary", [0.0004, 0.9993])
def test_bisect_closes_on_boundary(boundary):
    calls = []
    result = bisect(boundary_search(boundary, calls), 0.0, 1.0, "setup rise")
    print(f"boundary {boundary} ns: {result:.5f} ns after {len(calls)} steps")
    assert boundary <= result <= boundary + SEARCH_RESOLUTION_NS


def test_bisect_refuses_bad_range(monkeypatch):
    # Stop when the high end fails
    with pytest.raises(SearchError, match="high end"):
        bisect(boundary_search(1.5), 0.0, 1.0, "hold fall")
    print("failing high end reported")

    # Stop when the low end passes
    with pytest.raises(SearchError, match="low end"):
        bisect(boundary_search(-0.2), 0.0, 1.0, "hold fall")
    print("passing low end reported")

    # Stop when one step cannot close a range of 1 ns
    monkeypatch.setattr(flop, "SEARCH_STEPS", 1)
    with pytest.raises(SearchError, match="after 1 steps"):
        bisect(boundary_search(0.5), 0.0, 1.0, "hold fall")
    print("search out of steps reported")


def test_bisect_non_monotone():
    # Pass at every other offset of the first step below the boundary at 0.65 ns
    calls = []
    islands = [0.1, 0.3, 0.5]
    result = bisect(boundary_search(0.65, calls, islands), 0.0, 0.7, "setup fall")
    pattern = "".join("P" if trial.passed else "F" for trial in calls[0])
    print(f"first step {pattern}, result {result:.5f} ns after {len(calls)} steps")
    assert pattern == "FPFPFPFP"

    # Expect the second step between the last failure and the top
    assert all(0.6 - 1e-9 <= trial.offset <= 0.7 + 1e-9 for trial in calls[1])
    assert 0.65 <= result <= 0.65 + SEARCH_RESOLUTION_NS


# Check interpolation between slew rows

def row(slew, delay, middle_series=None, factor=1.0):
    """Return a row of one load whose delay and slew are both the given value, one series scaled."""
    series = {(edge, name): delay for edge in ("rise", "fall") for name in ("delay", "slew")}
    if middle_series is not None:
        series[middle_series] *= factor
    edges = {edge: EdgeResult([series[(edge, "delay")]], [series[(edge, "slew")]], [0.0])
             for edge in ("rise", "fall")}
    return RowResult(slew, edges["rise"], edges["fall"], 0.0, 0.0)


SERIES = [("rise", "delay"), ("rise", "slew"), ("fall", "delay"), ("fall", "slew")]


@pytest.mark.parametrize("series", SERIES, ids=[f"{edge}_{name}" for edge, name in SERIES])
def test_interpolation_misses(series):
    # Put the middle slew a third of the way, on a line from 1.0 to 1.6 ns
    low, high = row(0.1, 1.0), row(0.4, 1.6)
    straight = 1.2
    assert not interpolation_misses(low, row(0.2, straight), high, 0.1, 0.2, 0.4)

    # Miss by 8 %, and not by 4 %
    assert interpolation_misses(low, row(0.2, straight, series, 1.08), high, 0.1, 0.2, 0.4)
    assert not interpolation_misses(low, row(0.2, straight, series, 1.04), high, 0.1, 0.2, 0.4)
    print(f"{series[0]} {series[1]}: straight and 4 % pass, 8 % misses")


def test_interpolation_floor():
    # Pass 10 % off where that is 1.2 ps, below the floor of 2 ps
    low, high = row(0.1, 0.010), row(0.4, 0.016)
    assert not interpolation_misses(low, row(0.2, 0.012, ("rise", "delay"), 1.1), high, 0.1, 0.2, 0.4)
    print("10 % of 12 ps passes under the 2 ps floor")


# Check piecewise linear waves

def crossings(points, level):
    """Return the times at which straight lines between the points cross a level."""
    times = []
    for (start, first), (end, second) in zip(points, points[1:]):
        if (first - level) * (second - level) < 0:
            times.append(start + (level - first) * (end - start) / (second - first))
    return times


def test_wave_text():
    wave = Wave(0.0).ramp(1.0, 0.1, 1.8).ramp(3.0, 0.2, 0.0)
    print(f"wave {wave.text()}")
    assert wave.text() == "[ 0.000000n 0 1.000000n 0 1.100000n 1.8 3.000000n 1.8 3.200000n 0 ]"


def test_wave_edge_out_of_order():
    # Stop on an edge inside the last ramp, and on one at its end
    for start in (1.2, 1.5):
        with pytest.raises(CharError, match="does not follow"):
            Wave(0.0).ramp(1.0, 0.5, 1.8).ramp(start, 0.1, 0.0)
        print(f"edge at {start} ns after a ramp to 1.5 ns refused")


@pytest.mark.parametrize("base, level, width, ramp", [
    (0.0, 1.8, 0.1, 0.4), (1.8, 0.0, 0.1, 0.4), (0.0, 1.8, 0.5, 0.2), (1.8, 0.0, 0.5, 0.2)])
def test_wave_pulse_width(base, level, width, ramp):
    wave = Wave(base).pulse(1.0, ramp, width, level)
    times = crossings(wave.points, (base + level) / 2)
    print(f"pulse {width} ns with ramp {ramp} ns: points {wave.points}, 50 % at {times}")
    assert len(times) == 2
    assert times[1] - times[0] == pytest.approx(width)
    assert wave.points[-1][1] == base

    # Expect a triangle short of the level where the pulse is narrower than its ramp
    if width < ramp:
        assert len(wave.points) == 4
        assert abs(wave.points[2][1] - base) < abs(level - base)


def test_wave_pulse_width_equal_to_ramp():
    wave = Wave(0.0).pulse(1.0, 0.2, 0.2, 1.8)
    times = crossings(wave.points, 0.9)
    print(f"pulse 0.2 ns with ramp 0.2 ns: 50 % at {times}")
    assert times[1] - times[0] == pytest.approx(0.2)


def test_wave_triangle_out_of_order():
    with pytest.raises(CharError, match="does not follow"):
        Wave(0.0).ramp(1.0, 0.5, 1.8).pulse(1.2, 0.4, 0.1, 0.0)
    print("triangle inside the last ramp refused")


# Check the progress lines

def read_writers(length):
    """Run the writers into one pipe and return the lines read back."""
    read_end, write_end = os.pipe()
    environment = dict(os.environ, PYTHONUNBUFFERED="1")
    writers = [subprocess.Popen([sys.executable, "-c", WRITER, chr(ord("a") + index), str(WRITER_LINES),
                                 str(length)], stdout=write_end, cwd=ROOT, env=environment)
               for index in range(WRITERS)]
    os.close(write_end)
    with os.fdopen(read_end, "rb") as stream:
        text = stream.read().decode()
    for writer in writers:
        assert writer.wait() == 0
    return text.split("\n")[:-1]


def broken_lines(lines, length):
    """Return the lines that are not one writer's whole line."""
    return [line for line in lines if len(line) != length - 1 or line.strip(line[0] + " 0123456789")]


@pytest.mark.parametrize("length", [300, select.PIPE_BUF])
def test_write_line_keeps_lines_whole(length):
    lines = read_writers(length)
    broken = broken_lines(lines, length)
    print(f"write_line: {len(lines)} lines of {length} bytes from {WRITERS} processes, {len(broken)} broken")
    assert len(lines) == WRITERS * WRITER_LINES
    assert not broken


class RecordingRaw(io.RawIOBase):
    """A raw stream that keeps each write call apart."""

    def __init__(self):
        self.calls = []

    def writable(self):
        return True

    def write(self, data):
        self.calls.append(bytes(data))
        return len(data)


def test_print_writes_line_in_two_calls():
    # Show the cause that write_line avoids, on a stream set up as PYTHONUNBUFFERED sets standard output
    raw = RecordingRaw()
    stream = io.TextIOWrapper(raw, encoding="utf-8", write_through=True)
    print("char obm_lv__inv_1 tt_025C_1v80: start", file=stream, flush=True)
    print(f"print: {len(raw.calls)} write calls {raw.calls}")
    assert raw.calls == [b"char obm_lv__inv_1 tt_025C_1v80: start", b"\n"]


def test_write_line_writes_line_in_one_call(monkeypatch):
    calls = []
    monkeypatch.setattr(os, "write", lambda descriptor, data: calls.append((descriptor, data)) or len(data))
    write_line("char obm_lv__inv_1 tt_025C_1v80: start")
    print(f"write_line: {len(calls)} write calls {calls}")
    assert calls == [(1, b"char obm_lv__inv_1 tt_025C_1v80: start\n")]


def test_bisect_logs_result():
    lines = []
    result = bisect(boundary_search(0.4), 0.0, 1.0, "setup of D rise at D 0.01 ns, CLK 0.01 ns", lines.append)
    print(f"bisect log: {lines}")
    assert len(lines) == 1
    assert lines[0].startswith(f"setup of D rise at D 0.01 ns, CLK 0.01 ns: {result * 1000:.1f} ps after ")
    assert lines[0].endswith(" s")


# Check the library run before its first simulation

class PoolReached(Exception):
    """The run passed its checks and started its workers."""


class RefusingPool:
    def __init__(self, *arguments, **keywords):
        raise PoolReached()


def library_paths(tmp_path, netlists=CASES / "inputs", lefs=ROOT / "lef" / "lv", runs=None, out=None):
    return run.Paths(SIGNOFF, CELLS, netlists, lefs, runs or tmp_path / "runs", out or tmp_path / "out", "obm_lv")


@pytest.fixture
def no_workers(monkeypatch):
    monkeypatch.setattr(run.concurrent.futures, "ProcessPoolExecutor", RefusingPool)


@pytest.mark.parametrize("jobs", [0, -1])
def test_library_refuses_jobs(tmp_path, no_workers, jobs):
    with pytest.raises(CharError) as caught:
        run.characterise_library(library_paths(tmp_path), ["obm_lv__inv_1"], jobs=jobs)
    message = str(caught.value)
    print(f"jobs {jobs}: {message}")
    assert f"-j/--jobs is {jobs}" in message


def test_library_reaches_workers(tmp_path, no_workers):
    # Pass every check with one job, inputs that can be read and folders that can be written
    with pytest.raises(PoolReached):
        run.characterise_library(library_paths(tmp_path), ["obm_lv__inv_1"], jobs=1)
    assert list((tmp_path / "out").iterdir()) == []
    assert list((tmp_path / "runs").iterdir()) == []
    print("good inputs and folders reach the workers, with the probe files removed")


@pytest.mark.parametrize("case", ["out_is_file", "out_under_file", "runs_is_file"])
def test_library_refuses_folder(tmp_path, no_workers, case):
    blocker = tmp_path / "blocker"
    blocker.write_text("a regular file where a folder should be\n")
    option, folder = {"out_is_file": ("--out", blocker), "out_under_file": ("--out", blocker / "lib"),
                      "runs_is_file": ("--runs", blocker)}[case]
    paths = library_paths(tmp_path, **{option[2:]: folder})

    # Expect the option, the path and the OS error, and no run folder
    with pytest.raises(CharError) as caught:
        run.characterise_library(paths, ["obm_lv__inv_1"], jobs=1)
    message = str(caught.value)
    print(f"{case}: {message}")
    assert message.startswith(f"{option} {folder} ")
    assert "names a file, not a folder" in message or "cannot be written: Not a directory" in message
    assert not any((paths.runs / corner.name).exists() for corner in read_corners(SIGNOFF))


@pytest.mark.parametrize("netlists, lefs, missing", [
    (CASES, ROOT / "lef" / "lv", ["obm_lv__inv_1.spice"]),
    (CASES / "inputs", CASES, ["obm_lv__inv_1.lef"]),
    (CASES, CASES, ["obm_lv__inv_1.spice", "obm_lv__inv_1.lef"]),
])
def test_library_refuses_missing_input(tmp_path, no_workers, netlists, lefs, missing):
    paths = library_paths(tmp_path, netlists=netlists, lefs=lefs)
    with pytest.raises(CharError) as caught:
        run.characterise_library(paths, ["obm_lv__inv_1"], jobs=1)
    message = str(caught.value)
    print(f"missing {', '.join(missing)}: {message}")
    for name in missing:
        assert f"{name}: cannot read" in message
    assert list((tmp_path / "runs").iterdir()) == []
