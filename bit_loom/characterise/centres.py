from dataclasses import dataclass

from ..paths import require
from .arcs import arcs
from .liberty import TIMING_TABLES, LibertyError, cell_group, find, interpolate, read_library, read_table, text, \
    timing_tables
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
            if cell.register:
                for output in cell.outputs:
                    for related, kind, found in register_tables(group, output, liberty):
                        tables[(cell.name, related, output, kind)] = found
                continue
            for arc in arcs(cell.name, cell.functions, cell.inputs):
                tables[(cell.name, arc.pin, arc.output, arc.when)] = timing_tables(group, arc.output, arc.pin,
                                                                                  liberty, arc.when)
        tables_of.append(tables)
        if tables:
            first = next(iter(tables.values()))
            slews, loads, _ = first.get(("rise", "delay")) or first[("fall", "delay")]
            parts.append(Part(library, [corner], tuple(midpoints(slews)), tuple(midpoints(loads)),
                              [cell.name for cell in chosen], arcs_only=True))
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
                if result.sequential:
                    for output, timings in result.sequential.arcs.items():
                        for timing in timings:
                            table = tables[(result.cell.name, timing.related, output, timing.kind)]
                            compared += _compare_register(result, output, timing, table)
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


def register_tables(group, output, path):
    """(related pin, timing type, {(way, delay or slew): table}) of each timing group of a
    register's output; a clear or preset arc has its one edge."""
    pin = find(group, "pin", output)
    if pin is None:
        raise LibertyError(f"{path}: no pin {output}")
    found = []
    for timing in pin.get_groups("timing"):
        tables = {}
        for name, way, kind in TIMING_TABLES:
            table = find(timing, name)
            if table is not None:
                tables[(way, kind)] = read_table(table, f"{path}: {output} from {text(timing['related_pin'])}, {name}")
        if not tables:
            raise LibertyError(f"{path}: {output} from {text(timing['related_pin'])} has no delay table")
        found.append((text(timing["related_pin"]), text(timing["timing_type"]), tables))
    return found


def _compare_register(result, output, timing, tables):
    compared = []
    for way, figures in timing.tables.items():
        for kind in ("delay", "slew"):
            if (way, kind) not in tables:
                raise LibertyError(f"{result.cell.name}: {output} from {timing.related} has no {way} {kind} table")
            for i, slew in enumerate(result.slews):
                for j, load in enumerate(result.loads):
                    compared.append(Miss(result.cell.name, f"{timing.related}-{output}", f"{way} {kind}", slew, load,
                                         interpolate(tables[(way, kind)], slew, load), figures[kind][i][j]))
    return compared
