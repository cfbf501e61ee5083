"""Re-stretch of the retargeter."""

import bisect
from dataclasses import dataclass

from obmove.retarget.layout import RetargetError, overlap

RAIL_LAYERS = ("metal1", "locali")


def anchor_lines(template):
    """Return the named y lines of a template, from the row bottom up."""
    half_li = template.rails.li_width / 2
    return [
        ("row bottom", 0.0),
        ("li rail top edge", half_li),
        ("n band bottom", template.bands.n_bottom),
        ("n band top", template.bands.n_top),
        ("n-well bottom", template.nwell.bottom),
        ("p band bottom", template.bands.p_bottom),
        ("p band top", template.bands.p_top),
        ("li rail bottom edge", template.height - half_li),
        ("row top", template.height),
    ]


@dataclass
class YMap:
    """A monotone map of y from the source row to the target row, in internal units.

    Anchors are (source, target, name) triples sorted by source, then target.
    Where one source y has two targets, the map jumps: the y itself takes the
    lower target, which is the new edge of a device whose diffusion ended there.
    """
    anchors: list[tuple[int, int, str]]

    def __post_init__(self):
        self.anchors.sort()
        self.sources = [anchor[0] for anchor in self.anchors]

    def segments(self):
        """Yield each stretch between two distinct source anchors as (low, high) anchors."""
        distinct = sorted(set(self.sources))
        for low, high in zip(distinct, distinct[1:]):
            upper_of_low = self.anchors[bisect.bisect_right(self.sources, low) - 1]
            lower_of_high = self.anchors[bisect.bisect_left(self.sources, high)]
            yield upper_of_low, lower_of_high

    def check(self, unit_um):
        """Stop where the map would bring two lines closer or reverse them."""
        for low, high in self.segments():
            if high[1] - low[1] < high[0] - low[0]:
                raise RetargetError(
                    f"the re-stretch would shrink y from the {low[2]} at "
                    f"{low[0] * unit_um:.3f} um to the {high[2]} at {high[0] * unit_um:.3f} um, "
                    f"from {(high[0] - low[0]) * unit_um:.3f} to {(high[1] - low[1]) * unit_um:.3f} um")

    def __call__(self, y):
        """Map one source y to the target."""
        first, last = self.anchors[0], self.anchors[-1]

        # Translate outside the row
        if y < first[0]:
            return y + first[1] - first[0]
        if y > last[0]:
            return y + last[1] - last[0]

        # Take the lower target on an anchor
        index = bisect.bisect_left(self.sources, y)
        if self.sources[index] == y:
            return self.anchors[index][1]

        # Interpolate between the anchors around y
        low = self.anchors[index - 1]
        high = self.anchors[index]
        return low[1] + round((y - low[0]) * (high[1] - low[1]) / (high[0] - low[0]))


def build_map(layout, devices, rules):
    """Build the y map from the two templates' anchor lines and the device widths."""
    source_lines = anchor_lines(rules.source)
    target_lines = anchor_lines(rules.target)
    anchors = [(layout.units(source), layout.units(target), name)
               for (name, source), (_, target) in zip(source_lines, target_lines)]

    # Keep each device's diffusion on its band base with its mapped W
    bases = {"n": (rules.source.bands.n_bottom, rules.target.bands.n_bottom),
             "p": (rules.source.bands.p_bottom, rules.target.bands.p_bottom)}
    for device in devices:
        source_base, target_base = (layout.units(value) for value in bases[device.rule.band])
        if device.shape.y1 != source_base:
            raise RetargetError(f"{layout.name}: {device.describe(layout.unit_um)} does not start "
                                f"on the {device.rule.band} band base at "
                                f"{source_base * layout.unit_um:.3f} um")
        anchors.append((source_base + device.source_width, target_base + device.target_width,
                        f"top of a W = {device.source_width * layout.unit_um:.2f} um device"))
    ymap = YMap(sorted(set(anchors)))
    ymap.check(layout.unit_um)
    return ymap


def classify(layout, rules):
    """Mark the rails, rail contacts, wells and rail markers that the target rebuilds."""
    height = layout.height
    for shape in layout.shapes:
        spans = shape.x1 <= 0 and shape.x2 >= layout.width
        on_rail = any(shape.y1 <= line <= shape.y2 for line in (0, height))
        if shape.source_layer == "nwell":
            if not spans:
                raise RetargetError(f"{layout.name}: the n-well {shape.describe(layout.unit_um)} "
                                    "does not span the cell, so the row's well cannot replace it")
            shape.role = "well"
        elif shape.source_layer in RAIL_LAYERS and spans and on_rail:
            shape.role = "rail"
        elif shape.source_layer == "viali" and on_rail:
            shape.role = "rail_contact"
        elif shape.source_layer == "pwell":
            if not on_rail:
                raise RetargetError(f"{layout.name}: the pwell {shape.describe(layout.unit_um)} "
                                    "is not on a rail; only a rail's VNB marker is supported")
            shape.role = "rail_marker"


