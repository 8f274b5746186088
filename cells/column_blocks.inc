* column top level, analog blocks around the cores: drivers, level shifters, adapt driver, bias,
* buffer and wire loads, shared by the column and by the one-core testbench rig

* logic buffers and level shifters, one for each analog control line
XdSEL0 D_SEL0 L_SEL0 VDDD VSS logic_buffer
XsSEL0 D_SEL0 SEL0 SEL0_B VDDD VDDA VSS level_shifter
XdSEL1 D_SEL1 L_SEL1 VDDD VSS logic_buffer
XsSEL1 D_SEL1 SEL1 SEL1_B VDDD VDDA VSS level_shifter
XdSEL2 D_SEL2 L_SEL2 VDDD VSS logic_buffer
XsSEL2 D_SEL2 SEL2 SEL2_B VDDD VDDA VSS level_shifter
XdSEL3 D_SEL3 L_SEL3 VDDD VSS logic_buffer
XsSEL3 D_SEL3 SEL3 SEL3_B VDDD VDDA VSS level_shifter
XdSEL4 D_SEL4 L_SEL4 VDDD VSS logic_buffer
XsSEL4 D_SEL4 SEL4 SEL4_B VDDD VDDA VSS level_shifter
XdSEL5 D_SEL5 L_SEL5 VDDD VSS logic_buffer
XsSEL5 D_SEL5 SEL5 SEL5_B VDDD VDDA VSS level_shifter
XdSEL6 D_SEL6 L_SEL6 VDDD VSS logic_buffer
XsSEL6 D_SEL6 SEL6 SEL6_B VDDD VDDA VSS level_shifter
XdSEL7 D_SEL7 L_SEL7 VDDD VSS logic_buffer
XsSEL7 D_SEL7 SEL7 SEL7_B VDDD VDDA VSS level_shifter
XdSEL8 D_SEL8 L_SEL8 VDDD VSS logic_buffer
XsSEL8 D_SEL8 SEL8 SEL8_B VDDD VDDA VSS level_shifter
XdSEL9 D_SEL9 L_SEL9 VDDD VSS logic_buffer
XsSEL9 D_SEL9 SEL9 SEL9_B VDDD VDDA VSS level_shifter
XdSEL10 D_SEL10 L_SEL10 VDDD VSS logic_buffer
XsSEL10 D_SEL10 SEL10 SEL10_B VDDD VDDA VSS level_shifter
XdSEL11 D_SEL11 L_SEL11 VDDD VSS logic_buffer
XsSEL11 D_SEL11 SEL11 SEL11_B VDDD VDDA VSS level_shifter
XdSEL12 D_SEL12 L_SEL12 VDDD VSS logic_buffer
XsSEL12 D_SEL12 SEL12 SEL12_B VDDD VDDA VSS level_shifter
XdSEL13 D_SEL13 L_SEL13 VDDD VSS logic_buffer
XsSEL13 D_SEL13 SEL13 SEL13_B VDDD VDDA VSS level_shifter
XdSEL14 D_SEL14 L_SEL14 VDDD VSS logic_buffer
XsSEL14 D_SEL14 SEL14 SEL14_B VDDD VDDA VSS level_shifter
XdSEL15 D_SEL15 L_SEL15 VDDD VSS logic_buffer
XsSEL15 D_SEL15 SEL15 SEL15_B VDDD VDDA VSS level_shifter
XdRST0 D_RST0 L_RST0 VDDD VSS logic_buffer
XsRST0 D_RST0 RST0 RST0_B VDDD VDDA VSS level_shifter_high
XdRST1 D_RST1 L_RST1 VDDD VSS logic_buffer
XsRST1 D_RST1 RST1 RST1_B VDDD VDDA VSS level_shifter_high
XdRST2 D_RST2 L_RST2 VDDD VSS logic_buffer
XsRST2 D_RST2 RST2 RST2_B VDDD VDDA VSS level_shifter_high
XdRST3 D_RST3 L_RST3 VDDD VSS logic_buffer
XsRST3 D_RST3 RST3 RST3_B VDDD VDDA VSS level_shifter_high
XdRST4 D_RST4 L_RST4 VDDD VSS logic_buffer
XsRST4 D_RST4 RST4 RST4_B VDDD VDDA VSS level_shifter_high
XdRST5 D_RST5 L_RST5 VDDD VSS logic_buffer
XsRST5 D_RST5 RST5 RST5_B VDDD VDDA VSS level_shifter_high
XdRST6 D_RST6 L_RST6 VDDD VSS logic_buffer
XsRST6 D_RST6 RST6 RST6_B VDDD VDDA VSS level_shifter_high
XdRST7 D_RST7 L_RST7 VDDD VSS logic_buffer
XsRST7 D_RST7 RST7 RST7_B VDDD VDDA VSS level_shifter_high
XdRST8 D_RST8 L_RST8 VDDD VSS logic_buffer
XsRST8 D_RST8 RST8 RST8_B VDDD VDDA VSS level_shifter_high
XdRST9 D_RST9 L_RST9 VDDD VSS logic_buffer
XsRST9 D_RST9 RST9 RST9_B VDDD VDDA VSS level_shifter_high
XdRST10 D_RST10 L_RST10 VDDD VSS logic_buffer
XsRST10 D_RST10 RST10 RST10_B VDDD VDDA VSS level_shifter_high
XdRST11 D_RST11 L_RST11 VDDD VSS logic_buffer
XsRST11 D_RST11 RST11 RST11_B VDDD VDDA VSS level_shifter_high
XdRST12 D_RST12 L_RST12 VDDD VSS logic_buffer
XsRST12 D_RST12 RST12 RST12_B VDDD VDDA VSS level_shifter_high
XdRST13 D_RST13 L_RST13 VDDD VSS logic_buffer
XsRST13 D_RST13 RST13 RST13_B VDDD VDDA VSS level_shifter_high
XdRST14 D_RST14 L_RST14 VDDD VSS logic_buffer
XsRST14 D_RST14 RST14 RST14_B VDDD VDDA VSS level_shifter_high
XdRST15 D_RST15 L_RST15 VDDD VSS logic_buffer
XsRST15 D_RST15 RST15 RST15_B VDDD VDDA VSS level_shifter_high
XdADAPT D_ADAPT L_ADAPT VDDD VSS logic_buffer
XsADAPT D_ADAPT ADAPT ADAPT_B VDDD VDDA VSS level_shifter
XdBIAS_EN D_BIAS_EN L_BIAS_EN VDDD VSS logic_buffer
XsBIAS_EN D_BIAS_EN BIAS_EN BIAS_EN_B VDDD VDDA VSS level_shifter
XdBLANK D_BLANK L_BLANK VDDD VSS logic_buffer
XsBLANK D_BLANK BLANK BLANK_B VDDD VDDA VSS level_shifter_high

