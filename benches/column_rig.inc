* whole-column testbench rig with the sequencer: clock, reset, enable
* Each deck also sets tpd and twake (EN low between them, CLK stopped one tick
* after EN falls).
.include ../cells/core4.spice
.include ../cells/buffer.spice
.include ../cells/bias.spice
.include ../cells/level_shifter.spice
.include ../cells/sequencer.spice
.include ../cells/adapt_driver.spice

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

* The column's top level is placed here rather than as one instance, so that the inner
* nets of each drawn core4 keep names that the extracted netlist can resolve.
Vvss VSS 0 0
.include ../cells/column_logic.inc
.include ../cells/column_analog.inc

* logic output loads
Cvalid VALID 0 20f
Cpix0 PIX0 0 20f
Cpix1 PIX1 0 20f
Cpix2 PIX2 0 20f
Cpix3 PIX3 0 20f
Cframe FRAME 0 20f

* Logic supply, removed in power-down as the datasheet's sequence allows: off from 200 us
* after EN falls, once CLK has stopped, and back 200 us before EN rises. The level shifters
* hold the power-down state from VDDA meanwhile.
.param tvddd_off={tpd + 200u}
.param tvddd_on={twake - 200u}
Vddd vddd_source 0 PWL(0 {vddd} {tvddd_off} {vddd} {tvddd_off + 10u} 0 {tvddd_on - 10u} 0 {tvddd_on} {vddd})
Rddd vddd_source VDDD 1

.include column_bench.inc

* KLU factors this matrix twelve times faster than the default solver at the slow corner.
.option klu
