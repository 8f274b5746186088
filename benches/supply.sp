megamotioncolumn supply: VDDA ripple in a steady pixel's sample at the pad
.include ../cells/core4.spice
.include ../cells/bias.spice
.include ../cells/buffer.spice
.include ../cells/level_shifter.spice
.option method=gear reltol=1e-4 gshunt=1e-16 klu itl1=1000

.param iph=100p
.param hold=0
.param ripple=0
.param fripple=1.37k
.param frame=10m
.param tick={frame/128}
.param tfirst=4m
.param rfloat=1T
.csparam frame={frame}
.csparam tick={tick}
.csparam tfirst={tfirst}
.csparam fripple={fripple}

* Two copies of core, bias and buffer: the first on a VDDA that carries the ripple,
* its twin on a clean one. Both share the logic levels and the ideal references.

* supplies and references
Vdda vdda_source 0 dc {vdd} ac 1 sin({vdd} {ripple} {fripple})
Rdda vdda_source VDDA 1
Vdda_twin vdda_twin_source 0 {vdd}
Rdda_twin vdda_twin_source VDDA_TWIN 1
Vddd VDDD 0 {vddd}
Vrst vrst_source 0 1.2
Rrst vrst_source VRST 1k
Crst VRST 0 10p
Rrst_twin vrst_source VRST_TWIN 1k
Crst_twin VRST_TWIN 0 10p
Vvp_idle VP_IDLE 0 1.8
Vfs_idle FS_IDLE 0 1.9
Vvbl_idle VBL_IDLE 0 0.36

* reset of pixel 0 in logic levels
* Held from the start until tfirst when hold is 1, then a reset half a tick long ends
* every frame, one tick after the read. hold = 0 releases it for the operating point.
Vreset reset_logic 0 PWL(0 {hold*vddd} {tfirst} {hold*vddd} {tfirst+10n} 0
+ {tfirst+1*frame-tick/2} 0 {tfirst+1*frame-tick/2+10n} {vddd} {tfirst+1*frame} {vddd} {tfirst+1*frame+10n} 0
+ {tfirst+2*frame-tick/2} 0 {tfirst+2*frame-tick/2+10n} {vddd} {tfirst+2*frame} {vddd} {tfirst+2*frame+10n} 0
+ {tfirst+3*frame-tick/2} 0 {tfirst+3*frame-tick/2+10n} {vddd} {tfirst+3*frame} {vddd} {tfirst+3*frame+10n} 0
+ {tfirst+4*frame-tick/2} 0 {tfirst+4*frame-tick/2+10n} {vddd} {tfirst+4*frame} {vddd} {tfirst+4*frame+10n} 0
+ {tfirst+5*frame-tick/2} 0 {tfirst+5*frame-tick/2+10n} {vddd} {tfirst+5*frame} {vddd} {tfirst+5*frame+10n} 0
+ {tfirst+6*frame-tick/2} 0 {tfirst+6*frame-tick/2+10n} {vddd} {tfirst+6*frame} {vddd} {tfirst+6*frame+10n} 0)

* control lines through the column's level shifters, so that their high side is VDDA
* pixel 0 selected, pixels 1 to 3 held in reset, blank reference off, bias on
Xls_reset0 reset_logic RST0 RSTB0 VDDD VDDA 0 level_shifter_high
Xls_reset VDDD RST RSTB VDDD VDDA 0 level_shifter_high
Xls_select0 VDDD SEL0 SELB0 VDDD VDDA 0 level_shifter
Xls_select 0 SEL SELB VDDD VDDA 0 level_shifter
Xls_blank 0 BLANK BLANKB VDDD VDDA 0 level_shifter_high
Xls_enable VDDD BIAS_EN BIAS_ENB VDDD VDDA 0 level_shifter
Radapt ADAPTB 0 1k

* photodiodes
Cj0 PD0 0 74f
Iph0 PD0 0 dc {iph} ac 0
Cj1 PD1 0 74f
Iph1 PD1 0 {iph}
Cj2 PD2 0 74f
Iph2 PD2 0 {iph}
Cj3 PD3 0 74f
Iph3 PD3 0 {iph}

* core, bias, buffer and pad
Xcore PD0 PD1 PD2 PD3 COL VRST RST0 RST RST RST RSTB0 RSTB RSTB RSTB SEL0 SEL SEL SEL
+ SELB0 SELB SELB SELB ADAPTB VAMP VBP VDDA 0 core4
Xbias VDDA 0 BIAS_EN BIAS_ENB VAMP VBP VBN bias
Xbuf COL AOUT VRST BLANK BLANKB VBP VBN VDDA 0 buffer
Cpad AOUT 0 5p
Xesd1 VDDA AOUT 0 diodevdd_2kv
Xesd2 VDDA AOUT 0 diodevss_2kv