def restretch(layout, ymap, exact_layers):
    """Map every shape's y; contacts keep their size about their mapped centre."""
    for shape in layout.shapes:
        if shape.layer in exact_layers:
            size = shape.y2 - shape.y1
            centre = ymap((shape.y1 + shape.y2) / 2)
            shape.y1 = round(centre - size / 2)
            shape.y2 = shape.y1 + size
        else:
            shape.y1, shape.y2 = ymap(shape.y1), ymap(shape.y2)
        if shape.y2 <= shape.y1:
            raise RetargetError(f"{layout.name}: the re-stretch leaves "
                                f"{shape.describe(layout.unit_um)} with no height")

    # Let shapes that met a contact's edge in y keep meeting it
    contacts = [shape for shape in layout.shapes if shape.layer in exact_layers]
    for contact in contacts:
        for shape in layout.shapes:
            if shape is contact or overlap(shape.source.x1, shape.source.x2,
                                           contact.source.x1, contact.source.x2) <= 0:
                continue
            if shape.source.y2 == contact.source.y1:
                shape.y2 = contact.y1
            if shape.source.y1 == contact.source.y2:
                shape.y1 = contact.y2
            if shape.y2 <= shape.y1:
                raise RetargetError(f"{layout.name}: the re-stretch leaves "
                                    f"{shape.describe(layout.unit_um)} with no height")

    # Map the labels the same way
    for label in layout.labels:
        rect = label.rect
        if rect.y2 - rect.y1 <= layout.units(0.17):
            size = rect.y2 - rect.y1
            rect.y1 = round(ymap((rect.y1 + rect.y2) / 2) - size / 2)
            rect.y2 = rect.y1 + size
        else:
            rect.y1, rect.y2 = ymap(rect.y1), ymap(rect.y2)
    layout.height = ymap(layout.height)


def even_tracks(layout, ymap, track_layer, contact_layer, li_layer):
    """Space the wire tracks of a symmetric cell as evenly as in the source.

    The y map stretches the bands by different factors, so two mirrored tracks
    that sat at equal distances from the track between them in the source would
    come out at unequal distances, and the nets on them would couple unequally
    to that track. Each track therefore keeps its source height, the lowest and
    highest keep their mapped centres, and those between are spaced linearly.
    Contacts on a track move with it, and the li1 that holds such a contact
    grows to keep its source enclosure.
    """
    tracks = sorted(layout.of_layers({track_layer}), key=lambda shape: shape.source.y1 + shape.source.y2)

    # Refuse a vertical wire, which would move without stretching
    for track in tracks:
        if track.source.y2 - track.source.y1 > track.source.x2 - track.source.x1:
            raise RetargetError(f"{layout.name}: {track.describe(layout.unit_um)} runs vertically, and only "
                                "horizontal tracks of a symmetric cell can be spaced evenly")
    if len(tracks) < 2:
        return []
    source_low = tracks[0].source.y1 + tracks[0].source.y2
    source_high = tracks[-1].source.y1 + tracks[-1].source.y2
    if source_high == source_low:
        return []
    target_low, target_high = (round(ymap(centre / 2) * 2) for centre in (source_low, source_high))

    # Place each track and the contacts on it
    moved = []
    contacts = layout.of_layers({contact_layer})
    for track in tracks:
        source_centre = track.source.y1 + track.source.y2
        centre = target_low + round((source_centre - source_low) * (target_high - target_low)
                                    / (source_high - source_low))
        height = track.source.y2 - track.source.y1
        track.y1 = (centre - height) // 2
        track.y2 = track.y1 + height
        for contact in contacts:
            rect = contact.source
            if (rect.y1 >= track.source.y1 and rect.y2 <= track.source.y2
                    and rect.x1 >= track.source.x1 and rect.x2 <= track.source.x2):
                contact.y1 = track.y1 + rect.y1 - track.source.y1
                contact.y2 = track.y1 + rect.y2 - track.source.y1
                moved.append(contact)

    # Grow the li1 under each moved contact to its source enclosure
    for shape in layout.of_layers({li_layer}):
        for contact in moved:
            rect, holder = contact.source, shape.source
            if not (holder.x1 <= rect.x1 and rect.x2 <= holder.x2 and holder.y1 <= rect.y1 and rect.y2 <= holder.y2):
                continue
            shape.y1 = min(shape.y1, contact.y1 - (rect.y1 - holder.y1))
            shape.y2 = max(shape.y2, contact.y2 + (holder.y2 - rect.y2))
    return tracks
