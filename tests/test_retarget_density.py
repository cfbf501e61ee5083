"""Retargeter density tests."""

import math
import re
from pathlib import Path

import pytest

from obmove import mag
from obmove.retarget import load_rules
from obmove.retarget import compact as compaction
from obmove.retarget.cell import map_and_stretch
from obmove.retarget.compact import (LEFT_SIDE, RIGHT_SIDE, Graph, GraphBuilder, Pin, PositiveCycle,
                                     assign_columns, column_arcs, left, pin_shapes, pin_spacing,
                                     place_pins, right)
from obmove.retarget.layout import Layout, Shape

ROOT = Path(__file__).resolve().parent.parent
RULES = ROOT / "rules" / "lv272_to_hv407.toml"
CASES = ROOT / "tests" / "cases" / "retarget"
UNIT_UM = 0.005
# Site of hv407 in internal units
SITE = 96

# List each poly strip above the p-tap with its gap in y after the re-stretch and the
# x spacing that poly.5 then needs, both in internal units, or None where it needs none
CORNERS = [("obm_lv__poly_above_tap_050.mag", 10, 5), ("obm_lv__poly_above_tap_055.mag", 11, None)]

# List each pin case with pin A's column in um and its rounding up in internal units
PINS = [("obm_lv__pin_on_column.mag", 0.24, 0), ("obm_lv__pin_past_column.mag", 0.72, 95)]


@pytest.fixture(scope="module")
def rules():
    return load_rules(RULES, ROOT)


def units(value_um):
    return round(value_um / UNIT_UM)


def table_copy(tmp_path, spacing=None, shrink=True):
    """Load a copy of the rule table without one [[spacing]] entry, or without shrink_continued."""
    text = RULES.read_text()

    # Cut the table at each header and drop the one spacing entry of that rule
    if spacing is not None:
        chunks = re.split(r"(?m)^(?=\[)", text)
        kept = [chunk for chunk in chunks
                if not (chunk.startswith("[[spacing]]") and f'rule = "{spacing}"' in chunk)]
        assert len(kept) == len(chunks) - 1, f"{RULES.name} has no single [[spacing]] entry {spacing}"
        text = "".join(kept)
    if not shrink:
        assert text.count("shrink_continued = true\n") == 1
        text = text.replace("shrink_continued = true\n", "")

    # Load the copy from the project root, since the table names its templates from there
    path = tmp_path / RULES.name
    path.write_text(text)
    table = load_rules(path, root=ROOT)
    assert spacing is None or spacing not in {rule.rule for rule in table.of_kind("spacing")}
    assert shrink or not any(rule.shrink_continued for rule in table.of_kind("width"))
    return table


def compact_case(name, rules):
    """Return the stretched layout of a case and its compaction."""
    layout, devices, _ = map_and_stretch(CASES / name, rules)
    return layout, compaction.compact(layout, devices, rules)


def shape_of(layout, layer, rect):
    """Return the one shape of a target layer drawn at a source rect in internal units."""
    found = [shape for shape in layout.shapes if shape.role == "shape" and shape.layer == layer
             and (shape.source.x1, shape.source.y1, shape.source.x2, shape.source.y2) == rect]
    assert len(found) == 1, f"{len(found)} {layer} shapes at {rect}"
    return found[0]


def path_step(result, reason, tail, head):
    """Return the critical path's step of a reason between two edges, or None."""
    return next((step for step in result.path
                 if step.reason == reason and step.tail == tail and step.head == head), None)


def um(count):
    return f"{count * UNIT_UM:.3f} um"


# Field poly beside a tap

def tap_and_strip(layout):
    """Return the p-tap shapes and the one field poly strip of a tap case."""
    taps = [shape for shape in layout.shapes if shape.role == "shape"
            and shape.layer in ("mvpsubdiff", "mvpsubdiffcont")]
    strips = [shape for shape in layout.shapes if shape.role == "shape" and shape.layer == "poly"]
    assert len(strips) == 1
    return taps, strips[0]


