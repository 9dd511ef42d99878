# Release build

Commit: `0ab43334ca51e69ae845e4c65a1b80f52f1d0ea9`

Input digest: `99af157ffeb577d91c921d35a7dc8f8a54a2552b9410658d931469fafeafeff6`

Command: `make release release-signoff RELEASE_BASES="typ_1p20V_25C slow_1p08V_125C typ_1p50V_25C slow_1p35V_125C fast_1p32V_m40C fast_1p65V_m40C"`

Run: R-8. make -j2 release on a clean clone of commit 0ab4333 from an empty cache took 3,745 s (1 h 2 min 25 s) on eight cores, two pairs at a time with four workers each, and passed every gate at every pair; the benchmark run B-1 (two workers) and two CI runs shared the machine for parts of it. make release-signoff then ran on the same clone and took 859 s, with two helpers' runs on up to six of the cores, 2026-12-21

Verdict of the release sign-off:

    SIGNOFF FAIL icwear-release (not signed off): 6 passed; failed: spec; not applicable: rebuilt, goals

The build is not signed off, because the verdict of its sign-off is not SIGNOFF PASS. `signoff/pending` holds these rows at this commit:

- `icwear-eol:liberty:sg13g2_mux4_1/*/present`
- `icwear-eol:liberty:sg13g2_a221oi_1/*slow_1p08V_125C/present`
- `icwear-eol:liberty:sg13g2_a221oi_1/*fast_1p32V_m40C/present`
- `icwear-eol:liberty:sg13g2_ebufn_2/*slow_1p08V_125C/present`
- `icwear-eol:liberty:sg13g2_ebufn_2/*fast_1p32V_m40C/present`
- `test:pin_capacitance_grid_corners`
- `test:history_start_state`
- `test:mapping_two_cells`
- `icwear:spec:vth_nmos_shift_recovery`
- `output:release_cpu_per_grid_point`

A corner's worst arc is the delay or slew item of the sign-off arcs check whose table lies furthest from ngspice over its bound of 5% or 2 ps (a delay against the slowest side state, a slew outside the range of the states). The derate range is the smallest and the largest aged-over-fresh ratio of the delays of each output edge in the derate file of the end-of-life corner.

| corner | arcs judged | worst arc (share of the bound) | kit median error (%) | derate range, rise | derate range, fall |
|---|---|---|---|---|---|
| typ_1p20V_25C | 384 | 0.75 (sg13g2_mux4_1/typ_1p20V_25C/delay/S0-X/rise) | 2.44 | - | - |
| eol_typ_1p20V_25C | 384 | 0.47 (sg13g2_mux4_1/eol_typ_1p20V_25C/slew/A3-X/rise/between) | - | 1.048 to 1.980 | 0.152 to 1.275 |
| slow_1p08V_125C | 384 | 0.42 (sg13g2_a221oi_1/slow_1p08V_125C/delay/B1-Y@(!A1&A2&B2&!C1)/rise/between) | 2.09 | - | - |
| eol_slow_1p08V_125C | 384 | 0.66 (sg13g2_mux4_1/eol_slow_1p08V_125C/delay/S0-X/fall) | - | 1.057 to 1.599 | 0.269 to 1.227 |
| typ_1p50V_25C | 384 | 0.82 (sg13g2_a221oi_1/typ_1p50V_25C/slew/C1-Y/fall/between) | 2.60 | - | - |
| eol_typ_1p50V_25C | 384 | 0.73 (sg13g2_ebufn_2/eol_typ_1p50V_25C/delay/TE_B-Z~neg/rise/between) | - | 0.960 to 1.991 | 0.790 to 2.000 |
| slow_1p35V_125C | 384 | 0.85 (sg13g2_a221oi_1/slow_1p35V_125C/slew/C1-Y/fall) | 2.17 | - | - |
| eol_slow_1p35V_125C | 384 | 0.83 (sg13g2_a221oi_1/eol_slow_1p35V_125C/slew/C1-Y/fall) | - | 1.001 to 1.924 | 0.702 to 1.508 |
| fast_1p32V_m40C | 384 | 0.69 (sg13g2_a221oi_1/fast_1p32V_m40C/slew/C1-Y/fall/between) | 2.76 | - | - |
| eol_fast_1p32V_m40C | 384 | 0.84 (sg13g2_mux4_1/eol_fast_1p32V_m40C/delay/S0-X/rise) | - | 0.989 to 1.997 | 0.658 to 1.464 |
| fast_1p65V_m40C | 384 | 0.43 (sg13g2_mux4_1/fast_1p65V_m40C/slew/S1-X@(!A0&A2&!S0)/fall/between) | 2.70 | - | - |
| eol_fast_1p65V_m40C | 384 | 0.81 (sg13g2_a221oi_1/eol_fast_1p65V_m40C/delay/C1-Y/rise) | - | 0.938 to 1.943 | 0.855 to 1.930 |

