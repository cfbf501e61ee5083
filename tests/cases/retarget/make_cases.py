"""Retarget test cases."""

import copy
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[2]
sys.path.insert(0, str(ROOT))

from obmove import mag  # noqa: E402

SOURCE = ROOT / "cells" / "lv" / "obm_lv__inv_1.mag"
TAP = ROOT / "cells" / "lv" / "obm_lv__tap.mag"
FLOP = ROOT / "cells" / "lv" / "obm_lv__tgff_1.mag"

# Source site and rail contact pitch of lv272, in internal units of 5 nm
SITE = 92

# Phases of the pin pair against the 0.48 um column pitch, in internal units of 5 nm
PHASES = [0, 16, 32, 48, 64, 80]


def inverter():
    return mag.read_mag(SOURCE)


def with_generator(cell, what):
    cell.properties["generator"] = f"tests/cases/retarget/make_cases.py; {what}"
    return cell


def unknown_layer():
    """Add a met2 shape, which the layer map lacks."""
    cell = inverter()
    cell.layers["metal2"] = [mag.Rect(40, 200, 100, 260)]
    return with_generator(cell, "inv_1 with a metal2 shape")


def unmapped_model():
    """Draw the PMOS as a standard-threshold pfet_01v8, which the device map lacks."""
    cell = inverter()
    cell.layers = {("pmos" if layer == "pmoshvt" else layer): rects
                   for layer, rects in cell.layers.items()}
    return with_generator(cell, "inv_1 with a pfet_01v8 PMOS")


def wide_nmos():
    """Widen the NMOS to W = 1.20 um, past the hv407 n band (design review R3)."""
    cell = inverter()
    for layer in ("nmos", "ndiff"):
        for rect in cell.layers[layer]:
            rect.y2 = rect.y1 + 240
    return with_generator(cell, "inv_1 with an NMOS of W = 1.20 um")


def contact_on_gate():
    """Put a poly contact edge to edge on the NMOS gate's poly, which no width can meet."""
    cell = inverter()
    cell.layers["polycont"].append(mag.Rect(157, 177, 187, 204))
    return with_generator(cell, "inv_1 with a poly contact on the gate poly")


def facing_pins(phase):
    """Draw two li1 pins that face each other, shifted by phase internal units."""
    cell = inverter()
    keep = {"nwell", "pwell", "metal1"}
    cell.layers = {layer: rects for layer, rects in cell.layers.items() if layer in keep}
    cell.layers["locali"] = [mag.Rect(0, -17, 276, 17), mag.Rect(0, 527, 276, 561),
                             mag.Rect(30 + phase, 200, 64 + phase, 300),
                             mag.Rect(98 + phase, 200, 132 + phase, 300)]
    cell.layers["viali"] = [mag.Rect(x, y, x + 34, y + 34) for y in (-17, 527) for x in (29, 121, 213)]
    cell.layers = {layer: cell.layers[layer] for layer in ("nwell", "pwell", "locali", "viali", "metal1")}
    rails = [label for label in cell.labels if label.layer != "locali"]
    pins = []
    for text, x in (("A", 30 + phase), ("B", 98 + phase)):
        pin = copy.deepcopy(next(label for label in cell.labels if label.text == "A"))
        pin.rect = mag.Rect(x, 233, x + 34, 267)
        pin.text = text
        pins.append(pin)
    pins[1].port.number = 6
    cell.labels = pins[:1] + rails + pins[1:]
    return with_generator(cell, f"two facing li1 pins at phase {phase * 0.005:.2f} um")


def mirror_pair(shift=0):
    """Draw inv_1 and its mirror image side by side, one shape of the right half moved by shift units."""
    cell = inverter()
    width = 276
    for layer, rects in list(cell.layers.items()):
        mirrored = []
        for rect in rects:
            if layer in ("nwell", "metal1") or (layer in ("locali",) and rect.x2 - rect.x1 == width):
                # Widen the wells and rails across both halves
                mirrored.append(mag.Rect(rect.x1, rect.y1, rect.x2 + width, rect.y2))
                continue
            if layer == "viali" and (rect.y1 < 0 or rect.y2 > 544):
                mirrored += [rect, mag.Rect(rect.x1 + width, rect.y1, rect.x2 + width, rect.y2)]
                continue
            if layer == "pwell":
                mirrored.append(rect)
                continue
            mirrored += [rect, mag.Rect(2 * width - rect.x2, rect.y1, 2 * width - rect.x1, rect.y2)]
        cell.layers[layer] = mirrored
    if shift:
        gate = cell.layers["nmos"][-1]
        gate.x1 += shift
        gate.x2 += shift

    # Label the right inverter's pins as the mirror of the left's
    extra = []
    for label in cell.labels:
        if label.layer == "locali":
            twin = copy.deepcopy(label)
            twin.rect = mag.Rect(2 * width - label.rect.x2, label.rect.y1, 2 * width - label.rect.x1, label.rect.y2)
            twin.text = {"A": "B", "Y": "Z"}[label.text]
            twin.port.number += 6
            extra.append(twin)
    cell.labels += extra
    cell.properties["FIXED_BBOX"] = f"0 0 {2 * width} 544"
    what = "inv_1 and its mirror image" + (f", one gate moved by {shift} internal unit" if shift else "")
    return with_generator(cell, what)