* the other twelve pixels of the column on VAMP, VBP and COL, and the wires between blocks
* Their amplifier and follower sources, the tail bias sources of the other three core4s and
* their deselected switches are drawn, with the far ends held at the levels of VP, VBL and
* of a follower's output.
XQp4 VP_IDLE VAMP VDDA VDDA sg13_hv_pmos w=10u l=20u
XQp5 VP_IDLE VAMP VDDA VDDA sg13_hv_pmos w=10u l=20u
XQp6 VP_IDLE VAMP VDDA VDDA sg13_hv_pmos w=10u l=20u
XQp7 VP_IDLE VAMP VDDA VDDA sg13_hv_pmos w=10u l=20u
XQp8 VP_IDLE VAMP VDDA VDDA sg13_hv_pmos w=10u l=20u
XQp9 VP_IDLE VAMP VDDA VDDA sg13_hv_pmos w=10u l=20u
XQp10 VP_IDLE VAMP VDDA VDDA sg13_hv_pmos w=10u l=20u
XQp11 VP_IDLE VAMP VDDA VDDA sg13_hv_pmos w=10u l=20u
XQp12 VP_IDLE VAMP VDDA VDDA sg13_hv_pmos w=10u l=20u
XQp13 VP_IDLE VAMP VDDA VDDA sg13_hv_pmos w=10u l=20u
XQp14 VP_IDLE VAMP VDDA VDDA sg13_hv_pmos w=10u l=20u
XQp15 VP_IDLE VAMP VDDA VDDA sg13_hv_pmos w=10u l=20u
XQg1 VBL_IDLE VAMP VDDA VDDA sg13_hv_pmos w=0.5u l=87u
XQg2 VBL_IDLE VAMP VDDA VDDA sg13_hv_pmos w=0.5u l=87u
XQg3 VBL_IDLE VAMP VDDA VDDA sg13_hv_pmos w=0.5u l=87u
XQb4 FS_IDLE VBP VDDA VDDA sg13_hv_pmos w=2u l=4u
XQb5 FS_IDLE VBP VDDA VDDA sg13_hv_pmos w=2u l=4u
XQb6 FS_IDLE VBP VDDA VDDA sg13_hv_pmos w=2u l=4u
XQb7 FS_IDLE VBP VDDA VDDA sg13_hv_pmos w=2u l=4u
XQb8 FS_IDLE VBP VDDA VDDA sg13_hv_pmos w=2u l=4u
XQb9 FS_IDLE VBP VDDA VDDA sg13_hv_pmos w=2u l=4u
XQb10 FS_IDLE VBP VDDA VDDA sg13_hv_pmos w=2u l=4u
XQb11 FS_IDLE VBP VDDA VDDA sg13_hv_pmos w=2u l=4u
XQb12 FS_IDLE VBP VDDA VDDA sg13_hv_pmos w=2u l=4u
XQb13 FS_IDLE VBP VDDA VDDA sg13_hv_pmos w=2u l=4u
XQb14 FS_IDLE VBP VDDA VDDA sg13_hv_pmos w=2u l=4u
XQb15 FS_IDLE VBP VDDA VDDA sg13_hv_pmos w=2u l=4u
XMn4 FS_IDLE SEL COL 0 sg13_hv_nmos w=0.6u l=0.5u
XMp4 FS_IDLE SELB COL VDDA sg13_hv_pmos w=0.6u l=0.5u
XMn5 FS_IDLE SEL COL 0 sg13_hv_nmos w=0.6u l=0.5u
XMp5 FS_IDLE SELB COL VDDA sg13_hv_pmos w=0.6u l=0.5u
XMn6 FS_IDLE SEL COL 0 sg13_hv_nmos w=0.6u l=0.5u
XMp6 FS_IDLE SELB COL VDDA sg13_hv_pmos w=0.6u l=0.5u
XMn7 FS_IDLE SEL COL 0 sg13_hv_nmos w=0.6u l=0.5u
XMp7 FS_IDLE SELB COL VDDA sg13_hv_pmos w=0.6u l=0.5u
XMn8 FS_IDLE SEL COL 0 sg13_hv_nmos w=0.6u l=0.5u
XMp8 FS_IDLE SELB COL VDDA sg13_hv_pmos w=0.6u l=0.5u
XMn9 FS_IDLE SEL COL 0 sg13_hv_nmos w=0.6u l=0.5u
XMp9 FS_IDLE SELB COL VDDA sg13_hv_pmos w=0.6u l=0.5u
XMn10 FS_IDLE SEL COL 0 sg13_hv_nmos w=0.6u l=0.5u
XMp10 FS_IDLE SELB COL VDDA sg13_hv_pmos w=0.6u l=0.5u
XMn11 FS_IDLE SEL COL 0 sg13_hv_nmos w=0.6u l=0.5u
XMp11 FS_IDLE SELB COL VDDA sg13_hv_pmos w=0.6u l=0.5u
XMn12 FS_IDLE SEL COL 0 sg13_hv_nmos w=0.6u l=0.5u
XMp12 FS_IDLE SELB COL VDDA sg13_hv_pmos w=0.6u l=0.5u
XMn13 FS_IDLE SEL COL 0 sg13_hv_nmos w=0.6u l=0.5u
XMp13 FS_IDLE SELB COL VDDA sg13_hv_pmos w=0.6u l=0.5u
XMn14 FS_IDLE SEL COL 0 sg13_hv_nmos w=0.6u l=0.5u
XMp14 FS_IDLE SELB COL VDDA sg13_hv_pmos w=0.6u l=0.5u
XMn15 FS_IDLE SEL COL 0 sg13_hv_nmos w=0.6u l=0.5u
XMp15 FS_IDLE SELB COL VDDA sg13_hv_pmos w=0.6u l=0.5u
XwCOL COL 0 cparasitic c=60f
XwAMP VAMP 0 cparasitic c=100f
XwBP VBP 0 cparasitic c=100f
XwBN VBN 0 cparasitic c=20f

