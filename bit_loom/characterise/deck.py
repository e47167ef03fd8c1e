from dataclasses import dataclass, field

from ..errors import BitLoomError
from .grid import SLEW_HIGH, SLEW_LOW
from .arcs import POSITIVE
from .measure import LEVELS, Edge, fields, lines as measure_lines

# The kit's model cards, loaded as signoff loads them for its own simulations
MODEL_LIBRARIES = (
    ("cornerMOSlv.lib", "mos_{process}"),
    ("cornerMOShv.lib", "mos_{process}"),
    ("cornerRES.lib", "res_{res}"),
    ("cornerCAP.lib", "cap_{cap}"),
    ("cornerHBT.lib", "hbt_{hbt}"),
    ("cornerDIO.lib", "dio_{process}"),
)
MODEL_INCLUDES = ("sg13g2_bondpad.lib",)
OSDI = ("mosvar.osdi", "psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi")
SEED = 1
INSTANCE = "xdut"  # the cell's instance in every deck


@dataclass(frozen=True)
class Settings:
    """Simulator options of a deck, and its step limit as a share of each point's whole run."""

    options: str
    steps: int


# The settings of every deck, and those of the characteriser before they were eased, which
# the tests keep as the reference of accuracy
SETTINGS = Settings(".option method=gear reltol=1e-4 chgtol=1e-16", 50)
REFERENCE = Settings(".option method=gear reltol=1e-5 chgtol=1e-16", 200)

# Time after each edge for the output to settle: a fixed part, a part per pF of load and
# two ramps. Every window is checked for a settled output, and the points that have not
# settled run again with longer windows.
SETTLE_NS = 0.5
SETTLE_NS_PER_PF = 25.0
START_NS = 0.05


class DeckError(BitLoomError):
    pass


@dataclass
class Deck:
    name: str  # what messages call it
    stem: str  # its file name, without .sp
    text: str
    kind: str  # arc or leakage
    points: list = field(default_factory=list)  # (slew index, load index), or state numbers
    state: object = None  # PinState of an arc deck
    corner: object = None
    cell: object = None
    slews: tuple = ()  # the grid that points index, in an arc deck
    loads: tuple = ()
    names: list = None  # the fields that each point echoes, where the kind does not give them
    probes: list = None  # the transients of a sequential deck

    @property
    def cost(self):
        """The deck's work in transistor points, for taking the longest decks first. A point of
        our cells and the kit's costs close to a fixed part and a part per transistor."""
        return len(self.points) * ((self.cell.devices if self.cell else 0) + 1)

    @property
    def fields(self):
        if self.names is not None:
            return self.names
        if self.kind != "arc":
            return ["power"]
        return fields([node(output) for output, _ in self.state.outputs])


def spiceinit(kit):
    lines = ["set num_threads=1", "set ng_nomodcheck"]
    lines += [f"osdi {kit}/libs.tech/ngspice/osdi/{name}" for name in OSDI]
    return "\n".join(lines) + "\n"


def header(title, kit, corner, netlist):
    models = f"{kit}/libs.tech/ngspice/models"
    values = {"process": corner.process, "res": corner.res, "cap": corner.cap, "hbt": corner.hbt}
    lines = [f"* {title} at {corner.name} ({corner.process}, {corner.vdd:g} V, {corner.temp:g} C)"]
    lines += [f".lib {models}/{library} {section.format(**values)}" for library, section in MODEL_LIBRARIES]
    lines += [f".include {models}/{name}" for name in MODEL_INCLUDES]
    lines += [f".option seed={SEED}", f".temp {corner.temp:g}", f".param vdd={corner.vdd:g}",
              f'.include "{netlist}"']
    return lines


def node(port):
    return port.lower()


def _supplies(cell, corner):
    lines = []
    terms = []
    for port in cell.ports:
        if port in cell.bias:
            volts = cell.volts(port, corner.vdd)
            lines.append(f"v{node(port)} {node(port)} 0 {volts:g}")
            if volts:
                terms.append(f"{volts:g}*i(v{node(port)})")
    return lines, terms


def _power(terms):
    return f"let psup = -({' + '.join(terms) if terms else '0'})"


def _instance(cell):
    nodes = [node(port) for port in cell.ports]
    if len(set(nodes)) != len(nodes):
        raise DeckError(f"{cell.name}: ports differ only in case: {' '.join(cell.ports)}")
    return f"{INSTANCE} {' '.join(nodes)} {cell.name}"


