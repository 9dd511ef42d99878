* icwear mapped path of adder4 at eol_fast_1p32V_m40C from the aged netlists beside it
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_ff
.include "sg13g2_inv_1.sp"
.include "sg13g2_nor2b_1.sp"
.include "sg13g2_xnor2_1.sp"
.temp -40.0
.option klu method=gear reltol=1e-4 noopiter
Vvdd VDD 0 1.32
Vvss VSS 0 0
Vin n_a_0_ 0 pwl(0 0 5e-11 0 2.16666667e-10 1.32 2.21666667e-09 1.32 2.38333333e-09 0)
X_28_ n__03_ n_a_0_ VDD VSS sg13g2_inv_1
X_33_ n__08_ n__03_ VSS VDD VSS sg13g2_nor2b_1
X_34_ n__09_ n__03_ VSS VDD VSS sg13g2_xnor2_1
X_35_ n__10_ VSS n__09_ VDD VSS sg13g2_nor2b_1
X_54_ n_sum_0_ VSS n__09_ VDD VSS sg13g2_xnor2_1
X_36_ n__11_ n__10_ VDD VSS sg13g2_inv_1
X_37_ n__12_ VSS n__11_ VDD VSS sg13g2_nor2b_1
X_39_ n__14_ n__12_ VDD VDD VSS sg13g2_nor2b_1
X_53_ n_sum_1_ n__12_ VDD VDD VSS sg13g2_xnor2_1
X_40_ n__15_ n__14_ VDD VSS sg13g2_inv_1
X_41_ n__16_ VSS n__15_ VDD VSS sg13g2_nor2b_1
X_43_ n__18_ n__16_ VDD VDD VSS sg13g2_nor2b_1
X_52_ n_sum_2_ n__16_ VDD VDD VSS sg13g2_xnor2_1
X_44_ n__19_ n__18_ VDD VSS sg13g2_inv_1
X_45_ n__20_ VSS n__19_ VDD VSS sg13g2_nor2b_1
X_47_ n__22_ n__20_ VDD VDD VSS sg13g2_nor2b_1
X_51_ n_sum_3_ n__20_ VDD VDD VSS sg13g2_xnor2_1
Cside_n__08_ n__08_ 0 2.84939e-15
Cside_n_sum_0_ n_sum_0_ 0 5e-14
Cside_n_sum_1_ n_sum_1_ 0 5e-14
Cside_n_sum_2_ n_sum_2_ 0 5e-14
Cside_n__22_ n__22_ 0 2.8814e-15
Cload n_sum_3_ 0 5e-14
.end
