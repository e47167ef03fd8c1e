import shutil
from pathlib import Path

from .netlist import CELL_NAME


def views(name, build):
    build = Path(build)
    return [build / "layout" / f"{name}.tcl", build / "gds" / f"{name}.gds", build / "lef" / f"{name}.lef"]


def remove_views(name, build):
    for path in views(name, build):
        path.unlink(missing_ok=True)
    magic = Path(build) / "magic" / name
    if magic.exists():
        shutil.rmtree(magic)


def cell_name(cdl_path):
    """The subcircuit named in a file that may not parse, so that a refused build can still remove
    the cell's earlier views; the file's stem where no plain name is found."""
    try:
        text = Path(cdl_path).read_text(errors="replace")
    except OSError:
        text = ""
    for line in text.splitlines():
        tokens = line.split()
        if len(tokens) > 1 and tokens[0].lower() == ".subckt" and CELL_NAME.fullmatch(tokens[1]):
            return tokens[1]
    return Path(cdl_path).stem
