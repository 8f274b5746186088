photoreceptor loop stability, 1% photocurrent step on pixel 0 of a core
.include ../cells/core4.spice
.include ../cells/bias.spice
.include ../cells/buffer.spice
.option method=gear reltol=1e-4 gshunt=1e-16 itl1=1000 klu

.param iph=100p
.param trelease=0.5m
.param tstep=3m

* supplies and references
Vdda vdda_source 0 {vdd}
Rdda vdda_source VDDA 1
Vrst vrst_source 0 1.2
Rrst vrst_source VRST 1k
Crst VRST 0 10p

* control lines, 50 ns edges through 1 kohm
Vhigh high_source 0 {vdd}
Vlow low_source 0 0
Vrelease release_source 0 PWL(0 {vdd} {trelease} {vdd} {trelease+50n} 0)
Ren high_source BIAS_EN 1k
Renb low_source BIAS_ENB 1k
Radapt low_source ADAPTB 1k
Rrst0 release_source RST0 1k
Rrst1 high_source RST1 1k
Rrst2 release_source RST2 1k
Rrst3 high_source RST3 1k
Vreleaseb releaseb_source 0 PWL(0 0 {trelease} 0 {trelease+50n} {vdd})
Rrstb0 releaseb_source RSTB0 1k
Rrstb1 low_source RSTB1 1k
Rrstb2 releaseb_source RSTB2 1k
Rrstb3 low_source RSTB3 1k
Rsel0 high_source SEL0 1k
Rselb0 low_source SELB0 1k
Rsel low_source SEL 1k
Rselb high_source SELB 1k
Rblank low_source BLANK 1k
Rblankb high_source BLANKB 1k

* photodiodes
* Pixels 0 and 1 take the step, with the reset released on 0 and held on 1.
* Pixels 2 and 3 are their unstepped twins, which carry the same slow drift.
Cj0 PD0 0 74f
Iph0 PD0 0 PWL(0 {iph} {tstep} {iph} {tstep+10u} {1.01*iph})
Cj1 PD1 0 74f
Iph1 PD1 0 PWL(0 {iph} {tstep} {iph} {tstep+10u} {1.01*iph})
Cj2 PD2 0 74f
Iph2 PD2 0 {iph}
Cj3 PD3 0 74f
Iph3 PD3 0 {iph}

* core, bias, buffer and pad
Xcore PD0 PD1 PD2 PD3 COL VRST RST0 RST1 RST2 RST3 RSTB0 RSTB1 RSTB2 RSTB3 SEL0 SEL SEL SEL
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

save v(xcore.xpix0.vp) v(xcore.xpix1.vp) v(xcore.xpix2.vp) v(xcore.xpix3.vp)
save v(xcore.xpix0.xrec.vfb) v(xcore.xpix1.xrec.vfb) v(xcore.xpix2.xrec.vfb) v(xcore.xpix3.xrec.vfb)
save v(PD0) v(PD1) v(PD2) v(PD3) v(VDDA)
tran 10u 25m 0 100u

* Adapted start
* Every probed net must exist and every pixel must hold its adapted level once the bench
* conductances let go at 1 us. A net that is missing from the netlist is either absent or
* created by a bench source, and then falls to 0 V.
let failed = 0
let vp_level = -1
let vfb_level = -1
let pd_level = -1
meas tran vp_level find v(xcore.xpix0.vp) at=5u
meas tran vfb_level find v(xcore.xpix0.xrec.vfb) at=5u
meas tran pd_level find v(PD0) at=5u
if pd_level < 0.3 or vp_level < 0.5 or vp_level > v(VDDA)[0] - 0.2 or abs(vfb_level - vp_level) > 10m
  echo "pixel 0 is not adapted or not probed: PD $&pd_level V, VP $&vp_level V, VFB $&vfb_level V"
  let failed = 1
