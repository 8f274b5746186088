megamotioncolumn spread: steady light, the whole column scanned by the bench
.param vrst=1.2
.param iph=100p
.param step=1
.param tstep=5m
* frames scanned before the figure is read; buildup_left_mv bounds what more frames would add
.param frames=4
.param scanned={frames}
.include scan_rig.inc
.param tstop={tscan + scanned*256*tick}

* A 2 us step. Mismatch draws have stopped on 'timestep too small' in the ESD diodes at
* select edges, past 70 ms in eight-frame runs and once at 14 ms at slow; cause not found.
.param tmax=2u
.tran 1u {tstop} 0 {tmax}
.control
set num_threads=1
save AOUT VRST VDDA
save xcore0.xpix0.vp xcore0.xpix0.xrec.vfb xcore0.xpix0.vs
save xcore0.xpix1.vp xcore0.xpix1.xrec.vfb xcore0.xpix1.vs
save xcore0.xpix2.vp xcore0.xpix2.xrec.vfb xcore0.xpix2.vs
save xcore0.xpix3.vp xcore0.xpix3.xrec.vfb xcore0.xpix3.vs
save xcore1.xpix0.vp xcore1.xpix0.xrec.vfb xcore1.xpix0.vs
save xcore1.xpix1.vp xcore1.xpix1.xrec.vfb xcore1.xpix1.vs
save xcore1.xpix2.vp xcore1.xpix2.xrec.vfb xcore1.xpix2.vs
save xcore1.xpix3.vp xcore1.xpix3.xrec.vfb xcore1.xpix3.vs
save xcore2.xpix0.vp xcore2.xpix0.xrec.vfb xcore2.xpix0.vs
save xcore2.xpix1.vp xcore2.xpix1.xrec.vfb xcore2.xpix1.vs
save xcore2.xpix2.vp xcore2.xpix2.xrec.vfb xcore2.xpix2.vs
save xcore2.xpix3.vp xcore2.xpix3.xrec.vfb xcore2.xpix3.vs
save xcore3.xpix0.vp xcore3.xpix0.xrec.vfb xcore3.xpix0.vs
save xcore3.xpix1.vp xcore3.xpix1.xrec.vfb xcore3.xpix1.vs
save xcore3.xpix2.vp xcore3.xpix2.xrec.vfb xcore3.xpix2.vs
save xcore3.xpix3.vp xcore3.xpix3.xrec.vfb xcore3.xpix3.vs
run

* Adapted start
* Every probed net must exist and every pixel must hold its adapted level once the bench
* conductances let go at 1 us. A net that is missing from the netlist is either absent or
* created by a bench source, and then falls to 0 V.
let failed = 0
let vp_level = -1
let vfb_level = -1
let vs_level = -1
meas tran vp_level find v(xcore0.xpix0.vp) at=5u
meas tran vfb_level find v(xcore0.xpix0.xrec.vfb) at=5u
meas tran vs_level find v(xcore0.xpix0.vs) at=5u
if vp_level < 0.5 or vp_level > v(VDDA)[0] - 0.2 or abs(vfb_level - vp_level) > 10m or vs_level < 0.5
  echo "xcore0.xpix0 is not adapted or not probed: VP $&vp_level V, VFB $&vfb_level V, VS $&vs_level V"
  let failed = 1
end
let vp_level = -1
let vfb_level = -1
let vs_level = -1
meas tran vp_level find v(xcore0.xpix1.vp) at=5u
meas tran vfb_level find v(xcore0.xpix1.xrec.vfb) at=5u
meas tran vs_level find v(xcore0.xpix1.vs) at=5u
if vp_level < 0.5 or vp_level > v(VDDA)[0] - 0.2 or abs(vfb_level - vp_level) > 10m or vs_level < 0.5
  echo "xcore0.xpix1 is not adapted or not probed: VP $&vp_level V, VFB $&vfb_level V, VS $&vs_level V"
  let failed = 1
end
let vp_level = -1
let vfb_level = -1
let vs_level = -1
meas tran vp_level find v(xcore0.xpix2.vp) at=5u
meas tran vfb_level find v(xcore0.xpix2.xrec.vfb) at=5u
meas tran vs_level find v(xcore0.xpix2.vs) at=5u
if vp_level < 0.5 or vp_level > v(VDDA)[0] - 0.2 or abs(vfb_level - vp_level) > 10m or vs_level < 0.5
  echo "xcore0.xpix2 is not adapted or not probed: VP $&vp_level V, VFB $&vfb_level V, VS $&vs_level V"
  let failed = 1
