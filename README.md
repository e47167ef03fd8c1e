# bit-loom

bit-loom builds pitch-matched slices for IHP SG13G2. A slice is a row cell exactly one pixel column (55.00 um) wide that stacks up the column, shares its rails with the slices above and below, and lets the analog supply and bias of the column cross over it on TopMetal1. The generator reads a transistor netlist in CDL, the kit's own rule values and the slice template, places and routes the devices, writes Magic Tcl and runs Magic 8.3 in batch to a GDS, then writes a LEF abstract.

## Setup and run

On a fresh machine, from the project root:

```
bash .ci/run     # installs what is needed into .venv, then runs make test
```

With the environment in place (`. .venv/bin/activate`), the two commands are:

```
make             # the rule table, the SITE and every slice, into build/
make test        # in stages: characterisation, centres, pytest, then signoff run on signoff/bitloom.toml,
                 # signoff/kitref.toml and the drawn checks of signoff/cases.toml; each stage ends with a
                 # line of its wall and CPU seconds, the share of the cores that its CPU time fills,
                 # and its ngspice points
```

`make views` builds and characterises every slice and copies the generated rule table, layout Tcl, LEF, Liberty, Verilog specify blocks, datasheets with their pictures and the kit comparison into their committed folders. The `bit-loom` command works from any folder, reading the template, rule table and Verilog models of the project it is installed from, and takes the kit from `$PDK_ROOT` or `--pdk-root`.

```
bit-loom build cells/bl_ha_1.cdl     # one slice: Tcl, GDS and LEF under build/, with its order and routing
bit-loom template                    # the template's derived values, keep-outs and device windows
bit-loom rules --extract             # the rule table from the kit's DRC deck files, into build/rules/
bit-loom rules --check               # the committed rule table against the kit
bit-loom characterise                # Liberty of signoff/bitloom.toml's cells at both corners, into build/lib/
bit-loom characterise signoff/bitloom.toml signoff/kitref.toml   # the kit's inv_1, xor2_1, and2_1 and dfrbp_1 too, on one pool
bit-loom centres signoff/bitloom.toml signoff/kitref.toml        # every table cell's centre simulated and compared
bit-loom specify bl_inv_1            # the Verilog model with its specify block, into build/verilog/
bit-loom datasheet bl_inv_1          # datasheet, layout picture and delay plot, into build/datasheets/
bit-loom compare                     # area, delay and energy against the kit's cells, into build/doc/
```

The slices are bl_inv_1, bl_ha_1 (half adder), bl_fa_1 (mirror full adder), bl_tcnt_1 (counter bit, a toggle flip-flop with an active-low clear) and bl_tap. `benches/adders/carry4.sp` times the carry through four extracted bl_fa_1, and `signoff run` holds it to its spec row. Right after that run, `python -m bit_loom.carry` reads the bench's output at both corners from `build/signoff/bitloom/` and holds the Liberty sum along the chain to it, so the bench runs once a corner in a CI run. `benches/counter/ripple4.sp` counts 20 pulses with four extracted counter bits, and the period run of `python -m bit_loom.counter period` clocks one bit at the Liberty's `min_period` and at 0.7 of it; after `signoff run`, `python -m bit_loom.counter hand` holds `min_period` to the sum of clock to Q and the setup of T. `benches/counter/min_period.tcl` shows OpenSTA refusing a clock faster than `min_period`.

`bit-loom build` takes several netlists and goes on past one it refuses. Each refusal is one line on standard error, and the command exits 1 once all are done. An interrupt ends it with exit 130. A build that fails or is interrupted leaves none of that cell's views under `build/`, earlier ones included. The build log gives the state of each ordering step (proven, at its limit, or no order), the split series stacks and the routing tracks against the slice's channel.

## Characterisation

Characterisation runs ngspice on the netlists that `signoff extract` writes, so the steps go in this order. Each make target runs the ones before it when called alone.

```
make cells         # layout, GDS and LEF of every slice
make extract       # signoff extract: the netlists that the characteriser simulates, into build/extracted/
make lib           # bit-loom characterise of our cells and the kit's on one pool: build/lib/bitloom_CORNER.lib
                   # and build/lib/kitref_CORNER.lib (make kitref is the same run)
make verilog       # specify blocks from the Liberty
make datasheets    # datasheets with their layout pictures and delay plots, into build/datasheets/
make compare       # the kit comparison, into build/doc/
make centres       # every table cell's centre simulated afresh and compared with the Liberty
```

The ngspice workers follow the cores that the process may run on (`taskset` narrows them), and `JOBS=N` or `--jobs N` sets them. One pool takes every deck of the configurations named, at both corners, the longest first. Runs of ten or more decks print a line at every tenth, and each run ends with its points, its time, the time a point in one worker and the share of the workers' time spent in ngspice, with a line for each cell's points and CPU time. The index points of every table are in `template/grid.toml`; `--grid FILE` takes another, and `make grid-study GRID=benches/grids/NAME.toml` characterises both configurations on a candidate grid and runs its centres, in `build/grids/NAME/`. `make splice SPLICE=bl_inv_1` characterises the named cells alone and writes copies of the committed Liberty with those cells replaced into `build/lib/`. `doc/characterisation.md` describes the runs, the grid and the CI budget, and `doc/layout_generator.md` the ordering, placement and routing.

## Tools

| tool | used for |
|---|---|
| Magic 8.3 with the kit's magicrc | painting the layout and writing the GDS |
| `signoff` | the project's sign-off: DRC, abutment, LVS, extraction, LEF, originality, models and spec rows |
| KLayout (Python module `klayout`, pinned) | reading GDS for the LEF writer, drawing the datasheets' layout pictures |
| ngspice with the kit's PSP OSDI models | sizing benches, characterisation and the carry chain bench |
| Yosys and OpenSTA (`sta`) | the kit comparison's 4-bit adder, mapped onto the kit's cells and timed against ours |
| Icarus Verilog | the full adder's Verilog model against a Python model on all 8 vectors |
| networkx (PyPI, pinned) | the diffusion graphs, their Euler trails and the channel-connected components |
| OR-Tools CP-SAT (PyPI `ortools`, pinned) | the gate order of each component and of the row |
| `liberty-parser` (PyPI) | reading Liberty back for specify blocks, datasheets and the kit comparison |
| matplotlib and Pillow (PyPI, pinned) | the datasheets' delay plots and pictures, which are committed and rebuilt byte for byte |
| IHP SG13G2 open PDK under `$PDK_ROOT/ihp-sg13g2` | rules, models, magicrc |

Only a `signoff run` whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means every failing item is listed in `signoff/pending` with its reason, and nothing is released while that list holds a row.

## Layout

| folder | holds |
|---|---|
| `bit_loom/` | the package and its `bit-loom` command |
| `rules/` | the rule table, generated by `bit-loom rules --extract` |
| `template/` | `slice.toml`, the slice template, and `grid.toml`, the index points of the Liberty tables |
| `cells/` | CDL schematics and the Liberty function of each output (`functions.toml`), written by hand |
| `layout/`, `lef/`, `lib/` | generated Magic Tcl, LEF and Liberty |
| `verilog/` | behavioural models, with specify blocks generated from the Liberty |
| `benches/` | SPICE benches |
| `signoff/` | sign-off configuration, locked limits and the pending list |
| `doc/` | notes: slice template, sizing, characterisation, kit comparison, design review; generated datasheets |
| `tests/` | pytest; `cases/` written here, `fixtures/` taken from elsewhere, `faults/` deliberate test bugs |
