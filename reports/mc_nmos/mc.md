# Variability study

Written by `icwear mc --device sg13_lv_nmos --sizes 620n/180n,1240n/180n,2480n/180n,620n/360n,1240n/360n,2480n/360n --profile tests/cases/eol_pbti.toml --samples 100 --seed 7 --out build/mc_nmos`, in 57.1 s of wall time on one ngspice thread for 1800 readings, with 0 of 100 samples served from the cache. The CSV and PNG files beside this report come from the same run.

One deck per sample holds one sg13_lv_nmos of every size, measured as in the threshold study (gate and drain at 0 V, 0.1 * W/L uA is drawn out of the source, and Vth is minus the source voltage), on the kit's mos_tt_mismatch models at 25 degC. The deck carries its own ngspice seed, derived from seed 7 and the sample index. Each sample is read fresh, then with the drawn shifts set by alter of the Vpbti sources, then fresh again. The shift is the aged minus the fresh Vth of the same device and sample, so that the kit's mismatch cancels out of it.

Profile tests/cases/eol_pbti.toml (sha256 2a87d1ebcd405699), PBTI law. The shift of each device is drawn from a normal distribution with the mean k * T^n at full duty (59.978 mV, lifetime 10 y) and the standard deviation 4 mV * 0.112 um2 / (W * L).

## Figures

| figure | value | limit |
|---|---|---|
| shift_slope | -0.9274 | -1.15 to -0.85 |
| fresh_slope | -0.5407 | -0.65 to -0.35, reported only |

Each slope is the least-squares slope of ln sigma against ln(W * L) over the sizes. With 100 samples the sampling error of each sigma gives the slope a standard error of 0.044. The slope of the drawn shifts themselves is -0.9264. The fresh Vth read again after the aged point differs from the first reading by at most 0 uV (sample 0, 620n/180n), against a limit of 1 uV.

## Sizes

| W/L | W * L (um2) | mean fresh Vth (V) | sigma fresh (mV) | planted mean (mV) | planted sigma, target (mV) | planted sigma, drawn (mV) | measured mean (mV) | measured sigma (mV) | r fresh to shift |
|---|---|---|---|---|---|---|---|---|---|
| 620n/180n | 0.1116 | 0.35608 | 11.5157 | 60.011 | 4.0143 | 3.7038 | 56.629 | 3.5019 | -0.004 |
| 1240n/180n | 0.2232 | 0.35132 | 8.5841 | 60.052 | 2.0072 | 1.9427 | 56.433 | 1.8360 | 0.127 |
| 2480n/180n | 0.4464 | 0.34174 | 6.0787 | 59.946 | 1.0036 | 0.9798 | 56.234 | 0.9196 | -0.053 |
| 620n/360n | 0.2232 | 0.27137 | 7.3339 | 59.874 | 2.0072 | 2.0725 | 57.027 | 1.9830 | 0.141 |
| 1240n/360n | 0.4464 | 0.27013 | 5.6008 | 60.140 | 1.0036 | 1.0359 | 57.048 | 0.9831 | -0.090 |
| 2480n/360n | 0.8928 | 0.26199 | 3.5767 | 59.921 | 0.5018 | 0.5567 | 56.746 | 0.5277 | -0.068 |

## Files

| file | contents |
|---|---|
| sizes.csv | per size: mean and sigma of the fresh Vth, of the planted and of the measured shift, and the correlation of fresh Vth and shift |
| samples.csv | per sample and size: ngspice seed, fresh Vth, planted shift, aged Vth, measured shift and the repeated fresh reading |
| sigma.png | sigma of the shift (a) and of the fresh Vth (b) against W * L, with the fitted slopes |

![sigma](sigma.png)
