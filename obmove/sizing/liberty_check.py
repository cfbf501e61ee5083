"""Least D-to-Q against Liberty."""

import argparse
import math
import sys
from pathlib import Path

import numpy as np
from liberty.parser import LibertyParserError, parse_liberty

from obmove.sizing.sweep import SizingError

EDGES = ("rise", "fall")

# Read setup and clock-to-Q of each edge from these tables
SETUP_TABLES = {"rise": "rise_constraint", "fall": "fall_constraint"}
CLOCK_TO_Q_TABLES = {"rise": "cell_rise", "fall": "cell_fall"}

# Hold the least D-to-Q at most 5 % below the sum, where only the two benches differ
LOW_RATIO = 0.95

# Hold it at most 2 % above setup plus 1.1 times clock-to-Q. Liberty's setup is the offset
# at which clock-to-Q has grown by 10 %, so the least D-to-Q over the offset lies at or below
# that sum, and only the two benches' differences can lift it further. The bound keeps out
# a factor of 2 and a swap of the rise and fall edges at tt and ss.
DEGRADE_SHARE = 0.10
HIGH_BENCH_SHARE = 0.02


def ceiling(entry):
    """Return the highest least D-to-Q in ps that one edge's Liberty setup and clock-to-Q allow."""
    return (entry["setup"] + (1 + DEGRADE_SHARE) * entry["clock_to_q"]) * (1 + HIGH_BENCH_SHARE)


def text_value(value):
    """Return a Liberty attribute value as plain text."""
    return str(value).strip('"')


def only_group(parent, kind, name, where):
    """Return the one group of a kind and name, or stop naming what is missing."""
    groups = parent.get_groups(kind, name) if name is not None else parent.get_groups(kind)
    label = f"{kind} {name}" if name is not None else kind
    if not groups:
        raise SizingError(f"{where}: no {label}")
    if len(groups) > 1:
        raise SizingError(f"{where}: {len(groups)} groups {label}")
    return groups[0]


def timing_group(cell_group, pin, clock_pin, timing_type, where):
    """Return the one timing group of a pin with a timing type and a related pin."""
    pin_group = only_group(cell_group, "pin", pin, where)
    found = [entry for entry in pin_group.get_groups("timing")
             if text_value(entry["timing_type"]) == timing_type and text_value(entry["related_pin"]) == clock_pin]
    if not found:
        raise SizingError(f"{where}: no {timing_type} timing on pin {pin} related to {clock_pin}")
    if len(found) > 1:
        raise SizingError(f"{where}: {len(found)} {timing_type} timings on pin {pin} related to {clock_pin}")
    return found[0]


def read_table(timing, name, where):
    """Return the two indices and the values of a 2-D table as numpy arrays."""
    table = only_group(timing, name, None, where)
    try:
        rows = np.array(table.get_array("index_1"), dtype=float)
        columns = np.array(table.get_array("index_2"), dtype=float)
        values = np.array(table.get_array("values"), dtype=float)
    except (TypeError, ValueError, AttributeError, KeyError) as error:
        raise SizingError(f"{where} {name}: cannot read the table ({error})") from None

    # Check the shape before any interpolation
    if rows.ndim != 2 or rows.shape[0] != 1 or columns.ndim != 2 or columns.shape[0] != 1:
        raise SizingError(f"{where} {name}: index_1 and index_2 must be one list each")
    rows, columns = rows[0], columns[0]
    if values.shape != (len(rows), len(columns)):
        raise SizingError(f"{where} {name}: values are {values.shape}, not {len(rows)} x {len(columns)}")
    for index, label in ((rows, "index_1"), (columns, "index_2")):
        if np.any(np.diff(index) <= 0):
            raise SizingError(f"{where} {name}: {label} does not increase")
    if not np.all(np.isfinite(values)):
        raise SizingError(f"{where} {name}: values are not all finite")
    return rows, columns, values


def interpolate(table, row_point, column_point, name, where):
    """Return a table's value at a point by bilinear interpolation, refusing a point outside the indices."""
    rows, columns, values = table
    for point, index, label in ((row_point, rows, "index_1"), (column_point, columns, "index_2")):
        if not index[0] <= point <= index[-1]:
            raise SizingError(f"{where} {name}: {point} is outside {label} "
                              f"from {index[0]:g} to {index[-1]:g}")

    # Interpolate each row at the column point, then across the rows
    along = [np.interp(column_point, columns, row) for row in values]
    return float(np.interp(row_point, rows, along))


def read_library(lib_path):
    """Parse a Liberty file and check that it is in ns and pF."""
    path = Path(lib_path)
    if not path.is_file():
        raise SizingError(f"{path}: no such Liberty file")
    try:
        library = parse_liberty(path.read_text())
    except (LibertyParserError, UnicodeDecodeError) as error:
        raise SizingError(f"{path}: does not parse ({error})") from None
    if library.group_name != "library":
        raise SizingError(f"{path}: the top group is {library.group_name}, not library")

    # Refuse other units, since every table is read as ns and pF
    if text_value(library["time_unit"]) != "1ns":
        raise SizingError(f"{path}: time_unit is {library['time_unit']}, not 1ns")
    load_unit = library["capacitive_load_unit"]
    if not isinstance(load_unit, list) or [text_value(value).lower() for value in load_unit] != ["1", "pf"]:
        raise SizingError(f"{path}: capacitive_load_unit is {load_unit}, not 1 pf")
    return library


