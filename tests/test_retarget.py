"""Retargeter tests on whole cells."""

import hashlib
import importlib.util
from pathlib import Path

import pytest

from obmove import mag
from obmove.retarget import RetargetError, load_rules, retarget_cell
from obmove.retarget import compact as compaction
from obmove.retarget.cell import compact_cell, map_and_stretch

ROOT = Path(__file__).resolve().parent.parent
RULES = ROOT / "rules" / "lv272_to_hv407.toml"
CASES = ROOT / "tests" / "cases" / "retarget"
SOURCE_CELLS = ["inv_1", "tie", "tap", "fill_1", "fill_2", "tgff_1", "pufbit_1"]
FACING = sorted(path.name for path in CASES.glob("obm_lv__facing_pins_*.mag"))

# List each bad case with the words its message must contain
FAILING = [
    ("obm_lv__unknown_layer.mag", ["obm_lv__unknown_layer", "layer metal2", "x = 0.200 um",
                                   "not in the layer map"]),
    ("obm_lv__unmapped_model.mag", ["sky130_fd_pr__pfet_01v8", "Magic layer pmos",
                                    "not in the device map"]),
    ("obm_lv__wide_nmos.mag", ["NMOS sky130_fd_pr__nfet_01v8", "W = 1.20 um",
                               "past the 1.00 um n band of hv407"]),
    # The contact's edge pulls the gate's top edge above its diffusion in the re-stretch
    ("obm_lv__contact_on_gate.mag", ["the gate nmos (0.785 0.235 0.935 0.885)", "on its left",
                                     "whole height", "poly.7"]),
]

# List each fill cell with its site count in [fixed_sites]
FILLS = [("fill_1", 1), ("fill_2", 2)]

# List each case of shapes that only a [[width]] rule holds, with its group, and each
# shape by layer, a target y inside it in um, least width and least area by the PDK
BARE = [
    ("obm_lv__bare_met1.mag", "met1_fill", [("strap", "metal1", 1.00, 0.14, 0.083),
                                            ("pad", "metal1", 1.85, 0.14, 0.083)]),
    ("obm_lv__bare_tap.mag", "tap_fill", [("p-tap strip", "mvpsubdiff", 1.00, 0.15, None)]),
]


@pytest.fixture(scope="module")
def rules():
    return load_rules(RULES, ROOT)


def digest(path):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


