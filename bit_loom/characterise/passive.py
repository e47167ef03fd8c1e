import itertools
import re

from .deck import SETTINGS, SETTLE_NS, START_NS, Deck, _instance, header, node
from .grid import ramp_ns
from .pool import NUMBER, RunError
from . import sequential

SCALE = {"": 1.0, "a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9}


# STATES
def held_states(cell, vdd):
    """The states in which a passive port is measured: (label, {input: PWL text}, start in ns).

    A combinational cell holds each input assignment from the start. A register is taken to
    each stored value that an assignment allows by the prelude of its leakage states, and its
    port is ramped once that has settled."""
    if cell.register:
        states = []
        for levels, stored in sequential.leakage_states(cell):
            waves, start = sequential.prelude_to(cell.register, levels, stored, 0.0)
            label = " ".join(f"{pin}={level}" for pin, level in levels.items()) + f" holding {stored}"
            states.append((label, {pin: waves.pwl(pin, vdd) for pin in cell.inputs}, start))
        return states
    states = []
    for bits in itertools.product((0, 1), repeat=len(cell.inputs)):
        levels = dict(zip(cell.inputs, bits))
        label = " ".join(f"{pin}={level}" for pin, level in levels.items()) or "no inputs"
        states.append((label, {pin: f"0 {level * vdd:g}" for pin, level in levels.items()}, START_NS))
    return states


# DECK
def passive_deck(cell, corner, kit, slew, states):
    """Each passive port ramped from 0 to vdd and back at slew, in every held state, with the
    other passive ports at their bias; the charge that its source gives over each edge."""
    vdd = corner.vdd
    ports = cell.passive
    lines = header(f"{cell.name} passive ports", kit, corner, cell.netlist)
    lines.append(_instance(cell))
    lines += [f"v{node(port)} {node(port)} 0 {cell.volts(port, vdd):g}"
              for port in cell.ports if port in cell.bias and port not in ports]
    lines += [f"v{node(port)} {node(port)} 0 pwl(0 0 1 0)" for port in [*ports, *cell.inputs]]
    lines += [SETTINGS.options, ".control"]

    ramp = ramp_ns(slew)
    window = SETTLE_NS + 2 * ramp
    measured = []
    for label, sources, start in states:
        for port in ports:
            number = len(measured)
            measured.append((port, label))
            rise_end = start + ramp + window
            fall_end = rise_end + ramp + window
            stop = fall_end + 0.01
            step = stop / SETTINGS.steps
            lines += [f"alter @v{node(pin)}[pwl] = [ {sources[pin]} ]" for pin in cell.inputs]
            for other in ports:
                if other != port:
                    bias = cell.volts(other, vdd)
                    lines.append(f"alter @v{node(other)}[pwl] = [ 0 {bias:g} 1 {bias:g} ]")
            points = [(0, 0), (start, 0), (start + ramp, vdd), (rise_end, vdd), (rise_end + ramp, 0)]
            lines += [f"alter @v{node(port)}[pwl] = [ "
                      + " ".join(f"{time * 1e-9:.6g} {volts:g}" for time, volts in points) + " ]",
                      f"tran {step * 1e-9:.6g} {stop * 1e-9:.6g} 0 {step * 1e-9:.6g}",
                      f"meas tran charge_r integ i(v{node(port)}) from={start * 1e-9:.6g} to={rise_end * 1e-9:.6g}",
                      f"meas tran charge_f integ i(v{node(port)}) from={rise_end * 1e-9:.6g} "
                      f"to={fall_end * 1e-9:.6g}",
                      f'echo "bitloom-state {number} charge_r=$&charge_r charge_f=$&charge_f bitloom-end"',
                      "destroy all"]
    lines += ["quit", ".endc", ".end"]
    deck = Deck(f"{cell.name} passive ports at {corner.name}", f"{corner.name}_{cell.name}_passive",
                "\n".join(lines) + "\n", "passive", list(range(len(measured))), None, corner, cell)
    deck.names = ["charge_r", "charge_f"]
    deck.measured = measured
    return deck


# READING
def passive_capacitance(deck, values):
    """Each passive port's charge over swing in pF: the greatest of its states for each edge,
    and the range over them."""
    vdd = deck.corner.vdd
    found = {}
    for number, (port, label) in enumerate(deck.measured):
        if number not in values:
            raise RunError(f"{deck.name}: no result for {port} with {label}")
        entry = found.setdefault(port, {"rise": [], "fall": []})
        for way, name, sign in (("rise", "charge_r", -1.0), ("fall", "charge_f", 1.0)):
            capacitance = sign * values[number][name] / vdd
            if capacitance <= 0:
                raise RunError(f"{deck.name}: {port} {way} with {label}: charge of the wrong sign "
                               f"({values[number][name]:.4g} C)")
            entry[way].append(capacitance * 1e12)
    return {port: {"rise": max(entry["rise"]), "fall": max(entry["fall"]),
                   "rise_range": (min(entry["rise"]), max(entry["rise"])),
                   "fall_range": (min(entry["fall"]), max(entry["fall"]))} for port, entry in found.items()}


# HAND SUM
def extracted_capacitance(path, cell, port):
    """The sum in pF of the capacitors on port in the cell's extracted netlist, which is its
    capacitance when every other net is held. A device on the port, a missing netlist or cell
    and an unreadable capacitor line are errors."""
    try:
        text = path.read_text()
    except OSError as error:
        raise RunError(f"{path}: {error.strerror}") from None
    inside = found = False
    total = 0.0
    for number, line in enumerate(text.splitlines(), start=1):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword.startswith("+"):
            raise RunError(f"{path}:{number}: a continued line, which is not read")
        if keyword == ".subckt":
            inside = len(words) > 1 and words[1] == cell
            if inside and port not in words[2:]:
                raise RunError(f"{path}: {cell} has no port {port}")
            found |= inside
            continue
        if keyword == ".ends":
            inside = False
            continue
        if not inside:
            continue
        if keyword[0] == "c":
            if len(words) != 4:
                raise RunError(f"{path}:{number}: cannot read the capacitor '{line.strip()}'")
            if port not in words[1:3] or words[1] == words[2]:
                continue
            match = re.fullmatch(r"(.*?)([afpn]?)F?", words[3], re.IGNORECASE)
            if not NUMBER.match(match.group(1)):
                raise RunError(f"{path}:{number}: cannot read the capacitor '{line.strip()}'")
            total += float(match.group(1)) * SCALE[match.group(2).lower()]
        elif port in words[1:]:
            raise RunError(f"{path}:{number}: {words[0]} touches {port}, so its capacitors alone are not the "
                           "port's capacitance")
    if not found:
        raise RunError(f"{path}: no .subckt {cell}")
    return total * 1e12
