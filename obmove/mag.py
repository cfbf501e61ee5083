"""Magic .mag reader and writer."""

import functools
import os
import re
from dataclasses import dataclass, field
from pathlib import Path

# Magic's built-in types, which no tech file lists
BUILTIN_TYPES = {
    "space", "checkpaint", "CP", "checksubcell", "CS", "error_p", "EP",
    "error_s", "ES", "error_ps", "EPS", "magnet", "mag", "fence", "f",
    "rotate", "r",
}

# Built-in types that hold no mask geometry
NON_MASK_TYPES = BUILTIN_TYPES - {"space"}

# Fields between the rect and the text of each label kind
LABEL_FIELD_COUNTS = {"rlabel": 1, "flabel": 6}

# Lines that obmove stops on, with what they hold
UNSUPPORTED_KEYWORDS = {
    "use": "subcells", "transform": "subcells", "box": "subcells",
    "array": "subcells", "tri": "non-Manhattan shapes",
}


class MagError(Exception):
    """A .mag file that cannot be read."""


# Label rects may be points, mask rects may not
@dataclass
class Rect:
    x1: int
    y1: int
    x2: int
    y2: int


@dataclass
class Port:
    number: int
    directions: str
    port_class: str | None = None
    use: str | None = None
    shape: str | None = None


@dataclass
class Label:
    kind: str
    layer: str
    sticky: bool
    rect: Rect
    fields: list[str]  # position, or position, font, size, rotation and offsets
    text: str
    port: Port | None = None


@dataclass
class MagCell:
    name: str
    tech: str
    magscale: tuple[int, int] | None = (1, 2)  # None when the file has no line
    timestamp: int | None = None
    layers: dict[str, list[Rect]] = field(default_factory=dict)
    labels: list[Label] = field(default_factory=list)
    properties: dict[str, str] = field(default_factory=dict)

    def unit_um(self):
        """Return the size of one internal unit in micrometres."""
        lambda_um = tech_info(self.tech)[1]
        if lambda_um is None:
            raise MagError(f"tech {self.tech} gives no cifoutput scalefactor")
        numerator, denominator = self.magscale or (1, 1)
        return lambda_um * numerator / denominator

    def bbox(self):
        """Return FIXED_BBOX if set, else the bounding box of all mask rects."""
        if "FIXED_BBOX" in self.properties:
            return Rect(*(int(word) for word in self.properties["FIXED_BBOX"].split()))

        # Collect mask rects only
        rects = [rect for layer, layer_rects in self.layers.items()
                 if layer not in NON_MASK_TYPES for rect in layer_rects]
        if not rects:
            return None
        return Rect(min(rect.x1 for rect in rects), min(rect.y1 for rect in rects),
                    max(rect.x2 for rect in rects), max(rect.y2 for rect in rects))


@functools.lru_cache(maxsize=None)
def _read_tech(tech_path):
    """Return the layer names and lambda in um of one Magic tech file."""
    names = set(BUILTIN_TYPES)
    lambda_um = None
    section = None
    for raw in tech_path.read_text().splitlines():
        line = raw.split("#", 1)[0].strip()
        if not line:
            continue

        # Track the top-level section
        if section is None:
            section = line
            continue
        if line == "end":
            section = None
            continue

        # Collect type names and aliases
        if section == "types":
            type_names = line.lstrip("-").split()[-1]
            names.update(type_names.split(","))

        # Take lambda from the first CIF output style
        words = line.split()
        if section == "cifoutput" and words[0] == "scalefactor" and lambda_um is None:
            # Read centimicrons unless the line names a smaller unit
            unit_nm = 0.1 if "angstroms" in words else 1 if "nanometers" in words else 10
            lambda_um = float(words[1]) * unit_nm / 1000
    return frozenset(names), lambda_um


def tech_info(tech):
    """Return the layer names and lambda in um of an installed tech."""
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise MagError("PDK_ROOT is not set, so the Magic tech files cannot be found")
    tech_path = Path(pdk_root) / tech / "libs.tech" / "magic" / f"{tech}.tech"
    if not tech_path.is_file():
        raise MagError(f"tech {tech} is not installed under {pdk_root} (no {tech_path})")
    return _read_tech(tech_path)


def _parse_ints(words, fail):
    """Convert words to integers or stop."""
    # Match plain digits, since int() also takes forms that would not write back
    if not all(re.fullmatch(r"-?[0-9]+", word) for word in words):
        fail(f"not an integer in '{' '.join(words)}'")
    return [int(word) for word in words]


def _parse_label(line, layer_names, fail):
    """Parse one rlabel or flabel line."""
    words = line.split()
    kind = words[0]
    if len(words) < 2 or words[1] == "s" or words[1].lstrip("-").isdigit():
        fail(f"{kind} has no layer")
    layer = words[1]
    if layer not in layer_names:
        fail(f"{kind} is on unknown layer {layer}")

    # Split off the text, which may contain spaces
    sticky = len(words) > 2 and words[2] == "s"
    head_count = 2 + sticky + 4 + LABEL_FIELD_COUNTS[kind]
    parts = line.split(None, head_count)
    if len(parts) != head_count + 1:
        fail(f"{kind} needs {head_count} fields and a text")

    # Check the rect, which may be a point
    x1, y1, x2, y2 = _parse_ints(parts[2 + sticky:6 + sticky], fail)
    if x1 > x2 or y1 > y2:
        fail(f"{kind} rect {x1} {y1} {x2} {y2} is inverted")
    return Label(kind, layer, sticky, Rect(x1, y1, x2, y2),
                 parts[6 + sticky:head_count], parts[head_count])


