"""CLK capacitance check of a flip-flop."""

# This testbench checks the CLK capacitance that the Liberty files give for
# a flip-flop, obm_lv__tgff_1 unless --cell names another, against an AC
# small-signal analysis in ngspice, and the AC figure at tt against a hand
# calculation from the schematic and the PDK's model file. It shares no code
# or method with obmove char, which integrates the charge that a ramped
# source delivers.
#
# Run it from the repository root after signoff extract has written the
# extracted netlist:
#
#     build/venv/bin/python benches/clk_capacitance.py --config signoff/obm_lv.toml --lib-dir lib/lv
#
# For the 5 V library, name the cell and its configuration:
#
#     build/venv/bin/python benches/clk_capacitance.py --config signoff/obm_hv.toml \
#         --lib-dir lib/hv --cell obm_hv__tgff_1
#
# The Liberty file of a corner is LIBRARY__CORNER.lib in --lib-dir, where
# LIBRARY is the part of the cell name before the double underscore. The cell
# must be listed in the [library] table of the configuration. It exits 0 only
# when every figure it compares is within tolerance. The figures quoted below
# are those of obm_lv__tgff_1.
#
# A small-signal capacitance is dQ/dV at one bias. Charge over swing is the
# mean of dQ/dV over the whole swing, so the testbench integrates C(V) over
# BIAS_POINTS bias levels from 0 V to vdd and divides by vdd. That swing
# average is the figure it compares. The values at the rails are printed for
# information only. At tt they were 1.66 fF with CLK low and 1.45 fF with CLK
# high, against a swing average of 1.92 fF. Near the trip point of the first
# clock-buffer stage C(V) peaks at 7.7 fF, because the stage's gain multiplies
# the coupling from CLK to clkb (the Miller effect).

import argparse
import math
import os
import re
import subprocess
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from liberty.parser import parse_liberty

DEFAULT_CELL = "obm_lv__tgff_1"
PIN = "CLK"
PORTS = ("CLK", "D", "VGND", "VNB", "VPB", "VPWR", "Q")

# Sample the swing densely, because the Miller peak is about 0.1 V wide.
# At tt the swing average of obm_lv__tgff_1 was 1.657 fF with 5 points,
# 1.896 fF with 37, 1.921 fF with 73, 1.918 fF with 181 and 1.906 fF with
# 361. That of obm_hv__tgff_1 was 2.780 fF with 91, 2.775 fF with 181 and
# 2.765 fF with 361.
BIAS_POINTS = 181

# Use a low frequency where the admittance is capacitive
FREQUENCY = 1e6

# Fail a bias point whose conductance exceeds this share of its susceptance
CAPACITIVE_LIMIT = 0.1

# Liberty against AC. Both figures are the charge between two settled states
# divided by vdd, so they should differ only by numerical error. The swing
# average moved by 1 % between 73, 181 and 361 points, and the Liberty
# values of obm_lv__tgff_1 were 0.993 of it at tt and 1.012 at ss, those of
# obm_hv__tgff_1 0.997 at tt and 0.998 at ss. This deck with D driven
# instead of CLK gave 1.37 fF with CLK high and 1.48 fF with CLK low at tt
# for obm_lv__tgff_1, so a swapped CLK and D pin reads 0.77 of the CLK
# figure or less. A tolerance of 10 % fails that swap and a factor of 2 with
# margin, and passes the numerical error.
LIBERTY_TOLERANCE = 0.10

# Hand figure against AC at tt. The gate capacitance of a MOSFET varies with
# bias. The off device of the stage sits in depletion and gives less than
# W L Cox, while the Miller effect doubles the coupling to clkb over a full
# swing, and the hand figure counts neither. It is a rough check. It takes
# epsrox, toxe, cgso and cgdo from the bins of continuous/models_fet.spice
# that hold each device, nshort_model.48 and phighvt_model.40 for
# obm_lv__tgff_1, nhv_model.56 and phv_model.49 for obm_hv__tgff_1. It leaves
# out the fringe term cf, which adds less than 0.02 fF in all four. At tt it
# gave 2.02 fF for obm_lv__tgff_1, 1.05 of the AC figure, and 2.76 fF for
# obm_hv__tgff_1, 0.995 of it. A factor of 2 is at least 50 % off, past the
# 35 % tolerance.
HAND_TOLERANCE = 0.35

