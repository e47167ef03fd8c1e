import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
DECK = Path("benches/sizing/inv_ratio.sp")
BUILD = Path("build/sizing/inv_ratio")

CORNERS = {"tt": (1.20, 25), "ss": (1.08, 125)}
NMOS_WIDTHS = (0.50, 0.74, 1.00)
MEASURES = ("tplh", "tphl", "rise_slew", "fall_slew", "input_rise_slew", "input_fall_slew", "cin_rise", "cin_fall")

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FAILED_MEASURE = re.compile(r"^\s*(?:error: measure\s+(\w+)|\.meas\w*\s+\w+\s+(\w+)\b.*failed!)", re.I | re.M)
ERROR = re.compile(r"^\s*(?:error|fatal)\b|simulation\(s\) aborted|timestep too small|unable to open|"
                   r"undefined parameter|no such command|could not find|unknown model", re.I)


class BenchError(Exception):
    pass


def corner_deck(text, corner, widths, deck=DECK):
    vdd, temp = CORNERS[corner]
    lines = [
        (r"^\.lib cornerMOSlv\.lib mos_\w+$", f".lib cornerMOSlv.lib mos_{corner}"),
        (r"^\.temp \S+$", f".temp {temp:g}"),
        (r"^\.param vdd=\S+$", f".param vdd={vdd:.2f}"),
    ]
    lines += [(rf"^\.param {name}=\S+$", f".param {name}={width:.2f}u") for name, width in widths.items()]
    for pattern, line in lines:
        text, count = re.subn(pattern, line, text, flags=re.M)
        if count != 1:
            raise BenchError(f"{deck}: expected one line matching {pattern!r}, found {count}")
    return text


def kit_spiceinit(deck=DECK):
    if not os.environ.get("PDK_ROOT"):
        raise BenchError(f"{deck}: PDK_ROOT is not set")
    path = Path(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/ngspice/.spiceinit")
    if not path.is_file():
        raise BenchError(f"{deck}: no kit start-up file at {path}")
    return path.read_text()


def run_deck(folder, deck, text, spiceinit, measures, where):
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)

    # The kit's start-up file loads the PSP OSDI models and puts its model folder on the
    # source path. It spells its paths with $PDK, so PDK is set here as well.
    (folder / ".spiceinit").write_text(spiceinit.rstrip("\n") + "\nset num_threads=1\n")
    (folder / deck.name).write_text(text)
    environment = dict(os.environ, PDK="ihp-sg13g2", SPICE_USERINIT_DIR=str(folder), OMP_NUM_THREADS="1")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=environment,
                          capture_output=True, text=True, timeout=600)
    (folder / "run.log").write_text(done.stdout + done.stderr)

    # check the log
    log = done.stdout + done.stderr
    failed = [match[1] or match[2] for match in FAILED_MEASURE.finditer(log)]
    if failed:
        raise BenchError(f"{where}: measure {', '.join(dict.fromkeys(failed))} failed")
    errors = [line.strip() for line in log.splitlines() if ERROR.search(line)]
    if errors:
        raise BenchError(f"{where}: {errors[0]}")
    if done.returncode != 0:
        raise BenchError(f"{where}: ngspice exit code {done.returncode}")
    return read_measures(done.stdout, measures, where)


def read_measures(output, measures, where):
    values = {}
    for name in measures:
        match = re.search(rf"^{name}\s*=\s*(\S+)", output, re.M)
        if not match:
            raise BenchError(f"{where}: measure {name} is missing")
        if not re.fullmatch(NUMBER, match[1]) or not math.isfinite(float(match[1])):
            raise BenchError(f"{where}: measure {name} failed ({match[1]})")
        values[name] = float(match[1])
        if values[name] <= 0:
            raise BenchError(f"{where}: measure {name} is not positive ({match[1]})")
    return values


def simulate(corner, wn, wp, deck_text, spiceinit):
    folder = ROOT / BUILD / f"{corner}_wn{wn:.2f}_wp{wp:.2f}"
    text = corner_deck(deck_text, corner, {"wn": wn, "wp": wp})
    where = f"{DECK} at {corner} wn={wn:.2f} wp={wp:.2f} (see {BUILD / folder.name / 'run.log'})"
    values = run_deck(folder, DECK, text, spiceinit, MEASURES, where)
    return corner, wn, wp, values


def run_pool(task, points, jobs, root, deck):
    deck_text = (root / deck).read_text()
    spiceinit = kit_spiceinit(deck)
    pool = ThreadPoolExecutor(max_workers=max(jobs, 1))
    try:
        runs = [pool.submit(task, *point, deck_text, spiceinit) for point in points]
        return [run.result() for run in runs]
    finally:
        pool.shutdown(cancel_futures=True)


