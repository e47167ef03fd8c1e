# Ordering, placement and routing

The generator turns a transistor netlist into the devices and wiring of one slice. The devices stand in one NMOS row and one PMOS row, on straight gates that run through both rows, in an order that lets neighbouring devices share their diffusion. A grid router then joins the remaining terminals on poly, Metal1 and Metal2 inside the slice and puts each port's pin on the template's Metal2 pin grid. The frame (rails, taps, wells, straps and crossings) is drawn from the template as described in `doc/slice_template.md`.

```
bit-loom build cells/bl_ha_1.cdl
```

prints the build time, the state of the ordering steps, the split series stacks, the tracks of the order against the slice's routing channel, and one line on the result: the slots, the diffusion breaks of each row, the split stacks, the routing tracks drawn and the used width.

## Ordering

`bit_loom/order.py` reads each device as one or more fingers. A device wider than its row (`[devices] nmos_max_width` and `pmos_max_width`) is split into the fewest equal fingers that fit, and `ng` and `m` in the netlist give at least that many. A slot holds at most one finger of each row, both on one gate net, so the poly runs straight through both rows. Each finger may be flipped. Neighbours in a row share their diffusion when the facing nets agree. Two neighbours that do not share need a gap slot between them, because two contacted diffusion ends do not fit in one gate pitch. Where the other row's nets agree across the gap, its diffusion runs on through the gap with no gate over it. A slot with a finger in one row only leaves a gap in the other row.

### One objective

Every order is judged by one objective, in this order of rank:

1. An order is refused when it does not fit the widest device window or when its tracks exceed the slice's routing channel. The tracks of an order are the most signal nets whose spans cover one point of the row, each span running over the net's gates and diffusion terminals. The channel counts the nets that can pass a contacted column, where the contact strips take the Metal1 of both device rows: the 2 Metal1 tracks of the middle channel, and Metal2 on every other one of the 10 tracks between the rails, since a Metal2 node bars its neighbours along the column to other nets. That makes 7, which `bit-loom template` prints. The figure agrees with the routing trials of the design review of this ordering (finding O1 in `doc/design_review.rst`): of 33 arrangements of fixed component orders, the 13 that needed 5 to 7 tracks all routed, and the 20 that needed 8 to 10 all failed after 16 to 56 s.
2. Diffusion breaks plus split stacks, as one count. A net on exactly two diffusion terminals, both in one row, and on no gate and no port is the inner node of a series stack. The stack is whole when its two fingers stand in neighbouring slots and share their diffusion on that node, which then takes no contact and no wire. A split stack is a cost and not a refusal, because a flip-flop in the kit's style has stacks that cannot all stay whole.
3. Estimated wire length, the sum of each signal net's span in half gate pitches.

Supply nets count in neither estimate, because their contacts run straight to the rails. The build log names every split stack by its inner net and its two devices.

Before any model is built, a cell is refused when it needs more slots than the window holds by a count alone: a gate net needs as many columns as it has fingers in either row, and a row needs a slot for each finger and a place without one for each break that its trail cover forces.

### Two levels

A single model of every finger in every slot grows too fast: a 28-device adder took 23 to 28 s, and a 40-device chain found no order at all. Ordering is therefore done on two levels.

The devices are first grouped into channel-connected components, the sets of fingers joined through source and drain with the supplies taken out. These are the cell's gates, latch loops and transmission-gate pairs. Each component is ordered on its own by the slot model above (CP-SAT), minimising breaks plus split stacks, then the number of its row ends that do not stand on the row's rail, then its wire length. The second term serves the cell objective, because a component can share diffusion with its neighbour only through a rail net: a net shared by two components' diffusion would have joined them into one.

The components are then ordered along the row by a second CP-SAT model, which chooses the position and the orientation (as drawn or mirrored) of each component. Neighbouring components share diffusion in a row when both have a finger at the facing ends and the nets there agree; otherwise a gap slot stands between them wherever both rows cannot share. This model holds the order within the window, minimises the breaks between components, and then the wire length over the whole row, with each net's span taken from the outermost terminals in each component. When the order it finds needs more tracks than the channel, the two steps run again with the spans as intervals under a cumulative bound of the channel. That bound is left out of the first run because it makes the model several times slower, and the first run's order is the best one within the channel whenever it fits. The count of the second term of the objective is the sum of the components' own breaks and split stacks and the breaks between components.

