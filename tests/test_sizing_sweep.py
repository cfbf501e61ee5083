"""Least D-to-Q search tests."""

import pytest

from obmove.sizing.sweep import (FIRST_SPACING_PS, MAX_JUMP_PS, UNKNOWN, SizingError, bracket, next_offsets, parabola_minimum,
                                 search)


def test_parabola_minimum_by_hand():
    # Work out the points (9, 12), (10, 10) and (11, 11) ps by hand.
    # The curvature is (12 - 2 x 10 + 11) / 2 = 1.5 and the slope (11 - 12) / 2 = -0.5 per step.
    # The vertex lies 0.5 / (2 x 1.5) = 1/6 step above 10, at 10.1667 ps,
    # and its delay is 10 - 0.25 / (4 x 1.5) = 9.958333 ps.
    print("check: the vertex through (9, 12), (10, 10) and (11, 11) is at 10.1667 ps, 9.958333 ps")
    offset, delay = parabola_minimum([(11, 11.0), (9, 12.0), (10, 10.0)])
    assert offset == pytest.approx(10 + 1 / 6, rel=1e-12)
    assert delay == pytest.approx(10 - 1 / 24, rel=1e-12)

    # Take the middle itself where the three points are level
    print("check: three level points give the middle point")
    assert parabola_minimum([(9, 10.0), (10, 10.0), (11, 10.0)]) == (10.0, 10.0)


def test_parabola_minimum_refuses_a_middle_that_is_not_lowest():
    print("check: a middle equal to a side passes, a middle just above a side fails, on either side")
    assert parabola_minimum([(9, 10.0), (10, 10.0), (11, 11.0)])[0] == pytest.approx(9.5)
    with pytest.raises(SizingError, match="not the lowest"):
        parabola_minimum([(9, 10.0), (10, 10.001), (11, 11.0)])
    with pytest.raises(SizingError, match="not the lowest"):
        parabola_minimum([(9, 11.0), (10, 10.001), (11, 10.0)])


def test_parabola_minimum_refuses_wrong_spacing():
    print("check: points 2 ps apart on either side fail")
    with pytest.raises(SizingError, match="not 1 ps apart"):
        parabola_minimum([(8, 12.0), (10, 10.0), (11, 11.0)])
    with pytest.raises(SizingError, match="not 1 ps apart"):
        parabola_minimum([(9, 12.0), (10, 10.0), (12, 11.0)])


def test_bracket_waits_for_both_neighbours():
    print("check: bracket is None while a neighbour is missing, failed or unknown")
    assert bracket({}) is None
    assert bracket({10: 5.0, 11: 6.0}) is None
    assert bracket({9: 6.0, 10: 5.0}) is None
    assert bracket({9: None, 10: 5.0, 11: 6.0}) is None
    assert bracket({9: 6.0, 10: 5.0, 11: UNKNOWN}) is None
    assert bracket({9: 6.0, 10: 5.0, 11: 6.5}) == (9, 10, 11)


@pytest.mark.parametrize("reverse", [False, True])
@pytest.mark.parametrize("low, high", [(4.9, 5.0), (5.0, 4.9)])
def test_bracket_picks_the_least_point(low, high, reverse):
    print(f"check: two dips of {low} ps at 10 and {high} ps at 14, inserted {'backwards' if reverse else 'forwards'}")
    points = {9: 6.0, 10: low, 11: 6.0, 12: 7.0, 13: 6.0, 14: high, 15: 6.0}
    if reverse:
        points = dict(reversed(list(points.items())))
    assert bracket(points) == ((9, 10, 11) if low < high else (13, 14, 15))


def test_next_offsets_moves_to_the_open_side():
    print("check: a lowest point whose one neighbour is known steps away from it, down or up")
    assert next_offsets({10: 5.0, 11: 6.0, 12: 7.0}, 0) == [7, 8, 9]
    assert next_offsets({10: 7.0, 11: 6.0, 12: 5.0}, 0) == [13, 14, 15]

    # Test a bracketed die again, and start a die with nothing measured around its start
    print(f"check: a bracket repeats, and an empty die starts {FIRST_SPACING_PS} ps either side of its start")
    assert next_offsets({9: 6.0, 10: 5.0, 11: 6.5}, 0) == [9, 10, 11]
    assert next_offsets({}, 20) == [20 - FIRST_SPACING_PS, 20, 20 + FIRST_SPACING_PS]
    assert next_offsets({19: UNKNOWN, 20: UNKNOWN}, 20) == [20 - FIRST_SPACING_PS, 20, 20 + FIRST_SPACING_PS]


