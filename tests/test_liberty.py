"""Read-back tests of the Liberty writer."""

import functools
import shutil
import subprocess

import pytest
from liberty.parser import LibertyParserError, parse_liberty

from obmove.char.liberty import Cell, Library, Pin, Power, Table, Timing, write_library

SLEWS = [0.01, 0.5]
LOADS = [0.0005, 0.0123, 0.181284]
DELAY = ("input_net_transition", "total_output_net_capacitance")
POWER = ("input_transition_time", "total_output_net_capacitance")
CONSTRAINT = ("constrained_pin_transition", "related_pin_transition")

STA = shutil.which("sta")
# Fail, never skip, where OpenSTA is missing, since .ci/run checks for it
def needs_sta(test):
    @functools.wraps(test)
    def run(*arguments, **keywords):
        assert STA is not None, "OpenSTA (sta) is not on PATH"
        return test(*arguments, **keywords)
    return run


def table(variables, values, loads=LOADS):
    return Table(variables, list(SLEWS), values, list(loads))


def one_variable(variable, values, as_rows):
    """Build a one-variable table, one row per index point as the flop characterisation does, or one row."""
    return Table((variable,), list(SLEWS), [[value] for value in values] if as_rows else [list(values)])


def inverter():
    """Build a combinational cell whose tables hold no two equal numbers."""
    arc = Timing("A", "combinational", {
        "cell_rise": table(DELAY, [[0.02464758, 0.0498817, 1.357722], [0.2924863, 0.3311129, 2.054326]]),
        "cell_fall": table(DELAY, [[0.01358029, 0.0264114, 0.594816], [-0.0233045, 0.1854947, 1.166042]]),
        "rise_transition": table(DELAY, [[0.01998848, 0.0521419, 1.916111], [0.1672034, 0.2505434, 1.916792]]),
        "fall_transition": table(DELAY, [[0.008031676, 0.0209469, 0.771623], [0.1420713, 0.1977449, 0.8995219]])},
        timing_sense="negative_unate")
    pins = [Pin("A", "input", rise_capacitance=0.0024552063, fall_capacitance=0.0024545, max_transition=1.5),
            Pin("Y", "output", function="!A", max_transition=1.916792, max_capacitance=0.181284, timings=[arc])]
    return Cell("obm_case__inv_1", 3.7536, pins=pins, leakage=[("!A", 0.003445019), ("A", 0.005947855)])


def flop(characterised=True):
    """Build a rising-edge flop with constraints, a clock-to-Q arc and internal power.

    characterised=True shapes the tables as obmove.char.flop does. False
    puts the power of Q on a 2x2 grid and gives one-variable tables as one
    row, which steers clear of the two faults that the xfail tests show.
    """
    power_loads = LOADS if characterised else LOADS[:2]

    def power(values):
        return table(POWER, [row[:len(power_loads)] for row in values], power_loads)

    def single(variable, values):
        return one_variable(variable, values, as_rows=characterised)

    clock_to_q = Timing("CLK", "rising_edge", {
        "cell_rise": table(DELAY, [[0.3012, 0.3187, 0.5312], [0.3711, 0.3893, 0.6024]]),
        "cell_fall": table(DELAY, [[0.2621, 0.2713, 0.3771], [0.3314, 0.3402, 0.4461]]),
        "rise_transition": table(DELAY, [[0.0311, 0.0524, 0.4183], [0.0412, 0.0633, 0.4291]]),
        "fall_transition": table(DELAY, [[0.0221, 0.0342, 0.1934], [0.0305, 0.0431, 0.2012]])})
    setup = Timing("CLK", "setup_rising", {
        "rise_constraint": Table(CONSTRAINT, SLEWS, [[0.1211, 0.1033], [0.2014, 0.1876]], SLEWS),
        "fall_constraint": Table(CONSTRAINT, SLEWS, [[0.0972, 0.0815], [0.1764, 0.1623]], SLEWS)}, degrade_pct=10)
    hold = Timing("CLK", "hold_rising", {
        "rise_constraint": Table(CONSTRAINT, SLEWS, [[-0.0191, -0.0042], [0.0357, 0.0488]], SLEWS),
        "fall_constraint": Table(CONSTRAINT, SLEWS, [[-0.0483, -0.0317], [0.0204, 0.0332]], SLEWS)}, degrade_pct=10)
    width = Timing("CLK", "min_pulse_width", {
        "rise_constraint": single("related_pin_transition", [0.2113, 0.3054]),
        "fall_constraint": single("related_pin_transition", [0.1872, 0.2761])}, degrade_pct=10)
    q_power = Power("CLK", power([[0.0123, 0.0131, 0.0148], [0.0156, 0.0162, 0.0177]]),
                    power([[0.0114, 0.0119, 0.0135], [0.0142, 0.0151, 0.0166]]))
    clock_power = Power(None, single("input_transition_time", [0.0041, 0.0057]),
                        single("input_transition_time", [0.0038, 0.0052]))
    pins = [Pin("CLK", "input", clock=True, rise_capacitance=0.0021, fall_capacitance=0.002, max_transition=1.5,
                timings=[width], powers=[clock_power]),
            Pin("D", "input", rise_capacitance=0.0017, fall_capacitance=0.0016, max_transition=1.5,
                timings=[setup, hold]),
            Pin("Q", "output", function="IQ", max_transition=0.4291, max_capacitance=0.181284,
                timings=[clock_to_q], powers=[q_power])]
    leakage = [("!CLK&!D&!Q", 0.0211), ("CLK&D&Q", 0.0234)]
    return Cell("obm_case__dff_1", 20.0192, pins=pins, flop=("CLK", "D"), leakage=leakage)


