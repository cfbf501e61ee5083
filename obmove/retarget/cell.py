"""One cell through the three retarget steps."""

import time
from dataclasses import dataclass
from pathlib import Path

from obmove import mag, magic
from obmove.retarget import compact as compaction
from obmove.retarget import gates
from obmove.retarget.devices import check_models, map_devices
from obmove.retarget.layout import RetargetError, Shape, read_layout, write_layout
from obmove.retarget.mirror import compact_mirrored
from obmove.retarget.path import path_text
from obmove.retarget.stretch import build_map, classify, even_tracks, restretch

DRC_SCRIPT = """drc off
load {path}
select top cell
drc style drc(full)
drc on
drc check
drc catchup
puts "obmove: magic drc count [drc list count total]"
quit -noprompt
"""


@dataclass
class RetargetResult:
    name: str
    path: Path
    devices: int
    graph_nodes: int
    graph_arcs: int
    source_width_um: float
    width_um: float
    raw_width_um: float
    uncompacted_width_um: float
    uncompacted_raw_width_um: float
    magic_drc_count: int | None
    seconds: float


def report(message):
    print(message, flush=True)


def rebuild_row(layout, width, rules):
    """Draw the target row's rails, rail contacts and n-well across the new width."""
    template = rules.target
    units = layout.units
    height = layout.height
    metal = units(template.rails.metal_width) // 2
    li = units(template.rails.li_width) // 2
    size = units(template.rails.contact_size)
    pitch = units(template.rails.contact_pitch)
    offset = units(template.rails.contact_offset)
    kept = [shape for shape in layout.shapes if shape.role in ("shape", "rail_marker")]

    # Add rails on both edges
    added = []
    for centre in (0, height):
        added.append(("metal1", 0, centre - metal, width, centre + metal, "rail"))
        added.append(("locali", 0, centre - li, width, centre + li, "rail"))
        column = offset
        while column < width:
            added.append(("viali", column - size // 2, centre - size // 2,
                          column + size // 2, centre + size // 2, "rail_contact"))
            column += pitch

    # Add the n-well across the cell
    overhang = units(template.nwell.side_overhang)
    added.append(("nwell", -overhang, units(template.nwell.bottom), width + overhang,
                  units(template.nwell.top), "well"))
    for layer, x1, y1, x2, y2, role in added:
        kept.append(Shape(len(kept), layer, layer, x1, y1, x2, y2, mag.Rect(x1, y1, x2, y2), role))
    if "nwell" not in layout.layer_order:
        layout.layer_order.insert(0, "nwell")
    layout.shapes = kept
    return offset - size // 2, offset + size // 2


def place(layout, final, label_columns, rules, width):
    """Move every shape and label to its solved x."""
    half = layout.units(rules.target.rails.li_width) // 2
    old = {shape.index: (shape.source.x1, shape.source.x2) for shape in layout.shapes}
    for shape in layout.shapes:
        if shape.role == "shape":
            shape.x1, shape.x2 = final[shape.index]
    moved = [shape for shape in layout.shapes if shape.role == "shape"]
    first_contact = rebuild_row(layout, width, rules)

    # Put rail labels and markers on the first rail contact
    for shape in layout.shapes:
        if shape.role == "rail_marker":
            shape.x1, shape.x2 = first_contact
    for label in layout.labels:
        rect = label.rect
        on_rail = any(rect.y1 <= line <= rect.y2 for line in (0, layout.height))
        if id(label) in label_columns:
            column = label_columns[id(label)]
            rect.x1, rect.x2 = column - half, column + half
        elif on_rail:
            rect.x1, rect.x2 = first_contact

            # Keep a well label inside its well, which may end on the rail's centre line
            if label.layer == "nwell":
                top = layout.units(rules.target.nwell.top)
                shift = max(0, rect.y2 - top)
                rect.y1, rect.y2 = rect.y1 - shift, rect.y2 - shift
        else:
            # Keep any other label at its offset on the shape that holds it
            holders = [shape for shape in moved if shape.layer == label.layer
                       and old[shape.index][0] <= rect.x1 and rect.x2 <= old[shape.index][1]]
            if not holders:
                raise RetargetError(f"{layout.name}: label {label.text} lies on no shape")
            holder = holders[0]
            size = rect.x2 - rect.x1
            rect.x1 = min(holder.x1 + rect.x1 - old[holder.index][0], holder.x2 - size)
            rect.x2 = rect.x1 + size


def magic_drc_count(path, work_dir):
    """Ask Magic for the full DRC count of a written cell; this is designer feedback."""
    text, log_path = magic.run_magic(DRC_SCRIPT.format(path=Path(path).resolve()), work_dir,
                                     f"{Path(path).stem}.drc")
    return magic.parse_drc_count(text, log_path)


def exact_layers(rules):
    """Return the layers whose shapes keep an exact size."""
    layers = set()
    for rule in rules.of_kind("exact"):
        layers |= rules.groups[rule.groups[0]]
    return layers


def map_and_stretch(source_path, rules):
    """Run the device map and the re-stretch, and return the layout, devices and y map."""
    layout = read_layout(source_path, rules.layers,
                         lambda layers, name: check_models(layers, rules, name))
    devices = map_devices(layout, rules)
    classify(layout, rules)
    ymap = build_map(layout, devices, rules)
    restretch(layout, ymap, exact_layers(rules))

    # Keep mirrored tracks at equal distances in a symmetric cell
    if layout.name in rules.symmetric:
        even_tracks(layout, ymap, rules.layers["metal1"], rules.layers["viali"], rules.layers["locali"])
    return layout, devices, ymap


def compact_cell(layout, devices, rules, source_name):
    """Compact a cell in x, a symmetric one as one half and its mirror.

    Return the compaction, each shape's final x and each pin label's column.
    """
    if source_name in rules.symmetric:
        # Refuse fixed sites here too, since the mirrored compaction never reads them
        if source_name in rules.fixed_sites:
            raise RetargetError(f"{source_name}: [symmetric] sets its width by its halves, so it cannot "
                                f"also take {rules.fixed_sites[source_name]} fixed sites")
        result = compact_mirrored(layout, devices, rules, rules.symmetric[source_name])
        return result, result.final, result.label_columns
    result = compaction.compact(layout, devices, rules)
    final = {shape.index: (result.positions[compaction.left(shape)], result.positions[compaction.right(shape)])
             for shape in layout.shapes if shape.role == "shape"}
    return result, final, {id(pin.label): pin.column for pin in result.pins}


def move_gate_contacts(layout, devices, rules, source_name, compacted):
    """Move each poly contact on the critical path onto its gate, where that saves a site.

    Return the layout, devices and compaction that the cell keeps.
    """
    unit = layout.unit_um
    tried = set()
    while True:
        on_path = {node for step in compacted[0].path for node in (step.tail, step.head)}
        waiting = [candidate for candidate in gates.candidates(layout, devices, rules)
                   if candidate.contact.index not in tried and candidate.nodes() & on_path]
        if not waiting:
            return layout, devices, compacted
        candidate = waiting[0]
        tried.add(candidate.contact.index)

        # Compact with the contact on the gate, and keep it only if the cell narrows
        trial_layout, trial_devices = gates.moved(layout, devices, candidate)
        try:
            trial = compact_cell(trial_layout, trial_devices, rules, source_name)
        except RetargetError as error:
            report(f"retarget {source_name}: {candidate.describe(unit)} stays, since on the gate {error}")
            continue
        if trial[0].width >= compacted[0].width:
            report(f"retarget {source_name}: {candidate.describe(unit)} stays, since on the gate the cell "
                   f"is {trial[0].width * unit:.2f} um, not narrower")
            continue
        report(f"retarget {source_name}: {candidate.describe(unit)} moves onto the gate, "
               f"{compacted[0].width * unit:.2f} -> {trial[0].width * unit:.2f} um")
        layout, devices, compacted = trial_layout, trial_devices, trial


def retarget_cell(source_path, rules, out_dir, work_dir, run_magic=True, explain=False):
    """Move one source cell onto the target row and write it under out_dir."""
    start = time.monotonic()
    source_path = Path(source_path)
    source_name = source_path.stem
    name = rules.target_name(source_name)
    out_path = Path(out_dir) / f"{name}.mag"
    if out_path.resolve() == source_path.resolve():
        raise RetargetError(f"{source_path}: the output would overwrite the source")

    # Run the device map and the re-stretch
    layout, devices, ymap = map_and_stretch(source_path, rules)
    unit = layout.unit_um
    source_width = layout.width
    report(f"retarget {source_name}: device map, {len(layout.shapes)} shapes, {len(devices)} devices")
    for device in devices:
        report(f"  {device.describe(unit)}: W {device.source_width * unit:.2f} -> "
               f"{device.target_width * unit:.2f} um, L {device.source_length * unit:.2f} -> "
               f"{device.target_length * unit:.2f} um, {device.rule.target_model}")
    report(f"retarget {source_name}: re-stretch, height {layout.height * unit:.2f} um, "
           f"n band {rules.target.bands.n_bottom:.3f} to {rules.target.bands.n_top:.3f} um, "
           f"p band {rules.target.bands.p_bottom:.3f} to {rules.target.bands.p_top:.3f} um, "
           f"{len(ymap.anchors)} anchors")

    # Compact in x, a symmetric cell as one half and its mirror, and move gate contacts
    compacted = compact_cell(layout, devices, rules, source_name)
    if source_name not in rules.symmetric:
        layout, devices, compacted = move_gate_contacts(layout, devices, rules, source_name, compacted)
    result, final, label_columns = compacted
    if source_name in rules.symmetric:
        report(f"retarget {source_name}: mirrored about x = {rules.symmetric[source_name]:.3f} um in the "
               f"source and {result.axis * unit:.3f} um in the target")
    report(f"retarget {source_name}: compaction graph of {len(result.graph.names)} nodes and "
           f"{len(result.graph.arcs)} arcs")
    for pin in result.pins:
        report(f"  pin {pin.label.text} on column x = {pin.column * unit:.2f} um")
    report(f"retarget {source_name}: source width {source_width * unit:.2f} um, compacted "
           f"{result.raw_width * unit:.2f} um rounded to {result.width * unit:.2f} um, "
           f"uncompacted {result.uncompacted_raw_width * unit:.2f} um rounded to "
           f"{result.uncompacted_width * unit:.2f} um")

    # Write the critical path of the width, and print it if asked
    text = path_text(name, result, layout, rules.target)
    path_file = Path(work_dir) / f"{name}.path.txt"
    try:
        path_file.parent.mkdir(parents=True, exist_ok=True)
        path_file.write_text(text)
    except OSError as error:
        raise RetargetError(f"{name}: cannot write its critical path to {path_file}, so no cell was "
                            f"written: {error}") from None
    report(f"retarget {source_name}: critical path in {path_file}")
    if explain:
        report(text.rstrip())

    # Write the target cell
    place(layout, final, label_columns, rules, result.width)
    properties = dict(layout.properties)
    properties["FIXED_BBOX"] = f"0 0 {result.width} {layout.height}"
    properties["LEFsite"] = rules.target.site.name
    properties["generator"] = (f"obmove retarget --rules {rules.path} {source_path}; "
                               "generated, do not edit")
    out_path.parent.mkdir(parents=True, exist_ok=True)
    write_layout(layout, out_path, name, properties)
    report(f"retarget {source_name}: wrote {out_path} after {time.monotonic() - start:.1f} s")

    # Ask Magic for its DRC count as feedback. Remove the written cell when the count
    # fails, since make would otherwise take the cell for a good one on its next run.
    count = None
    if run_magic:
        try:
            count = magic_drc_count(out_path, work_dir)
        except (magic.ExportError, OSError) as error:
            out_path.unlink(missing_ok=True)
            raise RetargetError(f"{name}: the Magic DRC count failed, so {out_path} was removed: "
                                f"{error}") from None
        report(f"retarget {source_name}: Magic full DRC count {count} on the lone cell "
               "(designer feedback, not sign-off)")
    return RetargetResult(name, out_path, len(devices), len(result.graph.names),
                          len(result.graph.arcs), source_width * unit, result.width * unit,
                          result.raw_width * unit, result.uncompacted_width * unit,
                          result.uncompacted_raw_width * unit, count,
                          time.monotonic() - start)
