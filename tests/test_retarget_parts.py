"""Retargeter part tests."""

import math
from pathlib import Path

import pytest

from obmove import mag
from obmove.retarget.compact import (LEFT_SIDE, RIGHT_SIDE, Arc, Graph, GraphBuilder, Pin,
                                     PositiveCycle, assign_columns, column_arcs, compact, left,
                                     round_up, right)
from obmove.retarget.layout import Layout, RetargetError, Shape
from obmove.retarget.rules import RulesError, load_rules
from obmove.retarget.stretch import YMap, anchor_lines
from obmove.template import load_template

ROOT = Path(__file__).resolve().parent.parent
RULES = ROOT / "rules" / "lv272_to_hv407.toml"
CASES = Path(__file__).resolve().parent / "cases" / "retarget_rules"
UNIT_UM = 0.005
# The hv407 site of 0.48 um in internal units
SITE = 96

# List each bad rule table with the words its message must contain
FAILING = [
    ("unknown_top_key.toml", ["unknown key", "'target_voltage'"]),
    ("group_source_layer.toml", ["[groups] gate", "nmos", "no target layer"]),
    ("undefined_group.toml", ["[[spacing]] 1", "'polysilicon'", "does not define"]),
    ("device_layer_mismatch.toml", ["[[device]] 2", "does not map pmoshvt to mvnmos"]),
    ("off_grid.toml", ["[[spacing]] 1", "0.212", "grid"]),
    ("negative_spacing.toml", ["[[spacing]] 14", "positive", "-0.17"]),
    ("up_to_below_value.toml", ["[[enclosure]] 1", "source_up_to 0.03", "below its value"]),
    ("keepout_unknown_name.toml", ["[[keepout]] 3", "'ntap'", "hv407.toml", "lacks"]),
    ("broken_syntax.toml", ["cannot read rule table"]),
    ("fixed_sites_zero.toml", ["[fixed_sites] obm_lv__fill_1", "whole number", "at least 1", "got 0"]),
    ("fixed_sites_negative.toml", ["[fixed_sites] obm_lv__fill_1", "at least 1", "got -1"]),
    ("fixed_sites_fraction.toml", ["[fixed_sites] obm_lv__fill_2", "whole number", "got 1.5"]),
    ("fixed_sites_boolean.toml", ["[fixed_sites] obm_lv__fill_1", "whole number", "got True"]),
    ("fixed_sites_string.toml", ["[fixed_sites] obm_lv__fill_2", "whole number", "got '2'"]),
    ("fixed_sites_not_table.toml", ["[fixed_sites] must map cell names to site counts"]),
    ("fixed_sites_symmetric.toml", ["[fixed_sites] obm_lv__pufbit_1", "also in [symmetric]"]),
    ("shrink_continued_string.toml", ["[[width]] 1", "shrink_continued", "true or false", "'yes'"]),
    ("gate_contacts_unknown_group.toml", ["[gate_contacts] wire", "'li_pad'", "does not define"]),
    ("gate_contacts_missing_key.toml", ["[gate_contacts]", "missing key 'enclosure'"]),
    ("gate_contacts_negative.toml", ["[gate_contacts] enclosure", "positive", "-0.05"]),
    ("gate_contacts_not_table.toml", ["[gate_contacts] must be a table"]),
    ("source_pieces_string.toml", ["source_pieces must be a list of cell names", "'obm_lv__pufbit_1'"]),
]


@pytest.fixture(scope="module")
def rules():
    return load_rules(RULES, ROOT)


@pytest.fixture(scope="module")
def hv407():
    return load_template(ROOT / "templates" / "hv407.toml")


def layout_of(shapes):
    """Wrap shapes in a layout of 5 nm units."""
    return Layout("obm_lv__test", "sky130A", UNIT_UM, 400, 814, shapes, [], {})


def shape(index, x1, y1, x2, y2, layer="locali"):
    return Shape(index, layer, layer, x1, y1, x2, y2, mag.Rect(x1, y1, x2, y2))


