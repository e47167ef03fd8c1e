from dataclasses import dataclass

from .grid import DELAY_THRESHOLD, SLEW_HIGH, SLEW_LOW

MEASUREMENTS = {}


@dataclass(frozen=True)
class Edge:
    """One input edge of an arc deck and the window that holds its response.

    tag is r for the input's rising edge and f for its falling one. start and end name
    control vectors of the deck (window start and end, in seconds).
    """

    tag: str
    pin: str
    output: str
    input_rises: bool
    output_rises: bool
    start: str
    end: str

    def direction(self, rises):
        return "rise" if rises else "fall"


def measurement(name):
    """Registers a measurement: a function of an Edge giving the control lines that set name_TAG."""
    def register(function):
        MEASUREMENTS[name] = function
        return function
    return register


def fields(tags=("r", "f")):
    return [f"{name}_{tag}" for tag in tags for name in MEASUREMENTS]


# THE MEASUREMENTS
@measurement("delay")
def _delay(edge):
    return [f"meas tran delay_{edge.tag} trig v({edge.pin}) val=$&vhalf td=$&{edge.start} "
            f"{edge.direction(edge.input_rises)}=1 targ v({edge.output}) val=$&vhalf td=$&{edge.start} "
            f"{edge.direction(edge.output_rises)}=1"]


@measurement("slew")
def _slew(edge):
    first, last = ("vlow", "vhigh") if edge.output_rises else ("vhigh", "vlow")
    way = edge.direction(edge.output_rises)
    return [f"meas tran slew_{edge.tag} trig v({edge.output}) val=$&{first} td=$&{edge.start} {way}=1 "
            f"targ v({edge.output}) val=$&{last} td=$&{edge.start} {way}=1"]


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


@measurement("settled")
def _settled(edge):
    return [f"meas tran settled_{edge.tag} find v({edge.output}) at=$&{edge.end}"]


@measurement("window")
def _window(edge):
    return [f"let window_{edge.tag} = {edge.end} - {edge.start}"]


LEVELS = {"vhalf": DELAY_THRESHOLD, "vlow": SLEW_LOW, "vhigh": SLEW_HIGH}
