# Characterisation report of the CI sample

Copied from `build/eol/report/typ_1p20V_25C.md`, written by `make ci` in `.ci/run` on a clean clone of commit 0e8818b (run CI-C, 2026-12-21, held to two cores with `taskset -c 0,1`, 61 min 43 s, with the tests running beside `make ci` and a release build on the six other cores). Sign-off of that run: SIGNOFF OPEN, open only on the rows of `signoff/pending`; logic 28 of 28, arcs 864 of 864 (worst 0.52 of the bound, sg13g2_ebufn_2 TE_B to Z enable fall delay between grid points at eol_typ_1p20V_25C), reference (kit median error 3.34% at typ_1p20V_25C, plain netlists, bound 25%), spec 4 of 5 (vth_nmos_shift_recovery pending), faults 8 of 8.

Written by `icwear age` for the cells sg13g2_inv_1, sg13g2_nor2b_1, sg13g2_buf_8, sg13g2_xnor2_1, sg13g2_a221oi_1, sg13g2_ebufn_2, corners typ_1p20V_25C and eol_typ_1p20V_25C, in 1734 s of wall time.

| wall (s) | CPU (s) | workers | CPU over wall times workers | transients | points simulated | points from the cache | grid points of the final indices | transients per grid point |
|---|---|---|---|---|---|---|---|---|
| 1734.1 | 2273.1 | 2 | 0.66 | 29303 | 14242 | 24278 | 3214 | 9.1 |

CPU time counts this process and its workers, and includes the netlists, operating points and pin capacitance. Grid points count each arc's final index once per corner.

| arc or cell | phase | CPU in the workers (s) | transients | points simulated |
|---|---|---|---|---|
| sg13g2_a221oi_1/C1->Y | rounds | 500.4 | 7572 | 3672 |
| sg13g2_xnor2_1/B->Y | rounds | 207.4 | 2403 | 1164 |
| sg13g2_a221oi_1/B1->Y | rounds | 182.9 | 2263 | 1110 |
| sg13g2_ebufn_2/TE_B->Z three_state_enable | rounds | 173.3 | 2347 | 1142 |
| sg13g2_xnor2_1/A->Y | rounds | 165.4 | 1922 | 944 |
| sg13g2_a221oi_1/A2->Y | rounds | 161.5 | 1986 | 972 |
| sg13g2_a221oi_1/B2->Y | rounds | 158.4 | 1972 | 972 |
| sg13g2_a221oi_1/A1->Y | rounds | 155.6 | 1987 | 972 |
| sg13g2_ebufn_2/TE_B->Z three_state_disable | rounds | 103.9 | 1024 | 512 |
| sg13g2_a221oi_1/C1->Y | probes | 68.4 | 258 | 90 |
| sg13g2_ebufn_2/A->Z | rounds | 66.6 | 944 | 470 |
| sg13g2_nor2b_1/A->Y | rounds | 53.5 | 1102 | 540 |
| sg13g2_buf_8/A->X | rounds | 42.2 | 876 | 428 |
| sg13g2_inv_1/A->Y | rounds | 34.5 | 1325 | 654 |
| sg13g2_a221oi_1 | capacitance | 30.0 | 320 | 160 |
| sg13g2_nor2b_1/B_N->Y | rounds | 29.5 | 501 | 246 |
| sg13g2_a221oi_1/B1->Y | probes | 20.0 | 84 | 30 |
| sg13g2_a221oi_1/B2->Y | probes | 19.4 | 84 | 30 |
| sg13g2_a221oi_1/A2->Y | probes | 17.8 | 78 | 30 |
| sg13g2_a221oi_1/A1->Y | probes | 16.0 | 79 | 30 |
| sg13g2_xnor2_1/A->Y | probes | 14.1 | 54 | 20 |
| sg13g2_xnor2_1/B->Y | probes | 13.4 | 54 | 20 |
| sg13g2_ebufn_2 | capacitance | 9.0 | 24 | 12 |
| sg13g2_xnor2_1 | capacitance | 5.7 | 16 | 8 |
| sg13g2_nor2b_1 | capacitance | 5.1 | 16 | 8 |
| sg13g2_inv_1/A->Y | mechanisms | 2.9 | 4 | 2 |
| sg13g2_inv_1 | capacitance | 2.5 | 4 | 2 |
| sg13g2_buf_8 | capacitance | 2.5 | 4 | 2 |