* the twin on the clean supply
Xls_reset0_twin reset_logic RST0_TWIN RSTB0_TWIN VDDD VDDA_TWIN 0 level_shifter_high
Xls_reset_twin VDDD RST_TWIN RSTB_TWIN VDDD VDDA_TWIN 0 level_shifter_high
Xls_select0_twin VDDD SEL0_TWIN SELB0_TWIN VDDD VDDA_TWIN 0 level_shifter
Xls_select_twin 0 SEL_TWIN SELB_TWIN VDDD VDDA_TWIN 0 level_shifter
Xls_blank_twin 0 BLANK_TWIN BLANKB_TWIN VDDD VDDA_TWIN 0 level_shifter_high
Xls_enable_twin VDDD BIAS_EN_TWIN BIAS_ENB_TWIN VDDD VDDA_TWIN 0 level_shifter
Radapt_twin ADAPTB_TWIN 0 1k
Cj0_twin PD0_TWIN 0 74f
Iph0_twin PD0_TWIN 0 {iph}
Cj1_twin PD1_TWIN 0 74f
Iph1_twin PD1_TWIN 0 {iph}
Cj2_twin PD2_TWIN 0 74f
Iph2_twin PD2_TWIN 0 {iph}
Cj3_twin PD3_TWIN 0 74f
Iph3_twin PD3_TWIN 0 {iph}
Xtwin PD0_TWIN PD1_TWIN PD2_TWIN PD3_TWIN COL_TWIN VRST_TWIN RST0_TWIN RST_TWIN RST_TWIN RST_TWIN
+ RSTB0_TWIN RSTB_TWIN RSTB_TWIN RSTB_TWIN SEL0_TWIN SEL_TWIN SEL_TWIN SEL_TWIN
+ SELB0_TWIN SELB_TWIN SELB_TWIN SELB_TWIN ADAPTB_TWIN VAMP_TWIN VBP_TWIN VDDA_TWIN 0 core4
Xbias_twin VDDA_TWIN 0 BIAS_EN_TWIN BIAS_ENB_TWIN VAMP_TWIN VBP_TWIN VBN_TWIN bias
Xbuf_twin COL_TWIN AOUT_TWIN VRST_TWIN BLANK_TWIN BLANKB_TWIN VBP_TWIN VBN_TWIN VDDA_TWIN 0 buffer
Cpad_twin AOUT_TWIN 0 5p
Xesd1_twin VDDA_TWIN AOUT_TWIN 0 diodevdd_2kv
Xesd2_twin VDDA_TWIN AOUT_TWIN 0 diodevss_2kv
XQp4_twin VP_IDLE VAMP_TWIN VDDA_TWIN VDDA_TWIN sg13_hv_pmos w=10u l=20u
XQp5_twin VP_IDLE VAMP_TWIN VDDA_TWIN VDDA_TWIN sg13_hv_pmos w=10u l=20u
XQp6_twin VP_IDLE VAMP_TWIN VDDA_TWIN VDDA_TWIN sg13_hv_pmos w=10u l=20u
XQp7_twin VP_IDLE VAMP_TWIN VDDA_TWIN VDDA_TWIN sg13_hv_pmos w=10u l=20u
XQp8_twin VP_IDLE VAMP_TWIN VDDA_TWIN VDDA_TWIN sg13_hv_pmos w=10u l=20u
XQp9_twin VP_IDLE VAMP_TWIN VDDA_TWIN VDDA_TWIN sg13_hv_pmos w=10u l=20u
XQp10_twin VP_IDLE VAMP_TWIN VDDA_TWIN VDDA_TWIN sg13_hv_pmos w=10u l=20u
XQp11_twin VP_IDLE VAMP_TWIN VDDA_TWIN VDDA_TWIN sg13_hv_pmos w=10u l=20u
XQp12_twin VP_IDLE VAMP_TWIN VDDA_TWIN VDDA_TWIN sg13_hv_pmos w=10u l=20u
XQp13_twin VP_IDLE VAMP_TWIN VDDA_TWIN VDDA_TWIN sg13_hv_pmos w=10u l=20u
XQp14_twin VP_IDLE VAMP_TWIN VDDA_TWIN VDDA_TWIN sg13_hv_pmos w=10u l=20u
XQp15_twin VP_IDLE VAMP_TWIN VDDA_TWIN VDDA_TWIN sg13_hv_pmos w=10u l=20u
XQg1_twin VBL_IDLE VAMP_TWIN VDDA_TWIN VDDA_TWIN sg13_hv_pmos w=0.5u l=87u
XQg2_twin VBL_IDLE VAMP_TWIN VDDA_TWIN VDDA_TWIN sg13_hv_pmos w=0.5u l=87u
XQg3_twin VBL_IDLE VAMP_TWIN VDDA_TWIN VDDA_TWIN sg13_hv_pmos w=0.5u l=87u
XQb4_twin FS_IDLE VBP_TWIN VDDA_TWIN VDDA_TWIN sg13_hv_pmos w=2u l=4u
XQb5_twin FS_IDLE VBP_TWIN VDDA_TWIN VDDA_TWIN sg13_hv_pmos w=2u l=4u
XQb6_twin FS_IDLE VBP_TWIN VDDA_TWIN VDDA_TWIN sg13_hv_pmos w=2u l=4u
XQb7_twin FS_IDLE VBP_TWIN VDDA_TWIN VDDA_TWIN sg13_hv_pmos w=2u l=4u
XQb8_twin FS_IDLE VBP_TWIN VDDA_TWIN VDDA_TWIN sg13_hv_pmos w=2u l=4u
XQb9_twin FS_IDLE VBP_TWIN VDDA_TWIN VDDA_TWIN sg13_hv_pmos w=2u l=4u
XQb10_twin FS_IDLE VBP_TWIN VDDA_TWIN VDDA_TWIN sg13_hv_pmos w=2u l=4u
XQb11_twin FS_IDLE VBP_TWIN VDDA_TWIN VDDA_TWIN sg13_hv_pmos w=2u l=4u
XQb12_twin FS_IDLE VBP_TWIN VDDA_TWIN VDDA_TWIN sg13_hv_pmos w=2u l=4u
XQb13_twin FS_IDLE VBP_TWIN VDDA_TWIN VDDA_TWIN sg13_hv_pmos w=2u l=4u
XQb14_twin FS_IDLE VBP_TWIN VDDA_TWIN VDDA_TWIN sg13_hv_pmos w=2u l=4u
XQb15_twin FS_IDLE VBP_TWIN VDDA_TWIN VDDA_TWIN sg13_hv_pmos w=2u l=4u
XMn4_twin FS_IDLE SEL_TWIN COL_TWIN 0 sg13_hv_nmos w=0.6u l=0.5u
XMp4_twin FS_IDLE SELB_TWIN COL_TWIN VDDA_TWIN sg13_hv_pmos w=0.6u l=0.5u
XMn5_twin FS_IDLE SEL_TWIN COL_TWIN 0 sg13_hv_nmos w=0.6u l=0.5u
XMp5_twin FS_IDLE SELB_TWIN COL_TWIN VDDA_TWIN sg13_hv_pmos w=0.6u l=0.5u
XMn6_twin FS_IDLE SEL_TWIN COL_TWIN 0 sg13_hv_nmos w=0.6u l=0.5u
XMp6_twin FS_IDLE SELB_TWIN COL_TWIN VDDA_TWIN sg13_hv_pmos w=0.6u l=0.5u
XMn7_twin FS_IDLE SEL_TWIN COL_TWIN 0 sg13_hv_nmos w=0.6u l=0.5u
XMp7_twin FS_IDLE SELB_TWIN COL_TWIN VDDA_TWIN sg13_hv_pmos w=0.6u l=0.5u
XMn8_twin FS_IDLE SEL_TWIN COL_TWIN 0 sg13_hv_nmos w=0.6u l=0.5u
XMp8_twin FS_IDLE SELB_TWIN COL_TWIN VDDA_TWIN sg13_hv_pmos w=0.6u l=0.5u
XMn9_twin FS_IDLE SEL_TWIN COL_TWIN 0 sg13_hv_nmos w=0.6u l=0.5u
XMp9_twin FS_IDLE SELB_TWIN COL_TWIN VDDA_TWIN sg13_hv_pmos w=0.6u l=0.5u
XMn10_twin FS_IDLE SEL_TWIN COL_TWIN 0 sg13_hv_nmos w=0.6u l=0.5u
XMp10_twin FS_IDLE SELB_TWIN COL_TWIN VDDA_TWIN sg13_hv_pmos w=0.6u l=0.5u
XMn11_twin FS_IDLE SEL_TWIN COL_TWIN 0 sg13_hv_nmos w=0.6u l=0.5u
XMp11_twin FS_IDLE SELB_TWIN COL_TWIN VDDA_TWIN sg13_hv_pmos w=0.6u l=0.5u
XMn12_twin FS_IDLE SEL_TWIN COL_TWIN 0 sg13_hv_nmos w=0.6u l=0.5u
XMp12_twin FS_IDLE SELB_TWIN COL_TWIN VDDA_TWIN sg13_hv_pmos w=0.6u l=0.5u
XMn13_twin FS_IDLE SEL_TWIN COL_TWIN 0 sg13_hv_nmos w=0.6u l=0.5u
XMp13_twin FS_IDLE SELB_TWIN COL_TWIN VDDA_TWIN sg13_hv_pmos w=0.6u l=0.5u
XMn14_twin FS_IDLE SEL_TWIN COL_TWIN 0 sg13_hv_nmos w=0.6u l=0.5u
XMp14_twin FS_IDLE SELB_TWIN COL_TWIN VDDA_TWIN sg13_hv_pmos w=0.6u l=0.5u
XMn15_twin FS_IDLE SEL_TWIN COL_TWIN 0 sg13_hv_nmos w=0.6u l=0.5u
XMp15_twin FS_IDLE SELB_TWIN COL_TWIN VDDA_TWIN sg13_hv_pmos w=0.6u l=0.5u
XwCOL_twin COL_TWIN 0 cparasitic c=60f
XwAMP_twin VAMP_TWIN 0 cparasitic c=100f
XwBP_twin VBP_TWIN 0 cparasitic c=100f
XwBN_twin VBN_TWIN 0 cparasitic c=20f

