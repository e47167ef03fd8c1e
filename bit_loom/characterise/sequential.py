import itertools
from dataclasses import dataclass, field

from ..errors import BitLoomError
from .deck import INSTANCE, SETTINGS, SETTLE_NS, SETTLE_NS_PER_PF, Deck, _instance, _power, _supplies, header, node
from .function import Function, condition
from .grid import DELAY_THRESHOLD, SLEW_HIGH, SLEW_LOW, ramp_ns

# EDGES AROUND THE MEASURED EVENT
# The edges that set a register's state before a measured event are sharp, and each is followed
# by a settling time that grows with the output load as a combinational window does.
PRELUDE_SLEW_NS = 0.0186
PRELUDE_GAP_NS = 0.6

# A measured probe starts from the operating point of its state, steered there by the node
# voltages at the end of that state's prelude, and its first edge starts this late.
START_NS = 0.05

# Leakage is read this long after the last edge. The inner nodes of stacks that are off settle
# through leakage alone, over microseconds, and the quiet time costs few steps.
LEAKAGE_SETTLE_NS = 3000.0

# Constraints are searched at one output load, near a fanout of four of bl_inv_1, on 3 slews of
# the delay grid: its first, middle and last. The minimum period is searched at the grid slew
# nearest the kit's second index point, over this many consecutive rising edges.
CONSTRAINT_LOAD_PF = 0.0234
PERIOD_SLEW_NS = 0.0966
PERIOD_EDGES = 16
PERIOD_FAR_NS = 2.5  # a period that every register here must keep up with

# A probe passes when each output that must switch is past half swing by the clock to output
# delay of the relaxed case plus PUSHOUT of it, and ends within SETTLED of its rail, and each
# output that must hold strays no further than GLITCH of the supply.
PUSHOUT = 0.10
GLITCH = 0.10
SETTLED = 0.02

# A search narrows to RESOLUTION_NS. A seeded one starts within a bracket about its neighbour's
# figure, and a search widens its bracket at most WIDENINGS times before it fails.
RESOLUTION_NS = 0.001
WIDENINGS = 4
SEED_HALF_NS = 0.04
SEED_SHARE = 0.1  # of the ramp moved, about a seed one point back
SEED_LINE_SHARE = 0.05  # about a seed on the line through two points back


class SequentialError(BitLoomError):
    pass


# WAVES
class Waves:
    """Piecewise-linear input sources, in ns and logic levels."""

    def __init__(self, levels):
        self.points = {pin: [(0.0, level)] for pin, level in levels.items()}

    def level(self, pin):
        return self.points[pin][-1][1]

    def end(self):
        return max(points[-1][0] for points in self.points.values())

    def edge(self, pin, middle, slew, level):
        """A straight ramp to level with its 50 % point at middle and its 20 to 80 % time slew."""
        last_time, last = self.points[pin][-1]
        if level == last:
            raise SequentialError(f"{pin} is at {level} already at {middle:.4g} ns")
        ramp = ramp_ns(slew)
        start = middle - ramp / 2
        if start <= last_time:
            raise SequentialError(f"{pin}: an edge starting at {start:.4g} ns, before its last point at "
                                  f"{last_time:.4g} ns")
        self.points[pin] += [(start, last), (start + ramp, level)]
        return start + ramp

    def pwl(self, pin, vdd):
        return " ".join(f"{time * 1e-9:.6g} {level * vdd:g}" for time, level in self.points[pin])


def window_ns(load, slew):
    return SETTLE_NS + SETTLE_NS_PER_PF * load + 2 * ramp_ns(slew)


def gap_ns(load):
    return PRELUDE_GAP_NS + SETTLE_NS_PER_PF * load


def assignments(pins):
    for bits in itertools.product((0, 1), repeat=len(pins)):
        yield dict(zip(pins, bits))


def data_for(register, stored, wanted):
    """The first assignment of the data pins that takes the register from stored to wanted."""
    for levels in assignments(register.data):
        if register.next(levels, stored) == wanted:
            return levels
    return None


def released(register):
    """The levels of the clear and preset pins that leave the register alone."""
    levels = {}
    if register.clear:
        levels[register.clear] = 1 - register.clear_level
    if register.preset:
        levels[register.preset] = 1 - register.preset_level
    return levels


def prelude(register, stored, clock, data, load, control=None):
    """Waves that leave the register holding stored, its clock at clock, its data pins at data and
    its clear and preset at control (released by default), and the time from which the deck's own
    events may start.

    The register starts cleared (or preset), is clocked once if stored asks for the other state,
    and is clocked once more with data that keeps its state if the clock must end high."""
    gap = gap_ns(load)
    control = control or released(register)
    if register.clear:
        starting, pin, level = 0, register.clear, register.clear_level
    else:
        starting, pin, level = 1, register.preset, register.preset_level
    first = data_for(register, starting, stored) if stored != starting else dict(data)
    if first is None:
        raise SequentialError(f"no data takes the register from {starting} to {stored}")
    levels = {register.clock: 0, **released(register), **first, pin: level}
    waves = Waves(levels)
    now = gap
    waves.edge(pin, now, PRELUDE_SLEW_NS, 1 - level)

    def move(levels):
        nonlocal now
        changed = [name for name, value in levels.items() if waves.level(name) != value]
        if changed:
            now += gap
            for name in changed:
                waves.edge(name, now, PRELUDE_SLEW_NS, levels[name])

    def pulse(high_only=False):
        nonlocal now
        now += gap
        waves.edge(register.clock, now, PRELUDE_SLEW_NS, 1)
        if not high_only:
            now += gap
            waves.edge(register.clock, now, PRELUDE_SLEW_NS, 0)

    if stored != starting:
        pulse()
    if clock:
        keep = data_for(register, stored, stored)
        if keep is None:
            raise SequentialError(f"no data keeps the register at {stored} over a clock edge")
        move(keep)
        pulse(high_only=True)
    move(data)
    move(control)
    return waves, now + gap


def prelude_to(register, levels, stored, load):
    """The prelude that leaves the register holding stored with every input at its level in levels."""
    data = {pin: levels[pin] for pin in register.data}
    control = {pin: levels[pin] for pin in released(register)}
    return prelude(register, stored, levels[register.clock], data, load, control)


def begin(register, stored, clock, data, control=None):
    """Waves that hold every input at its level from the start, the time from which the deck's
    own events may start, and the state key whose settled node voltages the deck's operating
    point is steered to."""
    levels = {register.clock: clock, **data, **(control or released(register))}
    return Waves(levels), START_NS, (stored, tuple(sorted(levels.items())))


# PROBES AND THEIR DECKS
@dataclass
class Probe:
    """One transient of a deck: its input waves, output loads, stop time and measures."""

    waves: Waves
    load: float
    stop: float  # ns
    measures: list = field(default_factory=list)  # (name, ngspice meas text after the name)
    value: float = None  # the constraint value that a search probe tries, ns
    state: tuple = None  # the settled state it starts from: (stored, input levels)

    @property
    def names(self):
        return [name for name, _ in self.measures]


class Measures:
    """ngspice measure lines of one probe, at the corner's supply."""

    def __init__(self, probe, vdd):
        self.probe, self.vdd = probe, vdd

    def add(self, name, text):
        self.probe.measures.append((name, text))
        return name

    def delay(self, name, pin, pin_rises, output, output_rises, after):
        half = DELAY_THRESHOLD * self.vdd
        return self.add(name, f"trig v({node(pin)}) val={half:g} td={after * 1e-9:.6g} {_way(pin_rises)}=1 "
                               f"targ v({node(output)}) val={half:g} td={after * 1e-9:.6g} {_way(output_rises)}=1")

    def slew(self, name, output, rises, after):
        low, high = SLEW_LOW * self.vdd, SLEW_HIGH * self.vdd
        first, last = (low, high) if rises else (high, low)
        return self.add(name, f"trig v({node(output)}) val={first:g} td={after * 1e-9:.6g} {_way(rises)}=1 "
                               f"targ v({node(output)}) val={last:g} td={after * 1e-9:.6g} {_way(rises)}=1")

    def find(self, name, output, at):
        return self.add(name, f"find v({node(output)}) at={at * 1e-9:.6g}")

    def extreme(self, name, kind, output, start, end):
        return self.add(name, f"{kind} v({node(output)}) from={start * 1e-9:.6g} to={end * 1e-9:.6g}")

    def energy(self, tag, pin, start, end):
        """The energy from the supplies, the power at both ends, and the input's charge, over a window."""
        self.add(f"energy_{tag}", f"integ psup from={start * 1e-9:.6g} to={end * 1e-9:.6g}")
        self.add(f"leakstart_{tag}", f"find psup at={start * 1e-9:.6g}")
        self.add(f"leakend_{tag}", f"find psup at={end * 1e-9:.6g}")
        self.add(f"charge_{tag}", f"integ i(v{node(pin)}) from={start * 1e-9:.6g} to={end * 1e-9:.6g}")

    def power(self, name, at):
        return self.add(name, f"find pall at={at * 1e-9:.6g}")


