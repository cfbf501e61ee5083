"""Latch node capacitance of pufbit_1."""

# This is a designer's estimate from capacitance sums, and gates nothing. The
# balance bench of obmove.puf, run by signoff, simulates the offset itself.

import argparse
import re
import sys
from pathlib import Path

# Read a, b and the nets that switch when RST falls, as the schematic names them
NODES = ("a", "b")
SWITCHING = ("rstb", "RST")

# Bound the offset that the RST step couples into the latch at one tenth of the 15 mV
# mismatch sigma that the plan takes for the latch; at a tenth of a sigma the share of
# dies reading 1 moves by about 4 points (the normal distribution at 0.1 is 0.540)
SIGMA_MV = 15.0
BOUND_MV = SIGMA_MV / 10

CAPACITOR = re.compile(r"^(C\S*)\s+(\S+)\s+(\S+)\s+([-+0-9.eE]+)\s*$")


class NodeError(Exception):
    """A netlist whose latch nodes cannot be read."""


def node_capacitances(text):
    """Return each latch node's wiring capacitance in fF, in all and to the switching nets."""
    totals = {node: 0.0 for node in NODES}
    switching = {node: 0.0 for node in NODES}
    seen = set()
    for line in text.splitlines():
        if not line.startswith("C"):
            continue
        match = CAPACITOR.match(line)
        if not match:
            raise NodeError(f"cannot read the capacitor line '{line}'")
        _, first, second, value = match.groups()
        farads = float(value)
        for node, other in ((first, second), (second, first)):
            if node in totals:
                seen.add(node)
                totals[node] += farads * 1e15
                if other in SWITCHING:
                    switching[node] += farads * 1e15
    missing = [node for node in NODES if node not in seen]
    if missing:
        raise NodeError(f"no capacitor touches {', '.join(missing)}")
    return totals, switching


def coupled_offset_mv(totals, switching, vdd):
    """Return the difference in mV between the steps that a full swing of the switching nets couples into a and b.

    Each node's share is its capacitance to the switching nets over its own
    wiring capacitance. Leaving out the gate and junction capacitance, which is
    the same on both nodes, makes the shares and so the offset larger.
    """
    shares = [switching[node] / totals[node] for node in NODES]
    return abs(shares[0] - shares[1]) * vdd * 1000


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--netlist", action="append", required=True, help="NAME=PATH=VDD, once per library")
    parser.add_argument("--listed-miss", action="append", default=[],
                        help="a library whose miss stands in signoff/pending; it prints but does not fail")
    arguments = parser.parse_args()
    misses = 0
    print(f"pufbit_nodes: bound {BOUND_MV:.1f} mV, one tenth of a {SIGMA_MV:.0f} mV mismatch sigma", flush=True)
    for entry in arguments.netlist:
        try:
            name, path, vdd = entry.split("=")
            totals, switching = node_capacitances(Path(path).read_text())
        except (ValueError, OSError, NodeError) as error:
            print(f"pufbit_nodes: FAILED: {entry}: {error}", flush=True)
            return 1
        offset = coupled_offset_mv(totals, switching, float(vdd))
        passed = offset <= BOUND_MV
        listed = name in arguments.listed_miss
        verdict = "PASS" if passed else "MISS, listed in signoff/pending" if listed else "MISS"
        print(f"pufbit_nodes: {name}: a {totals['a']:.3f} fF ({switching['a']:.3f} fF to rstb and RST), "
              f"b {totals['b']:.3f} fF ({switching['b']:.3f} fF), difference {totals['a'] - totals['b']:+.3f} fF, "
              f"coupled offset {offset:.2f} mV at {float(vdd):.2f} V: {verdict}", flush=True)

        # Fail on a miss nobody listed, and on a listed miss that has gone
        if not passed and not listed:
            misses += 1
        if passed and listed:
            print(f"pufbit_nodes: FAILED: {name} passes, so its pending row must go", flush=True)
            misses += 1
    if misses:
        print(f"pufbit_nodes: {misses} libraries failed", flush=True)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
