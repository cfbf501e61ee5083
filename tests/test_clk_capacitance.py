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


@pytest.mark.parametrize("cell, name", [
    ("obm_lv__tgff_1", "obm_lv__tt_025C_1v80.lib"),
    ("obm_hv__tgff_1", "obm_hv__tt_025C_1v80.lib"),
])
def test_liberty_file_of_library(cell, name):
    print(f"naming the Liberty file of {cell}")
    assert bench.liberty_path("lib", cell, "tt_025C_1v80") == Path("lib") / name


@pytest.mark.parametrize("cell", ["tgff_1", "__tgff_1", "obm_hv__", "obm_hv_tgff_1"])
def test_cell_name_without_library_fails(cell):
    with pytest.raises(bench.CheckError, match="is not LIBRARY__NAME"):
        bench.liberty_path("lib", cell, "tt_025C_5v00")


def test_liberty_value_of_hv_cell():
    assert bench.liberty_capacitance(CASES / "hv_tgff_1.lib", "obm_hv__tgff_1") == pytest.approx(2.8e-15)
    with pytest.raises(bench.CheckError, match="no cell obm_lv__tgff_1"):
        bench.liberty_capacitance(CASES / "hv_tgff_1.lib")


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


def test_deck_of_hv_cell():
    corner = bench.Corner("tt_025C_5v00", "tt", 5.0, 25.0)
    deck = bench.write_deck(corner, CASES / "schematic_hv.spice", list(bench.PORTS), "/pdk", "obm_hv__tgff_1")
    assert "Xcell clk d vgnd vnb vpb vpwr q obm_hv__tgff_1" in deck.splitlines()
    assert "obm_lv" not in deck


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


@pytest.mark.parametrize("model, width, bin_name, source, toxe, overlap", [
    ("sky130_fd_pr__nfet_g5v0d10v5", 0.42, "case_nhv.1", "models_hv.spice", 1.16e-8, 2.75e-10),
    ("sky130_fd_pr__nfet_g5v0d10v5", 0.8, "case_nhv.2", "models_hv.spice", 1.2e-8, 3e-10),
    ("sky130_fd_pr__pfet_g5v0d10v5", 0.64, "case_phv.1", "models_hv_pfet.spice", 1.175e-8, 1.94e-10),
])
def test_thick_oxide_bin(model, width, bin_name, source, toxe, overlap):
    print(f"finding the bin of {model} at W = {width} um, L = 0.5 um")
    device = bench.Device("Xmn8", model, width, 0.5, 1.0)
    parameters = bench.model_parameters(CASES / "models_hv.spice", device)
    assert (parameters.bin_name, parameters.source.name, parameters.epsrox) == (bin_name, source, 3.9)
    assert (parameters.toxe, parameters.cgso, parameters.cgdo) == (
        pytest.approx(toxe), pytest.approx(overlap), pytest.approx(overlap))


def test_thick_oxide_hand_figure():
    oxide = 3.9 * 8.8541878128e-12
    expected = (0.42e-6 * 0.5e-6 * oxide / 1.16e-8 + 0.42e-6 * 2 * 2.75e-10
                + 0.64e-6 * 0.5e-6 * oxide / 1.175e-8 + 0.64e-6 * 2 * 1.94e-10 + 5.78e-17)
    hand = bench.hand_figure(CASES / "schematic_hv.spice", CASES / "schematic_hv.spice",
                             CASES / "models_hv.spice", "obm_hv__tgff_1")
    assert hand == pytest.approx(expected)


