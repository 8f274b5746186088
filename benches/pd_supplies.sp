megamotioncolumn power-down supplies: the macro in power-down from VDDA, VDDD and VRST, with the routed sequencer on transistors
* Written out by megamotioncolumn/pd_bench.py, which fills the @...@ fields.
.param vrst=1.2
.param iph=1n
* steady light on pixel 5 as on the others
.param step=1
.param tstep=1
.param tpd=1m

* standard cells, the routed sequencer and the kit's logic buffers
@stdcells@
.include sequencer_gates.spice
.include @root@/cells/logic_buffer.spice
.include blocks.spice

* The sequencer waits in its ready state (RST_N low) until EN falls at tpd. CLK never runs.
* VDDD is removed after 50 ms of power-down.
Vddd vddd_source 0 PWL(0 {vddd} 51m {vddd} 51.01m 0)
Rddd vddd_source VDDD 1
Vclk clk_source 0 0
Rclk clk_source CLK 100
Vrstn rstn_source 0 0
Rrstn rstn_source RST_N 100
Ven en_source 0 PWL(0 {vddd} {tpd} {vddd} {tpd + 5n} 0)
Ren en_source EN 100

* The column's top level is placed here, as in benches/column_rig.inc, so that the inner
* nets of each drawn core4 keep names that the extracted netlist can resolve.
Vvss VSS 0 0

* sequencer on VDDD
Xseq CLK RST_N EN L_SEL0 L_SEL1 L_SEL2 L_SEL3 L_SEL4 L_SEL5 L_SEL6 L_SEL7 L_SEL8 L_SEL9
+ L_SEL10 L_SEL11 L_SEL12 L_SEL13 L_SEL14 L_SEL15 L_RST0 L_RST1 L_RST2 L_RST3 L_RST4
+ L_RST5 L_RST6 L_RST7 L_RST8 L_RST9 L_RST10 L_RST11 L_RST12 L_RST13 L_RST14 L_RST15
+ L_ADAPT L_BIAS_EN L_BLANK L_VALID L_PIX0 L_PIX1 L_PIX2 L_PIX3 L_FRAME VDDD VSS sequencer_gates

* logic outputs on VDDD
.include @root@/cells/logic_outputs.inc

.include @root@/cells/column_analog.inc

* logic output loads
Cvalid VALID 0 20f
Cpix0 PIX0 0 20f
Cpix1 PIX1 0 20f
Cpix2 PIX2 0 20f
Cpix3 PIX3 0 20f
Cframe FRAME 0 20f

.include column_bench.inc
.option klu

.control
set num_threads=1

save vdda#branch vddd#branch vrst#branch VDDA VDDD VRST EN FORCED_START
save SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SEL8 SEL9 SEL10 SEL11 SEL12 SEL13 SEL14 SEL15
save SEL0_B SEL1_B SEL2_B SEL3_B SEL4_B SEL5_B SEL6_B SEL7_B SEL8_B SEL9_B SEL10_B SEL11_B SEL12_B SEL13_B SEL14_B SEL15_B
save RST0 RST1 RST2 RST3 RST4 RST5 RST6 RST7 RST8 RST9 RST10 RST11 RST12 RST13 RST14 RST15
save RST0_B RST1_B RST2_B RST3_B RST4_B RST5_B RST6_B RST7_B RST8_B RST9_B RST10_B RST11_B RST12_B RST13_B RST14_B RST15_B
save ADAPT ADAPT_B BIAS_EN BIAS_EN_B BLANK BLANK_B
.include pixel_nets.inc
save $vp_nets $vfb_nets
tran 1u 101m 0 @tmax@
rusage time
let time_points = length(time)
echo "time_points = $&time_points"

.include adapted_start.inc
if failed > 0
  quit 1
end

* VDDD on through power-down, then off
let vddd_on = -1
let vddd_off = 1
meas tran vddd_on find v(VDDD) at=50m
meas tran vddd_off find v(VDDD) at=60m
if vddd_on < 0.9*@vddd@ or abs(vddd_off) > 1m
  echo "VDDD did not follow its schedule: $&vddd_on V at 50 ms, $&vddd_off V at 60 ms"
  quit 1
