"""Table by table difference of two Liberty files."""

import argparse
import sys
from pathlib import Path

from liberty.parser import parse_liberty


class DifferenceError(Exception):
    """A Liberty file or cell that cannot be read or compared."""


def index_of(group):
    """Return a table's index_1, or an empty one where the table takes it from its template."""
    return group.get_array("index_1") if "index_1" in group else []


def cell_tables(path, cell_name):
    """Return each table and pin capacitance of one cell, keyed by pin, related pin, timing type and table."""
    try:
        library = parse_liberty(Path(path).read_text())
    except (OSError, Exception) as error:
        raise DifferenceError(f"{path}: cannot read: {error}") from None
    cells = [group for group in library.get_groups("cell") if str(group.args[0]).strip('"') == cell_name]
    if not cells:
        raise DifferenceError(f"{path}: no cell {cell_name}")
    cell = cells[0]
    tables = {}
    for pin in cell.get_groups("pin"):
        pin_name = str(pin.args[0]).strip('"')
        for timing in pin.get_groups("timing"):
            kind = str(timing["timing_type"]).strip('"') if "timing_type" in timing else "combinational"
            related = str(timing["related_pin"]).strip('"')
            for group in timing.groups:
                tables[(pin_name, related, kind, group.group_name)] = (index_of(group), group.get_array("values"))
        for number, power in enumerate(pin.get_groups("internal_power")):
            for group in power.groups:
                tables[(pin_name, "power", str(number), group.group_name)] = (index_of(group),
                                                                              group.get_array("values"))
        for name in ("rise_capacitance", "fall_capacitance"):
            if name in pin:
                tables[(pin_name, name, "", "")] = ([[0]], [[pin[name]]])
    return tables


def differences(old, new):
    """Return the largest difference of each table, in the table's unit and in percent, with its old value."""
    result = {}
    for key in sorted(set(old) | set(new)):
        if key not in old or key not in new:
            result[key] = "only in " + ("the new file" if key in new else "the old file")
            continue
        (old_index, old_values), (new_index, new_values) = old[key], new[key]
        if [list(map(float, row)) for row in old_index] != [list(map(float, row)) for row in new_index]:
            result[key] = "index differs"
            continue
        worst = None
        for old_row, new_row in zip(old_values, new_values):
            for before, after in zip(map(float, old_row), map(float, new_row)):
                change = abs(after - before)
                share = change / abs(before) * 100 if before else (0.0 if change == 0 else float("inf"))
                if worst is None or share > worst[1]:
                    worst = (change, share, before)
        result[key] = worst
    return result


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("old", help="the Liberty file before")
    parser.add_argument("new", help="the Liberty file after")
    parser.add_argument("--cell", required=True)
    arguments = parser.parse_args()
    print(f"liberty_difference: {arguments.cell} from {arguments.old} to {arguments.new}", flush=True)
    try:
        result = differences(cell_tables(arguments.old, arguments.cell), cell_tables(arguments.new, arguments.cell))
    except DifferenceError as error:
        print(f"liberty_difference: FAILED: {error}", flush=True)
        return 1
    for key, value in result.items():
        name = " ".join(part for part in key if part)
        if isinstance(value, str):
            print(f"{name:60s} {value}")
        else:
            print(f"{name:60s} {value[1]:8.2f} %  {value[0] * 1000:9.3f} (ps, fJ or fF)  of {value[2] * 1000:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
