# Device sizing

Every bit-loom cell is a slice one pixel column (55 um) wide and 5.04 um tall, with one NMOS row and one PMOS row. Each device is sg13_lv_nmos or sg13_lv_pmos at L = 0.13 um. One finger of an NMOS is at most 1.30 um wide and one of a PMOS at most 1.50 um, and a wider device is folded into fingers along the row. Widths are rounded to 0.01 um.

The figures below come from the schematic with no layout parasitics. Drain and source areas are the model's own estimate for an unlaid device. The figures of each extracted slice are in its datasheet in `doc/datasheets/`.

## bl_inv_1

| device | model | W (um) | L (um) | fingers |
|--------|-------|-------:|-------:|--------:|
| NMOS | sg13_lv_nmos | 0.74 | 0.13 | 1 |
| PMOS | sg13_lv_pmos | 1.45 | 0.13 | 1 |

### Bench

The deck is `benches/sizing/inv_ratio.sp`. A 100 ps ramp passes through two shaping inverters of the size under test, each loaded to a fanout of four, so the inverter under test sees an edge of its own kind. Its output drives four copies of itself. Delays are taken from 50 % of the input to 50 % of the output, and slews from 20 % to 80 %. The input capacitance is the charge drawn through the input over one swing, averaged over the rising and falling edge, so it includes the Miller charge of the loaded gate.

Both tables were produced by these two commands, and each command ran the corners tt (mos_tt, 1.20 V, 25 C) and ss (mos_ss, 1.08 V, 125 C).

```
python3 benches/sizing/run_inv_ratio.py
python3 benches/sizing/run_inv_ratio.py --wn 0.74 --wp 1.40 1.50 0.01
```

The first sweeps Wn over 0.50, 0.74 and 1.00 um and Wp from 0.50 to 1.50 um in 0.10 um steps. The second sweeps Wp from 1.40 to 1.50 um in 0.01 um steps at Wn 0.74 um, and gives the 1.45 um rows. Each run copies the kit's `$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit` into its own folder under `build/sizing/inv_ratio/`, adds `set num_threads=1`, and loads the corner with `.lib cornerMOSlv.lib mos_tt` or `mos_ss`.

### Results

At ss, 1.08 V, 125 C:

| Wn (um) | Wp (um) | tpLH (ps) | tpHL (ps) | rise (ps) | fall (ps) | rise/fall | Cin (fF) |
|--------:|--------:|----------:|----------:|----------:|----------:|----------:|---------:|
| 0.50 | 0.90 | 122.0 | 127.3 | 130.5 | 128.9 | 1.01 | 2.66 |
| 0.50 | 1.00 | 123.6 | 129.0 | 128.9 | 134.3 | 0.96 | 2.83 |
| 0.74 | 1.10 | 118.4 | 123.8 | 134.9 | 117.2 | 1.15 | 3.52 |
| 0.74 | 1.20 | 118.7 | 124.2 | 132.4 | 120.4 | 1.10 | 3.70 |
| 0.74 | 1.40 | 120.4 | 125.8 | 129.3 | 127.1 | 1.02 | 4.06 |
| **0.74** | **1.45** | **120.9** | **126.3** | **128.8** | **128.9** | **1.00** | **4.14** |
| 0.74 | 1.50 | 121.5 | 126.9 | 128.4 | 130.6 | 0.98 | 4.23 |
| 1.00 | 1.50 | 117.0 | 122.1 | 134.6 | 114.6 | 1.17 | 4.79 |

At tt, 1.20 V, 25 C:

| Wn (um) | Wp (um) | tpLH (ps) | tpHL (ps) | rise (ps) | fall (ps) | rise/fall | Cin (fF) |
|--------:|--------:|----------:|----------:|----------:|----------:|----------:|---------:|
| 0.50 | 0.90 | 77.6 | 81.8 | 86.7 | 82.0 | 1.06 | 2.80 |
| 0.50 | 1.00 | 78.4 | 82.9 | 85.5 | 85.2 | 1.00 | 2.99 |
| 0.74 | 1.10 | 76.0 | 80.2 | 90.1 | 75.5 | 1.19 | 3.71 |
| 0.74 | 1.20 | 76.1 | 80.5 | 88.3 | 77.3 | 1.14 | 3.90 |
| 0.74 | 1.40 | 76.8 | 81.4 | 86.1 | 81.4 | 1.06 | 4.27 |
| **0.74** | **1.45** | **77.0** | **81.8** | **85.7** | **82.4** | **1.04** | **4.37** |
| 0.74 | 1.50 | 77.3 | 82.1 | 85.4 | 83.5 | 1.02 | 4.46 |
| 1.00 | 1.50 | 75.3 | 79.4 | 89.9 | 74.1 | 1.21 | 5.04 |

### Choice

We chose Wn 0.74 um and Wp 1.45 um because the output rise and fall slews are equal at ss (128.8 ps and 128.9 ps), which keeps the clock edge of the counter symmetric at the slow corner. At tt the rise is 4 % slower than the fall. Both devices fit one finger, with 0.05 um left in the PMOS row.

The 50 % delays are not a useful balance target in this bench. In a chain of equal stages a stronger pull-up also sharpens the edge that starts the next fall, so tpLH/tpHL stays at 0.96 at ss for every Wp from 0.70 to 1.50 um at Wn 0.74 um. The slews show the balance of the two devices directly.

The NMOS width is that of the kit's sg13g2_inv_1 (Wn 0.74 um, Wp 1.12 um), so bl_inv_1 keeps the pull-down of the kit's unit inverter. The kit's PMOS is too narrow for our aim, since at the swept widths either side of 1.12 um the rise at ss is 10 % to 15 % slower than the fall. Balancing costs little. The sum tpLH + tpHL at ss is 247.2 ps at Wp 1.45 um against 242.2 ps at Wp 1.10 um, and the input capacitance rises by 18 %.

Wn 1.00 um cannot be balanced within the PMOS row, as its rise is still 17 % slower than its fall at Wp 1.50 um. Wn 0.50 um balances at Wp 0.90 um at ss with 36 % less input capacitance and nearly the same fanout-of-four delay, but with two thirds of the NMOS width it has about two thirds of the drive into a fixed wire load. It remains the alternative if clock power matters more than drive.

## bl_ha_1

The half adder slice gives S = A ^ B and CO = A & B from 14 devices in four static CMOS stages. A NAND2 forms X = !(A & B), and the carry inverter drives CO from X. An OAI21 forms Y = !((A | B) & X), which is the XNOR of A and B because X is low only when both inputs are high. The sum inverter drives S from Y.

The four-bit adder study (The 4-bit adder: a study of ripple-carry and carry-lookahead adders) forms the half adder from an XOR and an AND gate (chapter 2, the half adder) and draws its XOR with two inverters and two transmission transistors (chapter 3, the CMOS XOR gate). It notes that an NMOS passes a weak high level and a PMOS a weak low level, so those output levels fall short of the rails. The slice uses restoring gates instead, so both outputs are driven to the rails. Both outputs come from inverters, and a load on S or CO is therefore kept off the internal nodes X and Y. The NAND is shared by both outputs, since X is the inverted carry as well as the X input of the OAI. The study's picosecond figures are from another process and serve as context only.

| port | use |
|------|-----|
| A, B | inputs |
| CO | carry, A & B |
| S | sum, A ^ B |
| VDD, VSS | supply |
| VDDA, VBIAS | carried through the slice, no device connected |

| device | stage | drain | gate | source | W (um) |
|--------|-------|-------|------|--------|-------:|
| MN0 | NAND | X | A | n1 | 1.30 |
| MN1 | NAND | n1 | B | VSS | 1.30 |
| MP0 | NAND | X | A | VDD | 1.10 |
| MP1 | NAND | X | B | VDD | 1.10 |
| MN2 | carry inverter | CO | X | VSS | 0.74 |
| MP2 | carry inverter | CO | X | VDD | 1.45 |
| MN3 | OAI | Y | A | n2 | 0.80 |
| MN4 | OAI | Y | B | n2 | 0.80 |
| MN5 | OAI | n2 | X | VSS | 1.20 |
| MP3 | OAI | p1 | A | VDD | 1.50 |
| MP4 | OAI | Y | B | p1 | 1.50 |
| MP5 | OAI | Y | X | VDD | 0.75 |
| MN6 | sum inverter | S | Y | VSS | 0.74 |
| MP6 | sum inverter | S | Y | VDD | 1.45 |

The MN devices are sg13_lv_nmos with their bulk on VSS, and the MP devices are sg13_lv_pmos with their bulk on VDD. The netlist is `cells/bl_ha_1.cdl`.

In the OAI the A and B NMOS sit between Y and n2, and the X NMOS between n2 and VSS. With this order the NMOS diffusion graph of the slice has four nets of odd degree (X, CO, n2 and S), and the NMOS row needs one diffusion break. With the X NMOS next to Y it would have six and need at least two.

### Bench

