"""inv_1 against the PDK's tables."""

# This study simulates sky130_fd_sc_hd__inv_1 at four grid points of the PDK's
# tt_025C_1v80 tables and prints each delay and slew beside the table value.
# It writes its own ngspice deck and shares no code with obmove char, so its
# row for the extracted netlist with the combined models is a second
# simulation of obmove char. The other rows each change one thing.
#
#   extracted        the netlist of signoff extract, C-only parasitics
#   extracted less C the same devices with every extracted capacitor removed
#   pdk netlist      the PDK's own subcircuit, whose devices have no ad, as, pd, ps
#
# Each of these runs once with the combined models that obmove char uses and
# once with the discrete models of libs.tech/ngspice.
#
# Run it from the repository root after signoff extract and, for the obmove
# char row, after obmove char has written its Liberty file:
#
#     make char-reference
#     build/venv/bin/python benches/reference_inv_1.py
#
# It gates nothing and always exits 0 once every figure is measured.

import argparse
import concurrent.futures
import json
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

from liberty.parser import parse_liberty

CELL = "sky130_fd_sc_hd__inv_1"
VDD = 1.8
TEMPERATURE = 25

# Grid points of the PDK's tables, in ns and pF
SLEWS_NS = [0.0230506, 0.282311]
LOADS_PF = [0.00133517, 0.0254232]

# Ramp the input rail to rail so that its 20 % to 80 % time is the table slew
SLEW_SPAN = 0.6

# Time the two input edges, and let each settle for several ns
RISE_START_NS = 1.0
FALL_START_NS = 7.0
STOP_NS = 13.0
MAX_STEP_PS = 1.0

MODELS = {
    "combined": "libs.tech/combined/sky130.lib.spice",
    "discrete": "libs.tech/ngspice/sky130.lib.spice",
}
NETLISTS = ("extracted", "extracted less C", "pdk netlist")
PORTS = ("A", "VGND", "VNB", "VPB", "VPWR", "Y")

# Read "name = value" lines of meas
VALUE_LINE = re.compile(r"^\s*(\w+)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)")


class StudyError(Exception):
    """A study that cannot run or a figure that cannot be measured."""


def subckt_text(path, cell):
    """Return the lines of one subcircuit of a netlist, from .subckt to .ends."""
    if not Path(path).is_file():
        raise StudyError(f"no netlist at {path}")
    lines = Path(path).read_text().splitlines()
    for start, line in enumerate(lines):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == cell:
            break
    else:
        raise StudyError(f"{path}: no .subckt {cell}")
    for stop in range(start + 1, len(lines)):
        if lines[stop].lower().startswith(".ends"):
            return lines[start:stop + 1]
    raise StudyError(f"{path}: .subckt {cell} has no .ends")


def variant(lines, name, keep_capacitors=True):
    """Return a subcircuit renamed to name, with or without its capacitors, and its ports."""
    if any(line.startswith("+") for line in lines):
        raise StudyError(f"{name}: continuation lines are not read by this study")
    ports = lines[0].split()[2:]
    if sorted(ports) != sorted(PORTS):
        raise StudyError(f"{name}: ports {' '.join(ports)}, not {' '.join(PORTS)}")
    body = [line for line in lines[1:-1] if keep_capacitors or not line.upper().startswith("C")]
    if not any(line.upper().startswith(("X", "M")) for line in body):
        raise StudyError(f"{name}: the subcircuit holds no device")
    return [f".subckt {name} {' '.join(ports)}"] + body + [f".ends {name}"], ports


def deck(model_library, subckts):
    """Return the deck of one model library and its meas commands by name."""
    lines = [f"* {CELL} study", f".lib {model_library} tt", f".temp {TEMPERATURE}",
             ".option method=gear reltol=1e-4", f"vdd vdd 0 {VDD}"]

    # Drive each slew from its own source
    for slew_index, slew in enumerate(SLEWS_NS):
        ramp = slew / SLEW_SPAN
        width = FALL_START_NS - RISE_START_NS - ramp
        lines.append(f"vin{slew_index} in{slew_index} 0 pulse(0 {VDD} {RISE_START_NS}n {ramp}n {ramp}n "
                     f"{width}n 100n)")

    commands = {}
    for netlist_index, (netlist, (text, ports)) in enumerate(subckts.items()):
        lines += text
        for slew_index, slew in enumerate(SLEWS_NS):
            for load_index, load in enumerate(LOADS_PF):
                key = (netlist, slew, load)
                tag = f"n{netlist_index}s{slew_index}l{load_index}"
                output = f"out_{tag}"
                nodes = {"A": f"in{slew_index}", "Y": output, "VPWR": "vdd", "VPB": "vdd", "VGND": "0", "VNB": "0"}
                lines.append(f"x{tag} {' '.join(nodes[port] for port in ports)} {netlist.replace(' ', '_')}")
                lines.append(f"c{tag} {output} 0 {load}p")

                # Measure each output edge after its own input edge only
                low, middle, high = 0.2 * VDD, 0.5 * VDD, 0.8 * VDD
                rise_after = f"td={FALL_START_NS - 0.5}n"
                commands[key] = {
                    f"fd{tag}": f"trig v(in{slew_index}) val={middle} rise=1 targ v({output}) val={middle} fall=1",
                    f"fs{tag}": f"trig v({output}) val={high} fall=1 targ v({output}) val={low} fall=1",
                    f"rd{tag}": f"trig v(in{slew_index}) val={middle} {rise_after} fall=1 "
                                f"targ v({output}) val={middle} {rise_after} rise=1",
                    f"rs{tag}": f"trig v({output}) val={low} {rise_after} rise=1 "
                                f"targ v({output}) val={high} {rise_after} rise=1",
                    f"fe{tag}": f"find v({output}) at={FALL_START_NS - 0.1}n",
                    f"re{tag}": f"find v({output}) at={STOP_NS - 0.1}n",
                }
    lines.append(".end")
    return "\n".join(lines) + "\n", commands