def strip_spacing(result, taps, strip):
    """Return how far the strip's left edge lies right of the p-tap's right edge."""
    return result.positions[left(strip)] - max(result.positions[right(tap)] for tap in taps)


def test_poly5_holds_the_strip_beside_a_tap(tmp_path, rules):
    name = "obm_lv__poly_beside_tap.mag"
    print(f"check: {name} keeps its poly strip 0.055 um from the p-tap by poly.5, and not without it")
    layout, result = compact_case(name, rules)
    taps, strip = tap_and_strip(layout)
    spacing = strip_spacing(result, taps, strip)

    # Find poly.5 on the critical path from the p-tap to the strip
    step = next((step for step in result.path if step.reason == "poly.5"), None)
    print(f"  with poly.5: strip {um(spacing)} right of the p-tap, raw width {um(result.raw_width)}")
    assert step is not None
    assert step.tail in {right(tap) for tap in taps} and step.head == left(strip)
    assert step.distance == units(0.055)
    assert spacing >= units(0.055)

    # Compact again without the rule
    layout, without = compact_case(name, table_copy(tmp_path, spacing="poly.5"))
    taps, strip = tap_and_strip(layout)
    spacing_without = strip_spacing(without, taps, strip)
    print(f"  without poly.5: strip {um(spacing_without)} right of the p-tap, "
          f"raw width {um(without.raw_width)}")
    assert spacing_without < units(0.055)
    assert not any(step.reason == "poly.5" for step in without.path)
    assert without.raw_width < result.raw_width


@pytest.mark.parametrize("name, gap, needed", CORNERS, ids=[case[0] for case in CORNERS])
def test_poly5_corner_at_its_limit(tmp_path, rules, name, gap, needed):
    need = f"{um(needed)} in x" if needed else "no spacing in x"
    print(f"check: {name} needs {need} by poly.5 at its gap in y")
    layout, result = compact_case(name, rules)
    taps, strip = tap_and_strip(layout)

    # Check the gap in y after the re-stretch
    measured = strip.y1 - max(tap.y2 for tap in taps)
    print(f"  strip {um(measured)} above the p-tap after the re-stretch")
    assert measured == gap
    assert needed is None or needed == math.ceil(math.sqrt(units(0.055) ** 2 - gap ** 2) - 1e-9)

    # Check the arcs between the p-tap and the strip, and the solved spacing
    arcs = [arc for arc in result.graph.arcs if arc.reason == "poly.5" and arc.head == left(strip)
            and arc.tail in {right(tap) for tap in taps}]
    spacing = strip_spacing(result, taps, strip)
    print(f"  {len(arcs)} poly.5 arcs, strip {um(spacing)} right of the p-tap")
    if needed is None:
        assert arcs == []
        assert spacing < 0
        return
    assert {arc.weight for arc in arcs} == {needed}
    assert spacing >= needed
    step = next(step for step in result.path if step.reason == "poly.5")
    assert step.head == left(strip) and step.distance == needed

    # Let the strip overlap the p-tap in x without the rule
    layout, without = compact_case(name, table_copy(tmp_path, spacing="poly.5"))
    taps, strip = tap_and_strip(layout)
    spacing_without = strip_spacing(without, taps, strip)
    print(f"  without poly.5: strip {um(spacing_without)} right of the p-tap")
    assert spacing_without < needed


# Diffusion contact beside a gate

def contact_and_gate(layout):
    """Return the NMOS source contact and the NMOS gate of an inv_1 case."""
    return (shape_of(layout, "mvndiffc", (112, 67, 146, 101)),
            shape_of(layout, "mvnmos", (157, 47, 187, 177)))


def contact_to_gate(result, contact, gate):
    return result.positions[left(gate)] - result.positions[right(contact)]


