# Characterisation

The timing and power views of every slice come from our own ngspice runs on the netlist that `signoff extract` writes, with the kit's models loaded the way `signoff` loads them. `bit-loom characterise CONFIG` reads the cells, corners and bias of a signoff configuration and writes one Liberty file per corner into `build/lib/`. `make views` copies the library's files to `lib/`, and the rebuilt check of `signoff run` holds the two equal. The same command on `signoff/kitref.toml` characterises the kit's `sg13g2_inv_1`, `sg13g2_xor2_1` and `sg13g2_and2_1` (the last two the kit's neighbours of `bl_ha_1`), and the reference check of that configuration holds the result to the kit's own tables.

## Runs

| item | value |
|---|---|
| netlist | `build/extracted/CELL.spice` from `signoff extract`, Magic's C-only extraction |
| models | the kit's corner libraries (`cornerMOSlv.lib mos_tt` or `mos_ss`, the high-voltage, resistor, capacitor, HBT and diode sections) and `sg13g2_bondpad.lib`, with the PSP, r3_cmc and mosvar OSDI models loaded from a `.spiceinit` |
| corners | typ_1p20V_25C (tt, 1.20 V, 25 C) and slow_1p08V_125C (ss, 1.08 V, 125 C), read from the locked limits |
| thresholds | 50 % for delay, 20 % to 80 % for slew, as the kit's Liberty |
| driver | a straight ramp whose 20 % to 80 % time is the table's slew (the full ramp is the slew / 0.6) |
| simulator | gear integration, reltol 1e-4 with chgtol 1e-16, a step of at most 1/50 of the run |
| grid | 8 input slews by 7 loads over the kit's range, from `template/grid.toml` (section Grid) |
| workers | one per core that the process may run on (`taskset` narrows them), or `--jobs N` (`make JOBS=N`); each has its own folder under `build/characterise/` and one ngspice thread. One pool takes every deck of every configuration named and both corners, longest first |

A deck drives one input with every other input of the cell held, and measures every output that the input switches in that state. For the half adder, A with B high switches S and CO, so one deck gives the S arc under `when B` and the CO arc, and the six side states of the cell need four decks. Every output of a deck is loaded with the point's load, as `signoff` loads every output in its own arc runs. This matters where outputs share a node. In bl_ha_1 the NAND node X drives both the CO inverter and the S stage, and the inverter's gate-drain capacitance couples the CO edge back onto X. An unloaded CO switches fast and slows X most, so the S delays under `when B` came out up to 4.3 % higher when CO was left unloaded, as the earlier decks did. An input that an output's function does not read is held at 0 for that output's arcs. A deck loads the models once and sweeps its points in a control loop.

Every pin state's deck is swept over the whole grid. A pin that switches an output in several held states of the other inputs gets one timing group for each, under a `when` of that state, so that each table holds one state's figures. The full adder's S from A has four groups (`!B&!CI`, `B&CI`, `!B&CI` and `B&!CI`), and its CO from A two. A pin with one such state has no `when`. At each point the input rises and later falls, and each edge gets a window of the ramp plus a settling time (0.5 ns, 25 ns per pF of load and two ramps). Every output must be within 2 % of the supply of its rail at the end of each window. Points where one is not, or where a measure failed because an output had not yet crossed its threshold, run again with windows two, four and eight times as long. A point that still fails after that stops the run with the deck's name and the point's slew and load. A deck whose output is missing, cut short or garbled, or in which ngspice reports an error, fails with its name, and nothing is written.

`bit-loom characterise --cell CELL --splice lib` (`make splice SPLICE=CELL`) characterises the named cells alone and writes copies of the committed Liberty files into `build/lib/` with exactly those cell groups replaced and every other line kept. The half_load fault builds with it, so that it recharacterises bl_inv_1 alone while the other cells keep their committed tables.

### Simulator settings

The step limit is a share of the whole run and not of the ramp, because a limit set by a fast ramp forces tiny steps over the long settling of a large load. The ramp's corners are breakpoints of the simulator. The settings were chosen on six decks of 99 points as f066408 wrote them (bl_inv_1 from A, and bl_ha_1 from A with B high to S and to CO, at both corners), run with each setting in turn against a converged reference run (reltol 1e-6, a step of 1/2000 of the run, which a run at reltol 1e-7 and 1/10000 matched within 0.1 %). Nearly all of a point's time is the transient, and 91 % of that is the evaluation of the PSP devices; loading the models takes 0.2 to 0.4 s a deck and the measures about 6 ms a point. The Newton iterations are given against the earlier setting, because they count the work exactly where CPU seconds vary by 20 % from run to run on a shared machine.

