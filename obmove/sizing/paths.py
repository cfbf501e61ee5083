"""Bench settings and the path variables of a cell."""

from dataclasses import dataclass, field

from obmove.char.common import load_toml
from obmove.puf import DEVICE_LINE, PARAMETER, PufError, subckt_lines
from obmove.sizing.sweep import SizingError

RAILS = {"nfet": "VGND", "pfet": "VPWR"}
BENCH_KEYS = {"cell", "schematic", "clock", "data", "output", "slew_ns", "load_pf", "dies", "seed",
              "variables", "left_out"}


@dataclass(frozen=True)
class Device:
    name: str
    drain: str
    gate: str
    source: str
    bulk: str
    model: str
    width: float
    length: float

    @property
    def kind(self):
        return "pfet" if "pfet" in self.model else "nfet"

    @property
    def key(self):
        return self.model, self.gate, frozenset((self.drain, self.source)), self.bulk


@dataclass
class Bench:
    cell: str
    schematic: str
    clock: str
    data: str
    output: str
    slew_ns: float
    load_pf: float
    dies: int
    seed: int
    variables: dict[str, list[str]]
    left_out: dict[str, str] = field(default_factory=dict)


def read_bench(path):
    """Return the bench settings of a cell, refusing a missing, unknown or garbled key."""
    data = load_toml(path, SizingError)
    unknown = sorted(set(data) - BENCH_KEYS)
    missing = sorted(BENCH_KEYS - {"left_out"} - set(data))
    if unknown or missing:
        raise SizingError(f"{path}: " + "; ".join(
            text for text in (f"unknown keys {', '.join(unknown)}" if unknown else "",
                              f"missing keys {', '.join(missing)}" if missing else "") if text))

    # Check the numbers and the variable table
    for key in ("slew_ns", "load_pf"):
        if not isinstance(data[key], (int, float)) or data[key] <= 0:
            raise SizingError(f"{path}: {key} must be a positive number")
    for key in ("dies", "seed"):
        if not isinstance(data[key], int) or data[key] < 1:
            raise SizingError(f"{path}: {key} must be a whole number of 1 or more")
    variables = data["variables"]
    if not isinstance(variables, dict) or not variables:
        raise SizingError(f"{path}: [variables] is empty")
    for name, devices in variables.items():
        if not isinstance(devices, list) or not devices or not all(isinstance(item, str) for item in devices):
            raise SizingError(f"{path}: variable {name} must list device names")
    return Bench(data["cell"], data["schematic"], data["clock"], data["data"], data["output"],
                 float(data["slew_ns"]), float(data["load_pf"]), data["dies"], data["seed"],
                 {name: list(devices) for name, devices in variables.items()}, dict(data.get("left_out", {})))


def read_devices(text, cell):
    """Return the transistors of a cell's netlist, in order."""
    devices = []
    try:
        lines = subckt_lines(text, cell)
    except PufError as error:
        raise SizingError(str(error)) from None
    for line in lines:
        match = DEVICE_LINE.match(line)
        if not match or "fet" not in match.group(6):
            continue
        name, drain, gate, source, bulk, model, rest = match.groups()
        parameters = {key.lower(): float(value) for key, value in PARAMETER.findall(rest)}
        if "w" not in parameters or "l" not in parameters:
            raise SizingError(f"{cell}: device {name} has no w or l")
        if any(parameters.get(key, 1) != 1 for key in ("m", "mult", "nf")):
            raise SizingError(f"{cell}: device {name} has a multiplier or fingers, which the twin bench does not take")
        devices.append(Device(name, drain, gate, source, bulk, model, parameters["w"], parameters["l"]))
    if not devices:
        raise SizingError(f"{cell}: no transistors")
    return devices


def match_devices(schematic, extracted):
    """Map each schematic device id to its extracted device, by model, gate, channel and bulk nets."""
    by_key = {}
    for device in extracted:
        by_key.setdefault(device.key, []).append(device)
    matched = {}
    for device in schematic:
        found = by_key.get(device.key, [])
        identifier = device.name[1:].lower() if device.name[0] in "xX" else device.name.lower()
        if len(found) != 1:
            raise SizingError(f"{len(found)} extracted devices have the model, gate, channel and bulk of "
                              f"{identifier}, where one is wanted")
        if abs(found[0].width - device.width) > 1e-6 or abs(found[0].length - device.length) > 1e-6:
            raise SizingError(f"{identifier} is {device.width:g} by {device.length:g} um in the schematic "
                              f"and {found[0].width:g} by {found[0].length:g} um when extracted")
        matched[identifier] = found[0]
    return matched


def check_variables(bench, matched):
    """Refuse a device that no variable or more than one holds, or a name the schematic lacks."""
    held = [name for devices in bench.variables.values() for name in devices] + list(bench.left_out)
    unknown = sorted(set(held) - set(matched))
    twice = sorted({name for name in held if held.count(name) > 1})
    loose = sorted(set(matched) - set(held))
    problems = [f"{label} {', '.join(names)}" for label, names in
                (("unknown devices", unknown), ("devices held twice", twice), ("devices in no variable", loose)) if names]
    if problems:
        raise SizingError("; ".join(problems))


def path_chain(devices, variable):
    """Order the devices of one path from its rail, or return a single device as it is.

    Each device after the first shares a channel node with the one before.
    """
    if len(devices) == 1:
        return list(devices)
    kinds = {device.kind for device in devices}
    if len(kinds) != 1:
        raise SizingError(f"{variable}: a path mixes NMOS and PMOS")
    rail = RAILS[kinds.pop()]
    first = [device for device in devices if rail in (device.drain, device.source)]
    if len(first) != 1:
        raise SizingError(f"{variable}: {len(first)} devices touch {rail}, where a stack has one")
    chain, node = first, next(net for net in (first[0].drain, first[0].source) if net != rail)
    rest = [device for device in devices if device is not first[0]]
    while rest:
        following = [device for device in rest if node in (device.drain, device.source)]
        if len(following) != 1:
            raise SizingError(f"{variable}: the stack breaks at node {node}")
        chain.append(following[0])
        rest.remove(following[0])
        node = following[0].source if following[0].drain == node else following[0].drain
    return chain


def twin_lines(variable, chain, vdd, supply="vdd"):
    """Return the netlist lines of one path's twin at |Vgs| = |Vds| = VDD and the name of its source.

    The twin of an NMOS path runs from a source at VDD to ground with every
    gate at VDD. The twin of a PMOS path runs from VDD to ground with every gate
    at ground. The source's current is the path's on-current.
    """
    kind = chain[0].kind
    gate, bulk = (supply, "0") if kind == "nfet" else ("0", supply)
    top = f"tw_{variable}_top"
    nodes = [f"tw_{variable}_{index}" for index in range(1, len(chain))]

    # Run the chain from its rail end, each source towards that end
    ends = ["0"] + nodes + [top] if kind == "nfet" else [top] + nodes + ["0"]
    lines = [f"vtw_{variable} {top} 0 {vdd:g}"]
    for index, device in enumerate(chain):
        drain, source = ends[index + 1], ends[index]
        lines.append(f"xtw_{variable}_{index} {drain} {gate} {source} {bulk} {device.model} "
                     f"w={device.width:g} l={device.length:g}")
    return lines, f"vtw_{variable}"


def twin_delvto(variable, index, model):
    """Return the ngspice path of the delvto of one twin device."""
    return f"@m.xtw_{variable}_{index}.m{model}[delvto]"


def die_delvto(die, device):
    """Return the ngspice path of the delvto of one device of one die."""
    return f"@m.xdie{die}.{device.name.lower()}.m{device.model}[delvto]"