def test_licon11_holds_a_contact_beside_its_gate(tmp_path, rules):
    name = "obm_lv__contact_near_gate.mag"
    print(f"check: {name} moves its contact from 0.050 to 0.055 um from the gate by licon.11, and not without it")
    layout, result = compact_case(name, rules)
    contact = shape_of(layout, "mvndiffc", (113, 67, 147, 101))
    gate = shape_of(layout, "mvnmos", (157, 47, 187, 177))
    distance = contact_to_gate(result, contact, gate)

    # Find licon.11 on the critical path from the contact to the gate
    step = path_step(result, "licon.11", right(contact), left(gate))
    print(f"  with licon.11: contact {um(distance)} from the gate, on the critical path: {step is not None}")
    assert step is not None and step.distance == units(0.055)
    assert distance >= units(0.055)

    # Compact again without the rule
    layout, without = compact_case(name, table_copy(tmp_path, spacing="licon.11"))
    contact = shape_of(layout, "mvndiffc", (113, 67, 147, 101))
    gate = shape_of(layout, "mvnmos", (157, 47, 187, 177))
    distance_without = contact_to_gate(without, contact, gate)
    print(f"  without licon.11: contact {um(distance_without)} from the gate")
    assert distance_without < units(0.055)


def test_contact_across_a_seam_stays_enclosed(rules):
    name = "obm_lv__contact_beside_gate.mag"
    print(f"check: {name} keeps its source contact 0.04 um inside the diffusion by licon.5a")
    layout, result = compact_case(name, rules)
    contact, _ = contact_and_gate(layout)
    outer = shape_of(layout, "mvndiff", (100, 47, 130, 177))
    enclosure = result.positions[left(contact)] - result.positions[left(outer)]
    print(f"  diffusion left of the contact: {um(enclosure)}")
    assert enclosure >= units(0.04)


@pytest.mark.xfail(strict=True, reason=(
    "GraphBuilder.space gives a diffusion rect that ends short of the gate a poly.4 arc of "
    "0.075 um to the gate's poly ends, which it meets at zero gap in y, though the merged "
    "diffusion is the one-piece inverter's, where the contact sits 0.055 um from the gate"))
def test_contact_at_a_seam_takes_licon11(rules):
    name = "obm_lv__contact_flush_seam.mag"
    print(f"check: {name} keeps its source contact 0.055 um from the gate, as licon.11 asks")
    layout, result = compact_case(name, rules)
    contact, gate = contact_and_gate(layout)
    distance = contact_to_gate(result, contact, gate)
    reasons = [step.reason for step in result.path]
    print(f"  contact {um(distance)} from the gate; path steps {reasons}")
    assert distance == units(0.055)
    assert path_step(result, "licon.11", right(contact), left(gate)) is not None


# Diffusion piece widths

def test_stacked_gates_close_to_the_overhang(tmp_path, rules):
    name = "obm_lv__stacked_nmos.mag"
    print(f"check: {name} closes the shared diffusion to poly.7's 0.25 um, and keeps it without shrink_continued")
    layout, result = compact_case(name, rules)
    first = shape_of(layout, "mvnmos", (157, 47, 187, 177))
    second = shape_of(layout, "mvnmos", (251, 47, 281, 177))
    pieces = [shape_of(layout, "mvndiff", (x, 47, x + 16, 177)) for x in range(187, 251, 16)]
    source_gap = second.source.x1 - first.source.x2

    # Check the gap, its pieces and the poly.7 step that sets it
    gap = result.positions[left(second)] - result.positions[right(first)]
    widths = [result.positions[right(piece)] - result.positions[left(piece)] for piece in pieces]
    step = path_step(result, "poly.7", right(first), left(second))
    print(f"  with shrink_continued: gap {um(gap)} from {um(source_gap)}, pieces "
          f"{', '.join(um(width) for width in widths)}, cell {um(result.width)}")
    assert step is not None and step.distance == units(0.25)
    assert gap == units(0.25)
    assert sum(widths) == gap

    # Compact again without shrink_continued
    layout, without = compact_case(name, table_copy(tmp_path, shrink=False))
    first = shape_of(layout, "mvnmos", (157, 47, 187, 177))
    second = shape_of(layout, "mvnmos", (251, 47, 281, 177))
    gap_without = without.positions[left(second)] - without.positions[right(first)]
    print(f"  without shrink_continued: gap {um(gap_without)}, cell {um(without.width)}")
    assert gap_without == source_gap
    assert [step.reason for step in without.path].count("diff/tap.14") == len(pieces)


