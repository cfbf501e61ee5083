"""Compaction in x of the retargeter."""

import math
from dataclasses import dataclass, field

import scipy.optimize
import scipy.sparse

from obmove.retarget.layout import RetargetError, overlap

LEFT_SIDE = 0
RIGHT_SIDE = 1


class PositiveCycle(RetargetError):
    """Constraints that no placement can meet."""


@dataclass
class Arc:
    tail: int
    head: int
    weight: int
    reason: str
    pin: object = None  # the pin whose column this arc holds


@dataclass
class Solution:
    """Least x of every node, and the arc that set each one."""
    positions: list[int]
    before: list[Arc | None]


@dataclass
class Graph:
    """Difference constraints x[head] - x[tail] >= weight over shape edges."""
    names: list[str] = field(default_factory=lambda: ["left side", "right side"])
    arcs: list[Arc] = field(default_factory=list)

    def arc(self, tail, head, weight, reason):
        self.arcs.append(Arc(tail, head, weight, reason))

    def equal(self, tail, head, weight, reason):
        self.arc(tail, head, weight, reason)
        self.arc(head, tail, -weight, reason)

    def solve(self, extra=()):
        """Return the least x of every node, from the left side at 0."""
        return self.longest(extra).positions

    def longest(self, extra=()):
        """Return the least x of every node and the arc that set it, by Bellman-Ford."""
        arcs = self.arcs + list(extra)
        count = len(self.names)
        position = [-math.inf] * count
        position[LEFT_SIDE] = 0
        before = [None] * count

        # Relax every arc until nothing moves, at most once per node
        changed = None
        for _ in range(count):
            changed = None
            for arc in arcs:
                start = position[arc.tail]
                if start != -math.inf and start + arc.weight > position[arc.head]:
                    position[arc.head] = start + arc.weight
                    before[arc.head] = arc
                    changed = arc.head
            if changed is None:
                return Solution(position, before)
        raise PositiveCycle(self._cycle_message(changed, before))

    def tighten(self, extra, width, shapes):
        """Return positions that meet every arc with the right side at width and the least total shape width.

        Longest paths give every edge its least x, which stretches a wire's far
        end as far as nothing stops it. A linear programme with the same arcs
        and the right side fixed keeps the width and shortens the shapes. The
        arcs form a difference system, so the optimum lies on whole units.
        """
        arcs = self.arcs + list(extra)
        count = len(self.names)
        rows, columns, values = [], [], []
        bounds_rhs = []
        for row, arc in enumerate(arcs):
            rows += [row, row]
            columns += [arc.head, arc.tail]
            values += [-1.0, 1.0]
            bounds_rhs.append(-arc.weight)
        matrix = scipy.sparse.csr_matrix((values, (rows, columns)), shape=(len(arcs), count))

        # Weigh each shape's width, and pull every edge a little to the left
        cost = [1.0 / (4 * count)] * count
        for shape in shapes:
            cost[2 + 2 * shape.index] -= 1.0
            cost[3 + 2 * shape.index] += 1.0
        bounds = [(0, width)] * count
        bounds[LEFT_SIDE] = (0, 0)
        bounds[RIGHT_SIDE] = (width, width)
        result = scipy.optimize.linprog(cost, A_ub=matrix, b_ub=bounds_rhs, bounds=bounds, method="highs")
        if result.status != 0:
            raise RetargetError(f"the wire-length step found no placement at width {width}: {result.message}")
        positions = [round(value) for value in result.x]
        for arc in arcs:
            if positions[arc.head] - positions[arc.tail] < arc.weight:
                raise RetargetError(f"the wire-length step broke {self.names[arc.tail]} -> "
                                    f"{self.names[arc.head]} ({arc.reason})")
        return positions

    def _cycle_message(self, node, before):
        # Walk back far enough to land on the cycle, then go round it once
        for _ in range(len(self.names)):
            node = before[node].tail
        cycle = []
        current = node
        while True:
            arc = before[current]
            cycle.append(arc)
            current = arc.tail
            if current == node:
                break
        steps = [f"{self.names[arc.tail]} -> {self.names[arc.head]} ({arc.reason})"
                 for arc in reversed(cycle)]
        return "positive cycle, the constraints cannot all hold: " + "; ".join(steps)


@dataclass
class Pin:
    shape: object
    label: object
    column: int | None = None
    least: int | None = None  # least left edge in the solve that chose the column
    solution: Solution | None = None  # that solve
    skipped: list = field(default_factory=list)  # columns of facing pins that it passed


