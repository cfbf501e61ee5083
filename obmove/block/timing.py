"""Static timing of the routed idcap."""

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from obmove.block.flow import FlowError, read_flow
from obmove.block.instances import InstanceError, read_netlist
from obmove.sizing.liberty_check import only_group, read_library, read_table, text_value
from obmove.sizing.sweep import SizingError

# Stop an OpenROAD run that has not finished in this time, as a failure
OPENROAD_TIMEOUT_SECONDS = 600

# The release bench's row whose limit bounds the identity bit's decision time
DECIDE_SPEC = "pufbit_decide"

# OpenSTA's count of unconstrained endpoints, in its singular and plural wordings
COUNT_LINE = re.compile(r"Warning: There (?:is (1) unconstrained endpoint|are (\d+) unconstrained endpoints)\.")

# Share of a whole edge that a 20 to 80 % slew spans
SLEW_SHARE = 0.6

# Setup tables of the capture flop's D pin
SETUP_TYPES = ("setup_rising",)
SETUP_TABLES = ("rise_constraint", "fall_constraint")


class TimingError(Exception):
    """A timing run that cannot be judged."""


@dataclass
class Report:
    """The figures that timing.tcl prints for one corner."""
    period: float | None = None
    endpoints: dict[str, tuple[float, float]] = field(default_factory=dict)
    unconstrained: list[str] | None = None
    electrical: dict[str, float] | None = None
    rst_start: dict[str, float] = field(default_factory=dict)
    rst_arrival: dict[str, tuple[float, float]] = field(default_factory=dict)


def number(text, where):
    """Read a figure that OpenSTA prints, where INF means no constraint."""
    if text == "INF":
        return math.inf
    try:
        value = float(text)
    except ValueError:
        raise TimingError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise TimingError(f"{where}: {text!r} is not a finite number")
    return value


def read_unconstrained(lines, where):
    """Read OpenSTA's list of unconstrained endpoints, which is empty when it prints nothing."""
    count = None
    names = []
    for place, line in lines:
        words = line.split()
        counted = COUNT_LINE.fullmatch(line)
        if counted and count is None:
            count = int(counted.group(1) or counted.group(2))
        elif line.startswith("  ") and len(words) == 1 and count is not None:
            names.append(words[0])
        elif line.strip():
            raise TimingError(f"{where}:{place}: cannot read {line!r} in the unconstrained list")
    if (count or 0) != len(names):
        raise TimingError(f"{where}: OpenSTA counts {count} unconstrained endpoints and lists {len(names)}")
    return names


def read_electrical(lines, where):
    """Read the worst slack of each limit that report_check_types prints, such as max slew.

    A slack that OpenSTA calls VIOLATED counts as negative even where its
    printed digits round to zero.
    """
    slacks = {}
    check = None
    for place, line in lines:
        words = line.split()
        if line in ("max slew", "max capacitance", "max fanout"):
            check = line
        elif words[:1] == ["Slack"] and len(words) == 3 and words[2] in ("(MET)", "(VIOLATED)"):
            if check is None or check in slacks:
                raise TimingError(f"{where}:{place}: a slack that belongs to no limit")
            slack = number(words[1], f"{where}:{place}")
            if words[2] == "(VIOLATED)" and not slack < 0:
                slack = -math.ulp(0.0)
            if words[2] == "(MET)" and slack < 0:
                raise TimingError(f"{where}:{place}: a negative slack that OpenSTA calls met")
            slacks[check] = slack
    return slacks


def parse_report(text, where):
    """Read the figures of one timing run, refusing a garbled or missing part."""
    report = Report()
    section = None
    for place, line in enumerate(text.splitlines(), 1):
        location = f"{where}:{place}"

        # Gather the two listed sections, to be read when they end
        marker = line.removeprefix("timing: ")
        if marker in ("unconstrained list starts", "electrical list starts"):
            if section is not None:
                raise TimingError(f"{location}: a list starts inside another")
            section = (marker.split()[0], [])
            continue
        if marker in ("unconstrained list ends", "electrical list ends"):
            if section is None or section[0] != marker.split()[0]:
                raise TimingError(f"{location}: a list ends that did not start")
            if section[0] == "unconstrained":
                report.unconstrained = read_unconstrained(section[1], where)
            else:
                report.electrical = read_electrical(section[1], where)
            section = None
            continue
        if section is not None:
            section[1].append((place, line))
            continue

        # Read the figures printed one a line
        if not line.startswith("timing: "):
            continue
        fields = marker.split()
        if fields[:1] == ["period"] and len(fields) == 2:
            report.period = number(fields[1], location)
        elif fields[:1] == ["endpoint"] and len(fields) == 4:
            report.endpoints[fields[1]] = (number(fields[2], location), number(fields[3], location))
        elif fields[:1] == ["rst_start"] and len(fields) == 3:
            report.rst_start[fields[1]] = number(fields[2], location)
        elif fields[:1] == ["rst_arrival"] and len(fields) == 4:
            report.rst_arrival[fields[1]] = (number(fields[2], location), number(fields[3], location))
        else:
            raise TimingError(f"{location}: cannot read {line!r}")

    # Refuse a run that stopped early or left a part out
    if section is not None:
        raise TimingError(f"{where}: the {section[0]} list has no end")
    if report.unconstrained is None or report.electrical is None:
        raise TimingError(f"{where}: no list of unconstrained endpoints or of electrical limits")
    for check in ("max slew", "max capacitance"):
        if check not in report.electrical:
            raise TimingError(f"{where}: no worst slack of {check}")
    if report.period is None or not 0 < report.period < math.inf:
        raise TimingError(f"{where}: no clock period")
    if not report.endpoints:
        raise TimingError(f"{where}: no endpoint")
    if not report.rst_start or not report.rst_arrival:
        raise TimingError(f"{where}: no RST arrival at the first inverter or at the identity bits")
    return report


