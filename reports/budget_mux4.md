# Simulation budget for sg13g2_mux4_1

The S0 to X arc of sg13g2_mux4_1 was timed with the icwear engine (ngspice-45) on the fresh netlist. The side state is A0=0 A1=1 A2=0 A3=0 S1=0, in which X follows S0 (positive unate). The grid is the 7x7 kit table, with slews from 0.0186 to 2.5074 ns and loads from 1 to 300 fF. The centres are the 36 cell midpoints that refinement checks, and the corner point is the slowest grid point timed on its own.

Every run was made in a new worker process with an empty cache, one point after another, on one thread. The deck is loaded before the clock starts, so wall time covers the points only and the deck load is listed separately. A point can take more than one transient, because the engine extends the window when the output has not settled.

Note that ngspice starts two OpenMP threads per process unless `num_threads` is set, and it ignores OMP_NUM_THREADS, so the script sets `num_threads=1` before the deck is loaded.

| corner | run | points | transients | wall (s) | CPU (s) | mean s/tran | largest s/tran | slowest point | failed points |
|---|---|---|---|---|---|---|---|---|---|
| typ_1p20V_25C | grid | 49 | 59 | 55.45 | 55.27 | 0.933 | 5.277 | 0.0186 ns, 300 fF, 1 tran, 5.28 s | 0 |
| typ_1p20V_25C | centres | 36 | 42 | 30.66 | 30.55 | 0.724 | 1.974 | 1.885 ns, 240 fF, 2 tran, 2.54 s | 0 |
| typ_1p20V_25C | corner point | 1 | 2 | 2.69 | 2.68 | 1.339 | 1.466 | 2.507 ns, 300 fF, 2 tran, 2.68 s | 0 |
| slow_1p08V_125C | grid | 49 | 59 | 74.07 | 73.95 | 1.248 | 8.749 | 0.0186 ns, 300 fF, 1 tran, 8.75 s | 0 |
| slow_1p08V_125C | centres | 36 | 41 | 44.76 | 44.68 | 1.090 | 3.638 | 0.0576 ns, 240 fF, 1 tran, 3.64 s | 0 |
| slow_1p08V_125C | corner point | 1 | 3 | 3.97 | 3.97 | 1.324 | 2.098 | 2.507 ns, 300 fF, 3 tran, 3.97 s | 0 |

The deck load before the grid run took typ_1p20V_25C 0.21 s and slow_1p08V_125C 0.26 s.

## Estimate per corner

The kit lists 14 timing groups for sg13g2_mux4_1, all on pin X. The first estimate gives every group one side state with a full grid and the centre checks, at the measured cost of this arc and state, plus one deck load. The second gives every sensitising side state of a group without a when condition its own table, which is 72 states in all.

| corner | basis | states | transients | wall time in one process |
|---|---|---|---|---|
| typ_1p20V_25C | one state per timing group | 14 | 1414 | 14 x (55.45 + 30.66 + 0.21) s = 1208 s (20.1 min) |
| typ_1p20V_25C | every sensitising side state | 72 | 7272 | 72 x (55.45 + 30.66 + 0.21) s = 6215 s (103.6 min) |
| slow_1p08V_125C | one state per timing group | 14 | 1400 | 14 x (74.07 + 44.76 + 0.26) s = 1667 s (27.8 min) |
| slow_1p08V_125C | every sensitising side state | 72 | 7200 | 72 x (74.07 + 44.76 + 0.26) s = 8574 s (142.9 min) |

## Failures

No point failed.

Made with `python tools/budget_mux4.py` on 2026-12-19.
