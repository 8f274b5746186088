megamotioncolumn spread: steady light, three frames
.param iph=100p
.param step=1
.param tstep=5m
.param tpd=1
.param twake=2
.param tstop=30.2m
.include column_rig.inc

.tran 1u {tstop} 0 5u
.control
set num_threads=1
save AOUT VALID PIX0 PIX1 PIX2 PIX3
run
wrdata spread.dat v(AOUT) v(VALID) v(PIX0) v(PIX1) v(PIX2) v(PIX3)
.endc
.end
