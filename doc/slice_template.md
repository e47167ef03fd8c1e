# Slice template

A bit-loom cell is a slice, a row cell one pixel column wide with its VSS rail on the lower edge and its VDD rail on the upper edge. Slices stack up the column in alternate N and FS orientation and share each rail with the flipped slice beyond it. The template file `template/slice.toml` holds the values in force. The loader in `bit_loom/template.py` reads them together with the rule table `rules/sg13g2.toml`, derives the values that follow from the design rules, and refuses a template that breaks a rule, leaves a device row too small or exceeds the rail budget. The frame of rails, taps, well, straps and crossings is drawn from these values by `bit_loom/frame.py`.

Rule names below are those of the rule table, which are the deck's names with an underscore (NW_e for NW.e). The derived values were printed from the repository root by these commands:

```
python3 -c "from bit_loom.template import load_template; t=load_template(); print(vars(t))"
python3 -c "from bit_loom.template import load_template; t=load_template(); print(t.stack_ohm(), t.rail_ohm(), t.rail_drop_mv(), len(t.pin_columns()), t.crossing_blockage())"
python3 -c "from bit_loom.template import load_template; from bit_loom.frame import tap_contacts; t=load_template(); c=tap_contacts(t, t.ntap_inset); print(len(c), c[0], c[-1])"
```

All lengths are in um.

## Slice size and SITE

| item | value | source | reason |
|---|---|---|---|
| width | 55.00 | `[slice] width` | pixel pitch of the Medipix and Timepix photon-counting family |
| height | 5.04 | `[slice] height` | 12 horizontal tracks at the 0.42 um Metal1, Metal3 and Metal5 pitch of the kit tech LEF |
| SITE | `bl_slice`, CLASS CORE, SYMMETRY X, 55.000 by 5.040 | `[slice] site`, `symmetry`, and `lef/bl_slice.lef` | rows alternate N and FS |

We chose 55.00 um because it is the pixel pitch of the Medipix and Timepix chips, whose 130 nm generations hold a counter beside a charge amplifier in every pixel. Sensors, bump patterns and test boards at this pitch are readily available. The first release needs one row of devices, and its largest cell (`bl_cla4_1`) is estimated at 20 to 30 um of that width.

The SITE allows mirroring about x only, because the analog crossings are not symmetric about the slice centre. A slice is placed N or FS and never flipped left to right.

## Pin and track grid

| item | value | source | reason |
|---|---|---|---|
| vertical pin pitch | 0.50 | `[grid] pin_pitch` | divides the slice width, above the 0.41 minimum pitch |
| vertical pin offset | 0.25 | `[grid] pin_offset` | half a pitch, which places the tracks symmetrically in the slice |
| vertical tracks per slice | 110 | loader, `(55.00 - 2 x 0.25) / 0.50 + 1` | every column of a matrix sees the same track positions |
| horizontal track pitch | 0.42 | `[grid] track_pitch` | the kit's Metal1 and Metal3 pitch |
| horizontal track offset | 0.21 | `[grid] track_offset` | half a pitch, 12 tracks in 5.04 |
| pin length | 2 Metal3 tracks | `[grid] pin_tracks` | the router can reach a pin along Metal2 or drop a Via2 from Metal3 |

The Metal2 and Metal4 pitch of the kit tech LEF is 0.48 um, which does not divide 55 um (55 / 0.48 = 114.58). On that grid the track positions would shift from one column to the next, and a pin that lies on a track in one column would miss it in the next. We therefore use a 0.50 um grid offset by 0.25 um, which gives 110 tracks in each column. The 0.50 um grid is legal because the minimum Metal2 and Metal4 pitch is Mn_a + Mn_b = 0.20 + 0.21 = 0.41 um. The block flow sets its Metal2 and Metal4 tracks to this grid with `make_tracks`.

## Rails

| item | value | source | reason |
|---|---|---|---|
| layer | Metal1 | `[rails] layer` | the contact layer of the devices, no via needed |
| width | 0.44 | `[rails] width` | drawn whole by each slice and centred on its edge, where it coincides with the flipped neighbour's rail |
| VSS | centred on y = 0, x = 0 to 55.00 | `bit_loom/frame.py` | shared with the flipped slice below |
| VDD | centred on y = 5.04, x = 0 to 55.00 | `bit_loom/frame.py` | shared with the flipped slice above |

