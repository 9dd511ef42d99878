# icwear

icwear turns stated threshold-shift models into an aged, end-of-life Liberty corner for the combinational cells of IHP's sg13g2_stdcell: NBTI on the PMOS and, when the profile states it, PBTI on the NMOS. A DC source is placed in series with the gate of every PMOS of a cell's kit netlist, its value set by a power law in the mission lifetime and by the duty with which the gate is held low. With PBTI every NMOS gets a source of the opposite sign, set by its own power law and the duty with which its gate is held high. The fresh and the aged netlists are characterised in ngspice (libngspice through ctypes) and written as NLDM Liberty that OpenSTA and Yosys read. No table is taken from a shipped library. The shipped Liberty of the base corner is read for its header, the cells' functions, limits and index axes.

## Set-up

The kit ihp-sg13g2 must be installed under `$PDK_ROOT` (default `/opt/pdk`). ngspice with libngspice, OpenSTA (`sta`), Yosys and the sign-off command `signoff` must be on the path. The tool always runs ngspice with `PDK=ihp-sg13g2`, whatever `PDK` says in the shell, because the kit's `.spiceinit` finds its OSDI models through that variable and the machine's default names another kit.

    make eol                                     # the main job on the invented profile with NBTI and PBTI
    make test                                    # the tests

Either command first builds the Python environment in `.venv` (Python 3.13 and the packages of `pyproject.toml`) when it is missing or older than `pyproject.toml`. `make venv` builds it alone.

`make eol` runs `icwear age` and merges the per-cell libraries into `build/eol/liberty/typ_1p20V_25C.lib` and `build/eol/liberty/eol_typ_1p20V_25C.lib`. `icwear age` alone writes only the per-cell libraries (`liberty/CORNER/CELL.lib`, each complete) with a `manifest.txt` of the cells written. Each run replaces the netlists and libraries of its corners once it has succeeded, so no file of an earlier run is left, and a failed run leaves the previous outputs as they were. `make` runs `icwear age` again when the profile, the cell list, the corner or a source of the package has changed.

The profiles in `tests/cases/` are invented for tests and hold no measured data. `make` uses `tests/cases/eol_pbti.toml` unless `PROFILE` is given, `tests/cases/eol.toml` is the same profile without PBTI, and `tests/cases/eol_hv.toml` the same with laws of the hv devices. The tool ships no profile values. The keys, their units and their rules are listed in the manual (`doc/index.rst`, section "Mission profile"), and `icwear profile check FILE` prints every error as one line naming the key, the value and the rule.

## Release build

    make -j2 release release-signoff

builds every cell of the request and sg13g2_inv_1 at the six corners of the kit (`typ_1p20V_25C`, `slow_1p08V_125C`, `typ_1p50V_25C`, `slow_1p35V_125C`, `fast_1p32V_m40C`, `fast_1p65V_m40C`), fresh and end of life, into `build/release`, with one make target for each corner pair on one point cache. It then runs the project's gates at every pair, checks that every library carries the same input digest, runs `signoff run signoff/icwear.toml -D build=release --release` and writes `reports/release.md`. On eight cores from an empty cache, with NBTI and PBTI, `make -j2 release` took 1 h 2 min and `make release-signoff` 14 min (run R-8 of commit 0ab4333, 2026-12-21, `reports/release.md`), with other runs on the machine for parts of both. Its `icwear age` runs took 12 to 21 minutes of wall time per pair on four workers, 17,500 s of CPU time in all. Every gate passed at every pair, and all seven cells are in all twelve libraries. The sign-off failed only on the spec row `vth_nmos_shift_recovery`, which stood on `signoff/pending` at that commit and which the release bars do not accept. The row has passed since it judges the fixed-drain reading of the threshold study (run CI-4 of commit 525114f). A stopped build resumes where it stopped when it is run again, because every point already simulated is read from the cache. `make ci` builds the fixed CI sample into `build/eol` (see the manual, section "Cells and corners").

## Commands