The cost is that of `icwear age` for each corner pair, fresh and end of life, in this run. CPU time counts the process and its workers, and grid points count each arc's final index once per corner.

| corner pair | wall (s) | CPU (s) | workers | CPU over wall times workers | transients | points simulated | points from the cache | grid points | transients per grid point | CPU per grid point (s) |
|---|---|---|---|---|---|---|---|---|---|---|
| typ_1p20V_25C | 1254 | 2864 | 4 | 0.57 | 48982 | 23076 | 32882 | 4150 | 11.8 | 0.69 |
| slow_1p08V_125C | 1111 | 2468 | 4 | 0.56 | 42854 | 20312 | 26084 | 3776 | 11.3 | 0.65 |
| typ_1p50V_25C | 888 | 3095 | 4 | 0.87 | 55831 | 26448 | 44494 | 4744 | 11.8 | 0.65 |
| slow_1p35V_125C | 725 | 2663 | 4 | 0.92 | 49746 | 23472 | 35932 | 4246 | 11.7 | 0.63 |
| fast_1p32V_m40C | 963 | 2964 | 4 | 0.77 | 53019 | 25088 | 41230 | 4692 | 11.3 | 0.63 |
| fast_1p65V_m40C | 1067 | 3418 | 4 | 0.80 | 61314 | 29054 | 54600 | 5158 | 11.9 | 0.66 |

## Cells of each library

Read from the merged library of each corner in `build/release/liberty/`. A cell marked x is held by the library, and a dash marks one that the library lacks.

| library | sg13g2_inv_1 | sg13g2_a221oi_1 | sg13g2_mux4_1 | sg13g2_xnor2_1 | sg13g2_ebufn_2 | sg13g2_buf_8 | sg13g2_nor2b_1 |
|---|---|---|---|---|---|---|---|
| typ_1p20V_25C | x | x | x | x | x | x | x |
| eol_typ_1p20V_25C | x | x | x | x | x | x | x |
| slow_1p08V_125C | x | x | x | x | x | x | x |
| eol_slow_1p08V_125C | x | x | x | x | x | x | x |
| typ_1p50V_25C | x | x | x | x | x | x | x |
| eol_typ_1p50V_25C | x | x | x | x | x | x | x |
| slow_1p35V_125C | x | x | x | x | x | x | x |
| eol_slow_1p35V_125C | x | x | x | x | x | x | x |
| fast_1p32V_m40C | x | x | x | x | x | x | x |
| eol_fast_1p32V_m40C | x | x | x | x | x | x | x |
| fast_1p65V_m40C | x | x | x | x | x | x | x |
| eol_fast_1p65V_m40C | x | x | x | x | x | x | x |

## Ageing against the supply

The aged-over-fresh ratio of sg13g2_inv_1 A to Y at the centre of its index, from the derate files of two corners of one process and temperature. A threshold shift takes a larger share of a smaller overdrive, so the ratio must be larger at the lower supply, and the report is not written where it is not.

| lower supply | higher supply | table | ratio at the lower | ratio at the higher |
|---|---|---|---|---|
| eol_typ_1p20V_25C | eol_typ_1p50V_25C | cell_rise | 1.05668 | 1.04979 |
| eol_typ_1p20V_25C | eol_typ_1p50V_25C | cell_fall | 1.05688 | 1.05438 |
| eol_slow_1p08V_125C | eol_slow_1p35V_125C | cell_rise | 1.06387 | 1.04844 |
| eol_slow_1p08V_125C | eol_slow_1p35V_125C | cell_fall | 1.06039 | 1.04933 |
| eol_fast_1p32V_m40C | eol_fast_1p65V_m40C | cell_rise | 1.06136 | 1.04827 |
| eol_fast_1p32V_m40C | eol_fast_1p65V_m40C | cell_fall | 1.06173 | 1.05328 |

## Fresh tables against the kit at typ_1p20V_25C