def test_narrowed_drain_keeps_its_full_height_stub(rules):
    name = "obm_lv__narrowed_drain.mag"
    print(f"check: {name} keeps the full-height drain 0.25 um beyond the gate, past which it narrows")
    layout, result = compact_case(name, rules)
    gate = shape_of(layout, "mvnmos", (157, 47, 187, 177))
    stub = shape_of(layout, "mvndiff", (187, 47, 247, 177))
    lower = shape_of(layout, "mvndiff", (247, 47, 304, 131))
    print(f"  gate {um(gate.y2 - gate.y1)} tall, stub {um(stub.y2 - stub.y1)}, lower piece {um(lower.y2 - lower.y1)}")
    assert (stub.y1, stub.y2) == (gate.y1, gate.y2)
    assert lower.y2 - lower.y1 < gate.y2 - gate.y1

    # Check the overhang reaches the stub's end and not the lower piece's
    overhangs = [(arc.head, arc.weight) for arc in result.graph.arcs
                 if arc.reason == "poly.7" and arc.tail == right(gate)]
    assert overhangs == [(right(stub), units(0.25))]

    # Check the stub's solved width, which shrink_continued leaves to poly.7
    stub_width = result.positions[right(stub)] - result.positions[left(stub)]
    print(f"  stub {um(stub_width)} wide from {um(stub.source.x2 - stub.source.x1)}, "
          f"left edge on the gate: {result.positions[left(stub)] == result.positions[right(gate)]}")
    assert result.positions[left(stub)] == result.positions[right(gate)]
    assert stub_width == units(0.25)


# Column rounding

@pytest.mark.parametrize("name, column_um, rounding", PINS, ids=[case[0] for case in PINS])
def test_pin_rounds_up_to_its_column(rules, name, column_um, rounding):
    print(f"check: {name} puts pin A on x = {column_um:.2f} um, rounded up by {um(rounding)}")
    layout, result = compact_case(name, rules)
    pin = next(pin for pin in result.pins if pin.label.text == "A")

    # Find the rounding step and the steps that lead to it
    index = next(index for index, step in enumerate(result.path)
                 if step.reason.startswith("pin A rounded up to column"))
    step = result.path[index]
    before = result.path[:index]
    print(f"  least left edge {um(pin.least)} after {len(before)} steps, rounded up {um(step.distance)} "
          f"to x = {pin.column * UNIT_UM:.2f} um, cell {um(result.width)}")
    assert step.reason == f"pin A rounded up to column x = {column_um:.2f} um"
    assert step.tail == step.head == left(pin.shape)
    assert before[-1].head == left(pin.shape)
    assert sum(step.distance for step in before) == pin.least
    assert step.distance == rounding
    assert pin.column == units(column_um)
    assert result.path[index + 1].reason == "pin A li1 across its column"


def test_one_unit_past_a_column_costs_a_site(rules):
    print("check: pin A one unit past its column widens the cell by one site")
    on = compact_case(PINS[0][0], rules)[1]
    past = compact_case(PINS[1][0], rules)[1]
    least = {result.width: next(pin.least for pin in result.pins if pin.label.text == "A")
             for result in (on, past)}
    print(f"  least left edge {um(least[on.width])} gives {um(on.width)}, "
          f"{um(least[past.width])} gives {um(past.width)}")
    assert least[past.width] == least[on.width] + 1
    assert past.width == on.width + SITE
    assert any(step.reason.startswith("pin A rounded up") and step.distance > 0 for step in past.path)


