temporal noise of a sample at the pad, estimated from small-signal noise and kT/C
.include ../cells/core4.spice
.include ../cells/bias.spice
.include ../cells/buffer.spice
.option method=gear reltol=1e-4 gshunt=1e-16 itl1=1000

.param iph=100p
.param reset_on=0

* supplies and references
Vdda vdda_source 0 {vdd}
Rdda vdda_source VDDA 1
Vrst vrst_source 0 1.2
Rrst vrst_source VRST 1k
Crst VRST 0 10p

* control lines through 1 kohm, pixel 0 selected
Vhigh high_source 0 {vdd}
Vlow low_source 0 0
Vreset reset_source 0 {reset_on*vdd}
Ren high_source BIAS_EN 1k
Renb low_source BIAS_ENB 1k
Radapt low_source ADAPTB 1k
Rrst0 reset_source RST0 1k
Rhold high_source RST 1k
Vresetb resetb_source 0 {(1-reset_on)*vdd}
Rrstb0 resetb_source RSTB0 1k
Rholdb low_source RSTB 1k
Rsel0 high_source SEL0 1k
Rselb0 low_source SELB0 1k
Rsel low_source SEL 1k
Rselb high_source SELB 1k
Rblank low_source BLANK 1k
Rblankb high_source BLANKB 1k

* photodiodes
* The shot noise of the photocurrent, 2 q iph, comes from a resistor held at 27 C whose
* short-circuit noise current is copied into PD0.
Cj0 PD0 0 74f
Iph0 PD0 0 {iph} ac 1
Rshot shot_node 0 {2*1.380649e-23*300.15/(1.602177e-19*iph)} temp=27
Vshot shot_node 0 0
Fshot 0 PD0 Vshot 1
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

* DC levels for the small-signal analysis
* The feedback node VFB and the released sampling node VS have no DC path above femtoamps, so
* the operating point cannot settle them. 10 Tohm across each diode pair and 100 Tohm from VS0
* to VRST give them one. They act below 1 Hz, where the frame difference below removes their
* noise, and stand in for the pair's own noise, which the operating point cannot represent.
Rpair0 xcore.xpix0.xrec.va xcore.xpix0.xrec.vfb 10T
Rpair1 xcore.xpix1.xrec.va xcore.xpix1.xrec.vfb 10T
Rpair2 xcore.xpix2.xrec.va xcore.xpix2.xrec.vfb 10T
Rpair3 xcore.xpix3.xrec.va xcore.xpix3.xrec.vfb 10T
Rfloat xcore.xpix0.vs VRST 100T


.control
set num_threads=1

* Noise figures
* A sample is the change of VS over one frame (T = 10 ms) after its reset, read once through the
* follower and the buffer. Its noise is made of three parts added in power:
*   receptor: VP noise with the reset released, weighted by |1 - exp(-j 2 pi f T)|^2 and referred
*             to the pad by the small-signal gain from VP to AOUT
*   reset:    VS noise with the reset closed (kT/C), which the opening switch freezes, referred
*             to the pad by the gain from VS
*   readout:  the pad noise with the reset closed, from follower, switch, buffer and bias
* The weight 4 sin^2(pi f T) is replaced by its mean of 2 above 1/(4T), where the log-spaced
* points cannot follow it.
echo "noise figures are estimates from small-signal .noise and kT/C (no periodic noise analysis)"

* Released: receptor noise and the gains to the pad, taken at 100 Hz
op

* Adapted receptors
* Every probed net must exist and sit in its pixel's adapted state. A net that is missing
* from the netlist is created by its bench resistor, which leaves it near VA at DC; the
* divider check below tells VFB from such a node.
let failed = 0
let vp_level = -1
let vfb_level = -1
let pd_level = -1
let vp_level = v(xcore.xpix0.vp)
let vfb_level = v(xcore.xpix0.xrec.vfb)
let pd_level = v(PD0)
if pd_level < 0.3 or vp_level < 0.5 or vp_level > v(VDDA) - 0.2 or abs(vfb_level - vp_level) > 0.3
  echo "pixel 0 is not adapted or not probed: PD $&pd_level V, VP $&vp_level V, VFB $&vfb_level V"
  let failed = 1
end
let vp_level = -1
let vfb_level = -1
let pd_level = -1
let vp_level = v(xcore.xpix1.vp)
let vfb_level = v(xcore.xpix1.xrec.vfb)
let pd_level = v(PD1)
if pd_level < 0.3 or vp_level < 0.5 or vp_level > v(VDDA) - 0.2 or abs(vfb_level - vp_level) > 0.3
  echo "pixel 1 is not adapted or not probed: PD $&pd_level V, VP $&vp_level V, VFB $&vfb_level V"
  let failed = 1
