* Stand-in for the kit's sg13g2_buf_1 on the logic lines of the column decks
* A is a logic bridge's output or, in the spread deck, a voltage copy of a bench source, with
* 0.1 ns edges. R1 of 1.4 kohm lies between the kit buffer's pull-down (1.0 kohm) and pull-up
* (1.8 kohm) at the typical corner (benches/logic_buffer.sp). The line's charge comes from A,
* so the deck's VDDD current leaves the buffers out (design notes, Cost of the sign-off run).
.subckt logic_buffer X A VDD VSS
R1 A X 1.4k
.ends logic_buffer
