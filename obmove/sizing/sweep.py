"""Search of the least D-to-Q delay over the offset."""

# Search the offset on a 1 ps grid, with this many points a die and edge in each round
GRID_PS = 1
ROUND_POINTS = 3

# Space the first round wider than the grid, and move a centre at most this far from the lowest point,
# since a parabola far outside its points misleads
FIRST_SPACING_PS = 4
MAX_JUMP_PS = 4

# Mark a test whose start state was wrong, because the test before it failed to capture
UNKNOWN = "unknown"


class SizingError(Exception):
    """A sizing run that cannot go on or whose result cannot be trusted."""


def measured_points(points):
    """Return the points of one die and edge that gave a delay, as offset to delay."""
    return {offset: delay for offset, delay in points.items() if isinstance(delay, (int, float))}


def bracket(points):
    """Return the lowest measured point and its two neighbours, or None while a neighbour is missing.

    points maps an offset in ps on the grid to a delay in ps, None for a
    capture that failed, or UNKNOWN.
    """
    measured = measured_points(points)
    if not measured:
        return None
    lowest = min(measured, key=measured.get)
    if lowest - GRID_PS in measured and lowest + GRID_PS in measured:
        return lowest - GRID_PS, lowest, lowest + GRID_PS
    return None


def parabola_minimum(points):
    """Return the offset and the delay of the vertex through three points 1 grid step apart.

    points holds (offset, delay) pairs with the lowest in the middle.
    """
    (left, low_left), (middle, low), (right, low_right) = sorted(points)
    if middle - left != GRID_PS or right - middle != GRID_PS:
        raise SizingError(f"points at {left}, {middle} and {right} ps are not {GRID_PS} ps apart")
    if low > low_left or low > low_right:
        raise SizingError(f"the middle point at {middle} ps is not the lowest of the three")

    # Take the middle point itself where the three lie on one line
    curvature = (low_left - 2 * low + low_right) / 2
    slope = (low_right - low_left) / 2
    if curvature <= 0:
        return float(middle), float(low)
    shift = -slope / (2 * curvature)
    return middle + shift * GRID_PS, low - slope * slope / (4 * curvature)


def least_delay(points):
    """Return the offset and the least delay of one die and edge from its bracketed points."""
    found = bracket(points)
    if found is None:
        raise SizingError("the lowest point has no measured neighbour on each side")
    return parabola_minimum([(offset, points[offset]) for offset in found])


def vertex(first, second, third):
    """Return the offset of the vertex of the parabola through three (offset, delay) points, or None.

    The points may be spaced unequally. A parabola that opens downwards or a
    straight line gives None.
    """
    (x0, y0), (x1, y1), (x2, y2) = sorted((first, second, third))
    slope_left = (y1 - y0) / (x1 - x0)
    slope_right = (y2 - y1) / (x2 - x1)
    curvature = (slope_right - slope_left) / (x2 - x0)
    if curvature <= 0:
        return None
    return (x0 + x1) / 2 - slope_left / (2 * curvature)


def next_offsets(points, start):
    """Return the ROUND_POINTS offsets to test next for one die and edge.

    The first round tests FIRST_SPACING_PS either side of the start, which
    places each die's minimum better than 1 ps steps can on a flat curve. A
    later round tests the 1 ps neighbours of the lowest point. Where neither
    is known, it centres its steps where a parabola through the lowest point
    and its nearest measured neighbours puts the minimum, as far as the
    neighbours stay in. Where one is known, it steps away from it. A
    bracketed die tests around its lowest point again, which measures how well
    a point repeats.
    """
    half = ROUND_POINTS // 2
    found = bracket(points)
    if found is not None:
        return [found[1] + step * GRID_PS for step in range(-half, half + 1)]
    measured = measured_points(points)
    if not measured:
        if points and not any(delay == UNKNOWN for delay in points.values()):
            raise SizingError(f"no capture at any offset tested ({', '.join(map(str, sorted(points)))} ps)")
        return [start + step * FIRST_SPACING_PS for step in range(-half, half + 1)]

    # Refuse a lowest point beside a failed capture, since its minimum lies in the failure's slope
    lowest = min(measured, key=measured.get)
    for neighbour in (lowest - GRID_PS, lowest + GRID_PS):
        if neighbour in points and points[neighbour] is None:
            raise SizingError(f"the lowest point at {lowest} ps lies beside a failed capture")

    # Take the nearest measured points on each side of the lowest
    below = [offset for offset in measured if offset < lowest]
    above = [offset for offset in measured if offset > lowest]
    missing = [offset for offset in (lowest - GRID_PS, lowest + GRID_PS) if offset not in measured]

    # Step away from a lowest point whose one neighbour is known, towards the other
    if len(missing) == 1:
        side = -1 if missing[0] < lowest else 1
        return sorted(lowest + side * step * GRID_PS for step in range(1, ROUND_POINTS + 1))

    # Centre 1 ps steps on the parabola's guess: near an inner lowest point, so that both its
    # neighbours stay in, and up to MAX_JUMP_PS past a lowest point at an end
    guess = None
    if below and above:
        left, right = max(below), min(above)
        guess = vertex((left, measured[left]), (lowest, measured[lowest]), (right, measured[right]))
        low_end, high_end = lowest - (half - 1), lowest + (half - 1)
    else:
        side = 1 if below else -1
        inner = sorted(below)[-2:] if below else sorted(above)[:2]
        if len(inner) == 2:
            guess = vertex((lowest, measured[lowest]), *((offset, measured[offset]) for offset in inner))
        if guess is None:
            guess = lowest + side * FIRST_SPACING_PS
        low_end, high_end = sorted((lowest, lowest + side * MAX_JUMP_PS))
    centre = lowest if guess is None else min(max(round(guess / GRID_PS) * GRID_PS, low_end), high_end)
    return [centre + step * GRID_PS for step in range(-half, half + 1)]


def search(measure, starts, rounds):
    """Find the least delay of every die and edge by rounds of ROUND_POINTS offsets each.

    measure takes {key: [offsets]} and returns {key: [delay, None or UNKNOWN]}
    in the same order. starts gives the first centre of every key. It
    returns {key: (offset, delay)} and the points that were measured twice,
    as (key, offset, first, second).
    """
    points = {key: {} for key in starts}
    repeats = []
    for _ in range(rounds):
        if all(bracket(points[key]) is not None for key in starts):
            break
        wanted = {key: next_offsets(points[key], starts[key]) for key in starts}
        results = measure(wanted)
        for key, offsets in wanted.items():
            delays = results[key]
            if len(delays) != len(offsets):
                raise SizingError(f"{key}: {len(delays)} results for {len(offsets)} offsets")
            # Keep the first result of a point, so that a bracket once found stays
            for offset, delay in zip(offsets, delays):
                earlier = points[key].get(offset)
                if isinstance(earlier, (int, float)):
                    if isinstance(delay, (int, float)):
                        repeats.append((key, offset, earlier, delay))
                    continue
                if delay == UNKNOWN and offset in points[key]:
                    continue
                points[key][offset] = delay
    open_keys = [key for key in starts if bracket(points[key]) is None]
    if open_keys:
        raise SizingError(f"no bracketed minimum after {rounds} rounds for {', '.join(map(str, open_keys))}")
    return {key: least_delay(points[key]) for key in starts}, points, repeats
