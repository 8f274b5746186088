* supplies, photodiodes, pad and adapted start shared by the column rigs
* Each deck sets iph, step (the photocurrent ratio of pixel 5 after tstep) and tstep.

* supplies and references, each through its source impedance
Vdda vdda_source 0 {vdd}
Rdda vdda_source VDDA 1
Vrst vrst_source 0 {vrst}
Rrst vrst_source VRST 1k
Crst VRST 0 10p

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

* analog pad: 5 pF and the kit's ESD diodes
Cpad AOUT 0 5p
Xesd1 VDDA AOUT 0 diodevdd_2kv
Xesd2 VDDA AOUT 0 diodevss_2kv

* Every pixel starts adapted. With forced_start at 1, for the operating point and the first
* microsecond a bench conductance of 1 nS joins each pixel's VP to VFB and to VA. With 0 the
* run starts from the operating point itself, the steady state under steady light, where the
* element carries VFB's junction leakage forward-biased; adapted_start.inc checks either start.
.param forced_start=1
Vforced_start FORCED_START 0 {forced_start}
.subckt adapted_start VP VFB VA
Bfb VP VFB I = (time < 1u ? {forced_start*1n} : 0) * (v(VP) - v(VFB))
Bva VP VA I = (time < 1u ? {forced_start*1n} : 0) * (v(VP) - v(VA))
.ends adapted_start
Xstart0 xcore0.xpix0.vp xcore0.xpix0.xrec.vfb xcore0.xpix0.xrec.va adapted_start
Xstart1 xcore0.xpix1.vp xcore0.xpix1.xrec.vfb xcore0.xpix1.xrec.va adapted_start
Xstart2 xcore0.xpix2.vp xcore0.xpix2.xrec.vfb xcore0.xpix2.xrec.va adapted_start
Xstart3 xcore0.xpix3.vp xcore0.xpix3.xrec.vfb xcore0.xpix3.xrec.va adapted_start
Xstart4 xcore1.xpix0.vp xcore1.xpix0.xrec.vfb xcore1.xpix0.xrec.va adapted_start
Xstart5 xcore1.xpix1.vp xcore1.xpix1.xrec.vfb xcore1.xpix1.xrec.va adapted_start
Xstart6 xcore1.xpix2.vp xcore1.xpix2.xrec.vfb xcore1.xpix2.xrec.va adapted_start
Xstart7 xcore1.xpix3.vp xcore1.xpix3.xrec.vfb xcore1.xpix3.xrec.va adapted_start
Xstart8 xcore2.xpix0.vp xcore2.xpix0.xrec.vfb xcore2.xpix0.xrec.va adapted_start
Xstart9 xcore2.xpix1.vp xcore2.xpix1.xrec.vfb xcore2.xpix1.xrec.va adapted_start
Xstart10 xcore2.xpix2.vp xcore2.xpix2.xrec.vfb xcore2.xpix2.xrec.va adapted_start
Xstart11 xcore2.xpix3.vp xcore2.xpix3.xrec.vfb xcore2.xpix3.xrec.va adapted_start
Xstart12 xcore3.xpix0.vp xcore3.xpix0.xrec.vfb xcore3.xpix0.xrec.va adapted_start
Xstart13 xcore3.xpix1.vp xcore3.xpix1.xrec.vfb xcore3.xpix1.xrec.va adapted_start
Xstart14 xcore3.xpix2.vp xcore3.xpix2.xrec.vfb xcore3.xpix2.xrec.va adapted_start
Xstart15 xcore3.xpix3.vp xcore3.xpix3.xrec.vfb xcore3.xpix3.xrec.va adapted_start

* ngspice cuts trtol to 1 wherever XSPICE devices are present; ours are digital
* bridges only, so the default of 7 is restored. The rigs choose the solver.
* The operating point of the extracted core at slow needs more than the default 100
* Newton iterations.
.option method=gear reltol=1e-4 gshunt=1e-16 xtrtol=7 itl1=1000
* Some mismatch draws of the spread deck lost their operating point in the pad's ESD diode
* (diodevdd_2kv), where gmin and source stepping both failed. A nodeset on the column and the
* pad at the no-motion level, VRST plus a follower's gate-source voltage, only guides the
* first Newton steps.
.nodeset v(AOUT)=2.0 v(COL)=2.0
.include start_hints.inc
