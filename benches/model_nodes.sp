megamotioncolumn model: node capacitances of VPF and VS, low-pass stage, noise densities, follower level
* Block simulation of the model bench. megamotioncolumn/model_bench.py fills the @...@ nets,
* which are named differently in the schematic and in the extracted core.
.option method=gear reltol=1e-4 abstol=1e-15 gshunt=1e-16 itl1=1000

.param iph=100p
.param reset_on=0
.param rfloat=1G
.param rpair=1G

* supplies and references
Vdda vdda_source 0 {vdd}
Rdda vdda_source VDDA 1
Vrst vrst_source 0 1.2
Rrst vrst_source VRST 1k
Crst VRST 0 10p

* control lines through 1 kohm, pixel 0 selected
Vhigh high_source 0 {vdd}
Vlow low_source 0 0
Vreset reset_source 0 {reset_on*vdd}
Vresetb resetb_source 0 {(1-reset_on)*vdd}
Ren high_source BIAS_EN 1k
Renb low_source BIAS_ENB 1k
Radapt low_source ADAPTB 1k
Rrst0 reset_source RST0 1k
Rrstb0 resetb_source RSTB0 1k
Rhold high_source RST 1k
Rholdb low_source RSTB 1k
Rsel0 high_source SEL0 1k
Rselb0 low_source SELB0 1k
Rsel low_source SEL 1k
Rselb high_source SELB 1k
Rblank low_source BLANK 1k
Rblankb high_source BLANKB 1k

* photodiodes
* The shot noise of the photocurrent, 2 q iph, comes from a resistor held at 27 C whose
* short-circuit noise current is copied into PD0.
Cj0 PD0 0 74f
Iph0 PD0 0 {iph} ac 1
Rshot shot_node 0 {2*1.380649e-23*300.15/(1.602177e-19*iph)} temp=27
Vshot shot_node 0 0
Fshot 0 PD0 Vshot 1
Cj1 PD1 0 74f
Iph1 PD1 0 {iph}
Cj2 PD2 0 74f
Iph2 PD2 0 {iph}
Cj3 PD3 0 74f
Iph3 PD3 0 {iph}

* core, bias, buffer and pad
Xcore PD0 PD1 PD2 PD3 COL VRST RST0 RST RST RST RSTB0 RSTB RSTB RSTB SEL0 SEL SEL SEL
+ SELB0 SELB SELB SELB ADAPTB VAMP VBP VDDA 0 core4
Xbias VDDA 0 BIAS_EN BIAS_ENB VAMP VBP VBN bias
Xblank COL VRST BLANK BLANKB VBP VDDA 0 buffer_blank
Xota COL AOUT AOUT VBN VDDA 0 buffer_ota
Cpad AOUT 0 5p
Xesd1 VDDA AOUT 0 diodevdd_2kv
Xesd2 VDDA AOUT 0 diodevss_2kv

* DC paths for the operating point
* VFB and the released VS have no DC path above femtoamps, and an operating point that hangs
* on femtoamps is not unique: repeated AC runs gave capacitances 8% apart. 1 Gohm across each
* diode pair and from VS0 to VRST pins it; a conductance leaves Im(Y) alone. For the noise
* analysis they become 10 and 100 Tohm, which act below 1 Hz.
Rpair0 @va0@ @vfb0@ {rpair}
Rpair1 @va1@ @vfb1@ {rpair}
Rpair2 @va2@ @vfb2@ {rpair}
Rpair3 @va3@ @vfb3@ {rpair}
Rfloat @vs0@ VRST {rfloat}

* capacitance probes: a test current into VPF or VS, and shorts to ground that the control
* block switches in
Ivpf 0 @vpf0@ dc 0 ac 0
Ivs 0 @vs0@ dc 0 ac 0
Cshort_vpf @vpf0@ 0 1f
Cshort_vs @vs0@ 0 1f

.control
set num_threads=1
op
let failed = 0
if v(PD0) < 0.3 or v(@vp0@) < 0.5 or v(@vp0@) > v(VDDA) - 0.2 or abs(v(@vfb0@) - v(@vp0@)) > 0.3
  echo "pixel 0 is not adapted or not probed"
  let failed = 1
end
if abs(v(@vs0@) - v(VRST)) > 0.05 or v(COL) < 0.5
  echo "VS0 or the column is not at its level"
  let failed = 1
