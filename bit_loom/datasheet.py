import re
from pathlib import Path

from .errors import BitLoomError
from .characterise.liberty import (LibertyError, cell_group, find, interpolate, read_library, read_table, text,
                                   timing_group)
from .characterise.sequential import SequentialError, toggling_clock_power
from .paths import shown
from .specify import along, constraint, read_curve, related_pin, timing_kind

# The tables of a datasheet: one input slew and five loads, read as a timer reads them
SLEW_NS = 0.0966
LOADS_PF = (0.001, 0.008, 0.0234, 0.0648, 0.18)

# Layout picture
PIXELS_PER_UM = 60
MARGIN_UM = 2.0             # frame shown right of the slice's own shapes
LEAST_WINDOW_UM = 12.0      # reaches the first VDD strap
SWATCH = (24, 16)           # legend swatch in pixels
TEXT_DATATYPE = 25

# Matplotlib writes its version into a PNG unless told not to, and a rebuilt picture must
# match the committed one byte for byte.
PNG_METADATA = {"Software": None}
DPI = 100

LEF_PIN = re.compile(r"^\s*PIN\s+(\S+)(.*?)^\s*END\s+\1\b", re.MULTILINE | re.DOTALL)
LEF_WORD = re.compile(r"^\s*(DIRECTION|USE)\s+(\w+)\s*;", re.MULTILINE)
ROLES = {"POWER": "supply", "GROUND": "ground", "ANALOG": "analog", "SIGNAL": "signal"}

# Output edges of each kind of arc
WAYS = {"combinational": ("rise", "fall"), "rising_edge": ("rise", "fall"), "falling_edge": ("rise", "fall"),
        "clear": ("fall",), "preset": ("rise",)}
NAME = re.compile(r"[A-Za-z_]\w*")


class DatasheetError(BitLoomError):
    pass


def _lef_pins(path):
    try:
        source = Path(path).read_text()
    except OSError as error:
        raise DatasheetError(f"{path}: {error.strerror}") from None
    pins = {}
    for match in LEF_PIN.finditer(source):
        words = dict(LEF_WORD.findall(match.group(2)))
        pins[match.group(1)] = (words.get("DIRECTION", "INOUT").lower(), ROLES.get(words.get("USE", "SIGNAL"), "signal"))
    if not pins:
        raise DatasheetError(f"{path}: no PIN")
    return pins


def _groups(libraries, cell):
    groups = {}
    for corner, path in libraries.items():
        try:
            groups[corner] = cell_group(read_library(path), cell, shown(path))
        except LibertyError as error:
            raise DatasheetError(str(error)) from None
    return groups


def _arc(pin, timing, where):
    """(label, output edges, delay and slew tables, energy tables) of one timing group of an output."""
    output = str(pin.args[0])
    kind = timing_kind(timing)
    related = related_pin(timing, f"{where} {output} {kind}")
    when = text(timing["when"] or "")
    where = f"{where} {related} to {output}"
    if kind not in WAYS:
        raise LibertyError(f"{where}: timing_type {kind} is not supported")
    ways = WAYS[kind]
    label = f"{related} to {output}"
    if kind in ("rising_edge", "falling_edge"):
        label = f"{related} {kind.split('_')[0]} to {output}"
    elif kind != "combinational":
        sense = text(timing["timing_sense"] or "")
        if sense not in ("positive_unate", "negative_unate"):
            raise LibertyError(f"{where}: a {kind} arc must be positive_unate or negative_unate, not '{sense}'")
        rising = (ways[0] == "rise") == (sense == "positive_unate")
        label = f"{related} {'rising' if rising else 'falling'} to {output} ({kind})"
    label += f" when {when}" if when else ""

    tables = {}
    for way in ways:
        for name, figure in ((f"cell_{way}", "delay"), (f"{way}_transition", "slew")):
            group = find(timing, name)
            if group is None:
                raise LibertyError(f"{where}: no {name}")
            tables[(way, figure)] = read_table(group, f"{where}, {name}")
    for power in pin.get_groups("internal_power"):
        if text(power["related_pin"] or "") == related and text(power["when"] or "") == when:
            energy = {}
            for way in ways:
                group = find(power, f"{way}_power")
                if group is None:
                    raise LibertyError(f"{where}: no {way}_power")
                energy[way] = read_table(group, f"{where}, {way}_power")
            return label, ways, tables, energy
    raise LibertyError(f"{where}: no internal_power" + (f" when {when}" if when else ""))


