# Threshold study

Written by `icwear vth --device sg13_lv_nmos --sizes 620n/180n,1240n/180n,2480n/180n,620n/360n,1240n/360n,2480n/360n --profile tests/cases/eol_pbti.toml --samples 50 --seed 7 --out build/vth_nmos`, in 6.2 s of wall time on one ngspice thread for 5112 operating points and the fits, with 0 of 6 sizes served from the cache. The CSV and PNG files beside this report come from the same run.

Each sg13_lv_nmos is read two ways at the operating point, with its bulk on its source. In both, 0.1 * W/L uA is drawn out of the source, and Vth is minus the source voltage. The paper's reading holds gate and drain at 0 V, as in the NBTI array paper (section 4.1). The fixed-drain reading is taken on a second copy of the device in the same deck, with the gate at 0 V and the drain held 50 mV above the source by a voltage-controlled source. The kit's typical models (mos_tt) are used at 25 degC. The shift is planted by the Vpbti source of the aged netlist writer in both copies and set by alter, one deck per size.

The spec row judges the fixed-drain reading. The paper measured no NMOS, and its reading holds the drain on the driven gate, so the drain-source voltage grows with the shift and drain-induced barrier lowering gives part of the planted shift back. The paper's reading is reported beside it.

Profile tests/cases/eol_pbti.toml (sha256 2a87d1ebcd405699), PBTI law: k = 0.00045 V/s^n, n drawn per sample from the lognormal with mu = -1.3863 and sigma = 0.12, 50 samples per size, seed 7. Each series is read at the paper's stress times (section 4.2, 0 s to 20 ks). The end-of-life point plants k * T^n with the profile's n and lifetime (10 y) under DC stress, 59.978 mV.

## Figures

| figure | reading | value | limit |
|---|---|---|---|
| shift_error_ratio | fixed_drain | 2.994e-07 (1240n/360n) | 1 |
| paper_shift_error_ratio | paper | 1.238 (2480n/180n) | reported |
| fixed_drain_shift_error_ratio | fixed_drain | 2.994e-07 (1240n/360n) | reported |
| n_fit_error | | 0.00836 (30 mV set) | 0.01 |

A shift error ratio is the largest abs(measured - planted) / max(2 mV, 5% of planted) over every point of every size in one reading, and shift_error_ratio is that of the judged reading. n_fit_error is the largest abs(fitted n - true n) over the judged synthetic sets.

## Readings

Measured shift at 20 ks, mean over the samples, and the mean of each sample's fixed-drain over paper's shift.

| W/L | paper (mV) | fixed drain (mV) | fixed drain over paper |
|---|---|---|---|
| 620n/180n | 4.8508 | 5.1528 | 1.06226 |
| 1240n/180n | 5.1186 | 5.4617 | 1.06706 |
| 2480n/180n | 5.5564 | 5.9390 | 1.06890 |
| 620n/360n | 5.5724 | 5.8608 | 1.05177 |
| 1240n/360n | 5.4549 | 5.7621 | 1.05633 |
| 2480n/360n | 5.4557 | 5.7721 | 1.05802 |

## Sizes

| W/L | reading | fresh Vth (V) | planted at end of life (mV) | measured (mV) | worst ratio | at | fitted n - drawn n | mu of fitted n | sigma | QQ r lognormal | QQ r normal | fits resolved to 0.01 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 620n/180n | paper | 0.35578 | 59.978 | 56.597 | 1.1272 | end of life | 9.9e-05 | -1.4213 | 0.1062 | 0.9933 | 0.9899 | 0 of 50 |
| 620n/180n | fixed_drain | 0.38654 | 59.978 | 59.978 | 0.0000 | end of life | 5.4e-10 | -1.4214 | 0.1062 | 0.9933 | 0.9899 | 0 of 50 |
| 1240n/180n | paper | 0.35027 | 59.978 | 56.358 | 1.2069 | end of life | 9.6e-05 | -1.4033 | 0.1231 | 0.9879 | 0.9912 | 0 of 50 |
| 1240n/180n | fixed_drain | 0.38218 | 59.978 | 59.978 | 0.0000 | end of life | 6.4e-10 | -1.4034 | 0.1230 | 0.9879 | 0.9912 | 0 of 50 |
| 2480n/180n | paper | 0.34204 | 59.978 | 56.266 | 1.2377 | end of life | 1.9e-04 | -1.3701 | 0.1172 | 0.9816 | 0.9789 | 0 of 50 |
| 2480n/180n | fixed_drain | 0.37367 | 59.978 | 59.978 | 0.0000 | sample 25 at 18000 s | 5.5e-10 | -1.3703 | 0.1171 | 0.9817 | 0.9789 | 0 of 50 |
| 620n/360n | paper | 0.27139 | 59.978 | 57.125 | 0.9511 | end of life | 8.5e-05 | -1.3759 | 0.1197 | 0.9942 | 0.9895 | 0 of 50 |
| 620n/360n | fixed_drain | 0.28999 | 59.978 | 59.978 | 0.0000 | end of life | 7.3e-10 | -1.3760 | 0.1197 | 0.9942 | 0.9895 | 0 of 50 |
| 1240n/360n | paper | 0.26916 | 59.978 | 56.890 | 1.0296 | end of life | 9.6e-05 | -1.3869 | 0.1352 | 0.9867 | 0.9926 | 0 of 50 |
| 1240n/360n | fixed_drain | 0.28864 | 59.978 | 59.978 | 0.0000 | end of life | 6.4e-10 | -1.3870 | 0.1352 | 0.9867 | 0.9926 | 0 of 50 |
| 2480n/360n | paper | 0.26262 | 59.978 | 56.802 | 1.0588 | end of life | 1.1e-04 | -1.3924 | 0.1404 | 0.9940 | 0.9861 | 0 of 50 |
| 2480n/360n | fixed_drain | 0.28199 | 59.978 | 59.978 | 0.0000 | end of life | 1.3e-09 | -1.3925 | 0.1404 | 0.9940 | 0.9861 | 0 of 50 |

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
| sizes.csv | per size and reading: fresh Vth, end-of-life shift, worst error ratio, lognormal of the fitted n, QQ correlations |
| readings.csv | per size: both readings' mean shift at 20 ks and the ratio of fixed drain over paper |
| fits.csv | per sample and reading: drawn n, fitted n with its standard error, k and fresh Vth |
| qq.csv | per size and reading: ordered fitted n against the lognormal and the normal quantiles |
| synthetic.csv | per synthetic set: 3-sigma from the Jacobian, worst error, unresolved fits |
| series.csv | every reading with its planted and measured shift (about 700 kB, so it stays in the run's output folder) |
| series.png | measured shift against stress time for the smallest and the largest size, the samples of the fixed_drain reading and the mean of both |
| n.png | histogram of the fitted n per size with its lognormal, fixed_drain reading |
| qq.png | QQ plots against the lognormal and the normal, fixed_drain reading |

![series](series.png)

![n](n.png)

![qq](qq.png)