* DC paths for the operating point
* VFB and the released VS have no DC path above femtoamps. 10 Tohm across each diode pair
* and 1 Tohm from VS0 to VRST give them one, and both act below 1 Hz. With 100 Tohm the
* junctions of the reset switch leave VS0 130 mV under VRST, so 100 Tohm is kept for the
* transient alone, where VS0 starts from its reset.
Rpair0 xcore.xpix0.xrec.va xcore.xpix0.xrec.vfb 10T
Rpair1 xcore.xpix1.xrec.va xcore.xpix1.xrec.vfb 10T
Rpair2 xcore.xpix2.xrec.va xcore.xpix2.xrec.vfb 10T
Rpair3 xcore.xpix3.xrec.va xcore.xpix3.xrec.vfb 10T
Rfloat xcore.xpix0.vs VRST {rfloat}
Rpair0_twin xtwin.xpix0.xrec.va xtwin.xpix0.xrec.vfb 10T
Rpair1_twin xtwin.xpix1.xrec.va xtwin.xpix1.xrec.vfb 10T
Rpair2_twin xtwin.xpix2.xrec.va xtwin.xpix2.xrec.vfb 10T
Rpair3_twin xtwin.xpix3.xrec.va xtwin.xpix3.xrec.vfb 10T
Rfloat_twin xtwin.xpix0.vs VRST_TWIN {rfloat}

