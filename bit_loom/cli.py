import argparse
import os
import signal
import sys
from contextlib import contextmanager
from pathlib import Path

from .errors import BitLoomError
from .paths import BUILD, FUNCTIONS, GRID, ROOT, RULE_TABLE, TEMPLATE, VERILOG, kit_root, shown

# The solver, plotting, Liberty and KLayout packages take seconds to import, so each command
# imports what it uses inside its own function, and --help, template, site and rules start fast.
INTERRUPTED = 130
CONFIG = Path("signoff/bitloom.toml")
PROPERTIES = "libs.tech/klayout/tech/sg13g2.lyp"


def _workers(text):
    try:
        value = int(text)
    except ValueError:
        value = 0
    if value < 1:
        raise argparse.ArgumentTypeError(f"{text} is not a worker count of 1 or more")
    return value


def _parser():
    parser = argparse.ArgumentParser(prog="bit-loom")
    commands = parser.add_subparsers(dest="command", required=True)

    slice_options = argparse.ArgumentParser(add_help=False)
    slice_options.add_argument("--template", type=Path, default=TEMPLATE)
    slice_options.add_argument("--rules", type=Path, default=RULE_TABLE, help="rule table")
    kit_options = argparse.ArgumentParser(add_help=False)
    kit_options.add_argument("--pdk-root", help="folder holding ihp-sg13g2 (default: $PDK_ROOT)")

    build = commands.add_parser("build", parents=[slice_options, kit_options],
                                help="build slices from their CDL into build/")
    build.add_argument("cdl", nargs="+", type=Path)
    build.add_argument("--build", type=Path, default=BUILD, help="output folder")
    build.add_argument("--verilog", type=Path, default=VERILOG, help="folder of the Verilog models")

    site = commands.add_parser("site", parents=[slice_options], help="write the SITE LEF into build/lef")
    site.add_argument("--build", type=Path, default=BUILD, help="output folder")

    commands.add_parser("template", parents=[slice_options],
                        help="print the template with its derived values, keep-outs and device windows")

    rules = commands.add_parser("rules", parents=[kit_options],
                                help="write the rule table from the kit, or compare it with the kit")
    action = rules.add_mutually_exclusive_group(required=True)
    action.add_argument("--extract", action="store_true", help="write the table from the kit's deck files")
    action.add_argument("--check", action="store_true", help="compare the table with the kit")
    rules.add_argument("--table", type=Path, default=RULE_TABLE, help="the table to check")
    rules.add_argument("--out", type=Path, default=BUILD / "rules" / "sg13g2.toml",
                       help="where --extract writes")

    run_options = argparse.ArgumentParser(add_help=False)
    run_options.add_argument("config", nargs="*", type=Path, default=[CONFIG],
                             help="signoff configurations, all run on one pool")
    run_options.add_argument("--corner", action="append", help="only this corner (again for more)")
    run_options.add_argument("--jobs", type=_workers,
                             help="ngspice workers (default: one per core that the process may use)")
    run_options.add_argument("--build", type=Path, default=BUILD, help="output folder")
    run_options.add_argument("--functions", type=Path, default=FUNCTIONS,
                             help="Liberty function of each output of our own cells")
    run_options.add_argument("--cell", action="append", help="only this cell (again for more)")

    characterise = commands.add_parser("characterise", parents=[run_options, kit_options],
                                       help="Liberty of every cell of a configuration, from ngspice on the "
                                            "extracted netlists")
    characterise.add_argument("--grid", type=Path, default=GRID, help="index points of the tables")
    characterise.add_argument("--splice", type=Path, metavar="FOLDER",
                              help="write a copy of FOLDER's Liberty of each corner with these cells replaced")
    commands.add_parser("centres", parents=[run_options, kit_options],
                        help="simulate the centre of every table cell and compare with the built Liberty")

    specify = commands.add_parser("specify", help="Verilog models with specify blocks from the Liberty")
    specify.add_argument("cells", nargs="+")
    specify.add_argument("--liberty", type=Path, default=BUILD / "lib" / "bitloom_typ_1p20V_25C.lib")
    specify.add_argument("--verilog", type=Path, default=VERILOG, help="folder of the hand-written models")
    specify.add_argument("--build", type=Path, default=BUILD, help="output folder")

    datasheet = commands.add_parser("datasheet", parents=[slice_options],
                                    help="datasheets from the Liberty and LEF, with layout and delay pictures")
    datasheet.add_argument("cells", nargs="+")
    datasheet.add_argument("--config", type=Path, default=CONFIG, help="signoff configuration")
    datasheet.add_argument("--build", type=Path, default=BUILD, help="output folder")
    datasheet.add_argument("--pdk-root", help="folder holding ihp-sg13g2 (default: $PDK_ROOT)")
    datasheet.add_argument("--no-pictures", action="store_true", help="write the text alone")

    compare = commands.add_parser("compare", parents=[slice_options, kit_options],
                                  help="area, delay and energy of the slices against their kit neighbours")
    compare.add_argument("--config", type=Path, default=CONFIG, help="signoff configuration of the slices")
    compare.add_argument("--kitref", type=Path, default=Path("signoff/kitref.toml"),
                         help="signoff configuration of the kit cells")
    compare.add_argument("--build", type=Path, default=BUILD, help="output folder")
    return parser