The deck is `benches/sizing/ha_size.sp`. Its half adder is the netlist above, with one width parameter for each NMOS and PMOS group of a stage and separate ones for the X devices of the OAI. Each input is driven from a 100 ps ramp through two shaping inverters of bl_inv_1 size, each loaded to a fanout of four, as in `inv_ratio.sp`. S and CO each drive four bl_inv_1 inputs. An input edge follows every 1.5 ns, in the order A rise, A fall, B rise, A rise, A fall, B fall, A rise, B rise, B fall, A fall from A = B = 0. Each input thus switches both ways with the other input at 0 and at 1.

The twelve arcs are A to S and B to S, for both edges of S with the other input at 0 and at 1, and A to CO and B to CO for both edges of CO with the other input at 1. Delays are taken from 50 % of the input to 50 % of the output, and slews from 20 % to 80 %. The rise slew of an output is the slowest of its rising arcs, and its fall slew the slowest of its falling arcs. The input capacitance is the charge drawn through the input over a rising and a falling edge, averaged and divided by the supply as in `inv_ratio.sp`. It is taken with the other input at 0 and at 1, and the larger of the two is given. With the chosen widths the shaped edges at A and B are 130 ps to 139 ps at ss and 86 ps to 93 ps at tt.

### Candidates

The runner `benches/sizing/run_ha_size.py` builds each candidate from one option per stage, named by the three options, for example n3-o4-i1. The carry and sum inverters take the same option. A pair of devices in series is given about twice the width of a parallel device of the same stage, as far as the row allows. The options o1 to o3 follow that rule at three sizes. The options o4 and o6 widen the X NMOS, o5 widens the X PMOS, and o7 narrows the X PMOS with the X NMOS at the row limit. The option o8 moves width from the A and B PMOS to their NMOS.

| option | stage | Wn (um) | Wp (um) | X Wn (um) | X Wp (um) |
|--------|-------|--------:|--------:|----------:|----------:|
| n1 | NAND | 0.74 | 0.74 | | |
| n2 | NAND | 1.00 | 0.90 | | |
| n3 | NAND | 1.30 | 1.10 | | |
| o1 | OAI | 0.60 | 1.10 | 0.60 | 0.55 |
| o2 | OAI | 0.80 | 1.50 | 0.80 | 0.75 |
| o3 | OAI | 1.10 | 1.50 | 1.10 | 0.90 |
| o4 | OAI | 0.80 | 1.50 | 1.20 | 0.75 |
| o5 | OAI | 0.80 | 1.50 | 0.80 | 1.10 |
| o6 | OAI | 0.80 | 1.50 | 1.30 | 0.75 |
| o7 | OAI | 0.80 | 1.50 | 1.30 | 0.55 |
| o8 | OAI | 1.00 | 1.30 | 1.30 | 0.65 |
| i1 | inverters | 0.74 | 1.45 | | |
| i2 | inverters | 1.00 | 1.50 | | |

The OAI's Wn and Wp are those of its A and B devices.

The runner chooses at ss. Each output's rise/fall slew ratio must lie within 0.80 to 1.25, and the input capacitance of A and of B must not exceed 8.28 fF, twice that of bl_inv_1. Of the candidates that pass, the one with the smallest worst delay over the twelve arcs is chosen.

The tables below were produced by these two commands, each running the corners ss and tt as the inverter bench does, in one folder per run under `build/sizing/ha_size/`.

```
python3 benches/sizing/run_ha_size.py --oai o1 o2 o3 o4 o5 --jobs 4
python3 benches/sizing/run_ha_size.py --nand n2 n3 --oai o4 o6 o7 o8 --inverter i1 --jobs 4
```

The first runs the 30 candidates of n1 to n3, o1 to o5 and i1 and i2 (60 runs, 388 s on four threads). The second varies the X devices around the first one's choice (8 candidates, 16 runs, 107 s). It repeats n2-o4-i1 and n3-o4-i1 with the same figures.

### Results

Worst delay over the twelve arcs in ps, at ss, 1.08 V, 125 C. The columns o6 to o8 are from the second command and the others from the first. A refused candidate names the limit it exceeds.

| NAND, inverters | o1 | o2 | o3 | o4 | o5 | o6 | o7 | o8 |
|-----------------|---:|---:|---:|---:|---:|---:|---:|---:|
| n1, i1 | 354.6 | 347.4 | 355.6 | 361.6 | 359.7 | | | |
| n1, i2 | 362.4 | 356.3 | 350.7 | 357.4 | 372.5 | | | |
| n2, i1 | 339.8 | 334.7 | 328.6 | 334.6 | 349.7 | 337.5 | 373.0 | 361.1 |
| n2, i2 | 353.4 | 346.2 | 332.1 | 328.6 | 361.3 | | | |
| n3, i1 | 333.2 | 327.1 | 314.2 (Cin B) | **317.6** | 341.1 | 320.1 | 355.3 | 343.3 |
| n3, i2 | 345.8 | 337.5 | 322.8 (Cin B) | 319.5 | 351.7 | | | |

At tt, 1.20 V, 25 C:

| NAND, inverters | o1 | o2 | o3 | o4 | o5 | o6 | o7 | o8 |
|-----------------|---:|---:|---:|---:|---:|---:|---:|---:|
| n1, i1 | 224.4 | 219.7 | 224.8 | 228.8 | 226.6 | | | |
| n1, i2 | 227.6 | 224.5 | 222.0 | 226.4 | 234.7 | | | |
| n2, i1 | 213.0 | 210.5 | 208.4 | 212.4 | 220.0 | 214.2 | 236.6 | 229.2 |
| n2, i2 | 221.6 | 217.8 | 209.7 | 208.8 | 227.2 | | | |
| n3, i1 | 208.5 | 205.3 | 198.0 | **201.8** | 214.1 | 203.4 | 225.6 | 218.1 |
| n3, i2 | 216.4 | 211.9 | 203.5 | 201.3 | 220.7 | | | |

The chosen candidate and its neighbours in full, at ss, 1.08 V, 125 C. The row of n3-o6-i1 is from the second command and the others from the first.

| candidate | worst ps | worst S ps | worst CO ps | S rise ps | S fall ps | S rise/fall | CO rise ps | CO fall ps | CO rise/fall | Cin A fF | Cin B fF | refused for |
|-----------|---------:|-----------:|------------:|----------:|----------:|------------:|-----------:|-----------:|-------------:|---------:|---------:|-------------|
| n2-o4-i1 | 334.6 | 334.6 | 251.8 | 121.6 | 126.4 | 0.96 | 124.3 | 128.3 | 0.97 | 6.31 | 7.21 |  |
| n3-o2-i1 | 327.1 | 327.1 | 237.0 | 124.8 | 126.4 | 0.99 | 120.8 | 124.2 | 0.97 | 6.87 | 7.97 |  |
| n3-o3-i1 | 314.2 | 314.2 | 244.7 | 121.1 | 127.9 | 0.95 | 121.6 | 125.8 | 0.97 | 7.50 | 8.61 | Cin B |
| **n3-o4-i1** | **317.6** | **317.6** | **243.7** | **121.6** | **126.4** | **0.96** | **121.4** | **125.3** | **0.97** | **6.87** | **7.97** |  |
| n3-o4-i2 | 319.5 | 319.5 | 230.3 | 120.5 | 101.0 | 1.19 | 119.9 | 99.1 | 1.21 | 6.87 | 7.97 |  |
| n3-o6-i1 | 320.1 | 320.1 | 245.3 | 121.2 | 126.5 | 0.96 | 121.6 | 125.6 | 0.97 | 6.87 | 7.97 |  |

At tt, 1.20 V, 25 C, where the rule is not applied:

| candidate | worst ps | worst S ps | worst CO ps | S rise ps | S fall ps | S rise/fall | CO rise ps | CO fall ps | CO rise/fall | Cin A fF | Cin B fF |
|-----------|---------:|-----------:|------------:|----------:|----------:|------------:|-----------:|-----------:|-------------:|---------:|---------:|
| n2-o4-i1 | 212.4 | 212.4 | 160.6 | 81.2 | 80.7 | 1.01 | 83.1 | 82.2 | 1.01 | 6.64 | 7.62 |
| n3-o2-i1 | 205.3 | 205.3 | 150.4 | 83.1 | 80.7 | 1.03 | 80.8 | 79.2 | 1.02 | 7.23 | 8.43 |
| n3-o3-i1 | 198.0 | 198.0 | 155.5 | 80.9 | 81.6 | 0.99 | 81.4 | 80.4 | 1.01 | 7.88 | 9.11 |
| **n3-o4-i1** | **201.8** | **201.8** | **154.9** | **81.2** | **80.7** | **1.01** | **81.3** | **80.1** | **1.01** | **7.24** | **8.43** |
| n3-o4-i2 | 201.3 | 201.3 | 146.6 | 80.3 | 65.2 | 1.23 | 80.2 | 64.2 | 1.25 | 7.24 | 8.43 |
| n3-o6-i1 | 203.4 | 203.4 | 156.0 | 80.9 | 80.7 | 1.00 | 81.4 | 80.3 | 1.01 | 7.24 | 8.43 |

The arcs of n3-o4-i1, from the first command. The edge is that of the output.

