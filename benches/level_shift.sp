level shifters flipping from the 1.2 V logic, one for each analog control line
.include ../cells/level_shifter.spice
.option method=gear reltol=1e-4

Vdda VDDA 0 {vdd}
Vddd VDDD 0 {vddd}

* logic input, 1 ns edges as from the sequencer's bridges: high from 5 us to 25 us
Vin IN 0 PWL(0 0 5u 0 5.001u {vddd} 25u {vddd} 25.001u 0)

* 35 kit buffers and level shifters in the column's order (16 SEL, 16 RST, ADAPT, BIAS_EN,
* BLANK), each with its own mismatch draw and the load of a control line: 15 fF of wire and
* a few switch gates on each output
Xd0 D0 IN VDDD 0 sg13g2_buf_1
Xs0 D0 OUT0 OUTB0 VDDD VDDA 0 level_shifter
Co0 OUT0 0 20f
Cb0 OUTB0 0 20f
Xd1 D1 IN VDDD 0 sg13g2_buf_1
Xs1 D1 OUT1 OUTB1 VDDD VDDA 0 level_shifter
Co1 OUT1 0 20f
Cb1 OUTB1 0 20f
Xd2 D2 IN VDDD 0 sg13g2_buf_1
Xs2 D2 OUT2 OUTB2 VDDD VDDA 0 level_shifter
Co2 OUT2 0 20f
Cb2 OUTB2 0 20f
Xd3 D3 IN VDDD 0 sg13g2_buf_1
Xs3 D3 OUT3 OUTB3 VDDD VDDA 0 level_shifter
Co3 OUT3 0 20f
Cb3 OUTB3 0 20f
Xd4 D4 IN VDDD 0 sg13g2_buf_1
Xs4 D4 OUT4 OUTB4 VDDD VDDA 0 level_shifter
Co4 OUT4 0 20f
Cb4 OUTB4 0 20f
Xd5 D5 IN VDDD 0 sg13g2_buf_1
Xs5 D5 OUT5 OUTB5 VDDD VDDA 0 level_shifter
Co5 OUT5 0 20f
Cb5 OUTB5 0 20f
Xd6 D6 IN VDDD 0 sg13g2_buf_1
Xs6 D6 OUT6 OUTB6 VDDD VDDA 0 level_shifter
Co6 OUT6 0 20f
Cb6 OUTB6 0 20f
Xd7 D7 IN VDDD 0 sg13g2_buf_1
Xs7 D7 OUT7 OUTB7 VDDD VDDA 0 level_shifter
Co7 OUT7 0 20f
Cb7 OUTB7 0 20f
Xd8 D8 IN VDDD 0 sg13g2_buf_1
Xs8 D8 OUT8 OUTB8 VDDD VDDA 0 level_shifter
Co8 OUT8 0 20f
Cb8 OUTB8 0 20f
Xd9 D9 IN VDDD 0 sg13g2_buf_1
Xs9 D9 OUT9 OUTB9 VDDD VDDA 0 level_shifter
Co9 OUT9 0 20f
Cb9 OUTB9 0 20f
Xd10 D10 IN VDDD 0 sg13g2_buf_1
Xs10 D10 OUT10 OUTB10 VDDD VDDA 0 level_shifter
Co10 OUT10 0 20f
Cb10 OUTB10 0 20f
Xd11 D11 IN VDDD 0 sg13g2_buf_1
Xs11 D11 OUT11 OUTB11 VDDD VDDA 0 level_shifter
Co11 OUT11 0 20f
Cb11 OUTB11 0 20f
Xd12 D12 IN VDDD 0 sg13g2_buf_1
Xs12 D12 OUT12 OUTB12 VDDD VDDA 0 level_shifter
Co12 OUT12 0 20f
Cb12 OUTB12 0 20f
Xd13 D13 IN VDDD 0 sg13g2_buf_1
Xs13 D13 OUT13 OUTB13 VDDD VDDA 0 level_shifter
Co13 OUT13 0 20f
Cb13 OUTB13 0 20f
Xd14 D14 IN VDDD 0 sg13g2_buf_1
Xs14 D14 OUT14 OUTB14 VDDD VDDA 0 level_shifter
Co14 OUT14 0 20f
Cb14 OUTB14 0 20f
Xd15 D15 IN VDDD 0 sg13g2_buf_1
Xs15 D15 OUT15 OUTB15 VDDD VDDA 0 level_shifter
Co15 OUT15 0 20f
Cb15 OUTB15 0 20f
Xd16 D16 IN VDDD 0 sg13g2_buf_1
Xs16 D16 OUT16 OUTB16 VDDD VDDA 0 level_shifter_high
Co16 OUT16 0 20f
Cb16 OUTB16 0 20f
Xd17 D17 IN VDDD 0 sg13g2_buf_1
Xs17 D17 OUT17 OUTB17 VDDD VDDA 0 level_shifter_high
Co17 OUT17 0 20f
Cb17 OUTB17 0 20f
Xd18 D18 IN VDDD 0 sg13g2_buf_1
Xs18 D18 OUT18 OUTB18 VDDD VDDA 0 level_shifter_high
Co18 OUT18 0 20f
Cb18 OUTB18 0 20f
Xd19 D19 IN VDDD 0 sg13g2_buf_1
Xs19 D19 OUT19 OUTB19 VDDD VDDA 0 level_shifter_high
Co19 OUT19 0 20f
Cb19 OUTB19 0 20f
Xd20 D20 IN VDDD 0 sg13g2_buf_1
Xs20 D20 OUT20 OUTB20 VDDD VDDA 0 level_shifter_high
Co20 OUT20 0 20f
Cb20 OUTB20 0 20f
Xd21 D21 IN VDDD 0 sg13g2_buf_1
Xs21 D21 OUT21 OUTB21 VDDD VDDA 0 level_shifter_high
Co21 OUT21 0 20f
Cb21 OUTB21 0 20f
Xd22 D22 IN VDDD 0 sg13g2_buf_1
Xs22 D22 OUT22 OUTB22 VDDD VDDA 0 level_shifter_high
Co22 OUT22 0 20f
Cb22 OUTB22 0 20f
Xd23 D23 IN VDDD 0 sg13g2_buf_1
Xs23 D23 OUT23 OUTB23 VDDD VDDA 0 level_shifter_high
Co23 OUT23 0 20f
Cb23 OUTB23 0 20f
Xd24 D24 IN VDDD 0 sg13g2_buf_1
Xs24 D24 OUT24 OUTB24 VDDD VDDA 0 level_shifter_high
Co24 OUT24 0 20f
Cb24 OUTB24 0 20f
Xd25 D25 IN VDDD 0 sg13g2_buf_1
Xs25 D25 OUT25 OUTB25 VDDD VDDA 0 level_shifter_high
Co25 OUT25 0 20f
Cb25 OUTB25 0 20f
Xd26 D26 IN VDDD 0 sg13g2_buf_1
Xs26 D26 OUT26 OUTB26 VDDD VDDA 0 level_shifter_high
Co26 OUT26 0 20f
Cb26 OUTB26 0 20f
Xd27 D27 IN VDDD 0 sg13g2_buf_1
Xs27 D27 OUT27 OUTB27 VDDD VDDA 0 level_shifter_high
Co27 OUT27 0 20f
Cb27 OUTB27 0 20f
Xd28 D28 IN VDDD 0 sg13g2_buf_1
Xs28 D28 OUT28 OUTB28 VDDD VDDA 0 level_shifter_high
Co28 OUT28 0 20f
Cb28 OUTB28 0 20f
Xd29 D29 IN VDDD 0 sg13g2_buf_1
Xs29 D29 OUT29 OUTB29 VDDD VDDA 0 level_shifter_high
Co29 OUT29 0 20f
Cb29 OUTB29 0 20f
Xd30 D30 IN VDDD 0 sg13g2_buf_1
Xs30 D30 OUT30 OUTB30 VDDD VDDA 0 level_shifter_high
Co30 OUT30 0 20f
Cb30 OUTB30 0 20f
Xd31 D31 IN VDDD 0 sg13g2_buf_1
Xs31 D31 OUT31 OUTB31 VDDD VDDA 0 level_shifter_high
Co31 OUT31 0 20f
Cb31 OUTB31 0 20f
Xd32 D32 IN VDDD 0 sg13g2_buf_1
Xs32 D32 OUT32 OUTB32 VDDD VDDA 0 level_shifter
Co32 OUT32 0 20f
Cb32 OUTB32 0 20f
Xd33 D33 IN VDDD 0 sg13g2_buf_1
Xs33 D33 OUT33 OUTB33 VDDD VDDA 0 level_shifter
Co33 OUT33 0 20f
Cb33 OUTB33 0 20f
Xd34 D34 IN VDDD 0 sg13g2_buf_1
Xs34 D34 OUT34 OUTB34 VDDD VDDA 0 level_shifter_high
Co34 OUT34 0 20f
Cb34 OUTB34 0 20f

.control
set num_threads=1
tran 10n 45u

* Each shifter must have flipped 2 us after each input edge, both outputs within 10% of a rail
let failures = 0
let worst_ns = 0
let high = 0.9*v(VDDA)[0]
let low = 0.1*v(VDDA)[0]
let half = 0.5*v(VDDA)[0]
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34
  meas tran out_up find v(OUT$k) at=7u
  meas tran outb_up find v(OUTB$k) at=7u
  meas tran out_down find v(OUT$k) at=27u
  meas tran outb_down find v(OUTB$k) at=27u
  if out_up < high or outb_up > low or out_down > low or outb_down < high or v(OUT$k)[0] > low
    echo "level shifter $k did not flip"
    let failures = failures + 1
  else
    meas tran rise_at when v(OUT$k)=$&half rise=1
    meas tran fall_at when v(OUT$k)=$&half fall=1
    let delay = rise_at - 5u
    if fall_at - 25u > delay
      let delay = fall_at - 25u
    end
    if delay*1e9 > worst_ns
      let worst_ns = delay*1e9
    end
  end
end
echo "failures = $&failures"
echo "worst_delay_ns = $&worst_ns"
quit 0
.endc
.end