def test_real_table_loads(rules):
    print(f"reading {RULES.name}")

    # Check the layer map and the devices
    assert len(rules.layers) == 17
    assert rules.source.name == "lv272" and rules.target.name == "hv407"
    assert [device.source_layer for device in rules.devices] == ["nmos", "pmoshvt"]
    for device in rules.devices:
        assert device.length == 0.50
        assert device.min_width == 0.42
    print(f"{len(rules.layers)} layers mapped, devices {[device.target_model for device in rules.devices]}")

    # Check a keep-out of the table and one taken from the template
    keepouts = {rule.groups[0]: rule for rule in rules.of_kind("keepout")}
    assert keepouts["ntap"].value == 0.33
    assert keepouts["ntap"].rule == "diff/tap.19"
    assert keepouts["diffusion"].value == 0.15
    assert keepouts["diffusion"].rule == "hv407 keepout.diffusion"
    print(f"keep-outs: ntap {keepouts['ntap'].value} um, diffusion {keepouts['diffusion'].value} um")

    # Check the pieces that shrink and the gate contacts
    widths = {rule.groups[0]: rule for rule in rules.of_kind("width")}
    assert widths["diffusion"].shrink_continued
    assert not any(rule.shrink_continued for group, rule in widths.items() if group != "diffusion")
    assert rules.gate_contacts.enclosure == 0.05 and rules.gate_contacts.rule == "licon.8"
    assert rules.source_pieces == {"obm_lv__pufbit_1"}
    print(f"pieces that shrink: diffusion, but in {sorted(rules.source_pieces)}; "
          f"gate contacts by {rules.gate_contacts.rule}")

    # Check the fill cells' site counts
    assert rules.fixed_sites == {"obm_lv__fill_1": 1, "obm_lv__fill_2": 2}
    print(f"fixed sites: {rules.fixed_sites}")


@pytest.mark.parametrize("name, words", FAILING, ids=[case[0] for case in FAILING])
def test_bad_table_stops(name, words):
    path = CASES / name

    # Check the case file says what is wrong
    first = path.read_text().splitlines()[0]
    assert first.startswith("# ")

    # Load and check the message
    with pytest.raises(RulesError) as caught:
        load_rules(path, ROOT)
    message = str(caught.value)
    print(f"{name}: {message}")
    assert name in message
    for word in words:
        assert word in message


def test_limit_table_loads():
    path = CASES / "up_to_equal_value.toml"
    table = load_rules(path, ROOT)
    first = table.of_kind("enclosure")[0]
    assert first.source_up_to == first.value == 0.04
    print(f"{path.name}: loads, {path.read_text().splitlines()[0]}")


def test_one_fixed_site_loads():
    path = CASES / "fixed_sites_one.toml"
    print(f"check: {path.name} loads with one fixed site, the least count")
    table = load_rules(path, ROOT)
    assert table.fixed_sites == {"obm_lv__fill_1": 1, "obm_lv__fill_2": 1}
    assert all(type(count) is int for count in table.fixed_sites.values())
    print(f"  {path.read_text().splitlines()[0]}")


def test_table_without_fixed_sites_loads():
    path = CASES / "up_to_equal_value.toml"
    print(f"check: {path.name}, which has no [fixed_sites], loads with none")
    assert "[fixed_sites]" not in path.read_text()
    assert load_rules(path, ROOT).fixed_sites == {}


def test_missing_table():
    with pytest.raises(RulesError, match="absent.toml.*cannot read"):
        load_rules(CASES / "absent.toml", ROOT)
    print("missing rule table reported")


def test_anchor_lines_increase(rules):
    for template in (rules.source, rules.target):
        lines = anchor_lines(template)
        heights = [y for _, y in lines]
        assert all(low < high for low, high in zip(heights, heights[1:])), template.name
        print(f"{template.name}: {len(lines)} anchor lines increase from 0 to {heights[-1]} um")


def test_real_map_never_shrinks(rules):
    pairs = zip(anchor_lines(rules.source), anchor_lines(rules.target))
    anchors = [(round(source / UNIT_UM), round(target / UNIT_UM), name)
               for (name, source), (_, target) in pairs]
    YMap(anchors).check(UNIT_UM)
    print("lv272 to hv407 anchor map passes its check")