def library(characterised=True):
    tie = Cell("obm_case__tie", 3.7536, pins=[Pin("HI", "output", function="1"), Pin("LO", "output", function="0")],
               leakage=[("", 2.498002e-08)])
    tap = Cell("obm_case__tap", 1.2512, pg_pins=["VGND", "VPWR"], cell_type="tap")
    return Library("obm_case__tt_025C_1v80", "tt_025C_1v80", "tt", 1.8, 25.0,
                   "Written by tests/test_liberty.py", [inverter(), flop(characterised), tie, tap])


def write(tmp_path, characterised=True, name="case.lib"):
    path = tmp_path / name
    path.write_text(write_library(library(characterised)))
    print(f"wrote {path.name}, {len(path.read_text().splitlines())} lines")
    return path


def read(path):
    print(f"read {path.name} with liberty-parser")
    return parse_liberty(path.read_text())


def text(value):
    return str(getattr(value, "value", value)).strip('"')


def numbers(group, key):
    return [[float(item) for item in text(row).split(",")] for row in group[key]]


def cell(parsed, name):
    return parsed.get_group("cell", name)


def timing(pin, kind):
    return next(group for group in pin.get_groups("timing") if text(group["timing_type"]) == kind)


def opensta_problems(path, tmp_path):
    """Read a Liberty file with OpenSTA in batch and return each Warning or Error line."""
    script = tmp_path / "read_liberty.tcl"
    script.write_text(f"read_liberty {{{path}}}\nexit\n")
    print(f"read {path.name} with OpenSTA")
    result = subprocess.run([STA, "-no_init", "-no_splash", "-exit", str(script)],
                            capture_output=True, text=True, timeout=120)
    lines = (result.stdout + result.stderr).splitlines()
    problems = [line for line in lines if "Warning" in line or "Error" in line]
    if result.returncode != 0:
        problems.append(f"sta exited with {result.returncode}")
    for line in problems:
        print(f"  {line}")
    return problems


def test_library_header(tmp_path):
    parsed = read(write(tmp_path))
    print("check the units and the operating point")
    assert text(parsed.args[0]) == "obm_case__tt_025C_1v80"
    assert text(parsed["time_unit"]) == "1ns"
    assert [text(item) for item in parsed["capacitive_load_unit"]] == ["1", "pf"]
    assert parsed["nom_voltage"] == 1.8
    assert parsed["nom_temperature"] == 25.0
    assert text(parsed["default_operating_conditions"]) == "tt_025C_1v80"


def test_combinational_tables(tmp_path):
    parsed = read(write(tmp_path))
    source = inverter().pins[1].timings[0]
    arc = timing(cell(parsed, "obm_case__inv_1").get_group("pin", "Y"), "combinational")
    for name in ("cell_rise", "cell_fall"):
        print(f"check {name} of obm_case__inv_1")
        group = arc.get_group(name)
        assert text(group.args[0]) == "timing_slew_load_2x3"
        assert text(group["index_1"][0]) == "0.01, 0.5"
        assert text(group["index_2"][0]) == "0.0005, 0.0123, 0.181284"
        assert numbers(group, "values") == source.tables[name].values
    assert text(arc["timing_sense"]) == "negative_unate"
    assert text(arc["related_pin"]) == "A"


def test_pins_and_leakage(tmp_path):
    parsed = read(write(tmp_path))
    inv = cell(parsed, "obm_case__inv_1")
    print("check the capacitance of A")
    pin = inv.get_group("pin", "A")
    assert pin["rise_capacitance"] == 0.0024552063
    assert pin["fall_capacitance"] == 0.0024545
    assert pin["capacitance"] == round((0.0024552063 + 0.0024545) / 2, 10)
    assert text(pin["direction"]) == "input"

    print("check the function of Y")
    assert text(inv.get_group("pin", "Y")["function"]) == "!A"
    assert inv.get_group("pin", "Y").get_boolean_function("function") is not None

    print("check the leakage states")
    states = [(text(group["when"]), group["value"]) for group in inv.get_groups("leakage_power")]
    assert states == [("!A", 0.003445019), ("A", 0.005947855)]
    assert inv["cell_leakage_power"] == round((0.003445019 + 0.005947855) / 2, 10)


