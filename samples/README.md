# Liberty samples

These files are generated and are not edited by hand. Each was copied from the build folder of the run named here.

| file | written by | run |
|---|---|---|
| `eol_typ_1p20V_25C_sg13g2_nor2b_1.lib` | `make ci` (`python -m icwear age --cells sg13g2_inv_1,sg13g2_nor2b_1,sg13g2_buf_8,sg13g2_xnor2_1,sg13g2_a221oi_1,sg13g2_ebufn_2 --profile tests/cases/eol.toml --corner typ_1p20V_25C --out build/eol`), file `build/eol/liberty/eol_typ_1p20V_25C/sg13g2_nor2b_1.lib` | `.ci/run` on a clean clone of commit 585707a, 2026-12-20 |
| `eol_slow_1p08V_125C_sg13g2_mux4_1.lib` | `make -j2 release` (`python -m icwear age --cells sg13g2_inv_1,sg13g2_a221oi_1,sg13g2_mux4_1,sg13g2_xnor2_1,sg13g2_ebufn_2,sg13g2_buf_8,sg13g2_nor2b_1 --profile tests/cases/eol.toml --corner slow_1p08V_125C --out build/release --jobs 4`), file `build/release/liberty/eol_slow_1p08V_125C/sg13g2_mux4_1.lib` | run R-3, `make -j2 release release-signoff` on a clean clone of commit cdadca8, 2026-12-20 (`reports/release.md`) |
