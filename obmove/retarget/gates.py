"""Gate contacts of the retargeter."""

import copy
from dataclasses import dataclass

from obmove.retarget.compact import left, right, touching
from obmove.retarget.layout import overlap


@dataclass
class GateContact:
    """A poly contact beside a gate, with the li1 pad that holds it."""
    contact: object
    gate: object
    wire: object

    def describe(self, unit_um):
        return (f"poly contact {self.contact.describe(unit_um)} beside the gate "
                f"{self.gate.describe(unit_um)}")

    def nodes(self):
        return {left(shape) for shape in (self.contact, self.wire)} | {
            right(shape) for shape in (self.contact, self.wire)}


def poly_net(layout, rules, contact, gates):
    """Return the shapes of the poly that a contact sits on, gates included."""
    layers = rules.groups[rules.gate_contacts.poly] | {gate.layer for gate in gates}
    members = [shape for shape in layout.shapes if shape.role == "shape" and shape.layer in layers]
    reached = {contact.index}
    frontier = [contact]
    while frontier:
        shape = frontier.pop()
        for other in members:
            if other.index not in reached and touching(shape, other):
                reached.add(other.index)
                frontier.append(other)
    return [shape for shape in members if shape.index in reached]


def lone_wire(layout, rules, contact):
    """Return the one li1 pad that holds a contact and nothing else, or None."""
    wire_layers = rules.groups[rules.gate_contacts.wire]
    holders = [shape for shape in layout.shapes if shape.role == "shape" and shape.layer in wire_layers
               and shape.source.x1 <= contact.source.x1 and contact.source.x2 <= shape.source.x2
               and overlap(shape.y1, shape.y2, contact.y1, contact.y2) > 0]
    if len(holders) != 1:
        return None
    wire = holders[0]

    # Refuse a pad that touches anything but its contact in a plane that it is drawn in
    planes = [layers for layers in rules.planes.values() if wire.layer in layers]
    for shape in layout.shapes:
        if shape is wire or shape is contact or shape.role != "shape":
            continue
        if any(shape.layer in layers for layers in planes) and touching(wire, shape):
            return None
    return wire


def candidates(layout, devices, rules):
    """Return every poly contact that sits beside its gate's poly on a lone li1 pad."""
    entry = rules.gate_contacts
    if entry is None:
        return []
    gates = [device.shape for device in devices]
    found = []
    for contact in layout.of_layers(rules.groups[entry.contact]):
        if contact.index in layout.gate_contacts:
            continue

        # Skip a contact that already sits over one of its gates
        net_gates = [shape for shape in poly_net(layout, rules, contact, gates) if shape in gates]
        if not net_gates or any(overlap(gate.source.x1, gate.source.x2, contact.source.x1,
                                        contact.source.x2) > 0 for gate in net_gates):
            continue
        wire = lone_wire(layout, rules, contact)
        if wire is None:
            continue

        # Take the gate nearest in y, then in x
        def distance(gate):
            return (max(0, -overlap(gate.y1, gate.y2, contact.y1, contact.y2)),
                    abs(gate.source.x1 + gate.source.x2 - contact.source.x1 - contact.source.x2))
        found.append(GateContact(contact, min(net_gates, key=distance), wire))
    return found


def moved(layout, devices, candidate):
    """Return copies of the layout and devices with the contact and its pad centred on the gate."""
    layout, devices, candidate = copy.deepcopy((layout, devices, candidate))
    contact, gate, wire = candidate.contact, candidate.gate, candidate.wire
    shift = (gate.source.x1 + gate.source.x2 - contact.source.x1 - contact.source.x2) // 2
    old = (wire.source.x1, wire.source.x2)

    # Move the contact, its pad and the labels on the pad
    for shape in (contact, wire):
        shape.source.x1 += shift
        shape.source.x2 += shift
        shape.x1, shape.x2 = shape.source.x1, shape.source.x2
    for label in layout.labels:
        if label.layer == wire.source_layer and old[0] <= label.rect.x1 and label.rect.x2 <= old[1] and (
                wire.y1 <= label.rect.y1 and label.rect.y2 <= wire.y2):
            label.rect.x1 += shift
            label.rect.x2 += shift
    layout.gate_contacts[contact.index] = gate.index
    return layout, devices
