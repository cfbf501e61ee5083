"""Settle times and steps of a characterisation batch."""

from dataclasses import dataclass

# Step a transient at most this far, and by the fastest output slew over SLEW_STEPS
MAX_STEP_NS = 0.02
SLEW_STEPS = 8  # time points over an output's 20 % to 80 % slew
FINEST_STEP_NS = 0.001

# Give each edge this long to settle where nothing is known yet, doubling at most this often
FIRST_SETTLE_NS = 4.0
SETTLE_DOUBLINGS = 3
SETTLE_SLEWS = 2.6  # slews after the 50 % point, by which an RC edge is within 2 % of its rail


@dataclass
class Plan:
    """How one transient of a batch is settled and stepped."""
    settle: float  # after each measured edge
    event_settle: float  # after each edge that only sets a state
    delays: list[tuple[float, float]] | None = None  # expected rise and fall delay of each copy
    slews: list[tuple[float, float]] | None = None


def balanced_batches(values, size):
    """Split sorted values into the fewest batches of at most size, as even as they can be, larger first."""
    count = -(-len(values) // size)
    batches, first = [], 0
    for index in range(count):
        length = -(-(len(values) - first) // (count - index))
        batches.append(values[first:first + length])
        first += length
    return batches


def uniform_step(plan):
    """Return the step that resolves the fastest expected output edge, or the longest where none is known."""
    if plan.slews is None:
        return MAX_STEP_NS
    fastest = min(min(pair) for pair in plan.slews)
    return min(max(fastest / SLEW_STEPS, FINEST_STEP_NS), MAX_STEP_NS)


def settled_plan(copies, event_settle):
    """Return the plan that a run's own edges ask for."""
    settle = max(0.3, 1.1 * max(delay + SETTLE_SLEWS * slew for copy in copies
                                  for delay, slew in zip(copy["delays"], copy["slews"])))
    return Plan(settle, event_settle, [copy["delays"] for copy in copies], [copy["slews"] for copy in copies])


def predicted_plan(known, slews, load, loads, event_settle):
    """Return the plan of a batch from the edges of the same load at other slews, or of the two loads below.

    It returns a plan without edges where neither is known, and the batch then
    starts with a coarse run.
    """
    below = [value for value in loads if value < load]
    delays, slews_out = [], []
    for slew in slews:
        same = sorted(other for other, value in known if value == load and other != slew)
        if same:
            # Extrapolate in slew from the two nearest slews of this load
            near = sorted(same, key=lambda other: abs(other - slew))[:2]
            pairs = [known[(other, load)] for other in near]
        elif len(below) >= 2 and all((slew, value) in known for value in below[-2:]):
            # Extrapolate in load from the two loads below
            near = below[-2:]
            pairs = [known[(slew, value)] for value in near]
        else:
            return Plan(FIRST_SETTLE_NS, event_settle)
        if len(pairs) == 1:
            delays.append(pairs[0]["delays"])
            slews_out.append(pairs[0]["slews"])
            continue
        axis = [slew, load]
        position = 0 if same else 1
        first, second = (near[0], near[1])
        share = (axis[position] - first) / (second - first)
        delays.append(tuple(a + share * (b - a) for a, b in zip(pairs[0]["delays"], pairs[1]["delays"])))
        slews_out.append(tuple(max(0.5 * min(a, b), a + share * (b - a))
                               for a, b in zip(pairs[0]["slews"], pairs[1]["slews"])))
    settle = max(0.3, 1.25 * max(delay + SETTLE_SLEWS * slew for pair_d, pair_s in zip(delays, slews_out)
                                   for delay, slew in zip(pair_d, pair_s)))
    return Plan(settle, event_settle, delays, slews_out)
