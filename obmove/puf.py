"""Identity bit benches."""

import argparse
import math
import os
import re
import sys
from pathlib import Path

from obmove.char.ngspice import Session, SimulationError

# Name the latch device that the balance bench offsets, by its terminals
LATCH_GATE = "b"
LATCH_CHANNEL = {"a", "tail_a"}

# Give the delvto mismatch term of each NMOS model as a factor of W and L in um.
# The factors follow the device subcircuits of the PDK's combined models: the
# 5 V NMOS adds coefficient / sqrt(W L) to delvto, and the 1.8 V NMOS scales its
# whole threshold shift, mismatch included, by three geometry terms.
GEOMETRY = {
    "sky130_fd_pr__nfet_g5v0d10v5": lambda width, length: 1.0,
    "sky130_fd_pr__nfet_01v8": lambda width, length: ((0.008 * 8 / length + 0.992)
                                                      * (0.035 * 7 / width + 0.965)
                                                      * (0.001 * 56 / (width * length) + 0.999)),
}
GLOBAL_MODELS = Path("sky130A") / "libs.tech" / "combined" / "continuous" / "models_global.spice"

# Refuse device sizes outside this range in um, which catches a netlist in metres
SIZE_RANGE_UM = (0.1, 100.0)

# Call the latch decided at a span end when a and b lie this far apart, as a part of VDD
DECIDED_SPLIT = 0.9

# Bound the 40-die check of the pair sigma by the 99 % chi-square interval of a
# standard deviation from 40 samples, sqrt(20.00 / 39) = 0.716 and
# sqrt(65.48 / 39) = 1.296, each rounded inwards
SIGMA_CHECK_LOW = 0.72
SIGMA_CHECK_HIGH = 1.29

DEVICE_LINE = re.compile(r"^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*(.*)$", re.IGNORECASE)
PARAMETER = re.compile(r"(\w+)\s*=\s*([-+0-9.eE]+)")


class PufError(Exception):
    """A bench of the identity bit that cannot run or cannot be trusted."""


def subckt_lines(text, cell):
    """Return the lines of one subcircuit, joined where they continue."""
    lines, inside = [], False
    for raw in text.splitlines():
        line = raw.strip()
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == cell:
            inside = True
            continue
        if inside and words[0].lower() == ".ends":
            return lines
        if not inside:
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    raise PufError(f"no complete subcircuit {cell}" if not inside else f"subcircuit {cell} has no .ends")


def find_latch_device(text, cell):
    """Return the name, model, width and length of mn_latch_a, found by its terminals."""
    found = []
    for line in subckt_lines(text, cell):
        match = DEVICE_LINE.match(line)
        if not match:
            continue
        name, drain, gate, source, _, model, rest = match.groups()
        if "nfet" not in model or gate != LATCH_GATE or {drain, source} != LATCH_CHANNEL:
            continue
        parameters = {key.lower(): float(value) for key, value in PARAMETER.findall(rest)}
        if "w" not in parameters or "l" not in parameters:
            raise PufError(f"{cell}: device {name} has no w or l")
        low, high = SIZE_RANGE_UM
        if not (low <= parameters["w"] <= high and low <= parameters["l"] <= high):
            raise PufError(f"{cell}: device {name} has w {parameters['w']:g} and l {parameters['l']:g}, "
                           f"outside {low:g} to {high:g} um")
        if parameters.get("mult", 1) != 1 or parameters.get("m", 1) != 1 or parameters.get("nf", 1) != 1:
            raise PufError(f"{cell}: device {name} has a multiplier or fingers, which the sigma formula "
                           "here does not take")
        found.append((name, model, parameters["w"], parameters["l"]))
    if len(found) != 1:
        raise PufError(f"{cell}: {len(found)} NMOS devices have gate {LATCH_GATE} and channel "
                       f"{' and '.join(sorted(LATCH_CHANNEL))}, where mn_latch_a is one")
    return found[0]


def mismatch_coefficient(pdk_root, model):
    """Return the PDK's delvto mismatch coefficient of a model, in V um."""
    path = Path(pdk_root) / GLOBAL_MODELS
    try:
        text = path.read_text()
    except OSError as error:
        raise PufError(f"cannot read {path}: {error}") from None
    match = re.search(rf"\bsw_mm_vth0_{re.escape(model)}\s*=\s*([-+0-9.eE]+)", text)
    if not match:
        raise PufError(f"{path} gives no sw_mm_vth0_{model}")
    return float(match.group(1))