@dataclass
class Compaction:
    graph: Graph
    pins: list[Pin]
    positions: list[int]
    raw_width: int
    width: int
    uncompacted_raw_width: int
    uncompacted_width: int
    uncompacted_columns: dict[str, int]
    path: list = field(default_factory=list)


def left(shape):
    return 2 + 2 * shape.index


def right(shape):
    return 3 + 2 * shape.index


def touching(a, b):
    """Tell whether two source rects touch or overlap, corners included."""
    return (overlap(a.source.x1, a.source.x2, b.source.x1, b.source.x2) >= 0
            and overlap(a.y1, a.y2, b.y1, b.y2) >= 0)


def in_groups(rules, name):
    return rules.groups[name]


class GraphBuilder:
    """Build the constraint graph of one cell from the rule table."""

    def __init__(self, layout, devices, rules, right_keepouts=None, at_right=()):
        self.layout = layout
        self.right_keepouts = right_keepouts
        self.at_right = set(at_right)
        self.rules = rules
        self.units = layout.units
        self.shapes = [shape for shape in layout.shapes if shape.role == "shape"]
        self.gates = {device.shape.index: device for device in devices}
        self.exact_layers = set()
        for rule in rules.of_kind("exact"):
            self.exact_layers |= rules.groups[rule.groups[0]]
        self.graph = Graph()
        for shape in layout.shapes:
            name = f"{shape.layer} [{shape.describe(layout.unit_um)}]"
            self.graph.names += [f"{name} left edge", f"{name} right edge"]

    def members(self, group):
        layers = self.rules.groups[group]
        return [shape for shape in self.shapes if shape.layer in layers]

    def build(self):
        self.add_keepouts()
        self.add_widths()
        self.add_connections()
        self.add_spacings()
        self.add_enclosures()
        self.add_overhangs()
        self.add_gate_contacts()
        return self.graph

    def add_keepouts(self):
        """Keep each shape its group's distance from both cell sides."""
        keepouts = {}
        for rule in self.rules.of_kind("keepout"):
            for layer in self.rules.groups[rule.groups[0]]:
                keepouts[layer] = max(keepouts.get(layer, 0), self.units(rule.value))
        for shape in self.shapes:
            distance = keepouts.get(shape.layer, 0)
            self.graph.arc(LEFT_SIDE, left(shape), distance, f"keep-out {distance * self.layout.unit_um:g} um")

            # End a shape that crosses a mirror axis on it, and keep others their distance
            if shape.index in self.at_right:
                self.graph.equal(right(shape), RIGHT_SIDE, 0, "ends on the axis")
                continue
            if self.right_keepouts is not None:
                distance = max(distance, self.right_keepouts.get(shape.layer, 0))
            self.graph.arc(right(shape), RIGHT_SIDE, distance, f"keep-out {distance * self.layout.unit_um:g} um")

    def add_widths(self):
        """Give each shape its exact or least width."""
        exact = {}
        for rule in self.rules.of_kind("exact"):
            for layer in self.rules.groups[rule.groups[0]]:
                exact[layer] = (self.units(rule.value), rule.rule)
        least = {}
        for rule in self.rules.of_kind("width"):
            for layer in self.rules.groups[rule.groups[0]]:
                least[layer] = rule

        for shape in self.shapes:
            # Set gates to the device length and contacts to their size
            if shape.index in self.gates:
                length = self.gates[shape.index].target_length
                self.graph.equal(left(shape), right(shape), length, "gate length")
                continue
            if shape.layer in exact:
                size, name = exact[shape.layer]
                self.graph.equal(left(shape), right(shape), size, name)
                continue

            # Take the least width of a shape that nothing continues in x
            source_width = shape.source.x2 - shape.source.x1
            rule = least.get(shape.layer)
            if rule is None:
                self.graph.arc(left(shape), right(shape), min(source_width, 1), "positive width")
                continue
            value = self.units(rule.value)
            if rule.area is not None:
                area_units = rule.area / self.layout.unit_um ** 2
                value = max(value, math.ceil(area_units / (shape.y2 - shape.y1) - 1e-9))
            # Let a piece that a neighbour continues over its whole height take only what its
            # arcs need, since the neighbour carries the width; otherwise keep up to its source width
            shrink = rule.shrink_continued and self.layout.name not in self.rules.source_pieces
            if shrink and self.continued_in_x(shape, rule, whole=True):
                self.graph.arc(left(shape), right(shape), 1, f"{rule.rule}, continued in x")
                continue
            if self.continued_in_x(shape, rule):
                value = min(value, source_width)
            self.graph.arc(left(shape), right(shape), value, rule.rule)

    def continued_in_x(self, shape, rule, whole=False):
        """Tell whether a shape of the rule's group meets this one at a side, over its whole height if asked."""
        layers = self.rules.groups[rule.groups[0]]
        for other in self.shapes:
            if other is shape or other.layer not in layers:
                continue
            if not (other.source.x2 == shape.source.x1 or other.source.x1 == shape.source.x2):
                continue
            if whole and other.y1 <= shape.y1 and shape.y2 <= other.y2:
                return True
            if not whole and overlap(shape.y1, shape.y2, other.y1, other.y2) > 0:
                return True
        return False

    def add_connections(self):
        """Keep the edge order of shapes that touch in one plane, and their overlap."""
        done = set()
        for plane, layers in self.rules.planes.items():
            members = [shape for shape in self.shapes if shape.layer in layers]
            for first_index, a in enumerate(members):
                for b in members[first_index + 1:]:
                    pair = (min(a.index, b.index), max(a.index, b.index))
                    if pair in done or not touching(a, b):
                        continue
                    x_overlap = overlap(a.source.x1, a.source.x2, b.source.x1, b.source.x2)
                    y_overlap = overlap(a.y1, a.y2, b.y1, b.y2)
                    if x_overlap == 0 and y_overlap == 0:
                        continue  # corners only
                    done.add(pair)
                    self.keep_order(a, b, x_overlap, plane)

    def keep_order(self, a, b, x_overlap, plane):
        reason = f"{plane} connection"

        # Keep only coincident edges of a contact, since a contact keeps its size while the
        # shape around it may grow past it; the enclosure rules place it inside its host
        contact = a.layer in self.exact_layers or b.layer in self.exact_layers
        for a_node, a_x in ((left(a), a.source.x1), (right(a), a.source.x2)):
            for b_node, b_x in ((left(b), b.source.x1), (right(b), b.source.x2)):
                if a_x == b_x:
                    self.graph.equal(a_node, b_node, 0, reason)
                elif contact:
                    continue
                elif a_x < b_x:
                    self.graph.arc(a_node, b_node, 0, reason)
                else:
                    self.graph.arc(b_node, a_node, 0, reason)

        # Keep shapes that overlap in x overlapping, by their source overlap up to a contact
        if x_overlap > 0:
            kept = min(x_overlap, self.units(0.17))
            self.graph.arc(left(a), right(b), kept, reason)
            self.graph.arc(left(b), right(a), kept, reason)

    def components(self, layers):
        """Label the connected pieces of the union of some layers."""
        members = [shape for shape in self.shapes if shape.layer in layers]
        parent = {shape.index: shape.index for shape in members}

        def find(index):
            while parent[index] != index:
                parent[index] = parent[parent[index]]
                index = parent[index]
            return index

        for first_index, a in enumerate(members):
            for b in members[first_index + 1:]:
                if touching(a, b):
                    parent[find(a.index)] = find(b.index)
        return {index: find(index) for index in parent}

    def add_spacings(self):
        """Keep shapes of two groups apart where they face each other in y."""
        for rule in self.rules.of_kind("spacing"):
            first, second = (self.rules.groups[name] for name in rule.groups)
            distance = self.units(rule.value)
            same = rule.groups[0] == rule.groups[1]
            component = self.components(first) if same else {}
            a_members = [shape for shape in self.shapes if shape.layer in first]
            b_members = [shape for shape in self.shapes if shape.layer in second]
            for a_position, a in enumerate(a_members):
                for b in (a_members[a_position + 1:] if same else b_members):
                    if a is b or touching(a, b):
                        continue
                    if same and component[a.index] == component[b.index]:
                        continue
                    self.space(a, b, distance, rule.rule)

    def space(self, a, b, distance, name):
        # Use the corner distance where the shapes are apart in y
        gap = -overlap(a.y1, a.y2, b.y1, b.y2)
        if gap >= distance:
            return
        needed = distance if gap <= 0 else math.ceil(math.sqrt(distance ** 2 - gap ** 2) - 1e-9)
        if a.source.x2 <= b.source.x1:
            self.graph.arc(right(a), left(b), needed, name)
        elif b.source.x2 <= a.source.x1:
            self.graph.arc(right(b), left(a), needed, name)
        else:
            unit_um = self.layout.unit_um
            raise RetargetError(
                f"{self.layout.name}: {a.describe(unit_um)} and {b.describe(unit_um)} overlap in x "
                f"and are {gap * unit_um:.3f} um apart in y after the re-stretch, less than "
                f"{distance * unit_um:.3f} um ({name}), which compaction in x cannot mend")

    def add_enclosures(self):
        """Keep each contact inside the shape that holds it."""
        for rule in self.rules.of_kind("enclosure"):
            outer_layers, inner_layers = (self.rules.groups[name] for name in rule.groups)
            value = self.units(rule.value)
            up_to = self.units(rule.source_up_to) if rule.source_up_to is not None else value
            for inner in self.shapes:
                if inner.layer not in inner_layers:
                    continue
                for outer in self.shapes:
                    if outer is inner or outer.layer not in outer_layers:
                        continue
                    if overlap(outer.y1, outer.y2, inner.y1, inner.y2) <= 0:
                        continue

                    # Take a side from a piece that holds that edge of the contact, whole or up to
                    # a seam with the next piece, so a contact across a seam stays enclosed
                    holds_left = outer.source.x1 <= inner.source.x1 and (
                        inner.source.x2 <= outer.source.x2
                        or self.seam(outer, outer.source.x2, inner, outer_layers))
                    holds_right = inner.source.x2 <= outer.source.x2 and (
                        outer.source.x1 <= inner.source.x1
                        or self.seam(outer, outer.source.x1, inner, outer_layers))

                    # Keep the source enclosure up to the rule, never less than the source
                    if holds_left:
                        left_needed = min(inner.source.x1 - outer.source.x1, max(value, up_to))
                        self.graph.arc(left(outer), left(inner), left_needed, rule.rule)
                    if holds_right:
                        right_needed = min(outer.source.x2 - inner.source.x2, max(value, up_to))
                        self.graph.arc(right(inner), right(outer), right_needed, rule.rule)

    def seam(self, piece, x, inner, layers):
        """Tell whether another piece of the layers meets this one at x, inside the contact's span."""
        if not inner.source.x1 < x < inner.source.x2:
            return False
        return any(other is not piece and other.layer in layers
                   and x in (other.source.x1, other.source.x2)
                   and overlap(other.y1, other.y2, inner.y1, inner.y2) > 0
                   for other in self.shapes)

    def add_overhangs(self):
        """Keep source and drain diffusion beyond each gate."""
        for rule in self.rules.of_kind("overhang"):
            outer_layers, gate_layers = (self.rules.groups[name] for name in rule.groups)
            diffusion = [shape for shape in self.shapes if shape.layer in outer_layers]
            gates = [shape for shape in self.shapes if shape.layer in gate_layers]
            for gate in gates:
                for side in ("left", "right"):
                    end_node, end_x = self.diffusion_end(gate, side, diffusion, gates)
                    if end_node is None:
                        raise RetargetError(
                            f"{self.layout.name}: the gate {gate.describe(self.layout.unit_um)} "
                            f"has no diffusion on its {side} that covers its whole height, as poly.7 needs")
                    if side == "right":
                        self.graph.arc(right(gate), end_node, self.units(rule.value), rule.rule)
                    else:
                        self.graph.arc(end_node, left(gate), self.units(rule.value), rule.rule)

    def diffusion_end(self, gate, side, diffusion, gates):
        """Walk the diffusion beside a gate to its far end or to the next gate.

        The walk steps only onto pieces that cover the gate's whole height, and
        so stops where the diffusion beside the gate would get narrower than
        the gate, as Magic's poly.7 rule sees it.
        """
        sign = 1 if side == "right" else -1
        current = gate.source.x2 if side == "right" else gate.source.x1
        end = None
        while True:
            # Stop at a gate that starts where the diffusion has reached
            for other in gates:
                if other is not gate and overlap(other.y1, other.y2, gate.y1, gate.y2) > 0:
                    near = other.source.x1 if side == "right" else other.source.x2
                    if near == current and end is not None:
                        return (left(other) if side == "right" else right(other)), near

            # Step to the diffusion that reaches furthest from here
            reach = None
            for shape in diffusion:
                if not (shape.y1 <= gate.y1 and gate.y2 <= shape.y2):
                    continue
                low, high = shape.source.x1, shape.source.x2
                if side == "right" and low <= current < high:
                    if reach is None or high > reach[1]:
                        reach = (right(shape), high)
                if side == "left" and low < current <= high:
                    if reach is None or low < reach[1]:
                        reach = (left(shape), low)
            if reach is None or sign * (reach[1] - current) <= 0:
                return end if end is not None else (None, None)
            end = reach
            current = reach[1]


    def add_gate_contacts(self):
        """Hold each poly contact that was moved onto a gate's poly inside that gate's length."""
        entry = self.rules.gate_contacts
        for contact_index, gate_index in self.layout.gate_contacts.items():
            contact, gate = self.layout.shapes[contact_index], self.layout.shapes[gate_index]
            enclosure = self.units(entry.enclosure)
            self.graph.arc(left(gate), left(contact), enclosure, f"{entry.rule} on the gate")
            self.graph.arc(right(contact), right(gate), enclosure, f"{entry.rule} on the gate")


