"""Magic batch export and implant extension."""

import os
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from obmove import mag

EXPORT_SCRIPT = Path(__file__).parent / "tcl" / "export.tcl"

# The PDK's GDS layer numbers of the layers that the export widens
WIDENED_LAYERS = {
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "npc": (95, 20),
    "hvtp": (78, 44),
    "hvntm": (125, 20),
    "hvi": (75, 20),
}
# Magic grows these 0.185 and 0.18 um around MV diffusion, past the 0.15 um
# keep-out, so a region of them inside its band is clipped at the cell sides,
# where the neighbour's band continues it
CLIPPED_LAYERS = ("hvntm", "hvi")
# The PDK's GDS layers of diffusion and tap
DIFFUSION_LAYERS = ((65, 20), (65, 44))
N_IMPLANTS = ("nsdm",)
P_IMPLANTS = ("psdm",)

# Stop a Magic run that has not finished in this time; a time-out fails the export
MAGIC_TIMEOUT_SECONDS = 300


class ExportError(Exception):
    """A cell could not be exported."""


@dataclass
class ExportResult:
    cell: str
    gds: Path
    lef: Path
    magic_drc_count: int
    log: Path


def magicrc():
    """Return the PDK's Magic start-up file."""
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise ExportError("PDK_ROOT is not set")
    path = Path(pdk_root) / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
    if not path.is_file():
        raise ExportError(f"no Magic start-up file at {path}")
    return path


def run_magic(script, work_dir, name):
    """Run a Tcl script in Magic without graphics and return its log text."""
    if shutil.which("magic") is None:
        raise ExportError("magic is not on PATH")
    work_dir = Path(work_dir)
    work_dir.mkdir(parents=True, exist_ok=True)
    script_path = work_dir / f"{name}.tcl"
    log_path = work_dir / f"{name}.log"
    script_path.write_text(script)

    # Run Magic in the work folder
    command = ["magic", "-dnull", "-noconsole", "-rcfile", str(magicrc()), str(script_path.resolve())]
    with open(log_path, "w") as log:
        try:
            status = subprocess.run(command, cwd=work_dir, stdout=log, stderr=subprocess.STDOUT,
                                    stdin=subprocess.DEVNULL, timeout=MAGIC_TIMEOUT_SECONDS).returncode
        except subprocess.TimeoutExpired:
            raise ExportError(f"magic did not finish {script_path}; see {log_path}") from None
    text = log_path.read_text()
    if status != 0:
        raise ExportError(f"magic exited with status {status} on {script_path}; see {log_path}")
    return text, log_path


def export_cell(mag_path, gds_path, lef_path, template, work_dir):
    """Write a cell's GDS and LEF with Magic, then widen its implants."""
    mag_path = Path(mag_path).resolve()
    gds_path = Path(gds_path).resolve()
    lef_path = Path(lef_path).resolve()

    # Read the cell and its size
    try:
        cell = mag.read_mag(mag_path)
        box = cell.bbox()
        unit = cell.unit_um()
    except mag.MagError as error:
        raise ExportError(str(error)) from None
    if box is None:
        raise ExportError(f"{mag_path} has no mask shapes and no FIXED_BBOX")

    # Refuse a cell whose origin is not its lower left corner, since the row
    # bands and the widening are measured from there
    if box.x1 != 0 or box.y1 != 0:
        raise ExportError(f"{mag_path}: the cell box starts at ({box.x1}, {box.y1}) "
                          "internal units, not at the origin")
    gds_path.parent.mkdir(parents=True, exist_ok=True)
    lef_path.parent.mkdir(parents=True, exist_ok=True)
    raw_gds = Path(work_dir).resolve() / f"{cell.name}.magic.gds"
    for stale in (raw_gds, gds_path, lef_path):
        stale.unlink(missing_ok=True)

    # Export with Magic, and remove both views when any step fails, so that make
    # never takes a LEF without its GDS, or a half-written GDS, as built
    settings = (f"set mag_file {{{mag_path}}}\n"
                f"set gds_file {{{raw_gds}}}\n"
                f"set lef_file {{{lef_path}}}\n")
    try:
        text, log_path = run_magic(settings + EXPORT_SCRIPT.read_text(), work_dir, cell.name)
        if "obmove: export done" not in text:
            raise ExportError(f"magic stopped before the end of the export of {cell.name}; see {log_path}")
        for path in (raw_gds, lef_path):
            if not path.is_file():
                raise ExportError(f"magic wrote no {path.name} for {cell.name}; see {log_path}")
        drc_count = parse_drc_count(text, log_path)

        # Widen the implants to the cell sides
        extend_implants(raw_gds, gds_path, cell.name, box.x2 * unit, template)
    except BaseException:
        for partial in (gds_path, lef_path):
            partial.unlink(missing_ok=True)
        raise
    return ExportResult(cell.name, gds_path, lef_path, drc_count, log_path)


