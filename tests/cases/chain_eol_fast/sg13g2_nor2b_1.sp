* aged by icwear from profile tests/cases/eol_pbti.toml (sha256 2a87d1ebcd40569917653baa65abee31aa5eefb61291d99966f3f1a830fd3104)
* lifetime 10 y, mission 125 degC 1.32 V
* input probabilities A=0.5 B_N=0.5
* NBTI on every PMOS, duty the probability of a low gate; PBTI on every NMOS, duty the probability of a high gate
* XN0 duty 0.500000 shift 29.988760 mV
* XN1 duty 0.500000 shift 29.988760 mV
* XN2 duty 0.500000 shift 29.988760 mV
* XP0 duty 0.500000 shift 31.561769 mV
* XP1 duty 0.500000 shift 31.561769 mV
* XP2 duty 0.500000 shift 31.561769 mV
.subckt sg13g2_nor2b_1 Y A B_N VDD VSS
XN0 B B_N_age_XN0 VSS VSS sg13_lv_nmos w=550.00n l=130.00n ng=1 ad=1.87e-13 as=1.87e-13 pd=1.78e-06 ps=1.78e-06 m=1
XN1 Y A_age_XN1 VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 ad=2.516e-13 as=2.516e-13 pd=2.16e-06 ps=2.16e-06 m=1
XN2 Y B_age_XN2 VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 ad=2.516e-13 as=2.516e-13 pd=2.16e-06 ps=2.16e-06 m=1
XP0 B B_N_age_XP0 VDD VDD sg13_lv_pmos w=840.00n l=130.00n ng=1 ad=2.856e-13 as=2.856e-13 pd=2.36e-06 ps=2.36e-06 m=1
XP1 net1 B_age_XP1 VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 ad=3.808e-13 as=3.808e-13 pd=2.92e-06 ps=2.92e-06 m=1
XP2 Y A_age_XP2 net1 VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 ad=3.808e-13 as=3.808e-13 pd=2.92e-06 ps=2.92e-06 m=1
Vpbti_XN0 B_N_age_XN0 B_N DC -0.0299887601
Vpbti_XN1 A_age_XN1 A DC -0.0299887601
Vpbti_XN2 B_age_XN2 B DC -0.0299887601
Vnbti_XP0 B_N_age_XP0 B_N DC 0.0315617694
Vnbti_XP1 B_age_XP1 B DC 0.0315617694
Vnbti_XP2 A_age_XP2 A DC 0.0315617694
.ends
