import os
from pathlib import Path

from .errors import BitLoomError

KIT = "ihp-sg13g2"

# The package lives in the project tree (installed in place), so the project's
# own folders are found from here and every command works from any folder.
ROOT = Path(__file__).resolve().parent.parent

TEMPLATE = ROOT / "template" / "slice.toml"
GRID = ROOT / "template" / "grid.toml"
FUNCTIONS = ROOT / "cells" / "functions.toml"
RULE_TABLE = ROOT / "rules" / "sg13g2.toml"
BUILD = ROOT / "build"
VERILOG = ROOT / "verilog"


class PathError(BitLoomError):
    pass


class MissingInputError(PathError):
    pass


def kit_root(pdk_root=None):
    """The kit's folder under PDK_ROOT, from --pdk-root or else the environment."""
    value = pdk_root if pdk_root is not None else os.environ.get("PDK_ROOT")
    if not value:
        raise PathError("PDK_ROOT is not set; set it or pass --pdk-root")
    kit = Path(value) / KIT
    if not kit.is_dir():
        raise PathError(f"no {KIT} kit at {kit}")
    return kit


def shown(path):
    """A path as the project names it: from the root where it lies inside."""
    path = Path(path)
    try:
        return path.resolve().relative_to(ROOT).as_posix()
    except ValueError:
        return path.as_posix()


def require(path, command, target=None, build=BUILD):
    """Fails on a missing input, naming what makes it: the make target when it belongs in build/,
    else the command with its build folder."""
    if Path(path).is_file():
        return
    if Path(build).resolve() == BUILD.resolve():
        remedy = f"make {target}" if target else command
    else:
        remedy = f"{command} --build {shown(build)}" + (f" (make {target} for build/)" if target else "")
    raise MissingInputError(f"{shown(path)} is missing: run {remedy}")
