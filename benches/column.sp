megamotioncolumn column: five 100 Hz frames, 10% step on pixel 5 in frame 1
.param vrst=1.2
.param iph=100p
.param step=1.1
.param tstep=5m
.param tpd=1
.param twake=2
.param tstop=50.2m
* maximum time step (decay study in the design notes)
.param tmax=5u
.include column_rig.inc

.tran 1u {tstop} 0 {tmax}
.control
set num_threads=1
save AOUT VALID PIX0 PIX1 PIX2 PIX3 vdda#branch vddd#branch vdda_source vddd_source VDDA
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

wrdata column.dat v(AOUT) v(VALID) v(PIX0) v(PIX1) v(PIX2) v(PIX3)

* power over frames 2 to 5, from every supply
meas tran idda avg vdda#branch from=10.06m to=50.06m
meas tran iddd avg vddd#branch from=10.06m to=50.06m
meas tran supply_a avg v(vdda_source) from=10.06m to=50.06m
meas tran supply_d avg v(vddd_source) from=10.06m to=50.06m
let power_uw = -(idda*supply_a + iddd*supply_d)*1e6
let idda_ua = -idda*1e6
let iddd_ua = -iddd*1e6
echo "power_uw = $&power_uw"
echo "idda_ua = $&idda_ua"
echo "iddd_ua = $&iddd_ua"
.endc
.end
