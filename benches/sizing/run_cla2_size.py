import argparse
import importlib.util
import itertools
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
DECK = Path("benches/sizing/cla2_size.sp")
BUILD = Path("build/sizing/cla2_size")

# the inverter bench's runner
spec = importlib.util.spec_from_file_location("run_inv_ratio", Path(__file__).with_name("run_inv_ratio.py"))
inv_ratio = importlib.util.module_from_spec(spec)
spec.loader.exec_module(inv_ratio)
CORNERS = inv_ratio.CORNERS

# CANDIDATE STAGES
# Widths in um, each within one finger of its row (1.30 um NMOS, 1.50 um PMOS), because the
# generator routes a folded series stack badly.
FIRST = {
    # Wn of the P0-C0 stack, Wn of G0, Wp of every device
    "x1": (0.60, 0.40, 0.80),
    "x2": (0.74, 0.50, 1.00),
    "x3": (0.90, 0.60, 1.20),
}
SECOND = {
    # Wn of P1, G0, C0 and P0, Wn of G1, Wp of G1, G0, C0 and P0, Wp of P1
    "y1": (1.00, 0.50, 1.50, 0.60),
    "y2": (1.30, 0.74, 1.50, 1.00),
    "y3": (1.30, 0.60, 1.50, 0.60),
    "y4": (1.10, 0.60, 1.30, 0.80),
    "y5": (0.80, 0.40, 1.50, 0.50),
    "y6": (0.90, 0.45, 1.50, 0.50),
    "y7": (1.00, 0.50, 1.50, 0.40),
    "y8": (0.70, 0.35, 1.50, 0.40),
    "y9": (0.60, 0.30, 1.50, 0.40),
    "y10": (0.60, 0.60, 1.50, 0.40),
}
INVERTER = {"i1": (0.74, 1.45), "i2": (1.00, 1.50), "i3": (1.30, 1.50)}

# MEASURES
# Each copy of the group in the deck, with its held inputs and the outputs its input edge switches
COPIES = {
    "c0": ("G0 0, P0 1, G1 0, P1 1", ("c1", "c2")),
    "g0_pc00": ("P0 0, C0 0, G1 0, P1 1", ("c1", "c2")),
    "g0_pc01": ("P0 0, C0 1, G1 0, P1 1", ("c1", "c2")),
    "g0_pc10": ("P0 1, C0 0, G1 0, P1 1", ("c1", "c2")),
    "p0": ("G0 0, C0 1, G1 0, P1 1", ("c1", "c2")),
    "p1": ("G0 0, P0 1, C0 1, G1 0", ("c2",)),
    "g1": ("G0 0, P0 1, C0 0, P1 1", ("c2",)),
}
ARCS = tuple(f"{copy}_{output}_{edge}" for copy, (_, outputs) in COPIES.items() for output in outputs
             for edge in ("rise", "fall"))
CAPACITANCES = tuple(f"cin_{copy}" for copy in COPIES)
MEASURES = ARCS + tuple(f"{arc}_slew" for arc in ARCS) + CAPACITANCES
PINS = ("g0", "p0", "g1", "p1", "c0")

# SELECTION AT SS
SELECTION_CORNER = "ss"
SLEW_RATIO = (0.80, 1.25)
# twice bl_inv_1 at ss
CIN_LIMIT = 2 * 4.14e-15


def name(candidate):
    return "-".join(candidate)


def widths(candidate):
    first, second, inverter = candidate
    wn_x, wn_x_g0, wp_x = FIRST[first]
    wn_y, wn_y_g1, wp_y, wp_y_p1 = SECOND[second]
    return {
        "wn_x": wn_x, "wn_x_g0": wn_x_g0, "wp_x": wp_x,
        "wn_y": wn_y, "wn_y_g1": wn_y_g1, "wp_y": wp_y, "wp_y_p1": wp_y_p1,
        "wn_inv": INVERTER[inverter][0], "wp_inv": INVERTER[inverter][1],
    }


def simulate(corner, candidate, deck_text, spiceinit):
    folder = ROOT / BUILD / f"{corner}_{name(candidate)}"
    text = inv_ratio.corner_deck(deck_text, corner, widths(candidate), DECK)
    where = f"{DECK} at {corner} {name(candidate)} (see {BUILD / folder.name / 'run.log'})"
    return corner, name(candidate), inv_ratio.run_deck(folder, DECK, text, spiceinit, MEASURES, where)


