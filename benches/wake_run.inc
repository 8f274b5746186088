* rig, analysis and measures of the wake deck, shared with wake_kit_buffers.sp
.include column_rig.inc

.tran 1u {tstop} 0 {tmax}
.control
set num_threads=1
save AOUT VALID PIX0 PIX1 PIX2 PIX3 vdda#branch VDDA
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

* Power-down current from VDDA over the first 50 ms of power-down. The window opens 0.1 ms
* before EN falls, so it carries about 2 nA of active current as a margin.
let ipd = 1
meas tran ipd avg vdda#branch from=30m to=80m
if ipd > 0
  echo "measure failed: power-down current"
  quit 1
end
let pd_current_na = -ipd*1e9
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
