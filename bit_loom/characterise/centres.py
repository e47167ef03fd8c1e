from dataclasses import dataclass

from ..paths import require
from .arcs import arcs
from .liberty import cell_group, interpolate, read_library, timing_tables
from .run import characterise

# A table read between its points must agree with ngspice to this share.
LIMIT = 0.05


@dataclass(frozen=True)
class Miss:
    cell: str
    arc: str
    table: str
    slew: float
    load: float
    table_ns: float
    ngspice_ns: float

    @property
    def error(self):
        return (self.table_ns - self.ngspice_ns) / self.ngspice_ns


def midpoints(index):
    return [(low + high) / 2 for low, high in zip(index, index[1:])]


def centres(library, corner, kit, liberty, build, jobs=None, cells=None, slews=None, loads=None, write=None):
    """Every cell centre of every delay and slew table, read from the Liberty and simulated afresh.

    The sweep runs at the midpoints of the Liberty's own index, or at the given slews and loads.
    Returns the comparisons, largest error first, and the run.
    """
    require(liberty, f"bit-loom characterise {library.config}", build=build)
    parsed = read_library(liberty)
    chosen = [cell.name for cell in library.cells if cell.functions and (cells is None or cell.name in cells)]
    found = []
    tables_of = {}
    for name in chosen:
        group = cell_group(parsed, name, liberty)
        for cell in library.cells:
            if cell.name == name:
                for arc in arcs(cell.name, cell.functions, cell.inputs):
                    tables_of[(name, arc.pin, arc.output, arc.when)] = timing_tables(
                        group, arc.output, arc.pin, liberty, arc.when)
    if not tables_of:
        return found, None
    first = next(iter(tables_of.values()))[("rise", "delay")]
    slews = slews or midpoints(first[0])
    loads = loads or midpoints(first[1])

    run = characterise(library, [corner], kit, build=build, jobs=jobs, slews=slews, loads=loads, cells=chosen,
                       write=write)
    for result in run.results[corner.name]:
        for arc in result.arcs:
            tables = tables_of[(result.cell.name, arc.arc.pin, arc.arc.output, arc.arc.when)]
            for way in ("rise", "fall"):
                simulated = getattr(arc, way)
                for kind in ("delay", "slew"):
                    values = getattr(simulated, kind)
                    for i, slew in enumerate(slews):
                        for j, load in enumerate(loads):
                            found.append(Miss(result.cell.name, f"{arc.arc.pin}-{arc.arc.output}", f"{way} {kind}",
                                              slew, load, interpolate(tables[(way, kind)], slew, load),
                                              values[i][j]))
    return sorted(found, key=lambda miss: -abs(miss.error)), run
