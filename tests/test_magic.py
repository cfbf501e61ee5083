"""Magic export and implant step tests."""

import random
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from obmove import mag, magic
from obmove.magic import WIDENED_LAYERS, ExportError, extend_implants
from obmove.retarget import load_rules, retarget_cell
from obmove.template import load_template

ROOT = Path(__file__).resolve().parent.parent
LV272 = ROOT / "templates" / "lv272.toml"
HV407 = ROOT / "templates" / "hv407.toml"
RULES = ROOT / "rules" / "lv272_to_hv407.toml"
CELLS = sorted((ROOT / "cells" / "lv").glob("*.mag"))
CELL = "obm_lv__test"
WIDTH = 1.38
HV_WIDTH = 1.44
DBU = 0.001
# The PDK's GDS layers of diffusion, tap, n-well, li1 and met1
DIFFUSION = (65, 20)
TAP = (65, 44)
NWELL = (64, 20)
LI1 = (67, 20)
MET1 = (68, 20)
FILLS = ["obm_lv__fill_1", "obm_lv__fill_2"]


@pytest.fixture(scope="module")
def template():
    return load_template(LV272)


@pytest.fixture(scope="module")
def hv407():
    return load_template(HV407)


def write_gds(path, shapes, name=CELL, extra_top=None, subcell=None, other_layers=None):
    """Write one top cell with boxes in micrometres per layer name.

    other_layers gives boxes on layers that the implant step does not widen,
    by GDS layer and datatype.
    """
    layout = db.Layout()
    layout.dbu = DBU
    top = layout.create_cell(name)
    for layer_name, boxes in shapes.items():
        index = layout.layer(*WIDENED_LAYERS[layer_name])
        for box in boxes:
            top.shapes(index).insert(db.DBox(*box))
    for layer, boxes in (other_layers or {}).items():
        index = layout.layer(*layer)
        for box in boxes:
            top.shapes(index).insert(db.DBox(*box))

    # Add a second top cell or a subcell on request
    if extra_top:
        layout.create_cell(extra_top)
    if subcell:
        child = layout.create_cell(subcell)
        child.shapes(layout.layer(*WIDENED_LAYERS["nsdm"])).insert(db.DBox(0.2, 0.2, 0.4, 0.4))
        top.insert(db.CellInstArray(child.cell_index(), db.Trans()))
    layout.write(str(path))
    return path


def read_regions(path, name=CELL):
    """Return the region of every widened layer in a GDS."""
    layout = db.Layout()
    layout.read(str(path))
    top = layout.cell(name)
    regions = {}
    for layer_name, (number, datatype) in WIDENED_LAYERS.items():
        index = layout.find_layer(number, datatype)
        regions[layer_name] = db.Region() if index is None else db.Region(top.shapes(index)).merged()
    return regions


def box_region(x1, y1, x2, y2):
    """Return one box in micrometres as a region."""
    return db.Region(db.Box(round(x1 / DBU), round(y1 / DBU), round(x2 / DBU), round(y2 / DBU)))


def same(actual, expected):
    """Tell whether two regions cover exactly the same area."""
    return (actual ^ expected).is_empty()


def widen(tmp_path, template, shapes, width=WIDTH, other_layers=None):
    """Widen a made-up cell and return its regions."""
    raw = write_gds(tmp_path / "raw.gds", shapes, other_layers=other_layers)
    out = tmp_path / "out.gds"
    extend_implants(raw, out, CELL, width, template)
    return read_regions(out)


# Implant widening

def test_nsdm_inside_band_becomes_band(tmp_path, template):
    print("check: nsdm around an n-diffusion becomes the nsdm band from 0 to W")
    bottom, top = template.implants["nsdm"]
    regions = widen(tmp_path, template, {"nsdm": [(0.375, 0.11, 1.345, 1.01)]})
    assert same(regions["nsdm"], box_region(0, bottom, WIDTH, top)), regions["nsdm"]


