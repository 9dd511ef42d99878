# Timed chain bias at eol_typ_1p20V_25C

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
| rise | 1439.07 | 1483.93 | -44.86 (-3.02%) | -11.59 | -51.21 | +12.56 | +23.97 | -18.59 | +61.45 | +109.91 |
| fall | 1350.59 | 1404.36 | -53.77 (-3.83%) | +0.68 | -58.49 | +12.70 | +13.69 | -22.35 | +44.76 | +91.20 |

## Rise at the input

| stage | arc | input | OpenSTA stage (ps) | ngspice stage (ps) | isolation | waveform | load | table | slew | kit load | total-charge load | total charge over the swing per pin (fF) | charge to 50% over half the swing per pin (fF) | slew OpenSTA, chain, ramp, ideal load (ps) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 1 | sg13g2_inv_1 A to Y | rise | 67.71 | 67.54 | +0.00 | -0.00 | +0.81 | -0.64 | +0.00 | +2.85 | +10.04 | 3.730 | 2.529 | 40.4, 39.7, 39.7, 40.2 |
| 2 | sg13g2_nor2b_1 A to Y, B_N high | fall | 80.12 | 79.14 | +0.00 | -1.58 | +2.36 | -0.02 | +0.22 | +5.29 | +14.62 | 2.784 | 2.018 | 77.4, 110.4, 105.8, 77.4 |
| 3 | sg13g2_nor2b_1 B_N to Y, A low | rise | 232.92 | 248.58 | -0.00 | -4.86 | +1.58 | -0.43 | -11.95 | +23.75 | +40.91 | 9.632 | 7.418 | 215.1, 327.6, 327.6, 215.0 |
| 4 | sg13g2_buf_8 A to X | rise | 116.81 | 150.83 | -0.03 | -7.54 | +0.43 | -1.44 | -25.43 | +0.75 | +2.23 | 3.283 | 2.327 | 22.1, 33.1, 28.0, 27.6 |
| 5 | sg13g2_ebufn_2 A to Z, TE_B low | rise | 102.76 | 89.91 | +0.03 | -2.06 | +1.95 | +17.48 | -4.55 | +3.55 | +11.51 | 3.730 | 2.582 | 74.2, 54.8, 54.5, 50.7 |
| 6 | sg13g2_a221oi_1 C1 to Y, A1 high, A2 low, B1 high, B2 low | rise | 63.61 | 63.84 | +0.01 | -9.96 | +1.42 | -0.02 | +8.32 | +2.92 | +7.32 | 3.643 | 2.558 | 49.9, 66.0, 50.0, 46.5 |
| 7 | sg13g2_a221oi_1 A1 to Y, A2 high, B1 high, B2 low, C1 low | fall | 270.08 | 284.79 | -11.59 | -8.22 | +1.36 | +9.91 | -6.16 | +15.26 | +14.92 | 5.643 | 5.103 | 261.8, 309.4, 305.2, 261.7 |
| 8 | sg13g2_xnor2_1 A to Y, B high | rise | 195.37 | 210.10 | -0.02 | -5.36 | +2.66 | -0.79 | -11.23 | +7.07 | +8.36 | 5.798 | 4.862 | 179.4, 91.1, 90.1, 82.5 |
| 9 | sg13g2_xnor2_1 A to Y, B low | rise | 309.69 | 289.20 | +0.01 | -11.64 | +0.00 | -0.08 | +32.19 | +0.00 | +0.00 | 49.998 | 50.000 | 296.0, 297.7, 295.8, 295.8 |

## Fall at the input

| stage | arc | input | OpenSTA stage (ps) | ngspice stage (ps) | isolation | waveform | load | table | slew | kit load | total-charge load | total charge over the swing per pin (fF) | charge to 50% over half the swing per pin (fF) | slew OpenSTA, chain, ramp, ideal load (ps) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 1 | sg13g2_inv_1 A to Y | fall | 78.05 | 77.20 | +0.01 | -0.00 | +1.61 | -0.77 | +0.00 | +3.82 | +10.55 | 3.729 | 2.612 | 51.7, 56.7, 56.4, 51.1 |
| 2 | sg13g2_nor2b_1 A to Y, B_N high | rise | 46.61 | 51.62 | -0.00 | -3.61 | +0.91 | -0.10 | -2.20 | +2.34 | +6.08 | 2.784 | 1.889 | 27.3, 40.2, 28.7, 27.8 |
| 3 | sg13g2_nor2b_1 B_N to Y, A low | fall | 110.19 | 121.25 | -0.01 | -6.61 | +1.24 | -0.13 | -5.56 | +10.39 | +18.46 | 9.632 | 6.850 | 77.5, 92.8, 92.5, 77.4 |
| 4 | sg13g2_buf_8 A to X | fall | 83.07 | 99.53 | -0.01 | -9.17 | +0.26 | -0.82 | -6.72 | +0.59 | +1.74 | 3.283 | 2.199 | 15.9, 20.5, 16.2, 16.1 |
| 5 | sg13g2_ebufn_2 A to Z, TE_B low | fall | 93.29 | 81.82 | -0.00 | -1.60 | +0.75 | +14.29 | -1.97 | +1.85 | +8.45 | 3.730 | 2.513 | 51.9, 33.4, 33.3, 34.4 |
| 6 | sg13g2_a221oi_1 C1 to Y, A1 high, A2 low, B1 high, B2 low | fall | 173.43 | 170.27 | +0.01 | -5.15 | +3.20 | -0.23 | +5.34 | +5.64 | +23.36 | 3.552 | 2.746 | 187.1, 190.7, 187.8, 187.0 |
| 7 | sg13g2_a221oi_1 A1 to Y, A2 high, B1 high, B2 low, C1 low | rise | 176.52 | 192.17 | +0.66 | -17.06 | +2.62 | -0.51 | -1.37 | +10.44 | +12.00 | 5.710 | 4.754 | 138.0, 177.3, 150.4, 137.1 |
| 8 | sg13g2_xnor2_1 A to Y, B high | fall | 184.50 | 201.67 | -0.02 | -4.40 | +2.12 | -0.21 | -14.67 | +9.68 | +10.56 | 5.659 | 4.794 | 121.6, 107.6, 106.9, 98.9 |
| 9 | sg13g2_xnor2_1 A to Y, B low | fall | 404.93 | 408.83 | +0.04 | -10.90 | +0.00 | +2.16 | +4.80 | +0.00 | +0.00 | 49.994 | 49.997 | 464.1, 465.6, 464.1, 464.1 |
