# Timed chain bias at typ_1p20V_25C

Command: `python tools/chain_bias.py` on the libraries and netlists that `make ci` wrote at commit 5fb1087 (run CB-1, 2026-12-20).

Each part is the change in the path delay when one part of every stage is swapped, in the order below, so that the parts add up to OpenSTA's error against the ngspice chain.

| part | swap |
|---|---|
| isolation | the stage alone on the chain's own input waveform, against the chain |
| waveform | a straight ramp of the same 20% to 80% slew, against the chain's waveform |
| load | ideal capacitors of the written pin capacitance, against the real receiving pins |
| table | OpenSTA on the stage alone at the ngspice input slew, against ngspice on that ramp and load |
| slew | OpenSTA in the chain, where the input slew is OpenSTA's own, against OpenSTA at the ngspice slew |

| launch | OpenSTA (ps) | ngspice (ps) | error (ps) | isolation (ps) | waveform (ps) | load (ps) | table (ps) | slew (ps) | load with the kit's capacitance (ps) | load with the total charge (ps) |
|---|---|---|---|---|---|---|---|---|---|---|
| rise | 1380.12 | 1425.60 | -45.49 (-3.19%) | -9.77 | -48.85 | +12.39 | +20.77 | -20.02 | +57.12 | +106.11 |
| fall | 1294.02 | 1342.07 | -48.05 (-3.58%) | +0.94 | -54.87 | +14.53 | +13.44 | -22.10 | +41.32 | +89.02 |

## Rise at the input

| stage | arc | input | OpenSTA stage (ps) | ngspice stage (ps) | isolation | waveform | load | table | slew | kit load | total-charge load | total charge over the swing per pin (fF) | charge to 50% over half the swing per pin (fF) | slew OpenSTA, chain, ramp, ideal load (ps) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 1 | sg13g2_inv_1 A to Y | rise | 67.85 | 67.70 | +0.00 | +0.00 | +0.80 | -0.65 | +0.00 | +2.68 | +10.01 | 3.749 | 2.547 | 40.5, 40.0, 39.9, 40.3 |
| 2 | sg13g2_nor2b_1 A to Y, B_N high | fall | 75.06 | 74.11 | +0.00 | -1.35 | +2.13 | -0.01 | +0.18 | +4.84 | +13.76 | 2.798 | 2.022 | 72.8, 103.4, 98.7, 72.8 |
| 3 | sg13g2_nor2b_1 B_N to Y, A low | rise | 218.63 | 233.92 | -0.00 | -4.98 | +1.58 | -0.13 | -11.77 | +22.04 | +38.99 | 9.690 | 7.419 | 202.2, 312.0, 312.0, 202.1 |
| 4 | sg13g2_buf_8 A to X | rise | 112.63 | 144.76 | -0.00 | -5.61 | +0.40 | -1.86 | -25.04 | +0.70 | +2.16 | 3.300 | 2.333 | 21.4, 32.0, 27.3, 26.8 |
| 5 | sg13g2_ebufn_2 A to Z, TE_B low | rise | 97.83 | 86.17 | +0.03 | -2.12 | +1.85 | +16.29 | -4.39 | +3.29 | +10.87 | 3.749 | 2.583 | 69.9, 51.9, 51.6, 47.9 |
| 6 | sg13g2_a221oi_1 C1 to Y, A1 high, A2 low, B1 high, B2 low | rise | 62.02 | 62.96 | +0.00 | -10.22 | +1.44 | -0.02 | +7.85 | +2.76 | +7.30 | 3.663 | 2.582 | 49.3, 65.9, 50.4, 46.4 |
| 7 | sg13g2_a221oi_1 A1 to Y, A2 high, B1 high, B2 low, C1 low | fall | 251.33 | 264.53 | -9.79 | -7.51 | +1.60 | +8.39 | -5.88 | +14.14 | +14.77 | 5.679 | 5.102 | 246.4, 292.9, 288.9, 246.4 |
| 8 | sg13g2_xnor2_1 A to Y, B high | rise | 188.28 | 203.52 | -0.02 | -5.64 | +2.59 | -1.17 | -11.00 | +6.66 | +8.24 | 5.839 | 4.867 | 170.3, 88.0, 86.9, 79.2 |
| 9 | sg13g2_xnor2_1 A to Y, B low | rise | 306.47 | 287.94 | +0.01 | -11.42 | +0.00 | -0.08 | +30.03 | +0.00 | +0.00 | 49.998 | 50.000 | 296.2, 298.0, 296.2, 296.2 |

## Fall at the input

| stage | arc | input | OpenSTA stage (ps) | ngspice stage (ps) | isolation | waveform | load | table | slew | kit load | total-charge load | total charge over the swing per pin (fF) | charge to 50% over half the swing per pin (fF) | slew OpenSTA, chain, ramp, ideal load (ps) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 1 | sg13g2_inv_1 A to Y | fall | 73.65 | 72.89 | +0.01 | +0.00 | +1.58 | -0.82 | +0.00 | +3.73 | +10.67 | 3.749 | 2.619 | 51.0, 55.8, 55.6, 50.5 |
| 2 | sg13g2_nor2b_1 A to Y, B_N high | rise | 46.61 | 51.30 | -0.01 | -3.56 | +1.08 | -0.07 | -2.13 | +2.22 | +6.06 | 2.798 | 1.908 | 27.5, 40.3, 29.1, 28.0 |
| 3 | sg13g2_nor2b_1 B_N to Y, A low | fall | 108.92 | 118.89 | -0.01 | -5.94 | +1.51 | -0.31 | -5.21 | +9.74 | +18.20 | 9.690 | 6.941 | 78.8, 97.3, 97.0, 78.8 |
| 4 | sg13g2_buf_8 A to X | fall | 80.18 | 95.21 | -0.01 | -6.85 | +0.30 | -0.81 | -7.66 | +0.53 | +1.69 | 3.300 | 2.221 | 15.8, 20.1, 16.3, 16.2 |
| 5 | sg13g2_ebufn_2 A to Z, TE_B low | fall | 91.05 | 79.08 | -0.00 | -1.44 | +0.76 | +14.41 | -1.75 | +1.74 | +8.45 | 3.749 | 2.527 | 51.9, 33.2, 33.1, 34.3 |
| 6 | sg13g2_a221oi_1 C1 to Y, A1 high, A2 low, B1 high, B2 low | fall | 161.35 | 158.21 | +0.00 | -4.88 | +3.02 | -0.21 | +5.20 | +5.11 | +22.33 | 3.581 | 2.750 | 176.1, 179.7, 176.9, 176.1 |
| 7 | sg13g2_a221oi_1 A1 to Y, A2 high, B1 high, B2 low, C1 low | rise | 174.83 | 190.91 | +0.93 | -18.80 | +3.37 | -0.21 | -1.37 | +9.46 | +11.43 | 5.742 | 4.824 | 139.2, 180.1, 152.7, 138.8 |
| 8 | sg13g2_xnor2_1 A to Y, B high | fall | 180.64 | 194.87 | +0.02 | -3.33 | +2.91 | -0.33 | -13.49 | +8.79 | +10.18 | 5.701 | 4.864 | 122.0, 108.5, 107.9, 101.1 |
| 9 | sg13g2_xnor2_1 A to Y, B low | fall | 376.78 | 380.71 | +0.01 | -10.06 | +0.00 | +1.80 | +4.32 | +0.00 | +0.00 | 49.994 | 49.997 | 435.5, 437.1, 435.5, 435.5 |
