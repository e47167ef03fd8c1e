import argparse
import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from .characterise.deck import spiceinit
from .characterise.grid import load_grid, ramp_ns
from .characterise.sequential import CONSTRAINT_LOAD_PF, period_slew
from .characterise.liberty import LibertyError, find, interpolate, read_cell, read_table, text, timing_group
from .characterise.library import configured_corners
from .characterise.pool import ERROR, FAILED, NUMBER
from .errors import BitLoomError
from .paths import ROOT, kit_root, shown
from .specify import SLEW_NS

CELL = "bl_tcnt_1"
LIBRARY = "bitloom"
CONFIG = ROOT / "signoff" / "bitloom.toml"
BITS = 4
PULSES = 20  # HIT pulses of ripple4
EDGES = 16  # rising clock edges of each period run
SHORT = 0.7  # share of min_period in the short run, which must miss
MINUTES = 10  # time-out of one period run

# A level within this share of vdd of a rail reads as that bit. ripple4 reads 5 ns before the
# next pulse, where every bit has long settled, so there any other level fails the run.
SETTLED = 0.1

# The hand sum of clock to Q and setup of T may differ from min_period by this factor either way
HAND_FACTOR = 1.5

# Clock of the period run: the straight ramp and output load at which the characteriser searches
# min_period, so that this run judges the figure under its own conditions. Every run starts from
# reset, released 1.9 ns before the first edge.
RAMP_NS = round(ramp_ns(period_slew(load_grid().slews)), 6)
RESET_NS = 1.0
FIRST_EDGE_NS = 3.0
STEP_NS = 0.01

PULSE_LINE = re.compile(r"^ripple4 pulse (\S+) levels(.*)$")
RIPPLE_END = f"ripple4 read {PULSES + 1} pulses"
EDGE_LINE = re.compile(r"^period edge (\S+) level(.*)$")
PERIOD_END = f"period read {EDGES + 1} edges"
DONE = re.compile(r"^ngspice\S* done\s*$")
SUBCIRCUIT = re.compile(r"^\s*\.subckt\s+(\S+)", re.IGNORECASE | re.MULTILINE)


class CounterError(BitLoomError):
    pass


def _number(word, what, where):
    if not NUMBER.fullmatch(word) or not math.isfinite(float(word)):
        raise CounterError(f"{where}: {what} is '{word}', not a number")
    return float(word)


def _whole(word, last, what, where):
    value = _number(word, what, where)
    if value != round(value) or not 0 <= value <= last:
        raise CounterError(f"{where}: {what} is {word}, not a whole number from 0 to {last}")
    return round(value)


def _clean(log, where):
    """Refuses a log with an ngspice error or a failed measure in it."""
    for line in log.splitlines():
        failed = FAILED.match(line)
        if failed:
            raise CounterError(f"{where}: measure {failed.group(1) or failed.group(2)} failed: {line.strip()}")
        if ERROR.search(line):
            raise CounterError(f"{where}: ngspice error: {line.strip()}")


def _closed(lines, end, where):
    """Refuses a log cut short: the closing line follows every reading, and ngspice's own line
    follows that."""
    ends = [index for index, line in enumerate(lines) if line.strip() == end]
    if not ends:
        raise CounterError(f"{where}: no line '{end}', so the log is cut short")
    if len(ends) > 1:
        raise CounterError(f"{where}: '{end}' is printed {len(ends)} times")
    if not any(DONE.match(line) for line in lines[ends[0] + 1:]):
        raise CounterError(f"{where}: no 'ngspice done' line after '{end}', so the log is cut short")
    return ends[0]


def bit(level):
    """0 or 1 for a level given as a share of vdd, or None where it is at neither rail."""
    if level <= SETTLED:
        return 0
    if level >= 1 - SETTLED:
        return 1
    return None


# RIPPLE4
def model_counts(pulses=PULSES):
    """The count after reset and after each pulse: reset gives 0, and each pulse adds 1 mod 16."""
    count, counts = 0, [0]
    for _ in range(pulses):
        count = (count + 1) % 2 ** BITS
        counts.append(count)
    return counts


@dataclass(frozen=True)
class Reading:
    pulse: int  # 0 after reset, else the pulses counted
    levels: tuple  # Q of bits 0 to 3, as shares of vdd

    @property
    def count(self):
        return sum(value << position for position, value in enumerate(self.bits))

    @property
    def bits(self):
        return tuple(bit(level) for level in self.levels)


