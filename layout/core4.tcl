# core4: four pixels and their column switches, drawn from the kit's devices
# magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/core4.tcl

# device sizes in um (w, l)
# The low-pass stage's Qd is qdown here, because qd names the tail diode.
set qfb_w 6.0;   set qfb_l 6.0
set qn_w 2.0;    set qn_l 16.0
set qs_w 3.0;    set qs_l 30.0
set qp_w 10.0;   set qp_l 20.0
set qe_w 0.3;    set qe_l 2.0
set qa_w 0.3;    set qa_l 0.4
set qu_w 0.3;    set qu_l 9.0
set ql_w 1.0;    set ql_l 2.0
set qr_w 2.2;    set qr_l 2.0
set qpd_w 2.2;   set qpd_l 2.0
set qdown_w 1.0; set qdown_l 2.0
set qt_w 0.3;    set qt_l 20.0
set rn_w 2.55;   set rn_l 0.45
set rc_w 0.3;    set rc_l 0.45
set qf_w 4.0;    set qf_l 2.0
set qb_w 2.0;    set qb_l 4.0
set mn_w 0.6;    set mn_l 0.5
set mp_w 0.6;    set mp_l 0.5

# tail bias, once per core; the diode's fingers are shared out among the pixels
set qg_w 0.5;    set qg_l 87.0
set qd_w 4.8;    set qd_l 20.0;   set qd_ng 16

# MIM capacitors in um: square sides, and C's w and l as in the schematic
set cf_side 5.1
set cp_side 24.2
# Cvp and Ca are 14 um wide, stacked over Cf in one column
set cvp_w 14.0;  set cvp_h 11.15
set ca_w 14.0;   set ca_h 5.7
set clp_side 16.7
set c_w 20.0
set c_l 33.0

set output build/layout/core4.gds

# grid
set pitch 0.8
set track_width 0.3
set gap 1.6
set pd_side 10.0
# Magic writes the thick-oxide marker cell by cell, so stacked diode fingers
# are kept far enough apart for their markers to clear TGO.e (0.86 um).
set finger_pitch 1.75

# channel tracks, bottom up, in three bands. The lower band lies over the
# nMOS row and serves it, the upper band lies over the row above, and both
# rows reach the middle band between them, so only quiet nets run over the
# receptor's nMOS. The low-pass stage's pMOS pair reaches down to VPF, R and
# G in the lower band too, past the thin tail Qt at the row's right end, so
# that the stage adds no track between the rows. In the upper band FS and VS
# come right after the bias lines, ahead of VRST, the scan lines and COL.
set lower {PD QS VPF VFB R G}
set middle {VA VP VDDA VBL VSS}
set upper {VAMP ADAPTB VBP FS VS VRST RST RSTB SEL SELB COL}
set spines {COL VSS VDDA VBP VRST ADAPTB}
set probed {VP vp VPF vpf VFB xrec/vfb VA xrec/va VS vs}

units microns
drc off
snap internal
load core4 -silent

