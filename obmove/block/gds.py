"""GDS of a routed block."""

import argparse
import os
import sys
from pathlib import Path

import klayout.db as db

from obmove.block.flow import FlowError, lef_files, read_flow

# The layer map of sky130hd's KLayout technology, which names every routing
# layer and via of the PDK by its GDS number
TECHNOLOGY = "platforms/sky130hd/sky130hd.lyt"


class GdsError(Exception):
    """A block whose GDS cannot be written."""


def technology_file():
    """Return sky130hd's KLayout technology file in the flow's folder."""
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home:
        raise GdsError("FLOW_HOME is not set, so sky130hd's layer map cannot be found")
    return Path(flow_home) / TECHNOLOGY


def write_block_gds(def_path, lefs, cell_gds, out_path, technology):
    """Read a routed DEF with its LEF files, fill each cell from its own GDS, and write the block's GDS.

    cell_gds maps each master name to its GDS file.
    """
    for path in [def_path, technology, *lefs]:
        if not Path(path).is_file():
            raise GdsError(f"no file {path}")

    # Take the technology's layer map for the DEF and the LEF files
    tech = db.Technology()
    tech.load(str(technology))
    options = tech.load_layout_options
    config = options.lefdef_config
    config.lef_files = [str(path) for path in lefs]
    config.read_lef_with_def = False
    options.lefdef_config = config

    # Read the block, which leaves each cell with a FOREIGN layout empty
    layout = db.Layout()
    try:
        layout.read(str(def_path), options)
    except RuntimeError as error:
        raise GdsError(f"cannot read {def_path}: {error}") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise GdsError(f"{def_path} gave {len(tops)} top cells, not one")
    top = tops[0]
    placed = {layout.cell(index).name for index in top.each_child_cell()}
    masters = sorted(name for name in placed if not name.startswith("VIA_"))

    # Fill each placed cell from its own GDS
    read_options = db.LoadLayoutOptions()
    read_options.cell_conflict_resolution = db.LoadLayoutOptions.CellConflictResolution.OverwriteCell
    for name in masters:
        path = Path(cell_gds.get(name, ""))
        if not path.is_file():
            raise GdsError(f"{def_path}: no GDS of {name} at {path}")
        try:
            layout.read(str(path), read_options)
        except RuntimeError as error:
            raise GdsError(f"cannot read {path}: {error}") from None
        if layout.cell(name).bbox().empty():
            raise GdsError(f"{path} holds no shapes of {name}")

    # Check that the cells' GDS brought no second top cell
    tops = layout.top_cells()
    if len(tops) != 1:
        raise GdsError(f"the cells' GDS added top cells: {', '.join(cell.name for cell in tops)}")
    layout.write(str(out_path))
    return top.name, masters


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m obmove.block.gds",
                                     description="Write the GDS of a routed block from its DEF and its cells' GDS.")
    parser.add_argument("flow", help="block flow file, such as block/obm_hv.toml")
    parser.add_argument("--def", dest="def_path", required=True, help="routed DEF")
    parser.add_argument("--out", required=True, help="GDS to write")
    arguments = parser.parse_args(argv)
    root = Path.cwd()
    try:
        flow = read_flow(arguments.flow)
        lefs = lef_files(flow, root)
        masters = {Path(path).stem: path for path in lefs}
        cell_gds = {name: root / flow["gds"].format(cell=name) for name in masters}
        top, used = write_block_gds(arguments.def_path, lefs, cell_gds, arguments.out, technology_file())
    except (FlowError, GdsError) as error:
        print(f"gds: FAILED: {error}", file=sys.stderr)
        sys.exit(1)
    print(f"gds: wrote {arguments.out}, top cell {top} with {len(used)} cells from their GDS: {' '.join(used)}")


if __name__ == "__main__":
    main()