def test_tap_psdm_widened_in_x_only(tmp_path, template):
    print("check: the tap cell's p-tap psdm keeps its y range 0.19 to 0.92")

    # Give the cell its p-tap, without which it would count as a cell without diffusion
    regions = widen(tmp_path, template, {"psdm": [(0.02, 0.19, 0.44, 0.92)]}, width=0.46,
                    other_layers={TAP: [(0.145, 0.315, 0.315, 0.795)]})
    assert same(regions["psdm"], box_region(0, 0.19, 0.46, 0.92)), regions["psdm"]


@pytest.mark.parametrize("layer", ["nsdm", "psdm", "npc"])
def test_region_one_step_below_band(tmp_path, template, layer):
    bottom, top = template.implants[layer]
    below = round(bottom - 0.005, 3)
    print(f"check: {layer} from {below} um, one grid step below its band, is widened in x only")
    regions = widen(tmp_path, template, {layer: [(0.2, below, 0.6, top)]})
    assert same(regions[layer], box_region(0, below, WIDTH, top)), regions[layer]


@pytest.mark.parametrize("layer", ["nsdm", "psdm", "npc"])
def test_region_on_band_edges_becomes_band(tmp_path, template, layer):
    bottom, top = template.implants[layer]
    print(f"check: {layer} exactly on its band edges {bottom} and {top} becomes the band")
    regions = widen(tmp_path, template, {layer: [(0.2, bottom, 0.6, top)]})
    assert same(regions[layer], box_region(0, bottom, WIDTH, top)), regions[layer]


def test_npc_inside_band_becomes_band(tmp_path, template):
    print("check: npc around a poly contact becomes the npc band from 0 to W")
    bottom, top = template.implants["npc"]
    regions = widen(tmp_path, template, {"npc": [(0.08, 1.0, 0.45, 1.37)]})
    assert same(regions["npc"], box_region(0, bottom, WIDTH, top)), regions["npc"]


def test_hvtp_band_in_cell_without_hvtp(tmp_path, template):
    print("check: the hvtp marker band is drawn in a cell that has no hvtp")
    bottom, top = template.markers["hvtp"]
    regions = widen(tmp_path, template, {"nsdm": [(0.375, 0.11, 1.345, 1.01)]})
    assert same(regions["hvtp"], box_region(0, bottom, WIDTH, top)), regions["hvtp"]


# Cells without diffusion

def fill_layers(template, width):
    """Return the n-well, li1 rails and met1 rails of a made-up fill cell on a template's row."""
    height = template.height
    return {NWELL: [(0, template.nwell.bottom, width, template.nwell.top)],
            LI1: [(0, -0.085, width, 0.085), (0, height - 0.085, width, height + 0.085)],
            MET1: [(0, -0.24, width, 0.24), (0, height - 0.24, width, height + 0.24)]}


def every_band(template):
    """Return the implant and marker bands of a template by layer."""
    return {**template.implants, **template.markers}


@pytest.mark.parametrize("name, width, implants, markers", [
    ("lv272", 0.46, ["nsdm", "psdm", "npc"], ["hvtp"]),
    ("hv407", 0.48, ["nsdm", "psdm", "npc"], ["hvi", "hvntm"]),
])
def test_cell_without_diffusion_gets_every_band(tmp_path, name, width, implants, markers):
    template = load_template(ROOT / "templates" / f"{name}.toml")
    print(f"check: a {name} cell without diffusion gets the bands of {', '.join(implants)} "
          f"and {', '.join(markers)} from 0 to {width}")
    assert sorted(template.implants) == sorted(implants)
    assert list(template.markers) == markers

    # Widen a made-up fill cell of one site
    regions = widen(tmp_path, template, {}, width=width, other_layers=fill_layers(template, width))

    # Check each band at its template y range, and nothing on the layers the row lacks
    for layer in WIDENED_LAYERS:
        band = every_band(template).get(layer)
        if band is None:
            assert regions[layer].is_empty(), (layer, regions[layer])
            continue
        print(f"  {layer} from {band[0]} to {band[1]} um")
        assert same(regions[layer], box_region(0, band[0], width, band[1])), (layer, regions[layer])