def test_ymap_maps_anchors_and_interpolates():
    ymap = YMap([(0, 0, "bottom"), (100, 200, "middle"), (300, 500, "top")])

    # Map anchors exactly
    for source, target, _ in ymap.anchors:
        assert ymap(source) == target
    print("anchors mapped exactly")

    # Interpolate between anchors
    assert ymap(50) == 100
    assert ymap(200) == 350
    assert ymap(101) == 202  # 200 + round(1 * 300 / 200)
    print("y between anchors interpolated")

    # Translate outside the anchors
    assert ymap(-20) == -20
    assert ymap(320) == 520
    print("y outside the anchors translated")


def test_ymap_jump_takes_lower_target():
    # Put two targets on source y 100, given upper first
    ymap = YMap([(0, 0, "bottom"), (100, 180, "device top"), (100, 150, "band top"),
                 (200, 300, "top")])
    assert ymap(100) == 150
    print("jump at y 100 takes the lower target 150")

    # Interpolate from the upper target above the jump and the lower below it
    assert ymap(150) == 240
    assert ymap(50) == 75
    ymap.check(UNIT_UM)
    print("stretches on both sides of the jump pass the check")


def test_ymap_check_limit():
    # Keep the length of a stretch
    YMap([(0, 0, "bottom"), (100, 100, "line"), (200, 300, "top")]).check(UNIT_UM)
    print("stretch that keeps its length passes")

    # Stop a stretch one unit shorter
    ymap = YMap([(0, 0, "bottom"), (100, 150, "line"), (200, 249, "top")])
    with pytest.raises(RetargetError) as caught:
        ymap.check(UNIT_UM)
    message = str(caught.value)
    print(f"one unit short: {message}")
    assert "shrink" in message and "line" in message and "top" in message

    # Stop a stretch that ends below the jump before it
    ymap = YMap([(0, 0, "bottom"), (100, 100, "band top"), (100, 180, "device top"),
                 (200, 250, "top")])
    with pytest.raises(RetargetError, match="device top"):
        ymap.check(UNIT_UM)
    print("stretch above a jump checked from its upper target")


def graph_of(*names):
    return Graph(names=["left side", "right side", *names])


def test_chain_gives_longest_path():
    graph = graph_of("a", "b")
    graph.arc(LEFT_SIDE, 2, 10, "first")
    graph.arc(2, 3, 20, "second")
    graph.arc(3, RIGHT_SIDE, 5, "third")
    graph.arc(LEFT_SIDE, RIGHT_SIDE, 30, "short cut")
    assert graph.solve() == [0, 35, 10, 30]
    print("chain of 10, 20 and 5 gives the right side at 35")


@pytest.mark.parametrize("weights", [(7, 12), (12, 7)])
def test_parallel_arcs_give_larger(weights):
    graph = graph_of("a")
    for weight in weights:
        graph.arc(LEFT_SIDE, 2, weight, f"arc {weight}")
    graph.arc(2, RIGHT_SIDE, 0, "end")
    assert graph.solve()[2] == 12
    print(f"parallel arcs {weights} give 12")


def test_equality_holds():
    graph = graph_of("a", "b")
    graph.arc(LEFT_SIDE, 2, 4, "start")
    graph.equal(2, 3, 34, "exact width")
    graph.arc(LEFT_SIDE, 3, 20, "pull")
    positions = graph.solve()
    assert positions[3] - positions[2] == 34
    print(f"equal pair holds at {positions[2]} and {positions[3]}")

    # Let a later bound on the head move the tail
    graph.arc(LEFT_SIDE, 3, 60, "push")
    positions = graph.solve()
    assert (positions[2], positions[3]) == (26, 60)
    print(f"head pushed to 60 takes the tail to {positions[2]}")


def test_positive_cycle_named():
    graph = graph_of("lead-in", "a", "b", "c")
    graph.arc(LEFT_SIDE, 2, 0, "lead")
    graph.arc(2, 3, 5, "lead to a")
    graph.arc(3, 4, 10, "rule one")
    graph.arc(4, 5, 10, "rule two")
    graph.arc(5, 3, -19, "rule three")
    with pytest.raises(PositiveCycle) as caught:
        graph.solve()
    message = str(caught.value)
    print(f"cycle: {message}")

    # Name every node and reason of the cycle, and nothing before it
    for word in ("a -> b (rule one)", "b -> c (rule two)", "c -> a (rule three)"):
        assert word in message
    assert "lead" not in message
    assert isinstance(caught.value, RetargetError)


