"""Drawing helpers for lv272 cells."""

# The cell scripts beside this file draw their layouts with these helpers.
# Lengths are in um, with x from the cell's left side and y from its lower
# side. The figures of the row are those of templates/lv272.toml.

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from obmove.mag import Label, MagCell, Port, Rect, write_mag  # noqa: E402

SITE = 0.46
HEIGHT = 2.72
N_BOTTOM = 0.235
P_BOTTOM = 1.485

# Spacings between column centres, from the PDK's rules
CONTACT_TO_GATE = 0.215      # licon.11 with a 0.15 um gate and a 0.17 um contact
STACK_PITCH = 0.36           # poly.2 between two 0.15 um gates
BREAK_PITCH = 0.56           # difftap.3 with the diffusion around two contacts
EDGE_TO_CONTACT = 0.28       # diffusion keep-out, then the diffusion around a contact
PAD_PITCH = 0.48             # poly.2 between two 0.27 um poly pads
PAD_TO_VERTICAL = 0.34       # li.3 between two 0.17 um li strips
PAD_TO_POLY = 0.42           # poly.2 between a pad and a gate that passes it

# Poly pads, which all lie in the NPC band of the row
PAD_BOTTOM = 1.00
PAD_TOP = 1.33
PAD_CONTACT = (1.08, 1.25)   # licon.9 keeps it 0.235 um from p diffusion
PAD_HALF_WIDTH = 0.135

# Horizontal met1 tracks inside a cell, by the y of their centre
TRACK_LOW_N = 0.865
TRACK_PAD = 1.235
TRACK_LOW_P = 1.605
TRACK_HIGH_P = 1.975
TRACK_HALF = 0.115
PIN_TOP = 2.06

# Shape sizes
CONTACT_HALF = 0.085
GATE_HALF = 0.075
GATE_EXTENSION = 0.13
DIFFUSION_END = 0.145
LI_END = 0.08


def units(value):
    """Convert um to Magic internal units of 5 nm."""
    return round(value * 200)


def snap(value):
    """Round a length to the 5 nm grid."""
    return round(value * 200) / 200


class Drawing:
    """Rectangles per Magic layer, in um."""

    def __init__(self):
        self.layers = {}

    def add(self, layer, x1, y1, x2, y2):
        """Add one rectangle."""
        self.layers.setdefault(layer, []).append((snap(x1), snap(y1), snap(x2), snap(y2)))


def row_items(row):
    """Return the items of a row between breaks, as lists of segments."""
    segments = [[]]
    for item in row:
        if item[0] == "break":
            segments.append([])
        else:
            segments[-1].append(item)
    return segments


def chain_arcs(row):
    """Return the spacing arcs along one row, from the left to the right side."""
    arcs = []
    previous = None
    for segment_index, segment in enumerate(row_items(row)):
        for position, item in enumerate(segment):
            name = item[1]
            if previous is None:
                arcs.append(("left", name, EDGE_TO_CONTACT))
            elif position == 0 and segment_index > 0:
                arcs.append((previous[1], name, BREAK_PITCH))
            elif previous[0] == "g" and item[0] == "g":
                arcs.append((previous[1], name, STACK_PITCH))
            else:
                arcs.append((previous[1], name, CONTACT_TO_GATE))
            previous = item
    arcs.append((previous[1], "right", EDGE_TO_CONTACT))
    return arcs


def solve(arcs):
    """Return the least x of every variable, by longest path from the left side."""
    position = {name: float("-inf") for arc in arcs for name in arc[:2]}
    position["left"] = 0.0

    # Relax until nothing moves; a positive cycle never settles
    for _ in range(len(position) + 1):
        changed = False
        for start, end, distance in arcs:
            if position[start] + distance > position[end] + 1e-9:
                position[end] = position[start] + distance
                changed = True
        if not changed:
            return {name: snap(value) for name, value in position.items()}
    raise ValueError("the spacing arcs form a positive cycle")


def next_pin_column(value):
    """Return the first pin column at or right of a position."""
    column = 0
    while SITE / 2 + column * SITE < value - 1e-9:
        column += 1
    return snap(SITE / 2 + column * SITE)


def neighbour_contacts(row, gate):
    """Return the contact names on each side of a gate in its row."""
    items = [item for item in row if item[0] != "break"]
    position = [item[1] for item in items].index(gate)
    left = next(item for item in reversed(items[:position]) if item[0] == "c")
    right = next(item for item in items[position + 1:] if item[0] == "c")
    return left, right


