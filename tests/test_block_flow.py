"""Block flow settings tests."""

import dataclasses
import importlib.util
import os
import re
from pathlib import Path

import pytest

from obmove.block.flow import TECH_LEF, FlowError, expand, lef_files, physical_masters, read_flow
from obmove.template import load_template

ROOT = Path(__file__).resolve().parent.parent
FLOWS = {"obm_lv": ROOT / "block" / "obm_lv.toml", "obm_hv": ROOT / "block" / "obm_hv.toml"}

# Import the two block scripts, which live outside the package; "platform" would shadow the standard module
PLATFORM_SPEC = importlib.util.spec_from_file_location("block_platform", ROOT / "block" / "platform.py")
block_platform = importlib.util.module_from_spec(PLATFORM_SPEC)
PLATFORM_SPEC.loader.exec_module(block_platform)
IDCAP_SPEC = importlib.util.spec_from_file_location("block_write_idcap", ROOT / "block" / "write_idcap.py")
write_idcap = importlib.util.module_from_spec(IDCAP_SPEC)
IDCAP_SPEC.loader.exec_module(write_idcap)

# Match one make_tracks line of the written Tcl
TRACK_LINE = re.compile(r"^\s*make_tracks (\S+) -x_offset (\S+) -x_pitch (\S+) -y_offset (\S+) -y_pitch (\S+)$")


def changed_flow(tmp_path, old, new):
    """Write the lv flow file with one line replaced, or removed when new is None, and return its path."""
    text = FLOWS["obm_lv"].read_text()
    assert text.count(old) == 1, old
    path = tmp_path / "flow.toml"
    path.write_text(text.replace(old, "" if new is None else new))
    return path


def written_tracks(text):
    """Return the figures of every make_tracks line of a Tcl text by layer."""
    found = {}
    for line in text.splitlines():
        match = TRACK_LINE.match(line)
        if match:
            found[match[1]] = tuple(float(word) for word in match.groups()[1:])
    return found


def track_misses(text, template):
    """Return each written track figure that differs from the row template's."""
    column = (template.pins.column_offset, template.pins.column_pitch)
    row = (template.tracks.horizontal_first, template.tracks.horizontal_pitch)
    wanted = [("li1", "x", column), ("met2", "x", column), ("li1", "y", row), ("met1", "y", row)]
    written = written_tracks(text)
    misses = []
    for layer, axis, figures in wanted:
        got = written[layer][:2] if axis == "x" else written[layer][2:]
        if got != pytest.approx(figures, abs=1e-9):
            misses.append(f"{layer} {axis} tracks {got} against the template's {figures}")
    return misses


def platform_text(name, template=None):
    """Return the platform Tcl of one library, from its own template unless one is given."""
    flow = read_flow(FLOWS[name])
    if template is None:
        template = load_template(ROOT / flow["template"])
    return block_platform.platform_tcl(FLOWS[name], flow, template, ROOT)


@pytest.mark.parametrize("name", sorted(FLOWS))
def test_committed_flow_loads(name):
    print(f"check: block/{name}.toml loads")
    flow = read_flow(FLOWS[name])

    # Check the values that the flow uses
    assert flow["library"] == name
    assert flow["utilisation"] == 40
    assert flow["tap"] == f"{name}__tap"
    assert flow["fill"] == [f"{name}__fill_2", f"{name}__fill_1"]
    print(f"  template {flow['template']}, endcap {flow['endcap']!r}")


# List each broken flow by the line replaced, its replacement and a word of the message
BROKEN = [
    ("missing_key", 'tap = "obm_lv__tap"\n', None, "tap is missing"),
    ("unknown_key", "utilisation = 40\n", "utilisation = 40\nrows = 4\n", "unknown key rows"),
    ("wrong_type", "utilisation = 40\n", 'utilisation = "40"\n', "utilisation must be int"),
    ("float_utilisation", "utilisation = 40\n", "utilisation = 40.0\n", "utilisation must be int"),
    ("bool_utilisation", "utilisation = 40\n", "utilisation = true\n", "utilisation must be int"),
    ("string_for_list", 'lefs = ["lef/lv/*.lef"]\n', 'lefs = "lef/lv/*.lef"\n', "lefs must be list"),
    ("empty_list", 'fill = ["obm_lv__fill_2", "obm_lv__fill_1"]\n', "fill = []\n", "fill must be a list"),
    ("number_in_list", 'liberty = ["lib/lv/obm_lv__tt_025C_1v80.lib"]\n', "liberty = [1]\n",
     "liberty must be a list"),
    ("utilisation_0", "utilisation = 40\n", "utilisation = 0\n", "utilisation 0 must lie"),
    ("utilisation_91", "utilisation = 40\n", "utilisation = 91\n", "utilisation 91 must lie"),
    ("garbled", "utilisation = 40\n", "utilisation = = 40\n", "cannot read"),
]


