"""Critical path report of the retargeter."""


def path_text(name, result, layout, template):
    """Write the chain of arcs that sets a cell's width, one step to a line pair."""
    unit = layout.unit_um
    names = result.graph.names
    sites = round(result.width * unit / template.site.width)
    lines = [f"{name}: {sites} sites, {result.width * unit:.3f} um wide",
             "",
             "Critical path from the left side. Each step gives the distance it adds, the",
             "position it reaches, its rule or reason, and the two edges it joins. Shapes",
             "are named by target layer, then source layer and source rectangle in um.",
             "",
             f"{'adds um':>9} {'at um':>8}  step"]

    # List each step with the edges it joins
    position = 0
    for step in result.path:
        position += step.distance
        lines.append(f"{step.distance * unit:9.3f} {position * unit:8.3f}  {step.reason}")
        if step.tail == step.head:
            lines.append(f"{'':20}at {names[step.tail]}")
        else:
            lines.append(f"{'':20}from {names[step.tail]}")
            lines.append(f"{'':20}to {names[step.head]}")
    lines.append("")
    return "\n".join(lines)