| input | output | edge | other input | ss delay ps | ss slew ps | tt delay ps | tt slew ps |
|-------|--------|------|------------:|------------:|-----------:|------------:|-----------:|
| A | S | rise | 0 | 213.5 | 121.6 | 136.7 | 81.2 |
| A | S | fall | 0 | 234.7 | 126.2 | 147.2 | 80.5 |
| A | S | fall | 1 | 311.3 | 126.0 | 199.5 | 80.2 |
| A | S | rise | 1 | 287.3 | 119.8 | 180.6 | 80.0 |
| B | S | rise | 0 | 200.5 | 120.4 | 128.6 | 80.5 |
| B | S | fall | 0 | 222.7 | 126.4 | 140.7 | 80.7 |
| B | S | fall | 1 | 317.6 | 125.9 | 201.8 | 80.2 |
| B | S | rise | 1 | 310.7 | 121.4 | 195.7 | 81.0 |
| A | CO | rise | 1 | 189.5 | 121.4 | 122.9 | 81.3 |
| A | CO | fall | 1 | 226.6 | 124.6 | 143.6 | 79.7 |
| B | CO | rise | 1 | 197.1 | 121.2 | 126.2 | 81.1 |
| B | CO | fall | 1 | 243.7 | 125.3 | 154.9 | 80.1 |

### Choice

The runner chooses n3-o4-i1. Its worst delay at ss is 317.6 ps, from B to S with S falling and A at 1, and its worst delay to CO is 243.7 ps. The four slowest arcs all have the other input at 1, where the NAND switches X before the OAI can switch Y. The output slews at ss are within 4 % of equal (S 121.6 ps rise and 126.4 ps fall, CO 121.4 ps and 125.3 ps). A and B present 6.87 fF and 7.97 fF at ss. At tt the worst delays are 201.8 ps to S and 154.9 ps to CO, and the slews are within 2 % of equal.

Only the input capacitance refused candidates. The faster n3-o3-i1 (314.2 ps) and its i2 twin load B with 8.61 fF. At ss the S and CO rise/fall ratios lay between 0.90 and 0.99 with i1 and between 1.17 and 1.23 with i2, all within the limits. The nearest passing candidates are within 1 % of the choice, n3-o4-i2 at 1.9 ps and n3-o6-i1 at 2.5 ps slower. Of these, i1 also keeps the output edges balanced, where the i2 outputs rise about 20 % slower than they fall. The largest NAND, n3, is the fastest with every OAI and inverter option, and its NMOS stack stands at the row limit.

The X devices of the OAI matter and are given their own widths. With the NAND at n3, widening the X NMOS from 0.80 um (o2) to 1.20 um (o4) saves 9.5 ps at ss, and 1.30 um (o6) gives 2.5 ps of that back. With the small NAND n1 the same step costs 14.2 ps, because the weaker NAND then drives the larger X load. The X PMOS alone pulls Y up when X falls. At n3 a wider one (o5 against o2, 1.10 um against 0.75 um) costs 14.0 ps through its load on X, and a narrower one (o7 against o6, 0.55 um against 0.75 um) costs 35.2 ps. The option o8, which moves width from the A and B PMOS to their NMOS and narrows the X PMOS to 0.65 um, is 23.2 ps slower than o6.

## bl_fa_1

The full adder slice gives S = A ^ B ^ CI and CO = maj(A, B, CI) from 28 devices in the mirror form of Addition on Silicon (lecture slides, section on the symmetric full adder). A carry stage drives X = !CO, a sum stage drives Z = !S from X and the three inputs, and two inverters drive CO from X and S from Z. The carry stage conducts to VSS through the A-B stack when A and B are both high, or through CI over A or B in parallel. The sum stage conducts through X over A, B or CI in parallel, or through the stack of A, B and CI. Each PMOS network has the same shape as its NMOS network, with the same gates, which is what makes the stage a mirror rather than a complementary dual.

| port | use |
|------|-----|
| A, B | inputs |
| CI | carry in |
| S | sum, A ^ B ^ CI |
| CO | carry out, maj(A, B, CI) |
| VDD, VSS | supply |
| VDDA, VBIAS | carried through the slice, no device connected |

| device | stage | drain | gate | source | W (um) | fingers |
|--------|-------|-------|------|--------|-------:|--------:|
| MN0, MN1 | carry, under CI | n1 | A, B | VSS | 1.60 | 2 |
| MN2 | carry, CI | X | CI | n1 | 1.60 | 2 |
| MN3 | carry, A-B stack | n2 | A | VSS | 0.60 | 1 |
| MN4 | carry, A-B stack | X | B | n2 | 0.60 | 1 |
| MP0, MP1 | carry, under CI | p1 | A, B | VDD | 3.00 | 2 |
| MP2 | carry, CI | X | CI | p1 | 3.00 | 2 |
| MP3 | carry, A-B stack | p2 | A | VDD | 1.00 | 1 |
| MP4 | carry, A-B stack | X | B | p2 | 1.00 | 1 |
| MN5 | CO inverter | CO | X | VSS | 1.50 | 2 |
| MP5 | CO inverter | CO | X | VDD | 3.00 | 2 |
| MN6 to MN8 | sum, over X | n3 | A, B, CI | VSS | 0.30 | 1 |
| MN9 | sum, X | Z | X | n3 | 0.30 | 1 |
| MN10, MN11, MN12 | sum, stack of three | n4, n5, Z | A, B, CI | VSS, n4, n5 | 0.45 | 1 |
| MP6 to MP8 | sum, over X | p3 | A, B, CI | VDD | 0.50 | 1 |
| MP9 | sum, X | Z | X | p3 | 0.50 | 1 |
| MP10, MP11, MP12 | sum, stack of three | p4, p5, Z | A, B, CI | VDD, p4, p5 | 0.70 | 1 |
| MN13 | S inverter | S | Z | VSS | 0.74 | 1 |
| MP13 | S inverter | S | Z | VDD | 1.45 | 1 |

The width of a folded device is the sum of its fingers. The netlist is `cells/bl_fa_1.cdl`.

### Ordering

The generator orders each channel-connected component on its own and then the components along the row (`doc/layout_generator.md`). The mirror stages need nothing of their own there. Since the PMOS network of a mirror stage has the NMOS network's shape and gates, an Euler trail through one row's diffusion graph gives the same gate sequence in the other, so a common order exists wherever each row has a single trail. Folding counts each finger as an edge of the graph. In the NMOS graph of the cell VSS has degree 12, n1 6 and n3 4, and X (3) and S (1) are the only odd vertices, so one trail from X to S covers the row. The PMOS graph is its mirror on VDD. The order has no diffusion break in either row, 18 slots of gates over both rows, and needs 6 of the channel's 7 tracks. The used width is 18.30 um, and `bit-loom build cells/bl_fa_1.cdl` takes about 4 s. `test_full_adder_break_count_is_the_hand_count` in `tests/test_order.py` holds the count.

The NMOS of the ripple branch (MN0 to MN2) is folded into two fingers like the PMOS above it, although 1.60 um would not need it. In an earlier candidate of one NMOS finger under two PMOS fingers, three PMOS fingers stood alone in their gate columns, and the router found no route for CI after 200 net orders. That netlist is kept as `tests/cases/fa_lone_fingers.cdl` and listed in `signoff/pending`.

### Bench

The deck is `benches/sizing/fa_size.sp`. Its full adder is the netlist above, with one width parameter for each group of devices: the A and B devices under CI, the CI devices, the A-B stack, the CO inverter, the sum stage's devices over X, its stack of three, and the S inverter. Two chains of four slices are driven from a 100 ps ramp at CI through two shaping bl_inv_1 stages, each at a fanout of four. In chain p every slice has A = 1 and B = 0, and in chain q A = 0 and B = 1, so the carry ripples through all four and every sum is the inverse of its carry in. CO of each slice drives CI of the next, and CO3 drives the CI of a fifth slice, so every carry sees the load of one CI. Each S drives four bl_inv_1. CI rises at 0.2 ns and falls at 3.2 ns.

The figures are the CI to CO3 delay of both edges in both chains, the CI to S3 delay, the slews of CO3 and S3, and the input capacitance of CI, A and B. The capacitance of CI is taken in chain p. Two further slices take an A edge and a B edge with CI at 1 and the other input at 0, where both outputs switch. Delays are taken from 50 % of the input to 50 % of the output and slews from 20 % to 80 %. The input capacitance is the charge drawn through the input over its rise and its fall, divided by twice the supply. The simulator step is held to 10 ps, which moved no delay by more than 0.5 ps and no slew by more than 0.7 ps against a 1 ps step (c1-i1-s1 at ss).

### Candidates

The runner `benches/sizing/run_fa_size.py` builds each candidate from one option for the carry stage, one for the CO inverter and one for the sum stage, named as in c14-i3-s3. The S inverter stays at the size of bl_inv_1. A device wider than its row's single finger (1.30 um NMOS, 1.50 um PMOS) is folded, and each carry-stage NMOS takes as many fingers as its PMOS.

