"""Row template reader tests."""

import re
import tomllib
from pathlib import Path

import pytest

from obmove.template import SECTIONS, Template, TemplateError, load_template

ROOT = Path(__file__).resolve().parent.parent
LV272 = ROOT / "templates" / "lv272.toml"
HV407 = ROOT / "templates" / "hv407.toml"
CASES = Path(__file__).resolve().parent / "cases" / "template"
GUIDE = ROOT / "doc" / "templates.rst"

# List each bad case with the words its message must contain
FAILING = [
    ("missing_key.toml", ["[rails]", "missing key 'metal_width'"]),
    ("missing_section.toml", ["missing section [taps]"]),
    ("missing_implant.toml", ["[implants]", "missing key 'nsdm'"]),
    ("misspelt_key.toml", ["[bands]", "'n_botom'", "did you mean 'n_bottom'"]),
    ("misspelt_section.toml", ["'tap'", "did you mean 'taps'"]),
    ("misspelt_implant.toml", ["[implants]", "'pdsm'", "did you mean 'psdm'"]),
    ("unknown_implant.toml", ["[implants]", "'lvtn'", "nsdm, psdm, npc, hvntm"]),
    ("band_in_both.toml", ["hvntm is both in [implants] and in [markers]"]),
    ("wrong_type_string.toml", ["height", "must be a number"]),
    ("wrong_type_pair.toml", ["[implants]", "nsdm", "[bottom, top] pair"]),
    ("wrong_type_count.toml", ["[tracks]", "horizontal_count", "must be an integer"]),
    ("off_grid.toml", ["[nwell]", "side_overhang", "grid"]),
    ("height_zero.toml", ["height", "positive"]),
    ("width_zero.toml", ["rails.li_width", "positive"]),
    ("inverted_band.toml", ["p band", "below its top"]),
    ("empty_band.toml", ["n band", "below its top"]),
    ("overlapping_bands.toml", ["n band", "overlaps", "p band"]),
    ("band_below_row.toml", ["n band", "outside the row"]),
    ("band_above_row.toml", ["p band", "outside the row"]),
    ("nwell_empty.toml", ["nwell", "below its top"]),
    ("implant_empty.toml", ["implant psdm", "below its top"]),
    ("broken_syntax.toml", ["cannot read template"]),
    ("empty.toml", ["missing key 'name'"]),
    ("negative_pitch.toml", ["pins.column_pitch", "positive", "-0.46"]),
]

# List the cases that sit exactly on a limit and must load
PASSING = ["bands_touching.toml", "band_at_row_bottom.toml", "band_at_row_top.toml",
           "hv_implants.toml", "site_width_047.toml"]


@pytest.fixture(scope="module")
def lv272():
    return load_template(LV272)


@pytest.fixture(scope="module")
def raw():
    with open(LV272, "rb") as stream:
        return tomllib.load(stream)


def test_lv272_matches_file(lv272, raw):
    print(f"reading {LV272.name}")

    # Compare every key with the file itself
    for key in ("name", "height", "voltage"):
        assert getattr(lv272, key) == raw[key]
    for section in SECTIONS:
        for key, value in raw[section].items():
            assert getattr(getattr(lv272, section), key) == value, f"{section}.{key}"
    assert lv272.implants == {name: tuple(pair) for name, pair in raw["implants"].items()}
    assert lv272.path == LV272
    print(f"{lv272.name}: all keys match the file")


def test_lv272_derived_figures(lv272, raw):
    site = raw["site"]["width"]
    bands = raw["bands"]

    # Check band widths
    assert lv272.n_max_width == pytest.approx(bands["n_top"] - bands["n_bottom"])
    assert lv272.p_max_width == pytest.approx(bands["p_top"] - bands["p_bottom"])
    print(f"band widths n {lv272.n_max_width} um, p {lv272.p_max_width} um")

    # Check one mcon and one pin column per site
    assert lv272.rails.contact_pitch == site
    assert lv272.pins.column_pitch == site
    assert lv272.pins.column_offset == pytest.approx(site / 2)
    print("one rail contact and one pin column per site")

    # Check that the horizontal tracks fill the row
    tracks = lv272.tracks
    assert tracks.horizontal_count * tracks.horizontal_pitch == pytest.approx(lv272.height)
    print(f"{tracks.horizontal_count} tracks fill the {lv272.height} um row")


def test_sites(lv272):
    site = lv272.site.width

    # Count whole sites
    for count in (1, 3, 20):
        assert lv272.sites(count * site) == count
    print(f"1, 3 and 20 sites of {site} um counted")

    # Reject widths one grid step off, and zero
    for width in (3 * site + 0.005, 3 * site - 0.005, 0.0):
        with pytest.raises(TemplateError, match="whole number"):
            lv272.sites(width)
    print("widths off the site grid rejected")