def _way(rises):
    return "rise" if rises else "fall"


def probe_deck(cell, corner, kit, probes, name, stem, kind, settings=SETTINGS, keys=None, book=None):
    """One deck that runs each probe as its own transient and echoes its measures under its key,
    its place in probes by default. Probes that start from a state share it, and book gives its
    node voltages, which steer each transient's operating point."""
    keys = list(keys) if keys is not None else list(range(len(probes)))
    vdd = corner.vdd
    lines = header(name, kit, corner, cell.netlist)
    lines.append(_instance(cell))
    states = {probe.state for probe in probes}
    if len(states) != 1:
        raise SequentialError(f"{name}: probes from {len(states)} states in one deck")
    (state,) = states
    if state is not None:
        if book is None:
            raise SequentialError(f"{name}: no settled state to start from")
        lines += [f".nodeset v({INSTANCE}.{net})={volts:.6g}" for net, volts in book.voltages(cell, corner, state)]
    supply_lines, terms = _supplies(cell, corner)
    lines += supply_lines
    lines += [f"v{node(pin)} {node(pin)} 0 pwl(0 0 1 0)" for pin in cell.inputs]
    lines += [f"cload_{node(output)} {node(output)} 0 1f" for output in cell.outputs]
    lines += [settings.options, ".control"]
    for number, probe in enumerate(probes):
        missing = [pin for pin in cell.inputs if pin not in probe.waves.points]
        if missing:
            raise SequentialError(f"{name}: probe {number} drives no wave on {', '.join(missing)}")
        for pin in cell.inputs:
            lines.append(f"alter @v{node(pin)}[pwl] = [ {probe.waves.pwl(pin, vdd)} ]")
        lines += [f"alter cload_{node(output)} = {probe.load * 1e-12:.6g}" for output in cell.outputs]
        stop = probe.stop * 1e-9
        step = stop / settings.steps
        lines += [f"tran {step:.6g} {stop:.6g} 0 {step:.6g}", _power(terms)]
        high = [f"{vdd:g}*i(v{node(pin)})" for pin in cell.inputs if probe.waves.level(pin)]
        lines.append(_power(terms + high).replace("let psup", "let pall"))
        lines += [f"meas tran {measure} {text}" for measure, text in probe.measures]
        echo = " ".join(f"{measure}=$&{measure}" for measure in probe.names)
        lines += [f'echo "bitloom-state {keys[number]} {echo} bitloom-end"', "destroy all"]
    lines += ["quit", ".endc", ".end"]
    deck = Deck(name, stem, "\n".join(lines) + "\n", kind, keys, None, corner, cell)
    deck.names = {key: probe.names for key, probe in zip(keys, probes)}
    deck.probes = probes
    return deck


def _stem(corner, cell, what):
    return f"{corner.name}_{cell.name}_{what}".replace(".", "_").replace("-", "_")


# SETTLED STATES
def inner_nets(cell):
    """The nets of a cell's netlist that are not its ports, in the order they first appear."""
    try:
        text = cell.netlist.read_text()
    except OSError as error:
        raise SequentialError(f"{cell.netlist}: {error.strerror}") from None
    lines, inside = [], False
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = words[1] == cell.name
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0][0] in "xXmMcCrR":
            lines.append(words)
    found = []
    for words in lines:
        if words[0][0] in "xX":
            named = [index for index, word in enumerate(words) if "=" in word]
            nodes = words[1:(named[0] if named else len(words)) - 1]
        elif words[0][0] in "mM":
            nodes = words[1:5]
        else:
            nodes = words[1:3]
        found += [node for node in nodes if node not in cell.ports and node != "0"]
    if not lines:
        raise SequentialError(f"{cell.netlist}: no device of {cell.name}")
    return list(dict.fromkeys(found))


def state_probe(cell, state, vdd, nets):
    """The prelude that leaves the cell in state, and the voltage of each inner net at its end."""
    stored, levels = state
    load = CONSTRAINT_LOAD_PF
    waves, now = prelude_to(cell.register, dict(levels), stored, load)
    probe = Probe(waves, load, now + 0.01)
    measures = Measures(probe, vdd)
    for number, net in enumerate(nets):
        measures.add(f"net{number}", f"find v({INSTANCE}.{net}) at={now * 1e-9:.6g}")
    for output in cell.outputs:
        measures.find(f"settled_{node(output)}", output, now)
    return probe


class StateBook:
    """The settled node voltages of each state that a probe starts from, found once for each cell
    and corner by a prelude from the clear, and checked against the outputs' levels."""

    def __init__(self, kit, runner):
        self.kit, self.runner = kit, runner
        self.found = {}  # (cell, corner, state): [(net, volts)]
        self.cpu = 0.0

    def voltages(self, cell, corner, state):
        key = (cell.name, corner.name, state)
        if key not in self.found:
            raise SequentialError(f"{cell.name} at {corner.name}: state {state} is not settled yet")
        return self.found[key]

    def settle(self, needs):
        """Finds every (cell, corner, state) of needs not found yet, one deck for each cell and corner."""
        waiting = {}
        for cell, corner, state in needs:
            if state is not None and (cell.name, corner.name, state) not in self.found:
                waiting.setdefault((cell.name, corner.name), (cell, corner, {}))[2][state] = None
        decks, nets_of = [], {}
        for cell, corner, states in waiting.values():
            nets = nets_of[cell.name] = inner_nets(cell)
            probes = [state_probe(cell, state, corner.vdd, nets) for state in states]
            deck = probe_deck(cell, corner, self.kit, probes, f"{cell.name} settled states at {corner.name}",
                              _stem(corner, cell, f"states{len(self.found)}"), "sequential")
            deck.states = list(states)
            decks.append(deck)
        if not decks:
            return
        values, times = self.runner(decks)
        self.cpu += sum(times.cpu.values())
        for deck in decks:
            cell, corner = deck.cell, deck.corner
            for number, state in enumerate(deck.states):
                point = values[deck.stem][number]
                if "failed" in point:
                    raise SequentialError(f"{deck.name}: state {state}: measures {', '.join(point['failed'])} failed")
                for output, level in levels_of(cell, state[0]).items():
                    settled = point[f"settled_{node(output)}"]
                    if abs(settled - level * corner.vdd) > SETTLED * corner.vdd:
                        raise SequentialError(f"{deck.name}: state {state}: {output} at {settled:.4g} V")
                self.found[(cell.name, corner.name, state)] = [
                    (net, point[f"net{index}"]) for index, net in enumerate(nets_of[cell.name])]


# OUTPUT LEVELS
def levels_of(cell, stored):
    return {output: cell.register.level(function, stored) for output, function in cell.functions.items()}


def _event(measures, tag, cell, pin, pin_rises, start, end, before, after):
    """Measures of one input edge: delay and slew of each output that switches, each output's
    level at the window's end, and the window's energy and input charge."""
    for output in cell.outputs:
        if before[output] != after[output]:
            rises = bool(after[output])
            measures.delay(f"delay_{tag}_{node(output)}", pin, pin_rises, output, rises, start)
            measures.slew(f"slew_{tag}_{node(output)}", output, rises, start)
        measures.find(f"settled_{tag}_{node(output)}", output, end)
    measures.energy(tag, pin, start, end)


# GRID DECKS
@dataclass
class Event:
    """One measured input edge of a grid deck, and the output levels before and after it."""

    tag: str
    pin: str
    rises: bool
    before: dict
    after: dict
    window: tuple  # start and end, ns


