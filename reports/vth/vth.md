# Threshold study

Written by `icwear vth --device sg13_lv_pmos --sizes 620n/180n,1240n/180n,2480n/180n,620n/360n,1240n/360n,2480n/360n --profile tests/cases/eol.toml --samples 50 --seed 7 --out build/vth`, in 5.1 s of wall time on one ngspice thread for 5112 operating points and the fits, with 0 of 6 sizes served from the cache. The CSV and PNG files beside this report come from the same run.

Each sg13_lv_pmos is held with gate and drain at 0 V and its bulk on its source, 0.1 * W/L uA is forced into the source, and Vth is the source voltage at the operating point, as in the NBTI array paper (section 4.1). The kit's typical models (mos_tt) are used at 25 degC. The shift is planted by the Vnbti source of the aged netlist writer and set by alter, one deck per size.

Profile tests/cases/eol.toml (sha256 7b93057f9216ee4c): k = 0.0009 V/s^n, n drawn per sample from the lognormal with mu = -1.6094 and sigma = 0.15, 50 samples per size, seed 7. Each series is read at the paper's stress times (section 4.2, 0 s to 20 ks). The end-of-life point plants k * T^n with the profile's n and lifetime (10 y) under DC stress, 45.088 mV.

## Figures

| figure | value | limit |
|---|---|---|
| shift_error_ratio | 0.4610 (2480n/180n) | 1 |
| n_fit_error | 0.00611 (30 mV set) | 0.01 |

shift_error_ratio is the largest abs(measured - planted) / max(2 mV, 5% of planted) over every point of every size. n_fit_error is the largest abs(fitted n - true n) over the judged synthetic sets.

## Sizes

| W/L | fresh Vth (V) | planted at end of life (mV) | measured (mV) | worst ratio | at | fitted n - drawn n | mu of fitted n | sigma | QQ r lognormal | QQ r normal | fits resolved to 0.01 |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 620n/180n | 0.40408 | 45.088 | 44.131 | 0.4247 | end of life | 2.6e-05 | -1.6533 | 0.1328 | 0.9931 | 0.9878 | 0 of 50 |
| 1240n/180n | 0.40227 | 45.088 | 44.078 | 0.4482 | end of life | 2.5e-05 | -1.6308 | 0.1538 | 0.9873 | 0.9909 | 0 of 50 |
| 2480n/180n | 0.40243 | 45.088 | 44.049 | 0.4610 | end of life | 5.3e-05 | -1.5893 | 0.1464 | 0.9806 | 0.9760 | 0 of 50 |
| 620n/360n | 0.37388 | 45.088 | 44.737 | 0.1557 | end of life | 2.6e-05 | -1.5966 | 0.1496 | 0.9945 | 0.9880 | 0 of 50 |
| 1240n/360n | 0.37511 | 45.088 | 44.703 | 0.1709 | end of life | 2.9e-05 | -1.6103 | 0.1690 | 0.9865 | 0.9930 | 0 of 50 |
| 2480n/360n | 0.37702 | 45.088 | 44.684 | 0.1792 | end of life | 3.4e-05 | -1.6172 | 0.1755 | 0.9938 | 0.9828 | 0 of 50 |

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