def bare_met1():
    """Add two met1 shapes that sit on no via, a strap held by m1.1 and a pad held by m1.6."""
    cell = inverter()

    # Draw the strap 0.14 by 0.60 um and the pad 0.28 by 0.30 um, each 0.084 um2
    cell.layers["metal1"] += [mag.Rect(80, 100, 108, 220), mag.Rect(140, 190, 196, 250)]
    return with_generator(cell, "inv_1 with a met1 strap and a met1 pad on no via")


def bare_tap():
    """Draw the tap cell's p-tap as one strip without its contact."""
    cell = mag.read_mag(TAP)
    del cell.layers["psubdiffcont"]
    cell.layers["psubdiff"] = [mag.Rect(29, 63, 63, 159)]
    return with_generator(cell, "tap with a p-tap strip and no p-tap contact")


def widen(cell, width):
    """Widen a cell to width units, with its rails, rail contacts and n-well."""
    old = int(cell.properties["FIXED_BBOX"].split()[2])
    for layer in ("locali", "metal1"):
        for rect in cell.layers[layer]:
            if rect.x1 == 0 and rect.x2 == old:
                rect.x2 = width
    for rect in cell.layers.get("nwell", []):
        rect.x2 += width - old

    # Add the rail contacts of the new sites
    contacts = cell.layers["viali"]
    for y in (-17, 527):
        x = 29 + old
        while x + 34 <= width:
            contacts.append(mag.Rect(x, y, x + 34, y + 34))
            x += SITE
    cell.properties["FIXED_BBOX"] = f"0 0 {width} 544"
    return cell


def poly_beside_tap(above=None):
    """Draw the tap's p-tap alone with a field poly strip on its right.

    The strip faces the p-tap in y, or with above given, starts that many units
    above the p-tap's top in the source. The re-stretch maps 6 and 7 units there
    to 0.050 and 0.055 um.
    """
    cell = widen(mag.read_mag(TAP), 2 * SITE)

    # Remove the n-tap and its strap, which would set the width by diff/tap.19
    del cell.layers["nsubdiff"], cell.layers["nsubdiffcont"]
    cell.layers["locali"] = [rect for rect in cell.layers["locali"] if rect.y1 != 407]

    # Draw the strip 0.055 um right of the p-tap, or above and right of it
    if above is None:
        cell.layers["poly"] = [mag.Rect(74, 63, 104, 159)]
        return with_generator(cell, "tap with its p-tap alone and a field poly strip beside it")
    cell.layers["poly"] = [mag.Rect(74, 159 + above, 104, 219)]
    return with_generator(cell, f"tap with its p-tap alone and a field poly strip {above} units above it")


def contact_beside_gate(seam):
    """Split the NMOS source diffusion of inv_1 at x = seam, under its contact or at its right edge.

    No one rect holds the contact in x, so the enclosure must come from the
    two rects on either side of the seam. The upper contact goes, since
    poly.4 from the gate's upper poly end would hold it.
    """
    cell = inverter()

    # Split the source diffusion and keep its lower contact only
    cell.layers["ndiff"][0] = mag.Rect(100, 47, seam, 177)
    cell.layers["ndiff"].append(mag.Rect(seam, 47, 157, 177))
    cell.layers["ndiffc"].remove(mag.Rect(112, 135, 146, 169))
    where = "under its contact" if seam < 146 else "at its contact's right edge"
    return with_generator(cell, f"inv_1 with its NMOS source diffusion split {where}")


def contact_near_gate():
    """Draw the NMOS source contact of inv_1 0.050 um from its gate, one grid step inside licon.11.

    The diffusion is one piece, so licon.5 keeps the source's 0.050 um of
    enclosure toward the gate, and only licon.11 asks for 0.055 um. The upper
    contact goes, since poly.4 from the gate's upper poly end would hold it.
    """
    cell = inverter()
    cell.layers["ndiffc"].remove(mag.Rect(112, 135, 146, 169))
    cell.layers["ndiffc"][0] = mag.Rect(113, 67, 147, 101)
    return with_generator(cell, "inv_1 with its NMOS source contact 0.050 um from its gate")


