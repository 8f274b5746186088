* low-pass stage between the receptor and the coupling capacitor
.subckt lowpass VP VPF VBL VDDA VSS

* Class-AB source follower into Clp. Ql pulls VPF up and Qd pulls it down, each with a
* current that grows exponentially with VPF's distance from its rest level, so a fall of
* light settles as fast as a rise. The rest current, 1.6 pA in each, sets the noise
* bandwidth, tau = (Clp + wiring) UT / (2 Irest), 2.9 to 3.7 ms over the corners on the drawn
* core. It tracks the tail's UT/R bias, so tau follows R C and not the process.
XQl VDDA VP VPF VSS sg13_hv_nmos w=1u l=2u
XQd VSS G VPF VPF sg13_hv_pmos w=1u l=2u

* Translinear replica: Qr and Qpd carry the tail's 3.5 pA at 2.2 times the width of Ql and Qd,
* so the loop Vgs(Ql) + Vsg(Qd) = Vgs(Qr) + Vsg(Qpd) sets each output device to 1/2.2 of it.
* At rest R sits on VPF, so the body effects cancel. Qd and Qpd share one n-well on VPF.
XQr VDDA VP R VSS sg13_hv_nmos w=2.2u l=2u
XQpd G G R VPF sg13_hv_pmos w=2.2u l=2u

* tail, 3.5 pA, one of the 16 fingers of the diode in core4
XQt G VBL VSS VSS sg13_hv_nmos w=0.3u l=20u

* Clp is C1 of the sampler's divider, beta = C/(C + C1) near 0.70.
* In power-down VP falls to Qn's source and VBL to ground, G drifts down and Qd lets VPF
* follow VP down. After enable Ql brings VPF back with VP while every reset is held.
XClp VPF VSS cap_cmim w=16.7u l=16.7u

.ends lowpass