| option | stage | Wn, Wp (um) | CI Wn, Wp (um) | A-B stack Wn, Wp (um) |
|--------|-------|------------:|---------------:|----------------------:|
| c1 | carry | 0.60, 1.00 | 0.60, 1.00 | 0.60, 1.00 |
| c2 | carry | 0.90, 1.50 | 0.90, 1.50 | 0.90, 1.50 |
| c3 | carry | 1.30, 1.50 | 1.30, 1.50 | 1.30, 1.50 |
| c4 | carry | 0.90, 1.50 | 1.30, 2.60 | 0.90, 1.50 |
| c5 | carry | 1.30, 2.60 | 1.30, 2.60 | 1.30, 2.60 |
| c6 | carry | 1.30, 2.60 | 2.60, 3.00 | 1.30, 2.60 |
| c7 | carry | 1.30, 2.60 | 1.30, 2.60 | 0.60, 1.00 |
| c8 | carry | 1.30, 3.00 | 1.30, 3.00 | 0.60, 1.00 |
| c9 | carry | 1.00, 2.20 | 1.30, 2.60 | 0.60, 1.00 |
| c10 | carry | 1.30, 2.60 | 1.30, 3.00 | 0.90, 1.50 |
| c11 | carry | 1.30, 3.00 | 1.30, 1.50 | 0.60, 1.00 |
| c12 | carry | 1.30, 2.60 | 1.30, 1.50 | 0.60, 1.00 |
| c13 | carry | 1.00, 2.20 | 1.30, 1.50 | 0.60, 1.00 |
| c14 | carry | 1.60, 3.00 | 1.60, 3.00 | 0.60, 1.00 |
| c15 | carry | 2.00, 3.00 | 2.00, 3.00 | 0.60, 1.00 |
| c16 | carry | 1.30, 3.00 | 2.00, 3.00 | 0.60, 1.00 |
| i1 | CO inverter | 0.74, 1.45 | | |
| i2 | CO inverter | 1.10, 2.20 | | |
| i3 | CO inverter | 1.50, 3.00 | | |
| i4 | CO inverter | 2.20, 4.40 | | |
| s1 | sum | 0.60, 1.00 (stack of three 0.80, 1.20) | | |
| s2 | sum | 0.40, 0.70 (stack of three 0.60, 0.90) | | |
| s3 | sum | 0.30, 0.50 (stack of three 0.45, 0.70) | | |

The first column of widths is that of the A and B devices under CI in the carry stage, and of the devices over X in the sum stage.

The runner chooses at ss. The rise/fall slew ratio of CO3 and of S3 must lie within 0.80 to 1.25, as for the half adder, and the input capacitance of A and of B must not exceed 12.42 fF, three times that of bl_inv_1, because each of them drives eight gates where the half adder's drive four. Of the candidates that pass, the one with the smallest worst CI to CO3 delay over both chains and edges is chosen.

The tables below were produced by these two commands, each running the corners ss and tt as the inverter bench does, in one folder per run under `build/sizing/fa_size/`.

```
python3 benches/sizing/run_fa_size.py --carry c1 c2 c3 c4 c5 c6 --sum s1 s2 --jobs 3
python3 benches/sizing/run_fa_size.py --carry c7 c8 c9 c10 c11 c12 c13 c14 c15 c16 --inverter i2 i3 --sum s2 s3 --jobs 3
```

The first runs the 48 candidates of c1 to c6, every CO inverter and s1 and s2 (96 runs, 655 s on three threads). The second splits the carry stage into its ripple branch and its A-B stack and narrows the sum stage (40 candidates, 80 runs, 371 s).

### Results

Worst CI to CO3 delay in ps at ss, 1.08 V, 125 C, from the first command. A refused candidate names the limits it exceeds.

| carry, sum | i1 | i2 | i3 | i4 |
|---|---:|---:|---:|---:|
| c1, s1 | 1052.2 | 1049.5 | 1101.8 | 1221.1 |
| c1, s2 | 956.8 | 968.3 | 1029.2 | 1155.7 |
| c2, s1 | 961.7 (Cin A, Cin B) | 927.5 (CO rise/fall, Cin A, Cin B) | 946.7 (Cin A, Cin B) | 1015.7 (Cin A, Cin B) |
| c2, s2 | 884.7 | 863.6 | 890.4 | 965.7 |
| c3, s1 | 1048.9 (CO rise/fall, Cin A, Cin B) | 1016.2 (CO rise/fall, Cin A, Cin B) | 1030.7 (CO rise/fall, Cin A, Cin B) | 1095.8 (CO rise/fall, Cin A, Cin B) |
| c3, s2 | 973.9 (CO rise/fall, Cin A, Cin B) | 952.1 (CO rise/fall, Cin A, Cin B) | 974.3 (CO rise/fall, Cin A, Cin B) | 1045.7 (CO rise/fall, Cin A, Cin B) |
| c4, s1 | 905.8 (Cin A, Cin B) | 858.5 (Cin A, Cin B) | 860.1 (Cin A, Cin B) | 906.3 (Cin A, Cin B) |
| c4, s2 | 838.5 | 801.4 | 811.8 | 863.7 |
| c5, s1 | 809.3 (Cin A, Cin B) | 752.6 (Cin A, Cin B) | 736.6 (Cin A, Cin B) | 756.0 (Cin A, Cin B) |
| c5, s2 | 750.9 (Cin A, Cin B) | 703.3 (Cin A, Cin B) | 694.6 (Cin A, Cin B) | 720.9 (Cin A, Cin B) |
| c6, s1 | 892.2 (Cin A, Cin B) | 819.2 (Cin A, Cin B) | 791.2 (Cin A, Cin B) | 799.5 (Cin A, Cin B) |
| c6, s2 | 835.8 (Cin A, Cin B) | 772.0 (Cin A, Cin B) | 750.5 (Cin A, Cin B) | 764.1 (Cin A, Cin B) |

From the second command:

| carry, sum | i2 | i3 |
|---|---:|---:|
| c7, s2 | 636.4 | 633.3 |
| c7, s3 | 606.9 | 608.5 |
| c8, s2 | 631.3 | 636.3 |
| c8, s3 | 605.9 | 614.1 |
| c9, s2 | 666.4 | 676.9 |
| c9, s3 | 637.4 | 653.0 |
| c10, s2 | 670.1 (Cin A, Cin B) | 673.7 (Cin A, Cin B) |
| c10, s3 | 644.5 | 651.4 |
| c11, s2 | 718.3 | 727.3 |
| c11, s3 | 684.3 | 698.5 |
| c12, s2 | 738.2 (CO rise/fall) | 749.7 (CO rise/fall) |
| c12, s3 | 703.3 (CO rise/fall) | 720.1 (CO rise/fall) |
| c13, s2 | 766.4 | 781.7 |
| c13, s3 | 730.3 | 751.1 |
| c14, s2 | 625.0 (Cin A, Cin B) | 614.3 (Cin A, Cin B) |
| c14, s3 | 597.7 | **590.8** |
| c15, s2 | 646.5 (Cin A, Cin B) | 632.9 (Cin A, Cin B) |
| c15, s3 | 619.2 (Cin A, Cin B) | 609.5 (Cin A, Cin B) |
| c16, s2 | 648.0 | 634.8 |
| c16, s3 | 620.7 | 611.3 |

The chosen candidate and its neighbours in full, from the second command:

| candidate | corner | CI to CO3 ps | CO3 rise ps | CO3 fall ps | CI to S3 ps | CO rise/fall slew | S rise/fall slew | Cin CI fF | Cin A fF | Cin B fF |
|-----------|--------|-------------:|------------:|------------:|------------:|------------------:|-----------------:|----------:|---------:|---------:|
| **c14-i3-s3** | ss | **590.8** | 547.1 | 590.8 | 803.8 | 0.89 | 0.95 | 9.46 | 11.83 | 11.86 |
| c14-i2-s3 | ss | 597.7 | 546.7 | 597.7 | 795.2 | 0.89 | 0.95 | 9.46 | 11.83 | 11.86 |
| c8-i2-s3 | ss | 605.9 | 605.9 | 581.4 | 855.6 | 0.95 | 0.95 | 8.91 | 11.32 | 11.34 |
| c16-i3-s3 | ss | 611.3 | 560.4 | 611.3 | 816.3 | 0.92 | 0.95 | 10.20 | 11.33 | 11.35 |
| **c14-i3-s3** | tt | **378.3** | 348.4 | 378.3 | 510.4 | 0.92 | 0.97 | 10.02 | 12.61 | 12.57 |
| c14-i2-s3 | tt | 379.5 | 349.5 | 379.5 | 505.4 | 0.93 | 0.97 | 10.02 | 12.61 | 12.57 |
| c8-i2-s3 | tt | 384.4 | 384.4 | 369.1 | 542.3 | 0.99 | 0.97 | 9.44 | 12.05 | 12.02 |
| c16-i3-s3 | tt | 391.5 | 356.6 | 391.5 | 518.1 | 0.93 | 0.97 | 10.78 | 12.06 | 12.03 |

The figures of c14-i3-s3:

| measure | ss ps | tt ps |
|---------|------:|------:|
| CI to CO3, chain p, rise | 547.1 | 348.4 |
| CI to CO3, chain p, fall | 590.8 | 377.6 |
| CI to CO3, chain q, rise | 534.0 | 340.1 |
| CI to CO3, chain q, fall | 590.4 | 378.3 |
| CI to S3, chain p, S3 rise | 775.2 | 490.4 |
| CI to S3, chain p, S3 fall | 797.4 | 509.0 |
| CI to S3, chain q, S3 rise | 789.9 | 500.7 |
| CI to S3, chain q, S3 fall | 803.8 | 510.4 |
| CO3 slew, chain p, rise and fall | 39.0, 46.0 | 26.7, 30.3 |
| S3 slew, chain p, rise and fall | 151.7, 159.3 | 99.5, 102.2 |
| CI0 slew, rise and fall | 144.6, 144.4 | 97.8, 93.0 |

### Choice

The runner chooses c14-i3-s3, whose carry ripples through four slices in 590.8 ps at ss, 148 ps a slice, against 1052.2 ps for the draft sizing c1-i1-s1. At tt it takes 378.3 ps. The falling carry is the slower edge, and its delays in the two chains lie within 0.1 %, so it does not matter whether A or B conducts under CI.

The carry stage's PMOS sets the ripple. X rises through two PMOS in series, CI over A or B, while it falls through two NMOS, and at equal widths the falling carry was the slow edge in every candidate. Widening the CI PMOS to two fingers (c4 against c2) gains 46 to 109 ps with every CO inverter and sum stage. Widening the A-B stack with it (c5) gains more but loads A and B past the limit, so the second command keeps the stack small (0.60 um and 1.00 um), since it is off whenever the carry ripples and only adds capacitance to X. The stack does pull X up when A or B falls with CI high, and there the extracted slice's CO falls 315 ps after A at typ and 23.4 fF, against 149 ps after CI (its datasheet, from the Liberty of e742a30), so the A and B arcs to CO of a slice are the slower ones. The sum stage loads X and CI, and narrowing it (s1 to s2 to s3) gains 23 to 95 ps on the carry. The cost is on S, whose CI to S3 delay at ss is 804 ps, and on the sum arcs of the Liberty. A single-finger CI PMOS (c11 to c13) is 78 to 116 ps slower than the same candidate with two fingers (c8, c7 and c9), and an NMOS of 2.00 um in the ripple branch (c15, c16) adds more load on CI and on the carry before it than it saves. The CO inverter i3 is 7 ps faster than i2 with c14 and 8 ps slower with c8, so its choice is within the bench's own spread.

With the chosen widths A and B present 11.83 fF and 11.86 fF at ss and CI 9.46 fF in the schematic. The extracted slice's Liberty of commit e742a30 gives 15.4 fF, 14.9 fF and 11.5 fF at the slow corner, because the wiring of a 28-device cell adds its own capacitance. The carry chain bench on the extracted slices (`benches/adders/carry4.sp`, signoff's spec row carry4_ci_co3, in the 2-core CI run of e742a30) takes 751 ps at the slow corner and 465 ps at the typical one, 27 % and 23 % over this schematic bench. The study's picosecond figures (The 4-bit adder: a study of ripple-carry and carry-lookahead adders, chapter 3) come from another process and are not compared.

## cla2 (case)

The case `tests/cases/cla2.cdl` is the 2-bit carry-lookahead group that bl_cla2_1 will be, with C1 = G0 + P0 C0 and C2 = G1 + P1 G0 + P1 P0 C0. Two slices of it make the 4-bit group. It has 20 devices in four static CMOS stages. An AOI21 forms X = !C1, and an inverter drives C1 from X. A complex gate forms Y = !(G1 + P1 (G0 + P0 C0)) with its own G0, P0 and C0 devices, and an inverter drives C2 from Y. C0 therefore reaches C2 through two stages, and C2 neither waits for C1 nor loads it. Every device is a single finger, because the generator routes a folded series stack badly.

| port | use |
|------|-----|
| G0, P0 | generate and propagate of the lower bit |
| G1, P1 | generate and propagate of the upper bit |
| C0 | carry in |
| C1 | carry into the upper bit, G0 + P0 C0 |
| C2 | carry out, G1 + P1 G0 + P1 P0 C0 |
| VDD, VSS | supply |
| VDDA, VBIAS | carried through the slice, no device connected |

| device | stage | drain | gate | source | W (um) |
|--------|-------|-------|------|--------|-------:|
| MN0 | X | X | G0 | VSS | 0.40 |
| MN1, MN2 | X | X, n1 | C0, P0 | n1, VSS | 0.60 |
| MP0, MP1 | X | up1 | P0, C0 | VDD | 0.80 |
| MP2 | X | X | G0 | up1 | 0.80 |
| MN3 | C1 inverter | C1 | X | VSS | 1.00 |
| MP3 | C1 inverter | C1 | X | VDD | 1.50 |
| MN4 | Y | Y | G1 | VSS | 0.30 |
| MN5 | Y | Y | P1 | n2 | 0.60 |
| MN6 | Y | n2 | G0 | VSS | 0.60 |
| MN7, MN8 | Y | n2, n3 | C0, P0 | n3, VSS | 0.60 |
| MP4 | Y | up2 | G1 | VDD | 1.50 |
| MP5 | Y | Y | P1 | up2 | 0.40 |
| MP6 | Y | up3 | G0 | up2 | 1.50 |
| MP7, MP8 | Y | Y | C0, P0 | up3 | 1.50 |
| MN9 | C2 inverter | C2 | Y | VSS | 1.00 |
| MP9 | C2 inverter | C2 | Y | VDD | 1.50 |

The MN devices are sg13_lv_nmos with their bulk on VSS, and the MP devices are sg13_lv_pmos with their bulk on VDD. C0 sits next to the output node in both NMOS stacks and in the Y stage's PMOS, since it is the late input when the group's C0 is the C2 of the slice below. `bit-loom build --build build/cases tests/cases/cla2.cdl` orders the cell in 13 slots with 1 diffusion break in the NMOS row and 3 in the PMOS row, no split stack and 5 of the channel's 7 tracks, and routes it in 13.30 um of the slice.

### Bench

The deck is `benches/sizing/cla2_size.sp`. Its group is the netlist above, with one width parameter for each device group. Seven copies of the group each take one input edge and hold the other inputs so that the edge reaches C2. The edge comes from a 100 ps ramp through two shaping bl_inv_1 stages at a fanout of four, as in `inv_ratio.sp`. It rises at 0.2 ns and falls at 3.2 ns, and C1 and C2 of every copy each drive four bl_inv_1 inputs.

| copy | input | held inputs | outputs that switch |
|------|-------|-------------|---------------------|
| c0 | C0 | G0 0, P0 1, G1 0, P1 1 | C1, C2 |
| g0_pc00 | G0 | P0 0, C0 0, G1 0, P1 1 | C1, C2 |
| g0_pc01 | G0 | P0 0, C0 1, G1 0, P1 1 | C1, C2 |
| g0_pc10 | G0 | P0 1, C0 0, G1 0, P1 1 | C1, C2 |
| p0 | P0 | G0 0, C0 1, G1 0, P1 1 | C1, C2 |
| p1 | P1 | G0 0, P0 1, C0 1, G1 0 | C2 |
| g1 | G1 | G0 0, P0 1, C0 0, P1 1 | C2 |

G0 is taken in each of the three states of P0 and C0 that let it through. The other inputs are taken in one state each, the one that switches Y through the longest stack. Delays, slews and input capacitances are taken as in the half adder's bench, and an input's capacitance is the largest over its copies. The simulator step is held to 10 ps, which moved no delay by more than 0.2 ps and no slew by more than 0.6 ps against a 1 ps step (x1-y9-i2 at ss).

### Candidates

The runner `benches/sizing/run_cla2_size.py` builds each candidate from one option for the X stage, one for the Y stage and one for both inverters, named as in x1-y9-i2.

| option | stage | P0, C0 Wn (um) | G0 Wn (um) | Wp (um) |
|--------|-------|---------------:|-----------:|--------:|
| x1 | X | 0.60 | 0.40 | 0.80 |
| x2 | X | 0.74 | 0.50 | 1.00 |
| x3 | X | 0.90 | 0.60 | 1.20 |

| option | stage | P1, G0, C0, P0 Wn (um) | G1 Wn (um) | G1, G0, C0, P0 Wp (um) | P1 Wp (um) |
|--------|-------|-----------------------:|-----------:|-----------------------:|-----------:|
| y1 | Y | 1.00 | 0.50 | 1.50 | 0.60 |
| y2 | Y | 1.30 | 0.74 | 1.50 | 1.00 |
| y3 | Y | 1.30 | 0.60 | 1.50 | 0.60 |
| y4 | Y | 1.10 | 0.60 | 1.30 | 0.80 |
| y5 | Y | 0.80 | 0.40 | 1.50 | 0.50 |
| y6 | Y | 0.90 | 0.45 | 1.50 | 0.50 |
| y7 | Y | 1.00 | 0.50 | 1.50 | 0.40 |
| y8 | Y | 0.70 | 0.35 | 1.50 | 0.40 |
| y9 | Y | 0.60 | 0.30 | 1.50 | 0.40 |
| y10 | Y | 0.60 | 0.60 | 1.50 | 0.40 |

| option | stage | Wn (um) | Wp (um) |
|--------|-------|--------:|--------:|
| i1 | inverters | 0.74 | 1.45 |
| i2 | inverters | 1.00 | 1.50 |
| i3 | inverters | 1.30 | 1.50 |

