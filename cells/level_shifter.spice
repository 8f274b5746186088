* level shifter from the 1.2 V logic to VDDA
.subckt level_shifter IN OUT OUTB VDDD VDDA VSS

* pull-downs: wide enough to overpower the pMOS at 1.08 V of gate drive (ss, 0 C),
* long enough to keep 35 off devices at 3.6 V under 15 nA at ff, 70 C.
* XMn2 has its gate on VDDD and its source on IN, so it pulls OUT down while IN
* is low and needs no input complement, and no current from VDDD.
XMn1 OUTB IN VSS VSS sg13_hv_nmos w=2u l=1u
XMn2 OUT VDDD IN VSS sg13_hv_nmos w=2u l=1u

* weak cross-coupled loads
XMp1 OUTB OUT VDDA VDDA sg13_hv_pmos w=0.3u l=2u
XMp2 OUT OUTB VDDA VDDA sg13_hv_pmos w=0.3u l=2u

* cross-coupled keepers: VDDD may be removed in power-down, and then neither pull-down holds
* the low side. Without them the low lines drift to 0.7 V at ff, 70 C. A pull-down takes its
* node below their threshold before the other side rises, so they never fight it.
XMk1 OUTB OUT VSS VSS sg13_hv_nmos w=0.3u l=4u
XMk2 OUT OUTB VSS VSS sg13_hv_nmos w=0.3u l=4u
.ends level_shifter
