"""Row template reader."""

import dataclasses
import difflib
import tomllib
from dataclasses import dataclass
from pathlib import Path

GRID_UM = 0.005
IMPLANT_NAMES = ("nsdm", "psdm", "npc", "hvntm")
REQUIRED_IMPLANTS = ("nsdm", "psdm", "npc")
MARKER_NAMES = ("hvtp", "hvi", "hvntm")
TYPE_WORDS = {str: "a string", int: "an integer", float: "a number"}


class TemplateError(ValueError):
    """A row template that cannot be used."""


@dataclass(frozen=True)
class Site:
    name: str
    width: float


@dataclass(frozen=True)
class Rails:
    metal_layer: str
    metal_width: float
    li_layer: str
    li_width: float
    contact: str
    contact_size: float
    contact_pitch: float
    contact_offset: float


@dataclass(frozen=True)
class Tracks:
    horizontal_layer: str
    horizontal_count: int
    horizontal_pitch: float
    horizontal_first: float


@dataclass(frozen=True)
class Pins:
    layer: str
    column_pitch: float
    column_offset: float


@dataclass(frozen=True)
class Nwell:
    bottom: float
    top: float
    side_overhang: float


@dataclass(frozen=True)
class Keepout:
    diffusion: float
    ptap: float
    poly: float
    li: float


@dataclass(frozen=True)
class Bands:
    n_bottom: float
    n_top: float
    p_bottom: float
    p_top: float


@dataclass(frozen=True)
class Taps:
    ptap_bottom: float
    ntap_top: float
    max_spacing: float


# Map implant or marker layer name to its (bottom, top) band
Implants = dict[str, tuple[float, float]]
Markers = dict[str, tuple[float, float]]


SECTIONS = {"site": Site, "rails": Rails, "tracks": Tracks, "pins": Pins,
            "nwell": Nwell, "keepout": Keepout, "bands": Bands, "taps": Taps}
TOP_KEYS = {"name": str, "height": float, "voltage": float}


@dataclass(frozen=True)
class Template:
    name: str
    height: float
    voltage: float
    path: Path
    site: Site
    rails: Rails
    tracks: Tracks
    pins: Pins
    nwell: Nwell
    keepout: Keepout
    bands: Bands
    implants: Implants
    markers: Markers
    taps: Taps

    @property
    def n_max_width(self):
        return round(self.bands.n_top - self.bands.n_bottom, 6)

    @property
    def p_max_width(self):
        return round(self.bands.p_top - self.bands.p_bottom, 6)

    def pin_columns(self, cell_width):
        """Return the x of every pin column strictly inside a cell of this width."""
        columns = []
        x = self.pins.column_offset
        while x < cell_width - 1e-9:
            columns.append(x)
            # Round each step so that the sum does not drift off the grid
            x = round(x + self.pins.column_pitch, 6)
        return columns

    def sites(self, cell_width):
        """Return the number of sites in a cell of this width."""
        count = cell_width / self.site.width
        if count < 1 - 1e-6 or abs(count - round(count)) > 1e-6:
            raise TemplateError(f"{self.path}: cell width {cell_width:g} um is not a whole "
                                f"number of {self.site.name} sites ({self.site.width:g} um)")
        return round(count)

    @staticmethod
    def to_units(value_um, unit_um=GRID_UM):
        """Return value_um as a whole number of unit_um, or stop if it is off that grid."""
        count = value_um / unit_um
        if abs(count - round(count)) > 1e-6:
            raise TemplateError(f"{value_um:g} um is not on the {unit_um:g} um grid")
        return round(count)


def _check_keys(where, table, known, required, note=""):
    # Report a misspelt key before the missing key it stands for
    for key in table:
        if key not in known:
            close = difflib.get_close_matches(key, known, n=1)
            hint = f", did you mean '{close[0]}'?" if close else ""
            raise TemplateError(f"{where} unknown key '{key}'{hint}{note}")
    for key in required:
        if key not in table:
            raise TemplateError(f"{where} missing key '{key}'")


