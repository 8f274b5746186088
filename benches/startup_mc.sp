Bias start-up under mismatch: one bias from a supply ramp, then from enable
.include cells/bias.spice
.option method=gear reltol=1e-4

.include bias_load.inc

* Supply ramp with enable following it; enable low from 20 ms to 21 ms, 100 ns edges.
* One copy takes both stimuli, so that its two running states can be compared under mismatch.
VSUP SUP 0 pwl(0 0 100u {vdd})
VIN SUP PIN 0
VEN ENS 0 pwl(0 0 100u {vdd} 20m {vdd} 20.0001m 0 21m 0 21.0001m {vdd})
VENB ENBS 0 pwl(0 0 20m 0 20.0001m {vdd} 21m {vdd} 21.0001m 0)
REN ENS EN 20k
RENB ENBS ENB 20k
XBIAS PIN 0 EN ENB VAMP VBP VBN bias
XLOAD SUP 0 VAMP VBP VBN DAMP DBP DBN column_load

* Drain levels follow the ramp so that no drain rises above VDDA
VDAMP DAMP 0 pwl(0 0 100u 1.2)
VDBP DBP 0 pwl(0 0 100u 2.0)
VDBN DBN 0 pwl(0 0 100u 1.0)
VMAMP DAMP MAMP 0
VMBP DBP MBP 0
VMBN DBN MBN 0
XMAMP MAMP VAMP SUP SUP sg13_hv_pmos w=1u l=20u
XMBP MBP VBP SUP SUP sg13_hv_pmos w=2u l=4u
XMBN MBN VBN 0 0 sg13_hv_nmos w=2u l=4u

.control
set num_threads=1
save i(VIN) i(VMAMP) i(VMBP) i(VMBN)
tran 1u 40m 0 10u

let amp = -i(VMAMP)
let bp = -i(VMBP)
let bn = i(VMBN)

* Running state after the ramp (20 ms) and after enable (40 ms), each flat over its last 5 ms
let failed = 0
let settle = 0
foreach sig amp bp bn
  meas tran ramp_$sig find $sig at=19.9m
  meas tran ramp_mid_$sig find $sig at=15m
  meas tran en_$sig find $sig at=40m
  meas tran en_mid_$sig find $sig at=35m
  if ramp_$sig <= 0 or en_$sig <= 0
    echo "measure failed: final value of $sig"
    quit 1
  end
  if abs(ramp_mid_$sig / ramp_$sig - 1) > 0.0025 or abs(en_mid_$sig / en_$sig - 1) > 0.0025
    echo "final value of $sig still drifts by more than 0.25%"
    let failed = 1
  end
  if abs(ramp_$sig / en_$sig - 1) > 0.001
    echo "ramp and enable end at different currents in $sig"
    let failed = 1
  end
  let err_ramp_$sig = abs($sig / ramp_$sig - 1)
  let err_en_$sig = abs($sig / en_$sig - 1)
  meas tran t5_ramp_$sig when err_ramp_$sig=0.05 cross=last from=0 to=19.9m
  meas tran t5_en_$sig when err_en_$sig=0.05 cross=last from=20.5m to=40m
  let t5_en_$sig = t5_en_$sig - 21m
  if t5_ramp_$sig > settle
    let settle = t5_ramp_$sig
  end
  if t5_en_$sig > settle
    let settle = t5_en_$sig
  end
end
if failed > 0
  quit 1
end

* A bias that never started also sits still, so the running currents must be near their targets
if en_amp < 120p or en_amp > 1.2n or en_bp < 12n or en_bp > 120n or en_bn < 15n or en_bn > 150n
  echo "running currents out of range: the bias has not started"
  quit 1
end

let settle_ms = settle * 1e3
let iamp_pa = en_amp * 1e12
let ivbp_na = en_bp * 1e9
let ivbn_na = en_bn * 1e9
echo "settle_ms = $&settle_ms"
echo "iamp_pa = $&iamp_pa"
echo "ivbp_na = $&ivbp_na"
echo "ivbn_na = $&ivbn_na"
quit 0
.endc
.end
