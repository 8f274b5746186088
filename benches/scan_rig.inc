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

* Logic-side control lines, as the sequencer sets them with 0.2 ns edges
* Every reset is held until RST_N would rise at 40 us. Pixel s is selected in ticks
* 1 to 7 of its slot of 8, read at the start of tick 6 and reset in the first half of
* tick 7; a frame is 128 ticks.
Vadapt L_ADAPT 0 {vddd}
Vbias L_BIAS_EN 0 {vddd}
Vblank L_BLANK 0 PWL(0 {vddd} {tscan} {vddd} {tscan + 0.1n} 0)
Vhold rst_hold 0 PWL(0 {vddd} 40u {vddd} 40.0001u 0)
Vsel0 L_SEL0 0 PULSE(0 {vddd} {tscan + 1*tick} 0.1n 0.1n {7*tick - 0.1n} {128*tick})
Vsel1 L_SEL1 0 PULSE(0 {vddd} {tscan + 9*tick} 0.1n 0.1n {7*tick - 0.1n} {128*tick})
Vsel2 L_SEL2 0 PULSE(0 {vddd} {tscan + 17*tick} 0.1n 0.1n {7*tick - 0.1n} {128*tick})
Vsel3 L_SEL3 0 PULSE(0 {vddd} {tscan + 25*tick} 0.1n 0.1n {7*tick - 0.1n} {128*tick})
Vsel4 L_SEL4 0 PULSE(0 {vddd} {tscan + 33*tick} 0.1n 0.1n {7*tick - 0.1n} {128*tick})
Vsel5 L_SEL5 0 PULSE(0 {vddd} {tscan + 41*tick} 0.1n 0.1n {7*tick - 0.1n} {128*tick})
Vsel6 L_SEL6 0 PULSE(0 {vddd} {tscan + 49*tick} 0.1n 0.1n {7*tick - 0.1n} {128*tick})
Vsel7 L_SEL7 0 PULSE(0 {vddd} {tscan + 57*tick} 0.1n 0.1n {7*tick - 0.1n} {128*tick})
Vsel8 L_SEL8 0 PULSE(0 {vddd} {tscan + 65*tick} 0.1n 0.1n {7*tick - 0.1n} {128*tick})
Vsel9 L_SEL9 0 PULSE(0 {vddd} {tscan + 73*tick} 0.1n 0.1n {7*tick - 0.1n} {128*tick})
Vsel10 L_SEL10 0 PULSE(0 {vddd} {tscan + 81*tick} 0.1n 0.1n {7*tick - 0.1n} {128*tick})
Vsel11 L_SEL11 0 PULSE(0 {vddd} {tscan + 89*tick} 0.1n 0.1n {7*tick - 0.1n} {128*tick})
Vsel12 L_SEL12 0 PULSE(0 {vddd} {tscan + 97*tick} 0.1n 0.1n {7*tick - 0.1n} {128*tick})
Vsel13 L_SEL13 0 PULSE(0 {vddd} {tscan + 105*tick} 0.1n 0.1n {7*tick - 0.1n} {128*tick})
Vsel14 L_SEL14 0 PULSE(0 {vddd} {tscan + 113*tick} 0.1n 0.1n {7*tick - 0.1n} {128*tick})
Vsel15 L_SEL15 0 PULSE(0 {vddd} {tscan + 121*tick} 0.1n 0.1n {7*tick - 0.1n} {128*tick})
Vrst0 L_RST0 rst_hold PULSE(0 {vddd} {tscan + 7*tick} 0.1n 0.1n {tick/2 - 0.1n} {128*tick})
Vrst1 L_RST1 rst_hold PULSE(0 {vddd} {tscan + 15*tick} 0.1n 0.1n {tick/2 - 0.1n} {128*tick})
Vrst2 L_RST2 rst_hold PULSE(0 {vddd} {tscan + 23*tick} 0.1n 0.1n {tick/2 - 0.1n} {128*tick})
Vrst3 L_RST3 rst_hold PULSE(0 {vddd} {tscan + 31*tick} 0.1n 0.1n {tick/2 - 0.1n} {128*tick})
Vrst4 L_RST4 rst_hold PULSE(0 {vddd} {tscan + 39*tick} 0.1n 0.1n {tick/2 - 0.1n} {128*tick})
Vrst5 L_RST5 rst_hold PULSE(0 {vddd} {tscan + 47*tick} 0.1n 0.1n {tick/2 - 0.1n} {128*tick})
Vrst6 L_RST6 rst_hold PULSE(0 {vddd} {tscan + 55*tick} 0.1n 0.1n {tick/2 - 0.1n} {128*tick})
Vrst7 L_RST7 rst_hold PULSE(0 {vddd} {tscan + 63*tick} 0.1n 0.1n {tick/2 - 0.1n} {128*tick})
Vrst8 L_RST8 rst_hold PULSE(0 {vddd} {tscan + 71*tick} 0.1n 0.1n {tick/2 - 0.1n} {128*tick})
Vrst9 L_RST9 rst_hold PULSE(0 {vddd} {tscan + 79*tick} 0.1n 0.1n {tick/2 - 0.1n} {128*tick})
Vrst10 L_RST10 rst_hold PULSE(0 {vddd} {tscan + 87*tick} 0.1n 0.1n {tick/2 - 0.1n} {128*tick})
Vrst11 L_RST11 rst_hold PULSE(0 {vddd} {tscan + 95*tick} 0.1n 0.1n {tick/2 - 0.1n} {128*tick})
Vrst12 L_RST12 rst_hold PULSE(0 {vddd} {tscan + 103*tick} 0.1n 0.1n {tick/2 - 0.1n} {128*tick})
Vrst13 L_RST13 rst_hold PULSE(0 {vddd} {tscan + 111*tick} 0.1n 0.1n {tick/2 - 0.1n} {128*tick})
Vrst14 L_RST14 rst_hold PULSE(0 {vddd} {tscan + 119*tick} 0.1n 0.1n {tick/2 - 0.1n} {128*tick})
Vrst15 L_RST15 rst_hold PULSE(0 {vddd} {tscan + 127*tick} 0.1n 0.1n {tick/2 - 0.1n} {128*tick})

.include column_bench.inc
