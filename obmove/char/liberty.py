"""Liberty model and writer."""

from dataclasses import dataclass, field

# Thresholds of the PDK's hd Liberty, in percent of the supply
THRESHOLDS = {
    "input_threshold_pct_rise": 50.0, "input_threshold_pct_fall": 50.0,
    "output_threshold_pct_rise": 50.0, "output_threshold_pct_fall": 50.0,
    "slew_lower_threshold_pct_rise": 20.0, "slew_lower_threshold_pct_fall": 20.0,
    "slew_upper_threshold_pct_rise": 80.0, "slew_upper_threshold_pct_fall": 80.0,
}
SLEW_SPAN = 0.6  # share of the swing between the slew thresholds
PROCESS_NUMBERS = {"tt": 1.0, "ss": 1.0, "ff": 1.0, "sf": 1.0, "fs": 1.0}


@dataclass
class Table:
    """A lookup table in ns, pF and pJ; index_2 is None for one variable."""
    variables: tuple[str, ...]
    index_1: list[float]
    values: list[list[float]]
    index_2: list[float] | None = None


@dataclass
class Timing:
    related_pin: str
    timing_type: str
    tables: dict[str, Table]
    timing_sense: str | None = None
    degrade_pct: float | None = None


@dataclass
class Power:
    related_pin: str | None
    rise: Table
    fall: Table


@dataclass
class Pin:
    name: str
    direction: str
    function: str | None = None
    clock: bool = False
    rise_capacitance: float | None = None
    fall_capacitance: float | None = None
    max_transition: float | None = None
    max_capacitance: float | None = None
    timings: list[Timing] = field(default_factory=list)
    powers: list[Power] = field(default_factory=list)


@dataclass
class Cell:
    name: str
    area: float
    pins: list[Pin] = field(default_factory=list)
    pg_pins: list[str] = field(default_factory=lambda: ["VGND", "VNB", "VPB", "VPWR"])
    leakage: list[tuple[str, float]] = field(default_factory=list)
    flop: tuple[str, str] | None = None  # clocked_on, next_state
    cell_type: str | None = None  # is_tap, tie or None
    notes: list[str] = field(default_factory=list)


@dataclass
class Library:
    name: str
    corner: str
    process: str
    voltage: float
    temperature: float
    generated_by: str
    cells: list[Cell] = field(default_factory=list)


def number(value):
    return f"{value:.10f}".rstrip("0").rstrip(".") if abs(value) >= 1e-4 or value == 0 else f"{value:.6e}"


def quoted_list(values):
    return '"' + ", ".join(number(value) for value in values) + '"'


def template_name(table):
    """Name a table template by its variables and size."""
    short = {"input_net_transition": "slew", "total_output_net_capacitance": "load",
             "input_transition_time": "slew", "related_pin_transition": "clock_slew",
             "constrained_pin_transition": "data_slew"}
    parts = [short[variable] for variable in table.variables]
    sizes = [len(table.index_1)] + ([len(table.index_2)] if table.index_2 is not None else [])
    kind = "power" if table.variables[0] == "input_transition_time" else "timing"
    return kind + "_" + "_".join(parts) + "_" + "x".join(str(size) for size in sizes)


def collect_templates(library):
    """Return every table template the library uses, by name."""
    templates = {}
    for cell in library.cells:
        for pin in cell.pins:
            tables = [table for timing in pin.timings for table in timing.tables.values()]
            tables += [table for power in pin.powers for table in (power.rise, power.fall)]
            for table in tables:
                kind = "power_lut_template" if table.variables[0] == "input_transition_time" else "lu_table_template"
                templates[template_name(table)] = (kind, table)
    return templates


def write_table(lines, indent, name, table):
    pad = " " * indent
    lines.append(f'{pad}{name} ("{template_name(table)}") {{')
    lines.append(f"{pad}    index_1({quoted_list(table.index_1)});")
    if table.index_2 is not None:
        lines.append(f"{pad}    index_2({quoted_list(table.index_2)});")
    # Write a one-variable table as one row
    if table.index_2 is None:
        rows = [quoted_list([value for row in table.values for value in row])]
    else:
        rows = [quoted_list(row) for row in table.values]
    lines.append(f"{pad}    values(" + (", \\\n" + pad + "           ").join(rows) + ");")
    lines.append(f"{pad}}}")


