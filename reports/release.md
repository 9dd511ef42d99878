# Release build

Commit: `cdadca81b85829dcc54fdc513beb44e3058a80a3`

Input digest: `ab5e55456c971ed012b3b1d563b2fc5acca0b1e46e28b7d457d70705bd0f3a48`

Command: `make release release-signoff RELEASE_BASES="typ_1p20V_25C slow_1p08V_125C"`

Run: R-3, make -j2 release release-signoff on a clean clone of commit cdadca8 from an empty cache, eight cores, 2026-12-20

Verdict of the release sign-off:

    SIGNOFF PASS icwear-release: 7 passed; not applicable: rebuilt, goals

The build is signed off but not cut, because `signoff/pending` holds these rows at this commit:

- `icwear-eol:liberty:sg13g2_mux4_1/*/present`
- `icwear-eol:liberty:sg13g2_a221oi_1/*slow_1p08V_125C/present`
- `icwear-eol:liberty:sg13g2_ebufn_2/*slow_1p08V_125C/present`
- `corner:others`
- `test:pin_capacitance_grid_corners`
- `test:history_start_state`
- `test:mapping_two_cells`

A corner's worst arc is the delay or slew item of the sign-off arcs check whose table lies furthest from ngspice over its bound of 5% or 2 ps (a delay against the slowest side state, a slew outside the range of the states).

| corner | arcs judged | worst arc (share of the bound) | kit median error (%) |
|---|---|---|---|
| typ_1p20V_25C | 384 | 0.75 (sg13g2_mux4_1/typ_1p20V_25C/delay/S0-X/rise) | 2.43 |
| eol_typ_1p20V_25C | 384 | 0.55 (sg13g2_mux4_1/eol_typ_1p20V_25C/slew/A3-X/rise/between) | - |
| slow_1p08V_125C | 384 | 0.42 (sg13g2_a221oi_1/slow_1p08V_125C/delay/B1-Y@(!A1&A2&B2&!C1)/rise/between) | 2.13 |
| eol_slow_1p08V_125C | 384 | 0.47 (sg13g2_a221oi_1/eol_slow_1p08V_125C/slew/C1-Y/fall) | - |

The cost is that of `icwear age` for each corner pair, fresh and end of life, in this run. CPU time counts the process and its workers, and grid points count each arc's final index once per corner.

| corner pair | wall (s) | CPU (s) | workers | CPU over wall times workers | transients | points simulated | points from the cache | grid points | transients per grid point |
|---|---|---|---|---|---|---|---|---|---|
| typ_1p20V_25C | 1650 | 6191 | 4 | 0.94 | 48426 | 22890 | 33914 | 4206 | 11.5 |
| slow_1p08V_125C | 1538 | 5745 | 4 | 0.93 | 44055 | 20840 | 26700 | 3870 | 11.4 |