def test_positive_cycle_through_left_side():
    graph = graph_of("a")
    graph.arc(LEFT_SIDE, 2, 5, "keep-out")
    graph.arc(2, LEFT_SIDE, -4, "column")
    with pytest.raises(PositiveCycle) as caught:
        graph.solve()
    message = str(caught.value)
    print(f"cycle: {message}")
    assert "left side -> a (keep-out)" in message and "a -> left side (column)" in message


def test_zero_cycle_solves():
    graph = graph_of("a", "b", "c")
    graph.arc(LEFT_SIDE, 2, 3, "start")
    graph.arc(2, 3, 4, "one")
    graph.arc(3, 4, 6, "two")
    graph.arc(4, 2, -10, "back")
    graph.arc(4, RIGHT_SIDE, 0, "end")
    assert graph.solve() == [0, 13, 3, 7, 13]
    print("zero-weight cycle solves")


def spacing_builder(shapes):
    """Return a graph builder with only a layout and an empty graph."""
    builder = GraphBuilder.__new__(GraphBuilder)
    builder.layout = layout_of(shapes)
    builder.graph = Graph()
    return builder


def space_arcs(a, b, distance):
    builder = spacing_builder([a, b])
    builder.space(a, b, distance, "li.3")
    return builder.graph.arcs


def test_space_overlap_in_y_takes_full_distance():
    a = shape(0, 0, 100, 40, 200)
    b = shape(1, 80, 150, 120, 300)
    assert space_arcs(a, b, 34) == [Arc(right(a), left(b), 34, "li.3")]

    # Count shapes that meet in y as facing
    b = shape(1, 80, 200, 120, 300)
    assert space_arcs(a, b, 34) == [Arc(right(a), left(b), 34, "li.3")]
    print("shapes overlapping or meeting in y spaced by the full 34 units")


@pytest.mark.parametrize("gap", [34, 35, 100])
def test_space_far_in_y_gives_no_arc(gap):
    a = shape(0, 0, 100, 40, 200)
    b = shape(1, 80, 200 + gap, 120, 300 + gap)
    assert space_arcs(a, b, 34) == []
    print(f"gap {gap} in y: no arc")


@pytest.mark.parametrize("distance, gap, needed", [(34, 33, 9), (34, 20, 28), (50, 30, 40),
                                                   (34, 1, 34)])
def test_space_corner_distance(distance, gap, needed):
    assert needed == math.ceil(math.sqrt(distance ** 2 - gap ** 2) - 1e-9)
    a = shape(0, 0, 100, 40, 200)
    b = shape(1, 80, 200 + gap, 120, 300 + gap)
    assert space_arcs(a, b, distance) == [Arc(right(a), left(b), needed, "li.3")]
    print(f"distance {distance}, gap {gap} in y: arc of {needed}")


def test_space_left_to_right_in_both_orders():
    a = shape(0, 0, 100, 40, 200)
    b = shape(1, 80, 210, 120, 300)
    expected = [Arc(right(a), left(b), 33, "li.3")]
    assert space_arcs(a, b, 34) == expected
    assert space_arcs(b, a, 34) == expected
    print("arc runs from the left shape to the right one in both orders")


def test_space_overlap_in_x_stops():
    a = shape(0, 0, 100, 40, 200)
    b = shape(1, 30, 210, 120, 300)
    builder = spacing_builder([a, b])
    with pytest.raises(RetargetError) as caught:
        builder.space(a, b, 34, "li.3")
    message = str(caught.value)
    print(f"overlap in x: {message}")
    assert a.describe(UNIT_UM) in message and b.describe(UNIT_UM) in message
    assert "li.3" in message and "obm_lv__test" in message

    # Let shapes that overlap in x pass where they are far enough apart in y
    b = shape(1, 30, 234, 120, 300)
    assert space_arcs(a, b, 34) == []
    print("overlap in x far enough apart in y passes")