def pin_shapes(layout, rules):
    """Return each signal pin with the li1 shape that carries its label."""
    pins = []
    for label in layout.labels:
        if label.port is None or label.layer != "locali":
            continue
        holders = [shape for shape in layout.shapes
                   if shape.role == "shape" and shape.layer == "locali"
                   and shape.source.x1 <= label.rect.x1 and label.rect.x2 <= shape.source.x2
                   and shape.y1 <= label.rect.y1 and label.rect.y2 <= shape.y2]
        if not holders:
            raise RetargetError(f"{layout.name}: pin {label.text} lies on no li1 shape")
        pins.append(Pin(min(holders, key=lambda shape: shape.source.x2 - shape.source.x1), label))
    return pins


def facing(a, b, spacing=0):
    """Tell whether two pins overlap in y or come closer in y than the spacing."""
    return overlap(a.shape.y1, a.shape.y2, b.shape.y1, b.shape.y2) > -spacing


def choose_column(pin, positions, taken, template, layout, floor=None, spacing=0):
    """Give a pin the first free column at or right of its least position.

    Pins that face each other, or come closer in y than the li1 spacing, never
    share a column, since the spacing arc between them could not hold.
    """
    offset = layout.units(template.pins.column_offset)
    pitch = layout.units(template.pins.column_pitch)
    half = layout.units(template.rails.li_width) // 2
    least = positions[left(pin.shape)] + half
    if floor is not None:
        least = max(least, floor[pin.label.text])
    column = offset + max(0, math.ceil((least - offset) / pitch)) * pitch
    pin.skipped = []
    while True:
        blocking = [other for other in taken if other.column == column and facing(pin, other, spacing)]
        if not blocking:
            break
        pin.skipped.append((column, blocking[0].label.text))
        column += pitch
    pin.column = column
    pin.least = positions[left(pin.shape)]


