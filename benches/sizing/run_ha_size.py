import argparse
import importlib.util
import itertools
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
DECK = Path("benches/sizing/ha_size.sp")
BUILD = Path("build/sizing/ha_size")

# the inverter bench's runner
spec = importlib.util.spec_from_file_location("run_inv_ratio", Path(__file__).with_name("run_inv_ratio.py"))
inv_ratio = importlib.util.module_from_spec(spec)
spec.loader.exec_module(inv_ratio)
CORNERS = inv_ratio.CORNERS

# CANDIDATE STAGES
# Widths in um. A two-device stack is given about twice the width of a parallel device
# of the same stage, as far as the row allows.
NAND = {"n1": (0.74, 0.74), "n2": (1.00, 0.90), "n3": (1.30, 1.10)}
OAI = {
    # Wn of A and B, Wp of A and B, Wn of X, Wp of X
    "o1": (0.60, 1.10, 0.60, 0.55),
    "o2": (0.80, 1.50, 0.80, 0.75),
    "o3": (1.10, 1.50, 1.10, 0.90),
    "o4": (0.80, 1.50, 1.20, 0.75),
    "o5": (0.80, 1.50, 0.80, 1.10),
    "o6": (0.80, 1.50, 1.30, 0.75),
    "o7": (0.80, 1.50, 1.30, 0.55),
    "o8": (1.00, 1.30, 1.30, 0.65),
}
INVERTER = {"i1": (0.74, 1.45), "i2": (1.00, 1.50)}

# MEASURES
ARCS = ("a_s_rise_b0", "a_s_fall_b0", "a_s_fall_b1", "a_s_rise_b1",
        "b_s_rise_a0", "b_s_fall_a0", "b_s_fall_a1", "b_s_rise_a1",
        "a_co_rise", "a_co_fall", "b_co_rise", "b_co_fall")
INPUT_SLEWS = ("a_rise_slew", "a_fall_slew", "b_rise_slew", "b_fall_slew")
CAPACITANCES = ("cin_a_b0", "cin_a_b1", "cin_b_a0", "cin_b_a1")
MEASURES = ARCS + tuple(f"{arc}_slew" for arc in ARCS) + INPUT_SLEWS + CAPACITANCES

# SELECTION AT SS
SELECTION_CORNER = "ss"
SLEW_RATIO = (0.80, 1.25)
# twice bl_inv_1 at ss
CIN_LIMIT = 2 * 4.14e-15


def name(candidate):
    return "-".join(candidate)


def widths(candidate):
    nand, oai, inverter = candidate
    wn_oai, wp_oai, wn_oai_x, wp_oai_x = OAI[oai]
    return {
        "wn_nand": NAND[nand][0], "wp_nand": NAND[nand][1],
        "wn_carry": INVERTER[inverter][0], "wp_carry": INVERTER[inverter][1],
        "wn_oai": wn_oai, "wp_oai": wp_oai, "wn_oai_x": wn_oai_x, "wp_oai_x": wp_oai_x,
        "wn_sum": INVERTER[inverter][0], "wp_sum": INVERTER[inverter][1],
    }


def simulate(corner, candidate, deck_text, spiceinit):
    folder = ROOT / BUILD / f"{corner}_{name(candidate)}"
    text = inv_ratio.corner_deck(deck_text, corner, widths(candidate), DECK)
    where = f"{DECK} at {corner} {name(candidate)} (see {BUILD / folder.name / 'run.log'})"
    return corner, name(candidate), inv_ratio.run_deck(folder, DECK, text, spiceinit, MEASURES, where)


def figures(values):
    def slowest(output, edge):
        return max(values[f"{arc}_slew"] for arc in ARCS if f"_{output}_{edge}" in arc)

    result = {
        "delay": max(values[arc] for arc in ARCS),
        "s_delay": max(values[arc] for arc in ARCS if "_s_" in arc),
        "co_delay": max(values[arc] for arc in ARCS if "_co_" in arc),
        "cin_a": max(values["cin_a_b0"], values["cin_a_b1"]),
        "cin_b": max(values["cin_b_a0"], values["cin_b_a1"]),
    }
    for output in ("s", "co"):
        result[f"{output}_rise"] = slowest(output, "rise")
        result[f"{output}_fall"] = slowest(output, "fall")
        result[f"{output}_ratio"] = result[f"{output}_rise"] / result[f"{output}_fall"]
    return result


