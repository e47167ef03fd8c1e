import argparse
import importlib.util
import itertools
import math
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
DECK = Path("benches/sizing/fa_size.sp")
BUILD = Path("build/sizing/fa_size")

# the inverter bench's runner
spec = importlib.util.spec_from_file_location("run_inv_ratio", Path(__file__).with_name("run_inv_ratio.py"))
inv_ratio = importlib.util.module_from_spec(spec)
spec.loader.exec_module(inv_ratio)
CORNERS = inv_ratio.CORNERS
BenchError = inv_ratio.BenchError

# widest single finger of each row, from template/slice.toml
ROW_LIMIT = {"n": 1.30, "p": 1.50}

# CANDIDATE STAGES
# Widths in um. Every carry-stage device lies in a stack of two. The CI devices next to X and
# the A and B devices below them carry the ripple; the A-B stack is off while it ripples.
CARRY = {
    # Wn and Wp of A and B below CI, Wn and Wp of CI, Wn and Wp of the A-B stack
    "c1": (0.60, 1.00, 0.60, 1.00, 0.60, 1.00),
    "c2": (0.90, 1.50, 0.90, 1.50, 0.90, 1.50),
    "c3": (1.30, 1.50, 1.30, 1.50, 1.30, 1.50),
    "c4": (0.90, 1.50, 1.30, 2.60, 0.90, 1.50),
    "c5": (1.30, 2.60, 1.30, 2.60, 1.30, 2.60),
    "c6": (1.30, 2.60, 2.60, 3.00, 1.30, 2.60),
    "c7": (1.30, 2.60, 1.30, 2.60, 0.60, 1.00),
    "c8": (1.30, 3.00, 1.30, 3.00, 0.60, 1.00),
    "c9": (1.00, 2.20, 1.30, 2.60, 0.60, 1.00),
    "c10": (1.30, 2.60, 1.30, 3.00, 0.90, 1.50),
    "c11": (1.30, 3.00, 1.30, 1.50, 0.60, 1.00),
    "c12": (1.30, 2.60, 1.30, 1.50, 0.60, 1.00),
    "c13": (1.00, 2.20, 1.30, 1.50, 0.60, 1.00),
    "c14": (1.60, 3.00, 1.60, 3.00, 0.60, 1.00),
    "c15": (2.00, 3.00, 2.00, 3.00, 0.60, 1.00),
    "c16": (1.30, 3.00, 2.00, 3.00, 0.60, 1.00),
}
CARRY_INVERTER = {"i1": (0.74, 1.45), "i2": (1.10, 2.20), "i3": (1.50, 3.00), "i4": (2.20, 4.40)}
SUM = {
    # Wn and Wp of the stage's stacks of two, Wn and Wp of its stacks of three
    "s1": (0.60, 1.00, 0.80, 1.20),
    "s2": (0.40, 0.70, 0.60, 0.90),
    "s3": (0.30, 0.50, 0.45, 0.70),
}
SUM_INVERTER = (0.74, 1.45)

# MEASURES
CHAINS = ("p", "q")
CARRY_ARCS = tuple(f"{chain}_co_{edge}" for chain in CHAINS for edge in ("rise", "fall"))
SUM_ARCS = tuple(f"{chain}_s_{edge}" for chain in CHAINS for edge in ("rise", "fall"))
SLEWS = tuple(f"{chain}_co_{edge}_slew" for chain in CHAINS for edge in ("rise", "fall")) + \
    ("p_s_rise_slew", "p_s_fall_slew", "ci_rise_slew", "ci_fall_slew")
CAPACITANCES = ("cin_ci", "cin_a", "cin_b")
MEASURES = CARRY_ARCS + SUM_ARCS + SLEWS + CAPACITANCES

# SELECTION AT SS
SELECTION_CORNER = "ss"
SLEW_RATIO = (0.80, 1.25)
# three times bl_inv_1 at ss, for A and B, which each drive four gates of either row
CIN_LIMIT = 3 * 4.14e-15


def name(candidate):
    return "-".join(candidate)


def fingers(width, row):
    return max(1, math.ceil(round(width / ROW_LIMIT[row], 6)))


def parameters(candidate):
    """Widths in um and finger counts of the deck's .param lines."""
    carry, inverter, stage = candidate
    wn_carry, wp_carry, wn_ci, wp_ci, wn_g, wp_g = CARRY[carry]
    wn_cinv, wp_cinv = CARRY_INVERTER[inverter]
    wn_sum, wp_sum, wn_sum3, wp_sum3 = SUM[stage]
    widths = {
        "wn_carry": wn_carry, "wp_carry": wp_carry, "wn_carry_ci": wn_ci, "wp_carry_ci": wp_ci,
        "wn_carry_g": wn_g, "wp_carry_g": wp_g,
        "wn_cinv": wn_cinv, "wp_cinv": wp_cinv,
        "wn_sum": wn_sum, "wp_sum": wp_sum, "wn_sum3": wn_sum3, "wp_sum3": wp_sum3,
        "wn_sinv": SUM_INVERTER[0], "wp_sinv": SUM_INVERTER[1],
    }
    # Each carry-stage NMOS takes as many fingers as its PMOS, so that every gate column of the
    # stage holds a finger in both rows. A finger alone in its row left the stage unroutable.
    counts = {}
    for group, (wn, wp) in {"carry": (wn_carry, wp_carry), "carry_ci": (wn_ci, wp_ci), "carry_g": (wn_g, wp_g),
                            "cinv": (wn_cinv, wp_cinv)}.items():
        count = max(fingers(wn, "n"), fingers(wp, "p"))
        counts[f"ngn_{group}"] = counts[f"ngp_{group}"] = count
    return widths, counts


