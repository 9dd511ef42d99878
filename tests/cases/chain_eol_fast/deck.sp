* icwear timed path eol_fast_1p32V_m40C from the aged netlists beside it
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_ff
.include "sg13g2_inv_1.sp"
.include "sg13g2_a221oi_1.sp"
.include "sg13g2_mux4_1.sp"
.include "sg13g2_xnor2_1.sp"
.include "sg13g2_buf_8.sp"
.include "sg13g2_nor2b_1.sp"
.temp -40.0
.option sparse method=gear reltol=1e-4 noopiter
Vvdd VDD 0 1.32
Vvss VSS 0 0
Vin in 0 pwl(0 0 5e-11 0 2.16666667e-10 1.32 2.21666667e-09 1.32 2.38333333e-09 0)
Xstage1 n1 in VDD VSS sg13g2_inv_1
Xstage2 n2 VDD n1 VDD VSS VSS VDD VSS sg13g2_a221oi_1
Xstage2_copy1 stage2_copy1_y VDD n1 VDD VSS VSS VDD VSS sg13g2_a221oi_1
Xstage2_copy2 stage2_copy2_y VDD n1 VDD VSS VSS VDD VSS sg13g2_a221oi_1
Xstage3 n3 VDD VSS VSS VSS n2 VSS VDD VSS sg13g2_mux4_1
Xstage3_copy1 stage3_copy1_x VDD VSS VSS VSS n2 VSS VDD VSS sg13g2_mux4_1
Xstage3_copy2 stage3_copy2_x VDD VSS VSS VSS n2 VSS VDD VSS sg13g2_mux4_1
Xstage4 n4 n3 VDD VDD VSS sg13g2_xnor2_1
Xstage4_copy1 stage4_copy1_y n3 VDD VDD VSS sg13g2_xnor2_1
Xstage4_copy2 stage4_copy2_y n3 VDD VDD VSS sg13g2_xnor2_1
Xstage5 n5 n4 VDD VSS sg13g2_buf_8
Xstage5_copy1 stage5_copy1_x n4 VDD VSS sg13g2_buf_8
Xstage5_copy2 stage5_copy2_x n4 VDD VSS sg13g2_buf_8
Xstage6 out VSS n5 VDD VSS sg13g2_nor2b_1
Xstage6_copy1 stage6_copy1_y VSS n5 VDD VSS sg13g2_nor2b_1
Xstage6_copy2 stage6_copy2_y VSS n5 VDD VSS sg13g2_nor2b_1
Cside_stage2_copy1_y stage2_copy1_y 0 2.363961e-14
Cside_stage2_copy2_y stage2_copy2_y 0 2.363961e-14
Cside_stage3_copy1_x stage3_copy1_x 0 1.674261e-14
Cside_stage3_copy2_x stage3_copy2_x 0 1.674261e-14
Cside_stage4_copy1_y stage4_copy1_y 0 2.364336e-14
Cside_stage4_copy2_y stage4_copy2_y 0 2.364336e-14
Cside_stage5_copy1_x stage5_copy1_x 0 6.74724e-15
Cside_stage5_copy2_x stage5_copy2_x 0 6.74724e-15
Cside_stage6_copy1_y stage6_copy1_y 0 5e-14
Cside_stage6_copy2_y stage6_copy2_y 0 5e-14
Cload out 0 5e-14
.end
