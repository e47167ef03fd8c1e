# Characterisation

The timing and power views of every slice come from our own ngspice runs on the netlist that `signoff extract` writes, with the kit's models loaded the way `signoff` loads them. `bit-loom characterise CONFIG` reads the cells, corners and bias of a signoff configuration and writes one Liberty file per corner into `build/lib/`. `make views` copies the library's files to `lib/`, and the rebuilt check of `signoff run` holds the two equal. The same command on `signoff/kitref.toml` characterises the kit's `sg13g2_inv_1`, `sg13g2_xor2_1`, `sg13g2_and2_1` (the kit's neighbours of `bl_ha_1`) and `sg13g2_dfrbp_1` (that of `bl_tcnt_1`), and the reference check of that configuration holds the result to the kit's own tables.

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
| passive pin capacitance | VDDA and VBIAS, inout pins that no device of a slice touches and nothing in the slice drives. Each is ramped from 0 to the supply and back at the grid slew nearest 96.6 ps (84.6 ps), with every other port at its bias and the outputs unloaded, and the charge from its source over each edge is divided by the supply. This is done in every input state, and a register is measured in each of its leakage states once their prelude has settled. The worst state gives each edge's figure, and the range covers the states |

Each passive pin's figure is compared with the sum of that port's capacitors in the extracted netlist, which is what it should be while every net that it couples to is held. The case in `tests/test_second_simulation.py` holds the rise and fall figures and both ends of their ranges within 2 % of that sum, for every slice at both corners.

## Registers

A cell with a register (an `ff` table in `cells/functions.toml`, or the `ff` group of a kit cell's Liberty) is characterised from transients that start in a settled state: the stored value with every input at its level. Each state is found once for each cell and corner by a prelude, which starts with the clear asserted, releases it, clocks the register once where the state must be 1, raises the clock with data that keeps the state where the clock must end high, and then sets the inputs, with 18.6 ps ramps 0.6 ns plus 25 ns per pF apart. The voltage of every inner net at the prelude's end goes into `.nodeset` lines, which steer each measured transient's operating point to that state, and the state's outputs must be within 2 % of their rails. `bl_tcnt_1` and the kit's `sg13g2_dfrbp_1` are characterised this way, on the same grid and settings as every other cell.

| figure | taken as |
|---|---|
| clock to Q and Q_N | two rising clock edges at each grid point with data that toggles the register, taking it from 0 to 1 and back, each edge with its window and the falling edge after it. The energy of a toggling edge is shared between the two outputs, as for a combinational pin that switches two outputs |
| clear to Q and Q_N | RESET_B falling with the register at 1, at both clock levels and both levels of T (four decks a corner). Each delay, slew and energy at each point is the greatest of the four states, because `signoff` holds a delay to the slowest side state that the arc allows. A table of the slowest delay's own slew mixed the states from point to point, and its slew missed 5 % between points (7.7 % on Q at 1.896 ns and 39.6 fF in `bit-loom centres signoff/bitloom.toml signoff/kitref.toml --cell bl_tcnt_1 --cell sg13g2_dfrbp_1` on the working tree before d6df2be, before this was changed) |
| clock energy | the clock pin's own groups: under the `when` in which a rising edge leaves the state alone, the rise and fall of an idle clock; under the `when` in which it toggles, a rise of 0 (its energy is in the outputs' tables) and the fall after a toggle, at the grid load nearest 23.4 fF |
| other pin energies | T rising and falling with the clock low and high (`when !CLK` and `when CLK`), and the release of RESET_B, 1-D over the input slew |
| pin capacitance | charge over swing from all these decks, the worst at the reporting point and the range over the grid |
| leakage | the power from all sources in every input state with each stored value that it allows (12 states of `bl_tcnt_1`), read 3 us after the last edge. On a first netlist of the counter bit at the slow corner, figures read 0.6 ns after the last edge were up to 27 times those at 3 us, and the two states that were read again at 10 us had moved by 0.5 % and 0.1 % |
| setup and hold of T | T rising and falling, with Q at 0 and at 1, on 3 by 3 tables of the constrained and the clock pin's slew, with both outputs at 23.4 fF. The Liberty takes the worse of Q = 0 and Q = 1 at each point (second review, S3) |
| recovery and removal of RESET_B | its release before (recovery) or after (removal) the clock edge, with T high |
| pulse widths | CLK high and low from both stored values, and RESET_B low at both clock levels, over the 3 constraint slews. A pulse is never shorter than its own full ramp, and a pulse that passes at that length is written as that length |
| minimum period | 16 rising clock edges at 50 % duty with T high, from Q = 0 and from Q = 1, at the grid slew nearest 96.6 ps (84.6 ps) and 23.4 fF; the worse of the two, as `min_period` on the clock pin, which OpenSTA checks (`benches/counter/min_period.tcl`) |