| setting | iterations | delay, most off the reference | slew, most off | energy, most off |
|---|---|---|---|---|
| reltol 1e-5, chgtol 1e-16, step 1/200 (until this change) | 1.00 | 0.17 % | 0.58 % | 0.37 fJ |
| reltol 1e-4, chgtol 1e-16, step 1/50 (now) | 0.48 to 0.50 | 0.97 % | 2.3 % (3.0 ps) | 1.6 fJ |
| reltol 1e-4, default chgtol, step 1/200 | 0.35 to 0.49 | 7.2 % | 46 % | 2.4 fJ |
| reltol 1e-4, trtol 0.5, chgtol 1e-16, no step limit | 0.84 to 0.93 | 0.13 % | 0.45 % | 0.32 fJ |
| trapezoidal integration, reltol 1e-4, chgtol 1e-16, step 1/200 | 0.50 to 0.59 | 1.6 % | 2.7 % | 20 fJ |
| reltol 1e-5 with settling windows fitted to the load (0.2 ns, 12 ns per pF, 1.5 ramps) | 0.94 | 1.5 % | 0.56 % | 18 fJ |

The default chgtol of 1e-14 C is larger than the charge on nodes of a few fF, which is where its large errors come from. Trapezoidal integration rings on the energy integrals. Shorter windows end some slow-corner edges at large loads up to 1.1 % of the supply off the rail, inside the 2 % settling test, so the next edge starts from the wrong level, and they save little because the step limit shrinks with the run. The setting now in use halves the work for at most 2.3 % on a slew and 0.97 % on a delay, well inside the 5 % or 2 ps to which `signoff run` holds the tables. A test holds the inverter's delays at 1.263 ns and 23.4 fF, the point of the grid where the two settings differ most (0.84 % at the slow corner), within 1 % of a deck with the earlier setting. The accuracy checks before and after the change are given under Run time.

The study was carried on with trtol, the integration method and its order, on the same bar of 1 % on every delay. `benches/settings/run_settings.py` runs each setting on six decks of 99 points, bl_inv_1 from A, bl_ha_1 from A with B high and bl_fa_1 from CI with A low and B high, each at both corners, and compares all 1980 output edges with the converged reference. The reference moved no delay by more than 0.02 % against reltol 1e-7 and a step of 1/10000, the full adder's decks included. Each deck ends with ngspice's `rusage` counts, so the work is counted in Newton iterations, which the table gives against the setting in force (492,273 iterations). The runs were made under `taskset -c 4,5` on the working tree of this change, before the grid changed.

| setting, with reltol 1e-4, chgtol 1e-16 and a step of 1/50 unless named | iterations | delay, most off | slew, most off | energy, most off | input capacitance, most off |
|---|---|---|---|---|---|
| gear, trtol 7 (the default, in force) | 1.00 | 0.97 % | 2.31 % | 1.63 fJ | 0.74 % |
| gear, trtol 1 | 1.59 | 0.19 % | 0.70 % | 0.49 fJ | 0.17 % |
| gear, trtol 3 | 1.23 | 0.47 % | 1.60 % | 0.91 fJ | 0.37 % |
| gear, trtol 8 | 0.97 | 0.97 % | 2.42 % | 1.76 fJ | 1.25 % |
| gear, trtol 10 | 0.92 | 1.13 % | 3.02 % | 2.05 fJ | 1.05 % |
| gear, trtol 20 | 0.79 | 2.20 % | 4.99 % | 3.13 fJ | 3.06 % |
| gear, maxord 3, 4 or 6 | 1.00 | 0.97 % | 2.31 % | 1.63 fJ | 0.74 % |
| trapezoidal, trtol 7 | 0.79 | 1.68 % | 2.90 % | 15.35 fJ | 15.72 % |
| trapezoidal, trtol 3 | 0.96 | 0.84 % | 2.04 % | 10.64 fJ | 11.44 % |
| gear, step 1/25 | 0.97 | 0.92 % | 2.31 % | 1.61 fJ | 1.85 % |
| gear, step 1/10 | 0.95 | 0.95 % | 2.31 % | 1.90 fJ | 6.21 % |
| gear, trtol 8, step 1/25 | 0.94 | 1.06 % | 2.48 % | 1.61 fJ | 3.23 % |