def liberty_sum(lib_path, cell, data_pin, clock_pin, output_pin, data_slew_ns, clock_slew_ns, load_pf):
    """Return per edge the setup, the clock-to-Q and their sum in ps from a Liberty file.

    Setup comes from the setup_rising timing of the data pin, index_1 the data
    slew and index_2 the clock slew. Clock-to-Q comes from the rising_edge
    timing of the output pin, index_1 the clock slew and index_2 the load.
    """
    library = read_library(lib_path)
    cell_group = only_group(library, "cell", cell, lib_path)
    where = f"{lib_path} {cell}"
    setup_timing = timing_group(cell_group, data_pin, clock_pin, "setup_rising", where)
    output_timing = timing_group(cell_group, output_pin, clock_pin, "rising_edge", where)

    # Look up both tables of each edge at the given slews and load
    sums = {}
    for edge in EDGES:
        setup_name, output_name = SETUP_TABLES[edge], CLOCK_TO_Q_TABLES[edge]
        setup_where, output_where = f"{where} pin {data_pin}", f"{where} pin {output_pin}"
        setup_table = read_table(setup_timing, setup_name, setup_where)
        output_table = read_table(output_timing, output_name, output_where)
        setup = interpolate(setup_table, data_slew_ns, clock_slew_ns, setup_name, setup_where) * 1000
        clock_to_q = interpolate(output_table, clock_slew_ns, load_pf, output_name, output_where) * 1000
        sums[edge] = {"setup": setup, "clock_to_q": clock_to_q, "sum": setup + clock_to_q}
    return sums


def compare(least_ps, sums, low=LOW_RATIO):
    """Return rows of edge, least, setup, clock-to-Q, sum, ratio, verdict and ceiling.

    An edge passes when least / sum is at least low and least is at most
    its ceiling.
    """
    if not 0 < low <= 1:
        raise SizingError(f"the low ratio {low} must lie above 0 and at most 1")
    for name, given in (("least D-to-Q", least_ps), ("Liberty sums", sums)):
        unknown = sorted(set(given) - set(EDGES))
        if unknown:
            raise SizingError(f"{name}: unknown edge {', '.join(map(str, unknown))}")

    rows = []
    for edge in EDGES:
        if edge not in least_ps:
            raise SizingError(f"least D-to-Q: no {edge} edge")
        if edge not in sums:
            raise SizingError(f"Liberty sums: no {edge} edge")
        least, entry = least_ps[edge], sums[edge]

        # Refuse a value that is not a positive number, since its ratio would mean nothing
        for label, value in (("least D-to-Q", least), ("Liberty sum", entry.get("sum"))):
            if not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
                raise SizingError(f"{label} of the {edge} edge is {value}, not a positive number")
        ratio = least / entry["sum"]
        highest = ceiling(entry)
        verdict = "pass" if ratio >= low and least <= highest else "miss"
        rows.append((edge, least, entry["setup"], entry["clock_to_q"], entry["sum"], ratio, verdict, highest))
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m obmove.sizing.liberty_check", description=__doc__)
    parser.add_argument("--lib", required=True, help="Liberty file")
    parser.add_argument("--cell", required=True)
    parser.add_argument("--slew", type=float, required=True, help="20 to 80 %% slew of D and CLK in ns")
    parser.add_argument("--load", type=float, required=True, help="Q load in pF")
    parser.add_argument("--rise", type=float, required=True, help="least D-to-Q of the rising edge in ps")
    parser.add_argument("--fall", type=float, required=True, help="least D-to-Q of the falling edge in ps")
    parser.add_argument("--data-pin", default="D")
    parser.add_argument("--clock-pin", default="CLK")
    parser.add_argument("--output-pin", default="Q")
    arguments = parser.parse_args(argv)

    # Read Liberty and compare both edges
    print(f"liberty_check: {arguments.cell} in {arguments.lib}, slew {arguments.slew} ns, "
          f"load {arguments.load} pF", flush=True)
    try:
        sums = liberty_sum(arguments.lib, arguments.cell, arguments.data_pin, arguments.clock_pin,
                           arguments.output_pin, arguments.slew, arguments.slew, arguments.load)
        rows = compare({"rise": arguments.rise, "fall": arguments.fall}, sums)
    except SizingError as error:
        print(f"liberty_check: FAILED: {error}", flush=True)
        return 1

    # Print the table and the verdict
    print(f"{'edge':<6}{'least ps':>10}{'setup ps':>10}{'clk-Q ps':>10}{'sum ps':>10}{'ratio':>8}{'ceiling':>10}  verdict")
    for edge, least, setup, clock_to_q, total, ratio, verdict, highest in rows:
        print(f"{edge:<6}{least:>10.2f}{setup:>10.2f}{clock_to_q:>10.2f}{total:>10.2f}{ratio:>8.4f}{highest:>10.2f}  {verdict}")
    misses = [row[0] for row in rows if row[6] != "pass"]
    bound = f"a ratio of {LOW_RATIO:.2f} or more and the ceiling"
    if misses:
        print(f"liberty_check: FAILED: least / sum of {', '.join(misses)} outside {bound}", flush=True)
        return 1
    print(f"liberty_check: passed, least / sum within {bound} on both edges", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
