import argparse
import sys
from pathlib import Path

from .build import build_cell, build_site
from .geometry import GeometryError
from .lef import LefError
from .magic import MagicError
from .netlist import NetlistError
from .place import PlaceError
from .route import RouteError
from .rules import DEFAULT_TABLE, RuleError, RuleTable
from .rules_cli import main_rules
from .template import DEFAULT_TEMPLATE, TemplateError, load_template

FAILURES = (GeometryError, LefError, MagicError, NetlistError, PlaceError, RouteError, RuleError, TemplateError)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv and argv[0] == "rules":
        return main_rules(argv[1:])

    parser = argparse.ArgumentParser(prog="bit-loom")
    commands = parser.add_subparsers(dest="command", required=True)
    build = commands.add_parser("build", help="build slices from their CDL into build/")
    build.add_argument("cdl", nargs="+", type=Path)
    build.add_argument("--template", type=Path, default=DEFAULT_TEMPLATE)
    build.add_argument("--rules", type=Path, default=DEFAULT_TABLE)
    site = commands.add_parser("site", help="write the SITE LEF into build/lef")
    site.add_argument("--template", type=Path, default=DEFAULT_TEMPLATE)
    site.add_argument("--rules", type=Path, default=DEFAULT_TABLE)
    commands.add_parser("rules", help="bit-loom rules --check: compare the rule table with the kit")
    args = parser.parse_args(argv)

    try:
        template = load_template(args.template, RuleTable.load(args.rules))
        if args.command == "site":
            print(f"site: wrote {build_site(template)}")
            return 0
        for cdl in args.cdl:
            result = build_cell(cdl, template)
            print(f"build: {cdl.stem} in {result['seconds']:.2f} s "
                  f"({result['tcl']}, {result['gds']}, {result['lef']})")
    except FAILURES as error:
        print(f"bit-loom: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
