"""Median error of each table against the PDK's Liberty."""

import argparse
import csv
import statistics
import sys
from pathlib import Path

COLUMNS = ("cell", "arc", "timing_type", "table", "index", "own_ps", "kit_ps")

# Count these tables as delays and slews, and the rest as constraints
TIMING_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


class ReportError(Exception):
    """A reference file that is missing, garbled or empty."""


def read_entries(path):
    """Return the rows of signoff's reference CSV, refusing a missing column or a value that is no number."""
    try:
        with open(path, newline="") as stream:
            reader = csv.DictReader(stream)
            missing = [name for name in COLUMNS if name not in (reader.fieldnames or [])]
            if missing:
                raise ReportError(f"{path}: no column {', '.join(missing)}")
            rows = []
            for number, row in enumerate(reader, start=2):
                try:
                    own, kit = float(row["own_ps"]), float(row["kit_ps"])
                except (TypeError, ValueError):
                    raise ReportError(f"{path}: line {number} holds a figure that is no number") from None
                if kit == 0:
                    raise ReportError(f"{path}: line {number} has a PDK figure of zero, so no error can be taken")
                rows.append((row["cell"], row["arc"], row["table"], own, kit))
    except OSError as error:
        raise ReportError(f"{path}: cannot read: {error}") from None
    if not rows:
        raise ReportError(f"{path}: no entries")
    return rows


def table_medians(rows):
    """Return the median relative error in percent of each cell's table, and of the delays and slews together."""
    tables = {}
    for cell, arc, table, own, kit in rows:
        tables.setdefault((cell, arc, table), []).append((own - kit) / abs(kit) * 100)
    medians = {key: (statistics.median(abs(value) for value in errors), statistics.median(errors), len(errors))
               for key, errors in tables.items()}
    timing = [abs(own - kit) / abs(kit) * 100 for _, _, table, own, kit in rows if table in TIMING_TABLES]
    if not timing:
        raise ReportError("no delay or slew table among the entries")
    return medians, statistics.median(timing)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--csv", default="build/signoff/char_reference/models/reference.tt_025C_1v80.csv",
                        help="the reference entries that signoff run wrote")
    parser.add_argument("--out", default="build/signoff/char_reference/reference_errors.rst")
    arguments = parser.parse_args()
    print(f"reference_errors: reading {arguments.csv}", flush=True)
    try:
        medians, overall = table_medians(read_entries(arguments.csv))
    except ReportError as error:
        print(f"reference_errors: FAILED: {error}", flush=True)
        return 1

    # Write one row per table, with the signed median to show the direction
    lines = [".. list-table::", "   :header-rows: 1", "", "   * - Cell", "     - Arc", "     - Table",
             "     - Entries", "     - Median error", "     - Median signed error"]
    for (cell, arc, table), (absolute, signed, count) in sorted(medians.items()):
        lines += [f"   * - {cell.replace('sky130_fd_sc_hd__', '')}", f"     - {arc}", f"     - {table}",
                  f"     - {count}", f"     - {absolute:.1f} %", f"     - {signed:+.1f} %"]
    text = "\n".join(lines) + "\n"
    print(text, flush=True)
    count = sum(count for (_, _, table), (_, _, count) in medians.items() if table in TIMING_TABLES)
    print(f"reference_errors: median of the {count} delay and slew entries {overall:.2f} %", flush=True)
    out = Path(arguments.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    print(f"reference_errors: wrote {out}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