@dataclass
class Verdict:
    """The judged figures of one corner."""
    worst_setup: tuple[float, str]
    worst_hold: tuple[float, str]
    constrained: int
    release_ns: float
    release_slew_ns: float
    misses: list[str]


def judge(report, expected_unconstrained):
    """Judge one corner: no negative slack, limits met, and exactly the expected unconstrained endpoints."""
    misses = []
    constrained = {name: slacks for name, slacks in report.endpoints.items()
                   if math.isfinite(slacks[0]) or math.isfinite(slacks[1])}
    if not constrained:
        raise TimingError("no endpoint has a constrained path")
    setup = min((slacks[0], name) for name, slacks in constrained.items())
    hold = min((slacks[1], name) for name, slacks in constrained.items())
    for label, (slack, name) in (("setup", setup), ("hold", hold)):
        if slack < 0:
            misses.append(f"{label} slack {slack:.3f} ns at {name} is negative")
    for check, slack in sorted(report.electrical.items()):
        if slack < 0:
            misses.append(f"{check} slack {slack:.3f} is negative")
    found = set(report.unconstrained)
    expected = set(expected_unconstrained)
    for name in sorted(found - expected):
        misses.append(f"unconstrained endpoint {name} is not an identity bit's capture pin")
    for name in sorted(expected - found):
        misses.append(f"capture pin {name} is not unconstrained, though its identity bit has no arc")
    release = max(arrival for arrival, _ in report.rst_arrival.values()) - min(report.rst_start.values())
    slew = max(slew for _, slew in report.rst_arrival.values())
    return Verdict(setup, hold, len(constrained), release, slew, misses)


def capture_pins(netlist, library):
    """Return the D pins of the capture flops that an identity bit drives."""
    bits = {tuple(connections["Q"]) for master, connections in netlist.instances.values()
            if master == f"{library}__pufbit_1" and connections.get("Q")}
    return sorted(f"{name}/D" for name, (master, connections) in netlist.instances.items()
                  if master == f"{library}__tgff_1" and tuple(connections.get("D", ())) in bits)


def decide_limit(config):
    """Return the release bench's bound on the decision time in ns from a signoff configuration."""
    specs = [spec for spec in config.get("spec", []) if spec.get("name") == DECIDE_SPEC]
    if len(specs) != 1 or not isinstance(specs[0].get("max"), (int, float)):
        raise TimingError(f"the configuration needs one [[spec]] {DECIDE_SPEC} with a max")
    return float(specs[0]["max"])


def largest_setup(lib_path, cell):
    """Return the largest setup time in ns of a flop's D pin over every table of a Liberty file."""
    try:
        library = read_library(lib_path)
        cell_group = only_group(library, "cell", cell, lib_path)
        pin = only_group(cell_group, "pin", "D", f"{lib_path} {cell}")
        values = []
        for timing in pin.get_groups("timing"):
            if text_value(timing["timing_type"]) in SETUP_TYPES:
                for name in SETUP_TABLES:
                    values.append(float(read_table(timing, name, f"{lib_path} {cell}")[2].max()))
    except SizingError as error:
        raise TimingError(str(error)) from None
    if not values:
        raise TimingError(f"{lib_path}: {cell} pin D has no setup table")
    return max(values)


def capture_periods(release_ns, release_slew_ns, decide_ns, setup_ns, period_ns):
    """Return the least whole number of clock periods from RST's fall at the block to the first capture edge.

    The sum takes RST's delay to the last bit, the rest of its falling edge there
    (the 20 to 80 % slew over 0.6, which is the whole edge), the release bench's
    bound on the decision time and the flop's largest setup time.
    """
    for value, name in ((release_ns, "release"), (release_slew_ns, "slew"), (decide_ns, "decision"),
                        (setup_ns, "setup"), (period_ns, "period")):
        if not math.isfinite(value) or value < 0 or (name == "period" and value == 0):
            raise TimingError(f"the {name} time {value} cannot bound the capture protocol")
    total = release_ns + release_slew_ns / SLEW_SHARE + decide_ns + setup_ns
    return max(1, math.ceil(total / period_ns)), total


