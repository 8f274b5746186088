megamotioncolumn long wake: one core4 from 20 pA to 20 nA, three frames of scanning, 1 s powered down with CLK stopped, enable, frames 3 to 8
.param vrst=1.2
.param iph0=20p
.param iph1=100p
.param iph2=1n
.param iph3=20n
* steady light
.param step0=1
.param step1=1
.param step2=1
.param step3=1
.param tstep=5m
* The reference is each pixel's steady level, bounded from the second and third frames of
* scanning by the extractor. Frame 3 after enable starts at 1.0502 s and frame 8 ends
* 0.3 ms before tstop.
.param tpd=30.1m
.param twake=1.0301
.param tstop=1.1104
* Maximum time step. The figure reads 9.452, 9.453 and 9.456 mV at fast with 10, 20 and
* 50 us (design notes, A fall of light), so the longest, which saves a fifth of the time
* points, is taken.
.param tmax=50u
.include core4_rig.inc

.tran 1u {tstop} 0 {tmax}
.control
set num_threads=1
save AOUT VALID PIX0 PIX1 PIX2 PIX3 VDDA FORCED_START
.include core4_nets.inc
save $vp_nets $vpf_nets $vfb_nets
run
rusage time
let time_points = length(time)
echo "time_points = $&time_points"

.include adapted_start.inc
if failed > 0
  quit 1
end

wrdata wake.dat v(AOUT) v(VALID) v(PIX0) v(PIX1) v(PIX2) v(PIX3)

* VPF through power-down and wake
* Each pixel's VPF before power-down, at enable and at the starts of frames 3 and 5. VPF drifts
* down with the collapsed VP in power-down, so its level at enable is only checked for a measure.
let vpf_return_mv = 0
let vp_return_mv = 0
foreach position 1 2 3 4
  let before = -1
  let woken = -1
  let third = -1
  let fifth = -1
  meas tran before find v($vpf_nets[$position]) at=30m
  meas tran woken find v($vpf_nets[$position]) at=1.0301
  meas tran third find v($vpf_nets[$position]) at=1.0502
  meas tran fifth find v($vpf_nets[$position]) at=1.0702
  if before < 0.3 or woken < 0 or third < 0.3 or fifth < 0.3
    echo "measure failed: VPF of pixel position $position"
    quit 1
  end
  let held = (woken - before)*1e3
  let left = (third - before)*1e3
  let later = (fifth - before)*1e3
  echo "VPF of pixel position $position from its level before power-down: $&held mV at enable, $&left mV at frame 3, $&later mV at frame 5"
  if abs(left) > vpf_return_mv
    let vpf_return_mv = abs(left)
  end
  let before = -1
  let third = -1
  meas tran before find v($vp_nets[$position]) at=30m
  meas tran third find v($vp_nets[$position]) at=1.0502
  if before < 0.3 or third < 0.3
    echo "measure failed: VP of pixel position $position"
    quit 1
  end
  if abs(third - before)*1e3 > vp_return_mv
    let vp_return_mv = abs(third - before)*1e3
  end
end
echo "vp_return_mv = $&vp_return_mv"
echo "vpf_return_mv = $&vpf_return_mv"
.endc
.end