def _flop(group, where):
    """The ff group's pins: clock, edge, data pins, (pin, active level, kind) of each asynchronous
    input, and the outputs of the state and of its inverse."""
    flops = group.get_groups("ff")
    if not flops:
        return None
    if len(flops) > 1:
        raise LibertyError(f"{where}: {len(flops)} ff groups where one is expected")
    flop = flops[0]
    states = [str(name).strip('"') for name in flop.args]
    if flop["clocked_on"] is None or flop["next_state"] is None:
        raise LibertyError(f"{where}: ff needs clocked_on and next_state")
    inputs = [str(pin.args[0]) for pin in group.get_groups("pin") if text(pin["direction"]) == "input"]
    clock = text(flop["clocked_on"]).strip()
    edge = "falling" if clock.startswith("!") else "rising"
    clock = clock.lstrip("!").strip()
    if clock not in inputs:
        raise LibertyError(f"{where}: ff clocked_on {clock} is not an input pin")
    data = [name for name in dict.fromkeys(NAME.findall(text(flop["next_state"]))) if name in inputs]
    resets = []
    for kind in ("clear", "preset"):
        if flop[kind] is not None:
            value = text(flop[kind]).strip()
            pin = value.lstrip("!").strip()
            if pin not in inputs:
                raise LibertyError(f"{where}: ff {kind} must be one input pin or its inverse, not '{value}'")
            resets.append((pin, "low" if value.startswith("!") else "high", kind))
    outputs = {}
    for pin in group.get_groups("pin"):
        function = text(pin["function"] or "")
        if function in states[:2]:
            outputs[str(pin.args[0])] = states.index(function)
    if not outputs:
        raise LibertyError(f"{where}: no output pin has the function {states[0]}")
    return {"clock": clock, "edge": edge, "data": data, "resets": resets, "outputs": outputs}


def _find_timing(group, pin, kind, related, where):
    return timing_group(group, pin, related, kind, where)


def _checks(group, flop, where, slew):
    """[(label, value in ns)] of the flip-flop's timing checks."""
    clock, edge = flop["clock"], flop["edge"]
    opposite = {"clear": "preset", "preset": "clear"}
    for pin, _, kind in flop["resets"]:
        for output, state in flop["outputs"].items():
            _find_timing(group, output, kind if state == 0 else opposite[kind], pin, where)

    def read(pin, kind, related, way):
        timing = _find_timing(group, pin, kind, related, where)
        return constraint(timing, f"{way}_constraint", f"{where} {pin} {kind} from {related}", slew)

    rows = []
    for pin in flop["data"]:
        for check in ("setup", "hold"):
            for way, word in (("rise", "rising"), ("fall", "falling")):
                rows.append((f"{check}, {pin} {word} to {clock} {edge}", read(pin, f"{check}_{edge}", clock, way)))
    for pin, level, _ in flop["resets"]:
        release, word = ("rise", "rising") if level == "low" else ("fall", "falling")
        for check in ("recovery", "removal"):
            rows.append((f"{check}, {pin} {word} to {clock} {edge}", read(pin, f"{check}_{edge}", clock, release)))
    for way, level in (("rise", "high"), ("fall", "low")):
        rows.append((f"pulse width, {clock} {level}", read(clock, "min_pulse_width", clock, way)))
    for pin, level, _ in flop["resets"]:
        way = "fall" if level == "low" else "rise"
        rows.append((f"pulse width, {pin} {level}", read(pin, "min_pulse_width", pin, way)))
    period = find(group, "pin", clock)["min_period"]
    if period is None:
        raise LibertyError(f"{where}: {clock} has no min_period")
    try:
        rows.append((f"period, {clock}", float(period)))
    except ValueError:
        raise LibertyError(f"{where}: {clock} min_period '{period}' is not a number") from None
    return rows