def main(argv=None):
    args = _parser().parse_args(sys.argv[1:] if argv is None else argv)
    try:
        return _run(args)
    except KeyboardInterrupt:
        # After a stopped search the solver's library can abort in its exit handlers, so the
        # process ends here without them; every view of the interrupted cells is gone already.
        print("bit-loom: interrupted", file=sys.stderr)
        sys.stdout.flush()
        sys.stderr.flush()
        os._exit(INTERRUPTED)
    except BitLoomError as error:
        print(f"bit-loom: {error}", file=sys.stderr)
        return 1


def _run(args):
    if args.command == "rules":
        return _rules(args)
    if args.command in ("characterise", "centres"):
        return _characterise(args)
    if args.command == "specify":
        from .specify import write_verilog
        for cell in args.cells:
            out = write_verilog(args.verilog / f"{cell}.v", args.liberty, args.build / "verilog" / f"{cell}.v")
            print(f"specify: wrote {shown(out)}")
        return 0

    from .rules import RuleTable
    from .template import load_template, report
    template = load_template(args.template, RuleTable.load(args.rules))
    if args.command == "datasheet":
        return _datasheets(args, template)
    if args.command == "compare":
        return _compare(args, template)
    if args.command == "template":
        sys.stdout.write(report(template))
        return 0
    if args.command == "site":
        from .site import build_site
        print(f"site: wrote {shown(build_site(template, args.build))}")
        return 0
    return _build(args, template)


@contextmanager
def _interrupt_deferred():
    """An interrupt inside the import of a compiled module leaves a broken import behind, so it is
    held back until the import is done."""
    signal.pthread_sigmask(signal.SIG_BLOCK, {signal.SIGINT})
    try:
        yield
    finally:
        signal.pthread_sigmask(signal.SIG_UNBLOCK, {signal.SIGINT})


def _build(args, template):
    """Every netlist is built, past any that is refused; the exit status is 1 if one was. An
    interrupt removes the views of the cell under way and of those still to come."""
    from .netlist import NetlistError
    from .views import cell_name, remove_views
    kit = kit_root(args.pdk_root)
    failed = 0
    for index, cdl in enumerate(args.cdl):
        try:
            with _interrupt_deferred():
                from .build import build_cell
            result = build_cell(cdl, template, kit, build=args.build, verilog_dir=args.verilog)
        except KeyboardInterrupt:
            for rest in args.cdl[index:]:
                try:
                    remove_views(cell_name(rest), args.build)
                except OSError:
                    pass
            raise
        except BitLoomError as error:
            where = "" if isinstance(error, NetlistError) else f"{shown(cdl)}: "
            print(f"bit-loom: {where}{error}", file=sys.stderr)
            failed += 1
            continue
        for warning in result["warnings"]:
            print(f"bit-loom: warning: {result['name']}: {warning}", file=sys.stderr)
        made = ", ".join(shown(result[key]) for key in ("tcl", "gds", "lef"))
        print(f"build: {result['name']} in {result['seconds']:.2f} s ({made})")
        for line in result["log"]:
            print(f"build: {result['name']}: {line}")
    if failed > 1 or failed and len(args.cdl) > 1:
        print(f"bit-loom: {failed} of {len(args.cdl)} netlists not built", file=sys.stderr)
    return 1 if failed else 0