The constraint slews are the first, middle and last of the delay grid (18.6 ps, 334.9 ps and 2.507 ns), so the tables span the kit's range.

A constraint probe passes when each output that must switch is past half swing by its clock to output delay in the relaxed case plus 10 %, and ends within 2 % of the supply of its rail, and each output that must hold strays no more than 10 % of the supply from its rail. The period probe passes when every output is past half swing the right way at each next clock edge's 50 % point and has settled after the last. These are fixed criteria, and each search narrows to 1 ps. A search simulates the relaxed value first, which must pass and gives the reference delays, and a constraint that fails even relaxed stops the run with its arc's name; nothing is written as a zero. Each probe also gives a margin, the voltage by which it is inside the criterion, which is smooth in the constraint near the edge. The next value is the margin's zero by false position between the least passing and the greatest failing value, with the Illinois rule so that both ends move, or the midpoint where an end has no margin. The first point of a table searches a bracket of its own. The other points start from a bracket about the figure of the point before them, moved along the line through the two points before where there are two, and the second stored value starts from the first's figure at the same point. A bracket whose low end passes moves down at most four times before the search fails. The searches of every cell and corner run as rounds on the pool, one deck for each cell, corner and kind of search.

The ripple4 bench and the period run of `signoff/bitloom.toml` check the registers' figures by second simulations: four extracted counter bits in a ripple counter must count 20 HIT pulses from reset, and one bit must toggle on each of 16 edges at the Liberty's `min_period` and miss at 0.7 of it, on the characteriser's clock ramp and load. `python -m bit_loom.counter hand`, run after `signoff run` by `make signoff-bitloom`, holds `min_period` within a factor of 1.5 of the sum of clock to Q and the setup of T from the same Liberty.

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
| bend_7x7, 7 slews at a constant ratio of the slew plus 2 ps, 7 loads of the load plus 1.5 fF | 49 | +4.9 % | -4.9 % | -4.5 % | -4.6 % | none |
| log_7x8 | 56 | +5.2 % | -4.7 % | -4.6 % | -4.8 % | 1 |
| log_8x7 | 56 | -4.8 % | -4.9 % | -4.8 % | -4.5 % | none |
| bend_8x7, now in use | 56 | -4.3 % | -4.2 % | -4.0 % | -4.2 % | none |
| log_8x8 | 64 | -4.1 % | -4.3 % | +4.1 % | +4.0 % | none |

The today_9x11 figures are those of the 2-core run of a7c805f before this change, and bend_7x7 was run once the scan below had picked its offsets. Run again with trtol 8 (section Simulator settings), bend_7x7 misses at 2 centres, by up to 5.4 % (a rise slew of `bl_inv_1` at 31.2 ps and 2.5 fF, typical corner), and bend_8x7 holds at 4.6 %. Every worst centre of the candidates near the bar is a delay or slew of an inverter, `bl_inv_1` or `sg13g2_inv_1`, with a few slews of `bl_fa_1`. With a slow input the inverter's rise delay bends with the load, so a log-spaced table reads it low at 0.9 to 1.9 ns and 17 to 96 fF, and the smallest slews bend at 30 ps and 2 to 5 fF. The full adder's worst on the 7-slew grids is the rise slew of CO from B at 0.35 ns and 1.6 fF (log_7x8, +5.2 %).

