* aged by icwear from profile tests/cases/eol_pbti.toml (sha256 2a87d1ebcd40569917653baa65abee31aa5eefb61291d99966f3f1a830fd3104)
* lifetime 10 y, mission 125 degC 1.32 V
* input probabilities A=0.5 B=0.5
* NBTI on every PMOS, duty the probability of a low gate; PBTI on every NMOS, duty the probability of a high gate
* XP4 duty 0.250000 shift 24.798533 mV
* XP3 duty 0.500000 shift 31.561769 mV
* XP2 duty 0.500000 shift 31.561769 mV
* XP1 duty 0.500000 shift 31.561769 mV
* XP0 duty 0.500000 shift 31.561769 mV
* XN3 duty 0.750000 shift 44.983140 mV
* XN1 duty 0.500000 shift 29.988760 mV
* XN0 duty 0.500000 shift 29.988760 mV
* XN4 duty 0.500000 shift 29.988760 mV
* XN2 duty 0.500000 shift 29.988760 mV
.subckt sg13g2_xnor2_1 Y A B VDD VSS
XP4 Y net1_age_XP4 VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 ad=3.808e-13 as=3.808e-13 pd=2.92e-06 ps=2.92e-06 m=1
XP3 Y B_age_XP3 net4 VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 ad=3.808e-13 as=3.808e-13 pd=2.92e-06 ps=2.92e-06 m=1
XP2 net4 A_age_XP2 VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 ad=3.808e-13 as=3.808e-13 pd=2.92e-06 ps=2.92e-06 m=1
XP1 net1 B_age_XP1 VDD VDD sg13_lv_pmos w=840.00n l=130.00n ng=1 ad=2.856e-13 as=2.856e-13 pd=2.36e-06 ps=2.36e-06 m=1
XP0 net1 A_age_XP0 VDD VDD sg13_lv_pmos w=840.00n l=130.00n ng=1 ad=2.856e-13 as=2.856e-13 pd=2.36e-06 ps=2.36e-06 m=1
XN3 Y net1_age_XN3 net3 VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 ad=2.516e-13 as=2.516e-13 pd=2.16e-06 ps=2.16e-06 m=1
XN1 net2 A_age_XN1 VSS VSS sg13_lv_nmos w=640.00n l=130.00n ng=1 ad=2.176e-13 as=2.176e-13 pd=1.96e-06 ps=1.96e-06 m=1
XN0 net1 B_age_XN0 net2 VSS sg13_lv_nmos w=640.00n l=130.00n ng=1 ad=2.176e-13 as=2.176e-13 pd=1.96e-06 ps=1.96e-06 m=1
XN4 net3 B_age_XN4 VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 ad=2.516e-13 as=2.516e-13 pd=2.16e-06 ps=2.16e-06 m=1
XN2 net3 A_age_XN2 VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 ad=2.516e-13 as=2.516e-13 pd=2.16e-06 ps=2.16e-06 m=1
Vnbti_XP4 net1_age_XP4 net1 DC 0.0247985331
Vnbti_XP3 B_age_XP3 B DC 0.0315617694
Vnbti_XP2 A_age_XP2 A DC 0.0315617694
Vnbti_XP1 B_age_XP1 B DC 0.0315617694
Vnbti_XP0 A_age_XP0 A DC 0.0315617694
Vpbti_XN3 net1_age_XN3 net1 DC -0.0449831401
Vpbti_XN1 A_age_XN1 A DC -0.0299887601
Vpbti_XN0 B_age_XN0 B DC -0.0299887601
Vpbti_XN4 B_age_XN4 B DC -0.0299887601
Vpbti_XN2 A_age_XN2 A DC -0.0299887601
.ends