* test current into VS0 for the kick back onto VPF
Ivs 0 xcore.xpix0.vs dc 0 ac 0


.control
set num_threads=1

* Frame combination
* A sample is the change of VS0 over one frame, read at the pad one tick before its reset
* closes, and the reset lasts half a tick. With the reset released, the ripple moves VS0 by
* W and AOUT by A. The reset freezes VS0 and kicks VPF by beta times its step. The low-pass
* stage leaves r = exp(-T/tau) of the kick after a frame, and VS0 follows the recovery with
* alpha, so successive samples decay by p = r + ab (1 - r). With z = exp(j theta), the
* samples carry the aliased phasor
*   P = A + G0 W exp(j w d) (ab (1 - r) - exp(j w h) (1 - r/z)) / (z - p)
* with d one tick, h half a tick, theta = w T modulo 2 pi and G0 the gain from VS0 to the
* pad at 100 Hz. We report the largest |P| over theta, because the ripple is not locked to
* the frame (theta = 0 is the locked case, where r drops out). The readout path is the pad
* ripple with the reset held (R), and the sampled path is P with R taken out of A.
echo "supply figures are small-signal AC estimates combined over the frame; one transient checks them"

* Adapted receptors, reset of pixel 0 released
op
* every pixel of both copies; a level that cannot be read stays at -1
let failed = 0
let vp_levels = vector(8)*0 - 1
let vpf_levels = vector(8)*0 - 1
let vfb_levels = vector(8)*0 - 1
let vp_levels[0] = v(xcore.xpix0.vp)
let vpf_levels[0] = v(xcore.xpix0.vpf)
let vfb_levels[0] = v(xcore.xpix0.xrec.vfb)
let vp_levels[1] = v(xcore.xpix1.vp)
let vpf_levels[1] = v(xcore.xpix1.vpf)
let vfb_levels[1] = v(xcore.xpix1.xrec.vfb)
let vp_levels[2] = v(xcore.xpix2.vp)
let vpf_levels[2] = v(xcore.xpix2.vpf)
let vfb_levels[2] = v(xcore.xpix2.xrec.vfb)
let vp_levels[3] = v(xcore.xpix3.vp)
let vpf_levels[3] = v(xcore.xpix3.vpf)
let vfb_levels[3] = v(xcore.xpix3.xrec.vfb)
let vp_levels[4] = v(xtwin.xpix0.vp)
let vpf_levels[4] = v(xtwin.xpix0.vpf)
let vfb_levels[4] = v(xtwin.xpix0.xrec.vfb)
let vp_levels[5] = v(xtwin.xpix1.vp)
let vpf_levels[5] = v(xtwin.xpix1.vpf)
let vfb_levels[5] = v(xtwin.xpix1.xrec.vfb)
let vp_levels[6] = v(xtwin.xpix2.vp)
let vpf_levels[6] = v(xtwin.xpix2.vpf)
let vfb_levels[6] = v(xtwin.xpix2.xrec.vfb)
let vp_levels[7] = v(xtwin.xpix3.vp)
let vpf_levels[7] = v(xtwin.xpix3.vpf)
let vfb_levels[7] = v(xtwin.xpix3.xrec.vfb)
let follower_drop = vp_levels - vpf_levels
if vecmin(vp_levels) < 0.5 or vecmax(vp_levels) > v(VDDA) - 0.2 or vecmax(abs(vfb_levels - vp_levels)) > 0.3 or vecmin(follower_drop) < 0.2 or vecmax(follower_drop) > 1
  echo "a pixel is not adapted or not probed"
  print vp_levels vpf_levels vfb_levels
  let failed = 1
