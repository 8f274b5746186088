* Stand-in for the kit's sg13g2_buf_1 on the logic lines of the column decks
* E1 copies A, a logic bridge's or a bench source's output with 0.1 ns edges, and takes no
* current from it, as the kit buffer's input takes none. R1 of 1.4 kohm lies between the kit
* buffer's pull-down (1.0 kohm) and pull-up (1.8 kohm) at the typical corner
* (benches/logic_buffer.sp). The line's charge comes from E1, so the deck's VDDD current
* leaves the buffers out (design notes, Cost of the sign-off run).
.subckt logic_buffer X A VDD VSS
E1 N VSS A VSS 1
R1 N X 1.4k
.ends logic_buffer