# Stop where a bin lacks one of these, because BSIM4 would derive cgso and
# cgdo from other parameters and a default toxe is not the PDK's oxide
HAND_PARAMETERS = ("epsrox", "toxe", "cgso", "cgdo")

# Scale Liberty capacitance units to farads
CAPACITANCE_UNITS = {"ff": 1e-15, "pf": 1e-12, "nf": 1e-9}

# Scale SPICE suffixes, longest first
SPICE_SUFFIXES = (("meg", 1e6), ("t", 1e12), ("g", 1e9), ("k", 1e3), ("m", 1e-3),
                  ("u", 1e-6), ("n", 1e-9), ("p", 1e-12), ("f", 1e-15), ("a", 1e-18))

# Evaluate the model expressions at tt, where both oxides equal their nominal
# thickness. parameters_fet_tt.spice sets sw_tox_lv_corner to 4.148e-09 and
# sw_tox_hv_corner to 1.16e-08, which models_global.spice gives as
# sw_tox_lv_nom and sw_tox_hv_nom.
TT_PARAMETERS = {"sw_func_tox_lv_ratio": 1.0, "sw_func_tox_hv_ratio": 1.0}

VACUUM_PERMITTIVITY = 8.8541878128e-12

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
RESULT_LINE = re.compile(r"^clk_capacitance bias=(\S+) susceptance=(\S+) conductance=(\S+)\s*$")
ERROR_LINE = re.compile(r"\berror\b|aborted|singular matrix|timestep too small|no such vector",
                        re.IGNORECASE)


class CheckError(Exception):
    """A figure that could not be made or read."""


@dataclass
class Corner:
    name: str
    process: str
    vdd: float
    temp: float


@dataclass
class Device:
    name: str
    model: str
    width: float  # um
    length: float  # um
    multiplier: float


@dataclass
class ModelParameters:
    model: str
    bin_name: str
    epsrox: float
    toxe: float  # m
    cgso: float  # F/m
    cgdo: float  # F/m
    source: Path = None  # file that holds the bin


def read_corners(config):
    """Return the corners of a sign-off configuration."""
    path = Path(config)
    if not path.is_file():
        raise CheckError(f"no configuration {path}")
    with open(path, "rb") as handle:
        data = tomllib.load(handle)
    corners = []
    for table in data.get("corner", []):
        try:
            corners.append(Corner(str(table["name"]), str(table["process"]),
                                  float(table["vdd"]), float(table["temp"])))
        except KeyError as error:
            raise CheckError(f"{path}: a [[corner]] table has no {error.args[0]}") from None
    if not corners:
        raise CheckError(f"{path}: no [[corner]] tables")
    return corners


def library_name(cell):
    """Return the library of a cell, the part of its name before the double underscore."""
    library, separator, name = cell.partition("__")
    if not separator or not library or not name:
        raise CheckError(f"cell name {cell!r} is not LIBRARY__NAME")
    return library


def liberty_path(lib_dir, cell, corner_name):
    """Return the Liberty file of a cell's library at one corner."""
    return Path(lib_dir) / f"{library_name(cell)}__{corner_name}.lib"


def library_schematic(config, cell):
    """Return the schematic that a configuration names for a cell, or None."""
    path = Path(config)
    if not path.is_file():
        raise CheckError(f"no configuration {path}")
    with open(path, "rb") as handle:
        library = tomllib.load(handle).get("library", {})

    # Refuse a cell of another library, whose corners would not fit
    if cell not in library.get("cells", []):
        raise CheckError(f"{path}: {cell} is not in the cells of its [library] table")
    pattern = library.get("schematic")
    return Path(pattern.format(cell=cell)) if pattern else None


def spice_number(text):
    """Return the value of a SPICE number such as 1.5e-17 or 0.42u."""
    match = re.fullmatch(rf"({NUMBER})([a-zA-Z]*)", text.strip())
    if not match:
        raise CheckError(f"not a number: {text!r}")
    value, suffix = float(match.group(1)), match.group(2).lower()
    for name, scale in SPICE_SUFFIXES:
        if suffix.startswith(name):
            return value * scale
    return value