def refusals(point):
    reasons = []
    for output in ("s", "co"):
        if not SLEW_RATIO[0] <= point[f"{output}_ratio"] <= SLEW_RATIO[1]:
            reasons.append(f"{output.upper()} rise/fall")
    for pin in ("a", "b"):
        if point[f"cin_{pin}"] > CIN_LIMIT:
            reasons.append(f"Cin {pin.upper()}")
    return reasons


def choose(points):
    passing = [label for label, point in points.items() if not refusals(point)]
    return min(passing, default=None,
               key=lambda label: (points[label]["delay"], max(points[label]["cin_a"], points[label]["cin_b"]), label))


def summary_table(points, corner, chosen):
    rows = [
        f"corner {corner}, {CORNERS[corner][0]:.2f} V, {CORNERS[corner][1]} C",
        "",
        "| candidate | worst ps | worst S ps | worst CO ps | S rise ps | S fall ps | S rise/fall | "
        "CO rise ps | CO fall ps | CO rise/fall | Cin A fF | Cin B fF | refused for |",
        "|-----------|---------:|-----------:|------------:|----------:|----------:|------------:|"
        "-----------:|-----------:|-------------:|---------:|---------:|-------------|",
    ]
    for label, point in sorted(points.items()):
        ps = {key: value * 1e12 for key, value in point.items()}
        verdict = ", ".join(refusals(point)) if corner == SELECTION_CORNER else ""
        marked = f"**{label}**" if label == chosen else label
        rows.append(f"| {marked} | {ps['delay']:.1f} | {ps['s_delay']:.1f} | {ps['co_delay']:.1f} | "
                    f"{ps['s_rise']:.1f} | {ps['s_fall']:.1f} | {point['s_ratio']:.2f} | "
                    f"{ps['co_rise']:.1f} | {ps['co_fall']:.1f} | {point['co_ratio']:.2f} | "
                    f"{point['cin_a'] * 1e15:.2f} | {point['cin_b'] * 1e15:.2f} | {verdict} |")
    return rows


def arc_table(results, corners, label):
    heading = "".join(f" {corner} delay ps | {corner} slew ps |" for corner in corners)
    rows = [
        f"arcs of {label}",
        "",
        "| input | output | edge | other input |" + heading,
        "|-------|--------|------|------------:|" + "--------:|--------:|" * len(corners),
    ]
    for arc in ARCS:
        pin, output, edge, *other = arc.split("_")
        level = other[0][1] if other else "1"
        cells = "".join(f" {results[corner, label][arc] * 1e12:.1f} | {results[corner, label][f'{arc}_slew'] * 1e12:.1f} |"
                        for corner in corners)
        rows.append(f"| {pin.upper()} | {output.upper()} | {edge} | {level} |" + cells)
    rows += ["", "| corner | A rise ps | A fall ps | B rise ps | B fall ps |", "|--------|------:|------:|------:|------:|"]
    for corner in corners:
        slews = " | ".join(f"{results[corner, label][slew] * 1e12:.1f}" for slew in INPUT_SLEWS)
        rows.append(f"| {corner} | {slews} |")
    return rows


def width_table(candidates):
    rows = [
        "| candidate | NAND Wn | NAND Wp | OAI A, B Wn | OAI A, B Wp | OAI X Wn | OAI X Wp | inverters Wn | inverters Wp |",
        "|-----------|--------:|--------:|------------:|------------:|---------:|---------:|-------------:|-------------:|",
    ]
    for candidate in candidates:
        nand, oai, inverter = candidate
        cells = " | ".join(f"{width:.2f}" for width in NAND[nand] + OAI[oai] + INVERTER[inverter])
        rows.append(f"| {name(candidate)} | {cells} |")
    return rows


def main():
    parser = argparse.ArgumentParser(description=f"Sweep the stage widths of the half adder in {DECK}.")
    parser.add_argument("--corners", nargs="+", choices=list(CORNERS), default=["ss", "tt"])
    parser.add_argument("--nand", nargs="+", choices=list(NAND), default=list(NAND))
    parser.add_argument("--oai", nargs="+", choices=list(OAI), default=list(OAI))
    parser.add_argument("--inverter", nargs="+", choices=list(INVERTER), default=list(INVERTER))
    parser.add_argument("--jobs", type=int, default=4)
    args = parser.parse_args()
    candidates = list(itertools.product(args.nand, args.oai, args.inverter))
    return inv_ratio.sweep(sys.modules[__name__], candidates, args.corners, args.jobs)


if __name__ == "__main__":
    sys.exit(main())
