* whole-column testbench rig: supplies, clock, photodiodes, pad
* Each deck sets iph, step (the photocurrent ratio of pixel 5 after tstep),
* tpd and twake (EN low between them, CLK stopped one tick after EN falls).
.include ../cells/column.spice

.param tick=39.0625u
.param tclk0=60u

* supplies and references, each through its source impedance
Vdda vdda_source 0 {vdd}
Rdda vdda_source VDDA 1
Vddd vddd_source 0 {vddd}
Rddd vddd_source VDDD 1
Vrst vrst_source 0 1.2
Rrst vrst_source VRST 1k
Crst VRST 0 10p

* scan clock, 25.6 kHz with 50 ns edges, held low while powered down;
* RST_N is released between clock edges
Vclk clk_free 0 PULSE(0 {vddd} {tclk0} 50n 50n {tick/2 - 50n} {tick})
Bclk clk_source 0 V = ((time < {tpd + tick}) || (time > {twake})) ? v(clk_free) : 0
Rclk clk_source CLK 100
Vrstn rstn_source 0 PWL(0 0 40u 0 40.005u {vddd})
Rrstn rstn_source RST_N 100
Ven en_source 0 PWL(0 {vddd} {tpd} {vddd} {tpd + 5n} 0 {twake} 0 {twake + 5n} {vddd})
Ren en_source EN 100

* Photodiodes: photocurrent and the junction capacitance of a 10 x 10 um n+ diode at
* 0.9 V. The kit's dantenna is not used, because its model carries tens of pA of
* soft-breakdown current that a real junction of this size does not have.
.subckt photodiode PD VSS iph=100p
Cj PD VSS 74f
Iph PD VSS {iph}
.ends photodiode
Xpd0 PD0 0 photodiode iph={iph}
Xpd1 PD1 0 photodiode iph={iph}
Xpd2 PD2 0 photodiode iph={iph}
Xpd3 PD3 0 photodiode iph={iph}
Xpd4 PD4 0 photodiode iph={iph}
Cj5 PD5 0 74f
Iph5 PD5 0 PWL(0 {iph} {tstep} {iph} {tstep + 10u} {step * iph})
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

Xcol VDDA VDDD 0 PD0 PD1 PD2 PD3 PD4 PD5 PD6 PD7 PD8 PD9 PD10 PD11 PD12 PD13 PD14 PD15
+ VRST CLK RST_N EN AOUT VALID PIX0 PIX1 PIX2 PIX3 FRAME column

* analog pad: 5 pF and the kit's ESD diodes
Cpad AOUT 0 5p
Xesd1 VDDA AOUT 0 diodevdd_2kv
Xesd2 VDDA AOUT 0 diodevss_2kv

* logic output loads
Cvalid VALID 0 20f
Cpix0 PIX0 0 20f
Cpix1 PIX1 0 20f
Cpix2 PIX2 0 20f
Cpix3 PIX3 0 20f
Cframe FRAME 0 20f