The offsets were chosen on the two inverters alone, whose tables bend most, with `benches/grids/scan_inverters.py`, which runs both inverters on every pair of offsets for given counts and prints the worst centre of each library and corner (20 s a grid on two cores).

| slews by loads | slew offsets (ns) | load offsets (pF) | worst centre of the inverters |
|---|---|---|---|
| 7 by 7 | 0.05, 0.1, 0.2, 0.4 | 0, 0.002, 0.005, 0.01 | 8.1 % to 13.5 %: spreading the slews towards the top costs the small slews |
| 7 by 7 | 0, 0.002, 0.005, 0.01 | 0.0005 to 0.003 | 4.9 % to 6.1 %; best 0.002 and 0.0015 (bend_7x7) |
| 8 by 6 | 0, 0.005 | 0, 0.001, 0.002, 0.004 | 5.3 % to 7.0 %, none holds |
| 7 by 8 | 0, 0.005 | 0, 0.001, 0.002 | 4.7 % to 5.4 % |
| 8 by 7 | 0, 0.005, 0.01 | 0, 0.0005, 0.001, 0.002 | 4.3 % to 5.3 %; best 0.005 and 0.001 (bend_8x7) |

We took bend_8x7, which is not the smallest grid that holds. bend_7x7 of 49 points holds every centre today, but with 0.1 % to spare, and the 7 by 7 scans never came below 4.9 % on the inverters alone. A change of the simulator setting that holds the simulator's own bar, trtol 8, makes it miss by 5.4 %, so a change no larger than that would force the whole library and the kit reference to be characterised again on another grid, which this grid is chosen to avoid. Of the 56-point grids, log_7x8 misses on the full adder, log_8x7 holds with 0.1 % to spare, and bend_8x7 holds with 0.7 %, as much as log_8x8 of 64 points, and keeps 0.4 % under trtol 8. bend_7x7 would have saved 7 points of 56 a table, about 2.8 of today's 31.9 core-minutes and about 6 of the whole first release's.

The grid was also tried on cells to come. A scratch configuration of the kit's `sg13g2_buf_2`, `sg13g2_buf_8`, `sg13g2_nand2_1`, `sg13g2_nor2_1`, `sg13g2_a21oi_1` and `sg13g2_mux2_1`, the neighbours of the buffers and of the gates that the lookahead and XOR cells are made of, and the lookahead case `cla2` (section Budget) have no centre over 5 % on bend_8x7 at either corner. Their worst is 4.3 % (a fall slew of `sg13g2_a21oi_1` from B1 at 29.8 ps and 2.3 fF, typical corner), and that of `cla2` 4.4 % (a rise slew of C2 from G1 at 0.496 ns and 2.3 fF, slow corner). On bend_7x7 they hold too, at 4.8 % and 4.1 %. No flip-flop could be tried, since the characteriser has no sequential arcs yet.

The 9 by 11 grid before this change came from the centres too. In their first run, on the kit's points with one added load of 8 fF and with the looser simulator settings of that day (reltol 1e-4, a step of 1/20 of the ramp), 12 of the 168 centres of `bl_inv_1` at the typical corner missed 5 %, the worst a rise delay at 1.885 ns and 4.5 fF, 8.3 % (11.3 ps) under ngspice.