def pin(index, text, x1, y1, x2, y2):
    rect = mag.Rect(x1, y1 + 10, x1 + 10, y1 + 20)
    label = mag.Label("rlabel", "locali", False, rect, [], text)
    return Pin(shape(index, x1, y1, x2, y2), label)


def positions_of(pins, lefts):
    positions = [0] * (2 + 2 * len(pins))
    for each, x in zip(pins, lefts):
        positions[left(each.shape)] = x
        positions[right(each.shape)] = x + 34
    return positions


@pytest.mark.parametrize("order", ["A first", "B first"])
def test_facing_pins_take_two_columns(hv407, order):
    a = pin(0, "A", 0, 100, 34, 300)
    b = pin(1, "B", 0, 200, 34, 400)
    positions = positions_of([a, b], [0, 0])
    pins = [a, b] if order == "A first" else [b, a]
    assign_columns(pins, positions, hv407, layout_of([a.shape, b.shape]))
    print(f"{order}: A on {a.column}, B on {b.column}")
    assert {a.column, b.column} == {48, 144}


def test_stacked_pins_share_a_column(hv407):
    a = pin(0, "A", 0, 100, 34, 200)
    b = pin(1, "B", 10, 300, 44, 400)
    positions = positions_of([a, b], [0, 10])
    assign_columns([a, b], positions, hv407, layout_of([a.shape, b.shape]))
    print(f"A on {a.column}, B on {b.column}")
    assert a.column == b.column == 48


def test_floor_pushes_pin_right(hv407):
    a = pin(0, "A", 0, 100, 34, 300)
    positions = positions_of([a], [0])
    layout = layout_of([a.shape])
    assign_columns([a], positions, hv407, layout)
    assert a.column == 48

    # Take the first column at or right of the floor
    for floor, column in ((48, 48), (49, 144), (144, 144), (145, 240)):
        assign_columns([a], positions, hv407, layout, floor={"A": floor})
        print(f"floor {floor}: column {a.column}")
        assert a.column == column


def test_close_pins_get_a_usable_column(hv407):
    # Place B down and right of A, 0.1 um below it, with the corner spacing between them
    a = pin(0, "A", 0, 220, 34, 400)
    b = pin(1, "B", 70, 100, 104, 200)
    layout = layout_of([a.shape, b.shape])
    graph = graph_of("A left", "A right", "B left", "B right")
    graph.arc(LEFT_SIDE, left(a.shape), 40, "keep-out")
    for each in (a, b):
        graph.arc(left(each.shape), right(each.shape), 34, "li width")
    graph.arc(right(a.shape), left(b.shape), 28, "li.3")

    # Assign columns and solve with them, as compact does
    positions = graph.solve()
    assign_columns([a, b], positions, hv407, layout, spacing=34)
    print(f"A on {a.column}, B on {b.column}")
    assert a.column != b.column
    graph.solve(column_arcs([a, b], layout, hv407))


def test_round_up_to_sites():
    site = 96
    for width, expected in ((0, 96), (1, 96), (96, 96), (97, 192), (480, 480)):
        assert round_up(width, site) == expected
    print("widths rounded up to whole sites, at least one")


def test_tighten_shortens_a_free_wire():
    print("check: the wire-length step keeps every arc and the width, and shortens a wire nothing stretches")
    from obmove.retarget.compact import Graph, LEFT_SIDE, RIGHT_SIDE
    from obmove.retarget.layout import Shape
    from obmove import mag

    # Hold a wire's right end at a via 60 to 70 units in, and leave its left end free
    graph = Graph()
    graph.names += ["wire left", "wire right"]
    wire = Shape(0, "metal1", "metal1", 0, 0, 10, 10, mag.Rect(0, 0, 10, 10))
    graph.arc(LEFT_SIDE, 2, 0, "keep-out")
    graph.arc(2, 3, 10, "width")
    graph.arc(LEFT_SIDE, 3, 70, "reaches the via")
    graph.arc(3, RIGHT_SIDE, 0, "keep-out")
    least = graph.solve()
    tight = graph.tighten([], 80, [wire])
    print(f"  least wire {least[2]} to {least[3]}, tightened {tight[2]} to {tight[3]}, width {tight[RIGHT_SIDE]}")
    assert (least[2], least[3]) == (0, 70)
    assert (tight[2], tight[3], tight[RIGHT_SIDE]) == (60, 70, 80)
    for arc in graph.arcs:
        assert tight[arc.head] - tight[arc.tail] >= arc.weight


