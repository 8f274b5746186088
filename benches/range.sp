first sample after a 10% photocurrent step, from 20 pA to 20 nA
.include ../cells/core4.spice
.include ../cells/bias.spice
.include ../cells/buffer.spice
.option method=gear reltol=1e-4 abstol=1e-15 gshunt=1e-17

.param iph=100p
.param trelease=20u
.param tstep=5.02m

* operating point, replaced in the control block
.param seed_vfb=1.6 seed_vp=2.0

* supplies and references
Vdda vdda_source 0 {vdd}
Rdda vdda_source VDDA 1
Vrst vrst_source 0 1.2
Rrst vrst_source VRST 1k
Crst VRST 0 10p

* control lines through 1 kohm
* Pixel 0 is selected throughout. Its reset is closed at the operating point and opens after
* 20 us with a 50 ns edge; the other pixels stay in reset.
Vhigh high_source 0 {vdd}
Vlow low_source 0 0
Vreset reset_source 0 PWL(0 {vdd} {trelease} {vdd} {trelease+50n} 0)
Ren high_source BIAS_EN 1k
Renb low_source BIAS_ENB 1k
Radapt low_source ADAPTB 1k
Rrst0 reset_source RST0 1k
Rhold high_source RST 1k
Vresetb resetb_source 0 PWL(0 0 {trelease} 0 {trelease+50n} {vdd})
Rrstb0 resetb_source RSTB0 1k
Rholdb low_source RSTB 1k
Rsel0 high_source SEL0 1k
Rselb0 low_source SELB0 1k
Rsel low_source SEL 1k
Rselb high_source SELB 1k
Rblank low_source BLANK 1k
Rblankb high_source BLANKB 1k

* photodiodes, 10% step on pixel 0
Cj0 PD0 0 74f
Iph0 PD0 0 PWL(0 {iph} {tstep} {iph} {tstep+10u} {1.1*iph})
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

* adapted state, held during the operating point
.ic v(xcore.xpix0.xrec.vfb)={seed_vfb} v(xcore.xpix0.vp)={seed_vp} v(xcore.xpix0.xrec.va)={seed_vp}
.ic v(xcore.xpix1.xrec.vfb)={seed_vfb} v(xcore.xpix1.vp)={seed_vp} v(xcore.xpix1.xrec.va)={seed_vp}
.ic v(xcore.xpix2.xrec.vfb)={seed_vfb} v(xcore.xpix2.vp)={seed_vp} v(xcore.xpix2.xrec.va)={seed_vp}
.ic v(xcore.xpix3.xrec.vfb)={seed_vfb} v(xcore.xpix3.vp)={seed_vp} v(xcore.xpix3.xrec.va)={seed_vp}

.control
set num_threads=1
set worst = 0

* 100 pA comes first, as the reference of the others
foreach light 100p 20p 1n 20n
  alterparam iph = $light
  reset

  * Adapted operating point
  * VFB is held only by the femtoamp diode pair, so a plain operating point balances it only
  * to within abstol. We solve once with a 0.1 pS shunt on every node, then move VA and VP
  * back to where the pair carries just the junction leakage of VFB, and start the transient
  * with VFB, VP and VA held there.
  option gshunt=1e-13
  op
  let vfb_seed = v(xcore.xpix0.xrec.vfb)
  let pair_v = v(xcore.xpix0.xrec.va) - vfb_seed
  let pair_i = @n.xcore.xpix0.xrec.xqe1.nsg13_hv_nmos[ids]
  let pair_g = @n.xcore.xpix0.xrec.xqe1.nsg13_hv_nmos[gm] + @n.xcore.xpix0.xrec.xqe1.nsg13_hv_nmos[gds]
  * leakage counts the 1e-17 S shunt on VFB and on its two capacitor nodes
  let leak_i = @n.xcore.xpix0.xrec.xqe1.nsg13_hv_nmos[isb] + @n.xcore.xpix0.xrec.xqe2.nsg13_hv_nmos[idb] + 3e-17*vfb_seed
  if v(PD0) < 0.3 or pair_i <= leak_i or pair_g <= 0
    echo "seed operating point failed at $light"
    quit 1
  end
  let vp_seed = vfb_seed + pair_v - pair_i/pair_g*ln(pair_i/leak_i)
  alterparam seed_vfb = $&vfb_seed
  alterparam seed_vp = $&vp_seed
  reset
  option gshunt=1e-17

  * The sample is the change of AOUT from just before the step to 5 ms after it (tstep = 5.02 ms).
  save v(AOUT) v(PD0) v(xcore.xpix0.vp) v(VDDA)
  tran 10u 10.1m 0 100u
  if v(PD0)[0] < 0.3 or v(xcore.xpix0.vp)[0] < 0.5 or v(xcore.xpix0.vp)[0] > v(VDDA)[0] - 0.2
    echo "operating point is not the adapted receptor at $light"
    quit 1
  end
  let before = -10
  let after = -10
  meas tran before avg v(AOUT) from=4.92m to=5.02m
  meas tran after find v(AOUT) at=10.02m
  if before < 0 or after < 0
    echo "measure failed at $light"
    quit 1
  end
  let first = (after - before)*1e3
  if first <= 0
    echo "no positive first sample at $light"
    quit 1
  end
  echo "first_{$light}_mv = $&first"
  if $light eq 100p
    set reference = $&first
  end
  let deviation = abs(20*log10(first/$reference))
  if deviation > $worst
    set worst = $&deviation
  end
end
echo "first_dev_db = $worst"
quit 0
.endc
.end