def read_ripple(log, where="ripple4"):
    """One Reading for reset and each pulse from the bench's log, or CounterError naming a line
    that is missing, repeated or garbled, a level at neither rail, or an ngspice error."""
    _clean(log, where)
    lines = log.splitlines()
    end = _closed(lines, RIPPLE_END, where)
    if any(PULSE_LINE.match(line) for line in lines[end:]):
        raise CounterError(f"{where}: a pulse line follows '{RIPPLE_END}'")

    readings = {}
    for line in lines[:end]:
        if not line.startswith("ripple4 pulse"):
            continue
        match = PULSE_LINE.match(line)
        words = match.group(2).split() if match else []
        if len(words) != BITS:
            raise CounterError(f"{where}: a pulse line is garbled: '{line[:80]}'")
        pulse = _whole(match.group(1), PULSES, "a pulse number", where)
        if pulse in readings:
            raise CounterError(f"{where}: pulse {pulse} is printed twice")
        readings[pulse] = Reading(pulse, tuple(_number(word, f"a level of pulse {pulse}", where) for word in words))
    missing = [pulse for pulse in range(PULSES + 1) if pulse not in readings]
    if missing:
        raise CounterError(f"{where}: no line for pulse {', '.join(map(str, missing))}")

    for reading in readings.values():
        for position, (level, value) in enumerate(zip(reading.levels, reading.bits)):
            if value is None:
                raise CounterError(f"{where}: after pulse {reading.pulse} Q of bit {position} is at {level:.3f} of "
                                   f"vdd, at neither rail, so the count cannot be read")
    return [readings[pulse] for pulse in range(PULSES + 1)]


def count_errors(readings):
    """The readings whose count differs from the model's."""
    expected = model_counts()
    return [reading for reading in readings if reading.count != expected[reading.pulse]]


def ripple(log_path):
    where = shown(log_path)
    try:
        log = Path(log_path).read_text()
    except OSError as error:
        raise CounterError(f"{where}: {error.strerror}") from None
    readings = read_ripple(log, where)
    expected = model_counts()
    wrong = count_errors(readings)
    for reading in wrong:
        print(f"ripple4 pulse {reading.pulse}: count {reading.count}, the model {expected[reading.pulse]}")
    print(f"count_errors = {len(wrong)}")


# PERIOD RUN
def min_period(liberty, cell=CELL):
    """The min_period of the cell's CLK pin, in ns."""
    where = shown(liberty)
    try:
        group = read_cell(liberty, cell)
    except LibertyError as error:
        raise CounterError(str(error)) from None
    clock = find(group, "pin", "CLK")
    if clock is None:
        raise CounterError(f"{where}: {cell} has no pin CLK")
    if clock["min_period"] is None:
        raise CounterError(f"{where}: pin CLK of {cell} has no min_period")
    value = _number(text(clock["min_period"]), "min_period of CLK", where)
    if value <= 0:
        raise CounterError(f"{where}: min_period of CLK is {value:g} ns")
    return value


def period_deck(period_ns, header, netlist, name):
    """One bl_tcnt_1 with T high, clocked from reset for EDGES rising edges at period_ns, and Q
    read at the CLK pin's crossing of vdd/2 on each of those edges and one more."""
    high_ns = period_ns / 2 - RAMP_NS
    if high_ns <= 0:
        raise CounterError(f"a period of {period_ns:g} ns leaves no time between the {RAMP_NS:g} ns ramps")
    stop_ns = FIRST_EDGE_NS + (EDGES + 0.5) * period_ns + 0.5
    edges = " ".join(str(edge) for edge in range(1, EDGES + 2))
    return f"""* {name}: {CELL} toggling from reset at a period of {period_ns:.6g} ns
.include "{header}"
.include "{netlist}"

* SUPPLIES AND BIAS
vvdd vdd 0 {{vdd}}
vvss vss 0 0
vvdda vdda 0 {{vdd}}
vvbias vbias 0 0.6

* RESET AND CLOCK
vreset reset_b 0 pwl(0 0 {RESET_NS}n 0 {RESET_NS + RAMP_NS}n {{vdd}})
vclk clk 0 pulse(0 {{vdd}} {FIRST_EDGE_NS}n {RAMP_NS}n {RAMP_NS}n {high_ns:.6g}n {period_ns:.6g}n)

* TOGGLE FLIP-FLOP
xdut vdd clk reset_b q q_n vdd vss vdda vbias {CELL}
cq q 0 {CONSTRAINT_LOAD_PF * 1e3:g}f
cq_n q_n 0 {CONSTRAINT_LOAD_PF * 1e3:g}f

.option method=gear reltol=1e-4 noinit

* READING Q
* Q is read where CLK at the cell's pin rises through vdd/2, on one edge more than are counted, so
* that the level after each counted edge is read at the next.
.control
tran 1p {stop_ns:.6g}n 0 {STEP_NS}n
let vtop = v(vdd)[0]
let vhalf = 0.5 * vtop
foreach edge {edges}
  meas tran level find v(q) when v(clk)=$&vhalf rise=$edge
  let share = level / vtop
  echo "period edge $edge level $&share"
end
echo "{PERIOD_END}"
quit
.endc

.end
"""


