temporal noise of a sample at the pad, estimated from small-signal noise and kT/C
.include ../cells/core4.spice
.include ../cells/bias.spice
.include ../cells/buffer.spice
.option method=gear reltol=1e-4 gshunt=1e-16 itl1=1000

.param iph=100p
.param reset_on=0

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
Ren high_source BIAS_EN 1k
Renb low_source BIAS_ENB 1k
Radapt low_source ADAPTB 1k
Rrst0 reset_source RST0 1k
Rhold high_source RST 1k
Vresetb resetb_source 0 {(1-reset_on)*vdd}
Rrstb0 resetb_source RSTB0 1k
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
Xbuf COL AOUT VRST BLANK BLANKB VBP VBN VDDA 0 buffer
Cpad AOUT 0 5p
Xesd1 VDDA AOUT 0 diodevdd_2kv
Xesd2 VDDA AOUT 0 diodevss_2kv

* DC levels for the small-signal analysis
* The feedback node VFB and the released sampling node VS have no DC path above femtoamps, so
* the operating point cannot settle them. 10 Tohm across each diode pair and 100 Tohm from VS0
* to VRST give them one. They act below 1 Hz, where the frame weight below removes most of their
* noise, and stand in for the pair's own noise, which the operating point cannot represent.
Rpair0 xcore.xpix0.xrec.va xcore.xpix0.xrec.vfb 10T
Rpair1 xcore.xpix1.xrec.va xcore.xpix1.xrec.vfb 10T
Rpair2 xcore.xpix2.xrec.va xcore.xpix2.xrec.vfb 10T
Rpair3 xcore.xpix3.xrec.va xcore.xpix3.xrec.vfb 10T
Rfloat xcore.xpix0.vs VRST 100T

* current probe into VS0 for beta
* ngspice ignores a later change of acmag on a current source declared with ac 0, so the probe
* is declared with ac 1 and switched off before the first AC analysis.
Iprobe 0 xcore.xpix0.vs dc 0 ac 1

.control
set num_threads=1

* Noise figures
* A sample is the change of VS over one frame (T = 10 ms) after its reset, read once through the
* follower and the buffer. Each reset kicks VPF by beta times the step it makes on VS, and the
* low-pass stage pulls VPF back, leaving r = exp(-T/tau) of the kick after a frame. With
* ab = alpha beta and p = r + ab (1 - r), the decay of successive samples, a sample is
*   s(n) (1 - p z^-1) = alpha (1 - z^-1)(1 - r z^-1) VPF(n)
* Its noise is made of three parts added in power:
*   receptor: VPF noise with the reset released (receptor and low-pass stage), weighted by
*             |1 - z^-1|^2 |1 - r z^-1|^2 / |1 - p z^-1|^2 with z = exp(j 2 pi f T), and referred
*             to the pad by the small-signal gain from VPF to AOUT
*   reset:    VS noise with the reset closed (kT/C), which the opening switch freezes, times
*             (1 - p)/(1 + p), and referred to the pad by the gain from VS. That factor is exact
*             for r = 0 and leaves out r's small effect on this small part.
*   readout:  the pad noise with the reset closed, from follower, switch, buffer and bias
* The weight ripples at 1/T, faster than the log-spaced points follow, so it is integrated in
* closed form between points with the density held at the mean of its two ends. Toward zero
* frequency it rises to (1 - r)^2/(1 - p)^2 times the plain frame difference, so flicker
* noise counts.
echo "noise figures are estimates from small-signal .noise and kT/C (no periodic noise analysis)"
set points = 50

* Released: receptor noise and the gains to the pad, taken at 100 Hz
op