def _characterise(args):
    from .characterise.library import load_library
    kit = kit_root(args.pdk_root)
    libraries = [load_library(config, kit, build=args.build, functions=args.functions) for config in args.config]
    named = [library.name for library in libraries]
    if len(set(named)) != len(named):
        raise BitLoomError(f"two configurations name one library: {' '.join(named)}")
    corners = {library.name: [library.corner(name) for name in args.corner] if args.corner else library.corners
               for library in libraries}
    cells = args.cell
    if cells:
        listed = {spec.name for library in libraries for spec in library.cells}
        unknown = [cell for cell in cells if cell not in listed]
        if unknown:
            raise BitLoomError(f"{', '.join(map(str, args.config))} list no cell {', '.join(unknown)}")
        libraries = [library for library in libraries if any(spec.name in cells for spec in library.cells)]
    if args.command == "centres":
        return _centres(args, libraries, corners, kit)

    from .characterise.grid import load_grid
    from .characterise.liberty import write_liberty
    from .characterise.pool import workers
    from .characterise.run import Part, characterise_parts
    if args.splice and not cells:
        raise BitLoomError("--splice needs the cells to replace (--cell)")
    grid = load_grid(args.grid)
    jobs = args.jobs or workers()
    parts = [Part(library, corners[library.name], grid.slews, grid.loads, cells) for library in libraries]
    runs = characterise_parts(parts, kit, args.build, jobs, _progress_line)
    for library, run in zip(libraries, runs):
        for corner in corners[library.name]:
            results = run.results[corner.name]
            path = write_liberty(library.liberty(corner, args.build), library.name, corner, results,
                                 grid.slews, grid.loads, "the netlists of signoff extract")
            made = f"wrote {shown(path)}"
            if args.splice:
                replaced = [result.cell.name for result in results]
                into = _splice(path, args.splice / path.name, replaced)
                made += f", a copy of {shown(into)} with {', '.join(replaced)} replaced"
            print(f"characterise {library.name} {corner.name}: {run.decks[corner.name]} decks, "
                  f"{run.transient_points[corner.name]} transient and {run.operating_points[corner.name]} "
                  f"operating points; {made}")
        _cell_figures(f"characterise {library.name}", run)
    searches = getattr(runs[0].pool, "searches", None)
    if searches and searches.probes:
        print(f"characterise constraints: {searches.searches} searches, {searches.probes} probes in {searches.rounds} "
              f"rounds, {searches.cpu:.1f} s of ngspice CPU, {1000 * searches.cpu / searches.probes:.0f} ms a probe")
    print(f"characterise {', '.join(library.name for library in libraries)}: {_pool_figures(runs[0].pool)}")
    return 0


def _splice(path, into, cells):
    from .characterise.liberty import splice
    try:
        text = into.read_text()
    except OSError as error:
        raise BitLoomError(f"{shown(into)}: {error.strerror}; --splice takes a folder of whole Liberty files") from None
    path.write_text(splice(text, path.read_text(), cells, shown(into)))
    return into


def _progress_line(line):
    print(line, flush=True)


def _pool_figures(pool):
    """Points, time, the time a point that one worker spends in ngspice, wall and CPU, and the
    share of the workers' time spent in ngspice."""
    return (f"{pool.points} ngspice points in {pool.seconds:.1f} s on {pool.jobs} workers, "
            f"{1000 * pool.ngspice_seconds / pool.points:.0f} ms a point in a worker "
            f"({1000 * pool.ngspice_cpu / pool.points:.0f} ms of CPU), busy {pool.busy:.0%}")


def _cell_figures(label, run):
    """Each cell's transient points and ngspice CPU time at all corners of the run, for the budget."""
    for cell, (points, cpu) in sorted(run.cells.items()):
        each = f", {1000 * cpu / points:.0f} ms a transient point" if points else ""
        print(f"{label} {cell}: {points} transient points, {cpu:.1f} s of ngspice CPU{each}")


def _centres(args, libraries, corners, kit):
    from .characterise.centres import LIMIT, centres
    from .characterise.pool import workers
    jobs = args.jobs or workers()
    sets = [(library, corner) for library in libraries for corner in corners[library.name]]
    found, pool, runs = centres(sets, kit, args.build, jobs=jobs, cells=args.cell, write=_progress_line)
    status = 0
    for compared in found:
        print(f"centres {compared.library} {compared.corner}: {len(compared.found)} table cell centres, "
              f"{len(compared.over)} over {LIMIT:.0%}" + ("" if compared.found else "; no cell with a timing table"))
        for miss in compared.found[:5]:
            print(f"  {miss.error:+.1%} {miss.cell} {miss.arc} {miss.table} at slew {miss.slew:.4g} ns, "
                  f"load {miss.load:.4g} pF: table {miss.table_ns * 1e3:.2f} ps, "
                  f"ngspice {miss.ngspice_ns * 1e3:.2f} ps")
        if compared.over:
            status = 1
    for run in runs:
        _cell_figures(f"centres {', '.join(run.results)}", run)
    names = ", ".join(library.name for library in libraries)
    print(f"centres {names}: {_pool_figures(pool) if pool else 'no cell with a timing table'}")
    return status


def _slice_size(cell, template):
    """Width, height and used width of a slice, and the right end of its own shapes, in um."""
    from .build import cell_width, layout_cell
    from .netlist import read_cdl
    layout = layout_cell(read_cdl(ROOT / "cells" / f"{cell}.cdl"), template)
    reach = max((rect.x2 for rect in layout.rects[layout.frame:]), default=0.0)
    return template.width, template.height, cell_width(layout), reach