From `build/release/report/typ_1p20V_25C/histograms.md`, which holds the histograms, the bins and the worst point of each class. The error is (written - kit) / kit at the kit's grid points.

| table | kind | points | median (%) | 90th percentile (%) | worst (%) | worst at |
| --- | --- | --- | --- | --- | --- | --- |
| cell_rise | default unate | 784 | 1.88 | 8.23 | -183.86 | sg13g2_ebufn_2 TE_B to Z |
| cell_rise | when | 1421 | 1.74 | 4.86 | -9.47 | sg13g2_mux4_1 S0 to X when (!A2 * A3 * S1) |
| cell_rise | default non_unate | 196 | 2.98 | 18.88 | +49.14 | sg13g2_xnor2_1 A to Y |
| cell_fall | default unate | 784 | 2.79 | 10.92 | -41.05 | sg13g2_ebufn_2 TE_B to Z |
| cell_fall | when | 1421 | 2.58 | 8.24 | -12.93 | sg13g2_a221oi_1 C1 to Y when (!A1 * !A2 * !B1 * B2) |
| cell_fall | default non_unate | 196 | 4.48 | 16.87 | +72.40 | sg13g2_xnor2_1 B to Y |
| rise_transition | default unate | 784 | 1.57 | 20.17 | +75.09 | sg13g2_ebufn_2 TE_B to Z |
| rise_transition | when | 1421 | 1.19 | 5.96 | -12.02 | sg13g2_a221oi_1 B1 to Y when (!A1 * !A2 * B2 * !C1) |
| rise_transition | default non_unate | 196 | 1.05 | 5.81 | -9.93 | sg13g2_xnor2_1 B to Y |
| fall_transition | default unate | 784 | 2.60 | 18.43 | +1169.07 | sg13g2_ebufn_2 TE_B to Z |
| fall_transition | when | 1421 | 1.70 | 11.57 | -19.66 | sg13g2_a221oi_1 C1 to Y when (!A1 * !A2 * !B1 * !B2) |
| fall_transition | default non_unate | 196 | 1.56 | 8.55 | +46.39 | sg13g2_xnor2_1 B to Y |

## Fresh tables against the kit at slow_1p08V_125C

From `build/release/report/slow_1p08V_125C/histograms.md`, which holds the histograms, the bins and the worst point of each class. The error is (written - kit) / kit at the kit's grid points.

| table | kind | points | median (%) | 90th percentile (%) | worst (%) | worst at |
| --- | --- | --- | --- | --- | --- | --- |
| cell_rise | default unate | 784 | 1.66 | 9.35 | +37.44 | sg13g2_a221oi_1 C1 to Y |
| cell_rise | when | 1421 | 1.41 | 4.45 | -9.94 | sg13g2_a221oi_1 C1 to Y when (!A1 * A2 * !B1 * !B2) |
| cell_rise | default non_unate | 196 | 3.24 | 20.82 | +49.14 | sg13g2_xnor2_1 B to Y |
| cell_fall | default unate | 784 | 3.09 | 18.45 | -47.75 | sg13g2_ebufn_2 TE_B to Z |
| cell_fall | when | 1421 | 2.45 | 8.04 | -12.37 | sg13g2_a221oi_1 C1 to Y when (!A1 * !A2 * B1 * !B2) |
| cell_fall | default non_unate | 196 | 2.98 | 16.01 | +74.86 | sg13g2_xnor2_1 B to Y |
| rise_transition | default unate | 784 | 1.00 | 21.02 | -72.36 | sg13g2_ebufn_2 TE_B to Z |
| rise_transition | when | 1421 | 0.82 | 5.73 | -13.63 | sg13g2_a221oi_1 C1 to Y when (!A1 * !A2 * !B1 * !B2) |
| rise_transition | default non_unate | 196 | 0.68 | 5.68 | -10.44 | sg13g2_xnor2_1 B to Y |
| fall_transition | default unate | 784 | 1.72 | 18.97 | +2866.56 | sg13g2_ebufn_2 TE_B to Z |
| fall_transition | when | 1421 | 0.99 | 11.45 | -21.35 | sg13g2_a221oi_1 C1 to Y when (!A1 * !A2 * B1 * !B2) |
| fall_transition | default non_unate | 196 | 1.00 | 9.77 | +134.68 | sg13g2_mux4_1 S1 to X |

## Fresh tables against the kit at typ_1p50V_25C

