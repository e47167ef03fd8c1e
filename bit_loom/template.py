import tomllib
from dataclasses import dataclass
from pathlib import Path

DEFAULT_TEMPLATE = Path("template/slice.toml")

REQUIRED = {
    "slice": ("site", "width", "height", "symmetry"),
    "grid": ("pin_pitch", "pin_offset", "track_pitch", "track_offset", "pin_tracks"),
    "rails": ("layer", "width"),
    "taps": ("contact_pitch", "guard_cells", "ptap_inset", "ntap_inset"),
    "nwell": ("bottom", "top_overhang"),
    "devices": ("nmos_max_width", "pmos_max_width", "first_x"),
    "stack": ("columns", "rows", "edge_clearance"),
    "crossings": ("keepout",),
    "rail_budget": ("peak_current_ma", "slices", "max_drop_mv",
                    "metal1_ohm_per_square", "via_ohm_per_cut"),
}

EPSILON = 1e-6


class TemplateError(Exception):
    pass


@dataclass(frozen=True)
class Strap:
    net: str
    layer: str
    width: float
    x: float


@dataclass(frozen=True)
class Crossing:
    net: str
    layer: str
    width: float
    x: float


class Template:
    """The slice template with its rule-derived values."""

    def __init__(self, data, rules, path):
        self.path = path
        self.rules = rules
        self.data = data
        for section, keys in REQUIRED.items():
            if section not in data:
                raise TemplateError(f"{path}: section [{section}] is missing")
            for key in keys:
                if key not in data[section]:
                    raise TemplateError(f"{path}: key {section}.{key} is missing")
        for array in ("strap", "crossing"):
            if not data.get(array):
                raise TemplateError(f"{path}: no [[{array}]] entries")

        self.site = data["slice"]["site"]
        self.width = float(data["slice"]["width"])
        self.height = float(data["slice"]["height"])
        self.symmetry = data["slice"]["symmetry"]
        self.grid = data["grid"]
        self.rail_width = float(data["rails"]["width"])
        self.tap_pitch = float(data["taps"]["contact_pitch"])
        self.guard_cells = list(data["taps"]["guard_cells"])
        self.ptap_inset = float(data["taps"]["ptap_inset"])
        self.ntap_inset = float(data["taps"]["ntap_inset"])
        self.nwell_bottom = float(data["nwell"]["bottom"])
        self.nwell_top_overhang = float(data["nwell"]["top_overhang"])
        self.devices = data["devices"]
        self.stack = data["stack"]
        self.budget = data["rail_budget"]
        self.keepout = float(data["crossings"]["keepout"])

        self.straps = []
        for entry in data["strap"]:
            for x in entry["x"]:
                self.straps.append(Strap(entry["net"], entry["layer"], float(entry["width"]), float(x)))
        self.crossings = [Crossing(e["net"], e["layer"], float(e["width"]), float(e["x"]))
                          for e in data["crossing"]]

        self._derive()
        self._check()

    # DERIVED VALUES

    def _derive(self):
        rules = self.rules
        self.tap_height = rules["Cnt_a"] + 2 * rules["Cnt_c"]
        self.nwell_top_overhang_min = self.tap_height / 2 + rules["NW_e"]
        self.ntap_inset_min = rules["NW_e"]
        self.ptap_inset_min = rules["Act_b"] / 2

        # NMOS gates keep pSD_j from the ptap's pSD, which Magic grows by pSD_c1
        self.nmos_bottom = self.tap_height / 2 + rules["pSD_c1"] + rules["pSD_j"]
        self.nmos_top_limit = self.nwell_bottom - rules["NW_d"]

        # PMOS top: pSD_i around the gate stops pSD_d1 short of the ntap, the poly endcap
        # keeps Gat_d from the ntap, and drain metal keeps M1_b from the rail
        implant_limit = self.height - self.tap_height / 2 - rules["pSD_d1"] - rules["pSD_i"]
        poly_limit = self.height - self.tap_height / 2 - rules["Gat_d"] - rules["Gat_c"]
        metal_limit = (self.height - self.rail_width / 2 - rules["M1_b"]
                       + rules["Cnt_c"] - rules["M1_c1"])
        self.pmos_top = min(implant_limit, poly_limit, metal_limit)
        self.pmos_bottom_limit = self.nwell_bottom + rules["NW_c"]

        # stack cut regions, sized so that Magic's cut array has exactly columns by rows
        # at every via level
        cut = max(rules["V1_a"], rules["Vn_a"])
        space = max(rules["V1_b"], rules["Vn_b"])
        border = rules["grid"]
        self.cut_pitch = cut + space
        self.stack_region_width = self.stack["columns"] * self.cut_pitch - space + 2 * border
        self.stack_region_height = self.stack["rows"] * self.cut_pitch - space + 2 * border
        self.stack_endcap = max(rules["V1_c1"], rules["M2_c1"], rules["Vn_c1"],
                                rules["M3_c1"], rules["M4_c1"])
        self.stack_height = (self.stack["edge_clearance"] + self.stack_region_height
                             + self.stack_endcap)

    # CHECKS

    def _check(self):
        rules = self.rules
        problems = []

        if self.nwell_top_overhang + EPSILON < self.nwell_top_overhang_min:
            problems.append(
                f"NWell top overhang {self.nwell_top_overhang:.3f} is under half the tap "
                f"plus NW_e ({self.nwell_top_overhang_min:.3f})")
        if self.ntap_inset + EPSILON < self.ntap_inset_min:
            problems.append(
                f"ntap inset {self.ntap_inset:.3f} leaves the NWell side under NW_e "
                f"(inset at least {self.ntap_inset_min:.3f})")
        if self.ptap_inset + EPSILON < self.ptap_inset_min:
            problems.append(
                f"ptap inset {self.ptap_inset:.3f} is under half of Act_b ({self.ptap_inset_min:.3f})")

        tracks = (self.width - 2 * self.grid["pin_offset"]) / self.grid["pin_pitch"] + 1
        if abs(tracks - round(tracks)) > EPSILON:
            problems.append(f"pin grid does not divide the slice width {self.width}")

        nmos_room = self.nmos_top_limit - self.nmos_bottom
        if nmos_room + EPSILON < self.devices["nmos_max_width"]:
            problems.append(f"NMOS row holds {nmos_room:.3f}, under nmos_max_width")
        pmos_room = self.pmos_top - self.pmos_bottom_limit
        if pmos_room + EPSILON < self.devices["pmos_max_width"]:
            problems.append(f"PMOS row holds {pmos_room:.3f}, under pmos_max_width")

        # straps
        for strap in self.straps:
            if strap.width + EPSILON < rules["Mn_a"]:
                problems.append(f"{strap.net} strap at {strap.x} is under Mn_a")
            if strap.width + EPSILON < self.stack_region_width + 2 * self.stack_endcap:
                problems.append(f"{strap.net} strap at {strap.x} is too narrow for its stack")
        problems += self._spacing(self.straps, rules["Mn_b"], "Mn_b", "strap")
        for net in sorted({s.net for s in self.straps}):
            xs = sorted(s.x for s in self.straps if s.net == net)
            if any(abs(a + b - self.width) > EPSILON for a, b in zip(xs, reversed(xs))):
                problems.append(f"{net} straps are not symmetric about the slice centre")

        # crossings
        for crossing in self.crossings:
            if crossing.width + EPSILON < rules["TM1_a"]:
                problems.append(f"{crossing.net} crossing is under TM1_a")
            if crossing.x - crossing.width / 2 < -EPSILON or crossing.x + crossing.width / 2 > self.width + EPSILON:
                problems.append(f"{crossing.net} crossing leaves the slice")
        problems += self._spacing(self.crossings, rules["TM1_b"], "TM1_b", "crossing")

        # stacks against the crossings' keep-out
        for strap in self.straps:
            for crossing in self.crossings:
                gap = abs(strap.x - crossing.x) - strap.width / 2 - crossing.width / 2
                if gap + EPSILON < self.keepout:
                    problems.append(f"{strap.net} stack at {strap.x} lies in the keep-out of {crossing.net}")

        drop = self.rail_drop_mv()
        if drop > self.budget["max_drop_mv"] + EPSILON:
            problems.append(f"worst rail drop {drop:.2f} mV is over {self.budget['max_drop_mv']} mV")

        if problems:
            raise TemplateError(f"{self.path}: " + "; ".join(problems))

    def _spacing(self, items, limit, rule, kind):
        problems = []
        ordered = sorted(items, key=lambda item: item.x)
        for left, right in zip(ordered, ordered[1:]):
            gap = right.x - left.x - left.width / 2 - right.width / 2
            if gap + EPSILON < limit:
                problems.append(
                    f"{kind} {left.net} at {left.x} and {right.net} at {right.x} are "
                    f"{gap:.3f} apart, under {rule} ({limit})")
        # across the abutment with the next slice
        first, last = ordered[0], ordered[-1]
        gap = first.x + self.width - last.x - first.width / 2 - last.width / 2
        if gap + EPSILON < limit:
            problems.append(f"{kind} {last.net} and the next slice's {first.net} are "
                            f"{gap:.3f} apart, under {rule} ({limit})")
        return problems

    # RAIL BUDGET

    def stack_ohm(self):
        """One slice's stack from the Metal1 rail to its strap."""
        cuts = self.stack["columns"] * self.stack["rows"]
        return 3 * self.budget["via_ohm_per_cut"] / cuts

    def rail_ohm(self):
        """Worst rail point to its straps, with every sharing slice drawing at once.

        The worst point lies midway between two straps of its net and is fed from both.
        Each strap is reached through one stack from each slice that shares the rail.
        """
        per_um = self.budget["metal1_ohm_per_square"] / self.rail_width
        worst = 0.0
        for net in sorted({s.net for s in self.straps}):
            xs = sorted(s.x for s in self.straps if s.net == net)
            gaps = [b - a for a, b in zip(xs, xs[1:])] + [xs[0] + self.width - xs[-1]]
            stacks = self.stack_ohm() / self.budget["slices"]
            path = max(gaps) / 2 * per_um + stacks
            worst = max(worst, path / 2)
        return worst

    def rail_drop_mv(self):
        current = self.budget["peak_current_ma"] * self.budget["slices"]
        return self.rail_ohm() * current

    def crossing_blockage(self):
        """The band kept free of Metal4 and Metal5 under and beside the crossings."""
        left = min(c.x - c.width / 2 for c in self.crossings) - self.keepout
        right = max(c.x + c.width / 2 for c in self.crossings) + self.keepout
        return max(left, 0.0), min(right, self.width)

    # GRID

    def pin_x(self, index):
        return self.grid["pin_offset"] + index * self.grid["pin_pitch"]

    def track_y(self, index):
        return self.grid["track_offset"] + index * self.grid["track_pitch"]

    def pin_columns(self):
        count = round((self.width - 2 * self.grid["pin_offset"]) / self.grid["pin_pitch"]) + 1
        return [self.pin_x(i) for i in range(count)]


def load_template(path=DEFAULT_TEMPLATE, rules=None):
    from .rules import DEFAULT_TABLE, RuleTable, RuleError

    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except OSError as error:
        raise TemplateError(f"{path}: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise TemplateError(f"{path}: {error}") from None
    if rules is None:
        rules = RuleTable.load(DEFAULT_TABLE)
    try:
        return Template(data, rules, path)
    except RuleError as error:
        raise TemplateError(f"{path}: {error}") from None
    except (KeyError, TypeError, ValueError) as error:
        raise TemplateError(f"{path}: bad entry {error}") from None