def _datasheets(args, template):
    from .characterise.library import configured_corners
    from .datasheet import write_datasheet
    from .paths import require
    name, corners = configured_corners(args.config)
    libraries = {corner.name: args.build / "lib" / f"{name}_{corner.name}.lib" for corner in corners}
    for path in libraries.values():
        require(path, f"bit-loom characterise {args.config}", "lib" if args.config == CONFIG else None, args.build)
    properties = None if args.no_pictures else kit_root(args.pdk_root) / PROPERTIES
    pictures = None
    for cell in args.cells:
        cdl = ROOT / "cells" / f"{cell}.cdl"
        first = cdl.read_text().splitlines()[0] if cdl.is_file() else ""
        about = first.lstrip("* ").split(":", 1)[-1].split(",")[0].strip() or cell
        lef, gds = args.build / "lef" / f"{cell}.lef", args.build / "gds" / f"{cell}.gds"
        for path in (lef,) if args.no_pictures else (lef, gds):
            require(path, f"bit-loom build cells/{cell}.cdl", "cells", args.build)
        *size, reach = _slice_size(cell, template)
        if properties:
            pictures = (gds, properties, reach)
        out = write_datasheet(cell, about, libraries, lef, size, args.build / "datasheets" / f"{cell}.md", pictures)
        print(f"datasheet: wrote {shown(out)}")
    return 0


def _compare(args, template):
    from .characterise.library import configured_corners, kit_liberty as kit_liberty_of
    from .compare import ADDER_SLICE, PAIRS, adder_rows, area_rows, compare, write_report
    from .paths import require
    kit = kit_root(args.pdk_root)
    name, corners = configured_corners(args.config)
    reference, _ = configured_corners(args.kitref)
    names = [corner.name for corner in corners]
    ours = {corner: args.build / "lib" / f"{name}_{corner}.lib" for corner in names}
    kitref = {corner: args.build / "lib" / f"{reference}_{corner}.lib" for corner in names}
    for corner in names:
        require(ours[corner], f"bit-loom characterise {args.config}", "lib" if args.config == CONFIG else None,
                args.build)
        require(kitref[corner], f"bit-loom characterise {args.kitref}",
                "kitref" if args.kitref == Path("signoff/kitref.toml") else None, args.build)
    kit_liberty = {corner.name: kit_liberty_of(kit, corner) for corner in corners}
    rows = compare(names, ours, kitref, kit_liberty)
    slices = {}
    for pair in PAIRS:
        width, height, used, _ = _slice_size(pair.slice, template)
        slices[pair.slice] = (width * height, used, height)
    areas = area_rows(slices, kit_liberty[names[0]])
    width, height, used, _ = _slice_size(ADDER_SLICE, template)
    mapping, adders = adder_rows(names, ours, kit_liberty, (width * height, used, height), args.build / "adders",
                                 kit.parent)
    sources = [
        ("slices", f"`bit-loom characterise {args.config}`, giving lib/{name}_CORNER.lib"),
        ("kit cells", f"`bit-loom characterise {args.kitref}`, giving build/lib/{reference}_CORNER.lib, "
                      f"held to the kit's tables by `signoff run {args.kitref}`"),
        ("used width", "`bit-loom build`, the slice's own shapes less its frame"),
        ("4-bit adders", "Yosys and OpenSTA on benches/adders, by the commands listed with their table"),
    ]
    out = write_report(args.build / "doc" / "kit_comparison.md", rows, areas, sources, (mapping, adders))
    print(f"compare: wrote {shown(out)}")
    for row in rows:
        print(f"  {row.ours} against {row.kit} at {row.corner}: delay ratio {row.delay_ratio:.2f}, "
              f"energy ratio {row.energy_ratio:.2f}")
    print(f"  rca4 mapped onto {sum(mapping.cells.values())} kit cells in {mapping.seconds:.1f} s")
    for row in adders:
        print(f"  rca4 at {row.corner}: CI to CO3 ratio {row.carry_ratio:.2f}, CI to S3 ratio {row.sum_ratio:.2f}, "
              f"timed in {row.ours.seconds + row.kit.seconds:.1f} s")
    return 0


def _rules(args):
    from .rules import GENERATOR_RULES, RuleError, check, kit_rules, write_table
    kit = kit_root(args.pdk_root)
    if args.extract:
        rules = kit_rules(kit.parent)
        write_table(rules, args.out)
        print(f"rules: wrote {len(rules)} rules to {args.out}")
        return 0

    try:
        problems = check(args.table, kit.parent)
    except RuleError as error:
        problems = [str(error)]
    for problem in problems:
        print(problem)
    if problems:
        print(f"rules: {len(problems)} problems")
        return 1
    print(f"rules: table matches the kit ({len(GENERATOR_RULES)} rules)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
