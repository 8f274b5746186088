* column top level, logic part: the sequencer and the logic outputs on VDDD
* Included inside the column subcircuit, and at the top level of the column testbenches.

* sequencer
Xseq CLK RST_N EN L_SEL0 L_SEL1 L_SEL2 L_SEL3 L_SEL4 L_SEL5 L_SEL6 L_SEL7 L_SEL8 L_SEL9
+ L_SEL10 L_SEL11 L_SEL12 L_SEL13 L_SEL14 L_SEL15 L_RST0 L_RST1 L_RST2 L_RST3 L_RST4
+ L_RST5 L_RST6 L_RST7 L_RST8 L_RST9 L_RST10 L_RST11 L_RST12 L_RST13 L_RST14 L_RST15
+ L_ADAPT L_BIAS_EN L_BLANK L_VALID L_PIX0 L_PIX1 L_PIX2 L_PIX3 L_FRAME VDDD sequencer

* logic outputs on VDDD
.include logic_outputs.inc
