* aged by icwear from profile tests/cases/eol_pbti.toml (sha256 2a87d1ebcd40569917653baa65abee31aa5eefb61291d99966f3f1a830fd3104)
* lifetime 10 y, mission 125 degC 1.32 V
* input probabilities A=0.5
* NBTI on every PMOS, duty the probability of a low gate; PBTI on every NMOS, duty the probability of a high gate
* XN0 duty 0.500000 shift 29.988760 mV
* XN1 duty 0.500000 shift 29.988760 mV
* XP1 duty 0.500000 shift 31.561769 mV
* XP0 duty 0.500000 shift 31.561769 mV
.subckt sg13g2_buf_8 X A VDD VSS
XN0 net1 A_age_XN0 VSS VSS sg13_lv_nmos w=2.22u l=130.00n ng=3 ad=5.328e-13 as=5.328e-13 pd=4.4e-06 ps=4.4e-06 m=1
XN1 X net1_age_XN1 VSS VSS sg13_lv_nmos w=5.92u l=130.00n ng=8 ad=1.125e-12 as=1.347e-12 pd=8.96e-06 ps=1.104e-05 m=1
XP1 X net1_age_XP1 VDD VDD sg13_lv_pmos w=8.96u l=130.00n ng=8 ad=1.702e-12 as=2.038e-12 pd=1.2e-05 ps=1.484e-05 m=1
XP0 net1 A_age_XP0 VDD VDD sg13_lv_pmos w=3.36u l=130.00n ng=3 ad=8.064e-13 as=8.064e-13 pd=5.92e-06 ps=5.92e-06 m=1
Vpbti_XN0 A_age_XN0 A DC -0.0299887601
Vpbti_XN1 net1_age_XN1 net1 DC -0.0299887601
Vnbti_XP1 net1_age_XP1 net1 DC 0.0315617694
Vnbti_XP0 A_age_XP0 A DC 0.0315617694
.ends
