megamotioncolumn wake: reference frame, 100 ms powered down with CLK stopped, enable, three frames
.param iph=1n
.param step=1
.param tstep=5m
.param tpd=10.1m
.param twake=110.1m
.param tstop=140.4m
.include column_rig.inc

.tran 1u {tstop} 0 5u
.control
set num_threads=1
save AOUT VALID PIX0 PIX1 PIX2 PIX3 vdda#branch xcol.xcore0.xpix0.xrec.vfb xcol.xcore0.xpix0.vp
run
wrdata wake.dat v(AOUT) v(VALID) v(PIX0) v(PIX1) v(PIX2) v(PIX3)

* power-down current from VDDA once the receptors have collapsed
meas tran ipd avg vdda#branch from=60m to=110m
let pd_current_na = -ipd*1e9
echo "pd_current_na = $&pd_current_na"

* charge on VFB of pixel 0 across the power-down, Cp = 820 fF and Cf = 20 fF
meas tran vfb1 find v(xcol.xcore0.xpix0.xrec.vfb) at=10.05m
meas tran vp1 find v(xcol.xcore0.xpix0.vp) at=10.05m
meas tran vfb2 find v(xcol.xcore0.xpix0.xrec.vfb) at=110.05m
meas tran vp2 find v(xcol.xcore0.xpix0.vp) at=110.05m
let vfb_charge_fc = (820e-15*(vfb2 - vfb1) + 20e-15*((vfb2 - vp2) - (vfb1 - vp1)))*1e15
echo "vfb_charge_fc = $&vfb_charge_fc"
.endc
.end
