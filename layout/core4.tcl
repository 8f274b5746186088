# core4: four pixels and their column switches, drawn from the kit's devices
# magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/core4.tcl

# device sizes in um (w, l)
set qfb_w 1.0;   set qfb_l 1.0
set qn_w 1.0;    set qn_l 8.0
set qs_w 0.3;    set qs_l 4.0
set qp_w 2.0;    set qp_l 20.0
set qe_w 0.3;    set qe_l 2.0
set qa_w 0.3;    set qa_l 0.4
set rn_w 2.55;   set rn_l 0.45
set rc_w 0.3;    set rc_l 0.45
set qf_w 4.0;    set qf_l 2.0
set qb_w 2.0;    set qb_l 4.0
set mn_w 0.6;    set mn_l 0.5
set mp_w 0.6;    set mp_l 0.5

# MIM capacitors, square sides in um
set cf_side 5.1
set cp_side 24.2
set c_side 10.4

set output build/layout/core4.gds

# grid
set pitch 0.8
set track_width 0.3
set gap 1.6
set pd_side 10.0

# channel tracks, bottom up. VS lies just under the devices, so that its
# straps are short, with the follower source FS beside it and the column
# lines at the far side of the channel.
set tracks {COL SELB SEL RSTB RST VRST VBP ADAPTB VAMP VDDA PD QS VA VFB VP VSS FS VS}
set spines {COL VSS VDDA VBP VRST ADAPTB VAMP}
set probed {VP vp VFB xrec/vfb VA xrec/va VS vs}

units microns
drc off
snap internal
load core4 -silent