def test_next_offsets_keeps_an_inner_lowest_point_in():
    # Take y = (x + 1)^2 at -4, 0 and 4 ps, whose vertex at -1 ps lies beside the lowest point at 0
    print("check: an inner lowest point keeps both its neighbours in the next round")
    assert next_offsets({-4: 9.0, 0: 1.0, 4: 25.0}, 0) == [-1, 0, 1]
    assert next_offsets({-4: 25.0, 0: 1.0, 4: 9.0}, 0) == [-1, 0, 1]


def test_next_offsets_jump_is_capped():
    # Take y = (x + 2)^2 and y = (x + 10)^2 / 10 at 0, 4 and 8 ps, whose vertices lie 2 and 10 ps below
    print(f"check: a guess 2 ps past the end moves 2 ps, a guess 10 ps past moves {MAX_JUMP_PS} ps")
    assert next_offsets({0: 4.0, 4: 36.0, 8: 100.0}, 0) == [-3, -2, -1]
    assert next_offsets({0: 10.0, 4: 19.6, 8: 32.4}, 0) == [-MAX_JUMP_PS - 1, -MAX_JUMP_PS, -MAX_JUMP_PS + 1]

    # Mirror the case to the high side
    print("check: the same cap on the high side")
    assert next_offsets({-8: 32.4, -4: 19.6, 0: 10.0}, 0) == [MAX_JUMP_PS - 1, MAX_JUMP_PS, MAX_JUMP_PS + 1]


def test_next_offsets_stops_beside_a_failed_capture():
    print("check: a lowest point beside a failed capture fails, on either side")
    with pytest.raises(SizingError, match="beside a failed capture"):
        next_offsets({9: None, 10: 5.0, 11: 6.0}, 0)
    with pytest.raises(SizingError, match="beside a failed capture"):
        next_offsets({9: 6.0, 10: 5.0, 11: None}, 0)

    # Stop a die where no offset captured
    print("check: a die without any capture fails")
    with pytest.raises(SizingError, match="no capture"):
        next_offsets({9: None, 10: None, 11: None}, 10)


def parabola_measure(vertices, calls):
    """Return a measure of parabolas 0.5 ps per ps squared around each key's vertex."""
    def measure(wanted):
        calls.append(wanted)
        return {key: [100.0 + 0.5 * (offset - vertices[key]) ** 2 for offset in offsets]
                for key, offsets in wanted.items()}
    return measure


def test_search_converges_on_parabolas():
    vertices = {(0, "rise"): 3.3, (0, "fall"): -17.6, (1, "rise"): 25.25}
    print(f"check: search finds the vertices {sorted(vertices.values())} ps of three parabolas")
    calls = []
    least, points, repeats = search(parabola_measure(vertices, calls), {key: 0 for key in vertices}, 8)
    for key, vertex in vertices.items():
        assert least[key][0] == pytest.approx(vertex, abs=1e-9)
        assert least[key][1] == pytest.approx(100.0, abs=1e-9)
        assert bracket(points[key]) is not None
    assert len(calls) <= 8
    assert all(first == second for _, _, first, second in repeats)


def test_search_stops_after_its_rounds():
    print("check: a curve that keeps falling fails after exactly 3 rounds")
    calls = []

    def measure(wanted):
        calls.append(wanted)
        return {key: [-float(offset) for offset in offsets] for key, offsets in wanted.items()}

    with pytest.raises(SizingError, match="no bracketed minimum after 3 rounds for key"):
        search(measure, {"key": 0}, 3)
    assert len(calls) == 3


def test_search_refuses_a_short_result():
    print("check: a measure that returns two delays for three offsets fails")
    with pytest.raises(SizingError, match="2 results for 3 offsets"):
        search(lambda wanted: {key: [1.0, 2.0] for key in wanted}, {"key": 0}, 3)
