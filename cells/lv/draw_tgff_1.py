"""Drawing of obm_lv__tgff_1."""

# This script draws cells/lv/obm_lv__tgff_1.mag, which it overwrites. Run it
# from the repository root after a change. It places the 24 devices, their 16
# poly pads and the met1 tracks by the spacing rules in drawing.py.

from pathlib import Path

from drawing import (PAD_PITCH, PAD_TO_POLY, PAD_TO_VERTICAL, PIN_TOP, SITE,
                     TRACK_HIGH_P, TRACK_LOW_N, TRACK_LOW_P, TRACK_PAD, Drawing, chain_arcs,
                     contact_li, draw_diffusion, draw_frame, draw_gate, draw_track,
                     neighbour_contacts, next_pin_column, pad_li, port_label, solve, supply_labels,
                     to_mag, write_drawing)

CELL = "obm_lv__tgff_1"

# Rows from left to right: contacts ("c", column, net) and gates
# ("g", column, gate net, width, device); a shared column holds two devices
N_ROW = [
    ("c", "c_clkd", "clkd"), ("g", "g9", "clkb", 0.42, "mn9"), ("c", "c_vdd0", "VGND"),
    ("g", "g8", "CLK", 0.42, "mn8"), ("c", "c_clkb", "clkb"),
    ("break",),
    ("c", "c_vdd1", "VGND"), ("g", "g1a", "D", 0.42, "mn1a"), ("g", "mn1b", "clkb", 0.42, "mn1b"),
    ("c", "c_m1", "m1"), ("g", "mn3b", "clkd", 0.42, "mn3b"), ("g", "g3a", "m2", 0.42, "mn3a"),
    ("c", "c_vdd2", "VGND"), ("g", "g2", "m1", 0.42, "mn2"), ("c", "c_m2", "m2"),
    ("g", "mn4", "clkd", 0.42, "mn4"), ("c", "c_s1", "s1"), ("g", "mn6b", "clkb", 0.42, "mn6b"),
    ("g", "g6a", "s2", 0.42, "mn6a"), ("c", "c_vdd3", "VGND"), ("g", "g5", "s1", 0.42, "mn5"),
    ("c", "c_s2", "s2"),
    ("break",),
    ("c", "c_q", "Q"), ("g", "g7", "s2", 0.65, "mn7"), ("c", "c_vdd4", "VGND"),
]
P_ROW = [
    ("c", "c_clkd", "clkd"), ("g", "g9", "clkb", 0.64, "mp9"), ("c", "c_vdd0", "VPWR"),
    ("g", "g8", "CLK", 0.64, "mp8"), ("c", "c_clkb", "clkb"),
    ("break",),
    ("c", "c_vdd1", "VPWR"), ("g", "g1a", "D", 0.42, "mp1a"), ("g", "mp1b", "clkd", 0.42, "mp1b"),
    ("c", "c_m1", "m1"), ("g", "mp3b", "clkb", 0.42, "mp3b"), ("g", "g3a", "m2", 0.42, "mp3a"),
    ("c", "c_vdd2", "VPWR"), ("g", "g2", "m1", 0.64, "mp2"), ("c", "c_m2", "m2"),
    ("g", "mp4", "clkb", 0.42, "mp4"), ("c", "c_s1", "s1"), ("g", "mp6b", "clkd", 0.42, "mp6b"),
    ("g", "g6a", "s2", 0.42, "mp6a"), ("c", "c_vdd3", "VPWR"), ("g", "g5", "s1", 0.64, "mp5"),
    ("c", "c_s2", "s2"),
    ("break",),
    ("c", "c_q", "Q"), ("g", "g7", "s2", 1.00, "mp7"), ("c", "c_vdd4", "VPWR"),
]

# Pads from left to right; split columns put the n and p stubs side by side
PAD_ORDER = ["g9", "g8", "g1a", "mn1b", "mp1b", "mn3b", "mp3b", "g3a", "g2",
             "mn4", "mp4", "mn6b", "mp6b", "g6a", "g5", "g7"]

# Track of each routed net; clkd pads reach down, data pads reach up
NET_TRACKS = {"clkd": TRACK_LOW_N, "clkb": TRACK_PAD, "m1": TRACK_LOW_P, "s1": TRACK_LOW_P,
              "m2": TRACK_HIGH_P, "s2": TRACK_HIGH_P}
RISING_NETS = {"m1", "m2", "s1", "s2", "CLK", "D"}
DRAIN_NETS = {"clkd", "clkb", "m1", "m2", "s1", "s2", "Q"}