No setting saves much. maxord 3, 4 and 6 gave the same figures and counts as the default, and ngspice's transient code, as read in a public copy of its source, raises the gear order only from 1 to 2. Trapezoidal integration holds the delay bar only at trtol 3, for 4 % of the work, and is 6 to 15 times worse on energy and input capacitance. A step of 1/10 saves 5 % but moves the input capacitance by 6.2 %. trtol 8 holds the bar with the same worst delay (the inverter's fall at the slow corner, 1.263 ns and 23.4 fF) and saves 3 % of the iterations, but it moves the smallest slews. With it, the worst centre of the grid chosen below is 4.6 % (the fall slew of `sg13g2_inv_1` at 29.8 ps and 2.3 fF, typical corner) against 4.3 % with the default (a rise delay of `bl_inv_1`), in the runs of `make grid-study` on bend_8x7 at both settings. A saving of 3 % is not worth a third of the grid's margin to the 5 % bar, so the setting stays as it was. Only the inverter binds the bar: the setting in force is 0.97 % off on bl_inv_1, 0.47 % on bl_ha_1 and 0.19 % on bl_fa_1, and trtol 20 keeps bl_fa_1 at 0.40 % for 0.78 of its iterations. A setting chosen for each cell would change how the characteriser works, and was not tried. Only these six decks were measured.

## Figures

| figure | taken as |
|---|---|
| delay, slew | per output edge, from the input edge that causes it |
| side state | every held state of the other inputs in which the pin switches the output is swept, and each is a timing group of its own with the `when` of that state. A pin with one such state has no `when` |
| internal energy | the energy drawn from all supply and bias sources over the edge's window, less the leakage over the window and, when the output rises, less the load's C V². On a falling output the charge that the input edge couples through the gate returns to VDD, so fall_power can be slightly negative at small loads. The sum of rise_power and fall_power is the energy of a full cycle beyond the load's C V². Where one input edge switches several outputs (S and CO of a half adder), the C V² of every rising output is taken off and the rest is divided equally among them, so that a power tool adding up the outputs counts it once |
| pin capacitance | the charge drawn from the input source over the edge's window divided by the supply. The value is taken at the grid point nearest 96.6 ps and 1 fF (84.6 ps and 1 fF), the worst held state, and the range covers the whole grid |
| leakage | the power from all sources, inputs included, at the operating point of every input state. A high input feeds the gate leakage, which is counted as the cell's own |

## Grid

Every table has 8 input slews and 7 loads over the kit's range, 56 points where it had 99 before.

| index | points |
|---|---|
| slew (ns) | 0.0186, 0.04097, 0.08456, 0.1695, 0.3349, 0.6571, 1.285, 2.5074 |
| load (pF) | 0.001, 0.003613, 0.009638, 0.02354, 0.05559, 0.1295, 0.3 |

The points stand at a constant ratio of the slew plus 5 ps and of the load plus 1 fF, so they are close to log-spaced with steps that grow a little less at the high end. They are in `template/grid.toml`, which the characteriser reads and refuses when an index is missing, out of order or short of the kit's range. Each centre of a table cell is simulated afresh and compared with the table read there as a timer reads it (`bit-loom centres`, bilinear between the four entries), and no centre may be off by more than 5 %. Every CI run repeats this for every cell of `signoff/bitloom.toml` and `signoff/kitref.toml` at both corners.

### The centres study

A candidate grid is a file in `benches/grids/`, written by `benches/grids/make_grids.py`. `make grid-study GRID=benches/grids/NAME.toml` characterises both configurations on it and runs their centres, in `build/grids/NAME/`. The table gives the worst centre of each library and corner. Every run was made on the 8-core machine with the working tree of this change, at the simulator setting in force, while other runs shared the machine, which moves the time and never the figures.

| candidate | points | ours, typical | ours, slow | kit, typical | kit, slow | centres over 5 % |
|---|---|---|---|---|---|---|
| today_9x11, the grid before: the kit's 7 by 7 with 35 and 50 ps and 2, 4, 8 and 15 fF | 99 | -3.2 % | +3.4 % | -3.0 % | -3.2 % | none |
| kit_7x7, the kit's own points | 49 | -13.8 % | -13.2 % | -13.8 % | -14.2 % | 159 |
| log_7x7 | 49 | -5.6 % | -5.2 % | -5.3 % | -5.1 % | 12 |
| bend_7x7, 7 slews at a constant ratio of the slew plus 2 ps, 7 loads of the load plus 1.5 fF | 49 | +5.4 % | -4.7 % | +5.0 % | -4.7 % | 2 |
| log_7x8 | 56 | +5.2 % | -4.7 % | -4.6 % | -4.8 % | 1 |
| log_8x7 | 56 | -4.8 % | -4.9 % | -4.8 % | -4.5 % | none |
| bend_8x7, now in use | 56 | -4.3 % | -4.2 % | -4.0 % | -4.2 % | none |
| log_8x8 | 64 | -4.1 % | -4.3 % | +4.1 % | +4.0 % | none |