def contact_rows(width, p_row, net):
    """Return the y ranges of the contacts in a diffusion of this width."""
    # Start p contacts high and give each n supply one contact, which keeps
    # their li 0.17 um from the poly pads beside them
    if p_row:
        count = 1 if width < 0.85 else 2
        first = 1.58
    else:
        count = 1 if width < 0.6 or net == "VGND" else 2
        first = 0.335
    return [(first + 0.34 * index, first + 0.34 * index + 0.17) for index in range(count)]


def draw_diffusion(drawing, row, x, p_row):
    """Draw the transistors, diffusion and contacts of one row."""
    base = P_BOTTOM if p_row else N_BOTTOM
    gate_layer, diffusion_layer, contact_layer = (
        ("pmoshvt", "pdiff", "pdiffc") if p_row else ("nmos", "ndiff", "ndiffc"))
    contact_ranges = {}
    for segment in row_items(row):

        # Draw each gate and the diffusion to its neighbours
        for position, item in enumerate(segment):
            if item[0] != "g":
                continue
            centre, width = x[item[1]], item[3]
            left, right = segment[position - 1], segment[position + 1]
            left_end = x[left[1]] if left[0] == "c" else (x[left[1]] + centre) / 2
            right_end = x[right[1]] if right[0] == "c" else (x[right[1]] + centre) / 2
            if position == 1:
                left_end -= DIFFUSION_END
            if position == len(segment) - 2:
                right_end += DIFFUSION_END
            drawing.add(gate_layer, centre - GATE_HALF, base, centre + GATE_HALF, base + width)
            drawing.add(diffusion_layer, left_end, base, centre - GATE_HALF, base + width)
            drawing.add(diffusion_layer, centre + GATE_HALF, base, right_end, base + width)

        # Contact each column within its narrower neighbour
        for position, item in enumerate(segment):
            if item[0] != "c":
                continue
            widths = [segment[index][3] for index in (position - 1, position + 1)
                      if 0 <= index < len(segment) and segment[index][0] == "g"]
            ranges = contact_rows(min(widths), p_row, item[2])
            contact_ranges[item[1]] = ranges
            for bottom, top in ranges:
                drawing.add(contact_layer, x[item[1]] - CONTACT_HALF, bottom,
                            x[item[1]] + CONTACT_HALF, top)
    return contact_ranges


def draw_gate(drawing, centre, pad, n_width=None, p_width=None):
    """Draw a gate's poly outside its diffusion and its pad in the NPC band.

    A gate with both widths runs from the n row to the p row. A gate with one
    width is a stub that ends in its pad.
    """
    if n_width is not None:
        n_top = N_BOTTOM + n_width
        drawing.add("poly", centre - GATE_HALF, N_BOTTOM - GATE_EXTENSION, centre + GATE_HALF, N_BOTTOM)
        drawing.add("poly", centre - GATE_HALF, n_top, centre + GATE_HALF,
                    P_BOTTOM if p_width is not None else PAD_TOP)
    if p_width is not None:
        p_top = P_BOTTOM + p_width
        if n_width is None:
            drawing.add("poly", centre - GATE_HALF, PAD_BOTTOM, centre + GATE_HALF, P_BOTTOM)
        drawing.add("poly", centre - GATE_HALF, p_top, centre + GATE_HALF, p_top + GATE_EXTENSION)

    # Draw the pad, reaching sideways to the gate where it is offset
    left = min(pad - PAD_HALF_WIDTH, centre - GATE_HALF)
    right = max(pad + PAD_HALF_WIDTH, centre + GATE_HALF)
    drawing.add("poly", left, PAD_BOTTOM, right, PAD_TOP)
    drawing.add("polycont", pad - CONTACT_HALF, PAD_CONTACT[0], pad + CONTACT_HALF, PAD_CONTACT[1])


def pad_li(drawing, pad, track=None, top=None):
    """Draw a pad's li, reaching a track or a pin height."""
    bottom, upper = PAD_BOTTOM, PAD_TOP
    if track is not None:
        bottom = min(bottom, track - CONTACT_HALF)
        upper = max(upper, track + CONTACT_HALF)
    if top is not None:
        upper = max(upper, top)
    drawing.add("locali", pad - CONTACT_HALF, bottom, pad + CONTACT_HALF, upper)


def contact_li(drawing, centre, net, n_ranges=None, p_ranges=None, track=None):
    """Draw the li of a contact column: to its rail, or as a drain strip."""
    if net == "VGND":
        drawing.add("locali", centre - CONTACT_HALF, 0.0, centre + CONTACT_HALF, n_ranges[-1][1] + LI_END)
        return
    if net == "VPWR":
        drawing.add("locali", centre - CONTACT_HALF, p_ranges[0][0] - LI_END, centre + CONTACT_HALF, HEIGHT)
        return

    # Join the n and p contacts of a drain and reach its track
    ends = []
    if n_ranges:
        ends += [n_ranges[0][0] - LI_END, n_ranges[-1][1] + LI_END]
    if p_ranges:
        ends += [p_ranges[0][0] - LI_END, p_ranges[-1][1] + LI_END]
    if track is not None:
        ends += [track - CONTACT_HALF, track + CONTACT_HALF]
    drawing.add("locali", centre - CONTACT_HALF, min(ends), centre + CONTACT_HALF, max(ends))


