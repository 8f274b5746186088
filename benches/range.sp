first sample after a 10% photocurrent step, from 20 pA to 20 nA
.include ../cells/core4.spice
.include ../cells/bias.spice
.include ../cells/buffer.spice
.option method=gear reltol=1e-4 gshunt=1e-16 itl1=1000

.param iph=100p
.param trelease=20u
.param tstep=5.02m

* supplies and references
Vdda vdda_source 0 {vdd}
Rdda vdda_source VDDA 1
Vrst vrst_source 0 1.2
Rrst vrst_source VRST 1k
Crst VRST 0 10p

* control lines through 1 kohm
* Pixel 0 is selected throughout. Its reset is closed at the operating point and opens after
* 20 us with a 50 ns edge; the other pixels stay in reset.
Vhigh high_source 0 {vdd}
Vlow low_source 0 0
Vreset reset_source 0 PWL(0 {vdd} {trelease} {vdd} {trelease+50n} 0)
Ren high_source BIAS_EN 1k
Renb low_source BIAS_ENB 1k
Radapt low_source ADAPTB 1k
Rrst0 reset_source RST0 1k
Rhold high_source RST 1k
Vresetb resetb_source 0 PWL(0 0 {trelease} 0 {trelease+50n} {vdd})
Rrstb0 resetb_source RSTB0 1k
Rholdb low_source RSTB 1k
Rsel0 high_source SEL0 1k
Rselb0 low_source SELB0 1k
Rsel low_source SEL 1k
Rselb high_source SELB 1k
Rblank low_source BLANK 1k
Rblankb high_source BLANKB 1k

* photodiodes, 10% step on pixel 0
Cj0 PD0 0 74f
Iph0 PD0 0 PWL(0 {iph} {tstep} {iph} {tstep+10u} {1.1*iph})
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

* Every pixel starts adapted. For the operating point and the first microsecond a
* bench conductance of 1 nS joins each pixel's VP to VFB and to VA; it stands in for
* the seconds of steady light before the run, which the element needs to adapt.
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
set worst = 0

* 100 pA comes first, as the reference of the others
foreach light 100p 20p 1n 20n
  alterparam iph = $light
  reset

  * The sample is the change of AOUT from just before the step to 5 ms after it (tstep = 5.02 ms).
  save v(AOUT) v(VDDA) v(PD0) v(PD1) v(PD2) v(PD3)
  save v(xcore.xpix0.vp) v(xcore.xpix1.vp) v(xcore.xpix2.vp) v(xcore.xpix3.vp)
  save v(xcore.xpix0.xrec.vfb) v(xcore.xpix1.xrec.vfb) v(xcore.xpix2.xrec.vfb) v(xcore.xpix3.xrec.vfb)
  tran 10u 10.1m 0 100u

  * Adapted start
  * Every probed net must exist and every pixel must hold its adapted level once the bench
  * conductances let go at 1 us. A missing net is either absent or created by a bench
  * source, and then falls to 0 V.
  let failed = 0
  let vp_level = -1
  let vfb_level = -1
  let pd_level = -1
  meas tran vp_level find v(xcore.xpix0.vp) at=5u
  meas tran vfb_level find v(xcore.xpix0.xrec.vfb) at=5u
  meas tran pd_level find v(PD0) at=5u
  if pd_level < 0.3 or vp_level < 0.5 or vp_level > v(VDDA)[0] - 0.2 or abs(vfb_level - vp_level) > 10m
    echo "pixel 0 is not adapted or not probed at $light: PD $&pd_level V, VP $&vp_level V, VFB $&vfb_level V"
    let failed = 1
  end
  let vp_level = -1
  let vfb_level = -1
  let pd_level = -1
  meas tran vp_level find v(xcore.xpix1.vp) at=5u
  meas tran vfb_level find v(xcore.xpix1.xrec.vfb) at=5u
  meas tran pd_level find v(PD1) at=5u
  if pd_level < 0.3 or vp_level < 0.5 or vp_level > v(VDDA)[0] - 0.2 or abs(vfb_level - vp_level) > 10m
    echo "pixel 1 is not adapted or not probed at $light: PD $&pd_level V, VP $&vp_level V, VFB $&vfb_level V"
    let failed = 1
  end
  let vp_level = -1
  let vfb_level = -1
  let pd_level = -1
  meas tran vp_level find v(xcore.xpix2.vp) at=5u
  meas tran vfb_level find v(xcore.xpix2.xrec.vfb) at=5u
  meas tran pd_level find v(PD2) at=5u
  if pd_level < 0.3 or vp_level < 0.5 or vp_level > v(VDDA)[0] - 0.2 or abs(vfb_level - vp_level) > 10m
    echo "pixel 2 is not adapted or not probed at $light: PD $&pd_level V, VP $&vp_level V, VFB $&vfb_level V"
    let failed = 1
  end
  let vp_level = -1
  let vfb_level = -1
  let pd_level = -1
  meas tran vp_level find v(xcore.xpix3.vp) at=5u
  meas tran vfb_level find v(xcore.xpix3.xrec.vfb) at=5u
  meas tran pd_level find v(PD3) at=5u
  if pd_level < 0.3 or vp_level < 0.5 or vp_level > v(VDDA)[0] - 0.2 or abs(vfb_level - vp_level) > 10m
    echo "pixel 3 is not adapted or not probed at $light: PD $&pd_level V, VP $&vp_level V, VFB $&vfb_level V"
    let failed = 1
  end
  if failed > 0
    quit 1
  end

  let before = -10
  let after = -10
  meas tran before avg v(AOUT) from=4.92m to=5.02m
  meas tran after find v(AOUT) at=10.02m
  if before < 0 or after < 0
    echo "measure failed at $light"
    quit 1
  end
  let first = (after - before)*1e3
  if first <= 0
    echo "no positive first sample at $light"
    quit 1
  end
  echo "first_{$light}_mv = $&first"
  if $light eq 100p
    set reference = $&first
  end
  let deviation = abs(20*log10(first/$reference))
  if deviation > $worst
    set worst = $&deviation
  end
end
echo "first_dev_db = $worst"
quit 0
.endc
.end