end

* supply currents, drawn from each supply, with VDDD on (31 to 51 ms) and off (81 to 101 ms)
* A failed measure keeps its value, so each starts at an impossible 1 A.
let on_vdda = 1
let on_vddd = 1
let on_vrst = 1
let off_vdda = 1
let off_vddd = 1
let off_vrst = 1
meas tran on_vdda avg vdda#branch from=31m to=51m
meas tran on_vddd avg vddd#branch from=31m to=51m
meas tran on_vrst avg vrst#branch from=31m to=51m
meas tran off_vdda avg vdda#branch from=81m to=101m
meas tran off_vddd avg vddd#branch from=81m to=101m
meas tran off_vrst avg vrst#branch from=81m to=101m
if on_vdda = 1 or on_vddd = 1 or on_vrst = 1 or off_vdda = 1 or off_vddd = 1 or off_vrst = 1
  echo "measure failed: supply currents"
  quit 1
end
let pd_vdda_na = -off_vdda*1e9
let pd_vddd_na = -off_vddd*1e9
let pd_vrst_na = -off_vrst*1e9
let pd_current_na = pd_vdda_na + pd_vddd_na + pd_vrst_na
let pd_vddd_on_vdda_na = -on_vdda*1e9
let pd_vddd_on_vddd_na = -on_vddd*1e9
let pd_vddd_on_vrst_na = -on_vrst*1e9
let pd_vddd_on_na = pd_vddd_on_vdda_na + pd_vddd_on_vddd_na + pd_vddd_on_vrst_na
echo "pd_current_na = $&pd_current_na"
echo "pd_vdda_na = $&pd_vdda_na"
echo "pd_vddd_na = $&pd_vddd_na"
echo "pd_vrst_na = $&pd_vrst_na"
echo "pd_vddd_on_na = $&pd_vddd_on_na"
echo "pd_vddd_on_vddd_na = $&pd_vddd_on_vddd_na"
echo "pd_vddd_on_vdda_na = $&pd_vddd_on_vdda_na"
echo "pd_vddd_on_vrst_na = $&pd_vddd_on_vrst_na"

* Power-down state of the level shifters with VDDD off
* Every line within 10% of VDDA of its level: SEL low, RST high, ADAPT and BIAS_EN low,
* BLANK high, and each complement opposite.
let vdda_level = -1
meas tran vdda_level find v(VDDA) at=100m
if vdda_level < 0.95*@vdd@
  echo "measure failed or VDDA low at 100 ms: $&vdda_level V"
  quit 1
end
let pd_state_errors = 0
foreach line SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SEL8 SEL9 SEL10 SEL11 SEL12 SEL13 SEL14 SEL15 RST0_B RST1_B RST2_B RST3_B RST4_B RST5_B RST6_B RST7_B RST8_B RST9_B RST10_B RST11_B RST12_B RST13_B RST14_B RST15_B ADAPT BIAS_EN BLANK_B
  let level = -100
  meas tran level find v($line) at=100m
  if level < -99
    echo "measure failed: $line at 100 ms"
    quit 1
  end
  if level > 0.1*vdda_level
    echo "$line is not low in power-down: $&level V"
    let pd_state_errors = pd_state_errors + 1
  end
end
foreach line SEL0_B SEL1_B SEL2_B SEL3_B SEL4_B SEL5_B SEL6_B SEL7_B SEL8_B SEL9_B SEL10_B SEL11_B SEL12_B SEL13_B SEL14_B SEL15_B RST0 RST1 RST2 RST3 RST4 RST5 RST6 RST7 RST8 RST9 RST10 RST11 RST12 RST13 RST14 RST15 ADAPT_B BIAS_EN_B BLANK
  let level = -100
  meas tran level find v($line) at=100m
  if level < -99
    echo "measure failed: $line at 100 ms"
    quit 1
  end
  if level < 0.9*vdda_level
    echo "$line is not high in power-down: $&level V"
    let pd_state_errors = pd_state_errors + 1
  end
end
echo "pd_state_errors = $&pd_state_errors"
quit 0
.endc
.end
