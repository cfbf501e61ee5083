"""CLK capacitance testbench tests."""

import importlib.util
import math
import shutil
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "clk_capacitance"

# Import the testbench, which lives outside the package
SPEC = importlib.util.spec_from_file_location("clk_capacitance", ROOT / "benches" / "clk_capacitance.py")
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)

AC_FIGURE = 1.918e-15


def output_lines(biases, susceptances, conductance=0.0):
    """Return ngspice output in the testbench's echo format."""
    lines = ["Circuit: * case", "Doing analysis at TEMP = 25.000000 and TNOM = 27.000000"]
    for bias, susceptance in zip(biases, susceptances):
        lines.append(f"clk_capacitance bias={bias:.9g} susceptance={susceptance:.6E} "
                     f"conductance={conductance:.6E}")
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("tolerance", [bench.LIBERTY_TOLERANCE, bench.HAND_TOLERANCE])
@pytest.mark.parametrize("direction", [1, -1], ids=["liberty_larger", "liberty_smaller"])
def test_compare_at_tolerance_edges(tolerance, direction):
    print(f"comparing at {direction * tolerance:+.0%} with a margin of 0.1 %")
    inside = AC_FIGURE * (1 + direction * (tolerance - 0.001))
    past = AC_FIGURE * (1 + direction * (tolerance + 0.001))
    assert bench.compare(AC_FIGURE, inside, tolerance)[1]
    assert not bench.compare(AC_FIGURE, past, tolerance)[1]


def test_compare_fails_factor_of_two():
    for factor in (0.5, 2.0):
        ratio, passed = bench.compare(AC_FIGURE, AC_FIGURE * factor, bench.LIBERTY_TOLERANCE)
        assert ratio == pytest.approx(factor)
        assert not passed


def test_liberty_value_in_farads():
    assert bench.liberty_capacitance(CASES / "tgff_1.lib") == pytest.approx(1.9e-15)
    assert bench.liberty_capacitance(CASES / "femto.lib") == pytest.approx(1.9e-15)


def test_missing_liberty_file_fails(tmp_path):
    with pytest.raises(bench.CheckError, match="no Liberty file"):
        bench.liberty_capacitance(tmp_path / "obm_lv__tt_025C_1v80.lib")


@pytest.mark.parametrize("cell, pin, message", [
    ("obm_lv__inv_1", "CLK", "no cell obm_lv__inv_1"),
    ("obm_lv__tgff_1", "SET", "has no pin SET"),
    ("obm_lv__tgff_1", "Q", "pin Q of obm_lv__tgff_1 has no capacitance"),
])
def test_liberty_without_cell_or_pin_fails(cell, pin, message):
    with pytest.raises(bench.CheckError, match=message):
        bench.liberty_capacitance(CASES / "tgff_1.lib", cell, pin)


def test_unreadable_liberty_fails(tmp_path):
    path = tmp_path / "cut.lib"
    path.write_text((CASES / "tgff_1.lib").read_text()[:200])
    with pytest.raises(bench.CheckError, match="not readable as Liberty"):
        bench.liberty_capacitance(path)


def test_parse_capacitances():
    biases = [0.0, 0.9, 1.8]
    omega = 2 * math.pi * bench.FREQUENCY
    output = output_lines(biases, [omega * 1.6e-15, omega * 3e-15, omega * 1.4e-15])
    assert bench.parse_capacitances(output, biases) == pytest.approx([1.6e-15, 3e-15, 1.4e-15])


@pytest.mark.parametrize("case", ["no_number", "missing_point", "wrong_bias", "negative", "resistive"])
def test_garbled_ngspice_output_fails(case):
    biases = [0.0, 0.9, 1.8]
    susceptance = 2 * math.pi * bench.FREQUENCY * 1.6e-15
    output = output_lines(biases, [susceptance] * 3)
    if case == "no_number":
        output = output.replace(f"bias=0.9 susceptance={susceptance:.6E}",
                                "bias=0.9 susceptance=$&susceptance")
    elif case == "missing_point":
        output = output_lines(biases[:2], [susceptance] * 2)
    elif case == "wrong_bias":
        output = output.replace("bias=0.9 ", "bias=0.8 ")
    elif case == "negative":
        output = output_lines(biases, [susceptance, -susceptance, susceptance])
    elif case == "resistive":
        output = output_lines(biases, [susceptance] * 3, conductance=susceptance)
    assert output != output_lines(biases, [susceptance] * 3)
    print(f"parsing output with a {case.replace('_', ' ')}")
    with pytest.raises(bench.CheckError):
        bench.parse_capacitances(output, biases)


def test_empty_ngspice_output_fails():
    with pytest.raises(bench.CheckError, match="0 of 3"):
        bench.parse_capacitances("", [0.0, 0.9, 1.8])


@pytest.mark.parametrize("deck", [
    "* missing include\n.include /nonexistent/case.spice\nV1 a 0 1\n.end\n",
    "* missing vector\nV1 a 0 1\nR1 a 0 1k\n.control\nset num_threads=1\nac lin 1 1e6 1e6\n"
    "let susceptance = -imag(i(Vnone))\n.endc\n.end\n",
], ids=["missing_include", "missing_vector"])
def test_failed_ngspice_run_fails(deck, tmp_path):
    # Fail, never skip, where ngspice is missing, since .ci/run checks for it
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    print(f"running ngspice on a deck with a {deck.splitlines()[0][2:]}")
    with pytest.raises(bench.CheckError, match="ngspice"):
        bench.run_ngspice(deck, tmp_path / "run")