@pytest.mark.parametrize("layer", [DIFFUSION, TAP], ids=["diffusion", "tap"])
@pytest.mark.parametrize("name, width", [("lv272", WIDTH), ("hv407", HV_WIDTH)])
def test_cell_with_diffusion_gets_only_its_marker(tmp_path, name, width, layer):
    template = load_template(ROOT / "templates" / f"{name}.toml")
    print(f"check: a {name} cell with one small rectangle on {layer[0]}/{layer[1]} and no implant "
          f"gets the bands of {', '.join(template.markers)} and no implant band")

    # Add one small rectangle to a made-up fill cell
    other_layers = fill_layers(template, width) | {layer: [(0.4, 0.6, 0.7, 0.9)]}
    regions = widen(tmp_path, template, {}, width=width, other_layers=other_layers)

    # Check the marker bands alone
    for implant in template.implants:
        assert regions[implant].is_empty(), (implant, regions[implant])
    for marker, (bottom, top) in template.markers.items():
        assert same(regions[marker], box_region(0, bottom, width, top)), regions[marker]


@pytest.mark.parametrize("name, width", [("lv272", WIDTH), ("hv407", HV_WIDTH)])
def test_cell_with_diffusion_gets_no_band_it_has_no_region_of(tmp_path, name, width):
    template = load_template(ROOT / "templates" / f"{name}.toml")
    bottom, top = template.implants["nsdm"]
    print(f"check: a {name} cell with one n-diffusion and its nsdm gets the nsdm band only")

    # Draw nsdm around the diffusion, inside the nsdm band
    diffusion = (0.4, bottom + 0.3, 0.7, bottom + 0.6)
    nsdm = (0.275, bottom + 0.175, 0.825, bottom + 0.725)
    regions = widen(tmp_path, template, {"nsdm": [nsdm]}, width=width,
                    other_layers={DIFFUSION: [diffusion]})

    # Check nsdm is its band and the other implants are absent
    assert same(regions["nsdm"], box_region(0, bottom, width, top)), regions["nsdm"]
    for implant in template.implants:
        if implant != "nsdm":
            assert regions[implant].is_empty(), (implant, regions[implant])
    print(f"  absent: {', '.join(implant for implant in template.implants if implant != 'nsdm')}")


# Clipping of HVNTM and HVI on hv407

@pytest.mark.parametrize("x1, x2", [(-0.035, 1.0), (0.44, 1.475)])
def test_hvntm_past_side_inside_band_is_clipped(tmp_path, hv407, x1, x2):
    bottom, top = hv407.markers["hvntm"]
    print(f"check: hvntm from x = {x1} to {x2} um inside its band becomes the band "
          f"{bottom} to {top} from 0 to {HV_WIDTH}")
    regions = widen(tmp_path, hv407, {"hvntm": [(x1, 0.35, x2, 1.44)]}, width=HV_WIDTH)
    assert same(regions["hvntm"], box_region(0, bottom, HV_WIDTH, top)), regions["hvntm"]


def test_hvi_past_side_is_clipped_to_marker_band(tmp_path, hv407):
    bottom, top = hv407.markers["hvi"]
    print(f"check: hvi from x = -0.03 um is clipped, leaving the hvi band {bottom} to {top} "
          f"from 0 to {HV_WIDTH}")
    regions = widen(tmp_path, hv407, {"hvi": [(-0.03, 0.355, 1.0, 1.715)]}, width=HV_WIDTH)
    assert same(regions["hvi"], box_region(0, bottom, HV_WIDTH, top)), regions["hvi"]


def test_hvi_band_in_cell_without_hvi(tmp_path, hv407):
    bottom, top = hv407.markers["hvi"]
    print(f"check: the hvi marker band {bottom} to {top} is drawn in a cell that has no hvi")
    regions = widen(tmp_path, hv407, {"hvntm": [(0.115, 0.35, 1.0, 1.44)]}, width=HV_WIDTH)
    assert same(regions["hvi"], box_region(0, bottom, HV_WIDTH, top)), regions["hvi"]