def test_flop(tmp_path):
    parsed = read(write(tmp_path))
    dff = cell(parsed, "obm_case__dff_1")
    print("check the ff group and Q")
    ff = dff.get_group("ff")
    assert [text(argument) for argument in ff.args] == ["IQ", "IQ_N"]
    assert text(ff["clocked_on"]) == "CLK"
    assert text(ff["next_state"]) == "D"
    assert text(dff.get_group("pin", "Q")["function"]) == "IQ"
    assert text(dff.get_group("pin", "CLK")["clock"]) == "true"

    print("check setup and hold of D")
    data = dff.get_group("pin", "D")
    setup = timing(data, "setup_rising")
    assert text(setup["related_pin"]) == "CLK"
    assert numbers(setup.get_group("rise_constraint"), "values") == [[0.1211, 0.1033], [0.2014, 0.1876]]
    assert numbers(timing(data, "hold_rising").get_group("fall_constraint"), "values") == \
        [[-0.0483, -0.0317], [0.0204, 0.0332]]
    assert setup["violation_delay_degrade_pct"] == 10.0

    print("check the pulse widths, clock-to-Q and internal power")
    clock = dff.get_group("pin", "CLK")
    width = timing(clock, "min_pulse_width")
    assert [value for row in numbers(width.get_group("rise_constraint"), "values") for value in row] == \
        [0.2113, 0.3054]
    q = dff.get_group("pin", "Q")
    assert numbers(timing(q, "rising_edge").get_group("cell_fall"), "values") == \
        [[0.2621, 0.2713, 0.3771], [0.3314, 0.3402, 0.4461]]
    power = q.get_group("internal_power")
    assert text(power["related_pin"]) == "CLK"
    assert numbers(power.get_group("rise_power"), "values") == [[0.0123, 0.0131, 0.0148], [0.0156, 0.0162, 0.0177]]
    assert len(clock.get_groups("internal_power")) == 1


def test_tie_and_tap(tmp_path):
    parsed = read(write(tmp_path))
    print("check the tie outputs")
    tie = cell(parsed, "obm_case__tie")
    assert text(tie.get_group("pin", "HI")["function"]) == "1"
    assert text(tie.get_group("pin", "LO")["function"]) == "0"
    assert "when" not in tie.get_group("leakage_power")

    print("check the tap has only VGND and VPWR")
    tap = cell(parsed, "obm_case__tap")
    assert [text(group.args[0]) for group in tap.get_groups("pg_pin")] == ["VGND", "VPWR"]
    assert tap.get_groups("pin") == []
    assert text(tap["is_physical_only"]) == "true"


def test_garbled_file_fails_to_parse(tmp_path):
    path = write(tmp_path)
    source = path.read_text()

    # Drop the closing brace of the inverter cell
    start = source.index('    cell ("obm_case__dff_1")')
    closing = source.rindex("    }\n", 0, start)
    garbled = tmp_path / "garbled.lib"
    garbled.write_text(source[:closing] + source[closing + len("    }\n"):])
    print("parse a file with a missing closing brace")
    with pytest.raises(LibertyParserError):
        read(garbled)


@needs_sta
def test_opensta_sees_a_garbled_file(tmp_path):
    source = write(tmp_path, characterised=False).read_text()
    garbled = tmp_path / "garbled.lib"
    garbled.write_text(source[:source.rindex("}")])
    problems = opensta_problems(garbled, tmp_path)
    assert any("Error" in line for line in problems), "OpenSTA read a file without its last brace silently"


@needs_sta
def test_opensta_reads_library(tmp_path):
    assert opensta_problems(write(tmp_path), tmp_path) == []


@needs_sta
def test_opensta_reads_library_apart_from_known_faults(tmp_path):
    assert opensta_problems(write(tmp_path, characterised=False), tmp_path) == []


def test_delay_and_power_templates_are_declared_apart(tmp_path):
    parsed = read(write(tmp_path))
    declared = {(group.group_name, text(group.args[0])) for group in parsed.groups
                if group.group_name in ("lu_table_template", "power_lut_template")}
    print(f"declared templates: {sorted(name for _, name in declared)}")
    q = cell(parsed, "obm_case__dff_1").get_group("pin", "Q")
    used = {("lu_table_template", text(timing(q, "rising_edge").get_group("cell_rise").args[0])),
            ("power_lut_template", text(q.get_group("internal_power").get_group("rise_power").args[0]))}
    assert used <= declared


def test_one_variable_table_is_one_row(tmp_path):
    parsed = read(write(tmp_path))
    clock = cell(parsed, "obm_case__dff_1").get_group("pin", "CLK")
    values = numbers(timing(clock, "min_pulse_width").get_group("rise_constraint"), "values")
    print(f"min_pulse_width rise_constraint values: {values}")
    assert values == [[0.2113, 0.3054]]
