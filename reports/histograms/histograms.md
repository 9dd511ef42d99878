# Fresh tables against the kit's (CI sample)

Copied from `build/eol/report/histograms.md`, written by `make ci` (`python -m icwear histograms`) in `.ci/run` on a clean clone of commit c441eeb, held to two cores, 2026-12-20. The PNG and the CSV beside this file come from the same run.

Written by `python -m icwear.histograms` from build/eol/liberty/typ_1p20V_25C.lib for sg13g2_inv_1, sg13g2_nor2b_1, sg13g2_buf_8, sg13g2_xnor2_1, sg13g2_a221oi_1, sg13g2_ebufn_2.

## Fresh tables against the kit

Every fresh table is compared with the kit's table of the same timing group at the kit's own grid points, which are grid points of the written table. The relative error is (written - kit) / kit, and the median and the 90th percentile are of its magnitude. Where the kit value is below 40 ps the error in ps is given as well. The histograms are in histograms.png and their bins in histograms.csv.

| table | kind | points | median (%) | 90th percentile (%) | worst (%) | worst at | slew (ps) | load (fF) | written (ps) | kit (ps) | kit below 40 ps | worst there (ps) | kit below slowest state |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| cell_rise | default unate | 588 | 2.23 | 9.89 | -154.20 | sg13g2_ebufn_2 TE_B to Z | 2507.4 | 5.50 | -42.981 | 79.306 | 4 | +9.089 | - |
| cell_rise | when | 1029 | 1.86 | 5.12 | -9.06 | sg13g2_a221oi_1 C1 to Y when (!A1 * A2 * !B1 * !B2) | 18.6 | 1.00 | 41.897 | 46.069 | 0 | - | - |
| cell_rise | default non_unate | 98 | 2.34 | 29.23 | +49.14 | sg13g2_xnor2_1 A to Y | 2507.4 | 1.00 | 346.690 | 232.454 | 0 | - | -33.0% (B=1) |
| cell_fall | default unate | 588 | 4.48 | 11.78 | -40.97 | sg13g2_ebufn_2 TE_B to Z | 18.6 | 607.40 | 1284.020 | 2175.250 | 32 | -3.545 | - |
| cell_fall | when | 1029 | 3.60 | 9.17 | -12.93 | sg13g2_a221oi_1 C1 to Y when (!A1 * !A2 * !B1 * B2) | 18.6 | 1.00 | 21.732 | 24.959 | 5 | -3.248 | - |
| cell_fall | default non_unate | 98 | 4.47 | 39.27 | +72.40 | sg13g2_xnor2_1 B to Y | 18.6 | 1.00 | 71.922 | 41.719 | 0 | - | -42.0% (A=1) |
| rise_transition | default unate | 588 | 2.52 | 26.26 | -73.90 | sg13g2_ebufn_2 TE_B to Z | 18.6 | 5.50 | 12.026 | 46.075 | 19 | +17.240 | - |
| rise_transition | when | 1029 | 1.39 | 6.45 | -12.04 | sg13g2_a221oi_1 B1 to Y when (!A1 * !A2 * B2 * !C1) | 96.6 | 1.00 | 47.784 | 54.324 | 12 | +3.135 | - |
| rise_transition | default non_unate | 98 | 1.84 | 7.41 | -9.94 | sg13g2_xnor2_1 B to Y | 2507.4 | 180.00 | 1675.830 | 1860.820 | 2 | +3.135 | - |
| fall_transition | default unate | 588 | 4.15 | 27.68 | +1169.07 | sg13g2_ebufn_2 TE_B to Z | 2507.4 | 607.40 | 1213.590 | 95.628 | 56 | +132.328 | - |
| fall_transition | when | 1029 | 3.39 | 13.67 | -19.70 | sg13g2_a221oi_1 C1 to Y when (!A1 * !A2 * !B1 * !B2) | 174.0 | 23.40 | 90.597 | 112.829 | 27 | -3.967 | - |
| fall_transition | default non_unate | 98 | 3.56 | 9.91 | +46.39 | sg13g2_xnor2_1 B to Y | 18.6 | 1.00 | 31.005 | 21.181 | 5 | +9.825 | -31.7% (A=1) |

