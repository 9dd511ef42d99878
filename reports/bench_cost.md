# Cost of two code versions

Made by `python tools/bench_cost.py --before dd6cfc6 --after 04af230 --jobs 2 --out build/bench_cost/B-1.md` (run B-1, 2026-12-21 and 22), which shared the eight cores of the machine with release run R-8 and a CI run, so the two versions differ in CPU time by up to 13% on cells whose transients and points are equal (sg13g2_inv_1 -13.1%, sg13g2_xnor2_1 +12.6%).

`icwear age` at typ_1p20V_25C, fresh and end of life, with the profile tests/cases/eol_pbti.toml of the working tree and 2 workers, each cell in a build folder of its own from an empty cache, the two versions one after the other on this machine. CPU time counts the process and its workers, and grid points count each arc's final index once per corner.

| cell | version | transients | points simulated | grid points | CPU (s) | CPU per grid point (s) | transients per grid point | change in CPU per grid point |
|---|---|---|---|---|---|---|---|---|
| sg13g2_inv_1 | before, dd6cfc6 dd6cfc6 | 1333 | 658 | 288 | 11.5 | 0.040 | 4.6 | - |
| sg13g2_inv_1 | after, 04af230 04af230 | 1333 | 658 | 288 | 10.0 | 0.035 | 4.6 | -13.1% |
| sg13g2_nor2b_1 | before, dd6cfc6 dd6cfc6 | 1623 | 796 | 370 | 29.2 | 0.079 | 4.4 | - |
| sg13g2_nor2b_1 | after, 04af230 04af230 | 1623 | 796 | 370 | 28.5 | 0.077 | 4.4 | -2.5% |
| sg13g2_buf_8 | before, dd6cfc6 dd6cfc6 | 884 | 432 | 200 | 16.1 | 0.080 | 4.4 | - |
| sg13g2_buf_8 | after, 04af230 04af230 | 884 | 432 | 200 | 15.4 | 0.077 | 4.4 | -4.2% |
| sg13g2_xnor2_1 | before, dd6cfc6 dd6cfc6 | 4453 | 2158 | 484 | 143.3 | 0.296 | 9.2 | - |
| sg13g2_xnor2_1 | after, 04af230 04af230 | 4453 | 2158 | 484 | 161.4 | 0.333 | 9.2 | +12.6% |
| sg13g2_a221oi_1 | before, dd6cfc6 dd6cfc6 | 16687 | 8070 | 886 | 496.9 | 0.561 | 18.8 | - |
| sg13g2_a221oi_1 | after, 04af230 04af230 | 16687 | 8070 | 886 | 488.9 | 0.552 | 18.8 | -1.6% |
| sg13g2_ebufn_2 | before, dd6cfc6 dd6cfc6 | 4343 | 2138 | 986 | 125.4 | 0.127 | 4.4 | - |
| sg13g2_ebufn_2 | after, 04af230 04af230 | 4121 | 2034 | 948 | 177.6 | 0.187 | 4.3 | +47.3% |
| all cells | before, dd6cfc6 dd6cfc6 | 29323 | 14252 | 3214 | 822.3 | 0.256 | 9.1 | - |
| all cells | after, 04af230 04af230 | 29101 | 14148 | 3176 | 881.7 | 0.278 | 9.2 | +8.5% |