def _parse_port(words, fail):
    """Parse one port line."""
    if len(words) < 3 or len(words) > 6 or not words[1].isdigit():
        fail("port needs a number, directions and at most class, use and shape")
    return Port(int(words[1]), words[2], *words[3:])


def read_mag(path):
    """Read a .mag file into a MagCell."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise MagError(f"{path}: cannot read file ({error})") from None

    cell = MagCell(name=path.stem, tech="", magscale=None)
    layer_names = None
    section = None
    line_number = 0

    def fail(message):
        raise MagError(f"{path}:{line_number}: {message}")

    # Check the first line
    if not lines or lines[0] != "magic":
        line_number = 1
        fail("first line is not 'magic'")

    for line_number, line in enumerate(lines[1:], start=2):
        words = line.split()
        keyword = words[0] if words else ""

        # Stop at the end marker
        if section == "end":
            fail("text after << end >>")

        # Open a section
        if line.startswith("<< ") and line.endswith(" >>"):
            section = line[3:-3]
            if layer_names is None:
                fail("section before the tech line")
            if section in ("labels", "properties", "end"):
                continue
            if section not in layer_names:
                fail(f"unknown layer {section} in section header")
            if section in cell.layers:
                fail(f"layer {section} has a second section")
            cell.layers[section] = []

        # Read the header lines
        elif section is None and keyword == "tech" and len(words) == 2:
            cell.tech = words[1]
            try:
                layer_names = tech_info(cell.tech)[0]
            except MagError as error:
                fail(str(error))
        elif section is None and keyword == "magscale" and len(words) == 3:
            cell.magscale = tuple(_parse_ints(words[1:], fail))
            if min(cell.magscale) <= 0:
                fail("magscale must be two positive integers")
        elif section is None and keyword == "timestamp" and len(words) == 2:
            cell.timestamp = _parse_ints(words[1:], fail)[0]

        # Stop on what obmove does not handle
        elif keyword in UNSUPPORTED_KEYWORDS:
            fail(f"'{keyword}' line found, {UNSUPPORTED_KEYWORDS[keyword]} are not supported")

        # Read a mask rect
        elif keyword == "rect":
            if section is None:
                fail("rect before any layer section")
            if section in ("labels", "properties"):
                fail(f"rect in the {section} section")
            if len(words) != 5:
                fail(f"rect has {len(words) - 1} numbers instead of 4")
            x1, y1, x2, y2 = _parse_ints(words[1:], fail)
            if x1 >= x2 or y1 >= y2:
                fail(f"rect {x1} {y1} {x2} {y2} is empty or inverted")
            cell.layers[section].append(Rect(x1, y1, x2, y2))

        # Read a label and its port
        elif keyword in LABEL_FIELD_COUNTS and section == "labels":
            cell.labels.append(_parse_label(line, layer_names, fail))
        elif keyword == "port" and section == "labels":
            if not cell.labels or cell.labels[-1].port is not None:
                fail("port line with no label before it")
            cell.labels[-1].port = _parse_port(words, fail)

        # Read a property, whose value keeps its spaces
        elif keyword == "string" and section == "properties":
            parts = line.split(" ", 2)
            if len(parts) != 3 or not parts[1]:
                fail("string property needs a key and a value")
            if parts[1] in cell.properties:
                fail(f"property {parts[1]} is set twice")
            if parts[1] == "FIXED_BBOX":
                box = _parse_ints(parts[2].split(), fail)
                if len(box) != 4:
                    fail(f"FIXED_BBOX has {len(box)} numbers instead of 4")
            cell.properties[parts[1]] = parts[2]

        else:
            fail(f"unexpected line '{line}'")

    line_number = len(lines)
    if section != "end":
        fail("file ends without << end >>")
    return cell


def _label_lines(label):
    """Return the text lines of one label and its port."""
    rect = label.rect
    words = [label.kind, label.layer] + ["s"] * label.sticky
    words += [str(rect.x1), str(rect.y1), str(rect.x2), str(rect.y2)]
    words += label.fields + [label.text]
    lines = [" ".join(words)]

    # Add the port line
    port = label.port
    if port is not None:
        port_words = [port.port_class, port.use, port.shape]
        port_words = [str(port.number), port.directions] + [word for word in port_words if word]
        lines.append("port " + " ".join(port_words))
    return lines


def to_text(cell):
    """Return the .mag text of a MagCell in Magic's layout."""
    lines = ["magic", f"tech {cell.tech}"]
    if cell.magscale is not None:
        lines.append(f"magscale {cell.magscale[0]} {cell.magscale[1]}")
    if cell.timestamp is not None:
        lines.append(f"timestamp {cell.timestamp}")

    # Write mask rects by layer
    for layer, rects in cell.layers.items():
        lines.append(f"<< {layer} >>")
        lines += [f"rect {rect.x1} {rect.y1} {rect.x2} {rect.y2}" for rect in rects]

    # Write labels and properties
    if cell.labels:
        lines.append("<< labels >>")
        for label in cell.labels:
            lines += _label_lines(label)
    if cell.properties:
        lines.append("<< properties >>")
        lines += [f"string {key} {value}" for key, value in cell.properties.items()]

    lines.append("<< end >>")
    return "\n".join(lines) + "\n"


def write_mag(cell, path):
    """Write a MagCell to a .mag file.

    The text goes to a temporary file that is renamed onto the path, so that a
    failed write never leaves a partial cell that make would take as built.
    """
    path = Path(path)
    partial = path.with_name(path.name + ".partial")
    try:
        partial.write_text(to_text(cell), newline="\n")
        os.replace(partial, path)
    finally:
        partial.unlink(missing_ok=True)