def run_corner(corner, block_dir, sdc, out_dir):
    """Run timing.tcl at one corner and return its output, written to a log."""
    if shutil.which("openroad") is None:
        raise TimingError("openroad is not on PATH")
    environment = dict(os.environ, TIMING_DB=str(block_dir / "idcap.odb"), TIMING_SDC=str(sdc),
                       TIMING_SPEF=str(block_dir / "idcap.spef"), TIMING_LIBERTY=" ".join(corner["lib"]))
    for path in [environment["TIMING_DB"], environment["TIMING_SPEF"], sdc, *corner["lib"]]:
        if not Path(path).is_file():
            raise TimingError(f"no file {path}")
    script = Path(__file__).resolve().parents[2] / "block" / "timing.tcl"
    log = out_dir / f"timing_{corner['name']}.log"
    command = ["openroad", "-exit", "-no_init", str(script)]
    try:
        result = subprocess.run(command, env=environment, capture_output=True, text=True,
                                timeout=OPENROAD_TIMEOUT_SECONDS)
    except subprocess.TimeoutExpired:
        raise TimingError(f"openroad did not finish {script} at {corner['name']}") from None
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise TimingError(f"openroad failed at {corner['name']} with status {result.returncode}; see {log}")
    return result.stdout, log


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m obmove.block.timing",
                                     description="Time the routed idcap at every corner of a library.")
    parser.add_argument("flow", help="block flow file, such as block/obm_hv.toml")
    parser.add_argument("--config", required=True, help="the library's signoff configuration, for corners and limits")
    parser.add_argument("--block-dir", required=True, help="folder of the routed block")
    parser.add_argument("--sdc", default="block/idcap.sdc", help="timing constraints")
    arguments = parser.parse_args(argv)
    block_dir = Path(arguments.block_dir)
    lines = []
    failed = False
    try:
        flow = read_flow(arguments.flow)
        config = tomllib.loads(Path(arguments.config).read_text())
        corners = config.get("corner", [])
        if not corners:
            raise TimingError(f"{arguments.config} names no corner")
        expected = capture_pins(read_netlist(flow["netlist"]), flow["library"])
        if not expected:
            raise TimingError(f"{flow['netlist']} has no capture flop driven by an identity bit")
        decide = decide_limit(config)

        # Time the block at each corner
        for corner in corners:
            name = corner["name"]
            print(f"timing {flow['library']} {name}: start", flush=True)
            text, log = run_corner(corner, block_dir, arguments.sdc, block_dir)
            report = parse_report(text, log)
            verdict = judge(report, expected)
            setup_ns = largest_setup(corner["lib"][0], f"{flow['library']}__tgff_1")
            periods, total = capture_periods(verdict.release_ns, verdict.release_slew_ns, decide, setup_ns,
                                             report.period)
            corner_lines = [
                f"corner {name}, clock period {report.period:g} ns",
                f"  worst setup slack {verdict.worst_setup[0]:.3f} ns at {verdict.worst_setup[1]}",
                f"  worst hold slack {verdict.worst_hold[0]:.3f} ns at {verdict.worst_hold[1]}",
                f"  worst max slew slack {report.electrical['max slew']:.3f} ns, "
                f"max capacitance slack {report.electrical['max capacitance']:.3f} pF",
                f"  constrained endpoints {verdict.constrained}, unconstrained {len(report.unconstrained)} "
                f"against {len(expected)} capture pins",
                f"  RST fall from the first inverter to the last bit {verdict.release_ns:.3f} ns, "
                f"slew there {verdict.release_slew_ns:.3f} ns",
                f"  capture protocol: first capture edge at least {periods} clock periods after RST falls, "
                f"from {verdict.release_ns:.3f} + {verdict.release_slew_ns:.3f} / {SLEW_SHARE} + {decide:g} "
                f"+ {setup_ns:.3f} = {total:.3f} ns",
            ]
            corner_lines += [f"  MISS {miss}" for miss in verdict.misses]
            for line in corner_lines:
                print(f"timing {flow['library']}: {line}", flush=True)
            lines += corner_lines
            failed = failed or bool(verdict.misses)
    except (FlowError, InstanceError, TimingError, OSError, tomllib.TOMLDecodeError, KeyError) as error:
        print(f"timing: FAILED: {error}", file=sys.stderr)
        sys.exit(1)
    (block_dir / "timing.txt").write_text("\n".join(lines) + "\n")
    if failed:
        print(f"timing: FAILED: see {block_dir / 'timing.txt'}", file=sys.stderr)
        sys.exit(1)
    print(f"timing {flow['library']}: passed, report in {block_dir / 'timing.txt'}")


if __name__ == "__main__":
    main()
