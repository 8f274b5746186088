megamotioncolumn column with the kit's logic buffers: four 100 Hz frames, 10% step on pixel 5
.param vrst=1.2
.param iph=100p
.param step=1.1
.param tstep=5m
.param tpd=1
.param twake=2
.param tstop=40.1m
* Maximum time step. The decay ratio moves by under 0.001 from 1 to 20 us, and the
* logic edges, not this step, set most of the time points (design notes).
.param tmax=20u
* logic buffers: the kit's sg13g2_buf_1, against which the stand-in is judged
.include ../cells/logic_buffer.spice
.include column_run.inc
.end
