from collections import Counter
from dataclasses import dataclass

from .function import condition

POSITIVE, NEGATIVE = "positive_unate", "negative_unate"


@dataclass(frozen=True)
class SideState:
    """The switching pin, one output and every other input held.

    held covers the other inputs of the output's function, and fixed the inputs of the cell
    that the function does not read (held low).
    """

    cell: str
    pin: str
    output: str
    sense: str
    held: tuple  # (pin, level) pairs
    fixed: tuple = ()

    @property
    def name(self):
        held = "".join(f"_{pin}{level}" for pin, level in self.held)
        return f"{self.cell}.{self.pin}-{self.output}{held}"


@dataclass(frozen=True)
class PinState:
    """One input switching with every other input of the cell held: the input of one deck, which
    measures each output that the input switches in that state. The event's energy is shared
    among those outputs."""

    cell: str
    pin: str
    held: tuple  # (pin, level) for every other input, in the cell's order
    outputs: tuple  # (output, sense) for each output that switches

    @property
    def name(self):
        return f"{self.cell}.{self.pin}" + "".join(f"_{pin}{level}" for pin, level in self.held)

    @property
    def switching(self):
        return len(self.outputs)


@dataclass(frozen=True)
class Arc:
    """One Liberty timing group, from one held state of the other inputs.

    A pin that switches an output in several held states gets a group for each, under a `when`
    of that state, so that every table is one state's and reads smoothly between its points."""

    cell: str
    pin: str
    output: str
    sense: str
    state: SideState
    when: str


def side_states(cell, functions, inputs=None):
    """Every held state of the other inputs in which a pin switches an output."""
    inputs = inputs or sorted({pin for function in functions.values() for pin in function.inputs})
    found = []
    for output, function in functions.items():
        for pin in function.inputs:
            others = [name for name in function.inputs if name != pin]
            fixed = {name: 0 for name in inputs if name != pin and name not in function.inputs}
            for held in function.states(others):
                low = function({**held, pin: 0})
                high = function({**held, pin: 1})
                if low == high:
                    continue
                sense = POSITIVE if high else NEGATIVE
                found.append(SideState(cell, pin, output, sense, tuple(held.items()), tuple(fixed.items())))
    return found


def pin_states(cell, functions, inputs=None):
    """The pin state of every side state: {SideState: PinState}, the pin states in first use."""
    inputs = inputs or sorted({pin for function in functions.values() for pin in function.inputs})
    found = {}
    for state in side_states(cell, functions, inputs):
        levels = {**dict(state.held), **dict(state.fixed)}
        held = tuple((pin, levels[pin]) for pin in inputs if pin != state.pin)
        outputs = []
        for output, function in functions.items():
            low, high = function({**levels, state.pin: 0}), function({**levels, state.pin: 1})
            if low != high:
                outputs.append((output, POSITIVE if high else NEGATIVE))
        found[state] = PinState(cell, state.pin, held, tuple(outputs))
    return found


def arcs(cell, functions, inputs=None):
    """One timing arc for each side state; a pin's only state for an output needs no `when`."""
    states = side_states(cell, functions, inputs)
    count = Counter((state.pin, state.output) for state in states)
    return [Arc(cell, state.pin, state.output, state.sense, state,
                condition([dict(state.held)]) if count[state.pin, state.output] > 1 else "")
            for state in states]
