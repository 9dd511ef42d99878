# Derate factors against the share of the centre delay (run DS-3 on tests/cases/derate_ebufn)

Written by `tools/derate_share.py --out tests/cases/derate_ebufn --shares 0,0.3,0.35,0.4,0.5 --run 'run DS-3 on tests/cases/derate_ebufn' --to reports/derate_share_case.md` from the derate files and libraries of that build. A point takes part in a factor when its fresh delay is at least the share of the fresh delay of its table at the centre of the grid. The project's share is 35%.

## eol_typ_1p20V_25C

Factors against the share:

| cell | input edge | analysis | 0% | 30% | 35% | 40% | 50% |
|---|---|---|---|---|---|---|---|
| sg13g2_ebufn_2 | fall | early | 1.0640 | 1.0736 | 1.0748 | 1.0749 | 1.0750 |
| sg13g2_ebufn_2 | fall | late | 1.9805 | 1.2195 | 1.2195 | 1.2195 | 1.1595 |
| sg13g2_ebufn_2 | rise | early | 0.1524 | 0.1524 | 0.1524 | 0.1524 | 0.1524 |
| sg13g2_ebufn_2 | rise | late | 1.1271 | 1.1271 | 1.1140 | 1.1140 | 1.1106 |
| sg13g2_inv_1 | fall | early | 1.0521 | 1.0529 | 1.0529 | 1.0529 | 1.0529 |
| sg13g2_inv_1 | fall | late | 1.2024 | 1.1469 | 1.1469 | 1.1312 | 1.1312 |
| sg13g2_inv_1 | rise | early | 1.0506 | 1.0508 | 1.0508 | 1.0508 | 1.0508 |
| sg13g2_inv_1 | rise | late | 1.1680 | 1.1501 | 1.1403 | 1.1403 | 1.1272 |

Points that set the factors at 0% and at 35%:

| cell | input edge | analysis | share | factor | arc | table | slew (ps) | load (fF) | fresh (ps) | over the centre delay |
|---|---|---|---|---|---|---|---|---|---|---|
| sg13g2_ebufn_2 | fall | early | 0% | 1.0640 | TE_B to Z (three_state_enable) | cell_rise | 18.6 | 5.5 | 42.90 | 0.033 |
| sg13g2_ebufn_2 | fall | early | 35% | 1.0748 | TE_B to Z (three_state_enable) | cell_rise | 174.0 | 134.1 | 462.72 | 0.356 |
| sg13g2_ebufn_2 | fall | late | 0% | 1.9805 | TE_B to Z (three_state_enable) | cell_rise | 1574.1 | 7.0 | 73.28 | 0.056 |
| sg13g2_ebufn_2 | fall | late | 35% | 1.2195 | TE_B to Z (three_state_enable) | cell_rise | 2507.4 | 51.3 | 531.18 | 0.409 |
| sg13g2_ebufn_2 | rise | early | 0% | 0.1524 | TE_B to Z (three_state_disable) | cell_fall | 2507.4 | 5.5 | 104.23 | 1.672 |
| sg13g2_ebufn_2 | rise | early | 35% | 0.1524 | TE_B to Z (three_state_disable) | cell_fall | 2507.4 | 5.5 | 104.23 | 1.672 |
| sg13g2_ebufn_2 | rise | late | 0% | 1.1271 | A to Z | cell_rise | 2507.4 | 5.5 | 382.21 | 0.330 |
| sg13g2_ebufn_2 | rise | late | 35% | 1.1140 | A to Z | cell_rise | 2507.4 | 29.9 | 475.13 | 0.410 |
| sg13g2_inv_1 | fall | early | 0% | 1.0521 | A to Y | cell_rise | 38.1 | 2.4 | 31.85 | 0.033 |
| sg13g2_inv_1 | fall | early | 35% | 1.0529 | A to Y | cell_rise | 1263.0 | 180.0 | 1057.64 | 1.097 |
| sg13g2_inv_1 | fall | late | 0% | 1.2024 | A to Y | cell_rise | 2507.4 | 1.0 | 103.19 | 0.107 |
| sg13g2_inv_1 | fall | late | 35% | 1.1469 | A to Y | cell_rise | 2507.4 | 12.2 | 348.30 | 0.361 |
| sg13g2_inv_1 | rise | early | 0% | 1.0506 | A to Y | cell_fall | 57.6 | 6.6 | 48.48 | 0.054 |
| sg13g2_inv_1 | rise | early | 35% | 1.0508 | A to Y | cell_fall | 1885.2 | 300.0 | 1530.97 | 1.705 |
| sg13g2_inv_1 | rise | late | 0% | 1.1680 | A to Y | cell_fall | 2507.4 | 1.0 | 144.55 | 0.161 |
| sg13g2_inv_1 | rise | late | 35% | 1.1403 | A to Y | cell_fall | 2507.4 | 12.2 | 378.81 | 0.422 |

Pessimism of the fresh library with the factors against the aged library, on the timed chain (sg13g2_inv_1, sg13g2_ebufn_2) and on the mapped path of adder4, as a share of the aged delay:

| share | chain rise late | chain rise early | chain fall late | chain fall early | adder4 rise late | adder4 rise early | adder4 fall late | adder4 fall early |
|---|---|---|---|---|---|---|---|---|
| 0% | +65.56% (+178.136 ps) | +0.75% (+2.043 ps) | +7.18% (+23.163 ps) | +65.88% (+212.523 ps) | not mapped | not mapped | not mapped | not mapped |
| 30% | +12.44% (+33.797 ps) | +0.09% (+0.236 ps) | +5.96% (+19.214 ps) | +65.87% (+212.472 ps) | not mapped | not mapped | not mapped | not mapped |
| 35% | +12.20% (+33.148 ps) | +0.00% (+0.010 ps) | +5.02% (+16.188 ps) | +65.87% (+212.472 ps) | not mapped | not mapped | not mapped | not mapped |
| 40% | +12.20% (+33.148 ps) | -0.00% (-0.012 ps) | +4.67% (+15.067 ps) | +65.87% (+212.472 ps) | not mapped | not mapped | not mapped | not mapped |
| 50% | +7.72% (+20.982 ps) | -0.02% (-0.041 ps) | +4.43% (+14.284 ps) | +65.87% (+212.472 ps) | not mapped | not mapped | not mapped | not mapped |

