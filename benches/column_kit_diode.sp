megamotioncolumn column with the kit's n+ diode on every photodiode node, four 100 Hz frames
.param vrst=1.2
.param iph=100p
.param step=1.1
.param tstep=5m
.param tpd=1
.param twake=2
.param tstop=40.1m
.include logic_buffer_standin.inc
.include column_rig.inc

* The kit's 10 x 10 um n+ diode beside each bench photodiode. Its model's soft-breakdown
* current (tens of pA) stands in for a pessimistic dark current; its capacitance adds to
* the bench's 74 fF.
XDk0 0 PD0 dantenna w=10u l=10u
XDk1 0 PD1 dantenna w=10u l=10u
XDk2 0 PD2 dantenna w=10u l=10u
XDk3 0 PD3 dantenna w=10u l=10u
XDk4 0 PD4 dantenna w=10u l=10u
XDk5 0 PD5 dantenna w=10u l=10u
XDk6 0 PD6 dantenna w=10u l=10u
XDk7 0 PD7 dantenna w=10u l=10u
XDk8 0 PD8 dantenna w=10u l=10u
XDk9 0 PD9 dantenna w=10u l=10u
XDk10 0 PD10 dantenna w=10u l=10u
XDk11 0 PD11 dantenna w=10u l=10u
XDk12 0 PD12 dantenna w=10u l=10u
XDk13 0 PD13 dantenna w=10u l=10u
XDk14 0 PD14 dantenna w=10u l=10u
XDk15 0 PD15 dantenna w=10u l=10u

.tran 1u {tstop} 0 5u
.control
set num_threads=1
save AOUT VALID PIX0 PIX1 PIX2 PIX3
run
wrdata column.dat v(AOUT) v(VALID) v(PIX0) v(PIX1) v(PIX2) v(PIX3)
.endc
.end