def _toggle_energy(group, flop, where, slew, loads):
    """Internal energy of a clock cycle in which the outputs change, at each load on every output:
    the clock pin's own rise and fall energy while the outputs toggle and the mean of the two
    output edges."""
    clock = flop["clock"]
    try:
        power = toggling_clock_power(group, where)
    except SequentialError as error:
        raise LibertyError(str(error)) from None
    clock_energy = 0.0
    for way in ("rise", "fall"):
        table = find(power, f"{way}_power")
        if table is None:
            raise LibertyError(f"{where}: {clock} internal_power has no {way}_power")
        name = f"{where} {clock} internal_power, {way}_power"
        clock_energy += along(read_curve(table, name), slew, name)
    energies = []
    for load in loads:
        edges = {"rise": 0.0, "fall": 0.0}
        for output, state in flop["outputs"].items():
            output_pin = find(group, "pin", output)
            timing = _find_timing(group, output, f"{flop['edge']}_edge", clock, where)
            _, _, _, energy = _arc(output_pin, timing, where)
            # the state rising takes its inverse falling
            for way in ("rise", "fall"):
                other = way if state == 0 else {"rise": "fall", "fall": "rise"}[way]
                edges[way] += interpolate(energy[other], slew, load, where)
        energies.append(clock_energy + (edges["rise"] + edges["fall"]) / 2)
    return energies