Until the full adder, an arc took at each grid point the slowest of its held states, with that state's slew and energy, and only the states that could be the slowest were swept. Where the slowest state changed across a table, the slews bent there, and in the first `make centres` of `bl_fa_1` in that form, on the 8-core machine before e742a30, its Liberty missed 5 % at 4 of its 5120 centres at the typical corner, all of them rise slews of CI to S under `when (!A&!B)|(A&B)` (worst 5.7 %, at 0.952 ns and 1.5 fF). A scratch configuration of the kit's `sg13g2_xor2_1`, `sg13g2_a21oi_1` and `sg13g2_mux2_1` had missed in the same way (7.9 %, a rise slew of `sg13g2_mux2_1` from A1). The screening of states had saved nothing on the full adder, whose 24 pin decks were all swept. With one group for each held state, `make centres` finds no centre over 5 % in 8000 a corner, and the worst of `bl_fa_1` is 3.4 % (a fall slew of CI to S at 0.485 ns and 1.5 fF, slow corner). The kit's three cells in the same scratch configuration, run again with `bit-loom characterise` and `bit-loom centres` after the change on the 8-core machine, have no centre over 5 % in 4800 a corner either (worst 3.1 %, a fall slew of `sg13g2_a21oi_1` from B1 at 73 ps and 1.5 fF, slow corner).

## Run time

`bit-loom characterise` and `bit-loom centres` print a line at every tenth of the decks of each pool run (decks done, points, seconds), and at the end the points, the time and the time a point that one worker spends in ngspice, wall and CPU. The pool has one worker for each core that the process may run on, so under `taskset -c 0,1` it has two. It used to take the machine's core count, eight, which put four ngspice processes on each core and made the printed time a point 3.7 times too high. A deck runs its points one after another, so the pool is only busy when there are many decks. One pool therefore takes every deck of the configurations and corners named (`make lib` and `make centres` name both configurations), the longest first by their points times the transistors of their cell plus one, so that the decks left for the end are short. Each run also prints the share of the workers' time spent in ngspice, and for each cell its transient points and ngspice CPU time, from which the budget below takes its measured rows. `.ci/stage` prints each stage's CPU time as a share of the cores that it may use.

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

### On the grid of the centres study

Before is `taskset -c 0,1 bash .ci/run` on a clean clone of a7c805f and after on a clean clone of 0cf1548, both with an empty HOME on this machine with nothing else running. The same commit a7c805f took 19.4 minutes and 32.4 core-minutes on the machine of the review after the full adder, so figures are only compared within one machine. Before, pytest failed its two interrupt tests, because the run was started with SIGINT ignored, and make test stopped there; its signoff stages were then run alone in the same clone. The cases stage printed 504 s of CPU for 29 s of wall time on two cores, which cannot be, so its CPU time is that of a second run of the stage (19 s of wall time). The tests now set their own SIGINT handler.

| stage | before, wall | before, CPU | after, wall | after, CPU | busy share of 2 cores, after | ngspice points, before and after |
|---|---|---|---|---|---|---|
| python environment | 73 s | | 60 s | | | |
| build benchmarks | 116 s | | 114 s | | | |
| build | 72 s | 72 s | 74 s | 75 s | 51 % | |
| characterise | 758 s | 1456 s | 390 s | 748 s | 96 % | 4853 and 2764 |
| centres | 587 s | 1125 s | 256 s | 507 s | 99 % | 3912 and 2076 |
| pytest | 299 s | 312 s | 131 s | 201 s | 77 % | |
| signoff bitloom, with the carry check after it | 239 s | 436 s | 182 s | 336 s | 92 % | |
| signoff kitref | 12 s | 21 s | 8 s | 15 s | 94 % | |
| signoff cases | 29 s | 31 s | 18 s | 29 s | 81 % | |
| whole run | 36.4 min | | 20.6 min | | | |
| make test | 33.3 min | 57.5 core-minutes | 17.7 min | 31.9 core-minutes | 90 % | |

The levers, each against the before run:

| lever | saving |
|---|---|
| grid of 8 by 7 (56 points) for 9 by 11 (99) | characterise and centres together 2581 s of CPU down to 1255 s, 22 core-minutes; 43 % fewer points characterised and 47 % fewer centres |
| one pool over both configurations and corners, longest decks first | characterise stayed at 96 % of the cores and centres went from 96 % to 99 %, about 8 s of wall time in the after run; it saves no CPU |
| no bench run twice | the carry chain bench left pytest, where its test took 61.8 s in a `--durations` run of the suite before this change |
| pytest on both cores | pytest 299 s of wall time down to 131 s, its CPU 312 s down to 201 s with the bench gone |
| simulator settings | none taken (section Simulator settings); trtol 8 would have saved 3 % of the iterations |
| the 2-bit lookahead cell for the 4-bit one | 26 held states a corner for 452 (review after the full adder, L2) |

A transient point of our cells and the kit's costs about 11 ms of CPU for each transistor of the extracted netlist, fingers counted, plus 14 ms, on two cores in the after run: `bl_inv_1` 36 ms, `sg13g2_and2_1` 72 ms, `sg13g2_xor2_1` 109 ms, `bl_ha_1` 170 ms and `bl_fa_1` 413 ms. The same points cost about 15 % less with four or eight workers on this machine (358 ms for `bl_fa_1` in `make views`), so a figure taken there is scaled by 1.15.

### With the counter bit

The counter bit and the kit's `sg13g2_dfrbp_1` came with the register characterisation. `taskset -c 0,1 bash .ci/run` on a clean clone of ac50854, with an empty HOME and nothing else on this machine, was green in 45.7 minutes, and make test took 43.5 minutes and 83.8 core-minutes. The after run of the section above is given beside it.

| stage | 0cf1548, wall | 0cf1548, CPU | ac50854, wall | ac50854, CPU | busy share of 2 cores | ngspice points |
|---|---|---|---|---|---|---|
| python environment | 60 s | | 49 s | | | |
| build benchmarks | 114 s | | 85 s | | | |
| build | 74 s | 75 s | 56 s | 56 s | 50 % | |
| characterise | 390 s | 748 s | 1675 s | 3276 s | 98 % | 9534 |
| centres | 256 s | 507 s | 374 s | 744 s | 99 % | 2936 |
| pytest | 131 s | 201 s | 132 s | 236 s | 89 % | |
| signoff bitloom, with the carry and period checks after it | 182 s | 336 s | 310 s | 604 s | 97 % | |
| signoff kitref | 8 s | 15 s | 41 s | 80 s | 98 % | |
| signoff cases | 18 s | 29 s | 19 s | 31 s | 82 % | |
| whole run | 20.6 min | | 45.7 min | | | |
| make test | 17.7 min | 31.9 core-minutes | 43.5 min | 83.8 core-minutes | 96 % | |

The two flip-flops take 50.8 core-minutes of it: `bl_tcnt_1` 1568 s of ngspice CPU characterised and 154 s of centres, `sg13g2_dfrbp_1` 1160 s and 166 s. Their 436 constraint searches (109 a cell and corner) took 5470 probes in 112 rounds, 2332 s of CPU, 426 ms a probe and 12.5 probes a search. Over all their transients, grid points and constraint probes together, a transient took 454 ms of CPU for `bl_tcnt_1` and 349 ms for the kit cell.

Two changes brought the registers there. Each was measured with `bit-loom characterise signoff/bitloom.toml signoff/kitref.toml --jobs 6` (or a search of its own where named) on the working tree before d6df2be, on the 8-core machine beside other work. Every probe first ran its own prelude from the clear, and the prelude was about 90 % of a probe's CPU (0.51 of 0.57 s for a setup probe of the first netlist of the counter bit at the slow corner). A probe now starts at the operating point of its state, steered by the node voltages at the end of one prelude for each state, cell and corner. That took the kit cell from 2031 s to 1268 s of CPU in a full run on six workers, and the counter bit from 2650 s to 1752 s, whose y inverter also grew between the two runs. The searches first bisected on the pass or fail verdict alone; with false position on each probe's margin, three setup searches of the first netlist at the slow corner took 34 probes where they had taken 43. Starting from the settled state moved the kit cell's hold of D rising by up to 55 ps at the typical corner and 119 ps at the slow one (-22 ps became -57 ps at the smallest slews), and every other constraint table by at most 13 ps. The earlier runs set the state by edges 1.2 ns before the measured one, and a hold search of that state at one point gave -22.3 ps after such a prelude and -56.5 ps from the settled state, with reference delays within 1 % of each other. We keep the settled state, which depends on no prelude timing, and `signoff run` passes the hold of both flip-flops at its grid point.

