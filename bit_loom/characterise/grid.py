import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

from ..errors import BitLoomError
from ..paths import GRID

# The range of the kit's own index points (sg13g2_stdcell, TIMING_DELAY_7x7ds1); every grid
# spans it exactly, so our tables cover what the kit's cover.
KIT_SLEWS_NS = (0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074)
KIT_LOADS_PF = (0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3)

# slew thresholds, as the kit's Liberty
SLEW_LOW, SLEW_HIGH = 0.2, 0.8
DELAY_THRESHOLD = 0.5

INDICES = (("slews_ns", KIT_SLEWS_NS), ("loads_pf", KIT_LOADS_PF))


class GridError(BitLoomError):
    pass


@dataclass(frozen=True)
class Grid:
    slews: tuple  # ns
    loads: tuple  # pF
    source: str = ""


def load_grid(path=GRID):
    """The index points of every table, from a grid file with slews_ns and loads_pf."""
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except OSError as error:
        raise GridError(f"{path}: {error.strerror}") from None
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise GridError(f"{path}: {error}") from None
    unknown = sorted(set(data) - {name for name, _ in INDICES})
    if unknown:
        raise GridError(f"{path}: unknown key {', '.join(unknown)}")
    indices = [_index(path, data, name, kit) for name, kit in INDICES]
    return Grid(*indices, source=path.as_posix())


def _index(path, data, name, kit):
    if name not in data:
        raise GridError(f"{path}: no {name}")
    values = data[name]
    if not isinstance(values, list) or len(values) < 2:
        raise GridError(f"{path}: {name} must be a list of two or more numbers")
    for value in values:
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise GridError(f"{path}: {name} holds {value!r}, not a positive number")
    for low, high in zip(values, values[1:]):
        if high <= low:
            raise GridError(f"{path}: {name} is not in rising order at {low:g}, {high:g}")
    if not (math.isclose(values[0], kit[0], rel_tol=1e-9) and math.isclose(values[-1], kit[-1], rel_tol=1e-9)):
        raise GridError(f"{path}: {name} runs from {values[0]:g} to {values[-1]:g}, not over the kit's range "
                        f"{kit[0]:g} to {kit[-1]:g}")
    return tuple(float(value) for value in values)


def ramp_ns(slew_ns):
    """The full time of a straight ramp whose 20 to 80 % time is slew_ns."""
    return slew_ns / (SLEW_HIGH - SLEW_LOW)


def template_name(slews, loads):
    return f"bitloom_{len(slews)}x{len(loads)}"
