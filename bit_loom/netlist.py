import re
from dataclasses import dataclass, field
from pathlib import Path

from .errors import BitLoomError

MODELS = {"sg13_lv_nmos": "n", "sg13_lv_pmos": "p"}

# SPICE suffixes in micrometres
SCALE = {
    "t": 1e18, "g": 1e15, "meg": 1e12, "k": 1e9, "m": 1e3,
    "u": 1.0, "n": 1e-3, "p": 1e-6, "f": 1e-9, "a": 1e-12,
}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?", re.IGNORECASE)
LENGTH_RANGE = (0.01, 1000.0)
CELL_NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")
IGNORED_CARDS = {".pininfo", ".global", ".end"}


class NetlistError(BitLoomError):
    def __init__(self, path, line, what):
        super().__init__(f"{path}:{line}: {what}" if line else f"{path}: {what}")
        self.path = path
        self.line = line
        self.what = what


@dataclass(frozen=True)
class Device:
    name: str
    model: str
    drain: str
    gate: str
    source: str
    bulk: str
    w: float
    l: float
    ng: int = 1
    m: int = 1

    @property
    def finger_w(self):
        return round(self.w / self.ng, 6)


@dataclass
class Subckt:
    name: str
    ports: list[str]
    devices: list[Device] = field(default_factory=list)
    path: Path | None = None

    def nets(self):
        names = dict.fromkeys(self.ports)
        for device in self.devices:
            names.update(dict.fromkeys((device.drain, device.gate, device.source, device.bulk)))
        return list(names)

    def by_model(self, model):
        return [device for device in self.devices if device.model == model.lower()]


# LOGICAL LINES

def logical_lines(path, text):
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if line.startswith("*"):
            continue

        # Strip "$" comments only at a token start, since KLayout names devices M$1.
        line = re.sub(r"(^|\s)\$.*", "", line).strip()
        if not line:
            continue

        if line.startswith("+"):
            if not lines:
                raise NetlistError(path, number, "continuation line with nothing to continue")
            lines[-1][1] += " " + line[1:]
        else:
            lines.append([number, line])
    return lines


# VALUES

def length(path, number, key, value):
    match = NUMBER.fullmatch(value)
    if not match:
        raise NetlistError(path, number, f"cannot parse {key}={value}")
    scale = SCALE[match[2].lower()] if match[2] else 1e6
    micrometres = round(float(match[1]) * scale, 6)
    low, high = LENGTH_RANGE
    if not low <= micrometres <= high:
        raise NetlistError(path, number, f"{key}={value} is outside {low:g} um .. {high:g} um")
    return micrometres


def count(path, number, key, value):
    if not value.isdigit() or int(value) < 1:
        raise NetlistError(path, number, f"{key}={value} is not a positive integer")
    return int(value)


# CARDS

def parse_device(path, number, tokens):
    name = tokens[0]
    positional = []
    params = {}
    for token in tokens[1:]:
        if "=" in token:
            key, _, value = token.partition("=")
            key = key.lower()
            if not key or not value:
                raise NetlistError(path, number, f"device {name}: garbled parameter {token}")
            if key in params:
                raise NetlistError(path, number, f"device {name}: parameter {key} given twice")
            params[key] = value
        elif params:
            raise NetlistError(path, number, f"device {name}: parameter without '=': {token}")
        elif token != "/":
            positional.append(token)

    if len(positional) < 5:
        raise NetlistError(path, number, f"device {name} has too few terminals")
    if len(positional) > 5:
        raise NetlistError(path, number, f"device {name} has too many terminals")
    drain, gate, source, bulk, model = positional
    if model.lower() not in MODELS:
        raise NetlistError(path, number, f"device {name}: unknown device model {model}")
    for key in ("w", "l"):
        if key not in params:
            raise NetlistError(path, number, f"device {name} has no {key}")

    return Device(
        name=name,
        model=model.lower(),
        drain=drain,
        gate=gate,
        source=source,
        bulk=bulk,
        w=length(path, number, "w", params["w"]),
        l=length(path, number, "l", params["l"]),
        ng=count(path, number, "ng", params.get("ng", "1")),
        m=count(path, number, "m", params.get("m", "1")),
    )


