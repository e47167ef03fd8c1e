from dataclasses import dataclass
from pathlib import Path

from .errors import BitLoomError
from .characterise.arcs import POSITIVE
from .characterise.liberty import (LibertyError, cell_group, find, interpolate, power_tables, read_cell,
                                   read_library, read_table, text, timing_group, timing_tables)
from .characterise.sequential import SequentialError, toggling_clock_power
from .paths import shown
from .specify import along, constraint, read_curve
from .ripple import BEHAVIOURAL, STRUCTURAL, SYNTHESIS, TIMING, synthesise, time_adder

FANOUT = 4
ITERATIONS = 20
START_SLEW_NS = 0.0966
ADDER_SLICE = "bl_fa_1"
ADDER_BITS = 4
MAPPING_CORNER = "typ_1p20V_25C"


class CompareError(BitLoomError):
    pass


@dataclass(frozen=True)
class Arc:
    pin: str
    output: str
    kit: str               # kit cell
    kit_pin: str
    kit_output: str


@dataclass(frozen=True)
class Pair:
    """A slice with its nearest cells in the kit's library, one for each timed arc."""

    slice: str
    arcs: tuple

    @property
    def kit_cells(self):
        return tuple(dict.fromkeys(arc.kit for arc in self.arcs))


@dataclass(frozen=True)
class Register:
    """A flip-flop slice and its neighbour in the kit, with the data pins that play the same part."""

    slice: str
    kit: str
    data: str
    kit_data: str
    clock: str = "CLK"
    output: str = "Q"
    inverse: str = "Q_N"

    @property
    def kit_cells(self):
        return (self.kit,)


# The half adder has no single neighbour in the kit: its sum is set against the kit's XOR and its
# carry against the kit's AND, and its area against the two together.
PAIRS = (
    Pair("bl_inv_1", (Arc("A", "Y", "sg13g2_inv_1", "A", "Y"),)),
    Pair("bl_ha_1", (Arc("A", "S", "sg13g2_xor2_1", "A", "X"), Arc("A", "CO", "sg13g2_and2_1", "A", "X"))),
    Register("bl_tcnt_1", "sg13g2_dfrbp_1", "T", "D"),
)


@dataclass(frozen=True)
class Stage:
    """One stage of a chain of equal stages, each loaded by `fanout` inputs of its own kind."""

    cell: str
    load_pf: float
    rise_ns: float  # output rising
    fall_ns: float
    rise_slew_ns: float
    fall_slew_ns: float
    energy_pj: float  # internal energy per output transition, the mean of rise and fall

    @property
    def delay_ns(self):
        return (self.rise_ns + self.fall_ns) / 2


def fanout_stage(group, pin, output, fanout=FANOUT, where="Liberty"):
    """Delay and energy of a cell driving `fanout` copies of its own input, at the slews that such a
    chain settles to: each edge's input slew is the output slew of the stage before.

    A pin with several timing groups (by `when`) gives the slowest group's stage."""
    pin_group = find(group, "pin", pin)
    if pin_group is None or pin_group["capacitance"] is None:
        raise CompareError(f"{where}: {pin} has no capacitance")
    output_group = find(group, "pin", output)
    timings = [timing for timing in (output_group.get_groups("timing") if output_group else [])
               if text(timing["related_pin"]) == pin]
    if not timings:
        raise CompareError(f"{where}: {group.args[0]}: no timing of {output} from {pin}")
    load = fanout * float(pin_group["capacitance"])
    stages = [_stage(group, pin, output, load, timing, where) for timing in timings]
    return max(stages, key=lambda stage: stage.delay_ns)


