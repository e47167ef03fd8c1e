import bisect
import re
from pathlib import Path

from liberty.parser import parse_liberty

from ..errors import BitLoomError
from .grid import DELAY_THRESHOLD, SLEW_HIGH, SLEW_LOW, template_name

CELL_START = re.compile(r"^\s*cell\s*\(\s*\"?([\w$]+)\"?\s*\)\s*\{", re.MULTILINE)

TIMING_TABLES = (("cell_rise", "rise", "delay"), ("rise_transition", "rise", "slew"),
                 ("cell_fall", "fall", "delay"), ("fall_transition", "fall", "slew"))
CONSTRAINT_TEMPLATE = "bitloom_constraint_{size}x{size}"
WIDTH_TEMPLATE = "bitloom_width_{size}"
PASSIVE_TEMPLATE = "bitloom_passive_{size}"


class LibertyError(BitLoomError):
    pass


# READING
def text(value):
    """An attribute's value without its quotes."""
    return str(getattr(value, "value", value)).strip('"')


def find(parent, kind, name=None):
    """The one group of a kind (and first argument) under parent, or None; two are an error."""
    groups = parent.get_groups(kind, name)
    if len(groups) > 1:
        raise LibertyError(f"{len(groups)} groups {kind}({name or ''}) where one is expected")
    return groups[0] if groups else None


def read_library(path):
    try:
        source = Path(path).read_text()
    except OSError as error:
        raise LibertyError(f"{path}: {error.strerror}") from None
    try:
        return parse_liberty(source)
    except Exception as error:  # the parser raises lark's own errors
        raise LibertyError(f"{path}: not readable as Liberty ({type(error).__name__})") from None


def cell_span(source, cell, where="Liberty"):
    """Where the group of one cell starts (its line) and ends (after its closing brace)."""
    for match in CELL_START.finditer(source):
        if match.group(1) != cell:
            continue
        depth = 0
        for position in range(match.end() - 1, len(source)):
            if source[position] == "{":
                depth += 1
            elif source[position] == "}":
                depth -= 1
                if depth == 0:
                    return source.rfind("\n", 0, match.start(1)) + 1, position + 1
        raise LibertyError(f"{where}: cell {cell} is not closed")
    raise LibertyError(f"{where}: no cell {cell}")


def read_cell(path, cell):
    """One cell group of a large Liberty file, cut out first so that the parser reads only it."""
    try:
        source = Path(path).read_text()
    except OSError as error:
        raise LibertyError(f"{path}: {error.strerror}") from None
    start, end = cell_span(source, cell, path)
    try:
        library = parse_liberty(f"library (part) {{\n{source[start:end]}\n}}\n")
    except Exception as error:
        raise LibertyError(f"{path}: cell {cell} is not readable ({type(error).__name__})") from None
    return find(library, "cell", cell)


def splice(into, source, cells, where="Liberty"):
    """The Liberty text into with the group of each named cell replaced by that of source. Every
    other line of into is kept as it is."""
    for cell in cells:
        start, end = cell_span(source, cell, f"{where}: new")
        first, last = cell_span(into, cell, where)
        into = into[:first] + source[start:end] + into[last:]
    return into


def cell_group(library, cell, path="Liberty"):
    group = find(library, "cell", cell)
    if group is None:
        raise LibertyError(f"{path}: no cell {cell}")
    return group


def timing_tables(cell, output, pin, path="Liberty", when=""):
    """{(way, delay or slew): (slews, loads, values)} for the timing group of pin to output."""
    pin_group = find(cell, "pin", output)
    if pin_group is None:
        raise LibertyError(f"{path}: no pin {output}")
    for timing in pin_group.get_groups("timing"):
        if text(timing["related_pin"]) != pin or text(timing["when"] or "") != when:
            continue
        tables = {}
        for name, way, kind in TIMING_TABLES:
            group = find(timing, name)
            if group is None:
                raise LibertyError(f"{path}: {output} from {pin} has no {name}")
            tables[(way, kind)] = read_table(group, f"{path}: {output} from {pin}, {name}")
        return tables
    raise LibertyError(f"{path}: no timing of {output} from {pin}" + (f" when {when}" if when else ""))


