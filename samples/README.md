# Liberty samples

These files are generated and are not edited by hand. Each was copied from the build folder of the run named here.

| file | written by | run |
|---|---|---|
| `eol_typ_1p20V_25C_sg13g2_nor2b_1.lib` | `make ci` (`python -m icwear age --cells sg13g2_inv_1,sg13g2_nor2b_1 --profile tests/cases/eol.toml --corner typ_1p20V_25C --out build/eol`), file `build/eol/liberty/eol_typ_1p20V_25C/sg13g2_nor2b_1.lib` | `.ci/run` on a clean clone of commit f642f32, 2026-12-19 |
