megamotioncolumn wake: six frames of scanning, 100 ms powered down with CLK stopped, enable, three frames
.param vrst=1.2
.param iph=1n
.param step=1
.param tstep=5m
* The reference is the sixth frame of scanning, within 1 mV of the steady level.
.param tpd=60.1m
.param twake=160.1m
.param tstop=190.4m
* maximum time step
.param tmax=5u
.include column_rig.inc

.tran 1u {tstop} 0 {tmax}
.control
set num_threads=1
save AOUT VALID PIX0 PIX1 PIX2 PIX3 vdda#branch VDDA
save xcore0.xpix0.vp xcore0.xpix0.xrec.vfb
save xcore0.xpix1.vp xcore0.xpix1.xrec.vfb
save xcore0.xpix2.vp xcore0.xpix2.xrec.vfb
save xcore0.xpix3.vp xcore0.xpix3.xrec.vfb
save xcore1.xpix0.vp xcore1.xpix0.xrec.vfb
save xcore1.xpix1.vp xcore1.xpix1.xrec.vfb
save xcore1.xpix2.vp xcore1.xpix2.xrec.vfb
save xcore1.xpix3.vp xcore1.xpix3.xrec.vfb
save xcore2.xpix0.vp xcore2.xpix0.xrec.vfb
save xcore2.xpix1.vp xcore2.xpix1.xrec.vfb
save xcore2.xpix2.vp xcore2.xpix2.xrec.vfb
save xcore2.xpix3.vp xcore2.xpix3.xrec.vfb
save xcore3.xpix0.vp xcore3.xpix0.xrec.vfb
save xcore3.xpix1.vp xcore3.xpix1.xrec.vfb
save xcore3.xpix2.vp xcore3.xpix2.xrec.vfb
save xcore3.xpix3.vp xcore3.xpix3.xrec.vfb
run

* Adapted start
* Every probed net must exist and every pixel must hold its adapted level once the bench
* conductances let go at 1 us. A net that is missing from the netlist is either absent or
* created by a bench source, and then falls to 0 V.
let failed = 0
let vp_level = -1
let vfb_level = -1
meas tran vp_level find v(xcore0.xpix0.vp) at=5u
meas tran vfb_level find v(xcore0.xpix0.xrec.vfb) at=5u
if vp_level < 0.5 or vp_level > v(VDDA)[0] - 0.2 or abs(vfb_level - vp_level) > 10m
  echo "xcore0.xpix0 is not adapted or not probed: VP $&vp_level V, VFB $&vfb_level V"
  let failed = 1
end
let vp_level = -1
let vfb_level = -1
meas tran vp_level find v(xcore0.xpix1.vp) at=5u
meas tran vfb_level find v(xcore0.xpix1.xrec.vfb) at=5u
if vp_level < 0.5 or vp_level > v(VDDA)[0] - 0.2 or abs(vfb_level - vp_level) > 10m
  echo "xcore0.xpix1 is not adapted or not probed: VP $&vp_level V, VFB $&vfb_level V"
  let failed = 1
end
let vp_level = -1
let vfb_level = -1
meas tran vp_level find v(xcore0.xpix2.vp) at=5u
meas tran vfb_level find v(xcore0.xpix2.xrec.vfb) at=5u
if vp_level < 0.5 or vp_level > v(VDDA)[0] - 0.2 or abs(vfb_level - vp_level) > 10m
  echo "xcore0.xpix2 is not adapted or not probed: VP $&vp_level V, VFB $&vfb_level V"
  let failed = 1
end
let vp_level = -1
let vfb_level = -1
meas tran vp_level find v(xcore0.xpix3.vp) at=5u
meas tran vfb_level find v(xcore0.xpix3.xrec.vfb) at=5u
if vp_level < 0.5 or vp_level > v(VDDA)[0] - 0.2 or abs(vfb_level - vp_level) > 10m
  echo "xcore0.xpix3 is not adapted or not probed: VP $&vp_level V, VFB $&vfb_level V"
  let failed = 1
end
let vp_level = -1
let vfb_level = -1
meas tran vp_level find v(xcore1.xpix0.vp) at=5u
meas tran vfb_level find v(xcore1.xpix0.xrec.vfb) at=5u
if vp_level < 0.5 or vp_level > v(VDDA)[0] - 0.2 or abs(vfb_level - vp_level) > 10m
  echo "xcore1.xpix0 is not adapted or not probed: VP $&vp_level V, VFB $&vfb_level V"
  let failed = 1
end
let vp_level = -1
let vfb_level = -1
meas tran vp_level find v(xcore1.xpix1.vp) at=5u
meas tran vfb_level find v(xcore1.xpix1.xrec.vfb) at=5u
if vp_level < 0.5 or vp_level > v(VDDA)[0] - 0.2 or abs(vfb_level - vp_level) > 10m
  echo "xcore1.xpix1 is not adapted or not probed: VP $&vp_level V, VFB $&vfb_level V"
  let failed = 1
