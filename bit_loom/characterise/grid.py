# Index points of the delay, slew and energy tables: the kit's own 7 by 7 points
# (sg13g2_stdcell, TIMING_DELAY_7x7ds1) with added points where the tables bend.
# The grid is the same on every machine, so a rebuilt Liberty can equal the committed one.

KIT_SLEWS_NS = (0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074)
KIT_LOADS_PF = (0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3)

ADDED_SLEWS_NS = (0.035, 0.05)
ADDED_LOADS_PF = (0.002, 0.004, 0.008, 0.015)

SLEWS_NS = tuple(sorted(KIT_SLEWS_NS + ADDED_SLEWS_NS))
LOADS_PF = tuple(sorted(KIT_LOADS_PF + ADDED_LOADS_PF))

# slew thresholds, as the kit's Liberty
SLEW_LOW, SLEW_HIGH = 0.2, 0.8
DELAY_THRESHOLD = 0.5


def ramp_ns(slew_ns):
    """The full time of a straight ramp whose 20 to 80 % time is slew_ns."""
    return slew_ns / (SLEW_HIGH - SLEW_LOW)


def template_name(slews=SLEWS_NS, loads=LOADS_PF):
    return f"bitloom_{len(slews)}x{len(loads)}"