def timing_group(cell, pin, related, kind, where="Liberty"):
    """The one timing group of pin from related of a timing type; none or several are an error."""
    pin_group = find(cell, "pin", pin)
    found = [timing for timing in (pin_group.get_groups("timing") if pin_group is not None else [])
             if text(timing["related_pin"] or "") == related and text(timing["timing_type"] or "combinational") == kind]
    if len(found) != 1:
        raise LibertyError(f"{where}: {len(found)} {kind} timing groups of {pin} from {related}, where one is expected")
    return found[0]


def power_tables(cell, output, pin, path="Liberty", when=""):
    pin_group = find(cell, "pin", output)
    for power in pin_group.get_groups("internal_power") if pin_group else []:
        if text(power["related_pin"]) == pin and text(power["when"] or "") == when:
            tables = {}
            for way in ("rise", "fall"):
                group = find(power, f"{way}_power")
                if group is None:
                    raise LibertyError(f"{path}: {output} from {pin} has no {way}_power")
                tables[way] = read_table(group, f"{path}: {output} from {pin}, {way}_power")
            return tables
    raise LibertyError(f"{path}: no internal_power of {output} from {pin}" + (f" when {when}" if when else ""))


def read_table(group, where):
    """(slews, loads, values) of a two-index table group."""
    try:
        slews = [float(value) for value in group.get_array("index_1")[0]]
        loads = [float(value) for value in group.get_array("index_2")[0]]
        values = [[float(value) for value in row] for row in group.get_array("values")]
    except (TypeError, ValueError, IndexError):
        raise LibertyError(f"{where}: cannot read the table") from None
    if len(values) != len(slews) or any(len(row) != len(loads) for row in values):
        raise LibertyError(f"{where}: {len(values)} rows for {len(slews)} slews and {len(loads)} loads")
    return slews, loads, values


def interpolate(table, slew, load, where="table"):
    """Bilinear between the four entries around a point inside the table, as a timer reads it."""
    slews, loads, values = table
    if not (slews[0] <= slew <= slews[-1] and loads[0] <= load <= loads[-1]):
        raise LibertyError(f"{where}: slew {slew} ns, load {load} pF lies outside the table")
    i = min(max(bisect.bisect_right(slews, slew) - 1, 0), len(slews) - 2)
    j = min(max(bisect.bisect_right(loads, load) - 1, 0), len(loads) - 2)
    x = (slew - slews[i]) / (slews[i + 1] - slews[i])
    y = (load - loads[j]) / (loads[j + 1] - loads[j])
    return ((1 - x) * (1 - y) * values[i][j] + x * (1 - y) * values[i + 1][j]
            + (1 - x) * y * values[i][j + 1] + x * y * values[i + 1][j + 1])


# WRITING
def _number(value):
    return f"{value:.6g}"


def _index(values):
    return ", ".join(_number(value) for value in values)


def _table_lines(kind, template, slews, loads, values, indent):
    pad = " " * indent
    rows = [f'{pad}    "{_index(row)}"' for row in values]
    return ([f"{pad}{kind} ({template}) {{",
             f'{pad}  index_1 ("{_index(slews)}");',
             f'{pad}  index_2 ("{_index(loads)}");',
             f"{pad}  values ( \\"]
            + [row + (", \\" if position < len(rows) - 1 else " \\") for position, row in enumerate(rows)]
            + [f"{pad}  );", f"{pad}}}"])