def pair_sigma_mv(pdk_root, model, width, length):
    """Return the sigma of the delvto difference of two equal devices, in mV."""
    if model not in GEOMETRY:
        raise PufError(f"no mismatch formula for {model}")
    if width <= 0 or length <= 0:
        raise PufError(f"{model}: width {width} and length {length} must be positive")
    single = mismatch_coefficient(pdk_root, model) * GEOMETRY[model](width, length) / math.sqrt(width * length)
    return single * math.sqrt(2) * 1000


def delvto_path(instance, name, model):
    """Return the ngspice path of a device's delvto inside the cell's instance."""
    return f"@m.{instance}.{name.lower()}.m{model}[delvto]"


def balance_steps(span_mv, resolution_mv):
    """Return the bisection steps that take a span of plus and minus span_mv to resolution_mv."""
    if span_mv <= 0 or resolution_mv <= 0:
        raise PufError("the span and the resolution must be positive")
    return max(0, math.ceil(math.log2(2 * span_mv / resolution_mv)))


def bisect_flip(bit_at, span_mv, resolution_mv, low_bit_expected=None):
    """Return the offset in mV at which bit_at flips, and the width of the last interval.

    bit_at(x) gives the bit at an offset of x mV. The two ends of the span must
    give different bits, since the bench cannot tell where the flip is otherwise.
    Where low_bit_expected is given, the low end must give that bit, which
    catches a device found on the wrong half or an offset of the wrong sense.
    """
    low, high = -span_mv, span_mv
    low_bit, high_bit = bit_at(low), bit_at(high)
    if low_bit == high_bit:
        raise PufError(f"the bit is {low_bit} at both {low:+.1f} mV and {high:+.1f} mV, so no flip lies within")
    if low_bit_expected is not None and low_bit != low_bit_expected:
        raise PufError(f"the bit is {low_bit} at {low:+.1f} mV where it must be {low_bit_expected}, so the offset "
                       "has the wrong sense or lies on the wrong device")
    for _ in range(balance_steps(span_mv, resolution_mv)):
        middle = (low + high) / 2
        if bit_at(middle) == low_bit:
            low = middle
        else:
            high = middle
    return (low + high) / 2, high - low


def release_deck(header, netlist, cell, vdd, ramp_ns, load_ff):
    """Return a deck that releases the cell from reset at 1 ns."""
    return "\n".join([
        f"* {cell} released from reset",
        f".include {Path(header).resolve()}",
        f".include {Path(netlist).resolve()}",
        f"vpwr vpwr 0 {vdd}",
        f"vrst rst 0 pwl(0 {vdd} 1n {vdd} {1 + ramp_ns:g}n 0)",
        f"xdut rst 0 0 vpwr vpwr q {cell}",
        f"cload q 0 {load_ff:g}f",
        ".end", ""])


class BalanceRun:
    """One ngspice session that releases the nominal cell with mn_latch_a offset."""

    def __init__(self, header, netlist, cell, vdd, run_dir, ramp_ns, load_ff, window_ns, log=None):
        text = Path(netlist).read_text()
        self.device, self.model, self.width, self.length = find_latch_device(text, cell)
        self.path = delvto_path("xdut", self.device, self.model)
        self.vdd = vdd
        self.window_ns = window_ns
        self.log = log
        self.session = Session(release_deck(header, netlist, cell, vdd, ramp_ns, load_ff), run_dir, "balance")
        try:
            self.base = self.session.measure([f"let base_delvto = {self.path}", "print base_delvto"],
                                             ["base_delvto"])["base_delvto"]
        except SimulationError:
            self.session.close()
            raise

    def bit(self, offset_mv):
        """Return 1 where a falls (Q high) at an offset of offset_mv, else 0."""
        end = 1 + self.window_ns
        values = self.session.measure([
            f"alter {self.path} = {self.base + offset_mv / 1000!r}",
            f"tran 5p {end:g}n",
            f"meas tran node_a find v(xdut.a) at={end:g}n",
            f"meas tran node_b find v(xdut.b) at={end:g}n",
            "destroy all"], ["node_a", "node_b"])
        difference = values["node_a"] - values["node_b"]
        self.last_split = abs(difference) / self.vdd
        bit = 1 if difference < 0 else 0
        if self.log:
            self.log(f"offset {offset_mv:+9.4f} mV: a - b {difference:+.4f} V, bit {bit}")
        return bit

    def close(self):
        self.session.close()


# Pair every net of the a half with its mirror in the b half
MIRROR_NETS = {"a": "b", "b": "a", "tail_a": "tail_b", "tail_b": "tail_a", "Q": "dummy", "dummy": "Q"}
CAPACITOR_LINE = re.compile(r"^(C\S*)\s+(\S+)\s+(\S+)\s+([-+0-9.eE]+)\s*$")


