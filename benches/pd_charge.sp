megamotioncolumn pd_charge: charge gained by VFB in 100 ms of power-down, one core at four photocurrents
.include ../cells/core4.spice
.include ../cells/bias.spice
.include ../cells/adapt_driver.spice
* KLU: with the sparse solver the operating point of the extracted core fails at typical,
* and the fallback leaves every pixel unadapted.
.option method=gear reltol=1e-4 gshunt=1e-16 klu itl1=1000

.param tpd=5m
.param plant=0

* Divider capacitors from the corner's MIM density, as drawn in the photoreceptor
* (Cf 5.1 um square, Cp 24.2 um square, 1 fF of wire on VFB)
.param cf_farad = {cap_carea*5.1*5.1 + 40e-18*4*5.1}
.param cp_farad = {cap_carea*24.2*24.2 + 40e-18*4*24.2 + 1e-15}
Vcf cf_value 0 {cf_farad}
Vcp cp_value 0 {cp_farad}
Vplant plant_value 0 {plant}

* supplies and references
Vdda vdda_source 0 {vdd}
Rdda vdda_source VDDA 1
Vrst vrst_source 0 1.2
Rrst vrst_source VRST 1k
Crst VRST 0 10p
Vcol col_source 0 1.5
Rcol col_source COL 1meg

* control lines, 50 ns edges through 1 kohm
Vhigh high_source 0 {vdd}
Vlow low_source 0 0
Vdown down_source 0 PWL(0 {vdd} {tpd} {vdd} {tpd+50n} 0)
Vup up_source 0 PWL(0 0 {tpd} 0 {tpd+50n} {vdd})
Ren down_source BIAS_EN 1k
Renb up_source BIAS_ENB 1k
Radapt down_source ADAPT 1k
Rreset high_source RST 1k
Rresetb low_source RSTB 1k
Rsel low_source SEL 1k
Rselb high_source SELB 1k

* photodiodes, one decade apart
Cj0 PD0 0 74f
Iph0 PD0 0 20p
Cj1 PD1 0 74f
Iph1 PD1 0 200p
Cj2 PD2 0 74f
Iph2 PD2 0 2n
Cj3 PD3 0 74f
Iph3 PD3 0 20n

* core, bias and adapt line driver as in the column
Xcore PD0 PD1 PD2 PD3 COL VRST RST RST RST RST RSTB RSTB RSTB RSTB SEL SEL SEL SEL
+ SELB SELB SELB SELB ADAPTB VAMP VBP VDDA 0 core4
Xbias VDDA 0 BIAS_EN BIAS_ENB VAMP VBP VBN bias
Xadapt ADAPT ADAPTB VDDA 0 adapt_driver
CwADAPTB ADAPTB 0 60f

* check current, 0 unless planted
Iplant0 0 xcore.xpix0.xrec.vfb {plant}
Iplant1 0 xcore.xpix1.xrec.vfb {plant}
Iplant2 0 xcore.xpix2.xrec.vfb {plant}
Iplant3 0 xcore.xpix3.xrec.vfb {plant}

* Every pixel starts adapted: a 1 nS bench conductance from VP to VFB and to VA for
* the operating point and the first microsecond.
Bfb0 xcore.xpix0.vp xcore.xpix0.xrec.vfb I = (time < 1u ? 1n : 0) * (v(xcore.xpix0.vp) - v(xcore.xpix0.xrec.vfb))
Bva0 xcore.xpix0.vp xcore.xpix0.xrec.va I = (time < 1u ? 1n : 0) * (v(xcore.xpix0.vp) - v(xcore.xpix0.xrec.va))
Bfb1 xcore.xpix1.vp xcore.xpix1.xrec.vfb I = (time < 1u ? 1n : 0) * (v(xcore.xpix1.vp) - v(xcore.xpix1.xrec.vfb))
Bva1 xcore.xpix1.vp xcore.xpix1.xrec.va I = (time < 1u ? 1n : 0) * (v(xcore.xpix1.vp) - v(xcore.xpix1.xrec.va))
Bfb2 xcore.xpix2.vp xcore.xpix2.xrec.vfb I = (time < 1u ? 1n : 0) * (v(xcore.xpix2.vp) - v(xcore.xpix2.xrec.vfb))
Bva2 xcore.xpix2.vp xcore.xpix2.xrec.va I = (time < 1u ? 1n : 0) * (v(xcore.xpix2.vp) - v(xcore.xpix2.xrec.va))
Bfb3 xcore.xpix3.vp xcore.xpix3.xrec.vfb I = (time < 1u ? 1n : 0) * (v(xcore.xpix3.vp) - v(xcore.xpix3.xrec.vfb))
Bva3 xcore.xpix3.vp xcore.xpix3.xrec.va I = (time < 1u ? 1n : 0) * (v(xcore.xpix3.vp) - v(xcore.xpix3.xrec.va))

* VP collapses within 20 ms of power-down at every corner; the window is 25 to 125 ms
.tran 10u 125m 0 100u
.control
set num_threads=1
save v(xcore.xpix0.vp) v(xcore.xpix1.vp) v(xcore.xpix2.vp) v(xcore.xpix3.vp)
save v(xcore.xpix0.xrec.vfb) v(xcore.xpix1.xrec.vfb) v(xcore.xpix2.xrec.vfb) v(xcore.xpix3.xrec.vfb)
save v(VAMP) v(VBP) v(ADAPTB) v(VDDA) v(cf_value) v(cp_value) v(plant_value)
save v(PD0) v(PD1) v(PD2) v(PD3)
run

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

let cf = v(cf_value)[0]
let cp = v(cp_value)[0]
let vdd_level = v(VDDA)[0]
let failed = 0

