"""Characterisation of a library, cell by cell and corner by corner."""

import concurrent.futures
import time
from dataclasses import dataclass
from pathlib import Path

from obmove.char import combinational, flop
from obmove.char.common import (CharError, instance, lef_area, model_lines, read_cells, read_corners, subckt_ports,
                                write_line)
from obmove.char.liberty import Cell, Library, Pin, write_library
from obmove.char.ngspice import Session, SimulationError
from obmove.folders import FolderError, output_folder


# Start cells of these kinds first, longest first
JOB_ORDER = {"flop": 0, "combinational": 1, "pufbit": 2, "tie": 3, "tap": 4}


@dataclass
class Paths:
    config: Path
    cells: Path
    netlists: Path  # folder of CELL.spice from signoff extract
    lefs: Path  # folder of CELL.lef, or one LEF of every cell
    runs: Path  # build/char
    out: Path  # folder of the Liberty files
    library: str  # library name prefix, such as obm_lv


def lef_file(paths, name):
    """Return the LEF that describes a cell, from a folder of CELL.lef or a library LEF."""
    return paths.lefs if paths.lefs.is_file() else paths.lefs / f"{name}.lef"


def input_capacitance(spec, corner, netlist, ports, run_dir, pin, slew=0.1, log=None):
    """Return the rise and fall capacitance of one input in pF, as charge over swing."""
    start = time.monotonic()
    vdd = corner.vdd
    ramp = slew / 0.6
    lines = [f"* {spec.name} {pin} capacitance at {corner.name}"] + model_lines(corner)
    lines.append(f".include {netlist}")
    lines.append(f"vin in 0 pulse(0 {vdd} 1n {ramp}n {ramp}n 5n 20n)")
    connections = {pin: "in"}
    connections.update({name: f"out_{name}" for name in spec.outputs})
    lines.append(instance(0, spec.name, ports, connections))
    lines.append(f"vdd vdd 0 {vdd}")
    lines.append(".end")
    with Session("\n".join(lines) + "\n", run_dir, f"{pin}_capacitance") as session:
        values = session.measure(
            ["tran 1p 12n 0 5p",
             "meas tran qrise integ i(vin) from=0.9n to=6n",
             "meas tran qfall integ i(vin) from=6n to=12n"], ["qrise", "qfall"])
    if log:
        log(f"{pin} capacitance at slew {slew} ns, {time.monotonic() - start:.1f} s")
    return abs(values["qrise"]) / vdd * 1e12, abs(values["qfall"]) / vdd * 1e12


def characterise_cell(spec, corner, paths, log=write_line):
    """Return the Liberty cell of one cell at one corner."""

    # Start every progress line with the cell and corner, since workers interleave
    def cell_log(text):
        log(f"char {spec.name} {corner.name}: {text}")

    netlist = (paths.netlists / f"{spec.name}.spice").resolve()
    ports = subckt_ports(netlist, spec.name)
    area = lef_area(lef_file(paths, spec.name), spec.name)
    run_dir = paths.runs / corner.name / spec.name
    cell = Cell(spec.name, area)

    if spec.kind == "combinational":
        cell.pins, cell.leakage = combinational.characterise_combinational(spec, corner, netlist, ports, run_dir,
                                                                           log=cell_log)
    elif spec.kind == "tie":
        cell.pins = [Pin(name, "output", function=function) for name, function in spec.outputs.items()]
        cell.leakage = combinational.leakage_states(spec, corner, netlist, ports, run_dir, [], log=cell_log)
    elif spec.kind == "tap":
        cell.pg_pins = ["VGND", "VPWR"]
        cell.cell_type = "tap"
    elif spec.kind == "pufbit":
        for pin in spec.inputs:
            rise, fall = input_capacitance(spec, corner, netlist, ports, run_dir, pin, log=cell_log)
            cell.pins.append(Pin(pin, "input", rise_capacitance=rise, fall_capacitance=fall))
        cell.pins += [Pin(name, "output") for name in spec.outputs]
        cell.notes.append("Q after RST falls is set by mismatch, so it has no function and no arc")
    elif spec.kind == "flop":
        cell.pins, cell.leakage = flop.characterise_flop(spec, corner, netlist, ports, run_dir, log=cell_log)
        cell.flop = (spec.clock, spec.data)
    return cell


def run_one(spec, corner, paths):
    """Characterise one cell at one corner in a worker, printing its start and end."""
    start = time.monotonic()
    write_line(f"char {spec.name} {corner.name}: start")
    try:
        cell = characterise_cell(spec, corner, paths, log=write_line)
    except (CharError, SimulationError) as error:
        write_line(f"char {spec.name} {corner.name}: FAILED: {error}")
        return None, str(error)
    write_line(f"char {spec.name} {corner.name}: done in {time.monotonic() - start:.0f} s")
    return cell, None


def check_inputs(paths, cell_names):
    """Read every named cell's extracted netlist and LEF, and stop on all that fail."""
    problems = []
    for name in cell_names:
        try:
            subckt_ports((paths.netlists / f"{name}.spice").resolve(), name)
        except CharError as error:
            problems.append(str(error))
        try:
            lef_area(lef_file(paths, name), name)
        except CharError as error:
            problems.append(str(error))
    if problems:
        raise CharError("; ".join(problems))


def characterise_library(paths, cell_names, jobs=1):
    """Characterise the named cells at every corner and write one Liberty file per corner."""
    if jobs < 1:
        raise CharError(f"-j/--jobs is {jobs}, and must be 1 or more")
    corners = read_corners(paths.config)
    specs = read_cells(paths.cells)
    missing = [name for name in cell_names if name not in specs]
    if missing:
        raise CharError(f"{paths.cells} does not describe {', '.join(missing)}")

    # Check the folders and inputs before the first simulation, which would otherwise fail late
    try:
        output_folder("--out", paths.out)
        output_folder("--runs", paths.runs)
    except FolderError as error:
        raise CharError(str(error)) from None
    check_inputs(paths, cell_names)

    # Run every cell and corner, spread over the workers
    results = {}
    failures = []

    # Start the flops first, since each takes minutes and the other cells fill the cores around them
    order = sorted(((name, corner) for corner in corners for name in cell_names),
                   key=lambda job: JOB_ORDER.get(specs[job[0]].kind, len(JOB_ORDER)))
    with concurrent.futures.ProcessPoolExecutor(max_workers=jobs) as pool:
        futures = {pool.submit(run_one, specs[name], corner, paths): (name, corner.name) for name, corner in order}
        for future in concurrent.futures.as_completed(futures):
            cell, error = future.result()
            if error is not None:
                failures.append(f"{futures[future][0]} at {futures[future][1]}: {error}")
            results[futures[future]] = cell
    if failures:
        raise CharError("characterisation failed for " + "; ".join(failures))

    # Write one library per corner, cells in the order given
    written = []
    paths.out.mkdir(parents=True, exist_ok=True)
    for corner in corners:
        name = f"{paths.library}__{corner.name}"
        library = Library(name, corner.name, corner.process, corner.vdd, corner.temp,
                          f"Generated by obmove char from {paths.netlists}/CELL.spice (signoff extract) "
                          f"with the PDK's combined models at {corner.name}; do not edit")
        library.cells = [results[(cell_name, corner.name)] for cell_name in cell_names]
        path = paths.out / f"{name}.lib"
        path.write_text(write_library(library))
        written.append(path)
        write_line(f"char: wrote {path}")
    return written
