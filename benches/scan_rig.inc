* whole-column testbench rig without the sequencer: the bench drives the logic
* side of the control lines in the sequencer's scan timing, through the column's own
* drivers and level shifters. Each deck sets tstop; a frame is 128 ticks from tscan.
.include ../cells/core4.spice
.include ../cells/buffer.spice
.include ../cells/bias.spice
.include ../cells/level_shifter.spice
.include ../cells/adapt_driver.spice
* logic buffers: the stand-in of the column decks
.include logic_buffer_standin.inc

.param tick=78.125u
.param tclk0=60u
* a frame's first tick starts at the middle of the first clock edge
.param tscan={tclk0 + 25n}

* The analog part of the column's top level is placed at the deck's top level, so
* that the inner nets of each drawn core4 keep names the extracted netlist resolves.
Vvss VSS 0 0
.include ../cells/column_analog.inc

* Logic-side control lines, as the sequencer sets them with 0.1 ns edges
* Every reset is held until RST_N would rise at 40 us. Pixel s is selected in ticks
* 1 to 7 of its slot of 8, read at the start of tick 6 and reset in the first half of
* tick 7; a frame is 128 ticks.
Vadapt L_ADAPT_SOURCE 0 {vddd}
Vbias L_BIAS_EN_SOURCE 0 {vddd}
Vblank L_BLANK_SOURCE 0 PWL(0 {vddd} {tscan} {vddd} {tscan + 0.1n} 0)
Vhold rst_hold 0 PWL(0 {vddd} 40u {vddd} 40.0001u 0)
Vsel0 L_SEL0_SOURCE 0 PULSE(0 {vddd} {tscan + 1*tick} 0.1n 0.1n {7*tick - 0.1n} {128*tick})
Vsel1 L_SEL1_SOURCE 0 PULSE(0 {vddd} {tscan + 9*tick} 0.1n 0.1n {7*tick - 0.1n} {128*tick})
Vsel2 L_SEL2_SOURCE 0 PULSE(0 {vddd} {tscan + 17*tick} 0.1n 0.1n {7*tick - 0.1n} {128*tick})
Vsel3 L_SEL3_SOURCE 0 PULSE(0 {vddd} {tscan + 25*tick} 0.1n 0.1n {7*tick - 0.1n} {128*tick})
Vsel4 L_SEL4_SOURCE 0 PULSE(0 {vddd} {tscan + 33*tick} 0.1n 0.1n {7*tick - 0.1n} {128*tick})
Vsel5 L_SEL5_SOURCE 0 PULSE(0 {vddd} {tscan + 41*tick} 0.1n 0.1n {7*tick - 0.1n} {128*tick})
Vsel6 L_SEL6_SOURCE 0 PULSE(0 {vddd} {tscan + 49*tick} 0.1n 0.1n {7*tick - 0.1n} {128*tick})
Vsel7 L_SEL7_SOURCE 0 PULSE(0 {vddd} {tscan + 57*tick} 0.1n 0.1n {7*tick - 0.1n} {128*tick})
Vsel8 L_SEL8_SOURCE 0 PULSE(0 {vddd} {tscan + 65*tick} 0.1n 0.1n {7*tick - 0.1n} {128*tick})
Vsel9 L_SEL9_SOURCE 0 PULSE(0 {vddd} {tscan + 73*tick} 0.1n 0.1n {7*tick - 0.1n} {128*tick})
Vsel10 L_SEL10_SOURCE 0 PULSE(0 {vddd} {tscan + 81*tick} 0.1n 0.1n {7*tick - 0.1n} {128*tick})
Vsel11 L_SEL11_SOURCE 0 PULSE(0 {vddd} {tscan + 89*tick} 0.1n 0.1n {7*tick - 0.1n} {128*tick})
Vsel12 L_SEL12_SOURCE 0 PULSE(0 {vddd} {tscan + 97*tick} 0.1n 0.1n {7*tick - 0.1n} {128*tick})
Vsel13 L_SEL13_SOURCE 0 PULSE(0 {vddd} {tscan + 105*tick} 0.1n 0.1n {7*tick - 0.1n} {128*tick})
Vsel14 L_SEL14_SOURCE 0 PULSE(0 {vddd} {tscan + 113*tick} 0.1n 0.1n {7*tick - 0.1n} {128*tick})
Vsel15 L_SEL15_SOURCE 0 PULSE(0 {vddd} {tscan + 121*tick} 0.1n 0.1n {7*tick - 0.1n} {128*tick})
Vrst0 L_RST0_SOURCE rst_hold PULSE(0 {vddd} {tscan + 7*tick} 0.1n 0.1n {tick/2 - 0.1n} {128*tick})
Vrst1 L_RST1_SOURCE rst_hold PULSE(0 {vddd} {tscan + 15*tick} 0.1n 0.1n {tick/2 - 0.1n} {128*tick})
Vrst2 L_RST2_SOURCE rst_hold PULSE(0 {vddd} {tscan + 23*tick} 0.1n 0.1n {tick/2 - 0.1n} {128*tick})
Vrst3 L_RST3_SOURCE rst_hold PULSE(0 {vddd} {tscan + 31*tick} 0.1n 0.1n {tick/2 - 0.1n} {128*tick})
Vrst4 L_RST4_SOURCE rst_hold PULSE(0 {vddd} {tscan + 39*tick} 0.1n 0.1n {tick/2 - 0.1n} {128*tick})
Vrst5 L_RST5_SOURCE rst_hold PULSE(0 {vddd} {tscan + 47*tick} 0.1n 0.1n {tick/2 - 0.1n} {128*tick})
Vrst6 L_RST6_SOURCE rst_hold PULSE(0 {vddd} {tscan + 55*tick} 0.1n 0.1n {tick/2 - 0.1n} {128*tick})
Vrst7 L_RST7_SOURCE rst_hold PULSE(0 {vddd} {tscan + 63*tick} 0.1n 0.1n {tick/2 - 0.1n} {128*tick})
Vrst8 L_RST8_SOURCE rst_hold PULSE(0 {vddd} {tscan + 71*tick} 0.1n 0.1n {tick/2 - 0.1n} {128*tick})
Vrst9 L_RST9_SOURCE rst_hold PULSE(0 {vddd} {tscan + 79*tick} 0.1n 0.1n {tick/2 - 0.1n} {128*tick})
Vrst10 L_RST10_SOURCE rst_hold PULSE(0 {vddd} {tscan + 87*tick} 0.1n 0.1n {tick/2 - 0.1n} {128*tick})
Vrst11 L_RST11_SOURCE rst_hold PULSE(0 {vddd} {tscan + 95*tick} 0.1n 0.1n {tick/2 - 0.1n} {128*tick})
Vrst12 L_RST12_SOURCE rst_hold PULSE(0 {vddd} {tscan + 103*tick} 0.1n 0.1n {tick/2 - 0.1n} {128*tick})
Vrst13 L_RST13_SOURCE rst_hold PULSE(0 {vddd} {tscan + 111*tick} 0.1n 0.1n {tick/2 - 0.1n} {128*tick})
Vrst14 L_RST14_SOURCE rst_hold PULSE(0 {vddd} {tscan + 119*tick} 0.1n 0.1n {tick/2 - 0.1n} {128*tick})
Vrst15 L_RST15_SOURCE rst_hold PULSE(0 {vddd} {tscan + 127*tick} 0.1n 0.1n {tick/2 - 0.1n} {128*tick})

