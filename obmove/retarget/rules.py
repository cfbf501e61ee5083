"""Retarget rule table reader."""

import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from obmove.template import GRID_UM, Template, TemplateError, load_template

TOP_KEYS = {"source_template", "target_template", "source_prefix", "target_prefix", "layers",
            "device", "groups", "planes", "width", "exact", "spacing", "enclosure", "overhang",
            "keepout", "symmetric", "fixed_sites", "gate_contacts", "source_pieces"}
DEVICE_KEYS = {"source_layer", "source_model", "target_layer", "target_model", "band", "length",
               "min_width"}
ENTRY_KEYS = {
    "width": ({"group", "value", "rule"}, {"area", "shrink_continued"}),
    "exact": ({"group", "value", "rule"}, set()),
    "spacing": ({"groups", "value", "rule"}, set()),
    "enclosure": ({"outer", "inner", "value", "rule"}, {"source_up_to"}),
    "overhang": ({"outer", "gate", "value", "rule"}, set()),
    "keepout": ({"group", "value", "name"}, {"rule"}),
}


class RulesError(ValueError):
    """A rule table that cannot be used."""


@dataclass(frozen=True)
class DeviceRule:
    source_layer: str
    source_model: str
    target_layer: str
    target_model: str
    band: str
    length: float
    min_width: float


@dataclass(frozen=True)
class Rule:
    kind: str
    groups: tuple[str, ...]
    value: float
    rule: str
    area: float | None = None
    source_up_to: float | None = None
    shrink_continued: bool = False


@dataclass(frozen=True)
class GateContacts:
    """Where a poly contact may move onto the poly of the gate beside it."""
    contact: str
    poly: str
    wire: str
    enclosure: float
    rule: str


@dataclass
class RuleTable:
    path: Path
    source: Template
    target: Template
    source_prefix: str
    target_prefix: str
    layers: dict[str, str]
    devices: list[DeviceRule]
    groups: dict[str, frozenset[str]]
    planes: dict[str, frozenset[str]]
    rules: list[Rule] = field(default_factory=list)
    symmetric: dict[str, float] = field(default_factory=dict)
    fixed_sites: dict[str, int] = field(default_factory=dict)
    gate_contacts: GateContacts | None = None
    source_pieces: frozenset[str] = frozenset()

    def of_kind(self, kind):
        """Return the rules of one kind in file order."""
        return [rule for rule in self.rules if rule.kind == kind]

    def device_for_source(self, layer):
        """Return the device rule of a source gate layer, or None."""
        for device in self.devices:
            if device.source_layer == layer:
                return device
        return None

    def target_name(self, source_name):
        """Return the target cell name of a source cell name."""
        if not source_name.startswith(self.source_prefix):
            raise RulesError(f"{self.path}: cell {source_name} does not start with "
                             f"the source prefix {self.source_prefix}")
        return self.target_prefix + source_name[len(self.source_prefix):]


def _fail(path, message):
    raise RulesError(f"{path}: {message.strip()}")


def _check_keys(path, where, table, required, optional=frozenset()):
    for key in table:
        if key not in required and key not in optional:
            _fail(path, f"{where} unknown key '{key}'")
    for key in required:
        if key not in table:
            _fail(path, f"{where} missing key '{key}'")


def _length(path, where, value, allow_zero=True):
    # Reject bool explicitly because TOML true is an int in Python
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        _fail(path, f"{where} must be a number, got {value!r}")
    if value < 0 or (value == 0 and not allow_zero):
        _fail(path, f"{where} must be positive, got {value}")
    try:
        Template.to_units(value)
    except TemplateError:
        _fail(path, f"{where} = {value} is off the {GRID_UM} um grid")
    return float(value)


def _layer_list(path, where, value, known):
    if not isinstance(value, list) or not value or not all(isinstance(item, str) for item in value):
        _fail(path, f"{where} must be a list of layer names")
    for layer in value:
        if layer not in known:
            _fail(path, f"{where} names {layer}, which is no target layer of [layers]")
    return frozenset(value)


def _entry(path, kind, index, entry, groups, target):
    where = f"[[{kind}]] {index + 1}"
    if not isinstance(entry, dict):
        _fail(path, f"{where} must be a table")
    required, optional = ENTRY_KEYS[kind]
    _check_keys(path, where, entry, required, optional)

    # Collect the group names of the entry
    if kind == "spacing":
        names = entry["groups"]
        if not isinstance(names, list) or len(names) != 2:
            _fail(path, f"{where} groups must be a pair of group names")
    elif kind in ("enclosure", "overhang"):
        names = [entry["outer"], entry["inner" if kind == "enclosure" else "gate"]]
    else:
        names = [entry["group"]]
    for name in names:
        if name not in groups:
            _fail(path, f"{where} names group {name!r}, which [groups] does not define")

    # Read the value, which a keep-out may take from the target template
    value = entry["value"]
    if kind == "keepout" and value == "template":
        if not hasattr(target.keepout, entry["name"]):
            _fail(path, f"{where} takes keep-out {entry['name']!r}, which {target.path} lacks")
        value = getattr(target.keepout, entry["name"])
        rule = f"{target.name} keepout.{entry['name']}"
    else:
        rule = entry.get("rule", f"keepout {entry.get('name')}")
    value = _length(path, f"{where} value", value, allow_zero=kind in ("enclosure", "keepout"))
    area = entry.get("area")
    if area is not None and (isinstance(area, bool) or not isinstance(area, (int, float)) or area <= 0):
        _fail(path, f"{where} area must be a positive number, got {area!r}")
    up_to = entry.get("source_up_to")
    if up_to is not None:
        up_to = _length(path, f"{where} source_up_to", up_to)
        if up_to < value:
            _fail(path, f"{where} source_up_to {up_to} is below its value {value}")
    shrink = entry.get("shrink_continued", False)
    if not isinstance(shrink, bool):
        _fail(path, f"{where} shrink_continued must be true or false, got {shrink!r}")
    return Rule(kind, tuple(names), value, str(rule), area, up_to, shrink)


