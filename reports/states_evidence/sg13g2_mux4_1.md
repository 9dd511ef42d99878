# Side states against their groups' tables: sg13g2_mux4_1

Written by `python tools/states_evidence.py --cells sg13g2_mux4_1 --jobs 4 --out build/evidence` at commit b1012ce on 2026-12-20, on four cores that other runs shared, so the times hold to within a factor of about 1.5. Each row gives the largest amount by which any side state of the group exceeds the group's table at an index point of the arc's final index, and at a cell centre against bilinear interpolation.

Characterisation of sg13g2_mux4_1, fresh and aged at typ_1p20V_25C, 4 workers: 2584 s of wall time, 19248 transients, 8428 points simulated, 974 grid points of the final indices.

CPU time of both runs, workers included: 20642 s.

| arc | group | states | full grid | at centres | corner | table | largest excess at a point | state | slew (ps) | load (fF) | largest excess at a centre | state | slew (ps) | load (fF) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| sg13g2_mux4_1/A0->X | positive_unate | 8 | 1 | 1 | typ_1p20V_25C | cell_rise | +0.054% | A1=1 A2=0 A3=0 S0=0 S1=0 | 18.6 | 23.4 | +1.797% | A1=1 A2=1 A3=1 S0=0 S1=0 | 951.9 | 3.8 |
| sg13g2_mux4_1/A0->X | positive_unate | 8 | 1 | 1 | typ_1p20V_25C | cell_fall | +0.001% | A1=1 A2=0 A3=0 S0=0 S1=0 | 2507 | 108 | +1.760% | A1=1 A2=0 A3=1 S0=0 S1=0 | 951.9 | 3.8 |
| sg13g2_mux4_1/A0->X | positive_unate | 8 | 1 | 1 | typ_1p20V_25C | rise_transition | +0.032% | A1=0 A2=1 A3=0 S0=0 S1=0 | 18.6 | 12.2 | +1.922% | A1=0 A2=1 A3=0 S0=0 S1=0 | 1574 | 3.8 |
| sg13g2_mux4_1/A0->X | positive_unate | 8 | 1 | 1 | typ_1p20V_25C | fall_transition | +0.032% | A1=0 A2=1 A3=0 S0=0 S1=0 | 18.6 | 12.2 | +1.919% | A1=0 A2=1 A3=0 S0=0 S1=0 | 951.9 | 3.8 |
| sg13g2_mux4_1/A0->X | positive_unate | 8 | 1 | 1 | eol_typ_1p20V_25C | cell_rise | +0.053% | A1=1 A2=0 A3=0 S0=0 S1=0 | 18.6 | 23.4 | +1.913% | A1=1 A2=1 A3=1 S0=0 S1=0 | 951.9 | 3.8 |
| sg13g2_mux4_1/A0->X | positive_unate | 8 | 1 | 1 | eol_typ_1p20V_25C | cell_fall | +0.000% | A1=1 A2=0 A3=0 S0=0 S1=0 | 2507 | 64.8 | +1.719% | A1=1 A2=0 A3=1 S0=0 S1=0 | 951.9 | 3.8 |
| sg13g2_mux4_1/A0->X | positive_unate | 8 | 1 | 1 | eol_typ_1p20V_25C | rise_transition | +0.051% | A1=0 A2=1 A3=0 S0=0 S1=0 | 174 | 1 | +2.240% | A1=1 A2=0 A3=1 S0=0 S1=0 | 2196 | 3.8 |
| sg13g2_mux4_1/A0->X | positive_unate | 8 | 1 | 1 | eol_typ_1p20V_25C | fall_transition | +0.033% | A1=0 A2=1 A3=0 S0=0 S1=0 | 18.6 | 12.2 | +1.689% | A1=0 A2=1 A3=0 S0=0 S1=0 | 1574 | 3.8 |
| sg13g2_mux4_1/A1->X | positive_unate | 8 | 1 | 1 | typ_1p20V_25C | cell_rise | +0.057% | A0=0 A2=1 A3=1 S0=1 S1=0 | 18.6 | 23.4 | +1.811% | A0=0 A2=0 A3=1 S0=1 S1=0 | 951.9 | 3.8 |
| sg13g2_mux4_1/A1->X | positive_unate | 8 | 1 | 1 | typ_1p20V_25C | cell_fall | +0.002% | A0=1 A2=1 A3=0 S0=1 S1=0 | 18.6 | 6.6 | +1.750% | A0=0 A2=0 A3=0 S0=1 S1=0 | 951.9 | 3.8 |
| sg13g2_mux4_1/A1->X | positive_unate | 8 | 1 | 1 | typ_1p20V_25C | rise_transition | +0.028% | A0=0 A2=0 A3=1 S0=1 S1=0 | 18.6 | 12.2 | +1.944% | A0=1 A2=1 A3=0 S0=1 S1=0 | 1574 | 3.8 |
| sg13g2_mux4_1/A1->X | positive_unate | 8 | 1 | 1 | typ_1p20V_25C | fall_transition | +0.033% | A0=1 A2=1 A3=0 S0=1 S1=0 | 18.6 | 12.2 | +1.908% | A0=1 A2=1 A3=1 S0=1 S1=0 | 951.9 | 3.8 |
| sg13g2_mux4_1/A1->X | positive_unate | 8 | 1 | 1 | eol_typ_1p20V_25C | cell_rise | +0.049% | A0=1 A2=0 A3=1 S0=1 S1=0 | 18.6 | 23.4 | +1.928% | A0=0 A2=0 A3=1 S0=1 S1=0 | 951.9 | 3.8 |
| sg13g2_mux4_1/A1->X | positive_unate | 8 | 1 | 1 | eol_typ_1p20V_25C | cell_fall | +0.003% | A0=1 A2=1 A3=0 S0=1 S1=0 | 18.6 | 1 | +1.709% | A0=0 A2=0 A3=0 S0=1 S1=0 | 951.9 | 3.8 |
| sg13g2_mux4_1/A1->X | positive_unate | 8 | 1 | 1 | eol_typ_1p20V_25C | rise_transition | +0.031% | A0=1 A2=0 A3=1 S0=1 S1=0 | 2507 | 39 | +2.252% | A0=0 A2=0 A3=0 S0=1 S1=0 | 2196 | 3.8 |
| sg13g2_mux4_1/A1->X | positive_unate | 8 | 1 | 1 | eol_typ_1p20V_25C | fall_transition | +0.027% | A0=1 A2=1 A3=0 S0=1 S1=0 | 18.6 | 12.2 | +1.693% | A0=1 A2=1 A3=1 S0=1 S1=0 | 1574 | 3.8 |
| sg13g2_mux4_1/A2->X | positive_unate | 8 | 1 | 1 | typ_1p20V_25C | cell_rise | +0.057% | A0=0 A1=0 A3=1 S0=0 S1=1 | 18.6 | 23.4 | +1.813% | A0=0 A1=1 A3=1 S0=0 S1=1 | 951.9 | 3.8 |
| sg13g2_mux4_1/A2->X | positive_unate | 8 | 1 | 1 | typ_1p20V_25C | cell_fall | +0.001% | A0=1 A1=1 A3=1 S0=0 S1=1 | 2507 | 108 | +1.747% | A0=0 A1=1 A3=1 S0=0 S1=1 | 951.9 | 3.8 |
| sg13g2_mux4_1/A2->X | positive_unate | 8 | 1 | 1 | typ_1p20V_25C | rise_transition | +0.033% | A0=1 A1=0 A3=0 S0=0 S1=1 | 18.6 | 12.2 | +1.958% | A0=1 A1=0 A3=1 S0=0 S1=1 | 1574 | 3.8 |
| sg13g2_mux4_1/A2->X | positive_unate | 8 | 1 | 1 | typ_1p20V_25C | fall_transition | +0.032% | A0=1 A1=0 A3=0 S0=0 S1=1 | 18.6 | 12.2 | +1.931% | A0=1 A1=0 A3=0 S0=0 S1=1 | 951.9 | 3.8 |
| sg13g2_mux4_1/A2->X | positive_unate | 8 | 1 | 1 | eol_typ_1p20V_25C | cell_rise | +0.053% | A0=0 A1=0 A3=1 S0=0 S1=1 | 18.6 | 23.4 | +1.931% | A0=0 A1=1 A3=1 S0=0 S1=1 | 951.9 | 3.8 |
| sg13g2_mux4_1/A2->X | positive_unate | 8 | 1 | 1 | eol_typ_1p20V_25C | cell_fall | +0.001% | A0=1 A1=1 A3=1 S0=0 S1=1 | 2507 | 39 | +1.707% | A0=0 A1=1 A3=1 S0=0 S1=1 | 951.9 | 3.8 |
| sg13g2_mux4_1/A2->X | positive_unate | 8 | 1 | 1 | eol_typ_1p20V_25C | rise_transition | +0.029% | A0=1 A1=0 A3=0 S0=0 S1=1 | 18.6 | 12.2 | +2.264% | A0=1 A1=0 A3=0 S0=0 S1=1 | 2196 | 3.8 |
| sg13g2_mux4_1/A2->X | positive_unate | 8 | 1 | 1 | eol_typ_1p20V_25C | fall_transition | +0.029% | A0=1 A1=0 A3=0 S0=0 S1=1 | 2507 | 64.8 | +1.686% | A0=1 A1=0 A3=0 S0=0 S1=1 | 1574 | 3.8 |
| sg13g2_mux4_1/A3->X | positive_unate | 8 | 1 | 1 | typ_1p20V_25C | cell_rise | +0.055% | A0=1 A1=0 A2=0 S0=1 S1=1 | 18.6 | 23.4 | +1.828% | A0=0 A1=1 A2=0 S0=1 S1=1 | 951.9 | 3.8 |
| sg13g2_mux4_1/A3->X | positive_unate | 8 | 1 | 1 | typ_1p20V_25C | cell_fall | +0.002% | A0=0 A1=1 A2=0 S0=1 S1=1 | 174 | 1 | +1.738% | A0=0 A1=1 A2=0 S0=1 S1=1 | 951.9 | 3.8 |
| sg13g2_mux4_1/A3->X | positive_unate | 8 | 1 | 1 | typ_1p20V_25C | rise_transition | +0.032% | A0=0 A1=0 A2=1 S0=1 S1=1 | 18.6 | 12.2 | +1.954% | A0=0 A1=0 A2=1 S0=1 S1=1 | 1574 | 3.8 |
| sg13g2_mux4_1/A3->X | positive_unate | 8 | 1 | 1 | typ_1p20V_25C | fall_transition | +0.031% | A0=0 A1=0 A2=1 S0=1 S1=1 | 18.6 | 12.2 | +1.922% | A0=1 A1=0 A2=1 S0=1 S1=1 | 951.9 | 3.8 |
| sg13g2_mux4_1/A3->X | positive_unate | 8 | 1 | 1 | eol_typ_1p20V_25C | cell_rise | +0.052% | A0=1 A1=0 A2=0 S0=1 S1=1 | 18.6 | 23.4 | +1.947% | A0=0 A1=1 A2=0 S0=1 S1=1 | 951.9 | 3.8 |
| sg13g2_mux4_1/A3->X | positive_unate | 8 | 1 | 1 | eol_typ_1p20V_25C | cell_fall | +0.002% | A0=0 A1=1 A2=0 S0=1 S1=1 | 329.4 | 1 | +1.697% | A0=0 A1=1 A2=0 S0=1 S1=1 | 951.9 | 3.8 |
| sg13g2_mux4_1/A3->X | positive_unate | 8 | 1 | 1 | eol_typ_1p20V_25C | rise_transition | +0.030% | A0=0 A1=0 A2=1 S0=1 S1=1 | 2507 | 39 | +2.272% | A0=0 A1=0 A2=1 S0=1 S1=1 | 2196 | 3.8 |
| sg13g2_mux4_1/A3->X | positive_unate | 8 | 1 | 1 | eol_typ_1p20V_25C | fall_transition | +0.031% | A0=0 A1=0 A2=1 S0=1 S1=1 | 18.6 | 12.2 | +1.696% | A0=1 A1=1 A2=1 S0=1 S1=1 | 1574 | 3.8 |
| sg13g2_mux4_1/S0->X | positive_unate when (!A2 * A3 * S1) | 4 | 3 | 4 | typ_1p20V_25C | cell_rise | +0.000% | A0=0 A1=1 A2=0 A3=1 S1=1 | 329.4 | 1 | +1.941% | A0=0 A1=1 A2=0 A3=1 S1=1 | 485.1 | 3.8 |
| sg13g2_mux4_1/S0->X | positive_unate when (!A2 * A3 * S1) | 4 | 3 | 4 | typ_1p20V_25C | cell_fall | +0.000% | A0=0 A1=1 A2=0 A3=1 S1=1 | 18.6 | 1 | +1.842% | A0=0 A1=1 A2=0 A3=1 S1=1 | 485.1 | 3.8 |
| sg13g2_mux4_1/S0->X | positive_unate when (!A2 * A3 * S1) | 4 | 3 | 4 | typ_1p20V_25C | rise_transition | +0.017% | A0=0 A1=0 A2=0 A3=1 S1=1 | 18.6 | 12.2 | +2.142% | A0=0 A1=1 A2=0 A3=1 S1=1 | 1574 | 3.8 |
| sg13g2_mux4_1/S0->X | positive_unate when (!A2 * A3 * S1) | 4 | 3 | 4 | typ_1p20V_25C | fall_transition | +0.016% | A0=0 A1=0 A2=0 A3=1 S1=1 | 18.6 | 23.4 | +1.983% | A0=0 A1=1 A2=0 A3=1 S1=1 | 1574 | 3.8 |
| sg13g2_mux4_1/S0->X | positive_unate when (!A2 * A3 * S1) | 4 | 3 | 4 | eol_typ_1p20V_25C | cell_rise | +0.000% | A0=0 A1=1 A2=0 A3=1 S1=1 | 174 | 12.2 | +1.989% | A0=0 A1=1 A2=0 A3=1 S1=1 | 485.1 | 3.8 |
| sg13g2_mux4_1/S0->X | positive_unate when (!A2 * A3 * S1) | 4 | 3 | 4 | eol_typ_1p20V_25C | cell_fall | +0.000% | A0=0 A1=1 A2=0 A3=1 S1=1 | 18.6 | 1 | +1.799% | A0=0 A1=1 A2=0 A3=1 S1=1 | 485.1 | 3.8 |
| sg13g2_mux4_1/S0->X | positive_unate when (!A2 * A3 * S1) | 4 | 3 | 4 | eol_typ_1p20V_25C | rise_transition | +0.026% | A0=0 A1=0 A2=0 A3=1 S1=1 | 18.6 | 12.2 | +2.495% | A0=1 A1=1 A2=0 A3=1 S1=1 | 1574 | 3.8 |
| sg13g2_mux4_1/S0->X | positive_unate when (!A2 * A3 * S1) | 4 | 3 | 4 | eol_typ_1p20V_25C | fall_transition | +0.015% | A0=0 A1=0 A2=0 A3=1 S1=1 | 18.6 | 23.4 | +1.848% | A0=0 A1=1 A2=0 A3=1 S1=1 | 1574 | 3.8 |
| sg13g2_mux4_1/S0->X | positive_unate when (!A0 * A1 * !S1) | 4 | 3 | 4 | typ_1p20V_25C | cell_rise | +0.000% | A0=0 A1=1 A2=0 A3=1 S1=0 | 18.6 | 1 | +1.910% | A0=0 A1=1 A2=0 A3=1 S1=0 | 485.1 | 3.8 |
| sg13g2_mux4_1/S0->X | positive_unate when (!A0 * A1 * !S1) | 4 | 3 | 4 | typ_1p20V_25C | cell_fall | +0.000% | A0=0 A1=1 A2=0 A3=1 S1=0 | 640.8 | 1 | +1.859% | A0=0 A1=1 A2=0 A3=1 S1=0 | 485.1 | 3.8 |
| sg13g2_mux4_1/S0->X | positive_unate when (!A0 * A1 * !S1) | 4 | 3 | 4 | typ_1p20V_25C | rise_transition | +0.022% | A0=0 A1=1 A2=0 A3=0 S1=0 | 18.6 | 12.2 | +2.146% | A0=0 A1=1 A2=1 A3=1 S1=0 | 1574 | 3.8 |
| sg13g2_mux4_1/S0->X | positive_unate when (!A0 * A1 * !S1) | 4 | 3 | 4 | typ_1p20V_25C | fall_transition | +0.000% | A0=0 A1=1 A2=0 A3=1 S1=0 | 18.6 | 1 | +1.960% | A0=0 A1=1 A2=0 A3=1 S1=0 | 1574 | 3.8 |
| sg13g2_mux4_1/S0->X | positive_unate when (!A0 * A1 * !S1) | 4 | 3 | 4 | eol_typ_1p20V_25C | cell_rise | +0.000% | A0=0 A1=1 A2=0 A3=1 S1=0 | 18.6 | 1 | +1.956% | A0=0 A1=1 A2=0 A3=1 S1=0 | 485.1 | 3.8 |
| sg13g2_mux4_1/S0->X | positive_unate when (!A0 * A1 * !S1) | 4 | 3 | 4 | eol_typ_1p20V_25C | cell_fall | +0.000% | A0=0 A1=1 A2=0 A3=1 S1=0 | 640.8 | 1 | +1.805% | A0=0 A1=1 A2=0 A3=1 S1=0 | 485.1 | 3.8 |
| sg13g2_mux4_1/S0->X | positive_unate when (!A0 * A1 * !S1) | 4 | 3 | 4 | eol_typ_1p20V_25C | rise_transition | +0.019% | A0=0 A1=1 A2=0 A3=0 S1=0 | 18.6 | 12.2 | +2.477% | A0=0 A1=1 A2=1 A3=1 S1=0 | 1574 | 3.8 |
| sg13g2_mux4_1/S0->X | positive_unate when (!A0 * A1 * !S1) | 4 | 3 | 4 | eol_typ_1p20V_25C | fall_transition | +0.000% | A0=0 A1=1 A2=0 A3=1 S1=0 | 18.6 | 1 | +1.829% | A0=0 A1=1 A2=0 A3=1 S1=0 | 1574 | 3.8 |
| sg13g2_mux4_1/S0->X | non_unate | 16 | 14 | 16 | typ_1p20V_25C | cell_rise | +0.000% | A0=0 A1=1 A2=0 A3=1 S1=0 | 951.9 | 12.2 | +1.298% | A0=1 A1=0 A2=1 A3=0 S1=0 | 485.1 | 3.8 |
| sg13g2_mux4_1/S0->X | non_unate | 16 | 14 | 16 | typ_1p20V_25C | cell_fall | +0.000% | A0=0 A1=1 A2=0 A3=1 S1=1 | 1263 | 64.8 | +1.225% | A0=1 A1=0 A2=1 A3=0 S1=1 | 485.1 | 3.8 |
| sg13g2_mux4_1/S0->X | non_unate | 16 | 14 | 16 | typ_1p20V_25C | rise_transition | +0.000% | A0=0 A1=1 A2=0 A3=1 S1=1 | 174 | 1 | +2.142% | A0=0 A1=1 A2=0 A3=1 S1=1 | 1574 | 3.8 |
| sg13g2_mux4_1/S0->X | non_unate | 16 | 14 | 16 | typ_1p20V_25C | fall_transition | +0.000% | A0=0 A1=1 A2=0 A3=1 S1=0 | 174 | 1 | +1.960% | A0=0 A1=1 A2=0 A3=1 S1=0 | 1574 | 3.8 |
| sg13g2_mux4_1/S0->X | non_unate | 16 | 14 | 16 | eol_typ_1p20V_25C | cell_rise | +0.000% | A0=1 A1=0 A2=1 A3=0 S1=0 | 18.6 | 1 | +1.264% | A0=1 A1=0 A2=1 A3=0 S1=0 | 485.1 | 3.8 |
| sg13g2_mux4_1/S0->X | non_unate | 16 | 14 | 16 | eol_typ_1p20V_25C | cell_fall | +0.000% | A0=0 A1=1 A2=0 A3=1 S1=1 | 640.8 | 39 | +1.272% | A0=1 A1=0 A2=1 A3=0 S1=1 | 485.1 | 3.8 |
| sg13g2_mux4_1/S0->X | non_unate | 16 | 14 | 16 | eol_typ_1p20V_25C | rise_transition | +0.000% | A0=0 A1=1 A2=1 A3=0 S1=0 | 329.4 | 23.4 | +2.495% | A0=1 A1=1 A2=0 A3=1 S1=1 | 1574 | 3.8 |
| sg13g2_mux4_1/S0->X | non_unate | 16 | 14 | 16 | eol_typ_1p20V_25C | fall_transition | +0.000% | A0=0 A1=1 A2=0 A3=1 S1=0 | 329.4 | 1 | +1.829% | A0=0 A1=1 A2=0 A3=1 S1=0 | 1574 | 3.8 |
| sg13g2_mux4_1/S0->X | negative_unate when (A2 * !A3 * S1) | 4 | 4 | 4 | typ_1p20V_25C | cell_rise | +0.000% | A0=1 A1=0 A2=1 A3=0 S1=1 | 18.6 | 1 | +1.307% | A0=1 A1=0 A2=1 A3=0 S1=1 | 485.1 | 3.8 |
| sg13g2_mux4_1/S0->X | negative_unate when (A2 * !A3 * S1) | 4 | 4 | 4 | typ_1p20V_25C | cell_fall | +0.000% | A0=1 A1=0 A2=1 A3=0 S1=1 | 18.6 | 1 | +1.225% | A0=1 A1=0 A2=1 A3=0 S1=1 | 485.1 | 3.8 |
| sg13g2_mux4_1/S0->X | negative_unate when (A2 * !A3 * S1) | 4 | 4 | 4 | typ_1p20V_25C | rise_transition | +0.000% | A0=0 A1=0 A2=1 A3=0 S1=1 | 96.6 | 300 | +1.290% | A0=1 A1=0 A2=1 A3=0 S1=1 | 251.7 | 3.8 |
| sg13g2_mux4_1/S0->X | negative_unate when (A2 * !A3 * S1) | 4 | 4 | 4 | typ_1p20V_25C | fall_transition | +0.000% | A0=0 A1=0 A2=1 A3=0 S1=1 | 18.6 | 300 | +1.898% | A0=1 A1=0 A2=1 A3=0 S1=1 | 251.7 | 3.8 |
| sg13g2_mux4_1/S0->X | negative_unate when (A2 * !A3 * S1) | 4 | 4 | 4 | eol_typ_1p20V_25C | cell_rise | +0.000% | A0=1 A1=0 A2=1 A3=0 S1=1 | 18.6 | 1 | +1.273% | A0=1 A1=0 A2=1 A3=0 S1=1 | 485.1 | 3.8 |
| sg13g2_mux4_1/S0->X | negative_unate when (A2 * !A3 * S1) | 4 | 4 | 4 | eol_typ_1p20V_25C | cell_fall | +0.000% | A0=1 A1=0 A2=1 A3=0 S1=1 | 18.6 | 1 | +1.272% | A0=1 A1=0 A2=1 A3=0 S1=1 | 485.1 | 3.8 |
| sg13g2_mux4_1/S0->X | negative_unate when (A2 * !A3 * S1) | 4 | 4 | 4 | eol_typ_1p20V_25C | rise_transition | +0.000% | A0=0 A1=0 A2=1 A3=0 S1=1 | 18.6 | 180 | +1.156% | A0=1 A1=0 A2=1 A3=0 S1=1 | 251.7 | 3.8 |
| sg13g2_mux4_1/S0->X | negative_unate when (A2 * !A3 * S1) | 4 | 4 | 4 | eol_typ_1p20V_25C | fall_transition | +0.000% | A0=0 A1=0 A2=1 A3=0 S1=1 | 18.6 | 64.8 | +1.697% | A0=1 A1=0 A2=1 A3=0 S1=1 | 251.7 | 3.8 |
| sg13g2_mux4_1/S0->X | negative_unate when (A0 * !A1 * !S1) | 4 | 4 | 4 | typ_1p20V_25C | cell_rise | +0.000% | A0=1 A1=0 A2=1 A3=0 S1=0 | 18.6 | 1 | +1.298% | A0=1 A1=0 A2=1 A3=0 S1=0 | 485.1 | 3.8 |
| sg13g2_mux4_1/S0->X | negative_unate when (A0 * !A1 * !S1) | 4 | 4 | 4 | typ_1p20V_25C | cell_fall | +0.000% | A0=1 A1=0 A2=1 A3=0 S1=0 | 18.6 | 1 | +1.235% | A0=1 A1=0 A2=1 A3=0 S1=0 | 485.1 | 3.8 |
| sg13g2_mux4_1/S0->X | negative_unate when (A0 * !A1 * !S1) | 4 | 4 | 4 | typ_1p20V_25C | rise_transition | +0.000% | A0=1 A1=0 A2=0 A3=0 S1=0 | 174 | 300 | +1.276% | A0=1 A1=0 A2=1 A3=0 S1=0 | 251.7 | 3.8 |
| sg13g2_mux4_1/S0->X | negative_unate when (A0 * !A1 * !S1) | 4 | 4 | 4 | typ_1p20V_25C | fall_transition | +0.000% | A0=1 A1=0 A2=0 A3=0 S1=0 | 18.6 | 300 | +1.879% | A0=1 A1=0 A2=1 A3=0 S1=0 | 251.7 | 3.8 |
| sg13g2_mux4_1/S0->X | negative_unate when (A0 * !A1 * !S1) | 4 | 4 | 4 | eol_typ_1p20V_25C | cell_rise | +0.000% | A0=1 A1=0 A2=1 A3=0 S1=0 | 18.6 | 1 | +1.264% | A0=1 A1=0 A2=1 A3=0 S1=0 | 485.1 | 3.8 |
| sg13g2_mux4_1/S0->X | negative_unate when (A0 * !A1 * !S1) | 4 | 4 | 4 | eol_typ_1p20V_25C | cell_fall | +0.000% | A0=1 A1=0 A2=1 A3=0 S1=0 | 18.6 | 1 | +1.283% | A0=1 A1=0 A2=1 A3=0 S1=0 | 485.1 | 3.8 |
| sg13g2_mux4_1/S0->X | negative_unate when (A0 * !A1 * !S1) | 4 | 4 | 4 | eol_typ_1p20V_25C | rise_transition | +0.000% | A0=1 A1=0 A2=0 A3=0 S1=0 | 18.6 | 300 | +1.124% | A0=1 A1=0 A2=1 A3=0 S1=0 | 251.7 | 3.8 |
| sg13g2_mux4_1/S0->X | negative_unate when (A0 * !A1 * !S1) | 4 | 4 | 4 | eol_typ_1p20V_25C | fall_transition | +0.000% | A0=1 A1=0 A2=0 A3=0 S1=0 | 18.6 | 300 | +1.645% | A0=1 A1=0 A2=1 A3=0 S1=0 | 251.7 | 3.8 |
| sg13g2_mux4_1/S1->X | positive_unate when (!A1 * A3 * S0) | 4 | 1 | 1 | typ_1p20V_25C | cell_rise | +0.001% | A0=1 A1=0 A2=0 A3=1 S0=1 | 2507 | 64.8 | +1.755% | A0=0 A1=0 A2=0 A3=1 S0=1 | 485.1 | 2.4 |
| sg13g2_mux4_1/S1->X | positive_unate when (!A1 * A3 * S0) | 4 | 1 | 1 | typ_1p20V_25C | cell_fall | +0.001% | A0=1 A1=0 A2=1 A3=1 S0=1 | 2507 | 180 | +1.630% | A0=1 A1=0 A2=1 A3=1 S0=1 | 485.1 | 2.4 |
| sg13g2_mux4_1/S1->X | positive_unate when (!A1 * A3 * S0) | 4 | 1 | 1 | typ_1p20V_25C | rise_transition | +0.031% | A0=1 A1=0 A2=1 A3=1 S0=1 | 1263 | 12.2 | +2.008% | A0=1 A1=0 A2=1 A3=1 S0=1 | 485.1 | 2.4 |
| sg13g2_mux4_1/S1->X | positive_unate when (!A1 * A3 * S0) | 4 | 1 | 1 | typ_1p20V_25C | fall_transition | +0.031% | A0=0 A1=0 A2=1 A3=1 S0=1 | 18.6 | 12.2 | +1.568% | A0=1 A1=0 A2=1 A3=1 S0=1 | 485.1 | 2.4 |
| sg13g2_mux4_1/S1->X | positive_unate when (!A1 * A3 * S0) | 4 | 1 | 1 | eol_typ_1p20V_25C | cell_rise | +0.004% | A0=1 A1=0 A2=0 A3=1 S0=1 | 1263 | 108 | +1.893% | A0=0 A1=0 A2=0 A3=1 S0=1 | 485.1 | 2.4 |
| sg13g2_mux4_1/S1->X | positive_unate when (!A1 * A3 * S0) | 4 | 1 | 1 | eol_typ_1p20V_25C | cell_fall | +0.001% | A0=1 A1=0 A2=1 A3=1 S0=1 | 2507 | 64.8 | +1.643% | A0=1 A1=0 A2=1 A3=1 S0=1 | 485.1 | 2.4 |
| sg13g2_mux4_1/S1->X | positive_unate when (!A1 * A3 * S0) | 4 | 1 | 1 | eol_typ_1p20V_25C | rise_transition | +0.030% | A0=1 A1=0 A2=0 A3=1 S0=1 | 18.6 | 6.6 | +1.720% | A0=1 A1=0 A2=1 A3=1 S0=1 | 485.1 | 2.4 |
| sg13g2_mux4_1/S1->X | positive_unate when (!A1 * A3 * S0) | 4 | 1 | 1 | eol_typ_1p20V_25C | fall_transition | +0.033% | A0=0 A1=0 A2=1 A3=1 S0=1 | 18.6 | 23.4 | +1.695% | A0=1 A1=0 A2=1 A3=1 S0=1 | 485.1 | 2.4 |
| sg13g2_mux4_1/S1->X | positive_unate when (!A0 * A2 * !S0) | 4 | 1 | 1 | typ_1p20V_25C | cell_rise | +0.001% | A0=0 A1=1 A2=1 A3=0 S0=0 | 2507 | 64.8 | +1.755% | A0=0 A1=0 A2=1 A3=0 S0=0 | 485.1 | 2.4 |
| sg13g2_mux4_1/S1->X | positive_unate when (!A0 * A2 * !S0) | 4 | 1 | 1 | typ_1p20V_25C | cell_fall | +0.001% | A0=0 A1=1 A2=1 A3=1 S0=0 | 2507 | 180 | +1.629% | A0=0 A1=0 A2=1 A3=0 S0=0 | 485.1 | 2.4 |
| sg13g2_mux4_1/S1->X | positive_unate when (!A0 * A2 * !S0) | 4 | 1 | 1 | typ_1p20V_25C | rise_transition | +0.033% | A0=0 A1=1 A2=1 A3=1 S0=0 | 18.6 | 6.6 | +2.007% | A0=0 A1=0 A2=1 A3=0 S0=0 | 485.1 | 2.4 |
| sg13g2_mux4_1/S1->X | positive_unate when (!A0 * A2 * !S0) | 4 | 1 | 1 | typ_1p20V_25C | fall_transition | +0.030% | A0=0 A1=1 A2=1 A3=1 S0=0 | 18.6 | 23.4 | +1.574% | A0=0 A1=0 A2=1 A3=0 S0=0 | 485.1 | 2.4 |
| sg13g2_mux4_1/S1->X | positive_unate when (!A0 * A2 * !S0) | 4 | 1 | 1 | eol_typ_1p20V_25C | cell_rise | +0.004% | A0=0 A1=1 A2=1 A3=0 S0=0 | 1263 | 108 | +1.894% | A0=0 A1=0 A2=1 A3=0 S0=0 | 485.1 | 2.4 |
| sg13g2_mux4_1/S1->X | positive_unate when (!A0 * A2 * !S0) | 4 | 1 | 1 | eol_typ_1p20V_25C | cell_fall | +0.001% | A0=0 A1=1 A2=1 A3=1 S0=0 | 2507 | 64.8 | +1.642% | A0=0 A1=1 A2=1 A3=0 S0=0 | 485.1 | 2.4 |
| sg13g2_mux4_1/S1->X | positive_unate when (!A0 * A2 * !S0) | 4 | 1 | 1 | eol_typ_1p20V_25C | rise_transition | +0.037% | A0=0 A1=1 A2=1 A3=1 S0=0 | 18.6 | 6.6 | +1.735% | A0=0 A1=0 A2=1 A3=0 S0=0 | 485.1 | 2.4 |
| sg13g2_mux4_1/S1->X | positive_unate when (!A0 * A2 * !S0) | 4 | 1 | 1 | eol_typ_1p20V_25C | fall_transition | +0.033% | A0=0 A1=1 A2=1 A3=1 S0=0 | 18.6 | 23.4 | +1.686% | A0=0 A1=0 A2=1 A3=0 S0=0 | 485.1 | 2.4 |
| sg13g2_mux4_1/S1->X | non_unate | 16 | 4 | 4 | typ_1p20V_25C | cell_rise | +0.011% | A0=1 A1=1 A2=0 A3=0 S0=1 | 18.6 | 23.4 | +1.375% | A0=1 A1=1 A2=1 A3=0 S0=1 | 251.7 | 2.4 |
| sg13g2_mux4_1/S1->X | non_unate | 16 | 4 | 4 | typ_1p20V_25C | cell_fall | +0.001% | A0=0 A1=1 A2=1 A3=1 S0=0 | 2507 | 180 | +1.442% | A0=1 A1=0 A2=0 A3=0 S0=0 | 57.6 | 2.4 |
| sg13g2_mux4_1/S1->X | non_unate | 16 | 4 | 4 | typ_1p20V_25C | rise_transition | +0.031% | A0=1 A1=1 A2=0 A3=1 S0=0 | 18.6 | 12.2 | +2.008% | A0=1 A1=0 A2=1 A3=1 S0=1 | 485.1 | 2.4 |
| sg13g2_mux4_1/S1->X | non_unate | 16 | 4 | 4 | typ_1p20V_25C | fall_transition | +0.026% | A0=0 A1=1 A2=1 A3=0 S0=0 | 1263 | 12.2 | +1.574% | A0=0 A1=0 A2=1 A3=0 S0=0 | 485.1 | 2.4 |
| sg13g2_mux4_1/S1->X | non_unate | 16 | 4 | 4 | eol_typ_1p20V_25C | cell_rise | +0.012% | A0=1 A1=1 A2=0 A3=0 S0=1 | 18.6 | 23.4 | +1.316% | A0=1 A1=1 A2=1 A3=0 S0=1 | 485.1 | 2.4 |
| sg13g2_mux4_1/S1->X | non_unate | 16 | 4 | 4 | eol_typ_1p20V_25C | cell_fall | +0.001% | A0=0 A1=1 A2=1 A3=1 S0=0 | 2507 | 64.8 | +1.463% | A0=1 A1=0 A2=0 A3=0 S0=0 | 57.6 | 2.4 |
| sg13g2_mux4_1/S1->X | non_unate | 16 | 4 | 4 | eol_typ_1p20V_25C | rise_transition | +0.031% | A0=1 A1=1 A2=0 A3=1 S0=0 | 18.6 | 6.6 | +1.720% | A0=1 A1=0 A2=1 A3=1 S0=1 | 485.1 | 2.4 |
| sg13g2_mux4_1/S1->X | non_unate | 16 | 4 | 4 | eol_typ_1p20V_25C | fall_transition | +0.032% | A0=1 A1=1 A2=0 A3=0 S0=1 | 18.6 | 12.2 | +1.686% | A0=0 A1=0 A2=1 A3=0 S0=0 | 485.1 | 2.4 |
| sg13g2_mux4_1/S1->X | negative_unate when (A1 * !A3 * S0) | 4 | 1 | 1 | typ_1p20V_25C | cell_rise | +0.011% | A0=1 A1=1 A2=0 A3=0 S0=1 | 18.6 | 23.4 | +1.375% | A0=1 A1=1 A2=1 A3=0 S0=1 | 251.7 | 2.4 |
| sg13g2_mux4_1/S1->X | negative_unate when (A1 * !A3 * S0) | 4 | 1 | 1 | typ_1p20V_25C | cell_fall | +0.003% | A0=0 A1=1 A2=1 A3=0 S0=1 | 1885 | 180 | +1.461% | A0=0 A1=1 A2=0 A3=0 S0=1 | 57.6 | 2.4 |
| sg13g2_mux4_1/S1->X | negative_unate when (A1 * !A3 * S0) | 4 | 1 | 1 | typ_1p20V_25C | rise_transition | +0.033% | A0=0 A1=1 A2=1 A3=0 S0=1 | 18.6 | 12.2 | +1.065% | A0=0 A1=1 A2=0 A3=0 S0=1 | 135.3 | 2.4 |
| sg13g2_mux4_1/S1->X | negative_unate when (A1 * !A3 * S0) | 4 | 1 | 1 | typ_1p20V_25C | fall_transition | +0.023% | A0=0 A1=1 A2=1 A3=0 S0=1 | 18.6 | 23.4 | +1.222% | A0=0 A1=1 A2=0 A3=0 S0=1 | 135.3 | 2.4 |
| sg13g2_mux4_1/S1->X | negative_unate when (A1 * !A3 * S0) | 4 | 1 | 1 | eol_typ_1p20V_25C | cell_rise | +0.012% | A0=1 A1=1 A2=0 A3=0 S0=1 | 18.6 | 23.4 | +1.316% | A0=1 A1=1 A2=1 A3=0 S0=1 | 485.1 | 2.4 |
| sg13g2_mux4_1/S1->X | negative_unate when (A1 * !A3 * S0) | 4 | 1 | 1 | eol_typ_1p20V_25C | cell_fall | +0.002% | A0=0 A1=1 A2=1 A3=0 S0=1 | 1885 | 180 | +1.484% | A0=0 A1=1 A2=0 A3=0 S0=1 | 57.6 | 2.4 |
| sg13g2_mux4_1/S1->X | negative_unate when (A1 * !A3 * S0) | 4 | 1 | 1 | eol_typ_1p20V_25C | rise_transition | +0.022% | A0=0 A1=1 A2=1 A3=0 S0=1 | 18.6 | 12.2 | +0.939% | A0=0 A1=1 A2=0 A3=0 S0=1 | 135.3 | 2.4 |
| sg13g2_mux4_1/S1->X | negative_unate when (A1 * !A3 * S0) | 4 | 1 | 1 | eol_typ_1p20V_25C | fall_transition | +0.032% | A0=1 A1=1 A2=0 A3=0 S0=1 | 18.6 | 12.2 | +1.117% | A0=0 A1=1 A2=0 A3=0 S0=1 | 135.3 | 2.4 |
| sg13g2_mux4_1/S1->X | negative_unate when (A0 * !A2 * !S0) | 4 | 1 | 1 | typ_1p20V_25C | cell_rise | +0.012% | A0=1 A1=1 A2=0 A3=1 S0=0 | 18.6 | 23.4 | +1.376% | A0=1 A1=0 A2=0 A3=0 S0=0 | 251.7 | 2.4 |
| sg13g2_mux4_1/S1->X | negative_unate when (A0 * !A2 * !S0) | 4 | 1 | 1 | typ_1p20V_25C | cell_fall | +0.003% | A0=1 A1=0 A2=0 A3=1 S0=0 | 1885 | 180 | +1.442% | A0=1 A1=0 A2=0 A3=0 S0=0 | 57.6 | 2.4 |
| sg13g2_mux4_1/S1->X | negative_unate when (A0 * !A2 * !S0) | 4 | 1 | 1 | typ_1p20V_25C | rise_transition | +0.031% | A0=1 A1=1 A2=0 A3=1 S0=0 | 18.6 | 12.2 | +1.080% | A0=1 A1=1 A2=0 A3=1 S0=0 | 135.3 | 2.4 |
| sg13g2_mux4_1/S1->X | negative_unate when (A0 * !A2 * !S0) | 4 | 1 | 1 | typ_1p20V_25C | fall_transition | +0.030% | A0=1 A1=1 A2=0 A3=1 S0=0 | 18.6 | 23.4 | +1.240% | A0=1 A1=1 A2=0 A3=1 S0=0 | 135.3 | 2.4 |
| sg13g2_mux4_1/S1->X | negative_unate when (A0 * !A2 * !S0) | 4 | 1 | 1 | eol_typ_1p20V_25C | cell_rise | +0.013% | A0=1 A1=1 A2=0 A3=1 S0=0 | 18.6 | 23.4 | +1.316% | A0=1 A1=0 A2=0 A3=0 S0=0 | 485.1 | 2.4 |
| sg13g2_mux4_1/S1->X | negative_unate when (A0 * !A2 * !S0) | 4 | 1 | 1 | eol_typ_1p20V_25C | cell_fall | +0.002% | A0=1 A1=0 A2=0 A3=1 S0=0 | 1885 | 180 | +1.463% | A0=1 A1=0 A2=0 A3=0 S0=0 | 57.6 | 2.4 |
| sg13g2_mux4_1/S1->X | negative_unate when (A0 * !A2 * !S0) | 4 | 1 | 1 | eol_typ_1p20V_25C | rise_transition | +0.031% | A0=1 A1=1 A2=0 A3=1 S0=0 | 18.6 | 6.6 | +0.947% | A0=1 A1=1 A2=0 A3=1 S0=0 | 135.3 | 2.4 |
| sg13g2_mux4_1/S1->X | negative_unate when (A0 * !A2 * !S0) | 4 | 1 | 1 | eol_typ_1p20V_25C | fall_transition | +0.030% | A0=1 A1=1 A2=0 A3=1 S0=0 | 18.6 | 23.4 | +1.138% | A0=1 A1=1 A2=0 A3=1 S0=0 | 135.3 | 2.4 |
