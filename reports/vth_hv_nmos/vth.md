# Threshold study

Written by `icwear vth --device sg13_hv_nmos --sizes 600n/450n,1200n/450n,2400n/450n,600n/900n,1200n/900n,2400n/900n --profile tests/cases/eol_hv.toml --samples 50 --seed 7 --out build/vth_hv_nmos`, in 10.6 s of wall time on one ngspice thread for 5112 operating points and the fits, with 0 of 6 sizes served from the cache. The CSV and PNG files beside this report come from the same run.

Each sg13_hv_nmos is read two ways at the operating point, with its bulk on its source. In both, 0.1 * W/L uA is drawn out of the source, and Vth is minus the source voltage. The paper's reading holds gate and drain at 0 V, as in the NBTI array paper (section 4.1). The fixed-drain reading is taken on a second copy of the device in the same deck, with the gate at 0 V and the drain held 50 mV above the source by a voltage-controlled source. The kit's typical hv models (mos_tt) are used at 25 degC. The shift is planted by the Vpbti source of the aged netlist writer in both copies and set by alter, one deck per size.

The spec row judges the fixed-drain reading, as on the lv NMOS, because the paper's reading lets drain-induced barrier lowering give part of the planted shift back. The paper's reading is reported beside it.

Profile tests/cases/eol_hv.toml (sha256 330c66636e42ab98), hv PBTI law stated at a stress voltage of 3.3 V: k = 0.0006 V/s^n, n drawn per sample from the lognormal with mu = -1.5141 and sigma = 0.12, 50 samples per size, seed 7. Each series is read at the paper's stress times (section 4.2, 0 s to 20 ks). The end-of-life point plants k * T^n with the profile's n and lifetime (10 y) under DC stress, 44.458 mV.

## Figures

| figure | reading | value | limit |
|---|---|---|---|
| shift_error_ratio | fixed_drain | 0.0002833 (1200n/450n) | 1 |
| paper_shift_error_ratio | paper | 0.4738 (600n/450n) | reported |
| fixed_drain_shift_error_ratio | fixed_drain | 0.0002833 (1200n/450n) | reported |
| n_fit_error | | 0.00691 (30 mV set) | 0.01 |

A shift error ratio is the largest abs(measured - planted) / max(2 mV, 5% of planted) over every point of every size in one reading, and shift_error_ratio is that of the judged reading. n_fit_error is the largest abs(fitted n - true n) over the judged synthetic sets.

## Readings

Measured shift at 20 ks, mean over the samples, and the mean of each sample's fixed-drain over paper's shift.

| W/L | paper (mV) | fixed drain (mV) | fixed drain over paper |
|---|---|---|---|
| 600n/450n | 4.9872 | 5.1087 | 1.02435 |
| 1200n/450n | 5.2536 | 5.3725 | 1.02262 |
| 2400n/450n | 5.6570 | 5.7802 | 1.02178 |
| 600n/900n | 5.6555 | 5.7134 | 1.01022 |
| 1200n/900n | 5.5758 | 5.6263 | 1.00906 |
| 2400n/900n | 5.5750 | 5.6247 | 1.00892 |

## Sizes

| W/L | reading | fresh Vth (V) | planted at end of life (mV) | measured (mV) | worst ratio | at | fitted n - drawn n | mu of fitted n | sigma | QQ r lognormal | QQ r normal | fits resolved to 0.01 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 600n/450n | paper | 0.59377 | 44.458 | 43.405 | 0.4738 | end of life | 4.1e-06 | -1.5492 | 0.1062 | 0.9933 | 0.9899 | 0 of 50 |
| 600n/450n | fixed_drain | 0.61715 | 44.458 | 44.458 | 0.0000 | end of life | 3.0e-08 | -1.5492 | 0.1062 | 0.9933 | 0.9899 | 0 of 50 |
| 1200n/450n | paper | 0.58895 | 44.458 | 43.478 | 0.4409 | end of life | 2.5e-06 | -1.5313 | 0.1230 | 0.9879 | 0.9912 | 0 of 50 |
| 1200n/450n | fixed_drain | 0.61080 | 44.458 | 44.458 | 0.0003 | sample 14 at 18000 s | 2.4e-05 | -1.5312 | 0.1230 | 0.9879 | 0.9912 | 0 of 50 |
| 2400n/450n | paper | 0.58587 | 44.458 | 43.513 | 0.4254 | end of life | 3.4e-06 | -1.4981 | 0.1171 | 0.9817 | 0.9789 | 0 of 50 |
| 2400n/450n | fixed_drain | 0.60691 | 44.458 | 44.458 | 0.0000 | end of life | 5.8e-08 | -1.4981 | 0.1171 | 0.9817 | 0.9789 | 0 of 50 |
| 600n/900n | paper | 0.59666 | 44.458 | 44.012 | 0.2010 | end of life | 5.3e-06 | -1.5039 | 0.1197 | 0.9942 | 0.9895 | 0 of 50 |
| 600n/900n | fixed_drain | 0.61228 | 44.458 | 44.458 | 0.0001 | sample 31 at 20000 s | 4.0e-06 | -1.5039 | 0.1197 | 0.9942 | 0.9895 | 0 of 50 |
| 1200n/900n | paper | 0.59033 | 44.458 | 44.062 | 0.1783 | end of life | 3.9e-06 | -1.5148 | 0.1352 | 0.9867 | 0.9926 | 0 of 50 |
| 1200n/900n | fixed_drain | 0.60467 | 44.458 | 44.458 | 0.0000 | sample 44 at 20000 s | 9.3e-08 | -1.5149 | 0.1352 | 0.9867 | 0.9926 | 0 of 50 |
| 2400n/900n | paper | 0.60303 | 44.458 | 44.068 | 0.1756 | end of life | 4.2e-06 | -1.5204 | 0.1404 | 0.9940 | 0.9861 | 0 of 50 |
| 2400n/900n | fixed_drain | 0.61863 | 44.458 | 44.458 | 0.0000 | sample 13 at 10000 s | 4.9e-09 | -1.5204 | 0.1404 | 0.9940 | 0.9861 | 0 of 50 |

The simulated readings carry no noise. The standard error of each fitted n is that of a measurement with the paper's precision (179 uV rms on every reading), and a fit counts as resolved when three standard errors lie below 0.01.

## Synthetic series

Series of the profile's n = 0.22 at the paper's stress times, with 179 uV rms noise on every reading including the fresh one, 100 series per shift, seed 1. The fit takes the raw readings with the fresh value as a third parameter. The sets of 30 mV and 50 mV are judged, and each must have a 3-sigma error of n from the Jacobian below 0.01 before the bound is set on it. The 20 mV set lies just past that limit and is reported, not judged.

| shift at 20 ks (mV) | 3-sigma from the Jacobian | judged | worst abs error of n | fits unresolved |
|---|---|---|---|---|
| 20 | 0.01275 | no | 0.00941 | 100 of 100 |
| 30 | 0.00850 | yes | 0.00691 | 0 of 100 |
| 50 | 0.00510 | yes | 0.00396 | 0 of 100 |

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
