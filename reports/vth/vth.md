# Threshold study

Written by `icwear vth --device sg13_lv_pmos --sizes 620n/180n,1240n/180n,2480n/180n,620n/360n,1240n/360n,2480n/360n --profile tests/cases/eol_pbti.toml --samples 50 --seed 7 --out build/vth`, in 7.1 s of wall time on one ngspice thread for 5112 operating points and the fits, with 0 of 6 sizes served from the cache. The CSV and PNG files beside this report come from the same run.

Each sg13_lv_pmos is read two ways at the operating point, with its bulk on its source. In both, 0.1 * W/L uA is forced into the source, and Vth is the source voltage. The paper's reading holds gate and drain at 0 V, as in the NBTI array paper (section 4.1). The fixed-drain reading is taken on a second copy of the device in the same deck, with the gate at 0 V and the drain held 50 mV below the source by a voltage-controlled source. The kit's typical models (mos_tt) are used at 25 degC. The shift is planted by the Vnbti source of the aged netlist writer in both copies and set by alter, one deck per size.

The spec row judges the paper's reading, because the study is the proof of the NBTI array paper's extractor on the device type that the paper measured. The fixed-drain reading is reported beside it.

Profile tests/cases/eol_pbti.toml (sha256 2a87d1ebcd405699), NBTI law: k = 0.0009 V/s^n, n drawn per sample from the lognormal with mu = -1.6094 and sigma = 0.15, 50 samples per size, seed 7. Each series is read at the paper's stress times (section 4.2, 0 s to 20 ks). The end-of-life point plants k * T^n with the profile's n and lifetime (10 y) under DC stress, 45.088 mV.

## Figures

| figure | reading | value | limit |
|---|---|---|---|
| shift_error_ratio | paper | 0.461 (2480n/180n) | 1 |
| paper_shift_error_ratio | paper | 0.461 (2480n/180n) | reported |
| fixed_drain_shift_error_ratio | fixed_drain | 0.0001274 (2480n/360n) | reported |
| n_fit_error | | 0.00611 (30 mV set) | 0.01 |

A shift error ratio is the largest abs(measured - planted) / max(2 mV, 5% of planted) over every point of every size in one reading, and shift_error_ratio is that of the judged reading. n_fit_error is the largest abs(fitted n - true n) over the judged synthetic sets.

## Readings

Measured shift at 20 ks, mean over the samples, and the mean of each sample's fixed-drain over paper's shift.

| W/L | paper (mV) | fixed drain (mV) | fixed drain over paper |
|---|---|---|---|
| 620n/180n | 6.1677 | 6.3041 | 1.02211 |
| 1240n/180n | 6.5349 | 6.6877 | 1.02338 |
| 2480n/180n | 7.1136 | 7.2847 | 1.02407 |
| 620n/360n | 7.1274 | 7.1855 | 1.00816 |
| 1240n/360n | 7.0021 | 7.0650 | 1.00898 |
| 2480n/360n | 7.0273 | 7.0934 | 1.00942 |

## Sizes

