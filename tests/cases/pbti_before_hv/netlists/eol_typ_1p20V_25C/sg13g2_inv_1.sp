* aged by icwear from profile PROFILE (sha256 2a87d1ebcd40569917653baa65abee31aa5eefb61291d99966f3f1a830fd3104)
* lifetime 10 y, mission 125 degC 1.32 V
* input probabilities A=0.5
* NBTI on every PMOS, duty the probability of a low gate; PBTI on every NMOS, duty the probability of a high gate
* XN0 duty 0.500000 shift 29.988760 mV
* XP0 duty 0.500000 shift 31.561769 mV
.subckt sg13g2_inv_1 Y A VDD VSS
XN0 Y A_age_XN0 VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 ad=2.516e-13 as=2.516e-13 pd=2.16e-06 ps=2.16e-06 m=1
XP0 Y A_age_XP0 VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 ad=3.808e-13 as=3.808e-13 pd=2.92e-06 ps=2.92e-06 m=1
Vpbti_XN0 A_age_XN0 A DC -0.0299887601
Vnbti_XP0 A_age_XP0 A DC 0.0315617694
.ends