SHARED_NETS = {"rstb", "RST", "VGND", "VPWR", "VNB", "VPB"}


def mirror_key(key):
    """Return the pair of nets that mirrors a capacitor's pair, refusing a net of no known half."""
    unknown = sorted(net for net in key if net not in MIRROR_NETS and net not in SHARED_NETS)
    if unknown:
        raise PufError(f"net {unknown[0]} belongs to neither half nor to the shared nets, so it has no mirror")
    return frozenset(MIRROR_NETS.get(net, net) for net in key)


def read_capacitors(text, cell):
    """Return the wiring capacitors of a cell by their pair of nets, in farads."""
    capacitors = {}
    for line in subckt_lines(text, cell):
        if not line[0] in "Cc":
            continue
        match = CAPACITOR_LINE.match(line)
        if not match:
            raise PufError(f"{cell}: cannot read the capacitor line '{line}'")
        _, first, second, value = match.groups()
        key = frozenset((first, second))
        capacitors[key] = capacitors.get(key, 0.0) + float(value)
    return capacitors


def symmetrised(text, cell, chosen):
    """Return the netlist with each chosen capacitor and its mirror set to their mean.

    chosen(key) tells whether a pair of nets belongs to the asymmetry under
    study. Devices and other lines stay as they are.
    """
    capacitors = read_capacitors(text, cell)
    values = dict(capacitors)
    for key, value in capacitors.items():
        image = mirror_key(key)
        if image == key or not (chosen(key) or chosen(image)):
            continue
        values[key] = (value + capacitors.get(image, 0.0)) / 2
        values[image] = values[key]

    # Write the subcircuit again with the new capacitors in place of the old
    lines, inside = [], False
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt" and len(words) > 1 and words[1] == cell:
            inside = True
        elif inside and words and words[0].lower() == ".ends":
            for index, (key, value) in enumerate(sorted(values.items(), key=lambda item: sorted(item[0]))):
                first, second = sorted(key)
                lines.append(f"Cs{index} {first} {second} {value:.6g}")
            inside = False
        elif inside and words and words[0][0] in "Cc":
            continue
        lines.append(line)
    return "\n".join(lines) + "\n"


def sigma_check_deck(pdk_root, model, width, length, dies, seed):
    """Return a deck of pairs of one device, drawn with the PDK's mismatch."""
    library = Path(pdk_root) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    lines = [f"* {dies} pairs of {model}", f".lib {library} tt_mm", f".option seed={seed}",
             "vdrain drain 0 0.1", "vgate gate 0 1"]
    for die in range(dies):
        for side in ("a", "b"):
            lines.append(f"x{side}{die} drain gate 0 0 {model} w={width:g} l={length:g}")
    return "\n".join(lines + [".end", ""])


def measured_pair_sigma_mv(pdk_root, model, width, length, dies, seed, run_dir):
    """Return the sample sigma of the delvto difference over drawn pairs, in mV."""
    if dies < 2:
        raise PufError("the sigma check needs at least two dies")
    names = [f"d{die}{side}" for die in range(dies) for side in ("a", "b")]
    commands = ["op"] + [f"let d{die}{side} = @m.x{side}{die}.m{model}[delvto]" for die in range(dies)
                         for side in ("a", "b")] + [f"print {name}" for name in names]
    with Session(sigma_check_deck(pdk_root, model, width, length, dies, seed), run_dir, "sigma") as session:
        values = session.measure(commands, names)
    differences = [(values[f"d{die}a"] - values[f"d{die}b"]) * 1000 for die in range(dies)]
    mean = sum(differences) / dies
    return math.sqrt(sum((value - mean) ** 2 for value in differences) / (dies - 1))


def check_sigma_ratio(formula_mv, measured_mv):
    """Return the ratio of measured to formula sigma, refusing one outside the 99 % interval."""
    if formula_mv <= 0:
        raise PufError(f"the formula sigma {formula_mv} mV is not positive")
    ratio = measured_mv / formula_mv
    if not SIGMA_CHECK_LOW <= ratio <= SIGMA_CHECK_HIGH:
        raise PufError(f"the drawn dies give {measured_mv:.2f} mV against the formula's {formula_mv:.2f} mV, "
                       f"a ratio of {ratio:.3f} outside {SIGMA_CHECK_LOW} to {SIGMA_CHECK_HIGH}")
    return ratio