def test_hvntm_past_side_outside_band_stops(tmp_path, hv407):
    top = hv407.markers["hvntm"][1]
    print(f"check: hvntm from x = -0.035 um and y = 0.30 to {top}, taller than its band, stops")
    raw = write_gds(tmp_path / "raw.gds", {"hvntm": [(-0.035, 0.30, 1.0, top)]})
    with pytest.raises(ExportError) as error:
        extend_implants(raw, tmp_path / "out.gds", CELL, HV_WIDTH, hv407)
    print(f"  message: {error.value}")
    assert "hvntm reaches past the cell sides" in str(error.value)


def test_nsdm_past_side_inside_band_stops_on_hv407(tmp_path, hv407):
    bottom, top = hv407.implants["nsdm"]
    print(f"check: nsdm from x = -0.005 um inside its band {bottom} to {top} still stops")
    raw = write_gds(tmp_path / "raw.gds", {"nsdm": [(-0.005, bottom, 1.0, top)]})
    with pytest.raises(ExportError) as error:
        extend_implants(raw, tmp_path / "out.gds", CELL, HV_WIDTH, hv407)
    print(f"  message: {error.value}")
    assert "nsdm reaches past the cell sides" in str(error.value)


# Implant step errors

def test_overlapping_n_and_p_implants_stop(tmp_path, template):
    print("check: nsdm that overlaps the psdm band after widening stops and names the place")
    raw = write_gds(tmp_path / "raw.gds", {"nsdm": [(0.2, 1.2, 0.6, 1.5)],
                                           "psdm": [(0.375, 1.36, 1.345, 2.61)]})
    with pytest.raises(ExportError) as error:
        extend_implants(raw, tmp_path / "out.gds", CELL, WIDTH, template)
    print(f"  message: {error.value}")
    assert CELL in str(error.value)
    assert "overlap" in str(error.value)
    assert "(0.000, 1.355) to (1.380, 1.500)" in str(error.value)


@pytest.mark.parametrize("x1, x2", [(1.0, 1.385), (-0.005, 0.4)])
def test_implant_past_cell_side_stops(tmp_path, template, x1, x2):
    print(f"check: nsdm from x = {x1} to {x2} um in a {WIDTH} um cell stops")
    raw = write_gds(tmp_path / "raw.gds", {"nsdm": [(x1, 0.11, x2, 1.01)]})
    with pytest.raises(ExportError) as error:
        extend_implants(raw, tmp_path / "out.gds", CELL, WIDTH, template)
    print(f"  message: {error.value}")
    assert "nsdm reaches past the cell sides" in str(error.value)


def test_two_top_cells_stop(tmp_path, template):
    print("check: a GDS with two top cells stops")
    raw = write_gds(tmp_path / "raw.gds", {"nsdm": [(0.375, 0.11, 1.345, 1.01)]}, extra_top="stray")
    with pytest.raises(ExportError, match="one top cell"):
        extend_implants(raw, tmp_path / "out.gds", CELL, WIDTH, template)


def test_wrong_cell_name_stops(tmp_path, template):
    print("check: a GDS whose top cell has another name stops")
    raw = write_gds(tmp_path / "raw.gds", {"nsdm": [(0.375, 0.11, 1.345, 1.01)]})
    with pytest.raises(ExportError, match="one top cell obm_lv__other"):
        extend_implants(raw, tmp_path / "out.gds", "obm_lv__other", WIDTH, template)


def test_subcell_stops(tmp_path, template):
    print("check: a top cell with a subcell stops")
    raw = write_gds(tmp_path / "raw.gds", {"psdm": [(0.375, 1.36, 1.345, 2.61)]}, subcell="child")
    with pytest.raises(ExportError, match="subcells"):
        extend_implants(raw, tmp_path / "out.gds", CELL, WIDTH, template)


def test_missing_gds_stops(tmp_path, template):
    print("check: a missing raw GDS stops with ExportError")
    with pytest.raises(ExportError, match="cannot read"):
        extend_implants(tmp_path / "missing.gds", tmp_path / "out.gds", CELL, WIDTH, template)