def test_site_width_that_does_not_divide(lv272):
    odd = load_template(CASES / "site_width_047.toml")
    cell_width = 3 * lv272.site.width

    # Stop on a non-whole number of sites
    with pytest.raises(TemplateError, match="not a whole number of unithd sites"):
        odd.sites(cell_width)
    print(f"site_width_047.toml: {cell_width:g} um cell rejected")


def test_pin_columns(lv272):
    pins = lv272.pins
    site = lv272.site.width

    # List columns of a three-site cell
    expected = [pytest.approx(pins.column_offset + k * pins.column_pitch) for k in range(3)]
    assert lv272.pin_columns(3 * site) == expected
    print(f"pin columns of a 3-site cell: {lv272.pin_columns(3 * site)}")

    # Leave out a column on the cell edge
    assert lv272.pin_columns(pins.column_offset) == []
    assert lv272.pin_columns(pins.column_offset + 0.005) == [pins.column_offset]
    print("column on the cell edge left out")


def test_to_units(lv272):
    # Convert values on the grid
    assert lv272.to_units(lv272.height) == 544
    assert lv272.to_units(-0.19) == -38
    assert lv272.to_units(0.19, unit_um=0.01) == 19
    assert isinstance(lv272.to_units(0.19), int)
    print("grid values converted")

    # Stop on values half a grid step off
    for value, unit in ((0.1925, 0.005), (0.195, 0.01)):
        with pytest.raises(TemplateError, match="not on the"):
            lv272.to_units(value, unit_um=unit)
    assert Template.to_units(0.005) == 1
    print("off-grid values rejected")


@pytest.mark.parametrize("name, words", FAILING, ids=[case[0] for case in FAILING])
def test_bad_template_stops(name, words):
    path = CASES / name

    # Check the case file says what is wrong
    first = path.read_text().splitlines()[0]
    assert first.startswith("# ")

    # Load and check the message
    with pytest.raises(TemplateError) as caught:
        load_template(path)
    message = str(caught.value)
    print(f"{name}: {message}")
    assert name in message
    for word in words:
        assert word in message


@pytest.mark.parametrize("name", PASSING)
def test_limit_template_loads(name):
    path = CASES / name
    template = load_template(path)
    print(f"{name}: loads, {path.read_text().splitlines()[0]}")
    assert template.name == "lv272"


def test_optional_implants():
    template = load_template(CASES / "hv_implants.toml")
    assert sorted(template.implants) == ["hvntm", "npc", "nsdm", "psdm"]
    assert sorted(template.markers) == ["hvi", "hvtp"]
    print(f"hv_implants.toml: implants {sorted(template.implants)}, markers {sorted(template.markers)}")


def test_hv407_loads():
    hv407 = load_template(HV407)
    print(f"reading {HV407.name}: {hv407.name}, {hv407.height} um, {hv407.voltage} V")
    assert hv407.name == "hv407"
    assert hv407.site.name == "obm_hv"

    # Check the widest finger of each band
    assert hv407.n_max_width == pytest.approx(1.00)
    assert hv407.p_max_width == pytest.approx(1.40)
    print(f"band widths n {hv407.n_max_width} um, p {hv407.p_max_width} um")


def test_missing_file():
    with pytest.raises(TemplateError, match="absent.toml"):
        load_template(CASES / "absent.toml")
    print("missing file reported")


def guide_section(title):
    """Return the text of one section of the template guide."""
    text = GUIDE.read_text()
    heading = rf"^{re.escape(title)}\n-+\n"
    match = re.search(heading + r"(.*?)(?=^\S[^\n]*\n-+\n|\Z)", text, re.MULTILINE | re.DOTALL)
    assert match, f"{GUIDE.name} has no section '{title}'"
    return match.group(1)


@pytest.mark.parametrize("name", ["lv272", "hv407"])
def test_guide_table_matches_file(name):
    path = ROOT / "templates" / f"{name}.toml"
    with open(path, "rb") as stream:
        raw = tomllib.load(stream)

    # Collect the rows of the template's figure table
    section = guide_section(f"{name} figures")
    rows = re.findall(r"^\s+\* - ``([\w.]+)``\n\s+- (.+)$", section, re.MULTILINE)
    table = dict(rows)
    assert len(table) == len(rows), "a key appears twice in the table"

    # Flatten the file into dotted keys
    expected = {}
    for key, value in raw.items():
        if isinstance(value, dict):
            expected.update({f"{key}.{inner}": item for inner, item in value.items()})
        else:
            expected[key] = value
    assert sorted(table) == sorted(expected)

    # Compare each value as written
    for key, value in expected.items():
        if isinstance(value, list):
            shown = [float(item) for item in table[key].split(" to ")]
            assert shown == value, key
        elif isinstance(value, str):
            assert table[key] == f"``{value}``", key
        else:
            assert float(table[key]) == value, key
    print(f"{GUIDE.name}: {len(table)} figures of section '{name} figures' match {path.name}")