end
let vs_level = -1
let vs_level = v(xcore.xpix0.vs)
if abs(vs_level - v(VRST)) > 0.05 or v(COL) < 0.5 or v(AOUT) < 0.5
  echo "VS0 or the column is not at its level: VS0 $&vs_level V, COL $&v(COL) V"
  let failed = 1
end
if abs(v(AOUT) - v(AOUT_TWIN)) > 1m
  echo "the twin does not sit at the same level"
  let failed = 1
end
if failed > 0
  quit 1
end
let col_level = v(COL)
let vp_level = v(xcore.xpix0.vp)
let vpf_level = v(xcore.xpix0.vpf)
let vamp_level = v(VAMP)
let vbp_level = v(VBP)
echo "col_level = $&col_level"
echo "vp_level = $&vp_level"
echo "vpf_level = $&vpf_level"
echo "vamp_level = $&vamp_level"
echo "vbp_level = $&vbp_level"

* Alpha, beta and the low-pass stage
* alpha and the gain to the pad from a photocurrent signal at 100 Hz. The stage's time
* constant comes from the corner of VPF/VP against its value at 0.1 Hz. beta comes from
* a current into VS0 at 100 kHz, far above the stage, where VPF holds only its capacitances.
alter @Vdda[acmag] = 0
alter @Iph0[acmag] = 1
ac dec 50 0.1 1k
let alpha = mag(v(xcore.xpix0.vs)[150]/v(xcore.xpix0.vpf)[150])
let gain_low = mag(v(AOUT)[150]/v(xcore.xpix0.vs)[150])
let lowpass = mag(v(xcore.xpix0.vpf)/v(xcore.xpix0.vp))
let lowpass = lowpass/lowpass[0]
let corner_hz = -1
meas ac corner_hz when lowpass=0.70711 fall=1
set alpha = $&alpha
set gain_low = $&gain_low
set corner_hz = $&corner_hz
destroy
alter @Iph0[acmag] = 0
alter @Ivs[acmag] = 1
ac lin 1 100k 100k
let beta = mag(v(xcore.xpix0.vpf)/v(xcore.xpix0.vs))
set beta = $&beta
destroy
alter @Ivs[acmag] = 0
setplot const
let alpha = $alpha
let beta = $beta
let ab = alpha*beta
let gain_low = $gain_low
let corner_hz = $corner_hz
if alpha < 0.5 or alpha > 1 or beta < 0.5 or beta > 1 or gain_low < 0.5 or gain_low > 1.2 or corner_hz < 10 or corner_hz > 500
  echo "alpha, beta, the gain to the pad or the low-pass corner is out of range: $&alpha, $&beta, $&gain_low, $&corner_hz Hz"
  quit 1