def spice_lines(text):
    """Return the lines of a SPICE file with continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def subckt_body(path, cell):
    """Return the port list and the element lines of one subckt."""
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"no netlist {path}")
    ports, body = None, []
    for line in spice_lines(path.read_text()):
        words = line.split()
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == cell:
            ports = [word for word in words[2:] if "=" not in word]
            continue
        if ports is not None:
            if words[0].lower() == ".ends":
                return ports, body
            body.append(line)
    raise CheckError(f"{path}: no complete .subckt {cell}")


def write_deck(corner, netlist, ports, pdk_root, cell=DEFAULT_CELL):
    """Return the ngspice deck that sweeps the CLK bias and runs one AC point at each."""
    library = Path(pdk_root) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    lines = [f"* {PIN} capacitance of {cell} at {corner.name}",
             f".lib {library} {corner.process}",
             f".temp {corner.temp:g}",
             f".include {Path(netlist).resolve()}"]

    # Connect the cell in the port order of its subckt line
    if sorted(ports) != sorted(PORTS):
        raise CheckError(f"{netlist}: subckt {cell} has ports {' '.join(ports)}, not {' '.join(PORTS)}")
    lines.append(f"Xcell {' '.join(port.lower() for port in ports)} {cell}")

    # Hold the supplies and D, and bias CLK with a 1 V AC source
    lines += [f"Vvpwr vpwr 0 {corner.vdd:g}", f"Vvpb vpb 0 {corner.vdd:g}",
              "Vvgnd vgnd 0 0", "Vvnb vnb 0 0", "Vd d 0 0", "Vclk clk 0 dc 0 ac 1"]

    # Destroy the old plots before each point, so that a failed analysis
    # leaves no vector behind and its line cannot carry a stale value
    lines += [".control", "set num_threads=1"]
    for bias in bias_levels(corner.vdd):
        lines += ["destroy all",
                  f"alter Vclk dc = {bias:.9g}",
                  f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}",
                  "let susceptance = -imag(i(Vclk))",
                  "let conductance = -real(i(Vclk))",
                  f"echo clk_capacitance bias={bias:.9g} susceptance=$&susceptance conductance=$&conductance"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def bias_levels(vdd):
    """Return the CLK bias levels from 0 V to vdd."""
    return [vdd * index / (BIAS_POINTS - 1) for index in range(BIAS_POINTS)]


def run_ngspice(deck, run_dir):
    """Run ngspice in batch on one deck in its own folder and return its output."""
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    deck_path = run_dir / "clk_capacitance.sp"
    deck_path.write_text(deck)

    # Skip user start-up files, so that only the deck sets options
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        result = subprocess.run(["ngspice", "-b", "-n", deck_path.name], cwd=run_dir,
                                capture_output=True, text=True, env=environment)
    except FileNotFoundError:
        raise CheckError("ngspice is not on PATH") from None
    (run_dir / "ngspice.out").write_text(result.stdout)
    (run_dir / "ngspice.err").write_text(result.stderr)
    if result.returncode != 0:
        raise CheckError(f"ngspice exited with {result.returncode}, see {run_dir / 'ngspice.err'}")
    for line in (result.stdout + result.stderr).splitlines():
        if ERROR_LINE.search(line):
            raise CheckError(f"ngspice reported {line.strip()!r}, see {run_dir}")
    return result.stdout


def parse_capacitances(output, biases):
    """Return C at each bias from the ngspice output, checking every point."""
    points = []
    for line in output.splitlines():
        if not line.startswith("clk_capacitance"):
            continue
        match = RESULT_LINE.match(line.strip())
        if not match:
            raise CheckError(f"unreadable ngspice line {line.strip()!r}")
        try:
            bias, susceptance, conductance = (float(value) for value in match.groups())
        except ValueError:
            raise CheckError(f"no number in ngspice line {line.strip()!r}") from None
        points.append((bias, susceptance, conductance))
    if len(points) != len(biases):
        raise CheckError(f"ngspice gave {len(points)} of {len(biases)} bias points")

    # Check each point is the expected bias and capacitive
    capacitances = []
    for (bias, susceptance, conductance), expected in zip(points, biases):
        if abs(bias - expected) > 1e-6:
            raise CheckError(f"ngspice gave bias {bias} V where {expected:.6g} V was expected")
        if not math.isfinite(susceptance) or susceptance <= 0:
            raise CheckError(f"susceptance {susceptance} S at {bias:.3f} V is not capacitive")
        if abs(conductance) > CAPACITIVE_LIMIT * susceptance:
            raise CheckError(f"conductance {conductance} S at {bias:.3f} V is more than "
                             f"{CAPACITIVE_LIMIT:.0%} of the susceptance {susceptance} S")
        capacitances.append(susceptance / (2 * math.pi * FREQUENCY))
    return capacitances


def swing_average(biases, capacitances):
    """Return the integral of C(V) dV over the swing divided by the swing."""
    if len(biases) < 2 or len(biases) != len(capacitances):
        raise CheckError("the swing average needs two or more points")
    area = sum((biases[index + 1] - biases[index]) * (capacitances[index + 1] + capacitances[index]) / 2
               for index in range(len(biases) - 1))
    return area / (biases[-1] - biases[0])


def name_of(value):
    """Return a Liberty name without its quotes."""
    return str(getattr(value, "value", value)).strip('"')


def liberty_capacitance(path, cell=DEFAULT_CELL, pin=PIN):
    """Return the capacitance of one pin of one cell in a Liberty file, in farads."""
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"no Liberty file {path}")
    try:
        library = parse_liberty(path.read_text())
    except Exception as error:
        raise CheckError(f"{path}: not readable as Liberty ({error})") from None

    # Read the capacitance unit
    units = library.get_attributes("capacitive_load_unit")
    if not units:
        raise CheckError(f"{path}: no capacitive_load_unit")
    scale, unit = units[0][0], name_of(units[0][1]).lower()
    if unit not in CAPACITANCE_UNITS:
        raise CheckError(f"{path}: unknown capacitance unit {unit}")

    # Find the cell and the pin
    cells = [group for group in library.get_groups("cell") if name_of(group.args[0]) == cell]
    if not cells:
        raise CheckError(f"{path}: no cell {cell}")
    pins = [group for group in cells[0].get_groups("pin") if name_of(group.args[0]) == pin]
    if not pins:
        raise CheckError(f"{path}: cell {cell} has no pin {pin}")
    value = pins[0].get("capacitance")
    if value is None:
        raise CheckError(f"{path}: pin {pin} of {cell} has no capacitance")
    return float(value) * float(scale) * CAPACITANCE_UNITS[unit]


def compare(reference, measured, tolerance):
    """Return the ratio of measured to reference and whether it is within tolerance."""
    if reference <= 0:
        raise CheckError(f"reference {reference} is not positive")
    ratio = measured / reference
    return ratio, abs(ratio - 1) <= tolerance


def clock_devices(schematic, cell=DEFAULT_CELL, pin=PIN):
    """Return the MOSFETs of a schematic whose gate is on the pin."""
    _, body = subckt_body(schematic, cell)
    devices = []
    for line in body:
        words = line.split()
        if words[0][0].lower() not in "xm":
            continue
        positional = [word for word in words[1:] if "=" not in word]
        parameters = {}
        for word in words[1:]:
            if "=" in word:
                key, value = word.split("=", 1)
                parameters[key.lower()] = value

        # Take d g s b and the model, as the PDK's FET subckts have them
        if len(positional) != 5 or "fet" not in positional[4].lower():
            continue
        if positional[1].lower() != pin.lower():
            continue
        if "w" not in parameters or "l" not in parameters:
            raise CheckError(f"{schematic}: {words[0]} has no w or l")
        multiplier = spice_number(parameters.get("mult", parameters.get("m", "1")))
        devices.append(Device(words[0], positional[4], spice_number(parameters["w"]),
                              spice_number(parameters["l"]), multiplier))
    if not devices:
        raise CheckError(f"{schematic}: no device of {cell} has its gate on {pin}")
    return devices


def model_value(text, name):
    """Return a model parameter, evaluating a division by a tt parameter."""
    match = re.fullmatch(rf"[{{']?\s*({NUMBER})\s*(?:/\s*(\w+))?\s*[}}']?", text.strip())
    if not match:
        raise CheckError(f"model parameter {name} = {text} is not a number")
    value = float(match.group(1))
    if match.group(2):
        if match.group(2) not in TT_PARAMETERS:
            raise CheckError(f"model parameter {name} = {text} depends on {match.group(2)}")
        value /= TT_PARAMETERS[match.group(2)]
    return value


def model_lines(models, parents=()):
    """Return the lines of a model file and of the files it includes, each with its file."""
    path = Path(models)
    if not path.is_file():
        raise CheckError(f"no model file {path}")
    if path.resolve() in parents:
        raise CheckError(f"{path} includes itself")
    parents = parents + (path.resolve(),)
    lines = []
    for line in spice_lines(path.read_text()):
        words = line.split()
        keyword = words[0].lower()

        # Follow an include from the folder of its file, as ngspice does
        if keyword in (".include", ".inc"):
            if len(words) < 2:
                raise CheckError(f"{path}: {line!r} names no file")
            target = Path(words[1].strip("'\""))
            lines += model_lines(target if target.is_absolute() else path.parent / target, parents)

        # Stop at a library section, because the hand figure would have to choose a corner
        elif keyword == ".lib":
            raise CheckError(f"{path}: {line!r} is a library section, which the hand calculation does not read")
        else:
            lines.append((path, line))
    return lines


def model_parameters(models, device):
    """Return epsrox, toxe, cgso and cgdo of the model bin that holds a device."""
    lines = model_lines(models)

    # Find the BSIM model that the PDK's FET subckt instantiates
    base = None
    inside = False
    for _, line in lines:
        words = line.split()
        if words[0].lower() == ".subckt":
            inside = len(words) > 1 and words[1] == device.model
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0][0].lower() == "m":
            base = [word for word in words[1:] if "=" not in word][4]
            break
    if base is None:
        raise CheckError(f"{models}: no subckt {device.model} with a MOSFET")

    # Pick the bin whose L and W ranges hold the device, in metres
    length, width = device.length * 1e-6, device.width * 1e-6
    for source, line in lines:
        words = line.split()
        if words[0].lower() != ".model" or len(words) < 2 or not words[1].startswith(base + "."):
            continue
        values = dict((key.lower(), value) for key, value in
                      re.findall(r"(\w+)\s*=\s*(\{[^}]*\}|'[^']*'|\S+)", line))
        for name in ("lmin", "lmax", "wmin", "wmax"):
            if name not in values:
                raise CheckError(f"{source}: bin {words[1]} has no {name}")
        low = model_value(values["lmin"], "lmin"), model_value(values["wmin"], "wmin")
        high = model_value(values["lmax"], "lmax"), model_value(values["wmax"], "wmax")
        margin = 1e-12
        if low[0] - margin <= length < high[0] - margin and low[1] - margin <= width < high[1] - margin:
            missing = [name for name in HAND_PARAMETERS if name not in values]
            if missing:
                raise CheckError(f"{source}: bin {words[1]} of {device.model} has no {' '.join(missing)}, "
                                 f"and the hand calculation takes no default for it")
            epsrox, toxe, cgso, cgdo = (model_value(values[name], name) for name in HAND_PARAMETERS)
            return ModelParameters(device.model, words[1], epsrox, toxe, cgso, cgdo, Path(source))
    raise CheckError(f"{models}: no bin of {base} holds W = {device.width} um, L = {device.length} um")


def gate_capacitance(device, parameters):
    """Return W L Cox plus the source and drain overlap of one device, in farads."""
    width, length = device.width * 1e-6, device.length * 1e-6
    oxide = parameters.epsrox * VACUUM_PERMITTIVITY / parameters.toxe
    return device.multiplier * (width * length * oxide + width * (parameters.cgso + parameters.cgdo))


def wiring_capacitance(netlist, cell=DEFAULT_CELL, pin=PIN):
    """Return the sum of the capacitors of an extracted netlist that touch the pin."""
    _, body = subckt_body(netlist, cell)
    total, count = 0.0, 0
    for line in body:
        words = line.split()
        if words[0][0].lower() != "c" or len(words) < 4:
            continue
        nodes = [word.lower() for word in words[1:3]]
        if pin.lower() in nodes and nodes[0] != nodes[1]:
            total += spice_number(words[3])
            count += 1
    return total, count


def hand_figure(schematic, netlist, models, cell=DEFAULT_CELL, log=print):
    """Return the hand-calculated CLK capacitance at tt, printing each term."""
    total = 0.0
    for device in clock_devices(schematic, cell):
        parameters = model_parameters(models, device)
        capacitance = gate_capacitance(device, parameters)
        total += capacitance
        oxide = parameters.epsrox * VACUUM_PERMITTIVITY / parameters.toxe
        log(f"  hand: {device.name} {device.model} W = {device.width:g} um L = {device.length:g} um, "
            f"bin {parameters.bin_name} of {parameters.source}, epsrox = {parameters.epsrox:g}, "
            f"toxe = {parameters.toxe:.4g} m "
            f"(Cox = {oxide * 1e3:.3f} fF/um2), cgso = {parameters.cgso:.4g} F/m, "
            f"cgdo = {parameters.cgdo:.4g} F/m, C = {capacitance * 1e15:.3f} fF")
    wiring, count = wiring_capacitance(netlist, cell)
    log(f"  hand: wiring of {PIN} from {count} extracted capacitors = {wiring * 1e15:.3f} fF")
    return total + wiring


def measure_corner(corner, netlist, ports, pdk_root, out, cell=DEFAULT_CELL, log=print):
    """Return the swing average and the rail values of C at one corner."""
    run_dir = Path(out) / corner.name
    biases = bias_levels(corner.vdd)
    log(f"{corner.name}: ngspice AC at {FREQUENCY / 1e6:g} MHz on {len(biases)} {PIN} bias points "
        f"from 0 to {corner.vdd:g} V in {run_dir}")
    output = run_ngspice(write_deck(corner, netlist, ports, pdk_root, cell), run_dir)
    capacitances = parse_capacitances(output, biases)

    # Keep C(V) for inspection
    rows = ["bias_v,capacitance_f"] + [f"{bias:.6g},{value:.6e}" for bias, value in zip(biases, capacitances)]
    (run_dir / "capacitance.csv").write_text("\n".join(rows) + "\n")

    average = swing_average(biases, capacitances)
    low, high = capacitances[0], capacitances[-1]
    peak = max(range(len(biases)), key=lambda index: capacitances[index])
    log(f"{corner.name}: C at 0 V = {low * 1e15:.3f} fF, at {corner.vdd:g} V = {high * 1e15:.3f} fF, "
        f"mean of rails = {(low + high) / 2 * 1e15:.3f} fF (information only)")
    log(f"{corner.name}: peak {capacitances[peak] * 1e15:.3f} fF at {biases[peak]:.3f} V, "
        f"swing average = {average * 1e15:.3f} fF")
    return average


def verdict(passed):
    """Return the word for a comparison."""
    return "PASS" if passed else "MISS"


def main(argv=None):
    parser = argparse.ArgumentParser(description=f"Check the {PIN} capacitance of a flip-flop by AC analysis")
    parser.add_argument("--config", default="signoff/obm_lv.toml", help="sign-off configuration with [[corner]] tables")
    parser.add_argument("--lib-dir", default="lib/lv", help="folder of the Liberty files LIBRARY__CORNER.lib")
    parser.add_argument("--cell", default=DEFAULT_CELL, help="flip-flop to check, named LIBRARY__NAME")
    parser.add_argument("--netlist", help="extracted netlist, build/extracted/CELL.spice unless given")
    parser.add_argument("--schematic", help="schematic netlist, the configuration's [library] schematic unless given")
    parser.add_argument("--out", default="build/clk_capacitance", help="build folder of the ngspice runs")
    arguments = parser.parse_args(argv)
    cell = arguments.cell
    netlist = arguments.netlist or f"build/extracted/{cell}.spice"

    failures = []
    print("Note: a small-signal capacitance at a rail is not the same quantity as charge over swing.")
    print(f"This check compares the swing average of C(V) over {BIAS_POINTS} bias points instead.")

    # Read the corners, the schematic name and the extracted netlist
    try:
        library_name(cell)
        corners = read_corners(arguments.config)
        configured = library_schematic(arguments.config, cell)
        schematic = arguments.schematic or configured
        if schematic is None:
            raise CheckError(f"{arguments.config}: no [library] schematic, give --schematic")
        ports, _ = subckt_body(netlist, cell)
        pdk_root = os.environ.get("PDK_ROOT")
        if not pdk_root:
            raise CheckError("PDK_ROOT is not set")
    except CheckError as error:
        print(f"FAIL: {error}")
        return 1
    print(f"Checking {PIN} of {cell} at {len(corners)} corners of {arguments.config}")
    print(f"Read ports {' '.join(ports)} from {netlist}")

    # Measure each corner and read its Liberty value
    rows = []
    measured = {}
    for corner in corners:
        try:
            measured[corner.name] = measure_corner(corner, netlist, ports, pdk_root, arguments.out, cell)
        except CheckError as error:
            failures.append(f"{corner.name}: {error}")
            print(f"FAIL: {corner.name}: {error}")
            continue
        liberty_file = liberty_path(arguments.lib_dir, cell, corner.name)
        try:
            liberty = liberty_capacitance(liberty_file, cell)
        except CheckError as error:
            failures.append(f"{corner.name}: {error}")
            print(f"FAIL: {corner.name}: {error}")
            rows.append((corner.name, None, measured[corner.name], None, "FAIL"))
            continue
        print(f"{corner.name}: Liberty {PIN} capacitance = {liberty * 1e15:.3f} fF from {liberty_file}")
        ratio, passed = compare(measured[corner.name], liberty, LIBERTY_TOLERANCE)
        if not passed:
            failures.append(f"{corner.name}: Liberty is {ratio:.3f} times the AC figure")
        rows.append((corner.name, liberty, measured[corner.name], ratio, verdict(passed)))

    # Work out the hand figure at the first tt corner
    hand_row = None
    typical = [corner for corner in corners if corner.process == "tt"]
    if not typical:
        failures.append("no tt corner for the hand calculation")
        print("FAIL: no tt corner for the hand calculation")
    elif typical[0].name in measured:
        models = Path(pdk_root) / "sky130A" / "libs.tech" / "combined" / "continuous" / "models_fet.spice"
        print(f"{typical[0].name}: hand calculation from {schematic} and {models}")
        try:
            hand = hand_figure(schematic, netlist, models, cell)
            ratio, passed = compare(measured[typical[0].name], hand, HAND_TOLERANCE)
            if not passed:
                failures.append(f"{typical[0].name}: hand figure is {ratio:.3f} times the AC figure")
            hand_row = (typical[0].name, hand, measured[typical[0].name], ratio, verdict(passed))
        except CheckError as error:
            failures.append(f"{typical[0].name}: hand calculation: {error}")
            print(f"FAIL: {typical[0].name}: hand calculation: {error}")

    # Print the results
    print()
    print(f"{'corner':<16}{'Liberty pF':>12}{'AC pF':>12}{'ratio':>8}{'tolerance':>11}  result")
    for name, liberty, average, ratio, result in rows:
        liberty_text = "-" if liberty is None else f"{liberty * 1e12:.6f}"
        ratio_text = "-" if ratio is None else f"{ratio:.3f}"
        print(f"{name:<16}{liberty_text:>12}{average * 1e12:>12.6f}{ratio_text:>8}"
              f"{LIBERTY_TOLERANCE:>10.0%}  {result}")
    if hand_row:
        name, hand, average, ratio, result = hand_row
        print(f"{'corner':<16}{'hand pF':>12}{'AC pF':>12}{'ratio':>8}{'tolerance':>11}  result")
        print(f"{name:<16}{hand * 1e12:>12.6f}{average * 1e12:>12.6f}{ratio:>8.3f}"
              f"{HAND_TOLERANCE:>10.0%}  {result}")
    print()
    if failures:
        print(f"{len(failures)} failed:")
        for failure in failures:
            print(f"  {failure}")
        return 1
    print("All figures within tolerance")
    return 0


if __name__ == "__main__":
    sys.exit(main())