def clock_probe(cell, slew, load, vdd, scale=1):
    """Two rising clock edges, the first taking the register from 0 to 1 and the second back, each
    followed by its falling edge; Event list in order."""
    register = cell.register
    up, down = data_for(register, 0, 1), data_for(register, 1, 0)
    if up is None or down is None:
        raise SequentialError(f"{cell.name}: no data toggles the register both ways")
    waves, now, state = begin(register, 0, 0, up)
    probe = Probe(waves, load, 0.0, state=state)
    measures = Measures(probe, vdd)
    window = scale * window_ns(load, slew)
    events = []
    stored = 0
    for first, second, data in (("a", "b", down), ("c", "d", None)):
        before = levels_of(cell, stored)
        stored = register.next({pin: waves.level(pin) for pin in register.data}, stored)
        after = levels_of(cell, stored)
        end = waves.edge(register.clock, now + ramp_ns(slew) / 2, slew, 1) + window
        events.append(Event(first, register.clock, True, before, after, (now, end)))
        _event(measures, first, cell, register.clock, True, now, end, before, after)
        now = end
        end = waves.edge(register.clock, now + ramp_ns(slew) / 2, slew, 0) + window
        events.append(Event(second, register.clock, False, after, after, (now, end)))
        _event(measures, second, cell, register.clock, False, now, end, after, after)
        now = end
        if data:
            changed = [pin for pin in data if waves.level(pin) != data[pin]]
            for pin in changed:
                waves.edge(pin, now + PRELUDE_SLEW_NS, PRELUDE_SLEW_NS, data[pin])
            if changed:
                now += gap_ns(load)
    probe.stop = now + 0.01
    return probe, events


def control_probe(cell, pin, clock, data, slew, load, vdd, stored, scale=1):
    """The clear or preset pin asserted with the register at stored, and released again."""
    register = cell.register
    active = register.clear_level if pin == register.clear else register.preset_level
    waves, now, state = begin(register, stored, clock, data)
    probe = Probe(waves, load, 0.0, state=state)
    measures = Measures(probe, vdd)
    window = scale * window_ns(load, slew)
    target = 0 if pin == register.clear else 1
    if register.clear and register.preset:
        other = register.preset if pin == register.clear else register.clear
        if waves.level(other) != 1 - (register.preset_level if other == register.preset else register.clear_level):
            raise SequentialError(f"{cell.name}: {other} is not released")
    events = []
    before, after = levels_of(cell, stored), levels_of(cell, target)
    end = waves.edge(pin, now + ramp_ns(slew) / 2, slew, active) + window
    events.append(Event("a", pin, bool(active), before, after, (now, end)))
    _event(measures, "a", cell, pin, bool(active), now, end, before, after)
    now = end
    end = waves.edge(pin, now + ramp_ns(slew) / 2, slew, 1 - active) + window
    events.append(Event("b", pin, not active, after, after, (now, end)))
    _event(measures, "b", cell, pin, not active, now, end, after, after)
    probe.stop = end + 0.01
    return probe, events


def _quiet_pulse(cell, start, pin, slew, load, vdd, scale):
    """pin rising and falling from start (waves, their first free time and the state) with the
    register at 0 and nothing switching."""
    waves, now, state = start
    probe = Probe(waves, load, 0.0, state=state)
    measures = Measures(probe, vdd)
    window = scale * window_ns(load, slew)
    events = []
    held = levels_of(cell, 0)
    for tag, level in (("a", 1), ("b", 0)):
        end = waves.edge(pin, now + ramp_ns(slew) / 2, slew, level) + window
        events.append(Event(tag, pin, bool(level), held, held, (now, end)))
        _event(measures, tag, cell, pin, bool(level), now, end, held, held)
        now = end
    probe.stop = now + 0.01
    return probe, events


def input_probe(cell, pin, clock, slew, load, vdd, scale=1):
    """A data pin rising and falling with the clock held, the register at 0; nothing switches."""
    register = cell.register
    start = begin(register, 0, clock, {name: 0 for name in register.data})
    return _quiet_pulse(cell, start, pin, slew, load, vdd, scale)


def idle_clock_probe(cell, slew, load, vdd, scale=1):
    """A clock pulse with data that keeps the register at 0; nothing switches."""
    register = cell.register
    keep = data_for(register, 0, 0)
    if keep is None:
        raise SequentialError(f"{cell.name}: no data keeps the register at 0")
    return _quiet_pulse(cell, begin(register, 0, 0, keep), register.clock, slew, load, vdd, scale)


def leakage_probe(cell, levels, stored, vdd):
    """The register at stored with every input at levels, settled; the power drawn at the end."""
    load = CONSTRAINT_LOAD_PF
    waves, now = prelude_to(cell.register, levels, stored, load)
    end = now + LEAKAGE_SETTLE_NS
    probe = Probe(waves, load, end + 0.01)
    Measures(probe, vdd).power("power", end)
    for output in cell.outputs:
        Measures(probe, vdd).find(f"settled_{node(output)}", output, end)
    return probe


def leakage_states(cell):
    """Every input state with each stored value that it allows: (levels, stored)."""
    register = cell.register
    states = []
    for levels in assignments(cell.inputs):
        for stored in (0, 1):
            if register.clear and levels[register.clear] == register.clear_level and stored != 0:
                continue
            if register.preset and levels[register.preset] == register.preset_level and stored != 1:
                continue
            if (register.clear and register.preset and levels[register.clear] == register.clear_level
                    and levels[register.preset] == register.preset_level):
                continue
            states.append((levels, stored))
    return states


def control_states(cell):
    """The side states of a clear or preset arc: each clock level with each data assignment."""
    return [(clock, data) for clock in (0, 1) for data in assignments(cell.register.data)]


@dataclass
class GridPlan:
    """The grid decks of one registered cell at one corner, and how to read them."""

    cell: object
    corner: object
    kit: object = None
    book: object = None  # StateBook
    decks: dict = field(default_factory=dict)  # role: Deck
    events: dict = field(default_factory=dict)  # deck stem: {key: [Event]}, or {key: (levels, stored)}
    builders: dict = field(default_factory=dict)  # deck stem: (role, what, make(key, scale))
    waiting: dict = field(default_factory=dict)  # role: (what, keys, make, made), until finish()

    def add(self, role, what, keys, make):
        self.waiting[role] = (what, list(keys), make, {key: make(key, 1) for key in keys})

    @property
    def needs(self):
        return [(self.cell, self.corner, probe.state) for _, _, _, made in self.waiting.values()
                for probe, _ in made.values()]

    def finish(self):
        """The decks, once the book holds every state that the probes start from."""
        for role, (what, keys, make, made) in self.waiting.items():
            deck = probe_deck(self.cell, self.corner, self.kit, [probe for probe, _ in made.values()],
                              f"{self.cell.name} {what} at {self.corner.name}", _stem(self.corner, self.cell, role),
                              "sequential", book=self.book)
            self.decks[role] = deck
            self.events[deck.stem] = {key: events for key, (_, events) in zip(deck.points, made.values())}
            self.builders[deck.stem] = (role, what, keys, make)
            deck.late = self.late
            deck.retry = self.retry
        self.waiting = {}
        return list(self.decks.values())

    def late(self, deck, values):
        """The keys of a deck whose measures failed or whose outputs had not settled."""
        vdd = self.corner.vdd
        found = []
        for key in deck.points:
            point = values[key]
            if "failed" in point:
                found.append(key)
                continue
            events = self.events[self.stem_of(deck)][key]
            if isinstance(events, tuple):
                continue
            for event in events:
                if any(abs(point[f"settled_{event.tag}_{node(output)}"] - level * vdd) > SETTLED * vdd
                       for output, level in event.after.items()):
                    found.append(key)
                    break
        return found

    def retry(self, deck, keys, scale):
        """A deck of the given keys with every window scale times as long; its events replace
        those of the first deck."""
        stem = self.stem_of(deck)
        role, what, _, make = self.builders[stem]
        made = {key: make(key, scale) for key in keys}
        again = probe_deck(self.cell, self.corner, self.kit, [probe for probe, _ in made.values()],
                           f"{self.cell.name} {what} at {self.corner.name}, windows {scale:g} times longer",
                           _stem(self.corner, self.cell, f"{role}_settle{scale:g}"), "sequential", keys=list(made),
                           book=self.book)
        again.first = stem
        for key, (_, events) in made.items():
            self.events[stem][key] = events
        again.late = self.late
        again.retry = self.retry
        return again

    @staticmethod
    def stem_of(deck):
        return getattr(deck, "first", deck.stem)


