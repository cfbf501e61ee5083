"""Drawing of obm_lv__pufbit_1."""

# This script draws cells/lv/obm_lv__pufbit_1.mag, which it overwrites. Run it
# from the repository root after a change. It places the left half by the
# spacing rules in drawing.py and mirrors it about the cell's centre line, so
# that the two latch nodes a and b see the same devices and wiring. Node a
# crosses the centre line on the p-side track and node b on the n-side track,
# which is the one part of the wiring that is not mirrored.

from pathlib import Path

from drawing import (PAD_BOTTOM, PAD_HALF_WIDTH, PAD_PITCH, PAD_TO_POLY, PAD_TO_VERTICAL, PAD_TOP,
                     PIN_TOP, SITE, TRACK_LOW_N, TRACK_LOW_P, TRACK_PAD, Drawing, chain_arcs,
                     contact_li, draw_diffusion, draw_frame, draw_gate, draw_track,
                     net_label, neighbour_contacts, next_pin_column, pad_li, port_label, snap, solve,
                     supply_labels, to_mag, write_drawing)

CELL = "obm_lv__pufbit_1"

# Left half from the left side to the centre line, as in draw_tgff_1.py
LEFT_N = [
    ("c", "c_q", "Q"), ("g", "g0", "a", 0.42, "mn_out"), ("c", "c_s0", "VGND"),
    ("g", "g1", "rstb", 0.42, "mn_foot_a"), ("g", "g2", "b", 0.42, "mn_latch_a"), ("c", "c_an", "a"),
    ("break",),
    ("c", "c_s1", "VGND"), ("g", "g3", "RST", 0.42, "mn_rst_a"), ("c", "c_axis", "rstb"),
]
LEFT_P = [
    ("c", "c_q", "Q"), ("g", "g0", "a", 0.64, "mp_out"), ("c", "c_s0", "VPWR"),
    ("g", "g1", "rstb", 0.42, "mp_pre_a"), ("c", "c_ap", "a"), ("g", "g2", "b", 0.42, "mp_latch_a"),
    ("c", "c_s1", "VPWR"), ("g", "g3", "RST", 0.64, "mp_rst_a"), ("c", "c_axis", "rstb"),
]
LEFT_PADS = ["g0", "g1", "g2", "g3"]

# Names that the mirror exchanges
MIRRORED_NETS = {"a": "b", "b": "a", "Q": "dummy"}
MIRRORED_DEVICES = {"mn_out": "mn_dummy", "mp_out": "mp_dummy"}

# Tracks of the routed nets; a's pads reach up and b's pads reach down
NET_TRACKS = {"a": TRACK_LOW_P, "b": TRACK_LOW_N, "rstb": TRACK_PAD}
DRAIN_NETS = {"Q", "a", "b", "rstb", "dummy"}

# Pads that need room to rise on either side, as one side's pad rises
RISING_PADS = {"g0", "g2", "g3"}
RST_PIN_OFFSET = SITE


def mirrored_name(name):
    """Return the name of a column or device in the right half."""
    if name == "c_axis":
        return name
    if name in MIRRORED_DEVICES:
        return MIRRORED_DEVICES[name]
    if name.endswith("_a") and not name.startswith(("c_", "g")):
        return name[:-2] + "_b"
    return f"{name}_r"


def full_row(left):
    """Return a whole row: the left half, then its mirror."""
    right = []
    for item in reversed(left[:-1]):
        if item[0] == "break":
            right.append(item)
        elif item[0] == "c":
            right.append(("c", mirrored_name(item[1]), MIRRORED_NETS.get(item[2], item[2])))
        else:
            right.append(("g", mirrored_name(item[1]), MIRRORED_NETS.get(item[2], item[2]),
                          item[3], mirrored_name(item[4])))
    return left + right


def build_arcs(axis_floor):
    """Return the arcs of the left half."""
    arcs = chain_arcs(LEFT_N) + chain_arcs(LEFT_P)
    for column in LEFT_PADS:
        arcs += [(column, f"pad_{column}", 0.0), (f"pad_{column}", column, 0.0)]

    # Space consecutive pads and the gates beside them
    for first, second in zip(LEFT_PADS, LEFT_PADS[1:]):
        arcs.append((f"pad_{first}", f"pad_{second}", PAD_PITCH))
        arcs.append((f"pad_{first}", second, PAD_TO_POLY))
        arcs.append((first, f"pad_{second}", PAD_TO_POLY))

    # Keep pads off drain strips in both rows, and rising pads off every contact
    for column in LEFT_PADS:
        rising = column in RISING_PADS
        for row in (LEFT_N, LEFT_P):
            left, right = neighbour_contacts(row, column)
            if rising or left[2] in DRAIN_NETS:
                arcs.append((left[1], f"pad_{column}", PAD_TO_VERTICAL))
            if rising or right[2] in DRAIN_NETS:
                arcs.append((f"pad_{column}", right[1], PAD_TO_VERTICAL))

    # Put the RST pad one site left of the centre line, which is a pin column
    arcs += [("g3", "c_axis", RST_PIN_OFFSET), ("c_axis", "g3", -RST_PIN_OFFSET)]
    if axis_floor is not None:
        arcs.append(("left", "c_axis", axis_floor))
    return arcs