def _stage(group, pin, output, load, timing, where):
    when = text(timing["when"] or "")
    tables = timing_tables(group, output, pin, where, when)
    power = power_tables(group, output, pin, where, when)
    positive = text(timing["timing_sense"]) == POSITIVE

    def at(table, slew):
        try:
            return interpolate(table, slew, load)
        except LibertyError as error:
            raise CompareError(f"{where}: {group.args[0]}: {error}") from None

    # steady state of the chain: the input edge that makes an output rise is the rise
    # (positive unate) or the fall (negative unate) of the stage before
    rise_in = fall_in = START_SLEW_NS
    for _ in range(ITERATIONS):
        cause_of_rise = rise_in if positive else fall_in
        cause_of_fall = fall_in if positive else rise_in
        rise_out = at(tables[("rise", "slew")], cause_of_rise)
        fall_out = at(tables[("fall", "slew")], cause_of_fall)
        rise_in, fall_in = rise_out, fall_out
    cause_of_rise = rise_in if positive else fall_in
    cause_of_fall = fall_in if positive else rise_in
    energy = (at(power["rise"], cause_of_rise) + at(power["fall"], cause_of_fall)) / 2
    return Stage(str(group.args[0]), load, at(tables[("rise", "delay")], cause_of_rise),
                 at(tables[("fall", "delay")], cause_of_fall), rise_in, fall_in, energy)


@dataclass
class Row:
    ours: str
    kit: str
    corner: str
    stage: Stage
    kit_stage: Stage
    kit_own: Stage  # the kit cell from the kit's own Liberty

    @property
    def delay_ratio(self):
        return self.stage.delay_ns / self.kit_stage.delay_ns

    @property
    def energy_ratio(self):
        return self.stage.energy_pj / self.kit_stage.energy_pj


@dataclass(frozen=True)
class Flop:
    """A flip-flop's figures from one Liberty, every pin at START_SLEW_NS."""

    cell: str
    load_pf: float  # on both outputs
    rise_ns: float  # output rising from the clock edge
    fall_ns: float
    setup_ns: float  # the greater of the rise and fall constraint
    hold_ns: float
    energy_pj: float = None  # per toggle, not read from the kit's own Liberty

    @property
    def delay_ns(self):
        return (self.rise_ns + self.fall_ns) / 2


def _one_timing(group, pin, kind, related, where):
    try:
        return timing_group(group, pin, related, kind, where)
    except LibertyError as error:
        raise CompareError(str(error)) from None


def _read(timing, name, where, slew, load):
    group = find(timing, name)
    if group is None:
        raise CompareError(f"{where}: no {name}")
    return interpolate(read_table(group, f"{where}, {name}"), slew, load, f"{where}, {name}")


def _clock_energy(group, clock, way, where, slew):
    """The clock pin's own energy of one edge while the outputs toggle."""
    try:
        power = toggling_clock_power(group, where)
    except SequentialError as error:
        raise CompareError(str(error)) from None
    table = find(power, f"{way}_power")
    if table is None:
        raise CompareError(f"{where}: {clock} internal_power has no {way}_power")
    name = f"{where}: {clock} internal_power, {way}_power"
    return along(read_curve(table, name), slew, name)


def flop_figures(group, clock, data, output, inverse, fanout=FANOUT, slew=START_SLEW_NS, energy=True,
                 where="Liberty"):
    """Clock to output delay, setup and hold of data, and the energy per toggle of a flip-flop whose
    outputs each drive `fanout` clock pins of its own kind."""
    try:
        return _flop_figures(group, clock, data, output, inverse, fanout, slew, energy, f"{where}: {group.args[0]}")
    except LibertyError as error:
        raise CompareError(str(error)) from None