end
if v(@vpf0@) < 0.1 or v(@vpf0@) > v(@vp0@) - 0.1
  echo "the low-pass stage of pixel 0 is not biased or not probed"
  let failed = 1
end
if failed > 0
  quit 1
end
let follower_vsg = v(COL) - v(@vs0@)
echo "follower_vsg = $&follower_vsg"
echo "vp_level = $&v(@vp0@)"
echo "vpf_level = $&v(@vpf0@)"

* Node capacitances, Im(Y)/omega at the probe frequency
* Y(VS, VPF shorted) = C + C2, Y(VPF, VS shorted) = C + C1, Y(VS, VPF free) = C2 + C C1/(C + C1)
* The follower's source conductance, near 0.2 nS, is far below Clp's admittance there.
alter @Ivs[acmag] = 1
alter @Cshort_vpf[capacitance] = 1
ac lin 1 @probe_f@ @probe_f@
let c_vs_vpf_short = imag(1/v(@vs0@))/(2*pi*frequency)
echo "c_vs_vpf_short = $&c_vs_vpf_short"
set first = $&c_vs_vpf_short
ac lin 1 @probe_f@ @probe_f@
let again = imag(1/v(@vs0@))/(2*pi*frequency)
* The floating nodes' operating point can land a few parts in 10^4 apart from run to run
* (4.3e-4 at slow with C drawn at half its area), which moves alpha by about 1e-4.
if abs(again/$first - 1) > 1e-3
  echo "the operating point moved between two identical AC runs"
  quit 1
end

* VS moves with VPF when the follower bootstraps its gate, so C2 is also taken well below
* the follower's source pole
ac lin 1 1k 1k
let c_vs_vpf_short_low = imag(1/v(@vs0@))/(2*pi*frequency)
echo "c_vs_vpf_short_low = $&c_vs_vpf_short_low"
alter @Cshort_vpf[capacitance] = 1f
ac lin 1 @probe_f@ @probe_f@
let c_vs_free = imag(1/v(@vs0@))/(2*pi*frequency)
echo "c_vs_free = $&c_vs_free"
alter @Ivs[acmag] = 0
alter @Ivpf[acmag] = 1
alter @Cshort_vs[capacitance] = 1
ac lin 1 @probe_f@ @probe_f@
let c_vpf_vs_short = imag(1/v(@vpf0@))/(2*pi*frequency)
echo "c_vpf_vs_short = $&c_vpf_vs_short"
alter @Cshort_vs[capacitance] = 1f
alter @Ivpf[acmag] = 0

* VS released from here on. 1 Gohm from VS to VRST would hold VS near the low-pass corner,
* so the low-pass stage is taken with the noise's 100 Tohm.
alterparam rfloat = 100T
alterparam rpair = 10T
reset
op

* Low-pass stage, VPF over VP; the bench finds the corner
ac dec 20 0.1 1meg
let lowpass_re = real(v(@vpf0@)/v(@vp0@))
let lowpass_im = imag(v(@vpf0@)/v(@vp0@))
wrdata lowpass.dat lowpass_re lowpass_im

* VPF noise at the pad; the model weights it for its frame rate
let vpf_gain = mag(v(AOUT)[60]/v(@vpf0@)[60])
let vs_gain = mag(v(AOUT)[60]/v(@vs0@)[60])
echo "vpf_to_pad_gain = $&vpf_gain"
echo "vs_to_pad_gain = $&vs_gain"
let to_pad = mag(v(AOUT)/v(@vpf0@))
wrdata vpf_to_pad.dat to_pad
noise v(@vpf0@) Iph0 dec 20 0.1 1meg
* the spectrum is the plot before the integrated one
setplot previous
wrdata vpf_noise.dat onoise_spectrum

* Reset held: kT/C on VS and the readout noise at the pad
alterparam reset_on = 1
reset
op
if abs(v(@vs0@) - v(VRST)) > 0.01 or v(PD0) < 0.3
  echo "operating point with the reset closed failed"
  quit 1
end
noise v(@vs0@) Iph0 dec 10 1 10g
let reset_var = onoise_total^2
echo "vs_reset_var = $&reset_var"
noise v(AOUT) Iph0 dec 10 1 100meg
let readout_var = onoise_total^2
echo "readout_var = $&readout_var"
quit 0
.endc
.end