def test_swing_average():
    biases = bench.bias_levels(1.8)
    assert bench.swing_average(biases, [2e-15] * len(biases)) == pytest.approx(2e-15)
    ramp = [1e-15 + 1e-15 * bias / 1.8 for bias in biases]
    assert bench.swing_average(biases, ramp) == pytest.approx(1.5e-15)


def test_clock_devices_of_schematic():
    devices = bench.clock_devices(CASES / "schematic.spice")
    assert [(device.name, device.model, device.width, device.length, device.multiplier)
            for device in devices] == [
        ("Xmn8", "sky130_fd_pr__nfet_01v8", 0.42, 0.15, 1.0),
        ("Xmp8", "sky130_fd_pr__pfet_01v8_hvt", 0.64, 0.15, 2.0),
    ]


def test_no_clock_device_fails():
    with pytest.raises(bench.CheckError, match="has its gate on SET"):
        bench.clock_devices(CASES / "schematic.spice", pin="SET")


def test_wiring_capacitance():
    total, count = bench.wiring_capacitance(CASES / "schematic.spice")
    assert count == 2
    assert total == pytest.approx(1.5e-17 + 2.5e-15)


@pytest.mark.parametrize("width, bin_name, toxe, cgso, cgdo", [
    (0.42, "case_model.2", 4e-9, 2e-10, 1e-10),
    (2.0, "case_model.1", 5e-9, 3e-10, 3e-10),
])
def test_model_parameters_of_bin(width, bin_name, toxe, cgso, cgdo):
    device = bench.Device("Xmn8", "sky130_fd_pr__nfet_01v8", width, 0.15, 1.0)
    parameters = bench.model_parameters(CASES / "models.spice", device)
    assert (parameters.bin_name, parameters.toxe, parameters.cgso, parameters.cgdo) == (
        bin_name, pytest.approx(toxe), pytest.approx(cgso), pytest.approx(cgdo))


def test_gate_capacitance_by_hand():
    device = bench.Device("Xmn8", "sky130_fd_pr__nfet_01v8", 0.42, 0.15, 1.0)
    parameters = bench.model_parameters(CASES / "models.spice", device)
    oxide = 3.9 * 8.8541878128e-12 / 4e-9
    expected = 0.42e-6 * 0.15e-6 * oxide + 0.42e-6 * 3e-10
    assert bench.gate_capacitance(device, parameters) == pytest.approx(expected)


def test_model_outside_every_bin_fails():
    device = bench.Device("Xmn8", "sky130_fd_pr__nfet_01v8", 0.42, 0.5, 1.0)
    with pytest.raises(bench.CheckError, match="no bin"):
        bench.model_parameters(CASES / "models.spice", device)


def test_missing_corner_tables_fail(tmp_path):
    path = tmp_path / "empty.toml"
    path.write_text('kind = "cells"\n')
    with pytest.raises(bench.CheckError, match="no \\[\\[corner\\]\\] tables"):
        bench.read_corners(path)


@pytest.fixture
def one_corner(tmp_path, monkeypatch):
    """Return the arguments of a run on one tt corner with ngspice replaced."""
    config = tmp_path / "case.toml"
    config.write_text('[[corner]]\nname = "tt_025C_1v80"\nprocess = "tt"\nvdd = 1.8\ntemp = 25\n')
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    monkeypatch.setattr(bench, "measure_corner", lambda *arguments, **options: 1.9e-15)
    monkeypatch.setattr(bench, "hand_figure", lambda *arguments, **options: 2.0e-15)
    lib_dir = tmp_path / "lib"
    lib_dir.mkdir()
    return lib_dir, ["--config", str(config), "--lib-dir", str(lib_dir),
                     "--netlist", str(CASES / "schematic.spice"),
                     "--schematic", str(CASES / "schematic.spice"), "--out", str(tmp_path / "build")]


def test_run_passes_within_tolerance(one_corner):
    lib_dir, arguments = one_corner
    (lib_dir / "obm_lv__tt_025C_1v80.lib").write_text((CASES / "tgff_1.lib").read_text())
    assert bench.main(arguments) == 0


def test_run_fails_on_missing_liberty_file(one_corner, capsys):
    _, arguments = one_corner
    assert bench.main(arguments) == 1
    assert "no Liberty file" in capsys.readouterr().out


def test_run_fails_on_failed_ngspice(one_corner, monkeypatch):
    lib_dir, arguments = one_corner
    (lib_dir / "obm_lv__tt_025C_1v80.lib").write_text((CASES / "tgff_1.lib").read_text())

    # Fail the run as a garbled ngspice output would
    def garbled(*arguments, **options):
        return bench.parse_capacitances("clk_capacitance bias=0 susceptance=$&susceptance conductance=0", [0.0])

    monkeypatch.setattr(bench, "measure_corner", garbled)
    assert bench.main(arguments) == 1
