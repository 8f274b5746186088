megamotioncolumn column: five 100 Hz frames, 10% step on pixel 5 in frame 1
.param vrst=1.2
.param iph=100p
.param step=1.1
.param tstep=5m
.param tpd=1
.param twake=2
.param tstop=50.2m
* Maximum time step. The decay ratio moves by under 0.001 from 1 to 20 us, and the
* logic edges, not this step, set most of the time points (design notes).
.param tmax=20u
.include column_rig.inc

.tran 1u {tstop} 0 {tmax}
.control
set num_threads=1
save AOUT VALID PIX0 PIX1 PIX2 PIX3 vdda#branch vddd#branch vdda_source vddd_source VDDA
.include pixel_nets.inc
save $vp_nets $vfb_nets
run
let time_points = length(time)
echo "time_points = $&time_points"

.include adapted_start.inc
if failed > 0
  quit 1
end

wrdata column.dat v(AOUT) v(VALID) v(PIX0) v(PIX1) v(PIX2) v(PIX3)

* power over frames 2 to 5, from every supply
meas tran idda avg vdda#branch from=10.06m to=50.06m
meas tran iddd avg vddd#branch from=10.06m to=50.06m
meas tran supply_a avg v(vdda_source) from=10.06m to=50.06m
meas tran supply_d avg v(vddd_source) from=10.06m to=50.06m
let power_uw = -(idda*supply_a + iddd*supply_d)*1e6
let idda_ua = -idda*1e6
let iddd_ua = -iddd*1e6
echo "power_uw = $&power_uw"
echo "idda_ua = $&idda_ua"
echo "iddd_ua = $&iddd_ua"
.endc
.end