def _value(where, key, value, kind):
    # Reject bool explicitly because TOML true is an int in Python
    allowed = (int, float) if kind is float else kind
    if isinstance(value, bool) or not isinstance(value, allowed):
        raise TemplateError(f"{where} {key} must be {TYPE_WORDS[kind]}, got {value!r}")

    # Check lengths against the layout grid
    if kind is float and key != "voltage":
        try:
            Template.to_units(value)
        except TemplateError:
            raise TemplateError(f"{where} {key} = {value} is off the {GRID_UM} um grid") from None
        return float(value)
    return value


def _table(path, data, name):
    if name not in data:
        raise TemplateError(f"{path}: missing section [{name}]")
    if not isinstance(data[name], dict):
        raise TemplateError(f"{path}: [{name}] must be a table")
    return f"{path}: [{name}]", data[name]


def _section(path, data, name, cls):
    where, table = _table(path, data, name)
    fields = {field.name: field.type for field in dataclasses.fields(cls)}
    _check_keys(where, table, list(fields), fields)
    return cls(**{key: _value(where, key, table[key], kind) for key, kind in fields.items()})


def _bands(path, data, section, names, required):
    where, table = _table(path, data, section)
    _check_keys(where, table, names, required, f" ({section} are {', '.join(names)})")
    bands = {}
    for key, pair in table.items():
        if not isinstance(pair, list) or len(pair) != 2:
            raise TemplateError(f"{where} {key} must be a [bottom, top] pair, got {pair!r}")
        bands[key] = tuple(_value(where, key, value, float) for value in pair)
    return bands


def _check_rules(template):
    where = f"{template.path}:"
    bands = template.bands

    # Check sizes, pitches and counts
    positive = {"height": template.height, "voltage": template.voltage}
    for name in SECTIONS:
        for key, value in vars(getattr(template, name)).items():
            if key.endswith(("width", "size", "pitch", "count", "spacing")):
                positive[f"{name}.{key}"] = value
    for key, value in positive.items():
        if value <= 0:
            raise TemplateError(f"{where} {key} must be positive, got {value}")

    # Check band order
    ranges = {"n band": (bands.n_bottom, bands.n_top), "p band": (bands.p_bottom, bands.p_top),
              "nwell": (template.nwell.bottom, template.nwell.top)}
    ranges.update({f"implant {name}": pair for name, pair in template.implants.items()})
    ranges.update({f"marker {name}": pair for name, pair in template.markers.items()})
    for label, (bottom, top) in ranges.items():
        if bottom >= top:
            raise TemplateError(f"{where} {label} bottom {bottom} must be below its top {top}")

    # Check device bands against the row
    for label in ("n band", "p band"):
        bottom, top = ranges[label]
        if bottom < 0 or top > template.height:
            raise TemplateError(f"{where} {label} {bottom} to {top} is outside the row, "
                                f"0 to {template.height}")

    # Allow the n band and p band to touch but not to overlap
    if bands.n_top > bands.p_bottom and bands.p_top > bands.n_bottom:
        raise TemplateError(f"{where} n band {bands.n_bottom} to {bands.n_top} overlaps "
                            f"p band {bands.p_bottom} to {bands.p_top}")


def load_template(path):
    """Read a row template TOML file and check it."""
    path = Path(path)
    try:
        with open(path, "rb") as stream:
            data = tomllib.load(stream)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise TemplateError(f"{path}: cannot read template: {error}") from None

    # Check top-level keys
    known = list(TOP_KEYS) + list(SECTIONS) + ["implants", "markers"]
    _check_keys(f"{path}:", data, known, TOP_KEYS)
    top = {key: _value(f"{path}:", key, data[key], kind) for key, kind in TOP_KEYS.items()}

    # Build sections
    sections = {name: _section(path, data, name, cls) for name, cls in SECTIONS.items()}
    implants = _bands(path, data, "implants", IMPLANT_NAMES, REQUIRED_IMPLANTS)
    markers = _bands(path, data, "markers", MARKER_NAMES, ())
    for name in sorted(set(implants) & set(markers)):
        raise TemplateError(f"{path}: {name} is both in [implants] and in [markers]; give it once")
    template = Template(path=path, implants=implants, markers=markers, **top, **sections)
    _check_rules(template)
    return template