* Every pixel starts adapted. For the operating point and the first microsecond a
* bench conductance of 1 nS joins each pixel's VP to VFB and to VA; it stands in for
* the seconds of steady light before the run, which the element needs to adapt.
Bfb0 xcol.xcore0.xpix0.vp xcol.xcore0.xpix0.xrec.vfb I = (time < 1u ? 1n : 0) * (v(xcol.xcore0.xpix0.vp) - v(xcol.xcore0.xpix0.xrec.vfb))
Bva0 xcol.xcore0.xpix0.vp xcol.xcore0.xpix0.xrec.va I = (time < 1u ? 1n : 0) * (v(xcol.xcore0.xpix0.vp) - v(xcol.xcore0.xpix0.xrec.va))
Bfb1 xcol.xcore0.xpix1.vp xcol.xcore0.xpix1.xrec.vfb I = (time < 1u ? 1n : 0) * (v(xcol.xcore0.xpix1.vp) - v(xcol.xcore0.xpix1.xrec.vfb))
Bva1 xcol.xcore0.xpix1.vp xcol.xcore0.xpix1.xrec.va I = (time < 1u ? 1n : 0) * (v(xcol.xcore0.xpix1.vp) - v(xcol.xcore0.xpix1.xrec.va))
Bfb2 xcol.xcore0.xpix2.vp xcol.xcore0.xpix2.xrec.vfb I = (time < 1u ? 1n : 0) * (v(xcol.xcore0.xpix2.vp) - v(xcol.xcore0.xpix2.xrec.vfb))
Bva2 xcol.xcore0.xpix2.vp xcol.xcore0.xpix2.xrec.va I = (time < 1u ? 1n : 0) * (v(xcol.xcore0.xpix2.vp) - v(xcol.xcore0.xpix2.xrec.va))
Bfb3 xcol.xcore0.xpix3.vp xcol.xcore0.xpix3.xrec.vfb I = (time < 1u ? 1n : 0) * (v(xcol.xcore0.xpix3.vp) - v(xcol.xcore0.xpix3.xrec.vfb))
Bva3 xcol.xcore0.xpix3.vp xcol.xcore0.xpix3.xrec.va I = (time < 1u ? 1n : 0) * (v(xcol.xcore0.xpix3.vp) - v(xcol.xcore0.xpix3.xrec.va))
Bfb4 xcol.xcore1.xpix0.vp xcol.xcore1.xpix0.xrec.vfb I = (time < 1u ? 1n : 0) * (v(xcol.xcore1.xpix0.vp) - v(xcol.xcore1.xpix0.xrec.vfb))
Bva4 xcol.xcore1.xpix0.vp xcol.xcore1.xpix0.xrec.va I = (time < 1u ? 1n : 0) * (v(xcol.xcore1.xpix0.vp) - v(xcol.xcore1.xpix0.xrec.va))
Bfb5 xcol.xcore1.xpix1.vp xcol.xcore1.xpix1.xrec.vfb I = (time < 1u ? 1n : 0) * (v(xcol.xcore1.xpix1.vp) - v(xcol.xcore1.xpix1.xrec.vfb))
Bva5 xcol.xcore1.xpix1.vp xcol.xcore1.xpix1.xrec.va I = (time < 1u ? 1n : 0) * (v(xcol.xcore1.xpix1.vp) - v(xcol.xcore1.xpix1.xrec.va))
Bfb6 xcol.xcore1.xpix2.vp xcol.xcore1.xpix2.xrec.vfb I = (time < 1u ? 1n : 0) * (v(xcol.xcore1.xpix2.vp) - v(xcol.xcore1.xpix2.xrec.vfb))
Bva6 xcol.xcore1.xpix2.vp xcol.xcore1.xpix2.xrec.va I = (time < 1u ? 1n : 0) * (v(xcol.xcore1.xpix2.vp) - v(xcol.xcore1.xpix2.xrec.va))
Bfb7 xcol.xcore1.xpix3.vp xcol.xcore1.xpix3.xrec.vfb I = (time < 1u ? 1n : 0) * (v(xcol.xcore1.xpix3.vp) - v(xcol.xcore1.xpix3.xrec.vfb))
Bva7 xcol.xcore1.xpix3.vp xcol.xcore1.xpix3.xrec.va I = (time < 1u ? 1n : 0) * (v(xcol.xcore1.xpix3.vp) - v(xcol.xcore1.xpix3.xrec.va))
Bfb8 xcol.xcore2.xpix0.vp xcol.xcore2.xpix0.xrec.vfb I = (time < 1u ? 1n : 0) * (v(xcol.xcore2.xpix0.vp) - v(xcol.xcore2.xpix0.xrec.vfb))
Bva8 xcol.xcore2.xpix0.vp xcol.xcore2.xpix0.xrec.va I = (time < 1u ? 1n : 0) * (v(xcol.xcore2.xpix0.vp) - v(xcol.xcore2.xpix0.xrec.va))
Bfb9 xcol.xcore2.xpix1.vp xcol.xcore2.xpix1.xrec.vfb I = (time < 1u ? 1n : 0) * (v(xcol.xcore2.xpix1.vp) - v(xcol.xcore2.xpix1.xrec.vfb))
Bva9 xcol.xcore2.xpix1.vp xcol.xcore2.xpix1.xrec.va I = (time < 1u ? 1n : 0) * (v(xcol.xcore2.xpix1.vp) - v(xcol.xcore2.xpix1.xrec.va))
Bfb10 xcol.xcore2.xpix2.vp xcol.xcore2.xpix2.xrec.vfb I = (time < 1u ? 1n : 0) * (v(xcol.xcore2.xpix2.vp) - v(xcol.xcore2.xpix2.xrec.vfb))
Bva10 xcol.xcore2.xpix2.vp xcol.xcore2.xpix2.xrec.va I = (time < 1u ? 1n : 0) * (v(xcol.xcore2.xpix2.vp) - v(xcol.xcore2.xpix2.xrec.va))
Bfb11 xcol.xcore2.xpix3.vp xcol.xcore2.xpix3.xrec.vfb I = (time < 1u ? 1n : 0) * (v(xcol.xcore2.xpix3.vp) - v(xcol.xcore2.xpix3.xrec.vfb))
Bva11 xcol.xcore2.xpix3.vp xcol.xcore2.xpix3.xrec.va I = (time < 1u ? 1n : 0) * (v(xcol.xcore2.xpix3.vp) - v(xcol.xcore2.xpix3.xrec.va))
Bfb12 xcol.xcore3.xpix0.vp xcol.xcore3.xpix0.xrec.vfb I = (time < 1u ? 1n : 0) * (v(xcol.xcore3.xpix0.vp) - v(xcol.xcore3.xpix0.xrec.vfb))
Bva12 xcol.xcore3.xpix0.vp xcol.xcore3.xpix0.xrec.va I = (time < 1u ? 1n : 0) * (v(xcol.xcore3.xpix0.vp) - v(xcol.xcore3.xpix0.xrec.va))
Bfb13 xcol.xcore3.xpix1.vp xcol.xcore3.xpix1.xrec.vfb I = (time < 1u ? 1n : 0) * (v(xcol.xcore3.xpix1.vp) - v(xcol.xcore3.xpix1.xrec.vfb))
Bva13 xcol.xcore3.xpix1.vp xcol.xcore3.xpix1.xrec.va I = (time < 1u ? 1n : 0) * (v(xcol.xcore3.xpix1.vp) - v(xcol.xcore3.xpix1.xrec.va))
Bfb14 xcol.xcore3.xpix2.vp xcol.xcore3.xpix2.xrec.vfb I = (time < 1u ? 1n : 0) * (v(xcol.xcore3.xpix2.vp) - v(xcol.xcore3.xpix2.xrec.vfb))
Bva14 xcol.xcore3.xpix2.vp xcol.xcore3.xpix2.xrec.va I = (time < 1u ? 1n : 0) * (v(xcol.xcore3.xpix2.vp) - v(xcol.xcore3.xpix2.xrec.va))
Bfb15 xcol.xcore3.xpix3.vp xcol.xcore3.xpix3.xrec.vfb I = (time < 1u ? 1n : 0) * (v(xcol.xcore3.xpix3.vp) - v(xcol.xcore3.xpix3.xrec.vfb))
Bva15 xcol.xcore3.xpix3.vp xcol.xcore3.xpix3.xrec.va I = (time < 1u ? 1n : 0) * (v(xcol.xcore3.xpix3.vp) - v(xcol.xcore3.xpix3.xrec.va))

* ngspice cuts trtol to 1 wherever XSPICE devices are present; ours are digital
* bridges only, so the default of 7 is restored. KLU factors this matrix twelve
* times faster than the default solver at the slow corner.
.option method=gear reltol=1e-4 gshunt=1e-16 xtrtol=7 klu
