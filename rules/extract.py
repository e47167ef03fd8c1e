import argparse
import os
import sys
from pathlib import Path


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="rules/extract.py",
        description="Write the generator's rule table from the kit's KLayout DRC deck files.",
    )
    parser.add_argument("--out", type=Path, default=Path("build/rules/sg13g2.toml"))
    parser.add_argument("--pdk-root", type=Path, default=os.environ.get("PDK_ROOT"))
    args = parser.parse_args(argv)
    if args.pdk_root is None:
        parser.error("PDK_ROOT is not set; set it or pass --pdk-root")

    # Run from a clone without installing the package
    root = str(Path(__file__).resolve().parent.parent)
    if root not in sys.path:
        sys.path.insert(0, root)
    from bit_loom.rules import RuleError, kit_rules, write_table

    try:
        rules = kit_rules(args.pdk_root)
    except RuleError as error:
        print(f"extract: {error}", file=sys.stderr)
        return 1
    write_table(rules, args.out)
    print(f"extract: wrote {len(rules)} rules to {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