def assign_columns(pins, positions, template, layout, floor=None, spacing=0):
    """Give every pin a column from one set of positions, left to right."""
    taken = []
    for pin in sorted(pins, key=lambda pin: (positions[left(pin.shape)], pin.shape.y1)):
        choose_column(pin, positions, taken, template, layout, floor, spacing)
        taken.append(pin)


def place_pins(graph, pins, layout, template, base=(), floor=None, spacing=0):
    """Give the pins their columns one at a time, solving again after each, and return the last solve.

    Holding one pin to its column moves the shapes right of it, so the next
    pin's least position is read from a solve that holds every pin placed so far.
    """
    placed = []
    waiting = list(pins)
    while True:
        solution = graph.longest(list(base) + column_arcs(placed, layout, template))
        if not waiting:
            return solution

        # Place the leftmost waiting pin
        pin = min(waiting, key=lambda pin: (solution.positions[left(pin.shape)], pin.shape.y1))
        choose_column(pin, solution.positions, placed, template, layout, floor, spacing)
        pin.solution = solution
        placed.append(pin)
        waiting.remove(pin)


def column_arcs(pins, layout, template):
    """Hold each pin's li1 over its column, as a bound on both of its edges."""
    half = layout.units(template.rails.li_width) // 2
    arcs = []
    for pin in pins:
        reason = f"pin {pin.label.text} on column x = {pin.column * layout.unit_um:.2f} um"
        arcs.append(Arc(LEFT_SIDE, right(pin.shape), pin.column + half, reason, pin))
        arcs.append(Arc(left(pin.shape), LEFT_SIDE, -(pin.column - half), reason, pin))
    return arcs