proc grid {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

# While a place is tried, dry is set: nothing is painted and a strap only
# notes a clash.
set dry 0
set clash 0
set drawn {}

proc rect {layer x1 y1 x2 y2} {
    global dry
    if {$dry} {
        return
    }
    box [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    paint $layer
}

proc tag {text layer x1 y1 x2 y2 {port 0}} {
    box [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    label $text center $layer
    if {$port} {
        port make
    }
}

# straps on Metal1 and Metal2, checked against those of other nets in the same pixel
proc strap {layer x1 y1 x2 y2 net} {
    global dry clash drawn
    set left [expr {min($x1, $x2)}]
    set right [expr {max($x1, $x2)}]
    set bottom [expr {min($y1, $y2)}]
    set top [expr {max($y1, $y2)}]
    foreach shape $drawn {
        lassign $shape other_layer a b c d other_net
        if {$other_layer ne $layer || $other_net eq $net} {
            continue
        }
        set dx [expr {max(0.0, $a - $right, $left - $c)}]
        set dy [expr {max(0.0, $b - $top, $bottom - $d)}]
        if {hypot($dx, $dy) < 0.25} {
            if {$dry} {
                set clash 1
                return
            }
            error "$net on $layer at ($left, $bottom) clashes with $other_net"
        }
    }
    if {!$dry} {
        rect $layer $left $bottom $right $top
        lappend drawn [list $layer $left $bottom $right $top $net]
    }
}

proc pad {layer x1 y1 x2 y2 net} {
    if {$layer in {metal1 metal2}} {
        strap $layer $x1 $y1 $x2 $y2 $net
    } else {
        rect $layer $x1 $y1 $x2 $y2
    }
}

# a via with 0.05 um of metal around its cut on both sides
proc via {cut lower upper x y net {lower_long 0} {upper_long 0}} {
    pad $lower [expr {$x - 0.15}] [expr {$y - 0.15 - $lower_long}] [expr {$x + 0.15}] [expr {$y + 0.15}] $net
    pad $upper [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15 + $upper_long}] $net
    rect $cut [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# device cells
# Gates are contacted at the bottom only and without via, so that the gate
# leaves on Metal1 while source and drain leave on Metal2.
array set terminals {}

proc device_cell {kind w l} {
    global terminals
    set cell [magic::gencell_makecell sg13g2::$kind w $w l $l nf 1 m 1 \
        topc 0 botc 1 viagate 0 guard 0]
    if {![info exists terminals($cell)]} {
        load $cell
        set found {}
        foreach pin {D G S} {
            findlabel $pin
            set b [box values]
            dict set found $pin [lrange $b 0 1]
        }
        select top cell
        dict set found box [box values]
        set terminals($cell) $found
        load core4
    }
    return $cell
}

# a device's terminals and box with its origin at (x, y); nothing is drawn
proc device_at {kind w l x y} {
    global terminals
    set x [grid $x]
    set y [grid $y]
    set t $terminals([device_cell $kind $w $l])
    set result {}
    foreach pin {D G S} {
        lassign [dict get $t $pin] px py
        dict set result $pin [list [expr {$x + $px}] [expr {$y + $py}]]
    }
    set b [dict get $t box]
    dict set result box [list [expr {$x + [lindex $b 0]}] [expr {$y + [lindex $b 1]}] \
        [expr {$x + [lindex $b 2]}] [expr {$y + [lindex $b 3]}]]
    dict set result l $l
    return $result
}

proc device {kind w l x y} {
    set cell [device_cell $kind $w $l]
    box [grid $x]um [grid $y]um [grid $x]um [grid $y]um
    getcell $cell child 0 0 parent [grid $x]um [grid $y]um
    return [device_at $kind $w $l $x $y]
}

# width of a device cell, the offset of its origin from its lower left
# corner, and its height
proc device_width {kind w l} {
    global terminals
    set b [dict get $terminals([device_cell $kind $w $l]) box]
    return [list [expr {[lindex $b 2] - [lindex $b 0]}] [expr {-[lindex $b 0]}] \
        [expr {-[lindex $b 1]}] [expr {[lindex $b 3] - [lindex $b 1]}]]
}

# straps into the channel
# Source and drain go up or down on Metal2 to a via2 on their track. A gate
# goes on Metal1 to a stacked via1 and via2; it crosses its own device when
# the track lies beyond it. Short gates first jog below the device and past
# the source strap, because Metal1 at the gate would sit too close to the
# source and drain.
proc track_y {net} {
    global track_at
    if {![info exists track_at($net)]} {
        error "no track for $net"
    }
    return $track_at($net)
}

proc touch {net x} {
    global span dry
    if {$dry} {
        return
    }
    if {[info exists span($net)]} {
        lassign $span($net) low high
        set span($net) [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
    } else {
        set span($net) [list $x $x]
    }
}

# A short strap gets a longer pad, for Metal2's minimum area.
proc drop_metal2 {x y net} {
    set ty [track_y $net]
    strap metal2 [expr {$x - 0.1}] $y [expr {$x + 0.1}] $ty $net
    if {abs($ty - $y) < 0.6} {
        strap metal2 [expr {$x - 0.15}] [expr {$ty - 0.45}] [expr {$x + 0.15}] [expr {$ty + 0.45}] $net
    }
    via via2 metal2 metal3 $x $ty $net
    touch $net $x
}

# The Metal2 between the stacked vias is lengthened for its minimum area.
proc drop_metal1 {x y net} {
    set ty [track_y $net]
    strap metal1 [expr {$x - 0.1}] $y [expr {$x + 0.1}] $ty $net
    via via1 metal1 metal2 $x $ty $net 0 0.3
    via via2 metal2 metal3 $x $ty $net
    touch $net $x
}

proc wire {dev drain gate source} {
    global jog_y
    lassign [dict get $dev D] dx dy
    lassign [dict get $dev S] sx sy
    lassign [dict get $dev G] gx gy
    foreach x [list $dx $sx] y [list $dy $sy] net [list $drain $source] {
        strap metal1 [expr {$x - 0.08}] [expr {$y - 0.15}] [expr {$x + 0.08}] [expr {$y + 0.45}] $net
        drop_metal2 $x $y $net
    }
    if {[dict get $dev l] < 0.8} {
        set jx [expr {$sx + 0.6}]
        strap metal1 [expr {$gx - 0.1}] [expr {$jog_y - 0.1}] [expr {$gx + 0.1}] $gy $gate
        strap metal1 [expr {$gx - 0.1}] [expr {$jog_y - 0.1}] [expr {$jx + 0.1}] [expr {$jog_y + 0.1}] $gate
        drop_metal1 $jx $jog_y $gate
    } else {
        drop_metal1 $gx $gy $gate
    }
}

# devices side by side from x, one gap apart, each wired to its nets. A
# device whose straps would clash with others moves right in 0.1 um steps.
# Returns the x one gap past the last.
proc place {x specs} {
    global gap row_y dry clash
    upvar dev dev
    foreach {name kind w l drain gate source} $specs {
        lassign [device_width $kind $w $l] width ox oy
        set steps 0
        while 1 {
            set dry 1
            set clash 0
            wire [device_at $kind $w $l [expr {$x + $ox}] [expr {$row_y + $oy}]] $drain $gate $source
            set dry 0
            if {!$clash} {
                break
            }
            set x [expr {$x + 0.1}]
            if {[incr steps] > 100} {
                error "no room for $name"
            }
        }
        set dev($name) [device $kind $w $l [expr {$x + $ox}] [expr {$row_y + $oy}]]
        wire $dev($name) $drain $gate $source
        set x [expr {$x + $width + $gap}]
    }
    return $x
}

# one column of diode fingers from its lower left corner at (x, row_y), each
# with its gate joined to its drain on Metal1; drains and sources are
# strapped down the column on Metal2. Returns the source strap's x.
proc diode_column {x count} {
    global qd_w qd_l qd_ng finger_pitch row_y dry
    set w [expr {$qd_w / $qd_ng}]
    lassign [device_width sg13_hv_nmos $w $qd_l] width ox oy
    for {set k 0} {$k < $count} {incr k} {
        set fx [expr {$x + $ox}]
        set fy [expr {$row_y + $oy + $k * $finger_pitch}]
        if {$dry} {
            set finger [device_at sg13_hv_nmos $w $qd_l $fx $fy]
        } else {
            set finger [device sg13_hv_nmos $w $qd_l $fx $fy]
        }
        lassign [dict get $finger D] dx dy
        lassign [dict get $finger S] sx sy
        lassign [dict get $finger G] gx gy
        strap metal1 [expr {$dx - 0.15}] [expr {$gy - 0.08}] [expr {$dx + 0.35}] [expr {$dy + 0.1}] VBL
        strap metal1 [expr {$sx - 0.08}] [expr {$sy - 0.15}] [expr {$sx + 0.08}] [expr {$sy + 0.45}] VSS
    }
    drop_metal2 $dx $dy VBL
    drop_metal2 $sx $sy VSS
    return $sx
}

# the pixel's share of the tail diode, columns of up to `rows` fingers from
# x; returns the x one gap past the last column and the source straps' x
proc diode {x rows} {
    global qd_w qd_l qd_ng gap dry clash
    if {$qd_ng % 4} {
        error "the diode's $qd_ng fingers do not share out among four pixels"
    }
    set count [expr {$qd_ng / 4}]
    set width [lindex [device_width sg13_hv_nmos [expr {$qd_w / $qd_ng}] $qd_l] 0]
    set sources {}
    while {$count > 0} {
        set n [expr {min($rows, $count)}]
        set steps 0
        while 1 {
            set dry 1
            set clash 0
            diode_column $x $n
            set dry 0
            if {!$clash} {
                break
            }
            set x [expr {$x + 0.1}]
            if {[incr steps] > 100} {
                error "no room for the diode"
            }
        }
        lappend sources [diode_column $x $n]
        set x [expr {$x + $width + $gap}]
        set count [expr {$count - $n}]
    }
    return [list $x $sources]
}

# substrate and well ties, a strip at y, strapped to its track at the first
# place in x_strap that clashes with nothing
proc tie {kind x1 x2 y x_strap net} {
    global dry clash
    if {$kind eq "p"} {
        set diff hvpsd
        set cont hvpsc
    } else {
        set diff hvnsd
        set cont hvnsc
    }
    set chosen ""
    foreach x $x_strap {
        set dry 1
        set clash 0
        via via1 metal1 metal2 $x [expr {$y + 0.5}] $net
        drop_metal2 $x [expr {$y + 0.5}] $net
        set dry 0
        if {!$clash} {
            set chosen $x
            break
        }
    }
    if {$chosen eq ""} {
        error "no room for the $net tie's strap"
    }
    rect $diff $x1 $y $x2 [expr {$y + 1.0}]
    rect $cont [expr {$x1 + 0.3}] [expr {$y + 0.34}] [expr {$x2 - 0.3}] [expr {$y + 0.66}]
    rect metal1 [expr {min($x1 + 0.25, $chosen - 0.15)}] [expr {$y + 0.29}] \
        [expr {max($x2 - 0.25, $chosen + 0.15)}] [expr {$y + 0.71}]
    via via1 metal1 metal2 $chosen [expr {$y + 0.5}] $net
    drop_metal2 $chosen [expr {$y + 0.5}] $net
}

# a drop from a capacitor plate on Metal5 to its track
proc plate_drop {x net} {
    set y [track_y $net]
    via via3 metal3 metal4 $x $y $net 0 0.3
    via via4 metal4 metal5 $x $y $net
    touch $net $x
}

# MIM capacitor, width along x and height along y, with its bottom plate
# centred at (x, y). The top plate leaves on TopMetal1 to the right, down
# through TopVia1 to a Metal5 island over the top net's track; with island
# 0 it is left to be joined to another top plate. With shield_x, a Metal4
# sheet on VSS under the bottom plate, tied down to the VSS track at
# shield_x, keeps the lines below off it. Returns the right edge of the
# island, or of the bottom plate.
proc capacitor {width height x y top bottom bottom_x {shield_x {}} {island 1}} {
    set cell [magic::gencell_makecell sg13g2::cap_cmim w $width l $height]
    box [grid $x]um [grid $y]um [grid $x]um [grid $y]um
    getcell $cell child 0 0 parent [grid $x]um [grid $y]um
    set half_w [expr {$width / 2.0}]
    set half_h [expr {$height / 2.0}]
    set inner_w [expr {$half_w - 0.2}]
    set inner_h [expr {$half_h - 0.2}]
    set by [track_y $bottom]
    if {abs($by - $y) > $half_h - 0.3} {
        error "the $bottom track misses the bottom plate of a $width by $height capacitor"
    }
    rect metal6 [expr {$x - $inner_w}] [expr {$y - $inner_h}] [expr {$x + $inner_w}] [expr {$y + $inner_h}]
    set right [expr {$x + $half_w + 0.6}]
    if {$island} {
        set ty [track_y $top]
        set island_x [expr {$x + $half_w + 1.6}]
        # The band reaches 0.8 um into the plate, so that it covers the
        # corner of the MIM it leaves by (MIM.e).
        set band_low [expr {min($ty - 0.9, $y + $inner_h - 0.8)}]
        set band_high [expr {max($ty + 0.9, $y - $inner_h + 0.8)}]
        rect metal6 [expr {$x + $inner_w - 1.8}] $band_low [expr {$island_x + 1.4}] $band_high
        rect metal5 $island_x [expr {$ty - 0.6}] [expr {$island_x + 1.4}] [expr {$ty + 0.6}]
        rect via5 [expr {$island_x + 0.39}] [expr {$ty - 0.31}] [expr {$island_x + 1.01}] [expr {$ty + 0.31}]
        plate_drop [expr {$island_x + 0.7}] $top
        set right [expr {$island_x + 1.4}]
    }
    if {$shield_x ne ""} {
        set low [expr {$y - $half_h - 0.6}]
        set high [expr {$y + $half_h + 0.6}]
        rect metal4 [expr {$x - $half_w - 0.6}] $low [expr {$x + $half_w + 0.6}] $high
        # a tab out to the VSS track when the sheet does not cover it
        set vy [track_y VSS]
        if {$vy - 0.5 < $low || $vy + 0.5 > $high} {
            rect metal4 [expr {$shield_x - 0.5}] [expr {min($low, $vy - 0.5)}] \
                [expr {$shield_x + 0.5}] [expr {max($high, $vy + 0.5)}]
        }
        box [grid [expr {$bottom_x - 0.5}]]um [grid [expr {$by - 0.5}]]um \
            [grid [expr {$bottom_x + 0.5}]]um [grid [expr {$by + 0.8}]]um
        erase metal4
        via via3 metal3 metal4 $shield_x $vy VSS
        touch VSS $shield_x
    }
    plate_drop $bottom_x $bottom
    return $right
}

# Ca at the top of the capacitor column, over no track of its own: its
# bottom plate reaches VA's track on a Metal4 strap under Cvp, and its top
# plate leaves on TopMetal1 to the right, to a Metal5 island whose Metal4
# strap reaches VSS's track and the shield under the plate.
proc column_top_capacitor {x y} {
    global ca_w ca_h
    set cell [magic::gencell_makecell sg13g2::cap_cmim w $ca_w l $ca_h]
    box [grid $x]um [grid $y]um [grid $x]um [grid $y]um
    getcell $cell child 0 0 parent [grid $x]um [grid $y]um
    set half_w [expr {$ca_w / 2.0}]
    set inner_w [expr {$half_w - 0.2}]
    set inner_h [expr {$ca_h / 2.0 - 0.2}]
    rect metal6 [expr {$x - $inner_w}] [expr {$y - $inner_h}] [expr {$x + $inner_w}] [expr {$y + $inner_h}]
    # Metal4 shield on VSS under the bottom plate, with a slot for VA's strap, because the
    # plate lies over the gate of Qp, on VAMP, whose steps at power-down and wake would
    # otherwise reach VA (1 fF of coupling without it)
    set bx [expr {$x + 3.5}]
    set low [expr {$y - $ca_h / 2.0 - 0.6}]
    set high [expr {$y + $ca_h / 2.0 + 0.6}]
    rect metal4 [expr {$x - $half_w - 0.6}] $low [expr {$x + $half_w + 0.6}] $high
    box [grid [expr {$bx - 0.75}]]um [grid [expr {$low - 0.1}]]um [grid [expr {$bx + 0.75}]]um [grid [expr {$y + 0.75}]]um
    erase metal4
    # bottom plate down to VA
    set ay [track_y VA]
    rect metal4 [expr {$bx - 0.25}] [expr {$ay - 0.15}] [expr {$bx + 0.25}] [expr {$y + 0.15}]
    rect via4 [expr {$bx - 0.1}] [expr {$y - 0.1}] [expr {$bx + 0.1}] [expr {$y + 0.1}]
    via via3 metal3 metal4 $bx $ay VA
    touch VA $bx
    # top plate to VSS
    set island_x [expr {$x + $half_w + 1.6}]
    rect metal6 [expr {$x + $inner_w - 1.8}] [expr {$y - 0.9}] [expr {$island_x + 1.4}] [expr {$y + 0.9}]
    rect metal5 $island_x [expr {$y - 0.6}] [expr {$island_x + 1.4}] [expr {$y + 0.6}]
    rect via5 [expr {$island_x + 0.39}] [expr {$y - 0.31}] [expr {$island_x + 1.01}] [expr {$y + 0.31}]
    set sx [expr {$island_x + 0.7}]
    set vy [track_y VSS]
    rect metal4 [expr {$sx - 0.25}] [expr {$vy - 0.15}] [expr {$sx + 0.25}] [expr {$y + 0.15}]
    rect metal4 [expr {$x + $half_w}] [expr {$y - 0.25}] [expr {$sx + 0.25}] [expr {$y + 0.25}]
    rect via4 [expr {$sx - 0.1}] [expr {$y - 0.1}] [expr {$sx + 0.1}] [expr {$y + 0.1}]
    via via3 metal3 metal4 $sx $vy VSS
    touch VSS $sx
}

# vertical plan of a pixel, in um from its lower edge: the substrate tie of
# the nMOS row, the nMOS row, the middle band, the row above and its ties
proc plan {} {
    global lower middle upper pitch offset row_a row_b tie_a tie_b pixel_height diode_rows
    global qfb_w qfb_l qn_w qn_l qs_w qs_l qp_w qp_l qe_w qe_l qa_w qa_l ql_w ql_l qt_w qt_l
    global qr_w qr_l qpd_w qpd_l qdown_w qdown_l
    global rn_w rn_l rc_w rc_l qf_w qf_l qb_w qb_l mn_w mn_l mp_w mp_l qd_w qd_l qd_ng
    global finger_pitch cp_side cf_side cvp_h ca_h clp_side c_w qu_w qu_l
    set tie_a 0.4
    set row_a 2.2
    set a_height 0
    foreach {w l} [list $qs_w $qs_l $qfb_w $qfb_l $qe_w $qe_l $qn_w $qn_l $ql_w $ql_l $qr_w $qr_l \
            $qt_w $qt_l] {
        set a_height [expr {max($a_height, [lindex [device_width sg13_hv_nmos $w $l] 3])}]
    }
    set y [expr {$row_a + 0.8}]
    foreach net $lower {
        set offset($net) $y
        set y [expr {$y + $pitch}]
    }
    set y [expr {max($y, $row_a + $a_height + 0.5)}]
    foreach net $middle {
        set offset($net) $y
        set y [expr {$y + $pitch}]
    }
    set row_b [expr {$y - $pitch + 2.2}]
    set y [expr {$row_b + 0.5}]
    foreach net $upper {
        set offset($net) $y
        set y [expr {$y + $pitch}]
    }

    set b_height [expr {$y - $row_b}]
    foreach {kind w l} [list sg13_hv_pmos $qa_w $qa_l sg13_hv_pmos $qp_w $qp_l sg13_hv_pmos $qf_w $qf_l \
            sg13_hv_nmos $rc_w $rc_l sg13_hv_nmos $rn_w $rn_l sg13_hv_pmos $qb_w $qb_l \
            sg13_hv_pmos $mp_w $mp_l sg13_hv_nmos $mn_w $mn_l sg13_hv_pmos $qdown_w $qdown_l \
            sg13_hv_pmos $qpd_w $qpd_l] {
        set b_height [expr {max($b_height, [lindex [device_width $kind $w $l] 3])}]
    }
    # Qu stands on end
    set b_height [expr {max($b_height, [lindex [device_width sg13_hv_pmos $qu_w $qu_l] 0])}]
    set finger [lindex [device_width sg13_hv_nmos [expr {$qd_w / $qd_ng}] $qd_l] 3]
    set diode_rows [expr {max(1, int(($b_height - $finger) / $finger_pitch) + 1)}]
    set tie_b [expr {$row_b + $b_height + 0.8}]

    # The next pixel's substrate tie keeps 0.62 um from these wells, and the
    # capacitors keep TopMetal1's 1.64 um from the next pixel's.
    set height [expr {$tie_b + 1.0 + 0.7 + 0.62 - $tie_a}]
    foreach side [list $cp_side $c_w $clp_side [expr {$cf_side + 1.8 + $cvp_h + 1.8 + $ca_h}]] {
        set height [expr {max($height, $side + 1.8)}]
    }
    set pixel_height [expr {ceil($height * 10.0 - 1e-6) / 10.0}]
}

# bias strip under pixel 0: the tail bias source Qg in a well of its own,
# tied at both ends (LU.a), with three tracks over it. Returns the strip's
# height.
proc bias_strip {} {
    global qg_w qg_l pd_side track_at span drawn contexts context_tracks context_spans
    array unset track_at
    array unset span
    set drawn {}
    set track_at(VAMP) 0.8
    set track_at(VBL) 2.2
    set track_at(VDDA) 3.0

    set x [expr {$pd_side + 5.0}]
    lassign [device_width sg13_hv_pmos $qg_w $qg_l] width ox oy height
    set dev_x [expr {$x + 3.6}]
    set dev [device sg13_hv_pmos $qg_w $qg_l [expr {$dev_x + $ox}] [expr {1.0 + $oy}]]
    wire $dev VBL VAMP VDDA
    # Qg is longer than LU.a allows between end ties, so a tie runs along its top too.
    set long_tie [expr {1.0 + $height + 0.5}]
    tie n $dev_x [expr {$dev_x + $width}] $long_tie [list [expr {$dev_x + 1.0}] [expr {$dev_x + 3.0}] [expr {$dev_x + $width / 2.0}]] VDDA
    set well_top [expr {$long_tie + 1.0 + 0.7}]
    set right_tie [expr {$dev_x + $width + 0.9}]
    rect nwell $x 0.3 [expr {$right_tie + 2.7}] $well_top
    tie n [expr {$x + 0.7}] [expr {$x + 2.7}] 1.2 [list [expr {$x + 1.7}]] VDDA
    tie n $right_tie [expr {$right_tie + 2.0}] 1.2 [list [expr {$right_tie + 1.0}]] VDDA

    lappend contexts strip
    set context_tracks(strip) [array get track_at]
    set context_spans(strip) [array get span]
    return [expr {ceil(($well_top + 0.62 - 0.4) * 10.0) / 10.0}]
}

# one pixel with its column switch, origin at its lower left corner
proc pixel {index px py} {
    global qfb_w qfb_l qn_w qn_l qs_w qs_l qp_w qp_l qe_w qe_l qa_w qa_l ql_w ql_l qt_w qt_l
    global qr_w qr_l qpd_w qpd_l qdown_w qdown_l
    global rn_w rn_l rc_w rc_l qf_w qf_l qb_w qb_l mn_w mn_l mp_w mp_l
    global cf_side cp_side cvp_w cvp_h ca_w ca_h clp_side c_w c_l gap pd_side qu_w qu_l
    global lower middle upper offset row_a row_b tie_a tie_b pixel_height diode_rows
    global track_at span drawn row_y jog_y contexts context_tracks context_spans terminals
    array unset span
    array unset track_at
    set drawn {}
    foreach net [concat $lower $middle $upper] {
        set track_at($net) [expr {$py + $offset($net)}]
    }
    set i $index

    # photodiode area at the left, then the spines of VBL and VAMP
    set x0 [expr {$px + $pd_side + 5.0}]

    # nMOS row: receptor, feedback element and the low-pass stage
    set row_y [expr {$py + $row_a}]
    set x [place $x0 [list \
        qs sg13_hv_nmos $qs_w $qs_l QS QS VSS \
        qfb sg13_hv_nmos $qfb_w $qfb_l VDDA VFB PD \
        qe1 sg13_hv_nmos $qe_w $qe_l VA VA VFB \
        qe2 sg13_hv_nmos $qe_w $qe_l VFB VFB VA \
        qn sg13_hv_nmos $qn_w $qn_l VP PD QS \
        ql sg13_hv_nmos $ql_w $ql_l VDDA VP VPF \
        qr sg13_hv_nmos $qr_w $qr_l VDDA VP R \
        qt sg13_hv_nmos $qt_w $qt_l G VBL VSS]]
    set a_end [expr {$x - $gap}]
    tie p [expr {$x0 - 0.6}] $a_end [expr {$py + $tie_a}] [list [expr {$x0 - 0.4}]] VSS

    # row above, starting with this pixel's share of the tail diode. At the
    # left end only VAMP runs over it, and no switching line.
    set row_y [expr {$py + $row_b}]
    set jog_y [expr {$row_y - 1.2}]
    lassign [diode $x0 $diode_rows] x sources
    set d_end [expr {$x - $gap}]

    # pMOS on VDDA, the adapt switch last, next to Qu. Its source, on the
    # right, is VB, which runs up beside Qu to its top on Metal2 and has no
    # track.
    set w1_start [expr {$d_end + 1.5}]
    set x [place [expr {$w1_start + 1.6}] [list \
        qp sg13_hv_pmos $qp_w $qp_l VP VAMP VDDA]]
    lassign [device_width sg13_hv_pmos $qa_w $qa_l] width ox oy
    set dev(qa) [device sg13_hv_pmos $qa_w $qa_l [expr {$x + $ox}] [expr {$row_y + $oy}]]
    lassign [dict get $dev(qa) D] dx dy
    lassign [dict get $dev(qa) S] sx sy
    lassign [dict get $dev(qa) G] gx gy
    strap metal1 [expr {$dx - 0.08}] [expr {$dy - 0.15}] [expr {$dx + 0.08}] [expr {$dy + 0.45}] VP
    drop_metal2 $dx $dy VP
    set jx [expr {$sx + 0.6}]
    strap metal1 [expr {$gx - 0.1}] [expr {$jog_y - 0.1}] [expr {$gx + 0.1}] $gy ADAPTB
    strap metal1 [expr {$gx - 0.1}] [expr {$jog_y - 0.1}] [expr {$jx + 0.1}] [expr {$jog_y + 0.1}] ADAPTB
    drop_metal1 $jx $jog_y ADAPTB
    set x [expr {$x + $width + $gap}]
    set w1_end [expr {$x - $gap + 1.6}]

    # Qu on end in its own well on VB: drain and gate on VA at the bottom,
    # source on VB at the top, where the well's tie joins it
    set w5_start [expr {$w1_end + 2.5}]
    lassign [device_width sg13_hv_pmos $qu_w $qu_l] qu_len qu_ox qu_oy qu_thick
    set cell [device_cell sg13_hv_pmos $qu_w $qu_l]
    set t $terminals($cell)
    # turned by 270 degrees, (x, y) goes to (-y, x)
    set ux [grid [expr {$w5_start + 1.6 + [lindex [dict get $t box] 3]}]]
    set uy [grid [expr {$row_y - [lindex [dict get $t box] 0]}]]
    box ${ux}um ${uy}um ${ux}um ${uy}um
    getcell $cell 270 child 0 0 parent ${ux}um ${uy}um
    foreach pin {D G S} {
        lassign [dict get $t $pin] tx ty
        set at($pin) [list [expr {$ux - $ty}] [expr {$uy + $tx}]]
    }
    lassign $at(D) qdx qdy
    lassign $at(S) qsx qsy
    lassign $at(G) qgx qgy
    set va_x [expr {$ux + 1.1}]
    # Metal1 on the contacts, out along Qu, for Metal1's minimum area
    strap metal1 [expr {$qdx - 0.08}] [expr {$qdy - 0.45}] [expr {$qdx + 0.08}] [expr {$qdy + 0.15}] VA
    strap metal1 [expr {$qsx - 0.08}] [expr {$qsy - 0.15}] [expr {$qsx + 0.08}] [expr {$qsy + 0.45}] VB
    drop_metal2 $qdx $qdy VA
    strap metal1 [expr {$qgx - 0.1}] [expr {$qgy - 0.1}] [expr {$va_x + 0.1}] [expr {$qgy + 0.1}] VA
    drop_metal1 $va_x $qgy VA
    strap metal1 [expr {$sx - 0.08}] [expr {$sy - 0.15}] [expr {$sx + 0.08}] [expr {$sy + 0.45}] VB
    strap metal2 [expr {$sx - 0.1}] $sy [expr {$sx + 0.1}] [expr {$qsy + 0.1}] VB
    strap metal2 [expr {$sx - 0.1}] [expr {$qsy - 0.1}] [expr {$qsx + 0.1}] [expr {$qsy + 0.1}] VB
    set w5_end [expr {$va_x + 0.3 + 1.6}]

    # follower in its own well on FS
    set x [expr {$w5_end + 2.5}]
    set w2_start $x
    set x [expr {[place [expr {$x + 1.6}] [list qf sg13_hv_pmos $qf_w $qf_l VSS VS FS]] - $gap}]
    set w2_end [expr {$x + 1.6}]

    # compensator, then the reset switch
    # The compensator sits between the follower and the reset switch, so that
    # VS stays short and the RST strap stays outside it.
    set x [expr {$w2_end + 2.5}]
    set r_start $x
    set x [expr {[place $x [list \
        rc sg13_hv_nmos $rc_w $rc_l RSTB VS RSTB \
        rn sg13_hv_nmos $rn_w $rn_l VS RST VRST]] - $gap}]
    set r_end $x

    # bias source and column switch pMOS on VDDA
    set x [expr {$r_end + 2.5}]
    set w3_start $x
    set x [place [expr {$x + 1.6}] [list \
        qb sg13_hv_pmos $qb_w $qb_l FS VBP VDDA \
        mp sg13_hv_pmos $mp_w $mp_l FS SELB COL]]
    set w3_end [expr {$x - $gap + 1.6}]

    # column switch nMOS
    set x [expr {$w3_end + 2.5}]
    set m_start $x
    set x [expr {[place $x [list mn sg13_hv_nmos $mn_w $mn_l FS SEL COL]] - $gap}]
    set m_end $x

    # low-pass pull-down pair in its own well on VPF
    # The well stops just above the pair, with its tie beside them, because
    # its junction loads VPF. It then lies under no reset or select line.
    set x [expr {$m_end + 2.5}]
    set w4_start $x
    set x [place [expr {$x + 1.6}] [list \
        qdown sg13_hv_pmos $qdown_w $qdown_l VSS G VPF \
        qpd sg13_hv_pmos $qpd_w $qpd_l G G R]]
    tie n $x [expr {$x + 2.0}] [expr {$row_y + 0.3}] [list [expr {$x + 1.0}] [expr {$x + 0.5}] [expr {$x + 1.5}]] VPF
    set w4_end [expr {$x + 2.7}]
    set w4_top [expr {$row_y + 0.4 + max([lindex [device_width sg13_hv_pmos $qdown_w $qdown_l] 3], \
        [lindex [device_width sg13_hv_pmos $qpd_w $qpd_l] 3])}]
    rect nwell $w4_start [expr {$row_y - 0.4}] $w4_end $w4_top

    # wells, then ties above the row
    set tie_y [expr {$py + $tie_b}]
    foreach {x1 x2} [list $w1_start $w1_end $w5_start $w5_end $w2_start $w2_end $w3_start $w3_end] {
        rect nwell $x1 [expr {$row_y - 0.4}] $x2 [expr {$tie_y + 1.7}]
    }
    # Qu's well tie, joined on Metal2 straight down to Qu's source
    set vb_x1 [expr {$w5_start + 0.7}]
    set vb_x2 [expr {$w5_end - 0.7}]
    rect hvnsd $vb_x1 $tie_y $vb_x2 [expr {$tie_y + 1.0}]
    rect hvnsc [expr {$vb_x1 + 0.3}] [expr {$tie_y + 0.34}] [expr {$vb_x2 - 0.3}] [expr {$tie_y + 0.66}]
    rect metal1 [expr {$vb_x1 + 0.25}] [expr {$tie_y + 0.29}] [expr {$vb_x2 - 0.25}] [expr {$tie_y + 0.71}]
    via via1 metal1 metal2 $qsx [expr {$tie_y + 0.5}] VB
    strap metal2 [expr {$qsx - 0.1}] $qsy [expr {$qsx + 0.1}] [expr {$tie_y + 0.5}] VB
    tie p [expr {$r_start - 0.6}] [expr {$r_end + 0.6}] $tie_y \
        [list [expr {$r_start - 1.0}] [expr {$r_end + 1.0}]] VSS
    tie p [expr {$x0 - 0.6}] [expr {$d_end + 0.3}] $tie_y $sources VSS
    tie p [expr {$m_start - 0.6}] [expr {$m_end + 0.6}] $tie_y \
        [list [expr {$m_start - 1.0}] [expr {$m_end + 1.0}]] VSS
    tie n [expr {$w1_start + 0.7}] [expr {$w1_end - 0.7}] $tie_y [list [expr {$w1_start + 1.0}] [expr {$w1_end - 1.0}]] VDDA
    tie n [expr {$w2_start + 0.7}] [expr {$w2_end - 0.7}] $tie_y [expr {$w2_end - 1.0}] FS
    tie n [expr {$w3_start + 0.7}] [expr {$w3_end - 0.7}] $tie_y [list [expr {$w3_start + 1.0}] [expr {$w3_end - 1.0}]] VDDA

    # capacitors over the transistors: Cp, Cvp with Cf under it and Ca over
    # it, C on its side, then Clp. Top plates on the driven nets and bottom
    # plates on the floating VFB, VA and VS, because the kit's model puts its
    # 55 mohm series resistor on the top plate (see the photoreceptor). The
    # Metal4 shields keep the channel's switching lines off VFB and VS; Cvp
    # and Clp have their bottom plates on VSS and need none. Ca has one too,
    # against the gate of Qp under it.
    set middle_y [expr {$py + $pixel_height / 2.0}]
    set cp_x [expr {$x0 + 0.6 + $cp_side / 2.0}]
    set x [capacitor $cp_side $cp_side $cp_x $middle_y VSS VFB [expr {$cp_x - 4.0}] [expr {$cp_x + 4.0}]]

    set column_x [expr {$x + 1.6 + $cvp_w / 2.0}]
    set cf_y [expr {$middle_y - $cp_side / 2.0 + $cf_side / 2.0}]
    set cvp_y [expr {$cf_y + $cf_side / 2.0 + 1.8 + $cvp_h / 2.0}]
    set ca_y [expr {$cvp_y + $cvp_h / 2.0 + 1.8 + $ca_h / 2.0}]
    set x [capacitor $cvp_w $cvp_h $column_x $cvp_y VP VSS [expr {$column_x - 4.0}]]
    column_top_capacitor $column_x $ca_y
    capacitor $cf_side $cf_side $column_x $cf_y VP VFB $column_x [expr {$column_x + 1.5}] 0
    set reach [expr {$cf_side / 2.0 - 0.2}]
    rect metal6 [expr {$column_x - $reach}] [expr {$cf_y + $reach - 0.1}] \
        [expr {$column_x + $reach}] [expr {$cvp_y - $cvp_h / 2.0 + 0.3}]

    set c_x [expr {$x + 1.6 + $c_l / 2.0}]
    set x [capacitor $c_l $c_w $c_x $middle_y VPF VS [expr {$c_x - $c_l / 2.0 + 1.5}] [expr {$c_x + 4.0}]]

    set clp_x [expr {$x + 1.6 + $clp_side / 2.0}]
    set x [capacitor $clp_side $clp_side $clp_x $middle_y VPF VSS [expr {$clp_x - 4.0}]]

    # photodiode pin
    set pd_y [track_y PD]
    rect metal3 [expr {$px + 1.0 + $pd_side}] [expr {$pd_y - 0.15}] [expr {$px + 2.0 + $pd_side}] [expr {$pd_y + 0.15}]
    touch PD [expr {$px + 1.0 + $pd_side}]
    tag PD$i metal3 [expr {$px + 1.0 + $pd_side}] [expr {$pd_y - 0.15}] [expr {$px + 2.0 + $pd_side}] [expr {$pd_y + 0.15}] 1

    lappend contexts $index
    set context_tracks($index) [array get track_at]
    set context_spans($index) [array get span]
    return [expr {max($w4_end, $x)}]
}

# tracks of one pixel or of the strip, out to the spines or to the pins at
# the right edge
proc route {context} {
    global track_width span track_at spine_x core_right probed context_tracks context_spans
    array unset span
    array unset track_at
    array set span $context_spans($context)
    array set track_at $context_tracks($context)
    set pins [expr {$context eq "strip" ? {} : {RST RSTB SEL SELB}}]

    foreach net [array names span] {
        if {[info exists spine_x($net)]} {
            touch $net $spine_x($net)
        }
    }
    foreach net $pins {
        touch $net $core_right
        touch $net [expr {$core_right - 1.0}]
    }
    foreach net [array names span] {
        lassign $span($net) low high
        set y [track_y $net]
        rect metal3 [expr {$low - 0.15}] [expr {$y - $track_width / 2.0}] \
            [expr {$high + 0.15}] [expr {$y + $track_width / 2.0}]
        if {[info exists spine_x($net)]} {
            via via3 metal3 metal4 $spine_x($net) $y $net
        }
    }
    foreach net $pins {
        set y [track_y $net]
        tag $net$context metal3 [expr {$core_right - 0.3}] [expr {$y - 0.15}] $core_right [expr {$y + 0.15}] 1
    }

    # probed nets under their names in the schematic
    if {$context ne "strip"} {
        foreach {net name} $probed {
            lassign $span($net) low high
            set y [track_y $net]
            tag xpix$context.[string map {/ .} $name] metal3 $low [expr {$y - 0.15}] [expr {$low + 0.3}] [expr {$y + 0.15}]
        }
    }
}

# floor plan
# The bias strip lies under four identical pixels, stacked in the same
# orientation. The shared lines run up Metal4 spines at the right edge, COL
# nearest the pixels. VAMP and VBL run up the left edge instead, because a
# track that crosses another line's spine couples to it, and a kick from COL
# on either high-impedance bias would move every pixel at once.
set contexts {}
plan
set strip_height [bias_strip]
set right 0
for {set i 0} {$i < 4} {incr i} {
    set right [expr {max($right, [pixel $i 0 [expr {$strip_height + $i * $pixel_height}]])}]
}

set spine_start [expr {ceil($right + 1.5)}]
set k 0
foreach net $spines {
    set spine_x($net) [expr {$spine_start + $k * 1.2}]
    incr k
}
set spine_x(VBL) [expr {$pd_side + 2.4}]
set spine_x(VAMP) [expr {$pd_side + 3.6}]
set core_right [expr {$spine_start + ([llength $spines] - 1) * 1.2 + 0.6}]
foreach context $contexts {
    route $context
}

set core_top [expr {$strip_height + 4 * $pixel_height}]
foreach net [concat $spines VAMP VBL] {
    set sx $spine_x($net)
    rect metal4 [expr {$sx - 0.25}] 0.5 [expr {$sx + 0.25}] [expr {$core_top - 0.5}]
    tag $net metal4 [expr {$sx - 0.25}] [expr {$core_top - 1.5}] [expr {$sx + 0.25}] [expr {$core_top - 0.5}] \
        [expr {$net ne "VBL"}]
}

# cell boundary, photodiode areas included
# Magic reads this property in um here, and whole um only.
property FIXED_BBOX [format "0 0 %d %d" [expr {int(ceil($core_right))}] [expr {int(ceil($core_top))}]]

# output
select top cell
puts "core4 bbox [box values]"
file mkdir [file dirname $output]
gds write $output
quit -noprompt
