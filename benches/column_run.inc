* rig, analysis and measures of the column deck, shared with column_kit_buffers.sp
.include column_rig.inc
.csparam tick={tick}
.csparam tclk0={tclk0}

.tran 1u {tstop} 0 {tmax}
.control
set num_threads=1
save AOUT VALID PIX0 PIX1 PIX2 PIX3 VRST vdda#branch vddd#branch vdda_source vddd_source VDDA FORCED_START
.include pixel_nets.inc
save $vp_nets $vfb_nets $vs_nets
run
let time_points = length(time)
echo "time_points = $&time_points"

.include adapted_start.inc
if failed > 0
  quit 1
end

wrdata column.dat v(AOUT) v(VALID) v(PIX0) v(PIX1) v(PIX2) v(PIX3)

* power over frames 1 to 3, from every supply
meas tran idda avg vdda#branch from=10.06m to=40.06m
meas tran iddd avg vddd#branch from=10.06m to=40.06m
meas tran supply_a avg v(vdda_source) from=10.06m to=40.06m
meas tran supply_d avg v(vddd_source) from=10.06m to=40.06m
let power_uw = -(idda*supply_a + iddd*supply_d)*1e6
let idda_ua = -idda*1e6
let iddd_ua = -iddd*1e6
echo "power_uw = $&power_uw"
echo "idda_ua = $&idda_ua"
echo "iddd_ua = $&iddd_ua"

* Reset pedestal
* VS of every pixel against VRST 5 us after its reset opens in frame 2, at tick
* 128*2 + 8*s + 7.5 from the first clock edge. The pixel's own charge injection dominates it.
let pedestal_sum = 0
let pedestal_min_mv = 1e3
let pedestal_max_mv = -1e3
let pixel = 0
repeat 16
  let release = tclk0 + 25n + (256 + 8*pixel + 7.5)*tick + 5u
  let position = pixel + 1
  set vs_net = $vs_nets[$&position]
  let vs_level = -1
  let vrst_level = -1
  meas tran vs_level find v($vs_net) at=$&release
  meas tran vrst_level find v(VRST) at=$&release
  if vs_level < 0.5 or vrst_level < 0.5
    echo "measure failed: pedestal of pixel $&pixel"
    quit 1
  end
  let pedestal = (vs_level - vrst_level)*1e3
  echo "pedestal of pixel $&pixel: $&pedestal mV"
  let pedestal_sum = pedestal_sum + pedestal
  if pedestal < pedestal_min_mv
    let pedestal_min_mv = pedestal
  end
  if pedestal > pedestal_max_mv
    let pedestal_max_mv = pedestal
  end
  let pixel = pixel + 1
end
let pedestal_mv = pedestal_sum/16
echo "pedestal_mv = $&pedestal_mv"
echo "pedestal_min_mv = $&pedestal_min_mv"
echo "pedestal_max_mv = $&pedestal_max_mv"
.endc
