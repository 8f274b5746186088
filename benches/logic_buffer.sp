megamotioncolumn logic buffer: the kit's sg13g2_buf_1 against its stand-in, each into a level shifter
.include ../cells/level_shifter.spice
.include logic_buffer_standin.inc
.option method=gear reltol=1e-4

Vdda VDDA 0 {vdd}
Vkit VDDD_KIT 0 {vddd}
Vstandin VDDD_STANDIN 0 {vddd}

* logic input with the 0.1 ns edges of the sequencer's bridges, high from 5 us to 25 us
Vin IN 0 PWL(0 0 5u 0 5.0001u {vddd} 25u {vddd} 25.0001u 0)

* each driver into a level shifter with the load of a control line
Xkit D_KIT IN VDDD_KIT 0 sg13g2_buf_1
Xshift_kit D_KIT OUT_KIT OUTB_KIT VDDD_KIT VDDA 0 level_shifter
Co_kit OUT_KIT 0 20f
Cb_kit OUTB_KIT 0 20f
Xstandin D_STANDIN IN VDDD_STANDIN 0 logic_buffer
Xshift_standin D_STANDIN OUT_STANDIN OUTB_STANDIN VDDD_STANDIN VDDA 0 level_shifter
Co_standin OUT_STANDIN 0 20f
Cb_standin OUTB_STANDIN 0 20f

* output resistance of the kit buffer 50 mV from each rail
Vlow A_LOW 0 0
Vhigh A_HIGH 0 {vddd}
Vprobe VDDD_PROBE 0 {vddd}
Xpull_down X_LOW A_LOW VDDD_PROBE 0 sg13g2_buf_1
Xpull_up X_HIGH A_HIGH VDDD_PROBE 0 sg13g2_buf_1
Vprobe_low X_LOW 0 50m
Vprobe_high X_HIGH 0 {vddd - 50m}

.csparam vddd={vddd}
.csparam vdd={vdd}
.tran 0.1n 40u 0 100n
.control
set num_threads=1
run

let failed = 0
meas tran i_low find i(Vprobe_low) at=1u
meas tran i_high find i(Vprobe_high) at=1u
let rdown_kohm = -50m / i_low / 1e3
let rup_kohm = 50m / i_high / 1e3
echo "rdown_kohm = $&rdown_kohm"
echo "rup_kohm = $&rup_kohm"

* edges at the driver's output, 10 to 90%, and the level shifter's delay to half of VDDA
let low = 0.1 * vddd
let high = 0.9 * vddd
let middle = 0.5 * vddd
let half = 0.5 * vdd
set low = $&low
set high = $&high
set middle = $&middle
set half = $&half
foreach driver kit standin
  let rise = -1
  let fall = -1
  let flip_up = -1
  let flip_down = -1
  meas tran rise trig v(D_$driver) val=$low rise=1 targ v(D_$driver) val=$high rise=1
  meas tran fall trig v(D_$driver) val=$high fall=1 targ v(D_$driver) val=$low fall=1
  meas tran flip_up trig v(IN) val=$middle rise=1 targ v(OUT_$driver) val=$half rise=1
  meas tran flip_down trig v(IN) val=$middle fall=1 targ v(OUT_$driver) val=$half fall=1
  if rise <= 0 or fall <= 0 or flip_up <= 0 or flip_down <= 0
    echo "measure failed: edges of the $driver driver"
    let failed = 1
  end
  let rise_ps = rise * 1e12
  let fall_ps = fall * 1e12
  let flip_up_ns = flip_up * 1e9
  let flip_down_ns = flip_down * 1e9
  echo "rise_ps_$driver = $&rise_ps"
  echo "fall_ps_$driver = $&fall_ps"
  echo "flip_up_ns_$driver = $&flip_up_ns"
  echo "flip_down_ns_$driver = $&flip_down_ns"
end

* charge drawn from VDDD over one cycle of the line
meas tran q_kit integ i(Vkit) from=1u to=39u
meas tran q_standin integ i(Vstandin) from=1u to=39u
let charge_fc_kit = -q_kit * 1e15
let charge_fc_standin = -q_standin * 1e15
echo "charge_fc_kit = $&charge_fc_kit"
echo "charge_fc_standin = $&charge_fc_standin"
if failed > 0
  quit 1
end
.endc
.end
