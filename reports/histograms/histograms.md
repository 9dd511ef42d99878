# Fresh tables against the kit's (CI sample)

Copied from `build/eol/report/histograms.md`, written by `make ci` (`python -m icwear histograms`) in `.ci/run` on a clean clone of commit b74df8e, held to two cores, 2026-12-20. The PNG and the CSV beside this file come from the same run.

Written by `python -m icwear.histograms` from build/eol/liberty/typ_1p20V_25C.lib for sg13g2_inv_1, sg13g2_nor2b_1, sg13g2_buf_8, sg13g2_xnor2_1, sg13g2_a221oi_1, sg13g2_ebufn_2.

## Fresh tables against the kit

Every fresh table is compared with the kit's table of the same timing group at the kit's own grid points, which are grid points of the written table. The relative error is (written - kit) / kit, and the median and the 90th percentile are of its magnitude. Where the kit value is below 40 ps the error in ps is given as well. The histograms are in histograms.png and their bins in histograms.csv.

| table | kind | points | median (%) | 90th percentile (%) | worst (%) | worst at | slew (ps) | load (fF) | written (ps) | kit (ps) | kit below 40 ps | worst there (ps) | kit below slowest state |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| cell_rise | default unate | 588 | 2.23 | 9.89 | -154.18 | sg13g2_ebufn_2 TE_B to Z | 2507.4 | 5.50 | -42.967 | 79.306 | 4 | +9.089 | - |
| cell_rise | when | 1029 | 1.86 | 5.11 | -9.05 | sg13g2_a221oi_1 C1 to Y when (!A1 * A2 * !B1 * !B2) | 18.6 | 1.00 | 41.898 | 46.069 | 0 | - | - |
| cell_rise | default non_unate | 98 | 2.34 | 29.23 | +49.14 | sg13g2_xnor2_1 A to Y | 2507.4 | 1.00 | 346.688 | 232.454 | 0 | - | -33.0% (B=1) |
| cell_fall | default unate | 588 | 4.48 | 11.77 | -40.98 | sg13g2_ebufn_2 TE_B to Z | 18.6 | 607.40 | 1283.890 | 2175.250 | 32 | -3.545 | - |
| cell_fall | when | 1029 | 3.60 | 9.16 | -12.93 | sg13g2_a221oi_1 C1 to Y when (!A1 * !A2 * !B1 * B2) | 18.6 | 1.00 | 21.733 | 24.959 | 5 | -3.247 | - |
| cell_fall | default non_unate | 98 | 4.48 | 39.27 | +72.40 | sg13g2_xnor2_1 B to Y | 18.6 | 1.00 | 71.922 | 41.719 | 0 | - | -42.0% (A=1) |
| rise_transition | default unate | 588 | 2.53 | 26.26 | -73.90 | sg13g2_ebufn_2 TE_B to Z | 18.6 | 5.50 | 12.026 | 46.075 | 19 | +17.278 | - |
| rise_transition | when | 1029 | 1.39 | 6.42 | -12.02 | sg13g2_a221oi_1 B1 to Y when (!A1 * !A2 * B2 * !C1) | 96.6 | 1.00 | 47.794 | 54.324 | 12 | +3.140 | - |
| rise_transition | default non_unate | 98 | 1.80 | 7.41 | -9.93 | sg13g2_xnor2_1 B to Y | 2507.4 | 180.00 | 1676.070 | 1860.820 | 2 | +3.140 | - |
| fall_transition | default unate | 588 | 4.13 | 27.68 | +1169.07 | sg13g2_ebufn_2 TE_B to Z | 2507.4 | 607.40 | 1213.590 | 95.628 | 56 | +132.328 | - |
| fall_transition | when | 1029 | 3.36 | 13.66 | -19.66 | sg13g2_a221oi_1 C1 to Y when (!A1 * !A2 * !B1 * !B2) | 174.0 | 23.40 | 90.642 | 112.829 | 27 | -3.967 | - |
| fall_transition | default non_unate | 98 | 3.54 | 9.88 | +46.39 | sg13g2_xnor2_1 B to Y | 18.6 | 1.00 | 31.005 | 21.181 | 5 | +9.825 | -31.7% (A=1) |

