"""Mirrored compaction of symmetric cells."""

import copy
import math
from dataclasses import dataclass

from obmove import mag
from obmove.retarget.compact import (LEFT_SIDE, RIGHT_SIDE, Arc, GraphBuilder, Pin, Step, column_arcs,
                                     critical_path, left, pin_shapes, place_pins, right)
from obmove.retarget.layout import Layout, RetargetError, Shape


@dataclass
class MirrorCompaction:
    graph: object
    pins: list
    final: dict  # shape index -> (x1, x2)
    label_columns: dict  # id of a pin label -> column
    raw_width: int
    width: int
    uncompacted_raw_width: int
    uncompacted_width: int
    axis: int
    path: list


def partners(layout, axis):
    """Pair every shape with its mirror image about the axis, which may lie at another y.

    Shapes that mirror at the same y are the symmetric part. The wires of two
    nets that cross the axis, such as a latch's two nodes, mirror in x only,
    at two heights; they are paired too and stay at their own y.
    """
    shapes = [shape for shape in layout.shapes if shape.role == "shape"]
    by_key = {}
    for shape in shapes:
        by_key.setdefault((shape.layer, shape.source.x1, shape.source.x2), []).append(shape)
    pairs = {}
    unit_um = layout.unit_um
    for shape in shapes:
        if shape.index in pairs:
            continue
        key = (shape.layer, 2 * axis - shape.source.x2, 2 * axis - shape.source.x1)
        candidates = [other for other in by_key.get(key, []) if other.index not in pairs
                      and (other is not shape or shape.source.x1 < axis < shape.source.x2)]
        if not candidates:
            raise RetargetError(f"{layout.name}: the cell is marked symmetric about x = {axis * unit_um:.3f} um, "
                                f"but {shape.describe(unit_um)} has no mirror image")

        # Prefer the image at the same height
        same = [other for other in candidates if (other.y1, other.y2) == (shape.y1, shape.y2)]
        other = (same or candidates)[0]
        pairs[shape.index] = other
        pairs[other.index] = shape
    return pairs


def axis_keepouts(rules, layout):
    """Return for each layer half of the largest spacing it takes part in within the cell, or its side keep-out.

    A shape this far from the axis keeps the full spacing from the mirror image
    of any shape that keeps the same from the other side.
    """
    present = {shape.layer for shape in layout.shapes if shape.role == "shape"}
    result = {}
    for rule in rules.of_kind("spacing"):
        half = math.ceil(layout.units(rule.value) / 2)
        first, second = (rules.groups[name] & present for name in rule.groups)
        if not first or not second:
            continue
        for layer in first | second:
            result[layer] = max(result.get(layer, 0), half)
    for rule in rules.of_kind("keepout"):
        for layer in rules.groups[rule.groups[0]]:
            result[layer] = max(result.get(layer, 0), layout.units(rule.value))
    return result


def half_items(layout, axis, pairs):
    """Return the shapes of the left half in mirror space, with their links to the cell's shapes."""
    items = []
    origin = {}  # item index -> (kind, shape)
    item_of = {}  # shape index -> item index of its left-half stand-in
    at_axis = set()

    def add(shape, x1, x2, y1, y2, kind, source_layer=None):
        item = Shape(len(items), source_layer or shape.source_layer, shape.layer, x1, y1, x2, y2,
                     mag.Rect(x1, shape.source.y1, x2, shape.source.y2))
        items.append(item)
        origin[item.index] = (kind, shape)
        return item

    # Add the left shapes and the left pieces of crossing shapes
    for shape in layout.shapes:
        if shape.role != "shape":
            continue
        if shape.source.x2 < axis:
            item_of[shape.index] = add(shape, shape.source.x1, shape.source.x2, shape.y1, shape.y2, "left").index
        elif shape.source.x2 == axis:
            # Keep a shape that meets its image on the axis meeting it
            item = add(shape, shape.source.x1, shape.source.x2, shape.y1, shape.y2, "left")
            item_of[shape.index] = item.index
            at_axis.add(item.index)
        elif shape.source.x1 < axis:
            if shape.layer in ("mvnmos", "mvpmos"):
                raise RetargetError(f"{layout.name}: the gate {shape.describe(layout.unit_um)} crosses the axis")
            item = add(shape, shape.source.x1, axis, shape.y1, shape.y2, "crossing")
            item_of[shape.index] = item.index
            at_axis.add(item.index)

    # Stand in for right material that mirrors left material at another height
    ties = []
    for shape in layout.shapes:
        if shape.role != "shape" or shape.source.x2 <= axis:
            continue
        partner = pairs[shape.index]
        if partner is shape or (partner.y1, partner.y2) == (shape.y1, shape.y2):
            continue
        image = item_of[partner.index]
        twin = items[image]
        item = add(shape, twin.source.x1, twin.source.x2, shape.y1, shape.y2, "image")
        ties.append((item.index, image))
        if image in at_axis:
            at_axis.add(item.index)
    return items, origin, item_of, at_axis, ties