# Pins in turn

def test_one_pass_columns_cycle_on_the_flop(rules):
    name = "obm_lv__one_pass_cycle.mag"
    print(f"check: {name} cycles with columns from one solve and solves with pins placed in turn")
    layout, devices, _ = map_and_stretch(CASES / name, rules)
    graph = GraphBuilder(layout, devices, rules).build()
    spacing = pin_spacing(rules, layout)

    # Give every pin its column from one solve
    pins = pin_shapes(layout, rules)
    first = graph.solve()
    assign_columns(pins, first, rules.target, layout, spacing=spacing)
    one_pass = {pin.label.text: f"{pin.column * UNIT_UM:.2f} um" for pin in pins}
    with pytest.raises(PositiveCycle) as caught:
        graph.solve(column_arcs(pins, layout, rules.target))
    print(f"  one pass: columns {one_pass}, {str(caught.value)[:120]}...")

    # Place the pins in turn and check every arc holds
    pins = pin_shapes(layout, rules)
    solution = place_pins(graph, pins, layout, rules.target, spacing=spacing)
    in_turn = {pin.label.text: f"{pin.column * UNIT_UM:.2f} um" for pin in pins}
    print(f"  in turn: columns {in_turn}, raw width {um(solution.positions[RIGHT_SIDE])}")
    for arc in graph.arcs + column_arcs(pins, layout, rules.target):
        assert solution.positions[arc.head] - solution.positions[arc.tail] >= arc.weight, arc.reason
    assert one_pass != in_turn


def hand_pin(index, text, x1, x2):
    """Return a pin on an li1 shape from x1 to x2 in the row from y 200 to 300."""
    label = mag.Label("rlabel", "locali", False, mag.Rect(x1, 240, x1 + 10, 250), [], text)
    return Pin(Shape(index, "locali", "locali", x1, 200, x2, 300, mag.Rect(x1, 200, x2, 300)), label)


def test_placing_a_pin_moves_the_next(rules):
    print("check: holding pin A right to its column moves pin B's least left edge")

    # Draw two facing pins, A held one unit past the first column's reach
    a = hand_pin(0, "A", 0, 34)
    b = hand_pin(1, "B", 100, 134)
    layout = Layout("obm_lv__test", "sky130A", UNIT_UM, 400, 814, [a.shape, b.shape], [], {})
    graph = Graph(names=["left side", "right side", "A left", "A right", "B left", "B right"])
    graph.arc(LEFT_SIDE, left(a.shape), 32, "held")
    for pin in (a, b):
        graph.arc(left(pin.shape), right(pin.shape), 34, "li.1")
    graph.arc(right(a.shape), left(b.shape), 34, "li.3")
    graph.arc(right(b.shape), RIGHT_SIDE, 17, "keep-out")
    first = graph.solve()

    # Place in turn
    solution = place_pins(graph, [a, b], layout, rules.target, spacing=34)
    print(f"  first solve: B from {um(first[left(b.shape)])}; in turn: A on x = {a.column * UNIT_UM:.2f} um, "
          f"B from {um(b.least)} on x = {b.column * UNIT_UM:.2f} um")
    assert a.column == 144
    assert b.least == a.column + 17 + 34
    assert b.least > first[left(b.shape)]
    assert solution.positions[left(b.shape)] == b.least
    assert b.column == 240

    # Read B's least left edge from the first solve in one pass
    a_once, b_once = hand_pin(0, "A", 0, 34), hand_pin(1, "B", 100, 134)
    assign_columns([a_once, b_once], first, rules.target, layout, spacing=34)
    print(f"  one pass: B from {um(b_once.least)} on x = {b_once.column * UNIT_UM:.2f} um")
    assert b_once.least == first[left(b.shape)] == 100
