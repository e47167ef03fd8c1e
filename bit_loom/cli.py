import argparse
import sys
from pathlib import Path

from .build import build_cell, build_site
from .geometry import GeometryError
from .layers import LayerError
from .lef import LefError
from .magic import MagicError
from .netlist import NetlistError
from .paths import BUILD, RULE_TABLE, TEMPLATE, VERILOG, PathError, kit_root, shown
from .place import PlaceError
from .route import RouteError
from .rules import GENERATOR_RULES, RuleError, RuleTable, check, kit_rules, write_table
from .template import TemplateError, load_template, report
from .verilog import VerilogError

FAILURES = (GeometryError, LayerError, LefError, MagicError, NetlistError, PathError, PlaceError,
            RouteError, RuleError, TemplateError, VerilogError)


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
    return parser


def main(argv=None):
    args = _parser().parse_args(sys.argv[1:] if argv is None else argv)
    try:
        if args.command == "rules":
            return _rules(args)
        template = load_template(args.template, RuleTable.load(args.rules))
        if args.command == "template":
            sys.stdout.write(report(template))
        elif args.command == "site":
            print(f"site: wrote {shown(build_site(template, args.build))}")
        else:
            kit = kit_root(args.pdk_root)
            for cdl in args.cdl:
                result = build_cell(cdl, template, kit, build=args.build, verilog_dir=args.verilog)
                made = ", ".join(shown(result[key]) for key in ("tcl", "gds", "lef"))
                print(f"build: {cdl.stem} in {result['seconds']:.2f} s ({made})")
    except FAILURES as error:
        print(f"bit-loom: {error}", file=sys.stderr)
        return 1
    return 0


def _rules(args):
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