## Taps and wells

Each slice has a continuous ptap (Activ with pSD) under the VSS rail and a continuous ntap under the VDD rail, both centred on the slice edge. A device then lies within about 3 um of a tie, far inside the 20 um of LU_a and LU_b, and latch-up does not depend on where the block puts its slices.

| item | value | source | reason |
|---|---|---|---|
| tap contact pitch | 0.48 | `[taps] contact_pitch` | contacts along both strips, centred on the slice centre |
| ptap inset from each side | 0.105 | `[taps] ptap_inset` | at least Act_b / 2, so abutted ptaps keep Act_b |
| ntap inset from each side | 0.24 | `[taps] ntap_inset` | at least NW_e, because the NWell ends on the slice side |
| NWell bottom | 2.60 | `[nwell] bottom` | between the device rows, see below |
| NWell top overhang past the VDD edge | 0.39 | `[nwell] top_overhang` | at least half the tap plus NW_e |
| guard slices | `bl_tap` | `[taps] guard_cells` | fill the space between the rails with ties |

The loader derives the limits that the values above must meet:

| derived value | computation | result |
|---|---|---|
| tap height | Cnt_a + 2 Cnt_c = 0.16 + 2 x 0.07 | 0.30 |
| least NWell top overhang | tap height / 2 + NW_e = 0.15 + 0.24 | 0.39 |
| least ntap inset | NW_e | 0.24 |
| least ptap inset | Act_b / 2 = 0.21 / 2 | 0.105 |
| NWell top | 5.04 + 0.39 | 5.43 |
| contacts per tap strip | 113 at 0.48 pitch, kept Cnt_c inside the strip | centres from 0.62 to 54.38 |

The NWell overhang is computed from the rules because a slice checked alone has no flipped neighbour to cover its ntap, and must enclose it by NW_e at the VDD edge by itself. Magic grows the pSD over the ptap by pSD_c1 (0.03 um). Over the ptap strips the generator adds Magic's PSD mask hints, so the pSD runs from side to side. The pSD of the PMOS row is left to Magic.

### Guard slice

The guard slice `bl_tap` holds no devices. Between the two edge strips it fills the slice with ptap below the NWell and ntap inside it:

| item | computation | result |
|---|---|---|
| ptap top | NWell bottom - NW_f = 2.60 - 0.24 | 2.36 |
| ntap bottom | NWell bottom + NW_e = 2.60 + 0.24 | 2.84 |
| first contact row from a rail | rail width / 2 + Cnt_b = 0.22 + 0.18 | 0.40 from the edge |
| ptap contact rows (bottom edges) | 0.40, in steps of 0.48 up while Cnt_c inside the ptap | 0.40, 0.88, 1.36, 1.84 |
| ntap contact rows (bottom edges) | 5.04 - 0.40 - Cnt_a = 4.48, in steps of 0.48 down while Cnt_c inside the ntap | 4.48, 4.00, 3.52, 3.04 |
| contact columns | 0.48 pitch, inset by the larger of the two tap insets | 113 |

Each column of contacts is joined to its rail by a Metal1 strip. The pSD over the fill ptap is also drawn to the side edges through the PSD mask hint, up to the ptap top plus pSD_c1 (2.39).

## Device rows

NMOS devices sit in one row above the ptap and PMOS devices in one row inside the NWell. A device wider than its row is to be folded into fingers along x, which the placer does not do yet. It refuses such a device, and fingers and multipliers in the netlist, with an error.

| item | value | source | reason |
|---|---|---|---|
| widest single-finger NMOS | 1.30 | `[devices] nmos_max_width` | fits the NMOS row |
| widest single-finger PMOS | 1.50 | `[devices] pmos_max_width` | fits the PMOS row |
| left edge of the device area | 1.00 | `[devices] first_x` | the placer's first input pin is the first vertical track at or right of it (1.25) |

