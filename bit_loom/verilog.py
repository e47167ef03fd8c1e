import re
from pathlib import Path

from .errors import BitLoomError

DIRECTIONS = {"input": "INPUT", "output": "OUTPUT", "inout": "INOUT"}
NET_TYPES = {"wire", "reg", "logic", "tri", "var", "signed", "unsigned"}

BLOCK_COMMENT = re.compile(r"/\*.*?\*/", re.DOTALL)
LINE_COMMENT = re.compile(r"//[^\n]*")
MODULE = re.compile(
    r"\bmodule\s+(\w+)\s*(?:#\s*\((?:[^()]|\([^()]*\))*\)\s*)?(?:\(([^)]*)\))?\s*;(.*?)\bendmodule\b",
    re.DOTALL,
)
DECLARATION = re.compile(r"\b(input|output|inout)\b([^;]*);")


class VerilogError(BitLoomError):
    pass


def _name(path, module, text):
    if "[" in text:
        raise VerilogError(f"{path}: module {module}: bus port '{text.strip()}' is not supported")
    words = [word for word in text.split() if word not in NET_TYPES]
    if len(words) != 1:
        raise VerilogError(f"{path}: module {module}: cannot read port '{text.strip()}'")
    return words[0]


def read_ports(path, module=None):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise VerilogError(f"{path}: {error.strerror}") from None
    except UnicodeDecodeError:
        raise VerilogError(f"{path}: not a text file") from None
    text = LINE_COMMENT.sub("", BLOCK_COMMENT.sub(" ", text))
    modules = {match.group(1): match for match in MODULE.finditer(text)}

    # Module choice
    if not modules:
        raise VerilogError(f"{path}: no module")
    if module is None:
        if len(modules) > 1:
            raise VerilogError(f"{path}: several modules ({', '.join(modules)}), name one")
        module = next(iter(modules))
    if module not in modules:
        raise VerilogError(f"{path}: no module {module}")
    _, header, body = modules[module].groups()
    items = [item.strip() for item in (header or "").split(",") if item.strip()]

    # ANSI header
    if items and items[0].split()[0] in DIRECTIONS:
        ports = {}
        direction = None
        for item in items:
            words = item.split(maxsplit=1)
            if words[0] in DIRECTIONS:
                direction = DIRECTIONS[words[0]]
                item = words[1] if len(words) > 1 else ""
            ports[_name(path, module, item)] = direction
        return ports

    # Non-ANSI header
    declared = {}
    for match in DECLARATION.finditer(body):
        for item in match.group(2).split(","):
            declared[_name(path, module, item)] = DIRECTIONS[match.group(1)]
    ports = {}
    for item in items:
        name = _name(path, module, item)
        if name not in declared:
            raise VerilogError(f"{path}: module {module}: port {name} has no direction")
        ports[name] = declared[name]
    return ports
