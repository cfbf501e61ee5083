"""Corners, cells and netlists for characterisation."""

import os
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

KINDS = ("combinational", "tie", "tap", "flop", "pufbit")
POWER_PORTS = {"VPWR": "vdd", "VPB": "vdd", "VGND": "0", "VNB": "0"}

# Find the PDK's combined models under PDK_ROOT
MODEL_LIBRARY = Path("sky130A") / "libs.tech" / "combined" / "sky130.lib.spice"


class CharError(Exception):
    """Characterisation that cannot run or whose result cannot be trusted."""


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float


@dataclass
class CellSpec:
    name: str
    kind: str
    inputs: list[str]
    outputs: dict[str, str]
    clock: str | None = None
    data: str | None = None
    output: str | None = None


def load_toml(path, error=CharError):
    """Return the tables of a TOML file, raising error for a file that is missing or garbled."""
    try:
        with open(path, "rb") as stream:
            return tomllib.load(stream)
    except (OSError, tomllib.TOMLDecodeError) as cause:
        raise error(f"{path}: cannot read: {cause}") from None


def read_corners(config_path):
    """Return the corners of a signoff configuration, refusing two with one name."""
    data = load_toml(config_path)
    corners = []
    for index, entry in enumerate(data.get("corner", []), start=1):
        missing = [key for key in ("name", "process", "vdd", "temp") if key not in entry]
        if missing:
            raise CharError(f"{config_path}: corner {index} has no {', '.join(missing)}")
        try:
            corners.append(Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"])))
        except (TypeError, ValueError):
            raise CharError(f"{config_path}: corner {index} has a vdd or temp that is no number") from None
    if not corners:
        raise CharError(f"{config_path}: no [[corner]]")

    # Refuse two corners with one name, since their Liberty files would overwrite each other
    names = [corner.name for corner in corners]
    for name in names:
        if names.count(name) > 1:
            raise CharError(f"{config_path}: two corners are named {name}")
    return corners


def read_cells(path):
    """Return the logic of each cell from a cells.toml file."""
    data = load_toml(path)
    cells = {}
    for name, entry in data.items():
        kind = entry.get("kind")
        if kind not in KINDS:
            raise CharError(f"{path}: {name} has kind {kind!r}, not one of {', '.join(KINDS)}")
        cells[name] = CellSpec(name, kind, list(entry.get("inputs", [])), dict(entry.get("outputs", {})),
                               entry.get("clock"), entry.get("data"), entry.get("output"))
        if kind == "flop" and not all((entry.get("clock"), entry.get("data"), entry.get("output"))):
            raise CharError(f"{path}: flop {name} needs clock, data and output")
    return cells


def subckt_ports(netlist_path, cell):
    """Return the port order of a cell's subcircuit in its extracted netlist."""
    try:
        text = Path(netlist_path).read_text()
    except OSError as error:
        raise CharError(f"{netlist_path}: cannot read the extracted netlist: {error}") from None
    # Join continuation lines, which Magic writes once a port list grows long
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    for index, line in enumerate(lines):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == cell:
            check_ends(netlist_path, cell, lines[index + 1:])
            return [word for word in words[2:] if "=" not in word]
    raise CharError(f"{netlist_path}: no .subckt {cell}")


def check_ends(netlist_path, cell, lines):
    """Refuse a cell's subcircuit that the netlist does not close with .ends."""
    depth = 1
    for line in lines:
        words = line.split()
        keyword = words[0].lower() if words else ""

        # Count nested subcircuits, which ngspice allows
        if keyword == ".subckt":
            depth += 1
        elif keyword == ".ends":
            depth -= 1
            if depth == 0:
                return
    raise CharError(f"{netlist_path}: .subckt {cell} has no .ends, so the netlist is cut short")


def lef_area(lef_path, cell):
    """Return a cell's area in um2 from the SIZE line of its MACRO, in a LEF of one cell or many."""
    try:
        text = Path(lef_path).read_text()
    except OSError as error:
        raise CharError(f"{lef_path}: cannot read: {error}") from None

    # Take the SIZE line between MACRO cell and END cell
    block = re.search(rf"^\s*MACRO\s+{re.escape(cell)}\s*$(.*?)^\s*END\s+{re.escape(cell)}\s*$", text,
                      re.MULTILINE | re.DOTALL)
    if not block:
        raise CharError(f"{lef_path}: no MACRO {cell}")
    match = re.search(r"^\s*SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;", block.group(1), re.MULTILINE)
    if not match:
        raise CharError(f"{lef_path}: no SIZE line for {cell}")
    return round(float(match.group(1)) * float(match.group(2)), 6)


def model_lines(corner):
    """Return the deck lines that load the PDK's models at a corner."""
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise CharError("PDK_ROOT is not set")
    library = Path(pdk_root) / MODEL_LIBRARY
    if not library.is_file():
        raise CharError(f"no model library at {library}")
    return [f".lib {library} {corner.process}", f".temp {corner.temp:g}",
            ".option method=gear reltol=1e-4"]


def instance(name, cell, ports, connections, supply="vdd"):
    """Return an instance line, with power ports on the supply and ground."""
    nodes = []
    for port in ports:
        if port in connections:
            nodes.append(connections[port])
        elif port in POWER_PORTS:
            nodes.append(supply if POWER_PORTS[port] == "vdd" else "0")
        else:
            raise CharError(f"{cell}: port {port} has no connection in the bench")
    return f"x{name} {' '.join(nodes)} {cell}"


def write_line(text):
    """Write one whole line to standard output with one system call.

    The workers of a process pool share file descriptor 1, and a pipe keeps a
    write of up to PIPE_BUF bytes (4096 on Linux) in one piece. print writes
    the text and its newline in two calls when PYTHONUNBUFFERED is set, and
    another worker's line can come between them.
    """
    data = (text.rstrip("\n") + "\n").encode()
    sys.stdout.flush()
    written = os.write(1, data)

    # Write the rest of a line that was longer than the pipe took at once
    while written < len(data):
        written += os.write(1, data[written:])
