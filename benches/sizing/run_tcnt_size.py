import argparse
import importlib.util
import itertools
import math
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
DECK = Path("benches/sizing/tcnt_size.sp")
BUILD = Path("build/sizing/tcnt_size")

# the inverter bench's runner
spec = importlib.util.spec_from_file_location("run_inv_ratio", Path(__file__).with_name("run_inv_ratio.py"))
inv_ratio = importlib.util.module_from_spec(spec)
spec.loader.exec_module(inv_ratio)
CORNERS = inv_ratio.CORNERS
BenchError = inv_ratio.BenchError

# CANDIDATE STAGES
# Widths in um, each within one finger of its row (1.30 um NMOS, 1.50 um PMOS).
CLOCK = {"k1": (0.64, 0.84), "k2": (0.42, 0.60), "k3": (0.74, 1.00)}
GATE = {"g1": (0.50, 0.70), "g2": (0.74, 1.00), "g3": (0.42, 0.50), "g4": (0.42, 1.00)}
FEEDBACK = {"f1": (0.42, 0.42), "f2": (0.60, 0.60), "f3": (0.30, 0.30)}
OUTPUT = {"o1": (0.74, 1.12), "o2": (0.74, 1.45), "o3": (1.00, 1.50)}
# the inverter from s2 to y that drives the Q_N output inverter
Y_INVERTER = {"y1": (0.42, 0.84), "y2": (0.64, 1.20)}
# XOR, master inverter and slave NAND, as built in the routing probe
CORE = {"wn_nor": 0.50, "wp_nor": 1.00, "wn_aoi": 0.80, "wn_aoi_nr": 0.50, "wp_aoi": 1.20,
        "wn_fwd": 0.64, "wp_fwd": 0.84, "wn_nand": 0.64, "wp_nand": 0.84}

# MEASURES
DELAYS = ("clk_q_rise", "clk_q_fall", "clk_qn_rise", "clk_qn_fall")
SLEWS = ("q_rise_slew", "q_fall_slew", "qn_rise_slew", "qn_fall_slew", "clk_rise_slew", "clk_fall_slew")
MEASURES = DELAYS + SLEWS + ("cin_clk",)

# Q expected at each sample, named by the clock crossing it is taken at. Q_N is the complement.
TOGGLES = {f"rise{edge}": (edge - 3) % 2 for edge in range(3, 20)}
SAMPLES = {"fall1": 0, "rise2": 0, "fall2": 0, **TOGGLES,
           "rise20": 1, "rise21": 1, "rise22": 1, "rise23": 0, "rise24": 0, "rise25": 0,
           "rise26": 0, "fall26": 0, "rise27": 0, "fall27": 1, "rise28": 0, "fall28": 0, "rise29": 0}
# closed-loop write levels, with the level each must reach
LOOP_LEVELS = {"mloop1_low": 0, "mloop2_high": 1, "mloop1_high": 1, "mloop2_low": 0,
               "sloop1_low": 0, "sloop2_high": 1, "sloop1_high": 1, "sloop2_low": 0}
# held-loop fight level, its threshold, and the side of it the level must lie on
WRITES = {"master_write0": ("m1_threshold", 0), "master_write1": ("m1_threshold", 1),
          "slave_write0": ("s1_threshold", 0), "slave_write1": ("s1_threshold", 1)}
# least Q_N in each stretch of RESET_B low with the clock running
RESET_WINDOWS = ("qn_reset1_min", "qn_reset2_min", "qn_reset3_min")
LEVELS = (tuple(f"{output}_{sample}" for sample in SAMPLES for output in ("q", "qn")) + tuple(LOOP_LEVELS) +
          tuple(WRITES) + ("m1_threshold", "s1_threshold") + RESET_WINDOWS)
MEASURE_ERROR = re.compile(r"^\s*error: measure\b", re.I)
# a settled logic level lies within a tenth of the supply from its rail
SETTLED = 0.1

# CLOCK PERIOD
# The figures are taken at the long period. The shortest period is searched on a 10 ps grid
# between the short period, which must fail, and the long one.
LONG_PERIOD = 1600
SHORT_PERIOD = 200
PERIOD_STEP = 10

# SELECTION AT SS
SELECTION_CORNER = "ss"
SLEW_RATIO = (0.80, 1.25)
# twice bl_inv_1 at ss
CIN_LIMIT = 2 * 4.14e-15


def name(candidate):
    return "-".join(candidate)


def widths(candidate):
    clock, gate, feedback, output, y_inverter = candidate
    return {
        "wn_clk": CLOCK[clock][0], "wp_clk": CLOCK[clock][1],
        "wn_tg": GATE[gate][0], "wp_tg": GATE[gate][1],
        "wn_fb": FEEDBACK[feedback][0], "wp_fb": FEEDBACK[feedback][1],
        "wn_out": OUTPUT[output][0], "wp_out": OUTPUT[output][1],
        "wn_y": Y_INVERTER[y_inverter][0], "wp_y": Y_INVERTER[y_inverter][1],
        **CORE,
    }


