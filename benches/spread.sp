megamotioncolumn spread: steady light, the whole column scanned by the bench
.param vrst=1.2
.param iph=100p
.param step=1
.param tstep=5m
* frames scanned before the figure is read; buildup_left_mv bounds what more frames would add
.param frames=3
.param scanned={frames}
.include scan_rig.inc
.param tstop={tscan + scanned*128*tick}

* A 20 us step. Mismatch draws have stopped on 'timestep too small' in the pad's ESD diode at
* select edges, with 2, 5 and 10 us steps alike on one draw or another; cause not found. The
* ten draws of the row run through at 20 us, and each reads within 0.02 mV of its figure at
* 10 us where both ran.
.param tmax=20u
.tran 1u {tstop} 0 {tmax}
.control
set num_threads=1
save AOUT VRST VDDA FORCED_START
.include pixel_nets.inc
save $vp_nets $vfb_nets $vs_nets
run
let time_points = length(time)
echo "time_points = $&time_points"

.include adapted_start.inc

* sampling nodes near VRST after the release
let pixel = 1
repeat 16
  set vs_net = $vs_nets[$&pixel]
  let vs_level = -1
  meas tran vs_level find v($vs_net) at=5u
  if vs_level < 0.5
    echo "$vs_net is not probed: VS $&vs_level V"
    let failed = 1
  end
  let pixel = pixel + 1
end
if failed > 0
  quit 1
end

wrdata spread.dat v(AOUT) v(VRST) $vs_nets
quit 0
.endc
.end
