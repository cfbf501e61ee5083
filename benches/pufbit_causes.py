"""Causes of the pufbit_1 offset."""

# This study runs the balance bisection of obmove.puf on the extracted cell and
# on copies in which one group of mirrored wiring capacitors is set to the
# mean of each pair. The share of a group is the offset it removes. It prints
# a table in mV of mn_latch_a's delvto. It is a designer's study for
# doc/results.rst and gates nothing.

import argparse
import sys
from pathlib import Path

from obmove.char.ngspice import SimulationError
from obmove.puf import BalanceRun, PufError, bisect_flip, symmetrised

SUPPLIES = {"VGND", "VPWR", "VNB", "VPB"}
NODES = {"a", "b"}

# Name each asymmetry by the capacitors that it sets to their mean
GROUPS = [
    ("a and b to rstb", lambda key: "rstb" in key and bool(key & NODES)),
    ("a and b to RST", lambda key: "RST" in key and bool(key & NODES)),
    ("a and b to the supplies and wells", lambda key: bool(key & SUPPLIES) and bool(key & NODES)),
    ("Q against dummy wiring", lambda key: bool(key & {"Q", "dummy"})),
    ("tail nodes", lambda key: bool(key & {"tail_a", "tail_b"})),
]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--cell", required=True)
    parser.add_argument("--netlist", required=True, help="the extracted cell")
    parser.add_argument("--header", required=True, help="models and temperature, as signoff writes them")
    parser.add_argument("--vdd", type=float, required=True)
    parser.add_argument("--ramp-ns", type=float, required=True)
    parser.add_argument("--load-ff", type=float, required=True)
    parser.add_argument("--window-ns", type=float, required=True)
    parser.add_argument("--work", required=True, help="folder for the variants and runs")
    arguments = parser.parse_args()
    work = Path(arguments.work)
    work.mkdir(parents=True, exist_ok=True)

    def offset(netlist, load_ff):
        run = BalanceRun(arguments.header, netlist, arguments.cell, arguments.vdd, work / "runs",
                         arguments.ramp_ns, load_ff, arguments.window_ns)
        try:
            return bisect_flip(run.bit, 500.0, 0.1)[0]
        finally:
            run.close()

    try:
        text = Path(arguments.netlist).read_text()

        # Measure the whole cell, then each group set to its mean
        whole = offset(arguments.netlist, arguments.load_ff)
        print(f"pufbit_causes {arguments.cell}: whole cell {whole:+.2f} mV", flush=True)
        rows = []
        for name, chosen in GROUPS:
            variant = work / f"{name.replace(' ', '_')}.spice"
            variant.write_text(symmetrised(text, arguments.cell, chosen))
            share = whole - offset(variant, arguments.load_ff)
            rows.append((name, share))
            print(f"pufbit_causes {arguments.cell}: {name}: {share:+.2f} mV", flush=True)

        # Measure every group at its mean, with the bench's load and without it
        variant = work / "all_groups.spice"
        variant.write_text(symmetrised(text, arguments.cell, lambda key: True))
        loaded = offset(variant, arguments.load_ff)
        unloaded = offset(variant, 0.0)
    except (PufError, SimulationError, OSError) as error:
        print(f"pufbit_causes: FAILED: {error}", flush=True)
        return 1
    rows.append((f"Q load of {arguments.load_ff:g} fF against none on dummy", loaded - unloaded))
    rows.append(("left with every group at its mean and no load", unloaded))
    print(f"| Asymmetry | mV of mn_latch_a's delvto |")
    print(f"|---|---|")
    for name, share in rows:
        print(f"| {name} | {share:+.1f} |")
    print(f"| sum of the rows | {sum(share for _, share in rows):+.1f} |")
    print(f"| whole cell | {whole:+.1f} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