def draw_track(drawing, track, points):
    """Draw one met1 wire along a track with a contact at each point."""
    for point in points:
        drawing.add("viali", point - CONTACT_HALF, track - CONTACT_HALF, point + CONTACT_HALF, track + CONTACT_HALF)
    drawing.add("metal1", min(points) - DIFFUSION_END, track - TRACK_HALF,
                max(points) + DIFFUSION_END, track + TRACK_HALF)


def draw_frame(drawing, width):
    """Draw the rails with a contact at every site, the n-well and the substrate label area."""
    drawing.add("locali", 0.0, -0.085, width, 0.085)
    drawing.add("locali", 0.0, HEIGHT - 0.085, width, HEIGHT + 0.085)
    for site in range(round(width / SITE)):
        centre = SITE / 2 + site * SITE
        drawing.add("viali", centre - CONTACT_HALF, -0.085, centre + CONTACT_HALF, 0.085)
        drawing.add("viali", centre - CONTACT_HALF, HEIGHT - 0.085, centre + CONTACT_HALF, HEIGHT + 0.085)
    drawing.add("metal1", 0.0, -0.24, width, 0.24)
    drawing.add("metal1", 0.0, HEIGHT - 0.24, width, HEIGHT + 0.24)
    drawing.add("nwell", -0.19, 1.305, width + 0.19, 2.91)
    drawing.add("pwell", 0.145, -0.085, 0.315, 0.085)


def port_label(layer, x, y, text, number, port_class, use, shape=None):
    """Return a port label on a 0.17 um square centred at (x, y)."""
    rect = Rect(units(x - CONTACT_HALF), units(y - CONTACT_HALF),
                units(x + CONTACT_HALF), units(y + CONTACT_HALF))
    return Label("flabel", layer, True, rect, ["0", "FreeSans", "200", "0", "0", "0"], text,
                 Port(number, "nsew", port_class, use, shape))


def net_label(layer, x, y, text):
    """Return a label that names an inner net on a 0.17 um square centred at (x, y)."""
    rect = Rect(units(x - CONTACT_HALF), units(y - CONTACT_HALF),
                units(x + CONTACT_HALF), units(y + CONTACT_HALF))
    return Label("flabel", layer, True, rect, ["0", "FreeSans", "200", "0", "0", "0"], text)


def supply_labels(first_number):
    """Return the labels of VGND, VNB, VPB and VPWR, numbered from first_number."""
    return [
        port_label("metal1", 0.23, 0.0, "VGND", first_number, "ground", "bidirectional", "abutment"),
        port_label("pwell", 0.23, 0.0, "VNB", first_number + 1, "ground", "bidirectional"),
        port_label("nwell", 0.23, HEIGHT, "VPB", first_number + 2, "power", "bidirectional"),
        port_label("metal1", 0.23, HEIGHT, "VPWR", first_number + 3, "power", "bidirectional", "abutment"),
    ]


def to_mag(name, drawing, width, labels, generator):
    """Return the MagCell of a drawing, with the layers in Magic's order.

    The property "generator" names the script that wrote the cell.
    """
    order = ["nwell", "pwell", "nmos", "pmoshvt", "ndiff", "pdiff", "ndiffc", "pdiffc",
             "poly", "polycont", "locali", "viali", "metal1"]
    layers = {}
    for layer in order:
        rects = [Rect(units(x1), units(y1), units(x2), units(y2))
                 for x1, y1, x2, y2 in drawing.layers.get(layer, [])]
        if rects:
            layers[layer] = rects
    properties = {"FIXED_BBOX": f"0 0 {units(width)} {units(HEIGHT)}", "LEFclass": "CORE",
                  "LEFsite": "unithd", "LEFsymmetry": "X Y R90", "generator": generator}
    return MagCell(name=name, tech="sky130A", magscale=(1, 2), timestamp=0, layers=layers,
                   labels=labels, properties=properties)


def write_drawing(script, name, draw):
    """Draw a cell and write it beside its script, as the script's main step."""
    cell, width = draw()
    target = Path(script).resolve().parent / f"{name}.mag"
    write_mag(cell, target)
    print(f"draw {name}: {width:.2f} um wide, {round(width / SITE)} sites, wrote {target}")