@dataclass
class Step:
    """One arc of a critical path, or a rounding that the graph does not hold."""
    tail: int
    head: int
    distance: int
    reason: str


def critical_path(graph, solution, node, half, unit_um):
    """Return the arcs that set a node's least x, from the left side.

    Where the path reaches a pin's column, it goes on from the pin's least
    position in the solve that chose the column, and the rounding up to the
    column and the li1 across it are steps of their own.
    """
    arcs = []
    while node != LEFT_SIDE:
        arc = solution.before[node]
        if arc is None:
            raise RetargetError(f"no arc sets the least x of {graph.names[node]}")
        arcs.append(arc)
        node = arc.tail

    # Expand each column arc into the path that chose the column
    steps = []
    for arc in reversed(arcs):
        pin = arc.pin
        if pin is None:
            steps.append(Step(arc.tail, arc.head, arc.weight, arc.reason))
            continue
        steps += critical_path(graph, pin.solution, left(pin.shape), half, unit_um)
        passed = "".join(f", past column x = {column * unit_um:.2f} um of facing pin {name}"
                         for column, name in pin.skipped)
        steps.append(Step(left(pin.shape), left(pin.shape), pin.column - half - pin.least,
                          f"pin {pin.label.text} rounded up to column x = "
                          f"{pin.column * unit_um:.2f} um{passed}"))
        steps.append(Step(left(pin.shape), right(pin.shape), 2 * half,
                          f"pin {pin.label.text} li1 across its column"))
    return steps


