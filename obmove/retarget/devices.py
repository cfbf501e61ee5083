"""Device map of the retargeter."""

from dataclasses import dataclass

from obmove.retarget.layout import RetargetError, overlap

# Magic's transistor layers of sky130A with the models they extract as
MAGIC_DEVICE_MODELS = {
    "nmos": "sky130_fd_pr__nfet_01v8",
    "pmos": "sky130_fd_pr__pfet_01v8",
    "pmoshvt": "sky130_fd_pr__pfet_01v8_hvt",
    "pmoslvt": "sky130_fd_pr__pfet_01v8_lvt",
    "nmoslvt": "sky130_fd_pr__nfet_01v8_lvt",
    "mvnmos": "sky130_fd_pr__nfet_g5v0d10v5",
    "mvpmos": "sky130_fd_pr__pfet_g5v0d10v5",
    "nnmos": "sky130_fd_pr__nfet_05v0_nvt",
    "mvnnmos": "sky130_fd_pr__nfet_03v3_nvt",
}
GATE_ALIASES = {"nfet": "nmos", "ntransistor": "nmos", "pfet": "pmos", "ptransistor": "pmos",
                "pfethvt": "pmoshvt", "mvnfet": "mvnmos", "mvpfet": "mvpmos"}


@dataclass
class Device:
    """One transistor: a connected region of a gate layer."""
    shape: object
    rule: object
    source_width: int
    source_length: int
    target_width: int
    target_length: int

    def describe(self, unit_um):
        kind = "NMOS" if self.rule.band == "n" else "PMOS"
        return (f"{kind} {self.rule.source_model} at x = {self.shape.x1 * unit_um:.3f} um, "
                f"y = {self.shape.y1 * unit_um:.3f} um")


def check_models(cell_layers, rules, name):
    """Stop on a transistor layer whose model the device map lacks."""
    for layer in cell_layers:
        base = GATE_ALIASES.get(layer, layer)
        if base in MAGIC_DEVICE_MODELS and rules.device_for_source(layer) is None:
            raise RetargetError(f"{name}: device model {MAGIC_DEVICE_MODELS[base]} (Magic layer "
                                f"{layer}) is not in the device map of {rules.path}")


def map_devices(layout, rules):
    """Find every device, give it its target W and L, and check it against its band."""
    devices = []
    target = rules.target
    unit_um = layout.unit_um
    for shape in layout.shapes:
        rule = rules.device_for_source(shape.source_layer)
        if rule is None:
            continue

        # Refuse a gate drawn in pieces or turned sideways
        for other in layout.shapes:
            if other is shape:
                continue
            touch_x = overlap(shape.x1, shape.x2, other.x1, other.x2)
            touch_y = overlap(shape.y1, shape.y2, other.y1, other.y2)
            if other.source_layer == shape.source_layer and touch_x >= 0 and touch_y >= 0:
                raise RetargetError(f"{layout.name}: the gate at x = {shape.x1 * unit_um:.3f} um, "
                                    f"y = {shape.y1 * unit_um:.3f} um is drawn in more than one "
                                    "rectangle; draw each gate as one")
            if other.source_layer == "poly" and touch_y > 0 and touch_x == 0:
                raise RetargetError(f"{layout.name}: the gate at x = {shape.x1 * unit_um:.3f} um, "
                                    f"y = {shape.y1 * unit_um:.3f} um has horizontal poly; only "
                                    "vertical gates are supported")

        # Copy W with its floor and set L
        source_width = shape.y2 - shape.y1
        source_length = shape.x2 - shape.x1
        target_width = max(layout.units(rule.min_width), source_width)
        device = Device(shape, rule, source_width, source_length, target_width,
                        layout.units(rule.length))

        # Stop on a width past the target band, since no fingers are drawn
        band_max = target.n_max_width if rule.band == "n" else target.p_max_width
        if target_width > layout.units(band_max):
            raise RetargetError(
                f"{layout.name}: {device.describe(unit_um)} has W = {source_width * unit_um:.2f} um, "
                f"which maps to W = {target_width * unit_um:.2f} um, past the {band_max:.2f} um "
                f"{rule.band} band of {target.name}")
        devices.append(device)
    return devices
