import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

from .errors import BitLoomError
from .geometry import TOLERANCE, overlap, snap
from .layers import LayerError, lef_name, spacing_rule, stack_between, wide_rule
from .paths import RULE_TABLE, TEMPLATE, shown

REQUIRED = {
    "slice": ("site", "width", "height", "symmetry"),
    "supplies": (),
    "grid": ("pin_pitch", "pin_offset", "track_pitch", "track_offset", "pin_tracks"),
    "rails": ("layer", "width", "bottom", "top"),
    "taps": ("contact_pitch", "guard_cells", "ptap_inset", "ntap_inset"),
    "nwell": ("bottom", "top_overhang"),
    "devices": ("nmos_max_width", "pmos_max_width", "margin", "least_window"),
    "columns": ("gate_pitch", "route_margin"),
    "stack": ("columns", "rows", "edge_clearance"),
    "crossings": ("keepout", "layers", "blocked"),
    "rail_budget": ("peak_current_ma", "slices", "max_drop_mv",
                    "metal1_ohm_per_square", "via_ohm_per_cut"),
}

SUPPLY_USES = ("POWER", "GROUND", "ANALOG")

# Conductors on which the in-slice router draws, and so those the middle channel needs free
CHANNEL_LAYERS = ("metal1", "metal2")


class TemplateError(BitLoomError):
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


@dataclass(frozen=True)
class Stack:
    strap: Strap
    rail: str              # bottom or top
    cuts: tuple            # via region (x1, y1, x2, y2); Magic fills it with the counted cuts
    pad: tuple             # every metal from the rail up to the strap's layer
    levels: tuple          # (metal, cut) pairs from the rail up

    @property
    def name(self):
        return f"{self.strap.net} stack at {self.strap.x:.2f}"


@dataclass(frozen=True)
class KeepOut:
    name: str
    layer: str             # conductor: diffusion, poly, metal1 and up
    box: tuple
    net: str | None        # shapes of this net may enter; None lets none in
    shape: tuple = None    # the drawn frame shape
    wide: tuple = None     # the larger box that holds for a run beside wide metal longer than run
    run: float = 0.0

    def bars(self, net):
        return self.net is None or net != self.net

    def run_beside(self, box):
        """How far a shape runs beside the frame shape, along the frame shape's length."""
        x1, y1, x2, y2 = self.shape
        axis = 0 if x2 - x1 >= y2 - y1 else 1
        return min(box[axis + 2], self.shape[axis + 2]) - max(box[axis], self.shape[axis])

    def reach(self):
        return self.wide or self.box