def _flop_figures(group, clock, data, output, inverse, fanout, slew, energy, where):
    clock_pin = find(group, "pin", clock)
    if clock_pin is None or clock_pin["capacitance"] is None:
        raise CompareError(f"{where}: {clock} has no capacitance")
    try:
        load = fanout * float(text(clock_pin["capacitance"]))
    except ValueError:
        raise CompareError(f"{where}: {clock} capacitance '{text(clock_pin['capacitance'])}' is not a number") from None

    timing = _one_timing(group, output, "rising_edge", clock, where)
    edge = f"{where}: {output} from {clock}"
    rise = _read(timing, "cell_rise", edge, slew, load)
    fall = _read(timing, "cell_fall", edge, slew, load)

    checks = {}
    for check in ("setup", "hold"):
        timing = _one_timing(group, data, f"{check}_rising", clock, where)
        checks[check] = max(constraint(timing, f"{way}_constraint", f"{where}: {data} {check}_rising", slew)
                            for way in ("rise", "fall"))

    toggle = None
    if energy:
        # Each output holds its share of a toggling clock rise, so the two outputs' entries
        # together are the whole edge. The clock's fall toggles nothing and is the pin's own.
        shares = {}
        for pin in (output, inverse):
            tables = power_tables(group, pin, clock, where)
            for way in ("rise", "fall"):
                shares[(pin, way)] = interpolate(tables[way], slew, load, f"{where}: {pin} from {clock}, {way}_power")
        up = shares[(output, "rise")] + shares[(inverse, "fall")]
        down = shares[(output, "fall")] + shares[(inverse, "rise")]
        toggle = (up + down) / 2 + sum(_clock_energy(group, clock, way, where, slew) for way in ("rise", "fall"))
    return Flop(str(group.args[0]), load, rise, fall, checks["setup"], checks["hold"], toggle)


@dataclass
class RegisterRow:
    ours: str
    kit: str
    corner: str
    flop: Flop
    kit_flop: Flop
    kit_own: Flop  # the kit cell from the kit's own Liberty, without energy

    @property
    def delay_ratio(self):
        return self.flop.delay_ns / self.kit_flop.delay_ns

    @property
    def energy_ratio(self):
        return self.flop.energy_pj / self.kit_flop.energy_pj


def register_row(register, corner, own, reference, paths):
    """The row of a flip-flop slice at one corner. paths are its Liberty, the kit reference's and the kit's."""
    ours, kitref, kit_liberty = paths
    try:
        flop = flop_figures(cell_group(own, register.slice, ours), register.clock, register.data, register.output,
                            register.inverse, where=shown(ours))
        kit_flop = flop_figures(cell_group(reference, register.kit, kitref), register.clock, register.kit_data,
                                register.output, register.inverse, where=shown(kitref))
        kit_own = flop_figures(read_cell(kit_liberty, register.kit), register.clock, register.kit_data,
                               register.output, register.inverse, energy=False, where=shown(kit_liberty))
    except LibertyError as error:
        raise CompareError(str(error)) from None
    return RegisterRow(f"{register.slice} {register.clock} to {register.output}",
                       f"{register.kit} {register.clock} to {register.output}", corner, flop, kit_flop, kit_own)


def compare(corners, ours, kitref, kit_liberty, pairs=PAIRS):
    """Rows of the comparison. ours, kitref and kit_liberty map a corner name to a Liberty path."""
    rows = []
    for corner in corners:
        try:
            own = read_library(ours[corner])
            reference = read_library(kitref[corner])
        except LibertyError as error:
            raise CompareError(str(error)) from None
        for pair in pairs:
            if isinstance(pair, Register):
                rows.append(register_row(pair, corner, own, reference, (ours[corner], kitref[corner],
                                                                          kit_liberty[corner])))
                continue
            for arc in pair.arcs:
                try:
                    stage = fanout_stage(cell_group(own, pair.slice, ours[corner]), arc.pin, arc.output,
                                         where=shown(ours[corner]))
                    kit_stage = fanout_stage(cell_group(reference, arc.kit, kitref[corner]), arc.kit_pin,
                                             arc.kit_output, where=shown(kitref[corner]))
                    kit_own = fanout_stage(read_cell(kit_liberty[corner], arc.kit), arc.kit_pin,
                                           arc.kit_output, where=shown(kit_liberty[corner]))
                except LibertyError as error:
                    raise CompareError(str(error)) from None
                rows.append(Row(f"{pair.slice} {arc.pin} to {arc.output}",
                                f"{arc.kit} {arc.kit_pin} to {arc.kit_output}", corner, stage, kit_stage, kit_own))
    return rows


