# Variability study

Written by `icwear mc --device sg13_lv_pmos --sizes 620n/180n,1240n/180n,2480n/180n,620n/360n,1240n/360n,2480n/360n --profile tests/cases/eol.toml --samples 100 --seed 7 --out build/mc`, in 21.9 s of wall time on one ngspice thread for 1800 readings, with 0 of 100 samples served from the cache. The CSV and PNG files beside this report come from the same run.

One deck per sample holds one sg13_lv_pmos of every size, measured as in the threshold study (0.1 * W/L uA forced into the source, gate and drain at 0 V), on the kit's mos_tt_mismatch models at 25 degC. The deck carries its own ngspice seed, derived from seed 7 and the sample index. Each sample is read fresh, then with the drawn shifts set by alter of the Vnbti sources, then fresh again. The shift is the aged minus the fresh Vth of the same device and sample, so that the kit's mismatch cancels out of it.

Profile tests/cases/eol.toml (sha256 7b93057f9216ee4c). The shift of each device is drawn from a normal distribution with the mean k * T^n at full duty (45.088 mV, lifetime 10 y) and the standard deviation 5 mV * 0.112 um2 / (W * L).

## Figures

| figure | value | limit |
|---|---|---|
| shift_slope | -0.9214 | -1.15 to -0.85 |
| fresh_slope | -0.5413 | -0.65 to -0.35, reported only |

Each slope is the least-squares slope of ln sigma against ln(W * L) over the sizes. With 100 samples the sampling error of each sigma gives the slope a standard error of 0.044. The slope of the drawn shifts themselves is -0.9264. The fresh Vth read again after the aged point differs from the first reading by at most 0 uV (sample 0, 620n/180n), against a limit of 1 uV.

## Sizes

| W/L | W * L (um2) | mean fresh Vth (V) | sigma fresh (mV) | planted mean (mV) | planted sigma, target (mV) | planted sigma, drawn (mV) | measured mean (mV) | measured sigma (mV) | r fresh to shift |
|---|---|---|---|---|---|---|---|---|---|
| 620n/180n | 0.1116 | 0.40423 | 6.7742 | 45.130 | 5.0179 | 4.6298 | 44.170 | 4.5304 | -0.035 |
| 1240n/180n | 0.2232 | 0.40276 | 4.9296 | 45.182 | 2.5090 | 2.4284 | 44.167 | 2.3752 | 0.106 |
| 2480n/180n | 0.4464 | 0.40218 | 3.4622 | 45.049 | 1.2545 | 1.2248 | 44.009 | 1.1973 | -0.087 |
| 620n/360n | 0.2232 | 0.37388 | 4.3351 | 44.959 | 2.5090 | 2.5907 | 44.609 | 2.5720 | 0.140 |
| 1240n/360n | 0.4464 | 0.37566 | 3.2888 | 45.291 | 1.2545 | 1.2948 | 44.905 | 1.2842 | -0.102 |
| 2480n/360n | 0.8928 | 0.37661 | 2.1111 | 45.018 | 0.6272 | 0.6958 | 44.614 | 0.6899 | -0.083 |

## Files

| file | contents |
|---|---|
| sizes.csv | per size: mean and sigma of the fresh Vth, of the planted and of the measured shift, and the correlation of fresh Vth and shift |
| samples.csv | per sample and size: ngspice seed, fresh Vth, planted shift, aged Vth, measured shift and the repeated fresh reading |
| sigma.png | sigma of the shift (a) and of the fresh Vth (b) against W * L, with the fitted slopes |

![sigma](sigma.png)
