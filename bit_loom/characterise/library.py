import ast
import operator
import re
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from ..errors import BitLoomError
from ..paths import BUILD, FUNCTIONS, ROOT
from .function import Function, FunctionError

SUPPLY_DEFAULTS = {"VDD": "vdd", "VCC": "vdd", "VSS": "0", "VEE": "0"}
KIT_LIBERTY = "libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_{corner}.lib"
SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)\s+(.*)$", re.IGNORECASE | re.MULTILINE)
ENDS = re.compile(r"^\s*\.ends\b", re.IGNORECASE | re.MULTILINE)
DEVICE = re.compile(r"^\s*[mx]\S*\s.*\bsg13_\w+", re.IGNORECASE | re.MULTILINE)
LEF_SIZE = re.compile(r"^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", re.MULTILINE)


class LibraryError(BitLoomError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str = "typ"
    cap: str = "typ"
    hbt: str = "typ"


@dataclass(frozen=True)
class Register:
    """A flip-flop's ff group: its state variables, the clock that it takes on the rising edge,
    its next state, and the pin and level that clear or preset it."""

    state: str
    inverse: str
    clock: str
    next_state: Function
    clear: str = ""
    clear_level: int = 0
    preset: str = ""
    preset_level: int = 0

    @property
    def data(self):
        return [pin for pin in self.next_state.inputs if pin not in (self.state, self.inverse)]

    @property
    def pins(self):
        return [self.clock, *self.data, *(pin for pin in (self.clear, self.preset) if pin)]

    def next(self, levels, stored):
        return self.next_state({**levels, self.state: stored, self.inverse: 1 - stored})

    def level(self, function, stored):
        """An output's level when the register holds stored."""
        return function({self.state: stored, self.inverse: 1 - stored})


@dataclass
class CellSpec:
    name: str
    ports: list  # as the netlist's .subckt line gives them
    functions: dict  # output pin: Function
    netlist: Path
    area: float
    bias: dict  # port: expression in vdd, for every port that is no signal
    devices: int = 0  # transistors of the netlist, fingers apart
    register: Register = None

    @property
    def inputs(self):
        if self.register:
            return [port for port in self.ports if port in self.register.pins]
        used = {pin for function in self.functions.values() for pin in function.inputs}
        return [port for port in self.ports if port in used]

    @property
    def outputs(self):
        return [port for port in self.ports if port in self.functions]

    @property
    def passive(self):
        """Ports that are neither supply nor signal: they cross the slice, and are measured for their
        capacitance alone."""
        return [port for port in self.ports
                if port in self.bias and port not in SUPPLY_DEFAULTS]

    def volts(self, port, vdd):
        return volts(self.bias[port], vdd, f"{self.name}: bias of {port}")


@dataclass
class Library:
    name: str
    config: Path
    corners: list
    cells: list = field(default_factory=list)

    def corner(self, name):
        for corner in self.corners:
            if corner.name == name:
                return corner
        raise LibraryError(f"{self.config}: no corner {name}")

    def liberty(self, corner, build=BUILD):
        return Path(build) / "lib" / f"{self.name}_{corner.name}.lib"


OPERATORS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul, ast.Div: operator.truediv}


def volts(expression, vdd, where):
    """A bias value such as "vdd", "0.6" or "vdd - 0.3"."""
    def value(node):
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.Name) and node.id == "vdd":
            return vdd
        if isinstance(node, ast.BinOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](value(node.left), value(node.right))
        if isinstance(node, ast.UnaryOp) and isinstance(node.op, ast.USub):
            return -value(node.operand)
        raise LibraryError(f"{where}: cannot use '{expression}' (a number, vdd and + - * / only)")
    try:
        return value(ast.parse(str(expression), mode="eval").body)
    except SyntaxError:
        raise LibraryError(f"{where}: cannot read '{expression}'") from None


