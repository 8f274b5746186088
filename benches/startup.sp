Bias start-up from a supply ramp and from enable
.include cells/bias.spice
.option method=gear reltol=1e-4

.include bias_load.inc

* Supply ramp, enable tied to VDDA
VSUPR SUPR 0 pwl(0 0 100u {vdd})
VINR SUPR PINR 0
VENR ENSR 0 pwl(0 0 100u {vdd})
RENR ENSR ENR 20k
RENBR 0 ENBR 20k
XBIASR PINR 0 ENR ENBR VAMPR VBPR VBNR bias
XLOADR SUPR 0 VAMPR VBPR VBNR DAMPR DBPR DBNR column_load

* Drain levels follow the ramp so that no drain rises above VDDA
VDAMPR DAMPR 0 pwl(0 0 100u 1.2)
VDBPR DBPR 0 pwl(0 0 100u 2.0)
VDBNR DBNR 0 pwl(0 0 100u 1.0)
VMAMPR DAMPR MAMPR 0
VMBPR DBPR MBPR 0
VMBNR DBNR MBNR 0
XMAMPR MAMPR VAMPR SUPR SUPR sg13_hv_pmos w=1u l=20u
XMBPR MBPR VBPR SUPR SUPR sg13_hv_pmos w=2u l=4u
XMBNR MBNR VBNR 0 0 sg13_hv_nmos w=2u l=4u

* Steady supply, enable at 1 ms with a 100 ns edge
VSUPE SUPE 0 {vdd}
VINE SUPE PINE 0
VENE ENSE 0 pwl(0 0 1m 0 1.0001m {vdd})
VENBE ENBSE 0 pwl(0 {vdd} 1m {vdd} 1.0001m 0)
RENE ENSE ENE 20k
RENBE ENBSE ENBE 20k
XBIASE PINE 0 ENE ENBE VAMPE VBPE VBNE bias
XLOADE SUPE 0 VAMPE VBPE VBNE DAMPE DBPE DBNE column_load

VDAMPE DAMPE 0 1.2
VDBPE DBPE 0 2.0
VDBNE DBNE 0 1.0
VMAMPE DAMPE MAMPE 0
VMBPE DBPE MBPE 0
VMBNE DBNE MBNE 0
XMAMPE MAMPE VAMPE SUPE SUPE sg13_hv_pmos w=1u l=20u
XMBPE MBPE VBPE SUPE SUPE sg13_hv_pmos w=2u l=4u
XMBNE MBNE VBNE 0 0 sg13_hv_nmos w=2u l=4u

* Enabled at DC, with the operating point search started from the zero-current state
VSUPD SUPD 0 {vdd}
VIND SUPD PIND 0
RENS SUPD END 20k
RENBS 0 ENBD 20k
XBIASD PIND 0 END ENBD VAMPD VBPD VBND bias
XLOADD SUPD 0 VAMPD VBPD VBND DAMPE DBPE DBNE column_load
VMBPD DBPE MBPD 0
XMBPD MBPD VBPD SUPD SUPD sg13_hv_pmos w=2u l=4u
.nodeset v(XBIASD.VPG)={vdd} v(XBIASD.VNG)=0 v(XBIASD.SR)={vdd} v(VBPD)={vdd} v(VBND)=0 v(VAMPD)={vdd}

.control
set num_threads=1
save i(VINR) i(VINE) i(VMBPD) i(VMAMPR) i(VMBPR) i(VMBNR) i(VMAMPE) i(VMBPE) i(VMBNE)
tran 1u 20m 0 10u

* Monitor drain currents
let bp_d = -i(VMBPD)
let amp_r = -i(VMAMPR)
let bp_r = -i(VMBPR)
let bn_r = i(VMBNR)
let amp_e = -i(VMAMPE)
let bp_e = -i(VMBPE)
let bn_e = i(VMBNE)