def write_pin(lines, pin):
    lines.append(f'        pin ("{pin.name}") {{')
    lines.append(f'            direction : "{pin.direction}";')
    if pin.function:
        lines.append(f'            function : "{pin.function}";')
    if pin.direction == "input":
        lines.append(f'            clock : "{"true" if pin.clock else "false"}";')
    if pin.rise_capacitance is not None:
        capacitance = (pin.rise_capacitance + pin.fall_capacitance) / 2
        lines.append(f"            capacitance : {number(capacitance)};")
        lines.append(f"            rise_capacitance : {number(pin.rise_capacitance)};")
        lines.append(f"            fall_capacitance : {number(pin.fall_capacitance)};")
    if pin.max_transition is not None:
        lines.append(f"            max_transition : {number(pin.max_transition)};")
    if pin.max_capacitance is not None:
        lines.append(f"            max_capacitance : {number(pin.max_capacitance)};")
    lines.append('            related_ground_pin : "VGND";')
    lines.append('            related_power_pin : "VPWR";')
    for power in pin.powers:
        lines.append("            internal_power () {")
        if power.related_pin:
            lines.append(f'                related_pin : "{power.related_pin}";')
        write_table(lines, 16, "rise_power", power.rise)
        write_table(lines, 16, "fall_power", power.fall)
        lines.append("            }")
    for timing in pin.timings:
        lines.append("            timing () {")
        lines.append(f'                related_pin : "{timing.related_pin}";')
        lines.append(f'                timing_type : "{timing.timing_type}";')
        if timing.timing_sense:
            lines.append(f'                timing_sense : "{timing.timing_sense}";')
        if timing.degrade_pct is not None:
            lines.append(f"                violation_delay_degrade_pct : {number(timing.degrade_pct)};")
        for name, table in timing.tables.items():
            write_table(lines, 16, name, table)
        lines.append("            }")
    lines.append("        }")


def write_cell(lines, cell):
    lines.append(f'    cell ("{cell.name}") {{')
    for note in cell.notes:
        lines.append(f"        /* {note} */")
    lines.append(f"        area : {number(cell.area)};")
    if cell.cell_type == "tap":
        lines.append("        is_physical_only : true;")
    if cell.leakage:
        average = sum(value for _, value in cell.leakage) / len(cell.leakage)
        lines.append(f"        cell_leakage_power : {number(average)};")
        for when, value in cell.leakage:
            lines.append("        leakage_power () {")
            if when:
                lines.append(f'            when : "{when}";')
            lines.append(f"            value : {number(value)};")
            lines.append("        }")
    if cell.flop is not None:
        lines.append('        ff ("IQ", "IQ_N") {')
        lines.append(f'            clocked_on : "{cell.flop[0]}";')
        lines.append(f'            next_state : "{cell.flop[1]}";')
        lines.append("        }")
    for pg_pin in cell.pg_pins:
        pg_type = {"VGND": "primary_ground", "VPWR": "primary_power", "VNB": "pwell",
                   "VPB": "nwell"}[pg_pin]
        lines.append(f'        pg_pin ("{pg_pin}") {{')
        lines.append(f'            pg_type : "{pg_type}";')
        lines.append(f'            voltage_name : "{pg_pin}";')
        if pg_type in ("pwell", "nwell"):
            lines.append('            physical_connection : "device_layer";')
        lines.append("        }")
    for pin in cell.pins:
        write_pin(lines, pin)
    lines.append("    }")


def write_library(library):
    """Return the Liberty text of a characterised library."""
    lines = [f"/* {library.generated_by} */",
             f'library ("{library.name}") {{',
             '    technology ("cmos");',
             '    delay_model : "table_lookup";',
             '    time_unit : "1ns";',
             '    voltage_unit : "1V";',
             '    current_unit : "1mA";',
             '    pulling_resistance_unit : "1kohm";',
             '    leakage_power_unit : "1nW";',
             '    capacitive_load_unit (1, "pf");',
             "    slew_derate_from_library : 1;"]
    lines += [f"    {key} : {number(value)};" for key, value in THRESHOLDS.items()]
    lines += [f"    nom_process : {number(PROCESS_NUMBERS[library.process])};",
              f"    nom_voltage : {number(library.voltage)};",
              f"    nom_temperature : {number(library.temperature)};",
              f'    default_operating_conditions : "{library.corner}";',
              f'    operating_conditions ("{library.corner}") {{',
              f"        process : {number(PROCESS_NUMBERS[library.process])};",
              f"        voltage : {number(library.voltage)};",
              f"        temperature : {number(library.temperature)};",
              "    }",
              f'    voltage_map ("VPWR", {number(library.voltage)});',
              f'    voltage_map ("VPB", {number(library.voltage)});',
              '    voltage_map ("VGND", 0);',
              '    voltage_map ("VNB", 0);']

    # Declare each table template once
    for name, (kind, table) in sorted(collect_templates(library).items()):
        lines.append(f'    {kind} ("{name}") {{')
        for number_index, variable in enumerate(table.variables, start=1):
            lines.append(f"        variable_{number_index} : {variable};")
        lines.append(f"        index_1({quoted_list(table.index_1)});")
        if table.index_2 is not None:
            lines.append(f"        index_2({quoted_list(table.index_2)});")
        lines.append("    }")

    for cell in library.cells:
        write_cell(lines, cell)
    lines.append("}")
    return "\n".join(lines) + "\n"