From `build/release/report/typ_1p50V_25C/histograms.md`, which holds the histograms, the bins and the worst point of each class. The error is (written - kit) / kit at the kit's grid points.

| table | kind | points | median (%) | 90th percentile (%) | worst (%) | worst at |
| --- | --- | --- | --- | --- | --- | --- |
| cell_rise | default unate | 784 | 1.93 | 8.18 | -1204.59 | sg13g2_ebufn_2 TE_B to Z |
| cell_rise | when | 1421 | 1.65 | 4.55 | -10.11 | sg13g2_a221oi_1 C1 to Y when (!A1 * A2 * !B1 * !B2) |
| cell_rise | default non_unate | 196 | 3.03 | 18.53 | +38.86 | sg13g2_mux4_1 S0 to X |
| cell_fall | default unate | 784 | 2.57 | 9.10 | -91.84 | sg13g2_nor2b_1 A to Y |
| cell_fall | when | 1421 | 2.24 | 7.48 | -118.47 | sg13g2_a221oi_1 C1 to Y when (!A1 * !A2 * !B1 * B2) |
| cell_fall | default non_unate | 196 | 2.99 | 16.00 | +228.76 | sg13g2_xnor2_1 B to Y |
| rise_transition | default unate | 784 | 1.71 | 17.12 | +78.59 | sg13g2_ebufn_2 TE_B to Z |
| rise_transition | when | 1421 | 1.42 | 5.16 | -9.11 | sg13g2_a221oi_1 C1 to Y when (!A1 * !A2 * !B1 * !B2) |
| rise_transition | default non_unate | 196 | 1.25 | 5.99 | -8.14 | sg13g2_xnor2_1 B to Y |
| fall_transition | default unate | 784 | 2.37 | 16.95 | +285.81 | sg13g2_ebufn_2 TE_B to Z |
| fall_transition | when | 1421 | 1.96 | 9.55 | -19.47 | sg13g2_a221oi_1 C1 to Y when (!A1 * A2 * !B1 * !B2) |
| fall_transition | default non_unate | 196 | 1.59 | 7.30 | +52.32 | sg13g2_xnor2_1 B to Y |

## Fresh tables against the kit at slow_1p35V_125C

From `build/release/report/slow_1p35V_125C/histograms.md`, which holds the histograms, the bins and the worst point of each class. The error is (written - kit) / kit at the kit's grid points.

| table | kind | points | median (%) | 90th percentile (%) | worst (%) | worst at |
| --- | --- | --- | --- | --- | --- | --- |
| cell_rise | default unate | 784 | 1.66 | 8.64 | -457.57 | sg13g2_ebufn_2 TE_B to Z |
| cell_rise | when | 1421 | 1.48 | 4.35 | -9.10 | sg13g2_a221oi_1 C1 to Y when (!A1 * A2 * !B1 * !B2) |
| cell_rise | default non_unate | 196 | 2.92 | 17.99 | +40.32 | sg13g2_xnor2_1 B to Y |
| cell_fall | default unate | 784 | 2.43 | 9.62 | -29.66 | sg13g2_ebufn_2 TE_B to Z |
| cell_fall | when | 1421 | 2.09 | 7.16 | -20.41 | sg13g2_a221oi_1 C1 to Y when (!A1 * !A2 * !B1 * B2) |
| cell_fall | default non_unate | 196 | 3.41 | 17.21 | +127.74 | sg13g2_xnor2_1 B to Y |
| rise_transition | default unate | 784 | 1.26 | 19.84 | +81.94 | sg13g2_ebufn_2 TE_B to Z |
| rise_transition | when | 1421 | 1.06 | 4.83 | -9.86 | sg13g2_a221oi_1 B1 to Y when (!A1 * !A2 * B2 * !C1) |
| rise_transition | default non_unate | 196 | 0.86 | 4.65 | +9.12 | sg13g2_xnor2_1 A to Y |
| fall_transition | default unate | 784 | 1.86 | 17.35 | +405.30 | sg13g2_ebufn_2 TE_B to Z |
| fall_transition | when | 1421 | 1.31 | 9.61 | -16.68 | sg13g2_a221oi_1 C1 to Y when (!A1 * !A2 * !B1 * !B2) |
| fall_transition | default non_unate | 196 | 1.18 | 7.56 | +52.35 | sg13g2_xnor2_1 B to Y |