end
let vp_level = -1
let vfb_level = -1
let vs_level = -1
meas tran vp_level find v(xcore0.xpix3.vp) at=5u
meas tran vfb_level find v(xcore0.xpix3.xrec.vfb) at=5u
meas tran vs_level find v(xcore0.xpix3.vs) at=5u
if vp_level < 0.5 or vp_level > v(VDDA)[0] - 0.2 or abs(vfb_level - vp_level) > 10m or vs_level < 0.5
  echo "xcore0.xpix3 is not adapted or not probed: VP $&vp_level V, VFB $&vfb_level V, VS $&vs_level V"
  let failed = 1
end
let vp_level = -1
let vfb_level = -1
let vs_level = -1
meas tran vp_level find v(xcore1.xpix0.vp) at=5u
meas tran vfb_level find v(xcore1.xpix0.xrec.vfb) at=5u
meas tran vs_level find v(xcore1.xpix0.vs) at=5u
if vp_level < 0.5 or vp_level > v(VDDA)[0] - 0.2 or abs(vfb_level - vp_level) > 10m or vs_level < 0.5
  echo "xcore1.xpix0 is not adapted or not probed: VP $&vp_level V, VFB $&vfb_level V, VS $&vs_level V"
  let failed = 1
end
let vp_level = -1
let vfb_level = -1
let vs_level = -1
meas tran vp_level find v(xcore1.xpix1.vp) at=5u
meas tran vfb_level find v(xcore1.xpix1.xrec.vfb) at=5u
meas tran vs_level find v(xcore1.xpix1.vs) at=5u
if vp_level < 0.5 or vp_level > v(VDDA)[0] - 0.2 or abs(vfb_level - vp_level) > 10m or vs_level < 0.5
  echo "xcore1.xpix1 is not adapted or not probed: VP $&vp_level V, VFB $&vfb_level V, VS $&vs_level V"
  let failed = 1
end
let vp_level = -1
let vfb_level = -1
let vs_level = -1
meas tran vp_level find v(xcore1.xpix2.vp) at=5u
meas tran vfb_level find v(xcore1.xpix2.xrec.vfb) at=5u
meas tran vs_level find v(xcore1.xpix2.vs) at=5u
if vp_level < 0.5 or vp_level > v(VDDA)[0] - 0.2 or abs(vfb_level - vp_level) > 10m or vs_level < 0.5
  echo "xcore1.xpix2 is not adapted or not probed: VP $&vp_level V, VFB $&vfb_level V, VS $&vs_level V"
  let failed = 1
end
let vp_level = -1
let vfb_level = -1
let vs_level = -1
meas tran vp_level find v(xcore1.xpix3.vp) at=5u
meas tran vfb_level find v(xcore1.xpix3.xrec.vfb) at=5u
meas tran vs_level find v(xcore1.xpix3.vs) at=5u
if vp_level < 0.5 or vp_level > v(VDDA)[0] - 0.2 or abs(vfb_level - vp_level) > 10m or vs_level < 0.5
  echo "xcore1.xpix3 is not adapted or not probed: VP $&vp_level V, VFB $&vfb_level V, VS $&vs_level V"
  let failed = 1
end
let vp_level = -1
let vfb_level = -1
let vs_level = -1
meas tran vp_level find v(xcore2.xpix0.vp) at=5u
meas tran vfb_level find v(xcore2.xpix0.xrec.vfb) at=5u
meas tran vs_level find v(xcore2.xpix0.vs) at=5u
if vp_level < 0.5 or vp_level > v(VDDA)[0] - 0.2 or abs(vfb_level - vp_level) > 10m or vs_level < 0.5
  echo "xcore2.xpix0 is not adapted or not probed: VP $&vp_level V, VFB $&vfb_level V, VS $&vs_level V"
  let failed = 1
end
let vp_level = -1
let vfb_level = -1
let vs_level = -1
meas tran vp_level find v(xcore2.xpix1.vp) at=5u
meas tran vfb_level find v(xcore2.xpix1.xrec.vfb) at=5u
meas tran vs_level find v(xcore2.xpix1.vs) at=5u
if vp_level < 0.5 or vp_level > v(VDDA)[0] - 0.2 or abs(vfb_level - vp_level) > 10m or vs_level < 0.5
  echo "xcore2.xpix1 is not adapted or not probed: VP $&vp_level V, VFB $&vfb_level V, VS $&vs_level V"
  let failed = 1