def write_liberty(path, name, corner, results, slews, loads, source):
    """A Liberty file for one corner, with the kit's units and thresholds."""
    library = f"{name}_{corner.name}"
    delay_template = template_name(slews, loads)
    power_template = f"{delay_template}_power"
    lines = [
        f"/* Generated by bit-loom characterise from ngspice runs on {source} */",
        f"library ({library}) {{",
        '  comment : "bit-loom slices for IHP SG13G2";',
        "  delay_model : table_lookup;",
        "  capacitive_load_unit (1,pf);",
        '  current_unit : "1uA";',
        '  leakage_power_unit : "1pW";',
        '  pulling_resistance_unit : "1kohm";',
        '  time_unit : "1ns";',
        '  voltage_unit : "1V";',
        "  default_cell_leakage_power : 0;",
        "  default_fanout_load : 1;",
        "  default_inout_pin_cap : 0.006;",
        "  default_input_pin_cap : 0.006;",
        "  default_leakage_power_density : 0;",
        f"  default_max_capacitance : {_number(loads[-1])};",
        "  default_max_fanout : 8;",
        f"  default_max_transition : {_number(slews[-1])};",
        "  default_output_pin_cap : 0;",
        "  in_place_swap_mode : match_footprint;",
    ]

    def threshold(key, share):
        return [f"  {key}_pct_fall : {share * 100:g};", f"  {key}_pct_rise : {share * 100:g};"]

    lines += threshold("input_threshold", DELAY_THRESHOLD)
    lines += ["  nom_process : 1;", f"  nom_temperature : {corner.temp:g};", f"  nom_voltage : {corner.vdd:g};"]
    lines += threshold("output_threshold", DELAY_THRESHOLD)
    lines.append("  slew_derate_from_library : 1;")
    lines += threshold("slew_lower_threshold", SLEW_LOW) + threshold("slew_upper_threshold", SLEW_HIGH)
    lines += [
        f"  operating_conditions ({library}) {{",
        "    process : 1;",
        f"    temperature : {corner.temp:g};",
        f"    voltage : {corner.vdd:g};",
        "  }",
        f"  default_operating_conditions : {library};",
        f"  lu_table_template ({delay_template}) {{",
        "    variable_1 : input_net_transition;",
        "    variable_2 : total_output_net_capacitance;",
        f'    index_1 ("{_index(slews)}");',
        f'    index_2 ("{_index(loads)}");',
        "  }",
        f"  power_lut_template ({power_template}) {{",
        "    variable_1 : input_transition_time;",
        "    variable_2 : total_output_net_capacitance;",
        f'    index_1 ("{_index(slews)}");',
        f'    index_2 ("{_index(loads)}");',
        "  }",
    ]
    registered = [result for result in results if getattr(result, "sequential", None)]
    if registered:
        constraint = registered[0].sequential.constraint_slews
        if any(result.sequential.constraint_slews != constraint for result in registered):
            raise LibertyError(f"{library}: cells with different constraint slews")
        lines += [
            f"  lu_table_template ({CONSTRAINT_TEMPLATE.format(size=len(constraint))}) {{",
            "    variable_1 : constrained_pin_transition;",
            "    variable_2 : related_pin_transition;",
            f'    index_1 ("{_index(constraint)}");',
            f'    index_2 ("{_index(constraint)}");',
            "  }",
            f"  lu_table_template ({WIDTH_TEMPLATE.format(size=len(constraint))}) {{",
            "    variable_1 : constrained_pin_transition;",
            f'    index_1 ("{_index(constraint)}");',
            "  }",
            f"  power_lut_template ({PASSIVE_TEMPLATE.format(size=len(slews))}) {{",
            "    variable_1 : input_transition_time;",
            f'    index_1 ("{_index(slews)}");',
            "  }",
        ]
    for result in sorted(results, key=lambda result: result.cell.name):
        if getattr(result, "sequential", None):
            lines += _register_lines(result, delay_template, power_template, slews, loads)
        else:
            lines += _cell_lines(result, delay_template, power_template, slews, loads)
    lines.append("}")
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("\n".join(lines) + "\n")
    return Path(path)


