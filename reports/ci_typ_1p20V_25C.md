# Characterisation report of the CI sample

Copied from `build/eol/report/typ_1p20V_25C.md`, written by `make ci` in `.ci/run` on a clean clone of commit f642f32 (2026-12-19, 8 cores). Sign-off of that run: SIGNOFF OPEN, with logic, arcs (54 of 54 items, worst 1.95% at sg13g2_nor2b_1 eol A to Y fall delay between grid points), reference (kit median error 4.32% at typ_1p20V_25C, plain netlists, bound 25%) and faults (4 of 4) passing. CI wall time 5 min 34 s.

Written by `icwear age` for the cells sg13g2_inv_1, sg13g2_nor2b_1, corners typ_1p20V_25C and eol_typ_1p20V_25C, in 171 s of wall time.

Profile tests/cases/eol.toml (sha256 7b93057f9216ee4c), lifetime 10 y (3.156e+08 s), mission 125 degC and 1.32 V.


## Stress

| cell | device | duty | shift (mV) |
|---|---|---|---|
| sg13g2_inv_1 | XP0 | 0.5000 | 31.562 |
| sg13g2_nor2b_1 | XP0 | 0.5000 | 31.562 |
| sg13g2_nor2b_1 | XP1 | 0.5000 | 31.562 |
| sg13g2_nor2b_1 | XP2 | 0.5000 | 31.562 |

## Arcs

Worst error of bilinear interpolation at the cell centres, as a share of the allowance max(3%, 1.2 ps), after refinement (a figure of 1 or less passes).

| arc | index | added (slew, load) | corner | worst | table | missed |
|---|---|---|---|---|---|---|
| sg13g2_inv_1/A->Y/negative_unate | 12x12 | 5, 5 | typ_1p20V_25C | 0.865 | cell_rise | no |
| sg13g2_inv_1/A->Y/negative_unate | 12x12 | 5, 5 | eol_typ_1p20V_25C | 0.844 | cell_fall | no |
| sg13g2_nor2b_1/A->Y/negative_unate | 11x11 | 4, 4 | typ_1p20V_25C | 0.898 | cell_fall | no |
| sg13g2_nor2b_1/A->Y/negative_unate | 11x11 | 4, 4 | eol_typ_1p20V_25C | 0.935 | cell_fall | no |
| sg13g2_nor2b_1/B_N->Y/positive_unate | 8x8 | 1, 1 | typ_1p20V_25C | 0.944 | fall_transition | no |
| sg13g2_nor2b_1/B_N->Y/positive_unate | 8x8 | 1, 1 | eol_typ_1p20V_25C | 0.952 | fall_transition | no |

## Pin capacitance (fF)

| cell | pin | corner | rise | fall |
|---|---|---|---|---|
| sg13g2_inv_1 | A | typ_1p20V_25C | 3.7488 | 3.7493 |
| sg13g2_inv_1 | A | eol_typ_1p20V_25C | 3.7293 | 3.7299 |
| sg13g2_nor2b_1 | A | typ_1p20V_25C | 3.7488 | 3.7491 |
| sg13g2_nor2b_1 | B_N | typ_1p20V_25C | 2.7983 | 2.7988 |
| sg13g2_nor2b_1 | A | eol_typ_1p20V_25C | 3.7294 | 3.7295 |
| sg13g2_nor2b_1 | B_N | eol_typ_1p20V_25C | 2.7838 | 2.7843 |
