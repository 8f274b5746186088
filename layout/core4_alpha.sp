share of a VPF step that reaches VS, pixel 0 of one core against its twin
.include ../cells/core4.spice
.option method=gear reltol=1e-4 abstol=1e-15 gshunt=1e-16 itl1=1000

.param iph=100p
.param trelease=0.2m
.param tstep=2m

* supplies and references
Vdda vdda_source 0 {vdd}
Rdda vdda_source VDDA 1
Vrst vrst_source 0 1.2
Rvrst vrst_source VRST 1k
Cvrst VRST 0 10p

* bench bias: one receptor load and one keeper, each copied 1:1
Iamp VAMP 0 4n
Xamp VAMP VAMP VDDA VDDA sg13_hv_pmos w=10u l=20u
Ikeep VBP 0 40n
Xkeep VBP VBP VDDA VDDA sg13_hv_pmos w=2u l=4u

* control lines, 50 ns edges through 1 kohm
Vhigh high_source 0 {vdd}
Vlow low_source 0 0
Vrelease release_source 0 PWL(0 {vdd} {trelease} {vdd} {trelease+50n} 0)
Vreleaseb releaseb_source 0 PWL(0 0 {trelease} 0 {trelease+50n} {vdd})
Radapt low_source ADAPTB 1k
Rreset release_source RST 1k
Rresetb releaseb_source RSTB 1k
Rsel low_source SEL 1k
Rselb high_source SELB 1k

* column line, every switch open
Rcol COL VRST 10meg
Ccol COL 0 1p

* photodiodes; pixel 0 takes a 10% step, pixel 1 is its twin
Cj0 PD0 0 74f
Iph0 PD0 0 PWL(0 {iph} {tstep} {iph} {tstep+10u} {1.1*iph})
Cj1 PD1 0 74f
Iph1 PD1 0 {iph}
Cj2 PD2 0 74f
Iph2 PD2 0 {iph}
Cj3 PD3 0 74f
Iph3 PD3 0 {iph}

Xcore PD0 PD1 PD2 PD3 COL VRST RST RST RST RST RSTB RSTB RSTB RSTB SEL SEL SEL SEL
+ SELB SELB SELB SELB ADAPTB VAMP VBP VDDA 0 core4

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

save v(xcore.xpix0.vp) v(xcore.xpix0.vpf) v(xcore.xpix1.vpf) v(xcore.xpix0.vs) v(xcore.xpix1.vs) v(PD0)
tran 1u 24m 0 10u

* Operating point check
if v(PD0)[0] < 0.3 or v(xcore.xpix0.vp)[0] < 0.5 or v(xcore.xpix0.vp)[0] - v(xcore.xpix0.vpf)[0] < 0.2
  echo "operating point is not the adapted receptor with its low-pass stage"
  quit 1
end

* Steps against the twin
* Before the step the window closes at tstep; after it, VPF has settled within
* five low-pass time constants of 3 to 4 ms.
let vp_diff = v(xcore.xpix0.vpf) - v(xcore.xpix1.vpf)
let vs_diff = v(xcore.xpix0.vs) - v(xcore.xpix1.vs)
let vp_before = 0
let vp_after = 0
let vs_before = 0
let vs_after = 0
meas tran vp_before avg vp_diff from=1.5m to=2m
meas tran vp_after avg vp_diff from=23.5m to=24m
meas tran vs_before avg vs_diff from=1.5m to=2m
meas tran vs_after avg vs_diff from=23.5m to=24m
let vp_step = vp_after - vp_before
let vs_step = vs_after - vs_before
if abs(vp_step) < 5m
  echo "measure failed: no VPF step"
  quit 1
end
let alpha = vs_step/vp_step
let vp_step_mv = vp_step*1e3
let vs_step_mv = vs_step*1e3
echo "alpha = $&alpha"
echo "vpf_step_mv = $&vp_step_mv"
echo "vs_step_mv = $&vs_step_mv"
quit 0
.endc
.end
