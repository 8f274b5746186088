megamotioncolumn model: one pixel of core4 against its twin, 10% step, resets on a schedule
* The column decks' settings, whose step was shown converged on the decay.
.option method=gear reltol=1e-4 gshunt=1e-16 xtrtol=7 klu itl1=1000
.param iph=100p
.param tstep=@tstep@

* supplies and references
Vdda vdda_source 0 {vdd}
Rdda vdda_source VDDA 1
Vrst vrst_source 0 1.2
Rrst vrst_source VRST 1k
Crst VRST 0 10p

* control lines, 50 ns edges through 1 kohm; the bench writes the schedules
Vhigh high_source 0 {vdd}
Vlow low_source 0 0
Ren high_source BIAS_EN 1k
Renb low_source BIAS_ENB 1k
Radapt low_source ADAPTB 1k
Rhold high_source RST 1k
Rholdb low_source RSTB 1k
Rblank low_source BLANK 1k
Rblankb high_source BLANKB 1k
* The reset lines come through the column's level shifters from 1.2 V logic edges, whose
* timing sets the reset pedestal.
Vddd VDDD 0 {vddd}
Vr0 r0_logic 0 PWL(@rst0@)
Xls0 r0_logic RST0 RSTB0 VDDD VDDA 0 level_shifter_high
Vr2 r2_logic 0 PWL(@rst2@)
Xls2 r2_logic RST2 RSTB2 VDDD VDDA 0 level_shifter_high
Vs0 s0_source 0 PWL(@sel0@)
Rs0 s0_source SEL0 1k
Vs0b s0b_source 0 PWL(@selb0@)
Rs0b s0b_source SELB0 1k
Vs2 s2_source 0 PWL(@sel2@)
Rs2 s2_source SEL2 1k
Vs2b s2b_source 0 PWL(@selb2@)
Rs2b s2b_source SELB2 1k
Rsel low_source SEL 1k
Rselb high_source SELB 1k

* photodiodes: pixel 0 takes a 10% step, pixel 2 is its unstepped twin
Cj0 PD0 0 74f
Iph0 PD0 0 PWL(0 {iph} {tstep} {iph} {tstep+10u} {1.1*iph})
Cj1 PD1 0 74f
Iph1 PD1 0 {iph}
Cj2 PD2 0 74f
Iph2 PD2 0 {iph}
Cj3 PD3 0 74f
Iph3 PD3 0 {iph}

* core, bias, buffer and pad
Xcore PD0 PD1 PD2 PD3 COL VRST RST0 RST RST2 RST RSTB0 RSTB RSTB2 RSTB SEL0 SEL SEL2 SEL
+ SELB0 SELB SELB2 SELB ADAPTB VAMP VBP VDDA 0 core4
Xbias VDDA 0 BIAS_EN BIAS_ENB VAMP VBP VBN bias
Xblank COL VRST BLANK BLANKB VBP VDDA 0 buffer_blank
Xota COL AOUT AOUT VBN VDDA 0 buffer_ota
Cpad AOUT 0 5p
Xesd1 VDDA AOUT 0 diodevdd_2kv
Xesd2 VDDA AOUT 0 diodevss_2kv

* Every pixel starts adapted: for the operating point and the first microsecond a bench
* conductance of @join@ S joins VP to VFB and to VA, standing in for seconds of steady light.
* With none the run starts from the operating point, the steady state under steady light.
Bfb0 @vp0@ @vfb0@ I = (time < 1u ? @join@ : 0) * (v(@vp0@) - v(@vfb0@))
Bva0 @vp0@ @va0@ I = (time < 1u ? @join@ : 0) * (v(@vp0@) - v(@va0@))
Bfb1 @vp1@ @vfb1@ I = (time < 1u ? @join@ : 0) * (v(@vp1@) - v(@vfb1@))
Bva1 @vp1@ @va1@ I = (time < 1u ? @join@ : 0) * (v(@vp1@) - v(@va1@))
Bfb2 @vp2@ @vfb2@ I = (time < 1u ? @join@ : 0) * (v(@vp2@) - v(@vfb2@))
Bva2 @vp2@ @va2@ I = (time < 1u ? @join@ : 0) * (v(@vp2@) - v(@va2@))
Bfb3 @vp3@ @vfb3@ I = (time < 1u ? @join@ : 0) * (v(@vp3@) - v(@vfb3@))
Bva3 @vp3@ @va3@ I = (time < 1u ? @join@ : 0) * (v(@vp3@) - v(@va3@))


.control
set num_threads=1
save v(@vp0@) v(@vpf0@) v(@vs0@) v(@vfb0@) v(@vp2@) v(@vpf2@) v(@vs2@) v(@vfb2@) v(AOUT) v(VRST) v(PD0) v(VDDA)
tran 1u @tstop@ 0 5u

* Adapted start: VFB on VP once the bench conductances let go
let failed = 0
let vp_start = -1
let vfb_start = -1
let pd_start = -1
let vpf_start = -1
meas tran vp_start find v(@vp0@) at=5u
meas tran vfb_start find v(@vfb0@) at=5u
meas tran pd_start find v(PD0) at=5u
meas tran vpf_start find v(@vpf0@) at=5u
if pd_start < 0.3 or vp_start < 0.5 or vp_start > v(VDDA)[0] - 0.2 or abs(vfb_start - vp_start) > @start_tolerance@
  echo "pixel 0 did not start adapted: PD $&pd_start V, VP $&vp_start V, VFB $&vfb_start V"
  let failed = 1
end
if vpf_start < 0.1 or vpf_start > vp_start - 0.1
  echo "the low-pass stage of pixel 0 is not biased: VP $&vp_start V, VPF $&vpf_start V"
  let failed = 1
end
let vp_start = -1
let vfb_start = -1
meas tran vp_start find v(@vp2@) at=5u
meas tran vfb_start find v(@vfb2@) at=5u
if vp_start < 0.5 or vp_start > v(VDDA)[0] - 0.2 or abs(vfb_start - vp_start) > @start_tolerance@
  echo "pixel 2 did not start adapted: VP $&vp_start V, VFB $&vfb_start V"
  let failed = 1
end
if failed > 0
  quit 1
end
wrdata @waves@ v(@vp0@) v(@vpf0@) v(@vs0@) v(@vfb0@) v(@vp2@) v(@vpf2@) v(@vs2@) v(@vfb2@) v(AOUT) v(VRST)
quit 0
.endc
.end
