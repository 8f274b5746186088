* Starting hints for the operating point
* Every deck starts with the resets held, no pixel selected and the column biased, adapting and
* blanked. Under some mismatch draws of the spread deck Newton could not settle the 35
* cross-coupled level shifters from zero, or settled the bias in its state without current, and
* the operating point failed or collapsed at typ and slow. These hints only guide the first
* Newton steps (design notes, A fall of light).

* level shifters at their logic states
.nodeset v(RST0)={vdd} v(RST0_B)=0 v(SEL0)=0 v(SEL0_B)={vdd}
.nodeset v(RST1)={vdd} v(RST1_B)=0 v(SEL1)=0 v(SEL1_B)={vdd}
.nodeset v(RST2)={vdd} v(RST2_B)=0 v(SEL2)=0 v(SEL2_B)={vdd}
.nodeset v(RST3)={vdd} v(RST3_B)=0 v(SEL3)=0 v(SEL3_B)={vdd}
.nodeset v(RST4)={vdd} v(RST4_B)=0 v(SEL4)=0 v(SEL4_B)={vdd}
.nodeset v(RST5)={vdd} v(RST5_B)=0 v(SEL5)=0 v(SEL5_B)={vdd}
.nodeset v(RST6)={vdd} v(RST6_B)=0 v(SEL6)=0 v(SEL6_B)={vdd}
.nodeset v(RST7)={vdd} v(RST7_B)=0 v(SEL7)=0 v(SEL7_B)={vdd}
.nodeset v(RST8)={vdd} v(RST8_B)=0 v(SEL8)=0 v(SEL8_B)={vdd}
.nodeset v(RST9)={vdd} v(RST9_B)=0 v(SEL9)=0 v(SEL9_B)={vdd}
.nodeset v(RST10)={vdd} v(RST10_B)=0 v(SEL10)=0 v(SEL10_B)={vdd}
.nodeset v(RST11)={vdd} v(RST11_B)=0 v(SEL11)=0 v(SEL11_B)={vdd}
.nodeset v(RST12)={vdd} v(RST12_B)=0 v(SEL12)=0 v(SEL12_B)={vdd}
.nodeset v(RST13)={vdd} v(RST13_B)=0 v(SEL13)=0 v(SEL13_B)={vdd}
.nodeset v(RST14)={vdd} v(RST14_B)=0 v(SEL14)=0 v(SEL14_B)={vdd}
.nodeset v(RST15)={vdd} v(RST15_B)=0 v(SEL15)=0 v(SEL15_B)={vdd}
.nodeset v(ADAPT)={vdd} v(ADAPT_B)=0 v(BIAS_EN)={vdd} v(BIAS_EN_B)=0 v(BLANK)={vdd} v(BLANK_B)=0

* bias near its levels at every corner
.nodeset v(VAMP)={vdd-0.6} v(VBP)={vdd-0.7} v(VBN)=0.55 v(xbias.vng)=0.48 v(xbias.vpg)={vdd-0.6}