def arc_deck(cell, state, corner, kit, slews, loads, points=None, settle_scale=1, settings=SETTINGS):
    """One deck for one pin state: both edges of the pin at each grid point, in one control loop,
    measuring every output that the pin switches, each loaded with the point's load.

    points lists (slew index, load index) pairs, the whole grid by default. settle_scale
    lengthens every window, for points whose output had not settled.
    """
    vdd = corner.vdd
    points = points or [(i, j) for i in range(len(slews)) for j in range(len(loads))]
    pin = node(state.pin)
    outputs = [(node(output), sense == POSITIVE) for output, sense in state.outputs]
    lines = header(state.name, kit, corner, cell.netlist)
    lines.append(_instance(cell))
    supply_lines, terms = _supplies(cell, corner)
    psup = _power(terms)
    lines += supply_lines
    lines += [f"v{node(held)} {node(held)} 0 {level * vdd:g}" for held, level in state.held]
    lines.append(f"v{pin} {pin} 0 pwl(0 0 1 0)")
    lines += [f"cload_{output} {output} 0 1f" for output, _ in outputs]
    lines.append(settings.options)

    edges = (Edge("r", pin, tuple(outputs), True, "ta", "tb"),
             Edge("f", pin, tuple((output, not rises) for output, rises in outputs), False, "tb", "tc"))
    measures = [line for edge in edges for line in measure_lines(edge)]
    echo = " ".join(f"{name}=$&{name}" for name in fields([output for output, _ in outputs]))

    # ngspice takes a vector of one value for a scalar that cannot be indexed, so each
    # vector carries a trailing zero that the loop never reaches
    def vector(name, values):
        return f"compose {name} values {' '.join(values)} 0"

    lines += [".control",
              vector("slews", [f"{slew * 1e-9:.6g}" for slew in slews]),
              vector("loads", [f"{load * 1e-12:.6g}" for load in loads]),
              vector("pi", [str(i) for i, _ in points]),
              vector("pj", [str(j) for _, j in points])]
    lines += [f"let {name} = {fraction * vdd:.6g}" for name, fraction in LEVELS.items()]
    lines += [
        "let k = 0",
        f"while k < {len(points)}",
        "  let i = pi[k]",
        "  let j = pj[k]",
        f"  let ramp = slews[i] / {SLEW_HIGH - SLEW_LOW:g}",
        f"  let settle = {settle_scale:g} * ({SETTLE_NS * 1e-9:g} + {SETTLE_NS_PER_PF * 1e3:g} * loads[j] + 2 * ramp)",
        f"  let ta = {START_NS * 1e-9:g}",
        "  let ra = ta + ramp",
        "  let tb = ra + settle",
        "  let rb = tb + ramp",
        "  let tc = rb + settle",
        "  let tstop = tc + 10p",
        # a limit set by the ramp would force tiny steps over the long settling of a large
        # load, so any limit is a share of the whole run; the ramp's corners are breakpoints
        f"  let tmax = tc / {settings.steps}",
        "  let load = loads[j]",
        *(f"  alter cload_{output} = $&load" for output, _ in outputs),
        f"  alter @v{pin}[pwl] = [ 0 0 $&ta 0 $&ra {vdd:g} $&tb {vdd:g} $&rb 0 ]",
        "  tran $&tmax $&tstop 0 $&tmax",
        f"  {psup}",
    ]
    lines += [f"  {line}" for line in measures]
    lines += [
        f'  echo "bitloom-point $&i $&j {echo} bitloom-end"',
        "  destroy all",
        "  let k = k + 1",
        "end",
        "quit",
        ".endc",
        ".end",
    ]
    stem = f"{corner.name}_{state.name}".replace(".", "_").replace("-", "_")
    name = f"{state.name} at {corner.name}"
    if settle_scale != 1:
        stem += f"_settle{settle_scale:g}"
        name += f", windows {settle_scale:g} times longer"
    return Deck(name, stem, "\n".join(lines) + "\n", "arc", list(points), state, corner, cell, tuple(slews),
                tuple(loads))


def leakage_deck(cell, corner, kit):
    """The power drawn from the supplies at the operating point of every input state."""
    vdd = corner.vdd
    inputs = cell.inputs
    lines = header(f"{cell.name} leakage", kit, corner, cell.netlist)
    lines.append(_instance(cell))
    supply_lines, terms = _supplies(cell, corner)
    lines += supply_lines
    lines += [f"v{node(pin)} {node(pin)} 0 0" for pin in inputs]
    lines += [SETTINGS.options, ".control"]
    states = list(range(2 ** len(inputs)))
    for number in states:
        # a high input feeds gate leakage, which counts as the cell's own
        high = []
        for position, pin in enumerate(inputs):
            level = (number >> (len(inputs) - 1 - position)) & 1
            lines.append(f"alter v{node(pin)} dc = {level * vdd:g}")
            if level:
                high.append(f"{vdd:g}*i(v{node(pin)})")
        lines += ["op", _power(terms + high), f'echo "bitloom-state {number} power=$&psup bitloom-end"', "destroy all"]
    lines += ["quit", ".endc", ".end"]
    return Deck(f"{cell.name} leakage at {corner.name}", f"{corner.name}_{cell.name}_leakage",
                "\n".join(lines) + "\n", "leakage", states, None, corner, cell)
