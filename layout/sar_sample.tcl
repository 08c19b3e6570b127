set layout_dir [file dirname [file normalize [info script]]]
source [file join $layout_dir strip.tcl]

drc off
units microns

# One column a finger, the nfet under the pfet, each 1 um or narrower, so that b7 takes four
# columns and b6 two. The small bits sit under their own plate lines, b6 and b7 to the right.
#   net  w     x       drain side
set sar_sample_columns {
    b4   0.5   1.945   right
    b5   1     3.145   right
    b3   0.42  4.345   right
    b1   0.42  5.545   right
    bd   0.42  6.745   right
    b0   0.42  7.945   left
    b2   0.42  9.145   left
    b6   1     10.345  right
    b6   1     11.545  right
    b7   1     12.745  right
    b7   1     13.945  right
    b7   1     15.145  right
    b7   1     16.345  right
}

# Horizontal straps from the bottom, nets on one level never overlap. The long plate straps
# lie together in the middle, so that vin and the gate lines run beside short straps only.
set sar_sample_levels {
    {b4 b3 b0}
    {b7}
    {b6}
    {b2}
    {b5 b1 bd}
    {vin}
}

set sar_sample_ports [concat vin b7 b6 b5 b4 b3 b2 b1 b0 bd sg sg_b $strip_channel_nets avdd avss]

# Rows from the bottom edge. The pfet row stands 0.74 um above the nfet row, because the lvtn
# layers of the two rows need 0.38 um between them.
array set sar_sample_y {
    hop_low    0.86
    ptap_low   1.15
    avss_low   1.16
    ptap_high  1.40
    avss_high  1.45
    sg_low     1.59
    sg_high    1.85
    nfet       2.00
    level      2.12
    pitch      0.5
    well       3.43
    pfet       4.74
    sg_b_low   4.915
    sg_b_high  5.175
    avdd_low   5.335
    hop_high   5.475
    avdd_high  5.625
    height     6.505
}

# this leaf's own contact pads, laid along x where the strip's lie along y
proc sar_sample_via1 {x y} {
    strip_centred metal1 $x $y 0.16 0.13
    strip_centred via1 $x $y 0.13 0.13
}

proc sar_sample_via2 {x y} {
    strip_centred metal2 $x $y 0.185 0.14
    strip_centred metal3 $x $y 0.165 0.165
    strip_centred via2 $x $y 0.14 0.14
}

# channel line, on metal2 between its two hops
proc sar_sample_channel {x width height low high} {
    set half [expr {$width / 2.0}]
    strip_rect metal1 [expr {$x - $half}] 0 [expr {$x + $half}] $low
    strip_rect metal1 [expr {$x - $half}] $high [expr {$x + $half}] $height
    strip_rect metal2 [expr {$x - $half}] $low [expr {$x + $half}] $high
    foreach y [list $low $high] {
        strip_rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
        strip_rect metal2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
        strip_rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    }
}

# tap strip under a supply line, contacts to metal1 only where the line runs
proc sar_sample_tap {tap contact x1 x2 y1 y2 line_x2} {
    set contact_y1 [expr {$y1 + 0.04}]
    set contact_y2 [expr {$y2 - 0.04}]
    strip_rect $tap $x1 $y1 $x2 $y2
    strip_rect $contact [expr {$x1 + 0.12}] $contact_y1 [expr {$x2 - 0.12}] $contact_y2
    strip_rect locali [expr {$x1 + 0.04}] $contact_y1 [expr {$x2 - 0.04}] $contact_y2
    strip_rect mcon [expr {$x1 + 0.12}] $contact_y1 [expr {min($x2, $line_x2) - 0.12}] $contact_y2
}

proc sar_sample_pin {name layer x1 y1 x2 y2} {
    global sar_sample_ports
    strip_pin $sar_sample_ports $name $layer $x1 $y1 $x2 $y2
}

# generate one device with its gate contact on the given side and no metal on its diffusion,
# and return the cell with its diffusion box
proc sar_sample_generate {name model w gate_side} {
    set top [expr {$gate_side eq "top"}]
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$model $name w $w l [expr {$model eq "pfet_01v8_lvt" ? 0.35 : 0.15}] \
        nf 1 guard 0 topc $top botc [expr {!$top}] viasrc 0 viadrn 0
    set cell [instance list celldef $name]
    select cell $name
    delete

    load $cell
    box values -100 -100 100 100
    select clear
    select area ndiff,pdiff,ndiffc,pdiffc,nmoslvt,pmoslvt
    set diffusion [select bbox]
    select clear
    load sar_sample
    return [list $cell {*}$diffusion]
}