def _when(levels):
    return "&".join(pin if level else f"!{pin}" for pin, level in levels.items())


def _cell_lines(result, delay_template, power_template, slews, loads):
    cell = result.cell
    leakage = [power for _, power in result.leakage]
    lines = [f"  cell ({cell.name}) {{", f"    area : {_number(cell.area)};",
             f"    cell_leakage_power : {_number(sum(leakage) / len(leakage))};"]
    if not cell.functions:
        lines += ["    dont_touch : true;", "    dont_use : true;"]
    if cell.inputs:
        for levels, power in result.leakage:
            lines += ["    leakage_power () {", f"      value : {_number(power)};",
                      f'      when : "{_when(levels)}";', "    }"]

    for pin in cell.inputs:
        lines += [f"    pin ({pin}) {{", "      direction : input;"]
        lines += _pin_lines(result.capacitance[pin], slews)
        lines.append("    }")

    for output in cell.outputs:
        lines += [f"    pin ({output}) {{", "      direction : output;",
                  f'      function : "{cell.functions[output].text}";',
                  f"      max_capacitance : {_number(loads[-1])};",
                  f"      min_capacitance : {_number(loads[0])};"]
        arcs = [arc for arc in result.arcs if arc.arc.output == output]
        for arc in arcs:
            lines += ["      timing () {", f'        related_pin : "{arc.arc.pin}";',
                      f"        timing_sense : {arc.arc.sense};", "        timing_type : combinational;"]
            if arc.arc.when:
                lines += [f'        when : "{arc.arc.when}";', f'        sdf_cond : "{arc.arc.when}";']
            for kind, way, measure in TIMING_TABLES:
                tables = arc.rise if way == "rise" else arc.fall
                lines += _table_lines(kind, delay_template, slews, loads, getattr(tables, measure), 8)
            lines.append("      }")
        for arc in arcs:
            lines += ["      internal_power () {", f'        related_pin : "{arc.arc.pin}";']
            if arc.arc.when:
                lines.append(f'        when : "{arc.arc.when}";')
            lines += _table_lines("rise_power", power_template, slews, loads, arc.rise.energy, 8)
            lines += _table_lines("fall_power", power_template, slews, loads, arc.fall.energy, 8)
            lines.append("      }")
        lines.append("    }")

    lines += _passive_lines(result)
    lines.append("  }")
    return lines


def _vector_lines(kind, template, index, values, indent):
    pad = " " * indent
    return [f"{pad}{kind} ({template}) {{", f'{pad}  index_1 ("{_index(index)}");',
            f'{pad}  values ("{_index(values)}");', f"{pad}}}"]


def _capacitance_lines(capacitance):
    return [f"      capacitance : {_number((capacitance['rise'] + capacitance['fall']) / 2)};",
            f"      rise_capacitance : {_number(capacitance['rise'])};",
            f"      rise_capacitance_range ({_index(capacitance['rise_range'])});",
            f"      fall_capacitance : {_number(capacitance['fall'])};",
            f"      fall_capacitance_range ({_index(capacitance['fall_range'])});"]


def _pin_lines(capacitance, slews):
    return _capacitance_lines(capacitance) + [f"      max_transition : {_number(slews[-1])};"]


def _passive_lines(result):
    """The ports that cross the slice, as inout pins with the capacitance that they present."""
    lines = []
    for port in result.cell.passive:
        if port not in result.capacitance:
            raise LibertyError(f"{result.cell.name}: {port} has no measured capacitance")
        lines += [f"    pin ({port}) {{", "      direction : inout;"]
        lines += _capacitance_lines(result.capacitance[port]) + ["    }"]
    return lines