The runner chooses at ss. The rise/fall slew ratio of C1 and of C2 must lie within 0.80 to 1.25, as for the half adder, and no input may present more than 8.28 fF, twice bl_inv_1. Of the candidates that pass, the one with the smallest worst delay over the C0 to C2 and G0 to C2 arcs is chosen.

The tables below were produced by these three commands under `taskset -c 2,3`, each running the corners ss and tt, in one folder per run under `build/sizing/cla2_size/`.

```
python3 benches/sizing/run_cla2_size.py --second y1 y2 y3 y4 --inverter i1 i2 --jobs 2
python3 benches/sizing/run_cla2_size.py --first x1 --second y1 y5 y6 y7 --inverter i2 i3 --jobs 2
python3 benches/sizing/run_cla2_size.py --first x1 --second y8 y9 y10 --inverter i2 --jobs 2
```

The first runs the 24 candidates of x1 to x3, y1 to y4, i1 and i2 (48 runs, 235 s on two threads). The second narrows the Y stage's NMOS and tries a larger inverter (8 candidates, 16 runs, 74 s), and the third narrows it further (3 candidates, 6 runs, 29 s).

### Results

Worst C0 to C2 and G0 to C2 delay in ps at ss, 1.08 V, 125 C. The columns y5 to y7 and the row of i3 are from the second command, the columns y8 to y10 from the third, and the others from the first. A refused candidate names the limits it exceeds.

| X, inverters | y1 | y2 | y3 | y4 | y5 | y6 | y7 | y8 | y9 | y10 |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| x1, i1 | 380.6 | 417.2 | 410.0 | 419.6 | | | | | | |
| x1, i2 | 366.3 | 401.9 | 395.2 | 405.4 | 345.5 | 355.3 | 364.0 | 334.4 | **326.1** | 331.7 |
| x1, i3 | 357.2 (C1 rise/fall) | | | | 336.7 (C1 rise/fall, C2 rise/fall) | 346.4 (C1 rise/fall) | 354.9 (C1 rise/fall) | | | |
| x2, i1 | 381.8 | 418.2 (Cin P0, Cin C0) | 411.2 (Cin P0, Cin C0) | 420.8 | | | | | | |
| x2, i2 | 367.5 | 403.0 (Cin P0, Cin C0) | 396.2 (Cin P0, Cin C0) | 406.5 | | | | | | |
| x3, i1 | 382.9 (Cin P0, Cin C0) | 419.4 (Cin G0, Cin P0, Cin C0) | 412.3 (Cin G0, Cin P0, Cin C0) | 422.0 (Cin C0) | | | | | | |
| x3, i2 | 368.5 (Cin P0, Cin C0) | 404.1 (Cin G0, Cin P0, Cin C0) | 397.3 (Cin G0, Cin P0, Cin C0) | 407.6 (Cin C0) | | | | | | |

The chosen candidate and its neighbours in full. The row of x1-y5-i2 is from the second command and the others from the third.

| candidate | corner | C0, G0 to C2 ps | C0 to C2 ps | G0 to C2 ps | P0, P1, G1 to C2 ps | to C1 ps | C2 rise/fall slew | C1 rise/fall slew | Cin G0 fF | Cin P0 fF | Cin G1 fF | Cin P1 fF | Cin C0 fF |
|-----------|--------|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| **x1-y9-i2** | ss | **326.1** | 326.1 | 324.6 | 356.3 | 281.8 | 1.13 | 1.09 | 5.94 | 6.35 | 3.07 | 1.98 | 6.44 |
| x1-y10-i2 | ss | 331.7 | 331.7 | 329.4 | 339.2 | 281.8 | 1.06 | 1.09 | 5.94 | 6.35 | 3.71 | 1.98 | 6.44 |
| x1-y8-i2 | ss | 334.4 | 301.8 | 334.4 | 331.2 | 282.0 | 1.09 | 1.10 | 6.14 | 6.55 | 3.17 | 2.19 | 6.64 |
| x1-y5-i2 | ss | 345.5 | 292.0 | 345.5 | 328.1 | 282.3 | 1.12 | 1.10 | 6.34 | 6.75 | 3.28 | 2.58 | 6.84 |
| **x1-y9-i2** | tt | **206.5** | 202.9 | 206.5 | 218.5 | 179.2 | 1.15 | 1.13 | 6.30 | 6.75 | 3.25 | 2.08 | 6.83 |
| x1-y10-i2 | tt | 209.2 | 206.2 | 209.2 | 209.9 | 179.2 | 1.09 | 1.13 | 6.30 | 6.75 | 3.93 | 2.08 | 6.82 |
| x1-y8-i2 | tt | 212.8 | 189.0 | 212.8 | 204.5 | 179.4 | 1.10 | 1.12 | 6.51 | 6.96 | 3.36 | 2.30 | 7.04 |
| x1-y5-i2 | tt | 219.5 | 186.0 | 219.5 | 207.6 | 179.5 | 1.13 | 1.12 | 6.73 | 7.18 | 3.47 | 2.71 | 7.25 |

The slowest arc of x1-y9-i2 from each input, from the third command:

| input | to C2 at ss ps | to C2 at tt ps | slowest C2 arc | to C1 at ss ps | to C1 at tt ps |
|-------|---------------:|---------------:|----------------|---------------:|---------------:|
| C0 | 326.1 | 202.9 | C2 rise | 261.9 | 166.1 |
| G0 | 324.6 | 206.5 | C2 fall, P0 0, C0 1 | 264.6 | 169.6 |
| P0 | 333.7 | 206.8 | C2 rise | 281.8 | 179.2 |
| P1 | 318.6 | 200.3 | C2 fall | | |
| G1 | 356.3 | 218.5 | C2 rise | | |

### Choice

The runner chooses x1-y9-i2. Its worst C0 or G0 to C2 delay at ss is 326.1 ps, C0 to C2 rising, against 366.3 ps for the fastest candidate of the first command (x1-y1-i2). At tt it is 206.5 ps. Every input presents at most 6.44 fF at ss, and the C1 and C2 slews are within 13 % of equal.

The Y stage's PMOS sets the speed. Y rises through three PMOS in series (G1, G0, then C0 or P0), all at the row's 1.50 um, while it falls through at most three NMOS. Narrowing the Y stage's other devices, its NMOS from 1.30 um (y2) through 1.00 um (y1) to 0.60 um (y9) and its P1 PMOS from 1.00 um to 0.40 um, cut the worst delay from 401.9 ps to 326.1 ps. Less drain and gate capacitance then hangs on Y and on the inputs. At y9 the falling Y through the NMOS stack has become the slow edge of C0 to C2. The X stage is off the C2 path, and its smallest option x1 keeps the inputs lightest at no cost to C2. The inverter i2 is 14 to 15 ps faster than i1 and keeps the slews balanced, where i3 unbalances C1.

The G1 NMOS of y9 is 0.30 um, and G1 to C2 rising (356.3 ps at ss) is the slowest arc of the cell. The option y10 widens that device to 0.60 um, which brings G1 to C2 to 339.2 ps and costs 5.6 ps on C0 to C2. The rule favours C0, which is the late input when two slices are chained, so the runner keeps y9.

## bl_tcnt_1

The counter bit is a toggle flip-flop with an asynchronous clear, built from 40 devices. A local clock pair forms cn = !CLK and cp = !cn. A NOR2 (nr = !(T + s2)) and an AOI21 (D = !(T s2 + nr)) form D = T ^ s2 from the slave node s2, so the toggle loop does not see the load on Q. The master is a transmission gate from D to m1, open while CLK is low, an inverter from m1 to m2 and a clocked NAND2 feedback m1 = !(m2 RESET_B), active while CLK is high. The slave is a transmission gate from m2 to s1, open while CLK is high, a NAND2 s2 = !(s1 RESET_B) and a clocked inverter feedback s1 = !s2, active while CLK is low. Both outputs come from s2. Q = !s2 comes from an output inverter, and Q_N from a second output inverter driven by y = !s2 through a small inverter. Q therefore takes T ^ Q on each rising CLK edge, and RESET_B low forces s2 high, so Q = 0 and Q_N = 1 in either clock phase.

| port | use |
|------|-----|
| T | toggle enable |
| CLK | clock, rising edge |
| RESET_B | asynchronous clear, active low |
| Q, Q_N | state and its complement |
| VDD, VSS | supply |
| VDDA, VBIAS | carried through the slice, no device connected |