def read_levels(text, where):
    levels = {}
    for level in LEVELS:
        match = re.search(rf"^{level}\s*=\s*(\S+)", text, re.M)
        if not match:
            raise BenchError(f"{where}: measure {level} is missing")
        if not re.fullmatch(inv_ratio.NUMBER, match[1]) or not math.isfinite(float(match[1])):
            raise BenchError(f"{where}: measure {level} failed ({match[1]})")
        levels[level] = float(match[1])
    return levels


def settled(value, logic, vdd):
    return value > (1 - SETTLED) * vdd if logic else value < SETTLED * vdd


def sample_errors(levels, samples, vdd):
    errors = []
    for sample, logic in samples.items():
        for output, expected in (("q", logic), ("qn", 1 - logic)):
            if not settled(levels[f"{output}_{sample}"], expected, vdd):
                errors.append(f"{output}_{sample}")
    return errors


def write_errors(levels, vdd):
    errors = [level for level, logic in LOOP_LEVELS.items() if not settled(levels[level], logic, vdd)]
    errors += [write for write, margin in write_margins(levels).items() if margin <= 0]
    return errors


def write_margins(levels):
    margins = {}
    for write, (threshold, logic) in WRITES.items():
        difference = levels[write] - levels[threshold]
        margins[write] = difference if logic else -difference
    return margins


def deck_at(text, corner, candidate, period):
    text = inv_ratio.corner_deck(text, corner, widths(candidate), DECK)
    text, count = re.subn(r"^\.param period=\S+$", f".param period={period}p", text, flags=re.M)
    if count != 1:
        raise BenchError(f"{DECK}: expected one line .param period=..., found {count}")
    return text


def toggles(corner, candidate, period, deck_text, spiceinit):
    """True when Q and Q_N settle to the right level before each of the 17 clock edges that
    bracket the 16 toggles. A run whose clock no longer reaches all its edges fails its
    measures, and counts as not toggling unless the simulator itself reports an error."""
    folder = ROOT / BUILD / f"{corner}_{name(candidate)}_p{period}"
    where = f"{DECK} at {corner} {name(candidate)} period {period} ps (see {BUILD / folder.name / 'run.log'})"
    text = deck_at(deck_text, corner, candidate, period)
    try:
        inv_ratio.run_deck(folder, DECK, text, spiceinit, (), where)
    except BenchError:
        log = (folder / "run.log").read_text() if (folder / "run.log").is_file() else ""
        errors = [line.strip() for line in log.splitlines()
                  if inv_ratio.ERROR.search(line) and not MEASURE_ERROR.match(line)]
        if errors or not log or not inv_ratio.FAILED_MEASURE.search(log):
            raise
        return False
    levels = read_levels((folder / "run.log").read_text(), where)
    return not sample_errors(levels, TOGGLES, CORNERS[corner][0])


def shortest_period(passes, short=SHORT_PERIOD, long=LONG_PERIOD, step=PERIOD_STEP):
    """Bisection on the grid for the shortest passing period, which assumes every longer
    period passes. passes(period in ps) runs one period."""
    if passes(short):
        raise BenchError(f"the counter toggles at {short} ps, below the searched range")
    while long - short > step:
        middle = short + (long - short) // (2 * step) * step
        if passes(middle):
            long = middle
        else:
            short = middle
    return long


def simulate(corner, candidate, deck_text, spiceinit):
    folder = ROOT / BUILD / f"{corner}_{name(candidate)}_p{LONG_PERIOD}"
    where = f"{DECK} at {corner} {name(candidate)} (see {BUILD / folder.name / 'run.log'})"
    text = deck_at(deck_text, corner, candidate, LONG_PERIOD)
    values = inv_ratio.run_deck(folder, DECK, text, spiceinit, MEASURES, where)
    values.update(read_levels((folder / "run.log").read_text(), where))

    # The long period must pass, or there is no range to search.
    vdd = CORNERS[corner][0]
    failed = sample_errors(values, TOGGLES, vdd)
    if failed:
        raise BenchError(f"{where}: no toggle at {LONG_PERIOD} ps ({', '.join(failed)})")
    try:
        period = shortest_period(lambda period: toggles(corner, candidate, period, deck_text, spiceinit))
    except BenchError as error:
        raise BenchError(f"{where}: {error}") from None
    values["period"] = period * 1e-12
    values["vdd"] = vdd
    return corner, name(candidate), values


def figures(values):
    vdd = values["vdd"]
    result = {key: values[key] for key in DELAYS + SLEWS + ("cin_clk", "period")}
    result["delay"] = max(values[key] for key in DELAYS)
    result["qn_reset_min"] = min(values[key] for key in RESET_WINDOWS)
    result["q_ratio"] = values["q_rise_slew"] / values["q_fall_slew"]
    result["qn_ratio"] = values["qn_rise_slew"] / values["qn_fall_slew"]
    result["function"] = sample_errors(values, SAMPLES, vdd)
    result["write"] = write_errors(values, vdd)
    result.update(write_margins(values))
    return result


