* adapt line driver: low while adapting, 4/7 of VDDA when off
.subckt adapt_driver ADAPT ADAPTB VDDA VSS

* adapting: line pulled to VSS, divider off
XMoff ADAPTB ADAPT VSS VSS sg13_hv_nmos w=0.5u l=0.5u
XMen TOP ADAPT VDDA VDDA sg13_hv_pmos w=0.5u l=0.5u

* Off level from seven diode-connected pMOS, each in its own n-well on its source,
* so the drops are equal and the tap sits at 4/7 VDDA (1.7 to 2.1 V), above VA at
* every corner. At VDDA the switches' gate-induced drain leakage into VA is ten
* times larger. The divider draws under 1 nA at ff, 70 C.
XD1 N1 N1 TOP TOP sg13_hv_pmos w=0.3u l=20u
XD2 N2 N2 N1 N1 sg13_hv_pmos w=0.3u l=20u
XD3 ADAPTB ADAPTB N2 N2 sg13_hv_pmos w=0.3u l=20u
XD4 N4 N4 ADAPTB ADAPTB sg13_hv_pmos w=0.3u l=20u
XD5 N5 N5 N4 N4 sg13_hv_pmos w=0.3u l=20u
XD6 N6 N6 N5 N5 sg13_hv_pmos w=0.3u l=20u
XD7 VSS VSS N6 N6 sg13_hv_pmos w=0.3u l=20u
.ends adapt_driver