Phases: the side-state probes and the rounds of full grids and centre checks of each arc, the pin capacitance of each cell, and the runs of one arc with each mechanism alone. The worker time of the netlists and operating points is left out of this table.

Profile tests/cases/eol_pbti.toml (sha256 2a87d1ebcd405699), lifetime 10 y (3.156e+08 s), mission 125 degC and 1.32 V.


## Stress

The duty of a PMOS is the probability that its gate is low (NBTI), and that of an NMOS the probability that its gate is high (PBTI).

| cell | device | duty | shift (mV) |
|---|---|---|---|
| sg13g2_inv_1 | XN0 | 0.5000 | 29.989 |
| sg13g2_inv_1 | XP0 | 0.5000 | 31.562 |
| sg13g2_nor2b_1 | XN0 | 0.5000 | 29.989 |
| sg13g2_nor2b_1 | XN1 | 0.5000 | 29.989 |
| sg13g2_nor2b_1 | XN2 | 0.5000 | 29.989 |
| sg13g2_nor2b_1 | XP0 | 0.5000 | 31.562 |
| sg13g2_nor2b_1 | XP1 | 0.5000 | 31.562 |
| sg13g2_nor2b_1 | XP2 | 0.5000 | 31.562 |
| sg13g2_buf_8 | XN0 | 0.5000 | 29.989 |
| sg13g2_buf_8 | XN1 | 0.5000 | 29.989 |
| sg13g2_buf_8 | XP1 | 0.5000 | 31.562 |
| sg13g2_buf_8 | XP0 | 0.5000 | 31.562 |
| sg13g2_xnor2_1 | XP4 | 0.2500 | 24.799 |
| sg13g2_xnor2_1 | XP3 | 0.5000 | 31.562 |
| sg13g2_xnor2_1 | XP2 | 0.5000 | 31.562 |
| sg13g2_xnor2_1 | XP1 | 0.5000 | 31.562 |
| sg13g2_xnor2_1 | XP0 | 0.5000 | 31.562 |
| sg13g2_xnor2_1 | XN3 | 0.7500 | 44.983 |
| sg13g2_xnor2_1 | XN1 | 0.5000 | 29.989 |
| sg13g2_xnor2_1 | XN0 | 0.5000 | 29.989 |
| sg13g2_xnor2_1 | XN4 | 0.5000 | 29.989 |
| sg13g2_xnor2_1 | XN2 | 0.5000 | 29.989 |
| sg13g2_a221oi_1 | XP2 | 0.5000 | 31.562 |
| sg13g2_a221oi_1 | XP4 | 0.5000 | 31.562 |
| sg13g2_a221oi_1 | XP1 | 0.5000 | 31.562 |
| sg13g2_a221oi_1 | XP3 | 0.5000 | 31.562 |
| sg13g2_a221oi_1 | XP0 | 0.5000 | 31.562 |
| sg13g2_a221oi_1 | XN4 | 0.5000 | 29.989 |
| sg13g2_a221oi_1 | XN3 | 0.5000 | 29.989 |
| sg13g2_a221oi_1 | XN2 | 0.5000 | 29.989 |
| sg13g2_a221oi_1 | XN1 | 0.5000 | 29.989 |
| sg13g2_a221oi_1 | XN0 | 0.5000 | 29.989 |
| sg13g2_ebufn_2 | XN3 | 0.5000 | 29.989 |
| sg13g2_ebufn_2 | XN2 | 0.5000 | 29.989 |
| sg13g2_ebufn_2 | XN1 | 0.5000 | 29.989 |
| sg13g2_ebufn_2 | XN0 | 0.5000 | 29.989 |
| sg13g2_ebufn_2 | XP2 | 0.5000 | 31.562 |
| sg13g2_ebufn_2 | XP3 | 0.5000 | 31.562 |
| sg13g2_ebufn_2 | XP1 | 0.5000 | 31.562 |
| sg13g2_ebufn_2 | XP0 | 0.5000 | 31.562 |

## Mechanisms

Aged minus fresh delay of sg13g2_inv_1/A->Y (state -) at the middle of the kit's index, 0.3294 ns and 0.0648 pF, with NBTI alone, PBTI alone and both. Each mechanism alone is run on a netlist whose sources of the other mechanism are held at 0 V. A share is the mechanism's delay over the sum of the two alone.

