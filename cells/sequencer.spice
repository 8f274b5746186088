* Scan sequencer, RTL run by Icarus Verilog inside ngspice d_cosim

.subckt sequencer CLK RST_N EN SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SEL8 SEL9 SEL10 SEL11
+ SEL12 SEL13 SEL14 SEL15 RST0 RST1 RST2 RST3 RST4 RST5 RST6 RST7 RST8 RST9
+ RST10 RST11 RST12 RST13 RST14 RST15 ADAPT BIAS_EN BLANK VALID PIX0 PIX1
+ PIX2 PIX3 FRAME VDDD

* Input bridges
* VDDD is an input too, so that the lines fall when it is removed
Ainputs [CLK RST_N EN VDDD] [d_clk d_rst_n d_en d_vddd] sequencer_in
.model sequencer_in adc_bridge in_low={vddd/2} in_high={vddd/2}

* d_cosim holds its outputs at 0 until the first time step, so the outputs
* that are high in reset come out of the wrapper inverted and are inverted
* back here with ~.
* A deck must start with RST_N or EN low. Otherwise the flops stay X, and
* d_cosim never reports an output that is X from the start.
* The Verilog runs only once per ngspice process, so a deck holds a single
* analysis (an op before the tran leaves the tran without the RTL).
Acore [d_vddd d_clk d_rst_n d_en]
+ [d_sel0 d_sel1 d_sel2 d_sel3 d_sel4 d_sel5 d_sel6 d_sel7 d_sel8 d_sel9
+ d_sel10 d_sel11 d_sel12 d_sel13 d_sel14 d_sel15 ~d_rst0 ~d_rst1 ~d_rst2
+ ~d_rst3 ~d_rst4 ~d_rst5 ~d_rst6 ~d_rst7 ~d_rst8 ~d_rst9 ~d_rst10 ~d_rst11
+ ~d_rst12 ~d_rst13 ~d_rst14 ~d_rst15 ~d_adapt ~d_bias_en ~d_blank d_valid
+ d_pix0 d_pix1 d_pix2 d_pix3 d_frame]
+ sequencer_core
.model sequencer_core d_cosim simulation="ivlng"
+ sim_args=["$ROOT/build/rtl/sequencer.vvp"]

* Output bridges on the logic supply
Aoutputs [d_sel0 d_sel1 d_sel2 d_sel3 d_sel4 d_sel5 d_sel6 d_sel7 d_sel8 d_sel9
+ d_sel10 d_sel11 d_sel12 d_sel13 d_sel14 d_sel15 d_rst0 d_rst1 d_rst2 d_rst3
+ d_rst4 d_rst5 d_rst6 d_rst7 d_rst8 d_rst9 d_rst10 d_rst11 d_rst12 d_rst13
+ d_rst14 d_rst15 d_adapt d_bias_en d_blank d_valid d_pix0 d_pix1 d_pix2
+ d_pix3 d_frame]
+ [SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SEL8 SEL9 SEL10 SEL11 SEL12 SEL13
+ SEL14 SEL15 RST0 RST1 RST2 RST3 RST4 RST5 RST6 RST7 RST8 RST9 RST10 RST11
+ RST12 RST13 RST14 RST15 ADAPT BIAS_EN BLANK VALID PIX0 PIX1 PIX2 PIX3 FRAME]
+ sequencer_out
.model sequencer_out dac_bridge out_low=0 out_high={vddd} out_undef={vddd/2}
+ t_rise=0.1n t_fall=0.1n

.ends sequencer