* Each source reaches its line through a voltage copy, as a logic bridge's output does. With
* the stand-in's resistor straight on the pulse sources of both SEL and RST, Newton took 4.5
* times the iterations (design notes, Cost of the sign-off run).
Eadapt L_ADAPT 0 L_ADAPT_SOURCE 0 1
Ebias L_BIAS_EN 0 L_BIAS_EN_SOURCE 0 1
Eblank L_BLANK 0 L_BLANK_SOURCE 0 1
Esel0 L_SEL0 0 L_SEL0_SOURCE 0 1
Esel1 L_SEL1 0 L_SEL1_SOURCE 0 1
Esel2 L_SEL2 0 L_SEL2_SOURCE 0 1
Esel3 L_SEL3 0 L_SEL3_SOURCE 0 1
Esel4 L_SEL4 0 L_SEL4_SOURCE 0 1
Esel5 L_SEL5 0 L_SEL5_SOURCE 0 1
Esel6 L_SEL6 0 L_SEL6_SOURCE 0 1
Esel7 L_SEL7 0 L_SEL7_SOURCE 0 1
Esel8 L_SEL8 0 L_SEL8_SOURCE 0 1
Esel9 L_SEL9 0 L_SEL9_SOURCE 0 1
Esel10 L_SEL10 0 L_SEL10_SOURCE 0 1
Esel11 L_SEL11 0 L_SEL11_SOURCE 0 1
Esel12 L_SEL12 0 L_SEL12_SOURCE 0 1
Esel13 L_SEL13 0 L_SEL13_SOURCE 0 1
Esel14 L_SEL14 0 L_SEL14_SOURCE 0 1
Esel15 L_SEL15 0 L_SEL15_SOURCE 0 1
Erst0 L_RST0 0 L_RST0_SOURCE 0 1
Erst1 L_RST1 0 L_RST1_SOURCE 0 1
Erst2 L_RST2 0 L_RST2_SOURCE 0 1
Erst3 L_RST3 0 L_RST3_SOURCE 0 1
Erst4 L_RST4 0 L_RST4_SOURCE 0 1
Erst5 L_RST5 0 L_RST5_SOURCE 0 1
Erst6 L_RST6 0 L_RST6_SOURCE 0 1
Erst7 L_RST7 0 L_RST7_SOURCE 0 1
Erst8 L_RST8 0 L_RST8_SOURCE 0 1
Erst9 L_RST9 0 L_RST9_SOURCE 0 1
Erst10 L_RST10 0 L_RST10_SOURCE 0 1
Erst11 L_RST11 0 L_RST11_SOURCE 0 1
Erst12 L_RST12 0 L_RST12_SOURCE 0 1
Erst13 L_RST13 0 L_RST13_SOURCE 0 1
Erst14 L_RST14 0 L_RST14_SOURCE 0 1
Erst15 L_RST15 0 L_RST15_SOURCE 0 1

* logic supply
Vddd vddd_source 0 {vddd}
Rddd vddd_source VDDD 1

.include column_bench.inc

* The default solver, not KLU. With KLU the draws stalled from the first select of a pixel 3 on
* (Newton failing at every step, 8 to 65 ns apart), at typical and fast and without mismatch too,
* while the default solver runs a draw at typical in under 2 minutes (design notes, A fall of
* light).
