* aged by icwear from profile tests/cases/eol_pbti.toml (sha256 2a87d1ebcd40569917653baa65abee31aa5eefb61291d99966f3f1a830fd3104)
* lifetime 10 y, mission 125 degC 1.32 V
* input probabilities A0=0.5 A1=0.5 A2=0.5 A3=0.5 S0=0.5 S1=0.5
* NBTI on every PMOS, duty the probability of a low gate; PBTI on every NMOS, duty the probability of a high gate
* XN12 duty 0.500000 shift 29.988760 mV
* XN2 duty 0.500000 shift 29.988760 mV
* XN3 duty 0.500000 shift 29.988760 mV
* XN6 duty 0.500000 shift 29.988760 mV
* XN11 duty 0.500000 shift 29.988760 mV
* XN10 duty 0.500000 shift 29.988760 mV
* XN9 duty 0.500000 shift 29.988760 mV
* XN8 duty 0.500000 shift 29.988760 mV
* XN7 duty 0.500000 shift 29.988760 mV
* XN5 duty 0.500000 shift 29.988760 mV
* XN4 duty 0.500000 shift 29.988760 mV
* XN1 duty 0.500000 shift 29.988760 mV
* XN0 duty 0.500000 shift 29.988760 mV
* XP6 duty 0.500000 shift 31.561769 mV
* XP11 duty 0.500000 shift 31.561769 mV
* XP12 duty 0.500000 shift 31.561769 mV
* XP10 duty 0.500000 shift 31.561769 mV
* XP9 duty 0.500000 shift 31.561769 mV
* XP8 duty 0.500000 shift 31.561769 mV
* XP7 duty 0.500000 shift 31.561769 mV
* XP2 duty 0.500000 shift 31.561769 mV
* XP3 duty 0.500000 shift 31.561769 mV
* XP1 duty 0.500000 shift 31.561769 mV
* XP0 duty 0.500000 shift 31.561769 mV
* XP5 duty 0.500000 shift 31.561769 mV
* XP4 duty 0.500000 shift 31.561769 mV
.subckt sg13g2_mux4_1 X A0 A1 A2 A3 S0 S1 VDD VSS
XN12 X Xb_age_XN12 VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 ad=2.516e-13 as=2.516e-13 pd=2.16e-06 ps=2.16e-06 m=1
XN2 low S0b_age_XN2 net7 VSS sg13_lv_nmos w=640.00n l=130.00n ng=1 ad=2.176e-13 as=2.176e-13 pd=1.96e-06 ps=1.96e-06 m=1
XN3 net7 A0_age_XN3 VSS VSS sg13_lv_nmos w=640.00n l=130.00n ng=1 ad=2.176e-13 as=2.176e-13 pd=1.96e-06 ps=1.96e-06 m=1
XN6 low S1b_age_XN6 Xb VSS sg13_lv_nmos w=640.00n l=130.00n ng=1 ad=2.176e-13 as=2.176e-13 pd=1.96e-06 ps=1.96e-06 m=1
XN11 high S1_age_XN11 Xb VSS sg13_lv_nmos w=640.00n l=130.00n ng=1 ad=2.176e-13 as=2.176e-13 pd=1.96e-06 ps=1.96e-06 m=1
XN10 net4 A3_age_XN10 VSS VSS sg13_lv_nmos w=640.00n l=130.00n ng=1 ad=2.176e-13 as=2.176e-13 pd=1.96e-06 ps=1.96e-06 m=1
XN9 high S0_age_XN9 net4 VSS sg13_lv_nmos w=640.00n l=130.00n ng=1 ad=2.176e-13 as=2.176e-13 pd=1.96e-06 ps=1.96e-06 m=1
XN8 net6 A2_age_XN8 VSS VSS sg13_lv_nmos w=640.00n l=130.00n ng=1 ad=2.176e-13 as=2.176e-13 pd=1.96e-06 ps=1.96e-06 m=1
XN7 high S0b_age_XN7 net6 VSS sg13_lv_nmos w=640.00n l=130.00n ng=1 ad=2.176e-13 as=2.176e-13 pd=1.96e-06 ps=1.96e-06 m=1
XN5 net2 A1_age_XN5 VSS VSS sg13_lv_nmos w=640.00n l=130.00n ng=1 ad=2.176e-13 as=2.176e-13 pd=1.96e-06 ps=1.96e-06 m=1
XN4 low S0_age_XN4 net2 VSS sg13_lv_nmos w=640.00n l=130.00n ng=1 ad=2.176e-13 as=2.176e-13 pd=1.96e-06 ps=1.96e-06 m=1
XN1 S1b S1_age_XN1 VSS VSS sg13_lv_nmos w=640.00n l=130.00n ng=1 ad=2.176e-13 as=2.176e-13 pd=1.96e-06 ps=1.96e-06 m=1
XN0 S0b S0_age_XN0 VSS VSS sg13_lv_nmos w=640.00n l=130.00n ng=1 ad=2.176e-13 as=2.176e-13 pd=1.96e-06 ps=1.96e-06 m=1
XP6 low S1_age_XP6 Xb VDD sg13_lv_pmos w=1.000u l=130.00n ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68e-06 ps=2.68e-06 m=1
XP11 high S1b_age_XP11 Xb VDD sg13_lv_pmos w=1.000u l=130.00n ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68e-06 ps=2.68e-06 m=1
XP12 X Xb_age_XP12 VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 ad=3.808e-13 as=3.808e-13 pd=2.92e-06 ps=2.92e-06 m=1
XP10 high S0b_age_XP10 net3 VDD sg13_lv_pmos w=1.000u l=130.00n ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68e-06 ps=2.68e-06 m=1
XP9 net3 A3_age_XP9 VDD VDD sg13_lv_pmos w=1.000u l=130.00n ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68e-06 ps=2.68e-06 m=1
XP8 high S0_age_XP8 net5 VDD sg13_lv_pmos w=1.000u l=130.00n ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68e-06 ps=2.68e-06 m=1
XP7 net5 A2_age_XP7 VDD VDD sg13_lv_pmos w=1.000u l=130.00n ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68e-06 ps=2.68e-06 m=1
XP2 net8 A0_age_XP2 VDD VDD sg13_lv_pmos w=1.000u l=130.00n ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68e-06 ps=2.68e-06 m=1
XP3 low S0_age_XP3 net8 VDD sg13_lv_pmos w=1.000u l=130.00n ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68e-06 ps=2.68e-06 m=1
XP1 S1b S1_age_XP1 VDD VDD sg13_lv_pmos w=1.000u l=130.00n ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68e-06 ps=2.68e-06 m=1
XP0 S0b S0_age_XP0 VDD VDD sg13_lv_pmos w=1.000u l=130.00n ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68e-06 ps=2.68e-06 m=1
XP5 low S0b_age_XP5 net1 VDD sg13_lv_pmos w=1.000u l=130.00n ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68e-06 ps=2.68e-06 m=1
XP4 net1 A1_age_XP4 VDD VDD sg13_lv_pmos w=1.000u l=130.00n ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68e-06 ps=2.68e-06 m=1
Vpbti_XN12 Xb_age_XN12 Xb DC -0.0299887601
Vpbti_XN2 S0b_age_XN2 S0b DC -0.0299887601
Vpbti_XN3 A0_age_XN3 A0 DC -0.0299887601
Vpbti_XN6 S1b_age_XN6 S1b DC -0.0299887601
Vpbti_XN11 S1_age_XN11 S1 DC -0.0299887601
Vpbti_XN10 A3_age_XN10 A3 DC -0.0299887601
Vpbti_XN9 S0_age_XN9 S0 DC -0.0299887601
Vpbti_XN8 A2_age_XN8 A2 DC -0.0299887601
Vpbti_XN7 S0b_age_XN7 S0b DC -0.0299887601
Vpbti_XN5 A1_age_XN5 A1 DC -0.0299887601
Vpbti_XN4 S0_age_XN4 S0 DC -0.0299887601
Vpbti_XN1 S1_age_XN1 S1 DC -0.0299887601
Vpbti_XN0 S0_age_XN0 S0 DC -0.0299887601
Vnbti_XP6 S1_age_XP6 S1 DC 0.0315617694
Vnbti_XP11 S1b_age_XP11 S1b DC 0.0315617694
Vnbti_XP12 Xb_age_XP12 Xb DC 0.0315617694
Vnbti_XP10 S0b_age_XP10 S0b DC 0.0315617694
Vnbti_XP9 A3_age_XP9 A3 DC 0.0315617694
Vnbti_XP8 S0_age_XP8 S0 DC 0.0315617694
Vnbti_XP7 A2_age_XP7 A2 DC 0.0315617694
Vnbti_XP2 A0_age_XP2 A0 DC 0.0315617694
Vnbti_XP3 S0_age_XP3 S0 DC 0.0315617694
Vnbti_XP1 S1_age_XP1 S1 DC 0.0315617694
Vnbti_XP0 S0_age_XP0 S0 DC 0.0315617694
Vnbti_XP5 S0b_age_XP5 S0b DC 0.0315617694
Vnbti_XP4 A1_age_XP4 A1 DC 0.0315617694
.ends