proc grid {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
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

proc device {kind w l x y} {
    global terminals
    set cell [device_cell $kind $w $l]
    box [grid $x]um [grid $y]um [grid $x]um [grid $y]um
    getcell $cell child 0 0 parent [grid $x]um [grid $y]um
    set t $terminals($cell)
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

# width of a device cell, and the offset of its origin from its lower left corner
proc device_width {kind w l} {
    global terminals
    set b [dict get $terminals([device_cell $kind $w $l]) box]
    return [list [expr {[lindex $b 2] - [lindex $b 0]}] [expr {-[lindex $b 0]}] \
        [expr {-[lindex $b 1]}] [expr {[lindex $b 3] - [lindex $b 1]}]]
}

# straps into the channel
# Source and drain go down on Metal2 to a via2 on their track. A gate goes
# down on Metal1 to a stacked via1 and via2. Short gates jog past the source
# strap first, because Metal2 at the gate would sit too close to it.
proc track_y {net} {
    global tracks pitch channel_y
    set k [lsearch $tracks $net]
    if {$k < 0} {
        error "no track for $net"
    }
    return [expr {$channel_y + $k * $pitch}]
}

proc touch {net x} {
    global span
    if {[info exists span($net)]} {
        lassign $span($net) low high
        set span($net) [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
    } else {
        set span($net) [list $x $x]
    }
}

# a via with 0.05 um of metal around its cut on both sides
proc via {cut lower upper x y {lower_long 0} {upper_long 0}} {
    rect $lower [expr {$x - 0.15}] [expr {$y - 0.15 - $lower_long}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect $upper [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15 + $upper_long}]
    rect $cut [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc drop_metal2 {x ytop net} {
    set y [track_y $net]
    rect metal2 [expr {$x - 0.1}] $y [expr {$x + 0.1}] $ytop
    via via2 metal2 metal3 $x $y
    touch $net $x
}

# The Metal2 between the stacked vias is lengthened for its minimum area.
proc drop_metal1 {x ytop net} {
    set y [track_y $net]
    rect metal1 [expr {$x - 0.1}] $y [expr {$x + 0.1}] $ytop
    via via1 metal1 metal2 $x $y 0 0.3
    via via2 metal2 metal3 $x $y
    touch $net $x
}

proc wire {dev drain gate source} {
    global jog_y
    lassign [dict get $dev D] dx dy
    lassign [dict get $dev S] sx sy
    lassign [dict get $dev G] gx gy
    foreach x [list $dx $sx] y [list $dy $sy] {
        rect metal1 [expr {$x - 0.08}] [expr {$y - 0.15}] [expr {$x + 0.08}] [expr {$y + 0.45}]
    }
    drop_metal2 $dx $dy $drain
    drop_metal2 $sx $sy $source
    if {[dict get $dev l] < 0.8} {
        set jx [expr {$sx + 0.6}]
        rect metal1 [expr {$gx - 0.1}] [expr {$jog_y - 0.1}] [expr {$gx + 0.1}] $gy
        rect metal1 [expr {$gx - 0.1}] [expr {$jog_y - 0.1}] [expr {$jx + 0.1}] [expr {$jog_y + 0.1}]
        drop_metal1 $jx [expr {$jog_y + 0.1}] $gate
    } else {
        drop_metal1 $gx $gy $gate
    }
}

# substrate and well ties, a strip above the devices, strapped down at x_strap
proc tie {kind x1 x2 y x_strap net} {
    if {$kind eq "p"} {
        set diff hvpsd
        set cont hvpsc
    } else {
        set diff hvnsd
        set cont hvnsc
    }
    rect $diff $x1 $y $x2 [expr {$y + 1.0}]
    rect $cont [expr {$x1 + 0.3}] [expr {$y + 0.34}] [expr {$x2 - 0.3}] [expr {$y + 0.66}]
    rect metal1 [expr {$x1 + 0.25}] [expr {$y + 0.29}] [expr {$x2 - 0.25}] [expr {$y + 0.71}]
    via via1 metal1 metal2 $x_strap [expr {$y + 0.5}]
    drop_metal2 $x_strap [expr {$y + 0.5}] $net
}

# a drop from a capacitor plate on Metal5 to its track
proc plate_drop {x net} {
    set y [track_y $net]
    via via3 metal3 metal4 $x $y 0 0.3
    via via4 metal4 metal5 $x $y
    touch $net $x
}

# MIM capacitor with its bottom plate centred at (x, y). The top plate leaves
# on TopMetal1 to the right, down through TopVia1 to a Metal5 island over the
# top net's track. With shield_x, a Metal4 sheet on VSS under the bottom plate,
# tied down to the VSS track at shield_x, keeps the lines below off it.
# Returns the right edge of the island.
proc capacitor {side x y top bottom bottom_x {shield_x {}}} {
    set cell [magic::gencell_makecell sg13g2::cap_cmim w $side l $side]
    box [grid $x]um [grid $y]um [grid $x]um [grid $y]um
    getcell $cell child 0 0 parent [grid $x]um [grid $y]um
    set half [expr {$side / 2.0}]
    set inner [expr {$half - 0.2}]
    set edge [expr {$half + 0.6}]
    set ty [track_y $top]
    set island_x [expr {$x + $edge + 1.0}]
    rect metal6 [expr {$x - $inner}] [expr {$y - $inner}] [expr {$x + $inner}] [expr {$y + $inner}]
    set band_low [expr {min($ty - 0.9, $y - 0.9)}]
    set band_high [expr {max($ty + 0.9, $y + 0.9)}]
    rect metal6 [expr {$x + $inner - 1.8}] [expr {$ty - 0.9}] [expr {$island_x + 1.4}] [expr {$ty + 0.9}]
    if {$ty < $y - $inner + 0.9 || $ty > $y + $inner - 0.9} {
        rect metal6 [expr {$x + $inner - 1.8}] $band_low [expr {$x + $inner}] $band_high
    }
    rect metal5 $island_x [expr {$ty - 0.6}] [expr {$island_x + 1.4}] [expr {$ty + 0.6}]
    rect via5 [expr {$island_x + 0.39}] [expr {$ty - 0.31}] [expr {$island_x + 1.01}] [expr {$ty + 0.31}]
    if {$shield_x ne ""} {
        set reach [expr {$half + 0.6}]
        rect metal4 [expr {$x - $reach}] [expr {$y - $reach}] [expr {$x + $reach}] [expr {$y + $reach}]
        set by [track_y $bottom]
        box [grid [expr {$bottom_x - 0.5}]]um [grid [expr {$by - 0.5}]]um \
            [grid [expr {$bottom_x + 0.5}]]um [grid [expr {$by + 0.8}]]um
        erase metal4
        via via3 metal3 metal4 $shield_x [track_y VSS]
        touch VSS $shield_x
    }
    plate_drop [expr {$island_x + 0.7}] $top
    plate_drop $bottom_x $bottom
    return [expr {$island_x + 1.4}]
}

# devices side by side from x, one gap apart; returns the x one gap past the last
proc place {x specs} {
    global gap row_y
    upvar dev dev
    foreach {name kind w l} $specs {
        lassign [device_width $kind $w $l] width ox oy
        set dev($name) [device $kind $w $l [expr {$x + $ox}] [expr {$row_y + $oy}]]
        set x [expr {$x + $width + $gap}]
    }
    return $x
}

# one pixel with its column switch, origin at its lower left corner
proc pixel {index px py} {
    global qfb_w qfb_l qn_w qn_l qs_w qs_l qp_w qp_l qe_w qe_l qa_w qa_l
    global rn_w rn_l rc_w rc_l qf_w qf_l qb_w qb_l mn_w mn_l mp_w mp_l
    global cf_side cp_side c_side gap pd_side tracks pitch track_width
    global channel_y jog_y span row_y pixel_height core_right spines probed
    global pixel_spans
    array unset span
    set channel_y [expr {$py + 1.0}]
    set jog_y [expr {$channel_y + [llength $tracks] * $pitch + 0.2}]
    set row_y [expr {$jog_y + 1.2}]
    set i $index

    # photodiode area at the left, then the VAMP spine
    set x [expr {$px + $pd_side + 5.0}]

    # nMOS group
    set n_start $x
    set x [place $x [list \
        qs sg13_hv_nmos $qs_w $qs_l  qfb sg13_hv_nmos $qfb_w $qfb_l \
        qe1 sg13_hv_nmos $qe_w $qe_l  qe2 sg13_hv_nmos $qe_w $qe_l \
        qn sg13_hv_nmos $qn_w $qn_l]]
    set n_end [expr {$x - $gap}]
    wire $dev(qfb) VDDA VFB PD
    wire $dev(qn) VP PD QS
    wire $dev(qs) QS QS VSS
    wire $dev(qe1) VA VA VFB
    wire $dev(qe2) VFB VFB VA

    # pMOS on VDDA
    set x [expr {$x + 1.5}]
    set w1_start $x
    set x [place [expr {$x + 1.6}] [list qa sg13_hv_pmos $qa_w $qa_l qp sg13_hv_pmos $qp_w $qp_l]]
    set w1_end [expr {$x - $gap + 1.6}]
    wire $dev(qa) VA ADAPTB VP
    wire $dev(qp) VP VAMP VDDA

    # follower in its own well on FS
    set x [expr {$w1_end + 2.5}]
    set w2_start $x
    set x [expr {[place [expr {$x + 1.6}] [list qf sg13_hv_pmos $qf_w $qf_l]] - $gap}]
    set w2_end [expr {$x + 1.6}]
    wire $dev(qf) VSS VS FS

    # compensator, then the reset switch
    # The compensator sits between the follower and the reset switch, so that
    # VS stays short and the RST strap stays outside it.
    set x [expr {$w2_end + 2.5}]
    set r_start $x
    set x [expr {[place $x [list rc sg13_hv_nmos $rc_w $rc_l rn sg13_hv_nmos $rn_w $rn_l]] - $gap}]
    wire $dev(rc) RSTB VS RSTB
    set r_end $x
    wire $dev(rn) VS RST VRST

    # bias source and column switch pMOS on VDDA
    set x [expr {$r_end + 2.5}]
    set w3_start $x
    set x [place [expr {$x + 1.6}] [list qb sg13_hv_pmos $qb_w $qb_l mp sg13_hv_pmos $mp_w $mp_l]]
    set w3_end [expr {$x - $gap + 1.6}]
    wire $dev(qb) FS VBP VDDA
    wire $dev(mp) FS SELB COL

    # column switch nMOS
    set x [expr {$w3_end + 2.5}]
    set m_start $x
    set x [expr {[place $x [list mn sg13_hv_nmos $mn_w $mn_l]] - $gap}]
    set m_end $x
    wire $dev(mn) FS SEL COL

    # row height
    set top $row_y
    foreach name [array names dev] {
        set top [expr {max($top, [lindex [dict get $dev($name) box] 3])}]
    }

    # wells, then ties above the devices
    set tie_y [expr {$top + 0.8}]
    foreach {x1 x2} [list $w1_start $w1_end $w2_start $w2_end $w3_start $w3_end] {
        rect nwell $x1 [expr {$row_y - 0.4}] $x2 [expr {$tie_y + 1.7}]
    }
    tie p [expr {$n_start - 0.6}] $n_end $tie_y [expr {$n_start - 0.4}] VSS
    tie p $r_start [expr {$r_end + 0.6}] $tie_y [expr {$r_end + 0.4}] VSS
    tie p [expr {$m_start - 0.6}] $m_end $tie_y [expr {$m_start - 0.4}] VSS
    tie n [expr {$w1_start + 0.7}] [expr {$w1_end - 0.7}] $tie_y [expr {$w1_start + 1.0}] VDDA
    tie n [expr {$w2_start + 0.7}] [expr {$w2_end - 0.7}] $tie_y [expr {$w2_end - 1.0}] FS
    tie n [expr {$w3_start + 0.7}] [expr {$w3_end - 0.7}] $tie_y [expr {$w3_start + 1.0}] VDDA

    # capacitors: Cp and Cf side by side over the nMOS group, C over the follower.
    # Top plates on the driven nets and bottom plates on the floating VFB and VS,
    # because the kit's model puts its 55 mohm series resistor on the top plate
    # (see the photoreceptor). The Metal4 shields keep the channel's switching
    # lines off VFB; C covers only the VP, VSS, FS and VS tracks and needs none.
    set cp_x [expr {$n_start + $cp_side / 2.0 + 0.6}]
    set cap_y [expr {$py + $pixel_height / 2.0}]
    set island [capacitor $cp_side $cp_x $cap_y VSS VFB [expr {$cp_x - 4.0}] [expr {$cp_x + 4.0}]]
    set cf_x [expr {$island + 1.0 + $cf_side / 2.0 + 0.6}]
    set cf_y [expr {[track_y VFB] + $cf_side / 2.0 - 0.2}]
    capacitor $cf_side $cf_x $cf_y VP VFB $cf_x [expr {$cf_x + 1.5}]
    set c_x [expr {$w2_start - $c_side / 2.0 - 0.6 + 2.0}]
    set c_y [expr {[track_y VP] + $c_side / 2.0 - 0.2}]
    capacitor $c_side $c_x $c_y VP VS [expr {$c_x + $c_side / 2.0 - 1.0}]

    # photodiode pin
    set pd_y [track_y PD]
    rect metal3 [expr {$px + 1.0 + $pd_side}] [expr {$pd_y - 0.15}] [expr {$px + 2.0 + $pd_side}] [expr {$pd_y + 0.15}]
    touch PD [expr {$px + 1.0 + $pd_side}]
    tag PD$i metal3 [expr {$px + 1.0 + $pd_side}] [expr {$pd_y - 0.15}] [expr {$px + 2.0 + $pd_side}] [expr {$pd_y + 0.15}] 1

    set pixel_spans($index) [array get span]
    return $m_end
}

# tracks of one pixel, out to the spines or to the pins at the right edge
proc route {index py} {
    global tracks pitch track_width channel_y span pixel_spans spines spine_x core_right probed
    set i $index
    set channel_y [expr {$py + 1.0}]
    array unset span
    array set span $pixel_spans($index)

    foreach net $spines {
        if {[info exists span($net)]} {
            touch $net $spine_x($net)
        }
    }
    foreach net {RST RSTB SEL SELB} {
        touch $net $core_right
        touch $net [expr {$core_right - 1.0}]
    }
    foreach net $tracks {
        if {![info exists span($net)]} {
            continue
        }
        lassign $span($net) low high
        set y [track_y $net]
        rect metal3 [expr {$low - 0.15}] [expr {$y - $track_width / 2.0}] \
            [expr {$high + 0.15}] [expr {$y + $track_width / 2.0}]
        if {[lsearch $spines $net] >= 0} {
            set sx $spine_x($net)
            via via3 metal3 metal4 $sx $y
        }
    }
    foreach net {RST RSTB SEL SELB} {
        set y [track_y $net]
        tag $net$i metal3 [expr {$core_right - 0.3}] [expr {$y - 0.15}] $core_right [expr {$y + 0.15}] 1
    }

    # probed nets under their names in the schematic
    foreach {net name} $probed {
        lassign $span($net) low high
        set y [track_y $net]
        tag xpix$i.[string map {/ .} $name] metal3 $low [expr {$y - 0.15}] [expr {$low + 0.3}] [expr {$y + 0.15}]
    }
}

# floor plan
# Four identical pixels are stacked, all in the same orientation. The shared
# lines run up Metal4 spines at the right edge, COL nearest the pixels. VAMP
# alone runs up the left edge, because a track that crosses another line's
# spine couples to it, and a kick from COL on the high-impedance VAMP moves
# every receptor at once.
set pixel_height [expr {max(26.0, $cp_side + 2.6)}]
set right 0
for {set i 0} {$i < 4} {incr i} {
    set right [expr {max($right, [pixel $i 0 [expr {$i * $pixel_height}]])}]
}

set spine_start [expr {ceil($right + 1.5)}]
set k 0
foreach net [lrange $spines 0 end-1] {
    set spine_x($net) [expr {$spine_start + $k * 1.2}]
    incr k
}
set spine_x(VAMP) [expr {$pd_side + 3.6}]
set core_right [expr {$spine_start + ([llength $spines] - 1) * 1.2 + 0.6}]
for {set i 0} {$i < 4} {incr i} {
    route $i [expr {$i * $pixel_height}]
}

set core_top [expr {4 * $pixel_height}]
foreach net $spines {
    set sx $spine_x($net)
    rect metal4 [expr {$sx - 0.25}] 0.5 [expr {$sx + 0.25}] [expr {$core_top - 0.5}]
    tag $net metal4 [expr {$sx - 0.25}] [expr {$core_top - 1.5}] [expr {$sx + 0.25}] [expr {$core_top - 0.5}] 1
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