Two components never share a slot, even where one ends with an NMOS finger alone and the next begins with a PMOS finger alone on the same gate net. A gate net that drives fingers in several components gets a gate column in each, joined by the router. Within a component, the devices of a transmission gate pair in a slot with the component's other devices on the same clock net.

### Limits and status

Every CP-SAT step runs on one worker with a fixed seed and stops at a count of conflicts, never at a time. Each step ends in one of three states, which the build log gives for the component steps in sum and for the row steps one by one:

| state | meaning |
|---|---|
| proven | the step's figure is the least possible |
| at its limit | the step stopped at its conflict count with an order, which is kept |
| no order | the step found no order; the build stops with the step's name |

A step that finds no order fails the build naming that step and whether the model was proven infeasible or only ran out of conflicts. It never falls back to another step's order. When the row step proves that no order fits the window or keeps within the channel, the build fails before routing with the fewest slots or tracks that a further step finds.

The solver and graph packages are pinned to exact versions in `pyproject.toml`, and the first line of each layout Tcl names both, so that the committed Tcl is rebuilt identically on a fresh environment. Each model is built with its devices, nets and components in name order. An order and its mirror image always cost the same, so a component's model keeps its first finger in the left half of its slots, and of a finished order and its mirror image the one whose device names come first in sort order is kept. Other ties are settled by the solver's search, which is the same on every run of one version with one worker and a fixed seed. A rule that settled every tie by names would take a further solve for each position along the row.

A netlist is refused before ordering when the slice cannot draw it:

| input | why |
|---|---|
| PMOS and NMOS share no gate net | no gate column holds both rows (a transmission gate alone, for example) |
| a gate on a supply | a tie has no gate column; tie cells get their own netlists |
| a source or drain on a supply other than the row's rail | the NMOS row reaches only VSS and the PMOS row only VDD; VDDA and VBIAS only cross the slice |
| a bulk other than the row's rail | the row's body is the frame's ptap on VSS or ntap on VDD |
| gate lengths that differ | straight gates through both rows have one length |
| a device of more fingers than the widest device window has slots (43) | no order can hold it; the message gives the width, the fingers and the limit |
| more slots by count than the window holds (above) | no order can hold them; the message gives the count and how it was reached |
| an internal net on gates only, driven by no source, drain or port | its gates would float |

An internal net on one source or drain and nothing else is built, with a warning line. The no-shared-gate refusal, which the half adder's issue asks for, also stops a netlist built of transmission gates alone, whose NMOS and PMOS take complementary clocks. A flip-flop passes it, since its inverters put the same gate net in both rows.

After ordering, an order is refused before routing when no order of the components fits the widest device window or keeps within the routing channel. The second happens to `tests/cases/tff_reset.cdl` (below).

## Placement

`bit_loom/place.py` puts the gates `[columns] gate_pitch` pin pitches (1.00 um) apart with a contact column midway, so every gate and every contact lies on the 0.50 um pin grid. A contacted gate needs only Gat_a + 2 Cnt_f + Cnt_a = 0.51 um. The wider pitch was chosen because it lets the router treat every pin column alike. A contact's Metal1 and a poly contact's Metal1 on neighbouring columns keep M1_b, and Metal2 may run on any column. The cost is diffusion: each contacted node is 0.87 um long between its gates instead of 0.38 um, which adds junction capacitance to every drain. The extracted figures in the Liberty include it.

| item | value |
|---|---|
| gate pitch | 1.00 (2 pin pitches) |
| diffusion beyond an end contact | Cnt_a / 2 + Cnt_c = 0.15 |
| NMOS devices | bottom at the NMOS row bottom (0.48), each its own width |
| PMOS devices | top at the PMOS row top (4.56), each its own width |
| contact region | the narrower neighbour's diffusion, less Cnt_c top and bottom |
| poly | from the NMOS row bottom less Gat_c to the PMOS row top plus Gat_c |
| routing columns | every pin column from one beyond the first contact to one beyond the last (`[columns] route_margin`) |

A node gets a contact only where its net joins something else: another diffusion node, a gate, a port or the row's rail. The inner node of a series stack has none. A rail contact's Metal1 runs on to its rail. The placer moves the slots into the first device window that holds their routing columns and fails with both widths where none does.

