from dataclasses import dataclass

from ..errors import BitLoomError
from .function import condition

POSITIVE, NEGATIVE = "positive_unate", "negative_unate"


class ArcError(BitLoomError):
    pass


@dataclass(frozen=True)
class SideState:
    """One deck's input: the switching pin, the output watched and every other input held.

    held covers the other inputs of the output's function, and fixed the inputs of the cell
    that the function does not read (held low). switching counts the outputs that change
    with the pin in this state, among which the event's energy is shared.
    """

    cell: str
    pin: str
    output: str
    sense: str
    held: tuple  # (pin, level) pairs
    fixed: tuple = ()
    switching: int = 1

    @property
    def name(self):
        held = "".join(f"_{pin}{level}" for pin, level in self.held)
        return f"{self.cell}.{self.pin}-{self.output}{held}"


@dataclass(frozen=True)
class Arc:
    """One Liberty timing group: its states share a sense, and the tables take the slowest."""

    cell: str
    pin: str
    output: str
    sense: str
    states: tuple  # SideState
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
                vector = {**held, **fixed}
                switching = sum(1 for other in functions.values()
                                if other({**vector, pin: 0}) != other({**vector, pin: 1}))
                found.append(SideState(cell, pin, output, sense, tuple(held.items()), tuple(fixed.items()),
                                       switching))
    return found


def arcs(cell, functions, inputs=None):
    """Side states grouped into timing arcs, one per pin, output and sense."""
    states = side_states(cell, functions, inputs)
    groups = {}
    for state in states:
        groups.setdefault((state.pin, state.output, state.sense), []).append(state)
    result = []
    for (pin, output, sense), members in groups.items():
        senses = {state.sense for state in states if (state.pin, state.output) == (pin, output)}
        when = condition([dict(state.held) for state in members]) if len(senses) > 1 else ""
        result.append(Arc(cell, pin, output, sense, tuple(members), when))
    return result


def slowest(delays):
    """For each grid point, the state whose delay is the greatest.

    delays maps a state's name to its table (a list of rows). Returns a table of names.
    """
    if not delays:
        raise ArcError("no side state to choose from")
    names = list(delays)
    shape = [len(row) for row in delays[names[0]]]
    for name in names:
        if [len(row) for row in delays[name]] != shape:
            raise ArcError(f"state {name} has a table of another shape")
    chosen = []
    for row in range(len(shape)):
        chosen.append([max(names, key=lambda name: delays[name][row][column]) for column in range(shape[row])])
    return chosen
