* capacitive sampler with reset and pMOS follower
.subckt sampler VPF VS FS VRST RST RSTB VBP VDDA VSS

* Coupling capacitor C = 1 pF, so that Clp of the low-pass stage can be 0.42 pF for beta
* near 0.70 and its noise stays near kT/Clp. Top plate (PLUS) on VPF and bottom plate on
* VS: the model's 55 mohm in series with PLUS would leave the floating VS's charge
* resolved only to a few fA.
XC VPF VS cap_cmim w=20u l=33u

* reset switch, nMOS alone. A pMOS half with its gate at VDDA leaks 0.23 pA of
* gate-induced drain current into VS at ff, 70 C (3 V/s). With VRST at 1.0 to
* 1.4 V the nMOS keeps 0.6 V of overdrive at ss, 3.0 V. Its width balances the
* minimum-size compensator below together with the drawn core's 0.3 fF from RSTB
* to VS, with the level shifters' edges (pedestal within 2 mV at every corner).
XRn VS RST VRST VSS sg13_hv_nmos w=2.55u l=0.45u

* Pedestal cancellation: an nMOS with its gate on VS and source and drain on RSTB.
* Its channel exists only while RSTB is below VS - Vth, so it returns charge to VS
* that scales with the switch's own, from ss to ff. A dummy with source and drain
* on VS takes its whole channel charge from VS and misses by 10% either way.
XRc RSTB VS RSTB VSS sg13_hv_nmos w=0.3u l=0.45u

* follower in its own n-well tied to its source (gain about 0.95).
* 4u x 2u keeps the threshold mismatch near 2 mV at one sigma.
XQf VSS VS FS FS sg13_hv_pmos w=4u l=2u

* constant 40 nA, selected or not, so selection does not kick VS
XQb FS VBP VDDA VDDA sg13_hv_pmos w=2u l=4u

.ends sampler