def simulate(models, model_library, subckts, run_dir):
    """Run one ngspice process on every netlist and return delay and slew in ps by grid point."""
    run_dir.mkdir(parents=True, exist_ok=True)
    text, commands = deck(model_library, subckts)
    deck_path = run_dir / f"{models}.sp"
    log_path = run_dir / f"{models}.log"
    deck_path.write_text(text)

    # Set one thread before the circuit is read
    script = ["set num_threads=1", f"source {deck_path.resolve()}",
              f"tran {MAX_STEP_PS / 2}p {STOP_NS}n 0 {MAX_STEP_PS}p"]
    script += [f"meas tran {name} {body}" for measures in commands.values() for name, body in measures.items()]
    script += ["quit"]
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-n", "-p"], input="\n".join(script) + "\n", capture_output=True,
                            text=True, cwd=run_dir, env=environment)
    log_path.write_text(result.stdout + result.stderr)
    values = {}
    for line in result.stdout.splitlines():
        match = VALUE_LINE.match(line)
        if match:
            values[match.group(1).lower()] = float(match.group(2))

    # Refuse a missing figure or an edge that did not reach its rail
    figures = {}
    for key, measures in commands.items():
        missing = [name for name in measures if name.lower() not in values]
        if missing:
            raise StudyError(f"{models} models, {key[0]}: no value for {', '.join(missing)}; "
                             f"deck {deck_path}, log {log_path}")
        tag = next(iter(measures))[2:]
        if values[f"fe{tag}"] > 0.02 * VDD or values[f"re{tag}"] < 0.98 * VDD:
            raise StudyError(f"{models} models, {key[0]}: the output did not settle; log {log_path}")
        figures[key] = {quantity: values[f"{prefix}{tag}"] * 1e12
                        for quantity, prefix in (("rise delay", "rd"), ("rise slew", "rs"),
                                                 ("fall delay", "fd"), ("fall slew", "fs"))}
    return figures


def table_values(lib_path, cell):
    """Return a cell's delay and slew in ps at each study grid point of a Liberty file."""
    if not Path(lib_path).is_file():
        raise StudyError(f"no Liberty file at {lib_path}")
    library = parse_liberty(Path(lib_path).read_text())

    # Turn the parser's assertion on a missing group into a plain stop
    try:
        timing = library.get_group("cell", cell).get_group("pin", "Y").get_groups("timing")[0]
    except (AssertionError, IndexError):
        raise StudyError(f"{lib_path}: no timing of pin Y in {cell}") from None
    figures = {(slew, load): {} for slew in SLEWS_NS for load in LOADS_PF}
    for quantity, name in (("rise delay", "cell_rise"), ("rise slew", "rise_transition"),
                           ("fall delay", "cell_fall"), ("fall slew", "fall_transition")):
        table = timing.get_group(name)
        slews = [float(value) for value in table.get_array("index_1")[0]]
        loads = [float(value) for value in table.get_array("index_2")[0]]
        values = table.get_array("values")
        for slew, load in figures:
            rows = [index for index, value in enumerate(slews) if abs(value - slew) <= 1e-6 * slew]
            columns = [index for index, value in enumerate(loads) if abs(value - load) <= 1e-6 * load]
            if not rows or not columns:
                raise StudyError(f"{lib_path}: {name} has no grid point at {slew} ns and {load} pF")
            figures[(slew, load)][quantity] = float(values[rows[0]][columns[0]]) * 1000
    return figures


