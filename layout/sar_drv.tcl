set layout_dir [file dirname [file normalize [info script]]]
source [file join $layout_dir strip.tcl]

# Reference gates of each bit: switch width, then fingers and finger width of the nfets and the
# pfets, then the sizes of the inverter from the nor to the pfet gate and of the one after it.
#   bit  w     nfet      pfet       to pfet    to nfet
set drv_bits {
    7    40    10 4      8 5        1.5 3.5    1 2.5
    6    20    10 2      8 2.5      0.65 1.5   0.42 1
    5    10    10 1      8 1.25     0.42 1     0.42 1
    4    5     10 0.5    8 0.625    0.42 1     0.42 1
    3    2.5   5 0.5     4 0.625    0.42 1     0.42 1
    2    1.3   2 0.65    2 0.65     0.42 1     0.42 1
    1    0.65  1 0.65    1 0.65     0.42 1     0.42 1
    0    0.42  1 0.42    1 0.42     0.42 1     0.42 1
}

# Tap switches, one inverter pair each: the first inverter drives the pfet gate and the second
# the nfet gate, each straight under its pad. The bd dummy shares the high unit with the taps.
#   tap  in    pfet gate  nfet gate  first      second     pfet     nfet     nfet pad
set drv_high {
    vr4  th3   sh3_b      sh3        0.84 2     0.65 1.5   4 5      1 2      L
    vr3  th2   sh2_b      sh2        0.84 2     0.65 1.5   4 7.5    1 4      L
    vr2  th1   sh1_b      sh1        0.84 2     0.65 1.5   5 8      5 8      L
    vr1  th0   sh0_b      sh0        0.42 1     0.42 1     1 2      1 8      L
    bd   conv  conv_b     conv_on    1 2.5      0.65 1.5   1 0.42   1 0.42   R
}
set drv_low {
    vr3  tl3   sl3_b      sl3        0.84 2     0.65 1.5   4 7.5    1 4      L
    vr2  tl2   sl2_b      sl2        0.84 2     0.65 1.5   5 8      10 4     L
    vr1  tl1   sl1_b      sl1        0.42 1     0.42 1     1 2      2 4      L
    vr0  tl0   sl0_b      sl0        0.42 1     0.42 1     1 1      1 4      L
}

# Switch-line chains by row from the bottom. Outputs rise on metal2 through the rows above, so
# a lower row holds lines that leave further right and each row keeps its own metal2 left of them.
#   row  input  stage nets     outputs       output stages
set drv_chains {
    4    rz_b   rzb_n rzb_d    rzb rzb_b     0.65 1.5  0.65 1.5
    4    rc_b   rcb_n rcb_d    rcb rcb_b     0.65 1.5  0.65 1.5
    3    rs_b   rsb_n rsb_d    rsb rsb_b     0.65 1.5  0.65 1.5
    3    rh_b   rhb_n rhb_d    rhb rhb_b     0.65 1.5  0.65 1.5
    2    rz_a   rza_n rza_d    rza rza_b     0.65 1.5  0.65 1.5
    2    rc_a   rca_n rca_d    rca rca_b     0.65 1.5  0.65 1.5
    1    rs_a   rsa_n rsa_d    rsa rsa_b     0.65 1.5  0.65 1.5
    1    rh_a   rha_n rha_d    rha rha_b     0.65 1.5  0.65 1.5
    0    samp   samp_n samp_d  sg sg_b       1 2.4     1.5 3.6
}

# Vertical lines on metal4 lanes at a 0.62 um pitch between the reference buses. A plate
# line takes over its data input's lane above its bit.
set drv_lanes {
    dl7 dl6 dl5 dl4 dl3 dl2 dl1 dl0 bd conv_b tl3 tl2 tl1 tl0
    samp rs_a rh_a rz_a rc_a rs_b rh_b rz_b rc_b
}
set drv_bus {vrh {1.3 2.68} vrl {17.26 18.7}}

# Logic inputs at the bottom edge. An input with a lane enters at the lane, the others go up to
# their first gate, with a jog on metal2 at the given height where the lanes leave no room.
#   input  x     jog
set drv_inputs {
    th3    1.865 -      th2    2.5   2.2     dl7    3.15  -      dl6    3.77  -
    dl5    4.39  -      dl4    5.01  -      dl3    5.63  -      dl2    6.25  -
    dl1    6.87  -      dl0    7.49  -      th1    8.345 -      tl3    9.35  -
    tl2    9.97  -      tl1    10.59 -      tl0    11.21 -      samp   11.83 -
    rs_a   12.45 -      rh_a   13.07 -      rz_a   13.69 -      rc_a   14.31 -
    rs_b   14.93 -      rh_b   15.55 -      rz_b   16.17 -      rc_b   16.79 -
    th0    17.4  2.2    conv   18.0  2.65
}

set drv_ports {
    vr0 vr1 vr2 vr3 vr4 b7 b6 b5 b4 b3 b2 b1 b0 bd samp conv dl7 dl6 dl5 dl4 dl3 dl2 dl1 dl0
    th3 th2 th1 th0 tl3 tl2 tl1 tl0 rs_a rh_a rz_a rc_a rs_b rh_b rz_b rc_b
    sg sg_b rsa rsa_b rha rha_b rza rza_b rca rca_b rsb rsb_b rhb rhb_b rzb rzb_b rcb rcb_b
    azi azs latch dout avdd avss
}

# row edge: devices and row rails stay left of the comparator lines
set drv_right 16.6

# A row is drawn in its own frame, upside down where the sign is -1.
set drv_frame {0 1}

proc drv_world {y} {
    global drv_frame
    lassign $drv_frame base sign
    return [expr {$base + $sign * $y}]
}

proc drv_enter {name} {
    global drv_frame drv_rows drv_here
    set drv_here $drv_rows($name)
    set drv_frame [list [dict get $drv_here base] [dict get $drv_here sign]]
}

proc drv_leave {} {
    global drv_frame
    set drv_frame {0 1}
}

# every shape on a wiring layer is kept with its net, so that drv_free_x finds room clear of other nets
proc drv_rect {layer x1 y1 x2 y2 {net ""}} {
    global drv_shapes
    set y1 [drv_world $y1]
    set y2 [drv_world $y2]
    set a [strip_snap [expr {min($x1, $x2)}]]
    set b [strip_snap [expr {min($y1, $y2)}]]
    set c [strip_snap [expr {max($x1, $x2)}]]
    set d [strip_snap [expr {max($y1, $y2)}]]
    box values $a $b $c $d
    paint $layer
    if {$layer in {poly locali metal1 metal2 metal3 metal4}} {
        if {$net eq ""} {
            error "sar_drv: $layer at $a $b $c $d has no net"
        }
        lappend drv_shapes($layer) [list $a $b $c $d $net]
    }
}

