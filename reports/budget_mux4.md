# Simulation budget for sg13g2_mux4_1

The S0 to X arc of sg13g2_mux4_1 was timed with the icwear engine (ngspice-45) on the fresh netlist. The side state is A0=0 A1=1 A2=0 A3=0 S1=0, in which X follows S0 (positive unate). The grid is the 7x7 kit table, with slews from 0.0186 to 2.5074 ns and loads from 1 to 300 fF. The centres are the 36 cell midpoints that refinement checks. The corner point (largest slew and load) and, where it differs, the grid point that took longest in the grid run are also timed on their own.

Every run was made in a new worker process with an empty cache, one point after another, on one thread. The deck is loaded before the clock starts, so wall time covers the points only and the deck load is listed separately. A point can take more than one transient, because the engine extends the window when the output has not settled.

Note that ngspice starts two OpenMP threads per process unless `num_threads` is set, whatever OMP_NUM_THREADS says. The engine sets `num_threads=1`, and CPU time equal to wall time shows one thread. The measurement rules are "two-edge v2: lead 10 ps, settle 0.1% of vdd, max step min(5 ps, ramp/50), 3 extensions by 4x". The load average of the host was 4.7 at the start and 1.5 at the end.

| corner | run | points | transients | wall (s) | CPU (s) | mean s/tran | largest s/tran | slowest point | failed points |
|---|---|---|---|---|---|---|---|---|---|
| typ_1p20V_25C | grid | 49 | 59 | 60.04 | 60.00 | 1.016 | 7.550 | 0.0186 ns, 300 fF, 1 tran, 7.55 s | 0 |
| typ_1p20V_25C | centres | 36 | 43 | 24.62 | 24.61 | 0.571 | 1.476 | 1.885 ns, 240 fF, 2 tran, 2.09 s | 0 |
| typ_1p20V_25C | corner point alone | 1 | 3 | 3.06 | 3.06 | 1.019 | 1.576 | 2.507 ns, 300 fF, 3 tran, 3.06 s | 0 |
| typ_1p20V_25C | slowest grid point alone | 1 | 3 | 11.28 | 11.28 | 3.758 | 7.452 | 0.0186 ns, 300 fF, 3 tran, 11.27 s | 0 |
| slow_1p08V_125C | grid | 49 | 57 | 57.45 | 57.44 | 1.007 | 6.866 | 0.0186 ns, 300 fF, 1 tran, 6.87 s | 0 |
| slow_1p08V_125C | centres | 36 | 41 | 36.08 | 36.08 | 0.879 | 2.332 | 1.885 ns, 144 fF, 2 tran, 2.69 s | 0 |
| slow_1p08V_125C | corner point alone | 1 | 3 | 3.86 | 3.86 | 1.286 | 1.625 | 2.507 ns, 300 fF, 3 tran, 3.86 s | 0 |
| slow_1p08V_125C | slowest grid point alone | 1 | 3 | 9.96 | 9.96 | 3.317 | 7.167 | 0.0186 ns, 300 fF, 3 tran, 9.95 s | 0 |

Loading the deck before the grid run took 0.23 s at typ_1p20V_25C and 0.13 s at slow_1p08V_125C.

## Estimate per corner

The kit lists 14 timing groups for sg13g2_mux4_1, all on pin X. The first estimate gives every group one side state with a full grid and the centre checks, at the measured cost of this arc and state, plus one deck load. The second gives every sensitising side state of a group without a when condition its own table, which makes 72 states in all.

| corner | basis | states | transients | wall time in one process |
|---|---|---|---|---|
| typ_1p20V_25C | one state per timing group | 14 | 1428 | 14 x (60.04 + 24.62 + 0.23) s = 1188 s (19.8 min) |
| typ_1p20V_25C | every sensitising side state | 72 | 7344 | 72 x (60.04 + 24.62 + 0.23) s = 6112 s (101.9 min) |
| slow_1p08V_125C | one state per timing group | 14 | 1372 | 14 x (57.45 + 36.08 + 0.13) s = 1311 s (21.9 min) |
| slow_1p08V_125C | every sensitising side state | 72 | 7056 | 72 x (57.45 + 36.08 + 0.13) s = 6744 s (112.4 min) |

## Failures

No point failed.

The tables above were made with `python tools/budget_mux4.py` on 2026-12-19, with the one-transient engine of that date.

## Whole cell, one transient per edge

`icwear age --cells sg13g2_mux4_1 --profile tests/cases/eol.toml --jobs 6`, held to six cores with `taskset -c 2-7`, was run from an empty cache on commit 2509115 (one transient per edge from DC, the step following the output edge, states that agree within 0.3% sharing one grid), fresh and aged. Other jobs shared the six cores during the run, so the times hold to within a factor of about 1.5. The run was stopped in its second round when the deck templates of the work tree changed under it, so no library was written.