def sweep(bench, candidates, corners, jobs):
    """Runs every candidate of a stage-width bench at the corners, prints its tables and the one
    that bench.choose picks at bench.SELECTION_CORNER. bench is the runner's module, with its
    simulate, figures, choose and table writers. Returns the exit status."""
    script = Path(bench.__file__).stem
    start = time.monotonic()
    points = [(corner, candidate) for corner in corners for candidate in candidates]
    try:
        done = run_pool(bench.simulate, points, jobs, bench.ROOT, bench.DECK)
    except (BenchError, OSError, subprocess.TimeoutExpired) as error:
        print(f"{script}: {error}", file=sys.stderr)
        return 1
    results = {(corner, label): values for corner, label, values in done}
    summaries = {corner: {label: bench.figures(values) for (run_corner, label), values in results.items()
                          if run_corner == corner} for corner in corners}
    selection = bench.SELECTION_CORNER
    chosen = bench.choose(summaries[selection]) if selection in summaries else None

    # tables
    print("candidate widths in um")
    print()
    print("\n".join(bench.width_table(candidates)))
    print()
    for corner in corners:
        print("\n".join(bench.summary_table(summaries[corner], corner, chosen)))
        print()
    if chosen:
        print("\n".join(bench.arc_table(results, corners, chosen)))
        print()
    print(f"chosen at {selection}: {chosen or 'none'}")
    print(f"\n{len(points)} runs in {time.monotonic() - start:.1f} s")
    return 0


def table(results, corner):
    rows = [
        f"corner {corner}, {CORNERS[corner][0]:.2f} V, {CORNERS[corner][1]} C",
        "",
        "| Wn um | Wp um | tpLH ps | tpHL ps | tpLH/tpHL | rise ps | fall ps | rise/fall | Cin fF | input rise ps | input fall ps |",
        "|------:|------:|--------:|--------:|----------:|--------:|--------:|----------:|-------:|--------------:|--------------:|",
    ]
    for (name, wn, wp), values in sorted(results.items()):
        if name != corner:
            continue
        ps = {key: value * 1e12 for key, value in values.items()}
        cin = (values["cin_rise"] + values["cin_fall"]) / 2 * 1e15
        rows.append(f"| {wn:.2f} | {wp:.2f} | {ps['tplh']:.1f} | {ps['tphl']:.1f} | {ps['tplh'] / ps['tphl']:.2f} | "
                    f"{ps['rise_slew']:.1f} | {ps['fall_slew']:.1f} | {ps['rise_slew'] / ps['fall_slew']:.2f} | {cin:.2f} | "
                    f"{ps['input_rise_slew']:.1f} | {ps['input_fall_slew']:.1f} |")
    return rows


def balance(results, corner, wn):
    points = [(wp, values) for (name, width, wp), values in results.items() if name == corner and width == wn]
    wp, values = min(points, key=lambda point: abs(math.log(point[1]["rise_slew"] / point[1]["fall_slew"])))
    return f"| {corner} | {wn:.2f} | {wp:.2f} | {values['rise_slew'] / values['fall_slew']:.2f} |"


def main():
    parser = argparse.ArgumentParser(description=f"Sweep the PMOS width of the inverter in {DECK}.")
    parser.add_argument("--corners", nargs="+", choices=list(CORNERS), default=list(CORNERS))
    parser.add_argument("--wn", nargs="+", type=float, default=NMOS_WIDTHS, help="NMOS widths in um")
    parser.add_argument("--wp", nargs=3, type=float, default=(0.5, 1.5, 0.1), metavar=("FIRST", "LAST", "STEP"),
                        help="PMOS widths in um")
    parser.add_argument("--jobs", type=int, default=os.cpu_count() or 1)
    args = parser.parse_args()

    first, last, step = args.wp
    if step <= 0 or last < first:
        parser.error("--wp takes FIRST <= LAST and a positive STEP")
    pmos_widths = [round(first + step * count, 2) for count in range(round((last - first) / step) + 1)]
    nmos_widths = sorted({round(width, 2) for width in args.wn})

    # One finger per row and no narrower than the model's range.
    if not all(0.15 <= width <= 1.30 for width in nmos_widths) or not all(0.15 <= width <= 1.50 for width in pmos_widths):
        parser.error("NMOS widths lie in 0.15 to 1.30 um and PMOS widths in 0.15 to 1.50 um")

    # runs, one thread each
    start = time.monotonic()
    points = [(corner, wn, wp) for corner in args.corners for wn in nmos_widths for wp in pmos_widths]
    try:
        done = run_pool(simulate, points, args.jobs, ROOT, DECK)
    except (BenchError, OSError, subprocess.TimeoutExpired) as error:
        print(f"run_inv_ratio: {error}", file=sys.stderr)
        return 1
    results = {(corner, wn, wp): values for corner, wn, wp, values in done}

    # tables
    for corner in args.corners:
        print("\n".join(table(results, corner)))
        print()
    print("closest to equal rise and fall slew")
    print()
    print("| corner | Wn um | Wp um | rise/fall |")
    print("|--------|------:|------:|----------:|")
    for corner in args.corners:
        for wn in nmos_widths:
            print(balance(results, corner, wn))
    print(f"\n{len(points)} runs in {time.monotonic() - start:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