### Kit below its own side states

Side-state runs cover 28 of the compared tables. Each line below is a kit table that lies below the run of the slowest sensitising state at some of its own grid points. The error of the written table there is the kit's.

- sg13g2_a221oi_1 A1 to Y (default unate) cell_fall: below at 5 points, by 0.1% to 5.8%. At 2507.4 ps and 1.00 fF the kit gives 351.872 ps and the slowest state (A2=1 B1=0 B2=0 C1=0) 373.532 ps.
- sg13g2_a221oi_1 A1 to Y (default unate) cell_rise: below at 11 points, by 0.0% to 5.2%. At 1263.0 ps and 1.00 fF the kit gives 256.057 ps and the slowest state (A2=1 B1=1 B2=0 C1=0) 270.076 ps.
- sg13g2_a221oi_1 A1 to Y (default unate) fall_transition: below at 18 points, by 0.3% to 21.8%. At 18.6 ps and 1.00 fF the kit gives 44.568 ps and the slowest state (A2=1 B1=1 B2=0 C1=0) 57.011 ps.
- sg13g2_a221oi_1 A1 to Y (default unate) rise_transition: below at 1 points, by 0.5% to 0.5%. At 2507.4 ps and 1.00 fF the kit gives 302.708 ps and the slowest state (A2=1 B1=0 B2=0 C1=0) 304.154 ps.
- sg13g2_a221oi_1 A2 to Y (default unate) cell_fall: below at 5 points, by 0.8% to 6.0%. At 2507.4 ps and 1.00 fF the kit gives 356.952 ps and the slowest state (A1=1 B1=0 B2=0 C1=0) 379.884 ps.
- sg13g2_a221oi_1 A2 to Y (default unate) cell_rise: below at 17 points, by 0.1% to 5.5%. At 1263.0 ps and 1.00 fF the kit gives 286.800 ps and the slowest state (A1=1 B1=1 B2=0 C1=0) 303.582 ps.
- sg13g2_a221oi_1 A2 to Y (default unate) fall_transition: below at 19 points, by 0.2% to 21.2%. At 18.6 ps and 1.00 fF the kit gives 44.655 ps and the slowest state (A1=1 B1=1 B2=0 C1=0) 56.697 ps.
- sg13g2_a221oi_1 A2 to Y (default unate) rise_transition: below at 2 points, by 0.1% to 0.9%. At 18.6 ps and 1.00 fF the kit gives 82.533 ps and the slowest state (A1=1 B1=1 B2=0 C1=0) 83.253 ps.
- sg13g2_a221oi_1 B1 to Y (default unate) cell_fall: below at 4 points, by 0.2% to 4.2%. At 2507.4 ps and 1.00 fF the kit gives 276.867 ps and the slowest state (A1=1 A2=0 B2=1 C1=0) 288.950 ps.
- sg13g2_a221oi_1 B1 to Y (default unate) cell_rise: below at 4 points, by 1.2% to 2.0%. At 2507.4 ps and 1.00 fF the kit gives 323.366 ps and the slowest state (A1=1 A2=0 B2=1 C1=0) 329.838 ps.
- sg13g2_a221oi_1 B1 to Y (default unate) fall_transition: below at 5 points, by 0.0% to 5.2%. At 2507.4 ps and 1.00 fF the kit gives 332.004 ps and the slowest state (A1=1 A2=0 B2=1 C1=0) 350.283 ps.
- sg13g2_a221oi_1 B2 to Y (default unate) cell_fall: below at 5 points, by 0.6% to 4.8%. At 2507.4 ps and 1.00 fF the kit gives 286.116 ps and the slowest state (A1=1 A2=0 B1=1 C1=0) 300.438 ps.
- sg13g2_a221oi_1 B2 to Y (default unate) cell_rise: below at 7 points, by 0.0% to 2.9%. At 2507.4 ps and 1.00 fF the kit gives 375.875 ps and the slowest state (A1=1 A2=0 B1=1 C1=0) 387.233 ps.
- sg13g2_a221oi_1 B2 to Y (default unate) fall_transition: below at 4 points, by 0.0% to 4.9%. At 2507.4 ps and 1.00 fF the kit gives 300.366 ps and the slowest state (A1=1 A2=0 B1=1 C1=0) 316.006 ps.
- sg13g2_a221oi_1 B2 to Y (default unate) rise_transition: below at 1 points, by 0.5% to 0.5%. At 18.6 ps and 1.00 fF the kit gives 82.864 ps and the slowest state (A1=1 A2=0 B1=1 C1=0) 83.251 ps.
- sg13g2_a221oi_1 C1 to Y (default unate) cell_fall: below at 5 points, by 0.7% to 4.0%. At 2507.4 ps and 1.00 fF the kit gives 161.551 ps and the slowest state (A1=1 A2=0 B1=1 B2=0) 168.206 ps.
- sg13g2_a221oi_1 C1 to Y (default unate) cell_rise: below at 49 points, by 3.8% to 26.8%. At 18.6 ps and 1.00 fF the kit gives 60.835 ps and the slowest state (A1=1 A2=0 B1=1 B2=0) 83.085 ps.
- sg13g2_a221oi_1 C1 to Y (default unate) fall_transition: below at 15 points, by 0.2% to 22.3%. At 18.6 ps and 1.00 fF the kit gives 17.720 ps and the slowest state (A1=1 A2=0 B1=1 B2=0) 22.809 ps.
- sg13g2_a221oi_1 C1 to Y (default unate) rise_transition: below at 49 points, by 3.1% to 31.4%. At 18.6 ps and 1.00 fF the kit gives 56.906 ps and the slowest state (A1=1 A2=0 B1=1 B2=0) 83.012 ps.
- sg13g2_xnor2_1 A to Y (default non_unate) cell_fall: below at 25 points, by 0.1% to 32.0%. At 18.6 ps and 1.00 fF the kit gives 48.445 ps and the slowest state (B=1) 71.193 ps.
- sg13g2_xnor2_1 A to Y (default non_unate) cell_rise: below at 11 points, by 0.1% to 33.0%. At 2507.4 ps and 1.00 fF the kit gives 232.454 ps and the slowest state (B=1) 346.690 ps.
- sg13g2_xnor2_1 A to Y (default non_unate) fall_transition: below at 6 points, by 0.1% to 7.1%. At 18.6 ps and 1.00 fF the kit gives 27.752 ps and the slowest state (B=0) 29.866 ps.
- sg13g2_xnor2_1 A to Y (default non_unate) rise_transition: below at 11 points, by 0.2% to 7.4%. At 18.6 ps and 1.00 fF the kit gives 39.026 ps and the slowest state (B=0) 42.161 ps.
- sg13g2_xnor2_1 B to Y (default non_unate) cell_fall: below at 24 points, by 0.6% to 42.0%. At 18.6 ps and 1.00 fF the kit gives 41.719 ps and the slowest state (A=1) 71.922 ps.
- sg13g2_xnor2_1 B to Y (default non_unate) cell_rise: below at 8 points, by 0.1% to 29.3%. At 18.6 ps and 1.00 fF the kit gives 47.140 ps and the slowest state (A=1) 66.653 ps.
- sg13g2_xnor2_1 B to Y (default non_unate) fall_transition: below at 19 points, by 0.0% to 31.7%. At 18.6 ps and 1.00 fF the kit gives 21.181 ps and the slowest state (A=1) 31.006 ps.
- sg13g2_xnor2_1 B to Y (default non_unate) rise_transition: below at 12 points, by 0.0% to 7.4%. At 18.6 ps and 1.00 fF the kit gives 39.008 ps and the slowest state (A=0) 42.111 ps.