def round_up(width, site):
    return max(1, math.ceil(width / site)) * site


def compact(layout, devices, rules, graph=None):
    """Solve the least x of every edge, place pins, and find both widths."""
    template = rules.target
    graph = graph or GraphBuilder(layout, devices, rules).build()
    site = layout.units(template.site.width)
    half = layout.units(template.rails.li_width) // 2
    pins = pin_shapes(layout, rules)
    spacing = pin_spacing(rules, layout)

    # Hold a cell whose site count is its function, such as a fill cell, at that count
    sites = rules.fixed_sites.get(layout.name)
    if sites is not None:
        graph.arc(LEFT_SIDE, RIGHT_SIDE, sites * site, f"{sites} fixed sites")

    # Place the pins in turn and take the least width
    solution = place_pins(graph, pins, layout, template, spacing=spacing)
    raw_width = solution.positions[RIGHT_SIDE]
    if raw_width == -math.inf:
        raise RetargetError(f"{layout.name}: no shape sets the cell's width; name its site count "
                            "in [fixed_sites] of the rule table")
    if sites is not None and raw_width > sites * site:
        raise RetargetError(f"{layout.name}: needs {raw_width * layout.unit_um:.3f} um, more than "
                            f"its {sites} fixed sites of {template.site.width:.2f} um")
    width = round_up(raw_width, site)
    shapes = [shape for shape in layout.shapes if shape.role == "shape"]
    positions = graph.tighten(column_arcs(pins, layout, template), width, shapes)

    # Explain the width
    path = critical_path(graph, solution, RIGHT_SIDE, half, layout.unit_um)
    path.append(Step(RIGHT_SIDE, RIGHT_SIDE, width - raw_width,
                     f"rounded up to {width // site} whole sites of {template.site.width:.2f} um"))

    # Bound every edge below by its source position for the uncompacted width
    source_arcs = []
    for shape in shapes:
        source_arcs.append(Arc(LEFT_SIDE, left(shape), shape.source.x1, "source position"))
        source_arcs.append(Arc(LEFT_SIDE, right(shape), shape.source.x2, "source position"))
    source_arcs.append(Arc(LEFT_SIDE, RIGHT_SIDE, layout.width, "source width"))

    # Keep each pin's column unless its source position lies further right
    compacted_columns = {pin.label.text: pin.column for pin in pins}
    uncompacted_pins = [Pin(pin.shape, pin.label) for pin in pins]
    uncompacted = place_pins(graph, uncompacted_pins, layout, template, base=source_arcs,
                             floor=compacted_columns, spacing=spacing).positions
    return Compaction(graph, pins, positions, raw_width, width,
                      uncompacted[RIGHT_SIDE], round_up(uncompacted[RIGHT_SIDE], site),
                      {pin.label.text: pin.column for pin in uncompacted_pins}, path)


def pin_spacing(rules, layout):
    """Return the largest spacing between two li1 pins."""
    pin_layers = {"locali"}
    return max([layout.units(rule.value) for rule in rules.of_kind("spacing")
                if all(pin_layers <= rules.groups[name] for name in rule.groups)], default=0)