def compact_mirrored(layout, devices, rules, axis_um):
    """Compact the left half of a symmetric cell and mirror it, keeping crossing wires as pairs."""
    template = rules.target
    axis = layout.units(axis_um)
    if not 0 < axis < layout.width:
        raise RetargetError(f"{layout.name}: the axis x = {axis_um} um lies outside the cell")
    pairs = partners(layout, axis)
    items, origin, item_of, at_axis, ties = half_items(layout, axis, pairs)

    # Build the half graph, with the axis as its right side
    labels = [label for label in layout.labels if label.rect.x2 <= axis]
    half = Layout(layout.name, layout.tech, layout.unit_um, axis, layout.height, items, labels, {})
    item_devices = [copy.copy(device) for device in devices if device.shape.index in item_of]
    for device in item_devices:
        device.shape = items[item_of[device.shape.index]]
    graph = GraphBuilder(half, item_devices, rules, right_keepouts=axis_keepouts(rules, layout),
                         at_right=at_axis).build()
    for item, image in ties:
        graph.equal(left(items[image]), left(items[item]), 0, "mirror image")
        graph.equal(right(items[image]), right(items[item]), 0, "mirror image")

    # Place left pins in turn, then round the half width so the mirror keeps them on columns
    graph.names[RIGHT_SIDE] = "axis"
    half_site = layout.units(template.site.width) // 2
    pins = pin_shapes(half, rules)
    solution = place_pins(graph, pins, half, template)
    columns = column_arcs(pins, half, template)
    raw_axis = solution.positions[RIGHT_SIDE]
    rounded = math.ceil(raw_axis / half_site) * half_site
    positions = graph.tighten(columns, rounded, items)

    # Explain the half width, its rounding and its mirror
    half_li = layout.units(template.rails.li_width) // 2
    path = critical_path(graph, solution, RIGHT_SIDE, half_li, layout.unit_um)
    path.append(Step(RIGHT_SIDE, RIGHT_SIDE, rounded - raw_axis,
                     f"rounded up to {rounded // half_site} half sites of {template.site.width / 2:.2f} um"))
    path.append(Step(RIGHT_SIDE, RIGHT_SIDE, rounded, "mirror image of the left half"))

    # Bound every real edge by its source position for the uncompacted width
    source_arcs = [Arc(LEFT_SIDE, RIGHT_SIDE, axis, "source axis")]
    for item in items:
        if origin[item.index][0] != "image":
            source_arcs += [Arc(LEFT_SIDE, left(item), item.source.x1, "source position"),
                            Arc(LEFT_SIDE, right(item), item.source.x2, "source position")]
    floor = {pin.label.text: pin.column for pin in pins}
    uncompacted_pins = [Pin(pin.shape, pin.label) for pin in pins]
    uncompacted_axis = place_pins(graph, uncompacted_pins, half, template, base=source_arcs,
                                  floor=floor).positions[RIGHT_SIDE]

    # Place every shape of the cell: left as solved, right as the mirror of its partner
    centre = positions[RIGHT_SIDE]
    final = {}
    for shape in layout.shapes:
        if shape.role != "shape":
            continue
        if shape.source.x2 <= axis:
            item = items[item_of[shape.index]]
            final[shape.index] = (positions[left(item)], positions[right(item)])
        elif shape.source.x1 < axis:
            item = items[item_of[shape.index]]
            partner = items[item_of[pairs[shape.index].index]]
            final[shape.index] = (positions[left(item)], 2 * centre - positions[left(partner)])
        else:
            partner = items[item_of[pairs[shape.index].index]]
            final[shape.index] = (2 * centre - positions[right(partner)], 2 * centre - positions[left(partner)])

    # Put each right pin on the mirror of its partner's column
    label_columns = {id(pin.label): pin.column for pin in pins}
    for label in layout.labels:
        if label.port is None or label.layer != "locali" or label.rect.x2 <= axis:
            continue
        holders = [shape for shape in layout.shapes if shape.role == "shape" and shape.layer == "locali"
                   and shape.source.x1 <= label.rect.x1 and label.rect.x2 <= shape.source.x2
                   and shape.y1 <= label.rect.y1 and label.rect.y2 <= shape.y2]
        if not holders:
            raise RetargetError(f"{layout.name}: pin {label.text} lies on no li1 shape")
        x1, x2 = final[holders[0].index]
        column = (x1 + x2) // 2
        mirrored = [2 * centre - pin.column for pin in pins if pin.shape.index == item_of.get(pairs[holders[0].index].index)]
        label_columns[id(label)] = mirrored[0] if mirrored else column
        if x1 > label_columns[id(label)] - half_li or x2 < label_columns[id(label)] + half_li:
            raise RetargetError(f"{layout.name}: the mirrored pin {label.text} does not cover its column")

    site = layout.units(template.site.width)
    return MirrorCompaction(graph, pins, final, label_columns, 2 * raw_axis, 2 * centre,
                            2 * uncompacted_axis, math.ceil(2 * uncompacted_axis / site) * site, centre,
                            path)
