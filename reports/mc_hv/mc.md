# Variability study

Written by `icwear mc --device sg13_hv_pmos --sizes 600n/450n,1200n/450n,2400n/450n,600n/900n,1200n/900n,2400n/900n --profile tests/cases/eol_hv.toml --samples 100 --seed 7 --out build/mc_hv`, in 14.0 s of wall time on one ngspice thread for 1800 readings, with 0 of 100 samples served from the cache. The CSV and PNG files beside this report come from the same run.

One deck per sample holds one sg13_hv_pmos of every size, measured as in the threshold study (gate and drain at 0 V, 0.1 * W/L uA is forced into the source, and Vth is the source voltage), on the kit's mos_tt_mismatch hv models at 25 degC. The deck carries its own ngspice seed, derived from seed 7 and the sample index. Each sample is read fresh, then with the drawn shifts set by alter of the Vnbti sources, then fresh again. The shift is the aged minus the fresh Vth of the same device and sample, so that the kit's mismatch cancels out of it.

Profile tests/cases/eol_hv.toml (sha256 330c66636e42ab98), hv NBTI law stated at a stress voltage of 3.3 V. The shift of each device is drawn from a normal distribution with the mean k * T^n at full duty (27.481 mV, lifetime 10 y) and the standard deviation 3 mV * 0.27 um2 / (W * L).

## Figures

| figure | value | limit |
|---|---|---|
| shift_slope | -0.9235 | -1.15 to -0.85 |
| fresh_slope | -0.5494 | -0.65 to -0.35, reported only |

Each slope is the least-squares slope of ln sigma against ln(W * L) over the sizes. With 100 samples the sampling error of each sigma gives the slope a standard error of 0.044. The slope of the drawn shifts themselves is -0.9264. The fresh Vth read again after the aged point differs from the first reading by at most 0 uV (sample 0, 600n/450n), against a limit of 1 uV.

## Sizes

| W/L | W * L (um2) | mean fresh Vth (V) | sigma fresh (mV) | planted mean (mV) | planted sigma, target (mV) | planted sigma, drawn (mV) | measured mean (mV) | measured sigma (mV) | r fresh to shift |
|---|---|---|---|---|---|---|---|---|---|
| 600n/450n | 0.2700 | 0.62224 | 9.2321 | 27.506 | 3.0000 | 2.7679 | 27.279 | 2.7445 | -0.056 |
| 1200n/450n | 0.5400 | 0.63154 | 6.6206 | 27.537 | 1.5000 | 1.4519 | 27.351 | 1.4421 | 0.102 |
| 2400n/450n | 1.0800 | 0.63493 | 4.6907 | 27.458 | 0.7500 | 0.7322 | 27.293 | 0.7279 | -0.084 |
| 600n/900n | 0.5400 | 0.65913 | 5.8065 | 27.404 | 1.5000 | 1.5488 | 27.354 | 1.5461 | 0.139 |
| 1200n/900n | 1.0800 | 0.66928 | 4.3791 | 27.603 | 0.7500 | 0.7741 | 27.559 | 0.7729 | -0.097 |
| 2400n/900n | 2.1600 | 0.67198 | 2.8160 | 27.439 | 0.3750 | 0.4160 | 27.399 | 0.4154 | -0.077 |

## Files

| file | contents |
|---|---|
| sizes.csv | per size: mean and sigma of the fresh Vth, of the planted and of the measured shift, and the correlation of fresh Vth and shift |
| samples.csv | per sample and size: ngspice seed, fresh Vth, planted shift, aged Vth, measured shift and the repeated fresh reading |
| sigma.png | sigma of the shift (a) and of the fresh Vth (b) against W * L, with the fitted slopes |

![sigma](sigma.png)
