"""In-memory layout of the retargeter."""

from dataclasses import dataclass, field

from obmove import mag


class RetargetError(Exception):
    """A cell that cannot be retargeted; nothing is written."""


@dataclass
class Shape:
    """One rectangle, in internal units, with its source position kept."""
    index: int
    source_layer: str
    layer: str
    x1: int
    y1: int
    x2: int
    y2: int
    source: mag.Rect
    role: str = "shape"  # shape, rail, rail_contact, well or rail_marker

    def describe(self, unit_um):
        """Name the shape by its source layer and source position in um."""
        rect = self.source
        corners = " ".join(f"{value * unit_um:.3f}" for value in (rect.x1, rect.y1, rect.x2, rect.y2))
        return f"{self.source_layer} ({corners})"


@dataclass
class Layout:
    """A cell as the three steps see it."""
    name: str
    tech: str
    unit_um: float
    width: int
    height: int
    shapes: list[Shape]
    labels: list[mag.Label]
    properties: dict[str, str]
    layer_order: list[str] = field(default_factory=list)
    gate_contacts: dict[int, int] = field(default_factory=dict)  # moved poly contact -> its gate

    def um(self, units):
        return units * self.unit_um

    def units(self, value_um):
        """Return a length in um as internal units, on the grid."""
        count = value_um / self.unit_um
        if abs(count - round(count)) > 1e-6:
            raise RetargetError(f"{value_um:g} um is off the {self.unit_um:g} um grid")
        return round(count)

    def of_layers(self, layers):
        return [shape for shape in self.shapes if shape.role == "shape" and shape.layer in layers]


def overlap(a1, a2, b1, b2):
    """Return the overlap of two ranges, negative for a gap."""
    return min(a2, b2) - max(a1, b1)


def read_layout(path, layer_map, check_layers=None):
    """Read a source .mag and map its layers, stopping on a layer the map lacks.

    check_layers, when given, sees the source layer names before they are mapped.
    """
    try:
        cell = mag.read_mag(path)
        unit_um = cell.unit_um()
        box = cell.bbox()
    except mag.MagError as error:
        raise RetargetError(str(error)) from None
    if box is None or "FIXED_BBOX" not in cell.properties:
        raise RetargetError(f"{path}: the cell has no FIXED_BBOX, so its row size is unknown")
    if box.x1 != 0 or box.y1 != 0:
        raise RetargetError(f"{path}: the cell box starts at ({box.x1}, {box.y1}), not at the origin")

    # Let the caller refuse layers first
    if check_layers is not None:
        check_layers(list(cell.layers), cell.name)

    # Map every layer, naming the first shape of an unknown one
    shapes = []
    order = []
    for layer, rects in cell.layers.items():
        if layer not in layer_map:
            first = rects[0]
            raise RetargetError(
                f"{cell.name}: layer {layer} at x = {first.x1 * unit_um:.3f} um, "
                f"y = {first.y1 * unit_um:.3f} um is not in the layer map")
        order.append(layer_map[layer])
        for rect in rects:
            shapes.append(Shape(len(shapes), layer, layer_map[layer], rect.x1, rect.y1, rect.x2,
                                rect.y2, mag.Rect(rect.x1, rect.y1, rect.x2, rect.y2)))

    # Map label layers too
    for label in cell.labels:
        if label.layer not in layer_map:
            raise RetargetError(f"{cell.name}: label {label.text} is on layer {label.layer}, "
                                "which is not in the layer map")
    return Layout(cell.name, cell.tech, unit_um, box.x2, box.y2, shapes, list(cell.labels),
                  dict(cell.properties), order)


def write_layout(layout, path, name, properties):
    """Write a retargeted layout as a .mag file."""
    cell = mag.MagCell(name=name, tech=layout.tech, magscale=(1, 2), timestamp=0)

    # Write layers in the source's order, so that contacts paint over their hosts
    for layer in layout.layer_order:
        rects = [mag.Rect(shape.x1, shape.y1, shape.x2, shape.y2)
                 for shape in layout.shapes if shape.layer == layer]
        if rects and layer not in cell.layers:
            cell.layers[layer] = rects
    cell.labels = layout.labels
    cell.properties = properties
    mag.write_mag(cell, path)
