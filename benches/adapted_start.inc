* Adapted start, checked after the run
* Every probed net must exist, with VP within the supply. From the forced start every pixel
* must hold VFB on VP once the bench conductances let go at 1 us. From the operating point
* VP - VFB must not move between 5 us and 1 ms, before any light steps, and the largest of
* them is printed. A net that is missing from the netlist is either absent or created by a
* bench source, and then falls to 0 V.
let failed = 0
let forced = v(FORCED_START)[0]
let start_bias_mv = -1000
let pixel = 1
repeat $pixel_count
  set vp_net = $vp_nets[$&pixel]
  set vfb_net = $vfb_nets[$&pixel]
  let vp_level = -1
  let vfb_level = -1
  let vp_later = -1
  let vfb_later = -1
  meas tran vp_level find v($vp_net) at=5u
  meas tran vfb_level find v($vfb_net) at=5u
  meas tran vp_later find v($vp_net) at=1m
  meas tran vfb_later find v($vfb_net) at=1m
  let bias = vp_level - vfb_level
  let drift = vp_later - vfb_later - bias
  if vp_level < 0.5 or vp_level > v(VDDA)[0] - 0.2 or vfb_level < 0.3 or vfb_later < 0.3
    echo "$vp_net is not probed or out of range: VP $&vp_level V, VFB $&vfb_level V"
    let failed = 1
  end
  if forced > 0.5 and abs(bias) > 10m
    echo "$vp_net is not adapted: VP $&vp_level V, VFB $&vfb_level V"
    let failed = 1
  end
  if forced < 0.5 and abs(drift) > 0.2m
    echo "$vp_net is not settled: VP - VFB moves by $&drift V from 5 us to 1 ms"
    let failed = 1
  end
  if bias*1e3 > start_bias_mv
    let start_bias_mv = bias*1e3
  end
  let pixel = pixel + 1
end
echo "start_bias_mv = $&start_bias_mv"
