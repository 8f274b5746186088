* column multiplexer switch
.subckt mux_switch FS COL SEL SELB VDDA VSS
* the pMOS carries the top of the 1.7 to 2.5 V range, where the nMOS is weak
XMn FS SEL COL VSS sg13_hv_nmos w=0.6u l=0.5u
XMp FS SELB COL VDDA sg13_hv_pmos w=0.6u l=0.5u
.ends mux_switch
