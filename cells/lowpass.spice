* low-pass stage between the receptor and the coupling capacitor
.subckt lowpass VP VPF VBL VDDA VSS

* Source follower into Clp. Its source conductance Itail/UT with Clp sets the noise
* bandwidth, tau = (Clp + wiring) UT / Itail, 3.0 to 3.9 ms over the corners on the
* drawn core. The bias current tracks UT/R, so tau follows R C and not the process.
XQl VDDA VP VPF VSS sg13_hv_nmos w=2u l=2u

* tail, 3.5 pA, one of the 16 fingers of the diode in core4
XQt VPF VBL VSS VSS sg13_hv_nmos w=0.3u l=20u

* Clp is C1 of the sampler's divider, beta = C/(C + C1) near 0.70.
* In power-down VP falls to Qn's source and VBL to ground, so the follower and the
* tail are off and Clp with C holds VPF. The follower rejoins once VP is back above
* VPF plus one gate-source voltage, and VPF is pulled down only by the tail.
XClp VPF VSS cap_cmim w=16.7u l=16.7u

.ends lowpass