def write_datasheet(cell, about, libraries, lef, size, out, pictures=None):
    """A one-page datasheet of a slice, from its Liberty at each corner and its LEF.

    libraries maps a corner to its Liberty; size is (width, height, used width) in um. pictures, when
    given, is (gds, layer properties, right end of the slice's own shapes in um) and draws the layout
    and a delay plot beside the datasheet.
    """
    groups = _groups(libraries, cell)
    first = next(iter(groups.values()))
    try:
        flops = {corner: _flop(group, f"{shown(libraries[corner])}: {cell}") for corner, group in groups.items()}
    except LibertyError as error:
        raise DatasheetError(str(error)) from None
    flop = flops[next(iter(groups))]
    pins = _lef_pins(lef)
    width, height, used = size
    lines = [f"# {cell}", "", f"{about[0].upper()}{about[1:]}, one column pitch wide. "
             "This datasheet is generated by `bit-loom datasheet` from the Liberty and LEF of the slice.", ""]

    # FUNCTION AND PINS
    outputs = [pin for pin in first.get_groups("pin") if text(pin["direction"]) == "output"]
    if outputs:
        lines += ["| output | function |", "|---|---|"]
        lines += [f"| {pin.args[0]} | {text(pin['function'])} |" for pin in outputs]
        lines.append("")
    if flop:
        state = first.get_groups("ff")[0]
        lines += ["| flip-flop | clocked on | next state | clear | preset |", "|---|---|---|---|---|",
                  f"| {', '.join(str(name).strip(chr(34)) for name in state.args)} | " + " | ".join(
                      text(state[key]) if state[key] is not None else "" for key in
                      ("clocked_on", "next_state", "clear", "preset")) + " |", ""]
    corners = list(groups)
    lines += ["| pin | direction | use | " + " | ".join(f"capacitance at {corner} (fF)" for corner in corners) + " |",
              "|---|---|---|" + "---|" * len(corners)]
    for name, (direction, role) in pins.items():
        values = []
        for corner in corners:
            pin = find(groups[corner], "pin", name)
            capacitance = pin["capacitance"] if pin is not None else None
            values.append(f"{float(capacitance) * 1e3:.2f}" if capacitance is not None else "")
        lines.append(f"| {name} | {direction} | {role} | " + " | ".join(values) + " |")
    lines += ["", "| width (um) | height (um) | area (um2) | used width (um) |", "|---|---|---|---|",
              f"| {width:.2f} | {height:.2f} | {width * height:.1f} | {used:.2f} |", ""]
    if pictures:
        gds, properties, reach = pictures
        window = _window(reach)
        lines += [f"![Layout of {cell}, x from 0 to {window:.2f} um]({cell}_layout.png)", ""]
        if used:
            lines += [f"The picture shows the left {window:.2f} um of the slice, with its devices and wiring "
                      "and the frame beside them. The rest of the slice holds the frame alone.", ""]
        else:
            lines += [f"The slice has no devices, and the picture shows the left {window:.2f} um of its frame.", ""]

    # TIMING AND ENERGY
    checks = {}
    for corner, group in groups.items():
        where = f"{shown(libraries[corner])}: {cell}"
        rows = []
        try:
            for output in outputs:
                pin = find(group, "pin", str(output.args[0]))
                if pin is None:
                    raise LibertyError(f"{where}: no pin {output.args[0]}")
                for timing in pin.get_groups("timing"):
                    arc, ways, tables, energy = _arc(pin, timing, where)
                    for figure in ("delay", "slew"):
                        for way in ways:
                            rows.append(f"| {arc} | {figure}, {way} (ps) | " + " | ".join(
                                f"{interpolate(tables[(way, figure)], SLEW_NS, load, where) * 1e3:.1f}"
                                for load in LOADS_PF) + " |")
                    for way in ways:
                        rows.append(f"| {arc} | energy, {way} (fJ) | " + " | ".join(
                            f"{interpolate(energy[way], SLEW_NS, load, where) * 1e3:.2f}" for load in LOADS_PF) + " |")
            if flops[corner]:
                toggle = _toggle_energy(group, flops[corner], where, SLEW_NS, LOADS_PF)
                rows.append(f"| {flops[corner]['clock']} {flops[corner]['edge']}, outputs toggling | "
                            "energy per toggle (fJ) | " + " | ".join(f"{value * 1e3:.2f}" for value in toggle) + " |")
                checks[corner] = _checks(group, flops[corner], where, SLEW_NS)
        except LibertyError as error:
            raise DatasheetError(str(error)) from None
        if rows:
            lines += [f"At {corner}, input slew {SLEW_NS * 1e3:g} ps:", "",
                      "| arc | figure | " + " | ".join(f"{load * 1e3:g} fF" for load in LOADS_PF) + " |",
                      "|---|---|" + "---|" * len(LOADS_PF)] + rows + [""]
    if checks:
        labels = [[label for label, _ in rows] for rows in checks.values()]
        if any(names != labels[0] for names in labels):
            raise DatasheetError(f"{cell}: the corners' Liberty files have different timing checks")
        lines += [f"The timing checks at input slew {SLEW_NS * 1e3:g} ps on both pins:", "",
                  "| check | " + " | ".join(f"{corner} (ps)" for corner in checks) + " |",
                  "|---|" + "---|" * len(checks)]
        for number, label in enumerate(labels[0]):
            values = [f"{rows[number][1] * 1e3:.1f}" for rows in checks.values()]
            lines.append(f"| {label} | " + " | ".join(values) + " |")
        lines += ["", "The energy per toggle is the internal energy of one clock cycle in which the outputs "
                  "change, each output at the column's load. It is the clock pin's own rise and fall energy "
                  "and the mean of the outputs' energies from the clock edge over the two directions.", ""]

    if pictures and outputs:
        lines += [f"![Delay of {cell} against load at input slew {SLEW_NS * 1e3:g} ps]({cell}_delay.png)", "",
                  "The plot gives every arc of each output at the same input slew, solid for a rising "
                  "output and dashed for a falling one.", ""]

    # LEAKAGE
    states = {}
    for corner, group in groups.items():
        states.setdefault("all states (mean)", {})[corner] = float(group["cell_leakage_power"])
        for leakage in group.get_groups("leakage_power"):
            states.setdefault(text(leakage["when"]), {})[corner] = float(leakage["value"])
    lines += ["| leakage | " + " | ".join(f"{corner} (pW)" for corner in corners) + " |",
              "|---|" + "---|" * len(corners)]
    for state, values in states.items():
        lines.append(f"| {state} | " + " | ".join(f"{values.get(corner, float('nan')):.1f}" for corner in corners) + " |")
    lines += ["", "The figures come from " + " and ".join(f"`lib/{Path(path).name}`" for path in libraries.values())
              + ", made by `bit-loom characterise signoff/bitloom.toml` (ngspice on the netlist that `signoff extract` "
              "writes). The timing rows are the tables' own entries. The energy of an output edge is internal "
              "energy, the load's own C V2 left out, as defined in doc/characterisation.md, so a falling output "
              "can show a small negative value."]
    if pictures and outputs:
        lines[-1] += (" The pictures beside this file are drawn by the same command, the layout by KLayout "
                      "from the slice's GDS with the kit's layer properties and the delay plot from the "
                      "same Liberty.")
    elif pictures:
        lines[-1] += (" The layout picture beside this file is drawn by the same command, by KLayout from "
                      "the slice's GDS with the kit's layer properties.")

    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(lines) + "\n")
    if pictures and outputs:
        write_figure(delay_figure(groups, outputs, cell), out.with_name(f"{cell}_delay.png"))
    if pictures:
        _layout_picture(gds, properties, window, out.with_name(f"{cell}_layout.png"))
    return out