def grid_plan(cell, corner, kit, slews, loads, arcs_only=False, book=None):
    """The grid probes of a registered cell, made into decks by finish(): its clock and clear or
    preset arcs on the grid, and unless arcs_only its pin energies, capacitances and leakage."""
    register = cell.register
    plan = GridPlan(cell, corner, kit, book)
    vdd = corner.vdd
    grid = [(i, j) for i in range(len(slews)) for j in range(len(loads))]
    keys = list(range(len(grid)))
    plan.add("clock", f"{register.clock} to outputs", keys,
             lambda key, scale: clock_probe(cell, slews[grid[key][0]], loads[grid[key][1]], vdd, scale))
    for pin, stored in ((register.clear, 1), (register.preset, 0)):
        if not pin:
            continue
        for clock, data in control_states(cell):
            state = "".join(f"_{name}{level}" for name, level in [(register.clock, clock), *data.items()])

            def make(key, scale, pin=pin, clock=clock, data=data, stored=stored):
                i, j = grid[key]
                return control_probe(cell, pin, clock, data, slews[i], loads[j], vdd, stored, scale)
            plan.add(f"{pin}{state}", f"{pin} to outputs{state.replace('_', ' ')}", keys, make)
    if arcs_only:
        return plan
    load = CONSTRAINT_LOAD_PF
    plan.add("idle_clock", f"{register.clock} with the state held", list(range(len(slews))),
             lambda key, scale: idle_clock_probe(cell, slews[key], load, vdd, scale))
    for pin in register.data:
        for clock in (0, 1):
            plan.add(f"{pin}_{register.clock}{clock}", f"{pin} with {register.clock} at {clock}",
                     list(range(len(slews))),
                     lambda key, scale, pin=pin, clock=clock: input_probe(cell, pin, clock, slews[key], load, vdd,
                                                                          scale))
    states = leakage_states(cell)
    plan.add("leakage", "leakage", list(range(len(states))),
             lambda key, scale: (leakage_probe(cell, *states[key], vdd), states[key]))
    return plan


# READING THE GRID DECKS
def merged(states):
    """States (dicts of pin to level) with each pair that differs in one pin alone merged into one
    without that pin, until none is left; the same set of states, in fewer terms."""
    terms = {tuple(sorted(state.items())) for state in states}
    while True:
        joined = None
        for first, second in itertools.combinations(sorted(terms), 2):
            differ = [item for item in first if item not in second]
            if [pin for pin, _ in first] == [pin for pin, _ in second] and len(differ) == 1:
                joined = (first, second, tuple(item for item in first if item != differ[0]))
                break
        if not joined:
            return [dict(term) for term in sorted(terms)]
        terms -= {joined[0], joined[1]}
        terms.add(joined[2])


def clock_conditions(cell):
    """The `when` strings under which a rising clock edge leaves the state as it is and under
    which it changes it, over the data, clear and preset pins and the output that follows the
    state."""
    register = cell.register
    follows = [output for output, function in cell.functions.items() if function.text == register.state]
    if not follows:
        raise SequentialError(f"{cell.name}: no output is the state {register.state} itself, to name it in a when")
    pins = [*register.data, *(pin for pin in (register.clear, register.preset) if pin)]
    idle, toggling = [], []
    for levels in assignments(pins):
        for stored in (0, 1):
            held = (register.clear and levels[register.clear] == register.clear_level) or (
                register.preset and levels[register.preset] == register.preset_level)
            state = {**levels, follows[0]: stored}
            (idle if held or register.next(levels, stored) == stored else toggling).append(state)
    return condition(merged(idle)), condition(merged(toggling))


@dataclass
class EdgeFigures:
    delay: dict  # output: ns
    slew: dict  # output: ns
    energy: float  # pJ, internal, less leakage and the load's charge
    capacitance: float  # pF, charge over swing


def edge_figures(where, event, values, vdd, load):
    """The figures of one event from a probe's values, with every output checked settled."""
    if "failed" in values:
        raise SequentialError(f"{where}: measures {', '.join(values['failed'])} failed")
    start, end = event.window
    rising = 0
    delay, slew = {}, {}
    for output, level in event.after.items():
        settled = values[f"settled_{event.tag}_{node(output)}"]
        if abs(settled - level * vdd) > SETTLED * vdd:
            raise SequentialError(f"{where}: {output} at {settled:.4g} V at the window's end, not settled to "
                                  f"{level * vdd:g} V")
        if event.before[output] != level:
            delay[output] = values[f"delay_{event.tag}_{node(output)}"] * 1e9
            slew[output] = values[f"slew_{event.tag}_{node(output)}"] * 1e9
            if slew[output] <= 0:
                raise SequentialError(f"{where}: slew of {output} is {slew[output]:.4g} ns")
            rising += level
    tag = event.tag
    leakage = 0.5 * (values[f"leakstart_{tag}"] + values[f"leakend_{tag}"]) * (end - start) * 1e-9
    energy = values[f"energy_{tag}"] - leakage - rising * load * 1e-12 * vdd * vdd
    charge = values[f"charge_{tag}"] * (-1.0 if event.rises else 1.0)
    if charge <= 0:
        raise SequentialError(f"{where}: input charge of the wrong sign ({values[f'charge_{tag}']:.4g} C)")
    return EdgeFigures(delay, slew, energy * 1e12, charge / vdd * 1e12)


@dataclass
class TimingTables:
    """Tables of one output from one related pin: per output edge delay, slew and energy."""

    related: str
    kind: str  # rising_edge, clear or preset
    sense: str
    tables: dict  # way: {delay, slew, energy} on the grid


@dataclass
class SequentialResult:
    arcs: dict = field(default_factory=dict)  # output: [TimingTables]
    passive: dict = field(default_factory=dict)  # pin: [(when, {rise, fall}: [energy by slew])]
    capacitance: dict = field(default_factory=dict)  # pin: {rise, fall, rise_range, fall_range}
    leakage: list = field(default_factory=list)  # (levels incl. outputs, pW)
    constraints: dict = field(default_factory=dict)  # (pin, kind): {way: table}
    widths: dict = field(default_factory=dict)  # pin: {way: [by slew]}
    period: float = None  # ns
    period_state: int = None
    notes: list = field(default_factory=list)
    constraint_slews: tuple = ()


