"""tgff_1 beside the PDK's dfxtp_1."""

import argparse
import concurrent.futures
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from liberty.parser import parse_liberty  # noqa: E402

from obmove.char import flop  # noqa: E402
from obmove.char.common import CellSpec, CharError, read_corners, subckt_ports  # noqa: E402
from obmove.char.ngspice import SimulationError  # noqa: E402
from obmove.char.plan import FIRST_SETTLE_NS, Plan  # noqa: E402

# Compare at one grid point of the PDK's dfxtp_1 tables at tt, so that no interpolation enters
SLEW_NS = 0.0531329
LOAD_PF = 0.0034345500
PDK_CORNER = "tt_025C_1v80"

# Let the bench's dfxtp_1 clock-to-Q differ from the PDK's table by at most this share; the
# PDK characterised its own extraction with its own tools, and a factor of 2 or a swapped
# edge lies far outside
PDK_TOLERANCE = 0.20

# Take each cell's area from its LEF
LEFS = {
    "obm_lv__tgff_1": "lef/lv/obm_lv__tgff_1.lef",
    "obm_hv__tgff_1": "lef/hv/obm_hv__tgff_1.lef",
    "sky130_fd_sc_hd__dfxtp_1": "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef",
}
CELLS = ["obm_lv__tgff_1", "sky130_fd_sc_hd__dfxtp_1"]


def verdict(measured, reference):
    """Return the ratio of a bench figure to the PDK's and whether it lies within the tolerance."""
    if reference <= 0 or measured <= 0:
        raise CharError(f"a clock-to-Q of {measured} ps against {reference} ps cannot be compared")
    ratio = measured / reference
    return ratio, abs(ratio - 1) <= PDK_TOLERANCE


def cell_area(name):
    """Return a cell's area in um2 from the SIZE of its macro in its LEF."""
    path = Path(os.path.expandvars(LEFS[name]))
    text = path.read_text()
    start = text.find(f"MACRO {name}")
    if start < 0:
        raise CharError(f"{path}: no MACRO {name}")
    match = re.search(r"SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;", text[start:])
    if not match:
        raise CharError(f"{path}: no SIZE for {name}")
    return round(float(match.group(1)) * float(match.group(2)), 6)


def spec_of(name):
    return CellSpec(name, "flop", ["CLK", "D"], {"Q": "IQ"}, "CLK", "D", "Q")


def measure_cell(name, corner, netlists, runs):
    """Run the characteriser's flop benches at one slew and one load."""
    spec = spec_of(name)
    netlist = (netlists / f"{name}.spice").resolve()
    ports = subckt_ports(netlist, name)
    run_dir = runs / corner.name / name
    figures = {}

    bench = flop.FlopBench(spec, corner, netlist, ports, run_dir)
    try:
        # Read pin capacitance and leakage, averaged over the eight states
        states = [(c, d, q) for c in (0, 1) for d in (0, 1) for q in (0, 1)]
        leakage, capacitance = flop.pin_quantities(bench, spec, corner.vdd, states)
        bench.leakage = {state: value * 1e-9 for state, value in zip(states, leakage)}
        figures["clk_capacitance_ff"] = sum(capacitance["clk"]) / 2 * 1000
        figures["d_capacitance_ff"] = max(sum(capacitance["d_clk_low"]), sum(capacitance["d_clk_high"])) / 2 * 1000
        figures["leakage_nw"] = sum(leakage) / len(leakage)

        # Simulate clock-to-Q and the energy of each event
        plan = Plan(FIRST_SETTLE_NS, flop.FIRST_EVENT_SETTLE_NS)
        copy = flop.run_q_batch(bench, [SLEW_NS], LOAD_PF, plan)[0]
        event_settle = max(0.3, flop.EVENT_SETTLE_SHARE * max(copy["delays"]))
        pins = flop.pin_energies(bench, [SLEW_NS], event_settle)[SLEW_NS]
        figures["clk_to_q_rise_ps"] = copy["delays"][0] * 1000
        figures["clk_to_q_fall_ps"] = copy["delays"][1] * 1000

        # Energy per cycle, with D held, and with D and Q toggling every cycle
        figures["energy_d_held_fj"] = (pins["clk_rise"] + pins["clk_fall"]) * 1000
        toggling = (pins["d_rise_clk_low"] + copy["q_rise"] + pins["clk_fall"]
                    + pins["d_fall_clk_low"] + copy["q_fall"] + pins["clk_fall"]) / 2
        figures["energy_d_toggling_fj"] = toggling * 1000

        # Setup and hold, the larger of the two data edges
        bench.capture_settle = max(0.3, 1.5 * max(copy["delays"]))
        for kind in ("setup", "hold"):
            values = [flop.constraint_search(bench, kind, edge, SLEW_NS, SLEW_NS) for edge in ("rise", "fall")]
            figures[f"{kind}_ps"] = max(values) * 1000
    finally:
        bench.close()
    figures["area_um2"] = cell_area(name)
    return figures