end
let vp_level = -1
let vfb_level = -1
let pd_level = -1
meas tran vp_level find v(xcore.xpix1.vp) at=5u
meas tran vfb_level find v(xcore.xpix1.xrec.vfb) at=5u
meas tran pd_level find v(PD1) at=5u
if pd_level < 0.3 or vp_level < 0.5 or vp_level > v(VDDA)[0] - 0.2 or abs(vfb_level - vp_level) > 10m
  echo "pixel 1 is not adapted or not probed: PD $&pd_level V, VP $&vp_level V, VFB $&vfb_level V"
  let failed = 1
end
let vp_level = -1
let vfb_level = -1
let pd_level = -1
meas tran vp_level find v(xcore.xpix2.vp) at=5u
meas tran vfb_level find v(xcore.xpix2.xrec.vfb) at=5u
meas tran pd_level find v(PD2) at=5u
if pd_level < 0.3 or vp_level < 0.5 or vp_level > v(VDDA)[0] - 0.2 or abs(vfb_level - vp_level) > 10m
  echo "pixel 2 is not adapted or not probed: PD $&pd_level V, VP $&vp_level V, VFB $&vfb_level V"
  let failed = 1
end
let vp_level = -1
let vfb_level = -1
let pd_level = -1
meas tran vp_level find v(xcore.xpix3.vp) at=5u
meas tran vfb_level find v(xcore.xpix3.xrec.vfb) at=5u
meas tran pd_level find v(PD3) at=5u
if pd_level < 0.3 or vp_level < 0.5 or vp_level > v(VDDA)[0] - 0.2 or abs(vfb_level - vp_level) > 10m
  echo "pixel 3 is not adapted or not probed: PD $&pd_level V, VP $&vp_level V, VFB $&vfb_level V"
  let failed = 1
end
if failed > 0
  quit 1
end

* Step responses, each against its twin
* Times below follow tstep = 3 ms.
* The charge on VFB is simulated only to a few femtoamps, most likely because the current in
* the 55 mohm series resistor of the MIM model is rounded, and VP then wanders by up to 1 mV
* over milliseconds. The 100 us step limit of the transient keeps this small. Final values are
* taken 7 to 9 ms after the step with the reset released and 17 to 22 ms with it held, and the
* peak is looked for within five time constants of the step.
let released = v(xcore.xpix0.vp) - v(xcore.xpix2.vp)
let held = v(xcore.xpix1.vp) - v(xcore.xpix3.vp)
let from_released = 10m
let to_released = 12m
let from_held = 20m
let to_held = 25m
let failed = 0
foreach response released held
  let start_$response = 0
  let final_$response = 0
  meas tran start_$response avg $response from=2.5m to=3m
  let window_from = from_$response
  let window_to = to_$response
  meas tran final_$response avg $response from=$&window_from to=$&window_to
  let size_$response = final_$response - start_$response
  if abs(size_$response) < 1e-4
    echo "measure failed: no step response in $response"
    let failed = 1
  else
    let norm_$response = ($response - start_$response)/size_$response
    let t63_$response = -1
    meas tran t63_$response when norm_$response=0.632 rise=1 td=3m
    if t63_$response < 3m
      echo "measure failed: rise of $response"
      let failed = 1
    else
      let window_end = 3m + 5*(t63_$response - 3m)
      if window_end > window_to
        let window_end = window_to
      end
      let peak_$response = -1
      meas tran peak_$response max norm_$response from=3m to=$&window_end
      if peak_$response < 0.632
        echo "measure failed: peak of $response"
        let failed = 1
      end
    end
  end
end
if failed > 0
  quit 1
end

let overshoot_pct = 0
if peak_released > 1
  let overshoot_pct = (peak_released - 1)*100
end
let overshoot_held_pct = 0
if peak_held > 1
  let overshoot_held_pct = (peak_held - 1)*100
end
let tau_ms = (t63_released - 3.005m)*1e3
let tau_held_ms = (t63_held - 3.005m)*1e3
let step_mv = size_released*1e3
let step_held_mv = size_held*1e3
echo "overshoot_pct = $&overshoot_pct"
echo "tau_ms = $&tau_ms"
echo "tau_held_ms = $&tau_held_ms"
echo "overshoot_held_pct = $&overshoot_held_pct"
echo "step_mv = $&step_mv"
echo "step_held_mv = $&step_held_mv"
quit 0
.endc
.end
