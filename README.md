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
make test        # pytest, then signoff run signoff/bitloom.toml
```

`make views` copies the generated rule table, layout Tcl and LEF into their committed folders. One slice is built with `bit-loom build cells/bl_inv_1.cdl`.

## Tools

| tool | used for |
|---|---|
| Magic 8.3 with the kit's magicrc | painting the layout and writing the GDS |
| `signoff` | the project's sign-off: DRC, abutment, LVS, extraction, LEF, originality, models and spec rows |
| KLayout (Python module `klayout`) | reading GDS for the LEF writer |
| ngspice with the kit's PSP OSDI models | sizing benches |
| IHP SG13G2 open PDK under `$PDK_ROOT/ihp-sg13g2` | rules, models, magicrc |

Only a `signoff run` whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means every failing item is listed in `signoff/pending` with its reason, and nothing is released while that list holds a row.

## Layout

| folder | holds |
|---|---|
| `bit_loom/` | the package and its `bit-loom` command |
| `rules/` | `extract.py` and the rule table it generates |
| `template/` | `slice.toml`, the slice template |
| `cells/` | CDL schematics, written by hand |
| `layout/`, `lef/` | generated Magic Tcl and LEF |
| `verilog/` | behavioural models |
| `benches/` | SPICE benches |
| `signoff/` | sign-off configuration, locked limits and the pending list |
| `doc/` | notes: slice template, sizing, design review |
| `tests/` | pytest; `cases/` written here, `fixtures/` taken from elsewhere, `faults/` deliberate test bugs |
