* logic outputs on VDDD, from the sequencer's L_ lines through kit buffers
XoVALID VALID L_VALID VDDD VSS logic_buffer
XoPIX0 PIX0 L_PIX0 VDDD VSS logic_buffer
XoPIX1 PIX1 L_PIX1 VDDD VSS logic_buffer
XoPIX2 PIX2 L_PIX2 VDDD VSS logic_buffer
XoPIX3 PIX3 L_PIX3 VDDD VSS logic_buffer
XoFRAME FRAME L_FRAME VDDD VSS logic_buffer