@pytest.mark.parametrize("case, message", [
    ("no_toxe", "case_nhv.1 of sky130_fd_pr__nfet_g5v0d10v5 has no toxe"),
    ("no_cgdo", "case_nhv.1 of sky130_fd_pr__nfet_g5v0d10v5 has no cgdo"),
    ("no_epsrox", "case_nhv.1 of sky130_fd_pr__nfet_g5v0d10v5 has no epsrox"),
    ("unknown_ratio", "depends on sw_func_tox_hv_scale"),
    ("no_wmax", "bin case_nhv.1 has no wmax"),
    ("missing_include", "no model file"),
    ("self_include", "includes itself"),
    ("library_section", "library section"),
])
def test_garbled_thick_oxide_models_fail(case, message, tmp_path):
    text = (CASES / "models_hv.spice").read_text()
    shutil.copy(CASES / "models_hv_pfet.spice", tmp_path)
    if case == "no_toxe":
        text = text.replace("epsrox = 3.9 toxe = 1.16E-8", "epsrox = 3.9")
    elif case == "no_cgdo":
        text = text.replace("cgdo = {2.75E-10/sw_func_tox_hv_ratio}", "")
    elif case == "no_epsrox":
        text = text.replace("epsrox = 3.9 toxe = 1.16E-8", "toxe = 1.16E-8")
    elif case == "unknown_ratio":
        text = text.replace("sw_func_tox_hv_ratio", "sw_func_tox_hv_scale")
    elif case == "no_wmax":
        text = text.replace("+ wmax = 7.5E-7 epsrox", "+ epsrox")
    elif case == "missing_include":
        (tmp_path / "models_hv_pfet.spice").unlink()
    elif case == "self_include":
        text = text.replace(".include models_hv_pfet.spice", ".include models_hv.spice")
    elif case == "library_section":
        text = text.replace(".include models_hv_pfet.spice", ".lib models_hv_pfet.spice tt")
    assert case == "missing_include" or text != (CASES / "models_hv.spice").read_text()
    (tmp_path / "models_hv.spice").write_text(text)
    print(f"reading thick-oxide models with {case.replace('_', ' ')}")
    device = bench.Device("Xmn8", "sky130_fd_pr__nfet_g5v0d10v5", 0.42, 0.5, 1.0)
    with pytest.raises(bench.CheckError, match=message):
        bench.model_parameters(tmp_path / "models_hv.spice", device)


def test_missing_corner_tables_fail(tmp_path):
    path = tmp_path / "empty.toml"
    path.write_text('kind = "cells"\n')
    with pytest.raises(bench.CheckError, match="no \\[\\[corner\\]\\] tables"):
        bench.read_corners(path)


def write_config(path, corner, vdd, cells):
    """Write a sign-off configuration of one tt corner and return its path."""
    names = ", ".join(f'"{cell}"' for cell in cells)
    path.write_text(f'[[corner]]\nname = "{corner}"\nprocess = "tt"\nvdd = {vdd}\ntemp = 25\n\n'
                    f'[library]\ncells = [{names}]\n')
    return path


@pytest.fixture
def one_corner(tmp_path, monkeypatch):
    """Return the arguments of a run on one tt corner with ngspice replaced."""
    config = write_config(tmp_path / "case.toml", "tt_025C_1v80", 1.8, ["obm_lv__tgff_1"])
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    monkeypatch.setattr(bench, "measure_corner", lambda *arguments, **options: 1.9e-15)
    monkeypatch.setattr(bench, "hand_figure", lambda *arguments, **options: 2.0e-15)
    lib_dir = tmp_path / "lib"
    lib_dir.mkdir()
    return lib_dir, ["--config", str(config), "--lib-dir", str(lib_dir),
                     "--netlist", str(CASES / "schematic.spice"),
                     "--schematic", str(CASES / "schematic.spice"), "--out", str(tmp_path / "build")]