def test_garbled_gds_stops(tmp_path, template):
    print("check: a raw GDS of a few random bytes stops with ExportError")
    raw = tmp_path / "garbled.gds"
    raw.write_bytes(random.Random(7).randbytes(12))
    with pytest.raises(ExportError, match="cannot read"):
        extend_implants(raw, tmp_path / "out.gds", CELL, WIDTH, template)


# End-to-end export of the drawn cells

def cell_width(mag_path):
    """Return a drawn cell's width in micrometres."""
    cell = mag.read_mag(mag_path)
    box = cell.bbox()
    return round((box.x2 - box.x1) * cell.unit_um(), 6)


@pytest.fixture(scope="module")
def exports(tmp_path_factory, template):
    """Export every drawn cell once and keep its .mag bytes before and after."""
    out_dir = tmp_path_factory.mktemp("export")
    results = {}
    for mag_path in CELLS:
        before = mag_path.read_bytes()
        print(f"export {mag_path.stem}")
        result = magic.export_cell(mag_path, out_dir / "gds" / f"{mag_path.stem}.gds",
                                   out_dir / "lef" / f"{mag_path.stem}.lef", template,
                                   out_dir / "work")
        results[mag_path.stem] = (result, before, mag_path.read_bytes())
    return results


def test_drawn_cells_found():
    print(f"check: cells/lv holds drawn cells, found {len(CELLS)}")
    assert CELLS


@pytest.mark.parametrize("mag_path", CELLS, ids=lambda path: path.stem)
def test_export_writes_gds_and_lef(exports, mag_path):
    result = exports[mag_path.stem][0]
    size = f"SIZE {cell_width(mag_path):.3f} BY 2.720 ;"
    print(f"check: {mag_path.stem} has a GDS and a LEF with SITE unithd and {size}")
    assert result.gds.is_file()
    assert result.lef.is_file()
    lef = result.lef.read_text()
    assert "SITE unithd ;" in lef
    assert size in lef


@pytest.mark.parametrize("mag_path", CELLS, ids=lambda path: path.stem)
def test_export_draws_hvtp_band(exports, template, mag_path):
    result = exports[mag_path.stem][0]
    width = cell_width(mag_path)
    bottom, top = template.markers["hvtp"]
    print(f"check: {mag_path.stem} covers the hvtp band {bottom} to {top} from 0 to {width}")
    hvtp = read_regions(result.gds, mag_path.stem)["hvtp"]
    assert (box_region(0, bottom, width, top) - hvtp).is_empty(), hvtp


def test_export_inv_nsdm_is_band(exports, template):
    name = "obm_lv__inv_1"
    result = exports[name][0]
    width = cell_width(ROOT / "cells" / "lv" / f"{name}.mag")
    bottom, top = template.implants["nsdm"]
    print(f"check: the nsdm of {name} is the band {bottom} to {top} from 0 to {width}")
    nsdm = read_regions(result.gds, name)["nsdm"]
    assert same(nsdm, box_region(0, bottom, width, top)), nsdm


@pytest.mark.parametrize("name", FILLS)
def test_export_fill_draws_every_band(exports, template, name):
    result = exports[name][0]
    width = cell_width(ROOT / "cells" / "lv" / f"{name}.mag")
    print(f"check: the exported {name} carries every lv272 band from 0 to {width}")
    regions = read_regions(result.gds, name)
    for layer, (bottom, top) in every_band(template).items():
        print(f"  {layer} from {bottom} to {top} um")
        assert same(regions[layer], box_region(0, bottom, width, top)), (layer, regions[layer])