| output edge | fresh (ps) | NBTI alone (ps) | PBTI alone (ps) | both (ps) | sum of the two alone (ps) | NBTI share | PBTI share | both over the sum |
|---|---|---|---|---|---|---|---|---|
| rise | 331.767 | 18.512 | -0.082 | 18.472 | 18.430 | 1.004 | -0.004 | 1.002 |
| fall | 301.105 | -0.077 | 15.866 | 15.818 | 15.789 | -0.005 | 1.005 | 1.002 |

## Arcs

Worst error of bilinear interpolation at the cell centres, as a share of the allowance max(3%, 1.2 ps), after refinement (a figure of 1 or less passes).

| arc | group | index | added (slew, load) | states with a full grid | states at the centres | corner | worst | table | missed |
|---|---|---|---|---|---|---|---|---|---|
| sg13g2_inv_1/A->Y | negative_unate | 12x12 | 5, 5 | 1 of 1 | 1 | typ_1p20V_25C | 0.864 | cell_rise | no |
| sg13g2_inv_1/A->Y | negative_unate | 12x12 | 5, 5 | 1 of 1 | 1 | eol_typ_1p20V_25C | 0.884 | fall_transition | no |
| sg13g2_nor2b_1/A->Y | negative_unate | 11x11 | 4, 4 | 1 of 1 | 1 | typ_1p20V_25C | 0.897 | cell_fall | no |
| sg13g2_nor2b_1/A->Y | negative_unate | 11x11 | 4, 4 | 1 of 1 | 1 | eol_typ_1p20V_25C | 0.878 | cell_fall | no |
| sg13g2_nor2b_1/B_N->Y | positive_unate | 8x8 | 1, 1 | 1 of 1 | 1 | typ_1p20V_25C | 0.951 | fall_transition | no |
| sg13g2_nor2b_1/B_N->Y | positive_unate | 8x8 | 1, 1 | 1 of 1 | 1 | eol_typ_1p20V_25C | 0.893 | fall_transition | no |
| sg13g2_buf_8/A->X | positive_unate | 10x10 | 3, 3 | 1 of 1 | 1 | typ_1p20V_25C | 0.748 | cell_rise | no |
| sg13g2_buf_8/A->X | positive_unate | 10x10 | 3, 3 | 1 of 1 | 1 | eol_typ_1p20V_25C | 0.739 | cell_rise | no |
| sg13g2_xnor2_1/A->Y | positive_unate when B | 11x10 | 4, 3 | 1 of 1 | 1 | typ_1p20V_25C | 0.519 | cell_fall | no |
| sg13g2_xnor2_1/A->Y | positive_unate when B | 11x10 | 4, 3 | 1 of 1 | 1 | eol_typ_1p20V_25C | 0.531 | cell_rise | no |
| sg13g2_xnor2_1/A->Y | non_unate | 11x10 | 4, 3 | 2 of 2 | 2 | typ_1p20V_25C | 0.547 | cell_rise | no |
| sg13g2_xnor2_1/A->Y | non_unate | 11x10 | 4, 3 | 2 of 2 | 2 | eol_typ_1p20V_25C | 0.531 | cell_rise | no |
| sg13g2_xnor2_1/A->Y | negative_unate when !B | 11x10 | 4, 3 | 1 of 1 | 1 | typ_1p20V_25C | 0.651 | cell_fall | no |
| sg13g2_xnor2_1/A->Y | negative_unate when !B | 11x10 | 4, 3 | 1 of 1 | 1 | eol_typ_1p20V_25C | 0.653 | cell_rise | no |
| sg13g2_xnor2_1/B->Y | positive_unate when A | 12x11 | 5, 4 | 1 of 1 | 1 | typ_1p20V_25C | 0.491 | cell_fall | no |
| sg13g2_xnor2_1/B->Y | positive_unate when A | 12x11 | 5, 4 | 1 of 1 | 1 | eol_typ_1p20V_25C | 0.504 | cell_rise | no |
| sg13g2_xnor2_1/B->Y | non_unate | 12x11 | 5, 4 | 2 of 2 | 2 | typ_1p20V_25C | 0.892 | cell_rise | no |
| sg13g2_xnor2_1/B->Y | non_unate | 12x11 | 5, 4 | 2 of 2 | 2 | eol_typ_1p20V_25C | 0.818 | cell_rise | no |
| sg13g2_xnor2_1/B->Y | negative_unate when !A | 12x11 | 5, 4 | 1 of 1 | 1 | typ_1p20V_25C | 0.799 | cell_fall | no |
| sg13g2_xnor2_1/B->Y | negative_unate when !A | 12x11 | 5, 4 | 1 of 1 | 1 | eol_typ_1p20V_25C | 0.818 | cell_rise | no |
| sg13g2_a221oi_1/A1->Y | negative_unate when (A2 * B1 * !B2 * !C1) | 9x9 | 2, 2 | 1 of 1 | 1 | typ_1p20V_25C | 0.870 | fall_transition | no |
| sg13g2_a221oi_1/A1->Y | negative_unate when (A2 * B1 * !B2 * !C1) | 9x9 | 2, 2 | 1 of 1 | 1 | eol_typ_1p20V_25C | 0.806 | cell_fall | no |
| sg13g2_a221oi_1/A1->Y | negative_unate when (A2 * !B1 * B2 * !C1) | 9x9 | 2, 2 | 1 of 1 | 1 | typ_1p20V_25C | 0.976 | fall_transition | no |
| sg13g2_a221oi_1/A1->Y | negative_unate when (A2 * !B1 * B2 * !C1) | 9x9 | 2, 2 | 1 of 1 | 1 | eol_typ_1p20V_25C | 0.815 | cell_fall | no |
| sg13g2_a221oi_1/A1->Y | negative_unate when (A2 * !B1 * !B2 * !C1) | 9x9 | 2, 2 | 1 of 1 | 1 | typ_1p20V_25C | 0.807 | fall_transition | no |
| sg13g2_a221oi_1/A1->Y | negative_unate when (A2 * !B1 * !B2 * !C1) | 9x9 | 2, 2 | 1 of 1 | 1 | eol_typ_1p20V_25C | 0.788 | cell_fall | no |
| sg13g2_a221oi_1/A1->Y | negative_unate | 9x9 | 2, 2 | 3 of 3 | 3 | typ_1p20V_25C | 0.870 | fall_transition | no |
| sg13g2_a221oi_1/A1->Y | negative_unate | 9x9 | 2, 2 | 3 of 3 | 3 | eol_typ_1p20V_25C | 0.788 | cell_fall | no |
| sg13g2_a221oi_1/A2->Y | negative_unate when (A1 * B1 * !B2 * !C1) | 9x9 | 2, 2 | 1 of 1 | 1 | typ_1p20V_25C | 0.736 | cell_fall | no |
| sg13g2_a221oi_1/A2->Y | negative_unate when (A1 * B1 * !B2 * !C1) | 9x9 | 2, 2 | 1 of 1 | 1 | eol_typ_1p20V_25C | 0.717 | cell_fall | no |
| sg13g2_a221oi_1/A2->Y | negative_unate when (A1 * !B1 * B2 * !C1) | 9x9 | 2, 2 | 1 of 1 | 1 | typ_1p20V_25C | 0.754 | cell_fall | no |
| sg13g2_a221oi_1/A2->Y | negative_unate when (A1 * !B1 * B2 * !C1) | 9x9 | 2, 2 | 1 of 1 | 1 | eol_typ_1p20V_25C | 0.729 | cell_fall | no |
| sg13g2_a221oi_1/A2->Y | negative_unate when (A1 * !B1 * !B2 * !C1) | 9x9 | 2, 2 | 1 of 1 | 1 | typ_1p20V_25C | 0.722 | cell_fall | no |
| sg13g2_a221oi_1/A2->Y | negative_unate when (A1 * !B1 * !B2 * !C1) | 9x9 | 2, 2 | 1 of 1 | 1 | eol_typ_1p20V_25C | 0.701 | cell_fall | no |
| sg13g2_a221oi_1/A2->Y | negative_unate | 9x9 | 2, 2 | 3 of 3 | 3 | typ_1p20V_25C | 0.722 | cell_fall | no |
| sg13g2_a221oi_1/A2->Y | negative_unate | 9x9 | 2, 2 | 3 of 3 | 3 | eol_typ_1p20V_25C | 0.701 | cell_fall | no |
| sg13g2_a221oi_1/B1->Y | negative_unate when (A1 * !A2 * B2 * !C1) | 10x9 | 3, 2 | 1 of 1 | 1 | typ_1p20V_25C | 0.902 | cell_fall | no |
| sg13g2_a221oi_1/B1->Y | negative_unate when (A1 * !A2 * B2 * !C1) | 10x9 | 3, 2 | 1 of 1 | 1 | eol_typ_1p20V_25C | 0.920 | cell_fall | no |
| sg13g2_a221oi_1/B1->Y | negative_unate when (!A1 * A2 * B2 * !C1) | 10x9 | 3, 2 | 1 of 1 | 1 | typ_1p20V_25C | 0.931 | cell_rise | no |
| sg13g2_a221oi_1/B1->Y | negative_unate when (!A1 * A2 * B2 * !C1) | 10x9 | 3, 2 | 1 of 1 | 1 | eol_typ_1p20V_25C | 0.935 | cell_fall | no |
| sg13g2_a221oi_1/B1->Y | negative_unate when (!A1 * !A2 * B2 * !C1) | 10x9 | 3, 2 | 1 of 1 | 1 | typ_1p20V_25C | 0.985 | cell_rise | no |
| sg13g2_a221oi_1/B1->Y | negative_unate when (!A1 * !A2 * B2 * !C1) | 10x9 | 3, 2 | 1 of 1 | 1 | eol_typ_1p20V_25C | 0.978 | cell_rise | no |
| sg13g2_a221oi_1/B1->Y | negative_unate | 10x9 | 3, 2 | 3 of 3 | 3 | typ_1p20V_25C | 0.902 | cell_fall | no |
| sg13g2_a221oi_1/B1->Y | negative_unate | 10x9 | 3, 2 | 3 of 3 | 3 | eol_typ_1p20V_25C | 0.920 | cell_fall | no |
| sg13g2_a221oi_1/B2->Y | negative_unate when (A1 * !A2 * B1 * !C1) | 9x9 | 2, 2 | 1 of 1 | 1 | typ_1p20V_25C | 0.844 | cell_fall | no |
| sg13g2_a221oi_1/B2->Y | negative_unate when (A1 * !A2 * B1 * !C1) | 9x9 | 2, 2 | 1 of 1 | 1 | eol_typ_1p20V_25C | 0.825 | cell_fall | no |
| sg13g2_a221oi_1/B2->Y | negative_unate when (!A1 * A2 * B1 * !C1) | 9x9 | 2, 2 | 1 of 1 | 1 | typ_1p20V_25C | 0.863 | cell_fall | no |
| sg13g2_a221oi_1/B2->Y | negative_unate when (!A1 * A2 * B1 * !C1) | 9x9 | 2, 2 | 1 of 1 | 1 | eol_typ_1p20V_25C | 0.836 | cell_fall | no |
| sg13g2_a221oi_1/B2->Y | negative_unate when (!A1 * !A2 * B1 * !C1) | 9x9 | 2, 2 | 1 of 1 | 1 | typ_1p20V_25C | 0.854 | cell_fall | no |
| sg13g2_a221oi_1/B2->Y | negative_unate when (!A1 * !A2 * B1 * !C1) | 9x9 | 2, 2 | 1 of 1 | 1 | eol_typ_1p20V_25C | 0.838 | cell_fall | no |
| sg13g2_a221oi_1/B2->Y | negative_unate | 9x9 | 2, 2 | 3 of 3 | 3 | typ_1p20V_25C | 0.844 | cell_fall | no |
| sg13g2_a221oi_1/B2->Y | negative_unate | 9x9 | 2, 2 | 3 of 3 | 3 | eol_typ_1p20V_25C | 0.825 | cell_fall | no |
| sg13g2_a221oi_1/C1->Y | negative_unate when (A1 * !A2 * !B1 * !B2) | 11x10 | 4, 3 | 1 of 1 | 1 | typ_1p20V_25C | 0.873 | cell_fall | no |
| sg13g2_a221oi_1/C1->Y | negative_unate when (A1 * !A2 * !B1 * !B2) | 11x10 | 4, 3 | 1 of 1 | 1 | eol_typ_1p20V_25C | 0.858 | cell_fall | no |
| sg13g2_a221oi_1/C1->Y | negative_unate when (!A1 * A2 * !B1 * !B2) | 11x10 | 4, 3 | 1 of 1 | 1 | typ_1p20V_25C | 0.885 | cell_fall | no |
| sg13g2_a221oi_1/C1->Y | negative_unate when (!A1 * A2 * !B1 * !B2) | 11x10 | 4, 3 | 1 of 1 | 1 | eol_typ_1p20V_25C | 0.877 | cell_fall | no |
| sg13g2_a221oi_1/C1->Y | negative_unate when (!A1 * !A2 * B1 * !B2) | 11x10 | 4, 3 | 1 of 1 | 1 | typ_1p20V_25C | 0.873 | cell_fall | no |
| sg13g2_a221oi_1/C1->Y | negative_unate when (!A1 * !A2 * B1 * !B2) | 11x10 | 4, 3 | 1 of 1 | 1 | eol_typ_1p20V_25C | 0.859 | cell_fall | no |
| sg13g2_a221oi_1/C1->Y | negative_unate when (!A1 * !A2 * !B1 * B2) | 11x10 | 4, 3 | 1 of 1 | 1 | typ_1p20V_25C | 0.884 | cell_fall | no |
| sg13g2_a221oi_1/C1->Y | negative_unate when (!A1 * !A2 * !B1 * B2) | 11x10 | 4, 3 | 1 of 1 | 1 | eol_typ_1p20V_25C | 0.876 | cell_fall | no |
| sg13g2_a221oi_1/C1->Y | negative_unate when (!A1 * !A2 * !B1 * !B2) | 11x10 | 4, 3 | 1 of 1 | 1 | typ_1p20V_25C | 0.872 | cell_fall | no |
| sg13g2_a221oi_1/C1->Y | negative_unate when (!A1 * !A2 * !B1 * !B2) | 11x10 | 4, 3 | 1 of 1 | 1 | eol_typ_1p20V_25C | 0.866 | cell_fall | no |
| sg13g2_a221oi_1/C1->Y | negative_unate | 11x10 | 4, 3 | 6 of 9 | 9 | typ_1p20V_25C | 0.871 | cell_fall | no |
| sg13g2_a221oi_1/C1->Y | negative_unate | 11x10 | 4, 3 | 6 of 9 | 9 | eol_typ_1p20V_25C | 0.850 | cell_fall | no |
| sg13g2_ebufn_2/A->Z | positive_unate | 8x15 | 1, 1 | 1 of 1 | 1 | typ_1p20V_25C | 0.882 | rise_transition | no |
| sg13g2_ebufn_2/A->Z | positive_unate | 8x15 | 1, 1 | 1 of 1 | 1 | eol_typ_1p20V_25C | 0.974 | rise_transition | no |
| sg13g2_ebufn_2/TE_B->Z three_state_disable | positive_unate | 9x14 | 2, 0 | 1 of 1 | 1 | typ_1p20V_25C | 0.453 | cell_rise | no |
| sg13g2_ebufn_2/TE_B->Z three_state_disable | positive_unate | 9x14 | 2, 0 | 1 of 1 | 1 | eol_typ_1p20V_25C | 0.560 | cell_fall | no |
| sg13g2_ebufn_2/TE_B->Z three_state_enable | negative_unate | 13x19 | 6, 5 | 1 of 1 | 1 | typ_1p20V_25C | 0.912 | cell_rise | no |
| sg13g2_ebufn_2/TE_B->Z three_state_enable | negative_unate | 13x19 | 6, 5 | 1 of 1 | 1 | eol_typ_1p20V_25C | 0.759 | cell_rise | no |

