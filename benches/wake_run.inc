* rig, analysis and measures of the wake deck, shared with wake_kit_buffers.sp
.include column_rig.inc

.tran 1u {tstop} 0 {tmax}
.control
set num_threads=1
save AOUT VALID PIX0 PIX1 PIX2 PIX3 vdda#branch vddd#branch vrst#branch VDDA VDDD FORCED_START
.include pixel_nets.inc
save $vp_nets $vpf_nets $vfb_nets
run
let time_points = length(time)
echo "time_points = $&time_points"

.include adapted_start.inc
if failed > 0
  quit 1
end

wrdata wake.dat v(AOUT) v(VALID) v(PIX0) v(PIX1) v(PIX2) v(PIX3)

* Power-down current from every supply over the last 20 ms of power-down, with VDDD removed
* (109.8 to 129.8 ms with twake at 130.1 ms). The stand-in's lines take no current from VDDD, so
* the sequencer's cells and the kit buffers are row pd_current_supplies, on transistors.
let ipd_vdda = 1
let ipd_vddd = 1
let ipd_vrst = 1
let vddd_removed = 1
meas tran ipd_vdda avg vdda#branch from=109.8m to=129.8m
meas tran ipd_vddd avg vddd#branch from=109.8m to=129.8m
meas tran ipd_vrst avg vrst#branch from=109.8m to=129.8m
meas tran vddd_removed max v(VDDD) from=109.8m to=129.8m
if ipd_vdda > 0 or ipd_vddd = 1 or ipd_vrst = 1 or vddd_removed > 0.01
  echo "measure failed: power-down current"
  quit 1
end
let pd_vdda_na = -ipd_vdda*1e9
let pd_vddd_na = -ipd_vddd*1e9
let pd_vrst_na = -ipd_vrst*1e9
let pd_current_na = pd_vdda_na + pd_vddd_na + pd_vrst_na
echo "pd_vdda_na = $&pd_vdda_na"
echo "pd_vddd_na = $&pd_vddd_na"
echo "pd_vrst_na = $&pd_vrst_na"
echo "pd_current_na = $&pd_current_na"

* Return of VP and VPF
* Each pixel's VP and VPF at the start of the first scanned frame, 20.5 ms after enable
* (150.6 ms with twake at 130.1 ms), against their levels just before power-down.
let vp_return_mv = 0
let vpf_return_mv = 0
foreach position 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16
  let before = -1
  let after = -1
  meas tran before find v($vp_nets[$position]) at=30m
  meas tran after find v($vp_nets[$position]) at=150.6m
  if abs(after - before)*1e3 > vp_return_mv
    let vp_return_mv = abs(after - before)*1e3
  end
  let before = -1
  let after = -1
  meas tran before find v($vpf_nets[$position]) at=30m
  meas tran after find v($vpf_nets[$position]) at=150.6m
  if before < 0.3 or after < 0.3
    echo "measure failed: VPF of pixel position $position"
    quit 1
  end
  if abs(after - before)*1e3 > vpf_return_mv
    let vpf_return_mv = abs(after - before)*1e3
  end
end
echo "vp_return_mv = $&vp_return_mv"
echo "vpf_return_mv = $&vpf_return_mv"
.endc
