# Threshold study

Written by `icwear vth --device sg13_lv_nmos --sizes 620n/180n,1240n/180n,2480n/180n,620n/360n,1240n/360n,2480n/360n --profile tests/cases/eol_pbti.toml --samples 50 --seed 7 --out build/vth_nmos`, in 10.4 s of wall time on one ngspice thread for 5112 operating points and the fits, with 0 of 6 sizes served from the cache. The CSV and PNG files beside this report come from the same run.

Each sg13_lv_nmos is held with gate and drain at 0 V and its bulk on its source, 0.1 * W/L uA is drawn out of the source, and Vth is minus the source voltage at the operating point, as in the NBTI array paper (section 4.1). The kit's typical models (mos_tt) are used at 25 degC. The shift is planted by the Vpbti source of the aged netlist writer and set by alter, one deck per size.

Profile tests/cases/eol_pbti.toml (sha256 2a87d1ebcd405699), PBTI law: k = 0.00045 V/s^n, n drawn per sample from the lognormal with mu = -1.3863 and sigma = 0.12, 50 samples per size, seed 7. Each series is read at the paper's stress times (section 4.2, 0 s to 20 ks). The end-of-life point plants k * T^n with the profile's n and lifetime (10 y) under DC stress, 59.978 mV.

## Figures

| figure | value | limit |
|---|---|---|
| shift_error_ratio | 1.2377 (2480n/180n) | 1 |
| n_fit_error | 0.00836 (30 mV set) | 0.01 |

shift_error_ratio is the largest abs(measured - planted) / max(2 mV, 5% of planted) over every point of every size. n_fit_error is the largest abs(fitted n - true n) over the judged synthetic sets.

## Sizes

| W/L | fresh Vth (V) | planted at end of life (mV) | measured (mV) | worst ratio | at | fitted n - drawn n | mu of fitted n | sigma | QQ r lognormal | QQ r normal | fits resolved to 0.01 |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 620n/180n | 0.35578 | 59.978 | 56.597 | 1.1272 | end of life | 9.9e-05 | -1.4213 | 0.1062 | 0.9933 | 0.9899 | 0 of 50 |
| 1240n/180n | 0.35027 | 59.978 | 56.358 | 1.2069 | end of life | 9.6e-05 | -1.4033 | 0.1231 | 0.9879 | 0.9912 | 0 of 50 |
| 2480n/180n | 0.34204 | 59.978 | 56.266 | 1.2377 | end of life | 1.9e-04 | -1.3701 | 0.1172 | 0.9816 | 0.9789 | 0 of 50 |
| 620n/360n | 0.27139 | 59.978 | 57.125 | 0.9511 | end of life | 8.5e-05 | -1.3759 | 0.1197 | 0.9942 | 0.9895 | 0 of 50 |
| 1240n/360n | 0.26916 | 59.978 | 56.890 | 1.0296 | end of life | 9.6e-05 | -1.3869 | 0.1352 | 0.9867 | 0.9926 | 0 of 50 |
| 2480n/360n | 0.26262 | 59.978 | 56.802 | 1.0588 | end of life | 1.1e-04 | -1.3924 | 0.1404 | 0.9940 | 0.9861 | 0 of 50 |

The simulated readings carry no noise. The standard error of each fitted n is that of a measurement with the paper's precision (179 uV rms on every reading), and a fit counts as resolved when three standard errors lie below 0.01.

## Synthetic series

Series of the profile's n = 0.25 at the paper's stress times, with 179 uV rms noise on every reading including the fresh one, 100 series per shift, seed 1. The fit takes the raw readings with the fresh value as a third parameter. The sets of 30 mV and 50 mV are judged, and each must have a 3-sigma error of n from the Jacobian below 0.01 before the bound is set on it. The 20 mV set lies just past that limit and is reported, not judged.

| shift at 20 ks (mV) | 3-sigma from the Jacobian | judged | worst abs error of n | fits unresolved |
|---|---|---|---|---|
| 20 | 0.01451 | no | 0.01073 | 100 of 100 |
| 30 | 0.00967 | yes | 0.00836 | 1 of 100 |
| 50 | 0.00580 | yes | 0.00447 | 0 of 100 |

## Files

| file | contents |
|---|---|
| sizes.csv | per size: fresh Vth, end-of-life shift, worst error ratio, lognormal of the fitted n, QQ correlations |
| fits.csv | per sample: drawn n, fitted n with its standard error, k and fresh Vth |
| qq.csv | per size: ordered fitted n against the lognormal and the normal quantiles |
| synthetic.csv | per synthetic set: 3-sigma from the Jacobian, worst error, unresolved fits |
| series.csv | every reading with its planted and measured shift (about 300 kB, so it stays in the run's output folder) |
| series.png | measured shift against stress time for the smallest and the largest size |
| n.png | histogram of the fitted n per size with its lognormal |
| qq.png | QQ plots against the lognormal and the normal |

![series](series.png)

![n](n.png)

![qq](qq.png)