* adapt switch gates, held at an off level below VDDA in power-down
Xadapt ADAPT ADAPT_OFF VDDA VSS adapt_driver

* bias and column buffer
Xbias VDDA VSS BIAS_EN BIAS_EN_B VAMP VBP VBN bias
Xbuf COL AOUT VRST BLANK BLANK_B VBP VBN VDDA VSS buffer

* wire loads between blocks: column line, bias lines, control lines
XwCOL COL VSS cparasitic c=60f
XwAMP VAMP VSS cparasitic c=100f
XwBP VBP VSS cparasitic c=100f
XwBN VBN VSS cparasitic c=20f
XwSEL0 SEL0 VSS cparasitic c=15f
XwSEL1 SEL1 VSS cparasitic c=15f
XwSEL2 SEL2 VSS cparasitic c=15f
XwSEL3 SEL3 VSS cparasitic c=15f
XwSEL4 SEL4 VSS cparasitic c=15f
XwSEL5 SEL5 VSS cparasitic c=15f
XwSEL6 SEL6 VSS cparasitic c=15f
XwSEL7 SEL7 VSS cparasitic c=15f
XwSEL8 SEL8 VSS cparasitic c=15f
XwSEL9 SEL9 VSS cparasitic c=15f
XwSEL10 SEL10 VSS cparasitic c=15f
XwSEL11 SEL11 VSS cparasitic c=15f
XwSEL12 SEL12 VSS cparasitic c=15f
XwSEL13 SEL13 VSS cparasitic c=15f
XwSEL14 SEL14 VSS cparasitic c=15f
XwSEL15 SEL15 VSS cparasitic c=15f
XwRST0 RST0 VSS cparasitic c=15f
XwRST1 RST1 VSS cparasitic c=15f
XwRST2 RST2 VSS cparasitic c=15f
XwRST3 RST3 VSS cparasitic c=15f
XwRST4 RST4 VSS cparasitic c=15f
XwRST5 RST5 VSS cparasitic c=15f
XwRST6 RST6 VSS cparasitic c=15f
XwRST7 RST7 VSS cparasitic c=15f
XwRST8 RST8 VSS cparasitic c=15f
XwRST9 RST9 VSS cparasitic c=15f
XwRST10 RST10 VSS cparasitic c=15f
XwRST11 RST11 VSS cparasitic c=15f
XwRST12 RST12 VSS cparasitic c=15f
XwRST13 RST13 VSS cparasitic c=15f
XwRST14 RST14 VSS cparasitic c=15f
XwRST15 RST15 VSS cparasitic c=15f
XwADAPT ADAPT VSS cparasitic c=15f
XwADAPT_OFF ADAPT_OFF VSS cparasitic c=15f
XwBIAS_EN BIAS_EN VSS cparasitic c=15f
XwBLANK BLANK VSS cparasitic c=15f
