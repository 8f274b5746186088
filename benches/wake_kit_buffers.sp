megamotioncolumn wake with the kit's logic buffers: three frames of scanning, 100 ms powered down, enable, three frames
.param vrst=1.2
.param iph=1n
.param step=1
.param tstep=5m
* The reference is each pixel's steady level, bounded from the second and third frames of
* scanning by the extractor.
.param tpd=30.1m
.param twake=130.1m
.param tstop=160.4m
* Maximum time step. The decay ratio moves by under 0.001 from 1 to 20 us, and the
* logic edges, not this step, set most of the time points (design notes).
.param tmax=20u
* logic buffers: the kit's sg13g2_buf_1, against which the stand-in is judged
.include ../cells/logic_buffer.spice
.include wake_run.inc
.end