* Power-down state over the whole window
* The bias must be off (VAMP and VBP at VDDA) and ADAPTB between VA and VDDA.
foreach line VAMP VBP ADAPTB
  let low_$line = -1
  let high_$line = -1
  meas tran low_$line min v($line) from=25m to=125m
  meas tran high_$line max v($line) from=25m to=125m
end
if low_VAMP < vdd_level - 0.1 or low_VBP < vdd_level - 0.1
  echo "bias is not off in power-down"
  let failed = 1
end
if low_ADAPTB < 0.5*vdd_level or high_ADAPTB > vdd_level - 0.5
  echo "ADAPTB is not at its off level"
  let failed = 1
end
let adapt_off_v = high_ADAPTB

* VFB charge per pixel, after VP has collapsed
* Charge from the divider, calibrated on each pixel
* The capacitance on VFB is the divider's plus the wiring, which the extraction adds and
* the formula above leaves out (56 fF of shield on the drawn core). The run is repeated
* with a known 16 fA into every VFB, and each pixel's charge is scaled by the ratio of the
* planted 1.6 fC to the change that the formula reads for it.
let plant_level = v(plant_value)[0]
let worst_vp_mv = 0
foreach pass 0 1
  if $pass = 1
    let planted_a = plant_level + 16e-15
    alter iplant0 = $&planted_a
    alter iplant1 = $&planted_a
    alter iplant2 = $&planted_a
    alter iplant3 = $&planted_a
    tran 10u 125m 0 100u
    let failed = 0
  end
  let cf = v(cf_value)[0]
  let cp = v(cp_value)[0]
  let vfb0 = v(xcore.xpix0.xrec.vfb)
  let vfb1 = v(xcore.xpix1.xrec.vfb)
  let vfb2 = v(xcore.xpix2.xrec.vfb)
  let vfb3 = v(xcore.xpix3.xrec.vfb)
  let vp0 = v(xcore.xpix0.vp)
  let vp1 = v(xcore.xpix1.vp)
  let vp2 = v(xcore.xpix2.vp)
  let vp3 = v(xcore.xpix3.vp)
  foreach pixel 0 1 2 3
    let vfb_from = -99
    let vfb_to = -99
    let vp_from = -99
    let vp_to = -99
    meas tran vfb_from find vfb$pixel at=25m
    meas tran vfb_to find vfb$pixel at=125m
    meas tran vp_from find vp$pixel at=25m
    meas tran vp_to find vp$pixel at=125m
    if vfb_from < -9 or vfb_to < -9 or vp_from < -9 or vp_to < -9
      echo "measure failed: pixel $pixel"
      let failed = 1
    else
      if vp_from > 0.6 or vp_to > 0.6
        echo "VP of pixel $pixel has not collapsed"
        let failed = 1
      end
      let read = ((cp + cf)*(vfb_to - vfb_from) - cf*(vp_to - vp_from))*1e15
      set r$pass$pixel = "$&read"
      if $pass = 0
        let vp_drift_mv = abs(vp_to - vp_from)*1e3
        if vp_drift_mv > worst_vp_mv
          let worst_vp_mv = vp_drift_mv
        end
      end
    end
  end
  if failed > 0
    quit 1
  end
end

* back to the plain run, which holds the figures of the first pass
setplot tran1
let worst_fc = 0
let worst_scale = 1
let base = $r00
let planted = $r10
let scale = 1.6/(planted - base)
if scale < 0.8 or scale > 1.25
  echo "calibration of pixel 0 is off: 1.6 fC planted reads $&planted fC against $&base fC"
  quit 1
end
let charge0 = base*scale
if abs(charge0) > worst_fc
  let worst_fc = abs(charge0)
end
if abs(scale - 1) > abs(worst_scale - 1)
  let worst_scale = scale
end
let base = $r01
let planted = $r11
let scale = 1.6/(planted - base)
if scale < 0.8 or scale > 1.25
  echo "calibration of pixel 1 is off: 1.6 fC planted reads $&planted fC against $&base fC"
  quit 1
end
let charge1 = base*scale
if abs(charge1) > worst_fc
  let worst_fc = abs(charge1)
end
if abs(scale - 1) > abs(worst_scale - 1)
  let worst_scale = scale
end
let base = $r02
let planted = $r12
let scale = 1.6/(planted - base)
if scale < 0.8 or scale > 1.25
  echo "calibration of pixel 2 is off: 1.6 fC planted reads $&planted fC against $&base fC"
  quit 1
end
let charge2 = base*scale
if abs(charge2) > worst_fc
  let worst_fc = abs(charge2)
end
if abs(scale - 1) > abs(worst_scale - 1)
  let worst_scale = scale
end
let base = $r03
let planted = $r13
let scale = 1.6/(planted - base)
if scale < 0.8 or scale > 1.25
  echo "calibration of pixel 3 is off: 1.6 fC planted reads $&planted fC against $&base fC"
  quit 1
end
let charge3 = base*scale
if abs(charge3) > worst_fc
  let worst_fc = abs(charge3)
end
if abs(scale - 1) > abs(worst_scale - 1)
  let worst_scale = scale
end

let vfb_charge_fc = worst_fc
let leak_fa = worst_fc/0.1
echo "vfb_charge_fc = $&vfb_charge_fc"
echo "leak_fa = $&leak_fa"
echo "charge_20p_fc = $&charge0"
echo "charge_200p_fc = $&charge1"
echo "charge_2n_fc = $&charge2"
echo "charge_20n_fc = $&charge3"
echo "vp_drift_mv = $&worst_vp_mv"
echo "adapt_off_v = $&adapt_off_v"
echo "calibration = $&worst_scale"
quit 0
.endc
.end
