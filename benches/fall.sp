megamotioncolumn fall: one core4, four 100 Hz frames, 10% fall of light on pixel 3 just after its reset in frame 0
.param vrst=1.2
.param iph=100p
* light of pixel 3 after the step against before; 1.1 gives the rise for comparison
.param step=0.9
* Pixel 3 is reset from tick 31 to 31.5 of frame 0 (2.482 to 2.521 ms), so the light
* steps 9 us after the reset opens and the first sample after it comes one frame later.
.param tstep=2.53m
.param iph0={iph}
.param iph1={iph}
.param iph2={iph}
.param iph3={iph}
.param step0=1
.param step1=1
.param step2=1
.param step3={step}
.param tpd=1
.param twake=2
.param tstop=40.1m
.param tmax=20u
.include core4_rig.inc

.tran 1u {tstop} 0 {tmax}
.control
set num_threads=1
save AOUT VALID PIX0 PIX1 PIX2 PIX3 LIGHT3 VDDA FORCED_START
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

wrdata fall.dat v(AOUT) v(VALID) v(PIX0) v(PIX1) v(PIX2) v(PIX3) v(LIGHT3)

* Low-pass output of the stepped pixel
* VPF of pixel 3 from the step to its first and second samples after it (frames 1 and 2,
* tick 30 of each), to show how far the stage has followed.
let before = -1
let first = -1
let second = -1
meas tran before find v(xcore0.xpix3.vpf) at=2.53m
meas tran first find v(xcore0.xpix3.vpf) at=12.40m
meas tran second find v(xcore0.xpix3.vpf) at=22.40m
if before < 0.3 or first < 0.3 or second < 0.3
  echo "measure failed: VPF of pixel 3"
  quit 1
end
let vpf_first_mv = (first - before)*1e3
let vpf_second_mv = (second - first)*1e3
echo "vpf_first_mv = $&vpf_first_mv"
echo "vpf_second_mv = $&vpf_second_mv"
.endc
.end
