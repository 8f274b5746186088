* Nanoamp bias: weak-inversion beta multiplier with start-up and power-down

.subckt bias VDDA VSS BIAS_EN BIAS_ENB VAMP VBP VBN

* Core, 25 nA per side
* I = n UT ln(4) / R. MP2 sits in its own n-well tied to SR, so n is that of the pMOS.
* The nMOS units are 2 um by 16 um because MN5 copies four of them into the
* VAMP branch, and its mismatch reaches every receptor amplifier at once.
XMP1 VPG VPG VDDA VDDA sg13_hv_pmos w=8u l=4u
XMP2 VNG VPG SR SR sg13_hv_pmos w=32u l=4u ng=4
* rppd keeps the current within 0.8 to 1.3 times typical over the corners, where rhigh
* would spread it from 0.7 to 1.8 times.
XR1 VDDA SR VSS rppd w=0.5u l=115u b=39
XMN1 VNG VNG VSS VSS sg13_hv_nmos w=20u l=16u ng=10
XMN2 VPG VNG VSS VSS sg13_hv_nmos w=20u l=16u ng=10

* VBN branch, 50 nA
* Two core pMOS units, trimmed 5% narrow because their drains sit 2 V below the core diode's.
XMP3 VBN VPG VDDA VDDA sg13_hv_pmos w=15.2u l=4u ng=2
XMN3 VBN VBN VSS VSS sg13_hv_nmos w=2u l=4u

* VBP branch, 40 nA
XMN4 VBP VNG VSS VSS sg13_hv_nmos w=32u l=16u ng=16
XMP4 VBP VBP VDDA VDDA sg13_hv_pmos w=2u l=4u

* VAMP branch, 10 nA
* MN5 is four core units, so that its own noise, which reaches every receptor amplifier
* at once, is a quarter in power. The diode carries 2.5 times the 4 nA of each receptor
* source, so VAMP pulls back from VDDA in well under a millisecond after enable.
XMN5 VAMP VNG VSS VSS sg13_hv_nmos w=8u l=16u ng=4
XMP5 VAMP VAMP VDDA VDDA sg13_hv_pmos w=25u l=20u ng=25

* Start-up
* START is held low by the diode stack while the core is off, which turns MP8 on and
* pushes current into VNG. Once the core runs, MP6 pulls START to VDDA and MP8 turns off.
* The stack then leaks about 30 pA at typical and 1.5 nA at the fast corner.
XMP6 START VPG VDDA VDDA sg13_hv_pmos w=2u l=4u
XMN6 START START STACK1 VSS sg13_hv_nmos w=0.5u l=20u
XMN7 STACK1 STACK1 STACK2 VSS sg13_hv_nmos w=0.5u l=20u
XMN8 STACK2 STACK2 STACK3 VSS sg13_hv_nmos w=0.5u l=20u
XMN9 STACK3 STACK3 STACK4 VSS sg13_hv_nmos w=0.5u l=20u
XMN10 STACK4 STACK4 VSS VSS sg13_hv_nmos w=0.5u l=20u
XMP7 KICK BIAS_ENB VDDA VDDA sg13_hv_pmos w=0.5u l=1u
XMP8 VNG START KICK VDDA sg13_hv_pmos w=0.5u l=10u

* Power-down
* START is held low here, so the start-up is armed the moment BIAS_ENB falls.
XMP9 VPG BIAS_EN VDDA VDDA sg13_hv_pmos w=0.5u l=0.5u
XMN11 VNG BIAS_ENB VSS VSS sg13_hv_nmos w=0.5u l=0.5u
XMN12 START BIAS_ENB VSS VSS sg13_hv_nmos w=0.5u l=0.5u
XMN13 VBN BIAS_ENB VSS VSS sg13_hv_nmos w=0.5u l=0.5u
XMP10 VBP BIAS_EN VDDA VDDA sg13_hv_pmos w=0.5u l=0.5u
XMP11 VAMP BIAS_EN VDDA VDDA sg13_hv_pmos w=0.5u l=0.5u

.ends bias
