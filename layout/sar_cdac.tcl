set layout_dir [file dirname [file normalize [info script]]]
source [file join $layout_dir strip.tcl]

drc off
units microns

# unit array in the branch's unit and pitch
# A plate must keep 1.34 um of met3 from the units of another plate (capm.11 in Magic, capm.2b in
# KLayout), so a band of one bit keeps 0.42 um of plate past its units, half the 0.84 um between its
# rows, and the next plate starts 0.92 um further on. The straps are 1.12 um wide against the
# branch's 1.2 and cross the gaps at 0.3 um, because the dummy pads and the plate edges add to the
# coupling from strap to plate; a unit of b7 to b2 then gets the branch's 0.573 fF.
array set sar_cdac_array {
    unit     1.9
    pitch    2.74
    columns  6
    contact  0.4
    strap    1.12
    neck     0.3
    margin   0.42
    gap      0.92
    plate_x1 1.6
    plate_x2 18.4
    bottom   0.8
}

# bands from the bottom edge: plate net, rows, columns under the straps (0 and 5 are dummies)
# b7 to b2 are nested about the b2 row, so a linear gradient in x or y moves none of their ratios.
# The straps come down from the top only, so the smallest bits sit in short rows at the bottom: b1
# is centred in x, b0 and bd are single units half a pitch left of the axis. A dummy beside the
# units shares their plate, as an avss plate would need 1.48 um of room, so both its plates are on
# the bit; the dummy rows have both plates on avss. LVS drops all of them as shorted dummies.
set sar_cdac_bands {
    avss 1  {}
    b0   1  {2}
    bd   1  {2}
    b1   1  {2 3}
    b3   1  {1 2 3 4}
    b4   2  {1 2 3 4}
    b5   4  {1 2 3 4}
    b6   8  {1 2 3 4}
    b7   16 {1 2 3 4}
    b2   1  {1 2 3 4}
    b7   16 {1 2 3 4}
    b6   8  {1 2 3 4}
    b5   4  {1 2 3 4}
    b4   2  {1 2 3 4}
    b3   1  {1 2 3 4}
    avss 1  {}
}

set sar_cdac_ports [list top b7 b6 b5 b4 b3 b2 b1 b0 bd vin {*}$strip_channel_nets avdd avss]

proc sar_cdac_pin {name layer x1 y1 x2 y2} {
    global sar_cdac_ports
    strip_pin $sar_cdac_ports $name $layer $x1 $y1 $x2 $y2
}

# one capm unit with its contact, lower left corner at x y
proc sar_cdac_unit {x y} {
    global sar_cdac_array
    set unit $sar_cdac_array(unit)
    set contact $sar_cdac_array(contact)
    strip_rect mimcap $x $y [expr {$x + $unit}] [expr {$y + $unit}]
    strip_rect mimcc [expr {$x + $contact}] [expr {$y + $contact}] \
        [expr {$x + $unit - $contact}] [expr {$y + $unit - $contact}]
}

# a dummy's top plate tied to its own plate, by a small contact that keeps its pad off the straps
proc sar_cdac_dummy {x y column} {
    global sar_cdac_array
    set unit $sar_cdac_array(unit)
    set contact $sar_cdac_array(contact)
    set middle [expr {$y + $unit / 2.0}]
    if {$column == 0} {
        set via_x [expr {$x - 0.26}]
        set contact_x [expr {$x + $contact + 0.16}]
    } elseif {$column == $sar_cdac_array(columns) - 1} {
        set via_x [expr {$x + $unit + 0.26}]
        set contact_x [expr {$x + $unit - $contact - 0.16}]
    } else {
        set via_x [expr {$x + $unit + 0.42}]
        set contact_x [expr {$x + $unit - $contact - 0.16}]
    }
    strip_rect mimcap $x $y [expr {$x + $unit}] [expr {$y + $unit}]
    strip_centred mimcc $contact_x $middle 0.16 0.16
    strip_rect metal4 [expr {min($contact_x, $via_x) - 0.165}] [expr {$middle - 0.165}] \
        [expr {max($contact_x, $via_x) + 0.165}] [expr {$middle + 0.165}]
    strip_via via3 $via_x $middle
}