def area_rows(slices, kit_liberty_path, pairs=PAIRS):
    """(slice, slice area, used area, kit cells, their area) for each pair.

    slices maps a slice to (area um2, used width um, height um)."""
    rows = []
    for pair in pairs:
        kit_area = 0.0
        for kit_name in pair.kit_cells:
            try:
                kit_area += float(read_cell(kit_liberty_path, kit_name)["area"])
            except (LibertyError, TypeError) as error:
                raise CompareError(f"{kit_liberty_path}: {kit_name}: {error}") from None
        area, used_width, height = slices[pair.slice]
        rows.append((pair.slice, area, used_width, used_width * height, " + ".join(pair.kit_cells), kit_area))
    return rows


@dataclass
class AdderRow:
    corner: str
    ours: object  # ripple.Timing
    kit: object
    used_um2: float
    slice_um2: float
    kit_um2: float

    @property
    def carry_ratio(self):
        return self.ours.carry.time_ns / self.kit.carry.time_ns

    @property
    def sum_ratio(self):
        return self.ours.sum.time_ns / self.kit.sum.time_ns


def adder_rows(corners, ours, kit_liberty, slice_size, build, pdk_root=None):
    """The kit's mapping of the 4-bit adder and a row for each corner against four bl_fa_1.

    slice_size is bl_fa_1's (area um2, used width um, height um); build is the adders' output folder."""
    if MAPPING_CORNER not in kit_liberty:
        raise CompareError(f"no kit Liberty of {MAPPING_CORNER} to map the adder with")
    build = Path(build)
    area, used_width, height = slice_size
    mapping = synthesise(kit_liberty[MAPPING_CORNER], build, pdk_root)
    rows = []
    for corner in corners:
        try:
            read_cell(ours[corner], ADDER_SLICE)
        except LibertyError as error:
            raise CompareError(f"{error}; the adder needs it") from None
        our_timing = time_adder(ours[corner], STRUCTURAL, build / f"rca4_bitloom_{corner}.sta", pdk_root)
        kit_timing = time_adder(kit_liberty[corner], mapping.netlist, build / f"rca4_kit_{corner}.sta", pdk_root)
        rows.append(AdderRow(corner, our_timing, kit_timing, ADDER_BITS * used_width * height, ADDER_BITS * area,
                             mapping.area_um2))
    return mapping, rows


