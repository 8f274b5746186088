* adaptive logarithmic photoreceptor
.subckt photoreceptor PD VP VDDA VSS VAMP ADAPTB

* feedback follower: subthreshold at every photocurrent from 20 pA to 20 nA.
* 36 um2 of gate keeps its flicker noise, which reaches VP times At, near 0.1 mV a sample.
XQfb VDDA VFB PD VSS sg13_hv_nmos w=6u l=6u

* inverting amplifier. The diode Qs under Qn lifts PD, and with it VP, by one
* gate-source voltage, so that the pMOS adapt switch conducts at every corner.
* It halves Qn's transconductance, so Qn is long (A0 of 600 or more).
* The low-pass stage after VP sets the noise bandwidth, so the amplifier's noise falls
* with its current: 4 nA from Qp, and large gates on Qn and Qs against flicker noise.
XQn VP PD QS VSS sg13_hv_nmos w=2u l=16u
XQs QS QS VSS VSS sg13_hv_nmos w=3u l=30u
XQp VP VAMP VDDA VDDA sg13_hv_pmos w=10u l=20u
* Cvp, 0.3 pF, damps the loop: with the faster amplifier alone a 1% step at 20 pA
* overshot by 20% at fast.
XCvp VP VSS cap_cmim w=14u l=14u

* capacitive divider, At = (Cp+Cf)/Cf = 23. Cf = 40 fF also keeps the charge that
* leaks onto VFB in power-down small against n UT.
* Top plates (PLUS) on the driven sides and bottom plates on VFB: the kit's model
* puts 55 mohm in series with PLUS, and the currents of a floating node on that pin
* are resolved only to a few fA, which moves VP by tenths of a mV per ms. The
* layout shields the bottom plates from the lines under them.
XCf VP VFB cap_cmim w=5.1u l=5.1u
XCp VSS VFB cap_cmim w=24.2u l=24.2u

* diode-pair element, both devices diode-connected back to back.
* Long narrow nMOS with their bulk on VSS: the body effect at about 1.1 V keeps
* the small-signal current in the femtoamps, so adaptation takes seconds.
XQe1 VA VA VFB VSS sg13_hv_nmos w=0.3u l=2u
XQe2 VFB VFB VA VSS sg13_hv_nmos w=0.3u l=2u

* adapt switch, minimum width for the least junction and gate-induced drain
* leakage into VA in power-down. Its gate then sits at 4/7 of VDDA rather than VDDA.
XQa VA ADAPTB VP VDDA sg13_hv_pmos w=0.3u l=0.4u

.ends photoreceptor