## Fresh tables against the kit at fast_1p32V_m40C

From `build/release/report/fast_1p32V_m40C/histograms.md`, which holds the histograms, the bins and the worst point of each class. The error is (written - kit) / kit at the kit's grid points.

| table | kind | points | median (%) | 90th percentile (%) | worst (%) | worst at |
| --- | --- | --- | --- | --- | --- | --- |
| cell_rise | default unate | 784 | 2.13 | 8.03 | -883.47 | sg13g2_ebufn_2 TE_B to Z |
| cell_rise | when | 1421 | 1.94 | 4.94 | -10.93 | sg13g2_a221oi_1 C1 to Y when (!A1 * A2 * !B1 * !B2) |
| cell_rise | default non_unate | 196 | 2.57 | 16.15 | +66.52 | sg13g2_xnor2_1 A to Y |
| cell_fall | default unate | 784 | 2.75 | 9.62 | -32.54 | sg13g2_ebufn_2 TE_B to Z |
| cell_fall | when | 1421 | 2.54 | 7.91 | -11.97 | sg13g2_a221oi_1 C1 to Y when (!A1 * !A2 * B1 * !B2) |
| cell_fall | default non_unate | 196 | 3.65 | 18.22 | +69.47 | sg13g2_xnor2_1 B to Y |
| rise_transition | default unate | 784 | 2.04 | 18.57 | -74.66 | sg13g2_ebufn_2 TE_B to Z |
| rise_transition | when | 1421 | 1.72 | 6.01 | -11.04 | sg13g2_a221oi_1 A1 to Y when (A2 * !B1 * !B2 * !C1) |
| rise_transition | default non_unate | 196 | 1.34 | 6.19 | -9.77 | sg13g2_xnor2_1 B to Y |
| fall_transition | default unate | 784 | 2.55 | 18.13 | +460.43 | sg13g2_ebufn_2 TE_B to Z |
| fall_transition | when | 1421 | 2.12 | 10.70 | -21.14 | sg13g2_a221oi_1 C1 to Y when (!A1 * !A2 * !B1 * B2) |
| fall_transition | default non_unate | 196 | 1.87 | 7.34 | +46.89 | sg13g2_xnor2_1 B to Y |

## Fresh tables against the kit at fast_1p65V_m40C

From `build/release/report/fast_1p65V_m40C/histograms.md`, which holds the histograms, the bins and the worst point of each class. The error is (written - kit) / kit at the kit's grid points.

| table | kind | points | median (%) | 90th percentile (%) | worst (%) | worst at |
| --- | --- | --- | --- | --- | --- | --- |
| cell_rise | default unate | 784 | 1.98 | 10.06 | -3260.72 | sg13g2_ebufn_2 TE_B to Z |
| cell_rise | when | 1421 | 1.82 | 4.55 | -10.69 | sg13g2_a221oi_1 C1 to Y when (!A1 * A2 * !B1 * !B2) |
| cell_rise | default non_unate | 196 | 2.36 | 12.49 | +36.27 | sg13g2_xnor2_1 B to Y |
| cell_fall | default unate | 784 | 2.06 | 7.07 | -299.17 | sg13g2_nor2b_1 A to Y |
| cell_fall | when | 1421 | 2.40 | 7.54 | -361.06 | sg13g2_a221oi_1 C1 to Y when (!A1 * !A2 * !B1 * B2) |
| cell_fall | default non_unate | 196 | 2.48 | 15.35 | +247.14 | sg13g2_xnor2_1 B to Y |
| rise_transition | default unate | 784 | 2.21 | 18.10 | +77.91 | sg13g2_a221oi_1 C1 to Y |
| rise_transition | when | 1421 | 1.91 | 5.33 | -12.03 | sg13g2_a221oi_1 C1 to Y when (!A1 * !A2 * !B1 * !B2) |
| rise_transition | default non_unate | 196 | 1.62 | 5.68 | -8.00 | sg13g2_xnor2_1 B to Y |
| fall_transition | default unate | 784 | 2.29 | 17.52 | +188.77 | sg13g2_ebufn_2 TE_B to Z |
| fall_transition | when | 1421 | 1.86 | 8.20 | -14.58 | sg13g2_a221oi_1 C1 to Y when (!A1 * A2 * !B1 * !B2) |
| fall_transition | default non_unate | 196 | 1.57 | 5.92 | +48.16 | sg13g2_xnor2_1 B to Y |