# CONFIGURATION
def _read_toml(path, root):
    try:
        data = tomllib.loads((root / path).read_text())
    except OSError as error:
        raise LibraryError(f"{path}: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise LibraryError(f"{path}: {error}") from None
    merged = {"corner": [], "cell": [], "library": {}}
    include = data.pop("include", None)
    if include:
        for name in [include] if isinstance(include, str) else include:
            part = _read_toml(Path(name), root)
            merged["corner"] += part["corner"]
            merged["cell"] += part["cell"]
            merged["library"].update(part["library"])
            merged.update({key: value for key, value in part.items() if key not in merged})
    merged["corner"] += data.pop("corner", [])
    merged["cell"] += data.pop("cell", [])
    merged["library"].update(data.pop("library", {}))
    merged.update(data)
    return merged


def _corners(entries, path):
    by_name = {}
    for entry in entries:
        if "name" not in entry:
            raise LibraryError(f"{path}: a [[corner]] has no name")
        by_name.setdefault(entry["name"], {}).update(entry)
    corners = []
    for name, entry in by_name.items():
        missing = [key for key in ("process", "vdd", "temp") if key not in entry]
        if missing:
            raise LibraryError(f"{path}: corner {name} has no {', '.join(missing)}")
        corners.append(Corner(name, entry["process"], float(entry["vdd"]), float(entry["temp"]),
                              entry.get("res", "typ"), entry.get("cap", "typ"), entry.get("hbt", "typ")))
    if not corners:
        raise LibraryError(f"{path}: no [[corner]]")
    return corners


def configured_corners(config, root=ROOT):
    """The name of a signoff configuration and its corners, without reading any netlist."""
    config = Path(config)
    data = _read_toml(config, Path(root))
    return data.get("name", config.stem), _corners(data["corner"], config)


def load_library(config, kit, root=ROOT, build=BUILD, functions=FUNCTIONS):
    """The cells and corners that a signoff configuration names, ready to characterise."""
    config = Path(config)
    data = _read_toml(config, Path(root))
    name = data.get("name", config.stem)
    library = Library(name, config, _corners(data["corner"], config))
    defaults = data["library"]
    own = _own_functions(functions)
    entries = {entry["name"]: entry for entry in data["cell"] if "name" in entry}

    for cell in defaults.get("cells", []):
        entry = {**defaults, **entries.get(cell, {})}
        netlist = Path(build).resolve() / "extracted" / f"{cell}.spice"
        ports, devices = _netlist_ports(netlist, cell, config)
        bias = {**SUPPLY_DEFAULTS, **entry.get("bias", {})}
        bias = {port: value for port, value in bias.items() if port in ports}
        if cell in own:
            outputs = dict(own[cell])
            ff = outputs.pop("ff", None)
            area = _lef_area(Path(root), entry.get("lef", []), cell)
        else:
            outputs, ff, area = _kit_cell(kit, library.corners[0], cell)
        functions_of = {}
        for output, text in outputs.items():
            try:
                functions_of[output] = Function(text)
            except FunctionError as error:
                raise LibraryError(f"{cell}: output {output}: {error}") from None
        register = register_of(cell, ff) if ff is not None else None
        known = set(ports) | ({register.state, register.inverse} if register else set())
        for output, function in functions_of.items():
            unknown = [pin for pin in [output, *function.inputs] if pin not in known]
            if unknown:
                raise LibraryError(f"{cell}: {', '.join(unknown)} not among the netlist's ports {' '.join(ports)}")
        if register:
            unknown = [pin for pin in register.pins if pin not in ports]
            if unknown:
                raise LibraryError(f"{cell}: ff pins {', '.join(unknown)} not among the netlist's ports "
                                   f"{' '.join(ports)}")
            stray = [output for output, function in functions_of.items()
                     if not set(function.inputs) <= {register.state, register.inverse}]
            if stray:
                raise LibraryError(f"{cell}: outputs {', '.join(stray)} are not functions of the stored state alone")
        used = set(register.pins) if register else {pin for function in functions_of.values()
                                                    for pin in function.inputs}
        unset = [port for port in ports if port not in bias and port not in functions_of and port not in used]
        if unset:
            raise LibraryError(f"{config}: {cell} has ports with no signal and no bias: {', '.join(unset)}")
        library.cells.append(CellSpec(cell, ports, functions_of, netlist, area, bias, devices, register))
    if not library.cells:
        raise LibraryError(f"{config}: [library] lists no cells")
    return library


FF_KEYS = {"state", "clocked_on", "next_state", "clear", "preset"}


def _own_functions(path):
    try:
        data = tomllib.loads(Path(path).read_text())
    except OSError as error:
        raise LibraryError(f"{path}: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise LibraryError(f"{path}: {error}") from None
    for cell, outputs in data.items():
        if not isinstance(outputs, dict):
            raise LibraryError(f"{path}: {cell} must map each output to a Liberty function")
        for output, value in outputs.items():
            if output == "ff":
                if not isinstance(value, dict) or not all(isinstance(item, str) for item in value.values()):
                    raise LibraryError(f"{path}: {cell}.ff must hold strings")
                unknown = sorted(set(value) - FF_KEYS)
                if unknown:
                    raise LibraryError(f"{path}: {cell}.ff: unknown key {', '.join(unknown)}")
            elif not isinstance(value, str):
                raise LibraryError(f"{path}: {cell} must map each output to a Liberty function")
    return data


def _control(cell, role, text):
    """The pin and active level of a clear or preset function of one pin, such as "!RESET_B"."""
    try:
        function = Function(text)
    except FunctionError as error:
        raise LibraryError(f"{cell}: ff {role}: {error}") from None
    if len(function.inputs) != 1:
        raise LibraryError(f"{cell}: ff {role} '{text}' must be one pin or its complement")
    (pin,) = function.inputs
    if function({pin: 0}) == function({pin: 1}):
        raise LibraryError(f"{cell}: ff {role} '{text}' does not depend on {pin}")
    return pin, 1 if function({pin: 1}) else 0


def register_of(cell, ff):
    """A Register from an ff group's fields: state ("IQ IQN"), clocked_on, next_state, clear and preset."""
    missing = [key for key in ("state", "clocked_on", "next_state") if not ff.get(key)]
    if missing:
        raise LibraryError(f"{cell}: ff has no {', '.join(missing)}")
    names = ff["state"].replace(",", " ").split()
    if len(names) != 2:
        raise LibraryError(f"{cell}: ff state '{ff['state']}' must name the state and its complement")
    clock = ff["clocked_on"].strip()
    if not re.fullmatch(r"[A-Za-z_]\w*", clock):
        raise LibraryError(f"{cell}: ff clocked_on '{clock}': only a plain pin, taken on its rising edge, is "
                           "characterised")
    try:
        next_state = Function(ff["next_state"])
    except FunctionError as error:
        raise LibraryError(f"{cell}: ff next_state: {error}") from None
    if clock in next_state.inputs:
        raise LibraryError(f"{cell}: ff next_state reads the clock {clock}")
    clear, clear_level = _control(cell, "clear", ff["clear"]) if ff.get("clear") else ("", 0)
    preset, preset_level = _control(cell, "preset", ff["preset"]) if ff.get("preset") else ("", 0)
    if not clear and not preset:
        raise LibraryError(f"{cell}: ff has neither clear nor preset, so no deck can set its state")
    if clear and clear == preset:
        raise LibraryError(f"{cell}: ff clear and preset are the same pin {clear}")
    return Register(names[0], names[1], clock, next_state, clear, clear_level, preset, preset_level)


def _netlist_ports(path, cell, config):
    try:
        text = path.read_text()
    except OSError:
        raise LibraryError(f"{path} is missing, the extracted netlist of {cell}: run make extract, or "
                           f"signoff extract {config} {cell}") from None
    for match in SUBCKT.finditer(text):
        if match.group(1) == cell:
            end = ENDS.search(text, match.end())
            body = text[match.end():end.start() if end else len(text)]
            return match.group(2).split(), len(DEVICE.findall(body))
    raise LibraryError(f"{path}: no .subckt {cell}")


def _lef_area(root, patterns, cell):
    for pattern in [patterns] if isinstance(patterns, str) else patterns:
        path = root / pattern.replace("{cell}", cell)
        if path.is_file():
            match = LEF_SIZE.search(path.read_text())
            if match:
                return round(float(match.group(1)) * float(match.group(2)), 4)
    raise LibraryError(f"{cell}: no LEF with a SIZE among {patterns}")


def kit_liberty(kit, corner):
    return Path(kit) / KIT_LIBERTY.format(corner=corner.name)


def _kit_cell(kit, corner, cell):
    from .liberty import read_cell, text  # the kit's Liberty is read only for kit cells

    group = read_cell(kit_liberty(kit, corner), cell)
    outputs = {}
    for pin in group.get_groups("pin"):
        if text(pin["direction"]) == "output" and pin["function"] is not None:
            outputs[str(pin.args[0])] = text(pin["function"])
    ff = None
    flops = group.get_groups("ff")
    if len(flops) > 1:
        raise LibraryError(f"{cell}: {len(flops)} ff groups; one register is characterised")
    if flops:
        ff = {"state": " ".join(str(name) for name in flops[0].args)}
        for key in ("clocked_on", "next_state", "clear", "preset"):
            if flops[0][key] is not None:
                ff[key] = text(flops[0][key])
    if group.get_groups("latch") or group.get_groups("statetable"):
        raise LibraryError(f"{cell}: latches and state tables are not characterised")
    return outputs, ff, float(group["area"])