def read_period(log, where="period run"):
    """Q at each of the EDGES + 1 clock edges, as shares of vdd, from a period run's log."""
    _clean(log, where)
    lines = log.splitlines()
    end = _closed(lines, PERIOD_END, where)
    levels = {}
    for line in lines[:end]:
        if not line.startswith("period edge"):
            continue
        match = EDGE_LINE.match(line)
        words = match.group(2).split() if match else []
        if len(words) != 1:
            raise CounterError(f"{where}: an edge line is garbled: '{line[:80]}'")
        edge = _whole(match.group(1), EDGES + 1, "an edge number", where)
        if edge == 0 or edge in levels:
            raise CounterError(f"{where}: edge {edge} is printed " + ("twice" if edge else "but edges count from 1"))
        levels[edge] = _number(words[0], f"the level at edge {edge}", where)
    missing = [edge for edge in range(1, EDGES + 2) if edge not in levels]
    if missing:
        raise CounterError(f"{where}: no line for edge {', '.join(map(str, missing))}")
    return [levels[edge] for edge in range(1, EDGES + 2)]


def missed_toggles(levels, where="period run"):
    """Edges after which Q did not toggle: Q at the next edge is on the same side of half swing as
    before, which is the characteriser's criterion for min_period. The first level is Q after
    reset."""
    bits = [int(level > 0.5) for level in levels]
    if bits[0] != 0:
        raise CounterError(f"{where}: Q is at {levels[0]:.3f} of vdd at the first edge, so reset did not clear it")
    return sum(1 for before, after in zip(bits, bits[1:]) if after == before)