| derived value | computation | result |
|---|---|---|
| NMOS row bottom | tap height / 2 + pSD_c1 + pSD_j = 0.15 + 0.03 + 0.30 | 0.48 |
| NMOS row top limit | NWell bottom - NW_d = 2.60 - 0.31 | 2.29 |
| NMOS row height | 2.29 - 0.48 | 1.81, against 1.30 |
| PMOS row bottom limit | NWell bottom + NW_c = 2.60 + 0.31 | 2.91 |
| PMOS top, implant limit | 5.04 - tap height / 2 - pSD_d1 - pSD_i = 5.04 - 0.15 - 0.03 - 0.30 | 4.56 |
| PMOS top, poly limit | 5.04 - tap height / 2 - Gat_d - Gat_c = 5.04 - 0.15 - 0.07 - 0.18 | 4.64 |
| PMOS top, drain metal limit | 5.04 - rail width / 2 - M1_b + Cnt_c - M1_c1 = 5.04 - 0.22 - 0.18 + 0.07 - 0.05 | 4.66 |
| PMOS row top | least of the three limits | 4.56 |
| PMOS row height | 4.56 - 2.91 | 1.65, against 1.50 |

The NMOS gate must keep pSD_j from the ptap's pSD, which reaches pSD_c1 beyond the ptap. At the PMOS top the pSD that encloses the gate by pSD_i must stay pSD_d1 from the ntap, the poly endcap Gat_c must stay Gat_d from the ntap, and the drain's Metal1, which reaches M1_c1 beyond a contact set Cnt_c inside the Activ, must keep M1_b from the VDD rail. The implant limit is the tightest of the three.

## Straps and their stacks

Metal4 straps run from the bottom edge to the top edge of each slice and join those of the slices above and below by abutment. The block joins the straps of a column at its ends.

| strap | layer | width | x centre | source |
|---|---|---|---|---|
| VDD | Metal4 | 1.00 | 13.00 and 42.00 | `[[strap]]` |
| VSS | Metal4 | 1.00 | 14.50 and 40.50 | `[[strap]]` |

The straps are symmetric about the slice centre (13.00 + 42.00 = 14.50 + 40.50 = 55.00). The VDD and VSS straps beside each other are 0.50 apart, against Mn_b of 0.21.

Each strap is joined to the rail of its net by a stack of Via1, Via2 and Via3 on Metal1 to Metal3 pads as wide as the strap.

| item | value | source | reason |
|---|---|---|---|
| cut columns per level | 2 | `[stack] columns` | across the strap |
| cut rows per level | 6 | `[stack] rows` | along the strap, 12 cuts per level |
| edge clearance | 0.12 | `[stack] edge_clearance` | slice edge to the cut region, keeps Vn_b to the flipped neighbour's cuts |

| derived value | computation | result |
|---|---|---|
| cut pitch | V1_a + V1_b = 0.19 + 0.22 | 0.41 |
| cut region width | 2 x 0.41 - 0.22 + 2 x grid = 0.60 + 0.01 | 0.61 |
| cut region height | 6 x 0.41 - 0.22 + 2 x grid = 2.24 + 0.01 | 2.25 |
| pad endcap | largest of V1_c1, M2_c1, Vn_c1, M3_c1, M4_c1 | 0.05 |
| pad length from the edge | 0.12 + 2.25 + 0.05 | 2.42 |
| least strap width | cut region width + 2 x endcap = 0.61 + 0.10 | 0.71, against 1.00 |

Magic draws the cuts itself from its squares-grid rules, filling a via region with as many cuts as fit. The cut region is sized to hold exactly columns by rows cuts at the V1_a + V1_b pitch, with one grid step (0.005) of border on each side, and Magic's array is then the one the budget counts. The first cut then lies 0.125 from the slice edge, and the neighbour's mirrored cut lies 0.25 from it, which keeps V1_b and Vn_b (0.22).

## Analog crossings

The analog supply and the bias cross each slice on TopMetal1 (`metal6` in Magic) and connect to nothing in the slice.

| crossing | width | x centre | source |
|---|---|---|---|
| VDDA | 2.00 | 48.30 | `[[crossing]]` |
| VBIAS | 2.00 | 52.30 | `[[crossing]]` |

The slice draws no Metal3 to Metal5 within the keep-out of 0.50 (`[crossings] keepout`) beside either crossing. Its LEF blocks Metal4 and Metal5 over the band from the first crossing's keep-out to the last one's, to keep the block router from running switching nets under VDDA and VBIAS.

