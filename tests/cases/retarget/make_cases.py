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
    return result


def main():
    for name, cell in cases().items():
        cell.name = name[:-4]
        mag.write_mag(cell, HERE / name)
        print(f"make_cases: wrote {name}")


if __name__ == "__main__":
    main()
