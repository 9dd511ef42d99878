# Variability study

Written by `icwear mc --device sg13_hv_nmos --sizes 600n/450n,1200n/450n,2400n/450n,600n/900n,1200n/900n,2400n/900n --profile tests/cases/eol_hv.toml --samples 100 --seed 7 --out build/mc_hv_nmos`, in 14.0 s of wall time on one ngspice thread for 1800 readings, with 0 of 100 samples served from the cache. The CSV and PNG files beside this report come from the same run.

One deck per sample holds one sg13_hv_nmos of every size, measured as in the threshold study (gate and drain at 0 V, 0.1 * W/L uA is drawn out of the source, and Vth is minus the source voltage), on the kit's mos_tt_mismatch hv models at 25 degC. The deck carries its own ngspice seed, derived from seed 7 and the sample index. Each sample is read fresh, then with the drawn shifts set by alter of the Vpbti sources, then fresh again. The shift is the aged minus the fresh Vth of the same device and sample, so that the kit's mismatch cancels out of it.

Profile tests/cases/eol_hv.toml (sha256 330c66636e42ab98), hv PBTI law stated at a stress voltage of 3.3 V. The shift of each device is drawn from a normal distribution with the mean k * T^n at full duty (44.458 mV, lifetime 10 y) and the standard deviation 2.5 mV * 0.27 um2 / (W * L).

## Figures

| figure | value | limit |
|---|---|---|
| shift_slope | -0.9198 | -1.15 to -0.85 |
| fresh_slope | -0.5457 | -0.65 to -0.35, reported only |

Each slope is the least-squares slope of ln sigma against ln(W * L) over the sizes. With 100 samples the sampling error of each sigma gives the slope a standard error of 0.044. The slope of the drawn shifts themselves is -0.9264. The fresh Vth read again after the aged point differs from the first reading by at most 0 uV (sample 0, 600n/450n), against a limit of 1 uV.

## Sizes

| W/L | W * L (um2) | mean fresh Vth (V) | sigma fresh (mV) | planted mean (mV) | planted sigma, target (mV) | planted sigma, drawn (mV) | measured mean (mV) | measured sigma (mV) | r fresh to shift |
|---|---|---|---|---|---|---|---|---|---|
| 600n/450n | 0.2700 | 0.59378 | 13.9819 | 44.479 | 2.5000 | 2.3066 | 43.424 | 2.2504 | -0.055 |
| 1200n/450n | 0.5400 | 0.58972 | 10.0184 | 44.505 | 1.2500 | 1.2099 | 43.523 | 1.1832 | 0.101 |
| 2400n/450n | 1.0800 | 0.58537 | 7.0869 | 44.439 | 0.6250 | 0.6102 | 43.493 | 0.5974 | -0.080 |
| 600n/900n | 0.5400 | 0.59663 | 8.8570 | 44.394 | 1.2500 | 1.2907 | 43.948 | 1.2781 | 0.133 |
| 1200n/900n | 1.0800 | 0.59147 | 6.7596 | 44.560 | 0.6250 | 0.6451 | 44.162 | 0.6395 | -0.107 |
| 2400n/900n | 2.1600 | 0.60221 | 4.2903 | 44.423 | 0.3125 | 0.3467 | 44.033 | 0.3437 | -0.087 |

## Files

| file | contents |
|---|---|
| sizes.csv | per size: mean and sigma of the fresh Vth, of the planted and of the measured shift, and the correlation of fresh Vth and shift |
| samples.csv | per sample and size: ngspice seed, fresh Vth, planted shift, aged Vth, measured shift and the repeated fresh reading |
| sigma.png | sigma of the shift (a) and of the fresh Vth (b) against W * L, with the fitted slopes |

![sigma](sigma.png)
