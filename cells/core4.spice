* four pixels and their column switches, the drawn core
.include pixel.spice
.include mux_switch.spice

.subckt core4 PD0 PD1 PD2 PD3 COL VRST RST0 RST1 RST2 RST3 RSTB0 RSTB1 RSTB2 RSTB3
+ SEL0 SEL1 SEL2 SEL3
+ SELB0 SELB1 SELB2 SELB3 ADAPTB VAMP VBP VDDA VSS
Xpix0 PD0 FS0 VRST RST0 RSTB0 ADAPTB VAMP VBP VBL VDDA VSS pixel
Xpix1 PD1 FS1 VRST RST1 RSTB1 ADAPTB VAMP VBP VBL VDDA VSS pixel
Xpix2 PD2 FS2 VRST RST2 RSTB2 ADAPTB VAMP VBP VBL VDDA VSS pixel
Xpix3 PD3 FS3 VRST RST3 RSTB3 ADAPTB VAMP VBP VBL VDDA VSS pixel

* Tail bias of the four low-pass stages, 60 pA at typical. The diode's 16 fingers
* match the tails, so each tail carries 1/16 of it. Few fingers and a long XQg keep the
* extracted column's device count down, because the decks' time goes into the devices.
* VAMP at VDDA in power-down turns XQg off, and VBL then sinks through the diode.
XQg VBL VAMP VDDA VDDA sg13_hv_pmos w=0.5u l=87u
XQd VBL VBL VSS VSS sg13_hv_nmos w=4.8u l=20u ng=16

Xsw0 FS0 COL SEL0 SELB0 VDDA VSS mux_switch
Xsw1 FS1 COL SEL1 SELB1 VDDA VSS mux_switch
Xsw2 FS2 COL SEL2 SELB2 VDDA VSS mux_switch
Xsw3 FS3 COL SEL3 SELB3 VDDA VSS mux_switch
.ends core4
