* aged by icwear from profile tests/cases/eol_pbti.toml (sha256 2a87d1ebcd40569917653baa65abee31aa5eefb61291d99966f3f1a830fd3104)
* lifetime 10 y, mission 125 degC 1.32 V
* input probabilities A1=0.5 A2=0.5 B1=0.5 B2=0.5 C1=0.5
* NBTI on every PMOS, duty the probability of a low gate; PBTI on every NMOS, duty the probability of a high gate
* XP2 duty 0.500000 shift 31.561769 mV
* XP4 duty 0.500000 shift 31.561769 mV
* XP1 duty 0.500000 shift 31.561769 mV
* XP3 duty 0.500000 shift 31.561769 mV
* XP0 duty 0.500000 shift 31.561769 mV
* XN4 duty 0.500000 shift 29.988760 mV
* XN3 duty 0.500000 shift 29.988760 mV
* XN2 duty 0.500000 shift 29.988760 mV
* XN1 duty 0.500000 shift 29.988760 mV
* XN0 duty 0.500000 shift 29.988760 mV
.subckt sg13g2_a221oi_1 Y A1 A2 B1 B2 C1 VDD VSS
XP2 Y C1_age_XP2 net3 VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 ad=3.808e-13 as=3.808e-13 pd=2.92e-06 ps=2.92e-06 m=1
XP4 net3 B2_age_XP4 net1 VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 ad=3.808e-13 as=3.808e-13 pd=2.92e-06 ps=2.92e-06 m=1
XP1 net3 B1_age_XP1 net1 VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 ad=3.808e-13 as=3.808e-13 pd=2.92e-06 ps=2.92e-06 m=1
XP3 net1 A2_age_XP3 VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 ad=3.808e-13 as=3.808e-13 pd=2.92e-06 ps=2.92e-06 m=1
XP0 net1 A1_age_XP0 VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 ad=3.808e-13 as=3.808e-13 pd=2.92e-06 ps=2.92e-06 m=1
XN4 Y C1_age_XN4 VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 ad=2.516e-13 as=2.516e-13 pd=2.16e-06 ps=2.16e-06 m=1
XN3 net4 B2_age_XN3 VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 ad=2.516e-13 as=2.516e-13 pd=2.16e-06 ps=2.16e-06 m=1
XN2 Y B1_age_XN2 net4 VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 ad=2.516e-13 as=2.516e-13 pd=2.16e-06 ps=2.16e-06 m=1
XN1 net2 A2_age_XN1 VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 ad=2.516e-13 as=2.516e-13 pd=2.16e-06 ps=2.16e-06 m=1
XN0 Y A1_age_XN0 net2 VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 ad=2.516e-13 as=2.516e-13 pd=2.16e-06 ps=2.16e-06 m=1
Vnbti_XP2 C1_age_XP2 C1 DC 0.0315617694
Vnbti_XP4 B2_age_XP4 B2 DC 0.0315617694
Vnbti_XP1 B1_age_XP1 B1 DC 0.0315617694
Vnbti_XP3 A2_age_XP3 A2 DC 0.0315617694
Vnbti_XP0 A1_age_XP0 A1 DC 0.0315617694
Vpbti_XN4 C1_age_XN4 C1 DC -0.0299887601
Vpbti_XN3 B2_age_XN3 B2 DC -0.0299887601
Vpbti_XN2 B1_age_XN2 B1 DC -0.0299887601
Vpbti_XN1 A2_age_XN1 A2 DC -0.0299887601
Vpbti_XN0 A1_age_XN0 A1 DC -0.0299887601
.ends