| device | stage | drain | gate | source | W (um) |
|--------|-------|-------|------|--------|-------:|
| MN0, MP0 | clock pair | cn | CLK | VSS, VDD | 0.64, 0.84 |
| MN1, MP1 | clock pair | cp | cn | VSS, VDD | 0.64, 0.84 |
| MN2, MN3 | NOR2 | nr | T, s2 | VSS | 0.50 |
| MP2, MP3 | NOR2 | x1, nr | T, s2 | VDD, x1 | 1.00 |
| MN4, MN5 | AOI21 | D, x2 | T, s2 | x2, VSS | 0.80 |
| MN6 | AOI21 | D | nr | VSS | 0.50 |
| MP4, MP5 | AOI21 | x3 | T, s2 | VDD | 1.20 |
| MP6 | AOI21 | D | nr | x3 | 1.20 |
| MN7, MP7 | master gate | D | cn, cp | m1 | 0.42, 1.00 |
| MN8, MP8 | master inverter | m2 | m1 | VSS, VDD | 0.64, 0.84 |
| MN9, MN10, MN11 | master feedback | m1, a1, a2 | cp, m2, RESET_B | a1, a2, VSS | 0.42 |
| MP9, MP10, MP11 | master feedback | m1, b1, b1 | cn, m2, RESET_B | b1, VDD, VDD | 0.42 |
| MN12, MP12 | slave gate | m2 | cp, cn | s1 | 0.42, 1.00 |
| MN13, MN14 | slave NAND2 | s2, a3 | s1, RESET_B | a3, VSS | 0.64 |
| MP13, MP14 | slave NAND2 | s2 | s1, RESET_B | VDD | 0.84 |
| MN15, MN16 | slave feedback | s1, a4 | cn, s2 | a4, VSS | 0.42 |
| MP15, MP16 | slave feedback | s1, b4 | cp, s2 | b4, VDD | 0.42 |
| MN17, MP17 | Q inverter | Q | s2 | VSS, VDD | 0.74, 1.45 |
| MN19, MP19 | y inverter | y | s2 | VSS, VDD | 0.64, 1.20 |
| MN18, MP18 | Q_N inverter | Q_N | y | VSS, VDD | 0.74, 1.45 |

The MN devices are sg13_lv_nmos with their bulk on VSS, and the MP devices are sg13_lv_pmos with their bulk on VDD. Every device is a single finger (ng=1 m=1). The netlist is `cells/bl_tcnt_1.cdl`. `bit-loom build --build build/tcnt_size2/layout cells/bl_tcnt_1.cdl` orders it in 27 slots with 4 diffusion breaks in the NMOS row and 7 in the PMOS row, 7 of the channel's 7 tracks and one split stack (MP15 and MP16), and routes it in 27.30 um of the slice. The topology is the first that fitted the 7 tracks, with the y inverter added later (see Choice), and the sizing below changes widths only.

### Bench

The deck is `benches/sizing/tcnt_size.sp`. Its counter bit is the netlist above with one width parameter for each device group. CLK, T and RESET_B each come from a ramp through two shaping bl_inv_1 stages at a fanout of four, as in `inv_ratio.sp`, so T and RESET_B keep their place in the clock cycle at the cell. Q and Q_N each drive four bl_inv_1 inputs, 16.6 fF at ss by the input capacitance of bl_inv_1 above. The clock has a 50 % duty cycle, and its period is a parameter.

The run follows one sequence, counted in rising clock edges:

- RESET_B is low from the start and is released in the low phase of cycle 2, with T = 1.
- Edges 3 to 19 toggle Q.
- T is 0 for edges 20 and 21, 1 for edge 22 and 0 for edges 23 and 24, so Q holds at 1 and then at 0.
- RESET_B falls in the high phase of cycle 25 and is released in the low phase of cycle 26, and falls again in the low phase of cycle 27 with Q at 1. It stays low to the end of the run, which covers edge 29.

Q and Q_N are sampled where the clock at the cell crosses half the supply, at the end of each low phase and of the high phases around the resets. A sample passes when it lies within 10 % of the supply from the expected rail, with Q_N the complement of Q. The delays from CLK to Q and to Q_N are taken on edges 3 and 4 from 50 % to 50 %, and the slews from 20 % to 80 %. The input capacitance of CLK is taken from its charge over the rising and falling edge of cycle 1, as in the half adder's bench. The simulator step is held to 10 ps.

The least level of Q_N while RESET_B is low is taken over three windows with the clock running: edges 1 and 2, edge 26, and the falling edge of cycle 28 with edge 29. Edge 28 is left out because at ss Q_N is still rising from the reset of cycle 27 when the window would open. The level is reported and does not refuse a candidate.

The function and all figures are taken at a 1.6 ns period. The shortest period is the shortest on a 10 ps grid at which the 17 samples around the 16 toggles of edges 3 to 18 all pass. The runner finds it by bisection between 200 ps, which must fail, and 1.6 ns, so it assumes that every longer period passes. A run whose clock no longer reaches all its edges counts as a failure at that period.

Write margin is taken on separate copies of the master and the slave, with T and RESET_B high, the transmission gate held open and the clocked feedback held on. In the closed-loop copies one shaped edge writes each value, and the latch node and the output of its next stage must each reach their rail against the feedback. In the held copies the feedback's state input is held at the old value, and the node settles where the driving path and the feedback meet. The margin is the distance of that level past the switching threshold of the next stage, taken on a copy of that stage with its input tied to its output (the master inverter for m1, the slave NAND2 with RESET_B high for s1). The master is driven from the NOR2 and AOI21 with T = 1, where D is pulled through the two-device stacks, and the slave from the master inverter. The held copy gives the worst case, since in the closed loop the feedback weakens as its own input starts to move.

### Candidates

The runner `benches/sizing/run_tcnt_size.py` builds each candidate from one option for the clock pair, the two transmission gates, every feedback device, both output inverters and the y inverter, named as in k1-g4-f1-o2-y1. The NOR2, AOI21, master inverter and slave NAND2 keep the widths of the routing probe in the table above.

| option | group | Wn (um) | Wp (um) |
|--------|-------|--------:|--------:|
| k1 | clock pair | 0.64 | 0.84 |
| g1 | gates | 0.50 | 0.70 |
| g2 | gates | 0.74 | 1.00 |
| g4 | gates | 0.42 | 1.00 |
| f1 | feedback | 0.42 | 0.42 |
| f3 | feedback | 0.30 | 0.30 |
| o2 | outputs | 0.74 | 1.45 |
| y1 | y inverter | 0.42 | 0.84 |
| y2 | y inverter | 0.64 | 1.20 |

The runner also defines k2, k3, g3, f2, o1 and o3, which were not run. The runner chooses at ss. A candidate is refused when a function sample fails at 1.6 ns, when a closed-loop write does not reach its rail or a held write lies on the wrong side of its threshold, when the rise/fall slew ratio of Q or Q_N lies outside 0.80 to 1.25, or when CLK presents more than 8.28 fF, twice bl_inv_1. Of the candidates that pass, the one with the smallest worst delay from CLK to Q or Q_N is chosen.

Every run below used `taskset -c 2,3` on commit 4afe067, each command running ss and tt with one folder per run. The first sweep was made before the y inverter existed, when Q_N = !s1, with the deck and runner of that time. Its candidates have no y option and are named in four parts.

```
python3 benches/sizing/run_tcnt_size.py --jobs 2
python3 benches/sizing/run_tcnt_size.py --gate g1 g2 g4 --feedback f1 f3 --jobs 2
```

The first ran the probe's widths alone (k1-g1-f1-o2) with the function taken at a 1.2 ns period. It was refused at ss for write and for two function samples, Q 0.805 V at the end of the high phase of cycle 27 and Q_N 0.59 V at the end of the low phase after the second reset. Both were too close to their edge at 1.2 ns, so the period of the figures was raised to 1.6 ns. The second ran the six candidates at 1.6 ns (12 runs, 841 s on two threads) into `build/sizing/tcnt_size/`, and its figures for k1-g1-f1-o2 are those of the first within 0.2 ps.

The second sweep ran the current deck and runner with Q_N from y. The first command ran the chosen gates and feedback with both y options (4 runs, 330 s), and the second ran f3 again because the reason for its earlier refusal lay in the old Q_N path (2 runs).

```
python3 benches/sizing/run_tcnt_size.py --gate g4 --y-inverter y1 y2 --build build/tcnt_size2/after --jobs 2
python3 benches/sizing/run_tcnt_size.py --gate g4 --feedback f3 --y-inverter y1 --build build/tcnt_size2/f3 --jobs 2
```

### Results with Q_N from s1

These tables come from the first sweep's second command. The write levels and thresholds still hold, because the copies that give them contain neither output. The delays, periods and Q_N levels are those of the old netlist. The choice of gates drawn from them rests mainly on the write margins (see Choice). At ss, 1.08 V, 125 C, with the write margin the smallest of the four held writes:

| candidate | worst ps | CLK to Q rise ps | CLK to Q fall ps | CLK to Q_N rise ps | CLK to Q_N fall ps | period ps | Q rise/fall slew | Q_N rise/fall slew | Cin CLK fF | write margin mV | Q_N least in reset V | refused for |
|-----------|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|-------------|
| k1-g1-f1-o2 | 523.8 | 523.8 | 462.7 | 316.4 | 353.4 | 650 | 1.07 | 0.87 | 2.85 | -33 | 0.937 | write |
| k1-g1-f3-o2 | 509.9 | 509.9 | 449.0 | 307.2 | 345.1 | 640 | 1.07 | 0.87 | 2.85 | 228 | 0.724 | function |
| k1-g2-f1-o2 | 510.0 | 510.0 | 455.3 | 311.6 | 340.8 | 630 | 1.07 | 0.86 | 2.85 | 126 | 0.793 |  |
| k1-g2-f3-o2 | 496.9 | 496.9 | 442.3 | 302.9 | 333.3 | 620 | 1.07 | 0.86 | 2.85 | 297 | 0.558 | function |
| **k1-g4-f1-o2** | **509.5** | **509.5** | **472.4** | **324.5** | **340.6** | **630** | **1.06** | **0.93** | **2.85** | **126** | **0.924** |  |
| k1-g4-f3-o2 | 496.4 | 496.4 | 458.5 | 315.2 | 333.1 | 620 | 1.06 | 0.92 | 2.85 | 297 | 0.721 | function |