The today_9x11 figures are those of the 2-core run of a7c805f before this change, and bend_7x7 was run once the scan below had picked its offsets. Every worst centre of the candidates near the bar is a delay or slew of an inverter, `bl_inv_1` or `sg13g2_inv_1`, with a few slews of `bl_fa_1`. With a slow input the inverter's rise delay bends with the load, so a log-spaced table reads it low at 0.9 to 1.9 ns and 17 to 96 fF, and the smallest slews bend at 30 ps and 2 to 5 fF. The full adder's worst on the 7-slew grids is the rise slew of CO from B at 0.35 ns and 1.6 fF (log_7x8, +5.2 %).

The offsets were chosen on the two inverters alone, whose tables bend most, with `benches/grids/scan_inverters.py`, which runs both inverters on every pair of offsets for given counts and prints the worst centre of each library and corner (20 s a grid on two cores).

| slews by loads | slew offsets (ns) | load offsets (pF) | worst centre of the inverters |
|---|---|---|---|
| 7 by 7 | 0.05, 0.1, 0.2, 0.4 | 0, 0.002, 0.005, 0.01 | 8.1 % to 13.5 %: spreading the slews towards the top costs the small slews |
| 7 by 7 | 0, 0.002, 0.005, 0.01 | 0.0005 to 0.003 | 4.9 % to 6.1 %; best 0.002 and 0.0015 (bend_7x7) |
| 8 by 6 | 0, 0.005 | 0, 0.001, 0.002, 0.004 | 5.3 % to 7.0 %, none holds |
| 7 by 8 | 0, 0.005 | 0, 0.001, 0.002 | 4.7 % to 5.4 % |
| 8 by 7 | 0, 0.005, 0.01 | 0, 0.0005, 0.001, 0.002 | 4.3 % to 5.3 %; best 0.005 and 0.001 (bend_8x7) |

We took bend_8x7. No grid of 49 points holds: bend_7x7, the best 7 by 7 of the scan, misses by 5.4 % at the typical corner on the full run, and the 7 by 7 scans never came below 4.9 % on the inverters alone. Of the 56-point grids, log_7x8 misses on the full adder, log_8x7 holds with 0.1 % to spare, and bend_8x7 holds with 0.7 %, as much as log_8x8 of 64 points. The margin matters because the later cells are characterised on the same grid, and a setting that holds the simulator's own bar (trtol 8, section Simulator settings) moved the worst centre of bend_8x7 from 4.3 % to 4.6 %.

The grid was also tried on cells to come. A scratch configuration of the kit's `sg13g2_buf_2`, `sg13g2_buf_8`, `sg13g2_nand2_1`, `sg13g2_nor2_1`, `sg13g2_a21oi_1` and `sg13g2_mux2_1`, the neighbours of the buffers and of the gates that the lookahead and XOR cells are made of, and the lookahead case `cla2` (section Budget) have no centre over 5 % on bend_8x7 at either corner. Their worst is 4.3 % (a fall slew of `sg13g2_a21oi_1` from B1 at 29.8 ps and 2.3 fF, typical corner), and that of `cla2` 4.4 % (a rise slew of C2 from G1 at 0.496 ns and 2.3 fF, slow corner).

The 9 by 11 grid before this change came from the centres too. In their first run, on the kit's points with one added load of 8 fF and with the looser simulator settings of that day (reltol 1e-4, a step of 1/20 of the ramp), 12 of the 168 centres of `bl_inv_1` at the typical corner missed 5 %, the worst a rise delay at 1.885 ns and 4.5 fF, 8.3 % (11.3 ps) under ngspice.

