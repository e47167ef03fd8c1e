from dataclasses import dataclass

from .grid import DELAY_THRESHOLD, SLEW_HIGH, SLEW_LOW

# Measurements of each output that an edge switches, and of the edge itself
OUTPUT_MEASUREMENTS = {}
EDGE_MEASUREMENTS = {}
TAGS = ("r", "f")


@dataclass(frozen=True)
class Edge:
    """One input edge of a deck and the window that holds its response.

    tag is r for the input's rising edge and f for its falling one. outputs holds (node, rises)
    for each output that the edge switches. start and end name control vectors of the deck
    (window start and end, in seconds).
    """

    tag: str
    pin: str
    outputs: tuple
    input_rises: bool
    start: str
    end: str


def direction(rises):
    return "rise" if rises else "fall"


def measurement(name, per_output=False):
    """Registers a measurement: a function giving the control lines that set name_TAG, or
    name_TAG_OUTPUT for a measurement of each output (called with the edge and the output)."""
    def register(function):
        (OUTPUT_MEASUREMENTS if per_output else EDGE_MEASUREMENTS)[name] = function
        return function
    return register


def field(name, tag, output=None):
    return f"{name}_{tag}" if output is None else f"{name}_{tag}_{output}"


def fields(outputs, tags=TAGS):
    """Every value that a point of a deck echoes, for output nodes in that order."""
    found = []
    for tag in tags:
        found += [field(name, tag) for name in EDGE_MEASUREMENTS]
        found += [field(name, tag, output) for output in outputs for name in OUTPUT_MEASUREMENTS]
    return found


def lines(edge):
    found = [line for function in EDGE_MEASUREMENTS.values() for line in function(edge)]
    for output, rises in edge.outputs:
        found += [line for function in OUTPUT_MEASUREMENTS.values() for line in function(edge, output, rises)]
    return found


# THE MEASUREMENTS
@measurement("delay", per_output=True)
def _delay(edge, output, rises):
    return [f"meas tran {field('delay', edge.tag, output)} trig v({edge.pin}) val=$&vhalf td=$&{edge.start} "
            f"{direction(edge.input_rises)}=1 targ v({output}) val=$&vhalf td=$&{edge.start} {direction(rises)}=1"]


@measurement("slew", per_output=True)
def _slew(edge, output, rises):
    first, last = ("vlow", "vhigh") if rises else ("vhigh", "vlow")
    return [f"meas tran {field('slew', edge.tag, output)} trig v({output}) val=$&{first} td=$&{edge.start} "
            f"{direction(rises)}=1 targ v({output}) val=$&{last} td=$&{edge.start} {direction(rises)}=1"]


@measurement("settled", per_output=True)
def _settled(edge, output, rises):
    return [f"meas tran {field('settled', edge.tag, output)} find v({output}) at=$&{edge.end}"]


@measurement("energy")
def _energy(edge):
    # psup is the power drawn from every supply and bias source, made after each tran
    return [f"meas tran energy_{edge.tag} integ psup from=$&{edge.start} to=$&{edge.end}"]


@measurement("leakstart")
def _leak_start(edge):
    return [f"meas tran leakstart_{edge.tag} find psup at=$&{edge.start}"]


@measurement("leakend")
def _leak_end(edge):
    return [f"meas tran leakend_{edge.tag} find psup at=$&{edge.end}"]


@measurement("charge")
def _charge(edge):
    return [f"meas tran charge_{edge.tag} integ i(v{edge.pin}) from=$&{edge.start} to=$&{edge.end}"]


@measurement("window")
def _window(edge):
    return [f"let window_{edge.tag} = {edge.end} - {edge.start}"]


LEVELS = {"vhalf": DELAY_THRESHOLD, "vlow": SLEW_LOW, "vhigh": SLEW_HIGH}