end
let vp_level = -1
let vfb_level = -1
let pd_level = -1
let vp_level = v(xcore.xpix2.vp)
let vfb_level = v(xcore.xpix2.xrec.vfb)
let pd_level = v(PD2)
if pd_level < 0.3 or vp_level < 0.5 or vp_level > v(VDDA) - 0.2 or abs(vfb_level - vp_level) > 0.3
  echo "pixel 2 is not adapted or not probed: PD $&pd_level V, VP $&vp_level V, VFB $&vfb_level V"
  let failed = 1
end
let vp_level = -1
let vfb_level = -1
let pd_level = -1
let vp_level = v(xcore.xpix3.vp)
let vfb_level = v(xcore.xpix3.xrec.vfb)
let pd_level = v(PD3)
if pd_level < 0.3 or vp_level < 0.5 or vp_level > v(VDDA) - 0.2 or abs(vfb_level - vp_level) > 0.3
  echo "pixel 3 is not adapted or not probed: PD $&pd_level V, VP $&vp_level V, VFB $&vfb_level V"
  let failed = 1
end
if failed > 0
  quit 1
end
ac dec 20 0.1 1meg

* At 100 Hz VFB follows VP through Cf and Cp alone (1/42), and VS follows VP through C.
let divider = -1
let coupling = -1
let divider = mag(v(xcore.xpix0.xrec.vfb)[60]/v(xcore.xpix0.vp)[60])
let coupling = mag(v(xcore.xpix0.vs)[60]/v(xcore.xpix0.vp)[60])
if divider < 0.005 or divider > 0.1 or coupling < 0.3 or coupling > 1
  echo "VFB or VS of pixel 0 is not probed: VFB/VP $&divider, VS/VP $&coupling at 100 Hz"
  quit 1
end
noise v(xcore.xpix0.vp) Iph0 dec 20 0.1 1meg
setplot noise1
let f = frequency
let n = length(f)
let to_pad = mag(ac1.v(AOUT)/ac1.v(xcore.xpix0.vp))
let weight = 4*sin(pi*f*10m)^2
let weight = weight*(f lt 25) + 2*(f ge 25)
let density = (onoise_spectrum*to_pad)^2*weight
let receptor_var = mean((density[1,n-1] + density[0,n-2])/2*(f[1,n-1] - f[0,n-2]))*(n-1)
let alpha = mag(ac1.v(xcore.xpix0.vs)[60]/ac1.v(xcore.xpix0.vp)[60])
let vp_gain = to_pad[60]
let vs_gain = mag(ac1.v(AOUT)[60]/ac1.v(xcore.xpix0.vs)[60])
set receptor_var = $&receptor_var
set alpha = $&alpha
set vp_gain = $&vp_gain
set vs_gain = $&vs_gain

* Reset held: kT/C on VS and the readout noise at the pad
alterparam reset_on = 1
reset
let vs_level = -1
op
let vs_level = v(xcore.xpix0.vs)
if abs(vs_level - v(VRST)) > 0.01 or v(PD0) < 0.3
  echo "operating point with the reset closed failed"
  quit 1
end
noise v(xcore.xpix0.vs) Iph0 dec 10 1 10g
let reset_var = onoise_total^2*$vs_gain^2
set reset_var = $&reset_var
noise v(AOUT) Iph0 dec 10 1 100meg
let readout_var = onoise_total^2
set readout_var = $&readout_var

let receptor_var = $receptor_var
let reset_var = $reset_var
let readout_var = $readout_var
if receptor_var <= 0 or reset_var <= 0 or readout_var <= 0 or $vp_gain < 0.5 or $vp_gain > 1.2
  echo "noise analysis failed"
  quit 1
end

let receptor_mv_rms = sqrt(receptor_var)*1e3
let reset_mv_rms = sqrt(reset_var)*1e3
let readout_mv_rms = sqrt(readout_var)*1e3
let output_mv_rms = sqrt(receptor_var + reset_var + readout_var)*1e3
echo "alpha = $alpha"
echo "vp_to_pad_gain = $vp_gain"
echo "receptor_mv_rms = $&receptor_mv_rms"
echo "reset_mv_rms = $&reset_mv_rms"
echo "readout_mv_rms = $&readout_mv_rms"
echo "output_mv_rms = $&output_mv_rms"
quit 0
.endc
.end
