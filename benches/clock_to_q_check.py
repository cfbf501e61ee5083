"""Clock-to-Q of a flop after a long settled capture."""

import argparse
import sys
from pathlib import Path

from liberty.parser import parse_liberty

from obmove.char.common import CharError, instance, model_lines, read_corners, subckt_ports
from obmove.char.liberty import SLEW_SPAN
from obmove.char.ngspice import Session, SimulationError

# Capture 0 at 1 ns, set D high at 16 ns and raise CLK at 18 ns, so that every node has settled
CAPTURE_NS, DATA_NS, CLOCK_NS, STOP_NS = 1.0, 16.0, 18.0, 30.0


def liberty_value(path, cell, slew, load):
    """Return the cell_rise of a cell's Q at one grid point, in ns."""
    library = parse_liberty(Path(path).read_text())
    group = library.get_group("cell", cell)
    if group is None:
        raise CharError(f"{path}: no cell {cell}")
    timing = [entry for entry in group.get_group("pin", "Q").get_groups("timing")
              if str(entry["timing_type"]).strip('"') == "rising_edge"][0]
    table = timing.get_group("cell_rise")
    slews = [float(value) for value in table.get_array("index_1")[0]]
    loads = [float(value) for value in table.get_array("index_2")[0]]
    for value, grid, what in ((slew, slews, "slew"), (load, loads, "load")):
        if not any(abs(value - point) < 1e-9 for point in grid):
            raise CharError(f"{path}: {what} {value} is not on the grid {grid}")
    row = min(range(len(slews)), key=lambda index: abs(slews[index] - slew))
    column = min(range(len(loads)), key=lambda index: abs(loads[index] - load))
    return float(table.get_array("values")[row][column])


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--config", required=True, help="signoff configuration with the corner")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--cell", required=True)
    parser.add_argument("--lib", required=True, help="Liberty file whose cell_rise is printed beside")
    parser.add_argument("--slew", type=float, default=0.01, help="CLK slew in ns, on the grid")
    parser.add_argument("--load", type=float, default=0.181284, help="Q load in pF, on the grid")
    parser.add_argument("--run-dir", default="build/clock_to_q_check")
    arguments = parser.parse_args()
    try:
        corners = [corner for corner in read_corners(arguments.config) if corner.name == arguments.corner]
        if not corners:
            raise CharError(f"{arguments.config}: no corner {arguments.corner}")
        vdd, ramp = corners[0].vdd, arguments.slew / SLEW_SPAN
        netlist = Path(f"build/extracted/{arguments.cell}.spice").resolve()
        ports = subckt_ports(netlist, arguments.cell)
        table = liberty_value(arguments.lib, arguments.cell, arguments.slew, arguments.load)

        # Build the deck with one copy of the flop
        lines = [f"* {arguments.cell} clock-to-Q check"] + model_lines(corners[0]) + [f".include {netlist}"]
        lines += [f"vc c 0 pwl(0 0 {CAPTURE_NS}n 0 {CAPTURE_NS + 0.01}n {vdd} {CAPTURE_NS + 2}n {vdd} "
                  f"{CAPTURE_NS + 2.01}n 0 {CLOCK_NS}n 0 {CLOCK_NS + ramp}n {vdd})",
                  f"vd d 0 pwl(0 0 {DATA_NS}n 0 {DATA_NS + 0.01}n {vdd})", f"vp vdd 0 {vdd}",
                  instance(0, arguments.cell, ports, {"CLK": "c", "D": "d", "Q": "q"}),
                  f"cl q 0 {arguments.load}p", ".end"]
        print(f"clock_to_q_check: {arguments.cell} at {arguments.corner}, CLK slew {arguments.slew} ns, "
              f"load {arguments.load} pF", flush=True)
        with Session("\n".join(lines) + "\n", arguments.run_dir, "check") as session:
            values = session.measure([
                f"tran 0.5p {STOP_NS}n 0 2p",
                f"meas tran delay trig v(c) val={vdd / 2} td={CLOCK_NS - 0.1}n rise=1 "
                f"targ v(q) val={vdd / 2} td={CLOCK_NS - 0.1}n rise=1",
                f"meas tran before find v(q) at={CLOCK_NS - 0.1}n"], ["delay", "before"])
    except (CharError, SimulationError, OSError) as error:
        print(f"clock_to_q_check: FAILED: {error}", flush=True)
        return 1
    print(f"clock_to_q_check: Q {values['before']:.4f} V before the edge, clock-to-Q {values['delay'] * 1e12:.1f} ps, "
          f"Liberty cell_rise {table * 1000:.1f} ps", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