def write_figure(figure, path):
    figure.savefig(path, dpi=DPI, metadata=PNG_METADATA)


# DELAY PLOT

def delay_figure(groups, outputs, cell):
    """Delay against load at SLEW_NS: a row of panels for each output, a column for each corner."""
    import matplotlib.style
    from matplotlib.figure import Figure
    from matplotlib.lines import Line2D

    # The project's own look, whatever the user's matplotlibrc says
    with matplotlib.style.context("default"):
        figure = Figure(figsize=(4.2 * len(groups) + 2.0, 2.9 * len(outputs)), layout="constrained")
        axes = figure.subplots(len(outputs), len(groups), squeeze=False, sharex=True, sharey="row")
        colours = matplotlib.rcParams["axes.prop_cycle"].by_key()["color"]
        for row, pin in enumerate(outputs):
            output = str(pin.args[0])
            arcs = []
            # more arcs than the default cycle has colours (the full adder's S has 12) take 20 colours
            palette = colours
            if len(pin.get_groups("timing")) > len(colours):
                palette = [matplotlib.colormaps["tab20"](number) for number in range(20)]
            for column, (corner, group) in enumerate(groups.items()):
                axis = axes[row][column]
                own = find(group, "pin", output)
                for number, timing in enumerate(own.get_groups("timing") if own is not None else []):
                    try:
                        arc, ways, tables, _ = _arc(own, timing, f"{corner}: {cell}")
                    except LibertyError as error:
                        raise DatasheetError(str(error)) from None
                    if column == 0:
                        arcs.append("from " + arc.replace(f" to {output}", "", 1))
                    for way in ways:
                        table = tables[(way, "delay")]
                        loads = table[1]
                        delays = [interpolate(table, SLEW_NS, load, corner) for load in loads]
                        axis.plot([load * 1e3 for load in loads], [delay * 1e3 for delay in delays],
                                  "-" if way == "rise" else "--", color=palette[number % len(palette)], marker=".",
                                  markersize=4, linewidth=1.2)
                axis.set_title(f"{output} at {corner}", fontsize=10)
                axis.grid(True, linewidth=0.3)
                if column == 0:
                    axis.set_ylabel("delay (ps)")
                if row == len(outputs) - 1:
                    axis.set_xlabel("load (fF)")
            handles = [Line2D([], [], color=palette[number % len(palette)], label=arc)
                       for number, arc in enumerate(arcs)]
            handles += [Line2D([], [], color="black", linestyle="-", label="output rise"),
                        Line2D([], [], color="black", linestyle="--", label="output fall")]
            axes[row][-1].legend(handles=handles, loc="upper left", bbox_to_anchor=(1.03, 1.0), fontsize=8,
                                 title=output, title_fontsize=9, frameon=False)
        figure.suptitle(f"{cell} delay at input slew {SLEW_NS * 1e3:g} ps", fontsize=11)
    return figure


# LAYOUT PICTURE

def _window(reach):
    """Right edge of the layout picture: the slice's own shapes and some frame beyond them."""
    return max(reach + MARGIN_UM, LEAST_WINDOW_UM)


def _pixels(view, box, width, height):
    import numpy

    # KLayout's buffer is two 32-bit sizes, then BGRA pixels from the top row down
    raw = view.get_pixels_with_options(width, height, 1, 1, 0, box).to_bytes()
    return numpy.frombuffer(raw, numpy.uint8, offset=8).reshape(height, width, 4)[:, :, 2::-1]


def _view():
    import klayout.lay as lay

    view = lay.LayoutView()
    view.set_config("background-color", "#000000")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    return view


def _present_layers(view, top, box):
    """(name, layer, datatype) of every layer with a shape other than text in the box, in the kit's order."""
    import klayout.db as db

    layout = top.layout()
    present = []
    nodes = view.begin_layers()
    while not nodes.at_end():
        node = nodes.current()
        nodes.next()
        index = node.layer_index()
        if index < 0 or not node.visible:
            continue
        shapes = top.begin_shapes_rec_touching(index, box)
        shapes.shape_flags = db.Shapes.SAll & ~db.Shapes.STexts
        if not shapes.at_end():
            info = layout.get_info(index)
            present.append((node.name.removesuffix(".drawing"), info.layer, info.datatype))
    return present