@pytest.mark.parametrize("old, new, words", [case[1:] for case in BROKEN], ids=[case[0] for case in BROKEN])
def test_broken_flow_fails(tmp_path, old, new, words):
    path = changed_flow(tmp_path, old, new)
    print(f"check: a flow with {new!r} in place of {old!r} fails")
    with pytest.raises(FlowError) as caught:
        read_flow(path)
    print(f"  message: {caught.value}")
    assert words in str(caught.value)


def test_missing_flow_file_fails(tmp_path):
    print("check: a missing flow file fails")
    with pytest.raises(FlowError, match="cannot read"):
        read_flow(tmp_path / "absent.toml")


@pytest.mark.parametrize("utilisation", [1, 90])
def test_utilisation_at_limits_loads(tmp_path, utilisation):
    print(f"check: utilisation {utilisation} loads")
    path = changed_flow(tmp_path, "utilisation = 40\n", f"utilisation = {utilisation}\n")
    assert read_flow(path)["utilisation"] == utilisation


def test_expand_finds_files_in_order():
    print("check: each pattern's files come sorted, pattern after pattern")
    files = expand(["lef/obm_hv_site.lef", "lef/hv/*.lef"], ROOT)
    assert files[0] == str(ROOT / "lef" / "obm_hv_site.lef")
    assert files[1:] == sorted(files[1:])
    assert str(ROOT / "lef" / "hv" / "obm_hv__tap.lef") in files
    print(f"  {len(files)} files")


def test_expand_refuses_pattern_matching_nothing():
    print("check: a pattern that matches nothing fails, even after one that matches")
    with pytest.raises(FlowError, match="no file matches lef/hv/absent_"):
        expand(["lef/hv/*.lef", "lef/hv/absent_*.lef"], ROOT)


@pytest.mark.parametrize("name", sorted(FLOWS))
def test_physical_masters(name):
    print(f"check: the physical masters of {name} are its tap, end cell and fill")
    flow = read_flow(FLOWS[name])
    masters = physical_masters(flow)
    assert masters == {f"{name}__tap", f"{name}__fill_1", f"{name}__fill_2"}

    # Check an empty end cell adds no empty name
    assert "" not in masters
    print(f"  {sorted(masters)}")


def test_lef_files_put_technology_first():
    print("check: the technology LEF comes before the flow's LEF files")
    files = lef_files(read_flow(FLOWS["obm_hv"]), ROOT)
    assert files[0] == str(Path(os.environ["PDK_ROOT"]) / TECH_LEF)
    assert files[1:] == expand(["lef/obm_hv_site.lef", "lef/hv/*.lef"], ROOT)


def test_lef_files_without_pdk_root_fails(monkeypatch):
    print("check: lef_files fails when PDK_ROOT is unset")
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(FlowError, match="PDK_ROOT is not set"):
        lef_files(read_flow(FLOWS["obm_hv"]), ROOT)


def test_lef_files_without_technology_lef_fails(monkeypatch, tmp_path):
    print("check: lef_files fails when PDK_ROOT holds no technology LEF")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(FlowError, match="no technology LEF"):
        lef_files(read_flow(FLOWS["obm_hv"]), ROOT)


def test_hv_tracks_carry_template_figures():
    template = load_template(ROOT / "templates" / "hv407.toml")
    text = platform_text("obm_hv")
    tracks = written_tracks(text)
    print("check: hv407 tracks are written with the template's figures")
    for layer in ("li1", "met1", "met2"):
        print(f"  {layer}: {tracks[layer]}")

    # Check the template holds the figures of the row
    assert (template.pins.column_offset, template.pins.column_pitch) == (0.24, 0.48)
    assert (template.tracks.horizontal_first, template.tracks.horizontal_pitch) == (0.185, 0.37)

    # Check vertical li1 and met2, then horizontal li1 and met1
    assert tracks["li1"][:2] == (template.pins.column_offset, template.pins.column_pitch)
    assert tracks["met2"][:2] == (template.pins.column_offset, template.pins.column_pitch)
    assert tracks["li1"][2:] == (template.tracks.horizontal_first, template.tracks.horizontal_pitch)
    assert tracks["met1"][2:] == (template.tracks.horizontal_first, template.tracks.horizontal_pitch)
    assert track_misses(text, template) == []


