# Characterisation

The timing and power views of every slice come from our own ngspice runs on the netlist that `signoff extract` writes, with the kit's models loaded the way `signoff` loads them. `bit-loom characterise CONFIG` reads the cells, corners and bias of a signoff configuration and writes one Liberty file per corner into `build/lib/`. `make views` copies the library's files to `lib/`, and the rebuilt check of `signoff run` holds the two equal. The same command on `signoff/kitref.toml` characterises the kit's `sg13g2_inv_1`, and the reference check of that configuration holds the result to the kit's own tables.

## Runs

| item | value |
|---|---|
| netlist | `build/extracted/CELL.spice` from `signoff extract`, Magic's C-only extraction |
| models | the kit's corner libraries (`cornerMOSlv.lib mos_tt` or `mos_ss`, the high-voltage, resistor, capacitor, HBT and diode sections) and `sg13g2_bondpad.lib`, with the PSP, r3_cmc and mosvar OSDI models loaded from a `.spiceinit` |
| corners | typ_1p20V_25C (tt, 1.20 V, 25 C) and slow_1p08V_125C (ss, 1.08 V, 125 C), read from the locked limits |
| thresholds | 50 % for delay, 20 % to 80 % for slew, as the kit's Liberty |
| driver | a straight ramp whose 20 % to 80 % time is the table's slew (the full ramp is the slew / 0.6) |
| simulator | gear integration, reltol 1e-5, a step of at most 1/50 of the ramp and 1/500 of the run |
| workers | one per core, each with its own folder under `build/characterise/` and one ngspice thread |

There is one deck for each held state of each arc. It loads the models once and sweeps the whole grid in a control loop. At each point the input rises and later falls, and each edge gets a window of the ramp plus a settling time (0.5 ns, 25 ns per pF of load and two ramps). The output must be within 2 % of the supply of its rail at the end of each window, or the run fails with the deck's name. A deck whose output is missing, cut short or garbled, or in which a measure fails, also fails with its name, and nothing is written.

The ports VDDA and VBIAS cross each slice on TopMetal1 and touch no device. They are biased at 1.2 V (VDDA, the corner's supply) and 0.6 V (VBIAS), the `bias` of `signoff/bitloom.toml`, and appear in the Liberty as pins with a direction only.

## Figures

| figure | taken as |
|---|---|
| delay, slew | per output edge, from the input edge that causes it |
| side state | every held state of the other inputs in which the pin switches the output is simulated. Each table entry takes the slowest state at that point, with that state's slew and energy. An arc whose states differ in sense is split into one timing group per sense, each with its `when` |
| internal energy | the energy drawn from all supply and bias sources over the edge's window, less the leakage over the window and, when the output rises, less the load's C V². On a falling output the charge that the input edge couples through the gate returns to VDD, so fall_power can be slightly negative at small loads. The sum of rise_power and fall_power is the energy of a full cycle beyond the load's C V² |
| pin capacitance | the charge drawn from the input source over the edge's window divided by the supply. The value is taken at 96.6 ps and 1 fF, the worst held state, and the range covers the whole grid |
| leakage | the power from all sources, inputs included, at the operating point of every input state. A high input feeds the gate leakage, which is counted as the cell's own |

## Grid

Every table has 9 input slews and 11 loads. They are the kit's 7 by 7 index points of `sg13g2_stdcell` with slews of 35 and 50 ps and loads of 2, 4, 8 and 15 fF added.

| index | points |
|---|---|
| slew (ns) | 0.0186, 0.035, 0.05, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074 |
| load (pF) | 0.001, 0.002, 0.004, 0.008, 0.015, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3 |

The added points come from simulating the centre of every table cell and comparing it with the table read there. With the kit's points and one added load of 8 fF, 12 of 168 centres of `bl_inv_1` at the typical corner missed 5 % (worst 8.3 %, 11.3 ps, a rise delay at 1.885 ns and 4.5 fF), all of them below 15.7 fF or at the 57.6 ps slew. The delay of an inverter grows quickly with a small load when the input is slow, so the low end of the load index needs short steps. With the grid above, `bit-loom centres` on both configurations gives at most 3.2 % over the 320 centres of each corner (bl_inv_1, rise delay at 1.885 ns and 6 fF), and every CI run repeats it (`make centres`).

## Run time

`bit-loom characterise` prints the number of ngspice points and the time of each run. On this machine one transient point of an inverter deck takes about 0.23 s of ngspice time, the model loading included, and the 99 points of a deck run one after another on one core. The first `make test` of this issue gave 204 points for the library (two corners, each with 99 transient and 3 operating points) and 202 for the kit reference, about 23 s each on 8 workers.