def corner_deck(text, corner, candidate):
    widths, counts = parameters(candidate)
    text = inv_ratio.corner_deck(text, corner, widths, DECK)
    for key, count in counts.items():
        text, found = re.subn(rf"^\.param {key}=\S+$", f".param {key}={count}", text, flags=re.M)
        if found != 1:
            raise BenchError(f"{DECK}: expected one line .param {key}=..., found {found}")
    return text


def simulate(corner, candidate, deck_text, spiceinit):
    folder = ROOT / BUILD / f"{corner}_{name(candidate)}"
    text = corner_deck(deck_text, corner, candidate)
    where = f"{DECK} at {corner} {name(candidate)} (see {BUILD / folder.name / 'run.log'})"
    return corner, name(candidate), inv_ratio.run_deck(folder, DECK, text, spiceinit, MEASURES, where)


def figures(values):
    def slowest(output, edge):
        return max(values[key] for key in SLEWS if key.endswith(f"{output}_{edge}_slew"))

    result = {
        "carry": max(values[arc] for arc in CARRY_ARCS),
        "sum": max(values[arc] for arc in SUM_ARCS),
        "carry_rise": max(values[f"{chain}_co_rise"] for chain in CHAINS),
        "carry_fall": max(values[f"{chain}_co_fall"] for chain in CHAINS),
        **{key: values[key] for key in CAPACITANCES},
    }
    for output in ("co", "s"):
        result[f"{output}_rise"] = slowest(output, "rise")
        result[f"{output}_fall"] = slowest(output, "fall")
        result[f"{output}_ratio"] = result[f"{output}_rise"] / result[f"{output}_fall"]
    return result


def refusals(point):
    reasons = []
    for output in ("co", "s"):
        if not SLEW_RATIO[0] <= point[f"{output}_ratio"] <= SLEW_RATIO[1]:
            reasons.append(f"{output.upper()} rise/fall")
    for pin in ("a", "b"):
        if point[f"cin_{pin}"] > CIN_LIMIT:
            reasons.append(f"Cin {pin.upper()}")
    return reasons


def choose(points):
    passing = [label for label, point in points.items() if not refusals(point)]
    return min(passing, default=None, key=lambda label: (points[label]["carry"], points[label]["cin_ci"], label))


def summary_table(points, corner, chosen):
    rows = [
        f"corner {corner}, {CORNERS[corner][0]:.2f} V, {CORNERS[corner][1]} C",
        "",
        "| candidate | CI to CO3 ps | CO3 rise ps | CO3 fall ps | CI to S3 ps | CO rise/fall slew | "
        "S rise/fall slew | Cin CI fF | Cin A fF | Cin B fF | refused for |",
        "|-----------|-------------:|------------:|------------:|------------:|------------------:|"
        "-----------------:|----------:|---------:|---------:|-------------|",
    ]
    for label, point in sorted(points.items()):
        verdict = ", ".join(refusals(point)) if corner == SELECTION_CORNER else ""
        marked = f"**{label}**" if label == chosen else label
        rows.append(f"| {marked} | {point['carry'] * 1e12:.1f} | {point['carry_rise'] * 1e12:.1f} | "
                    f"{point['carry_fall'] * 1e12:.1f} | {point['sum'] * 1e12:.1f} | {point['co_ratio']:.2f} | "
                    f"{point['s_ratio']:.2f} | {point['cin_ci'] * 1e15:.2f} | {point['cin_a'] * 1e15:.2f} | "
                    f"{point['cin_b'] * 1e15:.2f} | {verdict} |")
    return rows


def arc_table(results, corners, label):
    heading = "".join(f" {corner} ps |" for corner in corners)
    rows = [f"measures of {label}", "", "| measure |" + heading, "|---------|" + "------:|" * len(corners)]
    for measure in CARRY_ARCS + SUM_ARCS + SLEWS:
        cells = "".join(f" {results[corner, label][measure] * 1e12:.1f} |" for corner in corners)
        rows.append(f"| {measure} |" + cells)
    return rows


def width_table(candidates):
    rows = [
        "| candidate | carry A, B Wn | carry A, B Wp | carry CI Wn | carry CI Wp | A-B stack Wn | A-B stack Wp | "
        "CO inverter Wn | CO inverter Wp | "
        "sum Wn | sum Wp | sum stack of 3 Wn | sum stack of 3 Wp |",
        "|-----------|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|",
    ]
    for candidate in candidates:
        carry, inverter, stage = candidate
        cells = " | ".join(f"{width:.2f}" for width in CARRY[carry] + CARRY_INVERTER[inverter] + SUM[stage])
        rows.append(f"| {name(candidate)} | {cells} |")
    return rows


def main():
    parser = argparse.ArgumentParser(description=f"Sweep the stage widths of the full adder in {DECK}.")
    parser.add_argument("--corners", nargs="+", choices=list(CORNERS), default=["ss", "tt"])
    parser.add_argument("--carry", nargs="+", choices=list(CARRY), default=list(CARRY))
    parser.add_argument("--inverter", nargs="+", choices=list(CARRY_INVERTER), default=list(CARRY_INVERTER))
    parser.add_argument("--sum", nargs="+", choices=list(SUM), default=list(SUM))
    parser.add_argument("--jobs", type=int, default=4)
    args = parser.parse_args()
    candidates = list(itertools.product(args.carry, args.inverter, args.sum))
    return inv_ratio.sweep(sys.modules[__name__], candidates, args.corners, args.jobs)


if __name__ == "__main__":
    sys.exit(main())