| step | points | wall time on six cores | CPU time |
|---|---|---|---|
| side-state probes, 6 arcs, both corners | 640 | about 9 min | about 54 min |
| first round, full grids and centres of 6 arcs, both corners | 7,408 | about 18 min | about 108 min |

No arc of the cell was done after the first round, and the other cells need two to six rounds, so one corner pair costs well over 160 CPU minutes. The whole CI run has at most 120 CPU minutes on two cores, and the five cells built so far take about half of that, so sg13g2_mux4_1 does not fit CI by a factor of more than two. The first round, with 7,408 points against 640 probes, holds most of the time measured; how those points divide between the arcs and their states was not recorded.

## Whole cell, engine of 2026-12-20

`python tools/states_evidence.py --cells sg13g2_mux4_1 --jobs 4` was run from an empty cache at commit b1012ce, fresh and aged at typ_1p20V_25C, on four cores that other runs shared. It characterises the cell as `icwear age` does, with the nearest-point windows, the 20 ps step limit for slow inputs, full grids only for states that are the slowest at a probe and represented states left out of the centre checks. Every arc passed after three or four rounds. In the same hour, `icwear age` on the six CI cells ran on the four other cores of the machine.

| run | wall time on four workers | transients | points simulated | grid points of the final indices |
|---|---|---|---|---|
| sg13g2_mux4_1, both corners | 2584 s | 19,248 | 8,428 | 974 |
| the six CI cells, both corners | 1204 s | 30,073 | 14,374 | 3,232 |

sg13g2_mux4_1 thus costs about 2.1 times the six CI cells together. It runs 0.64 times as many transients, and each of its transients, with 26 devices, costs about 3.4 times one of the smaller cells (wall time times workers over transients, 0.54 s against 0.16 s). Of its 64 states, 14 of the 16 states of S0 to X lead at some probe point and get a full grid, and 12 of the 16 states of S1 to X are represented, as are 7 of the 8 states of each data input. The select arcs take most of the time. The two-core CI run of the same code, which gives the six cells' share of the budget, is in the manual (section Results).

Every state was then simulated at every point and cell centre of the final index (reports/states_evidence/sg13g2_mux4_1.md). No state exceeds its group's table at an index point by more than 0.057% (A1 to X cell_rise at 18.6 ps into 23.4 fF, a represented state), and no state exceeds the interpolated table at a centre by more than 2.5%.

## Whole cell in CI, engine rules v8

`.ci/run` was run on a clean clone of commit b74df8e with sg13g2_mux4_1 added to `CI_CELLS` and its pending row removed, with an empty HOME, held to two cores (`taskset -c 2,3`), from 16:37 on 2026-12-20 ("CI-D"). The six-cell run of the same commit ran at the same time on two other cores. The tests ran beside `make ci`, as `.ci/run` does.

`icwear age` for the seven cells took 3767 s of wall time and 6641 s of CPU time (48,426 transients, 22,890 points, 11.5 transients per grid point), and it ended 63 min 55 s into the run, before the histograms, the four checks and sign-off. The whole run ended with exit 0 after 78 min 9 s, 18 minutes over the 60 minutes that CI may take on two cores. Its sign-off passed with sg13g2_mux4_1 in both libraries (SIGNOFF PASS: liberty 50 of 50, logic 14 of 14, arcs 768 of 768, worst 0.75 of the bound at sg13g2_mux4_1 S0 to X rise delay, +3.76%; kit median error 2.43%), and so did the derate playback (616 points, worst 0.649 of the bound) and the mapping of both designs. The six cells alone took 2157 s of CPU time for `icwear age` in the same hour, and their whole run 33 min 58 s.

| part of sg13g2_mux4_1 | CPU in the workers (s) | transients | points simulated |
|---|---|---|---|
| S0 to X, rounds | 2105.0 | 10,152 | 4,592 |
| S1 to X, rounds | 772.7 | 3,765 | 1,688 |
| S0 to X, probes | 242.4 | 416 | 160 |
| S1 to X, probes | 215.7 | 416 | 160 |
| A0 to A3 to X, rounds | 532.4 | 2,480 | 1,212 |
| A0 to A3 to X, probes | 463.3 | 832 | 320 |
| pin capacitance | 136.9 | 768 | 384 |
| all | 4468.4 | 18,829 | 8,516 |

S0 to X takes half of the cell. Its 16 states are not alike: the two data inputs that S1 leaves unselected switch with S0 in the other half of the cell, so the four states of each `when` group differ by up to 20% at the probe points, and 14 of the 16 states need a full grid. Confining the centre checks to the states within 10% of the slowest at some probe point drops none of them. The four data arcs spend half of their time in probes that show their eight states equal within 0.03%.