def test_cases_match_their_generator(tmp_path):
    print("check: tests/cases/retarget matches make_cases.py")
    spec = importlib.util.spec_from_file_location("make_cases", CASES / "make_cases.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    for name, cell in module.cases().items():
        cell.name = name[:-4]
        mag.write_mag(cell, tmp_path / name)
        assert (tmp_path / name).read_text() == (CASES / name).read_text(), name
        print(f"  {name} matches")


@pytest.mark.parametrize("name", SOURCE_CELLS)
def test_source_cell_moves(tmp_path, rules, name):
    source = ROOT / "cells" / "lv" / f"obm_lv__{name}.mag"
    before = digest(source)
    print(f"check: obm_lv__{name} retargets without touching its source")
    result = retarget_cell(source, rules, tmp_path, tmp_path / "work", run_magic=False)

    # Check the source and the written cell
    assert digest(source) == before
    cell = mag.read_mag(result.path)
    assert cell.properties["LEFsite"] == "obm_hv"
    width, height = (int(word) for word in cell.properties["FIXED_BBOX"].split()[2:])
    assert height * 0.005 == pytest.approx(4.07)
    assert (width * 0.005 / 0.48) == pytest.approx(round(width * 0.005 / 0.48))
    assert "obmove retarget" in cell.properties["generator"]

    # Check every gate is 0.50 um long and keeps its source width
    source_cell = mag.read_mag(source)
    for source_layer, target_layer in (("nmos", "mvnmos"), ("pmoshvt", "mvpmos")):
        source_widths = sorted(rect.y2 - rect.y1 for rect in source_cell.layers.get(source_layer, []))
        gates = cell.layers.get(target_layer, [])
        assert sorted(rect.y2 - rect.y1 for rect in gates) == [max(84, w) for w in source_widths]
        assert all(rect.x2 - rect.x1 == 100 for rect in gates)
    print(f"  {result.name}: {result.width_um:.2f} um wide, uncompacted {result.uncompacted_width_um:.2f} um")


@pytest.mark.parametrize("name", SOURCE_CELLS)
def test_compacted_never_wider_on_cells(rules, name):
    print(f"check: compacted width of obm_lv__{name} is at most its uncompacted width")
    layout, devices, _ = map_and_stretch(ROOT / "cells" / "lv" / f"obm_lv__{name}.mag", rules)
    result, _, _ = compact_cell(layout, devices, rules, f"obm_lv__{name}")
    print(f"  raw {result.raw_width} <= {result.uncompacted_raw_width}, "
          f"rounded {result.width} <= {result.uncompacted_width} internal units")
    assert result.raw_width <= result.uncompacted_raw_width
    assert result.width <= result.uncompacted_width


@pytest.mark.parametrize("name", FACING)
def test_facing_pins(rules, name):
    print(f"check: {name} puts facing pins on separate columns and stays within its width bound")
    layout, devices, _ = map_and_stretch(CASES / name, rules)
    result = compaction.compact(layout, devices, rules)

    # Check columns, in the compacted and the uncompacted solution
    columns = {pin.label.text: pin.column for pin in result.pins}
    assert len(set(columns.values())) == 2
    assert len(set(result.uncompacted_columns.values())) == 2
    for text in columns:
        assert result.uncompacted_columns[text] >= columns[text]

    # Check each pin covers its column
    half = 17
    for pin in result.pins:
        assert result.positions[compaction.left(pin.shape)] <= pin.column - half
        assert result.positions[compaction.right(pin.shape)] >= pin.column + half
    print(f"  columns {columns}, uncompacted {result.uncompacted_columns}, widths "
          f"{result.width} <= {result.uncompacted_width}")
    assert result.raw_width <= result.uncompacted_raw_width
    assert result.width <= result.uncompacted_width


@pytest.mark.parametrize("name, words", FAILING, ids=[case[0] for case in FAILING])
def test_bad_input_stops_and_writes_nothing(tmp_path, rules, name, words):
    print(f"check: {name} stops")
    out_dir = tmp_path / "out"
    with pytest.raises(RetargetError) as caught:
        retarget_cell(CASES / name, rules, out_dir, tmp_path / "work", run_magic=False)
    message = str(caught.value)
    print(f"  message: {message}")
    for word in words:
        assert word in message
    assert not out_dir.exists() or not any(out_dir.iterdir())


@pytest.mark.parametrize("name, sites", FILLS, ids=[case[0] for case in FILLS])
def test_fill_takes_its_fixed_sites(tmp_path, rules, name, sites):
    width_um = sites * 0.48
    print(f"check: obm_lv__{name} comes out {width_um:.2f} um wide, {sites} hv407 sites")
    assert rules.fixed_sites[f"obm_lv__{name}"] == sites
    result = retarget_cell(ROOT / "cells" / "lv" / f"obm_lv__{name}.mag", rules, tmp_path,
                           tmp_path / "work", run_magic=False)
    print(f"  {result.name}: {result.width_um:.2f} um, raw {result.raw_width_um:.2f} um")
    assert result.width_um == pytest.approx(width_um)
    assert result.raw_width_um == pytest.approx(width_um)

    # Check the written box and that the rails span it
    cell = mag.read_mag(result.path)
    assert cell.properties["FIXED_BBOX"] == f"0 0 {sites * 96} 814"
    rails = [rect for rect in cell.layers["metal1"] if rect.x1 == 0 and rect.x2 == sites * 96]
    assert len(rails) == 2


def test_tap_past_its_fixed_site_stops(tmp_path, rules):
    print("check: the tap, which needs 0.83 um, stops at 1 fixed site and names the cell and the site")
    out_dir = tmp_path / "out"
    rules.fixed_sites["obm_lv__tap"] = 1
    try:
        with pytest.raises(RetargetError) as caught:
            retarget_cell(ROOT / "cells" / "lv" / "obm_lv__tap.mag", rules, out_dir,
                          tmp_path / "work", run_magic=False)
    finally:
        del rules.fixed_sites["obm_lv__tap"]
    message = str(caught.value)
    print(f"  message: {message}")
    assert "obm_lv__tap" in message
    assert "needs 0.830 um" in message
    assert "more than its 1 fixed sites of 0.48 um" in message
    assert not out_dir.exists() or not any(out_dir.iterdir())


@pytest.mark.parametrize("sites", [2, 3])
def test_tap_takes_fixed_sites_it_fits(tmp_path, rules, sites):
    print(f"check: the tap, which needs 0.83 um, comes out {sites} sites wide at {sites} fixed sites")
    rules.fixed_sites["obm_lv__tap"] = sites
    try:
        result = retarget_cell(ROOT / "cells" / "lv" / "obm_lv__tap.mag", rules, tmp_path,
                               tmp_path / "work", run_magic=False)
    finally:
        del rules.fixed_sites["obm_lv__tap"]
    print(f"  {result.width_um:.2f} um wide")
    assert result.width_um == pytest.approx(sites * 0.48)
    assert result.raw_width_um == pytest.approx(sites * 0.48)


def test_unnamed_fill_stops(tmp_path, rules):
    print("check: a copy of fill_1 under a name that [fixed_sites] lacks stops and names the table")
    source = tmp_path / "obm_lv__spacer_1.mag"
    source.write_text((ROOT / "cells" / "lv" / "obm_lv__fill_1.mag").read_text())
    assert source.stem not in rules.fixed_sites
    out_dir = tmp_path / "out"
    with pytest.raises(RetargetError) as caught:
        retarget_cell(source, rules, out_dir, tmp_path / "work", run_magic=False)
    message = str(caught.value)
    print(f"  message: {message}")
    assert "obm_lv__spacer_1" in message
    assert "no shape sets the cell's width" in message
    assert "[fixed_sites]" in message
    assert not out_dir.exists() or not any(out_dir.iterdir())


def test_output_over_source_stops(tmp_path, rules):
    print("check: an output path equal to the source stops")
    source = tmp_path / "obm_lv__inv_1.mag"
    source.write_text((ROOT / "cells" / "lv" / "obm_lv__inv_1.mag").read_text())
    rules.target_prefix, saved = rules.source_prefix, rules.target_prefix
    try:
        with pytest.raises(RetargetError, match="overwrite the source"):
            retarget_cell(source, rules, tmp_path, tmp_path / "work", run_magic=False)
    finally:
        rules.target_prefix = saved
    assert source.read_text() == (ROOT / "cells" / "lv" / "obm_lv__inv_1.mag").read_text()


def test_missing_source_stops(tmp_path, rules):
    print("check: a missing source cell stops")
    with pytest.raises(RetargetError, match="cannot read"):
        retarget_cell(tmp_path / "obm_lv__absent.mag", rules, tmp_path, tmp_path, run_magic=False)


def mirror_misses(path):
    """Return the mask rects of a cell that have no mirror image about its centre."""
    cell = mag.read_mag(path)
    width = int(cell.properties["FIXED_BBOX"].split()[2])
    rects = {(layer, rect.x1, rect.y1, rect.x2, rect.y2) for layer, rects in cell.layers.items()
             for rect in rects if layer != "pwell"}
    return sorted(rect for rect in rects if (rect[0], width - rect[3], rect[2], width - rect[1], rect[4]) not in rects)


def test_mirror_pair_comes_out_mirrored(tmp_path, rules):
    print("check: a symmetric case comes out as an exact mirror about its centre")
    rules.symmetric["obm_lv__mirror_pair"] = 1.38
    try:
        result = retarget_cell(CASES / "obm_lv__mirror_pair.mag", rules, tmp_path, tmp_path / "work",
                               run_magic=False)
    finally:
        del rules.symmetric["obm_lv__mirror_pair"]
    misses = mirror_misses(result.path)
    print(f"  {result.width_um:.2f} um wide, {len(misses)} rects without a mirror image")
    assert misses == []
    assert result.width_um <= result.uncompacted_width_um


def test_mirror_one_step_off_stops(tmp_path, rules):
    print("check: a case one grid step off symmetric stops, naming the shape")
    rules.symmetric["obm_lv__mirror_pair_off"] = 1.38
    try:
        with pytest.raises(RetargetError) as caught:
            retarget_cell(CASES / "obm_lv__mirror_pair_off.mag", rules, tmp_path, tmp_path / "work",
                          run_magic=False)
    finally:
        del rules.symmetric["obm_lv__mirror_pair_off"]
    print(f"  message: {caught.value}")
    assert "no mirror image" in str(caught.value)
    assert "nmos (0.785 0.235 0.935 0.885)" in str(caught.value)
    assert not any(tmp_path.glob("*.mag"))


def test_symmetric_cell_past_its_fixed_site_stops(tmp_path, rules):
    print("check: a symmetric case given fixed sites stops, since its halves set its width")

    # Name the case in [symmetric] and in [fixed_sites]
    rules.symmetric["obm_lv__mirror_pair"] = 1.38
    rules.fixed_sites["obm_lv__mirror_pair"] = 1
    out_dir = tmp_path / "out"
    try:
        with pytest.raises(RetargetError) as caught:
            result = retarget_cell(CASES / "obm_lv__mirror_pair.mag", rules, out_dir,
                                   tmp_path / "work", run_magic=False)
            print(f"  came out {result.width_um:.2f} um wide, against 1 fixed site of 0.48 um")
    finally:
        del rules.symmetric["obm_lv__mirror_pair"]
        del rules.fixed_sites["obm_lv__mirror_pair"]
    print(f"  message: {caught.value}")
    assert "obm_lv__mirror_pair" in str(caught.value)
    assert "1 fixed sites" in str(caught.value)
    assert not out_dir.exists() or not any(out_dir.iterdir())


def test_pufbit_halves_mirror(tmp_path, rules):
    print("check: hv pufbit_1 mirrors about its centre but for the wiring of a and b")
    source = ROOT / "cells" / "lv" / "obm_lv__pufbit_1.mag"
    result = retarget_cell(source, rules, tmp_path, tmp_path / "work", run_magic=False)
    misses = mirror_misses(result.path)
    layers = sorted({rect[0] for rect in misses})
    print(f"  {len(misses)} rects without a mirror image, on {layers}")
    assert layers == ["locali", "metal1", "viali"]
    assert len(misses) == len(mirror_misses(source))


def shape_at(path, layer, y_um):
    """Return the width in um and the area in um2 of the one rect of a layer that spans y."""
    cell = mag.read_mag(path)
    unit_um = cell.unit_um()
    found = [rect for rect in cell.layers.get(layer, []) if rect.y1 * unit_um < y_um < rect.y2 * unit_um]
    assert len(found) == 1, f"{path.name}: {len(found)} {layer} rects span y = {y_um} um"
    rect = found[0]
    width = (rect.x2 - rect.x1) * unit_um
    return width, width * (rect.y2 - rect.y1) * unit_um


@pytest.mark.parametrize("name, group, shapes", BARE, ids=[case[0] for case in BARE])
def test_bare_shapes_keep_their_width(tmp_path, rules, name, group, shapes):
    print(f"check: {name} holds its shapes on no contact to the [[width]] rule of {group}")
    result = retarget_cell(CASES / name, rules, tmp_path, tmp_path / "work", run_magic=False)
    for what, layer, y_um, least_width, least_area in shapes:
        width, area = shape_at(result.path, layer, y_um)
        print(f"  {what}: {width:.3f} um wide, {area:.4f} um2")
        assert width >= least_width - 1e-9
        if least_area is not None:
            assert area >= least_area - 1e-9


@pytest.mark.parametrize("name, group, shapes", BARE, ids=[case[0] for case in BARE])
def test_bare_shapes_narrow_without_their_rule(tmp_path, name, group, shapes):
    print(f"check: {name} comes out narrower than the rule without the [[width]] rule of {group}")

    # Drop the one [[width]] rule of the group from a fresh table
    rules = load_rules(RULES, ROOT)
    kept = [rule for rule in rules.rules if not (rule.kind == "width" and rule.groups == (group,))]
    assert len(kept) == len(rules.rules) - 1
    rules.rules = kept

    # Check each shape falls below the rule
    result = retarget_cell(CASES / name, rules, tmp_path, tmp_path / "work", run_magic=False)
    for what, layer, y_um, least_width, least_area in shapes:
        width, area = shape_at(result.path, layer, y_um)
        print(f"  {what}: {width:.3f} um wide, {area:.4f} um2")
        assert width < least_width
        if least_area is not None:
            assert area < least_area


def track_rects(layout, layer="metal1"):
    """Return the non-rail wire rects of a layout, lowest first."""
    return sorted((shape for shape in layout.of_layers({layer})), key=lambda shape: shape.y1)


def test_pufbit_tracks_keep_equal_distances(rules):
    print("check: the re-stretch keeps the mirrored tracks of pufbit_1 at equal distances from rstb's")
    layout, _, _ = map_and_stretch(ROOT / "cells" / "lv" / "obm_lv__pufbit_1.mag", rules)
    low, middle, high = track_rects(layout)
    print(f"  gaps {middle.y1 - low.y2} and {high.y1 - middle.y2} internal units")
    assert middle.y1 - low.y2 == high.y1 - middle.y2
    for track in (low, middle, high):
        assert track.y2 - track.y1 == track.source.y2 - track.source.y1


def test_tracks_of_other_cells_follow_the_map(rules):
    print("check: the tracks of tgff_1, which is not symmetric, keep the y map's edges")
    layout, _, ymap = map_and_stretch(ROOT / "cells" / "lv" / "obm_lv__tgff_1.mag", rules)
    for track in track_rects(layout):
        assert (track.y1, track.y2) == (ymap(track.source.y1), ymap(track.source.y2))


def test_contacts_on_moved_tracks_stay_covered(rules):
    print("check: every contact of pufbit_1's tracks lies on its track and on li1")
    layout, _, _ = map_and_stretch(ROOT / "cells" / "lv" / "obm_lv__pufbit_1.mag", rules)
    li = layout.of_layers({"locali"})
    for track in track_rects(layout):
        for contact in layout.of_layers({"viali"}):
            source = contact.source
            if not (track.source.y1 <= source.y1 and source.y2 <= track.source.y2
                    and track.source.x1 <= source.x1 and source.x2 <= track.source.x2):
                continue
            assert track.y1 <= contact.y1 and contact.y2 <= track.y2
            assert any(shape.y1 <= contact.y1 and contact.y2 <= shape.y2
                       and shape.source.x1 <= source.x1 and source.x2 <= shape.source.x2 for shape in li)


# List each hv cell's sites before the density work and the sites it reaches now.
# pufbit_1 keeps its source pieces (source_pieces of the rule table), so it stays at 19.
SITES = {"inv_1": (4, 3), "tie": (5, 5), "tap": (2, 2), "fill_1": (1, 1), "fill_2": (2, 2),
         "tgff_1": (34, 31), "pufbit_1": (19, 19)}

# List the steps of inv_1's critical path as reason, from edge and to edge
INV_1_PATH = [
    ("keep-out 0.15 um", "left side", "mvndiff [ndiff (0.500 0.235 0.785 0.885)] left edge"),
    ("licon.5a, licon.5c", "mvndiff [ndiff (0.500 0.235 0.785 0.885)] left edge",
     "mvndiffc [ndiffc (0.560 0.675 0.730 0.845)] left edge"),
    ("licon.1", "mvndiffc [ndiffc (0.560 0.675 0.730 0.845)] left edge",
     "mvndiffc [ndiffc (0.560 0.675 0.730 0.845)] right edge"),
    ("poly.4", "mvndiffc [ndiffc (0.560 0.675 0.730 0.845)] right edge",
     "poly [poly (0.785 0.885 0.935 1.020)] left edge"),
    ("active connection", "poly [poly (0.785 0.885 0.935 1.020)] left edge",
     "mvnmos [nmos (0.785 0.235 0.935 0.885)] left edge"),
    ("gate length", "mvnmos [nmos (0.785 0.235 0.935 0.885)] left edge",
     "mvnmos [nmos (0.785 0.235 0.935 0.885)] right edge"),
    ("active connection", "mvnmos [nmos (0.785 0.235 0.935 0.885)] right edge",
     "poly [poly (0.785 0.885 0.935 1.020)] right edge"),
    ("poly.4", "poly [poly (0.785 0.885 0.935 1.020)] right edge",
     "mvndiffc [ndiffc (0.990 0.675 1.160 0.845)] left edge"),
    ("licon.1", "mvndiffc [ndiffc (0.990 0.675 1.160 0.845)] left edge",
     "mvndiffc [ndiffc (0.990 0.675 1.160 0.845)] right edge"),
    ("licon.5a, licon.5c", "mvndiffc [ndiffc (0.990 0.675 1.160 0.845)] right edge",
     "mvndiff [ndiff (0.935 0.235 1.220 0.885)] right edge"),
    ("keep-out 0.15 um", "mvndiff [ndiff (0.935 0.235 1.220 0.885)] right edge", "right side"),
    ("rounded up to 3 whole sites of 0.48 um", "right side", "right side"),
]


def steps_of(result):
    """Return a compaction's path as reason, from edge, to edge and distance in um."""
    names = result.graph.names
    return [(step.reason, names[step.tail], names[step.head], round(step.distance * 0.005, 3))
            for step in result.path]


def without_gate_contacts(tmp_path):
    """Write the rule table without [gate_contacts] and load it."""
    text = RULES.read_text()
    start = text.index("# Move a poly contact beside a gate")
    path = tmp_path / "no_gate_contacts.toml"
    path.write_text(text[:start] + text[text.index("# Map every device"):])
    return load_rules(path, ROOT)


@pytest.mark.parametrize("name", SOURCE_CELLS)
def test_hv_cell_reaches_its_sites(tmp_path, rules, name):
    before, now = SITES[name]
    print(f"check: obm_hv__{name} is {now} sites, at most its {before} sites before the density work")
    result = retarget_cell(ROOT / "cells" / "lv" / f"obm_lv__{name}.mag", rules, tmp_path,
                           tmp_path / "work", run_magic=False)
    sites = round(result.width_um / 0.48)
    print(f"  {sites} sites, {result.width_um:.2f} um, solved {result.raw_width_um:.3f} um")
    assert sites <= before
    assert sites == now


def test_inv_1_path_names_its_diffusion_chain(tmp_path, rules):
    print("check: inv_1's critical path runs along its n-diffusion once the gate contact sits on the gate")
    result = retarget_cell(ROOT / "cells" / "lv" / "obm_lv__inv_1.mag", rules, tmp_path, tmp_path / "work",
                           run_magic=False)
    text = (tmp_path / "work" / "obm_hv__inv_1.path.txt").read_text()
    print(text)
    assert text.startswith("obm_hv__inv_1: 3 sites, 1.440 um wide")
    assert result.width_um == pytest.approx(1.44)

    # Check each step's reason and edges, in order
    layout, devices, _ = map_and_stretch(ROOT / "cells" / "lv" / "obm_lv__inv_1.mag", rules)
    from obmove.retarget.cell import move_gate_contacts
    _, _, (compacted, _, _) = move_gate_contacts(layout, devices, rules, "obm_lv__inv_1",
                                                 compact_cell(layout, devices, rules, "obm_lv__inv_1"))
    assert [step[:3] for step in steps_of(compacted)] == INV_1_PATH
    assert sum(step[3] for step in steps_of(compacted)) == pytest.approx(1.44)


def test_inv_1_path_goes_through_pin_columns(tmp_path):
    print("check: without gate contacts, inv_1's path goes from pin A through li.3 to pin Y's column")
    rules = without_gate_contacts(tmp_path)
    layout, devices, _ = map_and_stretch(ROOT / "cells" / "lv" / "obm_lv__inv_1.mag", rules)
    result, _, _ = compact_cell(layout, devices, rules, "obm_lv__inv_1")
    steps = steps_of(result)
    for step in steps:
        print(f"  {step[3]:6.3f} {step[0]}: {step[1]} -> {step[2]}")
    reasons = [step[0] for step in steps]

    # Check the rounding of both pins and the li.3 arc between them
    pin_a = "locali [locali (0.145 1.020 0.350 1.350)]"
    pin_y = "locali [locali (0.990 0.255 1.235 2.455)]"
    assert reasons[1] == "pin A rounded up to column x = 0.24 um"
    assert steps[3][:3] == ("li.3", f"{pin_a} right edge", "locali [locali (0.560 0.085 0.730 0.925)] left edge")
    rounding = reasons.index("pin Y rounded up to column x = 1.68 um")
    assert steps[rounding][1] == f"{pin_y} left edge" and steps[rounding][3] == pytest.approx(0.330)
    assert steps[rounding - 1][2] == f"{pin_y} left edge"
    assert steps[rounding + 1][0] == "pin Y li1 across its column"
    assert reasons[-1] == "rounded up to 4 whole sites of 0.48 um"
    assert result.width * 0.005 == pytest.approx(1.92)


def test_explain_prints_the_path(tmp_path, capsys):
    from obmove.cli import main
    print("check: obmove retarget --explain prints the path that it writes")
    code = main(["retarget", "--rules", str(RULES), "--out-dir", str(tmp_path), "--work-dir",
                 str(tmp_path / "work"), "--no-magic", "--explain", str(ROOT / "cells" / "lv" / "obm_lv__tap.mag")])
    output = capsys.readouterr().out
    text = (tmp_path / "work" / "obm_hv__tap.path.txt").read_text()
    assert code == 0
    assert text.rstrip() in output
    assert "keep-out 0.33 um" in text and "rounded up to 2 whole sites" in text
    print(text)


def test_path_file_only_without_explain(tmp_path, capsys):
    from obmove.cli import main
    print("check: without --explain the path goes to its file only")
    main(["retarget", "--rules", str(RULES), "--out-dir", str(tmp_path), "--work-dir", str(tmp_path / "work"),
          "--no-magic", str(ROOT / "cells" / "lv" / "obm_lv__tap.mag")])
    output = capsys.readouterr().out
    assert "critical path in" in output and "adds um" not in output
    assert (tmp_path / "work" / "obm_hv__tap.path.txt").exists()


def test_gate_contact_moves_only_where_it_narrows(rules):
    from obmove.retarget import gates
    from obmove.retarget.cell import move_gate_contacts
    print("check: inv_1's poly contact moves onto its gate, and tgff_1's candidate on its path stays")

    # Check inv_1's one candidate and the moved copy
    layout, devices, _ = map_and_stretch(ROOT / "cells" / "lv" / "obm_lv__inv_1.mag", rules)
    found = gates.candidates(layout, devices, rules)
    assert len(found) == 1 and found[0].contact.layer == "polycont"
    moved_layout, _ = gates.moved(layout, devices, found[0])
    contact = moved_layout.shapes[found[0].contact.index]
    gate = moved_layout.shapes[found[0].gate.index]
    assert abs((contact.source.x1 + contact.source.x2) - (gate.source.x1 + gate.source.x2)) <= 1
    assert moved_layout.gate_contacts == {contact.index: gate.index}
    assert layout.gate_contacts == {}
    print(f"  inv_1 contact moved to source x {contact.source.x1 * 0.005:.3f} um on gate "
          f"{gate.source.x1 * 0.005:.3f} um")

    # Check a candidate that does not narrow its cell stays where it was drawn
    layout, devices, _ = map_and_stretch(ROOT / "cells" / "lv" / "obm_lv__tgff_1.mag", rules)
    before = compact_cell(layout, devices, rules, "obm_lv__tgff_1")
    kept_layout, _, after = move_gate_contacts(layout, devices, rules, "obm_lv__tgff_1", before)
    assert kept_layout is layout and after is before
    print(f"  tgff_1 stays at {before[0].width * 0.005:.2f} um")


def test_no_candidates_without_the_table_entry(tmp_path):
    from obmove.retarget import gates
    print("check: a rule table without [gate_contacts] moves no contact")
    rules = without_gate_contacts(tmp_path)
    layout, devices, _ = map_and_stretch(ROOT / "cells" / "lv" / "obm_lv__inv_1.mag", rules)
    assert rules.gate_contacts is None
    assert gates.candidates(layout, devices, rules) == []


def test_source_pieces_keep_pufbit_1_as_drawn(tmp_path, rules):
    print("check: pufbit_1, named in source_pieces, is 19 sites, and 18 when its pieces may shrink")
    layout, devices, _ = map_and_stretch(ROOT / "cells" / "lv" / "obm_lv__pufbit_1.mag", rules)
    kept = compact_cell(layout, devices, rules, "obm_lv__pufbit_1")[0]
    text = RULES.read_text().replace('source_pieces = ["obm_lv__pufbit_1"]', "source_pieces = []")
    path = tmp_path / "shrinking.toml"
    path.write_text(text)
    shrinking_rules = load_rules(path, ROOT)
    layout, devices, _ = map_and_stretch(ROOT / "cells" / "lv" / "obm_lv__pufbit_1.mag", shrinking_rules)
    shrunk = compact_cell(layout, devices, shrinking_rules, "obm_lv__pufbit_1")[0]
    print(f"  kept {kept.width * 0.005:.2f} um, shrunk {shrunk.width * 0.005:.2f} um")
    assert round(kept.width * 0.005 / 0.48) == 19
    assert round(shrunk.width * 0.005 / 0.48) == 18