def read_grid(plan, values, slews, loads, capacitance_at, arcs_only=False):
    cell, corner = plan.cell, plan.corner
    register = cell.register
    vdd = corner.vdd
    result = SequentialResult()
    shape = lambda: [[None] * len(loads) for _ in slews]  # noqa: E731
    grid = [(i, j) for i in range(len(slews)) for j in range(len(loads))]
    charges = {}

    def note_charge(pin, way, i, figure, j=None):
        entry = charges.setdefault(pin, {"rise": {}, "fall": {}})
        entry[way].setdefault((i, j), []).append(figure.capacitance)

    # clock to outputs
    deck = plan.decks["clock"]
    tables = {output: {way: {name: shape() for name in ("delay", "slew", "energy")} for way in ("rise", "fall")}
              for output in cell.outputs}
    falls = {}
    for number, (i, j) in enumerate(grid):
        events = plan.events[deck.stem][number]
        where = f"{deck.name}: slew {slews[i]:g} ns, load {loads[j]:g} pF"
        for event in events:
            figure = edge_figures(where, event, values[deck.stem][number], vdd, loads[j])
            note_charge(register.clock, "rise" if event.rises else "fall", i, figure, j)
            if not event.rises:
                falls.setdefault(i, []).append((j, figure.energy))
                continue
            switched = [output for output in cell.outputs if event.before[output] != event.after[output]]
            for output in switched:
                way = "rise" if event.after[output] else "fall"
                tables[output][way]["delay"][i][j] = figure.delay[output]
                tables[output][way]["slew"][i][j] = figure.slew[output]
                tables[output][way]["energy"][i][j] = figure.energy / len(switched)
    for output in cell.outputs:
        result.arcs[output] = [TimingTables(register.clock, "rising_edge", "non_unate", tables[output])]

    # clear and preset to outputs, each figure the slowest side state's at each point, so that
    # every table is the envelope of the states and reads smoothly between its points
    for pin, kind in ((register.clear, "clear"), (register.preset, "preset")):
        if not pin:
            continue
        stems = [deck for role, deck in plan.decks.items() if role.startswith(f"{pin}_")]
        ways = {output: {} for output in cell.outputs}
        for deck in stems:
            for number, (i, j) in enumerate(grid):
                event, release = plan.events[deck.stem][number]
                where = f"{deck.name}: slew {slews[i]:g} ns, load {loads[j]:g} pF"
                figure = edge_figures(where, event, values[deck.stem][number], vdd, loads[j])
                after = edge_figures(where, release, values[deck.stem][number], vdd, loads[j])
                note_charge(pin, "rise" if event.rises else "fall", i, figure, j)
                note_charge(pin, "rise" if release.rises else "fall", i, after, j)
                for output in figure.delay:
                    way = "rise" if event.after[output] else "fall"
                    table = ways[output].setdefault(way, {name: shape() for name in ("delay", "slew", "energy")})
                    for name, value in (("delay", figure.delay[output]), ("slew", figure.slew[output]),
                                        ("energy", figure.energy / len(figure.delay))):
                        if table[name][i][j] is None or value > table[name][i][j]:
                            table[name][i][j] = value
        for output in cell.outputs:
            ways_of = ways[output]
            if len(ways_of) > 1:
                raise SequentialError(f"{cell.name}: {pin} moves {output} both ways")
            if ways_of:
                # the kit names the arc by what it does to the output: a clear pin presets Q_N
                active = register.clear_level if kind == "clear" else register.preset_level
                rises = next(iter(ways_of)) == "rise"
                positive = rises == bool(active)
                result.arcs[output].append(TimingTables(pin, "preset" if rises else "clear",
                                                        "positive_unate" if positive else "negative_unate", ways_of))

    if arcs_only:
        return result

    # pin energies that switch no output
    load = CONSTRAINT_LOAD_PF
    deck = plan.decks["idle_clock"]
    energy = {"rise": [], "fall": []}
    for i in range(len(slews)):
        where = f"{deck.name}: slew {slews[i]:g} ns"
        for event in plan.events[deck.stem][i]:
            figure = edge_figures(where, event, values[deck.stem][i], vdd, load)
            energy["rise" if event.rises else "fall"].append(figure.energy)
            note_charge(register.clock, "rise" if event.rises else "fall", i, figure)
    near = min(range(len(loads)), key=lambda j: abs(loads[j] - load))
    toggled = [sum(values_at) / len(values_at) for values_at in
               ([figure for index, figure in falls.get(i, []) if index == near] for i in range(len(slews)))]
    idle, toggling = clock_conditions(cell)
    result.passive[register.clock] = [(idle, energy), (toggling, {"rise": [0.0] * len(slews), "fall": toggled})]
    for pin in register.data:
        groups = []
        for clock in (0, 1):
            deck = plan.decks[f"{pin}_{register.clock}{clock}"]
            energy = {"rise": [], "fall": []}
            for i in range(len(slews)):
                where = f"{deck.name}: slew {slews[i]:g} ns"
                for event in plan.events[deck.stem][i]:
                    figure = edge_figures(where, event, values[deck.stem][i], vdd, load)
                    energy["rise" if event.rises else "fall"].append(figure.energy)
                    note_charge(pin, "rise" if event.rises else "fall", i, figure)
            groups.append((register.clock if clock else f"!{register.clock}", energy))
        result.passive[pin] = groups
    for pin in (register.clear, register.preset):
        if not pin:
            continue
        energy = {"rise": [[] for _ in slews], "fall": [[] for _ in slews]}
        for role, deck in plan.decks.items():
            if not role.startswith(f"{pin}_"):
                continue
            for number, (i, j) in enumerate(grid):
                if loads[j] != min(loads, key=lambda value: abs(value - load)):
                    continue
                _, release = plan.events[deck.stem][number]
                figure = edge_figures(deck.name, release, values[deck.stem][number], vdd, loads[j])
                energy["rise" if release.rises else "fall"][i].append(figure.energy)
        way = next(way for way in energy if energy[way][0])
        result.passive[pin] = [("", {way: [sum(values_at) / len(values_at) for values_at in energy[way]]})]

    # capacitance at the reporting point, and its range
    i_at, j_at = capacitance_at
    for pin in cell.inputs:
        if pin not in charges:
            raise SequentialError(f"{cell.name}: no deck drives {pin}, so its capacitance is unmeasured")
        entry = {}
        for way in ("rise", "fall"):
            found = charges[pin][way]
            if not found:
                raise SequentialError(f"{cell.name}: no {way} of {pin} is measured")
            every = [value for figures in found.values() for value in figures]
            point = found.get((i_at, j_at)) or found.get((i_at, None)) or every
            entry[way] = max(point)
            entry[f"{way}_range"] = (min(every), max(every))
        result.capacitance[pin] = entry

    # leakage in every state
    deck = plan.decks["leakage"]
    for number, (levels, stored) in plan.events[deck.stem].items():
        point = values[deck.stem][number]
        if "failed" in point:
            raise SequentialError(f"{deck.name}: state {levels} holding {stored}: measures "
                                  f"{', '.join(point['failed'])} failed")
        outputs = levels_of(cell, stored)
        for output, level in outputs.items():
            settled = point[f"settled_{node(output)}"]
            if abs(settled - level * vdd) > SETTLED * vdd:
                raise SequentialError(f"{deck.name}: state {levels} holding {stored}: {output} at {settled:.4g} V")
        result.leakage.append(({**levels, **outputs}, point["power"] * 1e12))
    return result


