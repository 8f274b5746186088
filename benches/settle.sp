megamotioncolumn settle: buffer output after select, 1 V step both ways, real pixels
.include ../cells/core4.spice
.include ../cells/buffer.spice
.include ../cells/bias.spice
.param iph=100p

Vdda VDDA 0 {vdd}

* bias running
Ven en_source 0 {vdd}
Ren en_source BIAS_EN 1k
Venb enb_source 0 0
Renb enb_source BIAS_ENB 1k
Xbias VDDA 0 BIAS_EN BIAS_ENB VAMP VBP VBN bias

* Pixel 0 floats at VS = 0.7 V, where its receptor settled in the operating point.
* Pixel 1 is held in reset at VRST = 1.7 V, so its VS stays put while VP rebounds
* from the step of VRST.
Vrst vrst_source 0 PWL(0 0.7 60u 0.7 80u 1.7)
Rrst vrst_source VRST 1k
Crst VRST 0 10p
Vr0 r0_source 0 PWL(0 {vdd} 40u {vdd} 40.01u 0)
Rr0 r0_source RST0 1k
Vr0b r0b_source 0 PWL(0 0 40u 0 40.01u {vdd})
Rr0b r0b_source RSTB0 1k
Vrh rh_source 0 {vdd}
Rrh rh_source RSTH 1k
Vrhb rhb_source 0 0
Rrhb rhb_source RSTBH 1k

* select, once pixel 0 has rebounded from its reset pedestal: pixel 0 for 2 ms,
* a tick of nothing, pixel 1 for 2 ms, a tick, pixel 0 again
Vs0 s0_source 0 PWL(0 0 8.2m 0 8.20001m {vdd} 10.2m {vdd} 10.20001m 0 12.278m 0 12.27801m {vdd} 14.278m {vdd} 14.27801m 0)
Rs0 s0_source SEL0 1k
Vs0b s0b_source 0 PWL(0 {vdd} 8.2m {vdd} 8.20001m 0 10.2m 0 10.20001m {vdd} 12.278m {vdd} 12.27801m 0 14.278m 0 14.27801m {vdd})
Rs0b s0b_source SELB0 1k
Vs1 s1_source 0 PWL(0 0 10.239m 0 10.23901m {vdd} 12.239m {vdd} 12.23901m 0)
Rs1 s1_source SEL1 1k
Vs1b s1b_source 0 PWL(0 {vdd} 10.239m {vdd} 10.23901m 0 12.239m 0 12.23901m {vdd})
Rs1b s1b_source SELB1 1k
Voff off_source 0 0
Roff off_source OFF 1k
Von on_source 0 {vdd}
Ron on_source ON 1k

* adapt switch closed; the blank reference holds COL until the first select
Vad adb_source 0 0
Rad adb_source ADAPTB 1k
Vbl bl_source 0 PWL(0 {vdd} 8.19m {vdd} 8.19001m 0)
Rbl bl_source BLANK 1k
Vblb blb_source 0 PWL(0 0 8.19m 0 8.19001m {vdd})
Rblb blb_source BLANKB 1k

* photodiodes
.subckt photodiode PD VSS iph=100p
Cj PD VSS 74f
Iph PD VSS {iph}
.ends photodiode
Xpd0 PD0 0 photodiode iph={iph}
Xpd1 PD1 0 photodiode iph={iph}
Xpd2 PD2 0 photodiode iph={iph}
Xpd3 PD3 0 photodiode iph={iph}
Xpd4 PD4 0 photodiode iph={iph}
Xpd5 PD5 0 photodiode iph={iph}
Xpd6 PD6 0 photodiode iph={iph}
Xpd7 PD7 0 photodiode iph={iph}
Xpd8 PD8 0 photodiode iph={iph}
Xpd9 PD9 0 photodiode iph={iph}
Xpd10 PD10 0 photodiode iph={iph}
Xpd11 PD11 0 photodiode iph={iph}
Xpd12 PD12 0 photodiode iph={iph}
Xpd13 PD13 0 photodiode iph={iph}
Xpd14 PD14 0 photodiode iph={iph}
Xpd15 PD15 0 photodiode iph={iph}