# contacts at Magic's contact size, the metal grown along the wire; two cuts stack along y
proc drv_via1 {x y net} {
    drv_rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}] $net
    drv_rect metal2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}] $net
    drv_rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc drv_via2 {x y net {cuts 1}} {
    set h [expr {$cuts == 1 ? 0.14 : 0.34}]
    drv_rect metal2 [expr {$x - 0.14}] [expr {$y - $h - 0.045}] [expr {$x + 0.14}] [expr {$y + $h + 0.045}] $net
    drv_rect metal3 [expr {$x - 0.165}] [expr {$y - $h - 0.025}] [expr {$x + 0.165}] [expr {$y + $h + 0.025}] $net
    drv_rect via2 [expr {$x - 0.14}] [expr {$y - $h}] [expr {$x + 0.14}] [expr {$y + $h}]
}

proc drv_via3 {x y net {cuts 1}} {
    set h [expr {$cuts == 1 ? 0.16 : 0.36}]
    drv_rect metal3 [expr {$x - 0.19}] [expr {$y - $h}] [expr {$x + 0.19}] [expr {$y + $h}] $net
    drv_rect metal4 [expr {$x - 0.165}] [expr {$y - $h - 0.005}] [expr {$x + 0.165}] [expr {$y + $h + 0.005}] $net
    drv_rect via3 [expr {$x - 0.16}] [expr {$y - $h}] [expr {$x + 0.16}] [expr {$y + $h}]
}

# metal2 between two metal1 landings
proc drv_link {net x y1 y2} {
    drv_via1 $x $y1 $net
    drv_via1 $x $y2 $net
    drv_rect metal2 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2 $net
}

# metal3 track at y joining metal1 landings {x y} through metal2 stubs, metal2 lines {x ""}
# and lanes
proc drv_track {net y landings {lanes {}}} {
    set xs {}
    foreach landing $landings {
        lassign $landing x target
        if {$target ne ""} {
            drv_via1 $x $target $net
            drv_rect metal2 [expr {$x - 0.13}] $target [expr {$x + 0.13}] $y $net
        }
        drv_via2 $x $y $net
        lappend xs $x
    }
    foreach lane $lanes {
        set x [drv_lane_x $lane]
        drv_via3 $x $y $net
        lappend xs $x
    }
    # at least 0.75 um long for metal3's minimum area
    set xs [lsort -real $xs]
    set middle [expr {([lindex $xs 0] + [lindex $xs end]) / 2.0}]
    set half [expr {max(([lindex $xs end] - [lindex $xs 0]) / 2.0 + 0.2, 0.375)}]
    drv_rect metal3 [expr {$middle - $half}] [expr {$y - 0.165}] [expr {$middle + $half}] \
        [expr {$y + 0.165}] $net
}

proc drv_lane_x {net} {
    global drv_lanes
    set index [lsearch -exact $drv_lanes $net]
    if {$index < 0} {
        set index [lsearch -exact $drv_lanes dl[string range $net 1 end]]
    }
    return [expr {3.15 + 0.62 * $index}]
}

# a lane runs on metal4 from where it was started to where it is ended
proc drv_lane_from {net y} {
    global drv_lane_start
    set drv_lane_start($net) $y
}

proc drv_lane_to {net y} {
    global drv_lane_start
    set x [drv_lane_x $net]
    drv_rect metal4 [expr {$x - 0.15}] [expr {$drv_lane_start($net) - 0.165}] [expr {$x + 0.15}] \
        [expr {$y + 0.165}] $net
    unset drv_lane_start($net)
}

# supply rail with its tap, avdd also over to the left edge rail on metal2
proc drv_tap {net y} {
    global drv_right
    if {$net eq "avss"} {
        lassign {psubdiff psubdiffcont 1.0} diff contact x1
    } else {
        lassign {nsubdiff nsubdiffcont 1.3} diff contact x1
    }
    drv_rect metal1 $x1 $y $drv_right [expr {$y + 0.48}] $net
    drv_rect $diff 1.5 [expr {$y + 0.07}] [expr {$drv_right - 0.2}] [expr {$y + 0.41}]
    drv_rect $contact 1.62 [expr {$y + 0.155}] [expr {$drv_right - 0.32}] [expr {$y + 0.325}]
    drv_rect locali 1.54 [expr {$y + 0.155}] [expr {$drv_right - 0.24}] [expr {$y + 0.325}] $net
    drv_rect viali 1.62 [expr {$y + 0.155}] [expr {$drv_right - 0.32}] [expr {$y + 0.325}]
    if {$net eq "avdd"} {
        drv_via1 1.45 [expr {$y + 0.24}] avdd
        drv_rect metal2 0.5 [expr {$y + 0.11}] 1.58 [expr {$y + 0.37}] avdd
    }
}

# Logic row, from its avss edge: nfets hang from the gap and pfets stand on it, so every gate
# pad sits in the gap at one height. Returns the far edge.
proc drv_row {name base sign wn wp} {
    global drv_rows drv_right
    set nt [expr {0.7 + $wn}]
    set pb [expr {$nt + 0.62}]
    set pt [expr {$pb + $wp}]
    set top [expr {$pt + 0.7}]
    set drv_rows($name) [dict create base $base sign $sign nt $nt pad [expr {$nt + 0.3}] \
        pb $pb pt $pt top $top]
    drv_enter $name
    drv_tap avss 0
    drv_tap avdd [expr {$top - 0.48}]
    drv_rect nwell 1.32 [expr {$pb - 0.18}] [expr {$drv_right + 0.12}] [expr {$top + 0.11}]
    drv_leave
    return [expr {$base + $sign * $top}]
}

# world y of a height in a row
proc drv_at {name key {offset 0.0}} {
    global drv_rows
    set row $drv_rows($name)
    return [expr {[dict get $row base] + [dict get $row sign] * ([dict get $row $key] + $offset)}]
}

# region kinds: e end, i inner, xe end with a strap, xi inner with a strap
array set drv_region {e 0.29 i 0.33 xe 0.46 xi 0.62}

# source or drain contact; a region on its rail reaches the rail's tap on li
proc drv_contact {type x y1 y2 net rail} {
    global drv_here
    if {$net eq "-"} return
    drv_rect $type [expr {$x - 0.085}] [expr {$y1 + 0.12}] [expr {$x + 0.085}] [expr {$y2 - 0.12}]
    if {$net eq $rail} {
        if {$rail eq "avss"} {
            set li [list 0.155 [expr {$y2 - 0.04}]]
        } else {
            set li [list [expr {$y1 + 0.04}] [expr {[dict get $drv_here top] - 0.155}]]
        }
        drv_rect locali [expr {$x - 0.085}] [lindex $li 0] [expr {$x + 0.085}] [lindex $li 1] $net
        return
    }
    drv_rect locali [expr {$x - 0.085}] [expr {$y1 + 0.04}] [expr {$x + 0.085}] [expr {$y2 - 0.04}] $net
    drv_rect viali [expr {$x - 0.085}] [expr {$y1 + 0.12}] [expr {$x + 0.085}] [expr {$y2 - 0.12}]
    drv_rect metal1 [expr {$x - 0.115}] [expr {$y1 + 0.06}] [expr {$x + 0.115}] [expr {$y2 - 0.06}] $net
}