# CONSTRAINTS
class Bisection:
    """The least passing value of one constraint, where larger values pass, to RESOLUTION_NS.

    wanted() gives the values to simulate next and record() takes each verdict with its margin,
    a figure that is positive exactly when the value passes and moves smoothly with it (volts
    past the pass criterion), or None. The relaxed value far is simulated first: it must pass, and
    gives the reference delays. An unseeded search then tries its low end, a seeded one the ends
    of a bracket half either side of its seed. Between a failing and a passing value the next one
    is the margin's zero by false position (the Illinois rule keeps both ends moving), or by the
    secant through the two greatest failures where the passing end has no margin, or else the
    midpoint. While nothing fails, the search steps down along the secant of its two least passes
    or by doubling steps, at most WIDENINGS times; floor is the least value a probe can take, and
    a pass there is the figure."""

    def __init__(self, name, low, far, seed=None, half=SEED_HALF_NS, resolution=RESOLUTION_NS, floor=None):
        self.name, self.far, self.resolution, self.floor = name, far, resolution, floor
        self.seed, self.half = seed, half
        self.low = low if seed is None else seed - half
        if floor is not None:
            self.low = max(self.low, floor)
        if not self.low < far:
            self.low = far - 2 * half
        self.tried = {}  # value: margin, or None
        self.verdicts = {}  # value: passed
        self.reference = None
        self.widened = 0
        self.value = None
        self.moves = []  # the end of the bracket that each verdict moved
        self.scale = {}  # value: factor on its margin in false position

    @property
    def done(self):
        return self.value is not None

    @property
    def passing(self):
        passed = [value for value, verdict in self.verdicts.items() if verdict]
        return min(passed) if passed else None

    @property
    def failing(self):
        failed = [value for value, verdict in self.verdicts.items() if not verdict]
        return max(failed) if failed else None

    def wanted(self):
        if self.done:
            return []
        if self.reference is None:
            return [self.far]
        if len(self.verdicts) == 1:
            if self.seed is None:
                return [self.low]
            high = min(self.seed + self.half, self.far - self.resolution)
            return sorted({round(self.low, 7), round(max(high, self.low + self.resolution), 7)})
        failing, passing = self.failing, self.passing
        if failing is None:
            return self._below(passing)
        width = passing - failing
        if width <= 4 * self.resolution:
            return [round(failing + width / 2, 7)]
        estimate = self._estimate(failing, passing)
        if estimate is None:
            estimate = self._secant([value for value, verdict in self.verdicts.items() if not verdict], reverse=True)
        if estimate is None or not failing < estimate < passing:
            return [round(failing + width / 2, 7)]
        return [round(min(max(estimate, failing + self.resolution / 2), passing - self.resolution / 2), 7)]

    def _estimate(self, failing, passing):
        """False position between the two ends, where both have a margin; an end's margin is
        halved each time the other end moves twice running."""
        low, high = self.tried.get(failing), self.tried.get(passing)
        if low is None or high is None or not low <= 0 < high:
            return None
        low = min(low, -1e-9) * self.scale.get(failing, 1.0)
        high *= self.scale.get(passing, 1.0)
        return failing + (passing - failing) * (-low) / (high - low)

    def _secant(self, values, reverse=False):
        """The zero of the line through the margins of the two values nearest the edge."""
        marked = sorted((value for value in values if self.tried.get(value) is not None), reverse=reverse)
        if len(marked) < 2:
            return None
        (first, second) = marked[:2]
        rise = self.tried[first] - self.tried[second]
        if abs(rise) < 1e-6 or (rise > 0) != (first > second):
            return None
        return first - self.tried[first] * (first - second) / rise

    def _below(self, passing):
        """The next value while everything tried has passed."""
        if self.floor is not None and passing <= self.floor + 1e-6:
            self.value = self.floor
            return []
        self.widened += 1
        if self.widened > WIDENINGS:
            raise SequentialError(f"{self.name}: still passes at {passing * 1e3:.1f} ps after {WIDENINGS} "
                                  "widenings, so no failing value was found")
        passed = sorted(value for value, verdict in self.verdicts.items() if verdict)
        spread = (passed[1] - passed[0]) if len(passed) > 1 else 2 * self.half
        step = 2 ** self.widened * max(spread, 2 * self.half)
        estimate = self._secant(passed)
        target = passing - step
        if estimate is not None and target < estimate < passing:
            target = estimate - self.resolution
        if self.floor is not None:
            target = max(target, self.floor)
        if target >= passing:
            return [passing]
        return [round(target, 7)]

    def record(self, value, passed, reference=None, margin=None):
        if self.reference is None:
            if value != self.far:
                raise SequentialError(f"{self.name}: a verdict at {value * 1e3:.1f} ps before the relaxed one")
            if not passed:
                raise SequentialError(f"{self.name}: fails even relaxed, at {value * 1e3:.0f} ps")
            self.reference = dict(reference or {})
        if margin is not None and (margin > 0) != bool(passed):
            raise SequentialError(f"{self.name}: a margin of {margin:.4g} with a {'pass' if passed else 'failure'}")
        before = (self.failing, self.passing)
        self.verdicts[value] = bool(passed)
        self.tried[value] = margin
        failing, passing = self.failing, self.passing
        if failing is not None and failing >= passing:
            raise SequentialError(f"{self.name}: fails at {failing * 1e3:.1f} ps above a pass at "
                                  f"{passing * 1e3:.1f} ps")
        if None not in before:
            moved = "pass" if passing != before[1] else "fail" if failing != before[0] else "none"
            if self.moves and moved == self.moves[-1] != "none":
                kept = failing if moved == "pass" else passing
                self.scale[kept] = 0.5 * self.scale.get(kept, 1.0)
            self.moves.append(moved)
        if passed and self.floor is not None and value <= self.floor + 1e-6:
            self.value = self.floor
        elif failing is not None and passing - failing <= self.resolution:
            self.value = passing
        return self.done


def worst(values):
    """The greatest of values by state, and its state; a state with no value is an error."""
    if not values:
        raise SequentialError("no state to take the worst of")
    missing = [state for state, value in values.items() if value is None]
    if missing:
        raise SequentialError(f"no value for state {missing[0]}")
    state = max(values, key=lambda key: values[key])
    return values[state], state


# CONSTRAINT PROBES
@dataclass
class Trial:
    """One simulated value of a constraint: its probe and how to judge it."""

    probe: Probe
    switching: dict  # output: (expected level, time from which check delays count, ns)
    holding: dict  # output: expected level
    reference: bool  # the relaxed probe, which measures the reference delays


def _observe(cell, test, vdd, start, end, reference_delays, trigger):
    """Measures of each output: past half swing by its check time and settled at the end if it
    switches, within GLITCH from start to end if it holds."""
    measures = Measures(test.probe, vdd)
    for output, (level, origin) in test.switching.items():
        if test.reference:
            pin, rises, after = trigger
            measures.delay(f"delay_{node(output)}", pin, rises, output, bool(level), after)
        else:
            check = origin + (1 + PUSHOUT) * reference_delays[output]
            measures.find(f"check_{node(output)}", output, check)
        measures.find(f"end_{node(output)}", output, end)
    for output in test.holding:
        measures.extreme(f"max_{node(output)}", "max", output, start, end)
        measures.extreme(f"min_{node(output)}", "min", output, start, end)
        measures.find(f"end_{node(output)}", output, end)


def judge(test, values, vdd):
    """Whether a trial passed, the reference delays (ns) that a relaxed trial measured, and its
    margin in volts: how far each output that switches is past half swing at its check time and
    each that holds is inside GLITCH, the least of these. The margin is None where the trial has
    none (a relaxed trial) or where it disagrees with the verdict (an output past half swing in
    time that does not settle)."""
    if "failed" in values:
        if test.reference:
            return False, {}, None
        raise SequentialError(f"measures {', '.join(values['failed'])} failed")
    delays = {}
    passed = True
    margins = []
    for output, (level, _) in test.switching.items():
        passed &= abs(values[f"end_{node(output)}"] - level * vdd) <= SETTLED * vdd
        if test.reference:
            delays[output] = values[f"delay_{node(output)}"] * 1e9
            passed &= delays[output] > 0
        else:
            check = values[f"check_{node(output)}"] - 0.5 * vdd
            margins.append(check if level else -check)
    for output, level in test.holding.items():
        rail = level * vdd
        stray = max(abs(values[f"max_{node(output)}"] - rail), abs(values[f"min_{node(output)}"] - rail))
        margins.append(GLITCH * vdd - stray)
        passed &= abs(values[f"end_{node(output)}"] - rail) <= SETTLED * vdd
    margin = min(margins) if margins and not test.reference else None
    passed = bool(passed and (margin is None or margin > 0))
    if margin is not None and (margin > 0) != passed:
        margin = None
    return passed, (delays if passed else {}), margin


def _expect(cell, stored, after):
    before, later = levels_of(cell, stored), levels_of(cell, after)
    switching = {output: later[output] for output in cell.outputs if before[output] != later[output]}
    holding = {output: later[output] for output in cell.outputs if before[output] == later[output]}
    return switching, holding


def _mattering(register, pin, stored):
    """The other data pins' levels under which pin decides the next state from stored."""
    others = [name for name in register.data if name != pin]
    for levels in assignments(others):
        if register.next({**levels, pin: 0}, stored) != register.next({**levels, pin: 1}, stored):
            return levels
    return None


def _end(load, reference, first, second, relaxed, origin=None):
    """The end of a trial's window: a settling time after its last edge has ended and its outputs
    are past their check time; a relaxed trial, which measures the reference delays, gets the
    window of a grid point."""
    (first_middle, first_ramp), (second_middle, second_ramp) = first, second
    if reference is None:
        return max(first_middle, second_middle) + relaxed
    origin = first_middle if origin is None else origin
    checks = [origin + (1 + PUSHOUT) * delay for delay in reference.values()]
    return max(first_middle + first_ramp / 2, second_middle + second_ramp / 2, *checks) + window_ns(load, 0.0)


def _against_clock(cell, start, stored, after, pin, level, ahead, value, constrained, related, vdd, reference):
    """A trial of pin's edge to level value ns before the clock's rise (ahead) or after it, from
    start (waves, their first free time and the state), where the register must end at after."""
    register = cell.register
    waves, now, state = start
    load = CONSTRAINT_LOAD_PF
    clock_ramp, pin_ramp = ramp_ns(related), ramp_ns(constrained)
    sign = 1 if ahead else -1
    clock = now + 0.01 + max(clock_ramp / 2, sign * value + pin_ramp / 2)
    edge = clock - sign * value
    for middle, name, slew, to in sorted([(clock, register.clock, related, 1), (edge, pin, constrained, level)]):
        waves.edge(name, middle, slew, to)
    end = _end(load, reference, (clock, clock_ramp), (edge, pin_ramp), window_ns(load, max(related, constrained)))
    switching, holding = _expect(cell, stored, after)
    test = Trial(Probe(waves, load, end + 0.01, state=state),
                 {output: (level, clock) for output, level in switching.items()}, holding, reference is None)
    _observe(cell, test, vdd, min(clock - clock_ramp / 2, edge - pin_ramp / 2), end, reference,
             (register.clock, True, now))
    return test