def _register_lines(result, delay_template, power_template, slews, loads):
    """A flip-flop in the forms of the kit's own: edge and clear arcs on the outputs, constraints
    on the inputs against the clock, pulse widths, the period on the clock pin and an ff group."""
    cell = result.cell
    register = cell.register
    figures = result.sequential
    constraint = figures.constraint_slews
    constraint_template = CONSTRAINT_TEMPLATE.format(size=len(constraint))
    width_template = WIDTH_TEMPLATE.format(size=len(constraint))
    passive_template = PASSIVE_TEMPLATE.format(size=len(slews))
    leakage = [power for _, power in figures.leakage]
    lines = [f"  cell ({cell.name}) {{", f"    area : {_number(cell.area)};",
             f"    cell_leakage_power : {_number(sum(leakage) / len(leakage))};"]
    for levels, power in figures.leakage:
        lines += ["    leakage_power () {", f"      value : {_number(power)};", f'      when : "{_when(levels)}";',
                  "    }"]

    def passive(pin):
        found = []
        for when, energy in figures.passive.get(pin, []):
            found.append("      internal_power () {")
            if when:
                found.append(f'        when : "{when}";')
            for way in ("rise", "fall"):
                if way in energy:
                    found += _vector_lines(f"{way}_power", passive_template, slews, energy[way], 8)
            found.append("      }")
        return found

    def constraints(pin):
        found = []
        for (constrained, kind), ways in sorted(figures.constraints.items()):
            if constrained != pin:
                continue
            found += ["      timing () {", f'        related_pin : "{register.clock}";', f"        timing_type : {kind};"]
            for way in ("rise", "fall"):
                if way in ways:
                    found += _table_lines(f"{way}_constraint", constraint_template, constraint, constraint,
                                          ways[way], 8)
            found.append("      }")
        if pin in figures.widths:
            found += ["      timing () {", f'        related_pin : "{pin}";', "        timing_type : min_pulse_width;"]
            for way in ("rise", "fall"):
                if way in figures.widths[pin]:
                    found += _vector_lines(f"{way}_constraint", width_template, constraint,
                                           figures.widths[pin][way], 8)
            found.append("      }")
        return found

    for pin in cell.inputs:
        lines += [f"    pin ({pin}) {{", "      direction : input;"]
        if pin == register.clock:
            lines.append("      clock : true;")
        elif pin in register.data:
            lines.append("      nextstate_type : data;")
        lines += _pin_lines(result.capacitance[pin], slews)
        if pin == register.clock and figures.period is not None:
            lines.append(f"      min_period : {_number(figures.period)};")
        lines += constraints(pin)
        lines += passive(pin)
        lines.append("    }")

    for output in cell.outputs:
        lines += [f"    pin ({output}) {{", "      direction : output;",
                  f'      function : "{cell.functions[output].text}";',
                  f"      max_capacitance : {_number(loads[-1])};",
                  f"      min_capacitance : {_number(loads[0])};"]
        arcs = figures.arcs[output]
        for arc in arcs:
            lines += ["      timing () {", f'        related_pin : "{arc.related}";',
                      f"        timing_sense : {arc.sense};", f"        timing_type : {arc.kind};"]
            for kind, way, measure in TIMING_TABLES:
                if way in arc.tables:
                    lines += _table_lines(kind, delay_template, slews, loads, arc.tables[way][measure], 8)
            lines.append("      }")
        for arc in arcs:
            lines += ["      internal_power () {", f'        related_pin : "{arc.related}";']
            for way in ("rise", "fall"):
                if way in arc.tables:
                    lines += _table_lines(f"{way}_power", power_template, slews, loads, arc.tables[way]["energy"], 8)
            lines.append("      }")
        lines.append("    }")

    lines += _passive_lines(result)
    lines += [f"    ff ({register.state}, {register.inverse}) {{", f'      clocked_on : "{register.clock}";',
              f'      next_state : "{register.next_state.text}";']
    if register.clear:
        lines.append(f'      clear : "{"" if register.clear_level else "!"}{register.clear}";')
    if register.preset:
        lines.append(f'      preset : "{"" if register.preset_level else "!"}{register.preset}";')
    lines += ["    }", "  }"]
    return lines
