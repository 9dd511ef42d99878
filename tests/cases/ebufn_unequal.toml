# invented for tests, holds no measured data

[model]
k = 9.0e-4  # V/s^n
n = 0.2

[variability]
n_mu = -1.6094379124341003  # ln(0.2)
n_sigma = 0.15
sigma_ref = 5.0  # mV
area_ref = 0.112  # um2

[mission]
lifetime = "87660 h"
temperature = 125  # degC
voltage = 1.32  # V

[duty]
alpha = [0.0, 0.25, 0.5, 0.75, 1.0]
factor = [0.0, 0.55, 0.7, 0.85, 1.0]

[activity]
probability = 0.5

[activity.pins]
"sg13g2_ebufn_2/A" = 0.3
"sg13g2_ebufn_2/TE_B" = 0.85
