# unit array, shared with the bank
array set sar_rstbr_array {
    unit    1.9
    pitch   2.74
    count   16
    contact 0.4
    strip   1.2
    plate   0.5
    edge    1.0
}

# switches, w is the total width over nf fingers
# the generator staggers the gate contacts of a multi-finger 0.15 um device, so those keep nf 1
#   name  model          w     l     nf  gate  outer  plate
set sar_rstbr_devices {
    rsn   nfet_01v8      0.42  0.15  1   rs    vin    bot
    rsp   pfet_01v8      1     0.15  1   rs_b  vin    bot
    rhn   nfet_01v8      0.42  0.15  1   rh    vr4    bot
    rhp   pfet_01v8      4     0.15  1   rh_b  vr4    bot
    rzn   nfet_01v8_lvt  1     0.35  1   rz    vcm    top
    rzp   pfet_01v8_lvt  1     0.35  1   rz_b  vcm    top
    rcn   nfet_01v8_lvt  4     0.35  2   rc    vn     top
    rcp   pfet_01v8_lvt  8     0.35  4   rc_b  vn     top
}

set sar_rstbr_ports {vn vin vr4 vcm rs rs_b rh rh_b rz rz_b rc rc_b avdd avss}

proc sar_rstbr_snap {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

proc sar_rstbr_rect {layer x1 y1 x2 y2} {
    box values [sar_rstbr_snap $x1] [sar_rstbr_snap $y1] [sar_rstbr_snap $x2] [sar_rstbr_snap $y2]
    paint $layer
}

# contacts drawn at Magic's contact size, metal grown on the side Magic asks for
proc sar_rstbr_via1 {x y} {
    sar_rstbr_rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    sar_rstbr_rect metal2 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    sar_rstbr_rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc sar_rstbr_via2 {x y} {
    sar_rstbr_rect metal2 [expr {$x - 0.185}] [expr {$y - 0.14}] [expr {$x + 0.185}] [expr {$y + 0.14}]
    sar_rstbr_rect metal3 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
    sar_rstbr_rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc sar_rstbr_via3 {x y} {
    sar_rstbr_rect metal3 [expr {$x - 0.19}] [expr {$y - 0.16}] [expr {$x + 0.19}] [expr {$y + 0.16}]
    sar_rstbr_rect metal4 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
    sar_rstbr_rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# supply rail over a tap strip, the tap held 0.5 um inside the cell's sides
proc sar_rstbr_rail {x1 x2 y1 y2 tap contact} {
    set middle [expr {($y1 + $y2) / 2.0}]
    sar_rstbr_rect metal1 $x1 $y1 $x2 $y2
    sar_rstbr_rect $tap [expr {$x1 + 0.5}] [expr {$middle - 0.5}] [expr {$x2 - 0.5}] [expr {$middle - 0.05}]
    sar_rstbr_rect $contact [expr {$x1 + 0.6}] [expr {$middle - 0.36}] [expr {$x2 - 0.6}] [expr {$middle - 0.19}]
    sar_rstbr_rect locali [expr {$x1 + 0.6}] [expr {$middle - 0.45}] [expr {$x2 - 0.6}] [expr {$middle + 0.4}]
    sar_rstbr_rect mcon [expr {$x1 + 0.6}] [expr {$middle + 0.1}] [expr {$x2 - 0.6}] [expr {$middle + 0.27}]
}

# generate one device and read its diffusion and gate pads from the new cell
proc sar_rstbr_generate {name model w l nf {parent sar_rstbr}} {
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$model $name w [expr {$w / $nf}] l $l nf $nf \
        guard 0 topc 0 botc 1
    set cell [instance list celldef $name]
    select cell $name
    delete

    load $cell
    box values -100 -100 100 100
    select clear
    select area ndiff,pdiff,ndiffc,pdiffc,nmos,pmos,nmoslvt,pmoslvt
    set diffusion [select bbox]
    box values -100 -100 100 [expr {[lindex $diffusion 1] - 0.01}]
    select clear
    select area metal1
    set pads [select bbox]
    select clear
    load $parent
    return [list $cell $diffusion $pads]
}

# one switch device placed with its diffusion top at top: strips up to the bars, gate pads joined,
# and a pfet's well up to the avdd rail
proc sar_rstbr_switch {generated name left top w l nf outer_y plate_y well_top} {
    lassign $generated cell diffusion pads
    lassign $diffusion dx1 dy1 dx2 dy2
    lassign $pads px1 py1 px2 py2
    set origin_x [sar_rstbr_snap [expr {$left - $dx1}]]
    set bottom [expr {$top - $w / $nf}]
    set origin_y [sar_rstbr_snap [expr {$bottom - $dy1}]]
    box values 0 0 0 0
    getcell $cell child 0 0 parent $origin_x $origin_y
    identify x$name
    set x1 [expr {$origin_x + $dx1}]
    set x2 [expr {$origin_x + $dx2}]

    # source and drain strips, even strips to the plate bar
    set space [expr {($dx2 - $dx1 - $nf * $l) / ($nf + 1)}]
    set strips {}
    for {set k 0} {$k <= $nf} {incr k} {
        set strip [expr {$x1 + $space / 2.0 + $k * ($l + $space)}]
        lappend strips $strip
        set y [expr {$k % 2 ? $outer_y : $plate_y}]
        sar_rstbr_rect metal1 [expr {$strip - 0.115}] [expr {$top - 0.05}] [expr {$strip + 0.115}] $y
        sar_rstbr_via1 $strip $y
    }

    set pad_y1 [expr {$origin_y + $py1}]
    set pad_y2 [expr {$origin_y + $py2}]
    sar_rstbr_rect metal1 [expr {$origin_x + $px1}] $pad_y1 [expr {$origin_x + $px2}] $pad_y2
    if {[string match *p $name]} {
        sar_rstbr_rect nwell [expr {$x1 - 0.5}] [expr {$bottom - 0.7}] [expr {$x2 + 0.5}] $well_top
    }
    return [list $x1 $x2 $strips [expr {($x1 + $x2) / 2.0}] $pad_y1 $pad_y2]
}

proc sar_rstbr_pin {name layer x1 y1 x2 y2} {
    global sar_rstbr_ports
    set rect [list [sar_rstbr_snap $x1] [sar_rstbr_snap $y1] [sar_rstbr_snap $x2] [sar_rstbr_snap $y2]]
    box values {*}$rect
    label $name c $layer
    port make [expr {[lsearch -exact $sar_rstbr_ports $name] + 1}]
    set ::pin(sar_rstbr,$name) [list $layer {*}$rect]
}

proc sar_rstbr_draw {} {
    global sar_rstbr_array sar_rstbr_devices
    units microns

    # a stale sar_rstbr.mag in the working folder is read back by load, so empty the cell first
    load sar_rstbr
    select top cell
    select area
    delete
    select clear
    set unit $sar_rstbr_array(unit)
    set pitch $sar_rstbr_array(pitch)
    set count $sar_rstbr_array(count)
    set plate $sar_rstbr_array(plate)
    set edge $sar_rstbr_array(edge)
    set span [expr {($count - 1) * $pitch + $unit}]
    set width [expr {$span + 2 * ($plate + $edge)}]

    # rows from the bottom edge
    set avss_y1 0.5
    set avss_y2 1.7
    set diff_bottom 2.8
    set finger 0
    foreach {name model w l nf gate outer net} $sar_rstbr_devices {
        set finger [expr {max($finger, $w / $nf)}]
    }
    set diff_top [expr {$diff_bottom + $finger}]
    set outer_y [expr {$diff_top + 0.45}]
    set plate_y [expr {$outer_y + 0.7}]
    set avdd_y1 [expr {$plate_y + 0.55}]
    set avdd_y2 [expr {$avdd_y1 + 1.2}]
    set island_y1 [expr {$avdd_y2 + 0.5}]
    set island_y2 [expr {$island_y1 + 0.6}]
    set bar_y1 [expr {$island_y2 + 0.1}]
    set plate_y1 [expr {$island_y2 + 1.34 - $plate}]
    set bar_y2 $plate_y1
    set array_x [expr {$edge + $plate}]
    set array_y [expr {$plate_y1 + $plate}]

    # generate the switches
    foreach {name model w l nf gate outer net} $sar_rstbr_devices {
        set generated($name) [sar_rstbr_generate $name $model $w $l $nf]
    }

    # place bot-plate pairs from the left, top-plate pairs against the vn side
    set gap 1.6
    set x 1.5
    foreach name {rsn rsp rhn rhp} {
        set left($name) $x
        lassign [lindex $generated($name) 1] dx1 dy1 dx2 dy2
        set x [expr {$x + $dx2 - $dx1 + $gap}]
    }
    set x [expr {$width - 2.0}]
    foreach name {rcp rcn rzp rzn} {
        lassign [lindex $generated($name) 1] dx1 dy1 dx2 dy2
        set x [expr {$x - ($dx2 - $dx1)}]
        set left($name) $x
        set x [expr {$x - $gap}]
    }

    foreach {name model w l nf gate outer net} $sar_rstbr_devices {
        lassign [sar_rstbr_switch $generated($name) $name $left($name) $diff_top $w $l $nf \
            $outer_y $plate_y [expr {$avdd_y1 + 0.3}]] x1 x2 strips gate_x pad_y1 pad_y2
        set device($name) [list $x1 $x2 $strips $net $outer]

        # gate down to the pin line
        set via_y [expr {$pad_y1 - 0.07}]
        sar_rstbr_rect metal1 [expr {$gate_x - 0.16}] [expr {$via_y - 0.16}] \
            [expr {$gate_x + 0.16}] [expr {$via_y + 0.16}]
        sar_rstbr_via1 $gate_x $via_y
        sar_rstbr_rect metal2 [expr {$gate_x - 0.15}] 0 [expr {$gate_x + 0.15}] $via_y
        sar_rstbr_pin $gate metal2 [expr {$gate_x - 0.15}] 0 [expr {$gate_x + 0.15}] 0.5
    }

    # bars over each pair, outer net down to its pin or out to vn
    foreach {nfet pfet} {rsn rsp rhn rhp rzn rzp rcn rcp} {
        lassign $device($nfet) n1 n2 nstrips net outer
        lassign $device($pfet) p1 p2 pstrips
        set odd_fingers [expr {[llength $pstrips] % 2 == 0}]
        set outer_x1 [expr {[lindex $nstrips 1] - 0.2}]
        set outer_x2 [expr {[lindex $pstrips end-[expr {!$odd_fingers}]] + 0.2}]
        if {$outer eq "vn"} {
            set outer_x2 $width
            sar_rstbr_pin vn metal2 [expr {$width - 0.5}] [expr {$outer_y - 0.15}] \
                $width [expr {$outer_y + 0.15}]
        } else {
            set down_x [expr {($n2 + $p1) / 2.0}]
            sar_rstbr_rect metal2 [expr {$down_x - 0.15}] 0 [expr {$down_x + 0.15}] $outer_y
            sar_rstbr_pin $outer metal2 [expr {$down_x - 0.15}] 0 [expr {$down_x + 0.15}] 0.5
        }
        sar_rstbr_rect metal2 $outer_x1 [expr {$outer_y - 0.15}] $outer_x2 [expr {$outer_y + 0.15}]
        lappend bar($net) [expr {[lindex $nstrips 0] - 0.2}] [expr {[lindex $pstrips end-$odd_fingers] + 0.2}]
    }
    foreach net {bot top} {
        set bar($net) [lsort -real $bar($net)]
        sar_rstbr_rect metal2 [lindex $bar($net) 0] [expr {$plate_y - 0.15}] \
            [lindex $bar($net) end] [expr {$plate_y + 0.15}]
    }

    # supply rails and their taps
    sar_rstbr_rail 0 $width $avss_y1 $avss_y2 psubdiff psubdiffcont
    sar_rstbr_rect nwell 0.3 [expr {$avdd_y1 - 0.3}] [expr {$width - 0.3}] [expr {$avdd_y2 + 0.3}]
    sar_rstbr_rail 0 $width $avdd_y1 $avdd_y2 nsubdiff nsubdiffcont
    sar_rstbr_pin avss metal1 0 $avss_y1 $width $avss_y2
    sar_rstbr_pin avdd metal1 0 $avdd_y1 $width $avdd_y2

    # bottom plate and unit tops
    set plate_right [expr {$width - $edge}]
    set plate_top [expr {$array_y + $span + $plate}]
    sar_rstbr_rect metal3 $edge $plate_y1 $plate_right $plate_top
    for {set column 0} {$column < $count} {incr column} {
        set x [expr {$array_x + $column * $pitch}]
        for {set row 0} {$row < $count} {incr row} {
            set y [expr {$array_y + $row * $pitch}]
            sar_rstbr_rect mimcap $x $y [expr {$x + $unit}] [expr {$y + $unit}]
            sar_rstbr_rect mimcc [expr {$x + $sar_rstbr_array(contact)}] \
                [expr {$y + $sar_rstbr_array(contact)}] \
                [expr {$x + $unit - $sar_rstbr_array(contact)}] \
                [expr {$y + $unit - $sar_rstbr_array(contact)}]
        }
        set middle [expr {$x + $unit / 2.0}]
        set half [expr {$sar_rstbr_array(strip) / 2.0}]
        sar_rstbr_rect metal4 [expr {$middle - $half}] $bar_y1 [expr {$middle + $half}] \
            [expr {$array_y + $span - $sar_rstbr_array(contact)}]
        if {$column == 0} {set bar_x1 [expr {$middle - $half}]}
        set bar_x2 [expr {$middle + $half}]
    }
    sar_rstbr_rect metal4 $bar_x1 $bar_y1 $bar_x2 $bar_y2
    box values [sar_rstbr_snap $bar_x1] [sar_rstbr_snap $bar_y1] [sar_rstbr_snap $bar_x2] [sar_rstbr_snap $bar_y2]
    label top c metal4
    box values [sar_rstbr_snap $edge] [sar_rstbr_snap $plate_y1] [sar_rstbr_snap $plate_right] [sar_rstbr_snap $plate_top]
    label bot c metal3

    # bottom plate down to the rs and rh bar
    foreach name {rsn rhn} {
        set x [expr {[lindex $device($name) 1] + 0.5}]
        sar_rstbr_rect metal2 [expr {$x - 0.15}] $plate_y [expr {$x + 0.15}] [expr {$plate_y1 + 0.24}]
        sar_rstbr_via2 $x [expr {$plate_y1 + 0.24}]
    }

    # top plate down to the rz and rc bar, next to vn
    set x [expr {[lindex $bar(top) end] - 0.2}]
    set island_y [expr {($island_y1 + $island_y2) / 2.0}]
    sar_rstbr_rect metal2 [expr {$x - 0.15}] $plate_y [expr {$x + 0.15}] $island_y
    sar_rstbr_rect metal3 [expr {$x - 1.0}] $island_y1 [expr {$x + 0.2}] $island_y2
    sar_rstbr_via2 $x $island_y
    sar_rstbr_via3 [expr {$x - 0.6}] $island_y
    sar_rstbr_rect metal4 [expr {$x - 0.8}] $island_y1 [expr {$x - 0.4}] $bar_y1

    # cell corner to the origin
    select top cell
    lassign [box values] x1 y1 x2 y2
    if {$x1 != 0 || $y1 != 0} {
        select area
        move to 0 0
        foreach key [array names ::pin sar_rstbr,*] {
            lassign $::pin($key) layer a b c d
            set ::pin($key) [list $layer [sar_rstbr_snap [expr {$a - $x1}]] [sar_rstbr_snap [expr {$b - $y1}]] \
                [sar_rstbr_snap [expr {$c - $x1}]] [sar_rstbr_snap [expr {$d - $y1}]]]
        }
    }
    select clear
}