def refusals(point):
    reasons = []
    if point["function"]:
        reasons.append("function")
    if point["write"]:
        reasons.append("write")
    for output in ("q", "qn"):
        if not SLEW_RATIO[0] <= point[f"{output}_ratio"] <= SLEW_RATIO[1]:
            reasons.append(f"{'Q' if output == 'q' else 'Q_N'} rise/fall")
    if point["cin_clk"] > CIN_LIMIT:
        reasons.append("Cin CLK")
    return reasons


def choose(points):
    passing = [label for label, point in points.items() if not refusals(point)]
    return min(passing, default=None,
               key=lambda label: (points[label]["delay"], points[label]["period"], points[label]["cin_clk"], label))


def summary_table(points, corner, chosen):
    rows = [
        f"corner {corner}, {CORNERS[corner][0]:.2f} V, {CORNERS[corner][1]} C",
        "",
        "| candidate | worst ps | CLK to Q rise ps | CLK to Q fall ps | CLK to Q_N rise ps | CLK to Q_N fall ps | "
        "period ps | Q rise/fall slew | Q_N rise/fall slew | Cin CLK fF | write margin mV | Q_N min in reset V | "
        "refused for |",
        "|-----------|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|-------------|",
    ]
    for label, point in sorted(points.items()):
        verdict = ", ".join(refusals(point)) if corner == SELECTION_CORNER else ", ".join(
            reason for reason in refusals(point) if reason in ("function", "write"))
        marked = f"**{label}**" if label == chosen else label
        delays = " | ".join(f"{point[key] * 1e12:.1f}" for key in ("delay",) + DELAYS)
        margin = min(point[write] for write in WRITES) * 1e3
        rows.append(f"| {marked} | {delays} | {point['period'] * 1e12:.0f} | {point['q_ratio']:.2f} | "
                    f"{point['qn_ratio']:.2f} | {point['cin_clk'] * 1e15:.2f} | {margin:.0f} | "
                    f"{point['qn_reset_min']:.3f} | {verdict} |")
    return rows


def arc_table(results, corners, label):
    heading = "".join(f" {corner} |" for corner in corners)
    rows = [f"measures of {label}", "", "| measure |" + heading, "|---------|" + "------:|" * len(corners)]
    for measure in DELAYS + SLEWS + ("period",):
        rows.append(f"| {measure} ps |" + "".join(f" {results[corner, label][measure] * 1e12:.1f} |"
                                                  for corner in corners))
    for measure in tuple(WRITES) + ("m1_threshold", "s1_threshold") + RESET_WINDOWS:
        rows.append(f"| {measure} V |" + "".join(f" {results[corner, label][measure]:.3f} |" for corner in corners))
    rows.append("| cin_clk fF |" + "".join(f" {results[corner, label]['cin_clk'] * 1e15:.2f} |" for corner in corners))
    return rows


def width_table(candidates):
    rows = [
        "| candidate | clock Wn | clock Wp | gates Wn | gates Wp | feedback Wn | feedback Wp | outputs Wn | outputs Wp | "
        "y Wn | y Wp |",
        "|-----------|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|",
    ]
    for candidate in candidates:
        clock, gate, feedback, output, y_inverter = candidate
        stages = CLOCK[clock] + GATE[gate] + FEEDBACK[feedback] + OUTPUT[output] + Y_INVERTER[y_inverter]
        cells = " | ".join(f"{width:.2f}" for width in stages)
        rows.append(f"| {name(candidate)} | {cells} |")
    return rows


def main():
    global BUILD
    parser = argparse.ArgumentParser(description=f"Sweep the widths of the counter bit in {DECK}.")
    parser.add_argument("--corners", nargs="+", choices=list(CORNERS), default=["ss", "tt"])
    parser.add_argument("--clock", nargs="+", choices=list(CLOCK), default=["k1"])
    parser.add_argument("--gate", nargs="+", choices=list(GATE), default=["g1"])
    parser.add_argument("--feedback", nargs="+", choices=list(FEEDBACK), default=["f1"])
    parser.add_argument("--output", nargs="+", choices=list(OUTPUT), default=["o2"])
    parser.add_argument("--y-inverter", nargs="+", choices=list(Y_INVERTER), default=["y1"])
    parser.add_argument("--build", type=Path, default=BUILD, help="folder for the runs, under the checkout")
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args()
    BUILD = args.build
    candidates = list(itertools.product(args.clock, args.gate, args.feedback, args.output, args.y_inverter))
    return inv_ratio.sweep(sys.modules[__name__], candidates, args.corners, args.jobs)


if __name__ == "__main__":
    sys.exit(main())