### Kit below its own side states

Side-state runs cover 28 of the compared tables. Each line below is a kit table that lies below the run of the slowest sensitising state at some of its own grid points. The error of the written table there is the kit's.

- sg13g2_a221oi_1 A1 to Y (default unate) cell_fall: below at 5 points, by 0.1% to 5.8%. At 2507.4 ps and 1.00 fF the kit gives 351.872 ps and the slowest state (A2=1 B1=0 B2=0 C1=0) 373.528 ps.
- sg13g2_a221oi_1 A1 to Y (default unate) cell_rise: below at 11 points, by 0.0% to 5.2%. At 1263.0 ps and 1.00 fF the kit gives 256.057 ps and the slowest state (A2=1 B1=1 B2=0 C1=0) 270.066 ps.
- sg13g2_a221oi_1 A1 to Y (default unate) fall_transition: below at 18 points, by 0.3% to 21.8%. At 18.6 ps and 1.00 fF the kit gives 44.568 ps and the slowest state (A2=1 B1=1 B2=0 C1=0) 57.011 ps.
- sg13g2_a221oi_1 A1 to Y (default unate) rise_transition: below at 1 points, by 0.5% to 0.5%. At 2507.4 ps and 1.00 fF the kit gives 302.708 ps and the slowest state (A2=1 B1=0 B2=0 C1=0) 304.155 ps.
- sg13g2_a221oi_1 A2 to Y (default unate) cell_fall: below at 5 points, by 0.8% to 6.0%. At 2507.4 ps and 1.00 fF the kit gives 356.952 ps and the slowest state (A1=1 B1=0 B2=0 C1=0) 379.880 ps.
- sg13g2_a221oi_1 A2 to Y (default unate) cell_rise: below at 17 points, by 0.1% to 5.5%. At 1263.0 ps and 1.00 fF the kit gives 286.800 ps and the slowest state (A1=1 B1=1 B2=0 C1=0) 303.596 ps.
- sg13g2_a221oi_1 A2 to Y (default unate) fall_transition: below at 19 points, by 0.2% to 21.2%. At 18.6 ps and 1.00 fF the kit gives 44.655 ps and the slowest state (A1=1 B1=1 B2=0 C1=0) 56.695 ps.
- sg13g2_a221oi_1 A2 to Y (default unate) rise_transition: below at 2 points, by 0.1% to 0.9%. At 18.6 ps and 1.00 fF the kit gives 82.533 ps and the slowest state (A1=1 B1=1 B2=0 C1=0) 83.253 ps.
- sg13g2_a221oi_1 B1 to Y (default unate) cell_fall: below at 4 points, by 0.2% to 4.2%. At 2507.4 ps and 1.00 fF the kit gives 276.867 ps and the slowest state (A1=1 A2=0 B2=1 C1=0) 288.952 ps.
- sg13g2_a221oi_1 B1 to Y (default unate) cell_rise: below at 4 points, by 1.2% to 2.0%. At 2507.4 ps and 1.00 fF the kit gives 323.366 ps and the slowest state (A1=1 A2=0 B2=1 C1=0) 329.835 ps.
- sg13g2_a221oi_1 B1 to Y (default unate) fall_transition: below at 5 points, by 0.1% to 5.2%. At 2507.4 ps and 1.00 fF the kit gives 332.004 ps and the slowest state (A1=1 A2=0 B2=1 C1=0) 350.285 ps.
- sg13g2_a221oi_1 B2 to Y (default unate) cell_fall: below at 5 points, by 0.6% to 4.8%. At 2507.4 ps and 1.00 fF the kit gives 286.116 ps and the slowest state (A1=1 A2=0 B1=1 C1=0) 300.443 ps.
- sg13g2_a221oi_1 B2 to Y (default unate) cell_rise: below at 7 points, by 0.0% to 2.9%. At 2507.4 ps and 1.00 fF the kit gives 375.875 ps and the slowest state (A1=1 A2=0 B1=1 C1=0) 387.222 ps.
- sg13g2_a221oi_1 B2 to Y (default unate) fall_transition: below at 4 points, by 0.0% to 5.0%. At 2507.4 ps and 1.00 fF the kit gives 300.366 ps and the slowest state (A1=1 A2=0 B1=1 C1=0) 316.012 ps.
- sg13g2_a221oi_1 B2 to Y (default unate) rise_transition: below at 1 points, by 0.5% to 0.5%. At 18.6 ps and 1.00 fF the kit gives 82.864 ps and the slowest state (A1=1 A2=0 B1=1 C1=0) 83.254 ps.
- sg13g2_a221oi_1 C1 to Y (default unate) cell_fall: below at 5 points, by 0.7% to 4.0%. At 2507.4 ps and 1.00 fF the kit gives 161.551 ps and the slowest state (A1=1 A2=0 B1=1 B2=0) 168.210 ps.
- sg13g2_a221oi_1 C1 to Y (default unate) cell_rise: below at 49 points, by 3.8% to 26.8%. At 18.6 ps and 1.00 fF the kit gives 60.835 ps and the slowest state (A1=1 A2=0 B1=1 B2=0) 83.084 ps.
- sg13g2_a221oi_1 C1 to Y (default unate) fall_transition: below at 15 points, by 0.2% to 22.2%. At 18.6 ps and 1.00 fF the kit gives 17.720 ps and the slowest state (A1=1 A2=0 B1=1 B2=0) 22.790 ps.
- sg13g2_a221oi_1 C1 to Y (default unate) rise_transition: below at 49 points, by 3.1% to 31.5%. At 18.6 ps and 1.00 fF the kit gives 56.906 ps and the slowest state (A1=1 A2=0 B1=1 B2=0) 83.015 ps.
- sg13g2_xnor2_1 A to Y (default non_unate) cell_fall: below at 25 points, by 0.1% to 32.0%. At 18.6 ps and 1.00 fF the kit gives 48.445 ps and the slowest state (B=1) 71.193 ps.
- sg13g2_xnor2_1 A to Y (default non_unate) cell_rise: below at 11 points, by 0.1% to 33.0%. At 2507.4 ps and 1.00 fF the kit gives 232.454 ps and the slowest state (B=1) 346.688 ps.
- sg13g2_xnor2_1 A to Y (default non_unate) fall_transition: below at 6 points, by 0.1% to 7.1%. At 18.6 ps and 1.00 fF the kit gives 27.752 ps and the slowest state (B=0) 29.869 ps.
- sg13g2_xnor2_1 A to Y (default non_unate) rise_transition: below at 11 points, by 0.2% to 7.4%. At 18.6 ps and 1.00 fF the kit gives 39.026 ps and the slowest state (B=0) 42.167 ps.
- sg13g2_xnor2_1 B to Y (default non_unate) cell_fall: below at 24 points, by 0.6% to 42.0%. At 18.6 ps and 1.00 fF the kit gives 41.719 ps and the slowest state (A=1) 71.922 ps.
- sg13g2_xnor2_1 B to Y (default non_unate) cell_rise: below at 8 points, by 0.2% to 29.3%. At 18.6 ps and 1.00 fF the kit gives 47.140 ps and the slowest state (A=1) 66.653 ps.
- sg13g2_xnor2_1 B to Y (default non_unate) fall_transition: below at 19 points, by 0.0% to 31.7%. At 18.6 ps and 1.00 fF the kit gives 21.181 ps and the slowest state (A=1) 31.005 ps.
- sg13g2_xnor2_1 B to Y (default non_unate) rise_transition: below at 12 points, by 0.0% to 7.4%. At 18.6 ps and 1.00 fF the kit gives 39.008 ps and the slowest state (A=0) 42.116 ps.