| command | purpose |
|---|---|
| `icwear profile check FILE` | validates a mission profile; exit 2 with one line per error |
| `icwear age --cells A,B --profile FILE --corner typ_1p20V_25C --out build/eol` | aged and fresh netlists, Liberty per cell, derate table, report with the cost of the run (wall and CPU time, transients) and, with PBTI, each mechanism's share on one arc; every problem with the cells, the corner or the kit is printed as one line before any simulation, with exit 2 |
| `icwear merge OUT --manifest liberty/CORNER/manifest.txt` | merges the per-cell libraries of a manifest; fails when their headers differ |
| `icwear histograms --library LIB --corner typ_1p20V_25C --out DIR` | fresh tables against the kit's at the kit's grid points, per table and group kind |
| `icwear vth --device sg13_lv_pmos --sizes 620n/180n,... --profile FILE --out DIR` | threshold study: constant-current Vth fresh and aged, read with the drain on the gate as in the paper and with the drain 50 mV from the source, power-law fits, the n distribution and the ratio of the two readings; `--device sg13_lv_nmos` for PBTI (`make vth DEVICE=sg13_lv_nmos`); both studies take the hv devices `sg13_hv_pmos` and `sg13_hv_nmos` with the profile's hv laws and sizes from L = 450n (`make vth DEVICE=sg13_hv_pmos PROFILE=tests/cases/eol_hv.toml`) |
| `icwear mc --device sg13_lv_pmos --sizes 620n/180n,... --profile FILE --samples 100 --seed 7 --out DIR` | variability study: sigma of the shift and of fresh mismatch against area; `--device sg13_lv_nmos` for PBTI |
| `python -m icwear.playback`, `python -m icwear.paths`, `python -m icwear.mapping`, `python -m icwear.disable` | the derate playback, the timed chain, the mapping of `synth/` with its longest path and the disable arcs, run by `make ci` after the libraries are written |

Scripts in `tools/` make the measurements that the budget report and the manual quote: `budget_mux4.py` (one table of sg13g2_mux4_1), `engine_probe.py` (time points and values of one grid of two cells under the engine's rules and the gear rules before them), `states_evidence.py` (the cost of characterising cells, and every side state against its groups' tables on the final index) and `chain_bias.py` (the timed chain's error against ngspice taken apart stage by stage, run after `make ci`). `bench_cost.py` compares the worker CPU time per grid point of two revisions (`--before REV --after REV`, the working tree by default) on the six CI cells at `typ_1p20V_25C`, each cell from an empty cache, and writes the table to `build/bench_cost/bench.md`. `two_copy_probe.py` runs one grid of each of three arcs by the engine and with both edges of each point in one transient, on two copies of the cell in one deck, and compares their CPU time and values. `derate_share.py` takes the cell factors of a build's derate tables at a range of shares of the centre delay, names the points that set them, and plays each set back on the timed chain and on `adder4` (`reports/derate_share_*.md`). `age_fixture.py` writes the outputs of `icwear age` on one cell under an earlier commit, with the profile path and the input digest masked, for the byte-for-byte test of a profile without hv laws (`tests/cases/pbti_before_hv`).

## Sign-off

The project needs the sign-off command `signoff`, installed and tested on the machine. CI runs `signoff run signoff/icwear.toml` on what it has just built. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands on `signoff/pending`, the list of what is not met yet. The threshold and variability studies are sign-off benches for both lv device types (`vth`, `mc`, `vth_nmos`, `mc_nmos`) and both hv ones (`vth_hv`, `mc_hv`, `vth_hv_nmos`, `mc_hv_nmos`, on `tests/cases/eol_hv.toml`). The PMOS shift recoveries judge the paper's reading of the threshold study and the NMOS shift recoveries its fixed-drain reading (manual, section "Threshold study").

`.ci/run` installs the Python packages into `.venv` (`make venv`) and runs the tests beside `make ci`, both with `TERM` removed from the environment as a service without a terminal would run them. `make ci` builds the CI sample from an empty cache and then runs the project's accuracy gates on it (derate playback, timed chain, mapping, disable arcs) side by side. The script then checks the pending list, runs sign-off and prints the pending list.

## Packages

numpy, scipy, lmfit, jinja2, liberty-parser, click and matplotlib are installed from PyPI, and pytest and InSpice for the tests. All named packages are served, so no substitute is used. InSpice needs Python 3.12 or later, so the environment is built on Debian's python3.13.
