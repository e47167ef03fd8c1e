# Device sizing

Every bit-loom cell is a slice one pixel column (55 um) wide and 5.04 um tall, with one NMOS row and one PMOS row. Each device is a single finger of sg13_lv_nmos or sg13_lv_pmos at L = 0.13 um, so an NMOS is at most 1.30 um wide and a PMOS at most 1.50 um. Widths are rounded to 0.01 um.

The figures below come from the schematic with no layout parasitics. Drain and source areas are the model's own estimate for an unlaid device. The figures of the extracted slice are in its datasheet, `doc/datasheets/bl_inv_1.md`.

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
