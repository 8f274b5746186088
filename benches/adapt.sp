megamotioncolumn adapt: one core settles 300 s under steady light, then a 10% rise on pixel 0
.include ../cells/core4.spice
.include ../cells/bias.spice
.include ../cells/buffer.spice
* gshunt at 1e-20 S, because at 0 C the element's currents are below the 0.1 fA that 1e-16 S
* would draw from each node. The transient needs no more: every node has its capacitance.
.option method=gear reltol=1e-4 gshunt=1e-20 itl1=1000 klu

.param iph=100p
.param tsettle=300
.param tstep={tsettle + 1m}

* supplies and references
Vdda vdda_source 0 {vdd}
Rdda vdda_source VDDA 1
Vrst vrst_source 0 1.2
Rrst vrst_source VRST 1k
Crst VRST 0 10p

* control lines, adapting, resets held, no pixel selected
Vhigh high_source 0 {vdd}
Vlow low_source 0 0
Ren high_source BIAS_EN 1k
Renb low_source BIAS_ENB 1k
Radapt low_source ADAPTB 1k
Rrst0 high_source RST0 1k
Rrst1 high_source RST1 1k
Rrst2 high_source RST2 1k
Rrst3 high_source RST3 1k
Rrstb0 low_source RSTB0 1k
Rrstb1 low_source RSTB1 1k
Rrstb2 low_source RSTB2 1k
Rrstb3 low_source RSTB3 1k
Rsel low_source SEL 1k
Rselb high_source SELB 1k
Rblank high_source BLANK 1k
Rblankb low_source BLANKB 1k

* photodiodes
* Pixel 0 takes the step, and pixel 2 is its unstepped twin.
Cj0 PD0 0 74f
Iph0 PD0 0 PWL(0 {iph} {tstep} {iph} {tstep+10u} {1.1*iph})
Cj1 PD1 0 74f
Iph1 PD1 0 {iph}
Cj2 PD2 0 74f
Iph2 PD2 0 {iph}
Cj3 PD3 0 74f
Iph3 PD3 0 {iph}

* core, bias, buffer and pad
Xcore PD0 PD1 PD2 PD3 COL VRST RST0 RST1 RST2 RST3 RSTB0 RSTB1 RSTB2 RSTB3 SEL SEL SEL SEL
+ SELB SELB SELB SELB ADAPTB VAMP VBP VDDA 0 core4
Xbias VDDA 0 BIAS_EN BIAS_ENB VAMP VBP VBN bias
Xbuf COL AOUT VRST BLANK BLANKB VBP VBN VDDA 0 buffer
Cpad AOUT 0 5p

* joined start
* For the operating point and the first microsecond a bench conductance of 1 nS joins each
* pixel's VP to VFB and to VA, at every temperature. The element then takes the pixel into
* its steady state by itself.
Bfb0 xcore.xpix0.vp xcore.xpix0.xrec.vfb I = (time < 1u ? 1n : 0) * (v(xcore.xpix0.vp) - v(xcore.xpix0.xrec.vfb))
Bva0 xcore.xpix0.vp xcore.xpix0.xrec.va I = (time < 1u ? 1n : 0) * (v(xcore.xpix0.vp) - v(xcore.xpix0.xrec.va))
Bfb1 xcore.xpix1.vp xcore.xpix1.xrec.vfb I = (time < 1u ? 1n : 0) * (v(xcore.xpix1.vp) - v(xcore.xpix1.xrec.vfb))
Bva1 xcore.xpix1.vp xcore.xpix1.xrec.va I = (time < 1u ? 1n : 0) * (v(xcore.xpix1.vp) - v(xcore.xpix1.xrec.va))
Bfb2 xcore.xpix2.vp xcore.xpix2.xrec.vfb I = (time < 1u ? 1n : 0) * (v(xcore.xpix2.vp) - v(xcore.xpix2.xrec.vfb))
Bva2 xcore.xpix2.vp xcore.xpix2.xrec.va I = (time < 1u ? 1n : 0) * (v(xcore.xpix2.vp) - v(xcore.xpix2.xrec.va))
Bfb3 xcore.xpix3.vp xcore.xpix3.xrec.vfb I = (time < 1u ? 1n : 0) * (v(xcore.xpix3.vp) - v(xcore.xpix3.xrec.vfb))
Bva3 xcore.xpix3.vp xcore.xpix3.xrec.va I = (time < 1u ? 1n : 0) * (v(xcore.xpix3.vp) - v(xcore.xpix3.xrec.va))

.control
set num_threads=1

save v(xcore.xpix0.vp) v(xcore.xpix2.vp) v(xcore.xpix2.xrec.vfb) v(xcore.xpix2.xrec.va) v(VDDA)
* Steps of up to 0.5 s while the element settles; the step's breakpoint and the
* truncation error bring them down to microseconds after it.
tran 1m 300.032 0 0.5
let failed = 0

* every probed net must exist; a net created by a bench source falls to 0 V
let vp_level = -1
let vfb_level = -1
meas tran vp_level find v(xcore.xpix2.vp) at=300
meas tran vfb_level find v(xcore.xpix2.xrec.vfb) at=300
if vp_level < 0.5 or vp_level > v(VDDA)[0] - 0.2 or vfb_level < 0.3
  echo "pixel 2 is not probed or out of range: VP $&vp_level V, VFB $&vfb_level V"
  let failed = 1
end
if failed > 0
  quit 1
end

* steady state: VP - VFB of pixel 2 at the step, and its move over the last 100 s
let bias = v(xcore.xpix2.vp) - v(xcore.xpix2.xrec.vfb)
let bias_then = -1
let bias_now = -1
meas tran bias_then find bias at=200
meas tran bias_now find bias at=300
if bias_then <= 0 or bias_now <= 0
  echo "no steady state read: VP - VFB $&bias_then V at 200 s, $&bias_now V at 300 s"
  quit 1
end
let settle_bias_mv = bias_now*1e3
let settle_drift_mv = abs(bias_now - bias_then)*1e3

* the step on pixel 0 against its twin, kept over the two frames from 10 ms to 30 ms after
* it, when the receptor has settled
let d = v(xcore.xpix0.vp) - v(xcore.xpix2.vp)
let d_before = -1
let d_early = -1
let d_late = -1
meas tran d_before find d at=300.0005
meas tran d_early find d at=300.011
meas tran d_late find d at=300.031
let step_mv = (d_early - d_before)*1e3
if step_mv < 10
  echo "no step read on pixel 0: $&step_mv mV"
  quit 1
end
let kept = (d_late - d_before)/(d_early - d_before)
echo "settle_bias_mv = $&settle_bias_mv"
echo "settle_drift_mv = $&settle_drift_mv"
echo "step_mv = $&step_mv"
echo "kept = $&kept"
quit 0
.endc
.end