def adder_lines(mapping, rows):
    cells = ", ".join(f"{count} {cell}" for cell, count in sorted(mapping.cells.items()))
    lines = [
        "",
        "## 4-bit ripple-carry adder",
        "",
        f"We compare a 4-bit ripple-carry adder of four {ADDER_SLICE}, each CO driving the next slice's CI "
        f"({shown(STRUCTURAL)}), with the same adder written behaviourally ({shown(BEHAVIOURAL)}) and mapped "
        f"by Yosys onto the kit's standard cells with the kit's {MAPPING_CORNER} Liberty ({shown(SYNTHESIS)}). "
        f"OpenSTA times both designs with {shown(TIMING)} at each corner, each with its own Liberty "
        "(build/lib/bitloom_CORNER.lib for the slices, which the rebuilt check holds equal to lib/, and the "
        "kit's sg13g2_stdcell_CORNER.lib for its cells).",
        "",
        "- Every input has a transition of 0.0966 ns and every output a load of 0.0234 pF, the kit's second "
        "slew and load index, which the specify blocks in verilog/ also use. The same values are used for "
        "both designs.",
        "- Nets carry no wire capacitance in either design, so a slice's CO is loaded by the next CI alone.",
        "- A delay is the later of the output's rise and fall, from either edge of CI.",
        f"- The used area is {ADDER_BITS} times the used width of {ADDER_SLICE} times the slice height, and "
        f"the slice area is {ADDER_BITS} full slices. The kit area is the sum of the mapped cells' areas in "
        "the kit's Liberty.",
        "",
        f"The kit's mapping has {sum(mapping.cells.values())} cells: {cells}.",
        "",
        "| design | corner | CI to CO3, ours / kit (ps) | ratio | CI to S3, ours / kit (ps) | ratio "
        "| area, used / slice / kit (um2) | used / kit | slice / kit |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    for row in rows:
        lines.append(
            f"| rca4 | {row.corner} | {row.ours.carry.time_ns * 1e3:.1f} / {row.kit.carry.time_ns * 1e3:.1f} "
            f"| {row.carry_ratio:.2f} | {row.ours.sum.time_ns * 1e3:.1f} / {row.kit.sum.time_ns * 1e3:.1f} "
            f"| {row.sum_ratio:.2f} | {row.used_um2:.2f} / {row.slice_um2:.1f} / {row.kit_um2:.2f} "
            f"| {row.used_um2 / row.kit_um2:.2f} | {row.slice_um2 / row.kit_um2:.1f} |")
    lines += ["", "These commands made the figures, run by `bit-loom compare` from the project's root:", "", "```",
              mapping.command]
    for row in rows:
        lines += [row.ours.command, row.kit.command]
    lines.append("```")
    return lines


def register_lines(rows):
    lines = [
        "",
        "## Counter bit against the kit's flip-flop",
        "",
        "The counter bit bl_tcnt_1 is a toggle flip-flop, and it is set against sg13g2_dfrbp_1, the kit's D "
        "flip-flop with the same clock, active-low reset and outputs, with T in the place of D. The sources "
        "are those of the table above. A flip-flop does not drive its own data pin, and its figures are read "
        f"from the cell's Liberty at an input slew of {START_SLEW_NS:g} ns on every pin (the slew of the "
        "datasheets) instead of the settled slews of a chain.",
        "",
        f"- The load is {FANOUT} times the cell's own CLK capacitance on Q and Q_N alike, because in a ripple "
        "counter Q_N drives the next bit's CLK. The kit's tables are read at the load from the CLK "
        "capacitance in the kit's Liberty.",
        "- The clock to Q delay is the mean of Q's rise and fall delay from the rising edge of CLK.",
        "- Setup and hold are those of the data pin (T or D) against the rising edge of CLK, read bilinearly "
        f"at {START_SLEW_NS:g} ns on both pins. Each is the greater of the rise and fall constraint. They have "
        "no ratio, because either can be close to zero or negative.",
        "- The energy per toggle is the internal energy of a clock cycle that toggles the outputs, averaged "
        "over the two directions. It is the energy of the clock's rise (Q's rise_power and Q_N's "
        "fall_power from CLK when Q rises, Q's fall_power and Q_N's rise_power when Q falls) plus the "
        "fall_power of the CLK pin's own internal_power. The characteriser divides the energy of an edge "
        "evenly between the outputs that switch, so the two outputs' entries together are the whole edge. "
        "The energy that charges the loads and that of the data pin's own edges are not included. A D "
        "flip-flop wired to toggle would add the energy of one D edge per cycle.",
        "- The kit's own Liberty divides a clock edge's energy between its pins in another way, so its "
        "energy is not shown.",
        "",
        "| slice arc | kit arc | corner | load (fF) | clock to Q (ps) | kit cell (ps) | kit's tables (ps) "
        "| delay ratio | energy per toggle (fJ) | kit cell (fJ) | energy ratio |",
        "|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    for row in rows:
        lines.append(
            f"| {row.ours} | {row.kit} | {row.corner} | {row.flop.load_pf * 1e3:.2f} / "
            f"{row.kit_flop.load_pf * 1e3:.2f} | {row.flop.delay_ns * 1e3:.1f} | {row.kit_flop.delay_ns * 1e3:.1f} "
            f"| {row.kit_own.delay_ns * 1e3:.1f} | {row.delay_ratio:.2f} | {row.flop.energy_pj * 1e3:.2f} "
            f"| {row.kit_flop.energy_pj * 1e3:.2f} | {row.energy_ratio:.2f} |")
    lines += ["", "| slice | kit cell | corner | setup, ours / kit cell / kit's tables (ps) "
              "| hold, ours / kit cell / kit's tables (ps) |", "|---|---|---|---|---|"]
    for row in rows:
        setup = " / ".join(f"{flop.setup_ns * 1e3:.1f}" for flop in (row.flop, row.kit_flop, row.kit_own))
        hold = " / ".join(f"{flop.hold_ns * 1e3:.1f}" for flop in (row.flop, row.kit_flop, row.kit_own))
        lines.append(f"| {row.flop.cell} | {row.kit_flop.cell} | {row.corner} | {setup} | {hold} |")
    return lines


def write_report(path, rows, areas, sources, adder=None):
    lines = [
        "# Kit comparison",
        "",
        "Each slice is compared with its neighbour in the kit's standard cell library after extraction. "
        "Both are characterised by the same runs of `bit-loom characterise` on the netlists that "
        "`signoff extract` writes, so the ratios compare layouts and sizing, not characterisers. "
        "The kit's own Liberty is shown beside them for reference. A slice with no single neighbour "
        "is compared arc by arc and its area with the kit cells together, so bl_ha_1's sum is set "
        "against sg13g2_xor2_1 and its carry against sg13g2_and2_1.",
        "",
        "This file is generated by `bit-loom compare` (`make compare`) from these runs:",
        "",
    ]
    lines += [f"- {name}: {what}" for name, what in sources]
    lines += [
        "",
        "## Area",
        "",
        "The slice area is the full slice (55 um by the slice height). The used area is the used width "
        "(the extent of devices and wiring along the slice) times the slice height. "
        "Source: the slice's LEF and layout, and the kit's Liberty.",
        "",
        "| slice | slice area (um2) | used width (um) | used area (um2) | kit cells | kit area (um2) "
        "| slice / kit | used / kit |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for slice_name, area, used_width, used_area, kit_name, kit_area in areas:
        lines.append(f"| {slice_name} | {area:.1f} | {used_width:.2f} | {used_area:.2f} | {kit_name} "
                     f"| {kit_area:.2f} | {area / kit_area:.1f} | {used_area / kit_area:.2f} |")
    lines += [
        "",
        "## Delay and energy at a fanout of four",
        "",
        f"Each cell drives {FANOUT} copies of its own input capacitance, with the input slews that a chain "
        "of such stages settles to. The delay is the mean of the output's rise and fall delay, and the "
        "energy is the internal energy per output transition (the mean of rise_power and fall_power, "
        "without the load's own CV2/2). Source: lib/bitloom_CORNER.lib for the slices, "
        "build/lib/kitref_CORNER.lib for the kit cell, the kit's Liberty for its own tables. The load "
        "column gives the slice's load and the kit cell's, each from its characterised input capacitance. "
        "The kit's tables are read at the load from the capacitance in the kit's Liberty, which can differ "
        "from the characterised one. An input of a slice that feeds several gates, such as A of bl_ha_1, "
        "has a larger load than the kit cell of the same arc, and its delay ratio includes that load.",
        "",
        "| slice arc | kit arc | corner | load (fF) | delay (ps) | kit cell (ps) | kit's tables (ps) "
        "| delay ratio | energy (fJ) | kit cell (fJ) | energy ratio |",
        "|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    for row in [row for row in rows if isinstance(row, Row)]:
        lines.append(
            f"| {row.ours} | {row.kit} | {row.corner} | {row.stage.load_pf * 1e3:.2f} / "
            f"{row.kit_stage.load_pf * 1e3:.2f} | {row.stage.delay_ns * 1e3:.1f} "
            f"| {row.kit_stage.delay_ns * 1e3:.1f} | {row.kit_own.delay_ns * 1e3:.1f} | {row.delay_ratio:.2f} "
            f"| {row.stage.energy_pj * 1e3:.2f} | {row.kit_stage.energy_pj * 1e3:.2f} | {row.energy_ratio:.2f} |")
    registers = [row for row in rows if isinstance(row, RegisterRow)]
    if registers:
        lines += register_lines(registers)
    if adder is not None:
        lines += adder_lines(*adder)
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("\n".join(lines) + "\n")
    return Path(path)