end
let lowpass_ms = 1e3/(2*pi*corner_hz)
let lag = exp(-frame*1e3/lowpass_ms)
let decay = lag + ab*(1 - lag)
echo "alpha = $&alpha"
echo "beta = $&beta"
echo "alpha_beta_ac = $&ab"
echo "lowpass_ms = $&lowpass_ms"
echo "lowpass_lag = $&lag"
echo "decay_ratio = $&decay"
echo "vs_to_pad_gain = $&gain_low"

* Released: ripple on VP, VPF, VS0, COL, the bias lines and the pad
* A linear sweep in 10 Hz steps holds every reported frequency, 1.37 kHz among them, and
* needs one operating point, where single-frequency runs need one each.
save v(xcore.xpix0.vp) v(xcore.xpix0.vpf) v(xcore.xpix0.vs) v(AOUT) v(COL) v(VAMP) v(VBP)
alter @Vdda[acmag] = 1
ac lin 9991 100 100k
let w = v(xcore.xpix0.vs)
let a = v(AOUT)
let vp = v(xcore.xpix0.vp)
let vpf = v(xcore.xpix0.vpf)
let vamp = v(VAMP)
let vbp = v(VBP)
set released = $curplot
alter @Vdda[acmag] = 0
alter @Iph0[acmag] = 1
ac lin 9991 100 100k
let g = v(AOUT)/v(xcore.xpix0.vs)
set photo = $curplot
alter @Iph0[acmag] = 0

* Reset held: the readout path alone
alterparam hold = 1
reset
save v(xcore.xpix0.vs) v(AOUT) v(COL) v(VRST)
op
if abs(v(xcore.xpix0.vs) - v(VRST)) > 0.01 or v(COL) < 0.5
  echo "operating point with the reset held failed"
  quit 1
end
alter @Vdda[acmag] = 1
ac lin 9991 100 100k
let r = v(AOUT)
let col = v(COL)
set held = $curplot
alter @Vdda[acmag] = 0

* Combination over the frame
setplot const
let freqs = {$released}.frequency
let points = length(freqs)
let w = {$released}.w
let a = {$released}.a
let g = {$photo}.g
let r = {$held}.r
let omega = 2*pi*real(freqs)
let delay = cos(omega*tick) + j(sin(omega*tick))
let width = cos(omega*tick/2) + j(sin(omega*tick/2))
let kick = gain_low*w*delay
let worst = vector(points)*0
let sampled = vector(points)*0
let steps = 360
let n = 0
while n < steps
  let theta = 2*pi*n/steps
  let rotate = cos(theta) - j(sin(theta))
  let frame_term = kick*(ab*(1 - lag) - width*(1 - lag*rotate))*rotate/(1 - decay*rotate)
  let total = mag(a + frame_term)
  let part = mag(a - r + frame_term)
  let worst = worst + (total - worst)*(total gt worst)
  let sampled = sampled + (part - sampled)*(part gt sampled)
  let n = n + 1
end
let locked = mag(a + kick*(ab - width)/(1 - ab))
let readout = mag(r)
let bound = sampled + readout

* the released pad ripple must be the held one plus the VS0 ripple through G
let mismatch = vecmax(mag(a - r - g*w)/mag(a))
echo "superposition_error = $&mismatch"
if mismatch > 0.05
  echo "released and held runs do not add up"
  quit 1
end

foreach name 100 300 1k 3k 10k 30k 100k 1370
  let k = floor(($name - 100)/10 + 0.5)
  let value = worst[k]
  let value_db = 20*log10(worst[k])
  let part = sampled[k]
  let out_part = readout[k]
  let sum = bound[k]
  let tied = locked[k]
  let vp_ripple = mag({$released}.vp[k])
  let vpf_ripple = mag({$released}.vpf[k])
  let vs_ripple = mag(w[k])
  let col_ripple = mag({$held}.col[k])
  let vamp_ripple = mag({$released}.vamp[k])
  let vbp_ripple = mag({$released}.vbp[k])
  let gain_now = mag(g[k])
  echo "psr_$name = $&value"
  echo "psr_db_$name = $&value_db"
  echo "sampled_path_$name = $&part"
  echo "readout_path_$name = $&out_part"
  echo "bound_$name = $&sum"
  echo "locked_$name = $&tied"
  echo "vp_ripple_$name = $&vp_ripple"
  echo "vpf_ripple_$name = $&vpf_ripple"
  echo "vs_ripple_$name = $&vs_ripple"
  echo "col_ripple_held_$name = $&col_ripple"
  echo "vamp_ripple_$name = $&vamp_ripple"
  echo "vbp_ripple_$name = $&vbp_ripple"
  echo "vs_to_pad_gain_$name = $&gain_now"
