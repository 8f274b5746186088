share of a VP step that reaches VS, pixel 0 of one core against its twin
.include ../cells/core4.spice
* KLU: with the sparse solver the starting point fails at slow.
.option method=gear reltol=1e-4 abstol=1e-15 gshunt=1e-17 klu

.param iph=100p
.param trelease=0.2m
.param tstep=2m

* adapted state, replaced in the control block
.param seed_vfb=1.6 seed_vp=2.0

* supplies and references
Vdda vdda_source 0 {vdd}
Rdda vdda_source VDDA 1
Vrst vrst_source 0 1.2
Rvrst vrst_source VRST 1k
Cvrst VRST 0 10p

* bench bias: one receptor load and one keeper, each copied 1:1
Iamp VAMP 0 100p
Xamp VAMP VAMP VDDA VDDA sg13_hv_pmos w=2u l=20u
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

.ic v(xcore.xpix0.xrec.vfb)={seed_vfb} v(xcore.xpix0.vp)={seed_vp} v(xcore.xpix0.xrec.va)={seed_vp}
.ic v(xcore.xpix1.xrec.vfb)={seed_vfb} v(xcore.xpix1.vp)={seed_vp} v(xcore.xpix1.xrec.va)={seed_vp}
.ic v(xcore.xpix2.xrec.vfb)={seed_vfb} v(xcore.xpix2.vp)={seed_vp} v(xcore.xpix2.xrec.va)={seed_vp}
.ic v(xcore.xpix3.xrec.vfb)={seed_vfb} v(xcore.xpix3.vp)={seed_vp} v(xcore.xpix3.xrec.va)={seed_vp}

.control
set num_threads=1

* Adapted operating point
* VFB hangs on the femtoamp element alone, so a plain operating point wanders.
* We solve once with a 0.1 pS shunt on every node and start the transient from there.
* On the extracted core at ff, 70 C, plain Newton fails and the transient fallback
* stops on a collapsed receptor, so gmin and source stepping take 50 steps each.
option gshunt=1e-13 gminsteps=50 srcsteps=50
op
let vfb_seed = v(xcore.xpix0.xrec.vfb)
let vp_seed = v(xcore.xpix0.vp)
if v(PD0) < 0.3 or vp_seed < 0.5 or vp_seed > v(VDDA) - 0.2
  echo "seed operating point is not the adapted receptor"
  quit 1
end
alterparam seed_vfb = $&vfb_seed
alterparam seed_vp = $&vp_seed
reset
option gshunt=1e-17

save v(xcore.xpix0.vp) v(xcore.xpix1.vp) v(xcore.xpix0.vs) v(xcore.xpix1.vs) v(PD0)
tran 1u 6m 0 10u

* Operating point check
if v(PD0)[0] < 0.3 or v(xcore.xpix0.vp)[0] < 0.5
  echo "operating point is not the adapted receptor"
  quit 1
end

* Steps against the twin
* Before the step the window closes at tstep; after it, VP has settled within
* a few receptor time constants of 1 to 3 ms.
let vp_diff = v(xcore.xpix0.vp) - v(xcore.xpix1.vp)
let vs_diff = v(xcore.xpix0.vs) - v(xcore.xpix1.vs)
let vp_before = 0
let vp_after = 0
let vs_before = 0
let vs_after = 0
meas tran vp_before avg vp_diff from=1.5m to=2m
meas tran vp_after avg vp_diff from=5.5m to=6m
meas tran vs_before avg vs_diff from=1.5m to=2m
meas tran vs_after avg vs_diff from=5.5m to=6m
let vp_step = vp_after - vp_before
let vs_step = vs_after - vs_before
if abs(vp_step) < 5m
  echo "measure failed: no VP step"
  quit 1
end
let alpha = vs_step/vp_step
let vp_step_mv = vp_step*1e3
let vs_step_mv = vs_step*1e3
echo "alpha = $&alpha"
echo "vp_step_mv = $&vp_step_mv"
echo "vs_step_mv = $&vs_step_mv"
quit 0
.endc
.end