@pytest.mark.parametrize("name, sites", [("obm_lv__fill_1", 1), ("obm_lv__fill_2", 2)])
def test_export_hv_fill_draws_every_band(tmp_path, hv407, name, sites):
    width = sites * 0.48
    print(f"check: {name} retargeted and exported on hv407 is {width:.2f} um wide with every hv407 band")

    # Retarget the fill and export it with the hv407 template
    rules = load_rules(RULES, ROOT)
    moved = retarget_cell(ROOT / "cells" / "lv" / f"{name}.mag", rules, tmp_path / "mag",
                          tmp_path / "work", run_magic=False)
    result = magic.export_cell(moved.path, tmp_path / "gds" / f"{moved.name}.gds",
                               tmp_path / "lef" / f"{moved.name}.lef", hv407, tmp_path / "work")
    assert f"SIZE {width:.3f} BY 4.070 ;" in result.lef.read_text()

    # Check every implant and marker band
    regions = read_regions(result.gds, moved.name)
    for layer, (bottom, top) in every_band(hv407).items():
        print(f"  {layer} from {bottom} to {top} um")
        assert same(regions[layer], box_region(0, bottom, width, top)), (layer, regions[layer])
    assert regions["hvtp"].is_empty()


@pytest.mark.parametrize("mag_path", CELLS, ids=lambda path: path.stem)
def test_export_leaves_mag_unchanged(exports, mag_path):
    print(f"check: exporting {mag_path.stem} leaves its .mag file byte for byte")
    _, before, after = exports[mag_path.stem]
    assert after == before


def test_export_writes_nothing_into_cells(tmp_path, template):
    print("check: exporting a cell adds no file to cells/")
    listing = sorted(path for path in (ROOT / "cells").rglob("*"))
    magic.export_cell(CELLS[0], tmp_path / "cell.gds", tmp_path / "cell.lef", template,
                      tmp_path / "work")
    assert sorted(path for path in (ROOT / "cells").rglob("*")) == listing


def test_export_missing_mag_stops(tmp_path, template):
    print("check: exporting a missing .mag file stops with ExportError")
    with pytest.raises(ExportError, match="missing.mag"):
        magic.export_cell(tmp_path / "missing.mag", tmp_path / "out.gds", tmp_path / "out.lef",
                          template, tmp_path / "work")


def test_export_box_off_origin_stops(tmp_path, template):
    print("check: a cell whose FIXED_BBOX starts off the origin stops")
    text = CELLS[0].read_text().replace("string FIXED_BBOX 0 0 ", "string FIXED_BBOX 2 0 ")
    moved = tmp_path / CELLS[0].name
    moved.write_text(text)
    with pytest.raises(ExportError, match="not at the origin"):
        magic.export_cell(moved, tmp_path / "out.gds", tmp_path / "out.lef", template,
                          tmp_path / "work")


# Magic runner

def test_drc_count_missing_stops():
    print("check: a log without a DRC count line stops")
    with pytest.raises(ExportError, match="no DRC count in cell.log"):
        magic.parse_drc_count("obmove: loaded cell\nobmove: export done\n", "cell.log")


def test_drc_count_read():
    print("check: the DRC count line gives the count")
    assert magic.parse_drc_count("obmove: magic drc count 3\n", "cell.log") == 3


def test_magic_missing_from_path_stops(tmp_path, monkeypatch):
    print("check: with PATH emptied, run_magic stops and names magic")
    monkeypatch.setenv("PATH", "")
    with pytest.raises(ExportError) as error:
        magic.run_magic("quit -noprompt\n", tmp_path, "empty")
    print(f"  message: {error.value}")
    assert "magic" in str(error.value)
    assert "PATH" in str(error.value)


# Command line

def test_cli_missing_mag_fails(tmp_path):
    print("check: obmove export of a missing .mag exits with 1 and prints FAILED")
    command = [sys.executable, "-m", "obmove.cli", "export", "--template", str(LV272),
               "--gds-dir", str(tmp_path / "gds"), "--lef-dir", str(tmp_path / "lef"),
               "--work-dir", str(tmp_path / "work"), str(tmp_path / "missing.mag")]
    run = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    print(f"  output: {run.stdout.strip()}")
    assert run.returncode == 1, run.stderr
    assert "export missing: FAILED" in run.stdout
    assert "Traceback" not in run.stderr
