* analog part of a one-core column: one drawn core4 amid the column's own blocks and loads
.include ../cells/column_blocks.inc

* the drawn core, pixels 0 to 3
Xcore0 PD0 PD1 PD2 PD3 COL VRST RST0 RST1 RST2 RST3
+ RST0_B RST1_B RST2_B RST3_B SEL0 SEL1 SEL2 SEL3
+ SEL0_B SEL1_B SEL2_B SEL3_B ADAPT_OFF VAMP VBP VDDA VSS core4

* Slots 4 to 15: their column switches on COL, all fed by one pixel-like follower at VRST
* (one VBP unit into a 4u x 2u pMOS with its well on its source, as in buffer_blank).
XMshared_source FS_SHARED VBP VDDA VDDA sg13_hv_pmos w=2u l=4u
XMshared_follow VSS VRST FS_SHARED FS_SHARED sg13_hv_pmos w=4u l=2u
Xsw4 FS_SHARED COL SEL4 SEL4_B VDDA VSS mux_switch
Xsw5 FS_SHARED COL SEL5 SEL5_B VDDA VSS mux_switch
Xsw6 FS_SHARED COL SEL6 SEL6_B VDDA VSS mux_switch
Xsw7 FS_SHARED COL SEL7 SEL7_B VDDA VSS mux_switch
Xsw8 FS_SHARED COL SEL8 SEL8_B VDDA VSS mux_switch
Xsw9 FS_SHARED COL SEL9 SEL9_B VDDA VSS mux_switch
Xsw10 FS_SHARED COL SEL10 SEL10_B VDDA VSS mux_switch
Xsw11 FS_SHARED COL SEL11 SEL11_B VDDA VSS mux_switch
Xsw12 FS_SHARED COL SEL12 SEL12_B VDDA VSS mux_switch
Xsw13 FS_SHARED COL SEL13 SEL13_B VDDA VSS mux_switch
Xsw14 FS_SHARED COL SEL14 SEL14_B VDDA VSS mux_switch
Xsw15 FS_SHARED COL SEL15 SEL15_B VDDA VSS mux_switch