* Adapted receptors
* Every probed net must exist and sit in its pixel's adapted state. A net that is missing
* from the netlist is created by its bench resistor, which leaves it near VA at DC; the
* divider check below tells VFB from such a node. The nets are written out whole, because
* signoff renames them for the extracted core only where they appear in the deck.
set vp_nets = ( xcore.xpix0.vp xcore.xpix1.vp xcore.xpix2.vp xcore.xpix3.vp )
set vpf_nets = ( xcore.xpix0.vpf xcore.xpix1.vpf xcore.xpix2.vpf xcore.xpix3.vpf )
set vfb_nets = ( xcore.xpix0.xrec.vfb xcore.xpix1.xrec.vfb xcore.xpix2.xrec.vfb xcore.xpix3.xrec.vfb )
let failed = 0
foreach pixel 0 1 2 3
  let position = $pixel + 1
  set position = "$&position"
  let vp_level = -1
  let vpf_level = -1
  let vfb_level = -1
  let pd_level = -1
  let vp_level = v($vp_nets[$position])
  let vpf_level = v($vpf_nets[$position])
  let vfb_level = v($vfb_nets[$position])
  let pd_level = v(PD{$pixel})
  if pd_level < 0.3 or vp_level < 0.5 or vp_level > v(VDDA) - 0.2 or abs(vfb_level - vp_level) > 0.3 or vp_level - vpf_level < 0.2 or vp_level - vpf_level > 1
    echo "pixel $pixel is not adapted or not probed: PD $&pd_level V, VP $&vp_level V, VPF $&vpf_level V, VFB $&vfb_level V"
    let failed = 1
  end
end
if failed > 0
  quit 1
end
alter @iprobe[acmag] = 0
ac dec $points 0.1 1meg
let at_100hz = 3*$points

* At 100 Hz VFB follows VP through Cf and Cp alone (about 1/20), and VS follows VPF through C.
let divider = -1
let coupling = -1
let divider = mag(v(xcore.xpix0.xrec.vfb)[$&at_100hz]/v(xcore.xpix0.vp)[$&at_100hz])
let coupling = mag(v(xcore.xpix0.vs)[$&at_100hz]/v(xcore.xpix0.vpf)[$&at_100hz])
if divider < 0.005 or divider > 0.1 or coupling < 0.3 or coupling > 1
  echo "VFB or VS of pixel 0 is not probed: VFB/VP $&divider, VS/VPF $&coupling at 100 Hz"
  quit 1
end
let alpha = coupling
let vpf_gain = mag(v(AOUT)[$&at_100hz]/v(xcore.xpix0.vpf)[$&at_100hz])
let vs_gain = mag(v(AOUT)[$&at_100hz]/v(xcore.xpix0.vs)[$&at_100hz])
set alpha = $&alpha
set vpf_gain = $&vpf_gain
set vs_gain = $&vs_gain

* Low-pass stage: its time constant from the corner of VPF/VP, and the share r of a kick
* to VPF left after a frame. The follower's gain at 0.1 Hz (near 0.85, from its body effect)
* is the reference.
let lowpass = mag(v(xcore.xpix0.vpf)/v(xcore.xpix0.vp))
let lowpass_gain = lowpass[0]
set lowpass_gain = $&lowpass_gain
let lowpass = lowpass/lowpass_gain
let corner_hz = -1
meas ac corner_hz when lowpass=0.70711 fall=1
if corner_hz < 10 or corner_hz > 500
  echo "low-pass corner of pixel 0 not found: $&corner_hz Hz"
  quit 1
end
let lowpass_ms = 1e3/(2*pi*corner_hz)
let lag = exp(-10/lowpass_ms)
set lowpass_ms = $&lowpass_ms
set lag = $&lag

* Beta from a current into the released VS at 100 kHz, far above the low-pass stage
alter @iph0[acmag] = 0
alter @iprobe[acmag] = 1
ac lin 1 100k 100k
let beta = mag(v(xcore.xpix0.vpf)/v(xcore.xpix0.vs))
set beta = $&beta
let ab = $alpha*$beta
set ab = $&ab
let decay = $lag + $ab*(1 - $lag)
set decay = $&decay
alter @iph0[acmag] = 1
alter @iprobe[acmag] = 0

