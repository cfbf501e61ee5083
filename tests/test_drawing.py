"""Tests of the cell drawing scripts."""

import importlib.util
import sys
from pathlib import Path

import klayout.db as db
import pytest

from obmove.mag import read_mag, to_text

ROOT = Path(__file__).resolve().parent.parent
CELL_DIR = ROOT / "cells" / "lv"
SCRIPTS = sorted(CELL_DIR.glob("draw_*.py"))

# Layers of pufbit_1 that must mirror exactly; its wiring holds the crossing
DEVICE_LAYERS = ["nwell", "nmos", "pmoshvt", "ndiff", "pdiff", "ndiffc", "pdiffc", "poly", "polycont"]


def load_script(path):
    """Import a drawing script by its path."""
    if str(CELL_DIR) not in sys.path:
        sys.path.insert(0, str(CELL_DIR))
    spec = importlib.util.spec_from_file_location(path.stem, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def region(cell, layer):
    """Return the merged region of one layer of a MagCell."""
    result = db.Region()
    for rect in cell.layers.get(layer, []):
        result.insert(db.Box(rect.x1, rect.y1, rect.x2, rect.y2))
    return result.merged()


def test_scripts_exist():
    print(f"found {len(SCRIPTS)} drawing scripts")
    assert SCRIPTS, "no cells/lv/draw_*.py found"


@pytest.mark.parametrize("script", SCRIPTS, ids=lambda path: path.name)
def test_committed_layout_is_the_script_output(script):
    print(f"redraw with {script.name}")
    module = load_script(script)
    cell, width = module.draw()
    committed = CELL_DIR / f"{module.CELL}.mag"
    print(f"compare with {committed.name}, {width:.2f} um wide")
    assert to_text(cell) == committed.read_text(), f"run {script.name} and commit its output"


@pytest.mark.parametrize("layer", DEVICE_LAYERS)
def test_pufbit_devices_mirror(layer):
    print(f"mirror {layer} of obm_lv__pufbit_1 about its centre line")
    cell = read_mag(CELL_DIR / "obm_lv__pufbit_1.mag")
    box = cell.bbox()
    shapes = region(cell, layer)
    mirrored = shapes.transformed(db.Trans(db.Trans.M90, box.x2 + box.x1, 0))
    assert not shapes.is_empty()
    assert (shapes ^ mirrored).is_empty(), f"{layer} is not symmetric about x = {box.x2 / 2}"


def test_mirror_check_finds_a_shifted_shape():
    print("shift one poly rect of pufbit_1 by one grid step and expect the mirror to differ")
    cell = read_mag(CELL_DIR / "obm_lv__pufbit_1.mag")
    box = cell.bbox()
    cell.layers["poly"][0].x1 += 1
    shapes = region(cell, "poly")
    mirrored = shapes.transformed(db.Trans(db.Trans.M90, box.x2 + box.x1, 0))
    assert not (shapes ^ mirrored).is_empty()