@pytest.mark.parametrize("section, figure, value, layer, written", [
    ("pins", "column_offset", 0.72, "li1", "-x_offset 0.72 -x_pitch 0.48"),
    ("pins", "column_pitch", 0.96, "met2", "-x_offset 0.24 -x_pitch 0.96"),
    ("tracks", "horizontal_first", 0.555, "met1", "-y_offset 0.555 -y_pitch 0.37"),
    ("tracks", "horizontal_pitch", 0.74, "li1", "-y_offset 0.185 -y_pitch 0.74"),
])
def test_changed_template_figure_is_written_and_caught(section, figure, value, layer, written):
    template = load_template(ROOT / "templates" / "hv407.toml")
    changed = dataclasses.replace(template, **{section: dataclasses.replace(getattr(template, section),
                                                                            **{figure: value})})
    print(f"check: {section}.{figure} = {value} reaches the {layer} line and differs from hv407")
    text = platform_text("obm_hv", changed)

    # Check the changed figure is written
    line = next(line for line in text.splitlines() if line.strip().startswith(f"make_tracks {layer} "))
    print(f"  {line.strip()}")
    assert written in line
    assert line != next(line for line in platform_text("obm_hv").splitlines()
                        if line.strip().startswith(f"make_tracks {layer} "))

    # Check the comparison with the unchanged template catches it
    misses = track_misses(text, template)
    print(f"  misses: {misses}")
    assert misses
    assert track_misses(text, changed) == []


def test_lv_tracks_equal_sky130hd_platform():
    print("check: lv272 li1, met1 and met2 tracks equal sky130hd's make_tracks.tcl")
    reference = Path(os.environ["FLOW_HOME"]) / "platforms" / "sky130hd" / "make_tracks.tcl"
    lines = {line.split()[1]: line.strip() for line in reference.read_text().splitlines()
             if line.startswith("make_tracks ")}
    written = {line.split()[1]: line.strip() for line in platform_text("obm_lv").splitlines()
               if line.strip().startswith("make_tracks ")}
    for layer in ("li1", "met1", "met2"):
        print(f"  {written[layer]}")
        assert written[layer] == lines[layer]

    # Check the upper layers by value, since sky130hd writes 1.70 where Tcl's %g gives 1.7
    reference_figures = written_tracks(reference.read_text())
    for layer in ("met3", "met4", "met5"):
        assert written_tracks(written[layer])[layer] == reference_figures[layer]


@pytest.mark.parametrize("name", ["obm_lv", "obm_hv"])
def test_committed_idcap_matches_generator(name):
    print(f"check: block/{name}/idcap.v equals write_idcap's netlist for {name}__")
    assert (ROOT / "block" / name / "idcap.v").read_text() == write_idcap.netlist(f"{name}__")


@pytest.mark.parametrize("prefix", ["obm_hv", "obm_hv_"])
def test_write_idcap_refuses_prefix_without_double_underscore(monkeypatch, tmp_path, capsys, prefix):
    print(f"check: write_idcap refuses --prefix {prefix}")
    out = tmp_path / "idcap.v"
    monkeypatch.setattr("sys.argv", ["write_idcap.py", "--prefix", prefix, "--out", str(out)])
    with pytest.raises(SystemExit) as caught:
        write_idcap.main()
    assert caught.value.code != 0
    assert "must end with two underscores" in capsys.readouterr().err
    assert not out.exists()


def test_write_idcap_writes_netlist(monkeypatch, tmp_path):
    print("check: write_idcap writes the netlist of a good prefix")
    out = tmp_path / "obm_hv" / "idcap.v"
    monkeypatch.setattr("sys.argv", ["write_idcap.py", "--prefix", "obm_hv__", "--out", str(out)])
    write_idcap.main()
    assert out.read_text() == (ROOT / "block" / "obm_hv" / "idcap.v").read_text()
