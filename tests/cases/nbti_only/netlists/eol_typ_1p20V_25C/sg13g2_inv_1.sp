* aged by icwear from profile PROFILE (sha256 7b93057f9216ee4c8058c2a7fd1fac28f417f3d45061027dae88b7f8d00dbece)
* lifetime 10 y, mission 125 degC 1.32 V
* input probabilities A=0.5
* XP0 duty 0.500000 shift 31.561769 mV
.subckt sg13g2_inv_1 Y A VDD VSS
XN0 Y A VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 ad=2.516e-13 as=2.516e-13 pd=2.16e-06 ps=2.16e-06 m=1
XP0 Y A_age_XP0 VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 ad=3.808e-13 as=3.808e-13 pd=2.92e-06 ps=2.92e-06 m=1
Vnbti_XP0 A_age_XP0 A DC 0.0315617694
.ends
