from dataclasses import dataclass

from ..paths import require
from .arcs import arcs
from .liberty import cell_group, interpolate, read_library, timing_tables
from .run import Part, characterise_parts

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


@dataclass
class Centres:
    """The comparisons of one library at one corner, largest error first."""

    library: str
    corner: str
    found: list

    @property
    def over(self):
        return [miss for miss in self.found if abs(miss.error) > LIMIT]


def midpoints(index):
    return [(low + high) / 2 for low, high in zip(index, index[1:])]


def centres(sets, kit, build, jobs=None, cells=None, write=None):
    """Every cell centre of every delay and slew table, read from the Liberty and simulated afresh,
    for each (library, corner) of sets on one pool; only the named cells when cells is given.

    The sweep runs at the midpoints of each Liberty's own index. Returns a Centres for each
    entry of sets, in order, the Pool, which is None when no cell has a timing table, and the
    runs of the pool.
    """
    parts, tables_of = [], []
    for library, corner in sets:
        liberty = library.liberty(corner, build)
        require(liberty, f"bit-loom characterise {library.config}", build=build)
        parsed = read_library(liberty)
        chosen = [cell for cell in library.cells if cell.functions and (cells is None or cell.name in cells)]
        tables = {}
        for cell in chosen:
            group = cell_group(parsed, cell.name, liberty)
            for arc in arcs(cell.name, cell.functions, cell.inputs):
                tables[(cell.name, arc.pin, arc.output, arc.when)] = timing_tables(group, arc.output, arc.pin,
                                                                                  liberty, arc.when)
        tables_of.append(tables)
        if tables:
            slews, loads, _ = next(iter(tables.values()))[("rise", "delay")]
            parts.append(Part(library, [corner], tuple(midpoints(slews)), tuple(midpoints(loads)),
                              [cell.name for cell in chosen]))
    if not parts:
        return [Centres(library.name, corner.name, []) for library, corner in sets], None, []

    runs = characterise_parts(parts, kit, build, jobs, write)
    remaining = iter(runs)
    found = []
    for (library, corner), tables in zip(sets, tables_of):
        compared = []
        if tables:
            results = next(remaining).results[corner.name]
            for result in results:
                for arc in result.arcs:
                    table = tables[(result.cell.name, arc.arc.pin, arc.arc.output, arc.arc.when)]
                    compared += _compare(result, arc, table)
        found.append(Centres(library.name, corner.name, sorted(compared, key=lambda miss: -abs(miss.error))))
    return found, runs[0].pool, runs


def _compare(result, arc, tables):
    slews, loads = result.slews, result.loads
    compared = []
    for way in ("rise", "fall"):
        simulated = getattr(arc, way)
        for kind in ("delay", "slew"):
            values = getattr(simulated, kind)
            for i, slew in enumerate(slews):
                for j, load in enumerate(loads):
                    compared.append(Miss(result.cell.name, f"{arc.arc.pin}-{arc.arc.output}", f"{way} {kind}",
                                         slew, load, interpolate(tables[(way, kind)], slew, load), values[i][j]))
    return compared