| W/L | reading | fresh Vth (V) | planted at end of life (mV) | measured (mV) | worst ratio | at | fitted n - drawn n | mu of fitted n | sigma | QQ r lognormal | QQ r normal | fits resolved to 0.01 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 620n/180n | paper | 0.40408 | 45.088 | 44.131 | 0.4247 | end of life | 2.6e-05 | -1.6533 | 0.1328 | 0.9931 | 0.9878 | 0 of 50 |
| 620n/180n | fixed_drain | 0.42901 | 45.088 | 45.088 | 0.0000 | sample 49 at 12000 s | 6.0e-10 | -1.6533 | 0.1328 | 0.9931 | 0.9878 | 0 of 50 |
| 1240n/180n | paper | 0.40227 | 45.088 | 44.078 | 0.4482 | end of life | 2.5e-05 | -1.6308 | 0.1538 | 0.9873 | 0.9909 | 0 of 50 |
| 1240n/180n | fixed_drain | 0.42765 | 45.088 | 45.088 | 0.0000 | sample 31 at 18000 s | 8.3e-10 | -1.6309 | 0.1538 | 0.9873 | 0.9909 | 0 of 50 |
| 2480n/180n | paper | 0.40243 | 45.088 | 44.049 | 0.4610 | end of life | 5.3e-05 | -1.5893 | 0.1464 | 0.9806 | 0.9760 | 0 of 50 |
| 2480n/180n | fixed_drain | 0.42819 | 45.088 | 45.088 | 0.0000 | sample 46 at 20000 s | 6.2e-10 | -1.5894 | 0.1464 | 0.9806 | 0.9760 | 0 of 50 |
| 620n/360n | paper | 0.37388 | 45.088 | 44.737 | 0.1557 | end of life | 2.6e-05 | -1.5966 | 0.1496 | 0.9945 | 0.9880 | 0 of 50 |
| 620n/360n | fixed_drain | 0.38920 | 45.088 | 45.088 | 0.0001 | sample 39 at 18000 s | 3.1e-05 | -1.5965 | 0.1495 | 0.9945 | 0.9880 | 0 of 50 |
| 1240n/360n | paper | 0.37511 | 45.088 | 44.703 | 0.1709 | end of life | 2.9e-05 | -1.6103 | 0.1690 | 0.9865 | 0.9930 | 0 of 50 |
| 1240n/360n | fixed_drain | 0.39101 | 45.088 | 45.088 | 0.0001 | sample 44 at 20000 s | 2.9e-07 | -1.6103 | 0.1689 | 0.9865 | 0.9930 | 0 of 50 |
| 2480n/360n | paper | 0.37702 | 45.088 | 44.684 | 0.1792 | end of life | 3.4e-05 | -1.6172 | 0.1755 | 0.9938 | 0.9828 | 0 of 50 |
| 2480n/360n | fixed_drain | 0.39336 | 45.088 | 45.089 | 0.0001 | end of life | 2.3e-07 | -1.6172 | 0.1755 | 0.9938 | 0.9828 | 0 of 50 |

The simulated readings carry no noise. The standard error of each fitted n is that of a measurement with the paper's precision (179 uV rms on every reading), and a fit counts as resolved when three standard errors lie below 0.01.

## Synthetic series

Series of the profile's n = 0.2 at the paper's stress times, with 179 uV rms noise on every reading including the fresh one, 100 series per shift, seed 1. The fit takes the raw readings with the fresh value as a third parameter. The sets of 30 mV and 50 mV are judged, and each must have a 3-sigma error of n from the Jacobian below 0.01 before the bound is set on it. The 20 mV set lies just past that limit and is reported, not judged.

| shift at 20 ks (mV) | 3-sigma from the Jacobian | judged | worst abs error of n | fits unresolved |
|---|---|---|---|---|
| 20 | 0.01151 | no | 0.00909 | 100 of 100 |
| 30 | 0.00767 | yes | 0.00611 | 0 of 100 |
| 50 | 0.00460 | yes | 0.00360 | 0 of 100 |

## Files

| file | contents |
|---|---|
| sizes.csv | per size and reading: fresh Vth, end-of-life shift, worst error ratio, lognormal of the fitted n, QQ correlations |
| readings.csv | per size: both readings' mean shift at 20 ks and the ratio of fixed drain over paper |
| fits.csv | per sample and reading: drawn n, fitted n with its standard error, k and fresh Vth |
| qq.csv | per size and reading: ordered fitted n against the lognormal and the normal quantiles |
| synthetic.csv | per synthetic set: 3-sigma from the Jacobian, worst error, unresolved fits |
| series.csv | every reading with its planted and measured shift (about 700 kB, so it stays in the run's output folder) |
| series.png | measured shift against stress time for the smallest and the largest size, the samples of the paper reading and the mean of both |
| n.png | histogram of the fitted n per size with its lognormal, paper reading |
| qq.png | QQ plots against the lognormal and the normal, paper reading |

![series](series.png)

![n](n.png)

![qq](qq.png)