def parse_subckt(path, number, tokens):
    if len(tokens) < 2:
        raise NetlistError(path, number, ".subckt without a name")
    if not CELL_NAME.fullmatch(tokens[1]):
        raise NetlistError(path, number, f".subckt name {tokens[1]} is not a plain cell name "
                                         "(letters, digits and _)")
    ports = []
    for port in tokens[2:]:
        if "=" in port:
            raise NetlistError(path, number, f"parameter {port} on a .subckt line is not supported")
        if port in ports:
            raise NetlistError(path, number, f"duplicate port {port}")
        ports.append(port)
    return Subckt(name=tokens[1], ports=ports, path=path)


# READER

def read_cdl(path):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise NetlistError(path, 0, error.strerror) from None
    except UnicodeDecodeError:
        raise NetlistError(path, 0, "not a text file") from None
    subckt = None
    start = None
    ended = False
    spelled = {}  # net in lower case: its first spelling

    def same_net(net, number):
        # SPICE, Magic and netgen read names in any case as one net, and the router would not
        first = spelled.setdefault(net.lower(), net)
        if first != net:
            raise NetlistError(path, number, f"net {net} differs from net {first} only in case")

    for number, line in logical_lines(path, text):
        tokens = re.sub(r"\s*=\s*", "=", line).split()
        card = tokens[0].lower()

        if card == ".subckt":
            if subckt is not None:
                raise NetlistError(path, number, f"second .subckt in file (first is {subckt.name})")
            subckt = parse_subckt(path, number, tokens)
            start = number
            for port in subckt.ports:
                same_net(port, number)
        elif card == ".ends":
            if subckt is None or ended:
                raise NetlistError(path, number, ".ends without an open .subckt")
            if len(tokens) > 1 and tokens[1].lower() != subckt.name.lower():
                raise NetlistError(path, number, f".ends {tokens[1]} does not match .subckt {subckt.name}")
            ended = True
        elif card in IGNORED_CARDS:
            continue
        elif card.startswith("."):
            raise NetlistError(path, number, f"unsupported card {tokens[0]}")
        elif card[0] in "mx":
            if subckt is None:
                raise NetlistError(path, number, f"device {tokens[0]} before .subckt")
            if ended:
                raise NetlistError(path, number, f"device {tokens[0]} after .ends")
            device = parse_device(path, number, tokens)
            if any(other.name == device.name for other in subckt.devices):
                raise NetlistError(path, number, f"duplicate device {device.name}")
            for net in (device.drain, device.gate, device.source, device.bulk):
                same_net(net, number)
            subckt.devices.append(device)
        else:
            raise NetlistError(path, number, f"unsupported element {tokens[0]}")

    if subckt is None:
        raise NetlistError(path, max(1, len(text.splitlines())), "no .subckt in file")
    if not ended:
        raise NetlistError(path, start, f"missing .ends for .subckt {subckt.name}")
    return subckt


# CONNECTIONS

def check_connections(subckt, supplies):
    """Refuses an internal net that drives gates while nothing drives it, and returns a warning for
    each internal net that stands on one source or drain alone."""
    diffusion, gates = {}, {}
    for device in subckt.devices:
        for net in {device.source, device.drain}:
            diffusion.setdefault(net, []).append(device.name)
        gates.setdefault(device.gate, []).append(device.name)
    inner = set(diffusion) | set(gates)
    inner -= set(subckt.ports) | set(supplies)

    undriven = sorted(net for net in inner if net in gates and net not in diffusion)
    if undriven:
        net = undriven[0]
        more = f" (and {len(undriven) - 1} more: {', '.join(undriven[1:])})" if len(undriven) > 1 else ""
        raise NetlistError(subckt.path, 0, f"net {net} drives the gates of {', '.join(gates[net])}, "
                                           f"but no source, drain or port drives it{more}")
    return [f"net {net} is on one diffusion terminal of {diffusion[net][0]} and nothing else"
            for net in sorted(inner) if len(diffusion.get(net, [])) == 1 and net not in gates]
