import argparse
import os
from pathlib import Path

from bit_loom.rules import DEFAULT_TABLE, GENERATOR_RULES, RuleError, check


def main_rules(argv):
    parser = argparse.ArgumentParser(
        prog="bit-loom rules",
        description="Compare the committed rule table with the kit.",
    )
    parser.add_argument("--check", action="store_true", help="compare the table with the kit")
    parser.add_argument("--table", type=Path, default=DEFAULT_TABLE)
    parser.add_argument("--pdk-root", type=Path, default=os.environ.get("PDK_ROOT"))
    args = parser.parse_args(argv)
    if not args.check:
        parser.print_usage()
        return 2
    if args.pdk_root is None:
        print("rules: PDK_ROOT is not set; set it or pass --pdk-root")
        return 1

    try:
        problems = check(args.table, args.pdk_root)
    except RuleError as error:
        problems = [str(error)]

    for problem in problems:
        print(problem)
    if problems:
        print(f"rules: {len(problems)} problems")
        return 1
    print(f"rules: table matches the kit ({len(GENERATOR_RULES)} rules)")
    return 0