def run_deck(deck, folder, kit, name):
    folder = Path(folder)
    (folder / ".spiceinit").write_text(spiceinit(kit) + "set norefvalue\n")
    (folder / f"{name}.sp").write_text(deck)
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder.resolve()), OMP_NUM_THREADS="1")
    where = shown(folder / f"{name}.log")
    try:
        done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, env=environment, capture_output=True,
                              text=True, timeout=MINUTES * 60)
    except FileNotFoundError:
        raise CounterError(f"{name}: ngspice is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise CounterError(f"{name}: ngspice took over {MINUTES} minutes") from None
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    levels = read_period(log, where)
    if done.returncode != 0:
        raise CounterError(f"{where}: ngspice exit code {done.returncode}")
    return missed_toggles(levels, where)


def signoff_inputs(environment):
    """The corner, run folder, header and netlist that signoff gives a command."""
    names = ("SIGNOFF_CORNER", "SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")
    missing = [name for name in names if not environment.get(name)]
    if missing:
        raise CounterError(f"{', '.join(missing)} not set: the period run is a signoff command")
    corner, folder, header, netlist = (environment[name] for name in names)
    for path in (header, netlist):
        if not Path(path).is_file():
            raise CounterError(f"{path} is missing")
    found = {name.lower() for name in SUBCIRCUIT.findall(Path(netlist).read_text())}
    if CELL not in found:
        raise CounterError(f"{netlist} holds no {CELL}: the bench's cell must be {CELL}")
    return corner, Path(folder), header, netlist


def period(liberty_folder, environment=os.environ, kit=None):
    corner, folder, header, netlist = signoff_inputs(environment)
    liberty = Path(liberty_folder) / f"{LIBRARY}_{corner}.lib"
    full = min_period(liberty)
    kit = kit or kit_root()
    misses = {}
    for name, share in (("period", 1.0), ("short", SHORT)):
        misses[name] = run_deck(period_deck(full * share, header, netlist, name), folder, kit, name)
        print(f"{name} run at {full * share:.4g} ns ({share:g} of min_period in {shown(liberty)}): "
              f"{misses[name]} of {EDGES} toggles missed")
    print(f"period_misses = {misses['period']}")
    print(f"short_misses = {misses['short']}")


# HAND CHECK
@dataclass(frozen=True)
class HandSum:
    clock_to_q: float  # ns, the slower of rise and fall
    clock_edge: str
    setup: float  # ns, the worse of T rising and falling
    setup_edge: str
    min_period: float

    @property
    def total(self):
        return self.clock_to_q + self.setup

    @property
    def ratio(self):
        return self.min_period / self.total


def _timing(group, pin, related, kind, where):
    try:
        return timing_group(group, pin, related, kind, where)
    except LibertyError as error:
        raise CounterError(str(error)) from None


def _read(timing, table, slew, load_of, where):
    group = find(timing, table)
    if group is None:
        raise CounterError(f"{where}: no {table}")
    try:
        values = read_table(group, f"{where}, {table}")
        return interpolate(values, slew, load_of(values), f"{where}, {table}")
    except LibertyError as error:
        raise CounterError(str(error)) from None


def slower(pairs):
    """The larger (value, name) of pairs; of equal ones the first."""
    return max(pairs, key=lambda pair: pair[0])


def hand_sum(liberty, cell=CELL):
    """Clock to Q at the smallest load and the clock slew SLEW_NS, plus the setup of T with both
    slews at SLEW_NS, each the worse of its two edges, against min_period."""
    where = f"{shown(liberty)}: {cell}"
    try:
        group = read_cell(liberty, cell)
    except LibertyError as error:
        raise CounterError(str(error)) from None
    clock = _timing(group, "Q", "CLK", "rising_edge", where)
    delays = [(_read(clock, f"cell_{edge}", SLEW_NS, lambda table: table[1][0], f"{where} Q from CLK"), edge)
              for edge in ("rise", "fall")]
    setup = _timing(group, "T", "CLK", "setup_rising", where)
    setups = [(_read(setup, f"{edge}_constraint", SLEW_NS, lambda table: SLEW_NS, f"{where} setup of T"), edge)
              for edge in ("rise", "fall")]
    (delay, delay_edge), (constraint, constraint_edge) = slower(delays), slower(setups)
    return HandSum(delay, delay_edge, constraint, constraint_edge, min_period(liberty, cell))


def hand_check(liberty, factor=HAND_FACTOR):
    total = hand_sum(liberty)
    if not 1 / factor <= total.ratio <= factor:
        raise CounterError(f"{shown(liberty)}: min_period {total.min_period:.4g} ns is {total.ratio:.3g} times the "
                           f"hand sum {total.total:.4g} ns (clock to Q {total.clock_to_q:.4g} ns, setup of T "
                           f"{total.setup:.4g} ns), outside a factor of {factor:g} either way")
    return total


def hand(liberty_folder, config=CONFIG):
    name, corners = configured_corners(config)
    failed = 0
    for corner in corners:
        liberty = Path(liberty_folder) / f"{name}_{corner.name}.lib"
        try:
            total = hand_check(liberty)
        except BitLoomError as error:
            print(f"{CELL} at {corner.name}: {error}", file=sys.stderr)
            failed += 1
            continue
        print(f"{CELL} at {corner.name}: clock to Q {total.clock_to_q:.4g} ns ({total.clock_edge}) and setup of T "
              f"{total.setup:.4g} ns ({total.setup_edge}) sum to {total.total:.4g} ns; min_period "
              f"{total.min_period:.4g} ns is {total.ratio:.3g} times that, within a factor of {HAND_FACTOR:g}")
    return 1 if failed else 0


# COMMAND
def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m bit_loom.counter",
                                     description="The ripple4 bench's count, the period run of bl_tcnt_1 and the "
                                                 "hand check of its min_period.")
    commands = parser.add_subparsers(dest="command", required=True)
    ripple_parser = commands.add_parser("ripple", help="count errors of a ripple4 run (a signoff post script)")
    ripple_parser.add_argument("--log", type=Path, help="the run's log (default: run.log in $SIGNOFF_DIR)")
    period_parser = commands.add_parser("period", help="toggles missed at min_period and at 0.7 of it "
                                                       "(a signoff command)")
    period_parser.add_argument("--liberty", type=Path, default=ROOT / "lib", help="folder of the Liberty files")
    hand_parser = commands.add_parser("hand", help="min_period against clock to Q plus setup, at every corner")
    hand_parser.add_argument("--liberty", type=Path, default=ROOT / "lib", help="folder of the Liberty files")
    hand_parser.add_argument("--config", type=Path, default=CONFIG, help="signoff configuration of the library")
    args = parser.parse_args(argv)

    try:
        if args.command == "ripple":
            if args.log is None and not os.environ.get("SIGNOFF_DIR"):
                raise CounterError("no --log and no SIGNOFF_DIR")
            ripple(args.log or Path(os.environ["SIGNOFF_DIR"]) / "run.log")
        elif args.command == "period":
            period(args.liberty)
        else:
            return hand(args.liberty, args.config)
    except BitLoomError as error:
        print(f"{args.command}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
