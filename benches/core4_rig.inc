* one-core4 testbench rig with the sequencer, for the fall and long wake decks
* Each deck sets iph0 to iph3, step0 to step3 (light after tstep against before), tstep,
* and tpd and twake (EN low between them, CLK stopped one tick after EN falls).
.include ../cells/core4.spice
.include ../cells/buffer.spice
.include ../cells/bias.spice
.include ../cells/level_shifter.spice
.include ../cells/sequencer.spice
.include ../cells/adapt_driver.spice
* logic buffers: the stand-in of the column decks
.include logic_buffer_standin.inc

.param tick=78.125u
.param tclk0=60u

* scan clock, 12.8 kHz with 50 ns edges, stopped one tick after EN falls and
* restarted on the first tick after EN rises; RST_N is released between clock edges.
* Two finite pulse trains rather than one gated train, because a free-running source
* keeps placing a breakpoint at every edge through power-down.
.param clk_pulses={ceil((tpd + tick - tclk0)/tick)}
.param tclk_wake={tclk0 + ceil((twake - tclk0)/tick)*tick}
Vclk1 clk_scan 0 PULSE(0 {vddd} {tclk0} 50n 50n {tick/2 - 50n} {tick} {clk_pulses})
Vclk2 clk_wake 0 PULSE(0 {vddd} {tclk_wake} 50n 50n {tick/2 - 50n} {tick})
Bclk clk_source 0 V = v(clk_scan) + v(clk_wake)
Rclk clk_source CLK 100
Vrstn rstn_source 0 PWL(0 0 40u 0 40.005u {vddd})
Rrstn rstn_source RST_N 100
Ven en_source 0 PWL(0 {vddd} {tpd} {vddd} {tpd + 5n} 0 {twake} 0 {twake + 5n} {vddd})
Ren en_source EN 100

* The core is placed at the deck's top level, so that its inner nets keep names that the
* extracted netlist can resolve.
Vvss VSS 0 0
.include ../cells/column_logic.inc
.include core4_analog.inc

* logic output loads
Cvalid VALID 0 20f
Cpix0 PIX0 0 20f
Cpix1 PIX1 0 20f
Cpix2 PIX2 0 20f
Cpix3 PIX3 0 20f
Cframe FRAME 0 20f

* supplies and references, each through its source impedance
Vdda vdda_source 0 {vdd}
Rdda vdda_source VDDA 1

* Logic supply, removed in power-down as the datasheet's sequence allows: off from 200 us
* after EN falls, once CLK has stopped, and back 200 us before EN rises. The level shifters
* hold the power-down state from VDDA meanwhile.
.param tvddd_off={tpd + 200u}
.param tvddd_on={twake - 200u}
Vddd vddd_source 0 PWL(0 {vddd} {tvddd_off} {vddd} {tvddd_off + 10u} 0 {tvddd_on - 10u} 0 {tvddd_on} {vddd})
Rddd vddd_source VDDD 1

Vrst vrst_source 0 {vrst}
Rrst vrst_source VRST 1k
Crst VRST 0 10p

* Photodiodes: photocurrent and the 74 fF of a 10 x 10 um n+ diode, as in the column decks.
* LIGHTk is pixel k's light relative to the start, which the decks write out with the
* samples so that the extractor knows when and which way the light stepped.
Vlight0 LIGHT0 0 PWL(0 1 {tstep} 1 {tstep + 10u} {step0})
Gph0 PD0 0 LIGHT0 0 {iph0}
Cj0 PD0 0 74f
Vlight1 LIGHT1 0 PWL(0 1 {tstep} 1 {tstep + 10u} {step1})
Gph1 PD1 0 LIGHT1 0 {iph1}
Cj1 PD1 0 74f
Vlight2 LIGHT2 0 PWL(0 1 {tstep} 1 {tstep + 10u} {step2})
Gph2 PD2 0 LIGHT2 0 {iph2}
Cj2 PD2 0 74f
Vlight3 LIGHT3 0 PWL(0 1 {tstep} 1 {tstep + 10u} {step3})
Gph3 PD3 0 LIGHT3 0 {iph3}
Cj3 PD3 0 74f

* analog pad: 5 pF and the kit's ESD diodes
Cpad AOUT 0 5p
Xesd1 VDDA AOUT 0 diodevdd_2kv
Xesd2 VDDA AOUT 0 diodevss_2kv

* Every pixel starts adapted. With forced_start at 1, for the operating point and the first
* microsecond a bench conductance of 1 nS joins each pixel's VP to VFB and to VA. With 0 the
* run starts from the operating point itself, the steady state under steady light, where the
* element carries VFB's junction leakage forward-biased; adapted_start.inc checks either start.
.param forced_start=1
Vforced_start FORCED_START 0 {forced_start}
.subckt adapted_start VP VFB VA
Bfb VP VFB I = (time < 1u ? {forced_start*1n} : 0) * (v(VP) - v(VFB))
Bva VP VA I = (time < 1u ? {forced_start*1n} : 0) * (v(VP) - v(VA))
.ends adapted_start
Xstart0 xcore0.xpix0.vp xcore0.xpix0.xrec.vfb xcore0.xpix0.xrec.va adapted_start
Xstart1 xcore0.xpix1.vp xcore0.xpix1.xrec.vfb xcore0.xpix1.xrec.va adapted_start
Xstart2 xcore0.xpix2.vp xcore0.xpix2.xrec.vfb xcore0.xpix2.xrec.va adapted_start
Xstart3 xcore0.xpix3.vp xcore0.xpix3.xrec.vfb xcore0.xpix3.xrec.va adapted_start

* options and operating-point hint of the column decks (benches/column_bench.inc)
.option method=gear reltol=1e-4 gshunt=1e-16 xtrtol=7 klu itl1=1000
.nodeset v(AOUT)=2.0 v(COL)=2.0
.include start_hints.inc