def pdk_version(pdk):
    """Return the open_pdks build and sky130_fd_pr commit that the PDK names."""
    path = pdk / ".config" / "nodeinfo.json"
    if not path.is_file():
        return f"no {path}"
    try:
        info = json.loads(path.read_text())
    except ValueError as error:
        raise StudyError(f"{path}: cannot read: {error}") from None
    return (f"open_pdks {info.get('build', {}).get('open_pdks', 'unnamed')}, "
            f"sky130_fd_pr {info.get('primitive', {}).get('sky130_fd_pr', 'unnamed')}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--pdk", type=Path, help="the sky130A folder, $PDK_ROOT/sky130A unless given")
    parser.add_argument("--extracted", type=Path, default=Path(f"build/extracted/reference/{CELL}.spice"))
    parser.add_argument("--pdk-netlist", type=Path, help="the PDK's sky130_fd_sc_hd.spice unless given")
    parser.add_argument("--pdk-lib", type=Path, help="the PDK's sky130_fd_sc_hd__tt_025C_1v80.lib unless given")
    parser.add_argument("--char-lib", type=Path, default=Path("build/lib/reference/char_reference__tt_025C_1v80.lib"),
                        help="obmove char's Liberty file of the same corner")
    parser.add_argument("--runs", type=Path, default=Path("build/reference_inv_1"))
    arguments = parser.parse_args()
    start = time.monotonic()
    try:
        # Find the PDK's files under PDK_ROOT unless named
        if arguments.pdk is None:
            if not os.environ.get("PDK_ROOT"):
                raise StudyError("PDK_ROOT is not set, so name the sky130A folder with --pdk")
            arguments.pdk = Path(os.environ["PDK_ROOT"]) / "sky130A"
        reference = arguments.pdk / "libs.ref" / "sky130_fd_sc_hd"
        arguments.pdk_netlist = arguments.pdk_netlist or reference / "spice" / "sky130_fd_sc_hd.spice"
        arguments.pdk_lib = arguments.pdk_lib or reference / "lib" / "sky130_fd_sc_hd__tt_025C_1v80.lib"

        if shutil.which("ngspice") is None:
            raise StudyError("ngspice is not on PATH")
        libraries = {models: arguments.pdk / path for models, path in MODELS.items()}
        for models, library in libraries.items():
            if not library.is_file():
                raise StudyError(f"no {models} model library at {library}")
        for lib_path in (arguments.pdk_lib, arguments.char_lib):
            if lib_path and not lib_path.is_file():
                raise StudyError(f"no Liberty file at {lib_path}")
        print(f"reference_inv_1: PDK {arguments.pdk}: {pdk_version(arguments.pdk)}", flush=True)

        # Build the three netlists, each as its own subcircuit
        extracted = subckt_text(arguments.extracted, CELL)
        subckts = {"extracted": variant(extracted, "extracted"),
                   "extracted less C": variant(extracted, "extracted_less_C", keep_capacitors=False),
                   "pdk netlist": variant(subckt_text(arguments.pdk_netlist, CELL), "pdk_netlist")}

        # Simulate both model libraries at once, one thread each
        with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
            jobs = {models: pool.submit(simulate, models, library, subckts, arguments.runs)
                    for models, library in libraries.items()}
            print(f"reference_inv_1: simulating {len(NETLISTS)} netlists with the "
                  f"{' and '.join(libraries)} models", flush=True)
            print(f"reference_inv_1: reading {arguments.pdk_lib}", flush=True)
            references = {"PDK Liberty": table_values(arguments.pdk_lib, CELL)}
            if arguments.char_lib:
                print(f"reference_inv_1: reading {arguments.char_lib}", flush=True)
                references["obmove char Liberty"] = table_values(arguments.char_lib, CELL)
            simulated = {}
            for models, job in jobs.items():
                simulated[models] = job.result()
                print(f"reference_inv_1: {models} models done, {time.monotonic() - start:.0f} s", flush=True)
    except (StudyError, OSError) as error:
        print(f"reference_inv_1: FAILED: {error}", flush=True)
        return 1

    # Print each figure in ps and its error against the PDK's table
    quantities = ("rise delay", "rise slew", "fall delay", "fall slew")
    print()
    for slew in SLEWS_NS:
        for load in LOADS_PF:
            pdk = references["PDK Liberty"][(slew, load)]
            print(f"slew {slew} ns, load {load} pF, in ps and % against the PDK Liberty")
            print(f"  {'':34}" + "".join(f"{quantity:>18}" for quantity in quantities))
            rows = [(name, figures[(slew, load)]) for name, figures in references.items()]
            rows += [(f"{netlist}, {models} models", simulated[models][(netlist, slew, load)])
                     for models in MODELS for netlist in NETLISTS]
            for name, figures in rows:
                errors = [(figures[quantity] / pdk[quantity] - 1) * 100 for quantity in quantities]
                cells = "".join(f"{figures[quantity]:>10.2f} {error:+6.1f}%"
                                for quantity, error in zip(quantities, errors))
                print(f"  {name:34}{cells}")
            print()
    print(f"reference_inv_1: done in {time.monotonic() - start:.0f} s", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