class Template:
    """The slice template with its rule-derived values, keep-outs and device windows."""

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
        self.supplies = {str(net): str(use) for net, use in data["supplies"].items()}
        self.grid = data["grid"]
        self.rail_layer = data["rails"]["layer"]
        self.rail_width = float(data["rails"]["width"])
        self.rail_nets = {"bottom": data["rails"]["bottom"], "top": data["rails"]["top"]}
        self.row_rail = {"n": self.rail_nets["bottom"], "p": self.rail_nets["top"]}
        self.tap_pitch = float(data["taps"]["contact_pitch"])
        self.guard_cells = list(data["taps"]["guard_cells"])
        self.ptap_inset = float(data["taps"]["ptap_inset"])
        self.ntap_inset = float(data["taps"]["ntap_inset"])
        self.nwell_bottom = float(data["nwell"]["bottom"])
        self.nwell_top_overhang = float(data["nwell"]["top_overhang"])
        self.devices = data["devices"]
        self.margin = float(data["devices"]["margin"])
        self.least_window = float(data["devices"]["least_window"])
        self.columns = {key: data["columns"][key] for key in REQUIRED["columns"]}
        self.stack = data["stack"]
        self.budget = data["rail_budget"]
        self.keepout = float(data["crossings"]["keepout"])
        self.crossing_layers = list(data["crossings"]["layers"])
        self.blocked_layers = list(data["crossings"]["blocked"])

        self.straps = []
        for entry in data["strap"]:
            for x in entry["x"]:
                self.straps.append(Strap(entry["net"], entry["layer"], float(entry["width"]), float(x)))
        self.crossings = [Crossing(e["net"], e["layer"], float(e["width"]), float(e["x"]))
                          for e in data["crossing"]]

        self._check_names()
        self._derive()
        self._check()

    # NAMES

    def _check_names(self):
        problems = []
        for net, use in self.supplies.items():
            if use not in SUPPLY_USES:
                problems.append(f"supply {net} has use {use}, not one of {', '.join(SUPPLY_USES)}")
        named = [("rail", net) for net in self.rail_nets.values()]
        named += [("strap", strap.net) for strap in self.straps]
        named += [("crossing", crossing.net) for crossing in self.crossings]
        for kind, net in named:
            if net not in self.supplies:
                problems.append(f"{kind} net {net} is not in [supplies]")
        for key in REQUIRED["columns"]:
            value = self.columns[key]
            if isinstance(value, bool) or not isinstance(value, int) or value < 1:
                problems.append(f"columns.{key} = {value!r} is not a positive whole number")
        for key in ("columns", "rows"):
            value = self.stack[key]
            if isinstance(value, bool) or not isinstance(value, int) or value < 1:
                problems.append(f"stack.{key} = {value!r} is not a positive whole number")
        if not problems and self.columns["gate_pitch"] % 2:
            problems.append("columns.gate_pitch must be even, so that the contacts between gates "
                            "lie on the pin grid")
        for name in self.crossing_layers + self.blocked_layers:
            try:
                lef_name(name)
            except LayerError as error:
                problems.append(f"crossings: {error}")
        if problems:
            raise TemplateError(f"{self.path}: " + "; ".join(problems))

    # DERIVED VALUES

    def _derive(self):
        rules = self.rules
        self.tap_height = rules["Cnt_a"] + 2 * rules["Cnt_c"]
        self.nwell_top_overhang_min = self.tap_height / 2 + rules["NW_e"]
        self.ntap_inset_min = rules["NW_e"]
        self.ptap_inset_min = rules["Act_b"] / 2

        # contact landings
        self.landing_inset = rules["Cnt_c"] - rules["M1_c1"]      # contact metal inside its Activ

        # NMOS gates keep pSD_j from the ptap's pSD, which Magic grows by pSD_c1, and drain
        # metal keeps M1_b from the rail
        self.nmos_bottom = max(self.tap_height / 2 + rules["pSD_c1"] + rules["pSD_j"],
                               self.rail_width / 2 + rules["M1_b"] - self.landing_inset)
        self.nmos_top_limit = self.nwell_bottom - rules["NW_d"]

        # PMOS top: pSD_i around the gate stops pSD_d1 short of the ntap, the poly endcap
        # keeps Gat_d from the ntap, and drain metal keeps M1_b from the rail
        implant_limit = self.height - self.tap_height / 2 - rules["pSD_d1"] - rules["pSD_i"]
        poly_limit = self.height - self.tap_height / 2 - rules["Gat_d"] - rules["Gat_c"]
        metal_limit = (self.height - self.rail_width / 2 - rules["M1_b"]
                       + rules["Cnt_c"] - rules["M1_c1"])
        self.pmos_top = min(implant_limit, poly_limit, metal_limit)
        self.pmos_bottom_limit = self.nwell_bottom + rules["NW_c"]

        # pins
        self.least_device = 2 * (rules["Cnt_c"] + rules["Cnt_a"] + rules["Cnt_f"]) + rules["Gat_a"]
        # gate columns, and the pads the router draws, as half sizes (x, y). Metal1 pads take
        # their endcap along x and Metal2 pads along y, so that pads on neighbouring tracks
        # and columns keep M1_b and Mn_b.
        self.gate_pitch = self.columns["gate_pitch"] * self.grid["pin_pitch"]
        self.contacted_pitch = rules["Gat_a"] + 2 * rules["Cnt_f"] + rules["Cnt_a"]
        self.diffusion_end = rules["Cnt_a"] / 2 + rules["Cnt_c"]
        self.via_half = rules["V1_a"] / 2 + rules["grid"]
        self.via_metal1 = (self.via_half + rules["V1_c1"], self.via_half + rules["V1_c"])
        self.via_metal2 = (self.via_half + rules["Mn_c"], self.via_half + rules["M2_c1"])
        self.pc_metal1 = (rules["Cnt_a"] / 2 + rules["M1_c1"], rules["Cnt_a"] / 2 + rules["M1_c"])
        self.pc_poly = rules["Cnt_a"] / 2 + rules["Cnt_d"]
        self.wire_width = {"metal1": rules["M1_a"], "metal2": rules["Mn_a"]}

        # where a gate column draws on each conductor, bottom to top; on the rail's layer the
        # rail-side contacts of either row run on to their rail
        self.device_bands = {
            "diffusion": (self.nmos_bottom, self.pmos_top),
            "poly": (self.nmos_bottom - rules["Gat_c"], self.pmos_top + rules["Gat_c"]),
            "metal1": (self.nmos_bottom + self.landing_inset, self.pmos_top - self.landing_inset),
        }
        self.rail_net_band = (0.0, self.height)

        # middle channel: the Metal1 tracks between the rows
        rows = round(self.height / self.grid["track_pitch"])
        self.channel_tracks = [self.track_y(k) for k in range(rows)
                               if self.nmos_top_limit - TOLERANCE <= self.track_y(k)
                               <= self.pmos_bottom_limit + TOLERANCE]
        if self.channel_tracks:
            half = rules["M1_a"] / 2
            self.channel = (self.channel_tracks[0] - half, self.channel_tracks[-1] + half)
        else:
            self.channel = None

        # stacks: one region per via level, sized so that Magic's cut array has exactly
        # columns by rows cuts at every level
        cut = max(rules["V1_a"], rules["Vn_a"])
        space = max(rules["V1_b"], rules["Vn_b"])
        self.cut_border = rules["grid"]
        self.cut_pitch = cut + space
        self.stack_edge_clearance_min = space / 2 - self.cut_border
        self.stack_region_width = self.stack["columns"] * self.cut_pitch - space + 2 * self.cut_border
        self.stack_region_height = self.stack["rows"] * self.cut_pitch - space + 2 * self.cut_border
        self.stack_endcap = max(rules["V1_c1"], rules["M2_c1"], rules["Vn_c1"],
                                rules["M3_c1"], rules["M4_c1"])
        self.stack_side = max(rules["V1_c"], rules["Vn_c"])
        self.stack_depth = (float(self.stack["edge_clearance"]) + self.stack_region_height
                            - self.cut_border + self.stack_side)
        self.array_rows_limit = min(rules["V1_b1_nr"], rules["Vn_b1_nr"])
        self.stacks = [self._stack(strap) for strap in self.straps]

        left = min(c.x - c.width / 2 for c in self.crossings) - self.keepout
        right = max(c.x + c.width / 2 for c in self.crossings) + self.keepout
        self.crossing_band = (max(left, 0.0), min(right, self.width))

        self.keepouts = self._keepouts()
        self.windows = self._windows()

        # routing channel: the nets that can run along the slice past a contacted column. There the
        # contact strips take the device rows' Metal1, which leaves the middle channel, and Metal2
        # runs along every other track between the rails at most, since a Metal2 node bars its
        # neighbours along the column to other nets.
        half = rules["M1_a"] / 2
        rails = [keepout.wide or keepout.box for keepout in self.keepouts_on(self.rail_layer)
                 if keepout.net in self.rail_nets.values()]
        self.routing_tracks = [self.track_y(k) for k in range(rows)
                               if not any(overlap((0.0, self.track_y(k) - half, self.width,
                                                   self.track_y(k) + half), box) for box in rails)]
        self.channel_capacity = len(self.channel_tracks) + math.ceil(len(self.routing_tracks) / 2)

    def _stack(self, strap):
        rail = next((side for side, net in self.rail_nets.items() if net == strap.net), None)
        if rail is None:
            raise TemplateError(f"{self.path}: {strap.net} strap at {strap.x} has no rail of its net")
        try:
            levels = stack_between(self.rail_layer, strap.layer)
        except LayerError as error:
            raise TemplateError(f"{self.path}: {strap.net} strap: {error}") from None

        clearance = float(self.stack["edge_clearance"])
        half = self.stack_region_width / 2
        pad_half = half - self.cut_border + self.stack_endcap
        cuts = (strap.x - half, clearance, strap.x + half, clearance + self.stack_region_height)
        pad = (strap.x - pad_half, 0.0, strap.x + pad_half, self.stack_depth)
        if rail == "top":
            cuts = self._flip(cuts)
            pad = self._flip(pad)
        return Stack(strap, rail, cuts, pad, levels)

    def _flip(self, box):
        return (box[0], self.height - box[3], box[2], self.height - box[1])

    def _outside_rail(self, stack):
        x1, y1, x2, y2 = stack.pad
        half = self.rail_width / 2
        if stack.rail == "bottom":
            y1 = max(y1, half)
        else:
            y2 = min(y2, self.height - half)
        return (x1, y1, x2, y2) if y2 > y1 + TOLERANCE else None

    def _grown(self, box, by):
        x1, y1, x2, y2 = box
        return (max(x1 - by, 0.0), max(y1 - by, 0.0),
                min(x2 + by, self.width), min(y2 + by, self.height))

    def _keepout(self, name, layer, shape, net):
        """A frame shape grown by its layer's spacing, and by the wide-metal spacing where the
        shape, with the flipped neighbour's copy across the slice edge, is wide metal."""
        rules = self.rules
        box = self._grown(shape, rules[spacing_rule(layer)])
        wide, run = None, 0.0
        rule = wide_rule(layer)
        if rule:
            x1, y1, x2, y2 = shape
            across = y2 - y1
            if y1 <= TOLERANCE or y2 >= self.height - TOLERANCE:
                across = 2 * across
            if min(x2 - x1, across) + TOLERANCE >= rules[f"{rule}_w"]:
                wide, run = self._grown(shape, rules[rule]), rules[f"{rule}_cr"]
        return KeepOut(name, layer, box, net, shape, wide, run)

    def _keepouts(self):
        keepouts = []

        # rails
        half = self.rail_width / 2
        keepouts.append(self._keepout(f"{self.rail_nets['bottom']} rail", self.rail_layer,
                                      (0.0, 0.0, self.width, half), self.rail_nets["bottom"]))
        keepouts.append(self._keepout(f"{self.rail_nets['top']} rail", self.rail_layer,
                                      (0.0, self.height - half, self.width, self.height),
                                      self.rail_nets["top"]))

        # stacks, on every metal up to the landing on the strap's layer. They bar their own net
        # too, because a shape of that net beside a pad would leave a notch under the spacing.
        # On the rail's layer only the part of the pad outside the rail counts.
        for stack in self.stacks:
            metals = [metal for metal, _ in stack.levels] + [stack.strap.layer]
            for metal in metals:
                pad = stack.pad
                if metal == self.rail_layer:
                    pad = self._outside_rail(stack)
                    if pad is None:
                        continue
                keepouts.append(self._keepout(stack.name, metal, pad, None))

        # straps
        for strap in self.straps:
            box = (strap.x - strap.width / 2, 0.0, strap.x + strap.width / 2, self.height)
            keepouts.append(self._keepout(f"{strap.net} strap at {strap.x:.2f}", strap.layer,
                                          box, strap.net))

        # crossing band, where no net may go on the named layers and no device may stand
        band = (self.crossing_band[0], 0.0, self.crossing_band[1], self.height)
        for name in self.crossing_layers + ["diffusion", "poly"]:
            keepouts.append(KeepOut("crossing band", name, band, None, band))
        return keepouts

    def _windows(self):
        low, high = self.margin, self.width - self.margin
        spans = []
        for keepout in self.keepouts:
            band = self.device_bands.get(keepout.layer)
            if band is None:
                continue
            if keepout.net is None and keepout.layer == self.rail_layer:
                band = self.rail_net_band
            if keepout.box[1] < band[1] - TOLERANCE and band[0] < keepout.box[3] - TOLERANCE:
                spans.append((keepout.box[0], keepout.box[2]))

        windows = []
        cursor = low
        for start, end in sorted(spans):
            if start > cursor + TOLERANCE:
                windows.append((cursor, min(start, high)))
            cursor = max(cursor, end)
        if high > cursor + TOLERANCE:
            windows.append((cursor, high))
        return [(left, right) for left, right in windows
                if right - left + TOLERANCE >= self.least_device]

    # CHECKS

    def _check(self):
        rules = self.rules
        problems = []

        if self.nwell_top_overhang + TOLERANCE < self.nwell_top_overhang_min:
            problems.append(
                f"NWell top overhang {self.nwell_top_overhang:.3f} is under half the tap "
                f"plus NW_e ({self.nwell_top_overhang_min:.3f})")
        if self.ntap_inset + TOLERANCE < self.ntap_inset_min:
            problems.append(
                f"ntap inset {self.ntap_inset:.3f} leaves the NWell side under NW_e "
                f"(inset at least {self.ntap_inset_min:.3f})")
        if self.ptap_inset + TOLERANCE < self.ptap_inset_min:
            problems.append(
                f"ptap inset {self.ptap_inset:.3f} is under half of Act_b ({self.ptap_inset_min:.3f})")

        tracks = (self.width - 2 * self.grid["pin_offset"]) / self.grid["pin_pitch"] + 1
        if abs(tracks - round(tracks)) > TOLERANCE:
            problems.append(f"pin grid does not divide the slice width {self.width}")

        if self.gate_pitch + TOLERANCE < self.contacted_pitch:
            problems.append(f"gate pitch {self.gate_pitch:.3f} is under a contacted gate "
                            f"(Gat_a + 2 Cnt_f + Cnt_a = {self.contacted_pitch:.3f})")
        half = self.grid["pin_pitch"]
        for conductor, (pad_x, pad_y) in (("metal1", self.via_metal1), ("metal2", self.via_metal2)):
            rule = spacing_rule(conductor)
            if half - 2 * pad_x + TOLERANCE < rules[rule]:
                problems.append(f"{conductor} pads on neighbouring pin columns are under {rule}")
        if self.grid["track_pitch"] - 2 * self.via_metal1[1] + TOLERANCE < rules["M1_b"]:
            problems.append("metal1 pads on neighbouring tracks are under M1_b")

        nmos_room = self.nmos_top_limit - self.nmos_bottom
        if nmos_room + TOLERANCE < self.devices["nmos_max_width"]:
            problems.append(f"NMOS row holds {nmos_room:.3f}, under nmos_max_width")
        pmos_room = self.pmos_top - self.pmos_bottom_limit
        if pmos_room + TOLERANCE < self.devices["pmos_max_width"]:
            problems.append(f"PMOS row holds {pmos_room:.3f}, under pmos_max_width")

        # straps
        for strap in self.straps:
            if strap.width + TOLERANCE < rules["Mn_a"]:
                problems.append(f"{strap.net} strap at {strap.x} is under Mn_a")
        problems += self._spacing(self.straps, rules["Mn_b"], "Mn_b", "strap")
        for net in sorted({s.net for s in self.straps}):
            xs = sorted(s.x for s in self.straps if s.net == net)
            if any(abs(a + b - self.width) > TOLERANCE for a, b in zip(xs, reversed(xs))):
                problems.append(f"{net} straps are not symmetric about the slice centre")

        # crossings
        for crossing in self.crossings:
            if crossing.width + TOLERANCE < rules["TM1_a"]:
                problems.append(f"{crossing.net} crossing is under TM1_a")
            if (crossing.x - crossing.width / 2 < -TOLERANCE
                    or crossing.x + crossing.width / 2 > self.width + TOLERANCE):
                problems.append(f"{crossing.net} crossing leaves the slice")
        problems += self._spacing(self.crossings, rules["TM1_b"], "TM1_b", "crossing")
        for strap in self.straps:
            for crossing in self.crossings:
                gap = abs(strap.x - crossing.x) - strap.width / 2 - crossing.width / 2
                if gap + TOLERANCE < self.keepout:
                    problems.append(f"{strap.net} strap at {strap.x} lies in the keep-out of {crossing.net}")

        problems += self._check_stacks()

        # middle channel and device windows
        if self.channel is None:
            problems.append("no Metal1 track lies between the device rows")
        else:
            for keepout in self.keepouts:
                if keepout.layer not in CHANNEL_LAYERS:
                    continue
                reach = keepout.reach()
                if reach[1] < self.channel[1] - TOLERANCE and self.channel[0] < reach[3] - TOLERANCE:
                    problems.append(
                        f"{keepout.name} keep-out on {keepout.layer} (y {reach[1]:.3f} to "
                        f"{reach[3]:.3f}) reaches into the middle channel "
                        f"(y {self.channel[0]:.3f} to {self.channel[1]:.3f})")
        widest = self.widest_window()
        if widest + TOLERANCE < self.least_window:
            problems.append(f"widest device window is {widest:.3f}, under least_window {self.least_window}")

        drop = self.rail_drop_mv()
        if drop > self.budget["max_drop_mv"] + TOLERANCE:
            problems.append(f"worst rail drop {drop:.2f} mV is over {self.budget['max_drop_mv']} mV")

        if problems:
            raise TemplateError(f"{self.path}: " + "; ".join(problems))

    def _check_stacks(self):
        rules = self.rules
        problems = []
        clearance = float(self.stack["edge_clearance"])
        if clearance + TOLERANCE < self.stack_edge_clearance_min:
            problems.append(
                f"stack edge clearance {clearance:.3f} leaves the neighbour's cuts under V1_b and Vn_b "
                f"(clearance at least {self.stack_edge_clearance_min:.3f})")

        # a flipped neighbour's row joins ours into one array across the shared rail
        rows = 2 * self.stack["rows"]
        if rows > self.array_rows_limit and self.stack["columns"] > self.array_rows_limit:
            problems.append(
                f"stacks of {self.stack['rows']} by {self.stack['columns']} cuts form arrays of {rows} rows "
                f"across the shared rail, which fall under the array spacing of V1_b1 and Vn_b1")

        for stack in self.stacks:
            if stack.pad[0] < -TOLERANCE or stack.pad[2] > self.width + TOLERANCE:
                problems.append(f"{stack.name} leaves the slice")
            landing = stack.strap.layer
            space = rules[spacing_rule(landing)]
            for strap in self.straps:
                if strap.net == stack.strap.net:
                    continue
                box = (strap.x - strap.width / 2, 0.0, strap.x + strap.width / 2, self.height)
                if overlap(self._grown(stack.pad, space), box):
                    problems.append(
                        f"{stack.name}: its {landing} landing comes within {spacing_rule(landing)} "
                        f"of the {strap.net} strap at {strap.x:.2f}")
            layers = {metal for metal, _ in stack.levels} | {landing}
            if layers & set(self.crossing_layers) and overlap(
                    stack.pad, (self.crossing_band[0], 0.0, self.crossing_band[1], self.height)):
                problems.append(f"{stack.name} reaches into the crossing band")
        return problems

    def _spacing(self, items, limit, rule, kind):
        problems = []
        ordered = sorted(items, key=lambda item: item.x)
        for left, right in zip(ordered, ordered[1:]):
            gap = right.x - left.x - left.width / 2 - right.width / 2
            if gap + TOLERANCE < limit:
                problems.append(
                    f"{kind} {left.net} at {left.x} and {right.net} at {right.x} are "
                    f"{gap:.3f} apart, under {rule} ({limit})")
        # across the abutment with the next slice
        first, last = ordered[0], ordered[-1]
        gap = first.x + self.width - last.x - first.width / 2 - last.width / 2
        if gap + TOLERANCE < limit:
            problems.append(f"{kind} {last.net} and the next slice's {first.net} are "
                            f"{gap:.3f} apart, under {rule} ({limit})")
        return problems

    # RAIL BUDGET

    def stack_ohm(self):
        """One slice's stack from its rail to its strap, every cut of a level in parallel."""
        cuts = self.stack["columns"] * self.stack["rows"]
        levels = len(self.stacks[0].levels)
        return levels * self.budget["via_ohm_per_cut"] / cuts

    def rail_cases(self):
        """Resistance from each net's worst rail points to its straps, with every sharing slice
        drawing at once there.

        Between straps, in a row of slices, the worst point lies midway in the widest gap and is
        fed from both sides. Where the row ends, the outer edge of the device area is fed through
        the nearest strap, with the next strap of the net beyond it in parallel. Each strap is
        reached through one stack from each slice that shares the rail.
        """
        per_um = self.budget["metal1_ohm_per_square"] / self.rail_width
        stacks = self.stack_ohm() / self.budget["slices"]
        cases = []
        for net in sorted({s.net for s in self.straps}):
            xs = sorted(s.x for s in self.straps if s.net == net)
            gaps = [b - a for a, b in zip(xs, xs[1:])] + [xs[0] + self.width - xs[-1]]
            cases.append((f"{net} midway between straps, {max(gaps) / 2:.2f} um from each",
                          (max(gaps) / 2 * per_um + stacks) / 2))

            ends = []
            if self.windows:
                ends = [(self.windows[0][0], xs[0], xs[1] if len(xs) > 1 else None, "left"),
                        (self.windows[-1][1], xs[-1], xs[-2] if len(xs) > 1 else None, "right")]
            for point, near, far, side in ends:
                distance = abs(near - point)
                if (side == "left" and point > near) or (side == "right" and point < near):
                    continue
                path = stacks
                if far is not None:
                    beyond = abs(near - far) * per_um + stacks
                    path = stacks * beyond / (stacks + beyond)
                cases.append((f"{net} at the {side} row end, {distance:.2f} um from a strap",
                              distance * per_um + path))
        return cases

    def rail_ohm(self):
        return max(ohm for _, ohm in self.rail_cases())

    def rail_drop_mv(self):
        current = self.budget["peak_current_ma"] * self.budget["slices"]
        return self.rail_ohm() * current

    # KEEP-OUTS AND WINDOWS

    def keepouts_on(self, conductor):
        return [keepout for keepout in self.keepouts if keepout.layer == conductor]

    def widest_window(self):
        return max((right - left for left, right in self.windows), default=0.0)

    def route_pad(self):
        """How far devices and routing reach beyond the outermost routing column."""
        return max(self.via_metal1[0], self.via_metal2[0], self.pc_poly)

    def slot_columns(self, count):
        """First and last routing column of count slots placed from pin column 0."""
        half = self.gate_pitch / 2
        margin = self.columns["route_margin"] * self.grid["pin_pitch"]
        first_gate = self.pin_x(0) + half
        return snap(first_gate - half - margin), snap(first_gate + (count - 1) * self.gate_pitch + half + margin)

    def window_shift(self, left, right):
        """The shift along the pin grid that moves the reach left..right into the first device window
        that holds it, or None."""
        pitch = self.grid["pin_pitch"]
        for window_left, window_right in self.windows:
            shift = max(0, math.ceil((window_left - left) / pitch - TOLERANCE)) * pitch
            if right + shift <= window_right + TOLERANCE:
                return shift
        return None

    def most_slots(self):
        """The most slots that a device window holds with their routing columns."""
        count = 0
        while True:
            first, last = self.slot_columns(count + 1)
            if self.window_shift(first - self.route_pad(), last + self.route_pad()) is None:
                return count
            count += 1

    def lef_blockages(self):
        band = [(self.crossing_band[0], 0.0, self.crossing_band[1], self.height)]
        return {lef_name(name): band for name in self.blocked_layers}

    # GRID

    def pin_x(self, index):
        return self.grid["pin_offset"] + index * self.grid["pin_pitch"]

    def track_y(self, index):
        return self.grid["track_offset"] + index * self.grid["track_pitch"]

    def pin_columns(self):
        count = round((self.width - 2 * self.grid["pin_offset"]) / self.grid["pin_pitch"]) + 1
        return [self.pin_x(i) for i in range(count)]