proc drv_pad {x y net} {
    drv_rect poly [expr {$x - 0.135}] [expr {$y - 0.165}] [expr {$x + 0.135}] [expr {$y + 0.165}] $net
    drv_rect polycont [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    drv_rect locali [expr {$x - 0.085}] [expr {$y - 0.165}] [expr {$x + 0.085}] [expr {$y + 0.165}] $net
    drv_rect viali [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    drv_rect metal1 [expr {$x - 0.13}] [expr {$y - 0.175}] [expr {$x + 0.13}] [expr {$y + 0.175}] $net
}

# One diffusion pair of the current row from x; "-" is a region between series gates and an
# empty gate list leaves the poly to the caller. Returns columns, contacts and the right edge.
proc drv_mos {x kinds nnets pnets wn wp gates} {
    global drv_region drv_here
    set nt [dict get $drv_here nt]
    set pb [dict get $drv_here pb]
    set nb [expr {$nt - $wn}]
    set pt [expr {$pb + $wp}]
    set cursor $x
    set count [llength $kinds]
    set columns {}
    set contacts {}
    for {set k 0} {$k < $count} {incr k} {
        set kind [lindex $kinds $k]
        set width $drv_region($kind)
        if {$k == 0} {
            lappend contacts [expr {$cursor + 0.15}]
        } elseif {$k == $count - 1} {
            lappend contacts [expr {$cursor + ($kind eq "xe" ? 0.31 : 0.14)}]
        } else {
            lappend contacts [expr {$cursor + $width / 2.0}]
        }
        set cursor [expr {$cursor + $width}]
        if {$k < $count - 1} {
            lappend columns [expr {$cursor + 0.075}]
            set cursor [expr {$cursor + 0.15}]
        }
    }
    drv_rect ndiff $x $nb $cursor $nt
    if {$wp > 0} {
        drv_rect pdiff $x $pb $cursor $pt
    }
    foreach column $columns gate $gates {
        if {$gate ne ""} {
            drv_rect poly [expr {$column - 0.075}] [expr {$nb - 0.13}] [expr {$column + 0.075}] \
                [expr {$pt + 0.13}] $gate
        }
    }
    foreach contact $contacts net $nnets {
        drv_contact ndiffc $contact $nb $nt $net avss
    }
    foreach contact $contacts net $pnets {
        drv_contact pdiffc $contact $pb $pt $net avdd
    }
    return [list $columns $contacts $cursor $nb $pt]
}

# metal1 from an nfet region through the gap to the pfet region above it
proc drv_strap {x nb pt net} {
    drv_rect metal1 [expr {$x - 0.115}] [expr {$nb + 0.02}] [expr {$x + 0.115}] [expr {$pt - 0.02}] $net
}

# metal1 across the gap from a strap to a pad
proc drv_jumper {x1 x2 net} {
    global drv_here
    set y [dict get $drv_here pad]
    drv_rect metal1 $x1 [expr {$y - 0.115}] $x2 [expr {$y + 0.115}] $net
}

# Gates of the current row return their right edge, pad and strap x, and the world y of
# landings on the strap's nfet and pfet ends, which leave the gap free for jumpers.
proc drv_pins {right pads strap nb pt} {
    return [dict create right $right pads $pads strap $strap land [drv_world [expr {$nb + 0.2}]] \
        top [drv_world [expr {$pt - 0.2}]]]
}

# inverter, nf 1 or 2; mirrored puts the output on the left, pin is the column with the pad
proc drv_inv {x in out wn wp {mirrored 0} {nf 1} {pin 0}} {
    global drv_here
    if {$nf == 1} {
        set kinds [expr {$mirrored ? {xe e} : {e xe}}]
        set nnets [expr {$mirrored ? [list $out avss] : [list avss $out]}]
        set pnets [expr {$mirrored ? [list $out avdd] : [list avdd $out]}]
        set strap [expr {$mirrored ? 0 : 1}]
    } else {
        set kinds {e xi e}
        set nnets [list avss $out avss]
        set pnets [list avdd $out avdd]
        set strap 1
        set wn [expr {$wn / 2.0}]
        set wp [expr {$wp / 2.0}]
    }
    lassign [drv_mos $x $kinds $nnets $pnets $wn $wp [lrepeat $nf $in]] columns contacts right nb pt
    set y [dict get $drv_here pad]
    set pad [lindex $columns $pin]
    drv_pad $pad $y $in
    if {$nf == 2} {
        drv_rect poly [lindex $columns 0] [expr {$y - 0.135}] [lindex $columns 1] [expr {$y + 0.135}] $in
    }
    set sx [lindex $contacts $strap]
    drv_strap $sx $nb $pt $out
    return [drv_pins $right [list $pad] $sx $nb $pt]
}

# three-input nor: parallel nfets, series pfets with a at the avdd end; pads listed a b c
proc drv_nor3 {x a b c out {mirrored 0}} {
    global drv_here
    if {$mirrored} {
        set parts [list {xe i i e} [list $out avss $out avss] [list $out - - avdd] [list $c $b $a] 0 {0 2}]
    } else {
        set parts [list {e i i xe} [list avss $out avss $out] [list avdd - - $out] [list $a $b $c] 3 {1 3}]
    }
    lassign $parts kinds nnets pnets gates strap join
    lassign [drv_mos $x $kinds $nnets $pnets 0.42 1.5 $gates] columns contacts right nb pt
    set y [dict get $drv_here pad]
    foreach column $columns gate $gates {
        drv_pad $column $y $gate
    }
    set sx [lindex $contacts $strap]
    drv_strap $sx $nb $pt $out
    drv_rect metal1 [expr {[lindex $contacts [lindex $join 0]] - 0.115}] [expr {$nb + 0.02}] \
        [expr {[lindex $contacts [lindex $join 1]] + 0.115}] [expr {[dict get $drv_here nt] - 0.02}] $out
    set pads [expr {$mirrored ? [lreverse $columns] : $columns}]
    return [drv_pins $right $pads $sx $nb $pt]
}

# Always-on transmission gate. The nfet gate goes up to avdd on metal1 between the straps, and
# the raised pfet's gate leaves above it and goes down to avss on metal2.
proc drv_tg {x left right} {
    global drv_here
    set nt [dict get $drv_here nt]
    set pb [expr {[dict get $drv_here pb] + 0.19}]
    set pt [expr {$pb + 0.42}]
    set pad [dict get $drv_here pad]
    lassign [drv_mos $x {xe xe} [list $left $right] {- -} 0.42 0 {}] columns contacts edge nb
    drv_rect pdiff $x $pb $edge $pt
    foreach contact $contacts net [list $left $right] {
        drv_contact pdiffc $contact $pb $pt $net avdd
        drv_strap $contact $nb $pt $net
    }
    set column [lindex $columns 0]
    drv_rect poly [expr {$column - 0.075}] [expr {$nb - 0.13}] [expr {$column + 0.075}] $pad avdd
    drv_pad $column $pad avdd
    drv_rect metal1 [expr {$column - 0.07}] $pad [expr {$column + 0.07}] \
        [expr {[dict get $drv_here top] - 0.3}] avdd
    set top_pad [expr {$pt + 0.32}]
    set top_x [expr {$column + 0.42}]
    drv_rect poly [expr {$column - 0.075}] [expr {$pb - 0.13}] [expr {$column + 0.075}] \
        [expr {$top_pad + 0.165}] avss
    drv_rect poly [expr {$column - 0.075}] [expr {$top_pad - 0.165}] [expr {$top_x + 0.135}] \
        [expr {$top_pad + 0.165}] avss
    drv_rect polycont [expr {$top_x - 0.085}] [expr {$top_pad - 0.085}] [expr {$top_x + 0.085}] \
        [expr {$top_pad + 0.085}]
    drv_rect locali [expr {$top_x - 0.165}] [expr {$top_pad - 0.085}] [expr {$top_x + 0.165}] \
        [expr {$top_pad + 0.085}] avss
    drv_rect viali [expr {$top_x - 0.085}] [expr {$top_pad - 0.085}] [expr {$top_x + 0.085}] \
        [expr {$top_pad + 0.085}]
    drv_link avss $top_x 0.24 $top_pad
    return [dict create right $edge left [lindex $contacts 0] right_strap [lindex $contacts 1] \
        land [drv_world [expr {$nb + 0.2}]]]
}

# Pass zone, from its pfet edge: the pfets' outer bar, their gate pads, the pfets, the shared
# bar, the nfets, their gate pads and their outer bar. Returns the far edge.
proc drv_zone {name base sign fp fn} {
    global drv_rows drv_right
    set pt [expr {1.15 + $fp}]
    set nt [expr {$pt + 0.9 + $fn}]
    set top [expr {$nt + 1.15}]
    set drv_rows($name) [dict create base $base sign $sign pb 1.15 pt $pt nt $nt top $top \
        p_pad 0.815 n_pad [expr {$nt + 0.335}] p_bar 0.25 gap_bar [expr {$pt + 0.45}] \
        n_bar [expr {$nt + 0.9}]]
    drv_enter $name
    drv_rect nwell 1.32 -0.2 [expr {$drv_right + 0.12}] [expr {$pt + 0.18}]
    drv_leave
    return [expr {$base + $sign * $top}]
}

# One switch of nf fingers with its gate pad at x, at the left or right end. The region at the
# pad is on the shared net, so the pad clears the outer straps. Straps are kept for the bars.
proc drv_switch {zone kind x nf fw gate shared outer side} {
    global drv_here drv_straps
    set l [expr {$kind eq "n" ? 0.15 : 0.35}]
    set width [expr {$nf * $l + ($nf - 1) * 0.33 + 0.58}]
    set left [expr {$side eq "L" ? $x : $x - $width}]
    set right [expr {$left + $width}]
    if {$kind eq "p"} {
        set y1 [dict get $drv_here pb]
        set y2 [expr {$y1 + $fw}]
        lassign [list pdiff pdiffc pmoslvt] diff contact fet
        set bar [list 0.65 0.98]
        set finger [list 0.65 [expr {$y2 + 0.13}]]
        set pad_y [dict get $drv_here p_pad]
        set outer_y [dict get $drv_here p_bar]
    } else {
        set y2 [dict get $drv_here nt]
        set y1 [expr {$y2 - $fw}]
        lassign [list ndiff ndiffc nmoslvt] diff contact fet
        set bar [list [expr {$y2 + 0.17}] [expr {$y2 + 0.5}]]
        set finger [list [expr {$y1 - 0.13}] [lindex $bar 1]]
        set pad_y [dict get $drv_here n_pad]
        set outer_y [dict get $drv_here n_bar]
    }
    set shared_y [dict get $drv_here gap_bar]
    drv_rect $diff $left $y1 $right $y2
    set cursor $left
    set fingers {}
    for {set k 0} {$k <= $nf} {incr k} {
        set region [expr {$k == 0 || $k == $nf ? 0.29 : 0.33}]
        set cx [expr {$cursor + $region / 2.0}]
        set from_pad [expr {$side eq "L" ? $k : $nf - $k}]
        set net [expr {$from_pad % 2 ? $outer : $shared}]
        set to [expr {$from_pad % 2 ? $outer_y : $shared_y}]
        drv_rect $contact [expr {$cx - 0.085}] [expr {$y1 + 0.12}] [expr {$cx + 0.085}] [expr {$y2 - 0.12}]
        drv_rect locali [expr {$cx - 0.085}] [expr {$y1 + 0.04}] [expr {$cx + 0.085}] [expr {$y2 - 0.04}] $net
        drv_rect viali [expr {$cx - 0.085}] [expr {$y1 + 0.12}] [expr {$cx + 0.085}] [expr {$y2 - 0.12}]
        drv_rect metal1 [expr {$cx - 0.115}] [expr {min($y1 + 0.06, $to)}] [expr {$cx + 0.115}] \
            [expr {max($y2 - 0.06, $to)}] $net
        lappend drv_straps($zone,[expr {$from_pad % 2 ? $kind : "shared"}],$net) $cx
        set cursor [expr {$cursor + $region}]
        if {$k < $nf} {
            lappend fingers [expr {$cursor + $l / 2.0}]
            set cursor [expr {$cursor + $l}]
        }
    }
    foreach fx $fingers {
        drv_rect poly [expr {$fx - $l / 2.0}] [lindex $finger 0] [expr {$fx + $l / 2.0}] [lindex $finger 1] $gate
        drv_rect $fet [expr {$fx - $l / 2.0}] $y1 [expr {$fx + $l / 2.0}] $y2
    }
    set bar_x1 [expr {min($x - 0.135, [lindex $fingers 0] - $l / 2.0)}]
    set bar_x2 [expr {max($x + 0.135, [lindex $fingers end] + $l / 2.0)}]
    drv_rect poly $bar_x1 [lindex $bar 0] $bar_x2 [lindex $bar 1] $gate
    drv_pad $x $pad_y $gate
    return [dict create left $left right $right pad [drv_world $pad_y]]
}

# Bars of a zone: metal1 over the kept straps, a metal3 strap over it reaching out to x (the
# metal1 too if asked), and vias to metal3 placed once all metal2 is drawn. Returns the world
# y of the bar.
proc drv_bar {zone side net {reach {}} {extend 0}} {
    global drv_straps drv_here drv_stitches drv_right
    set xs [lsort -real $drv_straps($zone,$side,$net)]
    set key [dict get {p p_bar shared gap_bar n n_bar} $side]
    set y [dict get $drv_here $key]
    set x1 [expr {[lindex $xs 0] - 0.115}]
    set x2 [expr {[lindex $xs end] + 0.115}]
    if {$reach ne ""} {
        drv_rect metal3 [expr {min($x1, $reach)}] [expr {$y - 0.25}] [expr {max($x2, $reach)}] \
            [expr {$y + 0.25}] $net
        if {$extend} {
            set reach [expr {min(max($reach, 1.4), $drv_right)}]
            set x1 [expr {min($x1, $reach)}]
            set x2 [expr {max($x2, $reach)}]
        }
        lappend drv_stitches [list $net $x1 $x2 [drv_world $y]]
    }
    drv_rect metal1 $x1 [expr {$y - 0.25}] $x2 [expr {$y + 0.25}] $net
    return [drv_world $y]
}

# x positions along [x1, x2], at least pitch apart, where a metal2 line from y1 to y2 with its
# via pads keeps clear of other nets
proc drv_free_x {net x1 x2 y1 y2 pitch {most 100}} {
    global drv_shapes
    set near {}
    foreach shape $drv_shapes(metal2) {
        lassign $shape a b c d other
        if {$other ne $net && $b < $y2 + 0.325 && $d > $y1 - 0.325} {
            lappend near [list $a $c]
        }
    }
    set placed {}
    for {set x [expr {$x1 + 0.15}]} {$x <= $x2 - 0.15 + 0.001} {set x [expr {$x + 0.05}]} {
        if {[llength $placed] >= $most} break
        if {[llength $placed] > 0 && $x - [lindex $placed end] < $pitch - 0.001} continue
        set clear 1
        foreach span $near {
            if {[lindex $span 0] < $x + 0.28 && [lindex $span 1] > $x - 0.28} {
                set clear 0
                break
            }
        }
        if {$clear} {
            lappend placed $x
        }
    }
    return $placed
}

# via1 and via2 stacked along each bar wherever metal2 is free
proc drv_stitch {} {
    global drv_stitches
    foreach stitch $drv_stitches {
        lassign $stitch net x1 x2 y
        set xs [drv_free_x $net $x1 $x2 $y $y 0.6]
        if {$xs eq ""} {
            error "sar_drv: no room for a via on the $net bar at [strip_snap $x1] [strip_snap $y]"
        }
        foreach x $xs {
            drv_via1 $x $y $net
            drv_via2 $x $y $net
        }
    }
}

# via3 row from a metal3 bar to a reference bus
proc drv_bus_via {net y} {
    global drv_bus drv_bus_ys
    lassign [dict get $drv_bus $net] x1 x2
    drv_rect metal3 [expr {$x1 + 0.09}] [expr {$y - 0.25}] [expr {$x2 - 0.09}] [expr {$y + 0.25}] $net
    drv_rect via3 [expr {$x1 + 0.15}] [expr {$y - 0.16}] [expr {$x2 - 0.15}] [expr {$y + 0.16}]
    lappend drv_bus_ys($net) $y
}

# world y of a local height in a row or zone
proc drv_local {name y} {
    global drv_rows
    return [expr {[dict get $drv_rows($name) base] + [dict get $drv_rows($name) sign] * $y}]
}

proc drv_width {kind nf} {
    set l [expr {$kind eq "n" ? 0.15 : 0.35}]
    return [expr {$nf * $l + ($nf - 1) * 0.33 + 0.58}]
}

# lowest free level for each span, spans on one level at least gap apart
proc drv_levels {spans count {gap 0.7}} {
    set used {}
    set result {}
    foreach span $spans {
        lassign [lsort -real $span] x1 x2
        for {set level 0} {$level < $count} {incr level} {
            set clear 1
            foreach {other a b} $used {
                if {$other == $level && $x1 < $b + $gap && $a < $x2 + $gap} {
                    set clear 0
                }
            }
            if {$clear} break
        }
        if {$level == $count} {
            error "sar_drv: no free track level for $span"
        }
        lappend used $level $x1 $x2
        lappend result $level
    }
    return $result
}

# row and zone sizes of a tap unit: the largest inverter and the longest fingers
proc drv_unit_sizes {table} {
    lassign {0 0 0 0} wn wp fp fn
    foreach {tap in mid out a_wn a_wp b_wn b_wp p_nf p_fw n_nf n_fw n_side} $table {
        set wn [expr {max($wn, $a_wn, $b_wn)}]
        set wp [expr {max($wp, $a_wp, $b_wp)}]
        set fp [expr {max($fp, $p_fw)}]
        set fn [expr {max($fn, $n_fw)}]
    }
    return [list $wn $wp $fp $fn]
}

# Tap unit: a row of inverter pairs and the zone of switches over it. Pairs go left to right
# without overlap, so that each pair's shared bar stays its own.
proc drv_unit {table row zone outer} {
    global drv_bus drv_straps
    set x 1.5
    set next 0.0
    set placed {}
    foreach {tap in mid out a_wn a_wp b_wn b_wp p_nf p_fw n_nf n_fw n_side} $table {
        set p_width [drv_width p $p_nf]
        set n_width [drv_width n $n_nf]
        set n_left [expr {$n_side eq "L" ? 1.92 : 1.92 - $n_width}]
        set x [expr {max($x, $next - 0.75, $next - $n_left)}]
        set next [expr {$x + max(0.75 + $p_width, $n_left + $n_width, 2.07) + 0.27}]
        lappend placed $x
        set x [expr {$x + 2.34}]
    }

    drv_enter $row
    set pins {}
    foreach {tap in mid out a_wn a_wp b_wn b_wp p_nf p_fw n_nf n_fw n_side} $table x $placed {
        set first [drv_inv $x $in $mid $a_wn $a_wp]
        set second [drv_inv [expr {$x + 1.17}] $mid $out $b_wn $b_wp]
        drv_jumper [dict get $first strap] [lindex [dict get $second pads] 0] $mid
        lappend pins [list $first $second]
    }
    drv_leave

    drv_enter $zone
    set units {}
    foreach {tap in mid out a_wn a_wp b_wn b_wp p_nf p_fw n_nf n_fw n_side} $table pair $pins {
        lassign $pair first second
        set p_pad [dict get $first strap]
        set n_pad [dict get $second strap]
        set pfet [drv_switch $zone p $p_pad $p_nf $p_fw $mid $tap $outer L]
        set nfet [drv_switch $zone n $n_pad $n_nf $n_fw $out $tap $outer $n_side]
        lappend units [dict create tap $tap in $in mid $mid out $out first $first second $second \
            pfet $pfet nfet $nfet]
    }
    lassign [dict get $drv_bus $outer] bus1 bus2
    set reach [expr {$outer eq "vrh" ? $bus1 + 0.09 : $bus2 - 0.09}]
    set outer_ys {}
    foreach side {p n} {
        lappend outer_ys [drv_bar $zone $side $outer $reach 1]
    }
    set done {}
    foreach unit $units {
        set tap [dict get $unit tap]
        if {$tap eq "bd"} {
            set dummy [drv_bar $zone shared bd [drv_lane_x bd]]
        } else {
            dict set unit shared [drv_bar $zone shared $tap]
            set xs [lsort -real $drv_straps($zone,shared,$tap)]
            dict set unit span [list [lindex $xs 0] [lindex $xs end]]
        }
        lappend done $unit
    }
    drv_leave

    foreach y $outer_ys {
        drv_bus_via $outer $y
    }
    if {[info exists dummy]} {
        drv_via3 [drv_lane_x bd] $dummy bd 2
        drv_lane_from bd $dummy
    }

    foreach unit $done {
        set first [dict get $unit first]
        set second [dict get $unit second]
        drv_link [dict get $unit mid] [dict get $first strap] [dict get $first top] \
            [dict get $unit pfet pad]
        drv_link [dict get $unit out] [dict get $second strap] [dict get $second top] \
            [dict get $unit nfet pad]
    }
    return $done
}

# Tap switches: the high unit over its row, an avss tap, then the low unit and its row upside
# down, so that both nfet zones meet around the tap lines.
proc drv_taps {} {
    global drv_high drv_low drv_rows drv_lines
    lassign [drv_unit_sizes $drv_high] wn wp fp fn
    set top [drv_row th 2.9 1 $wn $wp]
    set top [drv_zone high [expr {$top + 0.2}] 1 $fp $fn]
    set high [drv_unit $drv_high th high vrh]
    drv_tap avss [expr {$top + 0.2}]

    # the low zone and row are placed from their far edges
    lassign [drv_unit_sizes $drv_low] wn wp fp fn
    set edge [expr {$top + 0.88 + 2.3 + 0.9 + $fp + $fn}]
    drv_zone low $edge -1 $fp $fn
    set edge [expr {$edge + 0.2 + 2.02 + $wn + $wp}]
    drv_row tl $edge -1 $wn $wp
    set low [drv_unit $drv_low tl low vrl]

    # tap lines across the high nfets, vr4 nearest its switches
    set nb [expr {[dict get $drv_rows(high) pt] + 0.9}]
    foreach net {vr4 vr3 vr2 vr1 vr0} index {0 1 2 3 4} {
        set y [drv_local high [expr {$nb + 0.7 + 1.1 * $index}]]
        set line($net) $y
        lappend drv_lines $net $y
        drv_rect metal3 0 [expr {$y - 0.4}] 20 [expr {$y + 0.4}] $net
    }
    foreach unit [concat $high $low] {
        set tap [dict get $unit tap]
        if {$tap eq "bd"} continue
        lassign [dict get $unit span] x1 x2
        set y [dict get $unit shared]
        set xs [drv_free_x $tap $x1 $x2 [expr {min($y, $line($tap))}] [expr {max($y, $line($tap))}] 0.6 3]
        if {$xs eq ""} {
            error "sar_drv: no room for the $tap link at [strip_snap $x1] [strip_snap $y]"
        }
        foreach x $xs {
            drv_via1 $x $y $tap
            drv_rect metal2 [expr {$x - 0.13}] $y [expr {$x + 0.13}] $line($tap) $tap
            drv_via2 $x $line($tap) $tap 2
        }
    }

    # conv_b up its lane from the first inverter of the dummy's pair
    foreach unit $high {
        if {[dict get $unit tap] ne "bd"} continue
        set y [drv_local th [expr {[dict get $drv_rows(th) pt] + 0.2}]]
        drv_track conv_b $y [list [list [dict get $unit first strap] ""]] conv_b
        drv_lane_from conv_b $y
    }

    # low selects from their lanes
    set spans {}
    foreach unit $low {
        lappend spans [list [lindex [dict get $unit first pads] 0] [drv_lane_x [dict get $unit in]]]
    }
    foreach unit $low level [drv_levels $spans 2] {
        set net [dict get $unit in]
        set y [drv_local tl [expr {0.3 + 0.63 * $level}]]
        drv_track $net $y [list [list [lindex [dict get $unit first pads] 0] [drv_at tl pad]]] $net
        drv_lane_to $net $y
    }
    return [list $high [drv_local tl 0]]
}

# One bit: the nors and inverters in a row, the four switches in a zone over it. The inverters
# that drive the switches sit at the row's ends under their pads, the nfet pads outermost.
proc drv_slice {bit base} {
    global drv_bits drv_bus drv_conv_b
    foreach {b w n_nf n_fw p_nf p_fw a_wn a_wp b_wn b_wp} $drv_bits {
        if {$b == $bit} break
    }
    set row logic$bit
    set top [drv_row $row $base 1 [expr {max($a_wn, 0.42)}] [expr {max($a_wp, 1.5)}]]
    drv_enter $row
    set hb [drv_inv 1.7 h${bit}_b h$bit $b_wn $b_wp 1]
    set ha [drv_inv [expr {[dict get $hb right] + 0.27}] h${bit}_nor h${bit}_b $a_wn $a_wp 1]
    set nh [drv_nor3 [expr {[dict get $ha right] + 0.27}] dl$bit conv_b l$bit h${bit}_nor 1]
    set d [drv_inv [expr {[dict get $nh right] + 0.27}] dl$bit dl${bit}_b 0.42 1]
    set nl [drv_nor3 [expr {[dict get $d right] + 0.27}] dl${bit}_b conv_b h$bit l${bit}_nor]
    set p_width [drv_width p $p_nf]
    set n_width [drv_width n $n_nf]
    set ha_x [dict get $ha strap]
    set hb_x [dict get $hb strap]
    set x [expr {max([dict get $nl right] + 0.27, $ha_x + 2 * $p_width + 0.27 - 0.75,
        $hb_x + 2 * $n_width + 0.27 - 1.92)}]
    set la [drv_inv $x l${bit}_nor l${bit}_b $a_wn $a_wp]
    set lb [drv_inv [expr {[dict get $la right] + 0.27}] l${bit}_b l$bit $b_wn $b_wp]
    drv_jumper [dict get $nh strap] [lindex [dict get $ha pads] 0] h${bit}_nor
    drv_jumper [dict get $ha strap] [lindex [dict get $hb pads] 0] h${bit}_b
    drv_jumper [lindex [dict get $nh pads] 0] [lindex [dict get $d pads] 0] dl$bit
    drv_jumper [dict get $d strap] [lindex [dict get $nl pads] 0] dl${bit}_b
    drv_jumper [dict get $nl strap] [lindex [dict get $la pads] 0] l${bit}_nor
    drv_jumper [dict get $la strap] [lindex [dict get $lb pads] 0] l${bit}_b
    drv_leave

    set zone pass$bit
    set edge [drv_zone $zone [expr {$top + 0.2}] 1 $p_fw $n_fw]
    drv_enter $zone
    set ph [drv_switch $zone p $ha_x $p_nf $p_fw h${bit}_b b$bit vrh L]
    set pl [drv_switch $zone p [dict get $la strap] $p_nf $p_fw l${bit}_b b$bit vrl R]
    set nh_switch [drv_switch $zone n $hb_x $n_nf $n_fw h$bit b$bit vrh L]
    set nl_switch [drv_switch $zone n [dict get $lb strap] $n_nf $n_fw l$bit b$bit vrl R]
    set outer_ys {}
    foreach net {vrh vrl} {
        lassign [dict get $drv_bus $net] bus1 bus2
        set reach [expr {$net eq "vrh" ? $bus1 + 0.09 : $bus2 - 0.09}]
        foreach side {p n} {
            lappend outer_ys $net [drv_bar $zone $side $net $reach 1]
        }
    }
    set x [drv_lane_x b$bit]
    set y [drv_bar $zone shared b$bit $x]
    drv_leave
    foreach {net bar} $outer_ys {
        drv_bus_via $net $bar
    }
    drv_via3 $x $y b$bit 2
    drv_lane_from b$bit $y

    # switch gates straight up from their inverters
    drv_link h${bit}_b $ha_x [dict get $ha land] [dict get $ph pad]
    drv_link h$bit $hb_x [dict get $hb land] [dict get $nh_switch pad]
    drv_link l${bit}_b [dict get $la strap] [dict get $la land] [dict get $pl pad]
    drv_link l$bit [dict get $lb strap] [dict get $lb land] [dict get $nl_switch pad]

    # crossings between the two sides, the data input from its lane and conv_b off its lane
    set pad [drv_at $row pad]
    lassign [dict get $nh pads] nh_a nh_b nh_c
    lassign [dict get $nl pads] nl_a nl_b nl_c
    set y [drv_local $row 0.3]
    drv_track dl$bit $y [list [list [lindex [dict get $d pads] 0] $pad]] dl$bit
    drv_lane_to dl$bit $y
    set drv_conv_b [drv_at $row pad 0.08]
    drv_track conv_b $drv_conv_b [list [list $nh_b $pad] [list $nl_b $pad]] conv_b
    drv_track l$bit [drv_at $row pad 0.71] [list [list $nh_c $pad] [list [dict get $lb strap] ""]]
    drv_track h$bit [drv_at $row pad 1.34] [list [list $nl_c $pad] [list $hb_x ""]]
    return $edge
}

# One switch-line chain from x: the always-on gate, the complement output stage, the true output
# stage and the input stage, so that the two outputs sit side by side.
proc drv_chain {x input n_net d_net out out_b b_wn b_wp c_wn c_wp} {
    global drv_here
    set nf [expr {$c_wp > 2 ? 2 : 1}]
    set tg [drv_tg $x $input $d_net]
    set c [drv_inv [expr {[dict get $tg right] + 0.27}] $d_net $out_b $c_wn $c_wp 0 $nf 0]
    set b [drv_inv [expr {[dict get $c right] + 0.27}] $n_net $out $b_wn $b_wp 1 $nf [expr {$nf - 1}]]
    set a [drv_inv [expr {[dict get $b right] + 0.27}] $input $n_net 0.42 1 1]
    drv_jumper [dict get $tg right_strap] [lindex [dict get $c pads] 0] $d_net
    drv_jumper [dict get $a strap] [lindex [dict get $b pads] 0] $n_net
    set inputs [list [list [dict get $tg left] [dict get $tg land]] \
        [list [lindex [dict get $a pads] 0] [drv_world [dict get $drv_here pad]]]]
    set outputs [list $out [dict get $b strap] [dict get $b land] $out_b [dict get $c strap] [dict get $c land]]
    return [dict create right [dict get $a right] inputs $inputs outputs $outputs]
}

# Chain rows from the bottom; every output jogs on metal3 to its own track and rises on metal2.
proc drv_chain_rows {y} {
    global drv_chains strip_channel_tracks strip_plate_tracks drv_risers
    set exits [dict merge [dict create {*}$strip_channel_tracks] [dict create {*}$strip_plate_tracks]]
    foreach row {4 3 2 1 0} {
        set members {}
        set wn 0.42
        set wp 1.5
        foreach {r input n_net d_net out out_b b_wn b_wp c_wn c_wp} $drv_chains {
            if {$r != $row} continue
            lappend members [list $input $n_net $d_net $out $out_b $b_wn $b_wp $c_wn $c_wp]
            set nf [expr {$c_wp > 2 ? 2 : 1}]
            set wn [expr {max($wn, $b_wn / $nf, $c_wn / $nf)}]
            set wp [expr {max($wp, $b_wp / $nf, $c_wp / $nf)}]
        }
        set name chain$row
        set top [drv_row $name $y 1 $wn $wp]
        drv_enter $name
        set x 1.5
        set chains {}
        foreach member $members {
            set chain [drv_chain $x {*}$member]
            lappend chains [lindex $member 0] $chain
            set x [expr {[dict get $chain right] + 0.27}]
        }
        drv_leave

        set level 0
        foreach {input chain} $chains {
            set y [drv_local $name [expr {0.3 + 0.63 * $level}]]
            drv_track $input $y [dict get $chain inputs] $input
            drv_lane_to $input $y
            incr level
        }
        set outputs {}
        foreach {input chain} $chains {
            foreach {net x land} [dict get $chain outputs] {
                lappend outputs [list [dict get $exits $net] $net $x $land]
            }
        }
        set level 0
        foreach output [lsort -real -index 0 $outputs] {
            lassign $output exit net x land
            set y [drv_local $name [expr {2.13 + 0.63 * $level}]]
            drv_track $net $y [list [list $x $land] [list $exit ""]]
            set drv_risers($net) [list $exit $y]
            incr level
        }
        set y [expr {$top + 0.2}]
    }
    return [expr {$y - 0.2}]
}

# Top edge: an avss bar to the right rail with the comparator lines hopping over it, an avdd
# bar on metal3 between the rails, the switch lines onto metal1 and the plate lines off their
# lanes onto their tracks. Returns the cell height.
proc drv_exits {y} {
    global drv_risers strip_channel_tracks strip_plate_tracks drv_hops
    drv_rect metal1 1.0 [expr {$y + 0.5}] 19.0 [expr {$y + 0.98}] avss
    set drv_hops [list [expr {$y + 0.2}] [expr {$y + 1.28}]]
    foreach net {azi azs latch dout} {
        drv_link $net [dict get $strip_channel_tracks $net] {*}$drv_hops
    }
    set bridge [expr {$y + 0.75}]
    drv_rect metal3 0.3 [expr {$bridge - 0.2}] 19.7 [expr {$bridge + 0.2}] avdd
    drv_via2 0.5 $bridge avdd
    drv_via2 19.5 $bridge avdd

    set height [strip_snap [expr {$y + 1.7 + 1.05 * 3 + 0.4 + 0.72}]]
    set switch [expr {$y + 1.5}]
    foreach {net x} $strip_channel_tracks {
        if {![info exists drv_risers($net)]} continue
        set from [lindex $drv_risers($net) 1]
        drv_rect metal2 [expr {$x - 0.13}] $from [expr {$x + 0.13}] $switch $net
        drv_via1 $x $switch $net
        drv_rect metal1 [expr {$x - 0.115}] $switch [expr {$x + 0.115}] $height $net
    }
    foreach net {sg sg_b} {
        lassign $drv_risers($net) x from
        drv_rect metal2 [expr {$x - 0.15}] $from [expr {$x + 0.15}] $height $net
    }
    set index 0
    foreach {net x} $strip_plate_tracks {
        if {$net in {vin sg sg_b}} continue
        set level [expr {$y + 1.7 + 1.05 * ($index % 4)}]
        set lane [drv_lane_x $net]
        drv_lane_to $net $level
        drv_via3 $lane $level $net 2
        drv_rect metal3 [expr {$x - 0.165}] [expr {$level - 0.165}] $lane [expr {$level + 0.165}] $net
        drv_via2 $x $level $net 2
        drv_rect metal2 [expr {$x - 0.15}] $level [expr {$x + 0.15}] $height $net
        incr index
    }
    return $height
}

# lane inputs up to their lanes, neighbours at different heights
proc drv_lane_inputs {} {
    global drv_inputs drv_lanes
    foreach {net x jog} $drv_inputs {
        set index [lsearch -exact $drv_lanes $net]
        if {$index < 0} continue
        if {abs($x - [drv_lane_x $net]) > 0.001} {
            error "sar_drv: $net enters at $x, off its lane"
        }
        set y [expr {$index % 2 ? 1.7 : 1.0}]
        drv_rect metal2 [expr {$x - 0.15}] 0 [expr {$x + 0.15}] $y $net
        drv_via2 $x $y $net
        drv_via3 $x $y $net
        drv_rect metal3 [expr {$x - 0.33}] [expr {$y - 0.19}] [expr {$x + 0.33}] [expr {$y + 0.19}] $net
        drv_lane_from $net $y
    }
}

# the high selects and conv up to their first gates
proc drv_select_inputs {high} {
    global drv_inputs
    set pad [drv_at th pad]
    foreach unit $high {
        set net [dict get $unit in]
        set target [lindex [dict get $unit first pads] 0]
        foreach {name x jog} $drv_inputs {
            if {$name eq $net} break
        }
        if {abs($target - $x) < 0.001} {
            drv_rect metal2 [expr {$x - 0.15}] 0 [expr {$x + 0.15}] $pad $net
        } else {
            drv_rect metal2 [expr {$x - 0.15}] 0 [expr {$x + 0.15}] $jog $net
            drv_rect metal2 $x [expr {$jog - 0.15}] $target [expr {$jog + 0.15}] $net
            drv_rect metal2 [expr {$target - 0.15}] $jog [expr {$target + 0.15}] $pad $net
        }
        drv_via1 $target $pad $net
    }
}

proc drv_buses {} {
    global drv_bus drv_bus_ys
    foreach {net span} $drv_bus {
        lassign $span x1 x2
        set ys [lsort -real $drv_bus_ys($net)]
        drv_rect metal4 $x1 [expr {[lindex $ys 0] - 0.3}] $x2 [expr {[lindex $ys end] + 0.3}] $net
    }
}

# full-height rails and the comparator lines, which pass through on metal1
proc drv_edges {height} {
    global strip_channel_tracks strip_channel_width drv_hops
    foreach x {0 19} {
        drv_rect metal1 $x 0 [expr {$x + 1.0}] $height avss
        drv_rect metal2 $x 0 [expr {$x + 1.0}] $height avdd
    }
    set half [expr {$strip_channel_width / 2.0}]
    foreach net {azi azs latch dout} {
        set x [dict get $strip_channel_tracks $net]
        drv_rect metal1 [expr {$x - $half}] 0 [expr {$x + $half}] [lindex $drv_hops 0] $net
        drv_rect metal1 [expr {$x - $half}] [lindex $drv_hops 1] [expr {$x + $half}] $height $net
    }
}

proc drv_port {name layer x1 y1 x2 y2} {
    global drv_ports
    box values [strip_snap $x1] [strip_snap $y1] [strip_snap $x2] [strip_snap $y2]
    label $name c $layer
    port make [expr {[lsearch -exact $drv_ports $name] + 1}]
}

proc drv_labels {height} {
    global strip_channel_tracks strip_channel_width strip_plate_tracks drv_inputs drv_lines
    foreach {net x jog} $drv_inputs {
        drv_port $net metal2 [expr {$x - 0.15}] 0 [expr {$x + 0.15}] 0.5
    }
    set half [expr {$strip_channel_width / 2.0}]
    foreach {net x} $strip_channel_tracks {
        drv_port $net metal1 [expr {$x - $half}] [expr {$height - 0.5}] [expr {$x + $half}] $height
    }
    foreach {net x} $strip_plate_tracks {
        if {$net eq "vin"} continue
        drv_port $net metal2 [expr {$x - 0.15}] [expr {$height - 0.5}] [expr {$x + 0.15}] $height
    }
    foreach {net y} $drv_lines {
        drv_port $net metal3 0 [expr {$y - 0.4}] 1.0 [expr {$y + 0.4}]
    }
    drv_port avss metal1 0 0 1.0 $height
    drv_port avdd metal2 0 0 1.0 $height
}

proc drv_draw {} {
    global drv_shapes drv_stitches drv_lines drv_conv_b strip
    units microns
    drc off

    # a stale sar_drv.mag in the working folder is read back by load, so empty the cell first
    load sar_drv
    select top cell
    select area
    delete
    select clear
    array unset drv_shapes
    foreach layer {poly locali metal1 metal2 metal3 metal4} {
        set drv_shapes($layer) {}
    }
    set drv_stitches {}
    set drv_lines {}

    drv_lane_inputs
    lassign [drv_taps] high y
    drv_select_inputs $high
    foreach bit {0 1 2 3 4 5 6 7} {
        set y [drv_slice $bit [expr {$y + 0.2}]]
    }
    drv_lane_to conv_b $drv_conv_b
    set y [drv_chain_rows [expr {$y + 0.2}]]
    set height [drv_exits [expr {$y + 0.2}]]
    drv_buses
    drv_edges $height
    drv_stitch
    drv_labels $height

    select top cell
    set bbox [lmap value [box values] {strip_snap $value}]
    select clear
    if {$bbox ne [lmap value [list 0 0 $strip(width) $height] {strip_snap $value}]} {
        error "sar_drv: bounding box $bbox is not 0 0 $strip(width) $height"
    }
    return $height
}

set height [drv_draw]
select top cell
save sar_drv
file mkdir [file join $layout_dir .. build gds]
gds write [file join $layout_dir .. build gds sar_drv.gds]
puts "sar_drv: $strip(width) x $height um"
quit -noprompt