def data_test(cell, kind, pin, rises, stored, value, constrained, related, vdd, reference):
    """Setup (the pin's edge value before the clock) or hold (value after it) of a data pin."""
    register = cell.register
    before = 0 if rises else 1
    others = _mattering(register, pin, stored)
    captured = 1 - before if kind == "setup" else before
    after = register.next({**others, pin: captured}, stored)
    start = begin(register, stored, 0, {**others, pin: before})
    return _against_clock(cell, start, stored, after, pin, 1 - before, kind == "setup", value, constrained, related,
                          vdd, reference)


def control_test(cell, kind, pin, value, constrained, related, vdd, reference):
    """Recovery (the release value before the clock) or removal (value after it) of a clear or
    preset pin, with data that would change the state."""
    register = cell.register
    active = register.clear_level if pin == register.clear else register.preset_level
    stored = 0 if pin == register.clear else 1
    data = data_for(register, stored, 1 - stored)
    if data is None:
        raise SequentialError(f"{cell.name}: no data changes the state from {stored}")
    after = 1 - stored if kind == "recovery" else stored
    start = begin(register, stored, 0, data, {**released(register), pin: active})
    return _against_clock(cell, start, stored, after, pin, 1 - active, kind == "recovery", value, constrained,
                          related, vdd, reference)


def width_test(cell, pin, way, state, value, slew, vdd, reference):
    """A pulse of value ns (50 % to 50 %) on the clock (way rise: high, fall: low) from stored state,
    or on a clear or preset pin (its active level) with the clock at state."""
    register = cell.register
    load = CONSTRAINT_LOAD_PF
    ramp = ramp_ns(slew)
    if pin == register.clock:
        stored = state
        data = data_for(register, stored, 1 - stored)
        if data is None:
            raise SequentialError(f"{cell.name}: no data changes the state from {stored}")
        high = way == "rise"
        waves, now, key = begin(register, stored, 0 if high else 1, data)
        first = now + 0.01 + ramp / 2
        waves.edge(pin, first, slew, 1 if high else 0)
        waves.edge(pin, first + value, slew, 0 if high else 1)
        after = 1 - stored
        origin = first if high else first + value
        trigger = (pin, True, first - ramp / 2 if high else first + value - ramp / 2)
    else:
        active = register.clear_level if pin == register.clear else register.preset_level
        stored = 1 if pin == register.clear else 0
        keep = data_for(register, stored, stored)
        waves, now, key = begin(register, stored, state, keep)
        first = now + 0.01 + ramp / 2
        waves.edge(pin, first, slew, active)
        waves.edge(pin, first + value, slew, 1 - active)
        after = 1 - stored
        origin = first
        trigger = (pin, bool(active), first - ramp / 2)
    end = _end(load, reference, (first, ramp), (first + value, ramp), window_ns(load, slew), origin)
    switching, holding = _expect(cell, stored, after)
    test = Trial(Probe(waves, load, end + 0.01, state=key),
                 {output: (level, origin) for output, level in switching.items()}, holding, reference is None)
    _observe(cell, test, vdd, first - ramp / 2, end, reference, trigger)
    return test


def period_test(cell, stored, value, slew, vdd, edges=PERIOD_EDGES):
    """edges rising clock edges value ns apart, half high, with data that toggles the register:
    every output is past half swing the right way at each next edge's 50 % point, and settled
    after the last."""
    register = cell.register
    data = toggling(register)
    load = CONSTRAINT_LOAD_PF
    waves, now, state = begin(register, stored, 0, data)
    ramp = ramp_ns(slew)
    first = now + 0.01 + ramp / 2
    probe = Probe(waves, load, 0.0, state=state)
    measures = Measures(probe, vdd)
    expected = []
    state = stored
    for number in range(edges):
        rise = first + number * value
        if number:
            for output, level in levels_of(cell, state).items():
                expected.append((measures.find(f"at{number}_{node(output)}", output, rise), level))
        waves.edge(register.clock, rise, slew, 1)
        waves.edge(register.clock, rise + value / 2, slew, 0)
        state = register.next(data, state)
    end = first + (edges - 1) * value + value / 2 + window_ns(load, slew)
    final = []
    for output, level in levels_of(cell, state).items():
        final.append((measures.find(f"end_{node(output)}", output, end), level))
    probe.stop = end + 0.01
    return probe, expected, final


def toggling(register):
    """Data levels under which every clock edge toggles the register, or None."""
    for levels in assignments(register.data):
        if register.next(levels, 0) == 1 and register.next(levels, 1) == 0:
            return levels
    return None


def judge_period(expected, final, values, vdd):
    """Whether a period trial passed, and its margin in volts: how far the outputs are past half
    swing at the edges, or None where that disagrees with the verdict."""
    if "failed" in values:
        raise SequentialError(f"measures {', '.join(values['failed'])} failed")
    margin = min((values[name] - 0.5 * vdd) * (1 if level else -1) for name, level in expected)
    settled = all(abs(values[name] - level * vdd) <= SETTLED * vdd for name, level in final)
    passed = margin > 0 and settled
    return passed, (margin if (margin > 0) == passed else None)



# SEARCHES
@dataclass
class Search:
    """One constraint at one table point in one state, searched by bisection."""

    cell: object
    corner: object
    family: str  # deck family: setup, hold, recovery, removal, width or period
    table: tuple  # (pin, Liberty kind, way)
    state: int
    point: tuple  # indices into the constraint slews
    name: str
    build: object  # value, reference delays -> Trial, or a period probe
    low: float
    far: float
    floor: float = None
    ramps: tuple = ()  # full ramp times of the point's slews, ns
    seeds: list = field(default_factory=list)  # the searches one and two points back along one index
    bisection: Bisection = None

    @property
    def ready(self):
        return all(seed.bisection and seed.bisection.done for seed in self.seeds)

    def start(self):
        self.bisection = Bisection(self.name, self.low, self.far, *self.guess(), floor=self.floor)

    def guess(self):
        """A seed and its bracket's half width: the figure of the first state at the same point,
        or the figure one point back, moved along the line through the two points back where
        there are two. The half width grows with the ramp moved, less where the line predicts."""
        if not self.seeds:
            return None, SEED_HALF_NS
        first = self.seeds[0]
        if first.point == self.point:
            return first.bisection.value, SEED_HALF_NS / 2
        axis = next(index for index, (here, there) in enumerate(zip(self.point, first.point)) if here != there)
        moved = abs(self.ramps[axis] - first.ramps[axis])
        value = first.bisection.value
        if len(self.seeds) == 1:
            return value, SEED_HALF_NS + SEED_SHARE * moved
        second = self.seeds[1]
        slope = (value - second.bisection.value) / (first.ramps[axis] - second.ramps[axis])
        return value + slope * (self.ramps[axis] - first.ramps[axis]), SEED_HALF_NS + SEED_LINE_SHARE * moved


def _seeded(searches):
    """Seeds each search of a table in its first state from the points before it along the first
    index, or else the second, and each search in a later state from the first state's search at
    the same point."""
    found = {(search.table, search.state, search.point): search for search in searches}
    first = {}
    for search in searches:
        first.setdefault(search.table, search.state)
    for search in searches:
        point = search.point
        if search.state != first[search.table]:
            search.seeds = [found[(search.table, first[search.table], point)]]
            continue
        if not point or not any(point):
            continue
        axis = 0 if point[0] else 1
        back = [tuple(value - step if index == axis else value for index, value in enumerate(point))
                for step in (1, 2)]
        search.seeds = [found[key] for key in ((search.table, search.state, where) for where in back) if key in found]
    return searches