def test_tighten_refuses_a_width_too_small():
    print("check: the wire-length step stops where the width cannot hold the arcs")
    from obmove.retarget.compact import Graph, LEFT_SIDE, RIGHT_SIDE
    graph = Graph()
    graph.names += ["wire left", "wire right"]
    graph.arc(LEFT_SIDE, 2, 0, "keep-out")
    graph.arc(2, 3, 100, "width")
    graph.arc(3, RIGHT_SIDE, 0, "keep-out")
    with pytest.raises(RetargetError, match="no placement"):
        graph.tighten([], 50, [])


# Fixed sites

def test_fixed_sites_hold_an_empty_cell(rules, monkeypatch):
    print("check: a cell with no shapes and 3 fixed sites comes out 3 sites wide")
    monkeypatch.setitem(rules.fixed_sites, "obm_lv__test", 3)
    result = compact(layout_of([]), [], rules)
    print(f"  raw {result.raw_width}, rounded {result.width} internal units")
    assert result.raw_width == result.width == 3 * SITE
    assert result.width <= result.uncompacted_width


def test_empty_cell_without_fixed_sites_stops(rules):
    print("check: a cell with no shapes and no [fixed_sites] entry stops")
    assert "obm_lv__test" not in rules.fixed_sites
    with pytest.raises(RetargetError) as caught:
        compact(layout_of([]), [], rules)
    message = str(caught.value)
    print(f"  message: {message}")
    assert "obm_lv__test" in message
    assert "no shape sets the cell's width" in message
    assert "[fixed_sites]" in message


def test_fixed_sites_widen_a_narrow_cell(rules, monkeypatch):
    print("check: a met1 pad that needs one site comes out 2 sites wide with 2 fixed sites")

    # Draw a pad whose m1.6 area and m1 keep-outs need 0.48 um, one site
    pad = shape(0, 100, 200, 140, 249, layer="metal1")
    result = compact(layout_of([pad]), [], rules)
    assert result.raw_width == SITE

    # Fix the cell at two sites
    monkeypatch.setitem(rules.fixed_sites, "obm_lv__test", 2)
    result = compact(layout_of([pad]), [], rules)
    positions = result.positions
    print(f"  raw {result.raw_width}, pad from {positions[left(pad)]} to {positions[right(pad)]}")
    assert result.raw_width == result.width == 2 * SITE
    assert positions[RIGHT_SIDE] == 2 * SITE
    for arc in result.graph.arcs:
        assert positions[arc.head] - positions[arc.tail] >= arc.weight, arc.reason


# The m1.6 area of 0.083 um2 gives a met1 pad 0.245 um tall a width of 0.34 um, and one
# 0.240 um tall 0.35 um; with 0.07 um keep-outs on both sides that is 0.48 and 0.49 um
def test_cell_of_exactly_its_fixed_site_passes(rules, monkeypatch):
    print("check: a met1 pad that needs exactly 0.48 um fits its 1 fixed site")
    pad = shape(0, 100, 200, 140, 249, layer="metal1")
    monkeypatch.setitem(rules.fixed_sites, "obm_lv__test", 1)
    result = compact(layout_of([pad]), [], rules)
    print(f"  raw {result.raw_width}, rounded {result.width} internal units")
    assert result.raw_width == result.width == SITE


def test_cell_one_step_past_its_fixed_site_stops(rules, monkeypatch):
    print("check: a met1 pad that needs 0.49 um stops against its 1 fixed site, naming both")
    pad = shape(0, 100, 200, 140, 248, layer="metal1")
    monkeypatch.setitem(rules.fixed_sites, "obm_lv__test", 1)
    with pytest.raises(RetargetError) as caught:
        compact(layout_of([pad]), [], rules)
    message = str(caught.value)
    print(f"  message: {message}")
    assert "obm_lv__test" in message
    assert "needs 0.490 um" in message
    assert "1 fixed sites of 0.48 um" in message
