"""Instance and wiring check of a routed block."""

import argparse
import json
import os
import shutil
import subprocess
import sys
import tempfile
from dataclasses import dataclass
from pathlib import Path

from obmove.block.flow import FlowError, physical_masters, read_flow

# Stop a Yosys or OpenROAD run that has not finished in this time, as a failure
TOOL_TIMEOUT_SECONDS = 300

# Show at most this many wiring differences, after their count
SHOWN_WIRING = 10


class InstanceError(Exception):
    """A netlist or a block that cannot be read."""


@dataclass
class Netlist:
    """The instances and top ports of one module, with Yosys's net numbers."""
    instances: dict[str, tuple[str, dict[str, list]]]
    ports: dict[str, list]


def read_netlist(path, top="idcap"):
    """Return the instances and ports of a structural netlist, read by Yosys."""
    path = Path(path)
    if not path.is_file():
        raise InstanceError(f"no netlist {path}")
    if shutil.which("yosys") is None:
        raise InstanceError("yosys is not on PATH")
    with tempfile.TemporaryDirectory() as folder:
        out = Path(folder) / "netlist.json"
        command = ["yosys", "-q", "-p", f"read_verilog {path}; write_json {out}"]
        try:
            result = subprocess.run(command, capture_output=True, text=True, timeout=TOOL_TIMEOUT_SECONDS)
        except subprocess.TimeoutExpired:
            raise InstanceError(f"yosys did not finish reading {path}") from None
        if result.returncode != 0 or not out.is_file():
            message = (result.stderr or result.stdout).strip().splitlines()
            raise InstanceError(f"yosys cannot read {path}: {message[-1] if message else 'no output'}")
        data = json.loads(out.read_text())
    module = data.get("modules", {}).get(top)
    if module is None:
        raise InstanceError(f"{path} has no module {top}")
    instances = {name: (cell["type"], cell["connections"]) for name, cell in module["cells"].items()}
    ports = {name: port["bits"] for name, port in module["ports"].items()}
    return Netlist(instances, ports)


def nets(netlist, physical):
    """Return the nets of a netlist as sets of the pins and ports they join, leaving out physical cells.

    A pin is 'instance/pin[bit]' and a port 'port[bit]'. A constant joins the
    pins it drives under the name 'constant 0' or 'constant 1'.
    """
    joined = {}
    for name, bits in netlist.ports.items():
        for index, bit in enumerate(bits):
            joined.setdefault(bit, set()).add(f"{name}[{index}]")
    for name, (master, connections) in netlist.instances.items():
        if master in physical:
            continue
        for pin, bits in connections.items():
            for index, bit in enumerate(bits):
                key = f"constant {bit}" if isinstance(bit, str) else bit
                joined.setdefault(key, set()).add(f"{name}/{pin}[{index}]")
    for key in [key for key in joined if isinstance(key, str)]:
        joined[key].add(key)
    return {frozenset(members) for members in joined.values()}


def compare(netlist, routed, physical, supplies=("VPWR", "VGND")):
    """Return every difference between the netlist and the routed block, one line each.

    physical names the masters that the flow may add (taps, end cells, fill),
    and supplies the power ports that the flow adds to the block.
    """
    differences = []

    # Compare instances both ways
    for name, (master, _) in sorted(netlist.instances.items()):
        if name not in routed.instances:
            differences.append(f"missing: {name} ({master}) of the netlist is not in the block")
        elif routed.instances[name][0] != master:
            differences.append(f"changed: {name} is {routed.instances[name][0]} in the block "
                               f"and {master} in the netlist")
    for name, (master, _) in sorted(routed.instances.items()):
        if name not in netlist.instances and master not in physical:
            differences.append(f"added: {name} ({master}) is in the block but not in the netlist")

    # Compare ports, then the pins that each net joins
    for name in sorted(set(netlist.ports) ^ (set(routed.ports) - set(supplies))):
        differences.append(f"port: {name} is in only one of the netlist and the block")
    source = nets(netlist, physical)
    block = nets(Netlist(routed.instances, {name: bits for name, bits in routed.ports.items()
                                            if name not in supplies}), physical)
    wiring = sorted(", ".join(sorted(members)) for members in source ^ block)
    if wiring:
        differences.append(f"wiring: {len(wiring)} nets differ; each is listed with the pins it joins")
        for members in wiring[:SHOWN_WIRING]:
            side = "netlist" if frozenset(members.split(", ")) in source else "block"
            differences.append(f"wiring: only in the {side}: {members}")
    return differences


def routed_netlist(odb, out):
    """Write the netlist of a routed database with OpenROAD."""
    if shutil.which("openroad") is None:
        raise InstanceError("openroad is not on PATH")
    if not Path(odb).is_file():
        raise InstanceError(f"no routed database {odb}")
    script = Path(out).with_suffix(".tcl")
    script.write_text(f"read_db {{{Path(odb).resolve()}}}\nwrite_verilog {{{Path(out).resolve()}}}\n")
    command = ["openroad", "-exit", "-no_init", str(script)]
    try:
        result = subprocess.run(command, capture_output=True, text=True, timeout=TOOL_TIMEOUT_SECONDS,
                                env=dict(os.environ))
    except subprocess.TimeoutExpired:
        raise InstanceError(f"openroad did not finish writing the netlist of {odb}") from None
    if result.returncode != 0 or not Path(out).is_file():
        raise InstanceError(f"openroad cannot write the netlist of {odb}: {result.stdout[-300:]}")
    return Path(out)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m obmove.block.instances",
                                     description="Check a routed block's instances and wiring against its netlist.")
    parser.add_argument("flow", help="block flow file, such as block/obm_hv.toml")
    parser.add_argument("--odb", required=True, help="routed database, as [routed] names it")
    arguments = parser.parse_args(argv)
    try:
        flow = read_flow(arguments.flow)
        netlist = read_netlist(flow["netlist"])
        routed = read_netlist(routed_netlist(arguments.odb, Path(arguments.odb).with_name("routed.v")))
    except (FlowError, InstanceError) as error:
        print(f"instances: FAILED: {error}", file=sys.stderr)
        sys.exit(1)
    differences = compare(netlist, routed, physical_masters(flow))
    added = len(routed.instances) - len(netlist.instances)
    print(f"instances: {len(netlist.instances)} netlist instances, {len(routed.instances)} in the block, "
          f"{added} more")
    for line in differences:
        print(f"instances: {line}")
    if differences:
        print(f"instances: FAILED: the block differs from {flow['netlist']}", file=sys.stderr)
        sys.exit(1)
    print("instances: passed, every instance and net of the netlist is in the block, "
          "and the block adds only taps, end cells and fill")


if __name__ == "__main__":
    main()