The placer refuses a gate longer than the pitch holds with a contact between two gates, pitch - 2 Cnt_f - Cnt_a = 0.62 um (`tests/cases/nand2_long_gate.cdl` at 0.62 um is built and passes drc and lvs in `signoff/cases.toml`; 0.63 um is refused). It also refuses a diffusion node too narrow for a contact, Cnt_a + 2 Cnt_c = 0.30 um, naming the net and its devices.

## Routing

`bit_loom/route.py` routes on a grid of nodes at each routing column and each horizontal track (0.42 um pitch), on three conductors.

| conductor | runs | shape |
|---|---|---|
| poly | along its own gate column, which is drawn already | poly contact pad Cnt_a + 2 Cnt_d square |
| Metal1 | along the tracks, and across them at a cost | wire M1_a wide; pads at a Via1 V1_a + 2 V1_c1 along x by V1_a + 2 V1_c |
| Metal2 | across the tracks, and along them at a cost | wire and pads Via1 + 2 Mn_c wide; a step across the tracks ends M2_c1 beyond the cut, a step along a track at its half width |

A poly contact may stand at a track of its gate column where the contact keeps Cnt_e and its pad keeps Gat_d from every diffusion, and Cnt_b from every diffusion contact. A Via1 never stands on a contact, and never where the same net could put a poly contact, because one node cannot hold both. Before routing, every node and every step between two nodes is checked against the fixed shapes (contact Metal1 and gates) and against the template's keep-outs, and keeps the nets that may use it. A step that comes within a rail's wide-metal keep-out is barred to other nets whatever its length. No Metal1 or Metal2 shape may come within half its spacing rule of the slice's top or bottom edge, where the flipped neighbour's shapes begin. At 0.50 um by 0.42 um, shapes on two neighbouring nodes keep their spacing rule on both metals, with one exception. Two Metal2 pads on neighbouring tracks of one column do not, so a Metal2 node bars both its neighbours along the column to other nets.

Each net is routed by a cheapest-path search from the pieces already joined to the nearest piece not yet joined, until all are joined. A port then gets its pin, a Metal2 segment two tracks long on one column, at the cheapest free place. The nets go in order of most terminals first. Where one fails it moves to the front and all nets are routed again. Once that gives an order already tried, the next order is a shuffle seeded by the round's number, so a cell takes the same orders on every run. After 200 rounds the build stops with the net's name and the count of distinct orders tried, for example

```
bit-loom: net Y: no route between its terminals (tried 3 net orders)
```

and writes no layout.

After drawing, the router's own checks run over the whole cell. Different nets must keep the spacing rule of poly, Metal1 and Metal2, no shape may enter a keep-out, and every merged piece of Metal1 and Metal2 must hold M1_d and Mn_d. These checks do not see a notch between two pieces of one net, which is left to the drc check of `signoff` (listed as `plan:check:router_same_net_notch`).

## Results

From one `make cells` and one `make cases` on the 8-core development machine, with this change. Tracks are those of the order, a routing track is a track that carries a run of wire along it in the drawn layout, and the time is the build line's, which leaves out Python's start. `.ci/run` prints whole-process times of the larger cases as benchmark lines.

