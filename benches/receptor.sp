photoreceptor loop stability, 1% photocurrent step on pixel 0 of a core
.include ../cells/core4.spice
.include ../cells/bias.spice
.include ../cells/buffer.spice
.option method=gear reltol=1e-4 abstol=1e-15 gshunt=1e-17

.param iph=100p
.param trelease=0.5m
.param tstep=3m

* operating point, replaced in the control block
.param seed_vfb=1.6 seed_vp=2.0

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

* adapted state, held during the operating point
.ic v(xcore.xpix0.xrec.vfb)={seed_vfb} v(xcore.xpix0.vp)={seed_vp} v(xcore.xpix0.xrec.va)={seed_vp}
.ic v(xcore.xpix1.xrec.vfb)={seed_vfb} v(xcore.xpix1.vp)={seed_vp} v(xcore.xpix1.xrec.va)={seed_vp}
.ic v(xcore.xpix2.xrec.vfb)={seed_vfb} v(xcore.xpix2.vp)={seed_vp} v(xcore.xpix2.xrec.va)={seed_vp}
.ic v(xcore.xpix3.xrec.vfb)={seed_vfb} v(xcore.xpix3.vp)={seed_vp} v(xcore.xpix3.xrec.va)={seed_vp}

.control
set num_threads=1

* Adapted operating point
* VFB is held only by the femtoamp diode pair, so a plain operating point balances it only to
* within abstol and the search wanders off. We solve once with a 0.1 pS shunt on every node,
* which pins VFB, then move VA and VP back to where the pair carries just the junction leakage
* of VFB. The transient starts with VFB, VP and VA held at those values.
option gshunt=1e-13
op
let vfb_seed = v(xcore.xpix0.xrec.vfb)
let pair_v = v(xcore.xpix0.xrec.va) - vfb_seed
let pair_i = @n.xcore.xpix0.xrec.xqe1.nsg13_hv_nmos[ids]
let pair_g = @n.xcore.xpix0.xrec.xqe1.nsg13_hv_nmos[gm] + @n.xcore.xpix0.xrec.xqe1.nsg13_hv_nmos[gds]
* leakage counts the 1e-17 S shunt on VFB and on its two capacitor nodes
let leak_i = @n.xcore.xpix0.xrec.xqe1.nsg13_hv_nmos[isb] + @n.xcore.xpix0.xrec.xqe2.nsg13_hv_nmos[idb] + 3e-17*vfb_seed
if v(PD0) < 0.3 or pair_i <= leak_i or pair_g <= 0
  echo "seed operating point failed"
  quit 1
end
let vp_seed = vfb_seed + pair_v - pair_i/pair_g*ln(pair_i/leak_i)
alterparam seed_vfb = $&vfb_seed
alterparam seed_vp = $&vp_seed
reset
option gshunt=1e-17

save v(xcore.xpix0.vp) v(xcore.xpix1.vp) v(xcore.xpix2.vp) v(xcore.xpix3.vp) v(PD0)
save v(xcore.xpix0.xrec.vfb) v(xcore.xpix0.xrec.va) v(VDDA)
save @n.xcore.xpix0.xrec.xqe1.nsg13_hv_nmos[ids] @n.xcore.xpix0.xrec.xqe2.nsg13_hv_nmos[ids]
tran 10u 25m 0 100u

* Operating point check
if v(PD0)[0] < 0.3 or v(xcore.xpix0.vp)[0] < 0.5 or v(xcore.xpix0.vp)[0] > v(VDDA)[0] - 0.2
  echo "operating point is not the adapted receptor"
  quit 1
end

* Element current at the operating point
let pair_fa = (@n.xcore.xpix0.xrec.xqe1.nsg13_hv_nmos[ids][0] - @n.xcore.xpix0.xrec.xqe2.nsg13_hv_nmos[ids][0])*1e15
let pair_mv = (v(xcore.xpix0.xrec.va)[0] - v(xcore.xpix0.xrec.vfb)[0])*1e3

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
echo "element_fa = $&pair_fa"
echo "element_mv = $&pair_mv"
quit 0
.endc
.end
