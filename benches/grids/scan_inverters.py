"""Offset scan of the centres study: bl_inv_1 and sg13g2_inv_1 alone, whose tables bend most, on
grids of the given counts with every pair of offsets, each in build/grids/scan/NAME.

    python3 benches/grids/scan_inverters.py SLEWS LOADS SLEW_OFFSETS_NS LOAD_OFFSETS_PF [--jobs N]
    python3 benches/grids/scan_inverters.py 8 7 0,0.005,0.01 0,0.0005,0.001,0.002
"""
import argparse
import re
import subprocess
import sys
from pathlib import Path

from make_grids import LOAD_RANGE, ROOT, SLEW_RANGE, log_spaced, text

CELLS = ("bl_inv_1", "sg13g2_inv_1")
CONFIGS = ("signoff/bitloom.toml", "signoff/kitref.toml")
SUMMARY = re.compile(r"^centres (\S+) (\S+): (\d+) table cell centres, (\d+) over")
WORST = re.compile(r"^\s+([-+]\d+(?:\.\d+)?)% ")


def numbers(text):
    return [float(value) for value in text.split(",")]


def run(name, slews, loads, jobs):
    folder = ROOT / "build" / "grids" / "scan" / name
    folder.mkdir(parents=True, exist_ok=True)
    link = folder / "extracted"
    if not link.exists():
        link.symlink_to(Path("../../../extracted"))
    grid = folder / "grid.toml"
    grid.write_text(text(f"offset scan {name}", slews, loads))
    chosen = [word for cell in CELLS for word in ("--cell", cell)]
    common = [*CONFIGS, *chosen, "--build", str(folder), "--jobs", str(jobs)]
    done = subprocess.run([sys.executable, "-m", "bit_loom.cli", "characterise", *common, "--grid", str(grid)],
                          cwd=ROOT, capture_output=True, text=True)
    if done.returncode:
        raise SystemExit(f"{name}: characterise failed: {done.stderr.strip()}")
    done = subprocess.run([sys.executable, "-m", "bit_loom.cli", "centres", *common], cwd=ROOT, capture_output=True,
                          text=True)
    (folder / "centres.txt").write_text(done.stdout)
    return worst_of(done.stdout, name)


def worst_of(output, name):
    """The largest centre error of each library and corner, from the centres printed under it."""
    found = []
    for line in output.splitlines():
        summary = SUMMARY.match(line)
        if summary:
            found.append((f"{summary.group(1)} {summary.group(2)}", []))
        elif line.startswith("  ") and found:
            error = WORST.match(line)
            if not error:
                raise SystemExit(f"{name}: cannot read the centre '{line.strip()}'")
            found[-1][1].append(float(error.group(1)))
    if len(found) != len(CONFIGS) * 2:
        raise SystemExit(f"{name}: {len(found)} libraries and corners in the centres output, not {len(CONFIGS) * 2}")
    for where, errors in found:
        if not errors:
            raise SystemExit(f"{name}: no centre printed for {where}")
    return [(where, max(errors, key=abs)) for where, errors in found]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("slews", type=int)
    parser.add_argument("loads", type=int)
    parser.add_argument("slew_offsets", type=numbers)
    parser.add_argument("load_offsets", type=numbers)
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args()
    for slew_offset in args.slew_offsets:
        for load_offset in args.load_offsets:
            name = f"s{args.slews}x{args.loads}_{slew_offset:g}_{load_offset:g}"
            slews = log_spaced(*SLEW_RANGE, args.slews, slew_offset)
            loads = log_spaced(*LOAD_RANGE, args.loads, load_offset)
            worst = run(name, slews, loads, args.jobs)
            print(f"{name}: " + ", ".join(f"{where} {error:+.1f} %" for where, error in worst), flush=True)


if __name__ == "__main__":
    main()
