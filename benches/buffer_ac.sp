column buffer loop gain as a follower into the pad
.option method=gear reltol=1e-4
.include cells/buffer.spice

.param ibias=1

Vdda vdda 0 {vdd}
Vref vddref 0 {vdd}

* bias references
Ibn 0 vbn {50n*ibias}
XMbn vbn vbn 0 0 sg13_hv_nmos w=2u l=4u
Ibp vbp 0 {40n*ibias}
XMbp vbp vbp vddref vddref sg13_hv_pmos w=2u l=4u

* blank reference selected onto COL
Vrst rst 0 1.2
Rrst rst vrst 100k
Vblank blankdrv 0 {vdd}
Rblank blankdrv blank 10k
Vblankb blankbdrv 0 0
Rblankb blankbdrv blankb 10k
Xblank col vrst blank blankb vbp vdda 0 buffer_blank
Xwire col 0 cparasitic c=100f

* amplifier, feedback wire cut by the probe
Xota col inn out vbn vdda 0 buffer_ota
Vprobe inn out dc 0 ac 0
Iprobe 0 out dc 0 ac 0

* pad
Cpad out 0 5p
Xesd1 vdda out 0 diodevdd_2kv
Xesd2 vdda out 0 diodevss_2kv

.control
set num_threads=1
op
let buffer_na = -i(vdda)*1e9
echo "col_v = $&v(col)"
echo "aout_v = $&v(out)"
echo "buffer_na = $&buffer_na"

* voltage then current injection, combined as in Middlebrook double injection
alter @vprobe[acmag] = 1
alter @iprobe[acmag] = 0
ac dec 100 10 100meg
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 100 10 100meg

let tv = -ac1.v(out)/ac1.v(inn)
let iy = -ac2.i(vprobe)
let ti = (1 - iy)/iy
let loop = (tv*ti - 1)/(tv + ti + 2)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)

let ugf = -1
meas ac ugf when loop_db=0 fall=1
if ugf <= 0
  echo "loop gain never crosses 0 dB"
  quit 1
end
let ugf_deg = 1
meas ac ugf_deg find loop_deg at=ugf
if ugf_deg > 0
  echo "no loop phase at the crossing"
  quit 1
end
let pm = 180 + ugf_deg
let ugf_khz = ugf/1e3
let dc_gain_db = loop_db[0]
echo "dc_loop_gain_db = $&dc_gain_db"
echo "unity_gain_khz = $&ugf_khz"
echo "phase_margin_deg = $&pm"
quit 0
.endc
.end
