from dataclasses import dataclass

from .function import condition

POSITIVE, NEGATIVE = "positive_unate", "negative_unate"


class ArcError(Exception):
    pass


@dataclass(frozen=True)
class SideState:
    """One deck's input: the switching pin, the output watched and every other input held."""

    cell: str
    pin: str
    output: str
    sense: str
    held: tuple  # (pin, level) pairs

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


def side_states(cell, functions):
    """Every held state of the other inputs in which a pin switches an output."""
    found = []
    for output, function in functions.items():
        for pin in function.inputs:
            others = [name for name in function.inputs if name != pin]
            for held in function.states(others):
                low = function({**held, pin: 0})
                high = function({**held, pin: 1})
                if low == high:
                    continue
                sense = POSITIVE if high else NEGATIVE
                found.append(SideState(cell, pin, output, sense, tuple(held.items())))
    return found


def arcs(cell, functions):
    """Side states grouped into timing arcs, one per pin, output and sense."""
    states = side_states(cell, functions)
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
