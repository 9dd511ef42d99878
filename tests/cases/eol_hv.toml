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
lifetime = "10 y"
temperature = 125  # degC
voltage = 1.32  # V

[duty]
alpha = [0.0, 0.25, 0.5, 0.75, 1.0]
factor = [0.0, 0.55, 0.7, 0.85, 1.0]

[pbti]
k = 4.5e-4  # V/s^n
n = 0.25
n_mu = -1.3862943611198906  # ln(0.25)
n_sigma = 0.12
sigma_ref = 4.0  # mV
area_ref = 0.112  # um2
alpha = [0.0, 0.25, 0.5, 0.75, 1.0]
factor = [0.0, 0.3, 0.5, 0.75, 1.0]

[activity]
probability = 0.5

[activity.pins]

[nbti_hv]
k = 1.2e-3  # V/s^n
n = 0.16
n_mu = -1.8325814637483102  # ln(0.16)
n_sigma = 0.1
sigma_ref = 3.0  # mV
area_ref = 0.27  # um2
alpha = [0.0, 0.25, 0.5, 0.75, 1.0]
factor = [0.0, 0.4, 0.6, 0.8, 1.0]
voltage = 3.3  # V
voltage_exponent = 3.0

[pbti_hv]
k = 6.0e-4  # V/s^n
n = 0.22
n_mu = -1.5141277326297755  # ln(0.22)
n_sigma = 0.12
sigma_ref = 2.5  # mV
area_ref = 0.27  # um2
alpha = [0.0, 0.25, 0.5, 0.75, 1.0]
factor = [0.0, 0.2, 0.45, 0.7, 1.0]
voltage = 3.3  # V