* the column: pixels 0 and 1 are selected in turn, the other 14 load COL
Xcore0 PD0 PD1 PD2 PD3 COL VRST RST0 RSTH RSTH RSTH RSTB0 RSTBH RSTBH RSTBH SEL0 SEL1 OFF OFF
+ SELB0 SELB1 ON ON ADAPTB VAMP VBP VDDA 0 core4
Xcore1 PD4 PD5 PD6 PD7 COL VRST RSTH RSTH RSTH RSTH RSTBH RSTBH RSTBH RSTBH OFF OFF OFF OFF
+ ON ON ON ON ADAPTB VAMP VBP VDDA 0 core4
Xcore2 PD8 PD9 PD10 PD11 COL VRST RSTH RSTH RSTH RSTH RSTBH RSTBH RSTBH RSTBH OFF OFF OFF OFF
+ ON ON ON ON ADAPTB VAMP VBP VDDA 0 core4
Xcore3 PD12 PD13 PD14 PD15 COL VRST RSTH RSTH RSTH RSTH RSTBH RSTBH RSTBH RSTBH OFF OFF OFF OFF
+ ON ON ON ON ADAPTB VAMP VBP VDDA 0 core4
XwCOL COL 0 cparasitic c=60f
Xbuf COL AOUT VRST BLANK BLANKB VBP VBN VDDA 0 buffer

* analog pad: 5 pF and the kit's ESD diodes
Cpad AOUT 0 5p
Xesd1 VDDA AOUT 0 diodevdd_2kv
Xesd2 VDDA AOUT 0 diodevss_2kv