| derived value | figure | limit or result |
|---|---|---|
| gap between the crossings | 52.30 - 48.30 - 2.00 = 2.00 | against TM1_b of 1.64 |
| crossing width | 2.00 | against TM1_a of 1.64 |
| gap to the next slice's VDDA | 48.30 + 55.00 - 52.30 - 2.00 = 49.00 | against TM1_b of 1.64 |
| nearest strap edge to a crossing edge | 48.30 - 1.00 - 42.00 - 0.50 = 4.80 | against the 0.50 keep-out |
| Metal4 and Metal5 blockage band in the LEF | 47.30 - 0.50 to 53.30 + 0.50 | 46.80 to 53.80 |

## Rail budget

| item | value | source |
|---|---|---|
| peak current per slice | 0.5 mA | `[rail_budget] peak_current_ma` |
| slices drawing at once on one rail | 2 | `[rail_budget] slices` |
| largest drop | 5.0 mV | `[rail_budget] max_drop_mv` |
| Metal1 sheet resistance | 0.135 ohm/sq | `[rail_budget]`, the kit tech LEF's Metal1 RPERSQ |
| via resistance | 20 ohm per cut | `[rail_budget]`, the kit tech LEF's Via1 to Via3 RESISTANCE |

The worst rail point lies midway between two straps of its net and is fed from both sides. For VDD that is between 13.00 and 42.00, and for VSS between 40.50 and the next slice's 14.50 across the side abutment. Both gaps are 29.00 um.

| derived value | computation | result |
|---|---|---|
| rail resistance per um | 0.135 / 0.44 | 0.307 ohm |
| rail from the worst point to one strap | 14.50 x 0.307 | 4.45 ohm |
| one stack | 3 levels x 20 ohm / 12 cuts | 5.0 ohm |
| stacks at one strap position | two in parallel (this slice and its flipped neighbour) | 2.5 ohm |
| one side | 4.45 + 2.5 | 6.95 ohm |
| worst point, fed from both sides | 6.95 / 2 | 3.47 ohm |
| drop | 3.47 ohm x 2 slices x 0.5 mA | 3.47 mV, against 5.0 mV |

This is the template's estimate, and the loader refuses a template whose estimate exceeds the limit. The figure that signoff judges (`rail_drop_mv`, limit 5 mV) comes from the supply-noise bench `counter_noise` on the extracted slice, which does not exist yet.

## Departures from the plan

The built template differs in four points from the slice described in the bit-loom architecture note (section "The slice") and from its rail budget (section "Budgets").

**Bounding box.** The locked pitch rows measure the bounding box of all drawn layers, and a slice must therefore be 55.00 um wide on each layer. The plan drew the NWell 0.24 um past both sides, which makes the slice 55.48 um wide. In the built template the NWell ends on the slice sides and merges with the side neighbour's well. The ntap strip stops NW_e (0.24 um) short of each side, which keeps the NWell enclosure of the ntap in a slice standing alone. The ptap strip stops half of Act_b (0.105 um) short of each side, and abutted ptaps are then Act_b apart. The pSD over the ptap strip is drawn from side to side through Magic's PSD mask hints, and the pSD of abutted slices merges with no notch.

**Via stacks.** The plan centred each stack on the slice edge, where the stacks of a slice and its flipped neighbour coincide. Two coinciding stacks add no cuts. Magic also places the cuts of each cell separately, and the two copies line up only when the cut array is symmetric about the edge. In the built template each slice draws its own stack of 2 by 6 cuts per level, from Via1 to Via3, inside the slice against the rail's edge. A rail is shared by two slices, so each strap position has two stacks in parallel. The cuts of the two stacks do not overlap, and no merged cut that is not square can arise.

**Rail budget.** The plan counted 4.4 ohm of rail and a stack of eight cuts per level (7.5 ohm), 11.9 ohm in all, which gives 5.95 mV at 0.5 mA, over the 5 mV limit by its own figures. It also left out that a shared stack carries the current of both slices on the rail. The built template counts two slices at 0.5 mA each, feeds the worst point from both sides, and uses 12 cuts per level in each of the two parallel stacks, which gives 3.47 mV as computed above.

**Guard slice.** The plan filled the whole area of `bl_tap` between the rails with ptap and ntap. A tie of either type must keep its distance from the NWell edge, and the built guard slice therefore has ptap below the NWell (NW_f from it) and ntap inside it (NW_e from its edge), contacted on the 0.48 um grid.

The design review record lists these changes as R11, R12 and S2.