end
let psr_max = vecmax(worst)
let at_max = vecmax(real(freqs)*(worst eq psr_max))
let psr_min = vecmin(worst)
let at_min = vecmax(real(freqs)*(worst eq psr_min))
echo "psr_max = $&psr_max"
echo "psr_max_at_hz = $&at_max"
echo "psr_min = $&psr_min"
echo "psr_min_at_hz = $&at_min"

* Transient check
* 10 mV at fripple on VDDA from time zero. Pixel 0 is held in reset until tfirst and then
* reset once a frame. The pad's difference from the twin at each read is compared with the
* phasors above, run through the same frames from the first release.
let amplitude = 10m
let ripple_index = floor((fripple - 100)/10 + 0.5)
alterparam ripple = $&amplitude
alterparam rfloat = 100T
reset
save v(AOUT) v(AOUT_TWIN) v(xcore.xpix0.vp) v(xcore.xpix0.vpf) v(xtwin.xpix0.vpf) v(xcore.xpix0.xrec.vfb)
let tstop = tfirst + 6*frame + tick
tran 1u $&tstop 0 5u
let vp_start = -1
let vfb_start = -1
meas tran vp_start find v(xcore.xpix0.vp) at=$&tfirst
meas tran vfb_start find v(xcore.xpix0.xrec.vfb) at=$&tfirst
if vp_start < 0.5 or abs(vfb_start - vp_start) > 0.3
  echo "pixel 0 is not adapted at its first release: VP $&vp_start V, VFB $&vfb_start V"
  quit 1
end

* With VS0 held, C loads VPF and VPF carries less ripple than with VS0 released. The
* difference at the first release dies away with the low-pass stage, like a kick, so it
* enters the frames below as the first kick.
let vpf_start = -1
let vpf_twin = -1
meas tran vpf_start find v(xcore.xpix0.vpf) at=$&tfirst
meas tran vpf_twin find v(xtwin.xpix0.vpf) at=$&tfirst
if vpf_start < 0.2 or vpf_twin < 0.2
  echo "VPF at the first release not found"
  quit 1
end
let ripple_omega = 2*pi*fripple
let phasor = -j(amplitude)
let wf = w[ripple_index]*phasor
let af = a[ripple_index]*phasor
let vpff = {$released}.vpf[ripple_index]*phasor
let turn = cos(ripple_omega*tfirst) + j(sin(ripple_omega*tfirst))
let release_time = tfirst
let carry = -alpha*(vpf_start - vpf_twin - real(vpff*turn))
let worst_error = 0
let largest = 0
let n = 1
while n <= 6
  let reset_close = tfirst + n*frame - tick/2
  let read = reset_close - tick
  let out_main = -1
  let out_twin = -1
  meas tran out_main find v(AOUT) at=$&read
  meas tran out_twin find v(AOUT_TWIN) at=$&read
  if out_main < 0 or out_twin < 0
    echo "read $&n failed"
    quit 1
  end
  let simulated = (out_main - out_twin)*1e3
  let vs_open = real(wf*(cos(ripple_omega*release_time) + j(sin(ripple_omega*release_time))))
  let vs_close = real(wf*(cos(ripple_omega*reset_close) + j(sin(ripple_omega*reset_close))))
  let pad_read = real(af*(cos(ripple_omega*read) + j(sin(ripple_omega*read))))
  let predicted = (pad_read + gain_low*((1 - lag)*carry - vs_open))*1e3
  let sample = vs_close - vs_open + (1 - lag)*carry
  let carry = lag*carry + ab*sample
  let release_time = reset_close + tick/2
  let error = abs(simulated - predicted)
  let worst_error = worst_error + (error - worst_error)*(error gt worst_error)
  let largest = largest + (abs(predicted) - largest)*(abs(predicted) gt largest)
  echo "check_transient_mv_$&n = $&simulated"
  echo "check_ac_mv_$&n = $&predicted"
  let n = n + 1
end
let check_error = worst_error/largest
echo "check_largest_mv = $&largest"
echo "check_error_mv = $&worst_error"
echo "check_relative_error = $&check_error"
if check_error > 0.25
  echo "the transient does not confirm the AC figures"
  quit 1
end
quit 0
.endc
.end
