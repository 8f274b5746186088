* whole-column testbench rig with the sequencer: clock, reset, enable
* Each deck also sets tpd and twake (EN low between them, CLK stopped one tick
* after EN falls).
.include ../cells/core4.spice
.include ../cells/buffer.spice
.include ../cells/bias.spice
.include ../cells/level_shifter.spice
.include ../cells/sequencer.spice
.include ../cells/adapt_driver.spice

.param tick=39.0625u
.param tclk0=60u

* Scan clock, 25.6 kHz, on the digital side: a free-running oscillator whose rising
* edges fall on tclk0 + 25 ns + k tick, gated so that it stops one tick after EN falls
* and restarts on the first tick after EN rises. The gate opens and closes in the
* clock's low half. RST_N is released between clock edges.
.param clk_pulses={ceil((tpd + tick - tclk0)/tick)}
.param tclk_wake={tclk0 + ceil((twake - tclk0)/tick)*tick}
.param tedge={tclk0 + 25n}
.param tgate_off={tedge + (clk_pulses - 1)*tick + 0.75*tick}
.param tgate_on={tclk_wake + 25n - 0.25*tick}
Vclk_control clk_control 0 0
Aclk clk_control clk_free clock
.model clock d_osc cntl_array=[-1 1] freq_array=[{1/tick} {1/tick}] duty_cycle=0.5
+ init_phase={360*(1.5 - tedge/tick + floor(tedge/tick)) - 360*floor(1.5 - tedge/tick + floor(tedge/tick))}
Vgate gate_source 0 PWL(0 0 {tedge - 0.25*tick} 0 {tedge - 0.25*tick + 1n} {vddd}
+ {tgate_off} {vddd} {tgate_off + 1n} 0 {tgate_on} 0 {tgate_on + 1n} {vddd})
Agate [gate_source] [clk_gate] clock_gate
.model clock_gate adc_bridge in_low={vddd/2} in_high={vddd/2}
Aclk_and [clk_free clk_gate] CLK clock_and
.model clock_and d_and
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

.include column_bench.inc
