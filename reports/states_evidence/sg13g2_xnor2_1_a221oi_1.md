# Side states against their groups' tables: sg13g2_xnor2_1 and sg13g2_a221oi_1

Written by `python tools/states_evidence.py --cells sg13g2_xnor2_1,sg13g2_a221oi_1 --jobs 4 --out build/evidence` at commit b1012ce on 2026-12-20, on four cores that other runs shared, so the times hold to within a factor of about 1.5. Each row gives the largest amount by which any side state of the group exceeds the group's table at an index point of the arc's final index, and at a cell centre against bilinear interpolation.

Characterisation of sg13g2_xnor2_1,sg13g2_a221oi_1, fresh and aged at typ_1p20V_25C, 4 workers: 813 s of wall time, 21365 transients, 10190 points simulated, 1388 grid points of the final indices.

CPU time of both runs, workers included: 3449 s.

| arc | group | states | full grid | at centres | corner | table | largest excess at a point | state | slew (ps) | load (fF) | largest excess at a centre | state | slew (ps) | load (fF) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| sg13g2_xnor2_1/A->Y | positive_unate when B | 1 | 1 | 1 | typ_1p20V_25C | cell_rise | +0.000% | B=1 | 18.6 | 1 | +1.566% | B=1 | 485.1 | 2.4 |
| sg13g2_xnor2_1/A->Y | positive_unate when B | 1 | 1 | 1 | typ_1p20V_25C | cell_fall | +0.000% | B=1 | 18.6 | 1 | +1.580% | B=1 | 485.1 | 2.4 |
| sg13g2_xnor2_1/A->Y | positive_unate when B | 1 | 1 | 1 | typ_1p20V_25C | rise_transition | +0.000% | B=1 | 18.6 | 1 | +1.044% | B=1 | 1574 | 2.4 |
| sg13g2_xnor2_1/A->Y | positive_unate when B | 1 | 1 | 1 | typ_1p20V_25C | fall_transition | +0.000% | B=1 | 18.6 | 1 | +0.840% | B=1 | 1574 | 2.4 |
| sg13g2_xnor2_1/A->Y | positive_unate when B | 1 | 1 | 1 | eol_typ_1p20V_25C | cell_rise | +0.000% | B=1 | 18.6 | 1 | +1.690% | B=1 | 485.1 | 2.4 |
| sg13g2_xnor2_1/A->Y | positive_unate when B | 1 | 1 | 1 | eol_typ_1p20V_25C | cell_fall | +0.000% | B=1 | 18.6 | 1 | +1.536% | B=1 | 485.1 | 2.4 |
| sg13g2_xnor2_1/A->Y | positive_unate when B | 1 | 1 | 1 | eol_typ_1p20V_25C | rise_transition | +0.000% | B=1 | 18.6 | 1 | +1.071% | B=1 | 1574 | 2.4 |
| sg13g2_xnor2_1/A->Y | positive_unate when B | 1 | 1 | 1 | eol_typ_1p20V_25C | fall_transition | +0.000% | B=1 | 18.6 | 1 | +0.864% | B=1 | 1574 | 2.4 |
| sg13g2_xnor2_1/A->Y | non_unate | 2 | 2 | 2 | typ_1p20V_25C | cell_rise | +0.000% | B=1 | 18.6 | 1 | +1.660% | B=0 | 485.1 | 17.8 |
| sg13g2_xnor2_1/A->Y | non_unate | 2 | 2 | 2 | typ_1p20V_25C | cell_fall | +0.000% | B=1 | 18.6 | 1 | +1.580% | B=1 | 485.1 | 2.4 |
| sg13g2_xnor2_1/A->Y | non_unate | 2 | 2 | 2 | typ_1p20V_25C | rise_transition | +0.000% | B=0 | 18.6 | 1 | +1.014% | B=0 | 485.1 | 2.4 |
| sg13g2_xnor2_1/A->Y | non_unate | 2 | 2 | 2 | typ_1p20V_25C | fall_transition | +0.000% | B=0 | 18.6 | 1 | +1.090% | B=0 | 485.1 | 2.4 |
| sg13g2_xnor2_1/A->Y | non_unate | 2 | 2 | 2 | eol_typ_1p20V_25C | cell_rise | +0.000% | B=1 | 18.6 | 1 | +1.561% | B=0 | 485.1 | 9.4 |
| sg13g2_xnor2_1/A->Y | non_unate | 2 | 2 | 2 | eol_typ_1p20V_25C | cell_fall | +0.000% | B=1 | 18.6 | 1 | +1.536% | B=1 | 485.1 | 2.4 |
| sg13g2_xnor2_1/A->Y | non_unate | 2 | 2 | 2 | eol_typ_1p20V_25C | rise_transition | +0.000% | B=0 | 18.6 | 1 | +1.016% | B=0 | 1574 | 2.4 |
| sg13g2_xnor2_1/A->Y | non_unate | 2 | 2 | 2 | eol_typ_1p20V_25C | fall_transition | +0.000% | B=0 | 18.6 | 1 | +1.083% | B=0 | 485.1 | 2.4 |
| sg13g2_xnor2_1/A->Y | negative_unate when !B | 1 | 1 | 1 | typ_1p20V_25C | cell_rise | +0.000% | B=0 | 18.6 | 1 | +1.887% | B=0 | 485.1 | 2.4 |
| sg13g2_xnor2_1/A->Y | negative_unate when !B | 1 | 1 | 1 | typ_1p20V_25C | cell_fall | +0.000% | B=0 | 18.6 | 1 | +1.992% | B=0 | 485.1 | 2.4 |
| sg13g2_xnor2_1/A->Y | negative_unate when !B | 1 | 1 | 1 | typ_1p20V_25C | rise_transition | +0.000% | B=0 | 18.6 | 1 | +1.014% | B=0 | 485.1 | 2.4 |
| sg13g2_xnor2_1/A->Y | negative_unate when !B | 1 | 1 | 1 | typ_1p20V_25C | fall_transition | +0.000% | B=0 | 18.6 | 1 | +1.090% | B=0 | 485.1 | 2.4 |
| sg13g2_xnor2_1/A->Y | negative_unate when !B | 1 | 1 | 1 | eol_typ_1p20V_25C | cell_rise | +0.000% | B=0 | 18.6 | 1 | +1.824% | B=0 | 485.1 | 2.4 |
| sg13g2_xnor2_1/A->Y | negative_unate when !B | 1 | 1 | 1 | eol_typ_1p20V_25C | cell_fall | +0.000% | B=0 | 18.6 | 1 | +2.171% | B=0 | 485.1 | 2.4 |
| sg13g2_xnor2_1/A->Y | negative_unate when !B | 1 | 1 | 1 | eol_typ_1p20V_25C | rise_transition | +0.000% | B=0 | 18.6 | 1 | +1.016% | B=0 | 1574 | 2.4 |
| sg13g2_xnor2_1/A->Y | negative_unate when !B | 1 | 1 | 1 | eol_typ_1p20V_25C | fall_transition | +0.000% | B=0 | 18.6 | 1 | +1.083% | B=0 | 485.1 | 2.4 |
| sg13g2_xnor2_1/B->Y | positive_unate when A | 1 | 1 | 1 | typ_1p20V_25C | cell_rise | +0.000% | A=1 | 18.6 | 1 | +1.414% | A=1 | 485.1 | 1.7 |
| sg13g2_xnor2_1/B->Y | positive_unate when A | 1 | 1 | 1 | typ_1p20V_25C | cell_fall | +0.000% | A=1 | 18.6 | 1 | +1.350% | A=1 | 485.1 | 1.7 |
| sg13g2_xnor2_1/B->Y | positive_unate when A | 1 | 1 | 1 | typ_1p20V_25C | rise_transition | +0.000% | A=1 | 18.6 | 1 | +0.937% | A=1 | 485.1 | 1.7 |
| sg13g2_xnor2_1/B->Y | positive_unate when A | 1 | 1 | 1 | typ_1p20V_25C | fall_transition | +0.000% | A=1 | 18.6 | 1 | +0.607% | A=1 | 116 | 3.1 |
| sg13g2_xnor2_1/B->Y | positive_unate when A | 1 | 1 | 1 | eol_typ_1p20V_25C | cell_rise | +0.000% | A=1 | 18.6 | 1 | +1.532% | A=1 | 485.1 | 1.7 |
| sg13g2_xnor2_1/B->Y | positive_unate when A | 1 | 1 | 1 | eol_typ_1p20V_25C | cell_fall | +0.000% | A=1 | 18.6 | 1 | +1.324% | A=1 | 485.1 | 1.7 |
| sg13g2_xnor2_1/B->Y | positive_unate when A | 1 | 1 | 1 | eol_typ_1p20V_25C | rise_transition | +0.000% | A=1 | 18.6 | 1 | +0.825% | A=1 | 485.1 | 1.7 |
| sg13g2_xnor2_1/B->Y | positive_unate when A | 1 | 1 | 1 | eol_typ_1p20V_25C | fall_transition | +0.000% | A=1 | 18.6 | 1 | +0.648% | A=1 | 116 | 1.7 |
| sg13g2_xnor2_1/B->Y | non_unate | 2 | 2 | 2 | typ_1p20V_25C | cell_rise | +0.000% | A=1 | 18.6 | 1 | +2.299% | A=0 | 485.1 | 17.8 |
| sg13g2_xnor2_1/B->Y | non_unate | 2 | 2 | 2 | typ_1p20V_25C | cell_fall | +0.000% | A=1 | 18.6 | 1 | +1.579% | A=0 | 1574 | 17.8 |
| sg13g2_xnor2_1/B->Y | non_unate | 2 | 2 | 2 | typ_1p20V_25C | rise_transition | +0.000% | A=0 | 18.6 | 1 | +1.659% | A=0 | 485.1 | 9.4 |
| sg13g2_xnor2_1/B->Y | non_unate | 2 | 2 | 2 | typ_1p20V_25C | fall_transition | +0.000% | A=1 | 18.6 | 1 | +1.015% | A=0 | 1574 | 17.8 |
| sg13g2_xnor2_1/B->Y | non_unate | 2 | 2 | 2 | eol_typ_1p20V_25C | cell_rise | +0.000% | A=1 | 18.6 | 1 | +2.116% | A=0 | 485.1 | 17.8 |
| sg13g2_xnor2_1/B->Y | non_unate | 2 | 2 | 2 | eol_typ_1p20V_25C | cell_fall | +0.000% | A=1 | 18.6 | 1 | +1.328% | A=0 | 1574 | 31.2 |
| sg13g2_xnor2_1/B->Y | non_unate | 2 | 2 | 2 | eol_typ_1p20V_25C | rise_transition | +0.000% | A=0 | 18.6 | 1 | +1.493% | A=0 | 485.1 | 9.4 |
| sg13g2_xnor2_1/B->Y | non_unate | 2 | 2 | 2 | eol_typ_1p20V_25C | fall_transition | +0.000% | A=1 | 18.6 | 1 | +1.048% | A=0 | 1574 | 17.8 |
| sg13g2_xnor2_1/B->Y | negative_unate when !A | 1 | 1 | 1 | typ_1p20V_25C | cell_rise | +0.000% | A=0 | 18.6 | 1 | +2.299% | A=0 | 485.1 | 17.8 |
| sg13g2_xnor2_1/B->Y | negative_unate when !A | 1 | 1 | 1 | typ_1p20V_25C | cell_fall | +0.000% | A=0 | 18.6 | 1 | +2.008% | A=0 | 485.1 | 9.4 |
| sg13g2_xnor2_1/B->Y | negative_unate when !A | 1 | 1 | 1 | typ_1p20V_25C | rise_transition | +0.000% | A=0 | 18.6 | 1 | +1.659% | A=0 | 485.1 | 9.4 |
| sg13g2_xnor2_1/B->Y | negative_unate when !A | 1 | 1 | 1 | typ_1p20V_25C | fall_transition | +0.000% | A=0 | 18.6 | 1 | +1.015% | A=0 | 1574 | 17.8 |
| sg13g2_xnor2_1/B->Y | negative_unate when !A | 1 | 1 | 1 | eol_typ_1p20V_25C | cell_rise | +0.000% | A=0 | 18.6 | 1 | +2.116% | A=0 | 485.1 | 17.8 |
| sg13g2_xnor2_1/B->Y | negative_unate when !A | 1 | 1 | 1 | eol_typ_1p20V_25C | cell_fall | +0.000% | A=0 | 18.6 | 1 | +2.113% | A=0 | 485.1 | 9.4 |
| sg13g2_xnor2_1/B->Y | negative_unate when !A | 1 | 1 | 1 | eol_typ_1p20V_25C | rise_transition | +0.000% | A=0 | 18.6 | 1 | +1.493% | A=0 | 485.1 | 9.4 |
| sg13g2_xnor2_1/B->Y | negative_unate when !A | 1 | 1 | 1 | eol_typ_1p20V_25C | fall_transition | +0.000% | A=0 | 18.6 | 1 | +1.048% | A=0 | 1574 | 17.8 |
| sg13g2_a221oi_1/A1->Y | negative_unate when (A2 * B1 * !B2 * !C1) | 1 | 1 | 1 | typ_1p20V_25C | cell_rise | +0.000% | A2=1 B1=1 B2=0 C1=0 | 18.6 | 1 | +1.704% | A2=1 B1=1 B2=0 C1=0 | 485.1 | 3.8 |
| sg13g2_a221oi_1/A1->Y | negative_unate when (A2 * B1 * !B2 * !C1) | 1 | 1 | 1 | typ_1p20V_25C | cell_fall | +0.000% | A2=1 B1=1 B2=0 C1=0 | 18.6 | 1 | +2.442% | A2=1 B1=1 B2=0 C1=0 | 485.1 | 3.8 |
| sg13g2_a221oi_1/A1->Y | negative_unate when (A2 * B1 * !B2 * !C1) | 1 | 1 | 1 | typ_1p20V_25C | rise_transition | +0.000% | A2=1 B1=1 B2=0 C1=0 | 18.6 | 1 | +0.612% | A2=1 B1=1 B2=0 C1=0 | 2196 | 3.8 |
| sg13g2_a221oi_1/A1->Y | negative_unate when (A2 * B1 * !B2 * !C1) | 1 | 1 | 1 | typ_1p20V_25C | fall_transition | +0.000% | A2=1 B1=1 B2=0 C1=0 | 18.6 | 1 | +1.629% | A2=1 B1=1 B2=0 C1=0 | 485.1 | 3.8 |
| sg13g2_a221oi_1/A1->Y | negative_unate when (A2 * B1 * !B2 * !C1) | 1 | 1 | 1 | eol_typ_1p20V_25C | cell_rise | +0.000% | A2=1 B1=1 B2=0 C1=0 | 18.6 | 1 | +1.542% | A2=1 B1=1 B2=0 C1=0 | 485.1 | 3.8 |
| sg13g2_a221oi_1/A1->Y | negative_unate when (A2 * B1 * !B2 * !C1) | 1 | 1 | 1 | eol_typ_1p20V_25C | cell_fall | +0.000% | A2=1 B1=1 B2=0 C1=0 | 18.6 | 1 | +2.617% | A2=1 B1=1 B2=0 C1=0 | 485.1 | 3.8 |
| sg13g2_a221oi_1/A1->Y | negative_unate when (A2 * B1 * !B2 * !C1) | 1 | 1 | 1 | eol_typ_1p20V_25C | rise_transition | +0.000% | A2=1 B1=1 B2=0 C1=0 | 18.6 | 1 | +0.645% | A2=1 B1=1 B2=0 C1=0 | 2196 | 3.8 |
| sg13g2_a221oi_1/A1->Y | negative_unate when (A2 * B1 * !B2 * !C1) | 1 | 1 | 1 | eol_typ_1p20V_25C | fall_transition | +0.000% | A2=1 B1=1 B2=0 C1=0 | 18.6 | 1 | +1.635% | A2=1 B1=1 B2=0 C1=0 | 485.1 | 3.8 |
| sg13g2_a221oi_1/A1->Y | negative_unate when (A2 * !B1 * B2 * !C1) | 1 | 1 | 1 | typ_1p20V_25C | cell_rise | +0.000% | A2=1 B1=0 B2=1 C1=0 | 18.6 | 1 | +2.123% | A2=1 B1=0 B2=1 C1=0 | 1574 | 3.8 |
| sg13g2_a221oi_1/A1->Y | negative_unate when (A2 * !B1 * B2 * !C1) | 1 | 1 | 1 | typ_1p20V_25C | cell_fall | +0.000% | A2=1 B1=0 B2=1 C1=0 | 18.6 | 1 | +2.501% | A2=1 B1=0 B2=1 C1=0 | 485.1 | 3.8 |
| sg13g2_a221oi_1/A1->Y | negative_unate when (A2 * !B1 * B2 * !C1) | 1 | 1 | 1 | typ_1p20V_25C | rise_transition | +0.000% | A2=1 B1=0 B2=1 C1=0 | 18.6 | 1 | +0.472% | A2=1 B1=0 B2=1 C1=0 | 2196 | 3.8 |
| sg13g2_a221oi_1/A1->Y | negative_unate when (A2 * !B1 * B2 * !C1) | 1 | 1 | 1 | typ_1p20V_25C | fall_transition | +0.000% | A2=1 B1=0 B2=1 C1=0 | 18.6 | 1 | +2.394% | A2=1 B1=0 B2=1 C1=0 | 485.1 | 3.8 |
| sg13g2_a221oi_1/A1->Y | negative_unate when (A2 * !B1 * B2 * !C1) | 1 | 1 | 1 | eol_typ_1p20V_25C | cell_rise | +0.000% | A2=1 B1=0 B2=1 C1=0 | 18.6 | 1 | +1.892% | A2=1 B1=0 B2=1 C1=0 | 1574 | 3.8 |
| sg13g2_a221oi_1/A1->Y | negative_unate when (A2 * !B1 * B2 * !C1) | 1 | 1 | 1 | eol_typ_1p20V_25C | cell_fall | +0.000% | A2=1 B1=0 B2=1 C1=0 | 18.6 | 1 | +2.681% | A2=1 B1=0 B2=1 C1=0 | 485.1 | 3.8 |
| sg13g2_a221oi_1/A1->Y | negative_unate when (A2 * !B1 * B2 * !C1) | 1 | 1 | 1 | eol_typ_1p20V_25C | rise_transition | +0.000% | A2=1 B1=0 B2=1 C1=0 | 18.6 | 1 | +0.525% | A2=1 B1=0 B2=1 C1=0 | 2196 | 3.8 |
| sg13g2_a221oi_1/A1->Y | negative_unate when (A2 * !B1 * B2 * !C1) | 1 | 1 | 1 | eol_typ_1p20V_25C | fall_transition | +0.000% | A2=1 B1=0 B2=1 C1=0 | 18.6 | 1 | +2.443% | A2=1 B1=0 B2=1 C1=0 | 485.1 | 3.8 |
| sg13g2_a221oi_1/A1->Y | negative_unate when (A2 * !B1 * !B2 * !C1) | 1 | 1 | 1 | typ_1p20V_25C | cell_rise | +0.000% | A2=1 B1=0 B2=0 C1=0 | 18.6 | 1 | +2.423% | A2=1 B1=0 B2=0 C1=0 | 485.1 | 3.8 |
| sg13g2_a221oi_1/A1->Y | negative_unate when (A2 * !B1 * !B2 * !C1) | 1 | 1 | 1 | typ_1p20V_25C | cell_fall | +0.000% | A2=1 B1=0 B2=0 C1=0 | 18.6 | 1 | +2.419% | A2=1 B1=0 B2=0 C1=0 | 485.1 | 3.8 |
| sg13g2_a221oi_1/A1->Y | negative_unate when (A2 * !B1 * !B2 * !C1) | 1 | 1 | 1 | typ_1p20V_25C | rise_transition | +0.000% | A2=1 B1=0 B2=0 C1=0 | 18.6 | 1 | +0.462% | A2=1 B1=0 B2=0 C1=0 | 1574 | 17.8 |
| sg13g2_a221oi_1/A1->Y | negative_unate when (A2 * !B1 * !B2 * !C1) | 1 | 1 | 1 | typ_1p20V_25C | fall_transition | +0.000% | A2=1 B1=0 B2=0 C1=0 | 18.6 | 1 | +2.358% | A2=1 B1=0 B2=0 C1=0 | 485.1 | 3.8 |
| sg13g2_a221oi_1/A1->Y | negative_unate when (A2 * !B1 * !B2 * !C1) | 1 | 1 | 1 | eol_typ_1p20V_25C | cell_rise | +0.000% | A2=1 B1=0 B2=0 C1=0 | 18.6 | 1 | +2.167% | A2=1 B1=0 B2=0 C1=0 | 485.1 | 3.8 |
| sg13g2_a221oi_1/A1->Y | negative_unate when (A2 * !B1 * !B2 * !C1) | 1 | 1 | 1 | eol_typ_1p20V_25C | cell_fall | +0.000% | A2=1 B1=0 B2=0 C1=0 | 18.6 | 1 | +2.591% | A2=1 B1=0 B2=0 C1=0 | 485.1 | 3.8 |
| sg13g2_a221oi_1/A1->Y | negative_unate when (A2 * !B1 * !B2 * !C1) | 1 | 1 | 1 | eol_typ_1p20V_25C | rise_transition | +0.000% | A2=1 B1=0 B2=0 C1=0 | 18.6 | 1 | +0.555% | A2=1 B1=0 B2=0 C1=0 | 1107 | 3.8 |
| sg13g2_a221oi_1/A1->Y | negative_unate when (A2 * !B1 * !B2 * !C1) | 1 | 1 | 1 | eol_typ_1p20V_25C | fall_transition | +0.000% | A2=1 B1=0 B2=0 C1=0 | 18.6 | 1 | +2.408% | A2=1 B1=0 B2=0 C1=0 | 485.1 | 3.8 |
| sg13g2_a221oi_1/A1->Y | negative_unate | 3 | 3 | 3 | typ_1p20V_25C | cell_rise | +0.000% | A2=1 B1=1 B2=0 C1=0 | 18.6 | 1 | +1.704% | A2=1 B1=1 B2=0 C1=0 | 485.1 | 3.8 |
| sg13g2_a221oi_1/A1->Y | negative_unate | 3 | 3 | 3 | typ_1p20V_25C | cell_fall | +0.000% | A2=1 B1=0 B2=0 C1=0 | 18.6 | 1 | +2.419% | A2=1 B1=0 B2=0 C1=0 | 485.1 | 3.8 |
| sg13g2_a221oi_1/A1->Y | negative_unate | 3 | 3 | 3 | typ_1p20V_25C | rise_transition | +0.000% | A2=1 B1=0 B2=0 C1=0 | 2507 | 1 | +0.588% | A2=1 B1=1 B2=0 C1=0 | 2196 | 3.8 |
| sg13g2_a221oi_1/A1->Y | negative_unate | 3 | 3 | 3 | typ_1p20V_25C | fall_transition | +0.000% | A2=1 B1=1 B2=0 C1=0 | 18.6 | 1 | +1.629% | A2=1 B1=1 B2=0 C1=0 | 485.1 | 3.8 |
| sg13g2_a221oi_1/A1->Y | negative_unate | 3 | 3 | 3 | eol_typ_1p20V_25C | cell_rise | +0.000% | A2=1 B1=1 B2=0 C1=0 | 18.6 | 1 | +1.542% | A2=1 B1=1 B2=0 C1=0 | 485.1 | 3.8 |
| sg13g2_a221oi_1/A1->Y | negative_unate | 3 | 3 | 3 | eol_typ_1p20V_25C | cell_fall | +0.000% | A2=1 B1=0 B2=0 C1=0 | 18.6 | 1 | +2.591% | A2=1 B1=0 B2=0 C1=0 | 485.1 | 3.8 |
| sg13g2_a221oi_1/A1->Y | negative_unate | 3 | 3 | 3 | eol_typ_1p20V_25C | rise_transition | +0.000% | A2=1 B1=1 B2=0 C1=0 | 18.6 | 1 | +0.645% | A2=1 B1=1 B2=0 C1=0 | 2196 | 3.8 |
| sg13g2_a221oi_1/A1->Y | negative_unate | 3 | 3 | 3 | eol_typ_1p20V_25C | fall_transition | +0.000% | A2=1 B1=1 B2=0 C1=0 | 18.6 | 1 | +1.635% | A2=1 B1=1 B2=0 C1=0 | 485.1 | 3.8 |
| sg13g2_a221oi_1/A2->Y | negative_unate when (A1 * B1 * !B2 * !C1) | 1 | 1 | 1 | typ_1p20V_25C | cell_rise | +0.000% | A1=1 B1=1 B2=0 C1=0 | 18.6 | 1 | +1.474% | A1=1 B1=1 B2=0 C1=0 | 485.1 | 3.8 |
| sg13g2_a221oi_1/A2->Y | negative_unate when (A1 * B1 * !B2 * !C1) | 1 | 1 | 1 | typ_1p20V_25C | cell_fall | +0.000% | A1=1 B1=1 B2=0 C1=0 | 18.6 | 1 | +2.260% | A1=1 B1=1 B2=0 C1=0 | 485.1 | 3.8 |
| sg13g2_a221oi_1/A2->Y | negative_unate when (A1 * B1 * !B2 * !C1) | 1 | 1 | 1 | typ_1p20V_25C | rise_transition | +0.000% | A1=1 B1=1 B2=0 C1=0 | 18.6 | 1 | +0.734% | A1=1 B1=1 B2=0 C1=0 | 2196 | 3.8 |
| sg13g2_a221oi_1/A2->Y | negative_unate when (A1 * B1 * !B2 * !C1) | 1 | 1 | 1 | typ_1p20V_25C | fall_transition | +0.000% | A1=1 B1=1 B2=0 C1=0 | 18.6 | 1 | +1.001% | A1=1 B1=1 B2=0 C1=0 | 1574 | 3.8 |
| sg13g2_a221oi_1/A2->Y | negative_unate when (A1 * B1 * !B2 * !C1) | 1 | 1 | 1 | eol_typ_1p20V_25C | cell_rise | +0.000% | A1=1 B1=1 B2=0 C1=0 | 18.6 | 1 | +1.356% | A1=1 B1=1 B2=0 C1=0 | 485.1 | 3.8 |
| sg13g2_a221oi_1/A2->Y | negative_unate when (A1 * B1 * !B2 * !C1) | 1 | 1 | 1 | eol_typ_1p20V_25C | cell_fall | +0.000% | A1=1 B1=1 B2=0 C1=0 | 18.6 | 1 | +2.396% | A1=1 B1=1 B2=0 C1=0 | 485.1 | 3.8 |
| sg13g2_a221oi_1/A2->Y | negative_unate when (A1 * B1 * !B2 * !C1) | 1 | 1 | 1 | eol_typ_1p20V_25C | rise_transition | +0.000% | A1=1 B1=1 B2=0 C1=0 | 18.6 | 1 | +0.723% | A1=1 B1=1 B2=0 C1=0 | 2196 | 3.8 |
| sg13g2_a221oi_1/A2->Y | negative_unate when (A1 * B1 * !B2 * !C1) | 1 | 1 | 1 | eol_typ_1p20V_25C | fall_transition | +0.000% | A1=1 B1=1 B2=0 C1=0 | 18.6 | 1 | +1.028% | A1=1 B1=1 B2=0 C1=0 | 1574 | 3.8 |
| sg13g2_a221oi_1/A2->Y | negative_unate when (A1 * !B1 * B2 * !C1) | 1 | 1 | 1 | typ_1p20V_25C | cell_rise | +0.000% | A1=1 B1=0 B2=1 C1=0 | 18.6 | 1 | +1.726% | A1=1 B1=0 B2=1 C1=0 | 485.1 | 3.8 |
| sg13g2_a221oi_1/A2->Y | negative_unate when (A1 * !B1 * B2 * !C1) | 1 | 1 | 1 | typ_1p20V_25C | cell_fall | +0.000% | A1=1 B1=0 B2=1 C1=0 | 18.6 | 1 | +2.310% | A1=1 B1=0 B2=1 C1=0 | 485.1 | 3.8 |
| sg13g2_a221oi_1/A2->Y | negative_unate when (A1 * !B1 * B2 * !C1) | 1 | 1 | 1 | typ_1p20V_25C | rise_transition | +0.000% | A1=1 B1=0 B2=1 C1=0 | 18.6 | 1 | +0.766% | A1=1 B1=0 B2=1 C1=0 | 2196 | 3.8 |
| sg13g2_a221oi_1/A2->Y | negative_unate when (A1 * !B1 * B2 * !C1) | 1 | 1 | 1 | typ_1p20V_25C | fall_transition | +0.000% | A1=1 B1=0 B2=1 C1=0 | 18.6 | 1 | +1.489% | A1=1 B1=0 B2=1 C1=0 | 1574 | 3.8 |
| sg13g2_a221oi_1/A2->Y | negative_unate when (A1 * !B1 * B2 * !C1) | 1 | 1 | 1 | eol_typ_1p20V_25C | cell_rise | +0.000% | A1=1 B1=0 B2=1 C1=0 | 18.6 | 1 | +1.561% | A1=1 B1=0 B2=1 C1=0 | 485.1 | 3.8 |
| sg13g2_a221oi_1/A2->Y | negative_unate when (A1 * !B1 * B2 * !C1) | 1 | 1 | 1 | eol_typ_1p20V_25C | cell_fall | +0.000% | A1=1 B1=0 B2=1 C1=0 | 18.6 | 1 | +2.448% | A1=1 B1=0 B2=1 C1=0 | 485.1 | 3.8 |
| sg13g2_a221oi_1/A2->Y | negative_unate when (A1 * !B1 * B2 * !C1) | 1 | 1 | 1 | eol_typ_1p20V_25C | rise_transition | +0.000% | A1=1 B1=0 B2=1 C1=0 | 18.6 | 1 | +0.771% | A1=1 B1=0 B2=1 C1=0 | 2196 | 3.8 |
| sg13g2_a221oi_1/A2->Y | negative_unate when (A1 * !B1 * B2 * !C1) | 1 | 1 | 1 | eol_typ_1p20V_25C | fall_transition | +0.000% | A1=1 B1=0 B2=1 C1=0 | 18.6 | 1 | +1.535% | A1=1 B1=0 B2=1 C1=0 | 1574 | 3.8 |
| sg13g2_a221oi_1/A2->Y | negative_unate when (A1 * !B1 * !B2 * !C1) | 1 | 1 | 1 | typ_1p20V_25C | cell_rise | +0.000% | A1=1 B1=0 B2=0 C1=0 | 18.6 | 1 | +2.003% | A1=1 B1=0 B2=0 C1=0 | 485.1 | 3.8 |
| sg13g2_a221oi_1/A2->Y | negative_unate when (A1 * !B1 * !B2 * !C1) | 1 | 1 | 1 | typ_1p20V_25C | cell_fall | +0.000% | A1=1 B1=0 B2=0 C1=0 | 18.6 | 1 | +2.218% | A1=1 B1=0 B2=0 C1=0 | 485.1 | 3.8 |
| sg13g2_a221oi_1/A2->Y | negative_unate when (A1 * !B1 * !B2 * !C1) | 1 | 1 | 1 | typ_1p20V_25C | rise_transition | +0.000% | A1=1 B1=0 B2=0 C1=0 | 18.6 | 1 | +0.788% | A1=1 B1=0 B2=0 C1=0 | 1574 | 3.8 |
| sg13g2_a221oi_1/A2->Y | negative_unate when (A1 * !B1 * !B2 * !C1) | 1 | 1 | 1 | typ_1p20V_25C | fall_transition | +0.000% | A1=1 B1=0 B2=0 C1=0 | 18.6 | 1 | +1.450% | A1=1 B1=0 B2=0 C1=0 | 1574 | 3.8 |
| sg13g2_a221oi_1/A2->Y | negative_unate when (A1 * !B1 * !B2 * !C1) | 1 | 1 | 1 | eol_typ_1p20V_25C | cell_rise | +0.000% | A1=1 B1=0 B2=0 C1=0 | 18.6 | 1 | +1.806% | A1=1 B1=0 B2=0 C1=0 | 485.1 | 3.8 |
| sg13g2_a221oi_1/A2->Y | negative_unate when (A1 * !B1 * !B2 * !C1) | 1 | 1 | 1 | eol_typ_1p20V_25C | cell_fall | +0.000% | A1=1 B1=0 B2=0 C1=0 | 18.6 | 1 | +2.350% | A1=1 B1=0 B2=0 C1=0 | 485.1 | 3.8 |
| sg13g2_a221oi_1/A2->Y | negative_unate when (A1 * !B1 * !B2 * !C1) | 1 | 1 | 1 | eol_typ_1p20V_25C | rise_transition | +0.000% | A1=1 B1=0 B2=0 C1=0 | 18.6 | 1 | +0.813% | A1=1 B1=0 B2=0 C1=0 | 1574 | 3.8 |
| sg13g2_a221oi_1/A2->Y | negative_unate when (A1 * !B1 * !B2 * !C1) | 1 | 1 | 1 | eol_typ_1p20V_25C | fall_transition | +0.000% | A1=1 B1=0 B2=0 C1=0 | 18.6 | 1 | +1.513% | A1=1 B1=0 B2=0 C1=0 | 1574 | 3.8 |
| sg13g2_a221oi_1/A2->Y | negative_unate | 3 | 3 | 3 | typ_1p20V_25C | cell_rise | +0.000% | A1=1 B1=1 B2=0 C1=0 | 18.6 | 1 | +1.474% | A1=1 B1=1 B2=0 C1=0 | 485.1 | 3.8 |
| sg13g2_a221oi_1/A2->Y | negative_unate | 3 | 3 | 3 | typ_1p20V_25C | cell_fall | +0.000% | A1=1 B1=0 B2=0 C1=0 | 18.6 | 1 | +2.218% | A1=1 B1=0 B2=0 C1=0 | 485.1 | 3.8 |
| sg13g2_a221oi_1/A2->Y | negative_unate | 3 | 3 | 3 | typ_1p20V_25C | rise_transition | +0.000% | A1=1 B1=1 B2=0 C1=0 | 18.6 | 1 | +0.734% | A1=1 B1=1 B2=0 C1=0 | 2196 | 3.8 |
| sg13g2_a221oi_1/A2->Y | negative_unate | 3 | 3 | 3 | typ_1p20V_25C | fall_transition | +0.000% | A1=1 B1=1 B2=0 C1=0 | 18.6 | 1 | +1.001% | A1=1 B1=1 B2=0 C1=0 | 1574 | 3.8 |
| sg13g2_a221oi_1/A2->Y | negative_unate | 3 | 3 | 3 | eol_typ_1p20V_25C | cell_rise | +0.000% | A1=1 B1=1 B2=0 C1=0 | 18.6 | 1 | +1.356% | A1=1 B1=1 B2=0 C1=0 | 485.1 | 3.8 |
| sg13g2_a221oi_1/A2->Y | negative_unate | 3 | 3 | 3 | eol_typ_1p20V_25C | cell_fall | +0.000% | A1=1 B1=0 B2=0 C1=0 | 18.6 | 1 | +2.350% | A1=1 B1=0 B2=0 C1=0 | 485.1 | 3.8 |
| sg13g2_a221oi_1/A2->Y | negative_unate | 3 | 3 | 3 | eol_typ_1p20V_25C | rise_transition | +0.000% | A1=1 B1=1 B2=0 C1=0 | 18.6 | 1 | +0.723% | A1=1 B1=1 B2=0 C1=0 | 2196 | 3.8 |
| sg13g2_a221oi_1/A2->Y | negative_unate | 3 | 3 | 3 | eol_typ_1p20V_25C | fall_transition | +0.000% | A1=1 B1=1 B2=0 C1=0 | 18.6 | 1 | +1.028% | A1=1 B1=1 B2=0 C1=0 | 1574 | 3.8 |
| sg13g2_a221oi_1/B1->Y | negative_unate when (A1 * !A2 * B2 * !C1) | 1 | 1 | 1 | typ_1p20V_25C | cell_rise | +0.000% | A1=1 A2=0 B2=1 C1=0 | 18.6 | 1 | +2.238% | A1=1 A2=0 B2=1 C1=0 | 485.1 | 3.8 |
| sg13g2_a221oi_1/B1->Y | negative_unate when (A1 * !A2 * B2 * !C1) | 1 | 1 | 1 | typ_1p20V_25C | cell_fall | +0.000% | A1=1 A2=0 B2=1 C1=0 | 18.6 | 1 | +2.783% | A1=1 A2=0 B2=1 C1=0 | 485.1 | 3.8 |
| sg13g2_a221oi_1/B1->Y | negative_unate when (A1 * !A2 * B2 * !C1) | 1 | 1 | 1 | typ_1p20V_25C | rise_transition | +0.000% | A1=1 A2=0 B2=1 C1=0 | 18.6 | 1 | +1.214% | A1=1 A2=0 B2=1 C1=0 | 1574 | 3.8 |
| sg13g2_a221oi_1/B1->Y | negative_unate when (A1 * !A2 * B2 * !C1) | 1 | 1 | 1 | typ_1p20V_25C | fall_transition | +0.000% | A1=1 A2=0 B2=1 C1=0 | 18.6 | 1 | +1.824% | A1=1 A2=0 B2=1 C1=0 | 485.1 | 3.8 |
| sg13g2_a221oi_1/B1->Y | negative_unate when (A1 * !A2 * B2 * !C1) | 1 | 1 | 1 | eol_typ_1p20V_25C | cell_rise | +0.000% | A1=1 A2=0 B2=1 C1=0 | 18.6 | 1 | +2.097% | A1=1 A2=0 B2=1 C1=0 | 485.1 | 3.8 |
| sg13g2_a221oi_1/B1->Y | negative_unate when (A1 * !A2 * B2 * !C1) | 1 | 1 | 1 | eol_typ_1p20V_25C | cell_fall | +0.000% | A1=1 A2=0 B2=1 C1=0 | 18.6 | 1 | +3.002% | A1=1 A2=0 B2=1 C1=0 | 485.1 | 3.8 |
| sg13g2_a221oi_1/B1->Y | negative_unate when (A1 * !A2 * B2 * !C1) | 1 | 1 | 1 | eol_typ_1p20V_25C | rise_transition | +0.000% | A1=1 A2=0 B2=1 C1=0 | 18.6 | 1 | +1.285% | A1=1 A2=0 B2=1 C1=0 | 1574 | 3.8 |
| sg13g2_a221oi_1/B1->Y | negative_unate when (A1 * !A2 * B2 * !C1) | 1 | 1 | 1 | eol_typ_1p20V_25C | fall_transition | +0.000% | A1=1 A2=0 B2=1 C1=0 | 18.6 | 1 | +1.851% | A1=1 A2=0 B2=1 C1=0 | 485.1 | 3.8 |
| sg13g2_a221oi_1/B1->Y | negative_unate when (!A1 * A2 * B2 * !C1) | 1 | 1 | 1 | typ_1p20V_25C | cell_rise | +0.000% | A1=0 A2=1 B2=1 C1=0 | 18.6 | 1 | +2.875% | A1=0 A2=1 B2=1 C1=0 | 485.1 | 3.8 |
| sg13g2_a221oi_1/B1->Y | negative_unate when (!A1 * A2 * B2 * !C1) | 1 | 1 | 1 | typ_1p20V_25C | cell_fall | +0.000% | A1=0 A2=1 B2=1 C1=0 | 18.6 | 1 | +2.848% | A1=0 A2=1 B2=1 C1=0 | 485.1 | 3.8 |
| sg13g2_a221oi_1/B1->Y | negative_unate when (!A1 * A2 * B2 * !C1) | 1 | 1 | 1 | typ_1p20V_25C | rise_transition | +0.000% | A1=0 A2=1 B2=1 C1=0 | 18.6 | 1 | +1.285% | A1=0 A2=1 B2=1 C1=0 | 485.1 | 3.8 |
| sg13g2_a221oi_1/B1->Y | negative_unate when (!A1 * A2 * B2 * !C1) | 1 | 1 | 1 | typ_1p20V_25C | fall_transition | +0.000% | A1=0 A2=1 B2=1 C1=0 | 18.6 | 1 | +2.724% | A1=0 A2=1 B2=1 C1=0 | 485.1 | 3.8 |
| sg13g2_a221oi_1/B1->Y | negative_unate when (!A1 * A2 * B2 * !C1) | 1 | 1 | 1 | eol_typ_1p20V_25C | cell_rise | +0.000% | A1=0 A2=1 B2=1 C1=0 | 18.6 | 1 | +2.708% | A1=0 A2=1 B2=1 C1=0 | 485.1 | 3.8 |
| sg13g2_a221oi_1/B1->Y | negative_unate when (!A1 * A2 * B2 * !C1) | 1 | 1 | 1 | eol_typ_1p20V_25C | cell_fall | +0.000% | A1=0 A2=1 B2=1 C1=0 | 18.6 | 1 | +3.072% | A1=0 A2=1 B2=1 C1=0 | 485.1 | 3.8 |
| sg13g2_a221oi_1/B1->Y | negative_unate when (!A1 * A2 * B2 * !C1) | 1 | 1 | 1 | eol_typ_1p20V_25C | rise_transition | +0.000% | A1=0 A2=1 B2=1 C1=0 | 18.6 | 1 | +1.288% | A1=0 A2=1 B2=1 C1=0 | 796.4 | 3.8 |
| sg13g2_a221oi_1/B1->Y | negative_unate when (!A1 * A2 * B2 * !C1) | 1 | 1 | 1 | eol_typ_1p20V_25C | fall_transition | +0.000% | A1=0 A2=1 B2=1 C1=0 | 18.6 | 1 | +2.793% | A1=0 A2=1 B2=1 C1=0 | 485.1 | 3.8 |
| sg13g2_a221oi_1/B1->Y | negative_unate when (!A1 * !A2 * B2 * !C1) | 1 | 1 | 1 | typ_1p20V_25C | cell_rise | +0.000% | A1=0 A2=0 B2=1 C1=0 | 18.6 | 1 | +3.048% | A1=0 A2=0 B2=1 C1=0 | 485.1 | 3.8 |
| sg13g2_a221oi_1/B1->Y | negative_unate when (!A1 * !A2 * B2 * !C1) | 1 | 1 | 1 | typ_1p20V_25C | cell_fall | +0.000% | A1=0 A2=0 B2=1 C1=0 | 18.6 | 1 | +2.808% | A1=0 A2=0 B2=1 C1=0 | 485.1 | 3.8 |
| sg13g2_a221oi_1/B1->Y | negative_unate when (!A1 * !A2 * B2 * !C1) | 1 | 1 | 1 | typ_1p20V_25C | rise_transition | +0.000% | A1=0 A2=0 B2=1 C1=0 | 18.6 | 1 | +1.346% | A1=0 A2=0 B2=1 C1=0 | 485.1 | 3.8 |
| sg13g2_a221oi_1/B1->Y | negative_unate when (!A1 * !A2 * B2 * !C1) | 1 | 1 | 1 | typ_1p20V_25C | fall_transition | +0.000% | A1=0 A2=0 B2=1 C1=0 | 18.6 | 1 | +2.764% | A1=0 A2=0 B2=1 C1=0 | 485.1 | 3.8 |
| sg13g2_a221oi_1/B1->Y | negative_unate when (!A1 * !A2 * B2 * !C1) | 1 | 1 | 1 | eol_typ_1p20V_25C | cell_rise | +0.000% | A1=0 A2=0 B2=1 C1=0 | 18.6 | 1 | +2.864% | A1=0 A2=0 B2=1 C1=0 | 485.1 | 3.8 |
| sg13g2_a221oi_1/B1->Y | negative_unate when (!A1 * !A2 * B2 * !C1) | 1 | 1 | 1 | eol_typ_1p20V_25C | cell_fall | +0.000% | A1=0 A2=0 B2=1 C1=0 | 18.6 | 1 | +3.045% | A1=0 A2=0 B2=1 C1=0 | 485.1 | 3.8 |
| sg13g2_a221oi_1/B1->Y | negative_unate when (!A1 * !A2 * B2 * !C1) | 1 | 1 | 1 | eol_typ_1p20V_25C | rise_transition | +0.000% | A1=0 A2=0 B2=1 C1=0 | 18.6 | 1 | +1.344% | A1=0 A2=0 B2=1 C1=0 | 796.4 | 3.8 |
| sg13g2_a221oi_1/B1->Y | negative_unate when (!A1 * !A2 * B2 * !C1) | 1 | 1 | 1 | eol_typ_1p20V_25C | fall_transition | +0.000% | A1=0 A2=0 B2=1 C1=0 | 18.6 | 1 | +2.835% | A1=0 A2=0 B2=1 C1=0 | 485.1 | 3.8 |
| sg13g2_a221oi_1/B1->Y | negative_unate | 3 | 3 | 3 | typ_1p20V_25C | cell_rise | +0.000% | A1=1 A2=0 B2=1 C1=0 | 18.6 | 1 | +2.238% | A1=1 A2=0 B2=1 C1=0 | 485.1 | 3.8 |
| sg13g2_a221oi_1/B1->Y | negative_unate | 3 | 3 | 3 | typ_1p20V_25C | cell_fall | +0.000% | A1=1 A2=0 B2=1 C1=0 | 18.6 | 1 | +2.783% | A1=1 A2=0 B2=1 C1=0 | 485.1 | 3.8 |
| sg13g2_a221oi_1/B1->Y | negative_unate | 3 | 3 | 3 | typ_1p20V_25C | rise_transition | +0.000% | A1=1 A2=0 B2=1 C1=0 | 18.6 | 1 | +1.214% | A1=1 A2=0 B2=1 C1=0 | 1574 | 3.8 |
| sg13g2_a221oi_1/B1->Y | negative_unate | 3 | 3 | 3 | typ_1p20V_25C | fall_transition | +0.000% | A1=1 A2=0 B2=1 C1=0 | 18.6 | 1 | +1.824% | A1=1 A2=0 B2=1 C1=0 | 485.1 | 3.8 |
| sg13g2_a221oi_1/B1->Y | negative_unate | 3 | 3 | 3 | eol_typ_1p20V_25C | cell_rise | +0.000% | A1=1 A2=0 B2=1 C1=0 | 18.6 | 1 | +2.097% | A1=1 A2=0 B2=1 C1=0 | 485.1 | 3.8 |
| sg13g2_a221oi_1/B1->Y | negative_unate | 3 | 3 | 3 | eol_typ_1p20V_25C | cell_fall | +0.000% | A1=1 A2=0 B2=1 C1=0 | 18.6 | 1 | +3.002% | A1=1 A2=0 B2=1 C1=0 | 485.1 | 3.8 |
| sg13g2_a221oi_1/B1->Y | negative_unate | 3 | 3 | 3 | eol_typ_1p20V_25C | rise_transition | +0.000% | A1=1 A2=0 B2=1 C1=0 | 18.6 | 1 | +1.285% | A1=1 A2=0 B2=1 C1=0 | 1574 | 3.8 |
| sg13g2_a221oi_1/B1->Y | negative_unate | 3 | 3 | 3 | eol_typ_1p20V_25C | fall_transition | +0.000% | A1=1 A2=0 B2=1 C1=0 | 18.6 | 1 | +1.851% | A1=1 A2=0 B2=1 C1=0 | 485.1 | 3.8 |
| sg13g2_a221oi_1/B2->Y | negative_unate when (A1 * !A2 * B1 * !C1) | 1 | 1 | 1 | typ_1p20V_25C | cell_rise | +0.000% | A1=1 A2=0 B1=1 C1=0 | 18.6 | 1 | +1.866% | A1=1 A2=0 B1=1 C1=0 | 485.1 | 3.8 |
| sg13g2_a221oi_1/B2->Y | negative_unate when (A1 * !A2 * B1 * !C1) | 1 | 1 | 1 | typ_1p20V_25C | cell_fall | +0.000% | A1=1 A2=0 B1=1 C1=0 | 18.6 | 1 | +2.600% | A1=1 A2=0 B1=1 C1=0 | 485.1 | 3.8 |
| sg13g2_a221oi_1/B2->Y | negative_unate when (A1 * !A2 * B1 * !C1) | 1 | 1 | 1 | typ_1p20V_25C | rise_transition | +0.000% | A1=1 A2=0 B1=1 C1=0 | 18.6 | 1 | +1.292% | A1=1 A2=0 B1=1 C1=0 | 1574 | 3.8 |
| sg13g2_a221oi_1/B2->Y | negative_unate when (A1 * !A2 * B1 * !C1) | 1 | 1 | 1 | typ_1p20V_25C | fall_transition | +0.000% | A1=1 A2=0 B1=1 C1=0 | 18.6 | 1 | +1.067% | A1=1 A2=0 B1=1 C1=0 | 1574 | 3.8 |
| sg13g2_a221oi_1/B2->Y | negative_unate when (A1 * !A2 * B1 * !C1) | 1 | 1 | 1 | eol_typ_1p20V_25C | cell_rise | +0.000% | A1=1 A2=0 B1=1 C1=0 | 18.6 | 1 | +1.730% | A1=1 A2=0 B1=1 C1=0 | 485.1 | 3.8 |
| sg13g2_a221oi_1/B2->Y | negative_unate when (A1 * !A2 * B1 * !C1) | 1 | 1 | 1 | eol_typ_1p20V_25C | cell_fall | +0.000% | A1=1 A2=0 B1=1 C1=0 | 18.6 | 1 | +2.766% | A1=1 A2=0 B1=1 C1=0 | 485.1 | 3.8 |
| sg13g2_a221oi_1/B2->Y | negative_unate when (A1 * !A2 * B1 * !C1) | 1 | 1 | 1 | eol_typ_1p20V_25C | rise_transition | +0.000% | A1=1 A2=0 B1=1 C1=0 | 18.6 | 1 | +1.311% | A1=1 A2=0 B1=1 C1=0 | 1574 | 3.8 |
| sg13g2_a221oi_1/B2->Y | negative_unate when (A1 * !A2 * B1 * !C1) | 1 | 1 | 1 | eol_typ_1p20V_25C | fall_transition | +0.000% | A1=1 A2=0 B1=1 C1=0 | 18.6 | 1 | +1.096% | A1=1 A2=0 B1=1 C1=0 | 1574 | 3.8 |
| sg13g2_a221oi_1/B2->Y | negative_unate when (!A1 * A2 * B1 * !C1) | 1 | 1 | 1 | typ_1p20V_25C | cell_rise | +0.000% | A1=0 A2=1 B1=1 C1=0 | 18.6 | 1 | +2.263% | A1=0 A2=1 B1=1 C1=0 | 485.1 | 3.8 |
| sg13g2_a221oi_1/B2->Y | negative_unate when (!A1 * A2 * B1 * !C1) | 1 | 1 | 1 | typ_1p20V_25C | cell_fall | +0.000% | A1=0 A2=1 B1=1 C1=0 | 18.6 | 1 | +2.655% | A1=0 A2=1 B1=1 C1=0 | 485.1 | 3.8 |
| sg13g2_a221oi_1/B2->Y | negative_unate when (!A1 * A2 * B1 * !C1) | 1 | 1 | 1 | typ_1p20V_25C | rise_transition | +0.000% | A1=0 A2=1 B1=1 C1=0 | 18.6 | 1 | +1.405% | A1=0 A2=1 B1=1 C1=0 | 1574 | 3.8 |
| sg13g2_a221oi_1/B2->Y | negative_unate when (!A1 * A2 * B1 * !C1) | 1 | 1 | 1 | typ_1p20V_25C | fall_transition | +0.000% | A1=0 A2=1 B1=1 C1=0 | 18.6 | 1 | +1.690% | A1=0 A2=1 B1=1 C1=0 | 1574 | 3.8 |
| sg13g2_a221oi_1/B2->Y | negative_unate when (!A1 * A2 * B1 * !C1) | 1 | 1 | 1 | eol_typ_1p20V_25C | cell_rise | +0.000% | A1=0 A2=1 B1=1 C1=0 | 18.6 | 1 | +2.118% | A1=0 A2=1 B1=1 C1=0 | 485.1 | 3.8 |
| sg13g2_a221oi_1/B2->Y | negative_unate when (!A1 * A2 * B1 * !C1) | 1 | 1 | 1 | eol_typ_1p20V_25C | cell_fall | +0.000% | A1=0 A2=1 B1=1 C1=0 | 18.6 | 1 | +2.825% | A1=0 A2=1 B1=1 C1=0 | 485.1 | 3.8 |
| sg13g2_a221oi_1/B2->Y | negative_unate when (!A1 * A2 * B1 * !C1) | 1 | 1 | 1 | eol_typ_1p20V_25C | rise_transition | +0.000% | A1=0 A2=1 B1=1 C1=0 | 18.6 | 1 | +1.449% | A1=0 A2=1 B1=1 C1=0 | 1574 | 3.8 |
| sg13g2_a221oi_1/B2->Y | negative_unate when (!A1 * A2 * B1 * !C1) | 1 | 1 | 1 | eol_typ_1p20V_25C | fall_transition | +0.000% | A1=0 A2=1 B1=1 C1=0 | 18.6 | 1 | +1.724% | A1=0 A2=1 B1=1 C1=0 | 1574 | 3.8 |
| sg13g2_a221oi_1/B2->Y | negative_unate when (!A1 * !A2 * B1 * !C1) | 1 | 1 | 1 | typ_1p20V_25C | cell_rise | +0.000% | A1=0 A2=0 B1=1 C1=0 | 18.6 | 1 | +2.422% | A1=0 A2=0 B1=1 C1=0 | 485.1 | 3.8 |
| sg13g2_a221oi_1/B2->Y | negative_unate when (!A1 * !A2 * B1 * !C1) | 1 | 1 | 1 | typ_1p20V_25C | cell_fall | +0.000% | A1=0 A2=0 B1=1 C1=0 | 18.6 | 1 | +2.636% | A1=0 A2=0 B1=1 C1=0 | 485.1 | 3.8 |
| sg13g2_a221oi_1/B2->Y | negative_unate when (!A1 * !A2 * B1 * !C1) | 1 | 1 | 1 | typ_1p20V_25C | rise_transition | +0.000% | A1=0 A2=0 B1=1 C1=0 | 18.6 | 1 | +1.481% | A1=0 A2=0 B1=1 C1=0 | 1574 | 3.8 |
| sg13g2_a221oi_1/B2->Y | negative_unate when (!A1 * !A2 * B1 * !C1) | 1 | 1 | 1 | typ_1p20V_25C | fall_transition | +0.000% | A1=0 A2=0 B1=1 C1=0 | 18.6 | 1 | +1.699% | A1=0 A2=0 B1=1 C1=0 | 1574 | 3.8 |
| sg13g2_a221oi_1/B2->Y | negative_unate when (!A1 * !A2 * B1 * !C1) | 1 | 1 | 1 | eol_typ_1p20V_25C | cell_rise | +0.000% | A1=0 A2=0 B1=1 C1=0 | 18.6 | 1 | +2.273% | A1=0 A2=0 B1=1 C1=0 | 485.1 | 3.8 |
| sg13g2_a221oi_1/B2->Y | negative_unate when (!A1 * !A2 * B1 * !C1) | 1 | 1 | 1 | eol_typ_1p20V_25C | cell_fall | +0.000% | A1=0 A2=0 B1=1 C1=0 | 18.6 | 1 | +2.813% | A1=0 A2=0 B1=1 C1=0 | 485.1 | 3.8 |
| sg13g2_a221oi_1/B2->Y | negative_unate when (!A1 * !A2 * B1 * !C1) | 1 | 1 | 1 | eol_typ_1p20V_25C | rise_transition | +0.000% | A1=0 A2=0 B1=1 C1=0 | 18.6 | 1 | +1.498% | A1=0 A2=0 B1=1 C1=0 | 1574 | 3.8 |
| sg13g2_a221oi_1/B2->Y | negative_unate when (!A1 * !A2 * B1 * !C1) | 1 | 1 | 1 | eol_typ_1p20V_25C | fall_transition | +0.000% | A1=0 A2=0 B1=1 C1=0 | 18.6 | 1 | +1.760% | A1=0 A2=0 B1=1 C1=0 | 1574 | 3.8 |
| sg13g2_a221oi_1/B2->Y | negative_unate | 3 | 3 | 3 | typ_1p20V_25C | cell_rise | +0.000% | A1=1 A2=0 B1=1 C1=0 | 18.6 | 1 | +1.866% | A1=1 A2=0 B1=1 C1=0 | 485.1 | 3.8 |
| sg13g2_a221oi_1/B2->Y | negative_unate | 3 | 3 | 3 | typ_1p20V_25C | cell_fall | +0.000% | A1=1 A2=0 B1=1 C1=0 | 18.6 | 1 | +2.600% | A1=1 A2=0 B1=1 C1=0 | 485.1 | 3.8 |
| sg13g2_a221oi_1/B2->Y | negative_unate | 3 | 3 | 3 | typ_1p20V_25C | rise_transition | +0.000% | A1=1 A2=0 B1=1 C1=0 | 18.6 | 1 | +1.292% | A1=1 A2=0 B1=1 C1=0 | 1574 | 3.8 |
| sg13g2_a221oi_1/B2->Y | negative_unate | 3 | 3 | 3 | typ_1p20V_25C | fall_transition | +0.000% | A1=1 A2=0 B1=1 C1=0 | 18.6 | 1 | +1.067% | A1=1 A2=0 B1=1 C1=0 | 1574 | 3.8 |
| sg13g2_a221oi_1/B2->Y | negative_unate | 3 | 3 | 3 | eol_typ_1p20V_25C | cell_rise | +0.000% | A1=1 A2=0 B1=1 C1=0 | 18.6 | 1 | +1.730% | A1=1 A2=0 B1=1 C1=0 | 485.1 | 3.8 |
| sg13g2_a221oi_1/B2->Y | negative_unate | 3 | 3 | 3 | eol_typ_1p20V_25C | cell_fall | +0.000% | A1=1 A2=0 B1=1 C1=0 | 18.6 | 1 | +2.766% | A1=1 A2=0 B1=1 C1=0 | 485.1 | 3.8 |
| sg13g2_a221oi_1/B2->Y | negative_unate | 3 | 3 | 3 | eol_typ_1p20V_25C | rise_transition | +0.000% | A1=1 A2=0 B1=1 C1=0 | 18.6 | 1 | +1.311% | A1=1 A2=0 B1=1 C1=0 | 1574 | 3.8 |
| sg13g2_a221oi_1/B2->Y | negative_unate | 3 | 3 | 3 | eol_typ_1p20V_25C | fall_transition | +0.000% | A1=1 A2=0 B1=1 C1=0 | 18.6 | 1 | +1.096% | A1=1 A2=0 B1=1 C1=0 | 1574 | 3.8 |
| sg13g2_a221oi_1/C1->Y | negative_unate when (A1 * !A2 * !B1 * !B2) | 1 | 1 | 1 | typ_1p20V_25C | cell_rise | +0.000% | A1=1 A2=0 B1=0 B2=0 | 18.6 | 1 | +1.979% | A1=1 A2=0 B1=0 B2=0 | 485.1 | 9.4 |
| sg13g2_a221oi_1/C1->Y | negative_unate when (A1 * !A2 * !B1 * !B2) | 1 | 1 | 1 | typ_1p20V_25C | cell_fall | +0.000% | A1=1 A2=0 B1=0 B2=0 | 18.6 | 1 | +2.691% | A1=1 A2=0 B1=0 B2=0 | 485.1 | 17.8 |
| sg13g2_a221oi_1/C1->Y | negative_unate when (A1 * !A2 * !B1 * !B2) | 1 | 1 | 1 | typ_1p20V_25C | rise_transition | +0.000% | A1=1 A2=0 B1=0 B2=0 | 18.6 | 1 | +1.665% | A1=1 A2=0 B1=0 B2=0 | 485.1 | 2.4 |
| sg13g2_a221oi_1/C1->Y | negative_unate when (A1 * !A2 * !B1 * !B2) | 1 | 1 | 1 | typ_1p20V_25C | fall_transition | +0.000% | A1=1 A2=0 B1=0 B2=0 | 18.6 | 1 | +1.613% | A1=1 A2=0 B1=0 B2=0 | 485.1 | 17.8 |
| sg13g2_a221oi_1/C1->Y | negative_unate when (A1 * !A2 * !B1 * !B2) | 1 | 1 | 1 | eol_typ_1p20V_25C | cell_rise | +0.000% | A1=1 A2=0 B1=0 B2=0 | 18.6 | 1 | +1.921% | A1=1 A2=0 B1=0 B2=0 | 485.1 | 9.4 |
| sg13g2_a221oi_1/C1->Y | negative_unate when (A1 * !A2 * !B1 * !B2) | 1 | 1 | 1 | eol_typ_1p20V_25C | cell_fall | +0.000% | A1=1 A2=0 B1=0 B2=0 | 18.6 | 1 | +2.882% | A1=1 A2=0 B1=0 B2=0 | 485.1 | 2.4 |
| sg13g2_a221oi_1/C1->Y | negative_unate when (A1 * !A2 * !B1 * !B2) | 1 | 1 | 1 | eol_typ_1p20V_25C | rise_transition | +0.000% | A1=1 A2=0 B1=0 B2=0 | 18.6 | 1 | +1.691% | A1=1 A2=0 B1=0 B2=0 | 485.1 | 2.4 |
| sg13g2_a221oi_1/C1->Y | negative_unate when (A1 * !A2 * !B1 * !B2) | 1 | 1 | 1 | eol_typ_1p20V_25C | fall_transition | +0.000% | A1=1 A2=0 B1=0 B2=0 | 18.6 | 1 | +1.544% | A1=1 A2=0 B1=0 B2=0 | 485.1 | 17.8 |
| sg13g2_a221oi_1/C1->Y | negative_unate when (!A1 * A2 * !B1 * !B2) | 1 | 1 | 1 | typ_1p20V_25C | cell_rise | +0.000% | A1=0 A2=1 B1=0 B2=0 | 18.6 | 1 | +2.251% | A1=0 A2=1 B1=0 B2=0 | 485.1 | 17.8 |
| sg13g2_a221oi_1/C1->Y | negative_unate when (!A1 * A2 * !B1 * !B2) | 1 | 1 | 1 | typ_1p20V_25C | cell_fall | +0.000% | A1=0 A2=1 B1=0 B2=0 | 18.6 | 1 | +2.720% | A1=0 A2=1 B1=0 B2=0 | 485.1 | 2.4 |
| sg13g2_a221oi_1/C1->Y | negative_unate when (!A1 * A2 * !B1 * !B2) | 1 | 1 | 1 | typ_1p20V_25C | rise_transition | +0.000% | A1=0 A2=1 B1=0 B2=0 | 18.6 | 1 | +1.798% | A1=0 A2=1 B1=0 B2=0 | 485.1 | 2.4 |
| sg13g2_a221oi_1/C1->Y | negative_unate when (!A1 * A2 * !B1 * !B2) | 1 | 1 | 1 | typ_1p20V_25C | fall_transition | +0.000% | A1=0 A2=1 B1=0 B2=0 | 18.6 | 1 | +1.962% | A1=0 A2=1 B1=0 B2=0 | 485.1 | 2.4 |
| sg13g2_a221oi_1/C1->Y | negative_unate when (!A1 * A2 * !B1 * !B2) | 1 | 1 | 1 | eol_typ_1p20V_25C | cell_rise | +0.000% | A1=0 A2=1 B1=0 B2=0 | 18.6 | 1 | +2.131% | A1=0 A2=1 B1=0 B2=0 | 251.7 | 2.4 |
| sg13g2_a221oi_1/C1->Y | negative_unate when (!A1 * A2 * !B1 * !B2) | 1 | 1 | 1 | eol_typ_1p20V_25C | cell_fall | +0.000% | A1=0 A2=1 B1=0 B2=0 | 18.6 | 1 | +2.980% | A1=0 A2=1 B1=0 B2=0 | 485.1 | 2.4 |
| sg13g2_a221oi_1/C1->Y | negative_unate when (!A1 * A2 * !B1 * !B2) | 1 | 1 | 1 | eol_typ_1p20V_25C | rise_transition | +0.000% | A1=0 A2=1 B1=0 B2=0 | 18.6 | 1 | +1.887% | A1=0 A2=1 B1=0 B2=0 | 485.1 | 2.4 |
| sg13g2_a221oi_1/C1->Y | negative_unate when (!A1 * A2 * !B1 * !B2) | 1 | 1 | 1 | eol_typ_1p20V_25C | fall_transition | +0.000% | A1=0 A2=1 B1=0 B2=0 | 18.6 | 1 | +2.015% | A1=0 A2=1 B1=0 B2=0 | 485.1 | 2.4 |
| sg13g2_a221oi_1/C1->Y | negative_unate when (!A1 * !A2 * B1 * !B2) | 1 | 1 | 1 | typ_1p20V_25C | cell_rise | +0.000% | A1=0 A2=0 B1=1 B2=0 | 18.6 | 1 | +1.952% | A1=0 A2=0 B1=1 B2=0 | 485.1 | 17.8 |
| sg13g2_a221oi_1/C1->Y | negative_unate when (!A1 * !A2 * B1 * !B2) | 1 | 1 | 1 | typ_1p20V_25C | cell_fall | +0.000% | A1=0 A2=0 B1=1 B2=0 | 18.6 | 1 | +2.690% | A1=0 A2=0 B1=1 B2=0 | 485.1 | 17.8 |
| sg13g2_a221oi_1/C1->Y | negative_unate when (!A1 * !A2 * B1 * !B2) | 1 | 1 | 1 | typ_1p20V_25C | rise_transition | +0.000% | A1=0 A2=0 B1=1 B2=0 | 18.6 | 1 | +1.687% | A1=0 A2=0 B1=1 B2=0 | 485.1 | 2.4 |
| sg13g2_a221oi_1/C1->Y | negative_unate when (!A1 * !A2 * B1 * !B2) | 1 | 1 | 1 | typ_1p20V_25C | fall_transition | +0.000% | A1=0 A2=0 B1=1 B2=0 | 18.6 | 1 | +1.613% | A1=0 A2=0 B1=1 B2=0 | 485.1 | 17.8 |
| sg13g2_a221oi_1/C1->Y | negative_unate when (!A1 * !A2 * B1 * !B2) | 1 | 1 | 1 | eol_typ_1p20V_25C | cell_rise | +0.000% | A1=0 A2=0 B1=1 B2=0 | 18.6 | 1 | +1.888% | A1=0 A2=0 B1=1 B2=0 | 485.1 | 9.4 |
| sg13g2_a221oi_1/C1->Y | negative_unate when (!A1 * !A2 * B1 * !B2) | 1 | 1 | 1 | eol_typ_1p20V_25C | cell_fall | +0.000% | A1=0 A2=0 B1=1 B2=0 | 18.6 | 1 | +2.885% | A1=0 A2=0 B1=1 B2=0 | 485.1 | 2.4 |
| sg13g2_a221oi_1/C1->Y | negative_unate when (!A1 * !A2 * B1 * !B2) | 1 | 1 | 1 | eol_typ_1p20V_25C | rise_transition | +0.000% | A1=0 A2=0 B1=1 B2=0 | 18.6 | 1 | +1.705% | A1=0 A2=0 B1=1 B2=0 | 485.1 | 2.4 |
| sg13g2_a221oi_1/C1->Y | negative_unate when (!A1 * !A2 * B1 * !B2) | 1 | 1 | 1 | eol_typ_1p20V_25C | fall_transition | +0.000% | A1=0 A2=0 B1=1 B2=0 | 18.6 | 1 | +1.543% | A1=0 A2=0 B1=1 B2=0 | 485.1 | 17.8 |
| sg13g2_a221oi_1/C1->Y | negative_unate when (!A1 * !A2 * !B1 * B2) | 1 | 1 | 1 | typ_1p20V_25C | cell_rise | +0.000% | A1=0 A2=0 B1=0 B2=1 | 18.6 | 1 | +2.224% | A1=0 A2=0 B1=0 B2=1 | 485.1 | 17.8 |
| sg13g2_a221oi_1/C1->Y | negative_unate when (!A1 * !A2 * !B1 * B2) | 1 | 1 | 1 | typ_1p20V_25C | cell_fall | +0.000% | A1=0 A2=0 B1=0 B2=1 | 18.6 | 1 | +2.720% | A1=0 A2=0 B1=0 B2=1 | 485.1 | 2.4 |
| sg13g2_a221oi_1/C1->Y | negative_unate when (!A1 * !A2 * !B1 * B2) | 1 | 1 | 1 | typ_1p20V_25C | rise_transition | +0.000% | A1=0 A2=0 B1=0 B2=1 | 18.6 | 1 | +1.830% | A1=0 A2=0 B1=0 B2=1 | 251.7 | 2.4 |
| sg13g2_a221oi_1/C1->Y | negative_unate when (!A1 * !A2 * !B1 * B2) | 1 | 1 | 1 | typ_1p20V_25C | fall_transition | +0.000% | A1=0 A2=0 B1=0 B2=1 | 18.6 | 1 | +1.950% | A1=0 A2=0 B1=0 B2=1 | 485.1 | 2.4 |
| sg13g2_a221oi_1/C1->Y | negative_unate when (!A1 * !A2 * !B1 * B2) | 1 | 1 | 1 | eol_typ_1p20V_25C | cell_rise | +0.000% | A1=0 A2=0 B1=0 B2=1 | 18.6 | 1 | +2.082% | A1=0 A2=0 B1=0 B2=1 | 251.7 | 2.4 |
| sg13g2_a221oi_1/C1->Y | negative_unate when (!A1 * !A2 * !B1 * B2) | 1 | 1 | 1 | eol_typ_1p20V_25C | cell_fall | +0.000% | A1=0 A2=0 B1=0 B2=1 | 18.6 | 1 | +2.977% | A1=0 A2=0 B1=0 B2=1 | 485.1 | 2.4 |
| sg13g2_a221oi_1/C1->Y | negative_unate when (!A1 * !A2 * !B1 * B2) | 1 | 1 | 1 | eol_typ_1p20V_25C | rise_transition | +0.000% | A1=0 A2=0 B1=0 B2=1 | 18.6 | 1 | +1.888% | A1=0 A2=0 B1=0 B2=1 | 485.1 | 2.4 |
| sg13g2_a221oi_1/C1->Y | negative_unate when (!A1 * !A2 * !B1 * B2) | 1 | 1 | 1 | eol_typ_1p20V_25C | fall_transition | +0.000% | A1=0 A2=0 B1=0 B2=1 | 18.6 | 1 | +2.010% | A1=0 A2=0 B1=0 B2=1 | 485.1 | 2.4 |
| sg13g2_a221oi_1/C1->Y | negative_unate when (!A1 * !A2 * !B1 * !B2) | 1 | 1 | 1 | typ_1p20V_25C | cell_rise | +0.000% | A1=0 A2=0 B1=0 B2=0 | 18.6 | 1 | +2.503% | A1=0 A2=0 B1=0 B2=0 | 485.1 | 17.8 |
| sg13g2_a221oi_1/C1->Y | negative_unate when (!A1 * !A2 * !B1 * !B2) | 1 | 1 | 1 | typ_1p20V_25C | cell_fall | +0.000% | A1=0 A2=0 B1=0 B2=0 | 18.6 | 1 | +2.691% | A1=0 A2=0 B1=0 B2=0 | 485.1 | 17.8 |
| sg13g2_a221oi_1/C1->Y | negative_unate when (!A1 * !A2 * !B1 * !B2) | 1 | 1 | 1 | typ_1p20V_25C | rise_transition | +0.000% | A1=0 A2=0 B1=0 B2=0 | 18.6 | 1 | +1.911% | A1=0 A2=0 B1=0 B2=0 | 485.1 | 2.4 |
| sg13g2_a221oi_1/C1->Y | negative_unate when (!A1 * !A2 * !B1 * !B2) | 1 | 1 | 1 | typ_1p20V_25C | fall_transition | +0.000% | A1=0 A2=0 B1=0 B2=0 | 18.6 | 1 | +1.976% | A1=0 A2=0 B1=0 B2=0 | 485.1 | 2.4 |
| sg13g2_a221oi_1/C1->Y | negative_unate when (!A1 * !A2 * !B1 * !B2) | 1 | 1 | 1 | eol_typ_1p20V_25C | cell_rise | +0.000% | A1=0 A2=0 B1=0 B2=0 | 18.6 | 1 | +2.364% | A1=0 A2=0 B1=0 B2=0 | 485.1 | 17.8 |
| sg13g2_a221oi_1/C1->Y | negative_unate when (!A1 * !A2 * !B1 * !B2) | 1 | 1 | 1 | eol_typ_1p20V_25C | cell_fall | +0.000% | A1=0 A2=0 B1=0 B2=0 | 18.6 | 1 | +2.915% | A1=0 A2=0 B1=0 B2=0 | 485.1 | 2.4 |
| sg13g2_a221oi_1/C1->Y | negative_unate when (!A1 * !A2 * !B1 * !B2) | 1 | 1 | 1 | eol_typ_1p20V_25C | rise_transition | +0.000% | A1=0 A2=0 B1=0 B2=0 | 18.6 | 1 | +2.036% | A1=0 A2=0 B1=0 B2=0 | 485.1 | 2.4 |
| sg13g2_a221oi_1/C1->Y | negative_unate when (!A1 * !A2 * !B1 * !B2) | 1 | 1 | 1 | eol_typ_1p20V_25C | fall_transition | +0.000% | A1=0 A2=0 B1=0 B2=0 | 18.6 | 1 | +2.039% | A1=0 A2=0 B1=0 B2=0 | 485.1 | 2.4 |
| sg13g2_a221oi_1/C1->Y | negative_unate | 9 | 6 | 9 | typ_1p20V_25C | cell_rise | +0.000% | A1=1 A2=0 B1=1 B2=0 | 18.6 | 1 | +1.756% | A1=1 A2=0 B1=1 B2=0 | 485.1 | 9.4 |
| sg13g2_a221oi_1/C1->Y | negative_unate | 9 | 6 | 9 | typ_1p20V_25C | cell_fall | +0.000% | A1=1 A2=0 B1=1 B2=0 | 18.6 | 1 | +2.687% | A1=1 A2=0 B1=1 B2=0 | 485.1 | 17.8 |
| sg13g2_a221oi_1/C1->Y | negative_unate | 9 | 6 | 9 | typ_1p20V_25C | rise_transition | +0.000% | A1=1 A2=0 B1=1 B2=0 | 18.6 | 1 | +1.252% | A1=1 A2=0 B1=1 B2=0 | 485.1 | 2.4 |
| sg13g2_a221oi_1/C1->Y | negative_unate | 9 | 6 | 9 | typ_1p20V_25C | fall_transition | +0.000% | A1=1 A2=0 B1=1 B2=0 | 18.6 | 1 | +1.380% | A1=1 A2=0 B1=1 B2=0 | 485.1 | 17.8 |
| sg13g2_a221oi_1/C1->Y | negative_unate | 9 | 6 | 9 | eol_typ_1p20V_25C | cell_rise | +0.000% | A1=1 A2=0 B1=1 B2=0 | 18.6 | 1 | +1.669% | A1=1 A2=0 B1=1 B2=0 | 485.1 | 2.4 |
| sg13g2_a221oi_1/C1->Y | negative_unate | 9 | 6 | 9 | eol_typ_1p20V_25C | cell_fall | +0.000% | A1=1 A2=0 B1=1 B2=0 | 18.6 | 1 | +2.819% | A1=1 A2=0 B1=1 B2=0 | 485.1 | 2.4 |
| sg13g2_a221oi_1/C1->Y | negative_unate | 9 | 6 | 9 | eol_typ_1p20V_25C | rise_transition | +0.000% | A1=1 A2=0 B1=1 B2=0 | 18.6 | 1 | +1.387% | A1=1 A2=0 B1=1 B2=0 | 485.1 | 2.4 |
| sg13g2_a221oi_1/C1->Y | negative_unate | 9 | 6 | 9 | eol_typ_1p20V_25C | fall_transition | +0.000% | A1=1 A2=0 B1=1 B2=0 | 18.6 | 1 | +1.323% | A1=1 A2=0 B1=1 B2=0 | 485.1 | 17.8 |