* Frame weight and its integral over each interval
* ngspice numbers the noise plots on from the AC runs before them, so the spectra are taken
* from the plot before the integrated one rather than by name.
* W = |1 - z^-1|^2 |1 - r z^-1|^2 / |1 - p z^-1|^2 = A cos(theta) + B + R/(a - b cos(theta))
noise v(xcore.xpix0.vpf) Iph0 dec $points 0.1 1meg 1
setplot previous
let f = frequency
let n = length(f)
let r = $lag
let p = $decay
let a = 1 + p^2
let b = 2*p
let wa = -2*r/p
let wb = (a*wa + 2*(1 + r)^2)/b
let wr = 2*(1 + r^2) - a*wb
let theta = 2*pi*f*10m
let turns = floor(theta/(2*pi) + 0.5)
* A point a hair below an odd multiple of pi can round into the next turn.
let turns = turns - (theta/2 - pi*turns < -pi/2)
let weight_integral = wa*sin(theta) + wb*theta + wr*2/(1 - p^2)*(atan((1 + p)/(1 - p)*tan(theta/2 - pi*turns)) + pi*turns)
let interval = (weight_integral[1,n-1] - weight_integral[0,n-2])/(2*pi*10m)
let to_pad = mag(ac1.v(AOUT)/ac1.v(xcore.xpix0.vpf))

* Receptor, and the photon shot noise within it
let density = (onoise_spectrum*to_pad)^2
let receptor_var = mean((density[1,n-1] + density[0,n-2])/2*interval)*(n-1)
let density = (onoise_rshot*to_pad)^2
let shot_var = mean((density[1,n-1] + density[0,n-2])/2*interval)*(n-1)
set receptor_var = $&receptor_var
set shot_var = $&shot_var

* Reset held: kT/C on VS and the readout noise at the pad
alterparam reset_on = 1
reset
let vs_level = -1
op
let vs_level = v(xcore.xpix0.vs)
if abs(vs_level - v(VRST)) > 0.01 or v(PD0) < 0.3
  echo "operating point with the reset closed failed"
  quit 1
end
noise v(xcore.xpix0.vs) Iph0 dec 10 1 10g
let reset_var = onoise_total^2*$vs_gain^2*(1 - $decay)/(1 + $decay)
set reset_var = $&reset_var
noise v(AOUT) Iph0 dec 10 1 100meg
let readout_var = onoise_total^2
set readout_var = $&readout_var

let receptor_var = $receptor_var
let shot_var = $shot_var
let reset_var = $reset_var
let readout_var = $readout_var
if receptor_var <= 0 or shot_var <= 0 or reset_var <= 0 or readout_var <= 0 or $vpf_gain < 0.5 or $vpf_gain > 1.2 or $decay < 0.3 or $decay > 0.95
  echo "noise analysis failed"
  quit 1
end

let receptor_mv_rms = sqrt(receptor_var)*1e3
let shot_mv_rms = sqrt(shot_var)*1e3
let reset_mv_rms = sqrt(reset_var)*1e3
let readout_mv_rms = sqrt(readout_var)*1e3
let output_mv_rms = sqrt(receptor_var + reset_var + readout_var)*1e3
echo "alpha = $alpha"
echo "beta = $beta"
echo "alpha_beta = $ab"
echo "lowpass_ms = $lowpass_ms"
echo "lowpass_gain = $lowpass_gain"
echo "decay_ratio = $decay"
echo "vpf_to_pad_gain = $vpf_gain"
echo "receptor_mv_rms = $&receptor_mv_rms"
echo "photon_shot_mv_rms = $&shot_mv_rms"
echo "reset_mv_rms = $&reset_mv_rms"
echo "readout_mv_rms = $&readout_mv_rms"
echo "output_mv_rms = $&output_mv_rms"
quit 0
.endc
.end
