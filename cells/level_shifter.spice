* level shifters from the 1.2 V logic to VDDA: level_shifter for the lines that are low in
* power-down (SEL, ADAPT, BIAS_EN), level_shifter_high for those that are high (RST, BLANK)

.subckt level_shifter_latch IN OUT OUTB VDDD VDDA VSS

* pull-downs: wide enough to overpower the pMOS at 1.08 V of gate drive (ss, 0 C),
* long enough to keep 35 off devices at 3.6 V under 15 nA at ff, 70 C.
* XMn2 has its gate on VDDD and its source on IN, so it pulls OUT down while IN
* is low and needs no input complement, and no current from VDDD.
XMn1 OUTB IN VSS VSS sg13_hv_nmos w=2u l=1u
XMn2 OUT VDDD IN VSS sg13_hv_nmos w=2u l=1u

* weak cross-coupled loads
XMp1 OUTB OUT VDDA VDDA sg13_hv_pmos w=0.3u l=2u
XMp2 OUT OUTB VDDA VDDA sg13_hv_pmos w=0.3u l=2u
.ends level_shifter_latch

* Each variant adds a keeper on the side that is low in power-down. VDDD may be removed then,
* and neither pull-down holds that side; without it the line drifts to 0.7 V at ff, 70 C.
* A pull-down takes its node to about 0.3 V before the other side rises, so the keeper never
* opposes it.

.subckt level_shifter IN OUT OUTB VDDD VDDA VSS
Xlatch IN OUT OUTB VDDD VDDA VSS level_shifter_latch
XMk OUT OUTB VSS VSS sg13_hv_nmos w=0.3u l=4u
.ends level_shifter

.subckt level_shifter_high IN OUT OUTB VDDD VDDA VSS
Xlatch IN OUT OUTB VDDD VDDA VSS level_shifter_latch
XMk OUTB OUT VSS VSS sg13_hv_nmos w=0.3u l=4u
.ends level_shifter_high
