megamotioncolumn wake: three frames of scanning, 100 ms powered down with CLK stopped, enable, three frames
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
* logic buffers: the stand-in (design notes, Cost of the sign-off run)
.include logic_buffer_standin.inc
.include wake_run.inc
.end
