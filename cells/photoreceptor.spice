* adaptive logarithmic photoreceptor
.subckt photoreceptor PD VP VDDA VSS VAMP ADAPTB

* feedback follower: subthreshold at every photocurrent from 20 pA to 20 nA
XQfb VDDA VFB PD VSS sg13_hv_nmos w=1u l=1u

* inverting amplifier. The diode Qs under Qn lifts PD, and with it VP, by one
* gate-source voltage, so that the pMOS adapt switch conducts at every corner.
* It halves Qn's transconductance, so Qn is long (A0 of 600 or more).
XQn VP PD QS VSS sg13_hv_nmos w=1u l=8u
XQs QS QS VSS VSS sg13_hv_nmos w=0.3u l=4u
XQp VP VAMP VDDA VDDA sg13_hv_pmos w=2u l=20u

* capacitive divider, At = (Cp+Cf)/Cf = 42; bottom plates on the driven sides.
* The kit's photodiode carries 30 to 230 pA of its own reverse current, so a 10%
* step at 100 pA moves Qfb's gate by only 1.3 mV at the fast corner.
XCf VFB VP cap_cmim w=3.65u l=3.65u
XCp VFB VSS cap_cmim w=23.4u l=23.4u

* diode-pair element, both devices diode-connected back to back.
* Long narrow nMOS with their bulk on VSS: the body effect at about 1.1 V keeps
* the small-signal current in the femtoamps, so adaptation takes seconds.
XQe1 VA VA VFB VSS sg13_hv_nmos w=0.3u l=2u
XQe2 VFB VFB VA VSS sg13_hv_nmos w=0.3u l=2u

* adapt switch; n-well on VDDA and gate at VDDA in power-down, so only
* junction leakage reaches VFB while VP is collapsed
XQa VA ADAPTB VP VDDA sg13_hv_pmos w=1u l=0.4u

* wire loads
XwPD PD VSS cparasitic c=2f
XwVP VP VSS cparasitic c=3f
XwFB VFB VSS cparasitic c=1f
.ends photoreceptor