Until the full adder, an arc took at each grid point the slowest of its held states, with that state's slew and energy, and only the states that could be the slowest were swept. Where the slowest state changed across a table, the slews bent there, and in the first `make centres` of `bl_fa_1` in that form, on the 8-core machine before e742a30, its Liberty missed 5 % at 4 of its 5120 centres at the typical corner, all of them rise slews of CI to S under `when (!A&!B)|(A&B)` (worst 5.7 %, at 0.952 ns and 1.5 fF). A scratch configuration of the kit's `sg13g2_xor2_1`, `sg13g2_a21oi_1` and `sg13g2_mux2_1` had missed in the same way (7.9 %, a rise slew of `sg13g2_mux2_1` from A1). The screening of states had saved nothing on the full adder, whose 24 pin decks were all swept. With one group for each held state, `make centres` finds no centre over 5 % in 8000 a corner, and the worst of `bl_fa_1` is 3.4 % (a fall slew of CI to S at 0.485 ns and 1.5 fF, slow corner). The kit's three cells in the same scratch configuration, run again with `bit-loom characterise` and `bit-loom centres` after the change on the 8-core machine, have no centre over 5 % in 4800 a corner either (worst 3.1 %, a fall slew of `sg13g2_a21oi_1` from B1 at 73 ps and 1.5 fF, slow corner).

## Run time

`bit-loom characterise` and `bit-loom centres` print a line at every tenth of the decks of each pool run (decks done, points, seconds), and at the end the points, the time and the time a point that one worker spends in ngspice, wall and CPU. The pool has one worker for each core that the process may run on, so under `taskset -c 0,1` it has two. It used to take the machine's core count, eight, which put four ngspice processes on each core and made the printed time a point 3.7 times too high. A deck runs its points one after another, so the pool is only busy when there are many decks, and the last decks of a run often leave a core idle.

Reading an ngspice log cost as much as simulating it for a small cell, because the search for error lines began with `.*` and took time quadratic in the log's length (1.3 s for the 195 kB log of a 99-point inverter deck). The search is linear now.

### Before and after

Each row is a stage of `taskset -c 0,1 bash .ci/run` on a clean clone. Before is the 2-core run that set off this work (24 minutes, three slices and three kit cells), and after is the run of commit 3da1096. The CI log gives every stage's wall and CPU seconds and the ngspice points that it printed.

