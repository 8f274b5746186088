* megamotioncolumn column buffer

.subckt buffer COL AOUT VRST BLANK BLANKB VBP VBN VDDA VSS
Xblank COL VRST BLANK BLANKB VBP VDDA VSS buffer_blank
Xota COL AOUT AOUT VBN VDDA VSS buffer_ota
.ends buffer

* blank reference, a copy of one pixel output
.subckt buffer_blank COL VRST BLANK BLANKB VBP VDDA VSS
XMsource SRC VBP VDDA VDDA sg13_hv_pmos w=2u l=4u $ one VBP unit, 40 nA like a pixel
XMfollow VSS VRST SRC SRC sg13_hv_pmos w=4u l=2u $ pixel follower, well on source
XMpassn COL BLANK SRC VSS sg13_hv_nmos w=0.6u l=0.5u $ mux switch
XMpassp COL BLANKB SRC VDDA sg13_hv_pmos w=0.6u l=0.5u
.ends buffer_blank

* The loop-gain testbench cuts the feedback wire between OUT and INN,
* so the amplifier is kept as its own subcircuit.
.subckt buffer_ota INP INN OUT VBN VDDA VSS

* first stage
XMtail TAIL VBN VSS VSS sg13_hv_nmos w=2u l=4u $ one VBN unit, 50 nA
XMinn MIR INN TAIL VSS sg13_hv_nmos w=4u l=2u $ weak inversion at 25 nA
XMinp N1 INP TAIL VSS sg13_hv_nmos w=4u l=2u
XMmir MIR MIR VDDA VDDA sg13_hv_pmos w=1u l=2u
XMload N1 MIR VDDA VDDA sg13_hv_pmos w=1u l=2u

* second stage
XMdrive OUT N1 VDDA VDDA sg13_hv_pmos w=12u l=2u ng=12 $ 12 mirror units; L=2u keeps N1 light
XMsink OUT VBN VSS VSS sg13_hv_nmos w=12u l=4u ng=6 $ six VBN units, 300 nA
XCc N1 OUT cap_cmim w=40u l=40u $ 2.4 pF for unity gain near 50 kHz; slew is set here, 50 nA / Cc = 0.02 V/us
.ends buffer_ota