| cell | devices | components | slots | breaks NMOS, PMOS | split stacks | tracks | routing tracks | used width (um) | build (s) |
|---|---:|---:|---:|---|---:|---:|---:|---:|---:|
| bl_inv_1 | 2 | 1 | 1 | 0, 0 | 0 | 0 | 1 | 1.30 | 0.74 |
| nand2 | 4 | 1 | 2 | 0, 0 | 0 | 1 | 2 | 2.30 | 0.92 |
| nor2 | 4 | 1 | 2 | 0, 0 | 0 | 1 | 3 | 2.30 | 0.74 |
| nand3 | 6 | 1 | 3 | 0, 0 | 0 | 1 | 2 | 3.30 | 0.81 |
| nor3 | 6 | 1 | 3 | 0, 0 | 0 | 1 | 3 | 3.30 | 0.78 |
| aoi21 | 6 | 1 | 3 | 0, 0 | 0 | 2 | 5 | 3.30 | 0.80 |
| oai21 | 6 | 1 | 3 | 0, 0 | 0 | 2 | 4 | 3.30 | 0.64 |
| aoi221 | 10 | 1 | 6 | 0, 1 | 0 | 3 | 6 | 6.30 | 0.75 |
| bl_ha_1 | 14 | 4 | 8 | 1, 0 | 0 | 4 | 7 | 8.30 | 0.93 |
| mirror_adder | 28 | 4 | 15 | 1, 1 | 0 | 6 | 8 | 15.30 | 2.04 |
| bl_fa_1 | 28 (36 fingers) | 4 | 18 | 0, 0 | 0 | 6 | 10 | 18.30 | 4.11 |
| fa_lone_fingers | 28 (33 fingers) | 4 | 18 | 0, 0 | 0 | 6 | no route for CI | | |
| mux4 | 28 | 5 | 20 | 6, 0 | 6 | 6 | 10 | 20.30 | 3.54 |
| tff_nand | 38 | 8 | 26 | 3, 7 | 1 | 7 | 10 | 26.30 | 5.50 |
| nand2_2_chain | 80 | 10 | 40 | 0, 0 | 0 | 4 | 8 | 40.30 | 7.90 |
| tff_reset | 38 | 8 | | | | 8 at the least | refused | | |
| cla_group | 80 | 14 | at least 46 | | | | refused | | |

The half adder's one break is the least its NMOS graph allows (four odd vertices), and its PMOS graph has a single trail, as worked out in `tests/test_order.py`. The rows of bl_fa_1 and fa_lone_fingers were added with the full adder, from its own build and `make cases` (`doc/sizing.md` gives the full adder's order). The gap slot of the NMOS break holds no gate, and the PMOS diffusion runs through it on VDD.

A dual series-parallel gate does not always come out as one unbroken strip. Each network of `tests/cases/aoi221.cdl` has a single Euler trail, but the PMOS trail must run B, A, A, B, C by its gates and no NMOS trail follows that order, so the cell needs one break in a common gate order. The solver keeps all four stacks whole and takes the break in the PMOS row.

The multiplexer's clocked inverters cannot all keep their stacks. In each 2:1 stage the NMOS stacks pair the data input with one select phase and the PMOS stacks with the other, so the four gate columns would need a ring of four neighbours. The order keeps the six PMOS stacks whole and splits the six NMOS stacks, and the cell passes drc, lvs, pex and lef. Two flip-flop cases in the kit's style hold 38 devices each. `tests/cases/tff_nand.cdl` (a clocked NAND2 with reset in the master's feedback, a NAND2 with reset in the slave) orders in the channel's 7 tracks with one split stack, routes, and passes drc, lvs, pex and lef. `tests/cases/tff_reset.cdl` has the stack conflict of finding H1 in its slave's clocked NAND, whose reset pull-up bypasses the clock device, and splits y3 there. Its components' orders allow no row order in fewer than 8 tracks, so it is refused before routing. Ordered in a channel of 8 during this change, the router found no route for s1, which joins both latches, the toggle gate and an output inverter, after 200 net orders and 43.5 s. It is a listed miss. `tests/cases/nand2_2_chain.cdl` is ten NAND2 of drive 2 in a chain, each transistor a pair of parallel devices, so every gate ends on its rails in both rows and the 80 devices fill 40 slots with no break. It is the 80-device case that fits the slice, and it passes drc, lvs, pex and lef. The 80-device lookahead group `tests/cases/cla_group.cdl` needs 40 paired slots, and its PMOS graph has 14 odd vertices, which force 6 breaks, so it needs at least 46 slots against the 43 that the device window holds and is refused before ordering. Ordered without that refusal during this change, its 14 components met with signal nets at 8 of their boundaries at the least, which makes 48 slots.

All the cases are built by `make cases` into `build/cases/` and judged by drc, lvs, pex and lef of `signoff run signoff/cases.toml` in every `make test`. `tff_reset` and the lookahead group are built past their refusal and stand in `signoff/pending`.

The gate pitch costs bl_inv_1 energy. Its layout from the first generator had 0.34 um of drain beyond the gate and this one 0.585 um, and `make compare` now gives an internal energy at a fanout of four of 1.35 (typ) and 1.37 (slow) times the kit's sg13g2_inv_1, against 1.22 before. The delay ratio stayed at 1.05 and 1.06.