| stage | before | after, wall | after, CPU | ngspice points |
|---|---|---|---|---|
| python environment | 72 s | 78 s | | |
| build benchmarks | not run then | 93 s | | |
| build | 22 s | 41 s | 41 s | |
| characterise (our cells and the kit's, Verilog, datasheets, comparison) | 389 s (259 s and 130 s) | 154 s | 288 s | 2438 (1400 and 1436 before) |
| centres | about 319 s (201 s and 118 s) | 93 s | 179 s | 1966 |
| pytest | 112 s | 180 s | 198 s | not printed |
| signoff bitloom | about 423 s in all, 346 s of it the fault runs | 110 s, 37 s of it the fault runs | 194 s | not printed |
| signoff kitref | | 12 s | 22 s | not printed |
| signoff cases | | 25 s | 40 s | not printed |
| whole run | 24 min | 13.1 min | 18.9 min | |

| figure | before | after |
|---|---|---|
| time a point in a worker, our cells | 370 ms (two cores over 1400 points) | 151 ms (150 ms of CPU) |
| time a point in a worker, kit cells | 181 ms | 80 ms (79 ms of CPU) |
| kit reference medians, typical and slow | 2.54 % and 2.10 % | 2.35 % and 1.95 % |
| worst centre, our cells, typical and slow | 3.1 % and 2.9 % under ngspice | 3.2 % and 3.1 % under ngspice |
| worst centre, kit cells, typical and slow | 2.7 % and 2.8 % under ngspice | 3.0 % and 3.2 % under ngspice |
| signoff arcs, liberty, logic and reference | pass | pass |
| second simulations (`tests/test_second_simulation.py`) | pass | pass |

pytest has grown since the run before by the ordering cases and by the tests of this change. The accuracy rows before come from `make test` on a clone of f066408 on the 8-core machine, and after from the 2-core CI run of commit 3da1096. The kit reference medians are those of `signoff run signoff/kitref.toml`, and every worst centre is a rise delay or slew of an inverter at the slowest or a fast input slew and a small load, where the tables bend most.

### With the full adder

The 2-core run of commit e742a30, which adds `bl_fa_1`, its carry chain bench and its kit comparison, took 34.4 minutes against 13.1 for 3da1096.

| stage | 3da1096, wall | e742a30, wall | e742a30, CPU | ngspice points |
|---|---|---|---|---|
| python environment | 78 s | 76 s | | |
| build benchmarks | 93 s | 123 s | | |
| build | 41 s | 85 s | 83 s | |
| characterise | 154 s | 656 s | 1244 s | 4853 (3419 ours, 1434 kit) |
| centres | 93 s | 571 s | 1086 s | 3912 |
| pytest | 180 s | 277 s | 286 s | not printed |
| signoff bitloom | 110 s | 235 s | 422 s | not printed |
| signoff kitref | 12 s | 13 s | 22 s | not printed |
| signoff cases | 25 s | 28 s | 45 s | not printed |
| whole run | 13.1 min | 34.4 min | 53.1 min | |

A point of `bl_fa_1` takes 316 ms of CPU in a worker, against the 290 ms that the budget's fit gave for 28 transistors. Its 12 pin decks a corner are all swept (2376 points) and its centres take 1920 more. The carry chain bench runs three times, at both corners in `signoff run` and at the typical corner in pytest, about a core-minute each. The build stage grew by the listed case `fa_lone_fingers`, whose router gives up after 36 s.

### Budget

The plan allows 45 minutes on two cores, so that the CI stays under 60. Each row is in core-minutes, the CPU time of the work. Measured rows come from the CI stages above. Estimated rows take CPU time a point from the cells measured now, which fits 10 ms a point for each transistor plus 10 ms (bl_inv_1 28 ms, `sg13g2_and2_1` 67 ms, `sg13g2_xor2_1` 85 ms, bl_ha_1 142 ms, in `characterise --cell` runs of commit 93ff85b on the 8-core machine). Centres run the same decks on the 8 by 10 midpoints of each table, 80 points a deck, and the signoff of a slice (drc, lvs, abutment, logic, arcs) costs about 1.1 core-minutes, the third of the signoff bitloom stage of 3da1096 without its faults.

| item | core-minutes | basis |
|---|---|---|
| today's CI: build, characterisation, centres, pytest and three signoff runs | 53.1 | measured, the CPU time of the stages of e742a30 above; the whole run took 34.4 minutes on two cores |
| of which bl_fa_1 with its carry chain bench and kit comparison | 37 | measured, the stages' CPU of e742a30 less that of 3da1096: characterisation 16, centres 15, signoff 3.8, pytest 1.5, build 0.7; estimated at 13 to 23 before it was built |
| bl_tcnt_1 and `sg13g2_dfrbp_1` with the ripple counter bench | 30 | estimated: about 400 delay points and 650 constraint runs a corner for each flip-flop (the plan's count) at 0.3 s, centres of the four delay decks of each, signoff 2.2, the bench 0.5 |
| bl_buf_2 and bl_buf_8 | 3.1 | estimated: one arc each, 366 points at 0.05 s and 0.1 s, signoff 1.1 each |
| bl_xor2_1 | 4.2 | estimated from the kit's `sg13g2_xor2_1` measured here: 1448 points at 0.13 s with centres, signoff 1.1 |
| bl_tiehi, bl_tielo and bl_fill | 2.4 | estimated: no arcs; leakage and signoff of a slice, 0.8 each |
| bl_cla4_1 with 9 pin decks | 46 | estimated: about 80 transistors at 0.81 s a point, 1782 points and 1440 centres, signoff 2; it holds only if its held states are cut to one a pin by the cell's structure |
| the block flow (OpenROAD and signoff routed) | 12 | estimated from the flow's own `gcd` on ihp-sg13g2, which took 9.4 core-minutes here (6.4 minutes on two cores), with 2 for the block's drc and lvs |
| cocotb vectors on the gate-level and routed netlists | 1 | estimated: 512 vectors twice in Icarus |
| adder bench at two corners | 4.4 | estimated: the design review's 8.8 core-minutes at the earlier simulator setting, halved |
| noise bench at two corners | 4 | estimated: extracted counter slices and a dummy amplifier over a span like the adder bench's |
| all | 160 | |

Today's CI is measured and the rest adds 107 core-minutes, 54 minutes on two cores, so the whole CI comes to about 88 minutes on two cores. That is past the plan's 45 minutes and past the 60-minute limit. Without bl_cla4_1 it comes to about 65 minutes, still past both. The full adder came in at 37 core-minutes against an estimate of 13 to 23, so the estimates of the cells not yet built may be low as well. The two cores are not always both busy, because a cell's last decks often run alone, so these projections are the least it can take. No check, grid point or corner is cut for the budget. It can only be met by changing cells: bl_cla4_1 is the largest item and does not fit the slice as planned (`signoff/pending`), and the flip-flops come next. The shortfall stands in `signoff/pending` as `plan:budget:ci_2core`.
