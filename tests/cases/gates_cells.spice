* stand-in for sg13g2_stdcell.spice: the kit's pin order, bodies left out
.subckt sg13g2_buf_1 X A VDD VSS
.ends
.subckt sg13g2_inv_1 Y A VDD VSS
.ends
.subckt sg13g2_nand2_1 Y A B
+ VDD VSS
.ends
.subckt sg13g2_dfrbpq_1 Q CLK D RESET_B VDD VSS
.ends
.subckt sg13g2_tiehi L_HI VDD VSS
.ends
.subckt sg13g2_fill_1 VDD VSS
.ends
