# Threshold study

Written by `icwear vth --device sg13_hv_pmos --sizes 600n/450n,1200n/450n,2400n/450n,600n/900n,1200n/900n,2400n/900n --profile tests/cases/eol_hv.toml --samples 50 --seed 7 --out build/vth_hv`, in 7.2 s of wall time on one ngspice thread for 5112 operating points and the fits, with 0 of 6 sizes served from the cache. The CSV and PNG files beside this report come from the same run.

Each sg13_hv_pmos is read two ways at the operating point, with its bulk on its source. In both, 0.1 * W/L uA is forced into the source, and Vth is the source voltage. The paper's reading holds gate and drain at 0 V, as in the NBTI array paper (section 4.1). The fixed-drain reading is taken on a second copy of the device in the same deck, with the gate at 0 V and the drain held 50 mV below the source by a voltage-controlled source. The kit's typical hv models (mos_tt) are used at 25 degC. The shift is planted by the Vnbti source of the aged netlist writer in both copies and set by alter, one deck per size.

The spec row judges the paper's reading, as on the lv PMOS. The fixed-drain reading is reported beside it.

Profile tests/cases/eol_hv.toml (sha256 330c66636e42ab98), hv NBTI law stated at a stress voltage of 3.3 V: k = 0.0012 V/s^n, n drawn per sample from the lognormal with mu = -1.8326 and sigma = 0.1, 50 samples per size, seed 7. Each series is read at the paper's stress times (section 4.2, 0 s to 20 ks). The end-of-life point plants k * T^n with the profile's n and lifetime (10 y) under DC stress, 27.481 mV.

## Figures

| figure | reading | value | limit |
|---|---|---|---|
| shift_error_ratio | paper | 0.1136 (600n/450n) | 1 |
| paper_shift_error_ratio | paper | 0.1136 (600n/450n) | reported |
| fixed_drain_shift_error_ratio | fixed_drain | 8.968e-05 (2400n/450n) | reported |
| n_fit_error | | 0.00466 (30 mV set) | 0.01 |

A shift error ratio is the largest abs(measured - planted) / max(2 mV, 5% of planted) over every point of every size in one reading, and shift_error_ratio is that of the judged reading. n_fit_error is the largest abs(fitted n - true n) over the judged synthetic sets.

## Readings

Measured shift at 20 ks, mean over the samples, and the mean of each sample's fixed-drain over paper's shift.

| W/L | paper (mV) | fixed drain (mV) | fixed drain over paper |
|---|---|---|---|
| 600n/450n | 5.6320 | 5.6790 | 1.00835 |
| 1200n/450n | 5.8033 | 5.8429 | 1.00682 |
| 2400n/450n | 6.0654 | 6.1021 | 1.00606 |
| 600n/900n | 6.0481 | 6.0593 | 1.00185 |
| 1200n/900n | 5.9868 | 5.9964 | 1.00160 |
| 2400n/900n | 5.9671 | 5.9759 | 1.00148 |

## Sizes

| W/L | reading | fresh Vth (V) | planted at end of life (mV) | measured (mV) | worst ratio | at | fitted n - drawn n | mu of fitted n | sigma | QQ r lognormal | QQ r normal | fits resolved to 0.01 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 600n/450n | paper | 0.62217 | 27.481 | 27.254 | 0.1136 | end of life | 1.3e-06 | -1.8618 | 0.0885 | 0.9934 | 0.9910 | 0 of 50 |
| 600n/450n | fixed_drain | 0.64748 | 27.481 | 27.481 | 0.0001 | end of life | 8.5e-07 | -1.8618 | 0.0885 | 0.9934 | 0.9910 | 0 of 50 |
| 1200n/450n | paper | 0.63103 | 27.481 | 27.296 | 0.0928 | end of life | 1.2e-06 | -1.8469 | 0.1025 | 0.9883 | 0.9912 | 0 of 50 |
| 1200n/450n | fixed_drain | 0.65581 | 27.481 | 27.481 | 0.0000 | end of life | 3.1e-10 | -1.8469 | 0.1025 | 0.9883 | 0.9912 | 0 of 50 |
| 2400n/450n | paper | 0.63528 | 27.481 | 27.317 | 0.0824 | end of life | 1.9e-06 | -1.8192 | 0.0976 | 0.9823 | 0.9805 | 0 of 50 |
| 2400n/450n | fixed_drain | 0.66006 | 27.481 | 27.482 | 0.0001 | end of life | 6.4e-10 | -1.8192 | 0.0976 | 0.9823 | 0.9805 | 0 of 50 |
| 600n/900n | paper | 0.65914 | 27.481 | 27.431 | 0.0252 | end of life | 5.4e-07 | -1.8240 | 0.0997 | 0.9940 | 0.9904 | 0 of 50 |
| 600n/900n | fixed_drain | 0.67785 | 27.481 | 27.481 | 0.0000 | end of life | 1.2e-09 | -1.8240 | 0.0997 | 0.9940 | 0.9904 | 0 of 50 |
| 1200n/900n | paper | 0.66859 | 27.481 | 27.438 | 0.0218 | end of life | 5.7e-07 | -1.8332 | 0.1126 | 0.9868 | 0.9921 | 0 of 50 |
| 1200n/900n | fixed_drain | 0.68773 | 27.481 | 27.481 | 0.0000 | end of life | 4.2e-09 | -1.8332 | 0.1126 | 0.9868 | 0.9921 | 0 of 50 |
| 2400n/900n | paper | 0.67255 | 27.481 | 27.441 | 0.0201 | end of life | 6.3e-07 | -1.8378 | 0.1170 | 0.9940 | 0.9881 | 0 of 50 |
| 2400n/900n | fixed_drain | 0.69206 | 27.481 | 27.481 | 0.0000 | end of life | 6.3e-09 | -1.8378 | 0.1170 | 0.9940 | 0.9881 | 0 of 50 |

The simulated readings carry no noise. The standard error of each fitted n is that of a measurement with the paper's precision (179 uV rms on every reading), and a fit counts as resolved when three standard errors lie below 0.01.

## Synthetic series

Series of the profile's n = 0.16 at the paper's stress times, with 179 uV rms noise on every reading including the fresh one, 100 series per shift, seed 1. The fit takes the raw readings with the fresh value as a third parameter. The sets of 30 mV and 50 mV are judged, and each must have a 3-sigma error of n from the Jacobian below 0.01 before the bound is set on it. The 20 mV set lies within it at n = 0.16 (0.00894) and is reported, not judged.

| shift at 20 ks (mV) | 3-sigma from the Jacobian | judged | worst abs error of n | fits unresolved |
|---|---|---|---|---|
| 20 | 0.00894 | no | 0.00775 | 0 of 100 |
| 30 | 0.00596 | yes | 0.00466 | 0 of 100 |
| 50 | 0.00358 | yes | 0.00277 | 0 of 100 |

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