def _labels(top, box):
    """Text labels inside the box. A label outside it whose shape reaches in, such as a rail's,
    goes to the box's left edge."""
    import klayout.db as db

    layout = top.layout()
    labels = []
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        texts = top.begin_shapes_rec(index)
        texts.shape_flags = db.Shapes.STexts
        while not texts.at_end():
            label = texts.shape().dtext.transformed(texts.dtrans())
            texts.next()
            x, y = label.x, label.y
            if box.contains(db.DPoint(x, y)):
                labels.append((label.string, x, y, "center"))
            elif _reaches_in(top, info.layer, x, y, box):
                labels.append((label.string, box.left + 0.2, y, "left"))
    return sorted(set(labels))


def _reaches_in(top, layer, x, y, box):
    import klayout.db as db

    layout = top.layout()
    spot = db.DBox(x - 0.001, y - 0.001, x + 0.001, y + 0.001)
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if info.layer != layer or info.datatype == TEXT_DATATYPE:
            continue
        shapes = top.begin_shapes_rec_touching(index, spot)
        while not shapes.at_end():
            if shapes.shape().dbbox().transformed(shapes.dtrans()).overlaps(box):
                return True
            shapes.next()
    return False


def _swatches(layers, properties):
    """One small picture of each layer's fill, drawn by KLayout from the same layer properties."""
    import klayout.db as db

    layout = db.Layout()
    top = layout.create_cell("swatches")
    for number, (_, layer, datatype) in enumerate(layers):
        top.shapes(layout.layer(layer, datatype)).insert(db.DBox(0, 2 * number, 1.5, 2 * number + 1))
    view = _view()
    view.show_layout(layout, False)
    view.load_layer_props(str(properties))
    view.max_hier()
    width, height = SWATCH
    return [_pixels(view, db.DBox(0, 2 * number, 1.5, 2 * number + 1), width, height)
            for number in range(len(layers))]


def _layout_picture(gds, properties, window, path):
    """The left part of the slice as KLayout draws it, with pin labels, axes in um and a layer legend."""
    import klayout.db as db
    import matplotlib.style
    from matplotlib.figure import Figure

    view = _view()
    view.load_layout(str(gds), False)
    view.load_layer_props(str(properties))
    view.max_hier()
    top = view.cellview(0).layout().top_cell()
    bounds = top.dbbox()
    width = round(window * PIXELS_PER_UM)
    height = round(bounds.height() * PIXELS_PER_UM)
    box = db.DBox(0, bounds.bottom, width / PIXELS_PER_UM, bounds.bottom + height / PIXELS_PER_UM)
    image = _pixels(view, box, width, height)
    layers = _present_layers(view, top, box)
    swatches = _swatches(layers, properties)

    # Pixel layout of the figure: the picture and its axes, then the legend column
    left, bottom, top_margin, gap, legend = 56, 44, 12, 24, 150
    pitch = SWATCH[1] + 8
    figure_width = left + width + gap + legend
    figure_height = max(bottom + height + top_margin, bottom + len(layers) * pitch + top_margin)
    with matplotlib.style.context("default"):
        figure = Figure(figsize=(figure_width / DPI, figure_height / DPI), dpi=DPI)
        # The picture is placed pixel for pixel, so that nothing is resampled, and the axes lie over it
        figure.figimage(image, left, bottom, origin="upper", zorder=-1)
        axis = figure.add_axes((left / figure_width, bottom / figure_height,
                                width / figure_width, height / figure_height))
        axis.set_xlim(box.left, box.right)
        axis.set_ylim(box.bottom, box.top)
        axis.patch.set_visible(False)
        axis.set_xlabel("x (um)")
        axis.set_ylabel("y (um)")
        for name, x, y, align in _labels(top, box):
            axis.text(x, y, name, ha=align, va="center", fontsize=10, color="black",
                      bbox={"boxstyle": "round,pad=0.15", "facecolor": "white", "edgecolor": "none",
                            "alpha": 0.85})
        x = left + width + gap
        for number, ((name, _, _), swatch) in enumerate(zip(layers, swatches)):
            y = figure_height - top_margin - (number + 1) * pitch
            figure.figimage(swatch, x, y, origin="upper")
            figure.text((x + SWATCH[0] + 6) / figure_width, (y + SWATCH[1] / 2) / figure_height, name,
                        va="center", fontsize=9)
        write_figure(figure, path)