def pdk_clock_to_q(lib_path, corner):
    """Return the PDK's dfxtp_1 clock-to-Q rise and fall in ps at the comparison point."""
    library = parse_liberty(Path(lib_path).read_text())
    cell = library.get_group("cell", "sky130_fd_sc_hd__dfxtp_1")
    pin = cell.get_group("pin", "Q")
    timing = pin.get_groups("timing")[0]
    result = {}
    for table_name, key in (("cell_rise", "rise"), ("cell_fall", "fall")):
        table = timing.get_group(table_name)
        slews = [float(value) for value in table.get_array("index_1")[0]]
        loads = [float(value) for value in table.get_array("index_2")[0]]
        values = table.get_array("values")
        row = min(range(len(slews)), key=lambda index: abs(slews[index] - SLEW_NS))
        column = min(range(len(loads)), key=lambda index: abs(loads[index] - LOAD_PF))
        if abs(slews[row] - SLEW_NS) > 1e-6 or abs(loads[column] - LOAD_PF) > 1e-6:
            raise CharError(f"{lib_path}: no grid point at slew {SLEW_NS} ns and load {LOAD_PF} pF")
        result[key] = float(values[row][column]) * 1000
    return result


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--config", default="signoff/obm_lv.toml")
    parser.add_argument("--netlists", default="build/extracted")
    parser.add_argument("--runs", default="build/flop_comparison")
    parser.add_argument("--table", default="build/flop_comparison/table.rst")
    parser.add_argument("--cells", nargs="+", default=CELLS, choices=sorted(LEFS), help="flops to compare")
    parser.add_argument("--pdk-corner", default=PDK_CORNER,
                        help="corner of the check against the PDK's dfxtp_1 table, or none where no kit cell is run")
    parser.add_argument("-j", "--jobs", type=int, default=len(os.sched_getaffinity(0)), help="ngspice runs at once")
    arguments = parser.parse_args()
    corners = read_corners(arguments.config)
    pdk_libs = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "lib"

    # Measure both cells at every corner, one job a core
    results = {}
    jobs = {}
    with concurrent.futures.ProcessPoolExecutor(max_workers=arguments.jobs) as pool:
        for corner in corners:
            for name in arguments.cells:
                print(f"flop_comparison: {name} at {corner.name} starts", flush=True)
                jobs[pool.submit(measure_cell, name, corner, Path(arguments.netlists),
                                 Path(arguments.runs))] = (name, corner.name)
        for job in concurrent.futures.as_completed(jobs):
            try:
                results[jobs[job]] = job.result()
            except (CharError, SimulationError) as error:
                print(f"flop_comparison: FAILED: {error}", flush=True)
                return 1
            print(f"flop_comparison: {jobs[job][0]} at {jobs[job][1]} done", flush=True)

    misses = 0
    compared = False
    for corner in corners:
        # Hold the bench against the PDK's own table at the one stated point
        if corner.name != arguments.pdk_corner or "sky130_fd_sc_hd__dfxtp_1" not in arguments.cells:
            continue
        lib_path = pdk_libs / f"sky130_fd_sc_hd__{corner.name}.lib"
        try:
            pdk = pdk_clock_to_q(lib_path, corner)
        except (CharError, OSError) as error:
            print(f"flop_comparison: FAILED: {error}", flush=True)
            return 1
        compared = True
        bench = results[("sky130_fd_sc_hd__dfxtp_1", corner.name)]
        for edge in ("rise", "fall"):
            measured = bench[f"clk_to_q_{edge}_ps"]
            ratio, passed = verdict(measured, pdk[edge])
            misses += not passed
            print(f"flop_comparison: {corner.name} dfxtp_1 clock-to-Q {edge}: bench {measured:.1f} ps, "
                  f"PDK Liberty {pdk[edge]:.1f} ps, ratio {ratio:.3f}, limit {PDK_TOLERANCE:.0%}: "
                  f"{'PASS' if passed else 'MISS'}", flush=True)

    # Fail where the configuration lacks the corner of the PDK comparison
    if not compared and arguments.pdk_corner != "none":
        print(f"flop_comparison: FAILED: no corner {arguments.pdk_corner} with the PDK's dfxtp_1, so the bench "
              "was not held against the PDK", flush=True)
        return 1

    # Write the table of figures
    rows = [("Area", "um2", "area_um2", "{:.2f}"),
            ("Clock-to-Q rise", "ps", "clk_to_q_rise_ps", "{:.1f}"),
            ("Clock-to-Q fall", "ps", "clk_to_q_fall_ps", "{:.1f}"),
            ("Setup", "ps", "setup_ps", "{:.1f}"),
            ("Hold", "ps", "hold_ps", "{:.1f}"),
            ("CLK capacitance", "fF", "clk_capacitance_ff", "{:.2f}"),
            ("D capacitance", "fF", "d_capacitance_ff", "{:.2f}"),
            ("Energy per cycle, D held", "fJ", "energy_d_held_fj", "{:.1f}"),
            ("Energy per cycle, D toggling", "fJ", "energy_d_toggling_fj", "{:.1f}"),
            ("Leakage, mean of 8 states", "nW", "leakage_nw", "{:.4f}")]
    lines = [".. list-table::", "   :header-rows: 1", "", "   * - Figure", "     - Unit"]
    for corner in corners:
        for name in arguments.cells:
            lines.append(f"     - {name.replace('sky130_fd_sc_hd__', 'hd ').replace('obm_lv__', '')}, {corner.name}")
    for label, unit, key, form in rows:
        lines += [f"   * - {label}", f"     - {unit}"]
        for corner in corners:
            for name in arguments.cells:
                lines.append(f"     - {form.format(results[(name, corner.name)][key])}")
    table = Path(arguments.table)
    table.parent.mkdir(parents=True, exist_ok=True)
    table.write_text("\n".join(lines) + "\n")
    print("\n".join(lines), flush=True)
    print(f"flop_comparison: wrote {table}", flush=True)
    if misses:
        print(f"flop_comparison: {misses} misses against the PDK's Liberty", flush=True)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