## Pin capacitance

The charge drawn from the ramp start to its 50% point, over half the swing, at the middle slew and load of the kit index, largest over the side states. The kit's value and range are those of the shipped Liberty of the base corner, which is fresh.

| cell | pin | corner | edge | written (fF) | kit (fF) | written/kit | kit range (fF) | in range |
|---|---|---|---|---|---|---|---|---|
| sg13g2_inv_1 | A | typ_1p20V_25C | rise | 2.7910 | 2.9192 | 0.956 | 2.5764 to 3.2660 | yes |
| sg13g2_inv_1 | A | typ_1p20V_25C | fall | 2.6828 | 2.8157 | 0.953 | 2.5701 to 3.2452 | yes |
| sg13g2_inv_1 | A | eol_typ_1p20V_25C | rise | 2.7686 | 2.9192 | 0.948 | 2.5764 to 3.2660 | yes |
| sg13g2_inv_1 | A | eol_typ_1p20V_25C | fall | 2.6486 | 2.8157 | 0.941 | 2.5701 to 3.2452 | yes |
| sg13g2_nor2b_1 | A | typ_1p20V_25C | rise | 2.7812 | 2.9974 | 0.928 | 2.4478 to 3.4473 | yes |
| sg13g2_nor2b_1 | A | typ_1p20V_25C | fall | 2.6382 | 2.8496 | 0.926 | 2.5833 to 3.1298 | yes |
| sg13g2_nor2b_1 | B_N | typ_1p20V_25C | rise | 2.1441 | 2.2961 | 0.934 | 2.0774 to 2.4549 | yes |
| sg13g2_nor2b_1 | B_N | typ_1p20V_25C | fall | 2.0691 | 2.2357 | 0.925 | 2.0452 to 2.4116 | yes |
| sg13g2_nor2b_1 | A | eol_typ_1p20V_25C | rise | 2.7584 | 2.9974 | 0.920 | 2.4478 to 3.4473 | yes |
| sg13g2_nor2b_1 | A | eol_typ_1p20V_25C | fall | 2.6136 | 2.8496 | 0.917 | 2.5833 to 3.1298 | yes |
| sg13g2_nor2b_1 | B_N | eol_typ_1p20V_25C | rise | 2.1066 | 2.2961 | 0.917 | 2.0774 to 2.4549 | yes |
| sg13g2_nor2b_1 | B_N | eol_typ_1p20V_25C | fall | 2.0240 | 2.2357 | 0.905 | 2.0452 to 2.4116 | no |
| sg13g2_buf_8 | A | typ_1p20V_25C | rise | 7.5259 | 8.7088 | 0.864 | 8.0112 to 9.2922 | no |
| sg13g2_buf_8 | A | typ_1p20V_25C | fall | 7.1955 | 8.4227 | 0.854 | 7.8119 to 8.9931 | no |
| sg13g2_buf_8 | A | eol_typ_1p20V_25C | rise | 7.3985 | 8.7088 | 0.850 | 8.0112 to 9.2922 | no |
| sg13g2_buf_8 | A | eol_typ_1p20V_25C | fall | 7.0418 | 8.4227 | 0.836 | 7.8119 to 8.9931 | no |
| sg13g2_xnor2_1 | A | typ_1p20V_25C | rise | 5.1829 | 5.6550 | 0.917 | 4.8832 to 6.7528 | yes |
| sg13g2_xnor2_1 | A | typ_1p20V_25C | fall | 5.1163 | 5.5886 | 0.915 | 4.8280 to 6.5056 | yes |
| sg13g2_xnor2_1 | B | typ_1p20V_25C | rise | 4.9261 | 5.1096 | 0.964 | 4.4352 to 5.9113 | yes |
| sg13g2_xnor2_1 | B | typ_1p20V_25C | fall | 4.9666 | 5.0670 | 0.980 | 4.4054 to 5.7088 | yes |
| sg13g2_xnor2_1 | A | eol_typ_1p20V_25C | rise | 5.0677 | 5.6550 | 0.896 | 4.8832 to 6.7528 | yes |
| sg13g2_xnor2_1 | A | eol_typ_1p20V_25C | fall | 4.9645 | 5.5886 | 0.888 | 4.8280 to 6.5056 | yes |
| sg13g2_xnor2_1 | B | eol_typ_1p20V_25C | rise | 4.8410 | 5.1096 | 0.947 | 4.4352 to 5.9113 | yes |
| sg13g2_xnor2_1 | B | eol_typ_1p20V_25C | fall | 4.8512 | 5.0670 | 0.957 | 4.4054 to 5.7088 | yes |
| sg13g2_a221oi_1 | A1 | typ_1p20V_25C | rise | 2.8641 | 2.9412 | 0.974 | 2.7792 to 3.1476 | yes |
| sg13g2_a221oi_1 | A1 | typ_1p20V_25C | fall | 2.7981 | 2.9918 | 0.935 | 2.6275 to 3.3724 | yes |
| sg13g2_a221oi_1 | A2 | typ_1p20V_25C | rise | 2.9427 | 3.0508 | 0.965 | 2.6806 to 3.3637 | yes |
| sg13g2_a221oi_1 | A2 | typ_1p20V_25C | fall | 2.8028 | 2.9542 | 0.949 | 2.6614 to 3.3031 | yes |
| sg13g2_a221oi_1 | B1 | typ_1p20V_25C | rise | 2.8534 | 2.9162 | 0.978 | 2.5879 to 3.2176 | yes |
| sg13g2_a221oi_1 | B1 | typ_1p20V_25C | fall | 2.7872 | 2.9328 | 0.950 | 2.5171 to 3.3298 | yes |
| sg13g2_a221oi_1 | B2 | typ_1p20V_25C | rise | 2.9384 | 3.0852 | 0.952 | 2.6011 to 3.4711 | yes |
| sg13g2_a221oi_1 | B2 | typ_1p20V_25C | fall | 2.7966 | 2.9559 | 0.946 | 2.6147 to 3.3126 | yes |
| sg13g2_a221oi_1 | C1 | typ_1p20V_25C | rise | 2.7807 | 2.9334 | 0.948 | 2.4428 to 3.3805 | yes |
| sg13g2_a221oi_1 | C1 | typ_1p20V_25C | fall | 2.6403 | 2.7784 | 0.950 | 2.5379 to 3.0361 | yes |
| sg13g2_a221oi_1 | A1 | eol_typ_1p20V_25C | rise | 2.8396 | 2.9412 | 0.965 | 2.7792 to 3.1476 | yes |
| sg13g2_a221oi_1 | A1 | eol_typ_1p20V_25C | fall | 2.7608 | 2.9918 | 0.923 | 2.6275 to 3.3724 | yes |
| sg13g2_a221oi_1 | A2 | eol_typ_1p20V_25C | rise | 2.8399 | 3.0508 | 0.931 | 2.6806 to 3.3637 | yes |
| sg13g2_a221oi_1 | A2 | eol_typ_1p20V_25C | fall | 2.7655 | 2.9542 | 0.936 | 2.6614 to 3.3031 | yes |
| sg13g2_a221oi_1 | B1 | eol_typ_1p20V_25C | rise | 2.8282 | 2.9162 | 0.970 | 2.5879 to 3.2176 | yes |
| sg13g2_a221oi_1 | B1 | eol_typ_1p20V_25C | fall | 2.7500 | 2.9328 | 0.938 | 2.5171 to 3.3298 | yes |
| sg13g2_a221oi_1 | B2 | eol_typ_1p20V_25C | rise | 2.8336 | 3.0852 | 0.918 | 2.6011 to 3.4711 | yes |
| sg13g2_a221oi_1 | B2 | eol_typ_1p20V_25C | fall | 2.7595 | 2.9559 | 0.934 | 2.6147 to 3.3126 | yes |
| sg13g2_a221oi_1 | C1 | eol_typ_1p20V_25C | rise | 2.7579 | 2.9334 | 0.940 | 2.4428 to 3.3805 | yes |
| sg13g2_a221oi_1 | C1 | eol_typ_1p20V_25C | fall | 2.6156 | 2.7784 | 0.941 | 2.5379 to 3.0361 | yes |
| sg13g2_ebufn_2 | A | typ_1p20V_25C | rise | 2.5235 | 2.6555 | 0.950 | 2.3846 to 2.8577 | yes |
| sg13g2_ebufn_2 | A | typ_1p20V_25C | fall | 2.4369 | 2.5784 | 0.945 | 2.3425 to 2.8162 | yes |
| sg13g2_ebufn_2 | TE_B | typ_1p20V_25C | rise | 5.9410 | 6.5801 | 0.903 | 4.9607 to 7.8244 | yes |
| sg13g2_ebufn_2 | TE_B | typ_1p20V_25C | fall | 5.1251 | 6.1814 | 0.829 | 4.6977 to 7.4452 | yes |
| sg13g2_ebufn_2 | Z | typ_1p20V_25C | rise | 5.4976 | 4.4993 | 1.222 | 4.4993 to 4.4993 | no |
| sg13g2_ebufn_2 | Z | typ_1p20V_25C | fall | 6.6600 | 7.4036 | 0.900 | 7.4036 to 7.4036 | no |
| sg13g2_ebufn_2 | A | eol_typ_1p20V_25C | rise | 2.4824 | 2.6555 | 0.935 | 2.3846 to 2.8577 | yes |
| sg13g2_ebufn_2 | A | eol_typ_1p20V_25C | fall | 2.3831 | 2.5784 | 0.924 | 2.3425 to 2.8162 | yes |
| sg13g2_ebufn_2 | TE_B | eol_typ_1p20V_25C | rise | 5.8848 | 6.5801 | 0.894 | 4.9607 to 7.8244 | yes |
| sg13g2_ebufn_2 | TE_B | eol_typ_1p20V_25C | fall | 4.8307 | 6.1814 | 0.781 | 4.6977 to 7.4452 | yes |
| sg13g2_ebufn_2 | Z | eol_typ_1p20V_25C | rise | 5.4401 | 4.4993 | 1.209 | 4.4993 to 4.4993 | no |
| sg13g2_ebufn_2 | Z | eol_typ_1p20V_25C | fall | 6.5887 | 7.4036 | 0.890 | 7.4036 to 7.4036 | no |
