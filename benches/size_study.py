"""Shared start of the sizing studies."""

import argparse
import time
from pathlib import Path
from typing import NamedTuple

from obmove.char.common import Corner, write_line
from obmove.sizing import bench as benches
from obmove.sizing.paths import read_bench

CORNERS = {
    "tt": Corner("tt_025C_5v00", "tt", 5.0, 25),
    "ss": Corner("ss_100C_4v50", "ss", 4.5, 100),
}


class OptionError(Exception):
    """An option that the bench cannot run with."""


class OptionParser(argparse.ArgumentParser):
    """Argument parser that raises on a bad option instead of printing usage."""

    def error(self, message):
        raise OptionError(message)


class Start(NamedTuple):
    """What a study knows once the nominal search is done."""

    bench: object
    corner: Corner
    run_dir: Path
    begun: float
    offsets: dict
    clock_to_q_ns: float


def add_options(parser, run_dir, copies, corner=None):
    """Add the options that both studies take; a corner of None makes --corner required."""
    if corner is None:
        parser.add_argument("--corner", choices=sorted(CORNERS), required=True)
    else:
        parser.add_argument("--corner", choices=sorted(CORNERS), default=corner)
    parser.add_argument("--copies", type=int, default=copies)
    parser.add_argument("--seed", type=int, default=11)
    parser.add_argument("--run-dir", default=run_dir)
    parser.add_argument("--netlist", default="build/extracted/obm_hv__tgff_1.spice")
    parser.add_argument("--bench", default="sizing/tgff_1.bench.toml")


def start(arguments, name, detail):
    """Check the shared options, read the bench and find the nominal least-delay offsets and clock-to-Q.

    name begins every line. detail takes the bench and returns the end of the
    study's first line, which comes before the nominal search.
    """
    # Check the options before any session starts
    if arguments.copies < 1:
        raise OptionError(f"--copies {arguments.copies} is no run")
    if arguments.seed < 1:
        raise OptionError(f"--seed {arguments.seed} must be 1 or more")
    if not Path(arguments.netlist).is_file():
        raise OptionError(f"no netlist at {arguments.netlist}")
    bench = read_bench(arguments.bench)
    corner = CORNERS[arguments.corner]
    run_dir = Path(arguments.run_dir) / corner.name
    begun = time.time()

    # Find the nominal least-delay offsets and clock-to-Q
    write_line(f"{name}: {bench.cell} at {corner.name}, {arguments.copies} copies, seed {arguments.seed}, "
               f"{detail(bench)}")
    least, settled, _ = benches.nominal(bench, arguments.netlist, corner, run_dir, write_line)
    clock_to_q_ns = max(settled.values())
    offsets = {edge: round(least[edge][0]) for edge in benches.EDGES}
    return Start(bench, corner, run_dir, begun, offsets, clock_to_q_ns)