proc sar_cdac_draw {} {
    global sar_cdac_array sar_cdac_bands strip strip_rails strip_plate_width strip_plate_tracks
    global strip_channel_width strip_channel_tracks strip_vp

    # a stale sar_cdac.mag in the working folder is read back by load, so empty the cell first
    load sar_cdac
    select top cell
    select area
    delete
    select clear

    set width $strip(width)
    set unit $sar_cdac_array(unit)
    set pitch $sar_cdac_array(pitch)
    set columns $sar_cdac_array(columns)
    set contact $sar_cdac_array(contact)
    set margin $sar_cdac_array(margin)
    set half [expr {$sar_cdac_array(strap) / 2.0}]
    set span [expr {($columns - 1) * $pitch + $unit}]
    set array_x [expr {($width - $span) / 2.0}]

    # bands and their plates
    set rows {}
    set bands {}
    set y [expr {$sar_cdac_array(bottom) + $margin}]
    foreach {net count active} $sar_cdac_bands {
        set plate_y1 [expr {$y - $margin}]
        set first [llength $rows]
        for {set row 0} {$row < $count} {incr row} {
            lappend rows [list $net $y $active [llength $bands]]
            set y [expr {$y + $pitch}]
        }
        set plate_y2 [expr {$y - $pitch + $unit + $margin}]
        lappend bands [list $net $first $count $plate_y1 $plate_y2]
        set y [expr {$plate_y2 + $sar_cdac_array(gap) + $margin}]
    }

    # the plates, the dummy rows' plates carried to the rail side and over the top of the cell
    set dummy_y [lindex $rows end 1]
    set pad_y1 [expr {$dummy_y + $unit / 2.0 - 0.165}]
    set pad_y2 [expr {$dummy_y + $unit / 2.0 + 0.165}]
    set vp_y [expr {$pad_y2 + 0.3 + 0.59}]
    set height [expr {ceil(($vp_y + 0.71 + $strip(edge_gap)) * 10.0) / 10.0}]
    foreach band $bands {
        lassign $band net first count plate_y1 plate_y2
        if {$net eq "avss"} {
            set plate_x1 $strip(keep_out)
            if {$first > 0} {
                set plate_y2 [expr {$height - $strip(edge_gap)}]
            }
        } else {
            set plate_x1 $sar_cdac_array(plate_x1)
        }
        strip_rect metal3 $plate_x1 $plate_y1 $sar_cdac_array(plate_x2) $plate_y2
    }

    # units, dummies tied to their own plate
    foreach entry $rows {
        lassign $entry net y active
        for {set column 0} {$column < $columns} {incr column} {
            set x [expr {$array_x + $column * $pitch}]
            if {$column in $active} {
                sar_cdac_unit $x $y
            } else {
                sar_cdac_dummy $x $y $column
            }
        }
    }

    # straps from each column's lowest unit up past the top band, necked between bands
    # A strap crosses every row above its lowest unit, so those rows must hold a unit there too.
    set strap_top [expr {$pad_y1 - 0.3}]
    set via4_y [expr {$strap_top - 0.59}]
    set last [expr {[llength $rows] - 2}]
    for {set column 1} {$column < $columns - 1} {incr column} {
        set lowest -1
        for {set index 0} {$index <= $last} {incr index} {
            if {$column in [lindex $rows $index 2]} {
                if {$lowest < 0} {set lowest $index}
            } elseif {$lowest >= 0} {
                error "sar_cdac: column $column has a dummy above its lowest unit"
            }
        }
        set middle [expr {$array_x + $column * $pitch + $unit / 2.0}]
        set neck [expr {$sar_cdac_array(neck) / 2.0}]
        for {set index $lowest} {$index <= $last} {incr index} {
            lassign [lindex $rows $index] net y active band
            set y2 [expr {$y + $unit - $contact}]
            if {$index == $last} {
                set next [expr {$via4_y - 0.59}]
            } else {
                set next [expr {[lindex $rows [expr {$index + 1}] 1] + $contact}]
                if {[lindex $rows [expr {$index + 1}] 3] == $band} {
                    set y2 $next
                }
            }
            strip_rect metal4 [expr {$middle - $half}] [expr {$y + $contact}] [expr {$middle + $half}] $y2
            if {$y2 < $next} {
                strip_rect metal4 [expr {$middle - $neck}] $y2 [expr {$middle + $neck}] $next
            }
        }
        strip_via via4 $middle $via4_y
        lappend strap_x $middle
    }

    # straps joined on met5 over the top dummy row, vp up from the middle on met4
    lassign $strip_vp vp_layer vp_x vp_width
    strip_via via4 $vp_x $vp_y
    strip_rect metal5 [expr {[lindex $strap_x 0] - 0.71}] [expr {$via4_y - 0.71}] \
        [expr {[lindex $strap_x end] + 0.71}] [expr {$vp_y + 0.71}]
    strip_rect $vp_layer [expr {$vp_x - $vp_width / 2.0}] [expr {$vp_y - 0.59}] \
        [expr {$vp_x + $vp_width / 2.0}] $height
    sar_cdac_pin top $vp_layer [expr {$vp_x - $vp_width / 2.0}] [expr {$height - 0.5}] \
        [expr {$vp_x + $vp_width / 2.0}] $height

    # bit buses on met2 under the array, a via in every gap between a band's rows or over a single row
    set plate_half [expr {$strip_plate_width / 2.0}]
    foreach band $bands {
        lassign $band net first count plate_y1 plate_y2
        if {$net eq "avss"} {
            continue
        }
        set x [strip_track_x $strip_plate_tracks $net]
        if {$count == 1} {
            set vias [list [expr {[lindex $rows $first 1] + $unit + 0.24}]]
        } else {
            set vias {}
            for {set row $first} {$row < $first + $count - 1} {incr row} {
                lappend vias [expr {[lindex $rows $row 1] + $unit + ($pitch - $unit) / 2.0}]
            }
        }
        foreach y $vias {
            strip_via via2 $x $y
            if {![info exists bus_top($net)] || $y > $bus_top($net)} {
                set bus_top($net) $y
            }
        }
    }
    foreach net {b7 b6 b5 b4 b3 b2 b1 b0 bd} {
        set x [strip_track_x $strip_plate_tracks $net]
        strip_rect metal2 [expr {$x - $plate_half}] 0 [expr {$x + $plate_half}] [expr {$bus_top($net) + 0.185}]
        sar_cdac_pin $net metal2 [expr {$x - $plate_half}] 0 [expr {$x + $plate_half}] 0.5
    }

    # pass-through lines, edge to edge; vin drops to met1 under the array and its shields
    set vin_x [strip_track_x $strip_plate_tracks vin]
    set low 1.0
    set high [expr {$height - 1.0}]
    strip_rect metal2 [expr {$vin_x - $plate_half}] 0 [expr {$vin_x + $plate_half}] $low
    strip_rect metal2 [expr {$vin_x - $plate_half}] $high [expr {$vin_x + $plate_half}] $height
    strip_rect metal1 [expr {$vin_x - $plate_half}] $low [expr {$vin_x + $plate_half}] $high
    strip_via via1 $vin_x $low
    strip_via via1 $vin_x $high
    sar_cdac_pin vin metal2 [expr {$vin_x - $plate_half}] 0 [expr {$vin_x + $plate_half}] 0.5
    set channel_half [expr {$strip_channel_width / 2.0}]
    foreach {net x} $strip_channel_tracks {
        strip_rect metal1 [expr {$x - $channel_half}] 0 [expr {$x + $channel_half}] $height
        sar_cdac_pin $net metal1 [expr {$x - $channel_half}] 0 [expr {$x + $channel_half}] 0.5
    }

    # avss shields on met2 under every gap between plates, over vin and the channel
    # Through the gaps the straps would see the pass-through lines, which must stay under 0.1 fF to vp.
    set shield_x1 [expr {$vin_x - $plate_half - 0.15}]
    set spine_x [expr {$sar_cdac_array(plate_x2) - 0.2}]
    for {set index 0} {$index < [llength $bands] - 1} {incr index} {
        set y1 [expr {[lindex $bands $index 4] - 0.2}]
        set y2 [expr {[lindex $bands [expr {$index + 1}] 3] + 0.2}]
        strip_rect metal2 $shield_x1 $y1 [expr {$spine_x + 0.2}] $y2
    }
    # avss sheet on met2 over the whole channel under the array
    # azi and azs fall just before and at the sampling instant, and through the plates, which then
    # still follow vin, their edges reached the top plate's sampled charge (about 1.5 LSB).
    set channel_x1 [expr {[lindex $strip_channel_tracks 1] - $channel_half - 0.3}]
    strip_rect metal2 $channel_x1 [lindex $bands 0 3] [expr {$spine_x + 0.2}] [lindex $bands end 4]

    set bottom_y [expr {[lindex $rows 0 1] + $unit / 2.0}]
    set top_y [expr {$dummy_y + $unit / 2.0}]
    strip_rect metal2 [expr {$spine_x - 0.15}] $bottom_y [expr {$spine_x + 0.2}] $top_y
    strip_via via2 $spine_x $bottom_y
    strip_via via2 $spine_x $top_y

    # dummy rows to the avss rail on the left, with a substrate tap
    foreach y [list $bottom_y $top_y] {
        set x [expr {$strip(keep_out) + 0.18}]
        set pad_y [expr {$y - 1.4}]
        strip_via via2 $x $y
        strip_via via1 $x [expr {$y - 0.5}]
        strip_rect metal2 [expr {$x - 0.16}] [expr {$y - 0.63}] [expr {$x + 0.16}] [expr {$y + 0.185}]
        strip_rect metal1 0 $pad_y 2.5 [expr {$pad_y + 1.2}]
        strip_rect psubdiff 1.5 [expr {$pad_y + 0.1}] 2.4 [expr {$pad_y + 0.55}]
        strip_rect psubdiffcont 1.6 [expr {$pad_y + 0.24}] 2.3 [expr {$pad_y + 0.41}]
        strip_rect locali 1.6 [expr {$pad_y + 0.15}] 2.3 [expr {$pad_y + 1.0}]
        strip_rect mcon 1.9 [expr {$pad_y + 0.7}] 2.3 [expr {$pad_y + 0.87}]
    }

    # rails at both edges
    set rail $strip(rail)
    foreach {net layer} $strip_rails {
        foreach x1 [list 0 [expr {$width - $rail}]] {
            strip_rect $layer $x1 0 [expr {$x1 + $rail}] $height
            sar_cdac_pin $net $layer $x1 0 [expr {$x1 + $rail}] $height
        }
    }
    select clear
    return [list $rows $height]
}

lassign [sar_cdac_draw] rows height
save sar_cdac
gds write [file join $layout_dir .. build gds sar_cdac.gds]
puts "sar_cdac: $strip(width) x $height um, [llength $rows] rows"
quit -noprompt