def stacked_nmos():
    """Stack a second NMOS on A right of the first, sharing uncontacted diffusion.

    The shared diffusion is 0.32 um wide, drawn as four abutting pieces of
    0.08 um, wider than the 0.25 um that poly.7 needs.
    """
    cell = widen(inverter(), 4 * SITE)
    pieces, piece_width, gate_length = 4, 16, 30
    shift = pieces * piece_width + gate_length

    # Move the drain side and the whole PMOS right, past the new gate
    for layer, rects in cell.layers.items():
        if layer in ("nwell", "pwell", "metal1", "viali"):
            continue
        for rect in rects:
            if layer == "locali" and rect.x1 == 0:
                continue
            if rect.x1 >= 187 or (rect.x1 >= 100 and rect.y1 >= 261):
                rect.x1 += shift
                rect.x2 += shift
    for label in cell.labels:
        if label.text == "Y":
            label.rect.x1 += shift
            label.rect.x2 += shift

    # Add the second gate with its poly ends, and run the input poly on to it
    cell.layers["nmos"].append(mag.Rect(157 + shift, 47, 187 + shift, 177))
    cell.layers["poly"] += [mag.Rect(157 + shift, 21, 187 + shift, 47),
                            mag.Rect(157 + shift, 177, 187 + shift, 204)]
    cell.layers["poly"][2].x2 = 187 + shift

    # Fill the space between the gates with abutting pieces
    for index in range(pieces):
        x = 187 + index * piece_width
        cell.layers["ndiff"].append(mag.Rect(x, 47, x + piece_width, 177))
    return with_generator(cell, "inv_1 with two stacked NMOS sharing diffusion in four pieces")


def narrowed_drain():
    """Draw the NMOS drain of inv_1 as a full-height stub and a lower piece beyond it.

    The stub is 0.30 um wide. The piece beyond it is 0.42 um tall against the
    gate's 0.65 um and holds the one drain contact, with an li1 pad to Y.
    """
    cell = widen(inverter(), 4 * SITE)

    # Split the drain into the stub and the lower piece
    cell.layers["ndiff"][1] = mag.Rect(187, 47, 247, 177)
    cell.layers["ndiff"].append(mag.Rect(247, 47, 304, 131))

    # Move the drain contacts to one on the lower piece, and join it to Y
    cell.layers["ndiffc"] = [rect for rect in cell.layers["ndiffc"] if rect.x1 != 198]
    cell.layers["ndiffc"].append(mag.Rect(257, 67, 291, 101))
    cell.layers["locali"].append(mag.Rect(247, 51, 301, 117))
    return with_generator(cell, "inv_1 with its NMOS drain narrowing beyond a full-height stub")


def pin_flush_with_contact(enclosure):
    """Draw pin A's li1 flush with the left edge of its poly contact.

    The poly encloses the contact on the left by enclosure units, which
    licon.8 keeps up to 0.08 um, so the pin's least left edge follows it.
    """
    cell = inverter()

    # Move the input poly's left edge and the pin's li1 with its label
    cell.layers["poly"][2].x1 = 36 - enclosure
    cell.layers["locali"][5].x1 = 36
    pin = next(label for label in cell.labels if label.text == "A")
    pin.rect = mag.Rect(36, 221, 70, 255)
    return with_generator(cell, f"inv_1 with pin A flush with its poly contact, enclosed by {enclosure} units")


def one_pass_cycle():
    """Copy tgff_1, whose pins no single solve can place."""
    return with_generator(mag.read_mag(FLOP), "tgff_1 unchanged, whose pins the one-pass columns cycle")


def cases():
    """Return every case by file name."""
    result = {
        "obm_lv__unknown_layer.mag": unknown_layer(),
        "obm_lv__unmapped_model.mag": unmapped_model(),
        "obm_lv__wide_nmos.mag": wide_nmos(),
        "obm_lv__contact_on_gate.mag": contact_on_gate(),
    }
    for phase in PHASES:
        result[f"obm_lv__facing_pins_{phase * 5:03d}.mag"] = facing_pins(phase)
    result["obm_lv__mirror_pair.mag"] = mirror_pair()
    result["obm_lv__mirror_pair_off.mag"] = mirror_pair(shift=1)
    result["obm_lv__bare_met1.mag"] = bare_met1()
    result["obm_lv__bare_tap.mag"] = bare_tap()
    result["obm_lv__poly_beside_tap.mag"] = poly_beside_tap()
    result["obm_lv__poly_above_tap_050.mag"] = poly_beside_tap(above=6)
    result["obm_lv__poly_above_tap_055.mag"] = poly_beside_tap(above=7)
    result["obm_lv__contact_beside_gate.mag"] = contact_beside_gate(seam=130)
    result["obm_lv__contact_flush_seam.mag"] = contact_beside_gate(seam=146)
    result["obm_lv__contact_near_gate.mag"] = contact_near_gate()
    result["obm_lv__stacked_nmos.mag"] = stacked_nmos()
    result["obm_lv__narrowed_drain.mag"] = narrowed_drain()
    result["obm_lv__pin_on_column.mag"] = pin_flush_with_contact(10)
    result["obm_lv__pin_past_column.mag"] = pin_flush_with_contact(11)
    result["obm_lv__one_pass_cycle.mag"] = one_pass_cycle()
    return result


def main():
    for name, cell in cases().items():
        cell.name = name[:-4]
        mag.write_mag(cell, HERE / name)
        print(f"make_cases: wrote {name}")


if __name__ == "__main__":
    main()
