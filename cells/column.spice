* megamotioncolumn top level
.include core4.spice
.include buffer.spice
.include bias.spice
.include level_shifter.spice
.include sequencer.spice
.include logic_buffer.spice
.include adapt_driver.spice

.subckt column VDDA VDDD VSS
+ PD0 PD1 PD2 PD3 PD4 PD5 PD6 PD7 PD8 PD9 PD10 PD11 PD12 PD13 PD14 PD15
+ VRST CLK RST_N EN AOUT VALID PIX0 PIX1 PIX2 PIX3 FRAME

.include column_logic.inc
.include column_analog.inc
.ends column
