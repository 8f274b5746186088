* column top level, analog part: drivers, level shifters, cores, bias, buffer and wire loads
* Included inside the column subcircuit, and at the top level of the column testbenches, so
* that the inner nets of the drawn core4 keep their names in the extracted netlist.

.include column_blocks.inc

* four drawn cores
Xcore0 PD0 PD1 PD2 PD3 COL VRST RST0 RST1 RST2 RST3
+ RST0_B RST1_B RST2_B RST3_B SEL0 SEL1 SEL2 SEL3
+ SEL0_B SEL1_B SEL2_B SEL3_B ADAPT_OFF VAMP VBP VDDA VSS core4
Xcore1 PD4 PD5 PD6 PD7 COL VRST RST4 RST5 RST6 RST7
+ RST4_B RST5_B RST6_B RST7_B SEL4 SEL5 SEL6 SEL7
+ SEL4_B SEL5_B SEL6_B SEL7_B ADAPT_OFF VAMP VBP VDDA VSS core4
Xcore2 PD8 PD9 PD10 PD11 COL VRST RST8 RST9 RST10 RST11
+ RST8_B RST9_B RST10_B RST11_B SEL8 SEL9 SEL10 SEL11
+ SEL8_B SEL9_B SEL10_B SEL11_B ADAPT_OFF VAMP VBP VDDA VSS core4
Xcore3 PD12 PD13 PD14 PD15 COL VRST RST12 RST13 RST14 RST15
+ RST12_B RST13_B RST14_B RST15_B SEL12 SEL13 SEL14 SEL15
+ SEL12_B SEL13_B SEL14_B SEL15_B ADAPT_OFF VAMP VBP VDDA VSS core4
