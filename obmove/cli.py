"""obmove command line."""

import argparse
import sys
from pathlib import Path

from obmove import magic, retarget
from obmove.folders import FolderError, output_folder
from obmove.template import TemplateError, load_template


def export_command(arguments):
    """Export each named cell to GDS and LEF."""
    # Read the template and check the output folders before the first cell
    try:
        template = load_template(arguments.template)
        for option, path in (("--gds-dir", arguments.gds_dir), ("--lef-dir", arguments.lef_dir),
                             ("--work-dir", arguments.work_dir)):
            output_folder(option, path)
    except (TemplateError, FolderError) as error:
        print(f"export: FAILED: {error}", flush=True)
        return 1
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


def retarget_command(arguments):
    """Move each named source cell onto the target row."""
    try:
        rules = retarget.load_rules(arguments.rules)
        output_folder("--out-dir", arguments.out_dir)
        if not arguments.no_magic:
            output_folder("--work-dir", arguments.work_dir)
    except (retarget.RulesError, FolderError) as error:
        print(f"retarget: FAILED: {error}", flush=True)
        return 1
    failed = 0
    for mag_path in arguments.cells:
        try:
            retarget.retarget_cell(mag_path, rules, Path(arguments.out_dir), Path(arguments.work_dir),
                                   run_magic=not arguments.no_magic, explain=arguments.explain)
        except (retarget.RetargetError, retarget.RulesError, OSError) as error:
            print(f"retarget {Path(mag_path).stem}: FAILED: {error}", flush=True)
            failed += 1
    if failed:
        print(f"retarget: {failed} of {len(arguments.cells)} cells failed", flush=True)
        return 1
    return 0


def char_command(arguments):
    """Characterise cells at every corner of a sign-off configuration."""
    from obmove.char.common import CharError
    from obmove.char.run import Paths, characterise_library
    paths = Paths(Path(arguments.config), Path(arguments.cells), Path(arguments.netlists),
                  Path(arguments.lefs), Path(arguments.runs), Path(arguments.out), arguments.library)
    try:
        characterise_library(paths, arguments.names, jobs=arguments.jobs)
    except CharError as error:
        print(f"char: FAILED: {error}", flush=True)
        return 1
    return 0


def size_command(arguments):
    """Run the Monte Carlo and the regression of a flip-flop."""
    from obmove.sizing.run import size_command as run_size
    if arguments.jobs < 1:
        print(f"size: FAILED: -j/--jobs is {arguments.jobs}, and must be 1 or more", flush=True)
        return 1
    return run_size(arguments)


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

    # Retarget
    move = commands.add_parser("retarget", help="move source cells onto the target row")
    move.add_argument("--rules", required=True, help="rule table, such as rules/lv272_to_hv407.toml")
    move.add_argument("--out-dir", default="build/mag/hv", help="folder for the target .mag files")
    move.add_argument("--work-dir", default="build/retarget", help="folder for Magic scripts and logs")
    move.add_argument("--no-magic", action="store_true", help="skip the Magic DRC count")
    move.add_argument("--explain", action="store_true",
                      help="print the critical path that sets each width, which is always written "
                           "to NAME.path.txt in the work folder")
    move.add_argument("cells", nargs="+", help="source .mag files")
    move.set_defaults(run=retarget_command)

    # Characterise
    char = commands.add_parser("char", help="characterise cells into Liberty")
    char.add_argument("--config", required=True, help="sign-off configuration whose corners to use")
    char.add_argument("--cells", required=True, help="cells.toml with each cell's logic")
    char.add_argument("--netlists", default="build/extracted", help="folder of signoff extract netlists")
    char.add_argument("--lefs", required=True, help="folder of CELL.lef, or one LEF of every cell")
    char.add_argument("--runs", default="build/char", help="folder for the ngspice runs")
    char.add_argument("--out", required=True, help="folder for the Liberty files")
    char.add_argument("--library", required=True, help="library name, such as obm_lv")
    char.add_argument("-j", "--jobs", type=int, default=1, help="ngspice runs at once")
    char.add_argument("names", nargs="+", help="cells to characterise, in Liberty order")
    char.set_defaults(run=char_command)

    # Size
    size = commands.add_parser("size", help="run the Monte Carlo and the regression of a flip-flop")
    size.add_argument("--bench", required=True, help="bench settings, such as sizing/tgff_1.bench.toml")
    size.add_argument("--config", required=True, help="sign-off configuration whose corners and Liberty to use")
    size.add_argument("--netlist", required=True, help="extracted netlist of the cell")
    size.add_argument("--corners", help="corner names, comma separated; all of the configuration by default")
    size.add_argument("--dies", type=int, help="dies a corner; the bench's session size by default")
    size.add_argument("--seed", type=int, help="seed of the first session; the bench's by default")
    size.add_argument("--out", default="build/size", help="folder for the die tables and reports")
    size.add_argument("--runs", default="build/size/runs", help="folder for the ngspice runs")
    size.add_argument("-j", "--jobs", type=int, default=1, help="ngspice sessions at once")
    size.set_defaults(run=size_command)

    arguments = parser.parse_args(argv)
    return arguments.run(arguments)


if __name__ == "__main__":
    sys.exit(main())