### With the passive pin capacitance

The capacitance of VDDA and VBIAS added one deck for each slice and corner, 108 transient points in all. These ten decks alone, run on the characteriser's pool with two workers under `taskset -c 0,1` on the tree of 0efed46, took 24.8 s of ngspice CPU, 20.0 s of it the counter bit's, whose 12 states each run their prelude again. `taskset -c 0,1 bash .ci/run` on a clean clone of 0efed46, with an empty HOME and nothing else running, was green in 66.4 minutes, and make test took 62.9 minutes and 119.7 core-minutes.

| stage | ac50854, wall | ac50854, CPU | 0efed46, wall | 0efed46, CPU | CPU, 0efed46 over ac50854 |
|---|---|---|---|---|---|
| python environment | 49 s | | 83 s | | |
| build benchmarks | 85 s | | 129 s | | |
| build | 56 s | 56 s | 101 s | 100 s | 1.79 |
| characterise | 1675 s | 3276 s | 2477 s | 4805 s | 1.47 |
| centres | 374 s | 744 s | 493 s | 978 s | 1.31 |
| pytest | 132 s | 236 s | 198 s | 341 s | 1.44 |
| signoff bitloom, with the carry and period checks after it | 310 s | 604 s | 413 s | 798 s | 1.32 |
| signoff kitref | 41 s | 80 s | 58 s | 109 s | 1.36 |
| signoff cases | 19 s | 31 s | 32 s | 52 s | 1.68 |
| whole run | 45.7 min | | 66.4 min | | |

Every stage took 1.3 to 1.8 times the CPU of the run of ac50854, those that run no passive deck too, and the kit's `sg13g2_dfrbp_1` took 1700 s of ngspice CPU against 1160 s for the same 3318 points. The passive decks are under 1 % of make test, so the rise is the machine's, and the budget below keeps the measured rows of ac50854. On the machine of this run, today's CI passes the 60-minute limit by 6.4 minutes.

### Budget

`make test` is held to 90 core-minutes for the whole first release, so that it ends in about 50 minutes on two cores at the 90 % use of the after run, with 3 minutes of wall time for the Python environment and the build benchmarks on top. Each row is in core-minutes, the CPU time of the work. Measured rows come from the 2-core run of ac50854 (With the counter bit) unless the row names another run, and each cell's share from the lines that characterise and centres print for it. Estimated rows take each cell's deck and point count on the 8 by 7 grid (7 by 6 centres a table) and the cost a point above.