def parse_drc_count(text, log_path):
    """Read the DRC count that the export script prints."""
    for line in text.splitlines():
        if line.startswith("obmove: magic drc count "):
            value = line.split()[-1]
            if value.isdigit():
                return int(value)
    raise ExportError(f"no DRC count in {log_path}")


def band_box(band, width, dbu):
    """Return the box of a template band across the whole cell."""
    return db.Box(0, round(band[0] / dbu), width, round(band[1] / dbu))


def inside_band(box, band, dbu):
    """Tell whether a box lies within a template band in y."""
    return round(band[0] / dbu) <= box.bottom and box.top <= round(band[1] / dbu)


def extend_implants(raw_gds, out_gds, cell_name, width_um, template):
    """Widen each implant region of a cell to its sides and write the GDS.

    A region that lies inside its template band is widened to the whole band,
    so that rows that share a rail and cells that abut meet without a gap.
    Any other region, such as the tap cell's, is widened in x only. A marker
    band, such as HVTP on the lv272 row, is drawn in every cell, and a cell
    without diffusion, such as a fill cell, gets every implant band too.
    """
    # Read the raw GDS, which klayout reports as RuntimeError when it is missing or garbled
    layout = db.Layout()
    try:
        layout.read(str(raw_gds))
    except RuntimeError as error:
        raise ExportError(f"cannot read {raw_gds}: {error}") from None

    # Check for one flat top cell
    tops = [cell for cell in layout.top_cells()]
    if len(tops) != 1 or tops[0].name != cell_name:
        raise ExportError(f"{raw_gds} should hold the one top cell {cell_name}, "
                          f"not {[cell.name for cell in tops]}")
    top = tops[0]
    if top.child_cells() != 0:
        raise ExportError(f"{cell_name} has subcells, which the implant step does not flatten")
    dbu = layout.dbu
    width = round(width_um / dbu)
    if width <= 0:
        raise ExportError(f"{cell_name} has no width")

    # Find a cell without diffusion, such as a fill cell, which carries every band
    # of its row so that it continues its neighbours' implants across a gap
    bare = all(top.shapes(layout.layer(*layer)).is_empty() for layer in DIFFUSION_LAYERS)

    # Widen every implant layer, and draw each marker over its band
    widened = {}
    for name, (layer_number, datatype) in WIDENED_LAYERS.items():
        index = layout.layer(layer_number, datatype)
        region = db.Region(top.shapes(index)).merged()
        implant_band = template.implants.get(name)
        marker_band = template.markers.get(name)
        drawn_band = marker_band if marker_band is not None else (implant_band if bare else None)
        if region.is_empty() and drawn_band is None:
            continue
        result = db.Region()
        if drawn_band is not None:
            result.insert(band_box(drawn_band, width, dbu))
        for polygon in region.each():
            box = polygon.bbox()

            # Stop on a region past the sides, unless the band clips it
            in_implant_band = implant_band is not None and inside_band(box, implant_band, dbu)
            in_marker_band = marker_band is not None and inside_band(box, marker_band, dbu)
            clipped = name in CLIPPED_LAYERS and (in_implant_band or in_marker_band)
            if (box.left < 0 or box.right > width) and not clipped:
                raise ExportError(f"{cell_name}: {name} reaches past the cell sides, from x = "
                                  f"{box.left * dbu:.3f} to {box.right * dbu:.3f} um; "
                                  "keep diffusion and contacts inside the template's keep-outs")

            # Replace a region inside its band by the whole band, widen others in x
            if in_implant_band:
                result.insert(band_box(implant_band, width, dbu))
            elif not in_marker_band:
                result.insert(db.Box(0, box.bottom, width, box.top))

        # Clip to the cell sides, since a band's region may grow past them
        result = (result + region).merged() & db.Region(db.Box(0, -10 * width - 10**6, width,
                                                               10 * width + 10**6))
        top.shapes(index).clear()
        top.shapes(index).insert(result)
        widened[name] = result

    # Refuse n and p implants that overlap
    n_region = db.Region()
    p_region = db.Region()
    for name in N_IMPLANTS:
        n_region += widened.get(name, db.Region())
    for name in P_IMPLANTS:
        p_region += widened.get(name, db.Region())
    overlap = n_region & p_region
    if not overlap.is_empty():
        where = overlap.bbox()
        raise ExportError(f"{cell_name}: n and p implants overlap after widening, at "
                          f"({where.left * dbu:.3f}, {where.bottom * dbu:.3f}) to "
                          f"({where.right * dbu:.3f}, {where.top * dbu:.3f}) um")

    # Write the widened GDS
    out_gds = Path(out_gds)
    try:
        layout.write(str(out_gds))
    except RuntimeError as error:
        raise ExportError(f"cannot write {out_gds}: {error}") from None
