"""obmove command line."""

import argparse
import sys
from pathlib import Path

from obmove import magic
from obmove.template import load_template


def export_command(arguments):
    """Export each named cell to GDS and LEF."""
    template = load_template(arguments.template)
    failed = 0
    for mag_path in arguments.cells:
        name = Path(mag_path).stem
        print(f"export {name}: magic gds and lef", flush=True)
        try:
            result = magic.export_cell(mag_path,
                                       Path(arguments.gds_dir) / f"{name}.gds",
                                       Path(arguments.lef_dir) / f"{name}.lef",
                                       template,
                                       Path(arguments.work_dir))
        except (magic.ExportError, OSError, ValueError) as error:
            print(f"export {name}: FAILED: {error}", flush=True)
            failed += 1
            continue
        print(f"export {name}: wrote {result.gds} and {result.lef}, "
              f"Magic full DRC count {result.magic_drc_count} (designer feedback, not sign-off)",
              flush=True)
    if failed:
        print(f"export: {failed} of {len(arguments.cells)} cells failed", flush=True)
        return 1
    return 0


def main(argv=None):
    """Run an obmove command."""
    parser = argparse.ArgumentParser(prog="obmove", description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)

    # Export
    export = commands.add_parser("export", help="write GDS and LEF of drawn cells")
    export.add_argument("--template", required=True, help="row template, such as templates/lv272.toml")
    export.add_argument("--gds-dir", required=True)
    export.add_argument("--lef-dir", required=True)
    export.add_argument("--work-dir", required=True, help="folder for Magic scripts and logs")
    export.add_argument("cells", nargs="+", help=".mag files")
    export.set_defaults(run=export_command)

    arguments = parser.parse_args(argv)
    return arguments.run(arguments)


if __name__ == "__main__":
    sys.exit(main())