def searches_of(cell, corner, slews):
    """Every constraint search of a registered cell at one corner, on the constraint slews."""
    register = cell.register
    vdd = corner.vdd
    found = []
    points = [(i, j) for i in range(len(slews)) for j in range(len(slews))]

    def bracket(constrained, related):
        reach = 0.5 + ramp_ns(constrained) + ramp_ns(related)
        return -reach, reach

    for pin in register.data:
        for kind in ("setup", "hold"):
            for way in ("rise", "fall"):
                for stored in (0, 1):
                    if _mattering(register, pin, stored) is None:
                        continue
                    for i, j in points:
                        low, far = bracket(slews[i], slews[j])

                        def build(value, reference, kind=kind, pin=pin, way=way, stored=stored, i=i, j=j):
                            return data_test(cell, kind, pin, way == "rise", stored, value, slews[i], slews[j],
                                             vdd, reference)
                        found.append(Search(cell, corner, kind, (pin, f"{kind}_rising", way), stored, (i, j),
                                            f"{cell.name} {kind} of {pin} {way} with {register.state} = {stored} "
                                            f"at {corner.name}, slews {slews[i]:g} and {slews[j]:g} ns",
                                            build, low, far, ramps=(ramp_ns(slews[i]), ramp_ns(slews[j]))))
    for pin in (register.clear, register.preset):
        if not pin:
            continue
        active = register.clear_level if pin == register.clear else register.preset_level
        way = "fall" if active else "rise"  # the release edge
        for kind in ("recovery", "removal"):
            for i, j in points:
                low, far = bracket(slews[i], slews[j])

                def build(value, reference, kind=kind, pin=pin, i=i, j=j):
                    return control_test(cell, kind, pin, value, slews[i], slews[j], vdd, reference)
                found.append(Search(cell, corner, kind, (pin, f"{kind}_rising", way), 0, (i, j),
                                    f"{cell.name} {kind} of {pin} at {corner.name}, slews {slews[i]:g} and "
                                    f"{slews[j]:g} ns", build, low, far,
                                    ramps=(ramp_ns(slews[i]), ramp_ns(slews[j]))))
    widths = [(register.clock, "rise", state) for state in (0, 1)] + [(register.clock, "fall", state)
                                                                      for state in (0, 1)]
    for pin in (register.clear, register.preset):
        if pin:
            active = register.clear_level if pin == register.clear else register.preset_level
            widths += [(pin, "rise" if active else "fall", clock) for clock in (0, 1)]
    for pin, way, state in widths:
        for i in range(len(slews)):
            floor = ramp_ns(slews[i]) + 0.002

            def build(value, reference, pin=pin, way=way, state=state, i=i):
                return width_test(cell, pin, way, state, value, slews[i], vdd, reference)
            what = "high" if way == "rise" else "low"
            found.append(Search(cell, corner, "width", (pin, "min_pulse_width", way), state, (i,),
                                f"{cell.name} {what} pulse of {pin} in state {state} at {corner.name}, slew "
                                f"{slews[i]:g} ns", build, floor, floor + 1.0 + 2 * ramp_ns(slews[i]), floor,
                                ramps=(ramp_ns(slews[i]),)))
    return _seeded(found)


def period_searches(cell, corner, slew):
    register = cell.register
    if toggling(register) is None:
        return []
    floor = 2 * ramp_ns(slew) + 0.01
    found = []
    for stored in (0, 1):
        def build(value, reference, stored=stored):
            return period_test(cell, stored, value, slew, corner.vdd)
        found.append(Search(cell, corner, "period", (register.clock, "min_period", ""), stored, (),
                            f"{cell.name} period from {register.state} = {stored} at {corner.name}",
                            build, floor, PERIOD_FAR_NS, floor))
    return found


@dataclass
class SearchRun:
    searches: int = 0
    rounds: int = 0
    probes: int = 0
    cpu: float = 0.0
    decks: int = 0


def run_searches(searches, kit, runner, progress=None, book=None):
    """Every search to its end, a round at a time: each round runs one deck for each cell, corner,
    family and starting state with the next values of every search that can go on. runner(decks)
    runs decks on the pool and gives (values, times); book holds the settled states, and finds
    those that a round needs first."""
    record = SearchRun(searches=len(searches))
    waiting = list(searches)
    while True:
        active = [search for search in waiting if not (search.bisection and search.bisection.done) and search.ready]
        if not active:
            break
        made = []
        for search in active:
            if search.bisection is None:
                search.start()
            for value in search.bisection.wanted():
                test = search.build(value, search.bisection.reference)
                probe = test.probe if isinstance(test, Trial) else test[0]
                probe.value = value
                made.append((search, value, test, probe))
        if book is not None:
            book.settle([(search.cell, search.corner, probe.state) for search, _, _, probe in made])
        groups = {}
        for entry in made:
            search, probe = entry[0], entry[3]
            groups.setdefault((search.cell.name, search.corner.name, search.family, probe.state), []).append(entry)
        decks = []
        tests = {}
        for number, ((cell, corner, family, _), entries) in enumerate(groups.items()):
            first = entries[0][0]
            deck = probe_deck(first.cell, first.corner, kit, [probe for *_, probe in entries],
                              f"{cell} {family} round {record.rounds + 1} at {corner}",
                              _stem(first.corner, first.cell, f"{family}_round{record.rounds + 1}_{number}"), "probe",
                              book=book)
            decks.append(deck)
            tests[deck.stem] = [(search, value, test) for search, value, test, _ in entries]
        values, times = runner(decks)
        record.rounds += 1
        record.decks += len(decks)
        record.cpu += sum(times.cpu.values())
        for deck in decks:
            for number, (search, value, test) in enumerate(tests[deck.stem]):
                record.probes += 1
                point = values[deck.stem][number]
                try:
                    if isinstance(test, Trial):
                        passed, reference, margin = judge(test, point, deck.corner.vdd)
                    else:
                        (passed, margin), reference = judge_period(test[1], test[2], point, deck.corner.vdd), {}
                except SequentialError as error:
                    raise SequentialError(f"{search.name}: {error}") from None
                search.bisection.record(value, passed, reference, margin)
        if progress:
            progress(record, sum(1 for search in searches if search.bisection and search.bisection.done),
                     len(searches))
    return record


def constraint_tables(searches):
    """Tables of the searched figures: the worst state at each point."""
    tables = {}
    for search in searches:
        entry = tables.setdefault(search.table, {}).setdefault(search.point, {})
        entry[search.state] = search.bisection.value if search.bisection else None
    worst_of = {}
    for table, points in tables.items():
        worst_of[table] = {point: worst(states) for point, states in points.items()}
    return worst_of


def constraint_slews(slews):
    """The slews of the constraint tables: the delay grid's first, middle and last."""
    return (slews[0], slews[len(slews) // 2], slews[-1])


def period_slew(slews):
    return min(slews, key=lambda slew: abs(slew - PERIOD_SLEW_NS))


def take_constraints(result, searches):
    """The searched figures into a cell's result: constraint tables (the worst state at each
    point), pulse widths by slew, and the period."""
    for (pin, kind, way), points in constraint_tables(searches).items():
        if kind == "min_period":
            result.period, result.period_state = points[()]
        elif kind == "min_pulse_width":
            result.widths.setdefault(pin, {})[way] = [points[(i,)][0] for i in range(len(points))]
        else:
            size = len(result.constraint_slews)
            result.constraints.setdefault((pin, kind), {})[way] = [[points[(i, j)][0] for j in range(size)]
                                                                    for i in range(size)]


def toggling_clock_power(group, where):
    """The internal_power group of a register cell's clock pin (in its Liberty) whose `when` holds
    while a rising clock edge takes the state from 0 to 1, or else its only group without one."""
    from .liberty import find, text
    from .library import LibraryError, register_of

    flops = group.get_groups("ff")
    if len(flops) != 1:
        raise SequentialError(f"{where}: {len(flops)} ff groups where one is expected")
    fields = {key: text(flops[0][key]) for key in ("clocked_on", "next_state", "clear", "preset")
              if flops[0][key] is not None}
    try:
        register = register_of(where, {"state": " ".join(str(name) for name in flops[0].args), **fields})
    except LibraryError as error:
        raise SequentialError(str(error)) from None
    levels = {**data_for(register, 0, 1), **released(register)}
    for pin in group.get_groups("pin"):
        function = pin["function"]
        if function is not None and text(pin["direction"]) == "output":
            levels[str(pin.args[0])] = register.level(Function(text(function)), 0)
    clock = find(group, "pin", register.clock)
    if clock is None:
        raise SequentialError(f"{where}: no pin {register.clock}")
    own = [power for power in clock.get_groups("internal_power") if power["related_pin"] is None]
    chosen = [power for power in own if power["when"] is not None and Function(text(power["when"]))(levels)]
    chosen = chosen or [power for power in own if power["when"] is None]
    if len(chosen) != 1:
        raise SequentialError(f"{where}: {len(chosen)} internal_power groups of {register.clock} hold while it "
                              "toggles the state, where one is expected")
    return chosen[0]