def figures(values):
    def worst(inputs, output):
        return max(values[arc] for arc in ARCS if arc.split("_")[0] in inputs and arc.split("_")[-2] == output)

    def slowest(output, edge):
        return max(values[f"{arc}_slew"] for arc in ARCS if arc.endswith(f"_{output}_{edge}"))

    result = {
        "c0_c2": worst(("c0",), "c2"),
        "g0_c2": worst(("g0",), "c2"),
        "other_c2": worst(("p0", "p1", "g1"), "c2"),
        "c1": worst(PINS, "c1"),
    }
    result["delay"] = max(result["c0_c2"], result["g0_c2"])
    for output in ("c1", "c2"):
        result[f"{output}_rise"] = slowest(output, "rise")
        result[f"{output}_fall"] = slowest(output, "fall")
        result[f"{output}_ratio"] = result[f"{output}_rise"] / result[f"{output}_fall"]
    for pin in PINS:
        result[f"cin_{pin}"] = max(values[key] for key in CAPACITANCES if key.split("_")[1] == pin)
    return result


def refusals(point):
    reasons = []
    for output in ("c1", "c2"):
        if not SLEW_RATIO[0] <= point[f"{output}_ratio"] <= SLEW_RATIO[1]:
            reasons.append(f"{output.upper()} rise/fall")
    for pin in PINS:
        if point[f"cin_{pin}"] > CIN_LIMIT:
            reasons.append(f"Cin {pin.upper()}")
    return reasons


def choose(points):
    passing = [label for label, point in points.items() if not refusals(point)]
    return min(passing, default=None,
               key=lambda label: (points[label]["delay"], max(points[label][f"cin_{pin}"] for pin in PINS), label))


def summary_table(points, corner, chosen):
    rows = [
        f"corner {corner}, {CORNERS[corner][0]:.2f} V, {CORNERS[corner][1]} C",
        "",
        "| candidate | worst C0, G0 to C2 ps | C0 to C2 ps | G0 to C2 ps | P0, P1, G1 to C2 ps | to C1 ps | "
        "C2 rise/fall slew | C1 rise/fall slew | " + " | ".join(f"Cin {pin.upper()} fF" for pin in PINS) +
        " | refused for |",
        "|-----------|---:|---:|---:|---:|---:|---:|---:|" + "---:|" * len(PINS) + "-------------|",
    ]
    for label, point in sorted(points.items()):
        verdict = ", ".join(refusals(point)) if corner == SELECTION_CORNER else ""
        marked = f"**{label}**" if label == chosen else label
        delays = " | ".join(f"{point[key] * 1e12:.1f}" for key in ("delay", "c0_c2", "g0_c2", "other_c2", "c1"))
        capacitances = " | ".join(f"{point[f'cin_{pin}'] * 1e15:.2f}" for pin in PINS)
        rows.append(f"| {marked} | {delays} | {point['c2_ratio']:.2f} | {point['c1_ratio']:.2f} | "
                    f"{capacitances} | {verdict} |")
    return rows


def arc_table(results, corners, label):
    heading = "".join(f" {corner} delay ps | {corner} slew ps |" for corner in corners)
    rows = [
        f"arcs of {label}",
        "",
        "| input | held | output | edge |" + heading,
        "|-------|------|--------|------|" + "--------:|--------:|" * len(corners),
    ]
    for arc in ARCS:
        *copy, output, edge = arc.split("_")
        held = COPIES["_".join(copy)][0]
        cells = "".join(f" {results[corner, label][arc] * 1e12:.1f} | {results[corner, label][f'{arc}_slew'] * 1e12:.1f} |"
                        for corner in corners)
        rows.append(f"| {copy[0].upper()} | {held} | {output.upper()} | {edge} |" + cells)
    return rows


def width_table(candidates):
    rows = [
        "| candidate | X P0, C0 Wn | X G0 Wn | X Wp | Y P1, G0, C0, P0 Wn | Y G1 Wn | Y G1, G0, C0, P0 Wp | Y P1 Wp | "
        "inverters Wn | inverters Wp |",
        "|-----------|---:|---:|---:|---:|---:|---:|---:|---:|---:|",
    ]
    for candidate in candidates:
        first, second, inverter = candidate
        cells = " | ".join(f"{width:.2f}" for width in FIRST[first] + SECOND[second] + INVERTER[inverter])
        rows.append(f"| {name(candidate)} | {cells} |")
    return rows


def main():
    parser = argparse.ArgumentParser(description=f"Sweep the stage widths of the 2-bit lookahead group in {DECK}.")
    parser.add_argument("--corners", nargs="+", choices=list(CORNERS), default=["ss", "tt"])
    parser.add_argument("--first", nargs="+", choices=list(FIRST), default=list(FIRST))
    parser.add_argument("--second", nargs="+", choices=list(SECOND), default=list(SECOND))
    parser.add_argument("--inverter", nargs="+", choices=list(INVERTER), default=list(INVERTER))
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args()
    candidates = list(itertools.product(args.first, args.second, args.inverter))
    return inv_ratio.sweep(sys.modules[__name__], candidates, args.corners, args.jobs)


if __name__ == "__main__":
    sys.exit(main())