end
let vp_level = -1
let vfb_level = -1
meas tran vp_level find v(xcore1.xpix2.vp) at=5u
meas tran vfb_level find v(xcore1.xpix2.xrec.vfb) at=5u
if vp_level < 0.5 or vp_level > v(VDDA)[0] - 0.2 or abs(vfb_level - vp_level) > 10m
  echo "xcore1.xpix2 is not adapted or not probed: VP $&vp_level V, VFB $&vfb_level V"
  let failed = 1
end
let vp_level = -1
let vfb_level = -1
meas tran vp_level find v(xcore1.xpix3.vp) at=5u
meas tran vfb_level find v(xcore1.xpix3.xrec.vfb) at=5u
if vp_level < 0.5 or vp_level > v(VDDA)[0] - 0.2 or abs(vfb_level - vp_level) > 10m
  echo "xcore1.xpix3 is not adapted or not probed: VP $&vp_level V, VFB $&vfb_level V"
  let failed = 1
end
let vp_level = -1
let vfb_level = -1
meas tran vp_level find v(xcore2.xpix0.vp) at=5u
meas tran vfb_level find v(xcore2.xpix0.xrec.vfb) at=5u
if vp_level < 0.5 or vp_level > v(VDDA)[0] - 0.2 or abs(vfb_level - vp_level) > 10m
  echo "xcore2.xpix0 is not adapted or not probed: VP $&vp_level V, VFB $&vfb_level V"
  let failed = 1
end
let vp_level = -1
let vfb_level = -1
meas tran vp_level find v(xcore2.xpix1.vp) at=5u
meas tran vfb_level find v(xcore2.xpix1.xrec.vfb) at=5u
if vp_level < 0.5 or vp_level > v(VDDA)[0] - 0.2 or abs(vfb_level - vp_level) > 10m
  echo "xcore2.xpix1 is not adapted or not probed: VP $&vp_level V, VFB $&vfb_level V"
  let failed = 1
end
let vp_level = -1
let vfb_level = -1
meas tran vp_level find v(xcore2.xpix2.vp) at=5u
meas tran vfb_level find v(xcore2.xpix2.xrec.vfb) at=5u
if vp_level < 0.5 or vp_level > v(VDDA)[0] - 0.2 or abs(vfb_level - vp_level) > 10m
  echo "xcore2.xpix2 is not adapted or not probed: VP $&vp_level V, VFB $&vfb_level V"
  let failed = 1
end
let vp_level = -1
let vfb_level = -1
meas tran vp_level find v(xcore2.xpix3.vp) at=5u
meas tran vfb_level find v(xcore2.xpix3.xrec.vfb) at=5u
if vp_level < 0.5 or vp_level > v(VDDA)[0] - 0.2 or abs(vfb_level - vp_level) > 10m
  echo "xcore2.xpix3 is not adapted or not probed: VP $&vp_level V, VFB $&vfb_level V"
  let failed = 1
end
let vp_level = -1
let vfb_level = -1
meas tran vp_level find v(xcore3.xpix0.vp) at=5u
meas tran vfb_level find v(xcore3.xpix0.xrec.vfb) at=5u
if vp_level < 0.5 or vp_level > v(VDDA)[0] - 0.2 or abs(vfb_level - vp_level) > 10m
  echo "xcore3.xpix0 is not adapted or not probed: VP $&vp_level V, VFB $&vfb_level V"
  let failed = 1
end
let vp_level = -1
let vfb_level = -1
meas tran vp_level find v(xcore3.xpix1.vp) at=5u
meas tran vfb_level find v(xcore3.xpix1.xrec.vfb) at=5u
if vp_level < 0.5 or vp_level > v(VDDA)[0] - 0.2 or abs(vfb_level - vp_level) > 10m
  echo "xcore3.xpix1 is not adapted or not probed: VP $&vp_level V, VFB $&vfb_level V"
  let failed = 1
end
let vp_level = -1
let vfb_level = -1
meas tran vp_level find v(xcore3.xpix2.vp) at=5u
meas tran vfb_level find v(xcore3.xpix2.xrec.vfb) at=5u
if vp_level < 0.5 or vp_level > v(VDDA)[0] - 0.2 or abs(vfb_level - vp_level) > 10m
  echo "xcore3.xpix2 is not adapted or not probed: VP $&vp_level V, VFB $&vfb_level V"
  let failed = 1
end
let vp_level = -1
let vfb_level = -1
meas tran vp_level find v(xcore3.xpix3.vp) at=5u
meas tran vfb_level find v(xcore3.xpix3.xrec.vfb) at=5u
if vp_level < 0.5 or vp_level > v(VDDA)[0] - 0.2 or abs(vfb_level - vp_level) > 10m
  echo "xcore3.xpix3 is not adapted or not probed: VP $&vp_level V, VFB $&vfb_level V"
  let failed = 1
end
if failed > 0
  quit 1
end

wrdata wake.dat v(AOUT) v(VALID) v(PIX0) v(PIX1) v(PIX2) v(PIX3)

* power-down current from VDDA once the receptors have collapsed
let ipd = 1
meas tran ipd avg vdda#branch from=60m to=110m
if ipd > 0
  echo "measure failed: power-down current"
  quit 1
end
let pd_current_na = -ipd*1e9
echo "pd_current_na = $&pd_current_na"
.endc
.end
