"""Tests of the Magic .mag reader and writer."""

from pathlib import Path

import pytest

from obmove import mag
from obmove.mag import Label, MagCell, MagError, Port, Rect, read_mag, to_text, write_mag

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "mag"

# Glob the committed cells at run time, since cells are still being added
CELL_PATHS = sorted(ROOT.glob("cells/*/*.mag"))

# Garbled inputs with the line and the words their error must name
GARBLED_CASES = [
    ("no_end.mag", 6, "without << end >>"),
    ("rect_three_numbers.mag", 6, "3 numbers instead of 4"),
    ("rect_not_integer.mag", 6, "not an integer"),
    ("rect_empty.mag", 6, "empty or inverted"),
    ("rect_inverted.mag", 6, "empty or inverted"),
    ("layer_unknown.mag", 5, "unknown layer metal9"),
    ("label_no_layer.mag", 8, "rlabel has no layer"),
    ("label_unknown_layer.mag", 8, "unknown layer metal9"),
    ("port_without_label.mag", 8, "no label before it"),
    ("rect_before_layer.mag", 5, "before any layer section"),
    ("magic_line_missing.mag", 1, "not 'magic'"),
    ("tech_not_installed.mag", 2, "tech nokit is not installed"),
    ("subcell_use.mag", 7, "subcells are not supported"),
]


def small_cell():
    """Return a cell with two mask rects and one port label."""
    label = Label("flabel", "locali", True, Rect(29, 221, 63, 255),
                  ["0", "FreeSans", "200", "0", "0", "0"], "A",
                  Port(1, "nsew", "signal", "input"))
    return MagCell(name="small", tech="sky130A", magscale=(1, 2), timestamp=1766188800,
                   layers={"nwell": [Rect(-38, 261, 314, 582)],
                           "metal1": [Rect(0, -48, 276, 48)]},
                   labels=[label])


def test_cells_exist():
    print(f"found {len(CELL_PATHS)} committed cells")
    assert CELL_PATHS, "no cells/*/*.mag found"


@pytest.mark.parametrize("path", CELL_PATHS, ids=lambda path: path.name)
def test_text_round_trip(path):
    print(f"text round trip of {path.name}")

    # Compare bytes, so trailing spaces and line ends count too
    original = path.read_bytes().decode()
    assert to_text(read_mag(path)) == original


@pytest.mark.parametrize("path", CELL_PATHS, ids=lambda path: path.name)
def test_file_round_trip(path, tmp_path):
    print(f"file round trip of {path.name}")
    cell = read_mag(path)

    # Write under the same name, since the name comes from the file
    copy_path = tmp_path / path.name
    write_mag(cell, copy_path)
    assert read_mag(copy_path) == cell
    assert copy_path.read_bytes() == path.read_bytes()


def test_model_written_and_read(tmp_path):
    print("write a built cell and read it back")
    cell = small_cell()
    cell.properties["LEFclass"] = "CORE"
    cell.properties["LEFsymmetry"] = "X Y R90"
    write_mag(cell, tmp_path / "small.mag")
    assert read_mag(tmp_path / "small.mag") == cell


def test_label_forms(tmp_path):
    print("read rlabel, flabel, point labels and ports")
    text = "\n".join([
        "magic", "tech sky130A", "magscale 1 2", "timestamp 1766188800",
        "<< labels >>",
        "rlabel metal1 s 0 -48 276 48 1 VGND",
        "port 2 nsew ground bidirectional abutment",
        "rlabel locali 0 196 0 196 3 B",
        "flabel comment s 10 20 10 20 0 FreeSans 440 0 0 0 TWO WORDS",
        "flabel space 0 0 5 5 0 FreeSans 200 90 0 0 C",
        "port 3 nsew",
        "<< properties >>",
        "string path 1.525 8.925 1.525 -2.225 ",
        "<< end >>",
    ]) + "\n"
    path = tmp_path / "labels.mag"
    path.write_text(text)
    cell = read_mag(path)

    # Check the parsed fields
    vgnd, b_pin, comment, c_pin = cell.labels
    assert (vgnd.kind, vgnd.layer, vgnd.sticky, vgnd.fields) == ("rlabel", "metal1", True, ["1"])
    assert vgnd.port == Port(2, "nsew", "ground", "bidirectional", "abutment")
    assert (b_pin.sticky, b_pin.rect, b_pin.port) == (False, Rect(0, 196, 0, 196), None)
    assert comment.text == "TWO WORDS"
    assert c_pin.port == Port(3, "nsew")
    assert cell.properties["path"] == "1.525 8.925 1.525 -2.225 "

    # Check that the text writes back unchanged
    assert to_text(cell) == text


def test_unit_conversion():
    print("convert internal units to micrometres")
    cell = small_cell()

    # Use sky130A lambda of 0.01 um, halved by magscale 1 2
    assert cell.unit_um() == pytest.approx(0.005)
    cell.magscale = (1, 1)
    assert cell.unit_um() == pytest.approx(0.01)
    cell.magscale = None
    assert cell.unit_um() == pytest.approx(0.01)

    # Check the hd row size of 2.72 um and three 0.46 um sites
    cell = small_cell()
    cell.properties["FIXED_BBOX"] = "0 0 276 544"
    box = cell.bbox()
    assert (box.x2 - box.x1) * cell.unit_um() == pytest.approx(1.38)
    assert (box.y2 - box.y1) * cell.unit_um() == pytest.approx(2.72)


def test_bbox():
    print("bounding box from rects and from FIXED_BBOX")
    cell = small_cell()

    # Use the mask rects and ignore the label and DRC check paint
    cell.layers["checkpaint"] = [Rect(-1000, -1000, 1000, 1000)]
    assert cell.bbox() == Rect(-38, -48, 314, 582)

    # Prefer FIXED_BBOX
    cell.properties["FIXED_BBOX"] = "0 0 276 544"
    assert cell.bbox() == Rect(0, 0, 276, 544)

    # Return None for a cell with no paint
    assert MagCell(name="empty", tech="sky130A").bbox() is None


@pytest.mark.parametrize("file_name, line, words", GARBLED_CASES,
                         ids=[case[0] for case in GARBLED_CASES])
def test_garbled_input(file_name, line, words):
    print(f"garbled input {file_name}")
    with pytest.raises(MagError) as error:
        read_mag(CASES / file_name)
    message = str(error.value)
    print(f"  {message}")
    assert file_name in message
    assert f":{line}:" in message
    assert words in message


def test_missing_file(tmp_path):
    print("missing file")
    with pytest.raises(MagError, match="absent.mag: cannot read file"):
        read_mag(tmp_path / "absent.mag")


def test_pdk_root_unset(monkeypatch, tmp_path):
    print("PDK_ROOT unset")
    write_mag(small_cell(), tmp_path / "small.mag")
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(MagError, match="PDK_ROOT is not set") as error:
        read_mag(tmp_path / "small.mag")
    assert "small.mag:2:" in str(error.value)


def test_failed_write_leaves_no_partial_cell(tmp_path, monkeypatch):
    print("check: a write that fails at the rename leaves the old file and no partial file")
    path = tmp_path / "cell.mag"
    path.write_text("old\n")
    cell = read_mag(ROOT / "cells" / "lv" / "obm_lv__inv_1.mag")

    # Fail the rename that would put the new text in place
    def refuse(source, target):
        raise OSError(28, "No space left on device")

    monkeypatch.setattr(mag.os, "replace", refuse)
    with pytest.raises(OSError):
        write_mag(cell, path)
    assert path.read_text() == "old\n"
    assert sorted(item.name for item in tmp_path.iterdir()) == ["cell.mag"]
