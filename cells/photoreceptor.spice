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
* Cvp, 0.24 pF, damps the loop: with the faster amplifier alone a 1% step at 20 pA
* overshot by 20% at fast. It gives 14 by 2.85 um of its column to Ca.
XCvp VP VSS cap_cmim w=11.15u l=14u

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
* In steady light the pair carries VFB's junction leakage, about 1 fA at ff, 70 C, and
* sits forward-biased by it, where its current grows exponentially with VA - VFB.
XQe1 VA VA VFB VSS sg13_hv_nmos w=0.3u l=2u
XQe2 VFB VFB VA VSS sg13_hv_nmos w=0.3u l=2u

* drive low-pass: one pMOS in its own n-well on VB, diode-connected from the adapt
* switch's side VB to VA, with Ca on VA. Without body effect it carries VA's few fA
* of leakage at a few mV at fast and under 0.15 V at slow, and with Ca it slows VA's
* answer to a step on VP to seconds, so the diode pair above sees little of the step
* within the frames. 9 um long, the most that stands on end in the row of pMOS; Ca,
* 120 fF, the most that the capacitor column holds beside Cf and Cvp.
XQu VA VA VB VB sg13_hv_pmos w=0.3u l=9u
XCa VSS VA cap_cmim w=5.7u l=14u

* adapt switch, minimum width for the least junction and gate-induced drain
* leakage into VB in power-down. Its gate then sits at 4/7 of VDDA rather than VDDA.
XQa VB ADAPTB VP VDDA sg13_hv_pmos w=0.3u l=0.4u

.ends photoreceptor