* Final values and drift
* The run must be flat over its last 5 ms, otherwise the final values are not final.
let failed = 0
let worst_drift = 0
foreach sig amp_r bp_r bn_r amp_e bp_e bn_e
  let fin_$sig = -1
  let mid_$sig = -1
  meas tran fin_$sig find $sig at=20m
  meas tran mid_$sig find $sig at=15m
  if fin_$sig <= 0
    echo "measure failed: final value of $sig"
    let failed = 1
  else
    let drift = abs(mid_$sig / fin_$sig - 1)
    if drift > worst_drift
      let worst_drift = drift
    end
  end
end
if failed > 0
  quit 1
end
if worst_drift > 0.0025
  echo "final values still drift by more than 0.25%"
  quit 1
end

* A bias that never started also sits still, so the final currents must be near their targets
* and the same for both stimuli.
if fin_amp_e < 120p or fin_amp_e > 1.2n or fin_bp_e < 12n or fin_bp_e > 120n or fin_bn_e < 15n or fin_bn_e > 150n
  echo "final currents out of range: the bias has not started"
  quit 1
end
let match_amp = abs(fin_amp_r / fin_amp_e - 1)
let match_bp = abs(fin_bp_r / fin_bp_e - 1)
let match_bn = abs(fin_bn_r / fin_bn_e - 1)
if match_amp > 0.001 or match_bp > 0.001 or match_bn > 0.001
  echo "ramp and enable runs end at different currents"
  quit 1
end

* Operating point of the copy enabled at DC
let dc_bp = -1
meas tran dc_bp find bp_d at=0
if dc_bp < 0
  echo "measure failed: operating point current"
  quit 1
end
let dc_ratio = dc_bp / fin_bp_e
if abs(dc_ratio - 1) > 0.01
  echo "the operating point is not the running state"
  quit 1
end

* Settling from the ramp start (t = 0) and from enable (t = 1 ms)
let settle = 0
let settle_fine = 0
foreach sig amp_r bp_r bn_r amp_e bp_e bn_e
  let err_$sig = abs($sig / fin_$sig - 1)
  let t5_$sig = -1
  let t05_$sig = -1
  meas tran t5_$sig when err_$sig=0.05 cross=last
  meas tran t05_$sig when err_$sig=0.005 cross=last
  if t5_$sig < 0
    echo "measure failed: 5% settling of $sig"
    let failed = 1
  end
  if t05_$sig < 0
    echo "measure failed: 0.5% settling of $sig"
    let failed = 1
  end
end
if failed > 0
  quit 1
end
foreach sig amp_e bp_e bn_e
  let t5_$sig = t5_$sig - 1m
  let t05_$sig = t05_$sig - 1m
end
foreach sig amp_r bp_r bn_r amp_e bp_e bn_e
  if t5_$sig > settle
    let settle = t5_$sig
  end
  if t05_$sig > settle_fine
    let settle_fine = t05_$sig
  end
end

* Power-down and running supply current of the bias alone
let ipd = -1
let irun = -1
meas tran ipd avg i(VINE) from=0.5m to=0.95m
meas tran irun avg i(VINE) from=19m to=20m
if ipd < 0
  echo "measure failed: power-down current"
  quit 1
end
if irun <= 0
  echo "measure failed: running current"
  quit 1
end

let settle_ms = settle * 1e3
let settle_fine_ms = settle_fine * 1e3
let iref_vbp_na = fin_bp_e * 1e9
let iamp_pa = fin_amp_e * 1e12
let ivbn_na = fin_bn_e * 1e9
let ipd_na = ipd * 1e9
let ibias_na = irun * 1e9
let drift_pct = worst_drift * 100
echo "settle_ms = $&settle_ms"
echo "settle_fine_ms = $&settle_fine_ms"
echo "iref_vbp_na = $&iref_vbp_na"
echo "iamp_pa = $&iamp_pa"
echo "ivbn_na = $&ivbn_na"
echo "ipd_na = $&ipd_na"
echo "ibias_na = $&ibias_na"
echo "drift_pct = $&drift_pct"
echo "dc_ratio = $&dc_ratio"
quit 0
.endc
.end