def load_template(path=TEMPLATE, rules=None):
    from .rules import RuleError, RuleTable

    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except OSError as error:
        raise TemplateError(f"{path}: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise TemplateError(f"{path}: {error}") from None
    try:
        if rules is None:
            rules = RuleTable.load(RULE_TABLE)
        return Template(data, rules, path)
    except RuleError as error:
        raise TemplateError(f"{path}: {error}") from None
    except (KeyError, TypeError, ValueError, AttributeError) as error:
        raise TemplateError(f"{path}: bad entry {error}") from None


# REPORT

def _box(box):
    return f"x {box[0]:6.3f} to {box[2]:6.3f}   y {box[1]:5.3f} to {box[3]:5.3f}"


def report(template):
    """The template's values in force, what follows from them, keep-outs and windows."""
    t = template
    rules = t.rules
    lines = [f"template {shown(t.path)} with rules {shown(rules.path)}", ""]

    lines += ["SLICE",
              f"  site {t.site}, {t.width:.2f} by {t.height:.2f}, symmetry {t.symmetry}",
              f"  vertical pin tracks {len(t.pin_columns())} at {t.grid['pin_pitch']:.2f} "
              f"from {t.grid['pin_offset']:.2f}", ""]

    lines += ["SUPPLIES"]
    for net, use in t.supplies.items():
        where = [side for side, name in t.rail_nets.items() if name == net]
        lines.append(f"  {net:<6} {use:<7} {'rail ' + where[0] if where else ''}".rstrip())
    lines.append("")

    lines += ["DEVICE ROWS",
              f"  tap height                 {t.tap_height:.3f}",
              f"  NMOS row                   {t.nmos_bottom:.3f} to {t.nmos_top_limit:.3f}",
              f"  PMOS row                   {t.pmos_bottom_limit:.3f} to {t.pmos_top:.3f}",
              f"  NWell top overhang, least  {t.nwell_top_overhang_min:.3f}",
              f"  least device width         {t.least_device:.3f}"]
    for conductor, (low, high) in t.device_bands.items():
        lines.append(f"  devices on {conductor:<15} y {low:.3f} to {high:.3f}")
    lines.append(f"  routing channel            {t.channel_capacity} nets: {len(t.channel_tracks)} on Metal1 "
                 f"between the rows, {math.ceil(len(t.routing_tracks) / 2)} on Metal2 along every other of "
                 f"the {len(t.routing_tracks)} tracks between the rails")
    lines.append(f"  slots in the widest window {t.most_slots()}")
    tracks = ", ".join(f"{y:.2f}" for y in t.channel_tracks)
    if t.channel:
        lines.append(f"  middle channel             tracks {tracks}, y {t.channel[0]:.3f} to {t.channel[1]:.3f}")
    lines.append("")

    lines += ["STACKS",
              f"  {t.stack['rows']} by {t.stack['columns']} cuts per level at pitch {t.cut_pitch:.3f}, "
              f"region {t.stack_region_width:.3f} by {t.stack_region_height:.3f}",
              f"  edge clearance {float(t.stack['edge_clearance']):.3f} (least {t.stack_edge_clearance_min:.3f}), "
              f"endcap {t.stack_endcap:.3f}, side enclosure {t.stack_side:.3f}, depth {t.stack_depth:.3f}"]
    for stack in t.stacks:
        levels = " ".join(cut for _, cut in stack.levels)
        lines.append(f"  {stack.name:<20} {stack.rail:<6} pads {_box(stack.pad)}   cuts {levels}")
    lines.append("")

    lines += ["KEEP-OUTS (a wide one holds for runs over its run length beside the shape)"]
    for keepout in t.keepouts:
        net = keepout.net or "every net"
        lines.append(f"  {keepout.layer:<9} {keepout.name:<20} {_box(keepout.box)}   {net}")
        if keepout.wide:
            lines.append(f"  {'':<9} {'  wide':<20} {_box(keepout.wide)}   runs over {keepout.run:.2f}")
    lines.append("")

    lines += ["DEVICE WINDOWS"]
    for index, (left, right) in enumerate(t.windows, 1):
        lines.append(f"  {index}  x {left:6.3f} to {right:6.3f}   width {right - left:6.3f}")
    lines.append(f"  widest {t.widest_window():.3f} against least {t.least_window:.2f}")
    lines.append("")

    current = t.budget["peak_current_ma"] * t.budget["slices"]
    lines += ["RAIL BUDGET",
              f"  one stack {t.stack_ohm():.3f} ohm, {t.budget['slices']} slices at "
              f"{t.budget['peak_current_ma']} mA on a shared rail"]
    for what, ohm in t.rail_cases():
        lines.append(f"  {what:<46} {ohm:.3f} ohm  {ohm * current:.3f} mV")
    lines += [f"  worst drop {t.rail_drop_mv():.3f} mV against {t.budget['max_drop_mv']} mV",
              "",
              "LEF BLOCKAGES"]
    for name, boxes in t.lef_blockages().items():
        for box in boxes:
            lines.append(f"  {name:<9} {_box(box)}")
    return "\n".join(lines) + "\n"