* Every pixel starts adapted. For the operating point and the first microsecond a
* bench conductance of 1 nS joins each pixel's VP to VFB and to VA; it stands in for
* the seconds of steady light before the run, which the element needs to adapt.
Bfb0 xcore0.xpix0.vp xcore0.xpix0.xrec.vfb I = (time < 1u ? 1n : 0) * (v(xcore0.xpix0.vp) - v(xcore0.xpix0.xrec.vfb))
Bva0 xcore0.xpix0.vp xcore0.xpix0.xrec.va I = (time < 1u ? 1n : 0) * (v(xcore0.xpix0.vp) - v(xcore0.xpix0.xrec.va))
Bfb1 xcore0.xpix1.vp xcore0.xpix1.xrec.vfb I = (time < 1u ? 1n : 0) * (v(xcore0.xpix1.vp) - v(xcore0.xpix1.xrec.vfb))
Bva1 xcore0.xpix1.vp xcore0.xpix1.xrec.va I = (time < 1u ? 1n : 0) * (v(xcore0.xpix1.vp) - v(xcore0.xpix1.xrec.va))
Bfb2 xcore0.xpix2.vp xcore0.xpix2.xrec.vfb I = (time < 1u ? 1n : 0) * (v(xcore0.xpix2.vp) - v(xcore0.xpix2.xrec.vfb))
Bva2 xcore0.xpix2.vp xcore0.xpix2.xrec.va I = (time < 1u ? 1n : 0) * (v(xcore0.xpix2.vp) - v(xcore0.xpix2.xrec.va))
Bfb3 xcore0.xpix3.vp xcore0.xpix3.xrec.vfb I = (time < 1u ? 1n : 0) * (v(xcore0.xpix3.vp) - v(xcore0.xpix3.xrec.vfb))
Bva3 xcore0.xpix3.vp xcore0.xpix3.xrec.va I = (time < 1u ? 1n : 0) * (v(xcore0.xpix3.vp) - v(xcore0.xpix3.xrec.va))
Bfb4 xcore1.xpix0.vp xcore1.xpix0.xrec.vfb I = (time < 1u ? 1n : 0) * (v(xcore1.xpix0.vp) - v(xcore1.xpix0.xrec.vfb))
Bva4 xcore1.xpix0.vp xcore1.xpix0.xrec.va I = (time < 1u ? 1n : 0) * (v(xcore1.xpix0.vp) - v(xcore1.xpix0.xrec.va))
Bfb5 xcore1.xpix1.vp xcore1.xpix1.xrec.vfb I = (time < 1u ? 1n : 0) * (v(xcore1.xpix1.vp) - v(xcore1.xpix1.xrec.vfb))
Bva5 xcore1.xpix1.vp xcore1.xpix1.xrec.va I = (time < 1u ? 1n : 0) * (v(xcore1.xpix1.vp) - v(xcore1.xpix1.xrec.va))
Bfb6 xcore1.xpix2.vp xcore1.xpix2.xrec.vfb I = (time < 1u ? 1n : 0) * (v(xcore1.xpix2.vp) - v(xcore1.xpix2.xrec.vfb))
Bva6 xcore1.xpix2.vp xcore1.xpix2.xrec.va I = (time < 1u ? 1n : 0) * (v(xcore1.xpix2.vp) - v(xcore1.xpix2.xrec.va))
Bfb7 xcore1.xpix3.vp xcore1.xpix3.xrec.vfb I = (time < 1u ? 1n : 0) * (v(xcore1.xpix3.vp) - v(xcore1.xpix3.xrec.vfb))
Bva7 xcore1.xpix3.vp xcore1.xpix3.xrec.va I = (time < 1u ? 1n : 0) * (v(xcore1.xpix3.vp) - v(xcore1.xpix3.xrec.va))
Bfb8 xcore2.xpix0.vp xcore2.xpix0.xrec.vfb I = (time < 1u ? 1n : 0) * (v(xcore2.xpix0.vp) - v(xcore2.xpix0.xrec.vfb))
Bva8 xcore2.xpix0.vp xcore2.xpix0.xrec.va I = (time < 1u ? 1n : 0) * (v(xcore2.xpix0.vp) - v(xcore2.xpix0.xrec.va))
Bfb9 xcore2.xpix1.vp xcore2.xpix1.xrec.vfb I = (time < 1u ? 1n : 0) * (v(xcore2.xpix1.vp) - v(xcore2.xpix1.xrec.vfb))
Bva9 xcore2.xpix1.vp xcore2.xpix1.xrec.va I = (time < 1u ? 1n : 0) * (v(xcore2.xpix1.vp) - v(xcore2.xpix1.xrec.va))
Bfb10 xcore2.xpix2.vp xcore2.xpix2.xrec.vfb I = (time < 1u ? 1n : 0) * (v(xcore2.xpix2.vp) - v(xcore2.xpix2.xrec.vfb))
Bva10 xcore2.xpix2.vp xcore2.xpix2.xrec.va I = (time < 1u ? 1n : 0) * (v(xcore2.xpix2.vp) - v(xcore2.xpix2.xrec.va))
Bfb11 xcore2.xpix3.vp xcore2.xpix3.xrec.vfb I = (time < 1u ? 1n : 0) * (v(xcore2.xpix3.vp) - v(xcore2.xpix3.xrec.vfb))
Bva11 xcore2.xpix3.vp xcore2.xpix3.xrec.va I = (time < 1u ? 1n : 0) * (v(xcore2.xpix3.vp) - v(xcore2.xpix3.xrec.va))
Bfb12 xcore3.xpix0.vp xcore3.xpix0.xrec.vfb I = (time < 1u ? 1n : 0) * (v(xcore3.xpix0.vp) - v(xcore3.xpix0.xrec.vfb))
Bva12 xcore3.xpix0.vp xcore3.xpix0.xrec.va I = (time < 1u ? 1n : 0) * (v(xcore3.xpix0.vp) - v(xcore3.xpix0.xrec.va))
Bfb13 xcore3.xpix1.vp xcore3.xpix1.xrec.vfb I = (time < 1u ? 1n : 0) * (v(xcore3.xpix1.vp) - v(xcore3.xpix1.xrec.vfb))
Bva13 xcore3.xpix1.vp xcore3.xpix1.xrec.va I = (time < 1u ? 1n : 0) * (v(xcore3.xpix1.vp) - v(xcore3.xpix1.xrec.va))
Bfb14 xcore3.xpix2.vp xcore3.xpix2.xrec.vfb I = (time < 1u ? 1n : 0) * (v(xcore3.xpix2.vp) - v(xcore3.xpix2.xrec.vfb))
Bva14 xcore3.xpix2.vp xcore3.xpix2.xrec.va I = (time < 1u ? 1n : 0) * (v(xcore3.xpix2.vp) - v(xcore3.xpix2.xrec.va))
Bfb15 xcore3.xpix3.vp xcore3.xpix3.xrec.vfb I = (time < 1u ? 1n : 0) * (v(xcore3.xpix3.vp) - v(xcore3.xpix3.xrec.vfb))
Bva15 xcore3.xpix3.vp xcore3.xpix3.xrec.va I = (time < 1u ? 1n : 0) * (v(xcore3.xpix3.vp) - v(xcore3.xpix3.xrec.va))

.option method=gear reltol=1e-4 gshunt=1e-16 klu itl1=1000
.tran 0.5u 14.3m 0 2u
.control
set num_threads=1
save AOUT SEL0 SEL1 COL
run
wrdata settle.dat v(AOUT) v(SEL0) v(SEL1)
meas tran low find v(AOUT) at=10.19m
meas tran high find v(AOUT) at=12.23m
let step_mv = (high - low)*1000
echo "step_mv = $&step_mv"
.endc
.end
