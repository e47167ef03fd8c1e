Design review
=============

Before design work began, the bit-loom architecture note went through a design review by readers who had only the requirements and the plan, and each finding came with a case that fails. Findings R1 to R10 are from that design review of the plan. A second design review, filed as issue 6, added S1 to S5, and R11 and R12 came up while the slice template was built. N1, N2 and N4 are from the review of the next steps. T1 to T5 are from the design review of the template repair that answered N1, C1 onwards from the design review of the characteriser, and G1 onwards from the design review of the ordering, placement and routing that came with ``bl_ha_1``. H1 to H5 are from the review after the half adder, and O1 to O4 from the design review of the two-level ordering that answered them, given the issue, the plan and the ordering note. F1 came up when the full adder was characterised, and L1 to L7 are from the review after the full adder. The table keeps each case with its fix and the test or run that covers it now. A row marked open names the part that is not built yet, and each such row stands in ``signoff/pending`` until it is covered.

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 30 20

   * - ID
     - Failing case
     - Severity
     - Fix (or reason for none)
     - Covered by
   * - R1
     - The plan put the 2.00 um VDDA and VBIAS crossings at x = 49.0 and 52.6 um. That leaves 1.60 um of TopMetal1 between them, under TM1.b (1.64 um), and every slice, abutment and block fails drc.
     - high
     - Crossings moved to 48.30 and 52.30 um, 2.00 um apart. The template loader compares each strap and crossing spacing, including the one across the side abutment, with the rule table.
     - The crossing spacing case of ``tests/test_template.py``, and drc and abutment of every slice in ``signoff run signoff/bitloom.toml``.
   * - R2
     - A contacted ntap is 0.30 um tall and centred on the VDD edge. With the plan's NWell ending 0.31 um past that edge, the ntap is enclosed by 0.16 um against NW.e (0.24 um), and a slice checked alone fails.
     - high
     - The NWell reaches at least half the tap height plus NW.e (0.39 um) past the edge, derived from the rule table.
     - The NWell overhang case of ``tests/test_template.py``, and drc of each slice alone.
   * - R3
     - The generator needs the Metal2 to Metal4 endcap rules (M2.c1 and its kin), which exist only in the rule text of the maximal deck, so a look-up in the JSON alone stops each build. The deck reads both the PCell library's tech_mod JSON and its own default JSON, and the default's value wins where both hold a rule. Magic draws cuts and pSD by its own rules, and a fault that lowers a cut or implant rule changes nothing that drc sees.
     - high
     - The extractor reads the JSON file that the deck loads and the deck's rule descriptions. The rule fault lowers a rule that the generator draws at its minimum itself, the poly endcap Gat.c.
     - ``tests/test_rules.py`` (value below the deck, missing entry, garbled table, missing kit file), the fault ``rule_below_deck`` (must fail drc) and the fault ``missing_rule`` (the own test ``bit-loom rules --check``).
   * - R4
     - If a generator writes its committed view in place, a ``[[rebuilt]]`` entry compares the file with itself and passes a stale view, or points at a build twin that never exists and always fails.
     - high
     - Generators write only under ``build/``, ``make views`` copies the views into their committed folders, and each ``[[rebuilt]]`` entry pairs a committed file with its build twin.
     - The rebuilt items of signoff for layout Tcl, LEF, the rule table, Liberty, Verilog, the datasheets and the kit comparison.
   * - R5
     - With one strap per net, a rail point can lie 41.25 um from its strap (12.7 ohm), and a stack of two cuts per level adds 13.5 to 20 ohm. At 1 mA that is 26 to 33 mV against a 5 mV budget.
     - medium
     - Two straps per net, symmetric about the slice centre, larger via stacks and a 0.5 mA peak current limit. The stacks were changed again (see R12 and S2).
     - The changed stacks and the template's rail budget check. The measured rail drop is open (supply-noise bench, not built).
   * - R6
     - A transient point of the kit's flip-flop takes about 0.5 s, not 0.1 s, and a 1 ps bisection needs about 9 runs. Characterisation then takes about 40 minutes on 2 cores and CI over 80 minutes, and the full adder vectors alone take about 14 minutes per corner. A smaller grid on a slow machine would make the rebuilt Liberty differ from the committed one.
     - high
     - One fixed grid on all machines, bisections seeded from the neighbouring point, a reduced adder vector set spread over the worker pool, stage times in the CI log, and a budget reset from the measured time of the extracted counter bit.
     - The grid is fixed in ``template/grid.toml``. The characteriser prints its points and time for each configuration and cell, and its constraint searches, probes and time a probe, in every CI log. Each search is seeded from the neighbouring point or the other stored state (``doc/characterisation.md``, Registers). The budget is reset from the measured counter bit and kit flip-flop in the 2-core run of ac50854 (28.7 and 22.1 core-minutes, 426 ms a constraint probe, 12.5 probes a search) and stands at about 139 core-minutes for the first release against 90, listed (``plan:budget:ci_2core``). The adder bench is open with its cells.
   * - R7
     - The 50 fC charge limit is below the kit's ``sg13g2_dfrbp_1`` wired as a counter (43 fC for one bit on its own supply, 138 fC over the worst counter period), so a toggle flip-flop slice with its T logic would fail.
     - high
     - Charge per count edge of one slice on its own supply against 80 fC, with 45 fC as a stretch row. The whole counter's worst period is reported, the kit flip-flop runs through the same bench as the anchor, and the charge is checked against C times V from the extracted capacitances.
     - Open (the counter and its noise bench are not built).
   * - R8
     - The layout is generated from the CDL, so swapping CLK and RESET_B (or G3 and G0) in the CDL moves layout and schematic together and LVS passes. A fault build that also re-characterised would fail on the broken circuit, and a failed build catches nothing.
     - medium
     - The builds of these faults regenerate layout and extraction only, and the fault must fail logic against the unchanged Verilog and Liberty function.
     - ``tests/faults/counter_clock_reset_swap.patch`` swaps CLK and RESET_B inside ``cells/bl_tcnt_1.cdl``, its build (``make cells CELLS=bl_tcnt_1``) remakes that layout alone, and it must fail the logic item of Q at the typical corner in ``signoff run``. The lookahead fault is open with ``bl_cla2_1`` (listed).
   * - R9
     - Inside ThickGateOx the well rules grow to 0.62 um and a 3.3 V well must keep NW.b1 (1.8 um) from a 1.2 V well. The template's merged wells and single VDD rail would tie a 3.3 V slice's well to 1.2 V, and signoff judges each cell of a configuration at all of its corners.
     - medium
     - A second template and SITE for 3.3 V slices with a 3.3 V rail and a keep-out at both sides, signed off in a configuration of their own with 3.3 V corners.
     - Open (next release).
   * - R10
     - Eight one-bit counter slices with their prefix and tap slices stack to about 65.5 um at 5.04 um each, more than a 55 um pixel that must also hold its amplifier.
     - medium
     - Decided when the 8-bit counter is planned, either two counter bits side by side in one slice or a lower slice.
     - Open (8-bit counter, next release).
   * - S1
     - The block router may run switching nets on Metal4 or Metal5 tracks under the VBIAS and VDDA TopMetal1 crossings. The coupling row sees extracted slices only and cannot see that coupling.
     - high (the quiet-node limit could pass falsely)
     - Every slice LEF blocks Metal4 and Metal5 from 46.80 to 53.80 um, the keep-out of both crossings and the gap between them. The routed block's extracted coupling is still to be added to the ``counter_noise`` bench.
     - The OBS band is in every committed LEF, checked by the rebuilt and lef items of ``signoff run``. The bench part is open (the block and the noise bench are not built), listed in ``signoff/pending``.
   * - S2
     - The plan's own rail budget (4.4 ohm of rail and 7.5 ohm of stack, 11.9 ohm, 5.95 mV at 0.5 mA) was over 5 mV. A stack centred on the edge is also the flipped neighbour's stack, and two slices toggling together draw 1 mA through that one path.
     - high (over budget by the plan's own figures)
     - Each slice draws its own stack of 12 cuts per level inside the slice. The template checks the worst path with two slices at 0.5 mA each (3.47 ohm, 3.47 mV with the first stacks; 2.94 mV with the stacks of N1).
     - The template's rail budget check and its test in ``tests/test_template.py``. The measurement with two neighbours toggling together on one shared rail goes into the noise bench (open, listed).
   * - S3
     - Setup and hold of T depend on the stored state. A search with one value of Q and one T edge can write an optimistic figure to the Liberty.
     - high (optimistic timing)
     - Search setup and hold for Q = 0 and Q = 1 and for both T edges, and write the worst value to the Liberty.
     - ``bit_loom/characterise/sequential.py`` searches every point of both tables in both stored states and writes the greater. ``tests/test_sequential.py`` gives the worse of two states in both orders and fails a search that never passes with its arc's name, and the arcs check of ``signoff run`` simulates the cell at the written setup and hold.
   * - S4
     - At the slow corner the dummy amplifier of the noise bench can settle at a rail with its gain collapsed, and then passes ``quiet_mv`` whatever the coupling.
     - high (false pass)
     - Planned: bias the amplifier by resistive feedback from its output, and fail the bench where either device leaves saturation or the gain is under a stated minimum.
     - Open (the bench is not built), listed.
   * - S5
     - The 1.2 V to 3.3 V level shifter would be signed off with 3.3 V inputs and no 1.2 V supply, which never exercises the low input level.
     - medium (next release)
     - Planned: a 1.2 V supply and a separate well in the shifter slice, and a bench that drives its input at 1.08 V and 1.2 V with the output at 3.3 V at each corner.
     - Open (next release), listed.
   * - R11
     - The locked pitch rows measure the bounding box of all drawn layers. A well or tap that reaches past the slice sides, as the plan's NWell did by 0.24 um on both sides, makes the slice 55.48 um wide and fails them.
     - high (fails locked rows)
     - Everything is drawn inside x = 0 to 55 um. The NWell ends on the sides and the taps are inset (the slice template note, section "Departures from the plan").
     - The pitch rows of ``signoff run`` for ``bl_inv_1`` and ``bl_tap``.
   * - R12
     - Stacks centred on the edge coincide with the flipped neighbour's and add no cuts (S2). Magic places the cuts of each cell separately, so the two overlapping copies line up only if the cut array is symmetric about the edge, and otherwise merge into cuts that are not square.
     - high (drc at abutment)
     - Stacks drawn inside each slice against the edge, with each cut region kept ``edge_clearance`` (0.12 um) from the edge, which keeps Vn.b to the neighbour's cuts.
     - Abutment in signoff.
   * - N1
     - The first stacks had Metal1 to Metal3 pads 1.00 um wide reaching 2.42 um in from the rail (VDD pads at x 12.50 to 13.50 and 41.50 to 42.50, VSS pads at 14.00 to 15.00 and 40.00 to 41.00). They left a 0.20 um gap at mid-height, so no Metal1 track of the middle channel crossed them, no device fitted between x 12.32 and 15.18 or 39.82 and 42.68, the widest clear window was 24.6 um, and the placer had no right limit.
     - high
     - One row of 12 cuts per level along the rail, 0.31 um deep, with a Metal4 landing, inside a 0.62 um rail. Straps at 10.75 and 44.25 (VDD) and 14.25 and 40.75 (VSS). The template publishes keep-outs and device windows (one, 2.00 to 46.80 um), refuses a keep-out in the middle channel and a widest window under 33 um, the placer takes the first window that holds a cell, and the router refuses a shape in a keep-out.
     - ``tests/test_template.py`` (channel limit at and 0.005 um past, deep stacks splitting the windows), ``tests/test_layout.py`` (a cell wider than the first window, a cell wider than every window, a wire 0.005 um inside a keep-out), the cut count per stack in ``tests/test_magic.py``, and drc, abutment and lvs of ``signoff run signoff/bitloom.toml``.
   * - N2
     - The toggle loop of the counter bit (clock to Q, the XOR and the master's setup) bounds its clock period, and pulse widths do not. A toggle flip-flop of the kit's cells missed 2 of 9 edges at ss at a 0.60 ns period whose high and low times met the kit's pulse widths, so a Liberty with pulse widths alone lets STA pass too fast a clock.
     - high
     - The XOR takes the slave latch node, not the buffered Q. The minimum period is searched over 16 consecutive toggles from Q = 0 and Q = 1 and written as ``min_period`` on CLK, and the datasheet quotes it.
     - ``tests/test_min_period_sta.py`` shows OpenSTA failing a clock 5 % faster than the written period and passing one 5 % slower at both corners. The period run of ``signoff run`` (``tcnt_min_period``, ``tcnt_short_period``) toggles one extracted bit on all 16 edges at the written period and misses at 0.7 of it, and ``python -m bit_loom.counter hand`` holds it within a factor of 1.5 of clock to Q plus the setup of T. The noise bench's rate is open with that bench.
   * - T1
     - The rail budget checked only points between two straps, fed from both sides. Where the rail ends (a slice alone, the two-neighbour run of the noise bench, the outer columns of a matrix) a point is fed from one side. With the straps first proposed for N1 (VDD 12.00 and 43.00, VSS 15.50 and 39.50) the VSS rail end gave 6.75 mV by the template's own model, worked by hand, and the first template's gave 6.2 mV at the edge of its device area.
     - high
     - The loader checks both kinds of worst point, the row end taken at the outer edge of the device area with the next strap in parallel. The straps moved to 10.75/44.25 and 14.25/40.75, as far out as the crossing band allows, and the device margin to 2.00 um. Worst case 4.59 mV (VSS row end). A nodal solve with the cut columns spread along the row gives 4.50 mV.
     - The rail budget tests of ``tests/test_template.py`` (hand calculation of the row end and of the midway point, the nodal solve, ten cuts holding and nine refused). The measured drop is open (``counter_noise``, listed), and that bench must feed the rails from the straps only.
   * - T2
     - With the plan's 0.44 um rail each stack's Metal1 pad stood 0.09 um proud of the rail. In ``bl_tap`` the VDD tap column at x 14.46 to 14.62 and the end of the pad at 14.40 left a 0.06 um notch under M1.b (0.18 um). The drc check of ``signoff run`` flagged both such places, and the keep-outs, which exempted the stack's own net, could not.
     - high
     - The rail is 0.62 um wide and holds the pads, so no stack adds Metal1. Stack keep-outs now bar every net, their own included, and a pad that leaves its rail gets a Metal1 keep-out for every net that the device windows and the guard fill respect. The router's own check still skips pairs of one net, so a notch between two shapes of one net is left to signoff (listed).
     - drc of ``bl_tap`` in ``signoff run``; ``tests/test_template.py`` (no Metal1 stack keep-out in the real template); the listed case ``test_same_net_notch_is_refused`` in ``tests/test_layout.py``, which fails as expected (``plan:check:router_same_net_notch``).
   * - T3
     - The keep-outs grew shapes by M1_b and Mn_b only, but the rail, the merged stack pads and the straps are wide metal, where M1.e (0.22 um) and Mn.e (0.24 um) hold for parallel runs over 1.0 um. A 2.0 um wire on the Metal1 keep-out line of the rail or a stack failed M1.e when the kit's KLayout deck was run on a scratch layout, and one on the Metal2 line failed M2.e there in abutment.
     - medium
     - M1_e, Mn_e and their width and run entries are in the rule table. A keep-out of a wide frame shape carries a second box grown by the wide spacing, which the router's check applies to runs beside the shape longer than the run entry. Short crossings such as a drain landing keep the narrow spacing.
     - ``tests/test_layout.py``: a 2.00 um wire 0.18 um from the rail is refused, the same wire 0.22 um away and a 0.16 um landing 0.18 um away pass.
   * - T4
     - The template kept Metal3 to Metal5 out of the crossing band, but the LEF blocks only Metal4 and Metal5. With Metal2 and Metal4 vertical and Metal5 blocked, every net between columns of the block crosses under VDDA and VBIAS on Metal3, against the note's claim that no switching net runs under them.
     - medium
     - Metal3 stays open in the LEF, because blocking it too would leave no layer to cross a column edge. The slice template note says so, and the coupling of those nets is a figure of the routed block for the noise bench (S1).
     - Open with S1 (``plan:bench:counter_noise_block_coupling``).
   * - T5
     - The note said nothing the slice draws may enter the crossing band on diffusion, but the frame's ptap and ntap strips and the fill of ``bl_tap`` run through it. A loader that checked the band as written would refuse every slice.
     - low
     - The band bars the diffusion and poly of placed devices only. The router's keep-out check runs on what the placer and router draw, not on the frame, and the diffusion keep-out is not carried by the tap layers.
     - ``tests/test_layout.py`` (a device diffusion 0.005 um inside the band is refused) and drc of ``bl_tap``.
   * - N4
     - The kit's ``sg13g2_inv_1`` tables read from a 5 by 5 subset of their own points miss the full table by up to 15.4 % (A to Y rise at 0.329 ns and 23.4 fF), and 26 of 96 points off the subset miss both 5 % and 2 ps. The reference configuration's between-point check would fail, and our own tables would be 10 to 15 % off between points.
     - medium
     - Tables of 9 slews by 11 loads, the kit's 7 by 7 points with points added where ``bit-loom centres`` found misses, and since the review after the full adder 8 slews by 7 loads chosen by the centres study (L3, ``doc/characterisation.md``, section Grid). Slews of cells with several side states missed at a few centres until each state got its own timing group (F1).
     - ``make centres`` in every CI run, over every cell of both configurations at both corners, the centre case of ``tests/test_second_simulation.py``, and arcs and reference of ``signoff run signoff/kitref.toml``.
   * - C1
     - One full-grid deck for every held side state gives 572 decks and 56,628 points a corner for the planned cells, 541 of the decks for ``bl_cla4_1``. A 99-point deck of a 28-transistor adder takes 0.50 s a point, so the library needs at least 922 core-minutes for both corners against a CI budget of 60 minutes on 2 cores.
     - high
     - One deck for each pin state measures every output that the edge switches (H2). An arc with several held states was screened at the four corners and the centre of its table, and only the states that could be the slowest were swept, until F1 replaced the screening. The 4-bit lookahead cell with its 541 held states a corner was replaced by two slices of the 2-bit group (L2).
     - F1 and L2.
   * - C2
     - Each arc deck charged all the energy of an input edge to its own output. On a stand-in half adder (the kit's ``sg13g2_xor2_1`` and ``sg13g2_and2_1``) at the typical corner, 96.6 ps and 23.4 fF with B high, A falling summed to 38.80 fJ in the Liberty against 19.75 fJ from one simulation of the event with both outputs loaded.
     - high
     - The energy of an event is divided equally among the outputs that it switches, and inputs that an output's function does not read are held at 0.
     - ``tests/test_characterise.py`` (the half adder's switching counts, the halved energy, the held inputs), and the ``bl_ha_1`` event case of ``tests/test_second_simulation.py``, which compares the Liberty's shared energies of one event with a simulation of it with both outputs loaded.
   * - C3
     - At 18.6 ps and 0.3 pF the settling window ends 8.14 ns after the edge. The kit's ``sg13g2_nor4_1`` at the slow corner needs 17.6 ns to come within 2 % of its rail, and a NAND3 of 0.15 um NMOS needs 27.1 ns. Their slew measures fail before the output crosses 80 %, and a failed measure stopped the run before the longer windows were tried.
     - medium
     - A point whose measures failed runs again with longer windows like an unsettled one (two, four and eight times), and a point that still fails names its slew and load.
     - ``tests/test_characterise.py`` (a failed measure runs again, then fails with the point) and the weak NAND3 case of ``tests/test_second_simulation.py`` at the slow corner.
   * - C4
     - ``power_tables`` matched on the related pin alone, so a datasheet of an XOR showed the ``when !B`` energy under ``when B`` (6.50 fJ for 26.0 fJ), and the kit comparison stopped at a pin with only ``when`` groups.
     - medium
     - Energy tables are matched by ``when`` too, datasheet rows name the condition, and the fanout-of-four figure of a pin with several groups is the slowest group's.
     - The XOR cases of ``tests/test_views.py``.
   * - C5
     - A result line cut inside its last number still read as a number (``window_f=6.715E-10`` cut to ``6.715E-1``), and rise_power became -36.9 pJ.
     - low
     - Every result line ends in a marker, and a line without it is refused.
     - ``test_line_cut_inside_its_last_number_fails`` in ``tests/test_characterise.py``.
   * - G1
     - A Metal2 step along a track was drawn with the via pad's endcap at both ends, so it reached M2_c1 past the cut towards the next pin column, and a pad of another net there came within Mn_b.
     - high
     - A step along a track ends at its half width; only a step across the tracks ends as the pads do, which keeps Mn_d for a single step.
     - The router's own spacing and area checks on every build, and drc of the cases in ``signoff/cases.toml`` and of ``bl_ha_1``.
   * - G2
     - The router gave up when moving the failed net to the front repeated an earlier order, so gates that route in another order failed. Four of the review's generated static gates (up to three devices in series) failed this way.
     - medium
     - After a repeated order the router tries orders shuffled with the round's number as seed, up to 200 rounds, and names the count of distinct orders it tried. Three of the four route now. The fourth still fails, and its netlist was not kept, so it is not a listed case.
     - The unroutable-net case of ``tests/test_route.py`` and the own cases of ``signoff/cases.toml``.
   * - G3
     - Each of the three solver steps could run to 400,000 conflicts. On a 28-device mirror adder (``tests/cases/mirror_adder.cdl``), in one run, the wire step took 316 s to prove its optimum and the track step 134 s, against the 10 s build bar that ``bl_fa_1`` must meet.
     - medium
     - The wire and track steps stop after 5,000 conflicts each and start from the order of the step before, so they can only improve it. The break step keeps its limit. On the same adder the two steps take 6.3 to 9.5 s and 10.0 to 12.6 s over three builds, and the wire estimate is 104 half pitches against the proven 97. The build still takes 26.3 s (median), over the bar, which stays open until ``bl_fa_1`` is built (``plan:generator:order_time``).
     - ``tests/test_order.py`` (break counts of the duals and the half adder's hand count, the same order from runs with different hash seeds).
   * - G4
     - A netlist with a source or drain on VDDA or VBIAS, or with a bulk on a net other than the row's tap, was built without an error, though the slice cannot join that node or body to the named net. Only LVS would have found it.
     - medium
     - The order refuses a source or drain on a supply other than its row's rail and a bulk other than that rail, naming the device.
     - ``tests/test_order.py`` with ``tests/cases/drain_on_vdda.cdl`` and ``tests/cases/nmos_bulk_on_vbias.cdl``.
   * - G5
     - A gate longer than the pitch holds with a contact on each side (pitch - 2 Cnt_f - Cnt_a = 0.62 um) was placed, and its contacts broke Cnt_f.
     - medium
     - The placer refuses a longer gate and names the longest that fits.
     - ``tests/test_layout.py``: ``nand2_long_gate`` at 0.62 um is built (and passes drc and lvs in ``signoff/cases.toml``), ``nand2_too_long_gate`` at 0.63 um is refused.
   * - G6
     - The no-shared-gate refusal also stops a netlist built of transmission gates alone.
     - low
     - Kept, since the half adder's issue asks for it. A flip-flop passes it because its inverters put one gate net in both rows. ``doc/layout_generator.md`` says so.
     - The no-shared-gate case of ``tests/test_order.py``.
   * - G7
     - A diffusion node too narrow for a contact failed with the net's name alone, and a build that failed left the cell's earlier layout, GDS and LEF in ``build/``, where a later step could take them as the new build's.
     - low
     - The message names the devices, the width and the 0.30 um a contact needs. A build removes the cell's earlier views before it starts.
     - ``tests/test_layout.py`` (0.29 um refused, 0.30 um placed) and ``test_failed_route_writes_no_layout`` in ``tests/test_route.py``.
   * - H1
     - A flip-flop in the kit's style has a gate net with one NMOS and one PMOS, so one gate column, whose NMOS stack needs the clock on one side and the reset on the other while its PMOS stack needs the other clock phase beside it. A whole-stack rule leaves such a cell with no order, and on a 4:1 multiplexer whole stacks cost 9 breaks against 6.
     - high
     - A split stack is a cost in the objective, counted with the breaks, and the build log names each one. Ordering is done per channel-connected component and then along the row.
     - ``test_flip_flop_orders_with_its_split_stacks_named`` (``tests/cases/tff_reset.cdl``, where one of x5, x6 and y3 must split) and ``test_stacks_that_can_stay_whole_are_not_split`` (mirror adder, NAND3) in ``tests/test_order.py``; ``mux4`` (six split stacks, named in its build log) passes drc, lvs, pex and lef in ``signoff/cases.toml``. The flip-flop case orders but does not route, and is listed (``cases:drc:tff_reset``).
   * - H2
     - The CI took 24 minutes on two cores for three slices and three kit cells. As the characteriser stood, the full adder (8 to 16 minutes), the counter bit with the kit's flip-flop (17.5), the buffers and XOR (3) and the adder bench (4.4) bring it to 54 to 61 minutes, before centres on the new cells (14 to 20) and the lookahead group at one side state per arc (58 to 87).
     - high
     - One deck for each input and held state, measuring every output that the edge switches (the half adder needs four decks a corner for its six side states). reltol 1e-4 with chgtol 1e-16 and a step of 1/50 of the run, half the Newton iterations of the earlier setting. Workers follow the processor affinity. The search of each ngspice log for error lines, quadratic in the log's length, is linear. Fault builds are scoped (H3). A budget table of every planned cell and bench, with a plain statement where it passes 45 minutes. No check, grid point or corner is cut.
     - The budget table in ``doc/characterisation.md``, the wall and CPU time and ngspice points that every CI stage prints, and the 2-core CI runs named in that document.
   * - H3
     - The half_load fault patches the deck writer that every cell uses. Recharacterising the whole library for it costs 22 to 30 minutes on two cores, and copying one cell's Liberty over ``lib/`` drops the other cells, whose arcs items then fail, so an empty patch would be caught too.
     - high
     - ``make splice SPLICE=bl_inv_1`` characterises bl_inv_1 alone and writes copies of the committed Liberty with that cell replaced. The fault names ``arcs:bl_inv_1/typ_1p20V_25C/delay/A-Y/rise``. The rule fault rebuilds bl_inv_1 alone and names ``drc:bl_inv_1``.
     - The faults check of ``signoff run signoff/bitloom.toml`` (in the 2-core CI run of 3da1096, half_load was caught by that item, 25.44 ps in the table against 34.24 ps in ngspice at 18.6 ps and 8 fF), ``test_half_load_build_with_an_empty_patch_is_not_caught`` in ``tests/test_faults.py`` (the fault's own build with no patch passes signoff's rebuilt check and keeps all three cells), and the splice cases of ``tests/test_characterise.py``.
   * - H4
     - With ``ortools>=9.8`` and a fresh environment in every CI, an order stopped at a conflict limit moves with a new solver release, and the rebuilt check fails on a landing that changed nothing.
     - medium
     - ortools 9.15.6755 and networkx 3.6.1 are pinned in ``pyproject.toml`` and named in the first line of each layout Tcl. Models are built with devices, nets and components in name order, and of an order and its mirror image the one whose device names come first is kept.
     - The rebuilt check of ``layout/*.tcl``; ``test_same_cdl_gives_identical_tcl`` (inverter and mirror adder, fresh processes with different hash seeds) and ``test_first_line_names_the_pinned_versions`` in ``tests/test_magic.py``; ``test_equal_cost_orders_give_one_result_on_every_run`` and ``test_mirror_image_with_the_first_names_is_kept`` in ``tests/test_order.py``.
   * - H5
     - An order that stopped at its limit and an order that proved nothing better were logged alike, a failed step fell back to the order of the step before, and the 40-device size target tested neither the counter bit (about 44 devices) nor the lookahead group (about 80).
     - medium
     - Each step logs proven, at its limit, or no order, and a step that finds no order fails the build naming the step. Orders that exceed the routing channel or the device window are refused before routing. The objective is written once, in ``doc/layout_generator.md`` and ``bit_loom/order.py``. The cases grow to a 38-device flip-flop and an 80-device lookahead group.
     - ``test_step_stopped_at_its_limit_keeps_its_order_and_says_so``, ``test_search_with_too_few_conflicts_fails_naming_its_step``, ``test_order_over_the_channel_is_refused_before_routing`` (5 tracks ordered, 4 refused) and ``test_order_wider_than_the_window_is_refused_with_the_fewest_slots`` in ``tests/test_order.py``; the build benchmarks of ``.ci/run``.
   * - O1
     - The note's channel of 10, the Metal1 tracks clear of the rails at a column with no contact, is far above what the router can use. Of 33 arrangements of fixed component orders that the review routed, the 13 that needed 5 to 7 tracks all routed and the 20 that needed 8 to 10 all failed after 16 to 56 s, and every one of the 20 passed the refusal.
     - high
     - The channel counts the nets that can pass a contacted column: the 2 Metal1 tracks of the middle channel and Metal2 on every other one of the 10 tracks between the rails, 7 in all, derived in the template and printed by ``bit-loom template``. The flip-flop case that needs 8 tracks is now refused after ordering, in 8.46 s in the build benchmarks of the 2-core CI run of this change, where a build in a channel of 8 failed routing after 43.5 s.
     - ``test_flip_flop_over_the_channel_is_refused_with_the_fewest_tracks`` (``tff_reset``, 8 tracks against 7) and ``test_order_over_the_channel_is_refused_before_routing`` (the mirror adder in channels of 5 and 4) in ``tests/test_order.py``; ``tff_nand`` orders in 7 tracks, routes, and passes drc, lvs, pex and lef in ``signoff/cases.toml``.
   * - O2
     - The note had no width limit. The review's 78-device lookahead group of AOI and OAI stages needs at least 48 slots, because its PMOS graph's odd vertices force breaks, against the 43 that the 44.8 um window holds, and the review's order of 51 slots was refused by the placer only after ordering. At the 1.00 um gate pitch the plan's 20 to 30 um for the lookahead cell cannot be reached, and a counter bit needs at least 22 slots.
     - high
     - A count refusal before ordering (gate columns, and each row's fingers plus its forced breaks) and the window as a hard limit of the row step, which proves when no order fits and names the fewest slots. The lookahead cell as planned does not fit the slice, and stays open until the plan splits it or changes the pitch (``plan:cell:bl_cla4_1``).
     - ``test_netlist_over_the_window_by_its_least_slots_is_refused_before_ordering`` (``cla_group``, 46 slots against 43), ``test_least_slots_just_past_the_window`` (14 slots fit, 13 refused) and ``test_order_wider_than_the_window_is_refused_with_the_fewest_slots`` (``mux4`` in a 17-slot window, 20 needed) in ``tests/test_order.py``; ``cla_group`` stands in ``signoff/pending``.
   * - O3
     - Written per point, as the landed track step counted, the channel bound made the row steps about ten times slower: 38.7 s and 62.9 s against 3.7 s and 6.1 s on the review's counter bit.
     - medium
     - The bound is a cumulative constraint over the spans, and is built only when the best order without it needs more tracks than the channel.
     - The step times of each build log; the mirror adder's two bounded row steps take 0.06 and 0.03 s in a channel of 5 (``test_order_over_the_channel_is_refused_before_routing``).
   * - O4
     - The plan still ranks tracks last, says that fewer tracks outrank fewer breaks below three breaks, that the 55 um width makes breaks cheap, that series stacks are kept whole, and gives 10 s for a 28-device build where the issue aims at 5 s. The note settled only mirror-image ties by name, while the issue asks for all, and said that transmission-gate devices take one-sided slots, where they pair with the opposite-phase devices of their own component.
     - medium
     - The note states the tie rule as coded (mirror images by device names, other ties by the pinned solver's search on models built in name order) and how transmission gates pair. The plan's sentences stand outside this repository and stay open (``plan:doc:ordering_plan``).
     - ``doc/layout_generator.md``; ``test_mirror_image_with_the_first_names_is_kept`` and ``test_equal_cost_orders_give_one_result_on_every_run`` in ``tests/test_order.py``.
   * - F1
     - The first Liberty of ``bl_fa_1`` took each table entry from the slowest of the arc's held states, with that state's slew. Where the slowest state changed across a table its slews bent, and the first ``make centres`` of the cell, on the 8-core machine before e742a30, found 4 of 5120 centres over 5 % at the typical corner, all rise slews of CI to S under ``when (!A&!B)|(A&B)`` (worst 5.7 % at 0.952 ns and 1.5 fF). The CO slew of the carry chain differed by up to 8.6 % between the two held states of CI to CO, which the Liberty could not show. The screening kept all 24 pin decks of the cell, so it saved nothing.
     - high
     - Every held state of a pin that switches an output in several is a timing group of its own, with the ``when`` of that state, and the screening is gone. The Liberty of ``bl_inv_1``, ``bl_ha_1`` and the kit cells is unchanged, since each of their arcs already had one state.
     - ``make centres`` in every CI run (no centre over 5 % in 8000 a corner, ``bl_fa_1`` at most 3.4 %), ``test_full_adder_arcs_each_hold_one_state_under_its_own_when`` and ``test_pin_with_several_held_states_gets_a_group_for_each`` in ``tests/test_characterise.py``, and the arcs check of ``signoff run signoff/bitloom.toml``.
   * - L1
     - The flat 4-bit lookahead form, one inverting complex gate per carry from the nine inputs (48 or 56 devices), has G0, P0 and C0 driving all four carry gates, and the generator proves at least 10 routing tracks against the channel's 7. Fingered sizings also need 44 to 53 slots against 43.
     - high
     - The 4-bit group is two slices of a 2-bit group cell, ``bl_cla2_1`` (C1 = G0 + P0 C0, C2 = G1 + P1 G0 + P1 P0 C0), in the two-level form.
     - ``tests/cases/cla2.cdl``, the 2-bit group at its own sizing (``doc/sizing.md``): 20 devices in 13 slots, its order 5 of the channel's 7 tracks, built in ``make cases`` and passing drc, lvs, pex and lef in ``signoff run signoff/cases.toml``. The cell's own build and sign-off are open (``plan:cell:bl_cla2_1``).
   * - L2
     - The characteriser counts each output's held states over its own function's inputs: a lookahead cell of nine inputs has C1 5, C2 21, C3 85 and C4 341, 452 a corner and about 44,700 transient points, where the budget counted 9 decks.
     - high
     - ``bl_cla2_1`` has 5 inputs and 26 held states a corner, is characterised once and used twice.
     - The scratch characterisation of ``cla2`` (26 decks a corner) and the lookahead row of the budget table in ``doc/characterisation.md``, costed from it.
   * - L3
     - The Python environment and the build benchmarks add about 3.3 minutes of wall time that no CPU figure counts, and 100 core-minutes at 85 % use on 2 cores is 61.8 minutes in all. By the budget table's figures, with an 8 by 8 grid, everything but the lookahead cell came to about 91 core-minutes.
     - high
     - ``make test`` is held to 90 core-minutes with the uncounted stages' wall time in the table, every planned cell costed from its deck count, the levers named with their savings, and a shortfall stated in ``signoff/pending``. The table is taken from a run with nothing else on the machine. The levers: the grid of the centres study (8 by 7, 56 points where there were 99, the smallest that keeps a margin to the 5 % bar), one pool over both configurations and corners, no bench run twice, pytest on every core, and the simulator settings study carried on.
     - The budget table in ``doc/characterisation.md`` from the 2-core CI run named there, and ``plan:budget:ci_2core`` in ``signoff/pending``.
   * - L4
     - For G1 to C4 through C2, the 11 held states of P1, G0, P0 and C0 reach C4 only through C2 and would form one class under a rule that merges states by a buffered node's value, but G1 fall to C4 fall is 394.5 ps in the fastest and 499.7 ps in the slowest at tt, so a table taken on one member is about 20 % fast.
     - high
     - No node-level class rule. With the 2-bit cell every held state keeps its own timing group, as F1 made the rule for every cell.
     - ``test_pin_with_several_held_states_gets_a_group_for_each`` in ``tests/test_characterise.py`` and the centres of ``cla2`` in its scratch characterisation (none over 5 %). signoff's arcs check on ``bl_cla2_1`` is open with the cell (``plan:cell:bl_cla2_1``).
   * - L5
     - Transmission-gate latches with one local clock pair, RESET_B on both latches and the XOR on the slave nodes is the shape of ``tests/cases/tff_reset.cdl``, which the channel refuses at 8 tracks; a template of 5.46 um gives 8 tracks but costs 0.42 um of every slice.
     - high
     - Order probes of alternative topologies before the counter bit is built, the first that fits 7 tracks taken; a taller template only after its own review.
     - The first probe, the reset in the feedback NAND of each latch as in ``tests/cases/tff_nand.cdl`` with the XOR taking the slave node, built in 7 of the 7 tracks and became ``bl_tcnt_1`` (``doc/sizing.md``), which passes drc, lvs, pex and lef of ``signoff run``. ``tff_reset`` stays a listed case (``cases:drc:tff_reset``).
   * - L6
     - With C2 a pin that also feeds C3 and C4 inside one slice, C0 to C4 with every P high and every G low, C4 at 5 fF, takes 298 ps with C2 at 5 fF and 382 ps at 30 fF (tt rise, +28 %), while the Liberty table is indexed by C4's load only.
     - medium
     - In the two-slice group C2 is a real net between the slices, whose load the STA sees.
     - Open: the adders bench and the routed block's STA once the lookahead adder is built (``plan:bench:adders``, ``plan:block:column_demo``).
   * - L7
     - A single 4-bit cell kept pending until it fits never fits by L3, and a patch that swaps G3 and G0 in a CDL that builds no library cell cannot fail logic.
     - medium
     - The two-slice group is the design. Its fault swaps G1 and G0 in ``cells/bl_cla2_1.cdl``, and no row stands for a single 4-bit slice.
     - Open: the fault entry when ``bl_cla2_1`` lands (``plan:fault:lookahead_g_swap``); ``signoff/pending`` names the 2-bit cell and its G1 and G0 swap.
