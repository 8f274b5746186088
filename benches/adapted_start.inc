* Adapted start, checked after the run
* Every probed net must exist and every pixel must hold its adapted level once the bench
* conductances let go at 1 us. A net that is missing from the netlist is either absent or
* created by a bench source, and then falls to 0 V.
let failed = 0
let pixel = 1
repeat $pixel_count
  set vp_net = $vp_nets[$&pixel]
  set vfb_net = $vfb_nets[$&pixel]
  let vp_level = -1
  let vfb_level = -1
  meas tran vp_level find v($vp_net) at=5u
  meas tran vfb_level find v($vfb_net) at=5u
  if vp_level < 0.5 or vp_level > v(VDDA)[0] - 0.2 or abs(vfb_level - vp_level) > 10m
    echo "$vp_net is not adapted or not probed: VP $&vp_level V, VFB $&vfb_level V"
    let failed = 1
  end
  let pixel = pixel + 1
end
