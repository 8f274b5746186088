* Logic output buffer: the kit's sg13g2_buf_1 between the sequencer and a level shifter or pad
.subckt logic_buffer X A VDD VSS
X1 X A VDD VSS sg13g2_buf_1
.ends logic_buffer