end
let vp_level = -1
let vfb_level = -1
let vs_level = -1
meas tran vp_level find v(xcore2.xpix2.vp) at=5u
meas tran vfb_level find v(xcore2.xpix2.xrec.vfb) at=5u
meas tran vs_level find v(xcore2.xpix2.vs) at=5u
if vp_level < 0.5 or vp_level > v(VDDA)[0] - 0.2 or abs(vfb_level - vp_level) > 10m or vs_level < 0.5
  echo "xcore2.xpix2 is not adapted or not probed: VP $&vp_level V, VFB $&vfb_level V, VS $&vs_level V"
  let failed = 1
end
let vp_level = -1
let vfb_level = -1
let vs_level = -1
meas tran vp_level find v(xcore2.xpix3.vp) at=5u
meas tran vfb_level find v(xcore2.xpix3.xrec.vfb) at=5u
meas tran vs_level find v(xcore2.xpix3.vs) at=5u
if vp_level < 0.5 or vp_level > v(VDDA)[0] - 0.2 or abs(vfb_level - vp_level) > 10m or vs_level < 0.5
  echo "xcore2.xpix3 is not adapted or not probed: VP $&vp_level V, VFB $&vfb_level V, VS $&vs_level V"
  let failed = 1
end
let vp_level = -1
let vfb_level = -1
let vs_level = -1
meas tran vp_level find v(xcore3.xpix0.vp) at=5u
meas tran vfb_level find v(xcore3.xpix0.xrec.vfb) at=5u
meas tran vs_level find v(xcore3.xpix0.vs) at=5u
if vp_level < 0.5 or vp_level > v(VDDA)[0] - 0.2 or abs(vfb_level - vp_level) > 10m or vs_level < 0.5
  echo "xcore3.xpix0 is not adapted or not probed: VP $&vp_level V, VFB $&vfb_level V, VS $&vs_level V"
  let failed = 1
end
let vp_level = -1
let vfb_level = -1
let vs_level = -1
meas tran vp_level find v(xcore3.xpix1.vp) at=5u
meas tran vfb_level find v(xcore3.xpix1.xrec.vfb) at=5u
meas tran vs_level find v(xcore3.xpix1.vs) at=5u
if vp_level < 0.5 or vp_level > v(VDDA)[0] - 0.2 or abs(vfb_level - vp_level) > 10m or vs_level < 0.5
  echo "xcore3.xpix1 is not adapted or not probed: VP $&vp_level V, VFB $&vfb_level V, VS $&vs_level V"
  let failed = 1
end
let vp_level = -1
let vfb_level = -1
let vs_level = -1
meas tran vp_level find v(xcore3.xpix2.vp) at=5u
meas tran vfb_level find v(xcore3.xpix2.xrec.vfb) at=5u
meas tran vs_level find v(xcore3.xpix2.vs) at=5u
if vp_level < 0.5 or vp_level > v(VDDA)[0] - 0.2 or abs(vfb_level - vp_level) > 10m or vs_level < 0.5
  echo "xcore3.xpix2 is not adapted or not probed: VP $&vp_level V, VFB $&vfb_level V, VS $&vs_level V"
  let failed = 1
end
let vp_level = -1
let vfb_level = -1
let vs_level = -1
meas tran vp_level find v(xcore3.xpix3.vp) at=5u
meas tran vfb_level find v(xcore3.xpix3.xrec.vfb) at=5u
meas tran vs_level find v(xcore3.xpix3.vs) at=5u
if vp_level < 0.5 or vp_level > v(VDDA)[0] - 0.2 or abs(vfb_level - vp_level) > 10m or vs_level < 0.5
  echo "xcore3.xpix3 is not adapted or not probed: VP $&vp_level V, VFB $&vfb_level V, VS $&vs_level V"
  let failed = 1
end
if failed > 0
  quit 1
end

wrdata spread.dat v(AOUT) v(VRST) v(xcore0.xpix0.vs) v(xcore0.xpix1.vs) v(xcore0.xpix2.vs) v(xcore0.xpix3.vs) v(xcore1.xpix0.vs) v(xcore1.xpix1.vs) v(xcore1.xpix2.vs) v(xcore1.xpix3.vs) v(xcore2.xpix0.vs) v(xcore2.xpix1.vs) v(xcore2.xpix2.vs) v(xcore2.xpix3.vs) v(xcore3.xpix0.vs) v(xcore3.xpix1.vs) v(xcore3.xpix2.vs) v(xcore3.xpix3.vs)
quit 0
.endc
.end