At tt, 1.20 V, 25 C, where only the function and write checks are applied:

| candidate | worst ps | CLK to Q rise ps | CLK to Q fall ps | CLK to Q_N rise ps | CLK to Q_N fall ps | period ps | Q rise/fall slew | Q_N rise/fall slew | Cin CLK fF | write margin mV | Q_N least in reset V | refused for |
|-----------|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|-------------|
| k1-g1-f1-o2 | 334.2 | 334.2 | 294.4 | 200.7 | 226.5 | 420 | 1.10 | 0.89 | 3.01 | -83 | 1.082 | write |
| k1-g1-f3-o2 | 325.5 | 325.5 | 285.8 | 195.2 | 221.5 | 410 | 1.10 | 0.89 | 3.01 | 183 | 0.873 |  |
| k1-g2-f1-o2 | 325.3 | 325.3 | 290.5 | 198.3 | 218.3 | 410 | 1.10 | 0.89 | 3.01 | 59 | 0.942 |  |
| k1-g2-f3-o2 | 317.1 | 317.1 | 282.5 | 193.1 | 213.9 | 400 | 1.10 | 0.90 | 3.01 | 279 | 0.676 |  |
| **k1-g4-f1-o2** | **324.9** | **324.9** | **299.6** | **205.3** | **218.1** | **410** | **1.09** | **0.95** | **3.01** | **54** | **1.072** |  |
| k1-g4-f3-o2 | 316.8 | 316.8 | 291.1 | 199.4 | 213.7 | 400 | 1.10 | 0.95 | 3.01 | 279 | 0.871 |  |

In these tables the least Q_N in reset was taken over edges 1 and 2 only.

The write levels of k1-g4-f1-o2. The threshold of m1 is 0.540 V at ss and 0.599 V at tt, and that of s1 0.545 V and 0.606 V. The second sweep gives the same levels to the millivolt.

| write | held level at ss V | margin at ss mV | held level at tt V | margin at tt mV |
|-------|---:|---:|---:|---:|
| master, m1 to 0 | 0.155 | 385 | 0.173 | 426 |
| master, m1 to 1 | 0.784 | 244 | 0.812 | 213 |
| slave, s1 to 0 | 0.123 | 422 | 0.137 | 469 |
| slave, s1 to 1 | 0.670 | 126 | 0.660 | 54 |

### Results with Q_N from y

These come from the second sweep. At ss, 1.08 V, 125 C:

| candidate | worst ps | CLK to Q rise ps | CLK to Q fall ps | CLK to Q_N rise ps | CLK to Q_N fall ps | period ps | Q rise/fall slew | Q_N rise/fall slew | Cin CLK fF | write margin mV | Q_N least in reset V | refused for |
|-----------|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|-------------|
| k1-g4-f1-o2-y1 | 518.8 | 462.8 | 444.0 | 501.7 | 518.8 | 630 | 1.06 | 1.00 | 2.85 | 126 | 1.080 |  |
| **k1-g4-f1-o2-y2** | **513.3** | **476.3** | **455.5** | **488.0** | **513.3** | **620** | **1.07** | **1.00** | **2.85** | **126** | **1.080** |  |
| k1-g4-f3-o2-y1 | 506.4 | 450.5 | 430.6 | 488.2 | 506.4 | 620 | 1.06 | 1.00 | 2.85 | 297 | 1.080 |  |

At tt, 1.20 V, 25 C:

| candidate | worst ps | CLK to Q rise ps | CLK to Q fall ps | CLK to Q_N rise ps | CLK to Q_N fall ps | period ps | Q rise/fall slew | Q_N rise/fall slew | Cin CLK fF | write margin mV | Q_N least in reset V | refused for |
|-----------|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|-------------|
| k1-g4-f1-o2-y1 | 327.9 | 293.5 | 283.9 | 318.8 | 327.9 | 400 | 1.09 | 1.05 | 3.01 | 54 | 1.200 |  |
| **k1-g4-f1-o2-y2** | **324.2** | **301.9** | **291.4** | **311.3** | **324.2** | **400** | **1.09** | **1.05** | **3.01** | **54** | **1.200** |  |
| k1-g4-f3-o2-y1 | 320.4 | 285.8 | 275.5 | 310.5 | 320.4 | 390 | 1.09 | 1.05 | 3.01 | 279 | 1.200 |  |

The netlist's widths are shown in bold. The output slews of k1-g4-f1-o2-y1 at ss are 152.9 ps rise and 143.6 ps fall on Q, 121.4 ps and 121.0 ps on Q_N, and the shaped clock at the cell rises in 117.7 ps and falls in 116.8 ps. At tt they are 101.3 ps, 92.9 ps, 81.4 ps, 77.5 ps, 79.2 ps and 75.4 ps. All function samples pass at both corners for every candidate.

### Choice

The netlist is k1-g4-f1-o2-y2, the runner's choice. Its worst delay is CLK to Q_N falling, 513.3 ps at ss and 324.2 ps at tt, 5.5 ps and 3.7 ps less than with the smaller y inverter y1, at a cost of 13.5 ps on CLK to Q rising at ss. It toggles on 16 edges in a row down to 620 ps at ss and 400 ps at tt. CLK presents 2.85 fF at ss, as before the y inverter.

The probe's widths lose the slave's write of a 1. With the feedback held at its old state the slave node s1 settles at 0.511 V at ss and 0.523 V at tt, below the NAND2's threshold at both corners. s1 rises through the master inverter's PMOS in series with a gate whose NMOS passes a weak high, against two 0.42 um NMOS in series. The closed-loop copy still flips at both corners, because the slave NAND2 turns the feedback off as s1 rises, so the cell worked in the transient but without margin. The same weak write sets CLK to Q rising, where s1 must rise for s2 to fall. A 1.00 um PMOS in the gates (g2 and g4) gives the write of a 1 a margin of 126 mV at ss and 54 mV at tt and takes 14 ps off CLK to Q rising at ss. The gate NMOS matters little: g4 with 0.42 um and g2 with 0.74 um give the same margins and lie 0.5 ps apart at ss, and g4 loads cn and cp with less, so the runner's rule kept g4. The tt margin of 54 mV is the smallest in the cell.

The y inverter was added because Q_N dipped while RESET_B was low with the clock running. With T = 1, D is 0 and the master holds m2 = 1 through the low phase. On each rising edge the slave gate passes m2 to s1 before the master's reset feedback forces m1 high, so s1 followed m2 for a moment and Q_N = !s1 fell with it. RESET_B holds s2 high in either phase, so both outputs are now taken from s2. The deck's three windows gave the least Q_N below, from the earlier deck rerun on the old netlist and from the second sweep for the new (y1 and y2 alike). A waveform run of the same decks outside the runner, which is not kept, also looked at edge 28 and found the old netlist's deepest dip there, 0.915 V at ss and 1.072 V at tt, and no dip in the new one.

| netlist | edges 1, 2 at ss V | edge 26 at ss V | edge 29 at ss V | edges 1, 2 at tt V | edge 26 at tt V | edge 29 at tt V |
|---------|---:|---:|---:|---:|---:|---:|
| Q_N from s1 | 0.924 | 1.022 | 1.038 | 1.072 | 1.150 | 1.154 |
| Q_N from y | 1.080 | 1.080 | 1.080 | 1.200 | 1.200 | 1.200 |

Q_N now switches one stage after Q rather than one before it, so CLK to Q_N grows by about 170 ps at ss and sets the worst delay. s1 no longer drives the Q_N inverter, so CLK to Q rising falls from 509.5 ps to 476.3 ps at ss. The worst delay grows by 3.8 ps at ss and falls by 0.7 ps at tt. The shortest period falls from 630 ps to 620 ps at ss and from 410 ps to 400 ps at tt.

The 0.30 um feedback (f3) is no longer refused, because the slow rise of Q_N after a reset in the low phase came from the old path through s1. With Q_N from y, k1-g4-f3-o2-y1 passes every check of this bench and is 12.4 ps faster than k1-g4-f1-o2-y1 at ss, with write margins of 297 mV at ss and 279 mV at tt. A waveform run outside the runner, which is not kept, showed s1 clearing through the feedback after RESET_B falls in the low phase of cycle 27 within 350 ps at ss with f3 and 330 ps with f1, to the 10 ps step. We kept the feedback at 0.42 um, the width of the kit's own flip-flop feedback devices, because f3 with y2 was not run and the shortest RESET_B pulse was not measured for f3. Both y options build in the same 27 slots and 27.30 um. The clock pair and the output inverters were not swept. The output inverters are those of bl_inv_1, and their slews at ss are within 7 % of each other on Q and on Q_N.