def read_signoff_environment(environment, names):
    """Return the SIGNOFF_ variables that a command bench needs, stopping at the first one missing or empty."""
    values = {}
    for name in names:
        value = environment.get(name, "")
        if not value.strip():
            raise PufError(f"{name} is not set")
        values[name] = value
    return values


def run_balance(arguments):
    """Bisect the offset of mn_latch_a that flips the bit, and print it against the pair sigma."""
    settings = read_signoff_environment(os.environ, ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR",
                                                      "SIGNOFF_VDD"])
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise PufError("PDK_ROOT is not set")

    def log(text):
        print(f"balance {arguments.cell}: {text}", file=sys.stderr, flush=True)

    # Find the device and its sigma
    run = BalanceRun(settings["SIGNOFF_HEADER"], settings["SIGNOFF_NETLIST"], arguments.cell,
                     float(settings["SIGNOFF_VDD"]), Path(settings["SIGNOFF_DIR"]) / "balance",
                     arguments.ramp_ns, arguments.load_ff, arguments.window_ns, log)
    try:
        sigma = pair_sigma_mv(pdk_root, run.model, run.width, run.length)
        log(f"mn_latch_a is {run.device}, {run.model} W {run.width:g} L {run.length:g}, own delvto "
            f"{run.base * 1000:+.2f} mV, pair sigma {sigma:.2f} mV by the PDK's formula")

        # Require a decision at both span ends, then bisect the flip
        def bit_at(offset_mv):
            bit = run.bit(offset_mv)
            if abs(offset_mv) == arguments.span_mv and run.last_split < DECIDED_SPLIT:
                raise PufError(f"the latch has not decided at {offset_mv:+.1f} mV: a and b lie "
                               f"{run.last_split:.3f} VDD apart at the end of the window")
            return bit

        # Raising mn_latch_a's threshold keeps a high, so the low end must read 1
        offset, width = bisect_flip(bit_at, arguments.span_mv, arguments.resolution_mv, low_bit_expected=1)
    finally:
        run.close()
    log(f"the bit flips at {offset:+.2f} mV, within {width:.3f} mV, {offset / sigma:+.4f} pair sigmas")
    print(f"offset_mv = {offset:.3f}")
    print(f"pair_sigma_mv = {sigma:.3f}")
    print(f"offset_sigmas = {offset / sigma:.5f}")


def run_sigma_check(arguments):
    """Compare the formula's pair sigma with the spread of drawn dies."""
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise PufError("PDK_ROOT is not set")
    formula = pair_sigma_mv(pdk_root, arguments.model, arguments.width, arguments.length)
    measured = measured_pair_sigma_mv(pdk_root, arguments.model, arguments.width, arguments.length,
                                      arguments.dies, arguments.seed, arguments.run_dir)
    ratio = check_sigma_ratio(formula, measured)
    print(f"sigma_check {arguments.model} W {arguments.width:g} L {arguments.length:g}: formula {formula:.2f} mV, "
          f"{arguments.dies} dies of seed {arguments.seed} give {measured:.2f} mV, ratio {ratio:.3f} "
          f"within {SIGMA_CHECK_LOW} to {SIGMA_CHECK_HIGH}: PASS", flush=True)


def main(argv=None):
    """Run one bench of the identity bit."""
    parser = argparse.ArgumentParser(prog="python3.11 -m obmove.puf", description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    balance = commands.add_parser("balance", help="bisect the offset that flips the bit, as a signoff command bench")
    balance.add_argument("--cell", required=True)
    balance.add_argument("--ramp-ns", type=float, required=True, help="RST fall time")
    balance.add_argument("--load-ff", type=float, required=True, help="load on Q")
    balance.add_argument("--window-ns", type=float, required=True, help="time from release to the judged point")
    balance.add_argument("--span-mv", type=float, default=500.0, help="largest offset tried either way")
    balance.add_argument("--resolution-mv", type=float, default=0.1)
    sigma = commands.add_parser("sigma-check", help="compare the pair sigma formula with drawn dies")
    sigma.add_argument("--model", required=True)
    sigma.add_argument("--width", type=float, required=True)
    sigma.add_argument("--length", type=float, required=True)
    sigma.add_argument("--dies", type=int, default=40)
    sigma.add_argument("--seed", type=int, default=1)
    sigma.add_argument("--run-dir", required=True)
    arguments = parser.parse_args(argv)
    try:
        if arguments.command == "balance":
            run_balance(arguments)
        else:
            run_sigma_check(arguments)
    except (PufError, SimulationError, OSError, ValueError) as error:
        print(f"{arguments.command}: FAILED: {error}", file=sys.stderr, flush=True)
        return 1
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