# Pins and how far a pin pad may move off its gate to reach a pin column
PIN_PADS = {"g8": "CLK", "g1a": "D"}
PIN_JOG = 0.23
OUTPUT_COLUMN = "c_q"


def gate_items():
    """Return each gate column with its net and its n and p widths."""
    columns = {}
    for row, side in ((N_ROW, "n"), (P_ROW, "p")):
        for item in row:
            if item[0] == "g":
                entry = columns.setdefault(item[1], {"net": item[2], "row": row})
                entry[side] = item[3]
    return columns


def build_arcs(floors):
    """Return the lower-bound arcs x_end - x_start >= distance."""
    columns = gate_items()
    arcs = chain_arcs(N_ROW) + chain_arcs(P_ROW)

    # Hold each pad on its gate, or within its jog for a pin
    for column in PAD_ORDER:
        jog = PIN_JOG if column in PIN_PADS else 0.0
        arcs += [(column, f"pad_{column}", -jog), (f"pad_{column}", column, -jog)]

    # Space consecutive pads and the gates beside them
    for first, second in zip(PAD_ORDER, PAD_ORDER[1:]):
        arcs.append((f"pad_{first}", f"pad_{second}", PAD_PITCH))
        arcs.append((f"pad_{first}", second, PAD_TO_POLY))
        arcs.append((first, f"pad_{second}", PAD_TO_POLY))

    # Keep pads off drain strips, and rising pads off every contact
    for column in PAD_ORDER:
        rising = columns[column]["net"] in RISING_NETS
        left, right = neighbour_contacts(columns[column]["row"], column)
        if rising or left[2] in DRAIN_NETS:
            arcs.append((left[1], f"pad_{column}", PAD_TO_VERTICAL))
        if rising or right[2] in DRAIN_NETS:
            arcs.append((f"pad_{column}", right[1], PAD_TO_VERTICAL))

    # Hold pins on their pin columns
    for name, floor in floors.items():
        arcs.append(("left", name, floor))
    return arcs


def place():
    """Place the columns, moving each pin onto the next pin column."""
    floors = {}
    pins = [f"pad_{column}" for column in PIN_PADS] + [OUTPUT_COLUMN]
    for _ in range(10):
        x = solve(build_arcs(floors))
        moved = [name for name in pins if abs(next_pin_column(x[name]) - x[name]) > 1e-9]
        if not moved:
            return x
        for name in moved:
            floors[name] = next_pin_column(x[name])
    raise SystemExit(f"the pins of {CELL} do not settle on pin columns")


def draw():
    """Draw the cell and return its drawing, positions and width."""
    x = place()
    width = SITE * -(-round(x["right"] * 200) // round(SITE * 200))
    drawing = Drawing()
    n_contacts = draw_diffusion(drawing, N_ROW, x, p_row=False)
    p_contacts = draw_diffusion(drawing, P_ROW, x, p_row=True)
    columns = gate_items()

    # Draw the gates, their pads and the pads' li
    points = {}
    for column in PAD_ORDER:
        entry = columns[column]
        pad = x[f"pad_{column}"]
        draw_gate(drawing, x[column], pad, entry.get("n"), entry.get("p"))
        net = entry["net"]
        if net in NET_TRACKS:
            pad_li(drawing, pad, track=NET_TRACKS[net])
            points.setdefault(net, []).append(pad)
        else:
            pad_li(drawing, pad, top=PIN_TOP)

    # Draw the contact columns
    for item in N_ROW:
        if item[0] != "c":
            continue
        name, net = item[1], item[2]
        if net in NET_TRACKS:
            points.setdefault(net, []).append(x[name])
        if net == "VGND":
            contact_li(drawing, x[name], "VGND", n_ranges=n_contacts[name])
            contact_li(drawing, x[name], "VPWR", p_ranges=p_contacts[name])
        else:
            contact_li(drawing, x[name], net, n_contacts[name], p_contacts[name], NET_TRACKS.get(net))

    # Route each net along its track, then draw the rails and wells
    for net, net_points in points.items():
        draw_track(drawing, NET_TRACKS[net], net_points)
    draw_frame(drawing, width)

    # Label the ports in the schematic's order
    labels = [port_label("locali", x["pad_g8"], 1.87, "CLK", 1, "signal", "input"),
              port_label("locali", x["pad_g1a"], 1.87, "D", 2, "signal", "input")]
    labels += supply_labels(3)
    labels.append(port_label("locali", x[OUTPUT_COLUMN], 1.19, "Q", 7, "signal", "output"))
    return to_mag(CELL, drawing, width, labels, f"cells/lv/{Path(__file__).name}"), width


if __name__ == "__main__":
    write_drawing(__file__, CELL, draw)
