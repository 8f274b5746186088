megamotioncolumn wake: four frames of scanning, 100 ms powered down with CLK stopped, enable, three frames
.param vrst=1.2
.param iph=1n
.param step=1
.param tstep=5m
* The reference is each pixel's steady level, bounded from the third and fourth frames of
* scanning by the extractor.
.param tpd=40.1m
.param twake=140.1m
.param tstop=170.4m
* Maximum time step. The decay ratio moves by under 0.001 from 1 to 20 us, and the
* logic edges, not this step, set most of the time points (design notes).
.param tmax=20u
.include column_rig.inc

.tran 1u {tstop} 0 {tmax}
.control
set num_threads=1
save AOUT VALID PIX0 PIX1 PIX2 PIX3 vdda#branch VDDA
.include pixel_nets.inc
save $vp_nets $vfb_nets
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
meas tran ipd avg vdda#branch from=40m to=90m
if ipd > 0
  echo "measure failed: power-down current"
  quit 1
end
let pd_current_na = -ipd*1e9
echo "pd_current_na = $&pd_current_na"
.endc
.end