proc sar_sample_place {generated name x y edge} {
    lassign $generated cell dx1 dy1 dx2 dy2
    set origin_x [strip_snap [expr {$x - ($dx1 + $dx2) / 2.0}]]
    set origin_y [strip_snap [expr {$y - ($edge eq "bottom" ? $dy1 : $dy2)}]]
    box values 0 0 0 0
    getcell $cell child 0 0 parent $origin_x $origin_y
    identify $name
}

proc sar_sample_draw {} {
    global strip strip_rails strip_plate_tracks strip_plate_width strip_channel_tracks strip_channel_width
    global sar_sample_columns sar_sample_levels sar_sample_y
    set width $strip(width)
    set rail $strip(rail)
    set keep $strip(keep_out)
    set height $sar_sample_y(height)

    # a stale sar_sample.mag in the working folder is read back by load, so empty the cell first
    load sar_sample
    select top cell
    select area
    delete
    select clear

    # devices, nfet diffusion bottoms and pfet diffusion tops aligned so the gate pads form a line
    foreach {net w x drain} $sar_sample_columns {
        foreach model {nfet_01v8_lvt pfet_01v8_lvt} side {bottom top} {
            if {![info exists generated($model,$w)]} {
                set generated($model,$w) [sar_sample_generate [string index $model 0]$net $model $w $side]
            }
        }
    }
    set column 0
    foreach {net w x drain} $sar_sample_columns {
        sar_sample_place $generated(nfet_01v8_lvt,$w) xn${net}_$column $x $sar_sample_y(nfet) bottom
        sar_sample_place $generated(pfet_01v8_lvt,$w) xp${net}_$column $x $sar_sample_y(pfet) top
        incr column
    }

    # li jumpers join each source and drain of a pair across the gap
    set jumper_low [expr {$sar_sample_y(nfet) - 0.02}]
    set jumper_high [expr {$sar_sample_y(pfet) + 0.02}]
    foreach {net w x drain} $sar_sample_columns {
        foreach side {-1 1} {
            set inner [expr {$x + $side * 0.135}]
            set outer [expr {$x + $side * 0.405}]
            strip_rect locali [expr {min($inner, $outer)}] $jumper_low [expr {max($inner, $outer)}] $jumper_high
            set terminal [expr {($side > 0) == ($drain eq "right") ? $net : "vin"}]
            lappend contacts($terminal) [expr {$x + $side * 0.27}]
        }
    }

    # straps, each to its own vertical line
    set plate_x [dict create {*}$strip_plate_tracks]
    set level 0
    foreach nets $sar_sample_levels {
        set y [expr {$sar_sample_y(level) + $level * $sar_sample_y(pitch)}]
        set spans {}
        foreach net $nets {
            set track [dict get $plate_x $net]
            set xs [lsort -real [concat $contacts($net) $track]]
            set x1 [expr {[lindex $xs 0] - 0.16}]
            set x2 [expr {[lindex $xs end] + 0.16}]
            foreach {other start end} $spans {
                if {$x1 < $end + 0.14 && $x2 > $start - 0.14} {
                    error "sar_sample: straps $net and $other overlap on level $level"
                }
            }
            lappend spans $net $x1 $x2
            strip_rect metal1 $x1 [expr {$y - 0.13}] $x2 [expr {$y + 0.13}]
            foreach x $contacts($net) {
                strip_via mcon $x $y
            }
            sar_sample_via1 $track $y
            set strap_y($net) $y
        }
        incr level
    }

    # gate lines through the pads
    set first [expr {[lindex $sar_sample_columns 2] - 0.3}]
    set last [expr {[lindex $sar_sample_columns end-1] + 0.3}]
    strip_rect metal1 $first $sar_sample_y(sg_low) $last $sar_sample_y(sg_high)
    strip_rect metal1 $first $sar_sample_y(sg_b_low) $last $sar_sample_y(sg_b_high)
    set gate_y(sg) [expr {($sar_sample_y(sg_low) + $sar_sample_y(sg_high)) / 2.0}]
    set gate_y(sg_b) [expr {($sar_sample_y(sg_b_low) + $sar_sample_y(sg_b_high)) / 2.0}]

    # plate lines edge to edge, vin down from the top, the gates up from the bottom
    set half [expr {$strip_plate_width / 2.0}]
    foreach {net x} $strip_plate_tracks {
        switch $net {
            vin {
                set y1 [expr {$strap_y(vin) - 0.16}]
                set y2 $height
                set pin_y1 [expr {$height - 0.5}]
                set pin_y2 $height
            }
            sg - sg_b {
                sar_sample_via1 $x $gate_y($net)
                set y1 0
                set y2 [expr {$gate_y($net) + 0.16}]
                set pin_y1 0
                set pin_y2 0.5
            }
            default {
                set y1 0
                set y2 $height
                set pin_y1 0
                set pin_y2 $height
            }
        }
        strip_rect metal2 [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
        sar_sample_pin $net metal2 [expr {$x - $half}] $pin_y1 [expr {$x + $half}] $pin_y2
    }

    # channel lines pass on metal2 over the devices, so the straps can run under them on metal1
    set half [expr {$strip_channel_width / 2.0}]
    foreach {net x} $strip_channel_tracks {
        sar_sample_channel $x $strip_channel_width $height $sar_sample_y(hop_low) $sar_sample_y(hop_high)
        sar_sample_pin $net metal1 [expr {$x - $half}] 0 [expr {$x + $half}] 0.5
    }

    # taps and wells, the avdd tap on metal1 only left of the channel
    set channel_x [expr {[lindex $strip_channel_tracks 1] - 0.13 - 0.14}]
    set right [expr {$width - $keep}]
    sar_sample_tap psubdiff psubdiffcont $keep $right $sar_sample_y(ptap_low) $sar_sample_y(ptap_high) $right
    strip_rect metal1 0 $sar_sample_y(avss_low) $width $sar_sample_y(avss_high)
    strip_rect nwell $keep $sar_sample_y(well) $right [expr {$sar_sample_y(avdd_high) + 0.18}]
    sar_sample_tap nsubdiff nsubdiffcont [expr {$keep + 0.18}] [expr {$right - 0.18}] \
        $sar_sample_y(avdd_low) $sar_sample_y(avdd_high) $channel_x
    strip_rect metal1 $keep $sar_sample_y(avdd_low) $channel_x $sar_sample_y(avdd_high)

    # rails, avdd joined across on metal3 and to its tap from the left rail
    foreach {net layer} $strip_rails {
        strip_rect $layer 0 0 $rail $height
        strip_rect $layer [expr {$width - $rail}] 0 $width $height
        sar_sample_pin $net $layer 0 0 $rail $height
    }
    set avdd_y [expr {($sar_sample_y(avdd_low) + $sar_sample_y(avdd_high)) / 2.0}]
    set tap_x [expr {$keep + 0.2}]
    strip_rect metal2 [expr {$rail / 2.0}] [expr {$avdd_y - 0.13}] [expr {$tap_x + 0.16}] [expr {$avdd_y + 0.13}]
    sar_sample_via1 $tap_x $avdd_y
    set across_y [expr {($sar_sample_y(nfet) + $sar_sample_y(pfet)) / 2.0}]
    sar_sample_via2 [expr {$rail / 2.0}] $across_y
    sar_sample_via2 [expr {$width - $rail / 2.0}] $across_y
    strip_rect metal3 [expr {$rail / 2.0 - 0.165}] [expr {$across_y - 0.165}] \
        [expr {$width - $rail / 2.0 + 0.165}] [expr {$across_y + 0.165}]

    select top cell
    set bbox [lmap value [box values] {strip_snap $value}]
    select clear
    if {$bbox ne [lmap value [list 0 0 $width $height] {strip_snap $value}]} {
        error "sar_sample: bounding box $bbox is not 0 0 $width $height"
    }
}

sar_sample_draw
file mkdir [file join $layout_dir .. build gds]
gds write [file join $layout_dir .. build gds sar_sample.gds]
puts "sar_sample: $strip(width) x $sar_sample_y(height) um"
quit -noprompt