def _gate_contacts(path, entry, groups):
    where = "[gate_contacts]"
    if not isinstance(entry, dict):
        _fail(path, f"{where} must be a table")
    _check_keys(path, where, entry, {"contact", "poly", "wire", "enclosure", "rule"})
    for key in ("contact", "poly", "wire"):
        if entry[key] not in groups:
            _fail(path, f"{where} {key} names group {entry[key]!r}, which [groups] does not define")
    if not isinstance(entry["rule"], str):
        _fail(path, f"{where} rule must be a rule name")
    return GateContacts(entry["contact"], entry["poly"], entry["wire"],
                        _length(path, f"{where} enclosure", entry["enclosure"]), entry["rule"])


def load_rules(path, root=None):
    """Read a retarget rule table and the two templates that it names."""
    path = Path(path)
    root = Path(root) if root is not None else Path.cwd()
    try:
        with open(path, "rb") as stream:
            data = tomllib.load(stream)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise RulesError(f"{path}: cannot read rule table: {error}") from None
    _check_keys(path, "", data, TOP_KEYS - {"width", "exact", "spacing", "enclosure", "overhang",
                                            "keepout", "symmetric", "fixed_sites", "gate_contacts",
                                            "source_pieces"},
                TOP_KEYS)

    # Load the two templates
    try:
        source = load_template(root / data["source_template"])
        target = load_template(root / data["target_template"])
    except TemplateError as error:
        raise RulesError(f"{path}: {error}") from None

    # Read the layer map
    layers = data["layers"]
    if not isinstance(layers, dict) or not layers:
        _fail(path, "[layers] must map source layers to target layers")
    for source_layer, target_layer in layers.items():
        if not isinstance(target_layer, str):
            _fail(path, f"[layers] {source_layer} must map to a layer name")
    known = set(layers.values())

    # Read the device map
    devices = []
    for index, entry in enumerate(data["device"]):
        where = f"[[device]] {index + 1}"
        _check_keys(path, where, entry, DEVICE_KEYS)
        if entry["band"] not in ("n", "p"):
            _fail(path, f"{where} band must be 'n' or 'p', got {entry['band']!r}")
        if layers.get(entry["source_layer"]) != entry["target_layer"]:
            _fail(path, f"{where} [layers] does not map {entry['source_layer']} "
                  f"to {entry['target_layer']}")
        devices.append(DeviceRule(
            entry["source_layer"], entry["source_model"], entry["target_layer"],
            entry["target_model"], entry["band"],
            _length(path, f"{where} length", entry["length"], allow_zero=False),
            _length(path, f"{where} min_width", entry["min_width"], allow_zero=False)))

    # Read groups and planes
    groups = {name: _layer_list(path, f"[groups] {name}", value, known)
              for name, value in data["groups"].items()}
    planes = {name: _layer_list(path, f"[planes] {name}", value, known)
              for name, value in data["planes"].items()}

    # Read the symmetric cells and their axes
    symmetric = data.get("symmetric", {})
    if not isinstance(symmetric, dict):
        _fail(path, "[symmetric] must map cell names to axes")
    symmetric = {name: _length(path, f"[symmetric] {name}", value, allow_zero=False)
                 for name, value in symmetric.items()}

    # Read the cells whose site count is their function
    fixed_sites = data.get("fixed_sites", {})
    if not isinstance(fixed_sites, dict):
        _fail(path, "[fixed_sites] must map cell names to site counts")
    for name, count in fixed_sites.items():
        if isinstance(count, bool) or not isinstance(count, int) or count < 1:
            _fail(path, f"[fixed_sites] {name} must be a whole number of sites of at least 1, got {count!r}")
        if name in symmetric:
            _fail(path, f"[fixed_sites] {name} is also in [symmetric], whose halves set its width")

    # Read the rules
    table = RuleTable(path, source, target, data["source_prefix"], data["target_prefix"],
                      dict(layers), devices, groups, planes, symmetric=symmetric,
                      fixed_sites=dict(fixed_sites))
    source_pieces = data.get("source_pieces", [])
    if not isinstance(source_pieces, list) or not all(isinstance(name, str) for name in source_pieces):
        _fail(path, f"source_pieces must be a list of cell names, got {source_pieces!r}")
    table.source_pieces = frozenset(source_pieces)
    if "gate_contacts" in data:
        table.gate_contacts = _gate_contacts(path, data["gate_contacts"], groups)
    for kind in ENTRY_KEYS:
        entries = data.get(kind, [])
        if not isinstance(entries, list):
            _fail(path, f"{kind} must be an array of tables, written [[{kind}]]")
        table.rules += [_entry(path, kind, index, entry, groups, target)
                        for index, entry in enumerate(entries)]
    return table