def place():
    """Place the left half with the centre line on a site centre, and mirror it."""
    x = solve(build_arcs(None))
    axis = next_pin_column(x["c_axis"])
    x = solve(build_arcs(axis))
    if abs(x["c_axis"] - axis) > 1e-9:
        raise SystemExit(f"the centre line of {CELL} does not settle on {axis} um")
    width = snap(2 * axis)
    for name in list(x):
        x[mirrored_name(name)] = snap(width - x[name])
    return x, width


def draw():
    """Draw the cell and return it with its width."""
    x, width = place()
    n_row, p_row = full_row(LEFT_N), full_row(LEFT_P)
    drawing = Drawing()
    n_contacts = draw_diffusion(drawing, n_row, x, p_row=False)
    p_contacts = draw_diffusion(drawing, p_row, x, p_row=True)

    # Collect each gate column with its widths
    columns = {}
    for row, side in ((n_row, "n"), (p_row, "p")):
        for item in row:
            if item[0] == "g":
                columns.setdefault(item[1], {"net": item[2]})[side] = item[3]

    # Draw gates and pads; the two RST gates join under the centre line
    points = {}
    for column, entry in columns.items():
        draw_gate(drawing, x[column], x[column], entry["n"], entry["p"])
        net = entry["net"]
        if net in NET_TRACKS:
            pad_li(drawing, x[column], track=NET_TRACKS[net])
            points.setdefault(net, []).append(x[column])
        else:
            pad_li(drawing, x[column], top=PIN_TOP)
    drawing.add("poly", x["g3"] - PAD_HALF_WIDTH, PAD_BOTTOM, x["g3_r"] + PAD_HALF_WIDTH, PAD_TOP)

    # Draw the contact columns of both rows
    n_names = {item[1]: item[2] for item in n_row if item[0] == "c"}
    p_names = {item[1]: item[2] for item in p_row if item[0] == "c"}
    for name in sorted(set(n_names) | set(p_names), key=lambda key: x[key]):
        net = n_names.get(name) or p_names.get(name)
        if net in ("VGND", "VPWR"):
            contact_li(drawing, x[name], "VGND", n_ranges=n_contacts[name])
            contact_li(drawing, x[name], "VPWR", p_ranges=p_contacts[name])
            continue
        if net in NET_TRACKS:
            points.setdefault(net, []).append(x[name])
        contact_li(drawing, x[name], net, n_contacts.get(name), p_contacts.get(name), NET_TRACKS.get(net))

    # Widen Q and the dummy output over the outer pin columns
    for name, column in (("c_q", SITE / 2), ("c_q_r", width - SITE / 2)):
        ends = [y for ranges in (n_contacts[name], p_contacts[name]) for pair in ranges for y in pair]
        drawing.add("locali", min(x[name], column) - 0.085, min(ends), max(x[name], column) + 0.085, max(ends))

    # Give a's riser the rstb neighbour that b's riser has in the pad of mp_pre_b
    for stub in (x["c_an"] + PAD_TO_VERTICAL, width - x["c_an"] - PAD_TO_VERTICAL):
        drawing.add("locali", stub - 0.085, PAD_BOTTOM, stub + 0.085, PAD_TOP)
        points["rstb"].append(stub)

    # Route the nets, then draw the rails and wells
    for net, net_points in points.items():
        draw_track(drawing, NET_TRACKS[net], net_points)
    draw_frame(drawing, width)

    # Label the ports in the schematic's order
    labels = [port_label("locali", x["g3"], 1.87, "RST", 1, "signal", "input")]
    labels += supply_labels(2)
    labels.append(port_label("locali", SITE / 2, 1.19, "Q", 6, "signal", "output"))

    # Name the latch nodes and rstb on their n-side contacts, so that a netlist
    # extracted from a faulty copy still names the nets that the benches probe
    n_centre = (n_contacts["c_an"][0][0] + n_contacts["c_an"][0][1]) / 2
    labels += [net_label("locali", x["c_an"], n_centre, "a"), net_label("locali", x["c_an_r"], n_centre, "b"),
               net_label("locali", x["c_axis"], n_centre, "rstb")]
    return to_mag(CELL, drawing, width, labels, f"cells/lv/{Path(__file__).name}"), width


if __name__ == "__main__":
    write_drawing(__file__, CELL, draw)