@pytest.fixture
def hv_corner(tmp_path, monkeypatch):
    """Return the arguments of a run of obm_hv__tgff_1 with ngspice replaced, and its calls."""
    config = write_config(tmp_path / "case.toml", "tt_025C_5v00", 5.0, ["obm_hv__tgff_1"])
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    calls = []

    # Record the cell that each step receives
    def measure(corner, netlist, ports, pdk_root, out, cell):
        calls.append(("measure", cell))
        return 2.8e-15

    def hand(schematic, netlist, models, cell):
        calls.append(("hand", cell))
        return 2.8e-15

    monkeypatch.setattr(bench, "measure_corner", measure)
    monkeypatch.setattr(bench, "hand_figure", hand)
    lib_dir = tmp_path / "lib"
    lib_dir.mkdir()
    return lib_dir, calls, ["--config", str(config), "--lib-dir", str(lib_dir), "--cell", "obm_hv__tgff_1",
                            "--netlist", str(CASES / "schematic_hv.spice"),
                            "--schematic", str(CASES / "schematic_hv.spice"), "--out", str(tmp_path / "build")]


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


def test_run_of_hv_cell_passes(hv_corner, capsys):
    lib_dir, calls, arguments = hv_corner
    shutil.copy(CASES / "hv_tgff_1.lib", lib_dir / "obm_hv__tt_025C_5v00.lib")
    assert bench.main(arguments) == 0
    assert calls == [("measure", "obm_hv__tgff_1"), ("hand", "obm_hv__tgff_1")]
    assert "obm_hv__tt_025C_5v00.lib" in capsys.readouterr().out


@pytest.mark.parametrize("case, message", [
    ("lv_liberty_name", "no Liberty file"),
    ("lv_cell_in_liberty", "no cell obm_hv__tgff_1"),
    ("lv_netlist", "no complete .subckt obm_hv__tgff_1"),
    ("lv_configuration", "obm_hv__tgff_1 is not in the cells"),
    ("no_library_name", "is not LIBRARY__NAME"),
])
def test_run_of_hv_cell_fails_on_wrong_input(case, message, hv_corner, capsys):
    lib_dir, _, arguments = hv_corner
    shutil.copy(CASES / "hv_tgff_1.lib", lib_dir / "obm_hv__tt_025C_5v00.lib")
    if case == "lv_liberty_name":
        (lib_dir / "obm_hv__tt_025C_5v00.lib").rename(lib_dir / "obm_lv__tt_025C_5v00.lib")
    elif case == "lv_cell_in_liberty":
        shutil.copy(CASES / "tgff_1.lib", lib_dir / "obm_hv__tt_025C_5v00.lib")
    elif case == "lv_netlist":
        arguments[arguments.index("--netlist") + 1] = str(CASES / "schematic.spice")
    elif case == "lv_configuration":
        write_config(Path(arguments[1]), "tt_025C_5v00", 5.0, ["obm_lv__tgff_1"])
    elif case == "no_library_name":
        arguments[arguments.index("--cell") + 1] = "tgff_1"
    print(f"running obm_hv__tgff_1 with {case.replace('_', ' ')}")
    assert bench.main(arguments) == 1
    assert message in capsys.readouterr().out


@pytest.mark.parametrize("configured", [True, False], ids=["configured", "not_configured"])
def test_run_takes_schematic_from_configuration(configured, hv_corner, monkeypatch, capsys):
    lib_dir, _, arguments = hv_corner
    shutil.copy(CASES / "hv_tgff_1.lib", lib_dir / "obm_hv__tt_025C_5v00.lib")
    config = Path(arguments[1])
    if configured:
        config.write_text(config.read_text() + 'schematic = "cells/hv/{cell}.spice"\n')
    at = arguments.index("--schematic")
    del arguments[at:at + 2]

    # Record the schematic that the hand calculation receives
    schematics = []
    monkeypatch.setattr(bench, "hand_figure", lambda schematic, *rest: schematics.append(schematic) or 2.8e-15)
    print(f"running without --schematic, {'with' if configured else 'without'} a [library] schematic")
    if configured:
        assert bench.main(arguments) == 0
        assert schematics == [Path("cells/hv/obm_hv__tgff_1.spice")]
    else:
        assert bench.main(arguments) == 1
        assert "no [library] schematic" in capsys.readouterr().out