| item | core-minutes | basis |
|---|---|---|
| build of every slice and case, with the listed misses | 0.9 | measured |
| `bl_fa_1`, characterise and centres | 12.0 | measured, 1354 and 1012 points |
| `bl_ha_1`, `bl_inv_1` and `bl_tap`, characterise and centres | 1.7 | measured |
| `bl_tcnt_1`, characterise and centres | 28.7 | measured, 3452 points characterised (grid and constraint probes) and 430 centres |
| the kit's `sg13g2_dfrbp_1`, characterise and centres | 22.1 | measured, 3318 and 430 points |
| the kit's `sg13g2_xor2_1`, `sg13g2_and2_1` and `sg13g2_inv_1` | 1.6 | measured |
| Liberty, Verilog, datasheets and the kit comparison's Yosys and OpenSTA runs | 1.0 | measured, the characterise and centres stages less their ngspice time |
| pytest | 3.9 | measured |
| signoff of the library: five slices, the carry chain, ripple4 and period benches at both corners, four faults, the carry and period checks | 10.1 | measured |
| signoff of the kit reference and of the cases | 1.9 | measured |
| VDDA and VBIAS capacitance of the five slices | 0.4 | measured: 108 points and 24.8 s of ngspice CPU, the ten decks alone on the slower machine of the run of 0efed46 (With the passive pin capacitance) |
| measured, in all | 84.2 | the make test of the 2-core run of ac50854, and the row above |
| `bl_cla2_1` with its G1 and G0 fault | 18.8 | measured on the case `cla2`: 26 decks a corner, 2912 points and 2184 centres, 873 s of CPU with four workers on the busy 8-core machine, 16.7 on two cores; signoff 1.1, the fault 1 |
| `bl_buf_2` and `bl_buf_8`, and the kit's `sg13g2_buf_2` and `sg13g2_buf_8` | 4.2 | estimated: one deck a corner each, 196 points with centres; ours at 80 and 256 ms for 6 and 22 transistors, the kit's at their 48 s of CPU in the scratch run of the grid study scaled by 1.15, 2.0 in all; signoff 1.1 for each of ours |
| `bl_xor2_1` | 2.6 | estimated from `sg13g2_xor2_1` measured, 1.5, and signoff 1.1 |
| `bl_tiehi`, `bl_tielo` and `bl_fill` | 3.3 | estimated: no arcs, signoff 1.1 each |
| the block flow, OpenROAD, the KLayout merge, the supply check and signoff's routed check | 12 | estimated from the flow's own `gcd` on ihp-sg13g2, 9.4 core-minutes here, with 2 for the block's drc and lvs |
| cocotb on the structural and the routed netlists | 1 | estimated: 512 and 256 vectors twice and the counter in Icarus |
| the adders bench at both corners | 4.4 | estimated: the design review's 8.8 core-minutes at the earlier simulator setting, halved |
| the counter_noise bench at both corners | 4 | estimated: extracted counter slices and a dummy amplifier over a span like the adders bench's |
| the 30 generated cases, built and through signoff's drawn checks | 2.1 | estimated: 2 s a build, and the cases stage's 29 s for 13 built cases |
| pytest's growth with the cells still to come | 3 | estimated: `bl_fa_1` added 1.5 |
| estimated, in all | 55.4 | |
| make test, in all | 139.6 | against 90 |

The lookahead row comes from the case `cla2` (`tests/cases/cla2.cdl`, the 2-bit group at its own sizing in `doc/sizing.md`), characterised once outside CI in a scratch configuration of kind models with its extracted netlist and a functions file. It has 26 decks a corner, as L2 counts, and a leakage deck of 32 states. On the 9 by 11 grid its 5148 transient points took 1086 s of ngspice CPU (211 ms a point, two workers beside other runs), and on the 8 by 7 grid, in the scratch run of the grid study, its 2912 points and 2184 centres took 873 s (179 and 161 ms a point, four workers). No centre of it missed 5 % on either grid.

The whole first release comes to about 140 core-minutes of `make test`, past the 90 of the plan by 50. At the 96 % use of two cores in the run of ac50854 that is 73 minutes, and 75 with the Python environment and the build benchmarks, past the 60-minute limit. Today's CI of the central slices and four kit cells took 45.7 minutes on two cores in the run of ac50854, 14 minutes inside the limit, and 66.4 minutes on the slower machine of the run of 0efed46, and the lookahead cell alone (18.8) would take about 10 of those. The two flip-flops are the largest items, 50.8 core-minutes measured against 40.0 estimated: their searches need 12.5 probes on average where the estimate counted 8, at 426 ms a probe. No check, grid point, corner or search resolution was cut for the budget, and the shortfall stands in `signoff/pending` as `plan:budget:ci_2core`. What can close it is a change of cells or benches in the plan, such as the kit's flip-flop anchor characterised outside CI (22.1 core-minutes today), each with its own review.
